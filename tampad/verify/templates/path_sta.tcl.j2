# tampad (tampad/verify/path_sta.py): the whole timed paths of issue 38.
# One supply's set as a chip's STA reads it: each corner's kit standard-cell
# Liberty, read in place, then tampad's pad library of that corner.  The
# standard cells come first: the first library read sets the units and the
# slew thresholds the SDC's values are taken in.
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
check_setup -verbose
# each path from its flop's clock pin to its pad port, each edge of the pad,
# in each corner: the data arrival time is the path's delay from the clock's
# edge (ideal clock, no input or output delay)
{% for corner in corners %}
{% for p in paths %}
{% for edge in ("rise", "fall") %}
puts "tampad-path {{ corner }} {{ p.name }} {{ edge }}"
report_checks -corner {{ corner }} -path_delay max -from [get_pins {{ p.flop }}/CLK] -{{ edge }}_to [get_ports {{ p.port }}] -digits {{ digits }} -fields {slew cap input_pins}
{% endfor %}
{% endfor %}
{% endfor %}
puts "tampad-end"
