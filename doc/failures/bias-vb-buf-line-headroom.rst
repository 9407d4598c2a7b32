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
voltage. One attempt is kept in runs/attempts/mb-low-density: a 3-finger
replica over 1083 ohm puts MB at 33 uA/um (8.5 mA at tt) on 25 ohm, with M2,
M3, Mp and the aux and cascode legs resized around it. The line then keeps
162 mV at ss_cold and 191 mV at ss_hot, but MB has too little current for the
two tones at ss_cold, where IIP3 falls to -10.4 dBm against the -10 dBm limit.
Since IIP3 is a binding row of the specification, the design keeps the denser
MB and this row stays open. Meeting both needs about 8 mA in MB at ss_cold
below a 0.93 V line, so more MB width, and so more capacitance on the summing
node, which already sets the bandwidth.
