* glert model: CLK to RDEN and START, and RDEN to the row 15 read wordline
* Included by model/fit.py after the corner's header, the cells, .temp, .param vdd and the .ic of the
* registers, latches and the data column's cells.
* Reads of row 0, row 15 and row 15 again at the edges at 1, 11 and 21 ns. Calibration reads row 15 with
* the address steady, which is what the model takes; after row 0 the row select lands after RDEN, and
* that figure is printed beside it.

.csparam half={vdd/2}
.csparam high={0.9*vdd}

* supplies
vsupply vdd 0 {vdd}
vground vss 0 0
iibias vdd ibias {ibias}

* clock through 200 Ohm
vclk clk_src 0 pulse(0 {vdd} 0.95n 100p 100p 4.9n 10n)
rclk clk_src clk 200

* inputs through 1 kOhm, moving 0.2 ns after an edge; ready is high and cal low
vce ce_src 0 {vdd}
rce ce_src ce 1k
vready ready_src 0 {vdd}
rready ready_src ready 1k
vaddr addr_src 0 pwl(0 0 1.2n 0 1.3n {vdd})
raddr0 addr_src addr0 1k
raddr1 addr_src addr1 1k
raddr2 addr_src addr2 1k
raddr3 addr_src addr3 1k
vidle idle_src 0 0
ridle idle_src idle 1k

* registers and phases
xtiming clk ce idle idle ready addr0 addr1 addr2 addr3
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ a0 a1 a2 a3 rden wren start
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss glert_timing

* row decoder
xdecoder a0 a1 a2 a3 rden wren
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wdone keep_n vdd vss glert_decoder

* delay line at code 0, as the load of start
xdelay start idle idle idle idle ibias strobe vdd vss glert_delay

* replica and one data column from their extraction, the other 15 columns lumped
xrep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ keep_n strobe rep vdd vdd vss glert_replica
crep rep 0 10f
xcol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ keep_n strobe wren wdone d0 dout vdd vdd vss glert_column
cdout dout 0 10f

.include model_loads.inc
xload0 wl0 rwl0 rwlb0 vdd vss model_row_load
xload1 wl1 rwl1 rwlb1 vdd vss model_row_load
xload2 wl2 rwl2 rwlb2 vdd vss model_row_load
xload3 wl3 rwl3 rwlb3 vdd vss model_row_load
xload4 wl4 rwl4 rwlb4 vdd vss model_row_load
xload5 wl5 rwl5 rwlb5 vdd vss model_row_load
xload6 wl6 rwl6 rwlb6 vdd vss model_row_load
xload7 wl7 rwl7 rwlb7 vdd vss model_row_load
xload8 wl8 rwl8 rwlb8 vdd vss model_row_load
xload9 wl9 rwl9 rwlb9 vdd vss model_row_load
xload10 wl10 rwl10 rwlb10 vdd vss model_row_load
xload11 wl11 rwl11 rwlb11 vdd vss model_row_load
xload12 wl12 rwl12 rwlb12 vdd vss model_row_load
xload13 wl13 rwl13 rwlb13 vdd vss model_row_load
xload14 wl14 rwl14 rwlb14 vdd vss model_row_load
xload15 wl15 rwl15 rwlb15 vdd vss model_row_load
xcolumns keep_n strobe wren wdone vdd vss model_column_load

.save v(clk) v(start) v(rden) v(rwl15)

.control
set num_threads=1
tran 100p 28n

* the read of row 15 with row 15 steady (third edge), as in calibration, and after row 0 (second edge)
meas tran clk_rise when v(clk)=$&half rise=3
meas tran start_rise when v(start)=$&half rise=3
meas tran rden_rise when v(rden)=$&half rise=3
meas tran rwl_rise when v(rwl15)=$&half rise=2
meas tran rwl_high when v(rwl15)=$&high rise=2
meas tran clk_change when v(clk)=$&half rise=2
meas tran rden_change when v(rden)=$&half rise=2
meas tran rwl_change when v(rwl15)=$&half rise=1
let clk_to_rden = rden_rise - clk_rise
let clk_to_start = start_rise - clk_rise
let rden_to_rwl = rwl_rise - rden_rise
let rwl_edge = rwl_high - rwl_rise
let rden_to_rwl_change = rwl_change - rden_change
echo "clk_to_rden = $&clk_to_rden"
echo "clk_to_start = $&clk_to_start"
echo "rden_to_rwl = $&rden_to_rwl"
echo "rwl_edge = $&rwl_edge"
echo "rden_to_rwl_change = $&rden_to_rwl_change"
quit
.endc
