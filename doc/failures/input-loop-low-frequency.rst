Input loop turns S11 positive near 10 MHz
=========================================

With 20 kohm gate-bias resistors on x, gf and g3, the input loop passes through
two coupling high-pass sections (Cy with XRBF, and Cfb with XRB1) whose corners
sat near 7 MHz. Their phase lead turned the feedback regenerative there, so S11
reached +0.04 dB at 10 MHz and Rollett K went negative (about -2e4). With 50
kohm on every gate, K was still negative at 10 MHz at ff_cold.

The follower gates (XRBF, XRB3) are now 100 kohm. XRB1 on x is 30 kohm, which
the start-up time needs (see startup-slow-gate-bias.rst) and which keeps K above
80 from 10 MHz to 20 GHz at every corner (rollett_k, runs/signoff).
