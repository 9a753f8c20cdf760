* furl_ptat startup: iout settles within 1 % after supply ramps of 1 us, 1 ms and 100 ms from every node at 0 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-4 method=gear
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 pwl(0 0 1u {vdd})
viout iout 0 0.46
* the supply's final level, read by the control section
vlevel level 0 {vdd}
.control
set num_threads=1
let top = @vlevel[dc]
set top_v = "$&top"

* Each run lasts 4 ms past its ramp, so the final value lies 2 ms past the 2 ms allowed. The settling time
* counts from the moment the supply passes 1.62 V, and a current already within 1 % then settles at 0. A
* cell that ends under 1 nA has not started, and its settling time is the whole run.
foreach ramp 1e-6 1e-3 100e-3
  alter @vdd[pwl] = [ 0 0 $ramp $top_v ]
  let stop = $ramp + 4e-3
  let step = stop / 500
  set stop_v = "$&stop"
  tran $&step $&stop 0 $&step uic
  let iout = i(viout)
  let final = iout[length(iout) - 1]
  let off = abs(iout / final - 1)
  meas tran last when off=0.01 cross=LAST
  let ms = (last - $ramp * 1.62 / $top_v) * 1e3
  let started = final gt 1e-9
  let settle = started * (ms + abs(ms)) / 2 + (1 - started) * $stop_v * 1e3
  set settle_$ramp = "$&settle"
end
let settle_fast_ms = $settle_1e-6
let settle_mid_ms = $settle_1e-3
let settle_slow_ms = $settle_100e-3
print settle_fast_ms settle_mid_ms settle_slow_ms
.endc
.end
