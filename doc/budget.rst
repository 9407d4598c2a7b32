Budget from the first operating point
=====================================

The plan's budget started from gm/Id of 12 per volt, gm/gds of 15 and a gamma
near 1 at L = 0.13 um. This page redoes its tables from the first transistor
netlist, so that the next round of sizing starts from measured numbers. Every
figure here comes from the ``op`` bench (runs/op, one file per corner) or the
``nfcheck`` bench (runs/nfcheck), both written by ``make record``, and from the
whole sign-off run in runs/signoff.

Topology as built
-----------------

Two things differ from the plan.

* M3 keeps its DC current in its own rppd sink (XRS3) and hands only its signal
  current to the summing node s, through Rd3 (XRD3) and a coupling cap (XCD3).
  The PMOS load Mp then carries exactly the current of M2. Its gate is tied to
  s through 200 kohm and held to vdd by 5.4 pF, so at DC it is a diode that
  sets s at VDD less its Vsg, and at RF it is a current source. In the plan,
  M3 sourced s and Mp supplied the rest, which left s no room for the two-tone
  swing at ss_hot and starved M3 at ss_cold. vb_pu is unused and tied to vdd in
  lna_bias.
* The reference is not strictly constant-gm. A third of its degeneration is
  rsil, so Iref spans 0.64 (ss_cold) to 1.14 (ss_hot) of its typical 100 uA
  instead of about 0.65 to 1.4. Every branch scales with it, except MB, whose
  leg mixes Iref with a Vgs/R current.

Branches at tt
--------------

1.2 V, 27 C, code 10. Capacitances include overlap, which in this kit is about
0.4 fF per um of width, roughly twice the plan's assumption.

====== ============= ======== ======== ====== ======== ===== ======== ========
Device Size          Id (mA)  gm (mS)  gm/Id  gm/gds   gamma Cgs (fF) Cgd (fF)
====== ============= ======== ======== ====== ======== ===== ======== ========
M1     60 x 2 um     3.00     28.6     9.5    18       0.81  94       50
Mf     30 x 2 um     1.56     14.2     9.2    23       0.88  46       23
M2     120 x 2 um    4.69     48.2     10.3   10       0.81  192      107
M2c    80 x 2 um     4.69     41.1     8.8    9.7      0.83  133      72
M3     40 x 2 um     1.50     15.1     10.1   17       0.87  60       33
Mp     100 x 2 um P  4.69     33.3     7.1    16       1.46  158      75
MB     130 x 2 um    11.5     87.5     7.6    21       0.83  211      105
====== ============= ======== ======== ====== ======== ===== ======== ========

All NMOS are at L = 0.13 um. gm/Id is 9 to 10 rather than 12, and gm/gds is 10
to 23. Mp's gamma of 1.46 makes it the noisiest device per unit of gm. The
whole IP draws 27.6 mW at tt (power, runs/signoff) and 33.1 mW at ff_cold,
where the limit does not apply.

Small-signal figures at tt follow from the table. A = gm1 (RD || ro1) is 4.3
with RD = 200 ohm, and the follower gain Asf = gmf Rsf / (1 + 1.15 gmf Rsf) is
0.59 with Rsf = 130 ohm. Rin = (RF + Rof) / (1 + A Asf) gives 79 ohm with
RF = 240 ohm, which is higher than the 50 ohm that the sparam bench sees,
because the resistive closed form leaves out Cgd1 and the input ladder.
M3's degenerated transconductance gm3e is 2.1 mS, so gm2/gm3e is about 23,
far above the 7 that full cancellation would need. M1 and RD still add only
0.04 to F - 1, because M1 is small against M2 and Mp at this balance.

Nodes
-----

Each node's R and C at 2 GHz come from a 1 A AC probe with both ports
terminated. The x reading includes the input ladder. Its Miller-counted
capacitance from the device table is Cgs1 + (1 + A) Cgd1 + Cgs2 + (1 + gm2/gm2c)
Cgd2 plus 20 fF of wire, about 0.80 pF at tt, against the 0.85 pF budget.

==== ========================= ========================= ================
Node tt: R, C, pole               ss_hot: R, C, pole        Budget pole
==== ========================= ========================= ================
y    107 ohm, 248 fF, 6.0 GHz  114 ohm, 245 fF, 5.7 GHz  at least 10 GHz
s    168 ohm, 497 fF, 1.9 GHz  146 ohm, 588 fF, 1.9 GHz  at least 6.5 GHz
==== ========================= ========================= ================

Node s is the limit of the band. Its 0.5 pF is Mp (Cgd 75 fF, Cdb 32 fF), MB
through Cb (Cgd 105 fF and about half of its 211 fF Cgs), M2c (Cgd 72 fF, Cdb
30 fF), the substrate part of XRPP and 15 fF of wire. That is about twice the
0.25 pF of the plan, as the second review of the plan predicted. The output
node reads as 7 to 9 ohm and inductive, since MB's source is low and Cout is in
series with the load.

Headroom at 1.08 V
------------------

================================= ============ ============
Level                             ss_cold      ss_hot
================================= ============ ============
Y (M1 needs Vdsat, 0.15 / 0.22 V) 0.67 V       0.42 V
s                                 0.39 V       0.37 V
d2 (M2 Vds, Vdsat 0.15 / 0.22 V)  0.17 V       0.22 V
M2c Vds (Vdsat 0.17 / 0.26 V)     0.22 V       0.15 V
Mf gate line, limit 0.93 V        0.80 V       0.89 V
MB gate line, limit 0.93 V        1.00 V       0.98 V
================================= ============ ============

M2c leaves saturation at ss_hot (gm/gds 2.2), and the MB line is above its
limit at both slow corners. Both are open (doc/failures).

Noise at 2 GHz
--------------

Contributions to F - 1 at tt, from the device summary of ``.noise`` beside the
closed form built term by term from "Wideband Low Noise Amplifiers Employing
Noise Cancelling Technique" (H. Yu, PhD thesis, Nanyang Technological
University, 2018), Chapter 3, equations 3.10 to 3.18 (runs/nfcheck).

================= ======== ============
Source            .noise   closed form
================= ======== ============
Mp                1.11     1.08
M2                0.73     0.73
RF                0.20     0.20
L1 loss           0.15     0.14
Rd3               0.06     0.05
M1 and RD         0.04     0.04
Mf and Rsf        0.03     0.03
MB and RsB        0.03     0.01
M2c               0.02     0.01
M3, Rs3, bias Rs  0.01     0.01
Sum (F - 1)       2.39     2.29
================= ======== ============

NF at 2 GHz is 5.30 dB from ``.noise`` and 5.18 dB from the closed form. The
plan's budget had F - 1 = 1.36. Mp alone is almost that, because at RF it is a
current source whose whole channel noise lands on s.

What follows
------------

The low band reaches about 14 dB, but s rolls S21 off from 1.9 GHz, so it is
5.7 dB at 5 GHz at tt and 2.6 dB at ss_hot. NF is 6.0 dB at tt and 7.4 dB at
ss_hot against 5.0 dB. Closing both needs the current and gain redivided, not
more of the same sizing:

* A lower impedance at s with the same transconductance into it, which takes
  more gm3e (a lower Rd3), and so more of the gain through the M3 path and
  fuller cancellation. gm2 can then shrink, and with it Mp's current and noise.
* Less capacitance on s. MB's overlap and Mp's drain are most of it.
* Room for M2c at ss_hot, which a lower Vsg on Mp (wider, or a lower M2
  current) would give.

The levers of the plan still hold in that order: A, the ratio gm2/gm3e, gm2,
and MB's current.
