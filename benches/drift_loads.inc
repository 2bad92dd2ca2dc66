* glert drift: the 16 data columns on one row, as lumped gates and the row wires of the core
.subckt drift_row_load wl rwl rwlb vdd vss
xwl vss wl vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34 $ 32 pass gates of 0.84 um
xrwl vss rwl vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34 $ 32 read gates of 0.84 um
xrwlb vdd rwlb vdd vdd sky130_fd_pr__pfet_01v8 w=10.24 l=0.15 ad=2.97 as=2.97 pd=21.06 ps=21.06 $ 16 read pull-ups of 0.64 um
cw_wl wl vss 17f
cw_rwl rwl vss 17f
cw_rwlb rwlb vss 17f
.ends
