* {{ title }}
* Drive strength at one operating point, as the kit's doc/DriveStrengthSim
* defines it: the pad pin held at {{ vhold }} V by a source, the driver {{ state }}.
* A single .op, no sweep: it checks the drive read off the I-V sweeps.
{% include "_driver.cir.j2" %}
Vhold pad 0 {{ vhold }}
.option reltol=1e-6 abstol=1e-14
.control
op
* current out of the pad pin into the holding source
let i_out = i(vhold)
print i_out
quit
.endc
.end
