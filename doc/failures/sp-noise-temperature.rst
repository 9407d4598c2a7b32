Noise parameters referred to the die temperature
================================================

The first cut of the Touchstone files took NFmin, Rn and the optimum source
from ngspice's own ``sp`` noise. On a matched 6 dB resistive pad it read 6.00 dB
at 27 C and again at 125 C, where a 290 K source gives 6.13 and 7.09 dB, and Rn
came out divided by the circuit temperature. ngspice refers its ``sp`` noise to
the circuit temperature, not to 290 K, so at ss_hot it read NFmin 3.93 dB
against 4.80 dB.

The ``s2p`` bench now fits the noise correlation from ``.noise`` runs with
noiseless source networks at nine impedances and derives the parameters at
290 K. ``tests/s2p.test`` checks the fit on the pad with a series inductor at
27 C and 125 C against the closed form.
