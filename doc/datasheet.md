# kazwideband-lna datasheet

The kazwideband LNA is the first stage of an automotive multi-standard GNSS and cellular receiver on IHP SG13G2. It takes the antenna signal from 0.6 to 5 GHz at 50 ohm and drives a 50 ohm mixer or filter input, from one 1.2 V supply that it shares with the digital baseband. The input is a resistive-feedback common-source stage whose feedback resistor is driven by a source follower on its drain, so a larger feedback resistor still matches 50 ohm. An auxiliary path senses the input and the main drain and sums both at one node, where the noise of the input device cancels. A source follower drives the output, and a constant-gm reference with start-up and a two-bit trim biases every stage.

The IP is delivered as `lna_top` (`spice/lna_top.spice`), which holds the gate inductor and pad shunt (`lna_match`), the drawn RF core (`lna_core`) and the reference (`lna_bias`). The gate inductor L1 (1.90 nH) is a lumped model, because the kit has no inductor. It sits outside the drawn core, so the user must provide it with a Q of 10 at 5 GHz (5.97 ohm of series loss). That loss is part of the input match, so an inductor of higher Q detunes it, and at a Q of 20 S11 fails at ff_cold.

Every figure below names the run that made it. We simulate lna_core as Magic extracts it from the drawing, with lna_bias and lna_match as schematics, and call that source "extracted core" here. Signoff's own table marks all of these rows "on the schematic", because two of the three blocks have no layout (the README explains it). Rows that only read the reference are marked "lna_bias schematic".

## Pins

| Pin | Type | Level | Notes |
|---|---|---|---|
| rfin | RF input | no DC path, AC-coupled through L1 and Cin | 50 ohm source, pad shunt Cp 0.42 pF to vss |
| rfout | RF output | no DC path, AC-coupled through Cout (14.9 pF) | 50 ohm load |
| trim1 | digital input, static | CMOS, 0 V or vdd | upper bit of the reference trim |
| trim0 | digital input, static | CMOS, 0 V or vdd | lower bit of the reference trim |
| vdd | supply | 1.08 to 1.32 V, 1.2 V typical | about 22 mA |
| vss | ground | 0 V | every stage except the output sink |
| vss_buf | ground | 0 V | ground of the output buffer's sink RsB |

The trim pins drive NMOS gates in lna_bias and must be held at a static level. Our benches hold them through 1 kohm to vdd or to ground, as a CMOS driver would. They are not meant to change while the amplifier is in use.

vss_buf is tied to vss on the board. In a package both ground pins must be downbonded to the exposed paddle with at most 0.3 nH each (about 0.5 mm of 25 um gold wire). In the stated QFN package, with 1 nH supply and output bond wires and those downbonds, the IP keeps 6.67 dB (ss_hot) to 8.63 dB (ss_cold) of gain at 2 GHz, S11 at most -8.52 dB and K above 1.078 from 10 MHz to 20 GHz at every corner (the package rows below, runs/signoff). The downbonds degenerate M1, M2 and the decoupling's return, which costs 2.2 to 2.9 dB of the bare gain. Longer downbonds cost match and stability: on the netlist before the redraw, scratch runs gave S11 above -8 dB with 0.4 nH and K of 0.89 at ss_cold with 0.5 nH (not recorded).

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

Code `10` (trim1 high, trim0 low) is the mid code, at which every figure of the specification is taken. It gives 100 uA of reference current at tt. Each code step raises the reference by 7 to 10 percent from `00` to `11`. The trim moves the Iref part of each bias leg, which is 30 to 34 percent of it, so the supply current moves by a quarter to a half of each step, as the power column shows.

The table is from `make record-trim` (runs/trim), which runs the `trimcodes` bench of `benches/trim.toml` on the extracted core at each code and corner. Iref and supply power are read at the DC operating point with the code pins set. At code 10 they agree with the transient figures of runs/signoff after a supply ramp (Iref 100.24 against 100.24 uA at tt, power 26.89 against 26.87 mW), and the steps agree with the bias bench's to within 0.05 percentage points. S-parameters are swept linearly in 10 MHz steps from 0.6 to 5 GHz, NF is the noise bench's 290 K closed form from 1 to 5 GHz, and IIP3 is the iip3 bench's two tones at 2.0 and 2.1 GHz at -30 dBm each. The step is from the code below.

| Corner | Code | Iref (uA) | Step (%) | S21 least (dB) | S21 at 2 GHz (dB) | S11 greatest (dB) | NF greatest (dB) | IIP3 (dBm) | Power (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 00 | 85.45 |  | 2.38 | 9.58 | -9.70 | 5.55 | -7.42 | 25.24 |
| tt | 01 | 92.70 | 8.48 | 2.82 | 9.93 | -9.74 | 5.40 | -7.32 | 26.05 |
| tt | 10 | 100.24 | 8.14 | 3.23 | 10.25 | -9.77 | 5.27 | -7.23 | 26.89 |
| tt | 11 | 108.14 | 7.88 | 3.62 | 10.56 | -9.81 | 5.15 | -7.15 | 27.74 |
| ss_cold | 00 | 52.45 |  | 3.97 | 11.25 | -10.48 | 4.26 | -8.79 | 20.80 |
| ss_cold | 01 | 56.72 | 8.15 | 4.16 | 11.39 | -10.49 | 4.21 | -8.78 | 21.15 |
| ss_cold | 10 | 61.16 | 7.83 | 4.33 | 11.52 | -10.51 | 4.16 | -8.79 | 21.49 |
| ss_cold | 11 | 65.81 | 7.59 | 4.49 | 11.64 | -10.53 | 4.12 | -8.86 | 21.84 |
| ss_hot | 00 | 103.85 |  | 0.91 | 8.29 | -8.76 | 6.97 | -6.88 | 20.84 |
| ss_hot | 01 | 113.28 | 9.08 | 1.37 | 8.65 | -8.89 | 6.77 | -6.92 | 21.66 |
| ss_hot | 10 | 122.96 | 8.55 | 1.75 | 8.93 | -8.96 | 6.62 | -7.10 | 22.44 |
| ss_hot | 11 | 132.76 | 7.97 | 2.04 | 9.11 | -8.97 | 6.50 | -7.53 | 23.18 |
| ff_cold | 00 | 77.35 |  | 2.80 | 9.83 | -8.62 | 4.74 | -7.67 | 30.13 |
| ff_cold | 01 | 83.59 | 8.05 | 3.19 | 10.13 | -8.66 | 4.62 | -7.55 | 30.92 |
| ff_cold | 10 | 90.06 | 7.74 | 3.56 | 10.42 | -8.70 | 4.52 | -7.42 | 31.73 |
| ff_cold | 11 | 96.83 | 7.52 | 3.91 | 10.69 | -8.74 | 4.43 | -7.28 | 32.56 |

Against the mid code, code `11` raises the least S21 by 0.16 to 0.39 dB and lowers NF by 0.04 to 0.12 dB, for 0.35 to 0.85 mW more. No code brings S21 within the specification's limit, nor NF at tt and ss_hot, and every code keeps S11 under -8 dB. At ff_cold the IP draws 31.7 mW at code 10 and 32.6 mW at code `11`, above the 30 mW that the specification sets at tt only. At tt code `11` draws 27.7 mW.

The trim sweep and the `sparam` bench of runs/signoff both hold 0.6 and 5 GHz as points, and at code 10 they agree on S21, S11, NF and IIP3 within 0.01 dB.

## Figures

All figures are at code 10, from the whole sign-off run recorded in runs/signoff (its table and values). Min and max are over the corners where the row is held, with the corner in parentheses, and typ is tt. Mismatch rows take 30 fixed-seed samples at tt, so their min and max are over the samples.

Rows of the specification:

| Figure | Condition | Min | Typ | Max | Limit | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| S21 | least from 0.6 to 5 GHz, 50 ohm ports | 1.75 dB (ss_hot) | 3.23 dB | 4.33 dB (ss_cold) | at least 10 dB | missed, out of reach | extracted core | runs/signoff |
| NF | greatest from 1 to 5 GHz, .noise, 290 K source | 4.16 dB (ss_cold) | 5.27 dB | 6.62 dB (ss_hot) | at most 5.0 dB | missed at tt and ss_hot, out of reach | extracted core | runs/signoff |
| S11 | greatest from 0.6 to 5 GHz | -10.51 dB (ss_cold) | -9.77 dB | -8.70 dB (ff_cold) | at most -8 dB | met | extracted core | runs/signoff |
| IIP3 | tones at 2.0 and 2.1 GHz, -30 dBm each, worse side | -8.79 dBm (ss_cold) | -7.23 dBm | -7.10 dBm (ss_hot) | at least -10 dBm | met | extracted core | runs/signoff |
| Supply rejection | S21 at 2 GHz minus the gain from vdd to rfout, least from 20 to 500 MHz | 14.40 dB (ss_hot) | 15.44 dB | 16.53 dB (ss_cold) | at least 10 dB | met | extracted core | runs/signoff |
| Power | idle, from a transient after a supply ramp, tt | | 26.87 mW | | at most 30 mW (tt) | met | extracted core | runs/signoff |
| S21 to 6 GHz (stretch) | least from 0.6 to 6 GHz | -1.36 dB (ss_hot) | 0.15 dB | 1.15 dB (ss_cold) | at least 10 dB | missed | extracted core | runs/signoff |
| IIP3 (stretch) | as IIP3, tt | | -7.23 dBm | | at least -5 dBm (tt) | missed | extracted core | runs/signoff |
| Rollett K | least from 10 MHz to 20 GHz | 162 (ss_cold) | 192 | 234 (ff_cold) | above 1 | met | extracted core | runs/signoff |
| Rollett \|delta\| | greatest from 10 MHz to 20 GHz | 0.996 (ss_hot) | 0.997 | 0.999 (ff_cold) | below 1 | met | extracted core | runs/signoff |
| Iref after a supply ramp | ramp from 0 V in 1 us | 61.2 uA (ss_cold) | 100.2 uA | 123.0 uA (ss_hot) | at least 50 uA | met | lna_bias schematic | runs/signoff |
| Start-up time | from vdd at 90 % until the supply current stays within 5 % | 3.64 us (ff_cold) | 4.86 us | 6.37 us (ss_cold) | at most 10 us | met | extracted core | runs/signoff |
| Function, tt | gain of a 2 GHz tone after start-up, whole circuit | | 10.23 dB | | at least 10 dB (tt) | met | extracted core | runs/signoff |
| Function, every corner | the same | 8.89 dB (ss_hot) | 10.23 dB | 11.49 dB (ss_cold) | at least 10 dB | missed at ss_hot | extracted core | runs/signoff |
| Output quiet | peak-to-peak with no input after start-up and after a kick | 0.00007 mV (ff_cold) | 0.00045 mV | 0.00373 mV (ss_cold) | at most 2 mV | met | extracted core | runs/signoff |
| NF, mismatch | as NF, 30 samples at tt | 5.04 dB | | 5.55 dB | at most 5.0 dB | missed in every sample | extracted core | runs/signoff |
| S21, mismatch | as S21, 30 samples at tt | 2.43 dB | | 3.92 dB | at least 10 dB | missed in every sample, out of reach | extracted core | runs/signoff |
| Noise budget | NF at 2 GHz from .noise against the closed form, tt | | 0.28 dB | | at most 1.0 dB | met | extracted core | runs/signoff |
| Model S21 | model against the transistors at 2 GHz, fitted at the same corner | 0.050 dB (ss_hot) | 0.055 dB | 0.099 dB (ss_cold) | at most 1.0 dB | met | model against extracted core | runs/signoff |

Rows of our own:

| Figure | Condition | Min | Typ | Max | Limit | Status | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Least trim step | Iref between neighbouring codes, 00 to 11 | 7.52 % (ff_cold) | 7.87 % | 7.89 % (ss_hot) | at least 5 % | met | lna_bias schematic | runs/signoff |
| Greatest trim step | the same | 8.05 % (ff_cold) | 8.48 % | 9.06 % (ss_hot) | at most 15 % | met | lna_bias schematic | runs/signoff |
| Start-up leg | its current after settling, share of Iref | 7.8e-15 % (ss_cold) | 4.5e-10 % | 1.8e-8 % (ss_hot) | at most 1 % | met | lna_bias schematic | runs/signoff |
| Iref after a slow ramp | ramp from 0 V in 100 us | 61.1 uA (ss_cold) | 100.1 uA | 122.8 uA (ss_hot) | at least 50 uA | met | lna_bias schematic | runs/signoff |
| M3 current floor | least over the two-tone window, share of its mean | 76.7 % (ss_cold) | 80.2 % | 83.3 % (ss_hot) | at least 33 % | met | extracted core | runs/signoff |
| Mf current floor | the same | 53.9 % (ss_cold) | 59.6 % | 64.7 % (ss_hot) | at least 33 % | met | extracted core | runs/signoff |
| MB current floor | the same | 47.9 % (ss_cold) | 57.3 % | 63.4 % (ss_hot) | at least 33 % | met | extracted core | runs/signoff |
| M2c current floor | the same | 63.0 % (ff_cold) | 67.2 % | 73.1 % (ss_hot) | at least 33 % | met | extracted core | runs/signoff |
| Quiet after a kick | output peak-to-peak 30 to 50 ns after a 1 mV kick | 1.2e-7 mV (ss_hot) | 2.0e-7 mV | 2.1e-7 mV (ss_cold) | at most 2 mV | met | extracted core | runs/signoff |
| Mf line headroom | vdd less the Mf gate line, ss_cold and ss_hot | 167.4 mV (ss_cold) | | 221.1 mV (ss_hot) | at least 150 mV | met | extracted core | runs/signoff |
| MB line headroom | vdd less the MB gate line, ss_cold and ss_hot | 169.3 mV (ss_cold) | | 223.2 mV (ss_hot) | at least 150 mV | met | extracted core | runs/signoff |
| K in the package | least from 10 MHz to 20 GHz, stated QFN | 1.079 (ff_cold) | 1.081 | 1.082 (ss_cold) | above 1 | met | extracted core | runs/signoff |
| \|delta\| in the package | greatest from 10 MHz to 20 GHz, stated QFN | 0.996 (ss_hot) | 0.997 | 0.998 (ff_cold) | below 1 | met | extracted core | runs/signoff |
| Quiet after a kick in the package | as above, in the stated QFN | 4.4e-8 mV (ss_hot) | 5.7e-8 mV | 1.9e-5 mV (ss_cold) | at most 2 mV | met | extracted core | runs/signoff |
| S21 at 2 GHz in the package | stated QFN, 0.3 nH ground downbonds | 6.67 dB (ss_hot) | 7.53 dB | 8.63 dB (ss_cold) | at least 6.5 dB | met | extracted core | runs/signoff |
| S11 in the package | greatest from 0.6 to 5 GHz, stated QFN | -10.36 dB (ff_cold) | -9.68 dB | -8.52 dB (ss_hot) | at most -8 dB | met | extracted core | runs/signoff |
| Branch share | least idle current of M1, M2, M3, Mf and MB against tt, ss_cold and ss_hot | 86.2 % (ss_cold) | | 88.3 % (ss_hot) | at least 90 % | missed, recorded out of reach | extracted core | runs/signoff |
| M2 gm/gds | idle, ss_cold and ss_hot | 7.00 (ss_hot) | | 9.89 (ss_cold) | at least 5 | met | extracted core | runs/signoff |
| M2c gm/gds | idle, ss_cold and ss_hot | 10.54 (ss_hot) | | 16.45 (ss_cold) | at least 5 | met | extracted core | runs/signoff |
| Headroom of s | V(s) less the Vdsat of M2 and M2c, ss_cold and ss_hot | 133.1 mV (ss_hot) | | 231.3 mV (ss_cold) | at least 0 mV | met | extracted core | runs/signoff |
| Noise budget at 125 C | as the noise budget, ss_hot | | | 0.46 dB (ss_hot) | at most 1.0 dB | met | extracted core | runs/signoff |
| Model S21 over the band | greatest difference from 0.6 to 5 GHz | 0.24 dB (ss_hot) | 0.28 dB | 0.32 dB (ff_cold) | at most 1.0 dB | met | model against extracted core | runs/signoff |
| Model S11 over the band | greatest difference from 0.6 to 5 GHz | 0.31 dB (ss_hot) | 0.47 dB | 0.72 dB (ss_cold) | at most 1.0 dB | met | model against extracted core | runs/signoff |
| Model NF over the band | greatest difference from 1 to 5 GHz | 0.15 dB (ss_cold) | 0.18 dB | 0.19 dB (ss_hot) | at most 0.5 dB | met | model against extracted core | runs/signoff |
| Model IIP3 | the model's own two-tone run against the transistors', 2.0 and 2.1 GHz | 0.14 dB (ff_cold) | 0.15 dB | 0.19 dB (ss_cold) | at most 0.5 dB | met | model against extracted core | runs/signoff |

The missed rows and their recorded attempts are listed in `signoff/pending` and in the README. S21, NF and the S21 mismatch row are held out of reach by three recorded attempts each. The drawing's wiring and device parasitics cost most of the gain at 5 GHz, and `doc/budget.rst` gives the chain stage by stage.

## Model

`model/lna.va` is a Verilog-A two-port (`lna_model(rfin, rfout, gnd)`) with the input ladder, a cubic transconductance, three RC shaping nodes, a Thevenin output and input-referred noise. `make model` compiles it with OpenVAF into `build/model/lna.osdi`. The `model` bench fits it to the extracted core at each corner and writes the card `lna_model.mod` into its run folder.

| Corner | S21 at 2 GHz, error | S21, 0.6 to 5 GHz, greatest error | S11, 0.6 to 5 GHz, greatest error | NF, 1 to 5 GHz, greatest error | IIP3 error at 2 GHz | Run |
|---|---|---|---|---|---|---|
| tt | 0.055 dB | 0.28 dB | 0.47 dB | 0.18 dB | 0.15 dB | runs/signoff, runs/model |
| ss_cold | 0.099 dB | 0.25 dB | 0.72 dB | 0.15 dB | 0.19 dB | runs/signoff, runs/model |
| ss_hot | 0.050 dB | 0.24 dB | 0.31 dB | 0.19 dB | 0.15 dB | runs/signoff, runs/model |
| ff_cold | 0.076 dB | 0.32 dB | 0.53 dB | 0.18 dB | 0.14 dB | runs/signoff, runs/model |

The specification's limit is 1.0 dB on the S21 error at 2 GHz at every corner (row model_s21), and every corner meets it. The other four columns are rows of our own (model_s21_band and model_s11_band at most 1.0 dB, model_nf_band and model_iip3 at most 0.5 dB), all met. The fitted cards of that run are kept in runs/model as `CORNER.mod`, with the curves they were fitted on. The output network (rout and cout) follows S22 only to about 0.5 dB near 0.6 GHz, and no row reads S22.

The cubic term is set from the transistors' IIP3 at 2.0 and 2.1 GHz and sits at the input node, so the model's IIP3 moves with frequency only as the input ladder does. Against the transistors at 1, 2 and 4 GHz with tones 10 MHz apart (runs/iip3-sweep), it reads 0.3 to 0.9 dB high at 1 GHz and 2.0 to 2.5 dB low at 4 GHz. Its IIP3 sweep is therefore close near 2 GHz and pessimistic above. At 1 GHz and ss_cold the transistors give -9.87 dBm, within 0.13 dB of the -10 dBm that the specification holds at 2 GHz.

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

With the tt card of runs/model (`runs/model/tt.mod`) this deck prints an S21 of 10.20 dB at 2 GHz, against 10.25 dB for the transistors in runs/curves. The model has no supply or trim pins. It stands for the IP at code 10 at the corner of its card, and takes no bias, start-up or supply rejection into account.

## Plots

`make datasheet` draws these with gnuplot (`tools/plots.tcl`) from the recorded runs named under each. The dotted lines are the specification's limits.

![S21 and S11 against frequency](plots/s21_s11.png)

S21 and S11 of lna_top at code 10 with the extracted core, from 0.1 to 10 GHz at the four corners, with the band from 0.6 to 5 GHz shaded (runs/curves, made by `make record-curves`). Gain peaks near 0.7 GHz and falls toward 5 GHz, where the poles of nodes y and s sit.

![NF against frequency](plots/nf.png)

NF against a 290 K source from 0.6 to 6 GHz, at code 10 with the extracted core (runs/curves). NF rises as the gain falls, and crosses 5 dB near 4.7 GHz at tt.

![IIP3 against frequency](plots/iip3.png)

IIP3 of the fitted model at each corner from 0.6 to 6 GHz (runs/iip3-sweep, two tones 10 MHz apart at -30 dBm each), with the transistors' figures at 1, 2 and 4 GHz at tt and ss_cold as points (the same folder, tones also 10 MHz apart). With the closer tones the transistors read -6.89 dBm at 2 GHz at tt, against -7.23 dBm for the IIP3 row's tones at 2.0 and 2.1 GHz. Note that the model's cubic term is fitted at 2 GHz only, so it departs from the transistors away from it. At 1 GHz the model reads 0.3 dB (tt) and 0.9 dB (ss_cold) above the transistors, and at 4 GHz 2.0 and 2.5 dB below them. The transistors give -9.87 dBm at 1 GHz at ss_cold, close to the -10 dBm that the specification sets at 2 GHz.
