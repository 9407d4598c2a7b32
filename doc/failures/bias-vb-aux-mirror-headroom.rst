vb_aux leg loses current near the supply
========================================

The vb_aux replica copies M3 over 20 times Rs3 (6400 ohm), so the line sits
within about 0.1 V of VDD at M3's gate (1.11 V at tt, 1.02 V at ss_hot and
1.01 V at ss_cold, runs/op). Its PMOS mirror then leaves saturation and the leg carries
less than its share of Iref. M3 runs at 1.50 mA at tt against the 2.0 mA that
its 40 fingers would take at full leg current, and at 0.98 mA at ss_cold.

This is open. M3 keeps 81 percent of its mean current at the two-tone peak
(m3_current_floor, ss_cold, runs/signoff), so linearity holds, but M3's share
of the cancellation moves with the supply. A lower Rs3 with more M3 fingers, or
a leg mirror with more headroom, are the two ways out.
