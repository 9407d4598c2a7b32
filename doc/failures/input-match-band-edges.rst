Input match at both band edges
==============================

Once the benches swept 5 GHz, S11 on the drawn core peaked at two places: near
2 GHz at ss_hot, where the input loop's gain is lowest and Rin highest, and at
5 GHz at ff_cold, where the ladder's upper corner sits. With RF at 244 ohm no
pair of L1 and Cp held both under -8 dB. The best pair (L1 1.85 nH, Cp
0.46 pF) left -7.97 dB at ff_cold and -7.99 dB at ss_hot on the first redraw
(runs/attempts/match-ladder-low-l1), and the larger M3 then took ss_hot to
-7.67 dB.

RF went to 200 ohm, which lowers Rin at every corner, and L1 to 1.80 nH. S11
was then under -8 dB at every corner with about 0.3 dB to spare. The lower Rin
costs about 0.3 dB of gain at every corner, including the 2 GHz gain at ss_hot
that already misses. That ladder left 0.05 dB too little at a crossing that was
not run, which doc/failures/input-match-hot-low-wcs.rst covers.
