* A series resistor into a large lumped load: 100 Ohm at the pad (an edge-rate
* limiter) and 33 pF beyond it.  Measured at the capacitor.
* tampad probe: far
.subckt load pad iovdd
Rs pad far 100
Cl far 0 33p
.ends load
