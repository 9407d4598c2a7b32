# S-parameter and noise curves of lna_top

`make record-curves` runs the `s2p` bench of `benches/sweeps.toml` (`benches/s2p.tcl`) at each corner, with `signoff sim benches/sweeps.toml s2p --corner CORNER --samples 0`, and copies its `curves.txt` here as `CORNER.txt`. The same runs leave the Touchstone files in `build/s2p/lna_CORNER.s2p`. The netlist is lna_top at trim code 10 with lna_core as Magic extracts it from `layout/lna_core.tcl`, and lna_bias and lna_match from their schematics, as in `runs/signoff`.

Each file holds S21, S11 and S22 in dB from ngspice's `sp` with 50 ohm ports, and the 50 ohm noise figure from `.noise` with a noiseless source and load and the 290 K source noise added in closed form, as `benches/noise.sp` computes it. The grid runs from 0.1 to 10 GHz in 50 MHz steps, so both band edges are points of it.

| Corner | S21 at 2 GHz | Least S21, 0.6 to 5 GHz | Greatest S11, 0.6 to 5 GHz | Greatest S22, 0.6 to 5 GHz | NF at 2 GHz | Greatest NF, 1 to 5 GHz |
|---|---|---|---|---|---|---|
| tt | 10.10 dB | 2.26 dB (5 GHz) | -8.38 dB (5 GHz) | -3.22 dB | 3.89 dB | 5.79 dB (5 GHz) |
| ss_cold | 11.20 dB | 3.17 dB (5 GHz) | -8.92 dB (5 GHz) | -3.42 dB | 3.11 dB | 4.68 dB (5 GHz) |
| ss_hot | 8.61 dB | 0.61 dB (5 GHz) | -8.08 dB (0.6 GHz) | -3.81 dB | 4.96 dB | 7.28 dB (5 GHz) |
| ff_cold | 10.45 dB | 2.76 dB (5 GHz) | -7.47 dB (5 GHz) | -2.82 dB | 3.27 dB | 4.95 dB (5 GHz) |

Gain peaks near 0.6 GHz (12.4 dB at tt) and falls toward 5 GHz, where the poles of nodes y and s of the drawn core sit. NF rises with frequency as the gain falls.

Note that these curves put a point on 5 GHz, which the `sparam` bench's logarithmic grid does not. Its least S21 at tt reads 2.93 dB against 2.26 dB here, and at ff_cold S11 rises from -8.45 dB at 4.75 GHz to -7.47 dB at 5 GHz, above the specification's -8 dB, where `runs/signoff` records -8.30 dB and the row as met.
