# Routed layout at one corner

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
read_spef $results/6_final.spef
