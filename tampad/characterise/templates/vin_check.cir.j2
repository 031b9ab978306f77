* {{ title }}
* The receiver's DC transfer pad -> p2c on a fine sweep, driver disabled, for
* an independent look at its thresholds (the gain is taken outside ngspice).
{% include "_driver.cir.j2" %}
Vpad pad 0 0
.option reltol=1e-5
.control
set wr_singlescale
set wr_vecnames
dc Vpad 0 {{ iovdd }} {{ vstep }}
wrdata vin.txt v(p2c)
quit
.endc
.end
