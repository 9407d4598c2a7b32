* lna_match: gate inductor and pad shunt capacitor ahead of lna_core

.subckt lna_match rfin in vss

* gate inductor, Q = 10 at 5 GHz
* The kit has no inductor model, so L1 is a lumped L with its series loss
* (R = 2*pi*5e9*L1/10). It sits outside the drawn core.
* 1.80 nH, tuned with Cp and RF so that S11 holds at both band edges
L1 rfin l1mid 1.80n
R1 l1mid in 5.65

* pad-side shunt, first element of the Cp, L1, C_X ladder
* 17.5 x 17.5 um (0.46 pF), tuned with L1 and RF on the extracted core over a
* 50 MHz grid that holds both band edges. S11 peaks near 2.5 GHz at ss_hot and
* at 5 GHz at ff_cold. More L1 or Cp helps one and loses as much at the other.
XCP1 rfin vss cap_cmim w=17.5u l=17.5u

.ends lna_match
