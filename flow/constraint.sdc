# Sequencer constraints
current_design seq

set clk_period 50
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# budgets from the mean clock arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set sync_in [get_ports {pd row_start gmode* cal}]
set async_in [get_ports {dec rst_n}]
set_input_delay {*}$outside -max 10 $sync_in
set_input_delay {*}$outside -min 0 $sync_in
set_input_delay {*}$outside 0 $async_in
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# asynchronous DEC and RST_N: bound the wire, no hold or removal check
set_max_delay 10 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in
