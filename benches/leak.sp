GLERT read bitline hold: selected cell at 1, the other fifteen at 0, strobe at code 15
.param vdd=1.98 ibias=10u
.include ../spice/glert_core.sp

* supplies
vsup vdd 0 {vdd}
vref vref 0 {vdd}
iibias vref ibias {ibias}

* bench drive of the row 0 read, code held at 15
vrden rden_src 0 pwl(0 0 2.45n 0 2.55n {vdd} 7n {vdd} 7.1n 0)
rrden rden_src rden 1k
vstart start_src 0 pwl(0 0 2.45n 0 2.55n {vdd} 7n {vdd} 7.1n 0)
rstart start_src start 1k
vlow low 0 0
vhigh high 0 {vdd}
ra0 low a0 1k
ra1 low a1 1k
ra2 low a2 1k
ra3 low a3 1k
ra0_n high a0_n 1k
ra1_n high a1_n 1k
ra2_n high a2_n 1k
ra3_n high a3_n 1k
rwren low wren 1k
rcode0 high code0 1k
rcode1 high code1 1k
rcode2 high code2 1k
rcode3 high code3 1k
rd0 low d0 1k
rd1 low d1 1k
rd2 low d2 1k
rd3 low d3 1k
rd4 low d4 1k
rd5 low d5 1k
rd6 low d6 1k
rd7 low d7 1k
rd8 low d8 1k
rd9 low d9 1k
rd10 low d10 1k
rd11 low d11 1k
rd12 low d12 1k
rd13 low d13 1k
rd14 low d14 1k
rd15 low d15 1k

* blocks
xdecoder a0 a1 a2 a3 a0_n a1_n a2_n a3_n rden wren wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 wdone keep_n vdd 0 glert_decoder
xdelay start code0 code1 code2 code3 ibias strobe vdd 0 glert_delay
xcore wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15 keep_n strobe wren wdone d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rep vdd 0 glert_core

* output loads
cl_q0 q0 0 10f
cl_q1 q1 0 10f
cl_q2 q2 0 10f
cl_q3 q3 0 10f
cl_q4 q4 0 10f
cl_q5 q5 0 10f
cl_q6 q6 0 10f
cl_q7 q7 0 10f
cl_q8 q8 0 10f
cl_q9 q9 0 10f
cl_q10 q10 0 10f
cl_q11 q11 0 10f
cl_q12 q12 0 10f
cl_q13 q13 0 10f
cl_q14 q14 0 10f
cl_q15 q15 0 10f
cl_rep rep 0 3f

.include leak_stimulus.inc

.tran 100p 12n 0 10p

.control
save v(rwl0) v(strobe) v(vdd) v(xcore.xcol0.rbl) v(xcore.xcol1.rbl) v(xcore.xcol2.rbl) v(xcore.xcol3.rbl) v(xcore.xcol4.rbl) v(xcore.xcol5.rbl) v(xcore.xcol6.rbl) v(xcore.xcol7.rbl) v(xcore.xcol8.rbl) v(xcore.xcol9.rbl) v(xcore.xcol10.rbl) v(xcore.xcol11.rbl) v(xcore.xcol12.rbl) v(xcore.xcol13.rbl) v(xcore.xcol14.rbl) v(xcore.xcol15.rbl)
run
let half = vecmax(v(vdd)) / 2
meas tran t_rwl when v(rwl0)=$&half rise=1
meas tran t_strobe when v(strobe)=$&half rise=1 td=2.5n
let window = (time ge t_rwl) * (time le t_strobe)
let lowest_each = vector(16)
let lowest_each[0] = vecmin(v(xcore.xcol0.rbl) + (1 - window) * 10)
let lowest_each[1] = vecmin(v(xcore.xcol1.rbl) + (1 - window) * 10)
let lowest_each[2] = vecmin(v(xcore.xcol2.rbl) + (1 - window) * 10)
let lowest_each[3] = vecmin(v(xcore.xcol3.rbl) + (1 - window) * 10)
let lowest_each[4] = vecmin(v(xcore.xcol4.rbl) + (1 - window) * 10)
let lowest_each[5] = vecmin(v(xcore.xcol5.rbl) + (1 - window) * 10)
let lowest_each[6] = vecmin(v(xcore.xcol6.rbl) + (1 - window) * 10)
let lowest_each[7] = vecmin(v(xcore.xcol7.rbl) + (1 - window) * 10)
let lowest_each[8] = vecmin(v(xcore.xcol8.rbl) + (1 - window) * 10)
let lowest_each[9] = vecmin(v(xcore.xcol9.rbl) + (1 - window) * 10)
let lowest_each[10] = vecmin(v(xcore.xcol10.rbl) + (1 - window) * 10)
let lowest_each[11] = vecmin(v(xcore.xcol11.rbl) + (1 - window) * 10)
let lowest_each[12] = vecmin(v(xcore.xcol12.rbl) + (1 - window) * 10)
let lowest_each[13] = vecmin(v(xcore.xcol13.rbl) + (1 - window) * 10)
let lowest_each[14] = vecmin(v(xcore.xcol14.rbl) + (1 - window) * 10)
let lowest_each[15] = vecmin(v(xcore.xcol15.rbl) + (1 - window) * 10)
let rbl_min_pct = 100 * vecmin(lowest_each) / vecmax(v(vdd))
let strobe15_ns = (t_strobe - 2.5e-9) * 1e9
print rbl_min_pct strobe15_ns
* batch mode would run the .tran a second time after this block
quit
.endc
.end
