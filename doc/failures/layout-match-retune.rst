Input match of the drawn core
=============================

With the ladder of the schematic (L1 1.6 nH, Cp 0.25 pF), the drawn core had
S11 of -7.05 dB at tt and -7.15 dB at ss_hot, worst at 5 GHz. The Cin bottom
plates add about 0.13 pF at in, and the wiring and the Cin and Cfb top plates
about 0.12 pF at x.

A sweep of L1 and Cp on the drawn core (runs/attempts/match-schematic-ladder)
found 2.0 nH with 0.49 pF (18 x 18 um), which gives -9.39, -10.05, -8.09 and
-8.31 dB at the four corners. It costs 0.15 dB of the 2 GHz gain at tt.
