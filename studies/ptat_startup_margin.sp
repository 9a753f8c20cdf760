* furl_ptat start-up margin: the supply at which the start-up switch comes on again, from a ramp of the supply
* from 1.62 to 2.40 V over 100 s, into 0.46 V. Run outside CI with signoff sim (studies/ptat_startup_margin.toml).
.option abstol=1e-16 gmin=1e-16 reltol=1e-5 itl1=500 itl2=500 rshunt=1e16
xdut iout vref vdd 0 furl_ptat
viout iout 0 0.46
vdd vdd 0 pwl(0 {vdd} 2 1.62 102 2.40)

* node sets and retries as in the PTAT benches, each state held to the rails
.param guess=0
.nodeset v(xdut.ng)={1.0+guess} v(xdut.pg)={vdd-0.75} v(vref)={0.53+guess} v(xdut.rt)={0.53+guess}
+ v(xdut.e8)={0.47+guess} v(xdut.d1)={0.64+guess} v(xdut.d2)={0.64+guess} v(xdut.y1)={vdd-0.25} v(xdut.y2)={vdd-0.25}
+ v(xdut.s)=0.3 v(xdut.qs)=0.3
* the sense string's current, read from its top gate (schematic only: extraction renumbers the devices)
.save all @m.xdut.xsense_0.msky130_fd_pr__pfet_01v8[id] @m.xdut.xswitch.msky130_fd_pr__nfet_01v8[id]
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
      tran 0.5 102 0 0.5
      let sane = (v(xdut.e8)[0] gt 0.2) * (v(xdut.e8)[0] lt 1) * (v(vref)[0] gt 0.2) * (v(vref)[0] lt 1)
      if sane > 0.5
        set found = 1
      end
    end
  end
end
if $found = 0
  echo no start from any node set
  quit 1
end
* iout at 1.62 V; the supply where iout has left it by 1 %; the supply where s passes vref
meas tran i162 find i(viout) at=2
let i_trip = i162 * 1.01
let s_over = v(xdut.s) - v(vref)
meas tran s_at_162 find s_over at=2
meas tran s_at_198 find s_over at=52
meas tran i198 find i(viout) at=52
let line_198_pct = (i198 - i162) / i162 * 100
print line_198_pct
let isense = abs(@m.xdut.xsense_0.msky130_fd_pr__pfet_01v8[id])
meas tran isense_198 find isense at=52
* the switch's current as a share of iout, at 1.98 V and 2.10 V (t = 2 s + 0.48 V / 7.8 mV/s)
let isw_share = abs(@m.xdut.xswitch.msky130_fd_pr__nfet_01v8[id]) / i(viout)
meas tran switch_198 find isw_share at=52
meas tran switch_210 find isw_share at=63.538
if vecmax(i(viout)) > i_trip
  meas tran t_trip when i(viout)=i_trip rise=1
  let trip_v = 1.62 + (t_trip - 2) * 0.0078
  print trip_v
else
  echo trip_v: iout stays within 1 % up to 2.40 V
end
if vecmax(s_over) > 0
  meas tran t_s when s_over=0 rise=1
  let s_v = 1.62 + (t_s - 2) * 0.0078
  print s_v
else
  echo s_v: s stays below vref up to 2.40 V
end
.endc
.end
