# follower-legs-saturated

One lever on the follower legs. At ss_cold the vt_mirror copies of the vb_fb, vb_aux and vb_buf legs have 0.16 to 0.17 V across them against a Vdsat of 0.21 V, so they sit in triode and their Vgs/R share rises 6 percent where a saturated copy's rises 14. Here XMPD and every vt_mirror copy are three times wider (Vdsat about 0.12 V at ss_cold). Nothing else changes, so the tt currents stay within 0.4 percent of the landed ones.

The followers rose by 2.5 to 3 points at ss_cold (M3 88.6, Mf 89.0, MB 88.1 percent) and by 1 to 1.5 points at ss_hot, still short of 90. M1 is untouched (87.1 percent at ss_cold), since its loss comes from its Vds. The cost is at the crossings: at ss MOS with bcs passives and -40 C the followers run at 108 to 111 percent of tt, and the Mf and MB lines sit 131 and 130 mV under VDD against 150 mV; at ss MOS with bcs passives and 125 C, s falls 18 mV below the two Vdsat. In the landed netlist the triode copies are what hold those two crossings (150.9 and 150.0 mV, and 3 mV). One mismatch sample (5) gave S21 9.03 dB against 6.4 to 7.2 dB for the other 29; it was not traced further. Not adopted.

Figures from the whole `signoff run signoff/lna.toml` on a copy of the landed netlist with `follower-legs-saturated.patch` applied (`patch -p1`), and from `make crossings` on the same copy. The branch shares are against the copy's own `func` currents at tt (M1 2.89 mA, M2 6.28 mA, M3 2.06 mA, Mf 0.91 mA, MB 7.24 mA).

| Figure | Limit | Landed, worst (corner) | This attempt, worst (corner) |
|---|---|---|---|
| S21, 0.6 to 5 GHz | at least 10 dB | 5.20 dB (ss_hot) | 5.32 dB (ss_hot) |
| NF, 1 to 5 GHz | at most 5.0 dB | 5.61 dB (ss_hot) | 5.57 dB (ss_hot) |
| S11 | at most -8 dB | -8.70 dB (ss_hot) | -8.73 dB (ss_hot) |
| IIP3 | at least -10 dBm | -9.64 dBm (ss_cold) | -9.59 dBm (ss_cold) |
| Supply rejection | at least 10 dB | 15.9 dB (ss_hot) | 16.0 dB (ss_hot) |
| Power | at most 30 mW | 23.9 mW (tt) | 24.0 mW (tt) |
| Function gain, corners | at least 10 dB | 10.37 dB (ss_hot) | 10.47 dB (ss_hot) |
| NF over 30 mismatch samples | at most 5.0 dB | 4.58 dB | 4.54 dB |
| S21 over 30 mismatch samples | at least 10 dB | 6.27 dB | 6.41 dB |
| Branch share, ss_cold | at least 90 % | 85.7 % (M3) | 87.1 % (M1); M2 91.8, M3 88.6, Mf 89.0, MB 88.1 |
| Branch share, ss_hot | at least 90 % | 87.9 % (M1) | 87.8 % (M1); M2 92.0, M3 93.2, Mf 92.7, MB 91.5 |
| Mf and MB lines below VDD, slow corners | at least 150 mV | 169 and 174 mV (ss_cold) | 159 and 163 mV (ss_cold) |
| s above the Vdsat of M2 and M2c, slow corners | at least 0 mV | 150 mV (ss_hot) | 140 mV (ss_hot) |
| Mf and MB lines, crossing ss_bcs_cold | at least 150 mV | 150.9 and 150.0 mV | 131 and 130 mV |
| s above the Vdsat of M2 and M2c, crossing ss_bcs_hot | at least 0 mV | 3 mV | -18 mV |
| 2 GHz gain of the whole circuit, crossings | at least 10 dB | 9.40 dB (ff_hot_low) | 9.43 dB (ff_hot_low) |
| Branch share, crossing ff_wcs_cold | at least 90 % | 83.4 % | 83.8 % |
