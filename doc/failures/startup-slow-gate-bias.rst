Start-up slower than the supply-current limit
=============================================

The first whole-circuit run from a supply ramp took 8.9 us to bring the supply
current within 5 percent of its final value, against the 10 us limit, and the
tone gain measured after 12 us came out low because node x was still charging.
The gate of M1 was fed through a 200 kohm line filter and the 100 kohm XRB1,
and x carries Cin and Cfb (31 pF), so its time constant was about 9 us. The
buffer gate had the same problem through XRBB and Cb.

The vb_in line now has no filter of its own. XRB1 is 30 kohm, and with the 31 pF
on x it forms the line filter (0.93 us). XRBB is 50 kohm and the other line
filters are 150 kohm with 5.4 pF (0.81 us). The ``func`` bench gives 4.9 us at
tt and 6.7 us at ss_cold (startup_time, runs/signoff).
