# Planted delay-line slip voids the model bench

## Symptom
The first planted fault for the model_lag row drew the IBIAS mirror of every delay stage (xnstarve) 9 um wide in
place of 0.9 um. In the CI run of 6868bed the model bench under it gave a lag of 116.2 ps at ff against the row's
150 ps, 197.7 ps at tt and 276.8 ps at sf, but at ss the parameter fit stopped ("the strobe does not move later with
the code") and at fs the transistor read path's 0 read never moved DOUT. signoff counts a fault as caught only when
every run of its row gives a value, so the fault stood as not caught.

## Cause
The stages of the line are not reset all at once when START falls. xpclear lifts the slow node of every stage, but
a stage whose input tap is still high keeps its pull-down on, so the chain clears from tap0 upward, one stage after
the other. At ss, 1.62 V, -40 C and IBIAS 8.5 uA, with the drift bench's START stimulus (benches/drift_delay.inc,
START low for 2 ns, the code changing 1 ns into the low phase), taps 11 and 12 stay high for 1 to 1.5 ns after
START falls from the code 12 pulse, with the drawn mirror and with the wide one alike (schematic delay line,
a transient of that deck on the cells of the model bench's ss run, with its nodes written out).

The code change releases the stop on the stage after the previous tap while that tap is still high. With the drawn
mirror the released stage cannot pull its slow node down against xpclear and waits for START. With the mirror ten
times wide its pull-down wins: at code 13 the slow node of stage 13 falls to 1.35 V and tap13 reaches 0.41 V by the
time START is at half VDD, which partly discharges the tap select's pick_n, and at code 14 tap14 is already high
when START rises. The strobes of codes 13, 14 and 15 then come 1.171, 0.139 and 0.169 ns after START, against 2.407
ns at code 12 and 3.546 to 4.029 ns with the drawn mirror. The delay bench pairs strobes with START pulses by
count, so the early strobes are taken as the line's. The fault needs a weak xpclear and a long chain to clear,
which is consistent with the fit stopping at ss alone (the other corners were not simulated in this way). The fs
failure was not analysed.

## Fix
The model bench no longer stops on a broken line. model/fit.py takes a missing strobe (NaN), or a strobe that is not
later than the one at the code below, as a broken line and gives its reason in place of the delay parameters. The
bench then prints the reason and the strobe times, sets lag_ps to -10000, access_ns to 10 and both errors to 100%,
so every model row fails with a value, and runs neither the model nor the transistor read path. A failed ngspice
run, a missing file or an unparsed record still stops the bench.

The planted fault is a slipped decimal point on the step capacitor of every stage. On the first line it was xcap
drawn 7.4 um wide for 0.74 um; there the strobes of the higher codes missed the START pulse at tt, ss, ff and fs,
while at sf every strobe was found and the model's lag (694.9 ps) stayed inside the model_lag row, so the slip was
not caught at sf. The figures of that line, from the model bench at each corner, were:

| Corner | Strobes found at 8.5 uA | Step at 10 uA, with the slip (without) | model.lag_ps | Transistor read path: code, lag |
|---|---|---|---|---|
| tt | 8 of 16 | 547 ps (172.4 ps) | -10000 | 2, 807.4 ps |
| ss | 9 of 16 | 670 ps (233.5 ps) | -10000 | 2, 1013.6 ps |
| ff | 15 of 16 | 473 ps (142.5 ps) | -10000 | 2, 712.8 ps |
| sf | 16 of 16 | 438 ps (147.4 ps) | 694.9 | 2, 707.7 ps |
| fs | 5 of 16 | 640 ps (200.7 ps) | -10000 | 2, 826.5 ps |

On the dummy-read line the slip is xcap drawn 25 um wide for 2.5 um (tests/faults/delay_step_cap.patch). Each step
is then 0.66 to 1.05 ns, four to five times its drawn length, and at every corner the strobes from a low code up
come after their START pulse (1.2 ns plus 0.4 ns a code) has ended. The model bench on the patched line
(`signoff sim signoff/glert.toml model --corner tt,ss,ff,sf,fs` on a copy with the patch applied) reports a broken
line at all five corners, with lag_ps = -10000, so the model_lag row fails at each:

| Corner | First missing strobe at 8.5 uA | Strobes after START before it (ns) |
|---|---|---|
| tt | code 3 | 0.446, 1.245, 2.069 |
| ss | code 2 | 0.629, 1.674 |
| ff | code 5 | 0.344, 1.001, 1.677, 2.345, 3.021 |
| sf | code 4 | 0.350, 1.043, 1.754, 2.458 |
| fs | code 2 | 0.593, 1.490 |

The slip is therefore caught at all five corners, but through the broken-line figures and not through a lag that the
model computes from an intact line. A slip of the step alone cannot be caught otherwise in this bench. The
calibrated lag lies between the latch lag plus one step and the latch lag plus two steps, so a lag above 800 ps at
every corner needs a step above about 770 ps at ff, whose strobes from code 3 up come after the end of their START
pulses, and no step makes the lag fall below 150 ps at ss, where the latch lag alone is 147.8 ps. A slip of T0
alone breaks the line as well: with the dummy read's capacitor drawn 15 um wide for 1.5 um, the strobe at code 1
came before that of code 0 at ss (delay-line decks of the drift bench at the four extremes of ss and ff); the
cause of that order was not analysed.
