# tampad (tampad/verify/path_sta.py): a padded design timed, issues 38 and 47.
# One supply's set as a chip's STA reads it: each corner's kit standard-cell
# Liberty, read in place, then tampad's pad library of that corner.  The
# standard cells come first: the first library read sets the units and the
# slew thresholds the SDC's values (and a top-level port's slew) are taken in.
define_corners {{ corners | join(" ") }}
{% for corner, lib in stdcells %}
read_liberty -corner {{ corner }} {{ lib }}
{% endfor %}
{% for corner, lib in pads %}
read_liberty -corner {{ corner }} {{ lib }}
{% endfor %}
report_units
read_verilog {{ netlist }}
link_design {{ top }}
read_sdc {{ sdc }}
# any unclocked register pin, unconstrained endpoint, missing delay, loop or
# clock warns, each with its pins (and the check fails on any of it)
puts "tampad-check-setup"
check_setup -verbose
# every endpoint no constraint reaches, whatever check_setup counts: a
# register's clock pin is one by OpenSTA's rule, any other pin is not timed
puts "tampad-unconstrained"
report_checks -unconstrained -path_group unconstrained -format end -group_path_count {{ endpoints }}
puts "tampad-unconstrained-end"
foreach pin [all_registers -clock_pins] {
  puts "tampad-clock-pin [get_full_name $pin]"
}
{% if paths or inputs %}
# each output path from its flop's clock pin to its pad port, each edge of the
# pad; each input path from its port to its flop's D, each edge of D; in each
# corner.  The clock is propagated through its In pad: a path's times count
# from the clock's edge at its port.
{% endif %}
{% for corner in corners %}
{% for p in paths %}
{% for edge in ("rise", "fall") %}
puts "tampad-path {{ corner }} {{ p.name }} {{ edge }}"
report_checks -corner {{ corner }} -path_delay max -from [get_pins {{ p.flop }}/CLK] -{{ edge }}_to [get_ports {{ p.port }}] -digits {{ digits }} -fields {slew cap input_pins}
{% endfor %}
{% endfor %}
{% for p in inputs %}
{% for edge in ("rise", "fall") %}
puts "tampad-path {{ corner }} {{ p.name }} {{ edge }}"
report_checks -corner {{ corner }} -path_delay max -from [get_ports {{ p.port }}] -{{ edge }}_to [get_pins {{ p.flop }}/D] -digits {{ digits }} -fields {slew cap input_pins}
{% endfor %}
{% endfor %}
{% if clock %}
# the clock's latency from its port to the flops' clock pins, each edge
puts "tampad-clock {{ corner }}"
report_clock_latency -clocks [get_clocks {{ clock_name }}] -scenes {{ corner }} -digits {{ digits }}
{% endif %}
{% endfor %}
puts "tampad-end"
