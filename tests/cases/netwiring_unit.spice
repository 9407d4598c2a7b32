* A wiring value in a unit that is not a capacitance
.subckt pair a b vss
Cw0 a vss 3e-14
Cw1 a b 2meg
.ends pair
