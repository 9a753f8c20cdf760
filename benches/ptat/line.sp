* furl_ptat line: largest change of iout from 1.62 to 1.98 V, over iout at 1.8 V, into 0.46 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 itl1=500 itl2=500 rshunt=1e16
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 {vdd}
viout iout 0 0.46

* Each point is an op of its own, as in the op deck, from node sets that follow the supply: a dc sweep carries
* each point on from the last and once strayed into a state with the serpentine's foot at -1e11 V.
.param guess=0
.nodeset v(xdut.ng)={1.0+guess} v(xdut.pg)={vdd-0.75} v(vref)={0.53+guess} v(xdut.rt)={0.53+guess}
+ v(xdut.e8)={0.47+guess} v(xdut.d1)={0.64+guess} v(xdut.d2)={0.64+guess} v(xdut.y1)={vdd-0.25} v(xdut.y2)={vdd-0.25}
+ v(xdut.s)=0.3 v(xdut.qs)=0.3
.control
set num_threads=1
set measured = 0
set low_a = 1
set high_a = 0

* 1.8 V first, for the reference, then ten supplies 40 mV apart, whatever the corner's own
foreach supply 1.8 1.62 1.66 1.70 1.74 1.78 1.82 1.86 1.90 1.94 1.98
  set found = 0
  foreach newton 0 1
    foreach guess 0 0.06 -0.06 0.12
      if $found = 0
        alterparam vdd = $supply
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
          let count = $measured + 1
          set measured = "$&count"
          if $supply = 1.8
            set mid_a = "$&here"
          end
        end
      end
    end
  end
end
if $measured = 11
  let change_pct = ($high_a - $low_a) / $mid_a * 100
  print change_pct
else
  echo no operating point inside the rails at $measured of 11 supplies
  echo change_pct = nan
end
.endc
.end
