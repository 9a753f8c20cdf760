* furl_hpf offset: out minus ref at DC, 10 nA bias, gate level 0.9 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut in out ref vcm ibias vdd 0 furl_hpf
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10n
vin in 0 0
.control
set num_threads=1
op
let offset_mv = (v(out) - v(ref)) * 1000
print offset_mv
.endc
.end
