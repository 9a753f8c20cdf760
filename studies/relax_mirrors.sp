* furl_relax_osc mirror branches at @FET@ transistors, each against the 10 nA into ibias, at a drain voltage it sees
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @FET@
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
.param vsup=1.8
vvdd vdd 0 {vsup}
ib 0 ibias 10n

* bias, as in the cell, with the sink current probed
Xbias_n ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
Xbias_sink sink ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
vsink pbias sink 0
Xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72

* timing capacitor source, at the middle of the ramp
Xcharge charge pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
vcharge charge 0 0.25

* comparator load at half supply, and a copy of it into an input unit tied as a diode
Xtrip_load trip pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
vtrip trip 0 {vsup/2}
Xthreshold_load threshold pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xthreshold_in threshold threshold 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72

* slave enable load, four units in series
Xcopy_load1 copy1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xcopy_load2 copy2 pbias copy1 vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xcopy_load3 copy3 pbias copy2 vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xcopy_load4 copy pbias copy3 vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
vcopy copy 0 {vsup/2}

* master latch load, two units in parallel
Xmaster_load1 master pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xmaster_load2 master pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
vmaster master 0 {vsup/2}

* second comparator stage load, and the two output sinks in parallel
Xfire_load fire ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
vfire fire 0 {vsup/2}
Xclk_sink1 clk ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
Xclk_sink2 clk ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
vclk clk 0 {vsup/2}

* gate capacitance of one comparator input unit in the middle of the ramp, drain at the supply
Xgate vdd gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
vgate gate 0 0.2

.control
set num_threads=1
set supplies = ( 1.8 1.62 1.62 1.98 1.98 )
set temps = ( 27 0 70 0 70 )
let k = 1
while k <= 5
  set vsup = $supplies[$&k]
  set celsius = $temps[$&k]
  alterparam vsup = $vsup
  reset
  option temp = $celsius
  op
  echo
  echo point @FET@ $vsup V $celsius C
  let pbias_ratio = i(vsink) / 10n
  let charge_ratio = i(vcharge) / 10n
  let trip_ratio = i(vtrip) / 10n
  let copy_ratio = i(vcopy) / 10n
  let master_ratio = i(vmaster) / 10n
  let fire_ratio = -i(vfire) / 10n
  let clk_ratio = -i(vclk) / 10n
  let vgs_bias = v(ibias)
  let vsg_pbias = $vsup - v(pbias)
  let vth_static = v(threshold)
  let cgg_ff = @m.xgate.msky130_fd_pr__nfet_01v8[cgg] * 1e15
  print pbias_ratio charge_ratio trip_ratio copy_ratio master_ratio fire_ratio clk_ratio
  print vgs_bias vsg_pbias vth_static cgg_ff
  let k = k + 1
end
.endc
.end
