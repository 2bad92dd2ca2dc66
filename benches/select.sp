GLERT read enables against the row select, reads after an all-bits address change and of the same row

* supplies: the timing block alone on vtim, the decoder apart
vsup vdd 0 {vdd}
vtim vdd vdd_tim 0
vdec vdd vdd_dec 0

* clock through 200 Ohm, rising edges at 5 ns + 10 ns k
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clk_src clk 200

* reads of rows 10, 5, 5, 10, 0, 15, 0, 0; the address moves 0.2 ns after the edge that ends a cycle
* every bit changes at the edges of 15, 35, 55 and 65 ns, and the row stays at 25 and 75 ns
vaddr0 addr0_src 0 pwl(0n 0 5.2n 0 5.3n {vdd} 25.2n {vdd} 25.3n 0 45.2n 0 45.3n {vdd} 55.2n {vdd} 55.3n 0)
vaddr1 addr1_src 0 pwl(0n {vdd} 5.2n {vdd} 5.3n 0 25.2n 0 25.3n {vdd} 35.2n {vdd} 35.3n 0 45.2n 0 45.3n {vdd} 55.2n {vdd} 55.3n 0)
vaddr2 addr2_src 0 pwl(0n 0 5.2n 0 5.3n {vdd} 25.2n {vdd} 25.3n 0 45.2n 0 45.3n {vdd} 55.2n {vdd} 55.3n 0)
vaddr3 addr3_src 0 pwl(0n {vdd} 5.2n {vdd} 5.3n 0 25.2n 0 25.3n {vdd} 35.2n {vdd} 35.3n 0 45.2n 0 45.3n {vdd} 55.2n {vdd} 55.3n 0)
raddr0 addr0_src addr0 1k
raddr1 addr1_src addr1 1k
raddr2 addr2_src addr2 1k
raddr3 addr3_src addr3 1k
rce vdd ce 1k
rwe we 0 1k
rready vdd ready 1k
rcal cal 0 1k
rdin din 0 1k

xdut clk ce we cal ready addr0 addr1 addr2 addr3 din din din din
+ din din din din din din din din din din din din din din din din
+ a0 a1 a2 a3 a0_n a1_n a2_n a3_n c0 c1 c2 c3 rden wren start
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd_tim 0 glert_timing

xdec a0 a1 a2 a3 a0_n a1_n a2_n a3_n rden wren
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

* keepers, write drivers and the delay line input with their wires
xl_keep vdd keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=14.28 l=0.15 ad=4.1412 as=4.1412 pd=29.14 ps=29.14 $ 17 keepers of 0.84 um
cw_keep keep_n 0 17f
xl_wdone 0 wdone 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ 16 driver enables, 0.42 um nmos
xl_wdone_p vdd wdone vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 driver enables, 1.0 um pmos
cw_wdone wdone 0 17f
cw_wren wren 0 17f
xl_wren 0 wren 0 0 sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 16 driver enables of 1 um
cw_start start 0 8.6f
xl_start 0 start 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 5 fF of delay line input

* write data: one driver gate and the wire across the row each
.subckt data_load d vdd vss
xgn vss d vss vss sky130_fd_pr__nfet_01v8 w=2.42 l=0.15 ad=0.7018 as=0.7018 pd=5.42 ps=5.42 $ write driver data inverter and blb stack nmos
xgp vdd d vdd vdd sky130_fd_pr__pfet_01v8 w=1.84 l=0.15 ad=0.5336 as=0.5336 pd=4.26 ps=4.26 $ write driver data inverter and blb restore pmos
cw d vss 17f
.ends
xl_d0 d0 vdd 0 data_load
xl_d1 d1 vdd 0 data_load
xl_d2 d2 vdd 0 data_load
xl_d3 d3 vdd 0 data_load
xl_d4 d4 vdd 0 data_load
xl_d5 d5 vdd 0 data_load
xl_d6 d6 vdd 0 data_load
xl_d7 d7 vdd 0 data_load
xl_d8 d8 vdd 0 data_load
xl_d9 d9 vdd 0 data_load
xl_d10 d10 vdd 0 data_load
xl_d11 d11 vdd 0 data_load
xl_d12 d12 vdd 0 data_load
xl_d13 d13 vdd 0 data_load
xl_d14 d14 vdd 0 data_load
xl_d15 d15 vdd 0 data_load

* register start state: every slave holds 0, so no access is pending
.ic v(xdut.xreg_rd.s)={vdd} v(xdut.xreg_wr.s)={vdd}
.ic v(xdut.xreg_a0.s)={vdd} v(xdut.xreg_a1.s)={vdd} v(xdut.xreg_a2.s)={vdd} v(xdut.xreg_a3.s)={vdd}
.ic v(xdut.xreg_a0.s_n)=0 v(xdut.xreg_a1.s_n)=0 v(xdut.xreg_a2.s_n)=0 v(xdut.xreg_a3.s_n)=0
.ic v(xdut.xreg_d0.s)={vdd} v(xdut.xreg_d1.s)={vdd} v(xdut.xreg_d2.s)={vdd} v(xdut.xreg_d3.s)={vdd}
.ic v(xdut.xreg_d4.s)={vdd} v(xdut.xreg_d5.s)={vdd} v(xdut.xreg_d6.s)={vdd} v(xdut.xreg_d7.s)={vdd}
.ic v(xdut.xreg_d8.s)={vdd} v(xdut.xreg_d9.s)={vdd} v(xdut.xreg_d10.s)={vdd} v(xdut.xreg_d11.s)={vdd}
.ic v(xdut.xreg_d12.s)={vdd} v(xdut.xreg_d13.s)={vdd} v(xdut.xreg_d14.s)={vdd} v(xdut.xreg_d15.s)={vdd}

.tran 100p 85n 0 10p

.control
save v(vdd) v(clk) v(rden) v(start) v(keep_n) i(vtim)
+ v(xdec.row0) v(xdec.row5) v(xdec.row10) v(xdec.row15) v(rwl0) v(rwl5) v(rwl10) v(rwl15)
run
let supply = vecmax(v(vdd))
let half = supply/2

* reads after an all-bits change (edge k, row r), then reads of the row already selected
let lead_worst = 1
let change_worst = 0
let select_worst = 0
compose change_edge values 1 3 5 6
compose change_row values 5 10 15 0
let i = 0
while i < 4
  let k = change_edge[$&i]
  let r = change_row[$&i]
  let tk = 4n + 10n*k
  meas tran clk_sel_$&k trig v(clk) val=$&half rise=1 td=$&tk targ v(xdec.row$&r) val=$&half rise=1 td=$&tk
  meas tran clk_rden_$&k trig v(clk) val=$&half rise=1 td=$&tk targ v(rden) val=$&half rise=1 td=$&tk
  meas tran start_rwl_$&k trig v(start) val=$&half rise=1 td=$&tk targ v(rwl$&r) val=$&half rise=1 td=$&tk
  let s = clk_rden_$&k - clk_sel_$&k
  let lead_worst = (lead_worst + s - abs(lead_worst - s))/2
  let d = start_rwl_$&k
  let change_worst = (change_worst + d + abs(change_worst - d))/2
  let d = clk_sel_$&k
  let select_worst = (select_worst + d + abs(select_worst - d))/2
  let i = i + 1
end
let same_worst = 0
compose same_edge values 2 7
compose same_row values 5 0
let i = 0
while i < 2
  let k = same_edge[$&i]
  let r = same_row[$&i]
  let tk = 4n + 10n*k
  meas tran clk_rden_$&k trig v(clk) val=$&half rise=1 td=$&tk targ v(rden) val=$&half rise=1 td=$&tk
  meas tran start_rwl_$&k trig v(start) val=$&half rise=1 td=$&tk targ v(rwl$&r) val=$&half rise=1 td=$&tk
  let d = start_rwl_$&k
  let same_worst = (same_worst + d + abs(same_worst - d))/2
  let i = i + 1
end

* enables after the falling clock edge
meas tran clk_rden_off trig v(clk) val=$&half fall=1 td=19n targ v(rden) val=$&half fall=1 td=19n
meas tran clk_start_off trig v(clk) val=$&half fall=1 td=19n targ v(start) val=$&half fall=1 td=19n
meas tran idd_avg avg i(vtim) from=5n to=85n

let select_lead_ps = lead_worst*1e12
let start_rwl_change_ps = change_worst*1e12
let start_rwl_same_ps = same_worst*1e12
let clk_select_ns = select_worst*1e9
let clk_rden_ns = clk_rden_2*1e9
let clk_rden_off_ns = clk_rden_off*1e9
let clk_start_off_ns = clk_start_off*1e9
let idd_ua = idd_avg*1e6
echo "select_lead_ps = $&select_lead_ps"
echo "start_rwl_change_ps = $&start_rwl_change_ps"
echo "start_rwl_same_ps = $&start_rwl_same_ps"
echo "clk_select_ns = $&clk_select_ns"
echo "clk_rden_ns = $&clk_rden_ns"
echo "clk_rden_off_ns = $&clk_rden_off_ns"
echo "clk_start_off_ns = $&clk_start_off_ns"
echo "idd_ua = $&idd_ua"
* batch mode would run the .tran a second time after this block
quit
.endc
.end
