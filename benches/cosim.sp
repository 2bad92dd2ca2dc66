glert_ctrl cosimulation bench: calibration against a replica threshold

* k is the first code at which the replica reads 0; k=16 never passes
.param k=4
.csparam half={vdd/2}
.csparam first_edge=31n

.include "$ROOT/benches/glert_ctrl.inc"

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vdd}
vvss vss 0 0

* clock and reset
* rst_n rises 0.2 ns after the edge at 21 ns, so the first edge with rst_n high is at 31 ns
vclk clk_src vss pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clk_src clk 200
vrst rst_src vss pwl(0 0 21.2n 0 21.3n {vdd})
rrst rst_src rst_n 1k

* replica stand-in
* rep reads 1 while the buffered code is below k. The macro registers a code at the edge after it was set and
* reads it in that cycle, so rep follows a code change 12 ns later.
brep rep_now vss v = {vdd} * u({k} - 0.5 - (u(v(code0) - {vdd/2}) + 2 * u(v(code1) - {vdd/2})
+ + 4 * u(v(code2) - {vdd/2}) + 8 * u(v(code3) - {vdd/2})))
trep rep_now vss rep_late vss z0=1k td=12n
rterm rep_late vss 1k
rrep rep_late rep 1k
crep rep vss 100f

xctrl clk rst_n rep cal ready calfail code0 code1 code2 code3 vddl vss glert_ctrl_io

* code register inputs of the timing block and their wire
ccode0 code0 vss 5f
ccode1 code1 vss 5f
ccode2 code2 vss 5f
ccode3 code3 vss 5f
ccal cal vss 5f
cready ready vss 5f
ccalfail calfail vss 5f

.tran 100p 160n 0 20p
.save v(clk) v(rst_n) v(rep) v(cal) v(ready) v(calfail) v(code0) v(code1) v(code2) v(code3)

.control
run
meas tran code0_end find v(code0) at=155n
meas tran code1_end find v(code1) at=155n
meas tran code2_end find v(code2) at=155n
meas tran code3_end find v(code3) at=155n
meas tran ready_end find v(ready) at=155n
meas tran calfail_end find v(calfail) at=155n
meas tran cal_end find v(cal) at=155n
meas tran ready_time when v(ready)=$&half rise=1
* clock to code at the edge that sets the first trial code (7), the second with rst_n high
meas tran clk_first when v(clk)=$&half rise=2 td=30n
meas tran code_first when v(code0)=$&half rise=1 td=30n
let clk_to_code_ns = (code_first - clk_first) * 1e9
let code_final = (code0_end gt half) + 2 * (code1_end gt half) + 4 * (code2_end gt half) + 8 * (code3_end gt half)
let ready_final = ready_end gt half
let calfail_final = calfail_end gt half
let cal_final = cal_end gt half
let ready_ns = ready_time * 1e9
* edges counted from 1 at the first rising edge with rst_n high
let ready_edge = floor((ready_time - first_edge) / 10e-9) + 1
echo "code_final = $&code_final"
echo "ready_final = $&ready_final"
echo "calfail_final = $&calfail_final"
echo "cal_final = $&cal_final"
echo "ready_ns = $&ready_ns"
echo "ready_edge = $&ready_edge"
echo "clk_to_code_ns = $&clk_to_code_ns"
* batch mode would run the .tran a second time after this block
quit
.endc

.end
