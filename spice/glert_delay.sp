.subckt glert_delay start code0 code1 code2 code3 ibias strobe vdd vss

* bias mirror
xnbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, so the mirror holds with vdd
cwire_bias ibias vss 10f $ wire estimate, 50 um along the stages
cwire_start start vss 10f $ wire estimate, 50 um along the stages at 0.2 fF/um

* start buffer
* The stages' clear and stack gates hang on a local copy of start, so that start itself carries only
* its wire and two small gates and reaches the dummy row driver early.
xstartbuf1 start start_n vdd vss glert_delay_inv wn=0.84 wp=1.68 $ light load on start
xstartbuf2 start_n start_local vdd vss glert_delay_inv wn=4.0 wp=8.0 $ 16 clears, 16 stack gates and the pick precharge, up before tap0 so stage 1 times like the others
cwire_start_local start_local vss 10f $ wire estimate, 50 um along the stages

* dummy read
* A read like the replica's sets tap0: a row driver like the decoder's, one read stack at the cell's
* sizes and a share of the read bitline's capacitance, so that code 0 follows the crossing.
xdrow1 start drow_n vdd vss glert_delay_inv wn=0.42 wp=0.84 $ minimum, light load on start
xdrow2 drow_n drow vdd vss glert_delay_inv wn=0.84 wp=2.0 $ fast edge, so the stack's current sets the discharge
xdpre drbl drow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off as the dummy row rises, like the keeper
xdrn1 drbl drow drn_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the cell's read stack
xdrn2 drn_mid vdd drn_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the cell's read stack, qn high
xdrn3 drn_foot drow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the cell's read stack
xdcap vss drbl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1.0 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the share of the rbl's discharge
xdsense drbl tap0 vdd vss glert_delay_inv wn=0.84 wp=2.0 $ trips near vdd/2 like the sense latch, fast into tap0

* starved chain
* tap0 comes from the dummy read's sense inverter and starts stage 1 sooner than a restore inverter starts
* the others, so stage 1 carries a longer capacitor to keep the first step as long as the rest
xstage1 tap0 tap1 run1 start_local ibias vdd vss glert_delay_stage lcap=0.80
xstage2 tap1 tap2 run2 start_local ibias vdd vss glert_delay_stage
xstage3 tap2 tap3 run3 start_local ibias vdd vss glert_delay_stage
xstage4 tap3 tap4 run4 start_local ibias vdd vss glert_delay_stage
xstage5 tap4 tap5 run5 start_local ibias vdd vss glert_delay_stage
xstage6 tap5 tap6 run6 start_local ibias vdd vss glert_delay_stage
xstage7 tap6 tap7 run7 start_local ibias vdd vss glert_delay_stage
xstage8 tap7 tap8 run8 start_local ibias vdd vss glert_delay_stage
xstage9 tap8 tap9 run9 start_local ibias vdd vss glert_delay_stage
xstage10 tap9 tap10 run10 start_local ibias vdd vss glert_delay_stage
xstage11 tap10 tap11 run11 start_local ibias vdd vss glert_delay_stage
xstage12 tap11 tap12 run12 start_local ibias vdd vss glert_delay_stage
xstage13 tap12 tap13 run13 start_local ibias vdd vss glert_delay_stage
xstage14 tap13 tap14 run14 start_local ibias vdd vss glert_delay_stage
xstage15 tap14 tap15 run15 start_local ibias vdd vss glert_delay_stage
* the last stage never fires and only loads tap15 like the others
xstage16 tap15 tap_end vss start_local ibias vdd vss glert_delay_stage

* chain stop
* the stage after the selected tap is stopped, so the taps beyond it stay low and draw no current; the
* stop gates are sized to release the selected tap's stage before tap 0 fires
xstop1 low0 high0 run1 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop2 low1 high0 run2 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop3 low2 high0 run3 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop4 low3 high0 run4 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop5 low0 high1 run5 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop6 low1 high1 run6 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop7 low2 high1 run7 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop8 low3 high1 run8 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop9 low0 high2 run9 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop10 low1 high2 run10 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop11 low2 high2 run11 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop12 low3 high2 run12 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop13 low0 high3 run13 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop14 low1 high3 run14 vdd vss glert_delay_nand2 wn=0.84 wp=1.68
xstop15 low2 high3 run15 vdd vss glert_delay_nand2 wn=0.84 wp=1.68

* code predecode
* The code registers switch the code at the edge that starts a read, 130 ps ahead of START at ff; the code
* lines are driven hard enough to settle before tap 0 fires even with a 50 ps lead.
xinvcode0 code0 code0_n vdd vss glert_delay_inv wn=1.0 wp=2.0 $ two code gates
xinvcode1 code1 code1_n vdd vss glert_delay_inv wn=1.0 wp=2.0 $ two code gates
xinvcode2 code2 code2_n vdd vss glert_delay_inv wn=1.0 wp=2.0 $ two code gates
xinvcode3 code3 code3_n vdd vss glert_delay_inv wn=1.0 wp=2.0 $ two code gates
xlow0 code0 code1 low0 vdd vss glert_delay_nor2
xlow1 code0_n code1 low1 vdd vss glert_delay_nor2
xlow2 code0 code1_n low2 vdd vss glert_delay_nor2
xlow3 code0_n code1_n low3 vdd vss glert_delay_nor2
xhigh0 code2 code3 high0 vdd vss glert_delay_nor2
xhigh1 code2_n code3 high1 vdd vss glert_delay_nor2
xhigh2 code2 code3_n high2 vdd vss glert_delay_nor2
xhigh3 code2_n code3_n high3 vdd vss glert_delay_nor2
cwire_low0 low0 vss 10f $ wire estimate, runs past all 16 taps
cwire_low1 low1 vss 10f $ wire estimate, runs past all 16 taps
cwire_low2 low2 vss 10f $ wire estimate, runs past all 16 taps
cwire_low3 low3 vss 10f $ wire estimate, runs past all 16 taps
cwire_high0 high0 vss 3f $ wire estimate, one group of 4 taps
cwire_high1 high1 vss 3f $ wire estimate, one group of 4 taps
cwire_high2 high2 vss 3f $ wire estimate, one group of 4 taps
cwire_high3 high3 vss 3f $ wire estimate, one group of 4 taps

* tap select
* One dynamic node for all taps. Static selects sit above the tap device, so a tap that fires
* outside the selected group finds its stack already cut off and cannot share charge with pick_n.
xpick_pre pick_n start_local vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores pick_n and the driver gate once the chain has cleared
xpick_keep pick_n strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pick_n against leakage, weak so a tap overrides it
xgroup0 pick_n high0 group0 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ selects taps 0 to 3
xgroup1 pick_n high1 group1 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ selects taps 4 to 7
xgroup2 pick_n high2 group2 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ selects taps 8 to 11
xgroup3 pick_n high3 group3 vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ selects taps 12 to 15
xpick0 group0 low0 tap0 vss glert_delay_pick
xpick1 group0 low1 tap1 vss glert_delay_pick
xpick2 group0 low2 tap2 vss glert_delay_pick
xpick3 group0 low3 tap3 vss glert_delay_pick
xpick4 group1 low0 tap4 vss glert_delay_pick
xpick5 group1 low1 tap5 vss glert_delay_pick
xpick6 group1 low2 tap6 vss glert_delay_pick
xpick7 group1 low3 tap7 vss glert_delay_pick
xpick8 group2 low0 tap8 vss glert_delay_pick
xpick9 group2 low1 tap9 vss glert_delay_pick
xpick10 group2 low2 tap10 vss glert_delay_pick
xpick11 group2 low3 tap11 vss glert_delay_pick
xpick12 group3 low0 tap12 vss glert_delay_pick
xpick13 group3 low1 tap13 vss glert_delay_pick
xpick14 group3 low2 tap14 vss glert_delay_pick
xpick15 group3 low3 tap15 vss glert_delay_pick
cwire_pick pick_n vss 5f $ wire estimate, 25 um along the taps

* strobe driver
* One inverter on pick_n, so that the pick stack's discharge, a three-device stack like the read
* stack, takes most of the gate delay after tap0 and follows the read path over temperature.
xpdrive strobe pick_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ rises into 17 latch clocks and about 100 fF of wire
xndrive strobe pick_n vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ falling edge is the reset, not timed

.ends

.subckt glert_delay_stage in out run start nbias vdd vss lcap=0.72
* starved stage
* The slow node falls through two branches: a read stack copy, whose current follows the cell's
* over supply and temperature, and a mirror of IBIAS at about the copy's current, which keeps the
* step from shrinking as fast as the read path with vdd. The restore inverter trips near vdd/2.
xpreset slow in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets the slow node while in is low
xpclear slow start vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ resets every stage at once when start falls, three times the mirror's current
xphold slow run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped stage high, minimum
xnswitch slow in tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps the mirror in saturation at its full current
xnstarve tail nbias foot vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ ten times the diode's w/l at a short length, so the bias line stays light and settles fast
xnrun foot run vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static, wide so the mirror source stays near vss
xtrack1 slow in track_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read stack copy at the cell's sizes, rwl position
xtrack2 track_mid start track_foot vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read stack copy, qn position on start, so that the clear never fights it
xtrack3 track_foot run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ read stack copy, stopped with the stage
xcap vss slow vss vss sky130_fd_pr__nfet_01v8 w=2.5 l={lcap} ad=0.725 as=0.725 pd=5.58 ps=5.58 $ sets the step
* restore inverter
xprestore out slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three times the nmos, trip near vdd/2
xnrestore out slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt glert_delay_pick group low tap vss
xlow group low mid vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ static select, settled while start is low
xtap mid tap vss vss sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ timed input, at the foot so an idle stack is cut off above it
.ends

.subckt glert_delay_inv in out vdd vss wn=0.42 wp=0.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
.ends

.subckt glert_delay_nand2 a b y vdd vss wn=0.42 wp=0.42
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
.ends

.subckt glert_delay_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ code path, up before the selected tap fires
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ code path, up before the selected tap fires
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ code path, releases the stop
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ code path, releases the stop
.ends
