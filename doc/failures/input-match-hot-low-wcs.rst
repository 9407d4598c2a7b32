S11 at fast MOS with wcs passives on the hot, low supply
=========================================================

The crossing run took ff MOS with wcs passives only at 1.32 V and -40 C, and
fast, hot and low supply only with typical passives. The combination of the
two, ff MOS with wcs passives at 1.08 V and 125 C, was never simulated, and
there S11 reached -7.95 dB at 2.40 GHz (lna_top at code 10, the extracted
core, the sparam bench's sweep). At rfin the input was 26.3 - j21.1 ohm.

Cause
-----

The core's input looks like a resistance in parallel with about 1 pF. The
resistance is (RF + Rof) / (1 + A Asf), so it follows the input loop's gain.
At this crossing M1 and Mf run at 2.35 and 0.76 mA, against 2.88 and 0.90 mA
at tt, because the bias legs mix Iref with a Vgs/R current that falls with wcs
rppd, fast MOS and heat. gm1 falls to 22.6 mS from 29.4 mS and the resistance
rises to 94 ohm, against 74 ohm at tt and 61 ohm at ff_cold. S11 then sits
between -8.1 and -8.9 dB from 0.6 to 2.8 GHz whatever the ladder does, and
the larger Cp of the wcs cmim corner takes the middle of that plateau past
-8 dB. The ladder already traded this plateau against the 5 GHz edge at
ff_cold, so the best ladder alone left -8.12 dB
(runs/attempts/match-ladder-wcs-crossing).

The parallel capacitance is the other half, and part of it was our own
drawing. Cfb's bottom plates sat on fb, between Cfb and RF. Cfb is a short at
RF, so their 69 fF to the substrate loaded x directly, although the comment
beside Cfb said that they loaded x only through RF. Cin's 15 bottom plates put
another 127 fF on in.

Fix
---

RF now sits on x and Cfb between RF and the follower, with its bottom plates
on f, which Mf drives from about 80 ohm. The series path from x to f is the
same, so the loop and its DC and low-frequency behaviour are unchanged. Cin
went to 10 units (13.5 pF), which takes 41 fF of plates off in, and the
ladder was retuned to L1 1.90 nH and Cp 16.75 x 16.75 um (0.42 pF). The wiring
at tt went from 192 to 127 fF on in and from 189 to 138 fF on x (runs/wiring).

S11 is now at most -8.52 dB over the four corners and the five crossings,
with the greatest at this crossing at 0.6 GHz (runs/crossings), and -8.52 dB
in the package at ss_hot (runs/signoff). The lower input capacitance also
raised the least S21 by 0.25 to 0.31 dB and lowered NF by 0.08 to 0.18 dB
at every corner, and IIP3 fell by up to 0.1 dB with the higher gain (-8.79
dBm at ss_cold). RF at 185 ohm also held S11, but it cost 0.12 dB of
the 2 GHz gain at ss_hot and the packaged S21 there
(runs/attempts/input-rf-185), and Cin at 10 units with the old Cfb and a
retuned ladder gave -8.17 dB (runs/attempts/cin-ten-units-ladder).

signoff/lna_crossing.toml now holds S11 at this crossing in CI. The input
resistance itself still rises on the hot, low supply, since the bias is
unchanged.
