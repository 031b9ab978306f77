# tampad (tampad/verify/sta.py, interpolated): OpenSTA's delay and output slew
# of the arc {{ related }} -> {{ pin }} of {{ inst }} at each point, one point a
# loop pass: the input port's transition, the output port's load, report_dcalc.
# Values in the library's own units (the first library read sets the commands'
# units; report_units says which).
read_liberty {{ lib }}
report_units
read_verilog {{ netlist }}
link_design {{ top }}
set points {{ '{' }}{{ points }}{{ '}' }}
set n 0
foreach {transition load} $points {
  set_input_transition $transition [get_ports {{ in_port }}]
  set_load $load [get_ports {{ out_port }}]
  puts "tampad-point $n"
  report_dcalc -from {{ inst }}/{{ related }} -to {{ inst }}/{{ pin }} -digits {{ digits }}
  incr n
}
puts "tampad-end $n"
