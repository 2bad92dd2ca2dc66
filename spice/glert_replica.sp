.subckt glert_replica wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 keep_n strobe rep vddc vdd vss
* tied cells, rows 0 to 14 read 1 and row 15 reads 0
xr0 wl0 rwl0 rwlb0 rbl vddc vddc vss glert_repcell
xr1 wl1 rwl1 rwlb1 rbl vddc vddc vss glert_repcell
xr2 wl2 rwl2 rwlb2 rbl vddc vddc vss glert_repcell
xr3 wl3 rwl3 rwlb3 rbl vddc vddc vss glert_repcell
xr4 wl4 rwl4 rwlb4 rbl vddc vddc vss glert_repcell
xr5 wl5 rwl5 rwlb5 rbl vddc vddc vss glert_repcell
xr6 wl6 rwl6 rwlb6 rbl vddc vddc vss glert_repcell
xr7 wl7 rwl7 rwlb7 rbl vddc vddc vss glert_repcell
xr8 wl8 rwl8 rwlb8 rbl vddc vddc vss glert_repcell
xr9 wl9 rwl9 rwlb9 rbl vddc vddc vss glert_repcell
xr10 wl10 rwl10 rwlb10 rbl vddc vddc vss glert_repcell
xr11 wl11 rwl11 rwlb11 rbl vddc vddc vss glert_repcell
xr12 wl12 rwl12 rwlb12 rbl vddc vddc vss glert_repcell
xr13 wl13 rwl13 rwlb13 rbl vddc vddc vss glert_repcell
xr14 wl14 rwl14 rwlb14 rbl vddc vddc vss glert_repcell
xr15 wl15 rwl15 rwlb15 rbl vss vddc vss glert_repcell

* sense
xks rbl keep_n strobe rep vdd vss glert_keeper_sense

.ends
