# Timing repair after the clock tree
# Read the SDC again now that the tree is built, and time the propagated clock,
# because the stock flow would repair against the ideal clock of placement.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
