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
* The band's power by the trapezoid rule over the spectrum. ngspice's onoise_total sums each device's own
* power-law integral, which is NaN for a wiring resistor whose share of the spectrum is a few rounding
* errors wide, although the spectrum itself is finite.
setplot noise1
let band = integ(onoise_spectrum * onoise_spectrum)
let vn_uvrms = sqrt(band[length(band) - 1]) * 1e6
* 1 for a finite, positive figure: NaN compares false both ways
let measured = (vn_uvrms gt 0) * (vn_uvrms lt 1e6)
print vn_uvrms measured
.endc
.end
