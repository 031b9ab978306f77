# tampad (tampad/verify/sta.py, limit_violations): one pad cell, its input
# port driven with a given transition, its output port loaded; every
# max_transition and max_capacitance violation OpenSTA reports.
read_liberty {{ lib }}
read_verilog {{ netlist }}
link_design {{ top }}
create_clock -name vclk -period {{ period }}
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition {{ transition }} [get_ports {{ in_port }}]
set_load {{ load }} [get_ports {{ out_port }}]
puts "tampad-limits"
report_check_types -max_slew -max_capacitance -violators -digits {{ digits }}
puts "tampad-end"
