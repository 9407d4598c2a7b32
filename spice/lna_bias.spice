* lna_bias: beta-multiplier reference, start-up, two-bit trim and replica bias lines

.subckt lna_bias vdd vss trim1 trim0 vb_in vb_fb vb_aux vb_cas vb_pu vb_buf

* beta multiplier, K = 4
* L = 2 um on all four for matching. XMREF's drain current is Iref.
XMN1 ngate ngate vss vss sg13_lv_nmos w=40u l=2u ng=8
XMREF ref_drain ngate ref_source vss sg13_lv_nmos w=160u l=2u ng=32
* 10 um fingers keep Vsg near 0.53 V at ss_cold, which leaves room for the cascode
XMP1 ngate pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16
XMP2 pgate pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16

* reference cascode
* Without it the drain of XMREF follows VDD, and its DIBL moved Iref by 4.4 percent
* from 1.2 to 1.08 V. The bias is a 1/8 copy of XMC2 at its own density, lifted by
* the drop on XRCB, so XMREF keeps about 0.2 V across it.
XMC2 pgate cas_gate ref_drain vss sg13_lv_nmos w=40u l=0.5u ng=8
XMPC cas_gate pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMCB cas_gate cas_gate cas_source vss sg13_lv_nmos w=5u l=0.5u ng=1
* 24 kohm, 0.3 V at tt
XRCB cas_source vss vss rppd w=1u l=92.17u b=0

* degeneration, 953 ohm without the trim branches
* A third of it is rsil. Its positive tempco lifts Iref at -40 C, so code 00
* stays above 50 uA at ss_cold, and trims the rise at 125 C.
XRS ref_source rsil_top vss rppd w=2u l=4.63u b=0
XRSIL rsil_top vss vss rsil w=1u l=47.01u b=0

* trim, parallel branches of 20.3 and 10.15 kohm
* Each adds 4.3 percent to the conductance of the degeneration, about 8 percent
* of Iref a step. The switches sit at vss, so they see the full pin level on
* their gates, and their 32 and 16 ohm are under 0.2 percent of a branch.
XRT0 ref_source trim0_switch vss rppd w=1u l=77.94u b=0
XRT1 ref_source trim1_switch vss rppd w=1u l=38.9u b=0
XMT0 trim0_switch trim0 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
XMT1 trim1_switch trim1 vss vss sg13_lv_nmos w=40u l=0.13u ng=8

* start-up
* about 1.5 uA pull-up, always on
XMSUPULL startup_gate vss vdd vdd sg13_lv_pmos w=1u l=20u ng=1
* sinks ten times the pull-up once ngate is up, so startup_gate sits near 10 mV
XMSUSENSE startup_gate ngate vss vss sg13_lv_nmos w=4u l=1u ng=1
* injects from pgate into ngate while the reference is off
XMSU pgate startup_gate ngate vss sg13_lv_nmos w=2u l=0.5u ng=1

* Vgs/R current for vb_buf
* XMVT runs in weak inversion at Iref/8, so its Vgs falls about 0.5 mV/K. The
* follower XMVF holds vt_gate at that Vgs, and XMPD carries Vgs/XRV.
XMPB vt_drain pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMVT vt_drain vt_gate vss vss sg13_lv_nmos w=20u l=1u ng=4
XMVF vt_mirror vt_drain vt_gate vss sg13_lv_nmos w=20u l=1u ng=4
XMPD vt_mirror vt_mirror vdd vdd sg13_lv_pmos w=20u l=2u ng=2
* 10 kohm, 26 uA at tt
XRV vt_gate vss vss rppd w=1u l=38.33u b=0

* Replica legs. The NMOS copies use the 2 um fingers of lna_core. Each is 1/N
* of its core device and sits on N times that device's source resistor, so the
* core device carries N times the leg current: M1/30 (and M2 at the same
* density), Mf/15, M3/20 and MB/65. Each leg's PMOS is a copy of XMP2 (160 um
* for 100 uA).

* vb_in: M1 copy, 100 uA
XMPIN vb_in pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16
XMIN vb_in vb_in vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* vb_fb: Mf copy and 15 x Rsf (1950 ohm), 100 uA
XMPFB vb_fb pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16
XMFB vb_fb vb_fb fb_sink vss sg13_lv_nmos w=4u l=0.13u ng=2
XRFB fb_sink vss vss rppd w=1u l=7.25u b=0

* vb_aux: M3 copy and 20 x Rs3 (6400 ohm), 100 uA
* The line sits within 0.1 V of VDD at the slow corners, where this leg's
* PMOS leaves saturation and M3 runs below its share.
XMPAUX vb_aux pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16
XMAUX vb_aux vb_aux aux_sink vss sg13_lv_nmos w=4u l=0.13u ng=2
XRAUX aux_sink vss vss rppd w=1u l=24.5u b=0

* vb_cas: one M2c finger on a 0.3 V drop (6 kohm), 50 uA
* M2c runs at about 60 uA a finger, so d2 sits near 0.25 V at tt and M2 stays saturated.
XMPCAS vb_cas pgate vdd vdd sg13_lv_pmos w=80u l=2u ng=8
XMCAS vb_cas vb_cas cas_drop vss sg13_lv_nmos w=2u l=0.13u ng=1
XRCAS cas_drop vss vss rppd w=1u l=22.95u b=0

* vb_buf: MB copy and 65 x RsB (1950 ohm), 200 uA
* Half the current is Iref and half is four times the Vgs/R current. Their
* tempcos cancel to within 10 percent from -40 to 125 C at each process corner,
* as long as the leg's PMOS pair stays saturated. At the slow corners the MB
* line is too high for that, and the leg runs short.
XMPBUF1 vb_buf pgate vdd vdd sg13_lv_pmos w=160u l=2u ng=16
XMPBUF2 vb_buf vt_mirror vdd vdd sg13_lv_pmos w=80u l=2u ng=8
XMBUF vb_buf vb_buf buf_sink vss sg13_lv_nmos w=4u l=0.13u ng=2
XRBUF buf_sink vss vss rppd w=1u l=7.25u b=0

* vb_pu is unused with the self-biased PMOS load, so a 4 ohm rsil strap ties it to vdd
XRPU vb_pu vdd vss rsil w=2u l=0.5u b=0

.ends lna_bias
