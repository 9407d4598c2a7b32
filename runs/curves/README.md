# S-parameter and noise curves of lna_top

`make record-curves` runs the `s2p` bench of `benches/sweeps.toml` (`benches/s2p.tcl`) at each corner, with `signoff sim benches/sweeps.toml s2p --corner CORNER --samples 0`, and copies its `curves.txt` here as `CORNER.txt`. The same runs leave the Touchstone files in `build/s2p/lna_CORNER.s2p`. The netlist is lna_top at trim code 10 with lna_core as Magic extracts it from `layout/lna_core.tcl`, and lna_bias and lna_match from their schematics, as in `runs/signoff`.

Each file holds S21, S11 and S22 in dB from ngspice's `sp` with 50 ohm ports, and the 50 ohm noise figure from `.noise` with a noiseless source and load and the 290 K source noise added in closed form, as `benches/noise.sp` computes it. The grid runs from 0.1 to 10 GHz in 50 MHz steps, so both band edges are points of it.

| Corner | S21 at 2 GHz | Least S21, 0.6 to 5 GHz | Greatest S11, 0.6 to 5 GHz | Greatest S22, 0.6 to 5 GHz | NF at 2 GHz | Greatest NF, 1 to 5 GHz |
|---|---|---|---|---|---|---|
| tt | 10.25 dB | 3.23 dB (5 GHz) | -9.77 dB (5 GHz) | -3.22 dB | 3.83 dB | 5.27 dB (5 GHz) |
| ss_cold | 11.52 dB | 4.33 dB (5 GHz) | -10.51 dB (5 GHz) | -3.41 dB | 3.02 dB | 4.16 dB (5 GHz) |
| ss_hot | 8.93 dB | 1.75 dB (5 GHz) | -8.96 dB (0.6 GHz) | -3.78 dB | 4.84 dB | 6.62 dB (5 GHz) |
| ff_cold | 10.42 dB | 3.56 dB (5 GHz) | -8.70 dB (5 GHz) | -2.85 dB | 3.24 dB | 4.52 dB (5 GHz) |

Gain peaks near 0.75 GHz (12.0 dB at tt) and falls toward 5 GHz, where the poles of nodes y and s of the drawn core sit. NF rises with frequency as the gain falls.

These curves and the `sparam` bench of `runs/signoff` both hold 5 GHz as a point, and agree there.
