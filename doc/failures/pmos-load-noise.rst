Noise of the PMOS load Mp dominates
===================================

At 2 GHz the drain noise of Mp is the largest single term, above the 50 ohm
source itself. The ``nfcheck`` bench at tt gives 1.11 of F - 1 for Mp against
0.73 for M2 and 0.03 for the cancelled M1 (runs/nfcheck). Mp is a current source at RF, so its
whole channel noise goes into s uncancelled, and the short PMOS runs with a
gamma near 1.46 (runs/op). Its noise conductance is about 2 I / Vov, and the
overdrive is capped by the headroom at s, so a wider or longer Mp does not
help without more room at s.

This is open and listed (nf, 6.05 dB at tt and 7.44 dB at ss_hot,
runs/signoff). Degenerating Mp with an rppd at its source cuts its noise
current but takes headroom that s does not have at ss_hot. Lowering the current
of M2, and with it Mp, at the cost of cancellation is the other way.
