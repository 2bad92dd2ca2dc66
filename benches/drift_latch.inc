* glert drift: decision lag of the replica latch on its own rbl, row 15 read through a driver like the decoder's
* Included by benches/drift.py after the corner's header, the cells, .temp and .param vdd.

.csparam half={vdd/2}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0

* read enable through 1 kOhm at 1 ns
vread read_src 0 pwl(0 0 1n 0 1.1n {vdd})
rread read_src read_in 1k

* row 15 drivers at the decoder's sizes: nand2 and rwl driver, rwlb nand2, keeper enable
xrwl_n1 rwl_n read_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the row's nand2
xrwl_p1 rwl_n read_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the row's nand2
xrwl_n2 rwl15 rwl_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the rwl driver
xrwl_p2 rwl15 rwl_n vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the rwl driver
xrwlb_n rwlb15 read_in vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as the rwlb nand2
xrwlb_p rwlb15 read_in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the rwlb nand2
xkeep_n1 keep_x read_in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as the keeper nor2
xkeep_p1 keep_x read_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the keeper nor2
xkeep_n2 keep_n keep_x vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ as the keeper driver
xkeep_p2 keep_n keep_x vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ as the keeper driver

* idle rows
vidle idle_src 0 0
ridle idle_src idle 1k
vidle_b idle_b_src 0 {vdd}
ridle_b idle_b_src idle_b 1k

xrep idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle rwl15
+ idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b idle_b rwlb15
+ keep_n strobe_rep rep vdd vdd vss glert_replica
vstrobe strobe_rep_src 0 pwl(0 0 100n 0 100.1n {vdd})
rstrobe strobe_rep_src strobe_rep 200
crep rep 0 10f

* row 15 and the keeper line loaded as in the core
.include drift_loads.inc
xload15 idle rwl15 rwlb15 vdd vss drift_row_load
xkeepers vdd keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ 16 keepers of 0.84 um
cw_keep_n keep_n vss 1f
xkeep_wire keep_n vss drift_keep_wire


.save v(rwl15) v(xrep.rbl) v(strobe_rep) v(rep)

.control
set num_threads=1
setplot new
set base = $curplot

* the crossing with the strobe parked beyond the run
tran 100p 2.6n 0 25p
meas tran rbl_fall when v(xrep.rbl)=$&half fall=1
set found_rbl = "$&rbl_fall"
set trial = $curplot
setplot $base
destroy $trial
let crossing = $found_rbl

* earliest strobe that reads the 0, by bisection from 150 ps before to 350 ps after the crossing
* rep is sampled 1 ns after the strobe, because a drawn replica drives its output pin slowly at 1.62 V.
* The strobe source is moved by alter, which keeps the circuit loaded between trials.
let top = 2 * half
set supply = "$&top"
let early = crossing - 150e-12
let late = crossing + 350e-12
let bracket_errors = 0
let step = 0
while step < 10
  let middle = (early + late) / 2
  if step eq 0
    let middle = early
  end
  if step eq 1
    let middle = late
  end
  let source_time = middle - 60e-12
  let source_top = source_time + 100e-12
  let stop = middle + 1.1e-9
  set source_at = "$&source_time"
  set source_end = "$&source_top"
  set stop_at = "$&stop"
  alter @vstrobe[pwl] = [ 0 0 $source_at 0 $source_end $supply ]
  tran 100p $stop_at 0 25p
  meas tran strobe_half when v(strobe_rep)=$&half rise=1
  let sample_at = strobe_half + 1e-9
  set sample = "$&sample_at"
  meas tran q_after find v(rep) at=$sample
  set found_strobe_half = "$&strobe_half"
  set found_q = "$&q_after"
  set trial = $curplot
  setplot $base
  destroy $trial
  let strobe_half = $found_strobe_half
  let reads_zero = $found_q lt half
  if step eq 0
    let bracket_errors = bracket_errors + reads_zero
  end
  if step eq 1
    let bracket_errors = bracket_errors + 1 - reads_zero
  end
  if step gt 1
    if reads_zero
      let late = strobe_half
    else
      let early = strobe_half
    end
  end
  let step = step + 1
end

let latch_lag_ps = 1e12 * (late - crossing)
echo "latch_lag_ps = $&latch_lag_ps"
echo "bracket_errors = $&bracket_errors"
.endc
