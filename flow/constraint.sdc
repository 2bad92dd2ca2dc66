create_clock -name clk -period 10.0 [get_ports clk]
set_input_transition 0.1 [get_ports clk]

set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
# rep comes from the replica's DOUT driver, about an inv_2. Every output drives a gate or a register's
# pass gates in the timing block over some 100 um of wire, and READY and CALFAIL also leave the macro like DOUT.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports rep]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_load 0.01 [all_outputs]

# rep
# The replica's sense latch updates REP at the strobe of a read. The strobe at code 15 lands at least
# 0.2 ns before CLK falls and STROBE to DOUT takes up to 0.5 ns, so REP settles by 5.5 ns after the rising
# edge. The earliest strobe (code 0, fast corner) comes more than 0.5 ns after the edge.
set_input_delay -clock clk -max 5.5 [get_ports rep]
set_input_delay -clock clk -min 0.5 [get_ports rep]

# rst_n
# The reset is asynchronous to clk. The reset tree is bounded to half a cycle, and removal is not checked
# because no edge of clk is related to the release.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# cal, ready, calfail
# CAL and READY reach the timing block's input masters through at most three inverters and two gates, and
# the masters close at the rising edge, so 1 ns ahead of it is a generous budget at ss. The inverters hold
# them off the masters only for a change at least 0.1 ns after the edge. CALFAIL rises with READY and gets
# the same budget.
set_output_delay -clock clk -max 1.0 [get_ports {cal ready calfail}]
set_output_delay -clock clk -min -0.1 [get_ports {cal ready calfail}]

# code
# The timing block registers CODE at every rising edge, so a code set at one edge is read at the next.
# 1 ns ahead of the edge is a generous budget for the register's setup and the wire. The master closes
# shortly after the edge, so CODE must not change until 0.2 ns after it, where the timing bench checks the
# register's hold.
set_output_delay -clock clk -max 1.0 [get_ports {code[*]}]
set_output_delay -clock clk -min -0.2 [get_ports {code[*]}]
