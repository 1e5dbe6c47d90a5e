current_design iwf_seq

set period 50.0
create_clock -name clk -period $period [get_ports clk]

# d settles within 13 ns of the deciding rising edge and may change as soon as it rises;
# the falling edge captures it
set_input_delay -clock clk -max 13.0 [get_ports {d2 d1 d0}]
set_input_delay -clock clk -min 0.0 [get_ports {d2 d1 d0}]

# pd clears every flop at once, and its release reaches the count only through the synchroniser
set_input_delay -clock clk 0.0 [get_ports pd]
set_false_path -from [get_ports pd]

set_output_delay -clock clk 10.0 [get_ports {code2 code1 code0 ready}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 [all_inputs]
set_load 0.005 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
