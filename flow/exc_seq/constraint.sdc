# Sequencer constraints
current_design exc_seq

# Clock from the microcontroller
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports as the microcontroller core sees them. Its registers launch RST_N
# and sample POL on the same clock, with 2 ns for their own delay and the
# wiring, and the phase outputs are held to the same budget.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.1 [get_ports rst_n]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]

# Electrical limits
set_max_fanout 8 [current_design]
