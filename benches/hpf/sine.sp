* furl_hpf sine: a 1 mV sine at the fc that .ac measures, twelve periods, gain over the last four
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut in out ref vcm ibias vdd 0 furl_hpf
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10n
vin in 0 dc 0 ac 1 sin(0 1m 1)
.control
set num_threads=1
ac dec 200 0.01 1k
meas ac gain_db find vdb(out) at=100
let edge = gain_db - 3
meas ac fc_hz when vdb(out)=edge
meas ac ac_gain_at_fc find vm(out) at=fc_hz
print fc_hz > fc.txt
let period = 1 / fc_hz
let step = period / 400
let stop = 12 * period
alter @vin[sin] = [ 0 1m $&fc_hz ]
tran $&step $&stop 0 $&step
wrdata sine.txt v(in) v(out)
.endc
.end
