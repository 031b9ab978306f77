# tampad (tampad/verify/sta.py, limit_violations): one pad cell, its input
# ports driven with given transitions, its output ports loaded; every
# max_transition and max_capacitance violation OpenSTA reports.
read_liberty {{ lib }}
read_verilog {{ netlist }}
link_design {{ top }}
create_clock -name vclk -period {{ period }}
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
{% for port, transition in transitions %}
set_input_transition {{ transition }} [get_ports {{ port }}]
{% endfor %}
{% for port, load in loads %}
set_load {{ load }} [get_ports {{ port }}]
{% endfor %}
puts "tampad-violators"
report_check_types -max_slew -max_capacitance -violators -digits {{ digits }}
puts "tampad-worst"
report_check_types -max_slew -max_capacitance -digits {{ digits }}
puts "tampad-end"
