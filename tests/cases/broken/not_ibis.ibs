This is a load file given where an IBIS file was expected.
.subckt load pad iovdd
Cl pad 0 5p
.ends load
