# summing-load-wide-bleed

RL at 200 ohm (two 400 ohm units) with a 210 ohm bleed, on the landed bias. The wider bleed keeps s where it was at ss_hot, so M2 and M2c stay saturated, and the 2 GHz gain of the whole circuit rises by about 1 dB at every slow corner. It rises at ss_cold as much as at ss_hot, though, and IIP3 at ss_cold falls from -9.76 to -10.94 dBm, with MB at 33.1 percent of its mean on the two-tone peak against a floor of 33. At ss MOS with bcs passives and 125 C, s keeps only 1.2 mV above the two Vdsat of M2 and M2c, and NF at tt rises by 0.12 dB from the bleed's noise. Not adopted.

Figures from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0 --schematic` (func at ss_cold, ss_hot and ff_cold, iip3 at tt and ss_cold, noise at tt) and `signoff sim runs/crossings/crossings.toml func --corner ss_bcs_hot --samples 0 --schematic`, on a copy of the landed netlist with `summing-load-wide-bleed.patch` applied (`patch -p1`). The landed netlist's own figure, from the same commands on an unchanged copy, is in parentheses. sparam, psrr, bias and package were not run on this patch, nor the extracted core.

| Corner | 2 GHz gain, dB | IIP3, dBm | MB least current, % | NF greatest, dB | gm/gds of M2 and M2c | s margin, mV |
|---|---|---|---|---|---|---|
| tt | | -9.20 (-8.07) | 45.2 (50.3) | 4.59 (4.47) | | |
| ss_cold | 14.03 (12.98) | -10.94 (-9.76) | 33.1 (40.0) | | 11.5 and 16.4 (9.8 and 16.4) | 266 (228) |
| ss_hot | 11.50 (10.47) | | | | 8.1 and 10.1 (7.0 and 10.5) | 150 (131) |
| ff_cold | 12.26 (11.78) | | | | 12.8 and 20.1 (10.8 and 20.9) | 711 (598) |
| ss_bcs_hot | 10.69 (9.55) | | | | 6.5 and 6.6 (5.5 and 7.7) | 1.2 (8.9) |
