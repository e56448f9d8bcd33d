current_design cal_sar

# CLOCK
set clk_period 10000
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# The inputs come from kit buffers on VDDD, and the outputs drive the gate inverters of the
# analog blocks through a short wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# EN clears every flop and DET is sampled by its own two-flop synchronizer, so neither has a
# relation to CLK. Each keeps a bound on its wire and no hold or removal check. EN is released to
# flops whose inputs already equal their cleared values, except the first synchronizer stages.
# The input delay only gives the paths a start, and the max delay replaces its requirement.
set async_inputs [get_ports {EN DET}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# The analog blocks settle for a whole decision, so half a period is left to the wire.
set_output_delay [expr {$clk_period * 0.5}] -max -clock clk [all_outputs]
set_output_delay 0 -min -clock clk [all_outputs]
