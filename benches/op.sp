LNA operating point and node impedances, for the budget tables

.include spice/lna_top.spice

xtop rfin rfout trim1 trim0 vdd 0 0 lna_top
vsup vdd 0 {vdd}

* mid trim code 10
rtrim1 trim1 vdd 1k
rtrim0 trim0 0 1k

* 50 ohm terminations
rsource rfin 0 50
rload rfout 0 50

* 1 A probes into the inner nodes, one at a time, so v(node) is its impedance
iprobe_x 0 xtop.xcore.x dc 0 ac 0
iprobe_y 0 xtop.xcore.y dc 0 ac 0
iprobe_d 0 xtop.xcore.d dc 0 ac 0
iprobe_s 0 xtop.xcore.s dc 0 ac 0
iprobe_o 0 xtop.xcore.o dc 0 ac 0

.control
op
let power_mw = -i(vsup)*v(vdd)*1e3
echo "dc power_mw $&power_mw vdd $&v(vdd)"
print power_mw
echo "dc x $&v(xtop.xcore.x) y $&v(xtop.xcore.y) d $&v(xtop.xcore.d) s $&v(xtop.xcore.s) t3 $&v(xtop.xcore.t3) f $&v(xtop.xcore.f) o $&v(xtop.xcore.o)"
echo "dc gf $&v(xtop.xcore.gf) g3 $&v(xtop.xcore.g3) gb $&v(xtop.xcore.gb) cas $&v(xtop.xcore.vbf_cas)"

* device operating points
let ids = abs(@n.xtop.xcore.xm1.nsg13_lv_nmos[ids])
let gm = @n.xtop.xcore.xm1.nsg13_lv_nmos[gm]
let gds = @n.xtop.xcore.xm1.nsg13_lv_nmos[gds]
let gamma = @n.xtop.xcore.xm1.nsg13_lv_nmos[sid]/(4*1.380649e-23*(273.15+$temp)*gm)
let cgs = (@n.xtop.xcore.xm1.nsg13_lv_nmos[cgs] + @n.xtop.xcore.xm1.nsg13_lv_nmos[cgsol])*1e15
let cgd = (@n.xtop.xcore.xm1.nsg13_lv_nmos[cgd] + @n.xtop.xcore.xm1.nsg13_lv_nmos[cgdol])*1e15
let cdb = @n.xtop.xcore.xm1.nsg13_lv_nmos[cjd]*1e15
let vds = abs(@n.xtop.xcore.xm1.nsg13_lv_nmos[vds])
let vdsat = @n.xtop.xcore.xm1.nsg13_lv_nmos[vdss]
let ratio_id = gm/ids
let ratio_gds = gm/gds
let ids = ids*1e3
let gm = gm*1e3
let gds = gds*1e3
echo "device xm1 ids_ma $&ids gm_ms $&gm gds_ms $&gds gm_id $&ratio_id gm_gds $&ratio_gds gamma $&gamma cgs_ff $&cgs cgd_ff $&cgd cdb_ff $&cdb vds $&vds vdsat $&vdsat"

let ids = abs(@n.xtop.xcore.xmf.nsg13_lv_nmos[ids])
let gm = @n.xtop.xcore.xmf.nsg13_lv_nmos[gm]
let gds = @n.xtop.xcore.xmf.nsg13_lv_nmos[gds]
let gamma = @n.xtop.xcore.xmf.nsg13_lv_nmos[sid]/(4*1.380649e-23*(273.15+$temp)*gm)
let cgs = (@n.xtop.xcore.xmf.nsg13_lv_nmos[cgs] + @n.xtop.xcore.xmf.nsg13_lv_nmos[cgsol])*1e15
let cgd = (@n.xtop.xcore.xmf.nsg13_lv_nmos[cgd] + @n.xtop.xcore.xmf.nsg13_lv_nmos[cgdol])*1e15
let cdb = @n.xtop.xcore.xmf.nsg13_lv_nmos[cjd]*1e15
let vds = abs(@n.xtop.xcore.xmf.nsg13_lv_nmos[vds])
let vdsat = @n.xtop.xcore.xmf.nsg13_lv_nmos[vdss]
let ratio_id = gm/ids
let ratio_gds = gm/gds
let ids = ids*1e3
let gm = gm*1e3
let gds = gds*1e3
echo "device xmf ids_ma $&ids gm_ms $&gm gds_ms $&gds gm_id $&ratio_id gm_gds $&ratio_gds gamma $&gamma cgs_ff $&cgs cgd_ff $&cgd cdb_ff $&cdb vds $&vds vdsat $&vdsat"

let ids = abs(@n.xtop.xcore.xm2.nsg13_lv_nmos[ids])
let gm = @n.xtop.xcore.xm2.nsg13_lv_nmos[gm]
let gds = @n.xtop.xcore.xm2.nsg13_lv_nmos[gds]
let gamma = @n.xtop.xcore.xm2.nsg13_lv_nmos[sid]/(4*1.380649e-23*(273.15+$temp)*gm)
let cgs = (@n.xtop.xcore.xm2.nsg13_lv_nmos[cgs] + @n.xtop.xcore.xm2.nsg13_lv_nmos[cgsol])*1e15
let cgd = (@n.xtop.xcore.xm2.nsg13_lv_nmos[cgd] + @n.xtop.xcore.xm2.nsg13_lv_nmos[cgdol])*1e15
let cdb = @n.xtop.xcore.xm2.nsg13_lv_nmos[cjd]*1e15
let vds = abs(@n.xtop.xcore.xm2.nsg13_lv_nmos[vds])
let vdsat = @n.xtop.xcore.xm2.nsg13_lv_nmos[vdss]
let ratio_id = gm/ids
let ratio_gds = gm/gds
let ids = ids*1e3
let gm = gm*1e3
let gds = gds*1e3
echo "device xm2 ids_ma $&ids gm_ms $&gm gds_ms $&gds gm_id $&ratio_id gm_gds $&ratio_gds gamma $&gamma cgs_ff $&cgs cgd_ff $&cgd cdb_ff $&cdb vds $&vds vdsat $&vdsat"

let ids = abs(@n.xtop.xcore.xm2c.nsg13_lv_nmos[ids])
let gm = @n.xtop.xcore.xm2c.nsg13_lv_nmos[gm]
let gds = @n.xtop.xcore.xm2c.nsg13_lv_nmos[gds]
let gamma = @n.xtop.xcore.xm2c.nsg13_lv_nmos[sid]/(4*1.380649e-23*(273.15+$temp)*gm)
let cgs = (@n.xtop.xcore.xm2c.nsg13_lv_nmos[cgs] + @n.xtop.xcore.xm2c.nsg13_lv_nmos[cgsol])*1e15
let cgd = (@n.xtop.xcore.xm2c.nsg13_lv_nmos[cgd] + @n.xtop.xcore.xm2c.nsg13_lv_nmos[cgdol])*1e15
let cdb = @n.xtop.xcore.xm2c.nsg13_lv_nmos[cjd]*1e15
let vds = abs(@n.xtop.xcore.xm2c.nsg13_lv_nmos[vds])
let vdsat = @n.xtop.xcore.xm2c.nsg13_lv_nmos[vdss]
let ratio_id = gm/ids
let ratio_gds = gm/gds
let ids = ids*1e3
let gm = gm*1e3
let gds = gds*1e3
echo "device xm2c ids_ma $&ids gm_ms $&gm gds_ms $&gds gm_id $&ratio_id gm_gds $&ratio_gds gamma $&gamma cgs_ff $&cgs cgd_ff $&cgd cdb_ff $&cdb vds $&vds vdsat $&vdsat"

let ids = abs(@n.xtop.xcore.xm3.nsg13_lv_nmos[ids])
let gm = @n.xtop.xcore.xm3.nsg13_lv_nmos[gm]
let gds = @n.xtop.xcore.xm3.nsg13_lv_nmos[gds]
let gamma = @n.xtop.xcore.xm3.nsg13_lv_nmos[sid]/(4*1.380649e-23*(273.15+$temp)*gm)
let cgs = (@n.xtop.xcore.xm3.nsg13_lv_nmos[cgs] + @n.xtop.xcore.xm3.nsg13_lv_nmos[cgsol])*1e15
let cgd = (@n.xtop.xcore.xm3.nsg13_lv_nmos[cgd] + @n.xtop.xcore.xm3.nsg13_lv_nmos[cgdol])*1e15
let cdb = @n.xtop.xcore.xm3.nsg13_lv_nmos[cjd]*1e15
let vds = abs(@n.xtop.xcore.xm3.nsg13_lv_nmos[vds])
let vdsat = @n.xtop.xcore.xm3.nsg13_lv_nmos[vdss]
let ratio_id = gm/ids
let ratio_gds = gm/gds
let ids = ids*1e3
let gm = gm*1e3
let gds = gds*1e3
echo "device xm3 ids_ma $&ids gm_ms $&gm gds_ms $&gds gm_id $&ratio_id gm_gds $&ratio_gds gamma $&gamma cgs_ff $&cgs cgd_ff $&cgd cdb_ff $&cdb vds $&vds vdsat $&vdsat"

let ids = abs(@n.xtop.xcore.xmb.nsg13_lv_nmos[ids])
let gm = @n.xtop.xcore.xmb.nsg13_lv_nmos[gm]
let gds = @n.xtop.xcore.xmb.nsg13_lv_nmos[gds]
let gamma = @n.xtop.xcore.xmb.nsg13_lv_nmos[sid]/(4*1.380649e-23*(273.15+$temp)*gm)
let cgs = (@n.xtop.xcore.xmb.nsg13_lv_nmos[cgs] + @n.xtop.xcore.xmb.nsg13_lv_nmos[cgsol])*1e15
let cgd = (@n.xtop.xcore.xmb.nsg13_lv_nmos[cgd] + @n.xtop.xcore.xmb.nsg13_lv_nmos[cgdol])*1e15
let cdb = @n.xtop.xcore.xmb.nsg13_lv_nmos[cjd]*1e15
let vds = abs(@n.xtop.xcore.xmb.nsg13_lv_nmos[vds])
let vdsat = @n.xtop.xcore.xmb.nsg13_lv_nmos[vdss]
let ratio_id = gm/ids
let ratio_gds = gm/gds
let ids = ids*1e3
let gm = gm*1e3
let gds = gds*1e3
echo "device xmb ids_ma $&ids gm_ms $&gm gds_ms $&gds gm_id $&ratio_id gm_gds $&ratio_gds gamma $&gamma cgs_ff $&cgs cgd_ff $&cgd cdb_ff $&cdb vds $&vds vdsat $&vdsat"

* node R and C at 2 GHz, from Y = 1/Z
foreach node x y d s o
  alter iprobe_$node acmag = 1
  ac lin 1 2e9 2e9
  let admittance = 1/v(xtop.xcore.$node)
  let r_ohm = 1/real(admittance)
  let c_ff = imag(admittance)/(2*pi*2e9)*1e15
  let pole_ghz = real(admittance)/(2*pi*imag(admittance)/(2*pi*2e9))/1e9
  echo "node $node r_ohm $&r_ohm c_ff $&c_ff pole_ghz $&pole_ghz"
  alter iprobe_$node acmag = 0
end
.endc
.end
