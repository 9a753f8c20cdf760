* furl_ptat op: iout sourced into 0.46 V, vref, and the supply current with iout included
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 {vdd}
viout iout 0 0.46
.control
set num_threads=1
op
let iout_na = i(viout) * 1e9
let vref_v = v(vref)
let idd_na = -i(vdd) * 1e9
print iout_na vref_v idd_na
.endc
.end
