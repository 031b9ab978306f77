* A split termination to mid-supply (100 Ohm to iovdd, 100 Ohm to ground)
* behind 1 nH of bond wire and 2 pF: a lumped load that pulls both ways.
* tampad probe: term
.subckt load pad iovdd
Lbond pad term 1n
Ct term 0 2p
Rup term iovdd 100
Rdn term 0 100
.ends load
