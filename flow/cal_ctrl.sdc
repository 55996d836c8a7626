source /opt/signoff/sdc.tcl

set clk_period 500
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# each output drives one sg13g2_buf_1 beside the analog blocks
set_load 0.010 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

set outside [at_mean_arrival clk]

# cmp comes from the latch that strobe, a register output, clocks
set_input_delay {*}$outside -max 100 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# en and mode are asynchronous and enter through two-register synchronisers
set_input_delay {*}$outside -max 0 [get_ports {en mode}]
set_input_delay {*}$outside -min 0 [get_ports {en mode}]
set_max_delay 20 -ignore_clock_latency -from [get_ports {en mode}]
set_false_path -hold -from [get_ports {en mode}]

set_output_delay {*}$outside -max 100 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
