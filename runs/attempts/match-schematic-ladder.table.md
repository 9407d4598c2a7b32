# match-schematic-ladder

The lna_match of revision 2 (L1 1.6 nH, Cp 13 x 13 um, tuned on the schematic core) in front of the landed drawing. The drawn core carries about 0.12 pF more at x and 0.13 pF more at in (the Cin bottom plates), so S11 missed at every corner. Not adopted: the landed ladder is L1 2.0 nH with Cp 18 x 18 um.

Figures from `signoff sim signoff/lna.toml sparam --corner CORNER --samples 0` on a copy with `match-schematic-ladder.patch` applied (`patch -p1`); the landed figure (runs/signoff) is in parentheses. Only sparam at tt and ss_hot was run with this ladder. Limits: S21 at least 10 dB, S11 at most -8 dB.

| Corner | S21 least, dB | S21 at 2 GHz, dB | S11 greatest, dB |
|---|---|---|---|
| tt | 2.82 (2.93) | 10.25 (10.10) | -7.05 (-9.39) |
| ss_hot | 1.08 (1.29) | 8.80 (8.61) | -7.15 (-8.09) |

The landed ladder came from a sweep of sparam at tt on the same copy. S11 at 5 GHz sets the worst case at every point of it:

| L1, nH | Cp side, um | S21 least, dB | S21 at 2 GHz, dB | S11 greatest, dB |
|---|---|---|---|---|
| 1.6 | 5 | 2.23 | 10.41 | -5.24 |
| 1.6 | 18 | 3.33 | 10.06 | -8.56 |
| 1.6 | 21 | 3.59 | 9.89 | -7.64 |
| 1.9 | 21 | 3.32 | 9.95 | -8.76 |
| 2.0 | 16 | 2.70 | 10.18 | -7.96 |
| 2.0 | 18 | 2.93 | 10.10 | -9.39 |
| 2.0 | 20 | 3.10 | 10.01 | -9.47 |
| 2.2 | 18 | 2.58 | 10.12 | -8.07 |
| 2.4 | 18 | 2.15 | 10.12 | -6.80 |

At the four corners, 2.0 nH with 18 um gave S11 of -9.39, -10.05, -8.09 and -8.31 dB (tt, ss_cold, ss_hot, ff_cold), and 2.0 nH with 20 um missed at ss_hot (-7.57 dB).
