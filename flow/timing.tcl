# asar8 and asar10 control logic timing at one corner

# Read the routed design
foreach name {LOGIC_DESIGN LOGIC_LIBERTY LOGIC_NETLIST LOGIC_SPEF LOGIC_SDC LOGIC_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts "timing: error: $name is not set"
        exit 1
    }
}
set corner $::env(LOGIC_CORNER)
puts "timing: corner $corner, [file tail $::env(LOGIC_LIBERTY)]"
read_liberty $::env(LOGIC_LIBERTY)
read_verilog $::env(LOGIC_NETLIST)
link_design $::env(LOGIC_DESIGN)
read_spef $::env(LOGIC_SPEF)

# Constrain, then fix the derate and the clock whatever the SDC says
read_sdc $::env(LOGIC_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

# Show what is left unconstrained
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Worst paths, then the figures
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
# Delay from the clock edge at the pin to each output, earliest and latest, for the datasheet
report_checks -to [all_outputs] -path_delay min_max -format end -group_path_count 100 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "$corner flip_flops = [llength [all_registers -edge_triggered]]"
puts "$corner registers = [llength [all_registers]]"
puts "$corner setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "$corner hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "$corner endpoints = [llength [sta::endpoints]]"

# Name the worst paths, and the hold of comp against its minimum input delay
proc describe {label paths} {
    set worst [lindex $paths 0]
    if {$worst eq ""} {
        puts "timing: error: no $label path"
        exit 1
    }
    set start [get_full_name [[[$worst path] start_path] pin]]
    set slack [format %.3f [sta::time_sta_ui [$worst slack]]]
    puts "$::corner $label: $start to [get_full_name [$worst pin]], slack $slack ns"
}
describe setup_path [find_timing_paths -path_delay max -sort_by_slack]
describe hold_path [find_timing_paths -path_delay min -sort_by_slack]
describe comp_hold_path [find_timing_paths -from [get_ports comp] -path_delay min -sort_by_slack]
