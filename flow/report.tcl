read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# paths
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -violators

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "constraints_complete [check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]"

# code
# The worst path to each port is taken for a rising and a falling CODE, so that the latest and earliest
# arrival do not rest on equal required times. Arrivals count from the edge at clk, tree included.
set code [get_ports {code[*]}]
report_checks -to $code -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 4
report_checks -to $code -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 4
foreach delay {max min} {
    set slacks {}
    set arrivals {}
    foreach port $code {
        foreach edge {-rise_to -fall_to} {
            set paths [find_timing_paths $edge $port -path_delay $delay]
            if {[llength $paths] != 1} {
                error "[get_full_name $port] $edge: [llength $paths] $delay paths"
            }
            set path [lindex $paths 0]
            lappend slacks [get_property $path slack]
            lappend arrivals [get_property [lindex [get_property $path points] end] arrival]
        }
    }
    puts "code_slack $delay [format %.4f [tcl::mathfunc::min {*}$slacks]]"
    puts "clk_to_code $delay [format %.4f [tcl::mathfunc::$delay {*}$arrivals]]"
}

# power
# Every input but the clock toggles 0.1 times a cycle at 50% duty, which is OpenSTA's own default stated
# here, and the registers pass on what their inputs give them.
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 4

# area and cells
report_design_area
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
puts "core_area_um2 [expr {[[$block getCoreArea] area] / double($micron * $micron)}]"
set types {}
foreach inst [$block getInsts] {
    dict incr types [[$inst getMaster] getType]
}
dict for {type count} $types {
    puts "instances $type $count"
}

puts "antenna_nets [check_antennas]"
