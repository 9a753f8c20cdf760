* furl_ptat line: largest change of iout from 1.62 to 1.98 V, over iout at 1.8 V, into 0.46 V
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 itl1=500 itl2=500 rshunt=1e16
xdut iout vref vdd 0 furl_ptat
viout iout 0 0.46

* The supply is ramped, not swept, as in the comp deck. It starts at the corner's own supply, where the op deck
* solves, falls to 1.62 V and then rises to 1.98 V over 100 s, which is the part measured. The ramp draws C dV/dt
* into the mirror's gate line, about 10 pF of stacked gates, and over 100 s that is 0.04 pA, far under the 10 pA
* that 0.1 % of iout is. Its corner at 1.8 V is a time point of its own.
.param fall={2+(vdd-1.62)/0.36*100}
vdd vdd 0 pwl(0 {vdd} {fall} 1.62 {fall+50} 1.8 {fall+100} 1.98)
vfall fall 0 {fall}

* Node sets and retries as in the op deck, and every time point held to the rails
.param guess=0
.nodeset v(xdut.ng)={1.0+guess} v(xdut.pg)={vdd-0.75} v(vref)={0.53+guess} v(xdut.rt)={0.53+guess}
+ v(xdut.e8)={0.47+guess} v(xdut.d1)={0.64+guess} v(xdut.d2)={0.64+guess} v(xdut.y1)={vdd-0.25} v(xdut.y2)={vdd-0.25}
+ v(xdut.s)=0.3 v(xdut.qs)=0.3
.control
set num_threads=1
let rise_from = @vfall[dc]
let rise_middle = rise_from + 50
let rise_to = rise_from + 100
set from_v = "$&rise_from"
set middle_v = "$&rise_middle"
set to_v = "$&rise_to"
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
      tran 2 210 0 2
      let sane = (vecmin(v(xdut.e8)) gt 0.2) * (vecmax(v(xdut.e8)) lt 1) * (vecmin(v(vref)) gt 0.2) * (vecmax(v(vref)) lt 1) * (vecmin(i(viout)) gt 0) * (vecmax(i(viout)) lt 1e-7)
      if sane > 0.5
        set found = 1
        meas tran middle find i(viout) at=$middle_v
        meas tran low min i(viout) from=$from_v to=$to_v
        meas tran high max i(viout) from=$from_v to=$to_v
        let change_pct = (high - low) / middle * 100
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
