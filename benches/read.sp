GLERT read access: slowest 0 read, then a 1 read right after it
.param vdd=1.8 ibias=10u
.include ../spice/glert_macro.sp
.include glert_ctrl.inc
.include read_stimulus.inc

* supplies: the macro alone on vsup; controller cells and the bias reference apart
vsup vdd 0 {vdd}
vctl vddl 0 {vdd}
vref vref 0 {vdd}
iibias vref ibias {ibias}

* macro and controller
xm clk ce we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 cal ready code0 code1 code2 code3 rep ibias vdd 0 glert_macro
xctrl clk rst_n rep cal ready calfail code0 code1 code2 code3 vddl 0 glert_ctrl_io

* output loads
cl_dout0 dout0 0 10f
cl_dout1 dout1 0 10f
cl_dout2 dout2 0 10f
cl_dout3 dout3 0 10f
cl_dout4 dout4 0 10f
cl_dout5 dout5 0 10f
cl_dout6 dout6 0 10f
cl_dout7 dout7 0 10f
cl_dout8 dout8 0 10f
cl_dout9 dout9 0 10f
cl_dout10 dout10 0 10f
cl_dout11 dout11 0 10f
cl_dout12 dout12 0 10f
cl_dout13 dout13 0 10f
cl_dout14 dout14 0 10f
cl_dout15 dout15 0 10f

.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(clk)
* step left to the truncation error, as in the macro bench
.options bypass=1
.tran 1n {t_stop}

* clock to every data output, falling for the 0 read and rising for the 1 read
.meas tran fall0 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout0) val={vdd/2} fall=1 td={t_zero}
.meas tran fall1 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout1) val={vdd/2} fall=1 td={t_zero}
.meas tran fall2 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout2) val={vdd/2} fall=1 td={t_zero}
.meas tran fall3 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout3) val={vdd/2} fall=1 td={t_zero}
.meas tran fall4 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout4) val={vdd/2} fall=1 td={t_zero}
.meas tran fall5 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout5) val={vdd/2} fall=1 td={t_zero}
.meas tran fall6 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout6) val={vdd/2} fall=1 td={t_zero}
.meas tran fall7 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout7) val={vdd/2} fall=1 td={t_zero}
.meas tran fall8 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout8) val={vdd/2} fall=1 td={t_zero}
.meas tran fall9 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout9) val={vdd/2} fall=1 td={t_zero}
.meas tran fall10 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout10) val={vdd/2} fall=1 td={t_zero}
.meas tran fall11 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout11) val={vdd/2} fall=1 td={t_zero}
.meas tran fall12 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout12) val={vdd/2} fall=1 td={t_zero}
.meas tran fall13 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout13) val={vdd/2} fall=1 td={t_zero}
.meas tran fall14 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout14) val={vdd/2} fall=1 td={t_zero}
.meas tran fall15 trig v(clk) val={vdd/2} rise=1 td={t_zero-1n} targ v(dout15) val={vdd/2} fall=1 td={t_zero}
.meas tran rise0 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout0) val={vdd/2} rise=1 td={t_one}
.meas tran rise1 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout1) val={vdd/2} rise=1 td={t_one}
.meas tran rise2 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout2) val={vdd/2} rise=1 td={t_one}
.meas tran rise3 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout3) val={vdd/2} rise=1 td={t_one}
.meas tran rise4 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout4) val={vdd/2} rise=1 td={t_one}
.meas tran rise5 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout5) val={vdd/2} rise=1 td={t_one}
.meas tran rise6 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout6) val={vdd/2} rise=1 td={t_one}
.meas tran rise7 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout7) val={vdd/2} rise=1 td={t_one}
.meas tran rise8 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout8) val={vdd/2} rise=1 td={t_one}
.meas tran rise9 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout9) val={vdd/2} rise=1 td={t_one}
.meas tran rise10 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout10) val={vdd/2} rise=1 td={t_one}
.meas tran rise11 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout11) val={vdd/2} rise=1 td={t_one}
.meas tran rise12 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout12) val={vdd/2} rise=1 td={t_one}
.meas tran rise13 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout13) val={vdd/2} rise=1 td={t_one}
.meas tran rise14 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout14) val={vdd/2} rise=1 td={t_one}
.meas tran rise15 trig v(clk) val={vdd/2} rise=1 td={t_one-1n} targ v(dout15) val={vdd/2} rise=1 td={t_one}
.meas tran access_ns param='1e9*max(max(max(max(max(fall0,rise0),max(fall1,rise1)),max(max(fall2,rise2),max(fall3,rise3))),max(max(max(fall4,rise4),max(fall5,rise5)),max(max(fall6,rise6),max(fall7,rise7)))),max(max(max(max(fall8,rise8),max(fall9,rise9)),max(max(fall10,rise10),max(fall11,rise11))),max(max(max(fall12,rise12),max(fall13,rise13)),max(max(fall14,rise14),max(fall15,rise15)))))'
.end
