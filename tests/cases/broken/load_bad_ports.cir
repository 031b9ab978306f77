* A load with the wrong ports: check must refuse it clearly.
.subckt load out vcc
Cl out 0 5p
.ends load
