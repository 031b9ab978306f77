# tampad (tampad/verify/sta.py, read_clean): OpenSTA reads the library, links
# a netlist of its pad cells and reports a path through each arc of each cell.
# Times in the library's own units (the first library read sets them).
read_liberty {{ lib }}
report_units
read_verilog {{ netlist }}
link_design {{ top }}
create_clock -name vclk -period {{ period }}
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
check_setup -verbose
{% for p in paths %}
puts "tampad-path {{ p.inst }} {{ p.related }} {{ p.pin }}"
report_checks -from [get_ports {{ p.from_port }}] -through [get_pins {{ p.inst }}/{{ p.pin }}] -to [get_ports {{ p.to_port }}] -digits {{ digits }} -fields {slew cap input_pins}
{% endfor %}
puts "tampad-end"
