* lna_match: gate inductor and pad shunt capacitor ahead of lna_core

.subckt lna_match rfin in vss

* gate inductor, Q = 10 at 5 GHz
* The kit has no inductor model, so L1 is a lumped L with its series loss
* (R = 2*pi*5e9*L1/10). It sits outside the drawn core.
L1 rfin l1mid 2.0n
R1 l1mid in 6.28

* pad-side shunt, first element of the Cp, L1, C_X ladder
* 18 x 18 um (0.49 pF), tuned with L1 against the extracted core, whose
* wiring and capacitor plates add about 0.12 pF at x and 0.13 pF at in. With
* the schematic's 1.6 nH and 0.25 pF, S11 was -7.0 dB at tt.
XCP1 rfin vss cap_cmim w=18u l=18u

.ends lna_match
