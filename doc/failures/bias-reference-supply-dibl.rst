Reference current follows the supply
====================================

Without a cascode the drain of XMREF sits at VDD less the Vsg of XMP2, so it
moves one to one with the supply. At L = 2 um the device still has a gds/Id of
about 0.4 per volt at that bias, and Iref at tt fell from 117.3 uA at 1.2 V to
112.1 uA at 1.08 V (4.4 percent). That loss lands on top of the slow, cold
corner.

The fix is the NMOS cascode XMC2, biased by a 1/8 copy of itself (XMCB)
standing on a 24 kohm rppd, which keeps 0.14 to 0.24 V across XMREF over the
corners. In scratch runs that were not kept, Iref at tt became 99.0, 100.2 and
101.2 uA at 1.08, 1.2 and 1.32 V.
