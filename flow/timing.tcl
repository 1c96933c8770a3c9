# Timing of the routed layout at one corner

source [file join [file dirname [info script]] final_layout.tcl]

# Check the constraints
puts "== constraints"
check_setup -verbose

# Report slack, setup then hold
puts "== setup"
report_worst_slack -max -digits 3
report_tns -max -digits 3
puts "== hold"
report_worst_slack -min -digits 3
report_tns -min -digits 3

# Report the arrival at every code line, for their skew
puts "== code outputs"
report_checks -path_delay max -to [get_ports {coarse[*] fine[*]}] -format end \
    -group_path_count 100 -endpoint_path_count 1 -digits 3

# Write the worst paths beside the figures
report_checks -path_delay max -group_path_count 5 -digits 3 > $::env(FLOW_PATHS)
report_checks -path_delay min -group_path_count 5 -digits 3 >> $::env(FLOW_PATHS)
