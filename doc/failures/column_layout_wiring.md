# Column wiring of the one-row draw

## Symptoms
The first drawn column placed every block as one row of devices on a 0.6 um slot grid. Its cell took 68.8 um2 and
its column 2310.5 um2 (28.4 um wide), and the extraction gave BL, BLB and RBL 22 to 24 fF of wiring against the
8.6 fF estimate, 6.2 fF on each cell's Q and QN, and 8.4 fF on DOUT. RWL to RBL took 0.668 ns at ss, 85 C against the
0.65 ns budget, and the macro bench at tt with both columns extracted drew 513 uA against the 300 uA limit.

## Cause
Eleven devices in one row, each with its own contacts and a net slot beside it, made the cell 16 um long, so Q and QN
crossed most of it and the bit lines ran 67 um through the array. The keeper, sense latch and write driver rows
were 23 to 28 um long, so their internal nets, the clock of the sense latch above all, ran the length of the row.

## Fix
The cell was redrawn with its devices turned, gates along the row, in five columns of shared diffusion (pass gates,
pull-downs, pull-ups, read pull-up, read pull-down) at a 2.32 um pitch. The diffusion contacts carry local
interconnect only, so Q and QN have no metal1 strips. The keeper, sense latch and write driver were split into rows
of NMOS or PMOS one cell wide, with the gates of each pair of rows one above the other.

Each attempt, with the column bench at ss, 85 C (`signoff run`) and the VDD plus VDDC charge of one column per
access at tt from a write and read deck of the extracted column beside its schematic without wire loads, all cells
started in checkerboard (write 0, read 0, write 1, read 1):

| Draw | Cell | Column | BL, BLB, RBL | Q, QN | Charge per access | RWL to RBL |
|---|---|---|---|---|---|---|
| schematic, no wire load | | | | | 57, 95, 73, 44 fC | |
| one row a block | 68.8 um2 | 2310.5 um2 | 23.6, 22.2, 22.0 fF | 6.2, 6.1 fF | 146, 216, 219, 111 fC | 0.668 ns |
| turned cell, one-row periphery | 18.9 um2 | 1545.4 um2 | 24.0, 24.8, 23.3 fF | 1.6, 2.0 fF | not run | 0.647 ns |
| contacts in local interconnect, array over the driver's slots | 18.9 um2 | 1485.8 um2 | 16.8, 14.0, 19.1 fF | 1.2, 1.6 fF | 132, 206, 179, 111 fC | 0.594 ns |
| periphery in rows one cell wide | 18.9 um2 | 643.2 um2 | 14.4, 12.0, 18.7 fF | 1.2, 1.6 fF | 104, 193, 140, 83 fC | 0.592 ns |
| clock rows moved next to the master stage | 18.9 um2 | 642.0 um2 | 14.4, 12.0, 18.7 fF | 1.2, 1.6 fF | 104, 191, 140, 79 fC | 0.591 ns |

The second draw kept the generators' metal1 on every contact, which coupled the bit lines to Q and QN and gained
nothing over the first. Removing the wiring capacitance of one group of nets from the last extraction shows where
its extra charge goes: the cells' internal nets 3 to 8 fC an access, BL and BLB 28 and 33 fC a write, RBL 35 fC a read
of 0, the keeper and sense latch 36 to 63 fC a read, and the write driver 24 to 41 fC a write.

## Faults met in the redraw
Taps butted against generator devices gave nsdm over psdm on the tap, because each generator cell carries its own
implant; the cell is now flattened before it is written. The n-well that runs through the column cut the pass gates
and pull-downs off from the read pull-down's p-tap (LU.2 in Magic), so every cell has a second p-tap beside the
pull-downs. A poly contact needs 0.235 um to P diffusion (licon.9 with psdm.5a) against 0.19 um to N diffusion,
which set the gaps beside the pull-ups and the read pull-up.

## Still open
RBL carries 18.7 fF, of which 16 cells give 14 fF (0.87 fF each, a third of it to the substrate), and BL 14.4 fF,
against 12 fF. The charge per access is still 1.8 to 2.0 times the schematic's, mostly from the slot-grid periphery:
its clock, latch and enable nets carry 4 to 10 fF each, because every device keeps its own contacts and every net
rises to a metal2 track and a metal3 line between rows. A periphery drawn like the cell, in chains of shared
diffusion with local interconnect inside each gate, is the next step.
