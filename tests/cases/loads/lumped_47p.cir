* A large lumped load: 47 pF at the pad (a long bus of many inputs).
.subckt load pad iovdd
Cl pad 0 47p
.ends load
