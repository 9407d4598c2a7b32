# match-ladder-low-l1

L1 1.8 nH with Cp 17.25 x 17.25 um, the ladder with the lowest NF among those whose worst S11 lies within 0.1 dB of the best. It gains about 0.05 dB of NF at tt and ss_hot and 0.03 to 0.05 dB of the least S21 against the landed 1.85 nH with 17.5 um, but S11 at ss_hot rises to -7.94 dB. Not adopted.

Figures from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0` after `make layout`, on a copy with `match-ladder-low-l1.patch` applied (`patch -p1`); the landed ladder's figure is in parentheses. Only sparam at every corner and noise at tt and ss_hot were run. Limits: S21 at least 10 dB, NF at most 5.0 dB, S11 at most -8 dB. The sparam bench's S11 skips the 0.6 GHz point of its grid, which is -8.08 dB at ss_hot for both ladders.

| Corner | S11 greatest, dB | S21 least, dB | S21 at 2 GHz, dB | NF greatest, dB |
|---|---|---|---|---|
| tt | -8.96 (-8.94) | 2.51 (2.46) | 10.12 (10.11) | 5.56 (5.61) |
| ss_cold | -9.52 (-9.65) | 3.43 (3.39) | 11.21 (11.21) | not run |
| ss_hot | -7.94 (-7.99) | 0.84 (0.80) | 8.61 (8.61) | 7.06 (7.10) |
| ff_cold | -8.01 (-7.97) | 3.03 (2.98) | 10.47 (10.46) | not run |

No pair of L1 and Cp holds S11 under -8 dB at every corner of the drawn core. The landed ladder came from sparam-only decks on the extracted core (each corner's deck of a `signoff sim` run, with L1, R1 = 2*pi*5e9*L1/10 and Cp stepped by `alterparam`), over L1 from 1.6 to 2.0 nH in 0.1 nH steps with Cp from 12 to 26 um in 1 um steps, and then from 1.75 to 1.95 nH in 25 pH steps with Cp from 16.5 to 18.5 um in 0.25 um steps. S11 here is the greatest from 0.6 to 5 GHz with the 0.6 GHz point included. ss_cold was not swept, since it keeps more than 1.5 dB of margin:

| L1, nH | Cp side, um | S11 tt, dB | S11 ss_hot, dB | S11 ff_cold, dB | Worst, dB | S21 least ss_hot, dB | S21 at 2 GHz ss_hot, dB |
|---|---|---|---|---|---|---|---|
| 1.6 | 16 | -8.32 | -7.70 | -7.71 | -7.70 | 0.85 | 8.65 |
| 1.7 | 16 | -8.24 | -8.04 | -7.54 | -7.54 | 0.78 | 8.67 |
| 1.7 | 17 | -9.03 | -7.73 | -8.17 | -7.73 | 0.90 | 8.61 |
| 1.8 | 17 | -8.75 | -8.02 | -7.86 | -7.86 | 0.80 | 8.63 |
| 1.8 | 17.25 | -8.96 | -7.94 | -8.02 | -7.94 | 0.83 | 8.61 |
| 1.85 | 17.5 | -8.94 | -7.99 | -7.97 | -7.97 | 0.80 | 8.61 |
| 1.875 | 17.75 | -9.01 | -7.98 | -8.00 | -7.98 | 0.80 | 8.60 |
| 1.9 | 18 | -9.05 | -7.96 | -8.03 | -7.96 | 0.78 | 8.59 |
| 2.0 | 18 | -8.38 | -8.08 | -7.47 | -7.47 | 0.61 | 8.61 |
| 2.0 | 19 | -8.94 | -7.88 | -7.94 | -7.88 | 0.69 | 8.55 |
| 2.0 | 20 | -9.41 | -7.57 | -8.37 | -7.57 | 0.75 | 8.48 |

At ss_hot S11 sits near -8 dB from 0.6 to 2.2 GHz, where the input seen at rfin is about 90 to 100 ohm in parallel with 1.5 to 1.8 pF (at 1 and 0.6 GHz). At ff_cold it peaks at 5 GHz. A larger Cp or L1 moves the ss_hot plateau up as fast as it moves the ff_cold edge down, so the ladder alone leaves about -7.97 dB at best.

The count of Cin units moves the same balance. On the same decks, with Cin units added or taken out and the bottom-plate wiring of `in` to vss scaled with their number (8.5 fF a unit), 20 units brought S11 at 0.6 GHz at ss_hot from -8.08 to -8.30 dB but left the worst at -7.75 dB (L1 1.8 nH, Cp 18 um, the best of a 5 by 5 grid), and 11 units with the landed ladder gained 0.46 dB at 5 GHz at ff_cold (-8.43 dB) but lost 0.40 dB at 0.6 GHz at ss_hot (-7.68 dB). No point of the part of a 5 by 5 grid around the landed ladder that ran with 11 units did better than -7.74 dB.
