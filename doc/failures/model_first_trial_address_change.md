# Controller bench fails once the model takes the address change

## Symptom
With the model timing a read after an address change from the new row's select, the logic bench at tt
(`signoff sim signoff/glert.toml logic --corner tt`, timing block and decoder of the present revision) gave 3
failures of 875 checks, all in the case "first pass at code 7": the replica margin at code 7 was -69.9 ps where the
bench expects a pass, and the controller kept code 9 in place of 8.

## Cause
The address register takes ADDR, or row 15 under CAL, at every edge. The bench drives reads and writes of rows 0 to
14 before READY, so the first calibration read of row 15 follows an address change, while the later ones do not.
With the present timing block the new row's select, not RDEN, sets RWL after such a change: at tt CLK to the select
is 518.6 ps and the select to RWL 172.7 ps, against 368.1 ps to RDEN and 167.1 ps from RDEN to RWL, so RWL and
the replica crossing come 156 ps later in the first trial than in the others (model bench, model/fit.py's block
figures). The bench places the replica's decision point midway between two codes, 86 ps from each, from the
steady-address figures alone, so a trial at code 7 that should pass by 86 ps fails by 70 ps. The transistor read
path shows the same effect: its first trial (row 15 after row 0) crosses 57 ps later after START than the fourth
(model bench at tt).

## Fix
The timing block now raises RDEN and START after a copy of the slowest row select (failure note "Timing: enables
timed by a copy of the row select"), so RWL follows RDEN on every read and the first calibration trial is no later
than the others. The model keeps the address change in its equations, and picks the RDEN path there. With that
timing block the logic bench at tt gives 0 failures of 875 checks and 0 unknown outputs
(`signoff sim signoff/glert.toml logic --corner tt`, schematic timing block and decoder).
