* {{ title }}
{# Where each edge is measured comes from tampad.spec (decks.levels). #}
{% set d, s = levels.pct_delay, levels.pct_slew %}
* c2p rises at {{ t_rise }} s and falls at {{ t_fall }} s; the pad drives the load
* '{{ load_name }}'.  Delay: c2p {{ d }} % to the probe's {{ d }} % of its own swing, first
* crossing; slew: {{ s }} % of that swing.  A run counts where each probe has
* reached the level it settles to (a DC run with the driver held in that state)
* before each edge.
{% include "_driver.cir.j2" %}
* --- load: {{ load_name }}, on a board at {{ load_temp }} C: each of its elements
* carries temp={{ load_temp }}, the same in the transistor pad's deck and the model's;
* the deck's .temp (if any) is the pad's own corner's, for the pad's devices alone
* (lossless lines carry rel=10: tampad.verify.loads.Load.deck_text says why)
{{ load_text }}
Xload pad iovdd load
* Gear integration: with the trapezoidal rule a transmission line carrying DC
* into a split termination stops at 'Timestep too small' in the steady state.
* trtol=1 (default 7): a tighter truncation-error estimate; with the default
* the slow 4 mA pad stopped at 'Timestep too small' where c2p starts its edge
* after a long steady state (cap_2p, min corner, 3.0 V, 125 C).
* reltol 1e-5 (ngspice's default is 1e-3): the truncation-error control then
* keeps the delay through the level shifter and pre-driver, which no probe
* sees, within 1 ps at a step set by the probes' own edges (the 4 mA pad at
* 1.8 V, min, into 1 pF: 4577.3 ps at 6 ps, 4578.1 at 100 ps; at 1e-3, 4573.1
* and 4582.1)
.option reltol=1e-5 abstol=1e-12 method=gear trtol=1
* the largest step: the fastest feature of this pad into this load over a count
.tran {{ tstep }} {{ tstop }} 0 {{ maxstep }}
.control
set wr_singlescale
set wr_vecnames
run
* The level each probe settles to: the driver held high (DC), then held low
* as it ends the pattern.
{% for line in driver.hold_high %}
{{ line }}
{% endfor %}
op
{% for p in probes %}
let {{ p.tag }}_dh = v({{ p.node }})
{% endfor %}
{% for line in driver.hold_low %}
{{ line }}
{% endfor %}
op
{% for p in probes %}
let {{ p.tag }}_dl = v({{ p.node }})
{% endfor %}
setplot tran1
{% for p in probes %}
* probe {{ p.tag }} = {{ p.node }}
let {{ p.tag }}_dh = op1.{{ p.tag }}_dh
let {{ p.tag }}_dl = op2.{{ p.tag }}_dl
print {{ p.tag }}_dh
print {{ p.tag }}_dl
* the levels each edge runs between, at c2p's 50 % points and at the end
meas tran {{ p.tag }}_v0 find v({{ p.node }}) at={{ t_rise }}
meas tran {{ p.tag }}_v1 find v({{ p.node }}) at={{ t_fall }}
meas tran {{ p.tag }}_v2 find v({{ p.node }}) at={{ t_end }}
* settled?  Before the falling edge (just before c2p starts it: its coupling
* onto the pad is not there yet) and at the end, against the DC levels, and
* against the same a little earlier
meas tran {{ p.tag }}_b1 find v({{ p.node }}) at={{ t_before_fall }}
meas tran {{ p.tag }}_s1 find v({{ p.node }}) at={{ t_fall_early }}
meas tran {{ p.tag }}_s2 find v({{ p.node }}) at={{ t_end_early }}
{% if edges %}
let r20 = {{ p.tag }}_v0 + {{ levels.r20 }} * ({{ p.tag }}_v1 - {{ p.tag }}_v0)
let r50 = {{ p.tag }}_v0 + {{ levels.r50 }} * ({{ p.tag }}_v1 - {{ p.tag }}_v0)
let r80 = {{ p.tag }}_v0 + {{ levels.r80 }} * ({{ p.tag }}_v1 - {{ p.tag }}_v0)
let f20 = {{ p.tag }}_v1 + {{ levels.f20 }} * ({{ p.tag }}_v2 - {{ p.tag }}_v1)
let f50 = {{ p.tag }}_v1 + {{ levels.f50 }} * ({{ p.tag }}_v2 - {{ p.tag }}_v1)
let f80 = {{ p.tag }}_v1 + {{ levels.f80 }} * ({{ p.tag }}_v2 - {{ p.tag }}_v1)
* first crossing in either direction, so a wrong model fails by value
meas tran {{ p.tag }}_tdr trig v(c2p) val={{ levels.c2p }} rise=1 targ v({{ p.node }}) val=$&r50 cross=1 td={{ t_rise }}
meas tran {{ p.tag }}_tdf trig v(c2p) val={{ levels.c2p }} fall=1 targ v({{ p.node }}) val=$&f50 cross=1 td={{ t_fall }}
meas tran {{ p.tag }}_tsr trig v({{ p.node }}) val=$&r20 cross=1 td={{ t_rise }} targ v({{ p.node }}) val=$&r80 cross=1 td={{ t_rise }}
meas tran {{ p.tag }}_tsf trig v({{ p.node }}) val=$&f80 cross=1 td={{ t_fall }} targ v({{ p.node }}) val=$&f20 cross=1 td={{ t_fall }}
{% endif %}
{% endfor %}
wrdata load.txt {% for p in probes %}v({{ p.node }}) {% endfor %}

quit
.endc
.end
