.subckt glert_decoder a0 a1 a2 a3 a0_n a1_n a2_n a3_n rden wren wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wdone keep_n vdd vss

* address lines from the registers, both rails
cw_a0 a0 vss 8.6f
cw_a1 a1 vss 8.6f
cw_a2 a2 vss 8.6f
cw_a3 a3 vss 8.6f
cw_a0_n a0_n vss 8.6f
cw_a1_n a1_n vss 8.6f
cw_a2_n a2_n vss 8.6f
cw_a3_n a3_n vss 8.6f

* predecoders
xpre_lo0 a1_n a0_n lo0_n vdd vss glert_decoder_nand2 wn=1.5 wp=3.0 $ four row gates and 8.6 fF, fast rise on one input
xpre_lo1 a1_n a0 lo1_n vdd vss glert_decoder_nand2 wn=1.5 wp=3.0 $ four row gates and 8.6 fF, fast rise on one input
xpre_lo2 a1 a0_n lo2_n vdd vss glert_decoder_nand2 wn=1.5 wp=3.0 $ four row gates and 8.6 fF, fast rise on one input
xpre_lo3 a1 a0 lo3_n vdd vss glert_decoder_nand2 wn=1.5 wp=3.0 $ four row gates and 8.6 fF, fast rise on one input
xpre_hi0 a3_n a2_n hi0_n vdd vss glert_decoder_nand2 wn=1.5 wp=3.0 $ four row gates and 8.6 fF, fast rise on one input
xpre_hi1 a3_n a2 hi1_n vdd vss glert_decoder_nand2 wn=1.5 wp=3.0 $ four row gates and 8.6 fF, fast rise on one input
xpre_hi2 a3 a2_n hi2_n vdd vss glert_decoder_nand2 wn=1.5 wp=3.0 $ four row gates and 8.6 fF, fast rise on one input
xpre_hi3 a3 a2 hi3_n vdd vss glert_decoder_nand2 wn=1.5 wp=3.0 $ four row gates and 8.6 fF, fast rise on one input

* predecode and enable lines
cw_lo0 lo0_n vss 8.6f
cw_lo1 lo1_n vss 8.6f
cw_lo2 lo2_n vss 8.6f
cw_lo3 lo3_n vss 8.6f
cw_hi0 hi0_n vss 8.6f
cw_hi1 hi1_n vss 8.6f
cw_hi2 hi2_n vss 8.6f
cw_hi3 hi3_n vss 8.6f
cw_rden rden vss 8.6f
cw_wren wren vss 8.6f

* row 0
xrow0 lo0_n hi0_n row0 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite0 wren row0 wl0_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl0 wl0_n wl0 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread0 rden row0 rwl0_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl0 rwl0_n rwl0 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb0 rwl0 rwlb0 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 1
xrow1 lo1_n hi0_n row1 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite1 wren row1 wl1_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl1 wl1_n wl1 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread1 rden row1 rwl1_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl1 rwl1_n rwl1 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb1 rwl1 rwlb1 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 2
xrow2 lo2_n hi0_n row2 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite2 wren row2 wl2_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl2 wl2_n wl2 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread2 rden row2 rwl2_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl2 rwl2_n rwl2 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb2 rwl2 rwlb2 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 3
xrow3 lo3_n hi0_n row3 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite3 wren row3 wl3_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl3 wl3_n wl3 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread3 rden row3 rwl3_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl3 rwl3_n rwl3 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb3 rwl3 rwlb3 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 4
xrow4 lo0_n hi1_n row4 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite4 wren row4 wl4_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl4 wl4_n wl4 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread4 rden row4 rwl4_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl4 rwl4_n rwl4 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb4 rwl4 rwlb4 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 5
xrow5 lo1_n hi1_n row5 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite5 wren row5 wl5_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl5 wl5_n wl5 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread5 rden row5 rwl5_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl5 rwl5_n rwl5 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb5 rwl5 rwlb5 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 6
xrow6 lo2_n hi1_n row6 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite6 wren row6 wl6_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl6 wl6_n wl6 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread6 rden row6 rwl6_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl6 rwl6_n rwl6 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb6 rwl6 rwlb6 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 7
xrow7 lo3_n hi1_n row7 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite7 wren row7 wl7_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl7 wl7_n wl7 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread7 rden row7 rwl7_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl7 rwl7_n rwl7 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb7 rwl7 rwlb7 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 8
xrow8 lo0_n hi2_n row8 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite8 wren row8 wl8_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl8 wl8_n wl8 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread8 rden row8 rwl8_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl8 rwl8_n rwl8 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb8 rwl8 rwlb8 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 9
xrow9 lo1_n hi2_n row9 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite9 wren row9 wl9_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl9 wl9_n wl9 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread9 rden row9 rwl9_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl9 rwl9_n rwl9 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb9 rwl9 rwlb9 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 10
xrow10 lo2_n hi2_n row10 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite10 wren row10 wl10_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl10 wl10_n wl10 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread10 rden row10 rwl10_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl10 rwl10_n rwl10 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb10 rwl10 rwlb10 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 11
xrow11 lo3_n hi2_n row11 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite11 wren row11 wl11_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl11 wl11_n wl11 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread11 rden row11 rwl11_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl11 rwl11_n rwl11 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb11 rwl11 rwlb11 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 12
xrow12 lo0_n hi3_n row12 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite12 wren row12 wl12_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl12 wl12_n wl12 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread12 rden row12 rwl12_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl12 rwl12_n rwl12 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb12 rwl12 rwlb12 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 13
xrow13 lo1_n hi3_n row13 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite13 wren row13 wl13_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl13 wl13_n wl13 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread13 rden row13 rwl13_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl13 rwl13_n rwl13 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb13 rwl13 rwlb13 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 14
xrow14 lo2_n hi3_n row14 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite14 wren row14 wl14_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl14 wl14_n wl14 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread14 rden row14 rwl14_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl14 rwl14_n rwl14 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb14 rwl14 rwlb14 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* row 15
xrow15 lo3_n hi3_n row15 vdd vss glert_decoder_nor2 wn=1.0 wp=2.5 $ two enable gates, fast fall
xwrite15 wren row15 wl15_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ wl driver input
xwl15 wl15_n wl15 vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 34 pass gates and wire
xread15 rden row15 rwl15_n vdd vss glert_decoder_nand2 wn=0.84 wp=0.84 $ rwl driver input
xrwl15 rwl15_n rwl15 vdd vss glert_decoder_inv wn=1.5 wp=4.0 $ 34 read gates and wire
xrwlb15 rwl15 rwlb15 vdd vss glert_decoder_inv wn=1.0 wp=1.0 $ follows rwl, keeps rden light

* dummy write row
* Both dummy rows are copies of a row at 0.42 of its driver and load (17 cells and the wire), the
* smallest scale that keeps the driver NMOS at minimum width. They keep a row's delay at less than half
* its charge, and their load follows the bitcell's gates, so they are slower than the bench rows.
xwrite_dummy wren vdd dwl_n vdd vss glert_decoder_nand2 wn=0.42 wp=0.42 $ row gate at the dummy scale
xdwl dwl_n dwl vdd vss glert_decoder_inv wn=0.42 wp=1.05 $ row driver at the dummy scale
xdwl_load0 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load1 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load2 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load3 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load4 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load5 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load6 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load7 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load8 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load9 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load10 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load11 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load12 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load13 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load14 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load15 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
xdwl_load16 vss dwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um pass gates of one cell, scaled
cw_dwl dwl vss 7.1f

* write done
xwdone1 dwl dwl_b vdd vss glert_decoder_inv wn=0.42 wp=1.0 $ far end of dwl, light load
xwdone2 dwl_b wdone vdd vss glert_decoder_inv wn=1.0 wp=2.5 $ 16 driver enables and wire

* dummy read row
xread_dummy rden vdd drwl_n vdd vss glert_decoder_nand2 wn=0.42 wp=0.42 $ row gate at the dummy scale
xdrwl drwl_n drwl vdd vss glert_decoder_inv wn=0.63 wp=1.68 $ row driver at the dummy scale
xdrwl_load0 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load1 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load2 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load3 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load4 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load5 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load6 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load7 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load8 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load9 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load10 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load11 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load12 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load13 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load14 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load15 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_load16 vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.71 l=0.15 ad=0.2059 as=0.2059 pd=2.0 ps=2.0 $ two 0.84 um read gates of one cell, scaled
xdrwl_rwlb vss drwl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rwlb inverter input, scaled
cw_drwl drwl vss 7.1f

* keeper enable
xkeep1 rden drwl keep_x vdd vss glert_decoder_nor2 wn=1.5 wp=0.84 $ fast fall from rden, slow rise
xkeep2 keep_x keep_n vdd vss glert_decoder_inv wn=0.6 wp=6.0 $ 17 keepers off ahead of rwl, back on late
.ends

.subckt glert_decoder_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
.ends

.subckt glert_decoder_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair, set by the instance
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair, set by the instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
.ends

.subckt glert_decoder_nor2 a b y vdd vss wn=0.42 wp=1.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, set by the instance
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, set by the instance
.ends
