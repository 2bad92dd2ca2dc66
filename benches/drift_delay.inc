* glert drift: strobe time of the delay line at every code, at each IBIAS of the run
* Included by benches/drift.py after the corner's header, the cells, .temp, .param vdd, the IBIAS list
* (ibias_low, ibias_nominal, ibias_high) and the start and code stimulus (benches/drift.py writes it).
* Each IBIAS leaves START and STROBE in strobe_wave_N, which benches/drift.py reads.

.param ibias=10u
.csparam half={vdd/2}

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
iibias vdd ibias {ibias}

* start through the timing block's own nand3 and inverter, at the sizes of xstart1 and xstart2; the clock
* and read request inputs are held high, and the pulse enters at the row select copy's input
vread_q read_q 0 {vdd}
rstart start_src start_clock 1k
xstart1 start_clock read_q read_q start_n vdd vss glert_timing_nand3 wn=1.2 wp=0.84
xstart2 start_n start vdd vss glert_timing_inv wn=1.2 wp=3.0
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k
rcode2 code2_src code2 1k
rcode3 code3_src code3 1k

xdut start code0 code1 code2 code3 ibias strobe vdd vss glert_delay

* 17 sense latch clocks and the strobe wire
xclock_p vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=28.56 l=0.15 ad=8.282 as=8.282 pd=57.7 ps=57.7 $ 17 latches, 1.68 um each
xclock_n vss strobe vss vss sky130_fd_pr__nfet_01v8 w=18.02 l=0.15 ad=5.226 as=5.226 pd=36.62 ps=36.62 $ 17 latches, 1.06 um each
cw_strobe strobe vss 1f
.include drift_loads.inc
xstrobe_wire strobe vss drift_strobe_wire

.save v(start) v(strobe)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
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
  wrdata strobe_wave_$point_at v(start) v(strobe)
  echo "strobe_record $point_at $ibias_at strobe_wave_$point_at"
  set trial = $curplot
  setplot $base
  destroy $trial
  let point = point + 1
end
.endc
