Full cancellation costs IIP3 at ss_cold
=======================================

The drawn core ran its auxiliary path far from balance, with gm2/gm3e at 28
against about 11 for full cancellation. M2 was half of F - 1. We raised M3 to
110 fingers at 40 uA a finger (4.4 mA) on a 62 ohm Rs3 and lowered Rd3 to move
the ratio down.

At Rd3 95 ohm the ratio reached 11.9 on the schematic core, NF at tt fell by
0.4 dB and the 2 GHz gain rose by 0.5 dB. The larger gain ahead of MB took IIP3
at ss_cold to -9.97 dBm, and Rd3 at 70 ohm to -10.18 dBm
(runs/attempts/aux-path-full-balance). MB's size and current are already set
by IIP3, so we stopped at Rd3 160 ohm, where the ratio is 18 to 20 and IIP3 at
ss_cold keeps a small margin.

The larger M3 also loads y. On the drawn core y went from 298 to 363 fF at tt
(runs/probe), its pole from 4.9 to 4.0 GHz, and S11 rose near 2 GHz at ss_hot.
