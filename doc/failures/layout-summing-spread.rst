Summing node spread over the M1/M2 array
========================================

The first drawing interleaved M1 and M2 as 5-finger units over three rows, for
a common centroid, and took d across the channel to M2c in the next block on
Metal4. d carried 279 fF of wiring, 196 fF of it to vss, and with the s and y
poles of the drawing S21 at ss_hot fell from 5.3 dB on the schematic core to
0.6 dB at 5 GHz (runs/signoff-before-redraw).

The summing stage is now one stack. M2 is folded in two rows with M2c's rows
between them and d on two short Metal3 plates, M1 sits beside M2 in the same
rows with dummies at the ends, and Cd3 lies under the stack. The pairing was
chosen on a trial extraction of the M2/M2c cell alone
(layout/m2_cascode_trial.tcl). d now carries 134 fF with Cd3's four plates
(runs/wiring), and the least S21 at ss_hot is 1.75 dB (runs/signoff). The
balance of M1 and M2 is left to the mismatch rows, which no longer rely on
interleaving.
