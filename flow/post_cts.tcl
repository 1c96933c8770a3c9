# Timing repair after the clock tree

# Take the div_rst_n register off the balanced tree and clock it straight from the clock pin, beside
# which it is placed. The divider must see the release within 1 ns of the reference edge, and the
# tree's insertion delay alone is about 1 ns at the slow corner.
set block [ord::get_db_block]
set starts [get_fanin -to [get_ports div_rst_n] -startpoints_only -only_cells]
if {[llength $starts] != 1} {
    error "div_rst_n should come from one register, found [llength $starts]"
}
set release [$block findInst [get_full_name [lindex $starts 0]]]
set clock_pin [$release findITerm CLK]
if {$clock_pin eq "NULL"} {
    error "the div_rst_n register has no CLK pin"
}
set clock_port [$block findBTerm clk]
$clock_pin disconnect
$clock_pin connect [$clock_port getNet]
set pin_box [[lindex [$clock_port getBPins] 0] getBBox]
set core [$block getCoreArea]
$release setLocation [expr {[$core xMin] + 5000}] [$pin_box yMin]
$release setPlacementStatus PLACED
puts "post_cts: [$release getName] clocked from the clk pin"

set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)
set_propagated_clock [get_clocks clk]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
