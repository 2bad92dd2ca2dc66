* glert model: read bitline capacitance, read, leak and keeper currents, and STROBE to DOUT
* Included by model/fit.py after the corner's header, the cells, .temp, .param vdd and the .ic of the
* columns' cells and latches (xcol row 15 at 0 and rows 0 to 14 at 1, xleak all at 1).
* Each rbl is held by a source on the column's own net, which is how the currents are read. The
* sources are probes of one node, so no block is driven through them.

.csparam half={vdd/2}
.csparam top={vdd}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* row 15 and the keepers through 1 kOhm; every other row idle
vrwl rwl_src 0 pwl(0 0 5n 0 5.1n {vdd} 12n {vdd} 12.1n 0)
rrwl rwl_src rwl15 1k
vrwlb rwlb_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 12n 0 12.1n {vdd})
rrwlb rwlb_src rwlb15 1k
vkeep keep_src 0 pwl(0 {vdd} 13n {vdd} 13.1n 0 19.5n 0 19.6n {vdd})
rkeep keep_src keep_n 1k
vidle idle_src 0 0
ridle idle_src idle 1k
vidle_b idle_b_src 0 {vdd}
ridle_b idle_b_src idle_b 1k

* strobe through 200 Ohm, rising at 21 ns for the dout measurement
vstrobe strobe_src 0 pwl(0 0 21n 0 21.1n {vdd})
rstrobe strobe_src strobe 200

* rbl probes
* 2 to 3 ns: ramp from vdd to vdd/2 with every row off and the keeper off, for the capacitance
* 6 to 11.5 ns: vdd down to vdd/2 in 10 steps of 0.5 ns with row 15 on, for the read current
* 13.5 to 19 ns: 0 up to 0.95 vdd in 10 steps of 0.5 ns with the keeper on, for the keeper current
* 19.5 ns on: 0, so the latch samples a settled 0 at the strobe
vrbl xcol.rbl 0 pwl(0 {vdd} 2n {vdd} 3n {vdd/2} 4n {vdd/2} 4.5n {vdd}
+ 6n {vdd} 6.05n {0.95*vdd} 6.5n {0.95*vdd} 6.55n {0.9*vdd} 7n {0.9*vdd} 7.05n {0.85*vdd}
+ 7.5n {0.85*vdd} 7.55n {0.8*vdd} 8n {0.8*vdd} 8.05n {0.75*vdd} 8.5n {0.75*vdd} 8.55n {0.7*vdd}
+ 9n {0.7*vdd} 9.05n {0.65*vdd} 9.5n {0.65*vdd} 9.55n {0.6*vdd} 10n {0.6*vdd} 10.05n {0.55*vdd}
+ 10.5n {0.55*vdd} 10.55n {0.5*vdd} 11.5n {0.5*vdd} 12.5n 0 13.5n 0
+ 13.55n {0.095*vdd} 14n {0.095*vdd} 14.05n {0.19*vdd} 14.5n {0.19*vdd} 14.55n {0.285*vdd}
+ 15n {0.285*vdd} 15.05n {0.38*vdd} 15.5n {0.38*vdd} 15.55n {0.475*vdd} 16n {0.475*vdd} 16.05n {0.57*vdd}
+ 16.5n {0.57*vdd} 16.55n {0.665*vdd} 17n {0.665*vdd} 17.05n {0.76*vdd} 17.5n {0.76*vdd} 17.55n {0.855*vdd}
+ 18n {0.855*vdd} 18.05n {0.95*vdd} 19n {0.95*vdd} 19.5n 0)
vrbl_rep xrep.rbl 0 pwl(0 {vdd} 2n {vdd} 3n {vdd/2} 4n {vdd/2} 4.5n {vdd}
+ 6n {vdd} 6.05n {0.95*vdd} 6.5n {0.95*vdd} 6.55n {0.9*vdd} 7n {0.9*vdd} 7.05n {0.85*vdd}
+ 7.5n {0.85*vdd} 7.55n {0.8*vdd} 8n {0.8*vdd} 8.05n {0.75*vdd} 8.5n {0.75*vdd} 8.55n {0.7*vdd}
+ 9n {0.7*vdd} 9.05n {0.65*vdd} 9.5n {0.65*vdd} 9.55n {0.6*vdd} 10n {0.6*vdd} 10.05n {0.55*vdd}
+ 10.5n {0.55*vdd} 10.55n {0.5*vdd} 11.5n {0.5*vdd} 12.5n {vdd})
vrbl_leak xleak.rbl 0 {0.75*vdd}

* data column, replica and the leak column, every pin as in the core
xcol idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle rwl15
+ idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b rwlb15
+ keep_n strobe idle idle idle dout vdd vdd vss glert_column
cdout dout 0 10f
xrep idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle rwl15
+ idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b rwlb15
+ idle_b strobe rep vdd vdd vss glert_replica
crep rep 0 10f
xleak idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b
+ idle_b idle idle idle idle dout_leak vdd vdd vss glert_column
cdout_leak dout_leak 0 10f

.save v(strobe) v(dout) i(vrbl) i(vrbl_rep) i(vrbl_leak)

.control
set num_threads=1
tran 50p 22.5n

* capacitance from the charge of the ramp
meas tran charge integ i(vrbl) from=1.9n to=3.6n
meas tran charge_rep integ i(vrbl_rep) from=1.9n to=3.6n
let c_rbl = charge / half
let c_rbl_replica = charge_rep / half
echo "c_rbl = $&c_rbl"
echo "c_rbl_replica = $&c_rbl_replica"

* read current at the end of each step, vdd down to vdd/2
let at = 6n - 50p
let index = 0
while index < 11
  let sample = at + 0.5n * index
  set sample_at = "$&sample"
  meas tran i_col find i(vrbl) at=$sample_at
  meas tran i_rep find i(vrbl_rep) at=$sample_at
  let level = top * (1 - 0.05 * index)
  let read_col = -i_col
  let read_rep = -i_rep
  echo "read_step $&level $&read_col $&read_rep"
  let index = index + 1
end

* keeper current at the end of each step, 0 up to 0.95 vdd
let at = 13.5n - 50p
let index = 0
while index < 11
  let sample = at + 0.5n * index
  set sample_at = "$&sample"
  meas tran i_keep find i(vrbl) at=$sample_at
  let level = top * 0.095 * index
  echo "keeper_step $&level $&i_keep"
  let index = index + 1
end

* leakage of the 16 unselected cells at 1, rbl at 3/4 vdd
meas tran i_leak_all avg i(vrbl_leak) from=9n to=11n
let i_leak = i_leak_all / 16
echo "i_leak = $&i_leak"

* strobe to dout, reading a settled 0
meas tran t_dout trig v(strobe) val=$&half rise=1 targ v(dout) val=$&half fall=1
echo "t_dout = $&t_dout"
quit
.endc
