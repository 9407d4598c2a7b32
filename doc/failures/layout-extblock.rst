rppd without EXTBlock in Magic's GDS
====================================

The first GDS of the core gave "no EXTBlock (111/0), so it is no device" for
every rppd in LVS, and the kit's deck missed them too. Magic's output rules
put EXTBlock only round the resistor heads.

``make layout`` now runs ``tools/extblock.py`` on Magic's GDS. It covers each
rppd body (128/0) and the poly that touches it with EXTBlock grown by 0.18 um
(Rppd.d). Other p+ shapes keep 0.5 um from it (EXTB.c asks 0.31 um).
