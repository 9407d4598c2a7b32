* Wiring of a small cell with a known answer
* a: 40 fF to vss and 25 fF to b. b: 25 fF to a, 60 fF to c and 5 fF to vss.
* c: 60 fF to b and 10 fF to vss. The device, kit capacitor and plain C lines
* are not wiring.
.subckt pair a b c vss
X0 b a vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X1 a c cap_cmim l=30u w=30u
C1 a vss 1p
Cw0 a vss 30f
Cw1 b a 25f
Cw2 vss a 1e-14
Cw3 c b 6e-14
Cw4 b vss
+ 5f
Cw5 vss c 10f
.ends pair
