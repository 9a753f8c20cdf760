* furl_hpf offset: d(out - ref)/dVt of each active nfet at tt, 0 C, 1.98 V, 10 nA bias, gates at 0.9 V
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt

* furl_hpf with a 0 V source in series with each gate (see offset_model.rst)
.include @NETLIST@

.option abstol=1e-16 gmin=1e-16 reltol=1e-5
.temp 0
xdut in out ref vcm ibias vdd 0 furl_hpf
vdd vdd 0 1.98
vcm vcm 0 0.9
ibias 0 ibias 10n
vin in 0 0

.control
set num_threads=1
op
let offset = v(out) - v(ref)
set base = $&offset
print offset v(out) v(ref)

* follower gain and source slope, and gm/Id of the upper unit of a last branch
let fgm = @m.xdut.xfma0.msky130_fd_pr__nfet_01v8[gm]
let fgs = fgm + @m.xdut.xfma0.msky130_fd_pr__nfet_01v8[gmbs] + @m.xdut.xfma0.msky130_fd_pr__nfet_01v8[gds]
let follower_gain = fgm / fgs
let kappa_phit = @m.xdut.xfma0.msky130_fd_pr__nfet_01v8[id] / fgs
let upper_gm_id = @m.xdut.xloa2.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xloa2.msky130_fd_pr__nfet_01v8[id]
let lower_gm_id = @m.xdut.xloa1.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xloa1.msky130_fd_pr__nfet_01v8[id]
let branch_slope = kappa_phit * upper_gm_id
print follower_gain kappa_phit upper_gm_id lower_gm_id branch_slope

* A gate raised by 1 mV is a threshold lowered by 1 mV, hence the minus sign.
foreach dev vls1a vls1b vlr1 vls2a vls2b vlr2 vls3a vls3b vlr3 vls4a vls4b vlr4 vls5a vls5b vlr5 vls6a vls6b vlr6 vls7a vls7b vlr7 vls8a vls8b vlr8 vls9a vls9b vlr9 vloa1 vloa2 vlob1 vlob2 vfma0 vfma1 vfmb0 vfmb1
  alter v.xdut.$dev dc = 1m
  op
  let offset = v(out) - v(ref)
  set up = $&offset
  alter v.xdut.$dev dc = -1m
  op
  let offset = v(out) - v(ref)
  set down = $&offset
  alter v.xdut.$dev dc = 0
  let slope = -($up - $down) / 2m
  let bend = ($up + $down - 2 * $base) / 2
  echo "sens $dev slope $&slope bend $&bend"
end
.endc
.end
