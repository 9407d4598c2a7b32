# kazwideband-lna

A wideband noise-cancelling low-noise amplifier for GNSS and cellular receivers on IHP SG13G2. It covers 0.6 to 5 GHz from one 1.2 V supply (1.08 to 1.32 V, -40 to 125 C) with a 50 ohm input, driving a 50 ohm load. The input is a resistive-feedback common-source stage whose feedback resistor is driven by a source follower on the main drain, so a larger feedback resistor still matches 50 ohm. An auxiliary path senses the input with a common-source device and the main drain with a second follower, and sums them at one node where the input device's noise cancels. A source follower drives the output, and a constant-gm reference with start-up and a two-bit trim biases every gate through RC-filtered lines. Everything is sg13_lv MOS, rppd, rsil and cap_cmim, in hand-written SPICE.

This is revision 4 of the drawn core: the summing stage drawn as one compact stack, the auxiliary path rebalanced (M3 at 4.4 mA), and an input whose feedback capacitor Cfb sits on the follower's side of RF, with Cin at 10 units and the ladder tuned for both band edges. Every row is simulated on the core as Magic extracts it from the layout, with lna_bias and lna_match as schematics, at tt, ss_cold, ss_hot and ff_cold, and every in-band figure is taken on a sweep that holds 0.6 and 5 GHz as points. S11 is also held in CI at ff MOS with wcs passives, 1.08 V and 125 C (`signoff/lna_crossing.toml`), the crossing of the ranges where the input resistance is highest. The drawn core meets S11, IIP3, supply rejection, power, stability bare and in a package, start-up and the function of the whole circuit at tt. S21 at the band edge, NF, both mismatch rows and the 2 GHz gain at ss_hot miss, as does the branch-share row of the bias. Each miss is listed below and in `signoff/pending`, with the recorded attempts in `runs/attempts/`. A Verilog-A model, fitted to the drawn core at every corner, agrees with the transistors within 0.099 dB in S21 at 2 GHz, and a datasheet collects the figures.

## Block diagram

```
          lna_match                       lna_core
 rfin ─┬─ L1 (Q 10) ─ in ─ Cin ─┬─ x ── M1 ───────────── y ── RD ── vdd
       Cp                       │                        ├─ Cy ── Mf ── f ── Cfb ── RF ──► x
       │                        │                        │              Rsf to vss
      vss                       │                        └─ C3 ── M3 ── t3 ── Rd3 ── Cd3 ──┐
                                │                                    Rs3 to vss            │
                                └─ M2 ──────────────────────────────────────────────────── d ── M2c ── s ── Cb ── MB ── o ── Cout ── rfout
                                                                         Rbleed to vdd ─┘          RL to vdd          RsB to vss_buf

 lna_bias: beta multiplier, start-up, trim1/trim0, Vgs/R current ──► vb_in vb_fb vb_aux vb_cas vb_buf ──► RC filters in lna_core
 lna_core: damped supply decoupling from vdd to vss and vss_buf; Mf, M3 and MB each in an isolated p-well with the bulk on the source
```

| Block | File | Ports |
|---|---|---|
| `lna_top` | `spice/lna_top.spice` | rfin rfout trim1 trim0 vdd vss vss_buf |
| `lna_match` | `spice/lna_match.spice` | rfin in vss |
| `lna_core` | `spice/lna_core.spice` | in out vdd vss vss_buf vb_in vb_fb vb_aux vb_cas vb_buf |
| `lna_bias` | `spice/lna_bias.spice` | vdd vss trim1 trim0 vb_in vb_fb vb_aux vb_cas vb_buf |

The summing node is d, the source of the cascode M2c. M2 sinks its signal current from d, and M3's follower drives Rd3 and Cd3 into d. RL loads s, and the bleed Rbleed carries about 3.3 mA of M2's current from vdd straight into d, so that s keeps room for M2c at 1.08 V. The three followers sit in the kit's isolated p-well with their bulk on their source, which raises their gain, and LVS checks the bulk on the source. Magic extracts no well junction, so neither the schematic nor the extraction carries it (see the layout section). Every replica leg of `lna_bias` mixes Iref with a Vgs/R current, whose tempcos cancel: the vb_in leg takes 30 percent of its current from Iref and the others 34 percent. The core's branches then hold 86 to 94 percent of their tt current at the slow corners.

vss_buf is the ground of the output buffer's sink RsB and is tied to vss on the board. In a package both ground pins must be downbonded to the exposed paddle with at most 0.3 nH each (about 0.5 mm of 25 um gold wire). The `package` bench holds the IP in a QFN with 1 nH supply and output bond wires and those downbonds, and there it keeps 6.67 to 8.63 dB of gain at 2 GHz, S11 under -8.52 dB and K above 1.078 at every corner (runs/signoff). The downbonds degenerate M1, M2 and the decoupling's return, which costs 2.2 to 2.9 dB of the bare gain. On the netlist before the redraw, scratch runs of the package deck with longer downbonds gave S11 above -8 dB with 0.4 nH, K of 0.89 at ss_cold with 0.5 nH and 0.65 with 1 nH. They were not repeated on this revision and are not recorded (`doc/failures/package-instability.rst` has the earlier analysis).

The trim pins are static CMOS levels. Code `10` (trim1 high, trim0 low) is the mid code, at which every figure is taken, with 100 uA of reference current at tt. Each step moves the reference by 7 to 10 percent, rising from `00` to `11`. The trim acts on the Iref part of each leg, which is 30 to 34 percent of it. L1 is a lumped inductor with its Q = 10 loss, since the kit has no inductor model.

## Results

All figures are at mid code, from the whole sign-off run recorded in `runs/signoff` (`make record`), on lna_core as Magic extracts it from `layout/lna_core.tcl`, with lna_bias and lna_match simulated from their schematics (signoff's own table marks such rows "on the schematic", because two of the three blocks have no layout). Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 125 C, wcs) and ff_cold (1.32 V, -40 C, bcs). Mismatch rows take 30 fixed-seed samples at tt.

| Figure | Limit | tt | Worst (corner) | Source | Run | Status |
|---|---|---|---|---|---|---|
| S21, 0.6 to 5 GHz | at least 10 dB | 3.23 dB | 1.75 dB (ss_hot) | extracted | runs/signoff | missed, recorded out of reach |
| NF, 1 to 5 GHz, 290 K source | at most 5.0 dB | 5.27 dB | 6.62 dB (ss_hot) | extracted | runs/signoff | missed, recorded out of reach |
| S11, 0.6 to 5 GHz | at most -8 dB | -9.77 dB | -8.70 dB (ff_cold) | extracted | runs/signoff | met |
| IIP3, 2.0 and 2.1 GHz at -30 dBm | at least -10 dBm | -7.23 dBm | -8.79 dBm (ss_cold) | extracted | runs/signoff | met |
| Supply rejection, 20 to 500 MHz | at least 10 dB | 15.4 dB | 14.4 dB (ss_hot) | extracted | runs/signoff | met |
| Power, idle, mid code | at most 30 mW (tt) | 26.87 mW | | extracted | runs/signoff | met |
| S21, 0.6 to 6 GHz (stretch) | at least 10 dB | 0.15 dB | -1.36 dB (ss_hot) | extracted | runs/signoff | missed |
| IIP3 (stretch) | at least -5 dBm (tt) | -7.23 dBm | | extracted | runs/signoff | missed |
| Rollett K, 10 MHz to 20 GHz | above 1 | 192 | 162 (ss_cold) | extracted | runs/signoff | met |
| Rollett delta, 10 MHz to 20 GHz | below 1 | 0.997 | 0.999 (ff_cold) | extracted | runs/signoff | met |
| Iref after a supply ramp | at least 50 uA | 100.2 uA | 61.2 uA (ss_cold) | schematic (lna_bias) | runs/signoff | met |
| Start-up time | at most 10 us | 4.9 us | 6.4 us (ss_cold) | extracted | runs/signoff | met |
| Gain of a 2 GHz tone, whole circuit from a ramp | at least 10 dB (tt) | 10.23 dB | | extracted | runs/signoff | met |
| The same at every corner | at least 10 dB | 10.23 dB | 8.89 dB (ss_hot) | extracted | runs/signoff | missed |
| Output quiet after start-up and after a kick | at most 2 mV | 0.45 uV | 3.7 uV (ss_cold) | extracted | runs/signoff | met |
| NF over 30 mismatch samples | at most 5.0 dB | | 5.55 dB | extracted | runs/signoff | missed |
| S21 over 30 mismatch samples | at least 10 dB | | 2.43 dB | extracted | runs/signoff | missed, recorded out of reach |
| NF at 2 GHz, .noise against the closed form | at most 1.0 dB (tt) | 0.28 dB | | extracted | runs/signoff | met |
| Model S21 at 2 GHz against the transistors | at most 1.0 dB | 0.055 dB | 0.099 dB (ss_cold) | model against extracted | runs/signoff | met |

The `sparam` and `package` benches take their in-band figures on a linear sweep from 0.6 to 6 GHz in 50 MHz steps, which holds both band edges, and keep a logarithmic sweep from 10 MHz to 20 GHz for K and delta (`doc/failures/sweep-band-edges.rst`). The sign-off of the first drawing on that sweep is kept in `runs/signoff-before-redraw` as the reference for this revision: S11 was -7.47 dB at ff_cold at 5 GHz there, and S21 0.61 dB at ss_hot.

The datasheet (`doc/datasheet.md`) gives every figure with its condition, minimum, typical and maximum, source and run, the figures at each trim code, and the main curves.

Rows of our own, on the same run:

| Figure | Limit | Worst (corner) | Source | Run | Status |
|---|---|---|---|---|---|
| Least trim step | at least 5 % | 7.52 % (ff_cold) | schematic (lna_bias) | runs/signoff | met |
| Greatest trim step | at most 15 % | 9.06 % (ss_hot) | schematic (lna_bias) | runs/signoff | met |
| Start-up leg current after settling | at most 1 % of Iref | 1.8e-8 % (ss_hot) | schematic (lna_bias) | runs/signoff | met |
| Iref after a 100 us ramp | at least 50 uA | 61.1 uA (ss_cold) | schematic (lna_bias) | runs/signoff | met |
| Output 30 to 50 ns after a 1 mV kick | at most 2 mV | 0.21 nV (ss_cold) | extracted | runs/signoff | met |
| Least current over the two-tone window: M3, Mf, MB, M2c | at least 33 % of the mean | 76.7, 53.9, 47.9, 63.0 % | extracted | runs/signoff | met |
| Mf and MB gate lines below VDD, slow corners | at least 150 mV | 167 and 169 mV (ss_cold) | extracted | runs/signoff | met |
| K and delta in the stated QFN package | K above 1, delta below 1 | 1.079 and 0.998 (ff_cold) | extracted | runs/signoff | met |
| Output after a kick in the package | at most 2 mV | 19 nV (ss_cold) | extracted | runs/signoff | met |
| S21 at 2 GHz in the package | at least 6.5 dB | 6.67 dB (ss_hot) | extracted | runs/signoff | met |
| S11 in the package, 0.6 to 5 GHz | at most -8 dB | -8.52 dB (ss_hot) | extracted | runs/signoff | met |
| Least branch current against tt (M1, M2, M3, Mf, MB), slow corners | at least 90 % | 86.2 % (ss_cold) | extracted | runs/signoff | missed, recorded out of reach |
| gm/gds of M2 and of M2c, slow corners | at least 5 | 7.00 and 10.5 (ss_hot) | extracted | runs/signoff | met |
| s above the Vdsat of M2 and M2c, slow corners | at least 0 mV | 133 mV (ss_hot) | extracted | runs/signoff | met |
| nfcheck error at 125 C | at most 1.0 dB | 0.46 dB (ss_hot) | extracted | runs/signoff | met |
| Model S21 against the transistors, 0.6 to 5 GHz | at most 1.0 dB | 0.32 dB (ff_cold) | model against extracted | runs/signoff | met |
| Model S11 against the transistors, 0.6 to 5 GHz | at most 1.0 dB | 0.72 dB (ss_cold) | model against extracted | runs/signoff | met |
| Model NF against the transistors, 1 to 5 GHz | at most 0.5 dB | 0.19 dB (ss_hot) | model against extracted | runs/signoff | met |
| Model IIP3 against the transistors, 2.0 and 2.1 GHz | at most 0.5 dB | 0.19 dB (ss_cold) | model against extracted | runs/signoff | met |
| S21 at 2 GHz of the drawn core alone (`signoff/lna_core.toml`) | at least 10 dB | 8.93 dB (ss_hot) | extracted | build/signoff/lna_core of the same sources, not recorded | missed |

## Layout

![lna_core layout](doc/layout.png)

`layout/lna_core.tcl` draws the core on the kit's Magic generators and `make layout` builds it into `build/layout/lna_core.gds` (the picture comes from `make layout-png`, which runs `tools/layout_png.py`). The core is 553 by 320 um (0.177 mm2), and the extraction holds 2484 fF of wiring capacitance (the `Cw` lines of a tt run, `make wiring`). It is drawn as three blocks side by side, with the signal from left to right. The input stage holds Cin, Cfb, Mf, RD, RF and Rsf. RF sits on the x spine, and Cfb's eight units face Mf with their bottom plates on f, so that their substrate capacitance stays off the input. The summing stage holds the signal spine: M1, M2 and M2c in one stack with Cd3 right under it, the M3 path above, and RL and the bleed at the stack's right end, with the vb_aux and vb_cas filters at its top and bottom edges. The output stage holds Cb, MB, RsB, Cout, the vb_buf filter and the four decoupling arrays. `in` enters on the left edge on Metal5 and `out` leaves on the right edge, vss and vdd run as Metal3, Metal4 and TopMetal2 rails along the bottom and top, and `vss_buf` has its own pin on the right edge, clear of every substrate tap. The bias pins are Metal2 strips at the bottom edge. DRC (the kit's KLayout deck) is clean, LVS matches, and a planted open on d between M2 and M2c is caught by LVS (`tests/faults/open_summing_strap.patch`).

The stack was chosen on a trial extraction of the M2/M2c cell alone (`layout/m2_cascode_trial.tcl`, which Magic runs in a scratch folder with the kit's rc file and which prints each pairing's wiring on d and s). M2 is folded in two rows of 93 and 92 fingers with M2c's two 40-finger rows between them, which puts 74 fF on d and 22 fF on s in the cell alone and is half as long as one row of M2. `doc/budget.rst` has the trial's table.

What is matched:

| Devices | How |
|---|---|
| M1 and M2 | two adjacent arrays in one orientation, M1 (two rows of 35 fingers) beside M2 (93 and 92) sharing their gate rows, with a two-finger dummy at each end of each row |
| RL1, RL2 and the bleed | one 4 um by 4.349 um rppd unit each, side by side in one row |
| RD, Rsf, Rd3 | 4 um wide, vertical; Rs3 10 um wide for M3's 4.4 mA |
| Mf, M3, MB | each in its own isolated p-well, bulk on the source, fingers in one direction; M3 in two rows of 55 fingers with their sources on one shared plate |

Wiring of the signal nets at tt (`runs/wiring`, from `make wiring`), against the first drawing: d 134 fF (279), s 54 fF (75), y 45 fF (58), x 138 fF (183), in 127 fF (192). d lost most, from the stack and from Cd3 going to four units. What is left on s is M2c's own strips and Cb's plate edges, and on in the bottom plates of Cin's ten units.

Schematic and extracted side by side, at the worst corner of each row (schematic: `make record-schematic` into `runs/schematic`, the same netlist with the schematic core and no mismatch; extracted: `runs/signoff`):

| Figure | Schematic | Extracted |
|---|---|---|
| S21 least, 0.6 to 5 GHz | 5.10 dB (ss_hot), 6.35 dB at tt | 1.75 dB (ss_hot), 3.23 dB at tt |
| NF greatest, 1 to 5 GHz | 5.78 dB (ss_hot), 4.69 dB at tt | 6.62 dB (ss_hot), 5.27 dB at tt |
| S11 greatest | -9.21 dB (ss_hot) | -8.70 dB (ff_cold) |
| IIP3 | -9.35 dBm (ss_cold) | -8.79 dBm (ss_cold) |
| Supply rejection | 15.5 dB (ss_hot) | 14.4 dB (ss_hot) |
| 2 GHz gain, whole circuit | 10.15 dB (ss_hot) | 8.89 dB (ss_hot) |
| Power at tt | 26.87 mW | 26.87 mW |

Most of the loss is capacitance at the signal nodes, which the stage probe measures at 5 GHz (`runs/probe`): y carries 363 fF at tt and s 429 fF, so their poles sit at 4.1 and 2.9 GHz, and Cin's plates and the wiring load x and in. M3's larger input put about 60 fF back on y. The first drawing lost more (`runs/attempts/layout-first-drawing`, `runs/signoff-before-redraw`). The match (L1 1.90 nH, Cp 0.42 pF) and RF (200 ohm) are tuned for the drawn core's input, and hold S11 under -8 dB at both band edges at every corner and crossing, with the least margin at ff MOS with wcs passives on the hot, low supply (`doc/failures/input-match-band-edges.rst`, `doc/failures/input-match-hot-low-wcs.rst`).

Some things of the silicon are not in the simulated netlist. Magic extracts no isolated p-well junction: on the schematic the three junctions add 0.17 dB to the least S21 at tt and 0.11 dB at ss_hot (`make well-junction`, `runs/well-junction`), and `signoff/pending` carries this as a `tool:` row. The M1 and M2 rows have their gate contacts on one end and source and drain contacts over half of each finger, to cut the drain-to-gate coupling, and the C-only extraction sees neither the higher gate resistance nor the contact resistance. Wire resistance is not extracted either (`parasitics = "c"`), and no check reads the current density of the vss return, which carries about 9 mA on Metal3 in the summing stage.

## Design budget

On the schematic, S21 at 5 GHz is the limit. Node s carries 0.33 pF against 131 ohm (pole 3.7 GHz, GBW_S 25 GHz at tt), most of it the input of MB. MB needs 7 mA and 140 fingers for IIP3, and every follower's sink drop is capped by its line rule at ss_cold. NF is set by M2 (half of F - 1) and RL. The levers of the plan were each tried and kept or dropped on their measured effect. The figures of the kept levers come from `signoff sim` runs at the four corners on copies of the netlist before and after each change, the bulk figure from a scratch run of the core at tt and ss_hot with ideal bias currents, and the dropped ones from `runs/attempts/`:

| Lever | Worst-corner S21 | Kept |
|---|---|---|
| Followers with the bulk on the source, in isolated p-wells | +0.7 dB | yes |
| rppd load and a bleed into d, sized for IIP3 (RL 150 ohm, bleed 300 ohm) | +0.4 dB against RL 210 ohm with a 284 ohm bleed | yes |
| M2 at 6.3 mA (185 fingers) instead of 5 mA | +0.4 dB, NF -0.2 dB | yes |
| Followers at 50 to 75 uA/um | lines above VDD - 0.15 V at ss_cold | no |
| MB at 70 fingers with Rd3 44 ohm | +1.2 dB at tt, -1.9 dB at ss_hot, IIP3 -13 dBm | no (runs/attempts/high-gain-buffer-split) |
| Bypassed source resistor on M2 | -1.1 dB | no (runs/attempts/m2-source-degeneration) |
| RF 300 ohm for a higher Rin and passive gain | +0.12 dB, S11 -7.4 dB at ss_hot | no (runs/attempts/input-ladder-rf300) |
| Bias legs that hold every branch at 90 percent | 0 dB, s 110 mV below saturation at a crossing | no (runs/attempts/bias-legs-tracking) |
| Replica of M1 and M2 under a cascode, drain at d | +0.04 dB; branch share 85.6 %, s 59 mV below saturation at a crossing | no (runs/attempts/replica-at-m2-drain) |
| Follower legs' vt_mirror copies three times wide | +0.12 dB; branch share 87.1 %, lines 130 mV at a crossing | no (runs/attempts/follower-legs-saturated) |

Revision 3 moved the drawn core with the levers below, each measured with `signoff sim` of one bench at one corner (`--samples 0`) on the drawn core before and after the change, and then all together in runs/signoff. The dropped ones are recorded in `runs/attempts/` with their tables.

| Lever | Measured effect | Kept |
|---|---|---|
| Summing stage redrawn as one stack (M1, M2, M2c, Cd3) | d wiring 279 to 174 fF; S21 at 2 GHz at ss_hot 8.61 to 8.75 dB, least S21 there 0.61 to 0.97 dB; S11 at ff_cold 0.2 dB worse | yes |
| M3 at 4.4 mA, Rd3 160 ohm, Cd3 four units, and the bias mix of 30 and 34 percent Iref | gm2/gm3e 28 to 19.5 (tt); S21 at 2 GHz at ss_hot 8.75 to 9.05 dB on the drawn core, least S21 0.97 to 1.46 dB; NF at tt 0.3 dB lower on the schematic core; power 23.9 to 26.9 mW | yes |
| RF 200 ohm with L1 1.80 nH | S11 worst -7.73 to -8.27 dB; S21 at 2 GHz at ss_hot 9.05 to 8.79 dB | yes |
| Full balance, Rd3 95 ohm | NF -0.4 dB and +0.5 dB at 2 GHz on the schematic core, IIP3 -9.97 dBm at ss_cold | no (runs/attempts/aux-path-full-balance) |
| Bias legs half from Iref | +0.2 dB at ss_hot, branch share 81.8 % at ss_cold | no (runs/attempts/bias-mix-half-iref) |
| Reference of rppd only, with or without split shares | +0.23 to 0.25 dB at ss_hot; s below saturation at ss_bcs_hot, or code 00 under 50 uA at ss_cold | no (runs/attempts/reference-rppd-only, reference-rppd-split-shares) |
| RL 200 ohm with a wider bleed, or Iref shares on the summing legs, or the cascode line on rsil | +1.0 to 1.3 dB at ss_hot on the schematic core; IIP3 -10.35 to -10.94 dBm at ss_cold, NF at tt 0.12 to 0.28 dB higher | no (runs/attempts/summing-load-wide-bleed, summing-load-iref-shares, cascode-line-rsil) |
| RL 200 ohm, bleed 240 ohm, vb_in from Vgs/R only | +1.1 dB at ss_hot on the schematic core; S11 in the package -7.65 dB at ss_hot, branch share 81 % | no (runs/attempts/slow-corner-gain-balance) |
| Fewer Cin units, or the ladder alone with RF at 244 ohm | S11 at 0.6 GHz at ss_hot about 0.1 dB worse a unit fewer; no L1 and Cp held S11 under -8 dB at both ss_hot and ff_cold (-7.94 dB at best) | no (runs/attempts/match-ladder-low-l1) |

Revision 4 mends the input match at ff MOS with wcs passives, 1.08 V and 125 C, where S11 reached -7.95 dB (`doc/failures/input-match-hot-low-wcs.rst`). Each lever was measured with `signoff sim` at the four corners and five crossings, the last one then in runs/signoff and runs/crossings.

| Lever | Measured effect | Kept |
|---|---|---|
| Ladder alone, L1 1.90 nH and Cp 0.49 pF | S11 worst -8.12 dB; NF at tt 0.10 dB higher | no (runs/attempts/match-ladder-wcs-crossing) |
| RF 185 ohm with that ladder | S11 worst -8.29 dB; 2 GHz gain at ss_hot 0.12 dB lower, package S21 at 2 GHz 6.47 dB at ss_hot | no (runs/attempts/input-rf-185) |
| Cin 10 units with L1 1.875 nH and Cp 0.44 pF | S11 worst -8.17 dB; S21 and NF within 0.02 dB | no, alone (runs/attempts/cin-ten-units-ladder) |
| Cfb on the follower's side of RF, Cin 10 units, L1 1.90 nH and Cp 0.42 pF | S11 worst -8.52 dB over the corners and crossings (-7.95 before); least S21 0.25 to 0.31 dB higher and NF 0.08 to 0.18 dB lower at every corner; IIP3 at ss_cold 0.10 dB lower | yes |

`doc/budget.rst` has the chain stage by stage, the node table, the noise shares at tt and 125 C and the headroom at 1.08 V, and `doc/design_review.rst` has the review findings and what covers each. The crossings of the ranges (ff at 125 C and 1.08 V, ss MOS with bcs passives, ff MOS with wcs passives at 1.32 V and -40 C and at 1.08 V and 125 C) are run by `make crossings` and kept in `runs/crossings/`. S11 holds at each of them. On the drawn core the 2 GHz gain of the whole circuit misses at the three hot, low-supply crossings (7.57 dB at ff MOS with wcs passives, 7.92 dB at ff MOS and 8.15 dB at ss MOS with bcs passives), as does the branch share at ff MOS with wcs passives on the hot, low supply (80.7 %). At ff MOS with wcs passives, 1.32 V and -40 C, the iip3 and func benches stop on an ngspice singular-matrix warning in the operating point, which `benches/fingers.tcl` refuses. At ss MOS with bcs passives and 125 C, s keeps 8.7 mV above the saturation of M2 and M2c, and at -40 C the follower lines keep 151 mV under VDD. These are listed in `signoff/pending`.

## Model

`model/lna.va` stands for the whole IP from rfin to rfout at one corner and trim code 10, as a two-port for OpenVAF. The input is the ladder (Cp, L1 with its loss, Cin) into a resistance and a shunt capacitance at x, which give S11. A transconductance a1·v − a3·v³ from x drives three RC nodes that shape S21 from 0.1 to 10 GHz, and a Thevenin source with Rout and Cout drives the output. Input-referred noise is a series voltage and a shunt current at rfin, each white with a corner above which it rises as f², which is where the transistors' NF rises with the falling gain.

The `model` bench fits it at each corner from three runs of the transistors on the extracted core: S-parameters from 0.1 to 10 GHz (input network to S11, output to S22, a1 and the poles to S21), .noise with 50 and 200 ohm sources (the voltage and current noise), and the two-tone run at 2.0 and 2.1 GHz (a3 from IIP3). It then runs the fitted model through the same three benches and prints the differences. The fitted cards of the recorded run are in `runs/model/`.

| Corner | a1 | Poles | rin | IIP3, transistors | S21 at 2 GHz, transistors and model |
|---|---|---|---|---|---|
| tt | 5.09 mS | 2.34, 9.19 GHz and one far above the grid | 66.5 ohm | -7.23 dBm | 10.25 and 10.20 dB |
| ss_cold | 5.91 mS | 2.18, 8.55 GHz and one far above the grid | 69.3 ohm | -8.79 dBm | 11.52 and 11.42 dB |
| ss_hot | 4.42 mS | 2.10, 11.2, 78.9 GHz | 81.3 ohm | -7.10 dBm | 8.93 and 8.88 dB |
| ff_cold | 5.21 mS | 2.55, 9.04 GHz and one far above the grid | 57.1 ohm | -7.42 dBm | 10.42 and 10.34 dB |

The model's IIP3 sweep (`make iip3-sweep`, `runs/iip3-sweep/`) rises from -7.4 dBm at 1 GHz to -5.0 dBm at 6 GHz at tt. The transistors rise faster, so the model reads 0.3 to 0.9 dB high at 1 GHz and 2.0 to 2.5 dB low at 4 GHz (tt and ss_cold), because its whole nonlinearity sits at x. Its upper two poles lie above the fitted grid and are loosely set. The planted circuit fault of the model, Cp drawn on the core side of L1 (`tests/faults/pad_shunt_on_core_side.patch`), is caught by the S11 row, and moves the fitted pad capacitance onto the core side (`runs/model-fault/`).

## Getting started

The project needs `signoff`, the sign-off command installed on this kind of machine (`signoff help`). It is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is the state of this version. It also needs ngspice 45, Magic, KLayout's Python module (`$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`, all on the machine image, and tclsh 8.6 with tcllib, which the set-up installs from Debian.

Run the whole IP at tt, from a supply ramp to a 2 GHz tone:

```
make setup sim BENCH=func
```

Pass the tests (the tcltest suites of the measurement code, the layout built from source, then the whole sign-off of `signoff/lna.toml` and of `signoff/lna_core.toml` at every corner, and of `signoff/lna_crossing.toml` at its crossing):

```
make setup check
```

`make layout` draws the core into `build/layout/`, and `make sim BENCH=NAME CORNER=NAME` builds it and runs one bench at one corner on its extraction. The benches are `sparam`, `noise`, `iip3`, `psrr`, `func`, `bias`, `package`, `nfcheck`, `op`, `probe` and `model`, and the corners `tt`, `ss_cold`, `ss_hot` and `ff_cold`. `make record` rewrites `runs/` from a whole run, `make record-schematic` writes the main benches on the schematic core into `runs/schematic/`, and `make crossings` runs the shortest benches at the crossings of the ranges into `runs/crossings/`.

The model, the datasheet and the layout's records have targets of their own. None of them runs in CI except `model`.

| Target | What it does | Where it writes |
|---|---|---|
| `make model` | compiles `model/lna.va` with OpenVAF | `build/model/lna.osdi` |
| `make s2p` | Touchstone files with noise parameters of the IP at every corner, for a user's own simulator | `build/s2p/lna_CORNER.s2p` |
| `make record-curves` | the same runs, keeping S21, S11, S22 and NF against frequency | `runs/curves/` |
| `make iip3-sweep` | the model fitted at every corner, its IIP3 from 0.6 to 6 GHz, and the transistors at 1, 2 and 4 GHz at tt and ss_cold (about 35 minutes) | `runs/iip3-sweep/` |
| `make record-trim` | the main figures at each trim code and corner | `runs/trim/` |
| `make datasheet` | the datasheet's plots, from the recorded runs | `doc/plots/` |
| `make wiring` | the probe bench at tt and each signal net's extracted wiring, summed by `tools/netwiring.tcl` | `runs/wiring/` |
| `make well-junction` | sparam at tt and ss_hot on the schematic core with and without the isolated p-wells' junctions | `runs/well-junction/` |

## Benches

| Bench | Kind | Prints |
|---|---|---|
| `sparam` | deck, `sp` in 50 MHz steps from 0.6 to 6 GHz for the band and 50 points a decade from 10 MHz to 20 GHz for stability, 50 ohm ports | s21_min_db, s21_6g_min_db, s21_2g_db, s21_5g_db, s11_max_db, k_min, delta_max |
| `noise` | deck, `.noise` from 1 to 5 GHz | nf_max_db, with the 290 K source noise added in closed form |
| `iip3` | deck through `benches/fingers.tcl`, two tones, 5 ps step, exact 10 ns window, then `tools/iip3.tcl` | iip3_dbm (worse side), least current of Mf, M3, MB and M2c over the window (mf_min_pct, m3_min_pct, mb_min_pct, m2c_min_pct) |
| `psrr` | deck, two `ac` runs from rfin and from vdd | rejection_min_db |
| `func` | deck through `benches/fingers.tcl`, whole IP from a 1 us ramp, idle window, 2 GHz tone, then a kicked run from the operating point | gain_db, power_mw, quiet_mv, iref_ua, settle_us, gate lines, branch currents against tt, gm/gds of M2 and M2c, headroom of s |
| `bias` | deck, all four codes after a 1 us ramp, code 10 after a 100 us ramp | iref per code, step_min_pct, step_max_pct, startup_pct, iref_slow_ua |
| `package` | deck, the IP in a QFN package, `sp` on the same two sweeps as `sparam`, then the kicked run | k_min, delta_max, quiet_kick_mv, s21_2g_db, s11_max_db, with s21_min_db for information |
| `nfcheck` | Tcl command, .noise at 2 GHz beside the closed form | nf_error_db, each device group's share, alpha_closed |
| `model` | Tcl command, S-parameters, .noise at 50 and 200 ohm and the two-tone run of the transistors, the model's fit, then the same runs on the fitted model | s21_error_db at 2 GHz, the fit's worst S21, S11 and NF errors over the band, iip3_error_db, each fitted parameter |
| `op` | deck through `benches/fingers.tcl`, operating point and node impedances | the tables of `doc/budget.rst` |
| `probe` | deck, `ac` from the source and from probe currents at y, d and s | stage gains at 0.6, 2 and 5 GHz, alpha, gm3e, GBW_S, poles of y and s, for `doc/budget.rst` |

Three more command benches serve the recorded sweeps and stay out of CI, in configurations outside `signoff/`: `s2p` and `iip3_points` in `benches/sweeps.toml`, and `trimcodes` in `benches/trim.toml`.

| Bench | Prints and writes |
|---|---|
| `s2p` | Touchstone S-parameters with noise parameters referred to a 290 K source, fitted from .noise at nine source impedances (ngspice's own `sp` noise refers them to the circuit temperature), and the curves of S21, S11, S22 and NF from 0.1 to 10 GHz |
| `iip3_points` | IIP3 on the transistors at 1, 2 and 4 GHz, tones 10 MHz apart, 100 ns window |
| `trimcodes` | Iref, S21, S11, NF, IIP3 and power at each trim code, on a linear sweep that holds both band edges |

`benches/fingers.tcl` runs a deck whose probes name core devices as in the schematic (`@n.xtop.xcore.xm2.nsg13_lv_nmos[ids]`). The extraction gives every finger as a device of its own, so it sums each probe over the fingers of its device group (`tools/coregroups.tcl`, which finds the groups by their nets) and takes voltages and Vdsat from one finger. `signoff/lna_core.toml` has one bench of its own, `core_gain` (S21 at 2 GHz of the drawn core with the schematic bias and match). `signoff/lna_crossing.toml` runs `sparam` alone at ff MOS with wcs passives, 1.08 V and 125 C, and holds S11 there to the specification's -8 dB.

Measurement code is Tcl in `tools/`, tested with tcltest in `tests/` (`make test`). The wiring sum is `tools/netwiring.tcl`, the model's fit `tools/modelfit.tcl`, the model's IIP3 sweep `tools/iip3sweep.tcl` and the datasheet's plots `tools/plots.tcl`.

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file |
| `model/` | `lna.va`, the Verilog-A model of the IP |
| `layout/` | `lna_core.tcl`, the Magic script of the drawn core, and `m2_cascode_trial.tcl`, the trial extraction of the M2/M2c pairings |
| `benches/` | ngspice decks and the Tcl command bench |
| `signoff/` | `lna.toml`, the locked `lna.limits.toml`, `lna_core.toml` (the drawn core alone), `lna_crossing.toml` (S11 at one crossing of the ranges), `pending` |
| `tools/` | Tcl measurement code, set-up and check scripts, and the two KLayout Python scripts of the layout build (`extblock.py`, which adds the EXTBlock layer that Magic leaves off rppd bodies, and `layout_png.py`) |
| `tests/` | tcltest suites and their cases |
| `doc/` | the datasheet and its plots, budget, design review, design-failure notes |
| `runs/` | recorded runs, written by `make record`, `make record-schematic`, `make crossings`, `make record-curves`, `make record-trim`, `make iip3-sweep`, `make wiring` and `make well-junction`, and recorded design attempts |

Not built yet: the IIP3 bias search. It is listed in `signoff/pending`.
