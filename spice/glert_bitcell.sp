.subckt glert_bitcell bl blb wl rwl rwlb rbl vddc vss
* storage core
xpu1 q qn vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the pass gate wins a write at fs
xpd1 q qn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.4 x the pass gate, holds 0 with both bitlines high
xpu2 qn q vddc vddc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the pass gate wins a write at fs
xpd2 qn q vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 1.4 x the pass gate, holds 0 with both bitlines high

* write pass gates
xpg1 bl wl q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x the pull-up, write margin over 450 mV at fs with mismatch
xpg2 blb wl qn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2 x the pull-up, write margin over 450 mV at fs with mismatch

* read pull-up
xrp1 rp_mid rwlb vddc vddc sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds a 1 on rbl against 15 leaking cells
xrp2 rbl qn rp_mid vddc sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ holds a 1 on rbl against 15 leaking cells

* read pull-down
xrn1 rbl rwl rn_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack gives 90 uA at ss, 85 C, 1.62 V
xrn2 rn_mid qn foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack gives 90 uA at ss, 85 C, 1.62 V
xrn3 foot rwl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ second off device of an unselected cell
.ends
