Design review findings
======================

The design was reviewed four times against the specification. The first two
reviews worked concrete cases through it by hand (headroom, range, stability
and start-up at the worst corner, budgets and the run time of the benches).
The third came from the runs of the first transistor netlist and of a trial
copy, and named R10 to R18. A fourth came from the drawn core and named R19
to R25, R29 and R31, and a crossing run of it named R32 (R26 to R28 and R30 concern the IIP3 bias search, which
is not built yet). This page keeps each finding with its failing
case, severity, fix, and the bench, corner and figure that covers it. Figures
of the first three reviews come from the whole sign-off run of revision 2 at
the time, and those of the layout table and the fourth review from the run of
the drawn core in runs/signoff, unless another run is named. "Holds" means the covering row is met at every corner it is
judged at. "Open" rows are on signoff/pending.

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
     - M3 keeps its own rppd sink (XRS3) and passes only signal current to d
       through Rd3 and XCD3. Revision 2 has no Mp.
     - ``iip3`` at every corner: IIP3 -9.64 dBm worst (ss_cold); M3 keeps
       67.2 percent of its mean at the peak (m3_current_floor)
     - holds
   * - R2
     - Node x was budgeted without Miller terms. With Cgd1 times 7 and Cgd2
       times 12, C_X reaches 1.5 to 2.9 pF and S11 at 5 GHz -3 to -5 dB.
     - serious
     - M2 is cascoded by M2c, and the input is a Cp, L1 and C_X ladder (L1
       1.6 nH, Cp 0.25 pF in revision 2).
     - ``sparam`` at every corner: S11 -8.70 dB worst (ss_hot)
     - holds
   * - R3
     - The Y and S poles sat near 4.5 GHz inside their own budgets, leaving
       S21 near 7 dB at 5 GHz.
     - serious
     - A node table with a pole for each node (doc/budget.rst). In revision
       2, y is at 5.4 to 6.3 GHz and s at 3.4 to 3.7 GHz, so the fix is not
       achieved.
     - ``sparam`` at every corner: S21 5.20 dB (ss_hot), 6.67 dB (tt)
     - open
   * - R4
     - The follower lines run out of supply at ss_hot, where sink drops grow
       1.6 times. MB falls to about 7 mA and costs 2 dB.
     - serious
     - Every follower's sink is sized so its line stays 150 mV under VDD at
       ss_cold, which is the tighter corner, and every leg is fed by Iref
       mixed with a Vgs/R current.
     - ``func`` at the slow corners: Mf line 169 mV and MB line 174 mV below
       VDD (ss_cold)
     - holds
   * - R5
     - Cin of 10 pF and Cfb of 5 pF add -j26 and -j9 ohm at 0.6 GHz, and
       leaving out ro1 and Rof puts Rin at 61 to 81 ohm.
     - serious
     - Cin 20.3 pF, Cfb 10.8 pF, and Rin counted with ro1 and Rof.
     - ``sparam``: S11 -10.69 dB at tt, -8.70 dB worst (ss_hot)
     - holds
   * - R6
     - The X-to-S gain ignored output conductances, so the low band came out
       near 12 dB instead of 14 dB.
     - serious
     - A uses RD || ro1, s counts every conductance on it, and M2 is
       cascoded.
     - ``func`` gain at 2 GHz at every corner: 10.37 dB worst (ss_hot)
     - holds
   * - R7
     - The closed form of ``nfcheck`` left out about 0.3 of F - 1 and used
       the wrong M2 term, so it would read 0.7 to 1.0 dB low.
     - serious
     - The closed form is built term by term with every source and the run's
       own gm, gds and gamma, for the revision-2 topology.
     - ``nfcheck``: 0.14 dB at tt, 0.23 dB at 125 C (runs/nfcheck)
     - holds
   * - R8
     - ``fourier`` returns ten harmonics by default, so the 2 GHz tones and
       products were never computed.
     - serious
     - A Tcl DFT over an exact 10 ns window on a 5 ps grid
       (tools/twotone.tcl), tested on a synthetic two-tone signal with a
       known IIP3.
     - tests/twotone.test; ``iip3`` at every corner
     - holds
   * - R9
     - Only code 10 ever ran, so swapped trim bits or a start-up device left
       on would pass.
     - serious
     - The ``bias`` bench runs all four codes, the start-up leg and a 100 us
       ramp, with rows of our own, and swapped trim bits are a planted fault.
     - ``bias`` at every corner: steps 7.3 to 9.5 percent, start-up leg at
       most 2.6e-8 percent of Iref, 63.7 uA after the slow ramp (ss_cold);
       the fault fails trim_step_min
     - holds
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
     - 148 kohm and 5.4 pF (0.80 us) on every line but vb_in, whose filter is
       XRB1 with the 31 pF on x (0.92 us).
     - ``psrr``: 15.9 dB worst (ss_hot)
     - holds
   * - minor
     - Mp's gate held to vss while its source moves with vdd limits supply
       rejection to about 18 dB.
     - minor
     - Revision 2 has no Mp. s now follows vdd through RL, which sets the
       rejection.
     - ``psrr`` at every corner: 15.9 dB worst (ss_hot)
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
       and M2c need 0.3 V, and at ss_cold M3 falls to 1.0 mA against a 0.8 mA
       signal peak.
     - serious
     - M3 sinks through its own rppd and couples Rd3 through cmim. In
       revision 2 the bleed keeps s at 0.57 V at ss_hot.
     - ``iip3`` at every corner: M2c keeps 62.1 percent and MB 40.0 percent
       of their mean at the peak (m2c_current_floor, mb_current_floor)
     - holds
   * - 2
     - After the supply ramp ngspice lengthens its step, so an RF oscillation
       growing at 1e9 per second stays at nanovolts and the idle window
       passes. K and delta cannot see it either.
     - serious
     - A second transient in ``func`` from the operating point, with a 1 mV,
       20 ps kick and a 5 ps step for 50 ns. quiet_mv is the greater of the
       two windows.
     - ``func`` at every corner: output_quiet 5.9 uV worst (ss_cold);
       quiet_after_kick 38 pV worst (ff_cold), after a 0.23 mV response at
       the output at tt
     - holds
   * - 3
     - s and y carry about twice their budgeted capacitance, so the s pole is
       near 3.5 GHz and S21 at 5 GHz about 8 dB.
     - serious
     - Revision 2 (R10) as built: s is 0.33 pF against 131 ohm, pole 3.7 GHz
       at tt (doc/budget.rst).
     - ``sparam`` at every corner: S21 5.20 dB (ss_hot)
     - open

Third review: the first netlist and revision 2
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 22 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - R10
     - The PMOS load put 0.5 pF on s against 168 ohm (pole 1.9 GHz) and its
       channel noise was 1.11 of F - 1.
     - serious
     - An rppd load RL at s, M3's current summed at d, no PMOS load and no
       vb_pu. As built: s 0.33 pF against 131 ohm, F - 1 from RL 0.15 at tt.
     - ``sparam`` and ``noise`` at every corner: S21 5.20 dB (ss_hot), NF
       5.61 dB (ss_hot), 4.47 dB (tt)
     - open: S21 and NF, four attempts in runs/attempts
   * - R11
     - With bond wires on vdd, vss and the output, K falls below 1 near 1 to
       2 GHz and 6 to 9 GHz.
     - serious
     - Damped decoupling in lna_core (three 49 pF arrays on 16.5 ohm, one
       small array on vss_buf), a ground pin vss_buf for the buffer's sink,
       and both ground pins down-bonded to the exposed paddle. With 1 nH
       ground wires no decoupling tried restored K (doc/failures/package-
       instability.rst).
     - ``package`` at every corner: K 1.135 worst (ss_hot), abs(delta) 0.997,
       kicked output 38 pV
     - holds in the stated package
   * - R12
     - MB takes more than its share of gain and of C_S, with AB near 0.5.
     - serious
     - MB in its own isolated p-well with its bulk on its source, as are Mf
       and M3. One such follower was drawn with the kit's Magic generators,
       passed KLayout DRC and matched in netgen with the bulk on the source.
       Its well junction (30 to 41 fF) is carried in the schematic by the
       kit's isolbox device. MB's input still dominates C_S, because IIP3
       needs MB at 7 mA.
     - ``probe``: vO/vS -5.4 dB (tt), -5.9 dB (ss_hot)
     - partly: the buffer still costs 5.2 to 5.9 dB
   * - R13
     - Branches fell 23 percent at ss_hot and M2c went into triode.
     - serious
     - Replica legs fed 38 percent from Iref and 62 percent from a Vgs/R
       current, every replica at its core device's finger current, and rows
       on branch share, gm/gds and s headroom.
     - ``func`` at the slow corners: M2 and M2c gm/gds 6.9 and 10.9, s 150 mV
       above their Vdsat (ss_hot); branch share 85.7 percent (ss_cold), 87.9
       percent (ss_hot)
     - open: branch_share, after three attempts; the one that met it broke a
       crossing (runs/attempts/bias-legs-tracking, replica-at-m2-drain,
       follower-legs-saturated)
   * - R14
     - ``nfcheck`` grouped devices by instance name, which extraction
       changes.
     - serious
     - Devices are grouped by model and the nets their terminals touch
       (tools/coregroups.tcl), with tcltest cases on a renamed netlist and on
       netlists with a group missing or doubled.
     - tests/nfclosed.test; ``nfcheck`` at every corner
     - holds
   * - R15
     - The current into d was overstated, since M3's branch and any bleed
       load d.
     - serious
     - alpha is written with every conductance at d and measured by the
       ``probe`` bench.
     - ``probe``: alpha 0.71 at 0.6 GHz and 0.58 at 5 GHz (tt)
     - holds as a measurement; alpha is below the plan
   * - R16
     - y cannot give A of 4 and a 7 GHz pole with followers at 25 uA/um.
     - serious
     - Mf and M3 stay at 20 uA/um, because the line rule at ss_cold sets
       their density, not fT.
     - ``probe``: y at 6.3 GHz (tt), 5.4 GHz (ss_hot), vY/vX 10.3 dB at 5 GHz
       (tt)
     - open under s21
   * - R17
     - The NF budget left out the devices' temperature, which raises F - 1 by
       398/300 at 125 C.
     - serious
     - NF is budgeted at ss_hot, and ``nfcheck`` runs at 125 C with a row of
       our own.
     - ``noise`` at ss_hot: 5.61 dB; noise_budget_hot 0.23 dB
     - open under nf
   * - R18
     - RL wants 114 to 145 ohm for the pole but its drop then leaves s near
       0.3 V at 1.08 V.
     - serious
     - The 300 ohm bleed into d carries 3.3 mA of M2's current past RL, so s
       sits at 0.57 V at ss_hot with RL at 150 ohm.
     - ``func`` at the slow corners: s_headroom 150 mV (ss_hot);
       m2c_gain_floor 10.9
     - holds
   * - minor
     - A bias filter of 1.5 us settles to 1 percent in 6.9 us.
     - minor
     - Every filter is 0.8 to 0.92 us.
     - ``func``: settle_us 7.22 us worst (ss_cold)
     - holds

Layout of lna_core
------------------

The drawn core was extracted by Magic (capacitance only) and every bench was
run on it. Wiring capacitances are the sums of the extraction's Cw elements
per pair of nets, node capacitances are from the ``probe`` bench at 5 GHz and
tt, and row figures are from runs/signoff unless another run is named. The
first drawing's figures are in runs/attempts/layout-first-drawing. Each
finding has a note in doc/failures.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 20 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - L1
     - Node y of the first drawing carried 353 fF (218 fF on the schematic),
       its pole fell from 6.3 to 3.9 GHz and S21 at tt to 1.26 dB. The
       generator's Metal2 stripe on every source and drain strip doubles the
       strip coupling (0.534 against 0.274 fF a gap), and the y tracks ran
       beside the gate rows (y wiring 112.6 fF in all).
     - serious
     - Metal1 alone on the strips of every MOS, M1/M2 units with gate
       contacts on one end and contacts over half the finger, y on Metal5
       tracks one level above a vss sheet. y wiring 57.6 fF, y 298 fF
       (pole 4.9 GHz).
     - ``probe``; ``sparam`` S21 2.93 dB at tt
     - open under s21
   * - L2
     - Node x of the first drawing: x to y 14.7 fF (about 80 fF through the
       Miller gain), x to d 37.8 fF in the M1/M2 array, and 98 fF from the
       top plates of Cin and Cfb. S11 -6.4 dB at tt.
     - serious
     - Every y and d track crosses x with vss between: x to y 3.0 fF, x to d
       7.3 fF, x to vss 84 fF. The ladder was retuned for the drawn core
       (L1 2.0 nH, Cp 0.49 pF).
     - ``sparam``: S11 -8.09 dB worst (ss_hot); runs/attempts/match-schematic-ladder
     - holds
   * - L3
     - Node s of the first drawing carried 487 fF (332 fF on the schematic).
       M2c's own strips coupled s to d by 48.8 fF, and MB's gate rows over
       its own isolated p-well coupled gb to o by 67.6 fF. At RF gb follows
       s through Cb, so gb's load and the Cb bottom plates (40 fF) sit on s.
     - serious
     - M2c with Metal1-only strips and its drain and source straps 0.8 um
       apart (s to d 27.4 fF). MB with one gate row, ring contacts trimmed
       and the ring moved out (gb to o 23.8 fF). s 442 fF, pole 2.8 GHz.
     - ``probe``; ``func`` gain 8.55 dB at ss_hot
     - open under s21, function_corners
   * - L4
     - Magic extracts no isolated p-well junction, and signoff refuses to
       extract a schematic that holds the kit's isolbox device.
     - minor
     - The isolbox devices left the schematic and LVS checks each follower's
       bulk on its source. On the schematic they were worth 0.19 dB of S21 at
       tt, which the extracted figures lack.
     - runs/well-junction
     - noted
   * - L5
     - Magic's GDS puts EXTBlock only round the rppd heads, so the kit's deck
       and LVS see no resistor.
     - serious
     - ``tools/extblock.py`` adds EXTBlock over every rppd body and head,
       grown by 0.18 um, in ``make layout``.
     - ``drc`` and ``lvs`` of signoff/lna_core.toml
     - holds
   * - L6
     - The extraction names every finger as a device of its own, so benches
       that probe ``@n.xtop.xcore.xm2...`` stopped, and nfcheck's groups
       missed the bias resistors drawn as segments in series.
     - serious
     - ``benches/fingers.tcl`` sums each probe over the fingers of its
       group. ``tools/coregroups.tcl`` joins resistors through wiring-only
       nodes into one chain. Both are tested (tests/fingerdeck.test,
       tests/nfclosed.test).
     - ``func``, ``iip3``, ``op``, ``nfcheck`` at every corner
     - holds
   * - L7
     - The NF of the drawn core at tt is 5.79 dB (4.92 dB on the schematic
       core), because the lower gain to s at 5 GHz lets M2c, MB and RsB add
       more, and all 30 mismatch samples miss.
     - serious
     - None beyond L1 to L3. A revision of the core would have to budget the
       measured device and plate capacitances.
     - ``noise``; nf_mismatch 6.08 dB
     - open under nf, nf_mismatch
   * - L8
     - K in the package fell from 1.135 to 1.078 (ff_cold).
     - minor
     - None needed. The margin is kept in view.
     - ``package``: package_rollett_k 1.078
     - holds

Fourth review: the drawn core
-----------------------------

The findings below came from the signed-off runs of the first drawing, from
copies of its extracted netlist and from the core in a package. Figures in the
last two columns are from runs/signoff of the redrawn core unless another run
is named. runs/signoff-before-redraw holds the first drawing's sign-off on the
sweep that holds both band edges, which is the reference for each "before".

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 22 10

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Now
   * - R19
     - d carried 279 fF of wiring because M2's units were spread over three
       rows of an interleaved array, and S21 at 5 GHz fell from 5.3 dB on the
       schematic to 0.6 dB at ss_hot.
     - serious
     - The summing stage redrawn as one stack: M2 in two rows, M2c's rows
       between them, M1 beside M2, Cd3 under the stack, chosen on a trial
       extraction of the M2/M2c cell (layout/m2_cascode_trial.tcl). d 134 fF,
       s 54 fF, y 45 fF (runs/wiring).
     - ``probe``, ``make wiring``; ``sparam`` S21 1.75 dB (ss_hot);
       core_s21_2g 8.93 dB (ss_hot)
     - open under s21, function_corners
   * - R20
     - function_corners and nf_mismatch, met on the schematic, went back to
       the pending list when the core was drawn.
     - serious
     - Both are run and printed at every landing. The redraw, the rebalance
       and the input of revision 4 moved them from 8.55 to 8.89 dB and from
       6.08 to 5.55 dB, but neither is met.
     - ``func`` and ``noise`` in ``signoff run``
     - open, recorded attempts in runs/attempts
   * - R21
     - gm2/gm3e was 28 against about 11 for full cancellation, with 6 mW of
       the power limit unused.
     - serious
     - M3 at 110 fingers and 4.4 mA, Rs3 62 ohm, Rd3 160 ohm, Cd3 four units.
       Full balance (Rd3 95 ohm, ratio 11.9) took IIP3 at ss_cold to
       -9.97 dBm (runs/attempts/aux-path-full-balance).
     - ``probe``: gm2/gm3e 19.5 (tt); ``noise`` 5.27 dB (tt); ``iip3``
       -8.79 dBm (ss_cold); m3_current_floor 76.7 %; power 26.87 mW
     - partly: the ratio stops at 18 to 20
   * - R22
     - Cin's plates put 127 fF on in and the ladder retuned for them cost NF.
     - moderate
     - Cin at 10 units (86 fF of plates on in), RF 200 ohm, L1 1.90 nH and
       Cp 0.42 pF.
     - ``sparam``: S11 -8.70 dB (ff_cold), -8.96 dB (ss_hot)
     - holds for S11; NF open
   * - R23
     - Magic extracts no isolated p-well, so the junctions of Mf, M3 and MB
       are missing from every extracted figure.
     - minor
     - A ``tool:`` row in signoff/pending, and ``make well-junction`` on the
       schematic with the kit's isolbox devices put back.
     - runs/well-junction: +0.17 dB of least S21 at tt, +0.11 dB at ss_hot
     - noted
   * - R24
     - With both grounds on 0.5 nH downbonds K is near 1, and the 2 GHz gain
       in the package is 6 to 8 dB, which nothing read.
     - moderate
     - Rows of our own on the packaged S21 at 2 GHz (at least 6.5 dB) and S11
       (at most -8 dB), and the README states the downbonds the IP needs (0.3
       nH each). With 0.5 nH K falls to 0.89 at ss_cold.
     - ``package``: package_s21_2g 6.67 dB, package_s11 -8.52 dB (ss_hot)
     - holds
   * - R25
     - The outer trim codes were not stated.
     - minor
     - The datasheet's trim table gives S21, S11, NF, IIP3 and power at every
       code and corner.
     - runs/trim (``make record-trim``)
     - holds
   * - R29
     - M2 (185 fingers) and M2c (80) cannot share every d strip, and a
       full-width M2c would put about 250 fF on s.
     - moderate
     - Decided on the trial extraction: M2c's two 40-finger rows between
       M2's two rows, 74 fF on d and 22 fF on s for the cell alone. Cd3's
       plates proved larger than budgeted (about 14 fF a unit with fringe),
       so Cd3 went to four units.
     - ``make wiring``: d 134 fF, s 54 fF
     - holds
   * - R31
     - The sparam sweep had no point at 0.6, 5 or 6 GHz, so S11 printed
       -8.30 dB at ff_cold against -7.47 dB at 5 GHz.
     - serious
     - A linear sweep from 0.6 to 6 GHz in 50 MHz steps for the band figures
       in ``sparam`` and ``package``, measured from just below 0.6 GHz
       because ``meas`` leaves out a point that lies on its start
       (doc/failures/sweep-band-edges.rst).
     - ``sparam`` and ``package`` at every corner
     - holds
   * - R32
     - S11 -7.95 dB at ff MOS, wcs passives, 1.08 V, 125 C, a crossing never
       run.
     - minor
     - Cfb's plates moved from fb to f, Cin 10 units, ladder retuned
       (doc/failures/input-match-hot-low-wcs.rst).
     - signoff/lna_crossing.toml: -8.52 dB
     - holds
