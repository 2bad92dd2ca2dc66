* glert_ctrl in d_cosim, with the routed controller's clock tree and output stage on the kit's cells
* XSPICE drops the truncation tolerance to 1 when any A device is present, which makes a whole-macro
* run several times slower; the controller's edges are breakpoints anyway, so the analog default stays
.option xtrtol=7

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* The kit's Liberty tables, by which the routed controller is timed, give 1.2 to 1.7 times the delays of its
* transistor models, so the controller's clock tree starts ctrl_lag after the pin. 0.2 ns gives the routed
* CLK to CODE at tt (0.87 ns, OpenSTA with the layout's parasitics and no derate).
.param ctrl_lag=0.2n

.subckt glert_ctrl_io clk rst_n rep cal ready calfail code0 code1 code2 code3 vddl vss

* The RTL steps at the pin's edge and its outputs are taken again by the kit's own flip-flops behind a
* root and a leaf clkbuf_4, as in the routed controller, so CAL, READY and CODE leave at the routed
* controller's clock-to-output time and follow corner, supply and temperature. The leaf edge comes at least
* 0.2 ns after the pin's, well after the RTL's outputs have settled. rep moves only at a strobe, at least
* 0.5 ns after an edge and 4.5 ns before the next, so sampling it at the pin's edge changes nothing.

* clock tree
aclk_lag clk_d clk_lag_d glert_ctrl_lag
.model glert_ctrl_lag d_buffer rise_delay={ctrl_lag+1p} fall_delay={ctrl_lag+1p}
aclk_tree [clk_lag_d] [clk_lag] glert_ctrl_dac_clock
.model glert_ctrl_dac_clock dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
xroot clk_lag vss vss vddl vddl ck_root sky130_fd_sc_hd__clkbuf_4
cw_root ck_root vss 7f $ the other leaf buffer and the wire
xleaf ck_root vss vss vddl vddl ck_leaf sky130_fd_sc_hd__clkbuf_4
cw_leaf ck_leaf vss 27f $ four more flip-flops and the wire, 40 fF in all as routed

* reset port buffer
xbufrst rst_n vss vss vddl vddl rst_b sky130_fd_sc_hd__buf_2

* input bridges
ainputs [clk rst_n rep] [clk_d rst_n_d rep_d] glert_ctrl_adc
.model glert_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* controller
* the vector order is MSB first, as the wrapper packs it
acontroller [clk_d rst_n_d rep_d] [cal_d ready_d calfail_d code3_d code2_d code1_d code0_d] glert_ctrl_model
.model glert_ctrl_model d_cosim simulation="$ROOT/build/rtl/glert_ctrl_cosim.so" delay=1p

* output bridges into the flip-flops' data inputs
aoutputs [cal_d ready_d calfail_d code3_d code2_d code1_d code0_d] [cal_next ready_next calfail_next code3_next code2_next code1_next code0_next] glert_ctrl_dac
.model glert_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=20p t_fall=20p

* output flip-flops
xffcal ck_leaf cal_next rst_b vss vss vddl vddl cal_q sky130_fd_sc_hd__dfrtp_1
xffready ck_leaf ready_next rst_b vss vss vddl vddl ready_q sky130_fd_sc_hd__dfrtp_1
xffcalfail ck_leaf calfail_next rst_b vss vss vddl vddl calfail_q sky130_fd_sc_hd__dfrtp_1
xffcode0 ck_leaf code0_next rst_b vss vss vddl vddl code0_q sky130_fd_sc_hd__dfrtp_1
xffcode1 ck_leaf code1_next rst_b vss vss vddl vddl code1_q sky130_fd_sc_hd__dfrtp_1
xffcode2 ck_leaf code2_next rst_b vss vss vddl vddl code2_q sky130_fd_sc_hd__dfrtp_1
xffcode3 ck_leaf code3_next rst_b vss vss vddl vddl code3_q sky130_fd_sc_hd__dfrtp_1
cw_cal_q cal_q vss 2f $ next-state logic and the wire
cw_ready_q ready_q vss 2f $ next-state logic and the wire
cw_calfail_q calfail_q vss 2f $ next-state logic and the wire
cw_code0_q code0_q vss 2f $ next-state logic and the wire
cw_code1_q code1_q vss 2f $ next-state logic and the wire
cw_code2_q code2_q vss 2f $ next-state logic and the wire
cw_code3_q code3_q vss 2f $ next-state logic and the wire

* output port buffers, each into the 10 fF that the flow's constraints give an output
xbufcal cal_q vss vss vddl vddl cal sky130_fd_sc_hd__buf_2
xbufready ready_q vss vss vddl vddl ready sky130_fd_sc_hd__buf_2
xbufcalfail calfail_q vss vss vddl vddl calfail sky130_fd_sc_hd__buf_2
xbufcode0 code0_q vss vss vddl vddl code0 sky130_fd_sc_hd__buf_2
xbufcode1 code1_q vss vss vddl vddl code1 sky130_fd_sc_hd__buf_2
xbufcode2 code2_q vss vss vddl vddl code2 sky130_fd_sc_hd__buf_2
xbufcode3 code3_q vss vss vddl vddl code3 sky130_fd_sc_hd__buf_2
cw_cal cal vss 10f
cw_ready ready vss 10f
cw_calfail calfail vss 10f
cw_code0 code0 vss 10f
cw_code1 code1 vss 10f
cw_code2 code2 vss 10f
cw_code3 code3 vss 10f

.ends
