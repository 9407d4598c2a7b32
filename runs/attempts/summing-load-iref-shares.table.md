# summing-load-iref-shares

RL at 200 ohm with a 192 ohm bleed and Rd3 at 220 ohm, with the replica legs leaning on Iref: vb_in takes 39 percent of its current from pgate, vb_aux 54 percent, and vb_buf 58 percent at 109 percent of its landed current. The larger Iref shares move current from -40 C to 125 C, so the gain at ss_hot rises by 1.28 dB and the one at ss_cold by only 0.44 dB. IIP3 at ss_cold still falls to -10.92 dBm: MB runs at 6.0 mA there and the bleed leaves M2c 1.8 mA, whose least currents on the two-tone peak are 33.6 and 48.4 percent of their means. NF at tt rises by 0.27 dB and the gain at ff_cold falls by 0.31 dB, since the wider bleed starves M2c at 1.32 V. Not adopted.

Figures from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0 --schematic` (func at ss_cold, ss_hot and ff_cold, iip3 at tt and ss_cold, noise at tt), on a copy of the landed netlist with `summing-load-iref-shares.patch` applied (`patch -p1`). The landed netlist's own figure, from the same commands on an unchanged copy, is in parentheses. The branch share is against the landed tt currents that `benches/func.sp` carries. sparam, psrr, bias, package, the crossings and the extracted core were not run on this patch.

| Corner | 2 GHz gain, dB | IIP3, dBm | MB and M2c least current, % | NF greatest, dB | Branch share, % | Power, mW |
|---|---|---|---|---|---|---|
| tt | | -8.80 (-8.07) | 49.1 and 50.8 (50.3 and 65.4) | 4.74 (4.47) | | |
| ss_cold | 13.41 (12.98) | -10.92 (-9.76) | 33.6 and 48.4 (40.0 and 64.5) | | 83.4 (86.1) | 20.71 (21.35) |
| ss_hot | 11.75 (10.47) | | | | 90.2 (88.4) | 23.87 (22.25) |
| ff_cold | 11.47 (11.78) | | | | 105.4 (105.3) | 32.10 (31.72) |
