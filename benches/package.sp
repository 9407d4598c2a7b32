LNA in a QFN package, S-parameters and kicked run

.include spice/lna_top.spice

* The die's pins are rfin, rfout_die, vdd_die, vss_die and vss_buf_die. Node 0
* is the board's ground, where the ports, the supply and the trim drivers sit.
xtop rfin rfout_die trim1 trim0 vdd_die vss_die vss_buf_die lna_top

* Package: a QFN whose die sits on an exposed paddle soldered to the board's
* ground. Supply and output go through a bond wire and a lead, both grounds
* through one downbond each to the paddle. Values and their sources:
*   bond wire 1 nH, about 1.2 mm of 25 um gold at about 1 nH/mm
*     (RF Toolbox, "Bond Wire & Via Inductance Calculator", table of
*     parameters, with Grover's formula 0.2*l*(ln(2*l/d) - 0.75) nH, which
*     gives 0.92 nH for l = 1.2 mm and d = 25 um)
*   downbond 0.3 nH, 0.5 mm of the same wire by the same formula (0.29 nH)
*   wire resistance 0.06 ohm and 0.025 ohm, the DC value of gold (2.44e-8 ohm m)
*     The skin effect raises it 2.5 to 6 times from 1 to 5 GHz, so the DC value
*     is the one that damps least.
*   lead 0.3 nH and 0.1 pF to the board's ground, die pad 100 fF to the
*     substrate, paddle to board 0.05 nH (RF Essentials, "How do I extract the
*     parasitic elements of a packaged transistor for accurate modeling above
*     10 GHz?", introduction and technical considerations: QFN lead 0.1 to
*     0.3 nH, pad 0.05 to 0.5 pF, exposed pad below 0.05 nH through vias; and
*     Electromagnetic Compatibility of Integrated Circuits, e-learning pages,
*     models for EMC simulation, package model: about 0.2 pF per mm of lead)
* Mutual inductance between neighbouring wires is left out. The IP relies on the
* short ground downbonds: with 1 nH wires there (ldown=1n) K falls below 1.
.param lbond=1n rbond=0.06 cpad=100f llead=0.3n clead=0.1p
.param ldown=0.3n rdown=0.025 lpaddle=0.05n

* supply, ideal on the board behind its lead
vsup vdd_board 0 {vdd}
cpad_vdd vdd_die vss_die {cpad}
lbond_vdd vdd_die vdd_wire {lbond}
rbond_vdd vdd_wire vdd_lead {rbond}
clead_vdd vdd_lead 0 {clead}
llead_vdd vdd_lead vdd_board {llead}

* grounds, each on its own downbond to the paddle
* The substrate is vss_die itself, so the vss pad has no capacitance of its own.
ldown_vss vss_die vss_wire {ldown}
rdown_vss vss_wire paddle {rdown}
cpad_vss_buf vss_buf_die vss_die {cpad}
ldown_vss_buf vss_buf_die vss_buf_wire {ldown}
rdown_vss_buf vss_buf_wire paddle {rdown}
lpaddle paddle 0 {lpaddle}

* output
cpad_out rfout_die vss_die {cpad}
lbond_out rfout_die rfout_wire {lbond}
rbond_out rfout_wire rfout_lead {rbond}
clead_out rfout_lead 0 {clead}
llead_out rfout_lead rfout {llead}

* input pad
* The input's bond wire and lead are taken as part of the gate inductor L1,
* which lna_match models as a lumped element outside the core.
cpad_in rfin vss_die {cpad}

* mid trim code 10, pins held from the board through their driver's resistance
rtrim1 trim1 vdd_board 1k
rtrim0 trim0 0 1k

* 50 ohm ports on the board
* Port 1 also carries the kick of the transient run, 1 mV for 20 ps at 1 ns
* behind the port's own 50 ohm.
vport1 rfin 0 dc 0 ac 1 pwl(0 0 1n 0 1.01n 1m 1.02n 0) portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* band figures on a linear grid that holds 0.6 and 5 GHz as points
sp lin 109 0.6g 6g

let s21_db = db(s_2_1)
let s11_db = db(s_1_1)

* meas leaves out a point that lies exactly on from=, so it starts just below 0.6 GHz
meas sp s21_min_db min s21_db from=0.59e9 to=5e9
meas sp s21_2g_db find s21_db at=2e9
meas sp s11_max_db max s11_db from=0.59e9 to=5e9

* stability, logarithmic from 10 MHz to 20 GHz
sp dec 50 10meg 20g

let det = s_1_1*s_2_2 - s_1_2*s_2_1
let delta_mag = mag(det)
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta_mag^2) / (2*mag(s_1_2*s_2_1))

meas sp k_min min rollett from=10e6 to=20e9
meas sp delta_max max delta_mag from=10e6 to=20e9

* kicked run from the operating point, 5 ps step
option method=gear
save v(rfout)
tran 5p 50n 0 5p
meas tran kick_response pp v(rfout) from=0.9n to=5n
meas tran quiet_kick pp v(rfout) from=30n to=50n
let kick_response_mv = kick_response*1e3
let quiet_kick_mv = quiet_kick*1e3
print kick_response_mv quiet_kick_mv
.endc
.end
