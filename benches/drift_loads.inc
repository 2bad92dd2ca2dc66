* glert drift: the 16 data columns on one row, as lumped gates, the core's wire from the decoder (1 fF) and the columns' own
* The columns' wire is the extracted glert_column's total on row 15 (wl15 2.42 fF, rwl15 2.20 fF, rwlb15 2.07 fF
* a column, coupling counted to ground), taken 16 times. benches/drift.py checks these figures against
* build/extracted/glert_column.spice.
.subckt drift_row_load wl rwl rwlb vdd vss
xwl vss wl vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34 $ 32 pass gates of 0.84 um
xrwl vss rwl vss vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.795 as=7.795 pd=54.34 ps=54.34 $ 32 read gates of 0.84 um
xrwlb vdd rwlb vdd vdd sky130_fd_pr__pfet_01v8 w=10.24 l=0.15 ad=2.97 as=2.97 pd=21.06 ps=21.06 $ 16 read pull-ups of 0.64 um
cw_wl wl vss 1f
cw_rwl rwl vss 1f
cw_rwlb rwlb vss 1f
cw_columns_wl wl vss 38.7f
cw_columns_rwl rwl vss 35.1f
cw_columns_rwlb rwlb vss 33.1f
.ends

* keeper enable and strobe wires inside the 16 extracted data columns (0.763 and 5.11 fF a column)
.subckt drift_keep_wire keep_n vss
cw_columns_keep_n keep_n vss 12.2f
.ends
.subckt drift_strobe_wire strobe vss
cw_columns_strobe strobe vss 81.8f
.ends
