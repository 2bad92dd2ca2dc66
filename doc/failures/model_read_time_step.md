# Strobe of the model bench's read path and the time step

## Symptom
With its time step left to the truncation error (`tran 1n 130n` and bypass), the model bench's transistor read path
put the strobe at code 3 875 ps after START at tt, and the access at 1.589 ns. A run with a 25 ps maximum step gave
824 ps and 1.556 ns, with or without bypass, while the replica's crossing moved by 1 ps.

## Cause
The delay line's starved stages ramp their slow nodes over hundreds of picoseconds with no breakpoint, so the
truncation error lets the step grow to where each stage's trip is interpolated late. 51 ps on a trial's margin is
enough to move a code.

## Fix
The read path deck holds the step to 50 ps (`tran 1n 130n 0 50p`), which gives the strobe within 10 ps and the
access within 9 ps of the 25 ps run at tt, and takes 71 s against 51 s and 108 s.
