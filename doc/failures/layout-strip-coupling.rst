Device strips and tracks beside the signal nodes
================================================

The first drawing of lna_core was DRC clean and matched, and it lost 5 dB of
S21 at 5 GHz at tt. The stage probe put the loss at y (353 fF against 218 fF on
the schematic) and s (487 fF against 332 fF), and x gained about 0.25 pF.

Most of it came from two places. The kit's MOS generator draws a Metal2 stripe
with Via1 over the whole of every source and drain strip by default, which
doubles the coupling from strip to strip (0.534 fF a gap against 0.274 fF
with Metal1 alone, on a 20-finger device extracted by itself). And the routing
of the M1/M2 array ran the y and d tracks beside the gate rows of x, so x saw
y through the Miller gain of the input stage.

We now draw every MOS with ``viasrc 0 viadrn 0`` and reach each strip with its
own Via1 and Via2 at the strap row. The M1/M2 units also have gate contacts on
one end and contacts over half the finger (``botc 0 diffcov 50``), y runs on
Metal5 above a vss sheet, and every track crosses x with vss between. M2c's
drain and source straps are 0.8 um apart, and MB has one gate row with its ring
contacts trimmed, because its gate rows over its own p-well (which is o) held
gb to o at 67.6 fF. The nodes now carry y 298 fF and s 442 fF, and S21 at tt is
2.93 dB. What is left is mostly the devices' own strips and the capacitor
plates.
