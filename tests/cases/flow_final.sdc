###############################################################################
# Created by write_sdc
###############################################################################
current_design cal_sar
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10000.0000 [get_ports {CLK}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {DET}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {EN}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {CAL}]
set_output_delay 5000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {CAL}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {DET_EN}]
set_output_delay 5000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {DET_EN}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {DONE}]
set_output_delay 5000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {DONE}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {SAT}]
set_output_delay 5000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {SAT}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {TRIM[0]}]
set_output_delay 5000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {TRIM[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {TRIM[1]}]
set_output_delay 5000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {TRIM[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {TRIM[2]}]
set_output_delay 5000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {TRIM[2]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {TRIM[3]}]
set_output_delay 5000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {TRIM[3]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {TRIM[4]}]
set_output_delay 5000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {TRIM[4]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {TRIM[5]}]
set_output_delay 5000.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {TRIM[5]}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {DET}]\
           [get_ports {EN}]] 2.0000
set_false_path -hold\
    -from [list [get_ports {DET}]\
           [get_ports {EN}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {CAL}]
set_load -pin_load 0.0100 [get_ports {DET_EN}]
set_load -pin_load 0.0100 [get_ports {DONE}]
set_load -pin_load 0.0100 [get_ports {SAT}]
set_load -pin_load 0.0100 [get_ports {TRIM[5]}]
set_load -pin_load 0.0100 [get_ports {TRIM[4]}]
set_load -pin_load 0.0100 [get_ports {TRIM[3]}]
set_load -pin_load 0.0100 [get_ports {TRIM[2]}]
set_load -pin_load 0.0100 [get_ports {TRIM[1]}]
set_load -pin_load 0.0100 [get_ports {TRIM[0]}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {CLK}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {DET}]
set_driving_cell -lib_cell sg13g2_buf_1 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {EN}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
