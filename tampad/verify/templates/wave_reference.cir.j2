* {{ title }}
* An independent bench for a waveform's 50 % point: the kit's pad cell set up
* here from the kit's own files (no characterisation template is included),
* c2p a PULSE with {{ ramp }} s edges, a fixed {{ step }} s step.  The 50 % level
* lies between the pad's level at c2p's own 50 % point (a table's time zero and
* first point) and its level near the end of a window twice the waveform's length.
.lib cornerMOShv.lib {{ mos }}
.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
* the kit's diode section without transit time (tampad's README, kit facts)
.lib {{ dio_lib }} {{ dio }}
.include {{ netlist }}
.temp {{ temp }}
Vcore core 0 {{ vdd }}
Vio io 0 {{ iovdd }}
Vin in 0 pulse({{ v_from }} {{ v_to }} {{ t_start }} {{ ramp }} {{ ramp }} 1 2)
{% if enable %}
Ven en 0 {{ vdd }}
{% endif %}
Xdut {{ nodes }} {{ cell }}
{% if subtie %}
Vtie xdut.xleveldown.xsecondprot.sub! 0 0
{% endif %}
Rload pad far {{ r }}
Vfar far 0 {{ v_fix }}
.option reltol=1e-5 abstol=1e-12
.tran {{ step }} {{ tstop }} 0 {{ step }}
.control
run
meas tran v_start find v(pad) at={{ t_zero }}
meas tran v_end find v(pad) at={{ t_end }}
let half = (v_start + v_end) / 2
meas tran t50 trig v(in) val={{ v_mid }} {{ sense }}=1 targ v(pad) val=$&half cross=1
quit
.endc
.end
