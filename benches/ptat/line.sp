* furl_ptat line: largest change of iout from 1.62 to 1.98 V, over iout at 1.8 V, into 0.46 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 {vdd}
viout iout 0 0.46
.control
set num_threads=1
dc vdd 1.62 1.98 0.01
let iout = i(viout)
meas dc mid find iout at=1.8
let change_pct = (vecmax(iout) - vecmin(iout)) / mid * 100
print change_pct
.endc
.end
