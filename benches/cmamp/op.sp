* furl_cm_opamp op: current of the vdd pin in the loop with the replica follower
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 klu
.include replica.spice

.param ibias_na=10 vref_v=0.54
bibias 0 ibias i = ibias_na*1n*(temper+273.15)/300.15
bsink 0 isink i = ibias_na*1n*(temper+273.15)/300.15*16/797
bvref vref 0 v = vref_v - 2.3m*(temper-27)

xdut vref sense vcm ibias vdd 0 furl_cm_opamp
vdd vdd 0 {vdd}
xrep vcm sense isink vddf 0 cmamp_replica
vddf vddf 0 {vdd}
cload vcm 0 1p

.control
set num_threads=1
op
let idd_na = -i(vdd) * 1e9
let vcm_v = v(vcm)
print idd_na vcm_v
.endc
.end
