Design review findings
======================

The plan was reviewed twice against the specification, by reading alone. Each
review worked concrete cases through it by hand (headroom, range, stability
and start-up at the worst corner, budgets and the run time of the benches) and
reported only faults that it could show. This
page keeps each finding with its failing case, severity, fix, and the bench,
corner and figure that covers it. Figures come from the whole sign-off run in
runs/signoff unless another run is named. "Holds" means the covering row is met
at every corner it is judged at; "open" rows are on signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 22 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - R1
     - Mp is a current source, so M2's whole signal current returns through
       M3. At -30 dBm per tone that is 1.2 mA at the two-tone peak against
       0.6 mA of M3 bias, and IIP3 lands at -12 to -22 dBm.
     - serious
     - M3 keeps its own rppd sink (XRS3) and passes only signal current to s
       through Rd3 and XCD3; Mp is self-biased to M2's current.
     - ``iip3`` at every corner: IIP3 -8.98 dBm worst (ss_cold);
       m3_current_floor 80.7 percent of M3's mean at the peak (ss_cold)
     - holds
   * - R2
     - Node x was budgeted without Miller terms. With Cgd1 times 7 and Cgd2
       times 12, C_X reaches 1.5 to 2.9 pF and S11 at 5 GHz -3 to -5 dB.
     - serious
     - M2 is cascoded by M2c, and the input is a Cp, L1 and C_X ladder.
       C_X with Miller terms is 0.80 pF at tt (doc/budget.rst).
     - ``sparam`` at every corner: S11 -8.46 dB worst (ss_hot)
     - holds
   * - R3
     - The Y and S poles sat near 4.5 GHz inside their own budgets, leaving
       S21 near 7 dB at 5 GHz.
     - serious
     - A node table with a pole for each node. As built, Y is at 6.0 GHz and
       s at 1.9 GHz (runs/op), so the fix is not achieved.
     - ``sparam`` at every corner: S21 2.65 dB (ss_hot), 5.72 dB (tt)
     - open
   * - R4
     - The follower lines run out of supply at ss_hot, where sink drops grow
       1.6 times. MB falls to about 7 mA and costs 2 dB.
     - serious
     - Sink drops sized for ss_hot, lines at or below VDD - 0.15 V at the slow
       corners, and MB's leg fed by Iref summed with a Vgs/R current.
     - ``func`` at the slow corners: Mf line 189 mV below VDD (ss_hot, holds);
       MB line 83 mV (ss_cold), and MB falls to 7.9 mA there (runs/op). A
       less dense MB met the rule but put IIP3 at -10.4 dBm at ss_cold
       (runs/attempts/mb-low-density)
     - open for MB
   * - R5
     - Cin of 10 pF and Cfb of 5 pF add -j26 and -j9 ohm at 0.6 GHz, and
       leaving out ro1 and Rof puts Rin at 61 to 81 ohm.
     - serious
     - Cin 20.3 pF, Cfb 10.8 pF, and Rin counted with ro1 and Rof.
     - ``sparam``: S11 -10.63 dB at ff_cold and -9.82 dB at tt
     - holds
   * - R6
     - The X-to-S gain ignored output conductances, so the low band came out
       near 12 dB instead of 14 dB.
     - serious
     - A uses RD || ro1, s counts every conductance on it, and M2 is cascoded.
     - ``func`` gain at 2 GHz: 11.64 dB at tt (holds); 8.59 dB at ss_hot
     - open at ss_hot
   * - R7
     - The closed form of ``nfcheck`` left out about 0.3 of F - 1 and used
       the wrong M2 term, so it would read 0.7 to 1.0 dB low.
     - serious
     - The closed form is built term by term with every source and the run's
       own gm, gds and gamma.
     - ``nfcheck`` at tt: 0.12 dB between .noise and the closed form
       (runs/nfcheck)
     - holds
   * - R8
     - ``fourier`` returns ten harmonics by default, so the 2 GHz tones and
       products were never computed.
     - serious
     - A Tcl DFT over an exact 10 ns window on a 5 ps grid (tools/twotone.tcl),
       tested on a synthetic two-tone signal with a known IIP3.
     - tests/twotone.test; ``iip3`` at every corner
     - holds
   * - R9
     - Only code 10 ever ran, so swapped trim bits or a start-up device left
       on would pass.
     - serious
     - The ``bias`` bench runs all four codes, the start-up leg and a 100 us
       ramp, with rows of our own.
     - ``bias`` at every corner: steps 7.3 to 9.5 percent, start-up leg at
       most 2.6e-8 percent of Iref, 63.7 uA after the slow ramp (ss_cold)
     - holds; the planted fault is not written yet
   * - minor
     - M3's current was the difference of two unrelated lines.
     - minor
     - M3 has its own sink and line, so no difference remains.
     - ``iip3`` (m3_current_floor); s21_mismatch and nf_mismatch
     - holds
   * - minor
     - A function bench with a 25 ps step over 15 us needs 600,000 steps.
     - minor
     - Error control through start-up, with breakpoints every 25 ps only once
       the tone starts (doc/failures/bench-tone-step.rst).
     - ``func`` takes a few seconds a corner
     - holds
   * - minor
     - A bias filter of at most 1 us cannot give 40 dB at 20 MHz.
     - minor
     - 150 kohm and 5.4 pF (0.81 us) on every line but vb_in, whose filter is
       XRB1 with the 31 pF on x (0.93 us).
     - ``psrr``: 24.1 dB worst (ss_cold)
     - holds
   * - minor
     - Mp's gate held to vss while its source moves with vdd limits supply
       rejection to about 18 dB.
     - minor
     - Mp's gate cap returns to vdd.
     - ``psrr`` at every corner: 24.1 dB worst (ss_cold)
     - holds

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - 1
     - Two tones at -30 dBm swing s from 0.35 to 0.24 V at ss_hot, where M2
       and M2c need 0.3 V, and at ss_cold M3 falls to 1.0 mA against a
       0.8 mA signal peak.
     - serious
     - The suggested fix: M3 sinks through its own rppd and couples Rd3 to s
       through cmim, and Mp carries all of M2's current, self-biased from s
       through a large rppd.
     - ``iip3`` at every corner: IIP3 -8.98 dBm worst and M3 at 80.7 percent
       of its mean at the peak (ss_cold). M2c still leaves saturation at
       ss_hot at DC (doc/failures/summing-node-cascode-headroom.rst).
     - fixed; s headroom open
   * - 2
     - After the supply ramp ngspice lengthens its step, so an RF oscillation
       growing at 1e9 per second stays at nanovolts and the idle window
       passes. K and delta cannot see it either.
     - serious
     - A second transient in ``func`` from the operating point, with a 1 mV,
       20 ps kick and a 5 ps step for 50 ns. quiet_mv is the greater of the
       two windows.
     - ``func`` at every corner: output_quiet 2.1 uV worst (ss_cold); the
       kicked run alone, quiet_after_kick, 5.5 nV worst (ss_cold), after a
       0.23 mV response at the output at tt
     - holds
   * - 3
     - s and y carry about twice their budgeted capacitance, so s pole is near
       3.5 GHz and S21 at 5 GHz is about 8 dB.
     - serious
     - Confirmed by the first netlist: s carries 0.50 pF and its pole is at
       1.9 GHz (doc/budget.rst). The current and gain between M1, the summing
       stage and MB are not redivided yet.
     - ``sparam`` at every corner: S21 2.65 dB (ss_hot)
     - open
