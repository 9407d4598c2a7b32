Replica legs fed from Iref alone
================================

The first revision-2 bias fed every replica leg from Iref, as the vb_in,
vb_fb, vb_aux and vb_cas legs of the first netlist did. Iref is 64 uA at
ss_cold and 115 uA at ss_hot against 100 uA at tt, so the branches would have
fallen by a third at ss_cold.

Cause
-----

Iref comes from a beta multiplier, whose current follows 1/(mu R^2). It falls
at -40 C and rises at 125 C, and the rsil share of its degeneration only
halves that.

Fix
---

Every leg now mixes 38 percent Iref with 62 percent of the Vgs/R current that
only the vb_buf leg had before. The two tempcos cancel, and each leg holds
88 to 96 percent of its tt current at both slow corners. The core branches
still fall to 85.7 percent at ss_cold and 87.9 percent at ss_hot, against a
90 percent row (branch_share, open). The follower legs' PMOS copies have only
0.17 V across them at ss_cold, and the M1 replica's drain sits at its gate
while y falls, which costs M1 7.6 percent through DIBL. Wider PMOS, a smaller
Iref share in the follower legs and an M1 replica whose drain follows VDD
together met the row, but they made the bias follow the passives' corner: at
ss MOS with bcs passives and 125 C, M2 rose to 135 percent and s fell 110 mV
below saturation (runs/attempts/bias-legs-tracking). A replica of M1 and M2
under a cascode (runs/attempts/replica-at-m2-drain) moved M1 by under one
point, and saturated follower copies alone (runs/attempts/follower-legs-
saturated) lifted the followers to 88 to 89 percent but broke the line rule
at ss MOS with bcs passives and -40 C. Every leg follows 1/R of the kit's
resistors, 10 percent high at the wcs passives of the slow corners and 10
percent low at the bcs passives of the crossings, and the bcs crossings are
what cap the currents. None of the three is adopted, and the row stays open.

Revision 3 takes 30 percent of the vb_in leg and 34 percent of the others from
Iref, with a fifth of the degeneration in rsil. The branches hold 86.0 percent
at ss_cold and 88.5 percent at ss_hot (runs/signoff). A 50/50 mix gave 81.8
percent at ss_cold (runs/attempts/bias-mix-half-iref), and an all-rppd
reference with a 33 percent share put s 37 mV below saturation at ss MOS with
bcs passives and 125 C (runs/attempts/reference-rppd-only). The row is now
marked out of reach in signoff/lna.toml with the first three records.
