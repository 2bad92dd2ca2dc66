# First draw of the column layout

## Symptoms
Magic's full rules found via.5a errors (metal1 under via1 short of 0.085 um on one side) at every via on a slot
bar and at the cells' RBL, BL and BLB stacks, and met3.2 notches in the replica where the tie via met the VDDC
rail stack of the next cell. After the keeper and sense row was reordered, LVS of both columns reported a device
that reached VSS only through the substrate.

## Causes
A slot bar is 0.23 um wide and a via1 0.26 um, so the bar did not cover the via's corners. Two metal3 via pads
0.145 um apart on the same line left a notch narrower than the 0.3 um spacing. The reordered row ended in a run of
NMOS (the strobe inverters) whose VSS rail was cut off from the rest of the row by the n-well, and only the
substrate taps joined it to VSS.

## Fixes
Every via on a bar gets a 0.26 by 0.32 um metal1 pad, the metal3 lines are drawn 0.38 um wide (as wide as the via
pads), and the strobe inverters moved to the start of the row, so that every row begins with NMOS on the VSS line
and ends with PMOS.
