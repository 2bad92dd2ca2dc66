* glert model: CLK to RDEN and START, RDEN to the row 15 read wordline, and the row select after an address change
* Included by model/fit.py after the corner's header, the cells, .temp, .param vdd and the .ic of the
* registers, latches and the data columns' cells.
* Reads of row 0, row 15, row 15 again and row 0 at the edges at 1, 11, 21 and 31 ns. Calibration reads row 15
* with the address steady (third edge), which gives the enable figures. The second and fourth edges change all
* four address bits, and CLK to the new row's select is timed there in both directions.
* A second decoder (xselect), with RDEN held high and its address driven from sources at the same times, times
* the row gate and driver from the select alone, because in the first one the select may arrive before RDEN.
* Its rows carry a second extracted replica and data column, and rows 0 and 15, the two that switch, the
* same lumped loads as in the first decoder.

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
vaddr addr_src 0 pwl(0 0 1.2n 0 1.3n {vdd} 21.2n {vdd} 21.3n 0)
raddr0 addr_src addr0 1k
raddr1 addr_src addr1 1k
raddr2 addr_src addr2 1k
raddr3 addr_src addr3 1k
vidle idle_src 0 0
ridle idle_src idle 1k

* registers and phases
xtiming clk ce idle idle ready addr0 addr1 addr2 addr3 idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ a0 a1 a2 a3 a0_n a1_n a2_n a3_n c0 c1 c2 c3 rden wren start
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss glert_timing

* row decoder
xdecoder a0 a1 a2 a3 a0_n a1_n a2_n a3_n rden wren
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

* row gate and driver alone: rden high, both rails of all four address bits moving at 11 ns and back at 31 ns
vselect_rden select_rden_src 0 {vdd}
rselect_rden select_rden_src select_rden 1k
vselect_addr select_addr_src 0 pwl(0 0 11n 0 11.1n {vdd} 31n {vdd} 31.1n 0)
rselect_a0 select_addr_src select_a0 1k
rselect_a1 select_addr_src select_a1 1k
rselect_a2 select_addr_src select_a2 1k
rselect_a3 select_addr_src select_a3 1k
vselect_addr_n select_addr_n_src 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd})
rselect_a0_n select_addr_n_src select_a0_n 1k
rselect_a1_n select_addr_n_src select_a1_n 1k
rselect_a2_n select_addr_n_src select_a2_n 1k
rselect_a3_n select_addr_n_src select_a3_n 1k
xselect select_a0 select_a1 select_a2 select_a3 select_a0_n select_a1_n select_a2_n select_a3_n select_rden idle
+ swl0 swl1 swl2 swl3 swl4 swl5 swl6 swl7 swl8 swl9 swl10 swl11 swl12 swl13 swl14 swl15
+ srwl0 srwl1 srwl2 srwl3 srwl4 srwl5 srwl6 srwl7 srwl8 srwl9 srwl10 srwl11 srwl12 srwl13 srwl14 srwl15
+ srwlb0 srwlb1 srwlb2 srwlb3 srwlb4 srwlb5 srwlb6 srwlb7 srwlb8 srwlb9 srwlb10 srwlb11 srwlb12 srwlb13 srwlb14 srwlb15
+ select_wdone select_keep_n vdd vss glert_decoder
xrep_select swl0 swl1 swl2 swl3 swl4 swl5 swl6 swl7 swl8 swl9 swl10 swl11 swl12 swl13 swl14 swl15
+ srwl0 srwl1 srwl2 srwl3 srwl4 srwl5 srwl6 srwl7 srwl8 srwl9 srwl10 srwl11 srwl12 srwl13 srwl14 srwl15
+ srwlb0 srwlb1 srwlb2 srwlb3 srwlb4 srwlb5 srwlb6 srwlb7 srwlb8 srwlb9 srwlb10 srwlb11 srwlb12 srwlb13 srwlb14 srwlb15
+ select_keep_n idle select_rep vdd vdd vss glert_replica
cselect_rep select_rep 0 10f
xcol_select swl0 swl1 swl2 swl3 swl4 swl5 swl6 swl7 swl8 swl9 swl10 swl11 swl12 swl13 swl14 swl15
+ srwl0 srwl1 srwl2 srwl3 srwl4 srwl5 srwl6 srwl7 srwl8 srwl9 srwl10 srwl11 srwl12 srwl13 srwl14 srwl15
+ srwlb0 srwlb1 srwlb2 srwlb3 srwlb4 srwlb5 srwlb6 srwlb7 srwlb8 srwlb9 srwlb10 srwlb11 srwlb12 srwlb13 srwlb14 srwlb15
+ select_keep_n idle idle select_wdone idle select_dout vdd vdd vss glert_column
cselect_dout select_dout 0 10f
xselect_load0 swl0 srwl0 srwlb0 vdd vss model_row_load
xselect_load15 swl15 srwl15 srwlb15 vdd vss model_row_load

.save v(clk) v(start) v(rden) v(rwl0) v(rwl15) v(xdecoder.row0) v(xdecoder.row15)
+ v(xselect.row0) v(xselect.row15) v(srwl0) v(srwl15)

.control
set num_threads=1
tran 100p 38n

* the read of row 15 with row 15 steady (third edge), as in calibration
meas tran clk_rise when v(clk)=$&half rise=3
meas tran start_rise when v(start)=$&half rise=3
meas tran rden_rise when v(rden)=$&half rise=3
meas tran rwl_rise when v(rwl15)=$&half rise=2
meas tran rwl_high when v(rwl15)=$&high rise=2
let clk_to_rden = rden_rise - clk_rise
let clk_to_start = start_rise - clk_rise
let rden_to_rwl = rwl_rise - rden_rise
let rwl_edge = rwl_high - rwl_rise
echo "clk_to_rden = $&clk_to_rden"
echo "clk_to_start = $&clk_to_start"
echo "rden_to_rwl = $&rden_to_rwl"
echo "rwl_edge = $&rwl_edge"

* all bits up at the second edge (row 15 after row 0) and down at the fourth (row 0 after row 15)
meas tran clk_up when v(clk)=$&half rise=2
meas tran select_up when v(xdecoder.row15)=$&half rise=1
meas tran rwl_up when v(rwl15)=$&half rise=1
meas tran clk_down when v(clk)=$&half rise=4
meas tran select_down when v(xdecoder.row0)=$&half rise=1
meas tran rwl_down when v(rwl0)=$&half rise=2
let clk_to_select_up = select_up - clk_up
let clk_to_rwl_up = rwl_up - clk_up
let clk_to_select_down = select_down - clk_down
let clk_to_rwl_down = rwl_down - clk_down
echo "clk_to_select_up = $&clk_to_select_up"
echo "clk_to_rwl_up = $&clk_to_rwl_up"
echo "clk_to_select_down = $&clk_to_select_down"
echo "clk_to_rwl_down = $&clk_to_rwl_down"

* row gate and driver after the select, second decoder
meas tran select_alone_up when v(xselect.row15)=$&half rise=1
meas tran rwl_alone_up when v(srwl15)=$&half rise=1
meas tran select_alone_down when v(xselect.row0)=$&half rise=1
meas tran rwl_alone_down when v(srwl0)=$&half rise=1
let select_to_rwl_up = rwl_alone_up - select_alone_up
let select_to_rwl_down = rwl_alone_down - select_alone_down
echo "select_to_rwl_up = $&select_to_rwl_up"
echo "select_to_rwl_down = $&select_to_rwl_down"
quit
.endc
