Cd3's bottom plates on d
========================

Cd3 couples M3's signal current into d, with its bottom plates on d, the
low-impedance side. The floorplan counted about 6 fF of substrate capacitance
for each 30 x 30 um unit, 42 fF for seven. Extracting the summing block with
and without the units gave about 97 fF on d for seven (60 fF to vss, the rest
to t3c), because the plate's fringe and its bridges count as much as its area.

Four units (5.4 pF) give the same S21 and NF as seven on the schematic core,
since the capacitor is still small against Rd3 across the band, so Cd3 went to
four units. d's wiring fell from 279 fF in the first drawing to about 134 fF.
