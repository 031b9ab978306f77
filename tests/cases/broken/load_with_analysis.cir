* A load that carries its own analysis: refused, since the bench owns those.
.subckt load pad iovdd
Cl pad 0 5p
.ends load
.tran 1p 10n
