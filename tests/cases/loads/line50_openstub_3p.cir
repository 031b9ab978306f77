* A line with an open stub: 50 Ohm, 1 ns (about 15 cm of FR-4) to a tee,
* 0.3 ns on to a 3 pF receiver, and 0.35 ns of open stub at the tee (an
* unused branch, a test point's trace).  The stub is a quarter wave at about
* 710 MHz: the net rings there for long after each edge.  Measured at the
* receiver.
* tampad probe: rx
.subckt load pad iovdd
T1 pad 0 tee 0 Z0=50 TD=1n
T2 tee 0 rx 0 Z0=50 TD=0.3n
Crx rx 0 3p
T3 tee 0 open 0 Z0=50 TD=0.35n
.ends load
