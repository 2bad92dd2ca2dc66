* glert drift: strobe time of the delay line at every code, at each IBIAS of the run
* Included by benches/drift.py after the corner's header, the cells, .temp, .param vdd, the IBIAS list
* (ibias_low, ibias_nominal, ibias_high) and the start and code stimulus (benches/drift.py writes it).

.param ibias=10u
.csparam half={vdd/2}

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
iibias vdd ibias {ibias}

* start through a driver like the timing block's: nand2 of 0.84 um, then 0.84 um n and 2.0 um p
rstart start_src start_in 1k
xstart_n1 start_x start_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the nand2 pull-down pair
xstart_p1 start_x start_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as one nand2 pull-up
xstart_n2 start start_x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the timing block's start driver
xstart_p2 start start_x vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the timing block's start driver
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

xdut start code0 code1 code2 code3 ibias strobe vdd vss glert_delay

* 17 sense latch clocks and the strobe wire
xclock_p vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=28.56 l=0.15 ad=8.282 as=8.282 pd=57.7 ps=57.7 $ 17 latches, 1.68 um each
xclock_n vss strobe vss vss sky130_fd_pr__nfet_01v8 w=18.02 l=0.15 ad=5.226 as=5.226 pd=36.62 ps=36.62 $ 17 latches, 1.06 um each
cw_strobe strobe vss 17f

.save v(start) v(strobe)

.control
set num_threads=1
setplot new
set base = $curplot
let ibias_values = vector(3)
let ibias_values[0] = ibias_low
let ibias_values[1] = ibias_nominal
let ibias_values[2] = ibias_high
let point = 0
while point < 3
  let value = ibias_values[point]
  set ibias_at = "$&value"
  set point_at = "$&point"
  alter @iibias[dc] = $ibias_at
  tran 100p $&stop_time 0 25p
  meas tran s0 trig v(start) val=$&half rise=1 targ v(strobe) val=$&half rise=1
  meas tran s1 trig v(start) val=$&half rise=2 targ v(strobe) val=$&half rise=2
  meas tran s2 trig v(start) val=$&half rise=3 targ v(strobe) val=$&half rise=3
  meas tran s3 trig v(start) val=$&half rise=4 targ v(strobe) val=$&half rise=4
  meas tran s4 trig v(start) val=$&half rise=5 targ v(strobe) val=$&half rise=5
  meas tran s5 trig v(start) val=$&half rise=6 targ v(strobe) val=$&half rise=6
  meas tran s6 trig v(start) val=$&half rise=7 targ v(strobe) val=$&half rise=7
  meas tran s7 trig v(start) val=$&half rise=8 targ v(strobe) val=$&half rise=8
  meas tran s8 trig v(start) val=$&half rise=9 targ v(strobe) val=$&half rise=9
  meas tran s9 trig v(start) val=$&half rise=10 targ v(strobe) val=$&half rise=10
  meas tran s10 trig v(start) val=$&half rise=11 targ v(strobe) val=$&half rise=11
  meas tran s11 trig v(start) val=$&half rise=12 targ v(strobe) val=$&half rise=12
  meas tran s12 trig v(start) val=$&half rise=13 targ v(strobe) val=$&half rise=13
  meas tran s13 trig v(start) val=$&half rise=14 targ v(strobe) val=$&half rise=14
  meas tran s14 trig v(start) val=$&half rise=15 targ v(strobe) val=$&half rise=15
  meas tran s15 trig v(start) val=$&half rise=16 targ v(strobe) val=$&half rise=16

  * one strobe edge a start pulse, none stray
  let strobe_high = v(strobe) gt $&half
  let points = length(strobe_high)
  let edges = strobe_high[1,points-1] - strobe_high[0,points-2]
  let strobe_rises = mean(edges gt 0) * length(edges)
  let start_high = v(start) gt $&half
  let start_edges = start_high[1,points-1] - start_high[0,points-2]
  let start_rises = mean(start_edges gt 0) * length(start_edges)

  echo "strobe_times $point_at $ibias_at $&start_rises $&strobe_rises $&s0 $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8 $&s9 $&s10 $&s11 $&s12 $&s13 $&s14 $&s15"
  set trial = $curplot
  setplot $base
  destroy $trial
  let point = point + 1
end
.endc
