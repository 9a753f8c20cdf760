* Follower out and replica ref noise in 0.5 to 150 Hz, mirror sinks of 12.55 pA, ref at 50 fF and 25 pF, tt 27 C
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.option abstol=1e-16 gmin=1e-16 reltol=1e-5
vdd vdd 0 1.8
vcm g 0 0.9
vin in 0 dc 0 ac 1

* filter follower
cc in out 76p
xmf3 vdd g out 0 sky130_fd_pr__nfet_01v8 w=4 l=10

* replica follower
xmf4 vdd g ref 0 sky130_fd_pr__nfet_01v8 w=4 l=10
cref ref 0 50f

* Each sink is a 1:1 mirror because an ideal current source is noiseless in ngspice.
* The diode noise is mirrored too, so a sink carries the noise of two transistors.
ia 0 gatea 12.55p
xda gatea gatea 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
xsa out gatea 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
ib 0 gateb 12.55p
xdb gateb gateb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8
xsb ref gateb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8

.control
set num_threads=1

* operating point
op
let i_out = @m.xmf3.msky130_fd_pr__nfet_01v8[id]
let i_ref = @m.xmf4.msky130_fd_pr__nfet_01v8[id]
let gms = @m.xmf4.msky130_fd_pr__nfet_01v8[gm] + @m.xmf4.msky130_fd_pr__nfet_01v8[gmbs] + @m.xmf4.msky130_fd_pr__nfet_01v8[gds]
let kappa = i_ref / (gms * boltz * (27 + 273.15) / echarge)
print v(out) v(ref) i_out i_ref gms kappa

* noise per ref capacitor
* Steps are linear and fine because at 50 points a decade ngspice's total for the flat ref
* spectrum read 2 % low.
foreach c 50f 25p
  alter cref = $c
  echo cref = $c

  noise v(out) vin lin 3000 0.5 150
  let vn_out_uvrms = onoise_total * 1e6
  print vn_out_uvrms

  noise v(ref) vin lin 3000 0.5 150 1
  let vn_ref_uvrms = onoise_total * 1e6
  let channel = onoise_total.m.xmf4.msky130_fd_pr__nfet_01v8.id^2 + onoise_total.m.xsb.msky130_fd_pr__nfet_01v8.id^2 + onoise_total.m.xdb.msky130_fd_pr__nfet_01v8.id^2
  let flicker = onoise_total.m.xmf4.msky130_fd_pr__nfet_01v8.1overf^2 + onoise_total.m.xsb.msky130_fd_pr__nfet_01v8.1overf^2 + onoise_total.m.xdb.msky130_fd_pr__nfet_01v8.1overf^2
  let vn_ref_mf4_uvrms = onoise_total.m.xmf4.msky130_fd_pr__nfet_01v8.id * 1e6
  let vn_ref_channel_uvrms = sqrt(channel) * 1e6
  let vn_ref_flicker_uvrms = sqrt(flicker) * 1e6
  print vn_ref_uvrms vn_ref_mf4_uvrms vn_ref_channel_uvrms vn_ref_flicker_uvrms

  noise v(out,ref) vin lin 3000 0.5 150 1
  let vn_diff_uvrms = onoise_total * 1e6
  let channel = onoise_total.m.xmf3.msky130_fd_pr__nfet_01v8.id^2 + onoise_total.m.xsa.msky130_fd_pr__nfet_01v8.id^2 + onoise_total.m.xda.msky130_fd_pr__nfet_01v8.id^2 + onoise_total.m.xmf4.msky130_fd_pr__nfet_01v8.id^2 + onoise_total.m.xsb.msky130_fd_pr__nfet_01v8.id^2 + onoise_total.m.xdb.msky130_fd_pr__nfet_01v8.id^2
  let flicker = onoise_total.m.xmf3.msky130_fd_pr__nfet_01v8.1overf^2 + onoise_total.m.xsa.msky130_fd_pr__nfet_01v8.1overf^2 + onoise_total.m.xda.msky130_fd_pr__nfet_01v8.1overf^2 + onoise_total.m.xmf4.msky130_fd_pr__nfet_01v8.1overf^2 + onoise_total.m.xsb.msky130_fd_pr__nfet_01v8.1overf^2 + onoise_total.m.xdb.msky130_fd_pr__nfet_01v8.1overf^2
  let vn_diff_channel_uvrms = sqrt(channel) * 1e6
  let vn_diff_flicker_uvrms = sqrt(flicker) * 1e6
  print vn_diff_uvrms vn_diff_channel_uvrms vn_diff_flicker_uvrms
end
.endc
.end
