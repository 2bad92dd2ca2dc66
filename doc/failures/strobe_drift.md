# Strobe drift of the first delay line

## Cause

The controller keeps its code until the next reset, while supply and temperature move. With the first
glert_delay, the strobe at a given code hardly followed the read path. On the drift bench at tt (schematic, replica
not yet drawn), the replica's RBL crossed VDD/2 at 0.433 ns after START at 1.98 V, -40 C and at 0.722 ns at
1.62 V, 85 C, while T0 moved from 0.310 to 0.427 ns and each step shrank from about 230 to 210 ps, because the
stages' current came from IBIAS alone and their swing fell with the supply. A code found at one extreme and used at
another drifted by up to 305 ps, so the lag after drift fell to 17 ps at the low end and rose to 858 ps at the high
end against 150 to 800 ps (the drift bench, `signoff sim signoff/glert.toml drift --corner tt --schematic`, run on the
first delay line, figures lag_low_ps and lag_high_ps). T0 also sat within 123 ps of the earliest crossing and the code 15 strobe landed after
CLK fell at tt with IBIAS 15% low.

The tap selector was part of the problem. Its NAND3, NAND4 and NOR4 tree and the single-stage strobe driver took
about 300 ps at 1.98 V, -40 C, which left no room below the earliest crossing for a T0 that copies the read path.

## Fix

T0 now comes from a dummy read bitline inside glert_delay: a read stack like the cell's, gated by START, discharges
a small node that is sensed by an inverter with the latch's trip near VDD/2. The tap selector is one dynamic node
(pick_n) with a three-device stack per tap, the static selects above the tap device, and a three-stage strobe
driver, so the selector and driver take less time than the NAND tree did. Each stage's slow node falls through two branches, a copy of
the read stack (about a third of the cell's current) and the IBIAS mirror, and its restore inverter trips near
VDD/2 like the sense latch. Every stage is cleared at once when START falls, because a ripple reset through the
heavier slow nodes left the selected tap high into the next cycle.

The steps now grow with the read path instead of shrinking, and IBIAS 15% off moves them by about 5%. The
remaining drift comes from temperature, which the gate delays in T0 and the steps follow less than the RBL
discharge does. The figures of each corner are in the datasheet, and the rows still missed stand in
`signoff/pending`.

## State of the landed line
The redesigned line described above was not run in the whole macro before this revision was closed, so the
committed glert_delay is still the first line. The drift bench on the first line gives a lag after drift of -50.6
to 9.7 ps and a high end of 879.8 to 1142.9 ps over the five corners, and the code 15 strobe lands up to 1037 ps
after CLK falls at ss. These rows stand on the pending list.
