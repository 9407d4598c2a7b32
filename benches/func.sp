LNA whole-circuit function from a supply ramp

.include spice/lna_top.spice

xtop rfin rfout trim1 trim0 vdd 0 0 lna_top

* supply ramp from 0 V, 90 percent at 0.9 us
vsup vdd 0 pwl(0 0 1u {vdd})

* mid trim code 10, pins follow the supply through their driver's resistance
rtrim1 trim1 vdd 1k
rtrim0 trim0 0 1k

* 2 GHz tone at -40 dBm from 50 ohm, held off through the idle window;
* a 1 mV, 20 ps kick at 1 ns serves the short run from the operating point
vtone src1 0 dc 0 sin(0 6.325m 2g 12u)
vkick src src1 dc 0 pwl(0 0 1n 0 1.01n 1m 1.02n 0)
rsource src rfin 50
rload rfout 0 50

* Step pacer, on a node of its own: its edges are breakpoints every 25 ps from
* 12 us on, which ngspice's step control does not set for a sine by itself.
vpace pace 0 pulse(0 1 12u 5p 5p 20p 50p)
rpace pace 0 1k

.control
option method=gear
save v(rfout) i(vsup) v(vdd) v(src) v(xtop.xcore.vbf_fb) v(xtop.xcore.vbf_aux) v(xtop.xcore.vbf_buf) @n.xtop.xbias.xmref.nsg13_lv_nmos[ids]
save v(xtop.xcore.s) @n.xtop.xcore.xm1.nsg13_lv_nmos[ids] @n.xtop.xcore.xmf.nsg13_lv_nmos[ids] @n.xtop.xcore.xm3.nsg13_lv_nmos[ids] @n.xtop.xcore.xmb.nsg13_lv_nmos[ids]
save @n.xtop.xcore.xm2.nsg13_lv_nmos[ids] @n.xtop.xcore.xm2.nsg13_lv_nmos[gm] @n.xtop.xcore.xm2.nsg13_lv_nmos[gds] @n.xtop.xcore.xm2.nsg13_lv_nmos[vdss]
save @n.xtop.xcore.xm2c.nsg13_lv_nmos[gm] @n.xtop.xcore.xm2c.nsg13_lv_nmos[gds] @n.xtop.xcore.xm2c.nsg13_lv_nmos[vdss]

* start-up, idle window from 10 to 12 us, tone from 12 us; the step is left
* to the error control throughout
tran 10n 12.01u uic
let isup = -i(vsup)

* idle figures
meas tran ifinal avg isup from=11u to=12u
let psup = isup*v(vdd)
meas tran power_w avg psup from=10u to=12u
let power_mw = power_w*1e3
meas tran quiet_idle pp v(rfout) from=10u to=12u
meas tran iref_a find @n.xtop.xbias.xmref.nsg13_lv_nmos[ids] at=12u
let iref_ua = iref_a*1e6
meas tran vdd_final find v(vdd) at=12u
meas tran fb_line find v(xtop.xcore.vbf_fb) at=12u
meas tran aux_line find v(xtop.xcore.vbf_aux) at=12u
meas tran buf_line find v(xtop.xcore.vbf_buf) at=12u
let fb_headroom_mv = (vdd_final - fb_line)*1e3
let aux_headroom_mv = (vdd_final - aux_line)*1e3
let buf_headroom_mv = (vdd_final - buf_line)*1e3

* branch currents against tt
* The tt currents (A) are typed in from this bench's own tt run on the drawn
* core with M3 at 110 fingers. A netlist change that moves a branch must
* refresh them from a new tt run, which then prints 100 percent for every
* branch.
let m1_tt = 2.8799e-3
let m2_tt = 6.2467e-3
let m3_tt = 4.4917e-3
let mf_tt = 0.90542e-3
let mb_tt = 7.2076e-3
meas tran m1_ids find @n.xtop.xcore.xm1.nsg13_lv_nmos[ids] at=12u
meas tran m2_ids find @n.xtop.xcore.xm2.nsg13_lv_nmos[ids] at=12u
meas tran m3_ids find @n.xtop.xcore.xm3.nsg13_lv_nmos[ids] at=12u
meas tran mf_ids find @n.xtop.xcore.xmf.nsg13_lv_nmos[ids] at=12u
meas tran mb_ids find @n.xtop.xcore.xmb.nsg13_lv_nmos[ids] at=12u
let m1_share_pct = 100*m1_ids/m1_tt
let m2_share_pct = 100*m2_ids/m2_tt
let m3_share_pct = 100*m3_ids/m3_tt
let mf_share_pct = 100*mf_ids/mf_tt
let mb_share_pct = 100*mb_ids/mb_tt
let branch_share_min_pct = min(min(min(m1_share_pct, m2_share_pct), min(m3_share_pct, mf_share_pct)), mb_share_pct)

* saturation of the summing stage
meas tran m2_gm find @n.xtop.xcore.xm2.nsg13_lv_nmos[gm] at=12u
meas tran m2_gds find @n.xtop.xcore.xm2.nsg13_lv_nmos[gds] at=12u
meas tran m2_vdsat find @n.xtop.xcore.xm2.nsg13_lv_nmos[vdss] at=12u
meas tran m2c_gm find @n.xtop.xcore.xm2c.nsg13_lv_nmos[gm] at=12u
meas tran m2c_gds find @n.xtop.xcore.xm2c.nsg13_lv_nmos[gds] at=12u
meas tran m2c_vdsat find @n.xtop.xcore.xm2c.nsg13_lv_nmos[vdss] at=12u
meas tran s_idle find v(xtop.xcore.s) at=12u
let m2_gm_gds = m2_gm/m2_gds
let m2c_gm_gds = m2c_gm/m2c_gds
let s_margin_mv = (s_idle - m2_vdsat - m2c_vdsat)*1e3

* settle: last time before the tone that the supply current is more than 5 percent off
let v90 = 0.9*vdd_final
meas tran t90 when v(vdd)=v90 rise=1
let off = (abs(isup - ifinal) gt 0.05*ifinal) * (time lt 12u)
let settle_us = (vecmax(time*off) - t90)*1e6

* tone gain, as S21: twice the output over the source EMF
meas tran vout_pp pp v(rfout) from=12.006u to=12.01u
meas tran vsrc_pp pp v(src) from=12.006u to=12.01u
let gain_db = db(2*vout_pp/vsrc_pp)
print power_mw iref_ua settle_us gain_db fb_headroom_mv aux_headroom_mv buf_headroom_mv
print m1_share_pct m2_share_pct m3_share_pct mf_share_pct mb_share_pct branch_share_min_pct
print m2_gm_gds m2c_gm_gds s_margin_mv

* short run from the operating point with the kick and a 5 ps step, so that
* an RF oscillation cannot hide behind long steps in the idle window
set supply = "$&vdd_final"
alter @vsup[pwl] = [ 0 $supply 1 $supply ]
tran 5p 50n 0 5p
meas tran vdd_kick find v(vdd) at=0
meas tran iref_kick find @n.xtop.xbias.xmref.nsg13_lv_nmos[ids] at=0
meas tran kick_response pp v(rfout) from=0.9n to=5n
meas tran quiet_kick pp v(rfout) from=30n to=50n
let kick_response_mv = kick_response*1e3
let quiet_kick_mv = quiet_kick*1e3
let quiet_mv = max(tran1.quiet_idle, quiet_kick)*1e3
* kick_response_mv shows that the kick reached the output at all
print kick_response_mv quiet_kick_mv quiet_mv
.endc
.end
