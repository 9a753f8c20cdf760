* furl_cm_opamp ol: open-loop DC gain at input common mode vin, the DC point held through the replica follower
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 klu
.include replica.spice

.param ibias_na=10 vin=0.55
bibias 0 ibias i = ibias_na*1n*(temper+273.15)/300.15
bsink 0 isink i = ibias_na*1n*(temper+273.15)/300.15*16/797

xdut inp inn vcm ibias vdd 0 furl_cm_opamp
vdd vdd 0 {vdd}
vinp inp 0 {vin}
xrep vcm sense isink vddf 0 cmamp_replica
vddf vddf 0 {vdd}
cload vcm 0 1p

* The loop is closed at DC through lbreak, so vcm sits where the follower puts sense at vin. At 1 mHz
* lbreak is 6e9 ohm and cbreak 160 ohm, so the inverting input follows vdrive alone.
lbreak sense inn 1e12
cbreak inn drive 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
op
let vcm_v = v(vcm)
let sense_v = v(sense)
print vcm_v sense_v
ac dec 10 1e-4 1e-2
let gain = vdb(vcm) - vdb(inn)
meas ac gain_db find gain at=1e-3
.endc
.end
