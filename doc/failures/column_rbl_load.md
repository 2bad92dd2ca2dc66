# RBL read over budget on the extracted column

## Symptom
The first extraction of glert_column read a stored 0 (RWL to RBL at VDD/2, column bench) in 0.695 ns at ss,
1.62 V, 85 C, against the 0.65 ns budget. The schematic with its wire estimate read in 0.49 ns at the same corner.

## Cause
The drawn RBL carried 24.5 fF of wiring and coupling, against the 8.6 fF estimate. About 20 um of it was a metal2
track in the keeper and sense row, because the master's NMOS pass gate sat at the far left of the row and its PMOS
pass gate and the keeper at the far right. Each cell also adds its own share: the metal1 join from the read
pull-down across the n-well's edge to the read pull-up, its coupling to the stack's inner nodes and to qn, and
the metal3 line over 16 cells.

## Fix
The keeper and sense row was reordered so that RBL lands at the n-well's edge between the two pass gates, with only
the keeper on a 5.4 um track, and the first metal2 track of every row was lowered to the lowest height at which
each via clears its own pad and the strips beside it (cell pitch 4.53 to 4.17 um). RBL came down to 22.5 fF and the
read to 0.668 ns at ss, 85 C. The remaining 18 ps stay open in `signoff/pending`. A shorter cell (shared diffusion
in the read stack, or a fifth track instead of the sixth that only the replica's tie uses) is the next step.
