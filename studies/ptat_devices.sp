* furl_ptat bare devices at @CORNER@ and @TEMP@ C: Veb and dVbe of the 1:8 pnp pair, and the serpentine's resistance
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.option abstol=1e-16 gmin=1e-16 reltol=1e-6
.temp @TEMP@

* W3p40L3p40 pair, as Q1 and Q8
ione 0 e1 5n
xone 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
ieight 0 e8 5n
xeight1 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xeight2 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xeight3 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xeight4 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xeight5 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xeight6 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xeight7 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xeight8 0 0 e8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* W0p68L0p68 pair, the smaller unit the headroom study compares
ismallone 0 s1 5n
xsmallone 0 0 s1 sky130_fd_pr__pnp_05v5_W0p68L0p68
ismalleight 0 s8 5n
xsmalleight1 0 0 s8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xsmalleight2 0 0 s8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xsmalleight3 0 0 s8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xsmalleight4 0 0 s8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xsmalleight5 0 0 s8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xsmalleight6 0 0 s8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xsmalleight7 0 0 s8 sky130_fd_pr__pnp_05v5_W0p68L0p68
xsmalleight8 0 0 s8 sky130_fd_pr__pnp_05v5_W0p68L0p68

* Serpentine: 64 segments of 0.35 x 23.55 um in series from rt (top) down to e8 (foot), body over vss. Its
* ends are moved in the control section to the levels of the cell, because the model depends a little on the
* voltage across each segment and on the voltage to the substrate.
vtop top 0 0.54
vfoot n0 0 0.485
xr1 n0 n1 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr2 n1 n2 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr3 n2 n3 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr4 n3 n4 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr5 n4 n5 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr6 n5 n6 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr7 n6 n7 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr8 n7 n8 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr9 n8 n9 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr10 n9 n10 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr11 n10 n11 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr12 n11 n12 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr13 n12 n13 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr14 n13 n14 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr15 n14 n15 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr16 n15 n16 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr17 n16 n17 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr18 n17 n18 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr19 n18 n19 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr20 n19 n20 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr21 n20 n21 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr22 n21 n22 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr23 n22 n23 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr24 n23 n24 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr25 n24 n25 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr26 n25 n26 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr27 n26 n27 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr28 n27 n28 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr29 n28 n29 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr30 n29 n30 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr31 n30 n31 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr32 n31 n32 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr33 n32 n33 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr34 n33 n34 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr35 n34 n35 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr36 n35 n36 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr37 n36 n37 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr38 n37 n38 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr39 n38 n39 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr40 n39 n40 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr41 n40 n41 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr42 n41 n42 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr43 n42 n43 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr44 n43 n44 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr45 n44 n45 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr46 n45 n46 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr47 n46 n47 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr48 n47 n48 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr49 n48 n49 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr50 n49 n50 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr51 n50 n51 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr52 n51 n52 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr53 n52 n53 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr54 n53 n54 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr55 n54 n55 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr56 n55 n56 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr57 n56 n57 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr58 n57 n58 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr59 n58 n59 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr60 n59 n60 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr61 n60 n61 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr62 n61 n62 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr63 n62 n63 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55
xr64 n63 top 0 sky130_fd_pr__res_xhigh_po_0p35 l=23.55

* the kit's sheet resistance of xhigh_po at this corner, read as a voltage
vsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}

.control
set num_threads=1
let celsius = @TEMP@

* The cell's own branch current, Q1's emitter current on the extracted netlist at tt, 1.8 V and 0, 27 and 70 C,
* is interpolated in temperature. The resistor corners move the branch by some 15 %, and dVbe by under 0.1 mV.
* The kit's ss, ff, sf and fs libraries keep the resistor at its nominal sheet, and so does this deck.
let cold_a = 4.568e-9
let room_a = 5.000e-9
let hot_a = 5.696e-9
if celsius < 27
  let cell_branch_a = cold_a + (room_a - cold_a) * celsius / 27
else
  let cell_branch_a = room_a + (hot_a - room_a) * (celsius - 27) / 43
end
set branch_v = "$&cell_branch_a"

* pairs at 5 nA
op
let veb1_mv = v(e1) * 1e3
let veb8_mv = v(e8) * 1e3
let dvbe_mv = veb1_mv - veb8_mv
let small_veb1_mv = v(s1) * 1e3
let small_veb8_mv = v(s8) * 1e3
let small_dvbe_mv = small_veb1_mv - small_veb8_mv
let small_minus_large_mv = small_veb1_mv - veb1_mv
let kt_q_ln8_mv = 8.617333e-5 * (celsius + 273.15) * ln(8) * 1e3
echo pnp pairs at 5 nA at @CORNER@ and @TEMP@ C
print veb1_mv veb8_mv dvbe_mv kt_q_ln8_mv
print small_veb1_mv small_veb8_mv small_dvbe_mv small_minus_large_mv

* W3p40L3p40 pair at the branch current
alter ione dc = $branch_v
alter ieight dc = $branch_v
op
let cell_branch_na = cell_branch_a * 1e9
let cell_veb1_mv = v(e1) * 1e3
let cell_veb8_mv = v(e8) * 1e3
let cell_dvbe_mv = cell_veb1_mv - cell_veb8_mv
echo W3p40L3p40 pair at the branch current of the cell
print cell_branch_na cell_veb1_mv cell_veb8_mv cell_dvbe_mv
set dvbe_v = "$&cell_dvbe_mv"
set foot_v = "$&v(e8)"
let top = v(e1)
set top_v = "$&top"

* serpentine from the cell's e8 up by the cell's dVbe
alter vfoot dc = $foot_v
alter vtop dc = $top_v
op
let drop = v(top) - v(n0)
let serpentine_mohm = drop / -i(vtop) / 1e6
let segment_kohm = serpentine_mohm * 1e3 / 64
let serpentine_drop_mv = drop * 1e3
let sheet_ohm = v(sheet)

* The body of each segment takes its value from an expression in v(), so ngspice drops the tc1 and tc2 of its
* model and the simulated serpentine stays flat in temperature (the heads keep theirs). The figure with the
* model's own body coefficients is printed beside it, from tnom = 25 C.
let tc1 = -1.47e-3 - 5e-7 * sheet_ohm
let tc2 = 2.7e-6
let body_factor = 1 + tc1 * (celsius - 25) + tc2 * (celsius - 25) ^ 2
let serpentine_with_tc_mohm = serpentine_mohm * body_factor
let iout_hand_na = 2 * $dvbe_v * 1e-3 / (serpentine_mohm * 1e6) * 1e9
let iout_hand_with_tc_na = 2 * $dvbe_v * 1e-3 / (serpentine_with_tc_mohm * 1e6) * 1e9
echo serpentine of 64 segments 0.35 by 23.55 um across the dVbe of the cell
print serpentine_drop_mv serpentine_mohm segment_kohm sheet_ohm
print body_factor serpentine_with_tc_mohm
print iout_hand_na iout_hand_with_tc_na
.endc
.end
