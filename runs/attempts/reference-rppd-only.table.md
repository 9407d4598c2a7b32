# reference-rppd-only

The degeneration of the reference is all rppd (one 970 ohm unit in place of the rppd and rsil pair), and every replica leg takes 33 percent of its current from Iref. Without the rsil, whose tempco of 3100 ppm/K trimmed Iref's rise, Iref goes from 58 uA at ss_cold to 135 uA at ss_hot (64 and 115 uA before), so a smaller share of it keeps the cold current and gives more at 125 C. At the four corners the gain at ss_hot rises by 0.25 dB, the branch share at ss_hot reaches 91.9 percent and the one at ss_cold stays at 85.4 percent. The vb_in leg, though, also carries M2 further at ss MOS with bcs passives and 125 C, where Iref reaches 181 uA. There s falls 37 mV below the two Vdsat of M2 and M2c, and the 2 GHz gain drops to 9.09 dB. Not adopted. For this reason the kept bias gives vb_in a smaller share of Iref than the other legs.

Figures from `signoff sim signoff/lna.toml func --corner CORNER --samples 0 --schematic` and, for the crossing, `signoff sim runs/crossings/crossings.toml func --corner ss_bcs_hot --samples 0 --schematic`, on a copy of the landed netlist with `reference-rppd-only.patch` applied (`patch -p1`). The landed netlist's own figure, from the same commands on an unchanged copy, is in parentheses. Only `func` was run, at tt, ss_cold, ss_hot and ss_bcs_hot, all on the schematic core.

| Corner | 2 GHz gain, dB | Branch share, % | Mf and MB lines, mV | gm/gds of M2 and M2c | s margin, mV | Iref, uA |
|---|---|---|---|---|---|---|
| tt | 11.42 (11.46) | 99.6 (100) | 356 and 356 (355 and 355) | 9.2 and 15.6 (9.2 and 15.5) | 384 (380) | 99.8 (100.2) |
| ss_cold | 12.53 (12.57) | 85.4 (85.7) | 170 and 175 (169 and 174) | 10.2 and 17.0 (10.3 and 16.9) | 261 (257) | 57.6 (63.7) |
| ss_hot | 10.41 (10.16) | 91.9 (87.9) | 208 and 214 (227 and 232) | 6.6 and 9.0 (6.9 and 10.9) | 65 (147) | 134.8 (114.7) |
| ss_bcs_hot | 9.09 (9.32) | | | | -37 (3.5) | |
