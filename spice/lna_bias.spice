* lna_bias: beta-multiplier reference, start-up, two-bit trim and replica bias lines

.subckt lna_bias vdd vss trim1 trim0 vb_in vb_fb vb_aux vb_cas vb_buf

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

* degeneration, 969 ohm without the trim branches
* A fifth of it is rsil. Its positive tempco lifts Iref at -40 C, so that code
* 00 keeps 52 uA at ss_cold, and trims the rise at 125 C (61 and 123 uA at
* code 10, bias). With a third in rsil the rise was flatter and the legs took
* less from it at 125 C, and all rppd left code 00 under 50 uA at ss_cold
* (runs/attempts/reference-rppd-split-shares).
XRS ref_source rsil_top vss rppd w=2u l=5.708u b=0
XRSIL rsil_top vss vss rsil w=1u l=26.69u b=0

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

* Vgs/R current
* XMVT runs in weak inversion at Iref/8, so its Vgs falls about 0.5 mV/K. The
* follower XMVF holds vt_gate at that Vgs, and XMPD carries Vgs/XRV.
XMPB vt_drain pgate vdd vdd sg13_lv_pmos w=20u l=2u ng=2
XMVT vt_drain vt_gate vss vss sg13_lv_nmos w=20u l=1u ng=4
XMVF vt_mirror vt_drain vt_gate vss sg13_lv_nmos w=20u l=1u ng=4
XMPD vt_mirror vt_mirror vdd vdd sg13_lv_pmos w=20u l=2u ng=2
* 10 kohm, 26 uA at tt
XRV vt_gate vss vss rppd w=1u l=38.33u b=0

* Replica legs
* Each leg is fed partly from pgate (Iref, which rises with temperature) and
* partly from vt_mirror (Vgs/R, which falls). vb_in takes 30 percent of its
* current from pgate and the other legs 34 percent. The core branches then
* hold 86 to 94 percent of their tt current at ss_cold and 88 to 93 percent at
* ss_hot (func, schematic core). The follower branches lose most at ss_cold,
* because their legs' PMOS copies have only 0.17 V across them there, and M1
* loses most at ss_hot, because the M1 replica's drain sits at its gate.
* vb_in takes less of Iref than the others because at ss MOS with bcs passives
* and 125 C, where Iref reaches 170 uA, more M2 current pulls s below the
* saturation of M2 and M2c (runs/attempts/reference-rppd-only).
* Per uA taken from each source the pgate copy is 1.6 um and the vt_mirror
* copy 0.77 um wide, at L = 2 um. Each NMOS copy runs at the finger current of
* its core device and sits on the core device's source resistance scaled by
* the finger ratio.

* vb_in: M1 and M2 at 45 uA a finger, 2 fingers, 90 uA
XMPIN1 vb_in pgate vdd vdd sg13_lv_pmos w=43.2u l=2u ng=4
XMPIN2 vb_in vt_mirror vdd vdd sg13_lv_pmos w=48.8u l=2u ng=4
XMIN vb_in vb_in vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* vb_fb: Mf at 40 uA a finger, 2 fingers over 11 x Rsf (3.2 kohm), 80 uA
* The replica sits in its own isolated p-well with its bulk on its source, as Mf does.
XMPFB1 vb_fb pgate vdd vdd sg13_lv_pmos w=43.4u l=2u ng=4
XMPFB2 vb_fb vt_mirror vdd vdd sg13_lv_pmos w=40.8u l=2u ng=4
XMFB vb_fb vb_fb fb_sink fb_sink sg13_lv_nmos w=4u l=0.13u ng=2
XRFB fb_sink vss vss rppd w=1u l=12.14u b=0
* well junction, box around the 2-finger copy
XISOFB fb_sink vdd vss isolbox l=4.70u w=6.90u

* vb_aux: M3 at 40 uA a finger, 2 fingers over 55 x Rs3 (3.41 kohm), 80 uA
XMPAUX1 vb_aux pgate vdd vdd sg13_lv_pmos w=43.4u l=2u ng=4
XMPAUX2 vb_aux vt_mirror vdd vdd sg13_lv_pmos w=40.8u l=2u ng=4
XMAUX vb_aux vb_aux aux_sink aux_sink sg13_lv_nmos w=4u l=0.13u ng=2
XRAUX aux_sink vss vss rppd w=1u l=12.92u b=0
XISOAUX aux_sink vdd vss isolbox l=4.70u w=6.90u

* vb_cas: one M2c finger at 60 uA over 3.2 kohm
* d sits about 0.19 V plus the Vgs difference between this finger and the
* M2c fingers, which run at 30 to 40 uA, so M2 keeps its saturation at ss_hot.
XMPCAS1 vb_cas pgate vdd vdd sg13_lv_pmos w=32.7u l=2u ng=3
XMPCAS2 vb_cas vt_mirror vdd vdd sg13_lv_pmos w=30.7u l=2u ng=3
XMCAS vb_cas vb_cas cas_drop vss sg13_lv_nmos w=2u l=0.13u ng=1
XRCAS cas_drop vss vss rppd w=1u l=11.98u b=0

* vb_buf: MB at 50 uA a finger, 2 fingers over 35 x RsB (2.35 kohm), 100 uA
XMPBUF1 vb_buf pgate vdd vdd sg13_lv_pmos w=54.5u l=2u ng=5
XMPBUF2 vb_buf vt_mirror vdd vdd sg13_lv_pmos w=51.2u l=2u ng=5
XMBUF vb_buf vb_buf buf_sink buf_sink sg13_lv_nmos w=4u l=0.13u ng=2
XRBUF buf_sink vss vss rppd w=1u l=8.82u b=0
XISOBUF buf_sink vdd vss isolbox l=4.70u w=6.90u

.ends lna_bias
