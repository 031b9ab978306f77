* A long line into a large capacitor: 50 Ohm, 2 ns (about 30 cm of FR-4), and
* 47 pF at the far end (a filter capacitor on a slow control line).  Measured
* at the far end.
* tampad probe: rx
.subckt load pad iovdd
T1 pad 0 rx 0 Z0=50 TD=2n
Crx rx 0 47p
.ends load
