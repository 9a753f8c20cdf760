* furl_hpf op: current of the vdd pin alone, 10 nA bias, gate level 0.9 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut in out ref vcm ibias vdd 0 furl_hpf
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10n
vin in 0 0
.control
set num_threads=1
op
let idd_na = -i(vdd) * 1e9
let out_v = v(out)
let ref_v = v(ref)
print idd_na out_v ref_v
.endc
.end
