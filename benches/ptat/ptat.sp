* furl_ptat ptat: iout at 70 C over iout at 0 C, both into 0.46 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 itl1=500 itl2=500 rshunt=1e16
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 {vdd}
viout iout 0 0.46

* Each op as in the op deck: gmin stepping first, states outside the rails refused and taken again.
.param guess=0
.nodeset v(xdut.ng)={1.0+guess} v(xdut.pg)={vdd-0.75} v(vref)={0.53+guess} v(xdut.rt)={0.53+guess}
+ v(xdut.e8)={0.47+guess} v(xdut.d1)={0.64+guess} v(xdut.d2)={0.64+guess} v(xdut.y1)={vdd-0.25} v(xdut.y2)={vdd-0.25}
+ v(xdut.s)=0.3 v(xdut.qs)=0.3
.control
set num_threads=1
set measured = 0
foreach temperature 0 70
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
        option temp = $temperature
        if $newton = 0
          option noopiter
        end
        op
        let sane = (v(xdut.e8) gt 0.2) * (v(xdut.e8) lt 1) * (v(vref) gt 0.2) * (v(vref) lt 1) * (i(viout) gt 0) * (i(viout) lt 1e-7)
        if sane > 0.5
          set found = 1
          let here = i(viout)
          set iout_$temperature = "$&here"
          let count = $measured + 1
          set measured = "$&count"
        end
      end
    end
  end
end
if $measured = 2
  let ratio = $iout_70 / $iout_0
  let iout_cold_na = $iout_0 * 1e9
  let iout_hot_na = $iout_70 * 1e9
  print ratio iout_cold_na iout_hot_na
else
  echo no operating point inside the rails at 0 or 70 C from any node set
  echo ratio = nan
end
.endc
.end
