# cascode-line-rsil

Three quarters of the vb_cas leg's drop resistor in rsil, whose tempco of 3100 ppm/K lifts d at 125 C and lowers it at -40 C, with the leg at 90 percent of its landed resistance and 54 percent of its current from pgate. The core has RL at 200 ohm, a 224 ohm bleed and Rd3 at 260 ohm; vb_in takes 18 percent of its current from pgate at 97 percent of its landed current, vb_aux 64 percent, and vb_buf 50 percent at 106 percent. The point came from a coordinate search on the schematic core, with an `op` and `ac` deck at the four corners and two crossings, that held the 2 GHz gain at ss_cold at the landed 13.0 dB. The gain at ss_hot rises by 1.22 dB with the gain at ss_cold unchanged, but IIP3 at ss_cold falls to -10.35 dBm, since M2 runs nearer triode there (gm/gds 7.9) and M2c carries less current, and NF at tt rises by 0.28 dB. The gain at ff_cold falls by 0.29 dB. Not adopted.

Figures from `signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0 --schematic` (func at ss_cold, ss_hot and ff_cold, iip3 at ss_cold, noise at tt) and `signoff sim runs/crossings/crossings.toml func --corner ss_bcs_hot --samples 0 --schematic`, on a copy of the landed netlist with `cascode-line-rsil.patch` applied (`patch -p1`). The landed netlist's own figure, from the same commands on an unchanged copy, is in parentheses. The branch share is against the landed tt currents that `benches/func.sp` carries. sparam, psrr, bias, package and the extracted core were not run on this patch.

| Corner | 2 GHz gain, dB | IIP3, dBm | NF greatest, dB | gm/gds of M2 and M2c | s margin, mV | Branch share, % |
|---|---|---|---|---|---|---|
| tt | | | 4.75 (4.47) | | | |
| ss_cold | 12.98 (12.98) | -10.35 (-9.76) | | 7.9 and 18.1 (9.8 and 16.4) | 299 (228) | 84.2 (86.1) |
| ss_hot | 11.70 (10.47) | | | 9.3 and 9.2 (7.0 and 10.5) | 141 (131) | 84.0 (88.4) |
| ff_cold | 11.49 (11.78) | | | 10.9 and 21.4 (10.8 and 20.9) | 754 (598) | 105.5 (105.3) |
| ss_bcs_hot | 10.92 (9.55) | | | 7.8 and 6.3 (5.5 and 7.7) | 21.7 (8.9) | |
