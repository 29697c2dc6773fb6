current_design llano_ctrl

# clk is 1 MHz within 10%, so the fastest clock is timed
set period [expr {1000.0 / 1.1}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# outputs drive switches in the analog blocks and have no external timing
set_load 0.02 [all_outputs]

# en and bias_ok are asynchronous. They clear the release synchroniser, whose
# two stages retime the release, and en drives bias_en directly. The bound
# keeps their wires short, and an asynchronous input has no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_ports {en bias_ok}]
set_false_path -hold -from [get_ports {en bias_ok}]

# qsel is asynchronous and is retimed by its two-flop synchroniser. The bound
# keeps the skew between its bits far below a clock period.
set_max_delay 10 -ignore_clock_latency -from [get_ports {qsel[*]}]
set_false_path -hold -from [get_ports {qsel[*]}]
