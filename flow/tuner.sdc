create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# inputs come from logic on clk or are held static, and outputs are taken on clk
# edges (cmp_clk leaves on one), so a fifth of the period is left outside the block
# each way, and rst_n is timed alike, which assumes that its release is made on clk
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max 50 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 50 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]
