* furl_ptat comp: largest change of iout with its pin from 0.3 V to vdd - 0.45 V, over iout at 0.46 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 {vdd}
viout iout 0 0.46
.control
set num_threads=1
op
let top = v(vdd) - 0.45
set top_v = "$&top"
dc viout 0.3 $top_v 0.01
let iout = i(viout)
meas dc at_046 find iout at=0.46
let change_pct = (vecmax(iout) - vecmin(iout)) / at_046 * 100
print change_pct
.endc
.end
