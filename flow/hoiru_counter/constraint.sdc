current_design hoiru_counter

# CLOCKS
create_clock -name clk_ref -period 1000 [get_ports clk_ref]
# clk_ptat runs from about 240 kHz to 1 MHz and is timed at its fastest.
create_clock -name clk_ptat -period 1000 [get_ports clk_ptat]

# No path between the clocks is timed. The gate reaches clk_ptat through two flops, the count's
# clear is asynchronous and released while the gate is low, count[0] returns to clk_ref through
# two flops, and clk_ref copies the count only after it has stopped.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_ptat]

set_clock_uncertainty 0.1 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set inputs [get_ports {rst_n pd}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock clk_ref -max 100 $inputs
set_input_delay -clock clk_ref -min 0 $inputs
set_load 0.01 [all_outputs]
set_output_delay -clock clk_ref -max 100 [all_outputs]
set_output_delay -clock clk_ref -min 0 [all_outputs]

set_max_fanout 8 [current_design]
