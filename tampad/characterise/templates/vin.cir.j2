* {{ title }}
* Receiver thresholds: the unity-gain points of the DC transfer pad -> p2c,
* driver disabled.  p2c follows pad, so the gain is positive.
{% include "_driver.cir.j2" %}
Vpad pad 0 0
.option reltol=1e-4
.control
dc Vpad 0 {{ iovdd }} {{ vstep }}
let gain = deriv(v(p2c))
meas dc vinl when gain=1 rise=1
meas dc vinh when gain=1 fall=last
meas dc vth when v(p2c)={{ vdd / 2 }} rise=1
quit
.endc
.end
