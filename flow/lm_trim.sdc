# CLOCK
create_clock -name clk -period 25.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# TESTER INPUTS
set tester_inputs [get_ports {start scan_en scan_load scan_in pd}]
set_input_delay -max 6.0 -clock clk $tester_inputs
set_input_delay -min 1.0 -clock clk $tester_inputs

# The comparator's SR latch changes comp_out soon after comp_clk rises and
# holds it until the next strobe, so the minimum delay is short
set_input_delay -max 10.0 -clock clk [get_ports comp_out]
set_input_delay -min 1.0 -clock clk [get_ports comp_out]

# ASYNCHRONOUS RESET
# rst_n is released by the tester with no fixed relation to clk. It keeps a
# bound to every register instead of a recovery check against the clock edge,
# and removal is not checked.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# OUTPUTS TO THE ANALOG BLOCKS
set analog_outputs [get_ports {code[*] half comp_clk}]
set_output_delay -max 5.0 -clock clk $analog_outputs
set_output_delay -min 0.0 -clock clk $analog_outputs

# OUTPUTS TO THE TESTER
set tester_outputs [get_ports {done scan_out}]
set_output_delay -max 8.0 -clock clk $tester_outputs
set_output_delay -min 0.0 -clock clk $tester_outputs
