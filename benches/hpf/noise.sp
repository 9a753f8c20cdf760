* furl_hpf noise: out minus ref, integrated from 0.5 to 150 Hz
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
xdut in out ref vcm ibias vdd 0 furl_hpf
vdd vdd 0 {vdd}
vcm vcm 0 0.9
ibias 0 ibias 10n
vin in 0 dc 0 ac 1
.control
set num_threads=1
* Linear steps, because at 50 points a decade ngspice's total of a flat spectrum reads about 2 % low.
noise v(out,ref) vin lin 3000 0.5 150 1
* The band's power by the trapezoid rule over the spectrum. ngspice's own onoise_total sums a power-law
* integral of each device, and on the extracted wiring of out of some layouts a few of those are NaN,
* although the spectrum itself is finite.
setplot noise1
let band = integ(onoise_spectrum * onoise_spectrum)
let vn_uvrms = sqrt(band[length(band) - 1]) * 1e6
print vn_uvrms
.endc
.end
