.subckt glert_repcell wl rwl rwlb rbl tie vddc vss
* storage core, second inverter on tie so that qn is fixed at the inverse of tie
* The first inverter stays on qn, so qn carries the same gate load as in a data cell.
xpu1 q qn vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as glert_bitcell
xpd1 q qn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as glert_bitcell
xpu2 qn tie vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as glert_bitcell
xpd2 qn tie vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ as glert_bitcell

* pass gates, drain and source on their own node
* They load wl exactly as a data cell does and can never move q or qn, since there is no bitline.
xpg1 q wl q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as glert_bitcell
xpg2 qn wl qn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as glert_bitcell

* read pull-up
xrp1 rp_mid rwlb vddc vddc sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as glert_bitcell
xrp2 rbl qn rp_mid vddc sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as glert_bitcell

* read pull-down
xrn1 rbl rwl rn_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as glert_bitcell
xrn2 rn_mid qn foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as glert_bitcell
xrn3 foot rwl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as glert_bitcell
.ends
