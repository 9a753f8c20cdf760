* furl_cm_opamp loop: phase margin through the replica follower with 1 pF on vcm, and the level it holds
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 klu
.include replica.spice

* The PTAT's copy (10 nA at 27 C, proportional to absolute temperature) and its vref. The replica's sink is
* sixteen taps of the divider (ratio 797) from the same current.
.param ibias_na=10 vref_v=0.54
bibias 0 ibias i = ibias_na*1n*(temper+273.15)/300.15
bsink 0 isink i = ibias_na*1n*(temper+273.15)/300.15*16/797
bvref vref 0 v = vref_v - 2.3m*(temper-27)

xdut vref inn vcm ibias vdd 0 furl_cm_opamp
vdd vdd 0 {vdd}
xrep vcm sense isink vddf 0 cmamp_replica
vddf vddf 0 {vdd}
cload vcm 0 1p

* Middlebrook's double injection at the inverting input, which keeps the DC point and the input's load
.param va=1 ia=0
vprobe inn sense dc 0 ac {va}
iprobe 0 sense dc 0 ac {ia}

* The kit's mismatch switch, read back after the op. Mismatch samples feed only the level row, so they stop
* there.
vmismatch mismatch 0 {MC_MM_SWITCH}

.control
set num_threads=1
op
let level_mv = (v(sense) - v(vref)) * 1000
print level_mv
if v(mismatch) gt 0.5
  quit
end
ac dec 40 1 10meg
alterparam va=0
alterparam ia=1
reset
ac dec 40 1 10meg

* voltage and current loop gains, then the loop gain
let tv = -ac1.sense / ac1.inn
let iload = -vprobe#branch
let ti = (1 - iload) / iload
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = abs(loop)
let loop_ph = cph(loop) * 180 / pi
meas ac fu_hz when loop_mag=1
meas ac ph_at_fu find loop_ph at=fu_hz
let pm_deg = 180 + ph_at_fu
let dc_loop_db = db(loop_mag[0])
print pm_deg fu_hz dc_loop_db
.endc
.end
