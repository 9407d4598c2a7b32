# kazwideband-lna datasheet

The kazwideband LNA is the first stage of an automotive multi-standard GNSS and cellular receiver on IHP SG13G2. It takes the antenna signal from 0.6 to 5 GHz at 50 ohm and drives a 50 ohm mixer or filter input, from one 1.2 V supply that it shares with the digital baseband. The input is a resistive-feedback common-source stage whose feedback resistor is driven by a source follower on its drain, so a larger feedback resistor still matches 50 ohm. An auxiliary path senses the input and the main drain and sums both at one node, where the noise of the input device cancels. A source follower drives the output, and a constant-gm reference with start-up and a two-bit trim biases every stage.

The IP is delivered as `lna_top` (`spice/lna_top.spice`), which holds the gate inductor and pad shunt (`lna_match`), the drawn RF core (`lna_core`) and the reference (`lna_bias`). The gate inductor L1 (2.0 nH, Q of 10) is a lumped model, because the kit has no inductor. It sits outside the drawn core, so the user must provide it, with a Q of 10 or better at 5 GHz.

Every figure below names the run that made it. We simulate lna_core as Magic extracts it from the drawing, with lna_bias and lna_match as schematics, and call that source "extracted core" here. Signoff's own table marks all of these rows "on the schematic", because two of the three blocks have no layout (the README explains it). Rows that only read the reference are marked "lna_bias schematic".

## Pins

| Pin | Type | Level | Notes |
|---|---|---|---|
| rfin | RF input | no DC path, AC-coupled through L1 and Cin | 50 ohm source, pad shunt Cp 0.49 pF to vss |
| rfout | RF output | no DC path, AC-coupled through Cout (14.9 pF) | 50 ohm load |
| trim1 | digital input, static | CMOS, 0 V or vdd | upper bit of the reference trim |
| trim0 | digital input, static | CMOS, 0 V or vdd | lower bit of the reference trim |
| vdd | supply | 1.08 to 1.32 V, 1.2 V typical | about 20 mA |
| vss | ground | 0 V | every stage except the output sink |
| vss_buf | ground | 0 V | ground of the output buffer's sink RsB |

The trim pins drive NMOS gates in lna_bias and must be held at a static level. Our benches hold them through 1 kohm to vdd or to ground, as a CMOS driver would. They are not meant to change while the amplifier is in use.

vss_buf is tied to vss on the board. In a package both ground pins must be downbonded to the exposed paddle. With 1 nH bond wires on the grounds, K falls below 1 near 7 GHz, as `doc/failures/package-instability.rst` shows. With one 0.3 nH downbond each in the stated QFN package, K stays above 1.078 and |delta| below 0.997 from 10 MHz to 20 GHz at every corner (the package rows below, runs/signoff).

## Operating ranges

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Trim pin high | vdd | | vdd | V |
| Trim pin low | 0 | | 0 | V |

Every device is the kit's thin-oxide sg13_lv MOS, which the kit's process overview ("IHP Open Source PDK", section "SG13G2 Process Node") gives for 1.2 V logic. The kit's own 1.2 V macros are rated for 1.08 to 1.32 V (reference manual of the kit's 1024 x 16 single-port SRAM, section "Operating Conditions"), which is the range we simulate. The kit documents on this machine give no absolute maximum rating for the thin oxide, so none is stated here, and no pin should be driven beyond the supply range above. Passives are rppd, rsil and cap_cmim. The corners are:

| Corner | MOS | Passives | vdd | Temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 C |
| ss_cold | ss | wcs | 1.08 V | -40 C |
| ss_hot | ss | wcs | 1.08 V | 125 C |
| ff_cold | ff | bcs | 1.32 V | -40 C |

## Trim

Code `10` (trim1 high, trim0 low) is the mid code, at which every figure of the specification is taken. It gives 100 uA of reference current at tt. Each code step raises the reference by 7 to 10 percent from `00` to `11`. The trim moves the Iref part of each bias leg, which is 38 percent of it, so the supply current moves by a quarter to a half of each step, as the power column shows.

The table is from `make record-trim` (runs/trim), which runs the `trimcodes` bench of `benches/trim.toml` on the extracted core at each code and corner. Iref and supply power are read at the DC operating point with the code pins set. At code 10 they agree with the transient figures of runs/signoff after a supply ramp (Iref 100.22 against 100.22 uA at tt, power 23.98 against 23.94 mW), and the steps agree with the bias bench's to within 0.05 percentage points. S-parameters are swept linearly in 10 MHz steps from 0.6 to 5 GHz, NF is the noise bench's 290 K closed form from 1 to 5 GHz, and IIP3 is the iip3 bench's two tones at 2.0 and 2.1 GHz at -30 dBm each. The step is from the code below.

| Corner | Code | Iref (uA) | Step (%) | S21 least (dB) | S21 at 2 GHz (dB) | S11 greatest (dB) | NF greatest (dB) | IIP3 (dBm) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 00 | 85.42 | | 1.29 | 9.36 | -8.38 | 6.14 | -7.36 | 22.36 |
| tt | 01 | 92.67 | 8.49 | 1.79 | 9.74 | -8.38 | 5.96 | -7.25 | 23.16 |
| tt | 10 | 100.22 | 8.14 | 2.26 | 10.10 | -8.38 | 5.79 | -7.15 | 23.98 |
| tt | 11 | 108.11 | 7.88 | 2.69 | 10.44 | -8.38 | 5.65 | -7.07 | 24.83 |
| ss_cold | 00 | 54.82 | | 2.73 | 10.87 | -8.93 | 4.81 | -8.62 | 18.23 |
| ss_cold | 01 | 59.20 | 7.98 | 2.96 | 11.04 | -8.93 | 4.74 | -8.58 | 18.59 |
| ss_cold | 10 | 63.74 | 7.68 | 3.17 | 11.20 | -8.92 | 4.68 | -8.56 | 18.95 |
| ss_cold | 11 | 68.50 | 7.46 | 3.37 | 11.35 | -8.91 | 4.62 | -8.58 | 19.32 |
| ss_hot | 00 | 96.12 | | -0.41 | 7.84 | -7.93 | 7.74 | -6.79 | 18.08 |
| ss_hot | 01 | 105.27 | 9.52 | 0.15 | 8.26 | -8.03 | 7.49 | -6.76 | 18.91 |
| ss_hot | 10 | 114.72 | 8.98 | 0.61 | 8.61 | -8.09 | 7.28 | -6.87 | 19.71 |
| ss_hot | 11 | 124.45 | 8.48 | 0.97 | 8.85 | -8.12 | 7.13 | -7.23 | 20.48 |
| ff_cold | 00 | 82.25 | | 1.91 | 9.80 | -7.45 | 5.22 | -7.59 | 27.12 |
| ff_cold | 01 | 88.69 | 7.84 | 2.35 | 10.13 | -7.46 | 5.08 | -7.46 | 27.92 |
| ff_cold | 10 | 95.38 | 7.54 | 2.76 | 10.45 | -7.47 | 4.95 | -7.32 | 28.74 |
| ff_cold | 11 | 102.37 | 7.33 | 3.15 | 10.75 | -7.48 | 4.84 | -7.18 | 29.58 |

Against the mid code, code `11` raises the least S21 by 0.20 to 0.43 dB and lowers NF by 0.06 to 0.15 dB, for 0.37 to 0.85 mW more. No code brings S21 within the specification's limit, nor NF at tt and ss_hot. At ff_cold, code `11` draws 29.6 mW, just under the 30 mW that the specification allows at tt.

Note that the trim sweep reads S21 and S11 at 5 GHz itself, where S21 is least at every corner and S11 greatest at three of the four. The `sparam` bench of runs/signoff sweeps 50 points a decade from 10 MHz, whose last point below 5 GHz is 4.79 GHz, so its band figures leave the band edge out. At code 10 the trim sweep finds S21 0.67 to 0.69 dB lower than runs/signoff at every corner, and S11 up to 1.1 dB higher. At ff_cold S11 reaches -7.47 dB at 5 GHz against the specification's -8 dB, where runs/signoff reports -8.30 dB at 4.79 GHz. NF and IIP3 at code 10 are the same as in runs/signoff.

## Figures

All figures are at code 10, from the whole sign-off run recorded in runs/signoff (its table and values). Min and max are over the corners where the row is held, with the corner in parentheses, and typ is tt. Mismatch rows take 30 fixed-seed samples at tt, so their min and max are over the samples.

Rows of the specification:

| Figure | Condition | Min | Typ | Max | Limit | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| S21 | least from 0.6 to 5 GHz, 50 ohm ports | 1.29 dB (ss_hot) | 2.93 dB | 3.86 dB (ss_cold) | at least 10 dB | missed, out of reach | extracted core | runs/signoff |
| NF | greatest from 1 to 5 GHz, .noise, 290 K source | 4.68 dB (ss_cold) | 5.79 dB | 7.28 dB (ss_hot) | at most 5.0 dB | missed at tt and ss_hot, out of reach | extracted core | runs/signoff |
| S11 | greatest from 0.6 to 5 GHz | -10.05 dB (ss_cold) | -9.39 dB | -8.09 dB (ss_hot) | at most -8 dB | met in runs/signoff, missed at ff_cold at 5 GHz (-7.47 dB, runs/trim and runs/curves) | extracted core | runs/signoff, runs/trim, runs/curves |
| IIP3 | tones at 2.0 and 2.1 GHz, -30 dBm each, worse side | -8.56 dBm (ss_cold) | -7.15 dBm | -6.87 dBm (ss_hot) | at least -10 dBm | met | extracted core | runs/signoff |
| Supply rejection | S21 at 2 GHz minus the gain from vdd to rfout, least from 20 to 500 MHz | 14.23 dB (ss_hot) | 15.43 dB | 16.32 dB (ss_cold) | at least 10 dB | met | extracted core | runs/signoff |
| Power | idle, from a transient after a supply ramp, tt | | 23.94 mW | | at most 30 mW (tt) | met | extracted core | runs/signoff |
| S21 to 6 GHz (stretch) | least from 0.6 to 6 GHz | -2.16 dB (ss_hot) | -0.42 dB | 0.37 dB (ss_cold) | at least 10 dB | missed | extracted core | runs/signoff |
| IIP3 (stretch) | as IIP3, tt | | -7.15 dBm | | at least -5 dBm (tt) | missed | extracted core | runs/signoff |
| Rollett K | least from 10 MHz to 20 GHz | 182 (ss_cold) | 207 | 243 (ff_cold) | above 1 | met | extracted core | runs/signoff |
| Rollett \|delta\| | greatest from 10 MHz to 20 GHz | 0.992 (ss_hot) | 0.995 | 0.997 (ff_cold) | below 1 | met | extracted core | runs/signoff |
| Iref after a supply ramp | ramp from 0 V in 1 us | 63.7 uA (ss_cold) | 100.2 uA | 114.7 uA (ss_hot) | at least 50 uA | met | lna_bias schematic | runs/signoff |
| Start-up time | from vdd at 90 % until the supply current stays within 5 % | 4.36 us (ff_cold) | 5.71 us | 7.32 us (ss_cold) | at most 10 us | met | extracted core | runs/signoff |
| Function, tt | gain of a 2 GHz tone after start-up, whole circuit | | 10.08 dB | | at least 10 dB (tt) | met | extracted core | runs/signoff |
| Function, every corner | the same | 8.55 dB (ss_hot) | 10.08 dB | 11.15 dB (ss_cold) | at least 10 dB | missed at ss_hot | extracted core | runs/signoff |
| Output quiet | peak-to-peak with no input after start-up and after a kick | 0.00011 mV (ff_cold) | 0.0016 mV | 0.0062 mV (ss_cold) | at most 2 mV | met | extracted core | runs/signoff |
| NF, mismatch | as NF, 30 samples at tt | 5.65 dB | | 6.08 dB | at most 5.0 dB | missed in every sample | extracted core | runs/signoff |
| S21, mismatch | as S21, 30 samples at tt | 2.19 dB | | 3.32 dB | at least 10 dB | missed in every sample, out of reach | extracted core | runs/signoff |
| Noise budget | NF at 2 GHz from .noise against the closed form, tt | | 0.33 dB | | at most 1.0 dB | met | extracted core | runs/signoff |
| Model S21 | model against the transistors at 2 GHz, fitted at the same corner | 0.010 dB (tt) | 0.010 dB | 0.032 dB (ss_cold) | at most 1.0 dB | met | model against extracted core | runs/signoff |

Rows of our own:

| Figure | Condition | Min | Typ | Max | Limit | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Least trim step | Iref between neighbouring codes, 00 to 11 | 7.33 % (ff_cold) | 7.87 % | 8.44 % (ss_hot) | at least 5 % | met | lna_bias schematic | runs/signoff |
| Greatest trim step | the same | 7.83 % (ff_cold) | 8.48 % | 9.51 % (ss_hot) | at most 15 % | met | lna_bias schematic | runs/signoff |
| Start-up leg | its current after settling, share of Iref | 6.5e-15 % (ss_cold) | 4.5e-10 % | 2.6e-8 % (ss_hot) | at most 1 % | met | lna_bias schematic | runs/signoff |
| Iref after a slow ramp | ramp from 0 V in 100 us | 63.7 uA (ss_cold) | 100.1 uA | 114.6 uA (ss_hot) | at least 50 uA | met | lna_bias schematic | runs/signoff |
| M3 current floor | least over the two-tone window, share of its mean | 72.4 % (ss_cold) | 76.6 % | 80.1 % (ss_hot) | at least 33 % | met | extracted core | runs/signoff |
| Mf current floor | the same | 55.0 % (ss_cold) | 60.7 % | 65.5 % (ss_hot) | at least 33 % | met | extracted core | runs/signoff |
| MB current floor | the same | 49.2 % (ss_cold) | 58.1 % | 64.1 % (ss_hot) | at least 33 % | met | extracted core | runs/signoff |
| M2c current floor | the same | 63.7 % (ff_cold) | 67.4 % | 72.9 % (ss_hot) | at least 33 % | met | extracted core | runs/signoff |
| Quiet after a kick | output peak-to-peak 30 to 50 ns after a 1 mV kick | 3.5e-8 mV (ss_hot) | 3.5e-7 mV | 3.9e-7 mV (ff_cold) | at most 2 mV | met | extracted core | runs/signoff |
| Mf line headroom | vdd less the Mf gate line, ss_cold and ss_hot | 169.4 mV (ss_cold) | | 227.3 mV (ss_hot) | at least 150 mV | met | extracted core | runs/signoff |
| MB line headroom | vdd less the MB gate line, ss_cold and ss_hot | 174.2 mV (ss_cold) | | 232.4 mV (ss_hot) | at least 150 mV | met | extracted core | runs/signoff |
| K in the package | least from 10 MHz to 20 GHz, stated QFN | 1.078 (ff_cold) | 1.080 | 1.082 (ss_cold) | above 1 | met | extracted core | runs/signoff |
| \|delta\| in the package | greatest from 10 MHz to 20 GHz, stated QFN | 0.992 (ss_hot) | 0.995 | 0.997 (ff_cold) | below 1 | met | extracted core | runs/signoff |
| Quiet after a kick in the package | as above, in the stated QFN | 5.1e-8 mV (ss_hot) | 6.8e-8 mV | 5.9e-5 mV (ss_cold) | at most 2 mV | met | extracted core | runs/signoff |
| Branch share | least idle current of M1, M2, M3, Mf and MB against tt, ss_cold and ss_hot | 85.6 % (ss_cold) | | 87.9 % (ss_hot) | at least 90 % | missed | extracted core | runs/signoff |
| M2 gm/gds | idle, ss_cold and ss_hot | 6.90 (ss_hot) | | 10.25 (ss_cold) | at least 5 | met | extracted core | runs/signoff |
| M2c gm/gds | idle, ss_cold and ss_hot | 10.85 (ss_hot) | | 16.88 (ss_cold) | at least 5 | met | extracted core | runs/signoff |
| Headroom of s | V(s) less the Vdsat of M2 and M2c, ss_cold and ss_hot | 146.4 mV (ss_hot) | | 256 mV (ss_cold) | at least 0 mV | met | extracted core | runs/signoff |
| Noise budget at 125 C | as the noise budget, ss_hot | | | 0.55 dB (ss_hot) | at most 1.0 dB | met | extracted core | runs/signoff |
| Model S21 over the band | greatest difference from 0.6 to 5 GHz | 0.16 dB (ss_hot) | 0.19 dB | 0.22 dB (ff_cold) | at most 1.0 dB | met | model against extracted core | runs/signoff |
| Model S11 over the band | greatest difference from 0.6 to 5 GHz | 0.01 dB (tt) | 0.01 dB | 0.09 dB (ss_hot) | at most 1.0 dB | met | model against extracted core | runs/signoff |
| Model NF over the band | greatest difference from 1 to 5 GHz | 0.22 dB (ff_cold) | 0.25 dB | 0.29 dB (ss_hot) | at most 0.5 dB | met | model against extracted core | runs/signoff |
| Model IIP3 | the model's own two-tone run against the transistors', 2.0 and 2.1 GHz | 0.14 dB (ff_cold) | 0.14 dB | 0.18 dB (ss_cold) | at most 0.5 dB | met | model against extracted core | runs/signoff |

The missed rows and their recorded attempts are listed in `signoff/pending` and in the README. S21, NF and the S21 mismatch row are held out of reach by three recorded attempts each. The drawing's wiring and device parasitics cost most of the gain at 5 GHz, and `doc/budget.rst` gives the chain stage by stage.

## Model

`model/lna.va` is a Verilog-A two-port (`lna_model(rfin, rfout, gnd)`) with the input ladder, a cubic transconductance, three RC shaping nodes, a Thevenin output and input-referred noise. `make model` compiles it with OpenVAF into `build/model/lna.osdi`. The `model` bench fits it to the extracted core at each corner and writes the card `lna_model.mod` into its run folder.

| Corner | S21 at 2 GHz, error | S21, 0.6 to 5 GHz, greatest error | S11, 0.6 to 5 GHz, greatest error | NF, 1 to 5 GHz, greatest error | IIP3 error at 2 GHz | Run |
|---|---|---|---|---|---|---|
| tt | 0.010 dB | 0.19 dB | 0.01 dB | 0.25 dB | 0.14 dB | runs/signoff, runs/model |
| ss_cold | 0.032 dB | 0.20 dB | 0.08 dB | 0.23 dB | 0.18 dB | runs/signoff, runs/model |
| ss_hot | 0.027 dB | 0.16 dB | 0.09 dB | 0.29 dB | 0.15 dB | runs/signoff, runs/model |
| ff_cold | 0.013 dB | 0.22 dB | 0.04 dB | 0.22 dB | 0.14 dB | runs/signoff, runs/model |

The specification's limit is 1.0 dB on the S21 error at 2 GHz at every corner (row model_s21), and every corner meets it. The other four columns are rows of our own (model_s21_band and model_s11_band at most 1.0 dB, model_nf_band and model_iip3 at most 0.5 dB), all met. The fitted cards of that run are kept in runs/model as `CORNER.mod`, with the curves they were fitted on. The output network (rout and cout) follows S22 only to about 0.5 dB near 0.6 GHz, and no row reads S22.

The cubic term is set from the transistors' IIP3 at 2.0 and 2.1 GHz and sits at the input node, so the model's IIP3 moves with frequency only as the input ladder does. Against the transistors at 1, 2 and 4 GHz with tones 10 MHz apart (runs/iip3-sweep), it reads 0.4 to 0.8 dB high at 1 GHz and 1.6 to 2.0 dB low at 4 GHz. Its IIP3 sweep is therefore close near 2 GHz and pessimistic above. At 1 GHz and ss_cold the transistors give -9.88 dBm, within 0.12 dB of the -10 dBm that the specification holds at 2 GHz.

### Using the model

The model runs in a plain ngspice netlist. The card of a corner comes from that corner's model run, and `pre_osdi` must load the compiled model before the circuit is read. For example, S-parameters from 0.1 to 10 GHz, run with `ngspice -b` from the project's root with the card copied beside the deck:

```
* LNA as its fitted model: S-parameters from 0.1 to 10 GHz

.include lna_model.mod

n1 rfin rfout 0 lna_fit

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
pre_osdi build/model/lna.osdi
sp lin 100 0.1g 10g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
meas sp s21_2g_db find s21_db at=2e9
meas sp s11_2g_db find s11_db at=2e9
.endc
.end
```

With the tt card of runs/model (`runs/model/tt.mod`) this deck prints an S21 of 10.09 dB at 2 GHz, against 10.10 dB for the transistors in runs/curves. The model has no supply or trim pins. It stands for the IP at code 10 at the corner of its card, and takes no bias, start-up or supply rejection into account.

## Plots

`make datasheet` draws these with gnuplot (`tools/plots.tcl`) from the recorded runs named under each. The dotted lines are the specification's limits.

![S21 and S11 against frequency](plots/s21_s11.png)

S21 and S11 of lna_top at code 10 with the extracted core, from 0.1 to 10 GHz at the four corners, with the band from 0.6 to 5 GHz shaded (runs/curves, made by `make record-curves`). Gain peaks near 0.6 GHz and falls toward 5 GHz, where the poles of nodes y and s sit.

![NF against frequency](plots/nf.png)

NF against a 290 K source from 0.6 to 6 GHz, at code 10 with the extracted core (runs/curves). NF rises as the gain falls, and crosses 5 dB near 4.2 GHz at tt.

![IIP3 against frequency](plots/iip3.png)

IIP3 of the fitted model at each corner from 0.6 to 6 GHz (runs/iip3-sweep, two tones 10 MHz apart at -30 dBm each), with the transistors' figures at 1, 2 and 4 GHz at tt and ss_cold as points (the same folder, tones also 10 MHz apart). With the closer tones the transistors read -6.85 dBm at 2 GHz at tt, against -7.15 dBm for the IIP3 row's tones at 2.0 and 2.1 GHz. Note that the model's cubic term is fitted at 2 GHz only, so it departs from the transistors away from it. At 1 GHz the model reads 0.4 dB (tt) and 0.8 dB (ss_cold) above the transistors, and at 4 GHz 1.6 and 2.0 dB below them. The transistors give -9.88 dBm at 1 GHz at ss_cold, close to the -10 dBm that the specification sets at 2 GHz.
