Code 00 below 50 uA at ss_cold
==============================

With an all-rppd degeneration the reference at ss_cold (1.08 V, -40 C) gave
0.58 of its typical current, and the trim steps were 10 to 11.5 percent. Code 00
then carried 49.3 uA, under the 50 uA that start-up must give. Moving the
reference devices towards weak inversion kept that ratio between 0.56 and 0.58,
because the resistor corner and the temperature slope set it.

A third of the degeneration (334 of 953 ohm) is now rsil, whose tempco of about
3100 ppm/K lowers the resistance when cold and raises it when hot. The
reference then spans 0.64 (ss_cold) to 1.14 (ss_hot) of typical, so it is no
longer strictly constant-gm. The trim branches were made larger too, for steps
of about 8 percent. The failing case was a scratch run that was not kept.

Revision 3 puts a fifth of the degeneration in rsil (about 190 of 969 ohm), so that
Iref rises more at 125 C for the legs to take. An all-rppd reference with
split leg shares met the crossings but left code 00 at 49.1 uA at ss_cold
(runs/attempts/reference-rppd-split-shares). With a fifth, code 00 keeps
52.4 uA there. In runs/signoff the ``bias`` bench gives 61.1 uA at code 10
and ss_cold, and the least step is 7.5 percent (ff_cold).
