* lna_core as an extractor names it

.subckt lna_core in out vdd vss vss_buf vb_in vb_fb vb_aux vb_cas vb_buf
X0 vbf_buf vss cap_cmim w=30u l=30u
X1 vbf_cas vss cap_cmim w=30u l=30u
X2 dec2 vss cap_cmim w=30u l=30u
X3 vbf_aux vss cap_cmim w=30u l=30u
X4 dec1 vss cap_cmim w=30u l=30u
X5 dec2 vss cap_cmim w=30u l=30u
X6 vbf_aux vss cap_cmim w=30u l=30u
X7 vdd dec1 vss rppd w=20u l=1u b=0
X8 x in cap_cmim w=30u l=30u
X9 vdd y vss rppd w=4u l=3.692u b=0
X10 dec1 vss cap_cmim w=30u l=30u
X11 t3c d cap_cmim w=30u l=30u
X12 o out cap_cmim w=30u l=30u
X13 dec3 vss cap_cmim w=30u l=30u
X14 vdd s vss rppd w=8u l=6.197u b=0
X15 dec4 vss_buf cap_cmim w=30u l=30u
X16 x in cap_cmim w=30u l=30u
X17 dec2 vss cap_cmim w=30u l=30u
X18 vbf_aux vss cap_cmim w=30u l=30u
X19 fb f cap_cmim w=30u l=30u
X20 x in cap_cmim w=30u l=30u
X21 dec1 vss cap_cmim w=30u l=30u
X22 vdd gb o o sg13_lv_nmos w=140u l=0.13u ng=70
X23 t3c d cap_cmim w=30u l=30u
X24 d vbf_cas s vss sg13_lv_nmos w=160u l=0.13u ng=80
X25 dec3 vss cap_cmim w=30u l=30u
X26 x in cap_cmim w=30u l=30u
X27 t3c d cap_cmim w=30u l=30u
X28 dec1 vss cap_cmim w=30u l=30u
X29 vbf_buf vss cap_cmim w=30u l=30u
X30 vbf_buf vss cap_cmim w=30u l=30u
X31 dec1 vss cap_cmim w=30u l=30u
X32 o out cap_cmim w=30u l=30u
X33 t3 t3c vss rppd w=4u l=3.583u b=0
X34 fb f cap_cmim w=30u l=30u
X35 t3c d cap_cmim w=30u l=30u
X36 vbf_fb gf vss rppd w=0.5u l=192.308u b=0
X37 dec3 vss cap_cmim w=30u l=30u
X38 gf y cap_cmim w=20u l=20u
X39 o out cap_cmim w=30u l=30u
X40 vdd g3 t3 t3 sg13_lv_nmos w=100u l=0.13u ng=50
X41 vdd gb o o sg13_lv_nmos w=140u l=0.13u ng=70
X42 x in cap_cmim w=30u l=30u
X43 t3c d cap_cmim w=30u l=30u
X44 vb_aux vbf_aux vss rppd w=0.5u l=288.462u b=0
X45 x in cap_cmim w=30u l=30u
X46 gb s cap_cmim w=30u l=30u
X47 x in cap_cmim w=30u l=30u
X48 vbf_cas vss cap_cmim w=30u l=30u
X49 fb f cap_cmim w=30u l=30u
X50 vbf_fb vss cap_cmim w=30u l=30u
X51 dec3 vss cap_cmim w=30u l=30u
X52 o out cap_cmim w=30u l=30u
X53 dec1 vss cap_cmim w=30u l=30u
X54 dec1 vss cap_cmim w=30u l=30u
X55 o out cap_cmim w=30u l=30u
X56 gf y cap_cmim w=20u l=20u
X57 gb s cap_cmim w=30u l=30u
X58 vbf_cas vss cap_cmim w=30u l=30u
X59 d x vss vss sg13_lv_nmos w=280u l=0.13u ng=140
X60 f vdd vss isolbox l=15.5u w=9.9u
X61 t3 vdd vss isolbox l=15.5u w=9.9u
X62 dec1 vss cap_cmim w=30u l=30u
X63 o out cap_cmim w=30u l=30u
X64 vb_buf vbf_buf vss rppd w=0.5u l=288.462u b=0
X65 fb f cap_cmim w=30u l=30u
X66 dec4 vss_buf cap_cmim w=30u l=30u
X67 dec3 vss cap_cmim w=30u l=30u
X68 vbf_buf gb vss rppd w=0.5u l=96.154u b=0
X69 o vss_buf vss rppd w=20u l=2.313u b=0
X70 t3 vss vss rppd w=4u l=1.831u b=0
X71 dec2 vss cap_cmim w=30u l=30u
X72 o out cap_cmim w=30u l=30u
X73 o out cap_cmim w=30u l=30u
X74 fb f cap_cmim w=30u l=30u
X75 dec1 vss cap_cmim w=30u l=30u
X76 dec2 vss cap_cmim w=30u l=30u
X77 dec3 vss cap_cmim w=30u l=30u
X78 dec2 vss cap_cmim w=30u l=30u
X79 dec3 vss cap_cmim w=30u l=30u
X80 t3c d cap_cmim w=30u l=30u
X81 dec3 vss cap_cmim w=30u l=30u
X82 vb_cas vbf_cas vss rppd w=0.5u l=288.462u b=0
X83 vbf_buf vss cap_cmim w=30u l=30u
X84 vdd dec4 vss rppd w=20u l=1u b=0
X85 x in cap_cmim w=30u l=30u
X86 f vss vss rppd w=4u l=4.222u b=0
X87 dec1 vss cap_cmim w=30u l=30u
X88 vbf_aux g3 vss rppd w=0.5u l=192.308u b=0
X89 dec1 vss cap_cmim w=30u l=30u
X90 dec2 vss cap_cmim w=30u l=30u
X91 o out cap_cmim w=30u l=30u
X92 dec3 vss cap_cmim w=30u l=30u
X93 vdd dec3 vss rppd w=20u l=1u b=0
X94 g3 y cap_cmim w=20u l=20u
X95 vb_in x vss rppd w=0.5u l=57.692u b=0
X96 vb_fb vbf_fb vss rppd w=0.5u l=288.462u b=0
X97 x in cap_cmim w=30u l=30u
X98 dec2 vss cap_cmim w=30u l=30u
X99 x in cap_cmim w=30u l=30u
X100 vdd d vss rppd w=2u l=1.923u b=0
X101 vdd dec2 vss rppd w=20u l=1u b=0
X102 vbf_fb vss cap_cmim w=30u l=30u
X103 dec2 vss cap_cmim w=30u l=30u
X104 dec3 vss cap_cmim w=30u l=30u
X105 dec2 vss cap_cmim w=30u l=30u
X106 vbf_aux vss cap_cmim w=30u l=30u
X107 fb f cap_cmim w=30u l=30u
X108 y x vss vss sg13_lv_nmos w=140u l=0.13u ng=70
X109 vbf_fb vss cap_cmim w=30u l=30u
X110 dec2 vss cap_cmim w=30u l=30u
X111 dec3 vss cap_cmim w=30u l=30u
X112 gb s cap_cmim w=30u l=30u
X113 o out cap_cmim w=30u l=30u
X114 dec3 vss cap_cmim w=30u l=30u
X115 fb f cap_cmim w=30u l=30u
X116 x in cap_cmim w=30u l=30u
X117 o vdd vss isolbox l=15.5u w=24.9u
X118 gb s cap_cmim w=30u l=30u
X119 x in cap_cmim w=30u l=30u
X120 x in cap_cmim w=30u l=30u
X121 fb f cap_cmim w=30u l=30u
X122 o out cap_cmim w=30u l=30u
X123 dec2 vss cap_cmim w=30u l=30u
X124 x in cap_cmim w=30u l=30u
X125 vbf_fb vss cap_cmim w=30u l=30u
X126 t3c d cap_cmim w=30u l=30u
X127 x fb vss rppd w=2u l=1.615u b=0
X128 vdd gf f f sg13_lv_nmos w=44u l=0.13u ng=22
X129 x in cap_cmim w=30u l=30u
X130 dec1 vss cap_cmim w=30u l=30u
X131 g3 y cap_cmim w=20u l=20u
X132 vbf_cas vss cap_cmim w=30u l=30u
C0 x vss 20f
C1 y vss 15f
C2 d vss 10f
C3 s vss 10f
C4 f vss 10f
C5 o vss 20f
C6 gf vss 5f
C7 g3 vss 5f
C8 gb vss 5f
.ends lna_core
