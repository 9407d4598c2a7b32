# The pad-shunt fault on the model

The planted circuit fault `tests/faults/pad_shunt_on_core_side.patch` moves Cp from the pad side of L1 to node `in`. Signoff catches it on the `s11` row (S11 -2.8 dB at tt, -2.6 dB at ss_hot, -2.9 dB at ff_cold, from `signoff sim signoff/lna.toml sparam --samples 0` on a patched copy). The model bench was run on the same patched copy at tt (`signoff sim signoff/lna.toml model --corner tt --samples 0`) beside the landed netlist, whose figures come from the model bench of `make iip3-sweep` on the same sources, to see that the fitted model follows the circuit.

| Figure at tt | Landed | With the fault |
|---|---|---|
| Transistor S21 at 2 GHz | 10.25 dB | 10.06 dB |
| Model S21 at 2 GHz | 10.20 dB | 9.96 dB |
| s21_error_db | 0.055 dB | 0.094 dB |
| Fitted cpad | 0.424 pF | 1.3e-13 pF |
| Fitted cx | 0.896 pF | 1.37 pF |
| Fitted rin | 66.5 ohm | 60.6 ohm |
| Transistor NF at 2 GHz | 3.83 dB | 3.98 dB |
| nf_fit_error_db, 1 to 5 GHz | 0.18 dB | 0.53 dB (model_nf_band missed) |

The fit moves the pad capacitance to the core side of the ladder, where the fault put it, and the model's S21 at 2 GHz still agrees with the transistors within 0.1 dB. The model's noise form does not follow the changed ladder as well, so the row `model_nf_band` misses there too. The fault is listed on `s11` only.
