| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least from 0.6 to 5 GHz | at least 10 | 2.1306 | dB | ss_hot | 2.1306 | 5.3026 | missed on the schematic |
| NF from .noise, 290 K source, greatest from 1 to 5 GHz | at most 5 | 7.502 | dB | ss_hot | 5.4692 | 7.502 | missed on the schematic |
| S11, greatest from 0.6 to 5 GHz | at most -8 | -8.394 | dB | ss_hot | -10.473 | -8.394 | met on the schematic |
| IIP3, tones at 2.0 and 2.1 GHz, extrapolated from -30 dBm per tone | at least -10 | -10.364 | dBm | ss_cold | -10.364 | -6.5964 | missed on the schematic |
| S21 at 2 GHz minus the VDD-to-output gain, least from 20 to 500 MHz | at least 10 | 25.304 | dB | ss_cold | 25.304 | 27.49 | met on the schematic |
| Supply power at mid trim code, idle, from a transient | at most 30 | 25.636 | mW | tt | 25.636 | 25.636 | met on the schematic |
| S21, least from 0.6 to 6 GHz | at least 10 | -0.05428 | dB | ss_hot | -0.05428 | 2.9285 | missed on the schematic (stretch) |
| IIP3 stretch goal at typical | at least -5 | -9.3994 | dBm | tt | -9.3994 | -9.3994 | missed on the schematic (stretch) |
| Rollett K, least from 10 MHz to 20 GHz | at least 1 | 87.693 |  | ss_hot | 87.693 | 192.08 | met on the schematic |
| Rollett \|delta\|, greatest from 10 MHz to 20 GHz | at most 1 | 0.9974 |  | ff_cold | 0.99302 | 0.9974 | met on the schematic |
| Reference current after a supply ramp from 0 V (100 uA nominal at tt, mid code) | at least 50 | 63.742 | uA | ss_cold | 63.742 | 114.72 | met on the schematic |
| From VDD at 90% until the supply current stays within 5% of its final value | at most 10 | 6.7022 | us | ss_cold | 3.6919 | 6.7022 | met on the schematic |
| Gain of a 2 GHz tone after start-up from a supply ramp, whole circuit | at least 10 | 11.211 | dB | tt | 11.211 | 11.211 | met on the schematic |
| Gain of a 2 GHz tone after start-up from a supply ramp, whole circuit | at least 10 | 8.2355 | dB | ss_hot | 8.2355 | 11.372 | missed on the schematic |
| Output peak-to-peak with no input after start-up; every loop settles | at most 2 | 0.0017714 | mV | ss_cold | 0.00017124 | 0.0017714 | met on the schematic |
| NF over 30 mismatch samples at typical | at most 5 | 6.1309 | dB | tt sample 25 | 5.9588 | 6.1309 | missed on the schematic |
| S21 over 30 mismatch samples at typical | at least 10 | 4.5689 | dB | tt sample 25 | 4.5689 | 5.3302 | missed on the schematic |
| NF at 2 GHz from .noise against the closed-form noise factor | at most 1 | 0.0927 | dB | tt | 0.0927 | 0.0927 | met on the schematic |
| Verilog-A model S21 at 2 GHz against the transistors, model fitted at the same corner | at most 1 |  | dB |  |  |  | not measured |
| Least step of Iref between neighbouring trim codes, 00 to 11 | at least 5 | 7.3274 | % | ff_cold | 7.3274 | 8.4293 | met on the schematic |
| Greatest step of Iref between neighbouring trim codes | at most 15 | 9.5072 | % | ss_hot | 7.8304 | 9.5072 | met on the schematic |
| Start-up leg current after settling, share of Iref | at most 1 | 2.6254e-08 | % | ss_hot | 6.5516e-15 | 2.6254e-08 | met on the schematic |
| Iref after a 100 us supply ramp, mid code | at least 50 | 63.676 | uA | ss_cold | 63.676 | 114.56 | met on the schematic |
| M3's least drain current over the two-tone window, share of its mean (bias at least 1.5 times the peak signal current) | at least 33 | 78.064 | % | ss_cold | 78.064 | 87.149 | met on the schematic |
| Output peak-to-peak 30 to 50 ns after a 1 mV input kick, from the operating point with a 5 ps step | at most 2 | 4.0328e-06 | mV | ss_cold | 7.918e-07 | 4.0328e-06 | met on the schematic |
| VDD less the filtered gate line of the feedback follower Mf | at least 150 | 188.81 | mV | ss_hot | 188.81 | 278 | met on the schematic |
| VDD less the filtered gate line of the output follower MB | at least 150 | 162.12 | mV | ss_cold | 162.12 | 190.67 | met on the schematic |
