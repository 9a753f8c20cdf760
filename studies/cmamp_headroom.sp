* furl_cm_opamp headroom: drain-source voltage of every saturated device, and its margin over 0.1 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
.include ../benches/cmamp/replica.spice

* As in the ol bench: the input common mode is vin, and the replica follower closes the loop, so vcm sits
* where the op-amp holds it in the channel at that level.
.param ibias_na=10 vin=0.55
bibias 0 ibias i = ibias_na*1n*(temper+273.15)/300.15
bsink 0 isink i = ibias_na*1n*(temper+273.15)/300.15*16/797
xdut inp sense vcm ibias vdd 0 furl_cm_opamp
vdd vdd 0 {vdd}
vinp inp 0 {vin}
xrep vcm sense isink vddf 0 cmamp_replica
vddf vddf 0 {vdd}

* Not listed: MB and MND are diodes, the left top MP3T is the mirror's diode, and MR has no DC across it.
* PMOS figures are source to drain, and each bottom string counts as one device.
.control
set num_threads=1
op

* nmos
let mt_vds = v(xdut.tail)
let m1_vds = v(xdut.xl) - v(xdut.tail)
let m2_vds = v(xdut.xr) - v(xdut.tail)
let m1c_vds = v(xdut.g) - v(xdut.xl)
let m2c_vds = v(vcm) - v(xdut.xr)

* pmos
let m3b_vds = v(vdd) - v(xdut.c3)
let m4b_vds = v(vdd) - v(xdut.c4)
let m4t_vds = v(xdut.c4) - v(vcm)
let mps_vds = v(vdd) - v(xdut.cn)

let mt_margin = mt_vds - 0.1
let m1_margin = m1_vds - 0.1
let m2_margin = m2_vds - 0.1
let m1c_margin = m1c_vds - 0.1
let m2c_margin = m2c_vds - 0.1
let m3b_margin = m3b_vds - 0.1
let m4b_margin = m4b_vds - 0.1
let m4t_margin = m4t_vds - 0.1
let mps_margin = mps_vds - 0.1

print mt_vds m1_vds m2_vds m1c_vds m2c_vds m3b_vds m4b_vds m4t_vds mps_vds
print mt_margin m1_margin m2_margin m1c_margin m2c_margin m3b_margin m4b_margin m4t_margin mps_margin

* the rest of the stack
let vcm_v = v(vcm)
let g_v = v(xdut.g)
let cn_v = v(xdut.cn)
let pair_vgs = v(inp) - v(xdut.tail)
let mirror_vsg = v(vdd) - v(xdut.g)
print vcm_v g_v cn_v pair_vgs mirror_vsg
.endc
.end
