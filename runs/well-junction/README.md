# Isolated p-well junctions left out of the netlist

Magic extracts no `isolbox` device, so the schematic of the drawn core no longer carries the junctions of the three isolated p-wells (Mf, M3, MB), and neither does the extraction. `make well-junction` measures what they are worth on the schematic at mid code. It copies `spice/` into `build/well-junction/spice/`, puts XISOF, XISO3 and XISOB back into the copy of lna_core (Mf's and MB's as in revision 2, M3's at its drawn box of 32.6 by 13 um), and runs `sparam` at tt and ss_hot with `--schematic --samples 0`, once with `signoff/lna.toml` on `spice/` as it is and once with `isolbox.toml` on the copy.

| File | Netlist | Bench, corner |
|---|---|---|
| without_isolbox_tt.csv | the current schematic | sparam, tt |
| with_isolbox_tt.csv | the current schematic with the three isolbox devices | sparam, tt |
| without_isolbox_ss_hot.csv | the current schematic | sparam, ss_hot |
| with_isolbox_ss_hot.csv | the current schematic with the three isolbox devices | sparam, ss_hot |

Each file is the `values.csv` of its run, under a first line that names the run. The target prints the difference in the least S21 from 0.6 to 5 GHz:

| Corner | Least S21 without | With | Difference |
|---|---|---|---|
| tt | 6.46 dB | 6.62 dB | +0.16 dB |
| ss_hot | 5.17 dB | 5.27 dB | +0.10 dB |

The junctions sit on the follower sources f, t3 and o to vdd, where their capacitance peaks the band edge a little, so the extracted figures read 0.1 to 0.2 dB low at 5 GHz. At 2 GHz they add 0.08 to 0.09 dB, and S11 moves by less than 0.2 dB.
