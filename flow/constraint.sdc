# ONELAC control logic constraints

set clk_period 125.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Propagate once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set async_inputs [get_ports {rst_n pd up dn}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $async_inputs
set_load 0.01 [all_outputs]

# The comparator outputs, the power-down request and the release of rst_n
# change at any time, and each enters a two-flop synchroniser, so their hold
# and removal checks are cut. The port to first stage delay is bounded at 5 ns
# rather than cut, to keep that wire short.
set_input_delay 0 -clock clk $async_inputs
set_false_path -hold -from $async_inputs
set_max_delay 5.0 -ignore_clock_latency -from $async_inputs

# Host registers on the same clock
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
