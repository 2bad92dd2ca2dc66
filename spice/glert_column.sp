.subckt glert_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 keep_n strobe wren wdone d q vddc vdd vss
* cells
xc0 bl blb wl0 rwl0 rwlb0 rbl vddc vss glert_bitcell
xc1 bl blb wl1 rwl1 rwlb1 rbl vddc vss glert_bitcell
xc2 bl blb wl2 rwl2 rwlb2 rbl vddc vss glert_bitcell
xc3 bl blb wl3 rwl3 rwlb3 rbl vddc vss glert_bitcell
xc4 bl blb wl4 rwl4 rwlb4 rbl vddc vss glert_bitcell
xc5 bl blb wl5 rwl5 rwlb5 rbl vddc vss glert_bitcell
xc6 bl blb wl6 rwl6 rwlb6 rbl vddc vss glert_bitcell
xc7 bl blb wl7 rwl7 rwlb7 rbl vddc vss glert_bitcell
xc8 bl blb wl8 rwl8 rwlb8 rbl vddc vss glert_bitcell
xc9 bl blb wl9 rwl9 rwlb9 rbl vddc vss glert_bitcell
xc10 bl blb wl10 rwl10 rwlb10 rbl vddc vss glert_bitcell
xc11 bl blb wl11 rwl11 rwlb11 rbl vddc vss glert_bitcell
xc12 bl blb wl12 rwl12 rwlb12 rbl vddc vss glert_bitcell
xc13 bl blb wl13 rwl13 rwlb13 rbl vddc vss glert_bitcell
xc14 bl blb wl14 rwl14 rwlb14 rbl vddc vss glert_bitcell
xc15 bl blb wl15 rwl15 rwlb15 rbl vddc vss glert_bitcell

* read and write periphery
xks rbl keep_n strobe q vdd vss glert_keeper_sense
xwd d wren wdone bl blb vdd vss glert_wdrv

.ends
