S11 above -8 dB at ss_cold
==========================

With the pad-side shunt Cp at 0.73 pF (one 22 x 22 um unit), the first whole
sign-off run gave S11 of -7.30 dB at ss_cold, near 2.7 GHz. At ss_cold the
branch currents are 0.64 of typical, so gm1 and the follower gain are lower
and Rin rises above 50 ohm, and the larger Cp pulled the ladder further off.

Cp is now one 16 x 16 um unit (0.38 pF), with L1 kept at 2.2 nH and RF at
240 ohm. S11 is -8.46 dB worst (ss_hot) and -8.48 dB at ss_cold (s11,
runs/signoff), and NF at tt fell from 6.48 to 6.05 dB with it.
