# replica-at-m2-drain

One lever on the vb_in leg. The replica of M1 and M2 was a diode-connected pair with 0.61 V across it, while M1 has 0.36 to 0.46 V and M2 0.19 to 0.22 V. Here the replica has three fingers at M2's finger current, under a cascode whose gate is vb_cas, so its drain sits at d as M2's does, and the leg carries 104 uA instead of 90. M2 then copies its replica at its own Vds, and M1's DIBL error against the replica shrinks a little.

It moved M1 by less than one percent: M1's Vds falls 0.08 to 0.11 V from tt to the slow corners with the supply, and a replica whose drain does not follow VDD cannot follow that. The followers are untouched and stay at 85.6 to 86.6 percent at ss_cold. M2 runs at 6.6 mA at tt (5.5 percent more than the landed 6.26 mA, since the replica now sees M2's Vds), which takes s 59 mV below the two Vdsat of M2 and M2c at ss MOS with bcs passives and 125 C. One of the 30 mismatch samples (26) gave an NF of 191 dB in `.noise` while its S21 was 6.33 dB; that sample's noise run is not credible and was not traced further. Not adopted.

Figures from the whole `signoff run signoff/lna.toml` on a copy of the landed netlist with `replica-at-m2-drain.patch` applied (`patch -p1`), and from `make crossings` on the same copy. The branch shares are against the copy's own `func` currents at tt (M1 3.01 mA, M2 6.60 mA, M3 2.05 mA, Mf 0.91 mA, MB 7.21 mA).

| Figure | Limit | Landed, worst (corner) | This attempt, worst (corner) |
|---|---|---|---|
| S21, 0.6 to 5 GHz | at least 10 dB | 5.20 dB (ss_hot) | 5.24 dB (ss_hot) |
| NF, 1 to 5 GHz | at most 5.0 dB | 5.61 dB (ss_hot) | 5.61 dB (ss_hot) |
| S11 | at most -8 dB | -8.70 dB (ss_hot) | -8.59 dB (ss_hot) |
| IIP3 | at least -10 dBm | -9.64 dBm (ss_cold) | -9.90 dBm (ss_cold) |
| Supply rejection | at least 10 dB | 15.9 dB (ss_hot) | 16.1 dB (ss_hot) |
| Power | at most 30 mW | 23.9 mW (tt) | 24.5 mW (tt) |
| Function gain, corners | at least 10 dB | 10.37 dB (ss_hot) | 10.35 dB (ss_hot) |
| NF over 30 mismatch samples | at most 5.0 dB | 4.58 dB | 191 dB (sample 26; next worst 4.53 dB) |
| S21 over 30 mismatch samples | at least 10 dB | 6.27 dB | 6.33 dB |
| Branch share, ss_cold | at least 90 % | 85.7 % (M3) | 85.6 % (MB); M1 87.8, M2 92.1, M3 85.7, Mf 86.6 |
| Branch share, ss_hot | at least 90 % | 87.9 % (M1) | 88.7 % (M1); M2 92.7, M3 91.9, Mf 91.6, MB 90.2 |
| gm/gds of M2 and M2c, slow corners | at least 5 | 6.9 and 10.9 (ss_hot) | 6.0 and 9.9 (ss_hot) |
| s above the Vdsat of M2 and M2c, slow corners | at least 0 mV | 150 mV (ss_hot) | 82 mV (ss_hot) |
| s above the Vdsat of M2 and M2c, crossing ss_bcs_hot | at least 0 mV | 3 mV | -59 mV |
| gm/gds of M2, crossing ss_bcs_hot | at least 5 | 5.34 | 4.43 |
| 2 GHz gain of the whole circuit, crossings | at least 10 dB | 9.40 dB (ff_hot_low) | 8.89 dB (ss_bcs_hot) |
| Branch share, crossing ff_wcs_cold | at least 90 % | 83.4 % | 83.4 % |
