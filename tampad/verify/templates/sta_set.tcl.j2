# tampad (tampad/verify/sta.py, read_set): one supply's libraries read as one
# multi-corner set, each into its corner, in the order given; a netlist of
# the pad cells linked once, a path through each arc reported in each corner.
define_corners {{ corners | join(" ") }}
{% for corner, lib in reads %}
read_liberty -corner {{ corner }} {{ lib }}
{% endfor %}
report_units
read_verilog {{ netlist }}
link_design {{ top }}
create_clock -name vclk -period {{ period }}
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
check_setup -verbose
{% for corner in corners %}
{% for p in paths %}
puts "tampad-path {{ corner }} {{ p.inst }} {{ p.related }} {{ p.pin }}"
report_checks -corner {{ corner }} -from [get_ports {{ p.from_port }}] -through [get_pins {{ p.inst }}/{{ p.pin }}] -to [get_ports {{ p.to_port }}] -digits {{ digits }} -fields {slew cap input_pins}
{% endfor %}
{% endfor %}
puts "tampad-end"
