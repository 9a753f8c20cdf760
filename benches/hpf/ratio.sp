* furl_hpf ratio: fc at 20 nA over fc at 10 nA on the bias pin, gate level 0.9 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
.param bias=10n
xdut in out ref vcm ibias vdd 0 furl_hpf
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias {bias}
vin in 0 dc 0 ac 1
.control
set num_threads=1
ac dec 200 0.01 1k
meas ac gain_low find vdb(out) at=100
let edge_low = gain_low - 3
meas ac fc_low when vdb(out)=edge_low
alterparam bias = 20n
reset
ac dec 200 0.01 1k
meas ac gain_high find vdb(out) at=100
let edge_high = gain_high - 3
meas ac fc_high when vdb(out)=edge_high
let fc_ratio = fc_high / ac1.fc_low
print fc_ratio
.endc
.end
