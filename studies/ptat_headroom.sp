* furl_ptat headroom: drain-source voltage of every saturated device, and its margin over 0.1 V, into 0.46 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 itl1=500 itl2=500
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 {vdd}
viout iout 0 0.46

* The loop also solves at zero current, so both gate lines are set near the working point.
.nodeset v(xdut.ng)=1.0 v(xdut.pg)={vdd-0.75}

* Not listed: MPC2 and MNC1 are diodes, and the start-up string, its nfets and the switch T are switches.
* PMOS figures are source to drain, strings end to end. The output is two strings, and the lesser of each pair
* stands for MPO and MPCO.
.control
set num_threads=1
op

* pmos mirror strings
let mp1_vds = v(vdd) - v(xdut.y1)
let mp2_vds = v(vdd) - v(xdut.y2)
let mpoa_vds = v(vdd) - v(xdut.yoa)
let mpob_vds = v(vdd) - v(xdut.yob)
let mpo_vds = min(mpoa_vds, mpob_vds)

* pmos cascodes
let mpc1_vds = v(xdut.y1) - v(xdut.ng)
let mpcoa_vds = v(xdut.yoa) - v(iout)
let mpcob_vds = v(xdut.yob) - v(iout)
let mpco_vds = min(mpcoa_vds, mpcob_vds)

* nmos cascode and pair
let mnc2_vds = v(xdut.pg) - v(xdut.d2)
let mn1_vds = v(xdut.d1) - v(vref)
let mn2_vds = v(xdut.d2) - v(xdut.rt)

let mp1_margin = mp1_vds - 0.1
let mp2_margin = mp2_vds - 0.1
let mpo_margin = mpo_vds - 0.1
let mpc1_margin = mpc1_vds - 0.1
let mpco_margin = mpco_vds - 0.1
let mnc2_margin = mnc2_vds - 0.1
let mn1_margin = mn1_vds - 0.1
let mn2_margin = mn2_vds - 0.1

print mp1_vds mp2_vds mpo_vds mpc1_vds mpco_vds mnc2_vds mn1_vds mn2_vds
print mp1_margin mp2_margin mpo_margin mpc1_margin mpco_margin mnc2_margin mn1_margin mn2_margin

* rest of the stack, and iout to tell the working solution from the zero-current one
let iout_na = i(viout) * 1e9
let vref_v = v(vref)
let mp_vsg = v(vdd) - v(xdut.pg)
let mpc2_vsg = v(xdut.y2) - v(xdut.pg)
let mnc1_vgs = v(xdut.ng) - v(xdut.d1)
let r_v = v(xdut.rt) - v(xdut.e8)
let q8_veb = v(xdut.e8)
print iout_na vref_v mp_vsg mpc2_vsg mnc1_vgs r_v q8_veb
.endc
.end
