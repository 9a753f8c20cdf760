* furl_ptat comp: largest change of iout with its pin from 0.3 V to vdd - 0.45 V, over iout at 0.46 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 itl1=500 itl2=500 rshunt=1e16
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 {vdd}
.param pin=0.46
viout iout 0 {pin}

* Each point is an op of its own, as in the op deck: a dc sweep carries each point on from the last and once
* strayed into a state with the serpentine's foot at -1e11 V.
.param guess=0
.nodeset v(xdut.ng)={1.0+guess} v(xdut.pg)={vdd-0.75} v(vref)={0.53+guess} v(xdut.rt)={0.53+guess}
+ v(xdut.e8)={0.47+guess} v(xdut.d1)={0.64+guess} v(xdut.d2)={0.64+guess} v(xdut.y1)={vdd-0.25} v(xdut.y2)={vdd-0.25}
+ v(xdut.s)=0.3 v(xdut.qs)=0.3
.control
set num_threads=1
set measured = 0
set low_a = 1
set high_a = 0

* 0.46 V first, for the reference, then every 50 mV from 0.3 V, and the top of the range
let top = @vdd[dc] - 0.45
set top_v = "$&top"
let count = ceil((top - 0.3) / 0.05)
set points = "$&count"
set pins = ( 0.46 )
set k_n = 0
repeat $points
  let volts = 0.3 + $k_n * 0.05
  set pins = ( $pins $&volts )
  let k = $k_n + 1
  set k_n = "$&k"
end
set pins = ( $pins $top_v )
set wanted = 0
foreach volts $pins
  let w = $wanted + 1
  set wanted = "$&w"
end

foreach volts $pins
  set found = 0
  foreach newton 0 1
    foreach guess 0 0.06 -0.06 0.12
      if $found = 0
        alterparam pin = $volts
        alterparam guess = $guess
        reset
        if $newton = 0
          option noopiter
        end
        op
        let sane = (v(xdut.e8) gt 0.2) * (v(xdut.e8) lt 1) * (v(vref) gt 0.2) * (v(vref) lt 1) * (i(viout) gt 0) * (i(viout) lt 1e-7)
        if sane > 0.5
          set found = 1
          let here = i(viout)
          let low = min(here, $low_a)
          let high = max(here, $high_a)
          set low_a = "$&low"
          set high_a = "$&high"
          let c = $measured + 1
          set measured = "$&c"
          if $volts = 0.46
            set ref_a = "$&here"
          end
        end
      end
    end
  end
end
if $measured = $wanted
  let change_pct = ($high_a - $low_a) / $ref_a * 100
  print change_pct
else
  echo no operating point inside the rails at $measured of $wanted pin voltages
  echo change_pct = nan
end
.endc
.end
