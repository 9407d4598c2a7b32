LNA core S21 at 2 GHz, drawn core with the schematic bias and match

.include spice/lna_match.spice
.include spice/lna_bias.spice
.include spice/lna_top.spice

xtop rfin rfout trim1 trim0 vdd 0 0 lna_top
vsup vdd 0 {vdd}

* mid trim code 10
rtrim1 trim1 vdd 1k
rtrim0 trim0 0 1k

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 3 1.9e9 2.1e9
let s21_db = db(s_2_1)
meas sp s21_2g_db find s21_db at=2e9
.endc
.end
