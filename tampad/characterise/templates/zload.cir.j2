* {{ title }}
* The load '{{ load_name }}' as the pad sees it: its DC Thevenin equivalent
* (pad held at 0 V and at iovdd) and its impedance around the knee frequency
* {{ f_knee }} Hz of the pad's edges; and the capacitance it holds at
* {{ f_cap }} Hz, where a line of a few ns is still lumped (the check's first
* pattern window is estimated from it).
Viovdd iovdd 0 {{ iovdd }}
* --- load: {{ load_name }}, each of its elements at temp={{ load_temp }} (C), as the
* load decks play it
* (lossless lines carry rel=10: tampad.verify.loads.Load.deck_text says why)
{{ load_text }}
Xload pad iovdd load
Vpad pad 0 dc 0 ac 1
.option reltol=1e-4
.control
dc Vpad 0 {{ iovdd }} {{ iovdd }}
* current from the pad into the load
meas dc i_lo find i(vpad) at=0
meas dc i_hi find i(vpad) at={{ iovdd }}
ac dec 40 {{ f_lo }} {{ f_hi }}
let zmag = 1 / mag(i(vpad))
meas ac z_knee find zmag at={{ f_knee }}
let lnz = ln(zmag)
meas ac lnz_band avg lnz from={{ f_lo }} to={{ f_hi }}
ac dec 10 {{ f_cap_lo }} {{ f_cap_hi }}
* Im(Y) / omega, Y the admittance of the load
let cload = -imag(i(vpad)) / (2 * pi * real(frequency))
meas ac c_load find cload at={{ f_cap }}
quit
.endc
.end
