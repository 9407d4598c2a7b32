# IIP3 over frequency

`make iip3-sweep` fits the Verilog-A model at each corner with the `model` bench (`signoff sim signoff/lna.toml model --corner CORNER --samples 0`) and runs `tools/iip3sweep.tcl` on the fitted card. The tool drives the compiled model in ngspice with two tones 10 MHz apart at -30 dBm each from 50 ohm into 50 ohm, at every 0.2 GHz from 0.6 to 6.0 GHz, and takes IIP3 from an exact 100 ns window after 20 ns of settling (`tools/twotone.tcl`, worse side). Each `model_CORNER.txt` carries its card as comments. The model is fitted to lna_top at trim code 10 with lna_core as Magic extracts it and lna_bias and lna_match from their schematics, and its cubic term comes from the transistors' two-tone run at 2.0 and 2.1 GHz.

The transistors are run at 1, 2 and 4 GHz by the `iip3_points` bench of `benches/sweeps.toml` (`benches/iip3_points.tcl`), with the same tones, step and window on the same netlist, at tt and at ss_cold, the corner of the least IIP3 at 2 GHz in `runs/signoff`. `transistor_CORNER.txt` sets them beside the model, and its difference is the model less the transistors. A point that fails is written as `failed` with its reason in a comment above it. Every point of this run passed.

| Corner | Model, least | Model, greatest | Model at 2 GHz |
|---|---|---|---|
| tt | -7.40 dBm (1.0 GHz) | -4.96 dBm (6.0 GHz) | -7.30 dBm |
| ss_cold | -8.98 dBm (1.0 GHz) | -6.93 dBm (6.0 GHz) | -8.89 dBm |
| ss_hot | -7.38 dBm (0.8 GHz) | -4.64 dBm (6.0 GHz) | -7.17 dBm |
| ff_cold | -7.54 dBm (1.2 GHz) | -5.14 dBm (6.0 GHz) | -7.48 dBm |

| Corner | Frequency | Transistors | Model | Model less transistors |
|---|---|---|---|---|
| tt | 1 GHz | -7.72 dBm | -7.40 dBm | +0.32 dB |
| tt | 2 GHz | -6.89 dBm | -7.30 dBm | -0.41 dB |
| tt | 4 GHz | -4.84 dBm | -6.91 dBm | -2.07 dB |
| ss_cold | 1 GHz | -9.87 dBm | -8.98 dBm | +0.88 dB |
| ss_cold | 2 GHz | -8.70 dBm | -8.89 dBm | -0.20 dB |
| ss_cold | 4 GHz | -6.20 dBm | -8.70 dBm | -2.50 dB |

IIP3 rises with frequency in both, because less of the source voltage reaches the input device as the input ladder rolls off. The transistors rise faster (2.9 dB from 1 to 4 GHz at tt against 0.5 dB for the model). The model puts all of its nonlinearity at node x, and we read the difference as distortion of the later stages that falls as their own poles cut the swing, which these runs do not separate. So the model reads up to 0.9 dB high at 1 GHz and 2.0 to 2.5 dB low at 4 GHz. Its sweep is good near 2 GHz, where it was fitted, and pessimistic above.

Note that the transistors' IIP3 at 2 GHz depends on the tone spacing. With tones 10 MHz apart it is -6.89 dBm at tt against -7.23 dBm with the 2.0 and 2.1 GHz tones of the `iip3` row, and the model, which has no memory at the difference frequency, follows the latter.

The whole target took 33 minutes, sharing the machine with other runs: about 2 minutes a corner for the model bench, under a minute for each sweep of 28 points and about 13 minutes for each transistor bench.
