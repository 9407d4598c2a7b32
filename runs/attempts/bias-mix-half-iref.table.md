# bias-mix-half-iref

Every replica leg takes half its current from Iref and half from the Vgs/R current, instead of 38 and 62 percent, so that the legs lean toward a current that holds gm times R at 125 C. The 2 GHz gain of the whole circuit at ss_hot rises by 0.2 dB and the branch share there reaches 90.0 percent, but every leg loses about 4 points at ss_cold, where Iref is at 64 percent of tt, and the branch share falls to 81.8 percent there. A mix of 45 percent gave 8.66 dB and 89.1 percent at ss_hot and 83.4 percent at ss_cold. Any linear mix of these two currents trades one slow corner against the other, so the share alone cannot lift the gain when hot without losing the cold branch share. Not adopted.

Figures from `signoff sim signoff/lna.toml func --corner CORNER --samples 0` on the extracted core of the drawing (after `make layout`), on a copy of the landed netlist with `bias-mix-half-iref.patch` applied (`patch -p1`). The landed netlist's own figure, from the same command on an unchanged copy, is in parentheses. The branch share is against the landed tt currents that `benches/func.sp` carries. Only `func` was run, at tt, ss_cold and ss_hot.

| Corner | 2 GHz gain, dB | Branch share, % | Mf and MB lines, mV | gm/gds of M2 and M2c | s margin, mV | Power, mW |
|---|---|---|---|---|---|---|
| tt | 10.06 (10.08) | 99.8 (100) | 355 and 356 (355 and 355) | 9.2 and 15.6 (9.2 and 15.5) | 381 (380) | 23.93 (23.94) |
| ss_cold | 10.67 (11.15) | 81.8 (85.6) | 183 and 189 (169 and 174) | 10.5 and 18.3 (10.3 and 16.9) | 330 (256) | 17.84 (18.79) |
| ss_hot | 8.74 (8.55) | 90.0 (87.9) | 216 and 223 (227 and 232) | 6.8 and 10.0 (6.9 and 10.9) | 103 (146) | 20.08 (19.49) |
