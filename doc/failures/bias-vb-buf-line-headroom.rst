vb_buf line above VDD - 0.15 V at the slow corners
==================================================

The vb_buf replica copies MB at its own density (2 of its 130 fingers, 48 uA/um)
over 65 times RsB (1950 ohm). At the slow corners its Vgs with body effect is
about 0.7 V, and with the 0.38 V sink drop the line reaches 1.00 V at ss_cold
and 0.98 V at ss_hot, against 0.93 V. The feeding PMOS pair then leaves
saturation, and MB carries 7.9 mA at ss_cold and 8.8 mA at ss_hot against
11.5 mA at tt (runs/op).

This is open and listed (buf_line_headroom, 83 mV at ss_cold, runs/signoff).
The line drops only if MB runs at a lower current density or RsB drops less
voltage. A replica at 20 uA/um over 1000 ohm stayed 0.20 to 0.24 V below VDD at
both slow corners in a scratch run, but halving MB's density doubles its width
and its capacitance on the summing node, which already sets the bandwidth.
