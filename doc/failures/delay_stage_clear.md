# Delay stages that do not clear

## Read stack copy against the clear

The dummy-read line first gave each stage a read stack copy at the cell's sizes with its middle device on vdd, as
in the cell. On the drift bench at ss every code from 7 up strobed 0.04 to 0.1 ns after START at 1.62 V, -40 C. The
clear PMOS (0.84 um) could not pull a slow node up while the stage's input was still high, because the copy sinks
about 110 uA at vdd/2 there. The stages then cleared one after another, about 100 ps each, and the taps of a long
code were still high when START rose again. The middle device of the copy now sits on the buffered START, which
is high for the whole timed phase, so the copy turns off the moment START falls. The run was
`signoff sim signoff/glert.toml drift --corner ss --out /tmp/delay/a1_ss`.

## Mirror against the clear

With the IBIAS mirror raised to ten times the diode the same symptom came back at codes 8 and up (ss, 1.62 V,
run /tmp/delay/v1_ss): the mirror branch of a stage whose input is still high sinks about 90 uA, as much as the
clear PMOS supplies. Cutting the mirror feet with one switch on START made the line monotonic, but the floating
sources kicked the bias line, and the steps grew from 220 to 300 ps along the codes. The clear PMOS is now 3 um,
three times the mirror's current, and every mirror source stays on vss.

## START load

The clear and stack gates of 16 stages on START itself delayed START by 50 ps at ss against the timing block's
own driver, and the dummy read then started late. The stages hang on a local buffer (start_local), so START only
carries its wire, the dummy row driver and the buffer input.
