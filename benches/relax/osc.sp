* furl_relax_osc osc: frequency, supply plus bias current, charge per period and periods to the first edge of clk, from power-up at 10 nA
.option abstol=1e-16 gmin=1e-16 reltol=1e-4 method=gear klu
xdut ibias clk vdd 0 furl_relax_osc
vvdd vdd 0 pwl(0 0 1u {vdd})
ib 0 bias_in 10n
vbias bias_in ibias 0
cload clk 0 20f
.control
set num_threads=1
* Every node starts at 0 V and the supply steps up in 1 us, as the startup row asks. furl clock osc takes the
* first edge of clk for start-up, waits two periods after the first rising edge and measures two.
let start = 2
let count = 2
let rises = start + count + 1

* The run ends at the rising edge that closes the measured periods. It may last that many periods of the
* slowest clock that the freq row allows (5 kHz) and two more, so a slower clock leaves too few edges.
let tstop = (start + count + 2) / 5e3
let supply = @vvdd[pwl]
let low = supply[3] / 4
let high = supply[3] * 3 / 4

* The maximum step stays at 0.2 us. In the study "Cheaper CI decks", 0.5 us at reltol 1e-4 moved the frequency
* by up to 1.4 % at tt, and reltol 1e-5 cost 14 to 60 % more CPU at steps of 0.2 to 1 us.
stop when v(clk) lt $&low when time gt 2u
tran 0.1u $&tstop 0 0.2u uic

* count rises of clk from low
* A stop condition halts the run at every point where it holds, so the stops alternate between low and high.
let seen = 0
while seen lt rises
  if time[length(time) - 1] ge tstop
    break
  end
  delete all
  stop when v(clk) gt $&high
  resume
  let seen = seen + 1
  if seen lt rises
    delete all
    stop when v(clk) lt $&low
    resume
  end
end

echo start $&start count $&count > clock.periods
set wr_singlescale
set wr_vecnames
wrdata clock.data v(clk) v(vdd) i(vvdd) i(vbias) v(xdut.ramp)
.endc
.end
