# cin-ten-units-ladder

Cin at 10 units instead of 15, drawn and extracted, which takes 38 fF of plate capacitance off in, with the ladder retuned for it (L1 1.875 nH, Cp 17 x 17 um) and Cfb's bottom plates still on the x side of RF. S11 holds everywhere with 0.17 dB to spare, NF and S21 are within 0.02 dB of the netlist before. Not adopted alone: the margin stayed thin, and the landed fix keeps these 10 units and also moves Cfb's plates off the input.

The patch is against the netlist before the fix (commit 42d6ab1), whose own figures are in parentheses. Figures from the same commands and worktree set-up as match-ladder-wcs-crossing, with this patch applied instead. Limits as there.

| Corner | S11 greatest, dB | S21 least, dB | S21 at 2 GHz, dB | Package S11, dB | NF greatest, dB | 2 GHz gain, whole circuit, dB |
|---|---|---|---|---|---|---|
| tt | -9.07 (-9.18) | 2.97 (2.96) | 10.16 (10.15) | -9.56 (-9.09) | 5.40 (5.38) | not run |
| ss_cold | -9.74 (-9.87) | 4.07 (4.07) | 11.42 (11.41) | -8.73 (-8.32) | not run | not run |
| ss_hot | -8.59 (-8.34) | 1.47 (1.45) | 8.81 (8.79) | -8.44 (-8.08) | 6.79 (6.80) | 8.77 (8.73) |
| ff_cold | -8.17 (-8.27) | 3.31 (3.31) | 10.34 (10.34) | -9.49 (-9.27) | not run | not run |
| ff_hot_low | -8.57 (-8.74) | 0.55 (0.53) | 7.83 (7.82) | | | |
| ss_bcs_hot | -8.58 (-8.57) | 1.60 (1.58) | 8.07 (8.07) | | | |
| ss_bcs_cold | -8.54 (-8.61) | 4.21 (4.20) | 10.75 (10.75) | | | |
| ff_wcs_cold | -9.24 (-9.46) | 1.99 (2.00) | 10.04 (10.03) | | | |
| ff_wcs_hot_low | -8.17 (-7.95) | -0.26 (-0.28) | 7.47 (7.45) | | | 7.44 (7.41) |
