# Isolated p-well junctions left out of the netlist

Magic extracts no `isolbox` device, so the schematic of the drawn core no longer carries the
junctions of the three isolated p-wells (Mf, M3, MB). These runs measure what they were worth,
on the schematic at mid code, with `signoff sim signoff/lna.toml BENCH --corner CORNER`.

| File | Netlist | Bench, corner |
|---|---|---|
| with_isolbox_tt.csv | the current schematic with XISOF, XISO3 and XISOB of revision 2 put back, on a copy | sparam, tt (no mismatch) |
| without_isolbox_tt.csv | the current schematic | sparam, tt |
| without_isolbox_ss_hot.csv | the current schematic | sparam, ss_hot |
| without_isolbox_noise_ss_hot.csv | the current schematic | noise, ss_hot |

The junctions added 0.19 dB to the least S21 at tt (6.66 against 6.47 dB). They sit on the
follower sources f, t3 and o to vdd, where their capacitance peaks the band edge a little.
The extracted figures therefore read about 0.2 dB low at the band edge.
