* {{ title }}
* One c2p edge at {{ t_edge }} s into R_fixture = {{ r_fix }} Ohm to V_fixture = {{ v_fix }} V,
* C_fixture = {{ c_fix }} F from the pad to ground.
{% include "_driver.cir.j2" %}
Rfix pad fix {{ r_fix }}
Vfix fix 0 {{ v_fix }}
{% if c_fix != "0" %}
Cfix pad 0 {{ c_fix }}
{% endif %}
.option reltol=1e-3 abstol=1e-12
.tran {{ tstep }} {{ tstop }} 0 {{ maxstep }}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(pad)
quit
.endc
.end
