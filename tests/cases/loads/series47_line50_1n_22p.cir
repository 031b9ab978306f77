* A series resistor into a line with a large capacitor at its far end: 47 Ohm
* at the pad, a 50 Ohm line of 1 ns (about 15 cm), and 22 pF at the far end
* (several inputs and an ESD part on a shared net).  Measured at the far end.
* The far end settles through the series resistor and the pad's on-resistance
* into 42 pF: slower than the check's pattern allowed before windows by count.
* tampad probe: rx
.subckt load pad iovdd
Rs pad near 47
T1 near 0 rx 0 Z0=50 TD=1n
Crx rx 0 22p
.ends load
