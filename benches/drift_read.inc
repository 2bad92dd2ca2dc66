* glert drift: read path of a read of row 15 right after row 0, the replica at row 15, START to the replica's crossing
* Included by benches/drift.py after the corner's header, the cells, .temp and .param vdd.

.csparam half={vdd/2}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
iibias vdd ibias {ibias}

* clock through 200 Ohm, rising edge at 1 ns
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclk clk_src clk 200

* cal forces a read of row 15; every other input idle through 1 kOhm
vcal cal_src 0 {vdd}
rcal cal_src cal 1k
vidle idle_src 0 0
ridle idle_src idle 1k

* registers and phases
xtiming clk idle idle cal idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ a0 a1 a2 a3 a0_n a1_n a2_n a3_n c0 c1 c2 c3 rden wren start
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss glert_timing

* row decoder
xdecoder a0 a1 a2 a3 a0_n a1_n a2_n a3_n rden wren
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wdone keep_n vdd vss glert_decoder

* delay line at code 0, as START's load
xdelay start idle idle idle idle ibias strobe vdd vss glert_delay

* replica column, its latch clock held low so that the master loads rbl through the crossing
xrep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ keep_n strobe_rep rep vdd vdd vss glert_replica
rstrobe idle strobe_rep 200
crep rep 0 10f

* the 16 data columns on every row, as in the core
.include drift_loads.inc
xload0 wl0 rwl0 rwlb0 vdd vss drift_row_load
xload1 wl1 rwl1 rwlb1 vdd vss drift_row_load
xload2 wl2 rwl2 rwlb2 vdd vss drift_row_load
xload3 wl3 rwl3 rwlb3 vdd vss drift_row_load
xload4 wl4 rwl4 rwlb4 vdd vss drift_row_load
xload5 wl5 rwl5 rwlb5 vdd vss drift_row_load
xload6 wl6 rwl6 rwlb6 vdd vss drift_row_load
xload7 wl7 rwl7 rwlb7 vdd vss drift_row_load
xload8 wl8 rwl8 rwlb8 vdd vss drift_row_load
xload9 wl9 rwl9 rwlb9 vdd vss drift_row_load
xload10 wl10 rwl10 rwlb10 vdd vss drift_row_load
xload11 wl11 rwl11 rwlb11 vdd vss drift_row_load
xload12 wl12 rwl12 rwlb12 vdd vss drift_row_load
xload13 wl13 rwl13 rwlb13 vdd vss drift_row_load
xload14 wl14 rwl14 rwlb14 vdd vss drift_row_load
xload15 wl15 rwl15 rwlb15 vdd vss drift_row_load

* keepers and latch clocks of the data columns, with their wires
xkeepers vdd keep_n vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46 $ 16 keepers of 0.84 um
cw_keep_n keep_n vss 1f
xkeep_wire keep_n vss drift_keep_wire
xclock_p vdd strobe vdd vdd sky130_fd_pr__pfet_01v8 w=28.56 l=0.15 ad=8.282 as=8.282 pd=57.7 ps=57.7 $ 17 latches, 1.68 um each
xclock_n vss strobe vss vss sky130_fd_pr__nfet_01v8 w=18.02 l=0.15 ad=5.226 as=5.226 pd=36.62 ps=36.62 $ 17 latches, 1.06 um each
cw_strobe strobe vss 1f
xstrobe_wire strobe vss drift_strobe_wire
cw_wren wren vss 1f
cw_wdone wdone vss 1f

* registers holding row 0 and a read from the previous cycle, so that the read of row 15 that cal forces
* comes right after an all-bits address change; benches/drift.py sets the replica latch to 1
.ic v(a0)=0 v(a1)=0 v(a2)=0 v(a3)=0 v(a0_n)={vdd} v(a1_n)={vdd} v(a2_n)={vdd} v(a3_n)={vdd} v(xtiming.rd_q)={vdd}

.save v(clk) v(start) v(rden) v(rwl15) v(xrep.rbl) v(strobe)

.control
set num_threads=1
tran 100p 3.6n 0 25p
meas tran clk_rise when v(clk)=$&half rise=1
meas tran start_rise when v(start)=$&half rise=1
meas tran rden_rise when v(rden)=$&half rise=1
meas tran rwl_rise when v(rwl15)=$&half rise=1
meas tran rbl_fall when v(xrep.rbl)=$&half fall=1
meas tran strobe_rise when v(strobe)=$&half rise=1
let start_ns = 1e9 * (start_rise - clk_rise)
let rden_ns = 1e9 * (rden_rise - clk_rise)
let rwl_ns = 1e9 * (rwl_rise - clk_rise)
let crossing_ns = 1e9 * (rbl_fall - start_rise)
let strobe0_ns = 1e9 * (strobe_rise - start_rise)
echo "clk_to_start_ns = $&start_ns"
echo "clk_to_rden_ns = $&rden_ns"
echo "clk_to_rwl_ns = $&rwl_ns"
echo "crossing_ns = $&crossing_ns"
echo "strobe0_ns = $&strobe0_ns"
.endc
