# CLOCK
# 32 MHz calibration clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# register file, same clock: trim_in and trim_load
set_input_delay -max 10.0 -clock clk [get_ports {trim_in[*] trim_load}]
set_input_delay -min 0.5 -clock clk [get_ports {trim_in[*] trim_load}]
# StrongARM's SR latch, set after the strobe that leaves on the edge before
set_input_delay -max 12.0 -clock clk [get_ports cmp]
set_input_delay -min 1.0 -clock clk [get_ports cmp]
# a third of the period left for the drivers to the replica, the comparator, the node banks and the register file
set_output_delay -max 10.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# RESET
# asynchronous, released through the two-flop synchroniser; assertion keeps a bound, and has no hold check
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
