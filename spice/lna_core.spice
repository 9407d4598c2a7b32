* lna_core: input stage, noise-cancelling summing stage and output buffer

.subckt lna_core in out vdd vss vss_buf vb_in vb_fb vb_aux vb_cas vb_buf

* input coupling, 10 units (13.5 pF), holds S11 at 0.6 GHz on the hot, low supply
* Each unit's bottom plate puts about 8 fF on in. With 15 units the worst S11
* over the corners and crossings was 0.1 dB higher. Bottom plates (MINUS) on
* the pad side.
XCIN1 x in cap_cmim w=30u l=30u
XCIN2 x in cap_cmim w=30u l=30u
XCIN3 x in cap_cmim w=30u l=30u
XCIN4 x in cap_cmim w=30u l=30u
XCIN5 x in cap_cmim w=30u l=30u
XCIN6 x in cap_cmim w=30u l=30u
XCIN7 x in cap_cmim w=30u l=30u
XCIN8 x in cap_cmim w=30u l=30u
XCIN9 x in cap_cmim w=30u l=30u
XCIN10 x in cap_cmim w=30u l=30u

* input device M1
* 70 x 2 um. The vb_in replica runs at 45 uA a finger with 0.61 V across it;
* with 0.46 V across M1 DIBL leaves 41 uA a finger (2.9 mA) at tt (runs/op).
XM1 y x vss vss sg13_lv_nmos w=140u l=0.13u ng=70
* RD 257 ohm: vY/vX 14.0 dB at 0.6 GHz at tt and 12.5 dB at ss_hot on the
* schematic of revision 2, 13.9 dB at tt drawn (runs/probe), with y at 0.36 V
* at ss_hot (runs/op)
XRD vdd y vss rppd w=4u l=3.692u b=0
* gate bias, 30 kohm
* With Cin and Cfb (24 pF) on x it is also the vb_in line filter (0.73 us).
XRB1 vb_in x vss rppd w=0.5u l=57.692u b=0

* feedback follower Mf driving RF
* 22 fingers at 40 uA (0.9 mA). Low density keeps Vgs near 0.68 V at ss_cold,
* so the line stays 150 mV under VDD with 0.26 V across Rsf.
* Bulk on source in its own isolated p-well.
XMF vdd gf f f sg13_lv_nmos w=44u l=0.13u ng=22
* Cy 1.2 pF, more than ten times the gate of Mf
* Bottom plates (MINUS) on gf, so that y meets only the thinner top-plate
* parasitic in the drawing. gf follows y through Cy, so part of it comes back.
XCY1 y gf cap_cmim w=20u l=20u
XCY2 y gf cap_cmim w=20u l=20u
* 100 kohm
* Below about 100 kohm on the follower gates the coupling high-pass sections
* in the input loop make K negative near 10 MHz at ff_cold.
XRBF vbf_fb gf vss rppd w=0.5u l=192.308u b=0
* Rsf 292 ohm, 11 x 292 ohm in the replica
XRSF f vss vss rppd w=4u l=4.222u b=0
* RF 200 ohm sets Rin with Mf and Rsf
* At 244 ohm the drawn core's Rin at ss_hot left S11 at -7.7 dB near 2 GHz,
* and no ladder held both that and 5 GHz at ff_cold under -8 dB. The lower Rin
* costs about 0.3 dB of gain at every corner.
XRF x fb vss rppd w=2u l=1.277u b=0
* Cfb 8 units (10.8 pF), between RF and the follower
* Bottom plates (MINUS) on f. Cfb is a short at RF, so plates on the x side
* of RF would load the input itself, and Mf drives f from about 80 ohm.
XCFB1 fb f cap_cmim w=30u l=30u
XCFB2 fb f cap_cmim w=30u l=30u
XCFB3 fb f cap_cmim w=30u l=30u
XCFB4 fb f cap_cmim w=30u l=30u
XCFB5 fb f cap_cmim w=30u l=30u
XCFB6 fb f cap_cmim w=30u l=30u
XCFB7 fb f cap_cmim w=30u l=30u
XCFB8 fb f cap_cmim w=30u l=30u

* auxiliary common-source path into the summing node d
* M2 shares the gate and density of M1: 185 fingers, 6.3 mA
* At 140 fingers the worst corner lost 0.4 dB of S21 and 0.2 dB of NF.
XM2 d x vss vss sg13_lv_nmos w=370u l=0.13u ng=185
* cascode M2c, 80 fingers at about 37 uA (3.0 mA), gate on vb_cas
* d is the low-impedance summing node. Wide fingers keep M2c saturated at
* ss_hot.
XM2C s vbf_cas d vss sg13_lv_nmos w=160u l=0.13u ng=80

* auxiliary follower M3 with its own sink
* 110 fingers at 40 uA (4.4 mA), in its own isolated p-well like Mf
* The larger current lets Rd3 fall while M3 keeps 72 percent of its mean on
* the two-tone peak at ss_cold (iip3), and gm2/gm3e goes from 28.5 to 18.7 at
* tt on the schematic (probe).
XM3 vdd g3 t3 t3 sg13_lv_nmos w=220u l=0.13u ng=110
* C3 1.2 pF, about five times the gate of M3, bottom plates on g3 as Cy's
XC31 y g3 cap_cmim w=20u l=20u
XC32 y g3 cap_cmim w=20u l=20u
* 100 kohm, as on gf, for K near 10 MHz at ff_cold
XRB3 vbf_aux g3 vss rppd w=0.5u l=192.308u b=0
* Rs3 62 ohm, 55 x 62 ohm in the replica, 10 um wide for 4.4 mA
XRS3 t3 vss vss rppd w=10u l=2.117u b=0
* Rd3 160 ohm
* M3's signal current reaches d through Rd3 and Cd3. A lower Rd3 moves the
* ratio toward the 11 of full cancellation, but the gain ahead of MB costs
* IIP3 at ss_cold on the schematic. Rd3 at 95 ohm (ratio 11.9) left
* -9.97 dBm there and 70 ohm -10.18 dBm (runs/attempts/aux-path-full-balance).
XRD3 t3 t3c vss rppd w=4u l=2.196u b=0
* Cd3 5.4 pF, 5.9 ohm at 5 GHz against Rd3
* Seven units gave no more S21 or NF on the schematic, and each unit's bottom
* plate adds about 14 fF to d in the drawing, fringe and bridge included.
XCD31 t3c d cap_cmim w=30u l=30u
XCD32 t3c d cap_cmim w=30u l=30u
XCD33 t3c d cap_cmim w=30u l=30u
XCD34 t3c d cap_cmim w=30u l=30u

* summing stage load
* RL 150 ohm at s. The bleed takes 3.3 mA of M2's current past RL straight
* into d, so s keeps M2c saturated at ss_hot. A larger RL costs IIP3 at
* ss_cold, and a smaller one the 2 GHz gain at ss_hot.
* RL as two 300 ohm units, matched with the bleed
XRL1 vdd s vss rppd w=4u l=4.349u b=0
XRL2 vdd s vss rppd w=4u l=4.349u b=0
* bleed 300 ohm, one unit of RL's 4 um rppd
* With M2 at 140 fingers, a 284 ohm bleed left M2c 1.5 mA at ff_cold, and at
* ff MOS with wcs passives its current fell to 27 percent of its mean at the
* two-tone peak. A larger bleed conductance also lowers alpha.
XRBLEED vdd d vss rppd w=4u l=4.349u b=0

* output buffer MB
* 140 fingers at 50 uA (7 mA), in its own isolated p-well, bulk on source
* At 70 fingers the two-tone peak took MB to near cut-off and IIP3 to
* -13.6 dBm at ss_cold. MB's input is the largest part of the capacitance at s.
XMB vdd gb o o sg13_lv_nmos w=280u l=0.13u ng=140
* Cb 5.4 pF, more than ten times the gate of MB
* Bottom plates on gb. gb follows s through Cb at RF, so their substrate
* capacitance (about 40 fF in the drawing) loads s on either side.
XCB1 s gb cap_cmim w=30u l=30u
XCB2 s gb cap_cmim w=30u l=30u
XCB3 s gb cap_cmim w=30u l=30u
XCB4 s gb cap_cmim w=30u l=30u
* 50 kohm, so the MB gate settles within the start-up limit
XRBB vbf_buf gb vss rppd w=0.5u l=96.154u b=0
* RsB 34 ohm, 0.24 V at 7 mA
* It returns to its own ground pin, so that the buffer's current stays out of the
* ground of M1 and M2 in a package.
XRSB o vss_buf vss rppd w=20u l=2.313u b=0
* Cout 11 units (14.9 pF)
XCOUT1 o out cap_cmim w=30u l=30u
XCOUT2 o out cap_cmim w=30u l=30u
XCOUT3 o out cap_cmim w=30u l=30u
XCOUT4 o out cap_cmim w=30u l=30u
XCOUT5 o out cap_cmim w=30u l=30u
XCOUT6 o out cap_cmim w=30u l=30u
XCOUT7 o out cap_cmim w=30u l=30u
XCOUT8 o out cap_cmim w=30u l=30u
XCOUT9 o out cap_cmim w=30u l=30u
XCOUT10 o out cap_cmim w=30u l=30u
XCOUT11 o out cap_cmim w=30u l=30u

* bias line filters, 148 kohm and 5.4 pF (0.80 us, 40 dB at 20 MHz)
XRFFB vb_fb vbf_fb vss rppd w=0.5u l=288.462u b=0
XCFFB1 vbf_fb vss cap_cmim w=30u l=30u
XCFFB2 vbf_fb vss cap_cmim w=30u l=30u
XCFFB3 vbf_fb vss cap_cmim w=30u l=30u
XCFFB4 vbf_fb vss cap_cmim w=30u l=30u
XRFAUX vb_aux vbf_aux vss rppd w=0.5u l=288.462u b=0
XCFAUX1 vbf_aux vss cap_cmim w=30u l=30u
XCFAUX2 vbf_aux vss cap_cmim w=30u l=30u
XCFAUX3 vbf_aux vss cap_cmim w=30u l=30u
XCFAUX4 vbf_aux vss cap_cmim w=30u l=30u
XRFCAS vb_cas vbf_cas vss rppd w=0.5u l=288.462u b=0
XCFCAS1 vbf_cas vss cap_cmim w=30u l=30u
XCFCAS2 vbf_cas vss cap_cmim w=30u l=30u
XCFCAS3 vbf_cas vss cap_cmim w=30u l=30u
XCFCAS4 vbf_cas vss cap_cmim w=30u l=30u
XRFBUF vb_buf vbf_buf vss rppd w=0.5u l=288.462u b=0
XCFBUF1 vbf_buf vss cap_cmim w=30u l=30u
XCFBUF2 vbf_buf vss cap_cmim w=30u l=30u
XCFBUF3 vbf_buf vss cap_cmim w=30u l=30u
XCFBUF4 vbf_buf vss cap_cmim w=30u l=30u

* supply decoupling, 38 units in four damped arrays
* Arrays 1 to 3 (36 units, 49 pF) resonate with the package's supply wire and
* ground downbond (1.65 nH in all) near 560 MHz. Their 16.5 ohm rppd, 5.5 ohm
* together against 5.8 ohm of characteristic impedance, hold that resonance
* near Q = 1. With the resistors left out, K falls below 1 there.
* Bottom plates (MINUS) sit on the ground side.
XRDEC1 vdd dec1 vss rppd w=20u l=1u b=0
XCDEC1_1 dec1 vss cap_cmim w=30u l=30u
XCDEC1_2 dec1 vss cap_cmim w=30u l=30u
XCDEC1_3 dec1 vss cap_cmim w=30u l=30u
XCDEC1_4 dec1 vss cap_cmim w=30u l=30u
XCDEC1_5 dec1 vss cap_cmim w=30u l=30u
XCDEC1_6 dec1 vss cap_cmim w=30u l=30u
XCDEC1_7 dec1 vss cap_cmim w=30u l=30u
XCDEC1_8 dec1 vss cap_cmim w=30u l=30u
XCDEC1_9 dec1 vss cap_cmim w=30u l=30u
XCDEC1_10 dec1 vss cap_cmim w=30u l=30u
XCDEC1_11 dec1 vss cap_cmim w=30u l=30u
XCDEC1_12 dec1 vss cap_cmim w=30u l=30u
XRDEC2 vdd dec2 vss rppd w=20u l=1u b=0
XCDEC2_1 dec2 vss cap_cmim w=30u l=30u
XCDEC2_2 dec2 vss cap_cmim w=30u l=30u
XCDEC2_3 dec2 vss cap_cmim w=30u l=30u
XCDEC2_4 dec2 vss cap_cmim w=30u l=30u
XCDEC2_5 dec2 vss cap_cmim w=30u l=30u
XCDEC2_6 dec2 vss cap_cmim w=30u l=30u
XCDEC2_7 dec2 vss cap_cmim w=30u l=30u
XCDEC2_8 dec2 vss cap_cmim w=30u l=30u
XCDEC2_9 dec2 vss cap_cmim w=30u l=30u
XCDEC2_10 dec2 vss cap_cmim w=30u l=30u
XCDEC2_11 dec2 vss cap_cmim w=30u l=30u
XCDEC2_12 dec2 vss cap_cmim w=30u l=30u
XRDEC3 vdd dec3 vss rppd w=20u l=1u b=0
XCDEC3_1 dec3 vss cap_cmim w=30u l=30u
XCDEC3_2 dec3 vss cap_cmim w=30u l=30u
XCDEC3_3 dec3 vss cap_cmim w=30u l=30u
XCDEC3_4 dec3 vss cap_cmim w=30u l=30u
XCDEC3_5 dec3 vss cap_cmim w=30u l=30u
XCDEC3_6 dec3 vss cap_cmim w=30u l=30u
XCDEC3_7 dec3 vss cap_cmim w=30u l=30u
XCDEC3_8 dec3 vss cap_cmim w=30u l=30u
XCDEC3_9 dec3 vss cap_cmim w=30u l=30u
XCDEC3_10 dec3 vss cap_cmim w=30u l=30u
XCDEC3_11 dec3 vss cap_cmim w=30u l=30u
XCDEC3_12 dec3 vss cap_cmim w=30u l=30u
* Array 4 damps the buffer's supply loop through vss_buf near 7 GHz. A larger
* array there carries more of the output current through the package's shared
* ground and lowers K at ff_cold, so it is kept at two units.
XRDEC4 vdd dec4 vss rppd w=20u l=1u b=0
XCDEC4_1 dec4 vss_buf cap_cmim w=30u l=30u
XCDEC4_2 dec4 vss_buf cap_cmim w=30u l=30u

.ends lna_core
