# Timing of the routed layout at one corner

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
read_spef $results/6_final.spef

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
