* furl_ptat ptat: iout at 70 C over iout at 0 C, both into 0.46 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 {vdd}
viout iout 0 0.46
.control
set num_threads=1
* each op is a new plot, so the first current is kept in a variable
option temp=0
op
let cold = i(viout)
set cold_a = "$&cold"
option temp=70
op
let ratio = i(viout) / $cold_a
let iout_cold_na = $cold_a * 1e9
let iout_hot_na = i(viout) * 1e9
print ratio iout_cold_na iout_hot_na
.endc
.end
