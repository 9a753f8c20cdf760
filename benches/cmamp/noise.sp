* furl_cm_opamp noise: input-referred noise from 0.5 to 150 Hz, open loop at the vref level
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
.include replica.spice

.param ibias_na=10 vref_v=0.54
bibias 0 ibias i = ibias_na*1n*(temper+273.15)/300.15
bsink 0 isink i = ibias_na*1n*(temper+273.15)/300.15*16/797
bvref vref 0 v = vref_v - 2.3m*(temper-27)

xdut inp inn vcm ibias vdd 0 furl_cm_opamp
vdd vdd 0 {vdd}
vinp inp vref dc 0 ac 1
xrep vcm sense isink vddf 0 cmamp_replica
vddf vddf 0 {vdd}
cload vcm 0 1p

* As in the ol deck, the DC point comes through lbreak, while in the band the inverting input sits on
* cbreak to ground, so the replica's and the sink's noise stay out.
lbreak sense inn 1e12
cbreak inn 0 1
.control
set num_threads=1
* 200 points a decade give 7.507 uV at tt on the extracted cell, where 3000 linear points gave 7.523 uV
noise v(vcm) vinp dec 200 0.5 150 1
setplot noise1
let band = integ(inoise_spectrum * inoise_spectrum)
let vn_uvrms = sqrt(band[length(band) - 1]) * 1e6
print vn_uvrms
.endc
.end
