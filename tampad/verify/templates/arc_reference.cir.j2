* {{ title }}
{% if analysis == "tran" %}
* An independent bench for one Liberty arc point, {{ related }} -> {{ pin }}: the
* kit's pad cell set up here from the kit's own files (no characterisation
* template is included).  The input is a PULSE, 0 to {{ v_in }} V, one rising then
* one falling edge, each a linear ramp of {{ ramp }} s rail to rail (its 10-90 %
* time is the arc's input transition); the falling edge starts a half period,
* {{ half }} s, after the rising one.  {{ c_load }} F loads {{ pin }}.  A fixed
* {{ step }} s step: the output edge over a fixed count of steps.
{% else %}
* An independent bench for the {{ pin }} pin's capacitance: the kit's pad cell set
* up here from the kit's own files (no characterisation template is included).
* The pin is held by a DC source; at each bias the small-signal admittance at
* {{ freq }} Hz gives C = Im(Y) / (2 pi f), and the pin's charge over its swing,
* 0 to {{ v_in }} V, is their integral (taken outside ngspice): Q / V is the
* charge-equivalent capacitance.
{% if legs | length > 1 %}
* The pin feeds the level shifters: swept at full iovdd, a latch whose input
* it drives directly (the Out pads') flips with a jump no small signal sees,
* and the jump's charge is lost.  The charge is a function of the node
* voltages alone, so it is integrated instead around a path on which no latch
* flips: iovdd lowered to {{ io_floor }} V with the pin at 0 V, the pin swept with
* the thick-oxide devices off (the latches without gain), iovdd raised again
* with the pin at {{ v_in }} V.  On the iovdd legs the pin's small-signal current
* per volt of iovdd's small signal is the transcapacitance dQ / d(iovdd).
{% endif %}
{% endif %}
.lib cornerMOShv.lib {{ mos }}
.lib cornerMOSlv.lib {{ mos }}
.lib cornerRES.lib {{ res }}
* the kit's diode section without transit time (tampad's README, kit facts)
.lib {{ dio_lib }} {{ dio }}
.include {{ netlist }}
.temp {{ temp }}
Vcore core 0 {{ vdd }}
Vio io 0 {{ iovdd }}
Xdut {{ nodes }} {{ cell }}
{% if subtie %}
* the receiver's protection resistor has a floating local substrate node
Vtie xdut.xleveldown.xsecondprot.sub! 0 0
{% endif %}
{% if analysis == "tran" %}
{% if related == "c2p" %}
* c2p swings the core rail; the pad drives its load alone
Vin in 0 pulse(0 {{ v_in }} {{ t_start }} {{ ramp }} {{ ramp }} {{ width }} {{ period }})
{% if en is not none %}
* the driver enabled throughout
Ven en 0 {{ en }}
{% endif %}
{% else %}
* the pad swings the pad rail, driven as an ideal source: the receiver alone
Vpad pad 0 pulse(0 {{ v_in }} {{ t_start }} {{ ramp }} {{ ramp }} {{ width }} {{ period }})
{% if en is not none %}
* the driver held off (c2p_en and c2p at 0 V), so the pad is the receiver's input
Vin in 0 0
Ven en 0 {{ en }}
{% endif %}
{% endif %}
Cload {{ pin }} 0 {{ c_load }}
* the tolerances of the waveform reference: the step alone bounds the error
.option reltol=1e-5 abstol=1e-12
.tran {{ step }} {{ tstop }} 0 {{ step }}
.control
run
* delays from the input's {{ in_mid }} V to the output's {{ out_mid }} V; each target is
* found on its own, so a receiver that switches before its input's 50 % point
* gives a negative delay
meas tran cell_rise trig v({{ in_node }}) val={{ in_mid }} rise=1 targ v({{ pin }}) val={{ out_mid }} rise=1
meas tran cell_fall trig v({{ in_node }}) val={{ in_mid }} fall=1 targ v({{ pin }}) val={{ out_mid }} fall=1
* transitions 10-90 % of the output's rail-to-rail swing, 0 to {{ v_out }} V
meas tran rise_transition trig v({{ pin }}) val={{ out_lo }} rise=1 targ v({{ pin }}) val={{ out_hi }} rise=1
meas tran fall_transition trig v({{ pin }}) val={{ out_hi }} fall=1 targ v({{ pin }}) val={{ out_lo }} fall=1
* where the output stands as each half period ends (the falling edge's start,
* the run's end): the caller holds them to the rails
meas tran v_high find v({{ pin }}) at={{ t_high }}
meas tran v_low find v({{ pin }}) at={{ t_low }}
{% else %}
{% if c2p_dc is not none %}
* c2p held at {{ c2p_dc }} V
Vin in 0 {{ c2p_dc }}
{% endif %}
{% if en is not none %}
* c2p_en held at {{ en }} V
Ven en 0 {{ en }}
{% endif %}
{% if c_pad %}
* the pad loaded by {{ c_pad }} F, as the enable's own characterisation loads it;
* with the driver off nothing else holds it at DC, so {{ r_bleed }} Ohm keeps it at
* 0 V, where c2p at 0 V leaves it (at {{ freq }} Hz the capacitor's reactance is
* 1 / 60 of the bleed's: it stands in parallel, unseen)
Cpad pad 0 {{ c_pad }}
Rbleed pad 0 {{ r_bleed }}
{% endif %}
Vpin {{ pin_node }} 0 dc 0 ac 1
* a small-signal run: its operating points to the solver's default tolerances
* tightened tenfold; the level shifters' latches at -40 C need more than the
* default 100 Newton iterations to find their first operating point from zero
.option reltol=1e-4 itl1=500
.control
{% for leg in legs %}
* {{ leg.why }}
{% for line in leg.setup %}
{{ line }}
{% endfor %}
{% for v in leg.biases %}
alter {{ leg.sweep }} dc = {{ v }}
ac lin 1 {{ freq }} {{ freq }}
let {{ leg.name }}{{ loop.index0 }} = -imag(i(vpin)) / (2 * pi * real(frequency))
print {{ leg.name }}{{ loop.index0 }}
{% endfor %}
{% endfor %}
{% endif %}
quit
.endc
.end
