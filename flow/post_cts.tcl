# Timing repair after the clock tree

set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
set_propagated_clock [get_clocks clk]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
