* {{ title }}
* One c2p edge at {{ t_edge }} s into R_fixture = {{ r_fix }} Ohm to V_fixture = {{ v_fix }} V.
{% include "_driver.cir.j2" %}
Rfix pad fix {{ r_fix }}
Vfix fix 0 {{ v_fix }}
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
