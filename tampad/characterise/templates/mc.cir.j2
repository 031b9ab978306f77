* {{ title }}
* One Monte Carlo sample (use case 3): the kit's process statistics and its
* device mismatch, drawn once for this deck from its own seed, so that every
* sweep below sees the same draw.  Driver low, then driver high: the pad
* current over the I-V tables' range.  Beside the pad, reference hv MOS of
* the output stage's finger size with their mismatch off (mm_ok=0): their
* threshold, linear and saturation currents are the process proxies the
* split regresses on.
.options seed={{ seed }}
{% include "_driver.cir.j2" %}
Vpad pad 0 0
* process proxies, hv nmos: threshold at {{ vth_density }} A/sq, linear at
* |Vds| {{ vds_lin }} V, saturation at |Vgs| = |Vds| = iovdd
Invth iovdd nvth {{ vth_current_n }}
Xnvth nvth nvth 0 0 sg13_hv_nmos w={{ wn }} l={{ ln }} mm_ok=0
Xnlin nlin iovdd 0 0 sg13_hv_nmos w={{ wn }} l={{ ln }} mm_ok=0
Vnlin nlin 0 {{ vds_lin }}
Xnsat nsat iovdd 0 0 sg13_hv_nmos w={{ wn }} l={{ ln }} mm_ok=0
Vnsat nsat 0 {{ iovdd }}
* and hv pmos, their sources at iovdd
Ipvth pvth 0 {{ vth_current_p }}
Xpvth pvth pvth iovdd iovdd sg13_hv_pmos w={{ wp }} l={{ lp }} mm_ok=0
Xplin plin 0 iovdd iovdd sg13_hv_pmos w={{ wp }} l={{ lp }} mm_ok=0
Vplin plin 0 {{ iovdd - vds_lin }}
Xpsat psat 0 iovdd iovdd sg13_hv_pmos w={{ wp }} l={{ lp }} mm_ok=0
Vpsat psat 0 0
.option reltol=1e-4 abstol=1e-13 gmin=1e-15
.control
set wr_singlescale
set wr_vecnames
* driver low: the pad current of [Pulldown]
dc Vpad {{ vstart }} {{ vstop }} {{ vstep }}
let i_low = -i(vpad)
wrdata low.txt i_low
* the proxies hold still over the sweep: their first point
let n_vth = v(nvth)[0]
let n_idlin = -i(vnlin)[0]
let n_idsat = -i(vnsat)[0]
let p_vth = {{ iovdd }} - v(pvth)[0]
let p_idlin = i(vplin)[0]
let p_idsat = i(vpsat)[0]
print n_vth n_idlin n_idsat p_vth p_idlin p_idsat
* driver high: the pad current of [Pullup]
alter vc2p dc={{ vdd }}
dc Vpad {{ vstart }} {{ vstop }} {{ vstep }}
let i_high = -i(vpad)
wrdata high.txt i_high
quit
.endc
.end
