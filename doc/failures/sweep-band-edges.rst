Band edges missing from the S-parameter sweep
=============================================

The sparam and package benches took every in-band figure on ``sp dec 50`` from
10 MHz, whose points near the band are 0.575, 0.603, ..., 4.79 and 5.01 GHz.
Neither 0.6 nor 5 GHz is a point, and ``meas ... from=0.6e9 to=5e9`` reads only
the sweep's own points, so every minimum and maximum stopped at 4.79 GHz. On the
drawn core S11 printed -8.30 dB at ff_cold while the 5 GHz value was -7.47 dB,
and S21 printed 1.29 dB at ss_hot against 0.61 dB at 5 GHz.

Both benches now run a linear sweep from 0.6 to 6 GHz in 50 MHz steps for the
band figures and keep the logarithmic sweep for K and delta only. The sign-off
of the netlist as it stood, rerun on the new sweep, is kept in
runs/signoff-before-redraw.

A second slip showed up on the new grid. ``meas`` leaves out a point that lies
exactly on its ``from=`` value, so S11 at 0.6 GHz was still skipped (a two-point
deck shows it). The band figures now start at ``from=0.59e9``.
