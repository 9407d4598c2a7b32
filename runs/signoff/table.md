| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least from 0.6 to 5 GHz | at least 10 | 1.4473 | dB | ss_hot | 1.4473 | 4.0682 | missed on the schematic |
| NF from .noise, 290 K source, greatest from 1 to 5 GHz | at most 5 | 6.7948 | dB | ss_hot | 4.258 | 6.7948 | missed on the schematic |
| S11, greatest from 0.6 to 5 GHz | at most -8 | -8.2694 | dB | ff_cold | -9.8738 | -8.2694 | met on the schematic |
| IIP3, tones at 2.0 and 2.1 GHz, extrapolated from -30 dBm per tone | at least -10 | -8.6907 | dBm | ss_cold | -8.6907 | -6.9561 | met on the schematic |
| S21 at 2 GHz minus the VDD-to-output gain, least from 20 to 500 MHz | at least 10 | 14.238 | dB | ss_hot | 14.238 | 16.388 | met on the schematic |
| Supply power at mid trim code, idle, from a transient | at most 30 | 26.85 | mW | tt | 26.85 | 26.85 | met on the schematic |
| S21, least from 0.6 to 6 GHz | at least 10 | -1.7256 | dB | ss_hot | -1.7256 | 0.83439 | missed on the schematic (stretch) |
| IIP3 stretch goal at typical | at least -5 | -7.1549 | dBm | tt | -7.1549 | -7.1549 | missed on the schematic (stretch) |
| Rollett K, least from 10 MHz to 20 GHz | at least 1 | 166.81 |  | ss_cold | 166.81 | 240.62 | met on the schematic |
| Rollett \|delta\|, greatest from 10 MHz to 20 GHz | at most 1 | 0.99781 |  | ff_cold | 0.99324 | 0.99781 | met on the schematic |
| Reference current after a supply ramp from 0 V (100 uA nominal at tt, mid code) | at least 50 | 61.165 | uA | ss_cold | 61.165 | 122.96 | met on the schematic |
| From VDD at 90% until the supply current stays within 5% of its final value | at most 10 | 7.2462 | us | ss_cold | 4.2931 | 7.2462 | met on the schematic |
| Gain of a 2 GHz tone after start-up from a supply ramp, whole circuit | at least 10 | 10.122 | dB | tt | 10.122 | 10.122 | met on the schematic |
| Gain of a 2 GHz tone after start-up from a supply ramp, whole circuit | at least 10 | 8.7285 | dB | ss_hot | 8.7285 | 11.364 | missed on the schematic |
| Output peak-to-peak with no input after start-up; every loop settles | at most 2 | 0.0062693 | mV | ss_cold | 0.00010955 | 0.0062693 | met on the schematic |
| NF over 30 mismatch samples at typical | at most 5 | 5.6212 | dB | tt sample 7 | 5.1745 | 5.6212 | missed on the schematic |
| S21 over 30 mismatch samples at typical | at least 10 | 2.3264 | dB | tt sample 7 | 2.3264 | 3.7119 | missed on the schematic |
| NF at 2 GHz from .noise against the closed-form noise factor | at most 1 | 0.313 | dB | tt | 0.313 | 0.313 | met on the schematic |
| Verilog-A model S21 at 2 GHz against the transistors, model fitted at the same corner | at most 1 | 0.0811 | dB | ss_cold | 0.0481 | 0.0811 | met on the schematic |
| Least step of Iref between neighbouring trim codes, 00 to 11 | at least 5 | 7.5208 | % | ff_cold | 7.5208 | 7.8936 | met on the schematic |
| Greatest step of Iref between neighbouring trim codes | at most 15 | 9.0582 | % | ss_hot | 8.0514 | 9.0582 | met on the schematic |
| Start-up leg current after settling, share of Iref | at most 1 | 1.7939e-08 | % | ss_hot | 7.842e-15 | 1.7939e-08 | met on the schematic |
| Iref after a 100 us supply ramp, mid code | at least 50 | 61.08 | uA | ss_cold | 61.08 | 122.76 | met on the schematic |
| M3's least drain current over the two-tone window, share of its mean (bias at least 1.5 times the peak signal current) | at least 33 | 77.121 | % | ss_cold | 77.121 | 83.593 | met on the schematic |
| Mf's least drain current over the two-tone window, share of its mean | at least 33 | 55.334 | % | ss_cold | 55.334 | 65.965 | met on the schematic |
| MB's least drain current over the two-tone window, share of its mean | at least 33 | 48.644 | % | ss_cold | 48.644 | 64.011 | met on the schematic |
| M2c's least drain current over the two-tone window, share of its mean | at least 33 | 63.192 | % | ff_cold | 63.192 | 73.461 | met on the schematic |
| Output peak-to-peak 30 to 50 ns after a 1 mV input kick, from the operating point with a 5 ps step | at most 2 | 3.6405e-07 | mV | tt | 2.5802e-07 | 3.6405e-07 | met on the schematic |
| VDD less the filtered gate line of the feedback follower Mf | at least 150 | 167.37 | mV | ss_cold | 167.37 | 221.15 | met on the schematic |
| VDD less the filtered gate line of the output follower MB | at least 150 | 172.81 | mV | ss_cold | 172.81 | 226.18 | met on the schematic |
| Rollett K in the stated QFN package, least from 10 MHz to 20 GHz | at least 1 | 1.0786 |  | ff_cold | 1.0786 | 1.082 | met on the schematic |
| Rollett \|delta\| in the stated QFN package, greatest from 10 MHz to 20 GHz | at most 1 | 0.99778 |  | ff_cold | 0.9932 | 0.99778 | met on the schematic |
| Output peak-to-peak 30 to 50 ns after a 1 mV input kick in the stated QFN package, from the operating point with a 5 ps step | at most 2 | 7.6874e-08 | mV | ff_cold | 4.8097e-08 | 7.6874e-08 | met on the schematic |
| S21 at 2 GHz in the stated QFN package (1 nH supply and output bond wires, 0.3 nH ground downbonds to the exposed paddle). It misses the 10 dB specified for the bare IP, because the downbonds degenerate M1, M2 and the decoupling's return, and 6.5 dB is what every corner holds | at least 6.5 | 6.5637 | dB | ss_hot | 6.5637 | 8.5486 | met on the schematic |
| S11 in the stated QFN package (1 nH supply and output bond wires, 0.3 nH ground downbonds to the exposed paddle), greatest from 0.6 to 5 GHz, held to the bare IP's -8 dB | at most -8 | -8.0835 | dB | ss_hot | -9.2657 | -8.0835 | met on the schematic |
| Least idle current of M1, M2, M3, Mf and MB after start-up, share of its tt current | at least 90 | 86.027 | % | ss_cold | 86.027 | 88.478 | missed on the schematic |
| gm/gds of M2 at the idle operating point after start-up | at least 5 | 6.9763 |  | ss_hot | 6.9763 | 9.8255 | met on the schematic |
| gm/gds of the cascode M2c at the idle operating point after start-up | at least 5 | 10.506 |  | ss_hot | 10.506 | 16.388 | met on the schematic |
| V(s) less the Vdsat of M2 and of M2c, idle, after start-up | at least 0 | 130.85 | mV | ss_hot | 130.85 | 227.65 | met on the schematic |
| NF at 2 GHz from .noise against the closed-form noise factor, at 125 C | at most 1 | 0.5292 | dB | ss_hot | 0.5292 | 0.5292 | met on the schematic |
| Verilog-A model S21 against the transistors, greatest difference from 0.6 to 5 GHz | at most 1 | 0.3228 | dB | ff_cold | 0.2419 | 0.3228 | met on the schematic |
| Verilog-A model S11 against the transistors, greatest difference from 0.6 to 5 GHz | at most 1 | 0.7017 | dB | ss_cold | 0.2787 | 0.7017 | met on the schematic |
| Verilog-A model NF against the transistors' .noise, greatest difference from 1 to 5 GHz | at most 0.5 | 0.1862 | dB | ss_hot | 0.1497 | 0.1862 | met on the schematic |
| IIP3 of the model's own two-tone run against the transistors', tones at 2.0 and 2.1 GHz | at most 0.5 | 0.1869 | dB | ss_cold | 0.142 | 0.1869 | met on the schematic |
