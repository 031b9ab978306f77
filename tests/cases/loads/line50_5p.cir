* A 50 Ohm board trace, 0.5 ns long (about 7.5 cm of FR-4 stripline),
* into a 5 pF receiver.  Measured at the far end.
* tampad probe: rx
.subckt load pad iovdd
T1 pad 0 rx 0 Z0=50 TD=0.5n
Crx rx 0 5p
.ends load
