2 GHz gain at ss_hot
====================

The whole circuit gives 8.89 dB at 2 GHz at ss_hot on the drawn core against
the 10 dB of function_corners, and 10.15 dB on the schematic core
(runs/signoff, runs/schematic). From tt to ss_hot the gain loses 1.4 dB, almost
all in gm1, gm2 and gmB, which follow mobility at 125 C, and the drawing's
plates, strips and wiring take another 1.2 to 1.7 dB there (doc/budget.rst).

Cause
-----

Each lever that lifts the hot gain breaks another figure. More current at
125 C takes s below the saturation of M2 and M2c at ss MOS with bcs passives,
where 8.7 mV is left. A larger RL or a wider bleed raises the gain at ss_cold
as well, and IIP3 there loses about 1.2 dB for each dB. A bias that holds M2
near triode when cold (runs/attempts/slow-corner-gain-balance) reached +1.1 dB
at ss_hot on the schematic core, but S11 in the package went to -7.65 dB.

Fix
---

None kept. The redraw, the rebalanced M3 path and the bias mix moved the
figure from 8.55 to 8.73 dB (with 0.26 dB given back to the match of
revision 3), the input of revision 4 to 8.89 dB, and the row stays in
signoff/pending with eight recorded attempts.
