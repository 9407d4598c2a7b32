# Isolated p-well junctions left out of the netlist

Magic extracts no `isolbox` device, so the schematic of the drawn core no longer carries the junctions of the three isolated p-wells (Mf, M3, MB), and neither does the extraction. `make well-junction` measures what they are worth on the schematic at mid code. It copies `spice/` into `build/well-junction/spice/`, puts XISOF, XISO3 and XISOB of revision 2 back into the copy of lna_core, and runs `sparam` at tt and ss_hot with `--schematic --samples 0`, once with `signoff/lna.toml` on `spice/` as it is and once with `isolbox.toml` on the copy.

| File | Netlist | Bench, corner |
|---|---|---|
| without_isolbox_tt.csv | the current schematic | sparam, tt |
| with_isolbox_tt.csv | the current schematic with the three isolbox devices | sparam, tt |
| without_isolbox_ss_hot.csv | the current schematic | sparam, ss_hot |
| with_isolbox_ss_hot.csv | the current schematic with the three isolbox devices | sparam, ss_hot |

Each file is the `values.csv` of its run, under a first line that names the run. The target prints the difference in the least S21 from 0.6 to 5 GHz:

| Corner | Least S21 without | With | Difference |
|---|---|---|---|
| tt | 6.34 dB | 6.55 dB | +0.21 dB |
| ss_hot | 5.00 dB | 5.16 dB | +0.16 dB |

The junctions sit on the follower sources f, t3 and o to vdd, where their capacitance peaks the band edge a little, so the extracted figures read about 0.2 dB low at 5 GHz. At 2 GHz they add 0.09 dB at both corners, and S11 moves by less than 0.1 dB.
