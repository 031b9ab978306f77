# tampad: the SDC of the whole timed paths (tampad.spec, PATH_*)
create_clock -name clk -period 100 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.1 [get_ports clk]
set_input_transition 0.1 [get_ports {d rst_n pad_InOut30mA pad_in_InOut30mA pad_in_In}]
set_input_delay 0 -clock clk [get_ports {d rst_n pad_InOut30mA pad_in_InOut30mA pad_in_In}]
set_output_delay 0 -clock clk [get_ports {pad_Out4mA pad_Out16mA pad_Out30mA pad_InOut30mA p2c_InOut30mA q_in_InOut30mA q_in_In}]
set_load 4 [get_ports {pad_Out4mA pad_Out16mA pad_Out30mA pad_InOut30mA}]
set_timing_derate -early 1
set_timing_derate -late 1
