Follower gate lines above the supply at ss_hot
==============================================

With replica stand-ins at 1.4 times Iref, the vb_aux line reached 1.18 V and
vb_buf 1.13 V at ss_hot, above the 1.08 V supply. The sink drops of XRS3 and
XRSB grow with the branch currents, and the 10 mA buffer needs a Vgs near 0.8 V.

The reference now rises only 1.14 times at ss_hot (bias-code00-low-at-ss-cold.rst),
which takes most of that growth away. The Mf line keeps 189 mV below VDD at
ss_hot (fb_line_headroom, runs/signoff). The vb_buf line does not, see
bias-vb-buf-line-headroom.rst.
