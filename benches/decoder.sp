GLERT row decoder: every row written then read, loaded as in the array

* supplies: the decoder alone on vdec, the bench drivers apart
vsup vdd 0 {vdd}
vdec vdd vdd_dec 0
vdrv vdd_drv 0 {vdd}

* cycles of 10 ns from 5 ns: row r is written in cycle 2r and read in cycle 2r+1
* address from the registers, both rails through 1 kOhm
va0 a0_src 0 pulse(0 {vdd} 25n 100p 100p 19.9n 40n)
va0_n a0_n_src 0 pulse({vdd} 0 25n 100p 100p 19.9n 40n)
va1 a1_src 0 pulse(0 {vdd} 45n 100p 100p 39.9n 80n)
va1_n a1_n_src 0 pulse({vdd} 0 45n 100p 100p 39.9n 80n)
va2 a2_src 0 pulse(0 {vdd} 85n 100p 100p 79.9n 160n)
va2_n a2_n_src 0 pulse({vdd} 0 85n 100p 100p 79.9n 160n)
va3 a3_src 0 pulse(0 {vdd} 165n 100p 100p 159.9n 320n)
va3_n a3_n_src 0 pulse({vdd} 0 165n 100p 100p 159.9n 320n)
ra0 a0_src a0 1k
ra0_n a0_n_src a0_n 1k
ra1 a1_src a1 1k
ra1_n a1_n_src a1_n 1k
ra2 a2_src a2 1k
ra2_n a2_n_src a2_n 1k
ra3 a3_src a3 1k
ra3_n a3_n_src a3_n 1k

* phase enables through 1 kOhm and a two-stage driver like the timing block's
vwr wren_src 0 pulse(0 {vdd} 5.15n 100p 100p 4.9n 20n)
vrd rden_src 0 pulse(0 {vdd} 15.15n 100p 100p 4.9n 20n)
rwr wren_src wren_in 1k
rrd rden_src rden_in 1k
xwr_n1 wren_x wren_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first stage
xwr_p1 wren_x wren_in vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ first stage
xwr_n2 wren wren_x 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 17 row gates
xwr_p2 wren wren_x vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 17 row gates
xrd_n1 rden_x rden_in 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ first stage
xrd_p1 rden_x rden_in vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ first stage
xrd_n2 rden rden_x 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 17 row gates
xrd_p2 rden rden_x vdd_drv vdd_drv sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 17 row gates

* wren also runs across the columns to the 16 write drivers
cw_wren wren 0 17f
xl_wren wren_load wren 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 16 driver enables, 0.42 um nmos
xl_wren_p vdd wren vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 driver enables, 1.0 um pmos
vl_wren wren_load 0 0

xdut a0 a1 a2 a3 a0_n a1_n a2_n a3_n rden wren
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wdone keep_n vdd_dec 0 glert_decoder

* row loads: 17 cells and 17 fF of wire on every line
.subckt row_load wl rwl rwlb vdd vss
xwl vss wl vss vss sky130_fd_pr__nfet_01v8 w=28.56 l=0.15 ad=8.2824 as=8.2824 pd=57.7 ps=57.7 $ 34 pass gates of 0.84 um
xrwl vss rwl vss vss sky130_fd_pr__nfet_01v8 w=28.56 l=0.15 ad=8.2824 as=8.2824 pd=57.7 ps=57.7 $ 34 read pull-down gates of 0.84 um
xrwlb vdd rwlb vdd vdd sky130_fd_pr__pfet_01v8 w=10.88 l=0.15 ad=3.1552 as=3.1552 pd=22.34 ps=22.34 $ 17 read pull-ups of 0.64 um
cw_wl wl vss 17f
cw_rwl rwl vss 17f
cw_rwlb rwlb vss 17f
.ends
xload0 wl0 rwl0 rwlb0 vdd 0 row_load
xload1 wl1 rwl1 rwlb1 vdd 0 row_load
xload2 wl2 rwl2 rwlb2 vdd 0 row_load
xload3 wl3 rwl3 rwlb3 vdd 0 row_load
xload4 wl4 rwl4 rwlb4 vdd 0 row_load
xload5 wl5 rwl5 rwlb5 vdd 0 row_load
xload6 wl6 rwl6 rwlb6 vdd 0 row_load
xload7 wl7 rwl7 rwlb7 vdd 0 row_load
xload8 wl8 rwl8 rwlb8 vdd 0 row_load
xload9 wl9 rwl9 rwlb9 vdd 0 row_load
xload10 wl10 rwl10 rwlb10 vdd 0 row_load
xload11 wl11 rwl11 rwlb11 vdd 0 row_load
xload12 wl12 rwl12 rwlb12 vdd 0 row_load
xload13 wl13 rwl13 rwlb13 vdd 0 row_load
xload14 wl14 rwl14 rwlb14 vdd 0 row_load
xload15 wl15 rwl15 rwlb15 vdd 0 row_load

* keepers and write driver enables with their row wires
xl_keep vdd keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=14.28 l=0.15 ad=4.1412 as=4.1412 pd=29.14 ps=29.14 $ 17 keepers of 0.84 um
cw_keep keep_n 0 17f
xl_wdone 0 wdone 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 16 driver enables, 0.42 um nmos
xl_wdone_p vdd wdone vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 driver enables, 1.0 um pmos
cw_wdone wdone 0 17f

.tran 100p 325n 0 20p

.control
save v(vdd) v(a0) v(rden) v(wren) v(keep_n) v(wdone) v(xdut.drwl) v(xdut.dwl) i(vdec)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
+ v(rwlb0) v(rwlb1) v(rwlb2) v(rwlb3) v(rwlb4) v(rwlb5) v(rwlb6) v(rwlb7) v(rwlb8) v(rwlb9) v(rwlb10) v(rwlb11) v(rwlb12) v(rwlb13) v(rwlb14) v(rwlb15)
run
meas tran idd_avg avg i(vdec) from=5n to=325n
let supply = vecmax(v(vdd))
let half = supply/2
let low = supply*0.1
let high = supply*0.9

* reads: rwl against rden, rwlb and keep_n against rwl
let rwl_worst = 0
let rwl_best = 1
let skew_worst = 0
let lead_worst = 1
let lag_worst = 1
let glitch = 0
let r = 0
while r < 16
  let tr = 15n + 20n*r
  meas tran rden_rwl_$&r trig v(rden) val=$&half rise=1 td=$&tr targ v(rwl$&r) val=$&half rise=1 td=$&tr
  meas tran rwl_rise_$&r when v(rwl$&r)=$&half rise=1 td=$&tr
  meas tran rwlb_fall_$&r when v(rwlb$&r)=$&half fall=1 td=$&tr
  meas tran keep_rise_$&r when v(keep_n)=$&half rise=1 td=$&tr
  meas tran rwl_off_$&r when v(rwl$&r)=$&low fall=1 td=$&tr
  meas tran keep_on_$&r when v(keep_n)=$&high fall=1 td=$&tr
  let d = rden_rwl_$&r
  let rwl_worst = (rwl_worst + d + abs(rwl_worst - d))/2
  let rwl_best = (rwl_best + d - abs(rwl_best - d))/2
  let s = abs(rwlb_fall_$&r - rwl_rise_$&r)
  let skew_worst = (skew_worst + s + abs(skew_worst - s))/2
  let s = rwl_rise_$&r - keep_rise_$&r
  let lead_worst = (lead_worst + s - abs(lead_worst - s))/2
  let s = keep_on_$&r - rwl_off_$&r
  let lag_worst = (lag_worst + s - abs(lag_worst - s))/2

  * lines of row r away from their own cycle
  let own = (time gt (tr - 0.1n)) * (time lt (tr + 7n))
  let g = vecmax(v(rwl$&r)*(1 - own))
  let glitch = (glitch + g + abs(glitch - g))/2
  let g = vecmax((v(vdd) - v(rwlb$&r))*(1 - own))
  let glitch = (glitch + g + abs(glitch - g))/2
  let own = (time gt (tr - 10.1n)) * (time lt (tr - 3n))
  let g = vecmax(v(wl$&r)*(1 - own))
  let glitch = (glitch + g + abs(glitch - g))/2
  let r = r + 1
end

* writes: wl against wren, wdone against wl
let wl_worst = 0
let wdone_lag_worst = 1
let r = 0
while r < 16
  let tw = 5n + 20n*r
  meas tran wren_wl_$&r trig v(wren) val=$&half rise=1 td=$&tw targ v(wl$&r) val=$&half rise=1 td=$&tw
  meas tran wl_off_$&r when v(wl$&r)=$&low fall=1 td=$&tw
  meas tran wdone_fall_$&r when v(wdone)=$&half fall=1 td=$&tw
  let d = wren_wl_$&r
  let wl_worst = (wl_worst + d + abs(wl_worst - d))/2
  let s = wdone_fall_$&r - wl_off_$&r
  let wdone_lag_worst = (wdone_lag_worst + s - abs(wdone_lag_worst - s))/2
  let r = r + 1
end
meas tran wren_wdone trig v(wren) val=$&half rise=1 td=5n targ v(wdone) val=$&half rise=1 td=5n
meas tran a_to_wren trig v(a0) val=$&half rise=1 td=20n targ v(wren) val=$&half rise=1 td=20n

let rden_rwl_ns = rwl_worst*1e9
let rden_rwl_min_ns = rwl_best*1e9
let rwlb_skew_ps = skew_worst*1e12
let keep_lead_ps = lead_worst*1e12
let keep_lag_ps = lag_worst*1e12
let wren_wl_ns = wl_worst*1e9
let wdone_lag_ps = wdone_lag_worst*1e12
let wren_wdone_ns = wren_wdone*1e9
let a_to_wren_ns = a_to_wren*1e9
let idd_ua = idd_avg*1e6
let glitch_mv = glitch*1e3
echo "rden_rwl_ns = $&rden_rwl_ns"
echo "rden_rwl_min_ns = $&rden_rwl_min_ns"
echo "rwlb_skew_ps = $&rwlb_skew_ps"
echo "keep_lead_ps = $&keep_lead_ps"
echo "keep_lag_ps = $&keep_lag_ps"
echo "wren_wl_ns = $&wren_wl_ns"
echo "wren_wdone_ns = $&wren_wdone_ns"
echo "wdone_lag_ps = $&wdone_lag_ps"
echo "a_to_wren_ns = $&a_to_wren_ns"
echo "idd_ua = $&idd_ua"
echo "glitch_mv = $&glitch_mv"
* batch mode would run the .tran a second time after this block
quit
.endc
.end
