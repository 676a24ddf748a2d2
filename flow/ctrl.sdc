# Controller constraints
set clk_period 20.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Microcontroller bus delays. The microcontroller launches sdi, hyst_in, en_in and rst_n
# from its own registers on clk, so they arrive 1 to 6 ns after the edge. The
# outputs get the same 6 ns budget, as test_mode is read back over the bus.
set bus_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk -max 6.0 $bus_inputs
set_input_delay -clock clk -min 1.0 $bus_inputs
set_output_delay -clock clk -max 6.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.010 [all_outputs]
