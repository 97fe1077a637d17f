# Sinc3 decimator at the modulator's 1.024 MHz clock
current_design bm_sinc3

create_clock -name clk -period 976.5625 [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# dout and rst change within 60 ns of the rising clk edge
set_input_delay -clock clk -max 60 [get_ports {dout rst}]
set_input_delay -clock clk -min 0 [get_ports {dout rst}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {dout rst}]

# the word is read on a rising clk edge
set_output_delay -clock clk -max 100 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
