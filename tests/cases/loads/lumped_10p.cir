* A lumped load: 10 pF of board and receiver right at the pad.
.subckt load pad iovdd
Cl pad 0 10p
.ends load
