GLERT lag: calibration, then rows 0, 15, 0, 15 with every data column's one 0 on one of them
.param vdd=1.8 ibias=10u max_step=200p
.include ../spice/glert_macro.sp
.include glert_ctrl.inc
.include lag_stimulus.inc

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

* Gear integration with a 200 ps maximum step: halving it moves the strobe lag by less than 2 ps. The record
* holds the simulator's own points, and the post interpolates between them.
.options bypass=1 method=gear
.tran 1n {t_stop} 0 {max_step}

.control
save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xm.strobe) v(ready) v(code0) v(code1) v(code2) v(code3) v(xm.xcore.xrep.rbl) v(xm.xcore.xcol0.rbl) v(xm.xcore.xcol1.rbl) v(xm.xcore.xcol2.rbl) v(xm.xcore.xcol3.rbl) v(xm.xcore.xcol4.rbl) v(xm.xcore.xcol5.rbl) v(xm.xcore.xcol6.rbl) v(xm.xcore.xcol7.rbl) v(xm.xcore.xcol8.rbl) v(xm.xcore.xcol9.rbl) v(xm.xcore.xcol10.rbl) v(xm.xcore.xcol11.rbl) v(xm.xcore.xcol12.rbl) v(xm.xcore.xcol13.rbl) v(xm.xcore.xcol14.rbl) v(xm.xcore.xcol15.rbl)
run
set wr_singlescale
set wr_vecnames
wrdata lag_record.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xm.strobe) v(ready) v(code0) v(code1) v(code2) v(code3) v(xm.xcore.xrep.rbl) v(xm.xcore.xcol0.rbl) v(xm.xcore.xcol1.rbl) v(xm.xcore.xcol2.rbl) v(xm.xcore.xcol3.rbl) v(xm.xcore.xcol4.rbl) v(xm.xcore.xcol5.rbl) v(xm.xcore.xcol6.rbl) v(xm.xcore.xcol7.rbl) v(xm.xcore.xcol8.rbl) v(xm.xcore.xcol9.rbl) v(xm.xcore.xcol10.rbl) v(xm.xcore.xcol11.rbl) v(xm.xcore.xcol12.rbl) v(xm.xcore.xcol13.rbl) v(xm.xcore.xcol14.rbl) v(xm.xcore.xcol15.rbl)
* time points and analysis time for the simulation record
rusage all
* batch mode would run the .tran a second time after this block
quit
.endc
.end
