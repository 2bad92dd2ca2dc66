.subckt glert_timing clk ce we cal ready addr0 addr1 addr2 addr3 code0 code1 code2 code3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 a0 a1 a2 a3 a0_n a1_n a2_n a3_n c0 c1 c2 c3 rden wren start d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss

* clock buffer
* ckn comes from the pin in one stage and ckp in two light ones, so both reach the registers early.
xclk_n clk ckn vdd vss glert_timing_inv wn=3.5 wp=7.0 $ 26 registers
xclk_p1 clk ckp_n vdd vss glert_timing_inv wn=2.0 wp=4.0 $ ckp driver input
xclk_p2 ckp_n ckp vdd vss glert_timing_inv wn=6.0 wp=14.0 $ 27 registers, four complement slaves and the phase gates
cw_ckp ckp vss 12f
cw_ckn ckn vss 12f

* cal and ready
* Both come from the controller's flops 0.1 ns after the edge, so a few inverters are placed
* in front of the gates to hold them off the registers until the masters are closed.
xcal1 cal cal_x vdd vss glert_timing_inv wn=0.42 wp=0.42 $ hold delay
xcal2 cal_x cal_d vdd vss glert_timing_inv wn=0.42 wp=0.84 $ hold delay, one gate input
xcal3 cal_d cal_n vdd vss glert_timing_inv wn=0.84 wp=1.68 $ five gate inputs
xready1 ready ready_x vdd vss glert_timing_inv wn=0.42 wp=0.42 $ hold delay
xready2 ready_x ready_d vdd vss glert_timing_inv wn=0.42 wp=0.84 $ hold delay, two gate inputs

* read and write requests
* rd = cal or (ce and ready and not we), wr = ce and ready and we and not cal
xwe_n we we_n vdd vss glert_timing_inv wn=0.42 wp=0.84 $ two gate inputs
xce_ready ce ready_d ce_ready_n vdd vss glert_timing_nand2 wn=0.84 wp=0.84 $ one gate input
xrd1 ce ready_d we_n rd_x vdd vss glert_timing_nand3 wn=0.84 wp=0.84 $ one gate input
xrd2 cal_n rd_x rd_eff vdd vss glert_timing_nand2 wn=0.84 wp=0.84 $ one register input
xwr1 ce_ready_n we_n cal_d wr_eff vdd vss glert_timing_nor3 wn=0.42 wp=1.68 $ one register input
xreg_rd rd_eff rd_q ckp ckn vdd vss glert_timing_dff wn=0.42 wp=0.84 $ two phase gates
xreg_wr wr_eff wr_q ckp ckn vdd vss glert_timing_dff wn=0.42 wp=0.84 $ one phase gate

* address
xaddr0 addr0 addr0_n vdd vss glert_timing_inv wn=0.42 wp=0.84 $ one gate input
xaddr0_cal addr0_n cal_n addr0_eff vdd vss glert_timing_nand2 wn=0.84 wp=0.84 $ one register input
xreg_a0 addr0_eff a0 a0_n ckp ckn vdd vss glert_timing_address_register wn=1.5 wp=4.2 wm=1.26 wt=1.26 $ two predecoder inputs and 8.6 fF a rail; wide slaves for the deselect path
xaddr1 addr1 addr1_n vdd vss glert_timing_inv wn=0.42 wp=0.84 $ one gate input
xaddr1_cal addr1_n cal_n addr1_eff vdd vss glert_timing_nand2 wn=0.84 wp=0.84 $ one register input
xreg_a1 addr1_eff a1 a1_n ckp ckn vdd vss glert_timing_address_register wn=1.5 wp=4.2 wm=1.26 wt=1.26 $ two predecoder inputs and 8.6 fF a rail; wide slaves for the deselect path
xaddr2 addr2 addr2_n vdd vss glert_timing_inv wn=0.42 wp=0.84 $ one gate input
xaddr2_cal addr2_n cal_n addr2_eff vdd vss glert_timing_nand2 wn=0.84 wp=0.84 $ one register input
xreg_a2 addr2_eff a2 a2_n ckp ckn vdd vss glert_timing_address_register wn=1.5 wp=4.2 wm=1.26 wt=1.26 $ two predecoder inputs and 8.6 fF a rail; wide slaves for the deselect path
xaddr3 addr3 addr3_n vdd vss glert_timing_inv wn=0.42 wp=0.84 $ one gate input
xaddr3_cal addr3_n cal_n addr3_eff vdd vss glert_timing_nand2 wn=0.84 wp=0.84 $ one register input
xreg_a3 addr3_eff a3 a3_n ckp ckn vdd vss glert_timing_address_register wn=1.5 wp=4.2 wm=1.26 wt=1.26 $ two predecoder inputs and 8.6 fF a rail; wide slaves for the deselect path

* delay code
* The code is registered like the address, so a code that the controller sets at one edge is read at the
* next and reaches the delay line well before START, however late the controller's clock tree and output
* stage are.
xreg_c0 code0 c0 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ code inverter, two code gates and 10 fF
xreg_c1 code1 c1 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ code inverter, two code gates and 10 fF
xreg_c2 code2 c2 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ code inverter, two code gates and 10 fF
xreg_c3 code3 c3 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ code inverter, two code gates and 10 fF

* write data
xreg_d0 din0 d0 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d1 din1 d1 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d2 din2 d2 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d3 din3 d3 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d4 din4 d4 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d5 din5 d5 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d6 din6 d6 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d7 din7 d7 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d8 din8 d8 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d9 din9 d9 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d10 din10 d10 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d11 din11 d11 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d12 din12 d12 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d13 din13 d13 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d14 din14 d14 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF
xreg_d15 din15 d15 ckp ckn vdd vss glert_timing_dff wn=0.84 wp=1.68 $ write driver and 17 fF

* row select copy
* A copy of the slowest row select edge, switched at every rising edge and restored while CLK is low: an
* address register whose output rises, the predecoder falling with both inputs rising and the row gate rising,
* each at the decoder's sizes and loads. The enables rise after it, so a newly addressed row is selected
* before its read or write wordline.
xsel_reg sel_a ckp ckn vdd vss glert_timing_select_register $ address register copy, one rail
xsel_pre sel_a sel_a sel_pre_n vdd vss glert_timing_nand2 wn=1.5 wp=3.0 $ predecoder copy, both inputs rising as on an all-bits change
xsel_row vss sel_pre_n sel vdd vss glert_timing_nor2 wn=2.5 wp=6.25 $ row gate copy at 2.5 times, for three phase gates against a row's two enable gates

* row select copy loads
cw_sel_a sel_a vss 8.6f
xsel_pre_n vss sel_pre_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ the other 1.5 of four row gate nmos of 1.0 um
xsel_pre_p vdd sel_pre_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.75 l=0.15 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ the other 1.5 of four row gate pmos of 2.5 um
cw_sel_pre sel_pre_n vss 8.6f

* phase gates
* ckp ends the enables at the falling edge, well before the copy is restored.
xrden1 sel ckp rd_q rden_n vdd vss glert_timing_nand3 wn=2.0 wp=0.84 $ rden driver input
xrden2 rden_n rden vdd vss glert_timing_inv wn=1.5 wp=5.0 $ 17 read gates, keeper enable and wire
xwren1 sel ckp wr_q wren_n vdd vss glert_timing_nand3 wn=2.5 wp=1.0 $ wren driver input
xwren2 wren_n wren vdd vss glert_timing_inv wn=2.5 wp=7.0 $ 17 row gates, 16 drivers and wire
xstart1 sel ckp rd_q start_n vdd vss glert_timing_nand3 wn=1.2 wp=0.84 $ start driver input
xstart2 start_n start vdd vss glert_timing_inv wn=1.2 wp=3.0 $ delay line input and wire
.ends

.subckt glert_timing_dff d q ckp ckn vdd vss wn=0.84 wp=1.68 wm=0.42 wt=0.42
* master, open while the clock is low
xmtn d ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock load
xmtp d ckp m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock load
xmn mb m vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={wm*0.29} as={wm*0.29} pd={2*(wm+0.29)} ps={2*(wm+0.29)} $ drives the slave, set by the instance
xmp mb m vdd vdd sky130_fd_pr__pfet_01v8 w={2*wm} l=0.15 ad={2*wm*0.29} as={2*wm*0.29} pd={2*(2*wm+0.29)} ps={2*(2*wm+0.29)} $ drives the slave, set by the instance
xmfn1 m ckp mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, off while open
xmfn2 mfn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
xmfp1 m ckn mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, off while open
xmfp2 mfp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback

* slave, open while the clock is high
xstn mb ckp s vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} $ set by the instance
xstp mb ckn s vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} $ set by the instance
xsn q s vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ output load, set by the instance
xsp q s vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ output load, set by the instance
xsfn1 s ckn sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, off while open
xsfn2 sfn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
xsfp1 s ckp sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, off while open
xsfp2 sfp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
.ends

.subckt glert_timing_address_register d q q_n ckp ckn vdd vss wn=1.5 wp=2.8 wm=0.84 wt=0.84
* master, open while the clock is low
xmtn d ckn m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock load
xmtp d ckp m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum clock load
xmn mb m vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={wm*0.29} as={wm*0.29} pd={2*(wm+0.29)} ps={2*(wm+0.29)} $ drives the slave, set by the instance
xmp mb m vdd vdd sky130_fd_pr__pfet_01v8 w={2*wm} l=0.15 ad={2*wm*0.29} as={2*wm*0.29} pd={2*(2*wm+0.29)} ps={2*(2*wm+0.29)} $ drives the slave, set by the instance
xmfn1 m ckp mfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, off while open
xmfn2 mfn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
xmfp1 m ckn mfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, off while open
xmfp2 mfp mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback

xmbn mbb mb vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={wm*0.29} as={wm*0.29} pd={2*(wm+0.29)} ps={2*(wm+0.29)} $ second master output, as the first
xmbp mbb mb vdd vdd sky130_fd_pr__pfet_01v8 w={2*wm} l=0.15 ad={2*wm*0.29} as={2*wm*0.29} pd={2*(2*wm+0.29)} ps={2*(2*wm+0.29)} $ second master output, as the first

* slave, open while the clock is high
xstn mb ckp s vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} $ set by the instance
xstp mb ckn s vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} $ set by the instance
xsn q s vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ output load, set by the instance
xsp q s vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ output load, set by the instance
xsfn1 s ckn sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, off while open
xsfn2 sfn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
xsfp1 s ckp sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, off while open
xsfp2 sfp q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback

* complement slave from a second master output, so both rails leave the register at once
xstn_n mbb ckp s_n vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} $ set by the instance
xstp_n mbb ckn s_n vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} $ set by the instance
xsn_n q_n s_n vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ output load, set by the instance
xsp_n q_n s_n vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ output load, set by the instance
xsfn1_n s_n ckn sfn_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, off while open
xsfn2_n sfn_n q_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
xsfp1_n s_n ckp sfp_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, off while open
xsfp2_n sfp_n q_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
.ends

.subckt glert_timing_select_register q ckp ckn vdd vss wn=1.5 wp=4.2 wm=1.26 wt=1.26
* master side held at 0
xmp mb vdd vdd vdd sky130_fd_pr__pfet_01v8 w={2*wm} l=0.15 ad={2*wm*0.29} as={2*wm*0.29} pd={2*(2*wm+0.29)} ps={2*(2*wm+0.29)} $ as the register's master, off
xmn mb vdd vss vss sky130_fd_pr__nfet_01v8 w={wm} l=0.15 ad={wm*0.29} as={wm*0.29} pd={2*(wm+0.29)} ps={2*(wm+0.29)} $ as the register's master

* slave as in the register
xstn mb ckp s vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} $ set by the instance
xstp mb ckn s vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} $ set by the instance
xsn q s vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ output load, set by the instance
xsp q s vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ output load, set by the instance

* The slave's feedback stack sets s while CLK is low, its data gate held on, so the output rises at
* every edge. The pull-down half is held off and kept for its load on s.
xsfn1 s ckn sfn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
xsfn2 sfn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback, off
xsfp1 s ckp sfp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
xsfp2 sfp vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum feedback
.ends

.subckt glert_timing_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
.ends

.subckt glert_timing_nand2 a b y vdd vss wn=0.84 wp=0.84
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair, set by the instance
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series pair, set by the instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
.ends

.subckt glert_timing_nor2 a b y vdd vss wn=0.42 wp=1.26
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xpa y a mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, set by the instance
xpb mid b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series pair, set by the instance
.ends

.subckt glert_timing_nor3 a b c y vdd vss wn=0.42 wp=1.68
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ set by the instance
xpa y a mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series stack, set by the instance
xpb mid1 b mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series stack, set by the instance
xpc mid2 c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ series stack, set by the instance
.ends

.subckt glert_timing_nand3 a b c y vdd vss wn=1.5 wp=1.5
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series stack, set by the instance
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series stack, set by the instance
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} $ series stack, set by the instance
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} $ set by the instance
.ends
