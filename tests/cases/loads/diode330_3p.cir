* An indicator on a board: 330 Ohm in series with a diode to ground, 3 pF at
* the pad.  A generic small-signal silicon diode whose model states its own
* temperature dependence (eg, xti: about -2 mV/C at a few mA), so the load
* the pad sees differs by temperature (issue 40).
.subckt load pad iovdd
.model dind D(is=2.52n n=1.752 rs=0.568 cjo=4p m=0.4 vj=0.7 eg=1.11 xti=3)
Rs pad a 330
Dind a 0 dind
Cl pad 0 3p
.ends load
