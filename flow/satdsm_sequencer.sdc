# CLOCK
create_clock -name clk -period 50.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# rst_int and valid go to the integrators' reset switches and out of the macro.
set_output_delay -clock clk -max 10.0 [get_ports {rst_int valid}]
set_output_delay -clock clk -min 0.0 [get_ports {rst_int valid}]

# pd and bias_ok are asynchronous and reach the reset pins, behind which the synchroniser
# holds off the count. They keep a bound on their delay, not a hold check.
set_input_delay -clock clk 0.0 [get_ports {pd bias_ok}]
set_max_delay -ignore_clock_latency -from [get_ports {pd bias_ok}] 10.0
set_false_path -hold -from [get_ports {pd bias_ok}]

# pd also stops clk ahead of the clock gate. Its arc through the and2 is cut, because a runt
# pulse there meets only registers held in reset, and because pd would otherwise run down the
# clock tree as data, where the final report hung drawing the worst path at a dummy load.
set_disable_timing -from B -to X [get_cells clock_stop]
