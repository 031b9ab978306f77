* A load whose element ngspice cannot read: the run fails with the deck named.
.subckt load pad iovdd
Cl pad 0 five_pF
.ends load
