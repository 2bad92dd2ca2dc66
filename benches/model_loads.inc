* glert model: the 15 data columns that are not simulated from their extraction, as lumped gates
* The replica and one data column are on every row as extracted netlists, so these loads take 15 of
* the 17 columns' gates and their extracted wire (glert_column on row 15: wl 2.42, rwl 2.20, rwlb 2.07,
* keep_n 0.76, strobe 5.11, wren 3.01, wdone 2.88 fF a column), and the 1 fF from the decoder to the array.
.subckt model_row_load wl rwl rwlb vdd vss
xwl vss wl vss vss sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ 30 pass gates of 0.84 um
xrwl vss rwl vss vss sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ 30 read gates of 0.84 um
xrwlb vdd rwlb vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 15 read pull-ups of 0.64 um
cw_wl wl vss 37.3f
cw_rwl rwl vss 34.0f
cw_rwlb rwlb vss 32.1f
.ends

* keepers, latch clocks and write enables of the 15 columns, with their wires
.subckt model_column_load keep_n strobe wren wdone vdd vss
xkeepers vdd keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 ad=3.654 as=3.654 pd=25.78 ps=25.78 $ 15 keepers of 0.84 um
cw_keep_n keep_n vss 12.4f
xclock_p vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=0.15 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ 15 latches, 1.68 um each
xclock_n vss strobe vss vss sky130_fd_pr__nfet_01v8 w=15.9 l=0.15 ad=4.611 as=4.611 pd=32.38 ps=32.38 $ 15 latches, 1.06 um each
cw_strobe strobe vss 77.7f
xwren_p vdd wren vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15 write driver enables, 1.0 um each
xwren_n vss wren vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 15 write driver enables, 0.42 um each
xwdone_p vdd wdone vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 15 write driver enables, 1.0 um each
xwdone_n vss wdone vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18 $ 15 write driver enables, 0.42 um each
cw_wren wren vss 46.1f
cw_wdone wdone vss 44.2f
.ends
