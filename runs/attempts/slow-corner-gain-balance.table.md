# slow-corner-gain-balance

RL at 200 ohm (two 400 ohm units) and a 240 ohm bleed, with three replica legs remixed. vb_cas takes 80 percent of its current from pgate, so d rises with temperature: M2 leaves the edge of saturation at ss_hot (gm/gds 9.5) and enters triode at ss_cold (gm/gds 5.2), which holds the gain at ss_cold while RL lifts the rest. vb_in takes its whole current from vt_mirror, so M2 carries less at ss MOS with bcs passives and 125 C and s keeps 28 mV above the two Vdsat there. vb_buf takes 42 percent from pgate at 103 uA, which lifts MB at 125 C with its line 153 mV under VDD at ss MOS with bcs passives and -40 C.

On the schematic core the 2 GHz gain of the whole circuit at ss_hot rises by 1.12 dB to 11.59 dB, and the gain now spans 11.59 to 12.88 dB over the four corners, against 10.47 to 12.98 dB. IIP3 stays met at every corner (-9.69 dBm at ss_cold, better than the landed -9.76), NF at tt moves by 0.007 dB, and every row named in the tables below holds. The package, though, does not: S11 in the stated QFN package at ss_hot rises from -8.63 to -7.65 dB at 3.6 GHz, against -8 dB (package_s11). The bare S11 does not move (-8.56 dB), so the rise comes from the output's return through the package's bond wires, and it grows with the gain at ss_hot. On the drawn core of the landed netlist the same figure is already -8.35 dB. Not adopted, because a met row would miss. The patch also changes the lengths of RL and the bleed, which the drawing would have to follow.

What the patch costs elsewhere: M1 and M2 fall to 81 percent of their tt current at ss_hot (branch_share, already missed, 88 percent landed), NF at ss_cold rises by 0.4 dB with M2 in triode there (3.97 dB), IIP3 keeps 0.46 dB of margin at ss_hot and 0.49 dB at ff_cold, and gm/gds of M2 is 4.7 at ss MOS with bcs passives and -40 C, which has no row.

Figures from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0 --schematic` (func, sparam, noise, iip3, psrr and bias at tt, ss_cold, ss_hot and ff_cold, package and op at tt, ss_hot and ff_cold or ss_cold) and `signoff sim runs/crossings/crossings.toml func --corner CORNER --samples 0 --schematic` at the four crossings, on a copy of the landed netlist with `slow-corner-gain-balance.patch` applied (`patch -p1`). The landed netlist's own figure, from the same commands on an unchanged copy, is in parentheses. The landed drawn-core package figure is from `signoff sim signoff/lna.toml package --corner ss_hot --samples 0` after `make layout`. The branch share is against the landed tt currents that `benches/func.sp` carries. nfcheck, model, probe and the extracted core with this patch were not run, and the bias rows (trim steps, start-up leg, Iref after a slow ramp) were run on this patch only.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 2 GHz gain, whole circuit, dB | 12.87 (11.72) | 12.88 (12.98) | 11.59 (10.47) | 12.79 (11.78) |
| S21 at 2 GHz, dB | 12.89 (11.74) | 12.95 (13.02) | 11.65 (10.53) | 12.81 (11.80) |
| S21 least, 0.6 to 5 GHz, dB | 6.73 (6.60) | 6.72 (7.64) | 5.48 (5.33) | 6.61 (6.69) |
| S11 greatest, dB | -10.52 (-10.57) | -10.74 (-10.95) | -8.56 (-8.55) | -11.65 (-11.72) |
| NF greatest, 1 to 5 GHz, dB | 4.477 (4.470) | 3.97 (3.56) | 5.50 (5.58) | 3.96 (3.85) |
| IIP3, dBm | -9.10 (-8.07) | -9.69 (-9.76) | -9.54 (-8.13) | -9.51 (-8.19) |
| Least current of Mf, M3, MB and M2c, % | 57.5, 77.0, 44.9, 59.6 | 52.6, 73.1, 42.5, 64.4 | 62.9, 80.6, 53.2, 65.8 | 54.1, 74.7, 44.1, 54.0 |
| Supply rejection, dB | 16.98 (16.54) | 17.22 (17.62) | 15.93 (15.64) | 17.08 (16.69) |
| Rollett K, least | 134 (143) | 133 (121) | 103 (119) | 179 (176) |
| Power, mW | 27.12 (26.85) | 21.95 (21.35) | 21.93 (22.25) | 32.37 (31.72) |
| Branch share, % | 99.4 (99.9) | 84.5 (86.1) | 81.3 (88.4) | 105.5 (105.3) |
| Mf and MB lines below VDD, mV | 356 and 348 (356 and 355) | 167 and 178 (167 and 172) | 221 and 211 (221 and 226) | 508 and 505 (508 and 506) |
| gm/gds of M2 and M2c | 10.1 and 14.6 (9.2 and 15.5) | 5.2 and 16.1 (9.8 and 16.4) | 9.5 and 9.1 (7.0 and 10.5) | 10.5 and 20.4 (10.8 and 20.9) |
| s above the Vdsat of M2 and M2c, mV | 373 (381) | 152 (228) | 145 (131) | 604 (598) |
| Start-up time, us | 5.66 (5.52) | 7.37 (7.15) | 7.08 (6.92) | 4.29 (4.20) |
| Package S11 greatest, dB | -8.83 (-9.82) | | -7.65 (-8.63) | -10.52 (-11.32) |
| Package S21 at 2 GHz, dB | 9.45 (8.59) | | 8.72 (7.84) | 9.19 (8.46) |
| Package K, least | 1.210 (1.212) | | 1.225 (1.228) | 1.195 (1.170) |

The least currents over the two-tone window were 57.1, 76.4, 50.3, 65.4 percent at tt, 51.3, 72.4, 40.0, 64.5 at ss_cold, 62.6, 79.9, 57.0, 71.7 at ss_hot and 54.0, 74.3, 49.1, 60.9 at ff_cold on the landed netlist. The quiet rows stay under 7 uV before and after. The bias bench gives trim steps of 7.52 to 9.06 percent, Iref after the slow ramp of 61.1 uA at ss_cold and a start-up leg under 2e-8 percent, as the reference itself is unchanged.

Branch currents at tt, for the typed-in currents of `benches/func.sp`, would be M1 2.865, M2 6.329, M3 4.496, Mf 0.905 and MB 7.354 mA (landed 2.879, 6.247, 4.496, 0.905 and 7.205 mA).

| Crossing | 2 GHz gain, dB | s margin, mV | Mf and MB lines, mV | gm/gds of M2 and M2c |
|---|---|---|---|---|
| ss_bcs_hot | 10.86 (9.55) | 28.1 (8.9) | 190 and 176 (190 and 188) | 8.4 and 5.9 (5.5 and 7.7) |
| ss_bcs_cold | 12.19 (12.16) | 46 (151) | 151.6 and 153.1 (151.6 and 151.1) | 4.7 and 12.7 (8.0 and 14.9) |
| ff_hot_low | 10.32 | 274 | 355 and 323 | 10.7 and 9.5 |
| ff_wcs_cold | 12.40 | 714 | 544 and 544 | 11.0 and 20.8 |
