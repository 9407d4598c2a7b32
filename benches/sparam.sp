LNA two-port S-parameters, 10 MHz to 20 GHz

.include spice/lna_top.spice

xtop rfin rfout trim1 trim0 vdd 0 0 lna_top
vsup vdd 0 {vdd}

* mid trim code 10, pins held through their driver's resistance
rtrim1 trim1 vdd 1k
rtrim0 trim0 0 1k

* 50 ohm ports
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
* band figures on a linear grid that holds 0.6, 5 and 6 GHz as points
sp lin 109 0.6g 6g

let s21_db = db(s_2_1)
let s11_db = db(s_1_1)

* meas leaves out a point that lies exactly on from=, so it starts just below 0.6 GHz
meas sp s21_min_db min s21_db from=0.59e9 to=5e9
meas sp s21_6g_min_db min s21_db from=0.59e9 to=6e9
meas sp s21_2g_db find s21_db at=2e9
meas sp s21_5g_db find s21_db at=5e9
meas sp s11_max_db max s11_db from=0.59e9 to=5e9

* stability, logarithmic from 10 MHz to 20 GHz
sp dec 50 10meg 20g

let det = s_1_1*s_2_2 - s_1_2*s_2_1
let delta_mag = mag(det)
let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta_mag^2) / (2*mag(s_1_2*s_2_1))

meas sp k_min min rollett from=10e6 to=20e9
meas sp delta_max max delta_mag from=10e6 to=20e9
.endc
.end
