| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least from 0.6 to 5 GHz | at least 10 | 2.6459 | dB | ss_hot | 2.6459 | 6.1225 | missed on the schematic |
| NF from .noise, 290 K source, greatest from 1 to 5 GHz | at most 5 | 7.4435 | dB | ss_hot | 5.3992 | 7.4435 | missed on the schematic |
| S11, greatest from 0.6 to 5 GHz | at most -8 | -8.462 | dB | ss_hot | -10.63 | -8.462 | met on the schematic |
| IIP3, tones at 2.0 and 2.1 GHz, extrapolated from -30 dBm per tone | at least -10 | -8.9755 | dBm | ss_cold | -8.9755 | -3.7753 | met on the schematic |
| S21 at 2 GHz minus the VDD-to-output gain, least from 20 to 500 MHz | at least 10 | 24.125 | dB | ss_cold | 24.125 | 26.314 | met on the schematic |
| Supply power at mid trim code, idle, from a transient | at most 30 | 27.571 | mW | tt | 27.571 | 27.571 | met on the schematic |
| S21, least from 0.6 to 6 GHz | at least 10 | 0.64438 | dB | ss_hot | 0.64438 | 3.9404 | missed on the schematic (stretch) |
| IIP3 stretch goal at typical | at least -5 | -7.4299 | dBm | tt | -7.4299 | -7.4299 | missed on the schematic (stretch) |
| Rollett K, least from 10 MHz to 20 GHz | at least 1 | 84.194 |  | ss_hot | 84.194 | 173.9 | met on the schematic |
| Rollett \|delta\|, greatest from 10 MHz to 20 GHz | at most 1 | 0.99744 |  | ff_cold | 0.99296 | 0.99744 | met on the schematic |
| Reference current after a supply ramp from 0 V (100 uA nominal at tt, mid code) | at least 50 | 63.742 | uA | ss_cold | 63.742 | 114.72 | met on the schematic |
| From VDD at 90% until the supply current stays within 5% of its final value | at most 10 | 6.6519 | us | ss_cold | 3.8582 | 6.6519 | met on the schematic |
| Gain of a 2 GHz tone after start-up from a supply ramp, whole circuit | at least 10 | 11.642 | dB | tt | 11.642 | 11.642 | met on the schematic |
| Gain of a 2 GHz tone after start-up from a supply ramp, whole circuit | at least 10 | 8.5948 | dB | ss_hot | 8.5948 | 11.853 | missed on the schematic |
| Output peak-to-peak with no input after start-up; every loop settles | at most 2 | 0.0020879 | mV | ss_cold | 0.00029785 | 0.0020879 | met on the schematic |
| NF over 30 mismatch samples at typical | at most 5 | 6.1073 | dB | tt sample 25 | 5.9615 | 6.1073 | missed on the schematic |
| S21 over 30 mismatch samples at typical | at least 10 | 5.3615 | dB | tt sample 25 | 5.3615 | 6.0487 | missed on the schematic |
| NF at 2 GHz from .noise against the closed-form noise factor | at most 1 | 0.1193 | dB | tt | 0.1193 | 0.1193 | met on the schematic |
| Verilog-A model S21 at 2 GHz against the transistors, model fitted at the same corner | at most 1 |  | dB |  |  |  | not measured |
| Least step of Iref between neighbouring trim codes, 00 to 11 | at least 5 | 7.3266 | % | ff_cold | 7.3266 | 8.4317 | met on the schematic |
| Greatest step of Iref between neighbouring trim codes | at most 15 | 9.5086 | % | ss_hot | 7.83 | 9.5086 | met on the schematic |
| Start-up leg current after settling, share of Iref | at most 1 | 2.6266e-08 | % | ss_hot | 6.5512e-15 | 2.6266e-08 | met on the schematic |
| Iref after a 100 us supply ramp, mid code | at least 50 | 63.675 | uA | ss_cold | 63.675 | 114.57 | met on the schematic |
| M3's least drain current over the two-tone window, share of its mean (bias at least 1.5 times the peak signal current) | at least 33 | 80.684 | % | ss_cold | 80.684 | 88.906 | met on the schematic |
| Output peak-to-peak 30 to 50 ns after a 1 mV input kick, from the operating point with a 5 ps step | at most 2 | 5.5444e-06 | mV | ss_cold | 9.9275e-07 | 5.5444e-06 | met on the schematic |
| VDD less the filtered gate line of the feedback follower Mf | at least 150 | 188.81 | mV | ss_hot | 188.81 | 278 | met on the schematic |
| VDD less the filtered gate line of the output follower MB | at least 150 | 83.054 | mV | ss_cold | 83.054 | 103.17 | missed on the schematic |
