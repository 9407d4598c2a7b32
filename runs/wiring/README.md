# Wiring capacitance of the drawn core

`make wiring` runs the `probe` bench at tt on the drawn core (`signoff sim signoff/lna.toml probe --corner tt --samples 0`, into `build/wiring/`) and sums the `Cw` lines of the extracted core in that run's `cells.spice` with `tools/netwiring.tcl`. Each line of `tt.txt` gives a net's total wiring capacitance and its largest part, by the net at the other end. Magic reports a capacitor's bottom plate to the substrate as wiring to vss, so a net that carries bottom plates (in, f, gb and d) shows them here, while the schematic's `cap_cmim` has none.

The first-drawing column is the same sum on the drawing before the summing stage was redrawn as one stack (three rows of interleaved M1/M2 units, M2c in a block of its own, M3 at 50 fingers and seven Cd3 units), read from that run's `cells.spice` with the same script. The last column is the wire load that the schematic of revision 2 carried for each net before the core was drawn (its `CW` capacitors, all to vss). Nets without one are marked "none".

| Net | First drawing | Now (`tt.txt`) | Largest part now | Schematic estimate |
|---|---|---|---|---|
| in | 191.5 fF | 127.0 fF | 86.3 fF to vss (the 10 bottom plates of Cin) | none |
| x | 182.9 fF | 137.9 fF | 86.6 fF to vss | 20 fF |
| y | 57.6 fF | 44.5 fF | 33.4 fF to vss | 15 fF |
| d | 279.0 fF | 133.9 fF | 87.0 fF to vss (with the 4 bottom plates of Cd3) | 10 fF |
| s | 75.1 fF | 54.4 fF | 19.0 fF to d | 10 fF |
| o | 221.0 fF | 221.0 fF | 60.1 fF to vdd | 20 fF |
| fb | 109.9 fF | 48.5 fF | 26.3 fF to f (Cfb's top plates, between RF and Cfb) | none |
| gb | 92.5 fF | 85.4 fF | 40.1 fF to vss (the 4 bottom plates of Cb) | 5 fF |
| t3 | 49.7 fF | 102.6 fF | 52.7 fF to g3 (M3 is now 110 fingers in two rows) | none |
| t3c | 47.5 fF | 34.5 fF | 18.2 fF to vss | none |
| g3 | 48.2 fF | 84.8 fF | 52.7 fF to t3 | 5 fF |
| gf | 29.4 fF | 29.4 fF | 11.4 fF to vss | 5 fF |
| f | 26.3 fF | 130.4 fF | 68.4 fF to vss (the 8 bottom plates of Cfb) | 10 fF |

t3 and g3 grew with M3, and most of that is between them, where the follower bootstraps it. In the first drawing Cfb's bottom plates sat on fb, which Cfb ties to x at RF, and Cin had 15 units. Cfb's plates now sit on f, which Mf drives.

Note that the extraction is of capacitance only, and that the devices' own junction and overlap capacitances are in their models rather than in these lines.
