# layout-first-drawing

The first drawing of lna_core, DRC clean and LVS matched, before the parasitics were cut. Every MOS had the generator's Metal2 stripe on each source and drain strip and gate contacts at both ends. The y and d tracks of the M1/M2 array ran beside the x gate rows, M2c's drain and source straps lay side by side, and MB's gate rows sat over its own isolated p-well. Not adopted.

Figures from `signoff sim signoff/lna.toml BENCH --corner tt --samples 0` with `layout-first-drawing.patch` applied (`patch -p1`) and `make layout`, on the lna_match of revision 2 (L1 1.6 nH, Cp 13 x 13 um). The landed drawing's figures on that same ladder are in parentheses, and those of the landed design (its own ladder, L1 2.0 nH and Cp 18 x 18 um, runs/signoff) in brackets. The other corners and benches were not run on this drawing. Limits: S21 at least 10 dB, NF at most 5.0 dB, S11 at most -8 dB.

| Figure at tt | First drawing | Landed drawing, same ladder | Landed design |
|---|---|---|---|
| S21 least, 0.6 to 5 GHz, dB | 1.26 | (2.82) | [2.93] |
| S21 at 2 GHz, dB | 9.64 | (10.25) | [10.10] |
| S11 greatest, dB | -6.41 | (-7.05) | [-9.39] |
| NF greatest, 1 to 5 GHz, dB | 6.28 | | [5.79] |
| Supply rejection, dB | 14.98 | | [15.43] |
| C at y (probe), fF | 353 | (294) | [298] |
| C at s (probe), fF | 487 | (441) | [442] |

On the schematic of the same netlist, y carries 218 fF and s 332 fF (runs/probe of revision 2, with the estimated wire loads).
