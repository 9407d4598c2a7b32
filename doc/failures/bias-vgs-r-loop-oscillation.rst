Vgs/R current source oscillates
===============================

The first Vgs/R source for vb_buf closed its loop through two gain stages: the
sense device XMVT, an inverting NMOS into a PMOS diode, and a PMOS that fed the
resistor node. With its high-impedance drain node as the only slow pole and a
150 fF cmim on it, the loop never settled. At tt the drain of XMVT swung from
0.06 to 0.63 V for the whole 20 us run, which took 21,370 time points against
281 for the settled circuit.

We replaced the two stages by one. An NMOS follower (XMVF), driven from the
drain of XMVT, now holds the resistor node at the Vgs of XMVT, and the PMOS
diode in the follower's drain carries the Vgs/R current to the mirror. The only
high-impedance node is the drain of XMVT, so no compensation cap is needed. The
``func`` bench's quiet window and its kicked run cover it at every corner.
