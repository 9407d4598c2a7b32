* lna_core of revision 2 with RF on x and Cfb on the follower side, as drawn now, and its schematic instance names

.subckt lna_core in out vdd vss vss_buf vb_in vb_fb vb_aux vb_cas vb_buf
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
XCIN11 x in cap_cmim w=30u l=30u
XCIN12 x in cap_cmim w=30u l=30u
XCIN13 x in cap_cmim w=30u l=30u
XCIN14 x in cap_cmim w=30u l=30u
XCIN15 x in cap_cmim w=30u l=30u
XM1 y x vss vss sg13_lv_nmos w=140u l=0.13u ng=70
XRD vdd y vss rppd w=4u l=3.692u b=0
XRB1 vb_in x vss rppd w=0.5u l=57.692u b=0
XMF vdd gf f f sg13_lv_nmos w=44u l=0.13u ng=22
XISOF f vdd vss isolbox l=15.5u w=9.9u
XCY1 gf y cap_cmim w=20u l=20u
XCY2 gf y cap_cmim w=20u l=20u
XRBF vbf_fb gf vss rppd w=0.5u l=192.308u b=0
XRSF f vss vss rppd w=4u l=4.222u b=0
XRF x fb vss rppd w=2u l=1.615u b=0
XCFB1 fb f cap_cmim w=30u l=30u
XCFB2 fb f cap_cmim w=30u l=30u
XCFB3 fb f cap_cmim w=30u l=30u
XCFB4 fb f cap_cmim w=30u l=30u
XCFB5 fb f cap_cmim w=30u l=30u
XCFB6 fb f cap_cmim w=30u l=30u
XCFB7 fb f cap_cmim w=30u l=30u
XCFB8 fb f cap_cmim w=30u l=30u
XM2 d x vss vss sg13_lv_nmos w=280u l=0.13u ng=140
XM2C s vbf_cas d vss sg13_lv_nmos w=160u l=0.13u ng=80
XM3 vdd g3 t3 t3 sg13_lv_nmos w=100u l=0.13u ng=50
XISO3 t3 vdd vss isolbox l=15.5u w=9.9u
XC31 g3 y cap_cmim w=20u l=20u
XC32 g3 y cap_cmim w=20u l=20u
XRB3 vbf_aux g3 vss rppd w=0.5u l=192.308u b=0
XRS3 t3 vss vss rppd w=4u l=1.831u b=0
XRD3 t3 t3c vss rppd w=4u l=3.583u b=0
XCD31 t3c d cap_cmim w=30u l=30u
XCD32 t3c d cap_cmim w=30u l=30u
XCD33 t3c d cap_cmim w=30u l=30u
XCD34 t3c d cap_cmim w=30u l=30u
XCD35 t3c d cap_cmim w=30u l=30u
XCD36 t3c d cap_cmim w=30u l=30u
XCD37 t3c d cap_cmim w=30u l=30u
XRL vdd s vss rppd w=8u l=6.197u b=0
XRBLEED vdd d vss rppd w=2u l=1.923u b=0
XMB vdd gb o o sg13_lv_nmos w=280u l=0.13u ng=140
XISOB o vdd vss isolbox l=15.5u w=24.9u
XCB1 gb s cap_cmim w=30u l=30u
XCB2 gb s cap_cmim w=30u l=30u
XCB3 gb s cap_cmim w=30u l=30u
XCB4 gb s cap_cmim w=30u l=30u
XRBB vbf_buf gb vss rppd w=0.5u l=96.154u b=0
XRSB o vss_buf vss rppd w=20u l=2.313u b=0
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
CWX x vss 20f
CWY y vss 15f
CWD d vss 10f
CWS s vss 10f
CWF f vss 10f
CWO o vss 20f
CWGF gf vss 5f
CWG3 g3 vss 5f
CWGB gb vss 5f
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
XRDEC4 vdd dec4 vss rppd w=20u l=1u b=0
XCDEC4_1 dec4 vss_buf cap_cmim w=30u l=30u
XCDEC4_2 dec4 vss_buf cap_cmim w=30u l=30u
.ends lna_core
