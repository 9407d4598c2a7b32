Cascode M2c leaves saturation at ss_hot
=======================================

Node s sits at VDD less the Vsg of the self-biased PMOS load Mp, which carries
the whole current of M2. At ss_hot (1.08 V, 125 C) M2 runs at 5.0 mA and Mp
needs 0.71 V, so s falls to 0.37 V with d2 at 0.22 V. M2c then has 0.15 V across
it against a Vdsat of 0.26 V, and its gds rises to 14.4 mS (gm/gds 2.2), which
loads s (runs/op).

A wider Mp would lift s but adds drain capacitance and noise current at s.
Leaving M2c out lowered S11 to -7.5 dB at ss_hot through the Miller term of
Cgd2 and did not raise S21 (scratch run, not kept), so M2c stays in and this is
open. It is part of the function_corners miss at ss_hot (8.6 dB,
runs/signoff).
