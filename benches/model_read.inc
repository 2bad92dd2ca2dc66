* glert model: transistor read path, calibrated by the controller, then one 0 read after an address change
* Included by model/bench.py after the corner's header, the cells, .temp, .param vdd and ibias, the
* .ic of the registers, latches and the data column's cells (row 0 at 0, rows 1 to 15 at 1), and the
* controller's cosimulation block.
*
* Rising CLK edges at 5 + 10 k ns; read n starts at the edge at 25 + 10 n ns.
*   edge  15 ns      RST_N rises 0.2 ns after it
*   edge  25 ns      controller raises cal
*   edges 35-115 ns  reads 1 to 9 of row 15 under cal, which read 1 in the data column, so DOUT is high;
*                    reads 2, 4, 6 and 8 are the trials, each after a read at code 0, and every read takes
*                    the code that the controller set at the edge before
*   edge 115 ns      controller sets its code and raises READY
*   edge 125 ns      read 10, row 0 (stored 0, the other 15 cells at 1), all four address bits changed
*                    from row 15: the access

.csparam half={vdd/2}

* supplies
vsupply vdd 0 {vdd}
vlogic vddl 0 {vdd}
vground vss 0 0
iibias vdd ibias {ibias}

* clock through 200 Ohm, reset and inputs through 1 kOhm
vclk clk_src 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk clk_src clk 200
vrst rst_src 0 pwl(0 0 15.2n 0 15.3n {vdd})
rrst rst_src rst_n 1k
vce ce_src 0 pwl(0 0 115.2n 0 115.3n {vdd} 125.2n {vdd} 125.3n 0)
rce ce_src ce 1k
vaddr addr_src 0 0
raddr0 addr_src addr0 1k
raddr1 addr_src addr1 1k
raddr2 addr_src addr2 1k
raddr3 addr_src addr3 1k
vidle idle_src 0 0
ridle idle_src idle 1k

* controller
xctrl clk rst_n rep cal ready calfail code0 code1 code2 code3 vddl vss glert_ctrl_io
ccode0 code0 vss 5f
ccode1 code1 vss 5f
ccode2 code2 vss 5f
ccode3 code3 vss 5f
ccal cal vss 5f
cready ready vss 5f

* registers and phases
xtiming clk ce idle cal ready addr0 addr1 addr2 addr3 code0 code1 code2 code3
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ a0 a1 a2 a3 a0_n a1_n a2_n a3_n c0 c1 c2 c3 rden wren start
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss glert_timing

* row decoder
xdecoder a0 a1 a2 a3 a0_n a1_n a2_n a3_n rden wren
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ wdone keep_n vdd vss glert_decoder

* strobe delay line
xdelay start c0 c1 c2 c3 ibias strobe vdd vss glert_delay

* replica and one data column from their extraction, the other 15 columns lumped
xrep wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlb0 rwlb1 rwlb2 rwlb3 rwlb4 rwlb5 rwlb6 rwlb7 rwlb8 rwlb9 rwlb10 rwlb11 rwlb12 rwlb13 rwlb14 rwlb15
+ keep_n strobe rep vdd vdd vss glert_replica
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

.save v(clk) v(start) v(strobe) v(xrep.rbl) v(xcol.rbl) v(rep) v(dout) v(ready) v(calfail)
+ v(code0) v(code1) v(code2) v(code3) v(c0) v(c1) v(c2) v(c3)
.options bypass=1

.control
set num_threads=1
* The starved stages ramp slowly, so the step is held to 50 ps: left to the truncation error, the strobe
* came 51 ps late at tt against a run at 25 ps without bypass, and within 10 ps with this limit.
tran 1n 130n 0 50p

* every calibration read: start, replica crossing and strobe, the registered code at the strobe, rep before
* the next edge
let index = 1
while index < 9
  let edge = 25n + 10n * index
  let sample = edge + 9.9n
  set edge_at = "$&edge"
  set sample_at = "$&sample"
  meas tran start_at when v(start)=$&half rise=1 td=$edge_at
  meas tran crossing_at when v(xrep.rbl)=$&half fall=1 td=$edge_at
  meas tran strobe_at when v(strobe)=$&half rise=1 td=$edge_at
  set strobe_time = "$&strobe_at"
  meas tran bit0 find v(c0) at=$strobe_time
  meas tran bit1 find v(c1) at=$strobe_time
  meas tran bit2 find v(c2) at=$strobe_time
  meas tran bit3 find v(c3) at=$strobe_time
  meas tran rep_level find v(rep) at=$sample_at
  echo "read $&index $&edge $&start_at $&crossing_at $&strobe_at $&bit0 $&bit1 $&bit2 $&bit3 $&rep_level"
  let index = index + 1
end

* controller state before the read of row 0
meas tran ready_level find v(ready) at=124.9n
meas tran calfail_level find v(calfail) at=124.9n
meas tran final0 find v(code0) at=124.9n
meas tran final1 find v(code1) at=124.9n
meas tran final2 find v(code2) at=124.9n
meas tran final3 find v(code3) at=124.9n
echo "controller $&ready_level $&calfail_level $&final0 $&final1 $&final2 $&final3"

* the access: clk at the pin to dout at half vdd, and the data column's own crossing
meas tran dout_before find v(dout) at=124.9n
meas tran clk_at when v(clk)=$&half rise=1 td=124.5n
meas tran dout_at when v(dout)=$&half fall=1 td=125n
meas tran column_at when v(xcol.rbl)=$&half fall=1 td=125n
meas tran access_strobe_at when v(strobe)=$&half rise=1 td=125n
meas tran access_start_at when v(start)=$&half rise=1 td=125n
echo "access $&clk_at $&dout_at $&dout_before $&column_at $&access_strobe_at $&access_start_at"
quit
.endc
