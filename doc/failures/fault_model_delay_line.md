# Planted delay-line slip voids the model bench

## Symptom
The planted fault fault_model draws the IBIAS mirror of every delay stage (xnstarve) 9 um wide in place of 0.9 um.
In the CI run of 6868bed the model bench under the fault gave a lag of 116.2 ps at ff against the model_lag row's
150 ps, 197.7 ps at tt and 276.8 ps at sf, but at ss the parameter fit stopped ("the strobe does not move later with
the code") and at fs the transistor read path's 0 read never moved DOUT. signoff counts a fault as caught only when
every run of its row gives a value, so the fault stood as not caught.

## Cause
At ss, 1.62 V, -40 C the stretched mirror makes the last stages fire early: the delay bench's strobes at codes 12 to
15 came 1.17, 0.14, 0.17 ns after START (IBIAS 8.5 uA) against 2.41 ns at code 11. A second slip, the mirror drawn
1.8 um wide (its comment's ratio typed as its width), broke the line at ss in the same way, while tt and fs still
gave lags of 313.1 and 395.3 ps. The late stages of the line are therefore sensitive to the mirror's share of the
stage current at ss. This was seen in the fault runs only and has not been analysed in the product's own line.

## Fix
Not found yet. The fault stays on the pending list. A slip for this row must leave the line monotonic at every
corner, or the bench must report a broken line as a figure the row can judge.
