* Deck of the startup bench as it was before the osc and startup benches became one deck. Only its output and
* comments differ: it writes the osc deck's columns and period counts, so that furl clock osc reads it.
.option abstol=1e-16 gmin=1e-16 reltol=1e-4 method=gear klu
xdut ibias clk vdd 0 furl_relax_osc
vvdd vdd 0 pwl(0 0 1u {vdd})
ib 0 bias_in 10n
vbias bias_in ibias 0
cload clk 0 20f
.control
set num_threads=1
* Every node starts at 0 V. The startup row allows three periods to the first edge, and the period comes from
* the two rising edges after it, so the run lasts six periods of the slowest clock that the freq row allows
* (5 kHz).
let periods = 6
let tstop = periods / 5e3
tran 0.1u $&tstop 0 0.2u uic
set wr_singlescale
set wr_vecnames
echo start 2 count 2 > clock.periods
wrdata clock.data v(clk) v(vdd) i(vvdd) i(vbias) v(xdut.ramp)
.endc
.end
