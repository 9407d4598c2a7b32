# input-rf-185

RF 185 ohm, to lower the input resistance on the hot, low supply, with the ladder of match-ladder-wcs-crossing (L1 1.90 nH, Cp 18 x 18 um), Cin at 15 units and Cfb's bottom plates on the x side of RF as before. RF is drawn 1.157 um long in layout/lna_core.tcl as in the schematic. S11 holds everywhere with 0.29 dB to spare, but the 2 GHz gain at ss_hot falls by 0.12 dB, the packaged S21 at 2 GHz misses at ss_hot (6.47 dB against 6.5) and NF rises by 0.15 dB at tt. Left out, because it worsens listed misses by more than a tenth of a dB and breaks a met row.

The patch is against the netlist before the fix (commit 42d6ab1), whose own figures are in parentheses. Figures from the same commands and worktree set-up as match-ladder-wcs-crossing, with this patch applied instead. Limits as there.

| Corner | S11 greatest, dB | S21 least, dB | S21 at 2 GHz, dB | Package S11, dB | Package S21 at 2 GHz, dB | NF greatest, dB |
|---|---|---|---|---|---|---|
| tt | -9.28 (-9.18) | 2.84 (2.96) | 10.00 (10.15) | -10.08 (-9.09) | 7.34 (7.45) | 5.53 (5.38) |
| ss_cold | -9.98 (-9.87) | 3.94 (4.07) | 11.27 (11.41) | -9.09 (-8.32) | 8.44 (8.55) | not run |
| ss_hot | -8.91 (-8.34) | 1.34 (1.45) | 8.67 (8.79) | -8.76 (-8.08) | 6.47 (6.56) | 6.94 (6.80) |
| ff_cold | -8.29 (-8.27) | 3.18 (3.31) | 10.18 (10.34) | -10.63 (-9.27) | 7.30 (7.42) | not run |
| ff_hot_low | -9.10 (-8.74) | 0.41 (0.53) | 7.69 (7.82) | | | |
| ss_bcs_hot | -8.77 (-8.57) | 1.46 (1.58) | 7.93 (8.07) | | | |
| ss_bcs_cold | -8.70 (-8.61) | 4.08 (4.20) | 10.59 (10.75) | | | |
| ff_wcs_cold | -9.37 (-9.46) | 1.86 (2.00) | 9.89 (10.03) | | | |
| ff_wcs_hot_low | -8.47 (-7.95) | -0.39 (-0.28) | 7.33 (7.45) | | | |
