.subckt glert_delay start code0 code1 code2 code3 ibias strobe vdd vss

* bias mirror
xnbias1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ long unit, so the mirror holds with vdd
cwire_bias ibias vss 10f $ wire estimate, 50 um along the stages

* start buffer
xstartbuf start tap0 vdd vss glert_delay_buf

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
xselect0 tap0 low0 high0 pick0_n vdd vss glert_delay_nand3
xselect1 tap1 low1 high0 pick1_n vdd vss glert_delay_nand3
xselect2 tap2 low2 high0 pick2_n vdd vss glert_delay_nand3
xselect3 tap3 low3 high0 pick3_n vdd vss glert_delay_nand3
xselect4 tap4 low0 high1 pick4_n vdd vss glert_delay_nand3
xselect5 tap5 low1 high1 pick5_n vdd vss glert_delay_nand3
xselect6 tap6 low2 high1 pick6_n vdd vss glert_delay_nand3
xselect7 tap7 low3 high1 pick7_n vdd vss glert_delay_nand3
xselect8 tap8 low0 high2 pick8_n vdd vss glert_delay_nand3
xselect9 tap9 low1 high2 pick9_n vdd vss glert_delay_nand3
xselect10 tap10 low2 high2 pick10_n vdd vss glert_delay_nand3
xselect11 tap11 low3 high2 pick11_n vdd vss glert_delay_nand3
xselect12 tap12 low0 high3 pick12_n vdd vss glert_delay_nand3
xselect13 tap13 low1 high3 pick13_n vdd vss glert_delay_nand3
xselect14 tap14 low2 high3 pick14_n vdd vss glert_delay_nand3
xselect15 tap15 low3 high3 pick15_n vdd vss glert_delay_nand3

* group merge
* odd groups take their taps in reverse stack order, so the stack delay of a tap does not jump at group boundaries
xgroup0 pick0_n pick1_n pick2_n pick3_n group0 vdd vss glert_delay_nand4
xgroup1 pick7_n pick6_n pick5_n pick4_n group1 vdd vss glert_delay_nand4
xgroup2 pick8_n pick9_n pick10_n pick11_n group2 vdd vss glert_delay_nand4
xgroup3 pick15_n pick14_n pick13_n pick12_n group3 vdd vss glert_delay_nand4
cwire_group0 group0 vss 5f $ wire estimate, 25 um to the merge gate
cwire_group1 group1 vss 5f $ wire estimate, 25 um to the merge gate
cwire_group2 group2 vss 5f $ wire estimate, 25 um to the merge gate
cwire_group3 group3 vss 5f $ wire estimate, 25 um to the merge gate
xmerge group0 group1 group2 group3 strobe_n vdd vss glert_delay_nor4

* strobe driver
xpdrive strobe strobe_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rises into 17 latch clocks and 17 fF in about 80 ps
xndrive strobe strobe_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ falling edge is the reset, not timed

.ends

.subckt glert_delay_stage in out run nbias vdd vss
* starved inverter
* the stop switch sits under the mirror device, so a running stage shares charge with the tail node alone
xpreset slow in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the slow node light
xphold slow run vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a stopped stage high, minimum
xnswitch slow in tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the shared tail node small
xnstarve tail nbias foot vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 1.2 times the diode, sets the discharge current
xnrun foot run vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, wide so the mirror source stays near vss
* restore inverter
xprestore out slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nmos width to lift the trip point, which still sits near 0.4 V at tt
xnrestore out slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down limits crowbar during the ramp
.ends

.subckt glert_delay_buf in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light load on start
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light load on start
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one stage and one select gate
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one stage and one select gate
.ends

.subckt glert_delay_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code path, minimum
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static code path, minimum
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

.subckt glert_delay_nand3 tap low high y vdd vss
* the tap is the late input, so it sits next to the output
xptap y tap vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ rising output is the reset, minimum
xplow y low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the output high when unselected
xphigh y high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the output high when unselected
xntap y tap mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the tap load light
xnlow mid1 low mid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, wide to speed the stack
xnhigh mid2 high vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, wide to speed the stack
.ends

.subckt glert_delay_nand4 a b c d y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising output is the timed edge
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising output is the timed edge
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising output is the timed edge
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ rising output is the timed edge
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the stack adds little to the rising edge
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the stack adds little to the rising edge
xnc mid2 c mid3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the stack adds little to the rising edge
xnd mid3 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the stack adds little to the rising edge
.ends

.subckt glert_delay_nor4 a b c d y vdd vss
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series reset the driver within 0.3 ns
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series reset the driver within 0.3 ns
xpc mid3 c mid2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series reset the driver within 0.3 ns
xpd y d mid3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ four in series reset the driver within 0.3 ns
xna y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ falling output is the timed edge into the driver
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ falling output is the timed edge into the driver
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ falling output is the timed edge into the driver
xnd y d vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ falling output is the timed edge into the driver
.ends
