current_design tusk_token

# slot clock, the token moves on the falling edge
set slot_ns 400.0
create_clock -name clk -period $slot_ns -waveform [list 0 [expr {$slot_ns / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set inputs [lsearch -all -inline -not -exact [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# The minimum port delays count from the ideal clock edge, not from the tree, because a
# chained slice's tok_out can change as early as its own register's clock.
set_input_delay -clock clk -clock_fall -max [expr {0.2 * $slot_ns}] $inputs
set_input_delay -clock clk -clock_fall -min 0 $inputs
set_output_delay -clock clk -clock_fall -max [expr {0.2 * $slot_ns}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0 [all_outputs]
