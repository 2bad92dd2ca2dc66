glert_delay bench: strobe time at each code, step, supply current

.param ibias=10u
.csparam half={vdd/2}

* supply and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
iibias vdd ibias {ibias}

* start, one pulse per 10 ns cycle
vstart start_src vss pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rstart start_src start 1k

* code counts 0 to 15, one step per cycle, changing 3 ns before start rises, and holds 15 for a 17th pulse
vcode0 code0_src vss pwl(0 0 8n 0 8.1n {vdd} 18n {vdd} 18.1n 0 28n 0 28.1n {vdd} 38n {vdd} 38.1n 0
+ 48n 0 48.1n {vdd} 58n {vdd} 58.1n 0 68n 0 68.1n {vdd} 78n {vdd} 78.1n 0 88n 0 88.1n {vdd}
+ 98n {vdd} 98.1n 0 108n 0 108.1n {vdd} 118n {vdd} 118.1n 0 128n 0 128.1n {vdd} 138n {vdd} 138.1n 0
+ 148n 0 148.1n {vdd})
vcode1 code1_src vss pwl(0 0 18n 0 18.1n {vdd} 38n {vdd} 38.1n 0 58n 0 58.1n {vdd} 78n {vdd} 78.1n 0
+ 98n 0 98.1n {vdd} 118n {vdd} 118.1n 0 138n 0 138.1n {vdd})
vcode2 code2_src vss pwl(0 0 38n 0 38.1n {vdd} 78n {vdd} 78.1n 0 118n 0 118.1n {vdd})
vcode3 code3_src vss pwl(0 0 78n 0 78.1n {vdd})
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

xdut start code0 code1 code2 code3 ibias strobe vdd vss glert_delay

* 17 sense latch clocks, the core's strobe wire and the wire inside the 16 extracted columns
xclock_p vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=28.56 l=0.15 ad=8.282 as=8.282 pd=57.7 ps=57.7 $ 17 latches, 1.68 um each
xclock_n vss strobe vss vss sky130_fd_pr__nfet_01v8 w=18.02 l=0.15 ad=5.226 as=5.226 pd=36.62 ps=36.62 $ 17 latches, 1.06 um each
cw_strobe strobe vss 1f
.include drift_loads.inc
xstrobe_wire strobe vss drift_strobe_wire

.tran 10p 171n 0 10p
.save v(start) v(strobe) i(vvdd)

.control
run

meas tran t0 trig v(start) val=$&half rise=1 targ v(strobe) val=$&half rise=1
meas tran t1 trig v(start) val=$&half rise=2 targ v(strobe) val=$&half rise=2
meas tran t2 trig v(start) val=$&half rise=3 targ v(strobe) val=$&half rise=3
meas tran t3 trig v(start) val=$&half rise=4 targ v(strobe) val=$&half rise=4
meas tran t4 trig v(start) val=$&half rise=5 targ v(strobe) val=$&half rise=5
meas tran t5 trig v(start) val=$&half rise=6 targ v(strobe) val=$&half rise=6
meas tran t6 trig v(start) val=$&half rise=7 targ v(strobe) val=$&half rise=7
meas tran t7 trig v(start) val=$&half rise=8 targ v(strobe) val=$&half rise=8
meas tran t8 trig v(start) val=$&half rise=9 targ v(strobe) val=$&half rise=9
meas tran t9 trig v(start) val=$&half rise=10 targ v(strobe) val=$&half rise=10
meas tran t10 trig v(start) val=$&half rise=11 targ v(strobe) val=$&half rise=11
meas tran t11 trig v(start) val=$&half rise=12 targ v(strobe) val=$&half rise=12
meas tran t12 trig v(start) val=$&half rise=13 targ v(strobe) val=$&half rise=13
meas tran t13 trig v(start) val=$&half rise=14 targ v(strobe) val=$&half rise=14
meas tran t14 trig v(start) val=$&half rise=15 targ v(strobe) val=$&half rise=15
meas tran t15 trig v(start) val=$&half rise=16 targ v(strobe) val=$&half rise=16

* supply current over the 17th cycle, code steady: idle after its reset, and the whole cycle
meas tran idd_idle avg i(vvdd) from=169.6n to=170.8n
meas tran idd_cycle avg i(vvdd) from=160.8n to=170.8n
* code 4, near the calibrated code at tt: the charge of its cycle once the predecode has settled
meas tran charge_code4 integ i(vvdd) from=39.5n to=47.9n

compose times values $&t0 $&t1 $&t2 $&t3 $&t4 $&t5 $&t6 $&t7 $&t8 $&t9 $&t10 $&t11 $&t12 $&t13 $&t14 $&t15
let steps = times[1,15] - times[0,14]

* rising strobe edges over the run, one per start pulse (17) when nothing glitches
let strobe_high = v(strobe) gt $&half
let points = length(strobe_high)
let edges = strobe_high[1,points-1] - strobe_high[0,points-2]
let strobe_rises = mean(edges gt 0) * length(edges)

let t0_ns = t0 * 1e9
let t15_ns = t15 * 1e9
let step_min_ps = vecmin(steps) * 1e12
let step_max_ps = vecmax(steps) * 1e12
let step_mean_ps = (t15 - t0) / 15 * 1e12
let idd_static_ua = -idd_idle * 1e6
let idd_switching_ua = -(idd_cycle - idd_idle) * 1e6
let idd_average_ua = -idd_cycle * 1e6
let idd_switching_code4_ua = -(charge_code4 - idd_idle * 8.4e-9) / 10e-9 * 1e6
echo "t0_ns = $&t0_ns"
echo "t15_ns = $&t15_ns"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_mean_ps = $&step_mean_ps"
echo "strobe_rises = $&strobe_rises"
echo "idd_static_ua = $&idd_static_ua"
echo "idd_switching_ua = $&idd_switching_ua"
echo "idd_average_ua = $&idd_average_ua"
echo "idd_switching_code4_ua = $&idd_switching_code4_ua"
print steps
.endc

.end
