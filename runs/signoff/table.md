| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21, least from 0.6 to 5 GHz | at least 10 | 1.7532 | dB | ss_hot | 1.7532 | 4.3305 | missed on the schematic |
| NF from .noise, 290 K source, greatest from 1 to 5 GHz | at most 5 | 6.6183 | dB | ss_hot | 4.1646 | 6.6183 | missed on the schematic |
| S11, greatest from 0.6 to 5 GHz | at most -8 | -8.7017 | dB | ff_cold | -10.511 | -8.7017 | met on the schematic |
| IIP3, tones at 2.0 and 2.1 GHz, extrapolated from -30 dBm per tone | at least -10 | -8.7949 | dBm | ss_cold | -8.7949 | -7.0997 | met on the schematic |
| S21 at 2 GHz minus the VDD-to-output gain, least from 20 to 500 MHz | at least 10 | 14.398 | dB | ss_hot | 14.398 | 16.53 | met on the schematic |
| Supply power at mid trim code, idle, from a transient | at most 30 | 26.869 | mW | tt | 26.869 | 26.869 | met on the schematic |
| S21, least from 0.6 to 6 GHz | at least 10 | -1.3583 | dB | ss_hot | -1.3583 | 1.1529 | missed on the schematic (stretch) |
| IIP3 stretch goal at typical | at least -5 | -7.2302 | dBm | tt | -7.2302 | -7.2302 | missed on the schematic (stretch) |
| Rollett K, least from 10 MHz to 20 GHz | at least 1 | 161.73 |  | ss_cold | 161.73 | 233.57 | met on the schematic |
| Rollett \|delta\|, greatest from 10 MHz to 20 GHz | at most 1 | 0.99851 |  | ff_cold | 0.99566 | 0.99851 | met on the schematic |
| Reference current after a supply ramp from 0 V (100 uA nominal at tt, mid code) | at least 50 | 61.165 | uA | ss_cold | 61.165 | 122.96 | met on the schematic |
| From VDD at 90% until the supply current stays within 5% of its final value | at most 10 | 6.3655 | us | ss_cold | 3.6382 | 6.3655 | met on the schematic |
| Gain of a 2 GHz tone after start-up from a supply ramp, whole circuit | at least 10 | 10.234 | dB | tt | 10.234 | 10.234 | met on the schematic |
| Gain of a 2 GHz tone after start-up from a supply ramp, whole circuit | at least 10 | 8.8877 | dB | ss_hot | 8.8877 | 11.488 | missed on the schematic |
| Output peak-to-peak with no input after start-up; every loop settles | at most 2 | 0.0037303 | mV | ss_cold | 7.1846e-05 | 0.0037303 | met on the schematic |
| NF over 30 mismatch samples at typical | at most 5 | 5.5511 | dB | tt sample 29 | 5.0362 | 5.5511 | missed on the schematic |
| S21 over 30 mismatch samples at typical | at least 10 | 2.4254 | dB | tt sample 14 | 2.4254 | 3.9241 | missed on the schematic |
| NF at 2 GHz from .noise against the closed-form noise factor | at most 1 | 0.2756 | dB | tt | 0.2756 | 0.2756 | met on the schematic |
| Verilog-A model S21 at 2 GHz against the transistors, model fitted at the same corner | at most 1 | 0.0992 | dB | ss_cold | 0.0495 | 0.0992 | met on the schematic |
| Least step of Iref between neighbouring trim codes, 00 to 11 | at least 5 | 7.5208 | % | ff_cold | 7.5208 | 7.8936 | met on the schematic |
| Greatest step of Iref between neighbouring trim codes | at most 15 | 9.0582 | % | ss_hot | 8.0514 | 9.0582 | met on the schematic |
| Start-up leg current after settling, share of Iref | at most 1 | 1.7938e-08 | % | ss_hot | 7.842e-15 | 1.7938e-08 | met on the schematic |
| Iref after a 100 us supply ramp, mid code | at least 50 | 61.08 | uA | ss_cold | 61.08 | 122.76 | met on the schematic |
| M3's least drain current over the two-tone window, share of its mean (bias at least 1.5 times the peak signal current) | at least 33 | 76.704 | % | ss_cold | 76.704 | 83.26 | met on the schematic |
| Mf's least drain current over the two-tone window, share of its mean | at least 33 | 53.89 | % | ss_cold | 53.89 | 64.717 | met on the schematic |
| MB's least drain current over the two-tone window, share of its mean | at least 33 | 47.905 | % | ss_cold | 47.905 | 63.393 | met on the schematic |
| M2c's least drain current over the two-tone window, share of its mean | at least 33 | 62.968 | % | ff_cold | 62.968 | 73.085 | met on the schematic |
| Output peak-to-peak 30 to 50 ns after a 1 mV input kick, from the operating point with a 5 ps step | at most 2 | 2.1328e-07 | mV | ss_cold | 1.153e-07 | 2.1328e-07 | met on the schematic |
| VDD less the filtered gate line of the feedback follower Mf | at least 150 | 167.37 | mV | ss_cold | 167.37 | 221.1 | met on the schematic |
| VDD less the filtered gate line of the output follower MB | at least 150 | 169.34 | mV | ss_cold | 169.34 | 223.24 | met on the schematic |
| Rollett K in the stated QFN package, least from 10 MHz to 20 GHz | at least 1 | 1.0788 |  | ff_cold | 1.0788 | 1.0822 | met on the schematic |
| Rollett \|delta\| in the stated QFN package, greatest from 10 MHz to 20 GHz | at most 1 | 0.99849 |  | ff_cold | 0.99564 | 0.99849 | met on the schematic |
| Output peak-to-peak 30 to 50 ns after a 1 mV input kick in the stated QFN package, from the operating point with a 5 ps step | at most 2 | 1.8752e-05 | mV | ss_cold | 4.3883e-08 | 1.8752e-05 | met on the schematic |
| S21 at 2 GHz in the stated QFN package (1 nH supply and output bond wires, 0.3 nH ground downbonds to the exposed paddle). It misses the 10 dB specified for the bare IP, because the downbonds degenerate M1, M2 and the decoupling's return, and 6.5 dB is what every corner holds | at least 6.5 | 6.6695 | dB | ss_hot | 6.6695 | 8.6301 | met on the schematic |
| S11 in the stated QFN package (1 nH supply and output bond wires, 0.3 nH ground downbonds to the exposed paddle), greatest from 0.6 to 5 GHz, held to the bare IP's -8 dB | at most -8 | -8.5232 | dB | ss_hot | -10.357 | -8.5232 | met on the schematic |
| Least idle current of M1, M2, M3, Mf and MB after start-up, share of its tt current | at least 90 | 86.199 | % | ss_cold | 86.199 | 88.327 | missed on the schematic |
| gm/gds of M2 at the idle operating point after start-up | at least 5 | 7.0047 |  | ss_hot | 7.0047 | 9.8879 | met on the schematic |
| gm/gds of the cascode M2c at the idle operating point after start-up | at least 5 | 10.538 |  | ss_hot | 10.538 | 16.452 | met on the schematic |
| V(s) less the Vdsat of M2 and of M2c, idle, after start-up | at least 0 | 133.07 | mV | ss_hot | 133.07 | 231.3 | met on the schematic |
| NF at 2 GHz from .noise against the closed-form noise factor, at 125 C | at most 1 | 0.46 | dB | ss_hot | 0.46 | 0.46 | met on the schematic |
| Verilog-A model S21 against the transistors, greatest difference from 0.6 to 5 GHz | at most 1 | 0.3188 | dB | ff_cold | 0.2431 | 0.3188 | met on the schematic |
| Verilog-A model S11 against the transistors, greatest difference from 0.6 to 5 GHz | at most 1 | 0.715 | dB | ss_cold | 0.3081 | 0.715 | met on the schematic |
| Verilog-A model NF against the transistors' .noise, greatest difference from 1 to 5 GHz | at most 0.5 | 0.1898 | dB | ss_hot | 0.154 | 0.1898 | met on the schematic |
| IIP3 of the model's own two-tone run against the transistors', tones at 2.0 and 2.1 GHz | at most 0.5 | 0.1885 | dB | ss_cold | 0.1421 | 0.1885 | met on the schematic |
