# reference-rppd-split-shares

The degeneration of the reference is all rppd, as in `reference-rppd-only`, but the vb_in leg takes only 23 percent of its current from Iref and the other legs 30 percent. The smaller vb_in share keeps M2 at ss MOS with bcs passives and 125 C where the landed bias has it, and the follower legs' share keeps their lines at ss MOS with bcs passives and -40 C where they were. At the four corners the 2 GHz gain at ss_hot rises by 0.23 dB, M1 holds 90.5 percent of its tt current at ss_cold instead of 87.1, and every headroom row stays met. At the crossings s keeps 7.1 mV above saturation at ss_bcs_hot (3.5 mV landed) and the lines 153 mV at ss_bcs_cold (150 mV landed). Without the rsil, though, Iref at ss_cold is 57.5 uA at code 10 and 49.1 uA at code 00, under the 50 uA that start-up must give at every code, which is why a share of rsil went into the degeneration in the first place. Not adopted. The kept bias leaves a fifth of the degeneration in rsil, which holds code 00 at 52.4 uA and keeps about half of the gain at 125 C.

Figures from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0 --schematic` (func at every corner, iip3 at ss_cold), `signoff sim signoff/lna.toml bias --corner CORNER --samples 0` and `signoff sim runs/crossings/crossings.toml func --corner CORNER --samples 0 --schematic` at the three crossings, on a copy of the landed netlist with `reference-rppd-split-shares.patch` applied (`patch -p1`). The landed netlist's own figure, from the same commands on an unchanged copy, is in parentheses. The branch share is against the landed tt currents that `benches/func.sp` carries. sparam, noise, psrr and the extracted core were not run on this patch.

| Corner | 2 GHz gain, dB | Branch share, % | Mf and MB lines, mV | gm/gds of M2 and M2c | s margin, mV | Iref at codes 10 and 00, uA |
|---|---|---|---|---|---|---|
| tt | 11.42 (11.46) | 99.4 (100) | 357 and 357 (355 and 355) | 9.2 and 15.6 (9.2 and 15.5) | 383 (380) | 99.7 and 85.0 (100.1 and 85.4) |
| ss_cold | 12.69 (12.57) | 86.1 (85.7) | 167 and 172 (169 and 174) | 9.5 and 16.0 (10.3 and 16.9) | 205 (257) | 57.5 and 49.1 (63.7 and 54.8) |
| ss_hot | 10.39 (10.16) | 89.4 (87.9) | 213 and 218 (227 and 232) | 7.0 and 10.0 (6.9 and 10.9) | 108 (147) | 134.5 and 115.2 (114.6 and 96.0) |
| ff_cold | 11.32 (11.62) | 102.6 (106.2) | 515 and 514 (503 and 501) | 10.7 and 21.1 (10.9 and 20.7) | 612 (583) | 83.3 and 71.1 (95.3 and 82.2) |
| ss_bcs_hot | 9.40 (9.32) | 113.9 (113.4) | 188 and 187 (190 and 189) | 5.5 (5.3) for M2 | 7.1 (3.5) | |
| ss_bcs_cold | 11.80 (11.88) | 101.5 (102.2) | 153 and 153 (151 and 150) | 7.6 (8.3) for M2 | 140 (165) | |
| ff_hot_low | 9.34 (9.21) | 91.6 (93.8) | 348 and 347 (356 and 355) | 6.9 (6.3) for M2 | 193 (178) | |

IIP3 at ss_cold is -9.47 dBm (-9.28 dBm), because the gain there rises with M1 and M2's current.
