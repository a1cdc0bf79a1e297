set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
set_input_transition 0.5 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# sampler flops on the rising edge: range synchroniser, strobe, reset synchroniser.
# They take CLK ahead of this block's tree, so input delays count from the clk port.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs -no_clocks]
set_input_delay -clock clk -max 2.0 [get_ports {stb range_in}]
set_input_delay -clock clk -min 0.2 [get_ports {stb range_in}]

# bs changes 1 to 3 ns after the falling edge
set_input_delay -clock clk -max [expr {$period / 2 + 3.0}] [get_ports bs]
set_input_delay -clock clk -min [expr {$period / 2 + 1.0}] [get_ports bs]

# reset_n asserts at any time but is released by a flop on the rising edge,
# so it keeps an input delay and its recovery and removal checks
set_input_delay -clock clk -max 2.0 [get_ports reset_n]
set_input_delay -clock clk -min 0.2 [get_ports reset_n]

set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 3.0 [all_outputs]
# receiver hold of 0.5 ns
set_output_delay -clock clk -min -0.5 [all_outputs]
