current_design cal_sar

# clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on-chip variation, which the flow does not add itself
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# inputs, sleep and rx_en each through a synchroniser
set_input_delay -clock clk -max 20 [get_ports {rst_n rx_en sleep}]
set_input_delay -clock clk -min 0 [get_ports {rst_n rx_en sleep}]

# the comparator fires on the strobe, which rises with the falling clock edge
set_input_delay -clock clk -clock_fall -max 20 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]

# outputs to the analog blocks
set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
