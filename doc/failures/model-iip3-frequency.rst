Model IIP3 away from 2 GHz
==========================

The model's cubic term sits at node x and is set from the transistors' IIP3 at
2.0 and 2.1 GHz, so its IIP3 moves with frequency only as the input ladder
does. On the transistors, with tones 10 MHz apart, IIP3 rises 3.2 dB from 1 to
4 GHz at tt, against 0.8 dB for the model, so the model reads 0.3 to 0.9 dB high
at 1 GHz and 2.0 to 2.5 dB low at 4 GHz at tt and ss_cold (runs/iip3-sweep).
Before the core was redrawn and rebalanced the gap at 4 GHz was 1.6 to 2.0 dB.
The later stages add distortion that falls as their own poles cut the swing,
and one nonlinearity at x cannot carry that.

This is not mended. The sweep is recorded with the transistor points beside
it, and the datasheet states that the model's IIP3 is close near 2 GHz and
pessimistic above. A second cubic term after the first shaping pole, fitted
from two-tone runs at two frequencies, is the likely repair.
