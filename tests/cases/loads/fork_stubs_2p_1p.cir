* A line that forks into two stubs of unequal length, a receiver on each:
* 50 Ohm, 1 ns (about 15 cm of FR-4) to the fork, then 0.2 ns to a 2 pF
* receiver and 0.3 ns to a 1 pF one (a strobe routed to two inputs).  The
* stubs and receivers ring at about 700 MHz for long after each edge (a
* decay time near 70 ns on the 30 mA pads at 3.3 V; the same with an ideal
* source: the lines', not the pad's).  Measured at both receivers.
* tampad probe: rxa
* tampad probe: rxb
.subckt load pad iovdd
T1 pad 0 fork 0 Z0=50 TD=1n
T2 fork 0 rxa 0 Z0=50 TD=0.2n
Ca rxa 0 2p
T3 fork 0 rxb 0 Z0=50 TD=0.3n
Cb rxb 0 1p
.ends load
