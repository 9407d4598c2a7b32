# aux-path-full-balance

M3 at 110 fingers (4.4 mA) over Rs3 of 62 ohm, with Rd3 at 95 ohm, which brings gm2/gm3e from 28.5 to 11.9 at tt, close to the 11 of full cancellation. The bias is the landed one. NF falls by 0.4 dB and S21 at 2 GHz rises by 0.5 dB at tt, but the larger gain ahead of MB takes IIP3 at ss_cold to -9.97 dBm, with no margin against -10 dBm, and MB's least current over the two-tone window falls from 41 to 39 percent of its mean. Rd3 at 70 ohm (ratio 9.2) gave -10.18 dBm there. The kept core stops at Rd3 160 ohm, where IIP3 at ss_cold keeps a small margin with the kept bias. Not adopted.

Figures from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0 --schematic` (probe, sparam and noise at tt and ss_hot, iip3 at tt and ss_cold) on a copy of the landed netlist with `aux-path-full-balance.patch` applied (`patch -p1`). The landed netlist's own figure, from the same commands on an unchanged copy, is in parentheses. Other benches and corners were not run.

| Corner | gm2/gm3e | S21 least, dB | S21 at 2 GHz, dB | S11 greatest, dB | NF greatest, dB | IIP3, dBm | M3 least current, % |
|---|---|---|---|---|---|---|---|
| tt | 11.9 (28.5) | 6.45 (6.20) | 11.96 (11.48) | -10.70 (-10.56) | 4.52 (4.92) | -8.34 (-7.71) | 75.6 (73.1) |
| ss_cold | | | | | | -9.97 (-9.28) | 71.2 (68.2) |
| ss_hot | 10.9 (26.8) | 5.06 (4.90) | 10.58 (10.21) | -8.56 (-8.50) | 5.69 (6.02) | | |
