# Accumulator constraints, 1 MHz

current_design ldo_accumulator

# Clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Comparator decisions
# The SR latches settle within the comparators' 20 ns decision limit after the
# rising edge, and the code takes them on the falling edge.
set_input_delay -clock clk -max 20 [get_ports {above below far_above far_below preset[*]}]
set_input_delay -clock clk -min 0 [get_ports {above below far_above far_below preset[*]}]

# Asynchronous reset
# The release is synchronised in the design, and a code flop that misses it
# only loads PRESET one edge later, so rst_n keeps a bound instead of a
# recovery check against one edge.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 20 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Array inputs
# The pass array must settle well before the next comparator decision, so the
# outputs are given 50 ns after the falling edge.
set_output_delay -clock clk -max 450 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
