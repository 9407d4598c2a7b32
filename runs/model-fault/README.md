# The pad-shunt fault on the model

The planted circuit fault `tests/faults/pad_shunt_on_core_side.patch` moves Cp from the pad side of L1 to node `in`. Signoff catches it on the `s11` row (S11 -2.6 dB at tt, -2.4 dB at ss_hot, -2.7 dB at ff_cold, from `signoff sim signoff/lna.toml sparam --samples 0` on a patched copy). The model bench was run on the same patched copy at tt (`signoff sim signoff/lna.toml model --corner tt --samples 0`) beside the landed netlist, to see that the fitted model follows the circuit.

| Figure at tt | Landed | With the fault |
|---|---|---|
| Transistor S21 at 2 GHz | 10.10 dB | 9.75 dB |
| Model S21 at 2 GHz | 10.09 dB | 9.74 dB |
| s21_error_db | 0.010 dB | 0.010 dB |
| Fitted cpad | 0.489 pF | 0.002 fF |
| Fitted cx | 1.25 pF | 1.80 pF |
| Fitted rin | 65.9 ohm | 62.9 ohm |
| Transistor NF at 2 GHz | 3.89 dB | 4.10 dB |
| nf_fit_error_db, 1 to 5 GHz | 0.25 dB | 0.73 dB (model_nf_band missed) |

The fit moves the pad capacitance to the core side of the ladder, where the fault put it, and the model's S21 at 2 GHz still agrees with the transistors within 0.01 dB. The model's noise form does not follow the changed ladder as well, so the row `model_nf_band` misses there too. The fault is listed on `s11` only.
