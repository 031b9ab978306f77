* A load far slower than any window the check allows: 100 pF behind 10 kOhm
* (a time constant of 1 us), measured at the capacitor.  At 1 MHz the 10 kOhm
* hides most of the capacitor, so the first window is short, and three
* doublings (8 times it) stay far below the 5 us it needs: the check refuses
* this load and plays the others.
* tampad probe: far
.subckt load pad iovdd
R1 pad far 10k
C1 far 0 100p
.ends load
