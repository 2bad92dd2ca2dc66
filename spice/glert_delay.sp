.subckt glert_delay start code0 code1 code2 code3 ibias strobe vdd vss

* bias mirror
xnbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, so the mirror holds with vdd
xnbias_cap vss ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ about 100 ff, absorbs the kick of each switching tail
cwire_bias ibias vss 10f $ wire estimate, 50 um along the stages

* start buffer
xstartinv start start_n vdd vss glert_delay_inv
xtapdrive start_n tap0 vdd vss glert_delay_tapdrive

* starved chain
xstage1 tap0 tap1 run1 ibias vdd vss glert_delay_stage
xstage2 tap1 tap2 run2 ibias vdd vss glert_delay_stage
xstage3 tap2 tap3 run3 ibias vdd vss glert_delay_stage
xstage4 tap3 tap4 run4 ibias vdd vss glert_delay_stage
xstage5 tap4 tap5 run5 ibias vdd vss glert_delay_stage
xstage6 tap5 tap6 run6 ibias vdd vss glert_delay_stage
xstage7 tap6 tap7 run7 ibias vdd vss glert_delay_stage
xstage8 tap7 tap8 run8 ibias vdd vss glert_delay_stage
xstage9 tap8 tap9 run9 ibias vdd vss glert_delay_stage
xstage10 tap9 tap10 run10 ibias vdd vss glert_delay_stage
xstage11 tap10 tap11 run11 ibias vdd vss glert_delay_stage
xstage12 tap11 tap12 run12 ibias vdd vss glert_delay_stage
xstage13 tap12 tap13 run13 ibias vdd vss glert_delay_stage
xstage14 tap13 tap14 run14 ibias vdd vss glert_delay_stage
xstage15 tap14 tap15 run15 ibias vdd vss glert_delay_stage
* the last stage never fires and only loads tap15 like the others
xstage16 tap15 tap_end vss ibias vdd vss glert_delay_stage

* chain stop
* the stage after the selected tap is stopped, so the taps beyond it stay low and draw no current
xstop1 low0 high0 run1 vdd vss glert_delay_nand2
xstop2 low1 high0 run2 vdd vss glert_delay_nand2
xstop3 low2 high0 run3 vdd vss glert_delay_nand2
xstop4 low3 high0 run4 vdd vss glert_delay_nand2
xstop5 low0 high1 run5 vdd vss glert_delay_nand2
xstop6 low1 high1 run6 vdd vss glert_delay_nand2
xstop7 low2 high1 run7 vdd vss glert_delay_nand2
xstop8 low3 high1 run8 vdd vss glert_delay_nand2
xstop9 low0 high2 run9 vdd vss glert_delay_nand2
xstop10 low1 high2 run10 vdd vss glert_delay_nand2
xstop11 low2 high2 run11 vdd vss glert_delay_nand2
xstop12 low3 high2 run12 vdd vss glert_delay_nand2
xstop13 low0 high3 run13 vdd vss glert_delay_nand2
xstop14 low1 high3 run14 vdd vss glert_delay_nand2
xstop15 low2 high3 run15 vdd vss glert_delay_nand2

* code predecode
xinvcode0 code0 code0_n vdd vss glert_delay_inv
xinvcode1 code1 code1_n vdd vss glert_delay_inv
xinvcode2 code2 code2_n vdd vss glert_delay_inv
xinvcode3 code3 code3_n vdd vss glert_delay_inv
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
* one dynamic node with a stack per tap gives every code the same path to strobe
* the precharge takes start itself, so the node is released two gates ahead of tap0 and a code 0 strobe does not fight it
xprecharge strobe_n start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges the node while start is low
xkeeper strobe_n sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and weak, only replaces leakage
xpick0 strobe_n low0 high0 tap0 vss glert_delay_pick
xpick1 strobe_n low1 high0 tap1 vss glert_delay_pick
xpick2 strobe_n low2 high0 tap2 vss glert_delay_pick
xpick3 strobe_n low3 high0 tap3 vss glert_delay_pick
xpick4 strobe_n low0 high1 tap4 vss glert_delay_pick
xpick5 strobe_n low1 high1 tap5 vss glert_delay_pick
xpick6 strobe_n low2 high1 tap6 vss glert_delay_pick
xpick7 strobe_n low3 high1 tap7 vss glert_delay_pick
xpick8 strobe_n low0 high2 tap8 vss glert_delay_pick
xpick9 strobe_n low1 high2 tap9 vss glert_delay_pick
xpick10 strobe_n low2 high2 tap10 vss glert_delay_pick
xpick11 strobe_n low3 high2 tap11 vss glert_delay_pick
xpick12 strobe_n low0 high3 tap12 vss glert_delay_pick
xpick13 strobe_n low1 high3 tap13 vss glert_delay_pick
xpick14 strobe_n low2 high3 tap14 vss glert_delay_pick
xpick15 strobe_n low3 high3 tap15 vss glert_delay_pick
cwire_select strobe_n vss 10f $ wire estimate, runs past all 16 taps

* strobe driver
xsense strobe_n sense vdd vss glert_delay_sense
xpredrive sense strobe_p vdd vss glert_delay_predrive
xpdrive strobe strobe_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rises into 17 latch clocks and 17 ff in about 80 ps
xndrive strobe strobe_p vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falling edge is the reset, not timed

.ends

.subckt glert_delay_stage in out run nbias vdd vss
* starved inverter
xpreset slow in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the slow node light
xphold slow run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped stage high, minimum
xnswitch slow in tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the shared tail node small
xnstarve tail nbias foot vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the diode, sets the discharge current
xnrun foot run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, wide so the mirror source stays near vss
* restore inverter
* the restore is well above minimum to keep its own delay, which follows the corner and not ibias, a small part of the step
xprestore out slow vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ trip near vdd/2, fast rising tap
xnrestore out slow vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ trip near vdd/2
.ends

.subckt glert_delay_pick node low high tap vss
* the tap sits at the bottom, so a tap that rises while unselected never reaches the node
xnlow node low mid1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static, wide to speed the stack
xnhigh mid1 high mid2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ static, wide to speed the stack
xntap mid2 tap vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, sets the fall of the select node
.ends

.subckt glert_delay_sense in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ strong pull-up trips early on the falling select node
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, the falling output is the reset
.ends

.subckt glert_delay_tapdrive in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as the restore inverter, so tap0 has the edge of the other taps
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as the restore inverter
.ends

.subckt glert_delay_predrive in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset edge of the driver, not timed
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ pulls the 4 um driver gate down in about 30 ps
.ends

.subckt glert_delay_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced with the nmos
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends

.subckt glert_delay_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code path, minimum
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code path, minimum
xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code path, minimum
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code path, minimum
.ends

.subckt glert_delay_nor2 a b y vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code path, settles while start is low
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static code path, settles while start is low
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code path, minimum
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code path, minimum
.ends
