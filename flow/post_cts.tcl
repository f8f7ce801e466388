# After the clock tree: repair with the tree's latencies
set ::clock_tree_built 1
read_sdc $::env(RX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
