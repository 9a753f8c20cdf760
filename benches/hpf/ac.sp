* furl_hpf ac: corner frequency and passband gain, 10 nA bias, gate level 0.9 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut in out ref vcm ibias vdd 0 furl_hpf
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10n
vin in 0 dc 0 ac 1
.control
set num_threads=1
ac dec 200 0.01 1k
meas ac gain_db find vdb(out) at=100
let edge = gain_db - 3
meas ac fc_hz when vdb(out)=edge
print gain_db fc_hz
.endc
.end
