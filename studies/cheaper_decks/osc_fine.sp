* Deck of the osc bench as it was before the osc and startup benches became one deck, at reltol 1e-5 for the current
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 method=gear klu
xdut ibias clk vdd 0 furl_relax_osc
vvdd vdd 0 pwl(0 0 10u {vdd})
ib 0 bias_in 10n
vbias bias_in ibias 0
cload clk 0 20f
.control
set num_threads=1
* Two periods after the first rising edge of clk for start-up, then two measured. The run lasts that many
* periods of the slowest clock that the freq row allows (5 kHz) and two more, so a slower clock leaves too
* few edges. furl clock osc takes the figures from the table.
let start = 2
let count = 2
let tstop = (start + count + 2) / 5e3
tran 0.1u $&tstop 0 0.2u uic
echo start $&start count $&count > clock.periods
set wr_singlescale
set wr_vecnames
wrdata clock.data v(clk) v(vdd) i(vvdd) i(vbias) v(xdut.ramp)
.endc
.end
