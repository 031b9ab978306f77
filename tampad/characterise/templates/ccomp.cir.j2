* {{ title }}
* C_comp: small-signal admittance of the pad with the driver disabled,
* biased at {{ vbias }} V, at {{ freq }} Hz: C = Im(Y) / (2 pi f).
{% include "_driver.cir.j2" %}
Vpad pad 0 dc {{ vbias }} ac 1
.option reltol=1e-4
.control
ac lin 1 {{ freq }} {{ freq }}
let ccomp = -imag(i(vpad)) / (2 * pi * frequency)
print ccomp
quit
.endc
.end
