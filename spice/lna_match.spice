* lna_match: gate inductor and pad shunt capacitor ahead of lna_core

.subckt lna_match rfin in vss

* gate inductor, Q = 10 at 5 GHz
* The kit has no inductor model, so L1 is a lumped L with its series loss
* (R = 2*pi*5e9*L1/10). It sits outside the drawn core.
L1 rfin l1mid 2.2n
R1 l1mid in 6.91

* pad-side shunt, first element of the Cp, L1, C_X ladder
* 16 x 16 um (0.38 pF), retuned against the simulated C_X
* A 0.73 pF unit left S11 at -7.3 dB at ss_cold, where Rin is highest.
XCP1 rfin vss cap_cmim w=16u l=16u

.ends lna_match
