# Controller constraints
current_design drv_ctrl

# Clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derate cells and wires by 5% each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Host ports
# The host runs from the same VDDL and the same clock: its flops launch at most 10 ns and at least
# 0.5 ns after the edge, and its receivers want data 10 ns before the next edge. RST_N is one of
# these inputs, so its recovery and removal are timed too.
set inputs [all_inputs -no_clocks]
set_input_delay  -clock clk -max 10.0 $inputs
set_input_delay  -clock clk -min 0.5  $inputs
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

# COMP_LOW carries a second decision after each falling edge, which the rising edge samples
set_input_delay -clock clk -clock_fall -max 10.0 -add_delay [get_ports comp_low]
set_input_delay -clock clk -clock_fall -min 0.5  -add_delay [get_ports comp_low]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]
