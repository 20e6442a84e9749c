current_design sernap_logic

# clocks
# both come from the analog divider with their rising edges aligned
create_clock -name clk250 -period 4.0 [get_ports clk250]
create_clock -name clk125 -period 8.0 [get_ports clk125]

# a PI step (up to 55 ps) shortens one period, and the divider deck holds
# clk125 within 100 ps of clk250
set_clock_uncertainty -setup 0.055 [all_clocks]
set_clock_uncertainty -from clk250 -to clk125 -setup 0.155
set_clock_uncertainty -from clk125 -to clk250 -setup 0.155
set_clock_uncertainty -from clk250 -to clk125 -hold 0.100
set_clock_uncertainty -from clk125 -to clk250 -hold 0.100

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# byte bus from the deserialiser
# deser bench, schematic, four corners: least hold margin 1889 ps, least setup margin 2038 ps
set byte_bus [get_ports {data[*] err[*]}]
set_input_delay -clock clk250 -min 1.889 $byte_bus
set_input_delay -clock clk250 -max 1.962 $byte_bus
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q $byte_bus

# register bus and outputs
# plain budget of 30 % of the word clock period outside the logic
set register_bus [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock clk125 -min 0.0 $register_bus
set_input_delay -clock clk125 -max 2.4 $register_bus
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $register_bus
set_output_delay -clock clk125 -min 0.0 [all_outputs]
set_output_delay -clock clk125 -max 2.4 [all_outputs]
set_load 0.02 [all_outputs]

# chip reset
# asserted asynchronously, released on clk125 through the two reset flops
set_false_path -from [get_ports rst_n]
