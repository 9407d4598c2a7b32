* Wiring values in every notation that the reader takes
* p: 20 fF to q and 15 fF to r. q: 20 fF to p and 17.5 fF to r.
.subckt units p q r
Cw0 p q 0.02p
Cw1 p r 15f
Cw2 q r 1.5e-14
Cw3 r q 2.5fF
.ends units
