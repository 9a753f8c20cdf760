* furl_relax_osc schematic at @FET@ transistors and @CAP@ passives: frequency, current, timing and charge per stage
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @FET@
* The kit pairs its passive corners with typical transistors only, so the passive parameters are loaded again
* over the transistor corner, as the sign-off does. The cell holds no resistor, so only the MiM parameters matter.
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_@CAP@.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_@CAP@.spice
.option abstol=1e-16 gmin=1e-16 reltol=1e-4 method=gear
.param vsup=1.8

* Units: nfet W/L 2/8 and pfet 4/8 for every mirror, nfet and pfet 1/0.5 for every switch.
.subckt furl_relax_osc ibias clk vdd vss

* bias
Xbias_n ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
Xbias_sink pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
Xbias_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72

* timing capacitor, its source and its discharge switch
Xcharge ramp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xtiming ramp vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21
Xdischarge ramp fire vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72

* comparator: trips where the input unit carries the load unit's current
Xtrip_in trip ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
Xtrip_load trip pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xhyst_switch trip fire hyst vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xhyst_in hyst ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
Xfire_in fire trip vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xfire_load fire ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72

* Slave enable. Its load is four units in series, so that copy falls below the master's write threshold
* when fire rises and rises again only after fire has fallen below it.
Xcopy_in copy fire vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xcopy_load1 copy1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xcopy_load2 copy2 pbias copy1 vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xcopy_load3 copy3 pbias copy2 vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xcopy_load4 copy pbias copy3 vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72

* master latch, written with the inverse of the slave while fire is high
Xmaster_load1 master_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xmaster_load2 master_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xmaster_pull master master_b master_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xmaster_hold master master_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xmaster_b_load1 master_b_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xmaster_b_load2 master_b_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xmaster_b_pull master_b master master_b_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xmaster_b_hold master_b master vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xmaster_enable master fire master_write vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xmaster_data master_write slave vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xmaster_b_enable master_b fire master_b_write vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xmaster_b_data master_b_write slave_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72

* slave latch, written with the master while copy is high
Xslave_load slave_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xslave_pull slave slave_b slave_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xslave_hold slave slave_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xslave_b_load slave_b_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xslave_b_pull slave_b slave slave_b_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xslave_b_hold slave_b slave vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xslave_enable slave copy slave_write vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xslave_data slave_write master_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xslave_b_enable slave_b copy slave_b_write vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xslave_b_data slave_b_write master vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72

* output: two starved inverters
Xbuffer_load buffer_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xbuffer_pull buffer slave buffer_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xbuffer_push buffer slave buffer_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xbuffer_sink buffer_down ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
Xclk_load1 clk_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xclk_load2 clk_up pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.44 as=1.44 pd=8.72 ps=8.72
Xclk_pull clk buffer clk_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xclk_push clk buffer clk_down vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xclk_sink1 clk_down ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
Xclk_sink2 clk_down ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.72 as=0.72 pd=4.72 ps=4.72
.ends furl_relax_osc

* testbench: 10 nA into ibias, supply ramp from 0 with every node at 0, 20 fF on clk
xdut ibias clk vdd 0 furl_relax_osc
ib 0 bias_in 10n
vbias bias_in ibias 0
vvdd vdd 0 pwl(0 0 10u {vsup})
cload clk 0 20f

.control
set num_threads=1
set supplies = ( 1.8 1.62 1.62 1.98 1.98 )
set temps = ( 27 0 70 0 70 )

* Start-up and measured clock periods. The run lasts one period more, at the slowest clock the row allows
* (5 kHz), so a slower clock fails its measurements.
let start = 3
let count = 4
let last = start + count
let fires = 2 * count + 1
let tstop = (last + 1) / 5e3

let k = 1
while k <= 5
  set vsup = $supplies[$&k]
  set celsius = $temps[$&k]
  alterparam vsup = $vsup
  reset
  option temp = $celsius
  * reset drops the save list, so it is given again each time
  save v(clk) v(xdut.ramp) v(xdut.trip) v(xdut.fire) i(vvdd) i(vbias)
  save @m.xdut.xcharge.msky130_fd_pr__pfet_01v8[id]
  if $?supply_probes
    save i(v.xdut.vsupply_bias_p) i(v.xdut.vsupply_charge) i(v.xdut.vsupply_trip_load) i(v.xdut.vsupply_fire_in)
    save i(v.xdut.vsupply_copy_load1) i(v.xdut.vsupply_master_load1) i(v.xdut.vsupply_master_load2)
    save i(v.xdut.vsupply_master_b_load1) i(v.xdut.vsupply_master_b_load2) i(v.xdut.vsupply_slave_load)
    save i(v.xdut.vsupply_slave_b_load) i(v.xdut.vsupply_buffer_load) i(v.xdut.vsupply_clk_load1)
    save i(v.xdut.vsupply_clk_load2)
  end
  tran 0.1u $&const.tstop 0 0.2u uic
  let half = $vsup / 2
  let low = 0.1 * $vsup
  let high = 0.9 * $vsup
  echo
  echo point @FET@ cap @CAP@ $vsup V $celsius C

  * frequency and current over whole clock periods
  meas tran t_first when v(clk)=$&half rise=$&const.start
  meas tran t_last when v(clk)=$&half rise=$&const.last
  let span = t_last - t_first
  let freq_khz = const.count / span / 1e3
  meas tran q_vdd integ i(vvdd) from=$&t_first to=$&t_last
  meas tran q_bias integ i(vbias) from=$&t_first to=$&t_last
  let ivdd_na = -q_vdd / span * 1e9
  let ibias_na = q_bias / span * 1e9
  let itotal_na = ivdd_na + ibias_na
  print freq_khz ivdd_na ibias_na itotal_na

  * clk: duty, edges, first toggle after the supply ramp, and two fires to each period
  meas tran t_fall when v(clk)=$&half fall=1 td=$&t_first
  meas tran t_fall_start when v(clk)=$&high fall=1 td=$&t_first
  meas tran t_fall_end when v(clk)=$&low fall=1 td=$&t_first
  meas tran t_rise_start when v(clk)=$&low rise=1 td=$&t_fall
  meas tran t_rise_end when v(clk)=$&high rise=1 td=$&t_fall
  meas tran t_toggle when v(clk)=$&half cross=1 td=10u
  meas tran t_fire_first when v(xdut.fire)=$&half rise=1 td=$&t_first
  meas tran t_fire_last when v(xdut.fire)=$&half rise=$&const.fires td=$&t_first
  let duty = (t_fall - t_first) * const.count / span
  let rise_us = (t_rise_end - t_rise_start) * 1e6
  let fall_us = (t_fall_end - t_fall_start) * 1e6
  let toggle_periods = t_toggle * const.count / span
  let fire_span = (t_fire_last - t_fire_first) / span
  print duty rise_us fall_us toggle_periods fire_span

  * One ramp after the start-up periods. The comparator has tripped when trip falls through 0.9 vsup, the
  * ramp is the line through ramp = 0.1 and 0.3 V, and the discharge lasts from fire until that line leaves 0 V.
  meas tran t_trip when v(xdut.trip)=$&high fall=1 td=$&t_first
  meas tran vth find v(xdut.ramp) at=$&t_trip
  meas tran t_fire when v(xdut.fire)=$&half rise=1 td=$&t_trip
  meas tran t_low when v(xdut.ramp)=0.1 rise=1 td=$&t_fire
  meas tran t_high when v(xdut.ramp)=0.3 rise=1 td=$&t_fire
  meas tran t_next when v(xdut.trip)=$&high fall=1 td=$&t_high
  meas tran i_line avg @m.xdut.xcharge.msky130_fd_pr__pfet_01v8[id] from=$&t_low to=$&t_high
  let slope = 0.2 / (t_high - t_low)
  let t_restart = t_low - 0.1 / slope
  meas tran i_ramp avg @m.xdut.xcharge.msky130_fd_pr__pfet_01v8[id] from=$&t_restart to=$&t_next
  let delay_us = (t_fire - t_trip) * 1e6
  let discharge_us = (t_restart - t_fire) * 1e6
  let ramp_us = (t_next - t_restart) * 1e6
  let half_us = (t_next - t_trip) * 1e6
  let line_na = abs(i_line) * 1e9
  let charge_na = abs(i_ramp) * 1e9
  let ramp_pf = abs(i_line) / slope * 1e12
  print vth ramp_us delay_us discharge_us half_us line_na charge_na ramp_pf

  * charge per clock period from vdd, fC: the whole cell, and by stage where the supply is probed
  meas tran q_charge integ @m.xdut.xcharge.msky130_fd_pr__pfet_01v8[id] from=$&t_first to=$&t_last
  let per = 1e15 / const.count
  let vdd_fc = -q_vdd * per
  let bias_fc = q_bias * per
  let charge_id_fc = q_charge * per
  print vdd_fc bias_fc charge_id_fc
  if $?supply_probes
    meas tran q_s1 integ i(v.xdut.vsupply_bias_p) from=$&t_first to=$&t_last
    meas tran q_s2 integ i(v.xdut.vsupply_charge) from=$&t_first to=$&t_last
    meas tran q_s3 integ i(v.xdut.vsupply_trip_load) from=$&t_first to=$&t_last
    meas tran q_s4 integ i(v.xdut.vsupply_fire_in) from=$&t_first to=$&t_last
    meas tran q_s5 integ i(v.xdut.vsupply_copy_load1) from=$&t_first to=$&t_last
    meas tran q_s6 integ i(v.xdut.vsupply_master_load1) from=$&t_first to=$&t_last
    meas tran q_s7 integ i(v.xdut.vsupply_master_load2) from=$&t_first to=$&t_last
    meas tran q_s8 integ i(v.xdut.vsupply_master_b_load1) from=$&t_first to=$&t_last
    meas tran q_s9 integ i(v.xdut.vsupply_master_b_load2) from=$&t_first to=$&t_last
    meas tran q_s10 integ i(v.xdut.vsupply_slave_load) from=$&t_first to=$&t_last
    meas tran q_s11 integ i(v.xdut.vsupply_slave_b_load) from=$&t_first to=$&t_last
    meas tran q_s12 integ i(v.xdut.vsupply_buffer_load) from=$&t_first to=$&t_last
    meas tran q_s13 integ i(v.xdut.vsupply_clk_load1) from=$&t_first to=$&t_last
    meas tran q_s14 integ i(v.xdut.vsupply_clk_load2) from=$&t_first to=$&t_last
    let pbias_fc = q_s1 * per
    let charge_fc = q_s2 * per
    let trip_fc = q_s3 * per
    let fire_fc = q_s4 * per
    let copy_fc = q_s5 * per
    let master_fc = (q_s6 + q_s7 + q_s8 + q_s9) * per
    let slave_fc = (q_s10 + q_s11) * per
    let output_fc = (q_s12 + q_s13 + q_s14) * per
    let stages_fc = pbias_fc + charge_fc + trip_fc + fire_fc + copy_fc + master_fc + slave_fc + output_fc
    print pbias_fc charge_fc trip_fc fire_fc copy_fc master_fc slave_fc output_fc stages_fc
  end
  let k = k + 1
end
.endc
.end
