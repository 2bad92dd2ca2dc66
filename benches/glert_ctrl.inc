* glert_ctrl in d_cosim, with bridges and kit buffers on its outputs
* XSPICE drops the truncation tolerance to 1 when any A device is present, which makes a whole-macro
* run several times slower; the controller's edges are breakpoints anyway, so the analog default stays
.option xtrtol=7

.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

.subckt glert_ctrl_io clk rst_n rep cal ready calfail code0 code1 code2 code3 vddl vss

* input bridges
ainputs [clk rst_n rep] [clk_d rst_n_d rep_d] glert_ctrl_adc
.model glert_ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* controller
* the vector order is MSB first, as the wrapper packs it
acontroller [clk_d rst_n_d rep_d] [cal_d ready_d calfail_d code3_d code2_d code1_d code0_d] glert_ctrl_model
.model glert_ctrl_model d_cosim simulation="$ROOT/build/rtl/glert_ctrl_cosim.so" delay=10p

* output bridges
aoutputs [cal_d ready_d calfail_d code3_d code2_d code1_d code0_d] [cal_a ready_a calfail_a code3_a code2_a code1_a code0_a] glert_ctrl_dac
.model glert_ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* output buffers
xbufcal cal_a vss vss vddl vddl cal sky130_fd_sc_hd__buf_1
xbufready ready_a vss vss vddl vddl ready sky130_fd_sc_hd__buf_1
xbufcalfail calfail_a vss vss vddl vddl calfail sky130_fd_sc_hd__buf_1
xbufcode0 code0_a vss vss vddl vddl code0 sky130_fd_sc_hd__buf_1
xbufcode1 code1_a vss vss vddl vddl code1 sky130_fd_sc_hd__buf_1
xbufcode2 code2_a vss vss vddl vddl code2 sky130_fd_sc_hd__buf_1
xbufcode3 code3_a vss vss vddl vddl code3 sky130_fd_sc_hd__buf_1

.ends
