# match-ladder-wcs-crossing

The ladder alone retuned for ff MOS with wcs passives at 1.08 V and 125 C: L1 1.90 nH and Cp 18 x 18 um, with Cin at 15 units and Cfb's bottom plates on the x side of RF as before. S11 holds at every corner and crossing, but with 0.12 dB to spare, and NF rises by 0.10 dB at tt and 0.09 dB at ss_hot. No pair of L1 and Cp did better than -8.12 dB, because the crossing's input plateau from 0.6 to 2.8 GHz sits at -8.1 to -8.9 dB whatever the ladder. Not adopted.

The patch is against the netlist before the fix (commit 42d6ab1, L1 1.80 nH, Cp 17.5 um), whose own figures are in parentheses. Figures from `signoff sim runs/crossings/crossings.toml sparam --corner CORNER --samples 0` at the four corners and five crossings, `signoff sim signoff/lna.toml package` and `noise` with `--samples 0`, and `func` at ss_hot and ff_wcs_hot_low, after `make layout` on a worktree of that commit with this patch applied (`patch -p1`) and the crossings file with ff_wcs_hot_low copied in. The parenthesised sparam, package and noise figures come from the same commands on the unchanged worktree, the func figure at ss_hot from runs/signoff of that commit and the one at ff_wcs_hot_low from `signoff sim runs/crossings/crossings.toml func`. Limits: S11 at most -8 dB, S21 and the 2 GHz gain at least 10 dB, NF at most 5.0 dB, package S21 at 2 GHz at least 6.5 dB.

| Corner | S11 greatest, dB | S21 least, dB | S21 at 2 GHz, dB | Package S11, dB | NF greatest, dB | 2 GHz gain, whole circuit, dB |
|---|---|---|---|---|---|---|
| tt | -9.12 (-9.18) | 2.87 (2.96) | 10.14 (10.15) | -9.74 (-9.09) | 5.48 (5.38) | not run |
| ss_cold | -9.80 (-9.87) | 3.97 (4.07) | 11.39 (11.41) | -8.81 (-8.32) | not run | not run |
| ss_hot | -8.53 (-8.34) | 1.37 (1.45) | 8.78 (8.79) | -8.49 (-8.08) | 6.89 (6.80) | 8.72 (8.73) |
| ff_cold | -8.15 (-8.27) | 3.21 (3.31) | 10.32 (10.34) | -10.25 (-9.27) | not run | not run |
| ff_hot_low | -8.95 (-8.74) | 0.45 (0.53) | 7.81 (7.82) | | | |
| ss_bcs_hot | -8.61 (-8.57) | 1.50 (1.58) | 8.06 (8.07) | | | |
| ss_bcs_cold | -8.54 (-8.61) | 4.11 (4.20) | 10.74 (10.75) | | | |
| ff_wcs_cold | -9.23 (-9.46) | 1.89 (2.00) | 10.01 (10.03) | | | |
| ff_wcs_hot_low | -8.12 (-7.95) | -0.36 (-0.28) | 7.43 (7.45) | | | 7.39 (7.41) |
