* {{ pad }} Liberty arc {{ related }} -> {{ out }}, {{ corner }} corner: iovdd = {{ iovdd }} V, vdd = {{ vdd }} V, {{ temp }} C
* A rising then a falling edge on {{ related }} ({{ src }}), each a linear ramp
* whose 10-90 % time is the table's input transition, into a capacitor on
* {{ out }}.  Each run sets the load and the edges in its control block
* (alter), so the runs of one arc and corner share this circuit.
{% include "_driver.cir.j2" %}
{% if src == "vpad" %}
* the pad is the input: an ideal source drives it (the driver is disabled)
Vpad pad 0 {{ held }}
{% endif %}
Cload {{ out }} 0 1e-12
{% if related == "c2p_en" %}
* c2p_en's own run: the disabled pad has no DC path without this, and the
* operating point finds none.  The driver holds the pad at 0 V while enabled
* (c2p is low), so no charge moves through it; at 10 kOhm the pad settles
* within a few ns of each edge, where 1 MOhm left it drifting for a us and
* the enable's rising and falling charges 3 % apart.
Rhold {{ out }} 0 10e3
{% endif %}
* reltol 1e-4: the 50 % points lie within 0.1 ps of a run at 1e-5 (the
* tables are printed to 6 digits; the check's bound is max(5 %, 2 ps))
.option reltol=1e-4 abstol=1e-12
.control
* {{ title }}
* C_load = {{ c_load }} F; input ramps of {{ ramp }} s (0-100 %) starting at
* {{ t_rise }} s and {{ t_fall }} s; each half ends {{ half }} s after its ramp.
alter cload = {{ c_load }}
{{ edge }}
* the largest step: the output edge's time constant (or the input ramp,
* for a pin's charge) over a count
tran {{ maxstep }} {{ tstop }} 0 {{ maxstep }}
{% if timed %}
meas tran cell_rise trig v({{ related }}) val={{ in_mid }} rise=1 targ v({{ out }}) val={{ out_mid }} rise=1
meas tran cell_fall trig v({{ related }}) val={{ in_mid }} fall=1 targ v({{ out }}) val={{ out_mid }} fall=1
meas tran rise_transition trig v({{ out }}) val={{ out_lo }} rise=1 targ v({{ out }}) val={{ out_hi }} rise=1
meas tran fall_transition trig v({{ out }}) val={{ out_hi }} fall=1 targ v({{ out }}) val={{ out_lo }} fall=1
* where each half ends: the output's level (it must have reached its rail)
meas tran v_high find v({{ out }}) at={{ t_fall }}
meas tran v_low find v({{ out }}) at={{ t_end }}
{% else %}
* the input pin's run: the charge its source delivers over each edge, until
* everything has settled, and its DC current where each half ends (leakage,
* taken off the charge)
meas tran i_low0 find i({{ src }}) at={{ t_rise }}
meas tran i_high find i({{ src }}) at={{ t_fall }}
meas tran i_low find i({{ src }}) at={{ t_end }}
meas tran q_rise integ i({{ src }}) from={{ t_rise }} to={{ t_fall }}
meas tran q_fall integ i({{ src }}) from={{ t_fall }} to={{ t_end }}
{% endif %}
quit
.endc
.end
