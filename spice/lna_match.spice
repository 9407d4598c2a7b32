* lna_match: gate inductor and pad shunt capacitor ahead of lna_core

.subckt lna_match rfin in vss

* gate inductor, Q = 10 at 5 GHz
* The kit has no inductor model, so L1 is a lumped L with its series loss
* (R = 2*pi*5e9*L1/10). It sits outside the drawn core.
* 1.90 nH, tuned with Cp so that S11 holds at both band edges
L1 rfin l1mid 1.90n
R1 l1mid in 5.97

* pad-side shunt, first element of the Cp, L1, C_X ladder
* 16.75 x 16.75 um (0.42 pF), tuned with L1 on the extracted core over a
* 50 MHz grid that holds both band edges, at the corners and the crossings.
* S11 peaks from 0.6 to 2.2 GHz on the hot, low supply and at 5 GHz at ff_cold.
* More L1 or Cp helps one and loses as much at the other.
XCP1 rfin vss cap_cmim w=16.75u l=16.75u

.ends lna_match
