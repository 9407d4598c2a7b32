# kazwideband-lna

A wideband noise-cancelling low-noise amplifier for GNSS and cellular receivers on IHP SG13G2. It covers 0.6 to 5 GHz from one 1.2 V supply (1.08 to 1.32 V, -40 to 125 C) with a 50 ohm input and output. The input is a resistive-feedback common-source stage whose feedback resistor is driven by a source follower on the main drain, so a larger feedback resistor still matches 50 ohm. An auxiliary path senses the input with a common-source device and the main drain with a second follower, and sums them at one node where the input device's noise cancels. A source follower drives the output, and a constant-gm reference with start-up and a two-bit trim biases every gate through RC-filtered lines. Everything is sg13_lv MOS, rppd, rsil and cap_cmim, in hand-written SPICE.

This is revision 2 of the transistor netlist, a schematic signed off at tt, ss_cold, ss_hot and ff_cold. It meets S11, IIP3, supply rejection, power, NF over mismatch, stability bare and in a package, start-up and the function of the whole circuit at every corner. S21 at the band edge and NF at 125 C miss, and so do S21 over mismatch and the branch-share row of the bias. Each miss is listed below and in `signoff/pending`, with the recorded attempts in `runs/attempts/`.

## Block diagram

```
          lna_match                       lna_core
 rfin ─┬─ L1 (Q 10) ─ in ─ Cin ─┬─ x ── M1 ───────────── y ── RD ── vdd
       Cp                       │                        ├─ Cy ── Mf ── f ── RF ── Cfb ──► x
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

The summing node is d, the source of the cascode M2c. M2 sinks its signal current from d, and M3's follower drives Rd3 and Cd3 into d. RL loads s, and the bleed Rbleed carries 3.3 mA of M2's current from vdd straight into d, so that s keeps room for M2c at 1.08 V. The three followers sit in the kit's isolated p-well with their bulk on their source, which raises their gain. One such follower was drawn with the kit's Magic generators, passed KLayout's DRC and matched in netgen with the bulk on the source. The schematic carries each well's junction with the kit's `isolbox` device. Every replica leg of `lna_bias` mixes Iref with a Vgs/R current, whose tempcos cancel, so each leg holds 88 to 96 percent of its tt current at the slow corners.

vss_buf is the ground of the output buffer's sink RsB and is tied to vss on the board. In a package both ground pins must be downbonded to the exposed paddle, because with bond wires of 1 nH on the grounds K falls below 1 near 7 GHz (`doc/failures/package-instability.rst`).

The trim pins are static CMOS levels. Code `10` (trim1 high, trim0 low) is the mid code, at which every figure is taken, with 100 uA of reference current at tt. Each step moves the reference by 7 to 10 percent, rising from `00` to `11`. The trim acts on the Iref part of each leg, which is 38 percent of it. L1 is a lumped inductor with its Q = 10 loss, since the kit has no inductor model.

## Results

All figures are from the schematic netlists (no layout yet), at mid code, from the whole sign-off run recorded in `runs/signoff` (`make record`). Corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 125 C, wcs) and ff_cold (1.32 V, -40 C, bcs). Mismatch rows take 30 fixed-seed samples at tt.

| Figure | Limit | tt | Worst (corner) | Source | Run | Status |
|---|---|---|---|---|---|---|
| S21, 0.6 to 5 GHz | at least 10 dB | 6.67 dB | 5.20 dB (ss_hot) | schematic | runs/signoff | missed |
| NF, 1 to 5 GHz, 290 K source | at most 5.0 dB | 4.47 dB | 5.61 dB (ss_hot) | schematic | runs/signoff | missed |
| S11, 0.6 to 5 GHz | at most -8 dB | -10.69 dB | -8.70 dB (ss_hot) | schematic | runs/signoff | met |
| IIP3, 2.0 and 2.1 GHz at -30 dBm | at least -10 dBm | -8.06 dBm | -9.64 dBm (ss_cold) | schematic | runs/signoff | met |
| Supply rejection, 20 to 500 MHz | at least 10 dB | 16.9 dB | 15.9 dB (ss_hot) | schematic | runs/signoff | met |
| Power, idle, mid code | at most 30 mW (tt) | 23.9 mW | | schematic | runs/signoff | met |
| S21, 0.6 to 6 GHz (stretch) | at least 10 dB | 4.58 dB | 3.16 dB (ss_hot) | schematic | runs/signoff | missed |
| IIP3 (stretch) | at least -5 dBm (tt) | -8.06 dBm | | schematic | runs/signoff | missed |
| Rollett K, 10 MHz to 20 GHz | above 1 | 141 | 124 (ss_hot) | schematic | runs/signoff | met |
| Rollett delta, 10 MHz to 20 GHz | below 1 | 0.995 | 0.997 (ff_cold) | schematic | runs/signoff | met |
| Iref after a supply ramp | at least 50 uA | 100.2 uA | 63.7 uA (ss_cold) | schematic | runs/signoff | met |
| Start-up time | at most 10 us | 5.6 us | 7.2 us (ss_cold) | schematic | runs/signoff | met |
| Gain of a 2 GHz tone, whole circuit from a ramp | at least 10 dB (tt) | 11.66 dB | | schematic | runs/signoff | met |
| The same at every corner | at least 10 dB | 11.66 dB | 10.37 dB (ss_hot) | schematic | runs/signoff | met |
| Output quiet after start-up and after a kick | at most 2 mV | 1.4 uV | 5.9 uV (ss_cold) | schematic | runs/signoff | met |
| NF over 30 mismatch samples | at most 5.0 dB | | 4.58 dB | schematic | runs/signoff | met |
| S21 over 30 mismatch samples | at least 10 dB | | 6.27 dB | schematic | runs/signoff | missed |
| NF at 2 GHz, .noise against the closed form | at most 1.0 dB (tt) | 0.14 dB | | schematic | runs/signoff | met |
| Model S21 at 2 GHz against the transistors | at most 1.0 dB | | | | runs/signoff | not built |

Rows of our own, on the same run:

| Figure | Limit | Worst (corner) | Source | Run | Status |
|---|---|---|---|---|---|
| Least trim step | at least 5 % | 7.33 % (ff_cold) | schematic | runs/signoff | met |
| Greatest trim step | at most 15 % | 9.51 % (ss_hot) | schematic | runs/signoff | met |
| Start-up leg current after settling | at most 1 % of Iref | 2.6e-8 % (ss_hot) | schematic | runs/signoff | met |
| Iref after a 100 us ramp | at least 50 uA | 63.7 uA (ss_cold) | schematic | runs/signoff | met |
| Output 30 to 50 ns after a 1 mV kick | at most 2 mV | 38 pV (ff_cold) | schematic | runs/signoff | met |
| Least current over the two-tone window: M3, Mf, MB, M2c | at least 33 % of the mean | 67.2, 47.7, 40.0, 62.1 % | schematic | runs/signoff | met |
| Mf and MB gate lines below VDD, slow corners | at least 150 mV | 169 and 174 mV (ss_cold) | schematic | runs/signoff | met |
| K and delta in the stated QFN package | K above 1, delta below 1 | 1.135 (ss_hot) and 0.997 (ff_cold) | schematic | runs/signoff | met |
| Output after a kick in the package | at most 2 mV | 38 pV (ff_cold) | schematic | runs/signoff | met |
| Least branch current against tt (M1, M2, M3, Mf, MB), slow corners | at least 90 % | 85.7 % (ss_cold) | schematic | runs/signoff | missed |
| gm/gds of M2 and of M2c, slow corners | at least 5 | 6.9 and 10.9 (ss_hot) | schematic | runs/signoff | met |
| s above the Vdsat of M2 and M2c, slow corners | at least 0 mV | 150 mV (ss_hot) | schematic | runs/signoff | met |
| nfcheck error at 125 C | at most 1.0 dB | 0.23 dB (ss_hot) | schematic | runs/signoff | met |

S21 at 5 GHz is the limit. Node s carries 0.33 pF against 131 ohm (pole 3.7 GHz, GBW_S 25 GHz at tt), most of it the input of MB. MB needs 7 mA and 140 fingers for IIP3, and every follower's sink drop is capped by its line rule at ss_cold. NF is set by M2 (half of F - 1) and RL. The levers of the plan were each tried and kept or dropped on their measured effect. The figures of the kept levers come from `signoff sim` runs at the four corners on copies of the netlist before and after each change, the bulk figure from a scratch run of the core at tt and ss_hot with ideal bias currents, and the dropped ones from `runs/attempts/`:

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

`doc/budget.rst` has the chain stage by stage, the node table, the noise shares at tt and 125 C and the headroom at 1.08 V, and `doc/design_review.rst` has the review findings and what covers each. The crossings of the ranges (ff at 125 C and 1.08 V, ss MOS with bcs passives, ff MOS with wcs passives) are run by `make crossings` and kept in `runs/crossings/`. The 2 GHz gain of the whole circuit misses there at the two hot, low-supply crossings (9.40 and 9.49 dB), as does the branch share at ff MOS with wcs passives. These are listed in `signoff/pending`.

## Getting started

The project needs `signoff`, the sign-off command installed on this kind of machine (`signoff help`). It is the project's sign-off: only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list, which is the state of this version. It also needs ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`, both on the machine image, and tclsh 8.6 with tcllib, which the set-up installs from Debian.

Run the whole IP at tt, from a supply ramp to a 2 GHz tone:

```
make setup sim BENCH=func
```

Pass the tests (the tcltest suites of the measurement code, then the whole sign-off at every corner):

```
make setup check
```

`make sim BENCH=NAME CORNER=NAME` runs one bench at one corner. The benches are `sparam`, `noise`, `iip3`, `psrr`, `func`, `bias`, `package`, `nfcheck`, `op` and `probe`, and the corners `tt`, `ss_cold`, `ss_hot` and `ff_cold`. `make record` rewrites `runs/` from a whole run, and `make crossings` runs the shortest benches at the crossings of the ranges into `runs/crossings/`.

## Benches

| Bench | Kind | Prints |
|---|---|---|
| `sparam` | deck, `sp` from 10 MHz to 20 GHz, 50 ohm ports | s21_min_db, s21_6g_min_db, s11_max_db, k_min, delta_max |
| `noise` | deck, `.noise` from 1 to 5 GHz | nf_max_db, with the 290 K source noise added in closed form |
| `iip3` | deck, two tones, 5 ps step, exact 10 ns window, then `tools/iip3.tcl` | iip3_dbm (worse side), least current of Mf, M3, MB and M2c over the window (mf_min_pct, m3_min_pct, mb_min_pct, m2c_min_pct) |
| `psrr` | deck, two `ac` runs from rfin and from vdd | rejection_min_db |
| `func` | deck, whole IP from a 1 us ramp, idle window, 2 GHz tone, then a kicked run from the operating point | gain_db, power_mw, quiet_mv, iref_ua, settle_us, gate lines, branch currents against tt, gm/gds of M2 and M2c, headroom of s |
| `bias` | deck, all four codes after a 1 us ramp, code 10 after a 100 us ramp | iref per code, step_min_pct, step_max_pct, startup_pct, iref_slow_ua |
| `package` | deck, the IP in a QFN package, `sp` from 10 MHz to 20 GHz, then the kicked run | k_min, delta_max, quiet_kick_mv, with s21_min_db and s11_max_db for information |
| `nfcheck` | Tcl command, .noise at 2 GHz beside the closed form | nf_error_db, each device group's share, alpha_closed |
| `op` | deck, operating point and node impedances | the tables of `doc/budget.rst` |
| `probe` | deck, `ac` from the source and from probe currents at y, d and s | stage gains at 0.6, 2 and 5 GHz, alpha, gm3e, GBW_S, poles of y and s, for `doc/budget.rst` |

Measurement code is Tcl in `tools/`, tested with tcltest in `tests/` (`make test`).

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | one subcircuit a file |
| `benches/` | ngspice decks and the Tcl command bench |
| `signoff/` | `lna.toml`, the locked `lna.limits.toml`, `pending` |
| `tools/` | Tcl measurement code, set-up and check scripts |
| `tests/` | tcltest suites and their cases |
| `doc/` | budget, design review, design-failure notes |
| `runs/` | recorded runs, written by `make record` and `make crossings`, and recorded design attempts |

Not built yet: the layout of lna_core and its extracted runs, the Verilog-A model and its fit, the planted faults of the model and the layout, the datasheet and the IIP3 bias search. They are listed in `signoff/pending`.
