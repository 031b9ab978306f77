# tampad: the SDC of tests/cases/paths/padded.v (tampad.spec, PATH_*)
create_clock -name clk -period 100 [get_ports clk]
set_propagated_clock [get_clocks clk]
set_input_transition 0.1 [get_ports clk]
set_input_transition 0.1 [get_ports {rst_n d io}]
set_input_delay 0 -clock clk [get_ports {rst_n d io}]
set_output_delay 0 -clock clk [get_ports {q4 q16 q30 io}]
set_load 4 [get_ports {q4 q16 q30 io}]
set_timing_derate -early 1
set_timing_derate -late 1
