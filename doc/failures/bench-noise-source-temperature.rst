Noise source resistor not at 290 K
==================================

The first noise decks set the 50 ohm source resistor to 290 K with an instance
``temp=16.85``. ngspice 45 takes that value as an offset from 27 C, so the
source ran at 317 K and NF read about 0.4 dB high. A test deck with only the
source and a noiseless load gave a noise ratio of 1.093 instead of 1.

The ``noise`` bench now makes the source and load noiseless (``noisy=0``) and
adds the 290 K source noise in closed form, NF = 10 log(1 + vn^2 / (4 k 290 Rs)),
where vn is the input-referred noise of the rest. ``nfcheck`` sets ``dtemp``
from the corner's temperature instead and prints the source temperature it
measured back.
