* A wiring line without its value
.subckt pair a b vss
Cw0 a vss 3e-14
Cw1 a b
Cw2 b vss 1e-14
.ends pair
