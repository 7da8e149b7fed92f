current_design ldo_controller

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator decides after CLK rise within 35 ns at 0.76 V, and the register samples at CLK
# fall. The least delay is the latch and its output buffer, well above 0.5 ns.
set_input_delay {*}$outside -max 35 [get_ports above]
set_input_delay {*}$outside -min 0.5 [get_ports above]

set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The reset is asynchronous to CLK and only reaches the synchroniser.
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
