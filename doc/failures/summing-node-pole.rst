Summing node pole near 1.9 GHz
==============================

Node s carries about 0.5 pF at tt (0.59 pF at ss_hot) against 168 ohm, which
puts its pole at 1.9 GHz instead of the 6.5 GHz of the node budget (runs/op).
The devices on s are Mp (Cgd 75 fF, Cdb 32 fF), MB through Cb (Cgd 105 fF and
the bootstrapped part of its 211 fF Cgs), M2c (Cgd 72 fF, Cdb 30 fF), the
substrate part of XRPP and the wire estimate. Overlap capacitance in this kit
is about 0.4 fF per um of width, roughly twice what the budget assumed.

S21 falls from about 14 dB at 0.6 GHz to 5.7 dB at 5 GHz at tt (s21,
runs/signoff). Sizing searches over M2, M2c, Mp, MB, Rd3 and the input ladder
traded low-band gain against the pole and did not close 5 GHz within 30 mW.
This is open and listed. Closing it needs the current and gain redivided
between M1, the summing stage and MB, as doc/budget.rst sets out.
