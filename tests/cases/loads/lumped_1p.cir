* A light lumped load: 1 pF at the pad (a short trace into one CMOS input),
* the smallest load of the kit's Liberty tables.
.subckt load pad iovdd
Cl pad 0 1p
.ends load
