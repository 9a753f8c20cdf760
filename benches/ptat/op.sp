* furl_ptat op: iout sourced into 0.46 V, vref, and the supply current with iout included
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 itl1=500 itl2=500 rshunt=1e16
xdut iout vref vdd 0 furl_ptat
vdd vdd 0 {vdd}
viout iout 0 0.46

* The kit's res_xhigh_po grows in resistance with its voltage, so its model also solves with a node of the
* serpentine far below ground, and a first Newton step from zero can throw such a voltage at it and stop on an
* overflow. Each op therefore starts with gmin stepping (noopiter), rshunt gives every node the 1e-16 S that gmin
* gives the devices, and a state outside the rails is refused: the op is taken again from shifted node sets, then
* with a first Newton step.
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
      op
      let sane = (v(xdut.e8) gt 0.2) * (v(xdut.e8) lt 1) * (v(vref) gt 0.2) * (v(vref) lt 1) * (i(viout) gt 0) * (i(viout) lt 1e-7)
      if sane > 0.5
        set found = 1
        let iout_na = i(viout) * 1e9
        let vref_v = v(vref)
        let idd_na = -i(vdd) * 1e9
        print iout_na vref_v idd_na
      end
    end
  end
end
if $found = 0
  echo no operating point inside the rails from any node set
  echo iout_na = nan
  echo vref_v = nan
  echo idd_na = nan
end
.endc
.end
