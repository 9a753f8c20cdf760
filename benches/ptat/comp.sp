* furl_ptat comp: largest change of iout with its pin from 0.3 V to vdd - 0.45 V, over iout at 0.46 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 itl1=500 itl2=500 rshunt=1e16
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 {vdd}

* The pin is ramped over 100 s, not swept: from one point to the next a dc sweep's Newton steps mostly fail and
* fall back to gmin stepping, which costs seconds a point and once landed on a state with vref at -0.6 V. The
* ramp is slow enough that the pin's charging current stays far below a picoampere, and its corner at 0.46 V
* is a time point of its own.
.param top={vdd-0.45}
viout iout 0 pwl(0 0.3 {16/(top-0.3)} 0.46 100 {top})

* Node sets and retries as in the op deck, and every time point held to the rails
.param guess=0
.nodeset v(xdut.ng)={1.0+guess} v(xdut.pg)={vdd-0.75} v(vref)={0.53+guess} v(xdut.rt)={0.53+guess}
+ v(xdut.e8)={0.47+guess} v(xdut.d1)={0.64+guess} v(xdut.d2)={0.64+guess} v(xdut.y1)={vdd-0.25} v(xdut.y2)={vdd-0.25}
+ v(xdut.s)=0.3 v(xdut.qs)=0.3
.control
set num_threads=1
set found = 0
set tries = 0
foreach newton 0 1
  foreach guess 0 0.06 -0.06 0.12
    if $found = 0
      if $tries > 0
        alterparam guess = $guess
        reset
      end
      let next = $tries + 1
      set tries = "$&next"
      if $newton = 0
        option noopiter
      end
      tran 2 100 0 2
      let sane = (vecmin(v(xdut.e8)) gt 0.2) * (vecmax(v(xdut.e8)) lt 1) * (vecmin(v(vref)) gt 0.2) * (vecmax(v(vref)) lt 1) * (vecmin(i(viout)) gt 0) * (vecmax(i(viout)) lt 1e-7)
      if sane > 0.5
        set found = 1
        meas tran reference find i(viout) when v(iout)=0.46
        let change_pct = (vecmax(i(viout)) - vecmin(i(viout))) / reference * 100
        print change_pct
      end
    end
  end
end
if $found = 0
  echo no ramp stayed inside the rails from any node set
  echo change_pct = nan
end
.endc
.end
