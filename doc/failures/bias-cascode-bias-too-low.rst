Cascode bias starves the reference
==================================

The first cascode bias for XMC2 was a plain diode (2 um by 4 um at Iref/20). The
long-channel sg13_lv_nmos has a low threshold, so the diode sat at only 0.39 V
and left XMREF about 40 mV of drain-source voltage. Iref fell to 54.6 uA at tt
and to 6.8 uA at ss_cold, where the start-up device also stayed on at 1.1 uA.

The bias is now a copy of XMC2 at nearly the same current density on top of a
resistor drop (XMCB on XRCB), so the cascode's own Vgs cancels and XMREF keeps
0.21 V at tt and 0.14 V at ss_cold. The failing and fixed cases were scratch
operating points that were not kept. The ``bias`` bench covers the result
(Iref at every code and corner, runs/signoff).
