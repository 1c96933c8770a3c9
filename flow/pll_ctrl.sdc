# pll_ctrl constraints

current_design pll_ctrl

# Reference clock
set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Time the tree as built once clock tree synthesis has run
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Loads, in pF as the Liberty gives them
# A code line takes its bank pin's switched charge (the coarse and fine bank netlists at tt, 6.6 to
# 90.8 fF on coarse and 2.5 fF on fine) and 5 fF for the 50 um of wire to the oscillator
set coarse_loads {0.0116 0.0115 0.0128 0.0192 0.0316 0.0534 0.0958}
for {set bit 0} {$bit < 7} {incr bit} {
    set_load [lindex $coarse_loads $bit] [get_ports "coarse[$bit]"]
}
set_load 0.0075 [get_ports {fine[*]}]
set analog_controls [get_ports {band sel16 en_bias en_dco div_rst_n}]
set_load 0.015 $analog_controls
set status [get_ports {reg_rdata[*] lock gear[*]}]
set_load 0.010 $status

# Detector decision
# early leaves the detector 0.74 to 1.27 ns after the rising reference edge (ff to ss) and is captured
# on the falling edge
set_input_delay -clock clk -max 1.4 [get_ports early]
set_input_delay -clock clk -min 0.7 [get_ports early]

# Host bus and reset
# The host launches reg_we, reg_addr, reg_wdata and the release of rst_n from its own registers on clk,
# and takes the status back on the next rising edge. Each side keeps 30% of the period outside the logic.
# The host's registers sit on a clock tree like this block's, so once the tree is built the budgets
# count from the register clock pin whose arrival lies nearest the mean.
set host_clock [list -clock clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set clock_pins [all_registers -rise_clock [get_clocks clk] -clock_pins]
    set total 0.0
    foreach pin $clock_pins {
        set total [expr {$total + [get_property $pin arrival_max_rise]}]
    }
    set mean [expr {$total / [llength $clock_pins]}]
    set nearest [lindex $clock_pins 0]
    foreach pin $clock_pins {
        if {abs([get_property $pin arrival_max_rise] - $mean) < abs([get_property $nearest arrival_max_rise] - $mean)} {
            set nearest $pin
        }
    }
    lappend host_clock -reference_pin $nearest
}
set host_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*] rst_n}]
set_input_delay {*}$host_clock -max 2.4 $host_inputs
set_input_delay {*}$host_clock -min 0.4 $host_inputs
set_output_delay {*}$host_clock -max 2.4 $status
set_output_delay {*}$host_clock -min 0.0 $status

# Code lines and analog controls
# The banks must see a new code within half a reference period, leaving the other half for their own
# switches to settle before the detector's next decision
set bank_outputs [get_ports {coarse[*] fine[*] band sel16 en_bias en_dco}]
set_output_delay -clock clk -max 4.0 $bank_outputs
set_output_delay -clock clk -min 0.0 $bank_outputs

# The divider's reset is released on a reference edge, and acquisition needs the release at the
# divider within 1 ns of that edge
set_output_delay -clock clk -max [expr {$clk_period - 1.0}] [get_ports div_rst_n]
set_output_delay -clock clk -min 0.0 [get_ports div_rst_n]

# Divider state
# state[7:0] is the feedback divider's Johnson count on its own 2 GHz clock (1.5 GHz in 3G), and only
# the first stage of johnson_phase's two-flip-flop synchroniser takes it. Bound its wires to that stage
# by one state period at 2 GHz, so that a sample sees at most one state change, and check no hold,
# since the state keeps no fixed phase to clk.
create_clock -name divider -period 0.5
set_input_delay -clock divider 0.0 [get_ports {state[*]}]
set_max_delay 0.5 -ignore_clock_latency -from [get_ports {state[*]}]
set_false_path -hold -from [get_ports {state[*]}]
