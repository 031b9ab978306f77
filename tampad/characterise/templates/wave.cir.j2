* {{ title }}
* One c2p edge at {{ t_edge }} s into R_fixture = {{ r_fix }} Ohm to V_fixture = {{ v_fix }} V,
* C_fixture = {{ c_fix }} F from the pad to ground.
{% include "_driver.cir.j2" %}
Rfix pad fix {{ r_fix }}
Vfix fix 0 {{ v_fix }}
{% if c_fix != "0" %}
Cfix pad 0 {{ c_fix }}
{% endif %}
* reltol 1e-5: at 1e-3 the truncation-error control let the 30 mA pad's 50 %
* point (2.97 V, 125 C, rising into 50 Ohm) lie 3 ps early at a 10 ps step and
* 5 ps at 17 ps, against 0.4 and 0.6 ps at 1e-5, in as many steps
.option reltol=1e-5 abstol=1e-12
* the largest step: the edge's fastest feature and its delay over a count
.tran {{ tstep }} {{ tstop }} 0 {{ maxstep }}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(pad)
* the level the pad settles to: c2p held where the edge ends (DC)
{{ hold }}
op
let pad_dc = v(pad)
print pad_dc
quit
.endc
.end
