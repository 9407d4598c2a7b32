Budget of revision 2
====================

Revision 2 replaces the PMOS load of the summing node with an rppd load RL at
s and moves the sum itself to d, the source of the cascode M2c. M2 sinks its
signal current from d, M3's follower drives Rd3 and Cd3 into d, and an rppd
bleed from vdd to d carries 3.3 mA of M2's current past RL. The three
followers (Mf, M3, MB) sit in the kit's isolated p-well with their bulk on
their source. Every figure on this page is of the schematic core, with the
estimated wire loads and the well junctions it then carried, from ``make
record`` on the sources of the last commit before the core was drawn
(6db43c4): the ``op`` bench (runs/op), the ``probe`` bench (runs/probe),
``nfcheck`` at tt and ss_hot (runs/nfcheck) and the whole sign-off run
(runs/signoff). Those folders now hold the runs of the drawn core, and the
README's layout section sets the two side by side. The last section, "The
redrawn core", is of revision 4 as it now stands: the drawing with the
summing stage as one stack, M3 at 4.4 mA, the bias legs at 30 and 34 percent
Iref, RF at 200 ohm on x, Cfb between RF and the follower, and Cin at 10
units.

Branches at tt
--------------

1.2 V, 27 C, code 10. Capacitances include overlap (about 0.4 fF per um of
width in this kit).

====== ============= ======== ======== ====== ======== ===== ======== ========
Device Size          Id (mA)  gm (mS)  gm/Id  gm/gds   gamma Cgs (fF) Cgd (fF)
====== ============= ======== ======== ====== ======== ===== ======== ========
M1     70 x 2 um     2.88     29.4     10.2   15.5     0.80  109      59
Mf     22 x 2 um     0.91     9.1      10.0   23       0.87  33       17
M2     185 x 2 um    6.26     67.2     10.7   9.2      0.82  293      166
M2c    80 x 2 um     2.99     31.0     10.4   15.5     0.81  122      67
M3     50 x 2 um     2.05     20.6     10.1   23       0.87  74       39
MB     140 x 2 um    7.23     67.5     9.3    24       0.86  212      108
====== ============= ======== ======== ====== ======== ===== ======== ========

The IP draws 23.9 mW at tt (power, runs/signoff). The followers run at 20 to
25 uA per um. That density is set by the gate lines, not by fT. At ss_cold
a follower's Vgs is 0.68 V at 20 uA/um and 0.77 V at 50 uA/um, and its line
must stay 150 mV under the 1.08 V supply, so each sink is left 0.24 V. A
follower's gm times its sink resistance is then gm/Id times that drop, about
2.4, and its gain about 0.7. Higher density only lowers that product.

The chain at 5 GHz
------------------

Stage gains from the ``probe`` bench. vX/vin is taken against half the source
EMF, so a matched resistive input reads 0 dB.

=============== ================== ==================
Stage           tt: 0.6 / 2 / 5 GHz ss_hot: 0.6 / 2 / 5
=============== ================== ==================
vX/vin (dB)     0.9 / 0.8 / -0.4   1.8 / 1.6 / 0.6
vY/vX (dB)      14.0 / 13.2 / 10.3 12.5 / 11.7 / 8.6
vS/vX (dB)      17.6 / 16.3 / 12.0 16.2 / 14.7 / 10.1
vO/vS (dB)      -5.2 / -5.3 / -5.4 -5.7 / -5.8 / -5.9
=============== ================== ==================

The sum of the columns at 5 GHz is S21: 6.2 dB at tt and 4.8 dB at ss_hot.
The least S21 in band is 6.67 dB at tt and 5.20 dB at ss_hot (s21,
runs/signoff). X to S loses 5.6 dB at tt and 6.1 dB at ss_hot between 0.6 and
5 GHz, and the buffer takes a flat 5.2 to 5.9 dB.

================ ======== ========
Summing stage    tt       ss_hot
================ ======== ========
gm2 (mS)         67.2     55.6
gm3e (mS)        2.3      2.1
gm_tot (mS)      77.1     62.7
gm2/gm3e         28.7     27.0
alpha, 0.6 GHz   0.71     0.70
alpha, 5 GHz     0.58     0.57
GBW_S (GHz)      25.4     19.9
================ ======== ========

alpha is below the plan's 0.72 to 0.83, because the 300 ohm bleed and M3's
branch load d beside M2c. At 5 GHz the 1.07 pF at d, mostly M2's drain and
the bottom of Cd3, takes another 20 percent. The ratio gm2/gm3e of 28 is far
above the 11 that full cancellation would take. A lower Rd3 (44 ohm) brought
it to 8 and added S21 at tt, but it swung M3 toward cut-off and IIP3 fell
below -13 dBm (runs/attempts/high-gain-buffer-split).

Nodes
-----

Each node's R and C come from a current probe with both ports terminated.
The ``probe`` bench reads y and s at 5 GHz, the ``op`` bench x, y, d and s at
2 GHz.

==== ========================= ========================= ================
Node tt: R, C, pole               ss_hot: R, C, pole        Plan
==== ========================= ========================= ================
y    116 ohm, 218 fF, 6.3 GHz  129 ohm, 228 fF, 5.4 GHz  7 GHz or more
s    131 ohm, 332 fF, 3.7 GHz  139 ohm, 339 fF, 3.4 GHz  GBW_S 50 / 42 GHz
d    23 ohm, 1.07 pF, 6.4 GHz  25 ohm, 1.07 pF, 5.9 GHz
==== ========================= ========================= ================

Node s carries MB's input (Cgd 108 fF and the part of its 212 fF Cgs that the
follower does not bootstrap), M2c's drain (Cgd 67 fF, Cdb 29 fF), RL and wire.
MB is at 140 fingers because at 70 the two-tone peak nearly cut it off and
IIP3 missed at every corner. So GBW_S is 20 to 25 GHz, against the 42 to
50 GHz of the plan. That is the limit of S21 at 5 GHz.

Headroom at 1.08 V
------------------

================================= ============ ============
Level                             ss_cold      ss_hot
================================= ============ ============
y, M1 Vds (Vdsat)                 0.38 (0.17)  0.36 (0.21)
d, M2 Vds (Vdsat)                 0.20 (0.17)  0.21 (0.21)
M2c Vds (Vdsat)                   0.40 (0.17)  0.36 (0.21)
s                                 0.59 V       0.57 V
Mf gate line, limit 0.93 V        0.91 V       0.85 V
MB gate line, limit 0.93 V        0.91 V       0.85 V
================================= ============ ============

M2 sits at the edge of saturation at ss_hot, with gm/gds 7.0
(m2_gain_floor). M2c keeps gm/gds of 10.9 there, and s stays 150 mV above the
sum of the two Vdsat (s_headroom). The lines meet their rule with 19 and
24 mV to spare at ss_cold, which is the corner that sizes every follower.

The replica legs mix 38 percent Iref with 62 percent of a Vgs/R current, so
each leg holds 88 to 96 percent of its tt current at both slow corners. The
core branches fall to 85.7 percent at ss_cold and 87.9 percent at ss_hot
(branch_share, open). Three causes share the loss.

* Both currents follow the kit's resistors. Iref goes as 1/R^2 and Vgs/R as
  1/R, and the slow corners carry wcs passives, 10 percent above typical
  (rppd 286 against 260 ohm a square). From the leg currents at the slow
  corners, Iref is at 64 and 115 percent of tt and the Vgs/R copy at 116 and
  84 percent, so the best mix holds a leg near 95.5 percent at both; the
  landed 38 percent is that mix.
* The follower legs' vt_mirror copies have 0.16 to 0.17 V across them at
  ss_cold against a Vdsat of 0.21 V, which costs their legs 4 points.
* M1's Vds falls 0.08 to 0.11 V with the supply from tt to the slow corners,
  while its replica's does not, which costs M1 7 points through DIBL.

The second and third causes were each removed in a recorded attempt, and
both together in a third, and each time a crossing with bcs passives broke, because the same 1/R that lowers the currents at wcs
raises them at bcs: at ss MOS with bcs passives and 125 C, s sits only 3 mV
above the two Vdsat of M2 and M2c, and at ss MOS with bcs passives and -40 C
the Mf and MB lines sit 150.9 and 150.0 mV under VDD.

======================== ==================== =====================================
Attempt (runs/attempts/) Branch share, worst  What broke
======================== ==================== =====================================
bias-legs-tracking       90.4 % (MB)          s 110 mV below saturation, ss_bcs_hot
replica-at-m2-drain      85.6 % (MB, ss_cold) s 59 mV below saturation, ss_bcs_hot
follower-legs-saturated  87.1 % (M1, ss_cold) lines 131 and 130 mV, ss_bcs_cold
======================== ==================== =====================================

What the row needs is a bias that depends less on the resistor corner than
1/R; none of the kit's resistors gives that alone (rsil moves 14 and rhigh
25 percent at wcs). It was not tried.

Noise at 2 GHz
--------------

Contributions to F - 1 from the device summary of ``.noise`` beside the closed
form, which is built term by term from "Wideband Low Noise Amplifiers
Employing Noise Cancelling Technique" (H. Yu, PhD thesis, Nanyang
Technological University, 2018), Chapter 3, equations 3.10 to 3.18, for this
topology (runs/nfcheck).

================= ============ ============ ============ ============
Source            tt .noise    tt closed    125 C .noise 125 C closed
================= ============ ============ ============ ============
M2                0.59         0.58         0.87         0.85
RL                0.15         0.13         0.23         0.20
RF                0.15         0.15         0.17         0.17
L1 loss           0.11         0.10         0.14         0.14
M2c               0.07         0.04         0.12         0.07
M1 and RD         0.07         0.07         0.05         0.06
MB and RsB        0.04         0.02         0.08         0.04
Mf and Rsf        0.04         0.04         0.05         0.05
Rbleed            0.04         0.03         0.05         0.05
Rd3               0.03         0.03         0.05         0.05
M3, Rs3, bias Rs  0.01         0.01         0.01         0.01
NF                3.60 dB      3.46 dB      4.52 dB      4.29 dB
================= ============ ============ ============ ============

M2 is half of F - 1. Its term is 4 gamma / (gm2 Rs (1 + A/r)^2), and with r
near 28 the M3 path adds little to the denominator. RL is second, and it is
the price of the gain at s. The closed form reads 0.14 dB low at tt and 0.22
dB low at 125 C (noise_budget, noise_budget_hot), mostly in M2c, MB and RsB,
whose transfers it takes at low frequency. The NF row from 1 to 5 GHz is
worst at 5 GHz, where the gain to s has fallen and these terms grow.

Where it stands
---------------

S21 is 6.7 dB at tt and 5.2 dB at ss_hot against 10 dB, and NF 4.5 and 5.6 dB
against 5.0 dB. Four attempts (runs/attempts) moved the worst corner by at
most 0.12 dB, and each lost IIP3, S11 or a crossing. In this kit at 1.08 V,
the follower drops capped by ss_cold and the buffer input that IIP3 forces
onto s leave GBW_S at 20 to 25 GHz. The plan needs 42 GHz or more.

The redrawn core
----------------

The figures in this section are of the drawn core as Magic extracts it, from
``make record`` on the current sources (runs/signoff, runs/probe) and from
``make wiring`` (runs/wiring). The summing stage is now one stack: M2 folded
in two rows of 93 and 92 fingers, M2c's two 40-finger rows between them at
one end, M1 beside M2 sharing its gate rows, and Cd3 right under the stack.
The pairing was chosen on a trial extraction of the M2/M2c cell alone
(``layout/m2_cascode_trial.tcl``, run with Magic in a scratch folder):

=============================================== ========== ==========
Pairing                                          d wiring   s wiring
=============================================== ========== ==========
M2 in one row, M2c in one row on its drain edge  70.3 fF    22.5 fF
M2 in one row, M2c split over its two halves     73.4 fF    28.3 fF
M2 in two rows, M2c's two rows between them      74.4 fF    22.2 fF
=============================================== ========== ==========

The third is half as long as the first for the same load on s, which lets M1
sit beside M2 and keeps x and y short. About 44 fF of d's wiring is M2's own
drain strips, whichever pairing is drawn.

Wiring of the signal nets at tt, the sum of the extraction's ``Cw`` lines per
net (``tools/netwiring.tcl``), against the wire load that the schematic of
revision 2 estimated:

====== ============= ========= =========================== ==========
Net    First drawing Now       Largest part now            Schematic
====== ============= ========= =========================== ==========
in     192 fF        127 fF    86 fF to vss (Cin plates)   none
x      183 fF        138 fF    87 fF to vss                20 fF
y      58 fF         45 fF     33 fF to vss                15 fF
d      279 fF        134 fF    87 fF to vss (Cd3 plates)   10 fF
s      75 fF         54 fF     19 fF to d                  10 fF
gb     93 fF         85 fF     40 fF to vss (Cb plates)    5 fF
o      221 fF        221 fF    60 fF to vdd                20 fF
====== ============= ========= =========================== ==========

d lost most, from the stack and from Cd3 going from seven units to four. The
floorplan's budget (about 30 fF on s and y, 60 fF on d, 100 fF on x and in)
is met on y only. What is left on s is M2c's own strips and Cb's plate edges,
and on in the plates of Cin. Cfb's plates sit on f, which Mf drives, rather
than on a node that Cfb ties to x.

The chain at 2 GHz on the drawn core, from the ``probe`` bench:

=============== ======== ========
Stage           tt       ss_hot
=============== ======== ========
vX/vin (dB)     0.4      1.1
vY/vX (dB)      12.0     10.3
vS/vX (dB)      15.4     13.8
vO/vS (dB)      -5.4     -5.9
gm2 (mS)        67.2     56.0
gm3e (mS)       3.4      3.1
y pole          4.1 GHz  3.6 GHz
s pole          2.9 GHz  2.7 GHz
=============== ======== ========

The rebalanced auxiliary path (M3 at 4.4 mA, Rd3 160 ohm) brings gm2/gm3e
from 28 to 18 to 20. With the redraw and the input of revision 4, NF at tt is
5.27 dB, against 5.79 dB on the first drawing. M3's larger input costs y about 60 fF, so y's pole fell from
4.9 to 4.1 GHz at tt.

From tt to ss_hot the 2 GHz gain loses 1.4 dB, almost all in gm1, gm2 and
gmB, which follow mobility at 125 C, partly given back by a higher Rin. The
bias cannot make it up. More current at 125 C takes s below saturation at the
ss_bcs_hot crossing (8.9 mV of margin on the schematic core), the follower
lines have 1 to 2 mV to spare at ss_bcs_cold, and IIP3 at ss_cold falls about
1.2 dB for every dB of cold gain. The recorded attempts (runs/attempts) lift
the schematic core's gain at ss_hot by about 1 dB only by breaking one of
those, or the packaged S11 (slow-corner-gain-balance). The 2 GHz gain at
ss_hot is 8.89 dB (function_corners, runs/signoff), against 8.55 dB before
the redraw.
