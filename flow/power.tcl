# Power of the routed layout at the typical corner

source [file join [file dirname [info script]] final_layout.tcl]

# Annotate the locked loop's switching activity
puts "== activity"
read_vcd -scope power_bench/h/dut $::env(FLOW_VCD)
report_activity_annotation

puts "== power"
report_power -digits 4

# Count the cells that are not fill, and measure the core
puts "== design"
report_cell_usage
set block [ord::get_db_block]
set core [$block getCoreArea]
set microns [$block getDbUnitsPerMicron]
puts [format "Core area %.1f um^2" [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]
