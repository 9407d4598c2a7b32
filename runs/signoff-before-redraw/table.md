| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least from 0.6 to 5 GHz | at least 10 | 0.61298 | dB | ss_hot | 0.61298 | 3.1701 | missed on the schematic |
| NF from .noise, 290 K source, greatest from 1 to 5 GHz | at most 5 | 7.283 | dB | ss_hot | 4.6819 | 7.283 | missed on the schematic |
| S11, greatest from 0.6 to 5 GHz | at most -8 | -7.47 | dB | ff_cold | -8.9192 | -7.47 | missed on the schematic |
| IIP3, tones at 2.0 and 2.1 GHz, extrapolated from -30 dBm per tone | at least -10 | -8.5628 | dBm | ss_cold | -8.5628 | -6.8735 | met on the schematic |
| S21 at 2 GHz minus the VDD-to-output gain, least from 20 to 500 MHz | at least 10 | 14.234 | dB | ss_hot | 14.234 | 16.323 | met on the schematic |
| Supply power at mid trim code, idle, from a transient | at most 30 | 23.941 | mW | tt | 23.941 | 23.941 | met on the schematic |
| S21, least from 0.6 to 6 GHz | at least 10 | -3.1887 | dB | ss_hot | -3.1887 | -0.66587 | missed on the schematic (stretch) |
| IIP3 stretch goal at typical | at least -5 | -7.1522 | dBm | tt | -7.1522 | -7.1522 | missed on the schematic (stretch) |
| Rollett K, least from 10 MHz to 20 GHz | at least 1 | 182.19 |  | ss_cold | 182.19 | 243 | met on the schematic |
| Rollett \|delta\|, greatest from 10 MHz to 20 GHz | at most 1 | 0.99727 |  | ff_cold | 0.9921 | 0.99727 | met on the schematic |
| Reference current after a supply ramp from 0 V (100 uA nominal at tt, mid code) | at least 50 | 63.743 | uA | ss_cold | 63.743 | 114.72 | met on the schematic |
| From VDD at 90% until the supply current stays within 5% of its final value | at most 10 | 7.3202 | us | ss_cold | 4.3573 | 7.3202 | met on the schematic |
| Gain of a 2 GHz tone after start-up from a supply ramp, whole circuit | at least 10 | 10.084 | dB | tt | 10.084 | 10.084 | met on the schematic |
| Gain of a 2 GHz tone after start-up from a supply ramp, whole circuit | at least 10 | 8.5451 | dB | ss_hot | 8.5451 | 11.154 | missed on the schematic |
| Output peak-to-peak with no input after start-up; every loop settles | at most 2 | 0.0061788 | mV | ss_cold | 0.00011324 | 0.0061788 | met on the schematic |
| NF over 30 mismatch samples at typical | at most 5 | 6.0752 | dB | tt sample 28 | 5.6496 | 6.0752 | missed on the schematic |
| S21 over 30 mismatch samples at typical | at least 10 | 1.5105 | dB | tt sample 28 | 1.5105 | 2.655 | missed on the schematic |
| NF at 2 GHz from .noise against the closed-form noise factor | at most 1 | 0.3266 | dB | tt | 0.3266 | 0.3266 | met on the schematic |
| Verilog-A model S21 at 2 GHz against the transistors, model fitted at the same corner | at most 1 | 0.0317 | dB | ss_cold | 0.0097 | 0.0317 | met on the schematic |
| Least step of Iref between neighbouring trim codes, 00 to 11 | at least 5 | 7.3295 | % | ff_cold | 7.3295 | 8.4365 | met on the schematic |
| Greatest step of Iref between neighbouring trim codes | at most 15 | 9.5097 | % | ss_hot | 7.8326 | 9.5097 | met on the schematic |
| Start-up leg current after settling, share of Iref | at most 1 | 2.6314e-08 | % | ss_hot | 6.5338e-15 | 2.6314e-08 | met on the schematic |
| Iref after a 100 us supply ramp, mid code | at least 50 | 63.664 | uA | ss_cold | 63.664 | 114.58 | met on the schematic |
| M3's least drain current over the two-tone window, share of its mean (bias at least 1.5 times the peak signal current) | at least 33 | 72.371 | % | ss_cold | 72.371 | 80.084 | met on the schematic |
| Mf's least drain current over the two-tone window, share of its mean | at least 33 | 55.004 | % | ss_cold | 55.004 | 65.509 | met on the schematic |
| MB's least drain current over the two-tone window, share of its mean | at least 33 | 49.236 | % | ss_cold | 49.236 | 64.105 | met on the schematic |
| M2c's least drain current over the two-tone window, share of its mean | at least 33 | 63.73 | % | ff_cold | 63.73 | 72.913 | met on the schematic |
| Output peak-to-peak 30 to 50 ns after a 1 mV input kick, from the operating point with a 5 ps step | at most 2 | 3.9123e-07 | mV | ff_cold | 3.5465e-08 | 3.9123e-07 | met on the schematic |
| VDD less the filtered gate line of the feedback follower Mf | at least 150 | 169.38 | mV | ss_cold | 169.38 | 227.31 | met on the schematic |
| VDD less the filtered gate line of the output follower MB | at least 150 | 174.2 | mV | ss_cold | 174.2 | 232.41 | met on the schematic |
| Rollett K in the stated QFN package, least from 10 MHz to 20 GHz | at least 1 | 1.0783 |  | ff_cold | 1.0783 | 1.0819 | met on the schematic |
| Rollett \|delta\| in the stated QFN package, greatest from 10 MHz to 20 GHz | at most 1 | 0.99722 |  | ff_cold | 0.99205 | 0.99722 | met on the schematic |
| Output peak-to-peak 30 to 50 ns after a 1 mV input kick in the stated QFN package, from the operating point with a 5 ps step | at most 2 | 5.949e-05 | mV | ss_cold | 5.0725e-08 | 5.949e-05 | met on the schematic |
| Least idle current of M1, M2, M3, Mf and MB after start-up, share of its tt current | at least 90 | 85.599 | % | ss_cold | 85.599 | 87.895 | missed on the schematic |
| gm/gds of M2 at the idle operating point after start-up | at least 5 | 6.904 |  | ss_hot | 6.904 | 10.247 | met on the schematic |
| gm/gds of the cascode M2c at the idle operating point after start-up | at least 5 | 10.852 |  | ss_hot | 10.852 | 16.884 | met on the schematic |
| V(s) less the Vdsat of M2 and of M2c, idle, after start-up | at least 0 | 146.4 | mV | ss_hot | 146.4 | 256 | met on the schematic |
| NF at 2 GHz from .noise against the closed-form noise factor, at 125 C | at most 1 | 0.5534 | dB | ss_hot | 0.5534 | 0.5534 | met on the schematic |
| Verilog-A model S21 against the transistors, greatest difference from 0.6 to 5 GHz | at most 1 | 0.2227 | dB | ff_cold | 0.1626 | 0.2227 | met on the schematic |
| Verilog-A model S11 against the transistors, greatest difference from 0.6 to 5 GHz | at most 1 | 0.0883 | dB | ss_hot | 0.012 | 0.0883 | met on the schematic |
| Verilog-A model NF against the transistors' .noise, greatest difference from 1 to 5 GHz | at most 0.5 | 0.2936 | dB | ss_hot | 0.2239 | 0.2936 | met on the schematic |
| IIP3 of the model's own two-tone run against the transistors', tones at 2.0 and 2.1 GHz | at most 0.5 | 0.1826 | dB | ss_cold | 0.1371 | 0.1826 | met on the schematic |
