# tampad (tampad/verify/yosys_map.py): a padded design mapped onto the kit's
# standard cells and tampad's pad cells, and its area from the libraries.
# The pad libraries first, as blackboxes: the design instantiates the supply
# pads by name and iopadmap needs the signal pads' pins.
{% for lib in pad_libs %}
read_liberty -lib {{ lib }}
{% endfor %}
read_slang {{ design }}
hierarchy -check -top {{ top }}
synth -top {{ top }} -flatten -noabc
# one pad type a port: an iopadmap call for each, on a selection of its ports
{% for m in plan %}
iopadmap -bits {{ m.option }} {{ m.cell }} {{ m.pins }} {{ m.selection(top) }}
{% endfor %}
dfflibmap -liberty {{ stdcell }}
# Yosys's own script for a liberty, less scorr and dretime: ABC gets only
# the logic between the flops, and on such a network both warn that it is
# combinational
abc -liberty {{ stdcell }} -script +strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put
opt_clean
stat -liberty {{ stdcell }}{% for lib in pad_libs %} -liberty {{ lib }}{% endfor %}

write_json {{ json }}
