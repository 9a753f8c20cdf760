# furl

furl is a Rust library of typed layout primitives for the SKY130 process (sky130A under `$PDK_ROOT`). Each
primitive is one parameter struct that writes a SPICE subcircuit, GDS and LEF from the same description, so a
change of ratio, stage count or size is one edit in `designs/` and a rebuild. The primitives are the building
blocks of a sub-hertz gm-C high-pass for ECG front ends and of a nanoamp relaxation oscillator.

Built so far: the unit `nfet_01v8` and `pfet_01v8` in the standard and the low threshold flavour, the p+ substrate and n-well guard rings, series-parallel
mirrors of either polarity, the common-centroid pair, the Bult divider with any stage count from 2 to 16 in one to
four rows, the MiM capacitor array with its met5 shield tied to the bottom plate, the `res_xhigh_po` serpentine
and the `pnp_05v5` array. `designs/primitives.toml` holds one cell of each, and `designs/sizes.toml` the same
primitives at the edges of the sizes a description allows; both are signed off in `signoff/primitives.toml`. The
high-pass `furl_hpf` is sized by `furl size` and drawn whole from `designs/hpf.toml`, and `signoff/hpf.toml` signs
it off. The relaxation oscillator `furl_relax_osc` is drawn whole from `designs/relax.toml`, and
`signoff/relax.toml` signs it off. The PTAT reference `furl_ptat` is drawn whole from `designs/ptat.toml`, and
`signoff/ptat.toml` signs it off. What is not built yet is listed in `signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make views` | builds the `furl` binary and writes `build/gds`, `build/spice` and `build/lef` for every cell in `designs/`, and `build/xschem` for the high-pass |
| `make` | `make views`, then `signoff run` on each configuration in `signoff/`, side by side |
| `make test` | `make views`, `furl rules` on every cell in `build/gds`, then `cargo test` with the oscillator's and the PTAT reference's sign-off runs beside it, then the primitives' and the high-pass's runs side by side (those two read cells that the tests' extraction cases rewrite in `build/`); fails when the rule fails, a test fails or any run ends in `SIGNOFF FAIL` or `SIGNOFF ERROR` |
| `furl size designs/hpf.toml` | sizes the high-pass and prints its predicted figures against the specification's limits and our own aims |
| `furl calibrate designs/hpf.toml` | writes `data/calibration.toml` from ngspice runs on the kit |
| `furl ratio designs/primitives.toml designs/sizes.toml` | prints, for each mirror, every branch's current over the reference's as the kit's models give it, at tt 27 C and at its least and greatest over the corners and 0 to 70 C |
| `furl compose designs/primitives.toml designs/sizes.toml` | writes `data/composition.toml`, the series composition that `furl ratio` reads |
| `furl rules --design designs/hpf.toml build/gds/furl_hpf.gds` | furl's own layout rules (guard rings, npc around poly contacts) on written GDS, with the descriptions that name its cells |
| `furl measure sine\|thd\|ecg WAVE [FC]` | the figure of a high-pass bench from the waveform its deck wrote |
| `make datasheet` | writes `doc/datasheet.rst` from the values of the last `signoff run signoff/hpf.toml` |
| `furl clock osc FOLDER` | the figures of one run of the oscillator's osc bench (frequency, current, charge a period and the periods to the first edge of `clk`), from the table that the deck wrote in FOLDER |

`furl build DESCRIPTION.toml --out FOLDER` checks the whole description before it draws anything, so a bad
description gives one error that names the field and writes nothing. For the high-pass it sizes the description
first and refuses it when a predicted figure misses a binding row of the specification.

Two description files that name one cell are refused in the same way, with the cell and both files named.

A unit, a mirror or a pair takes `vt = "lvt"` for the kit's `nfet_01v8_lvt` or `pfet_01v8_lvt`, and is standard
without it. The lvt unit is the standard one with lvtn (GDS 125/44) over its diffusion, 0.18 µm past every edge of
the diffusion and so of every gate (lvtn.4b, stated only in the kit's `sky130A.lydrc`). A row of lvt units shares
one lvtn, because the units' own would stand 40 nm apart against the 0.38 µm spacing of lvtn.2. An lvt pfet is at
least 0.35 µm long (poly.1b). The catalogue's `furl_pfet_lvt_unit` and `furl_plvt_mirror` use the W/L 4/4 unit of
the PTAT reference's mirror. Diode-connected at 10 nA, tt 27 C, that pfet needs 0.338 V of gate against 0.882 V for
the standard pfet of the same size (`cargo test --release --test furl lvt_threshold`).

A serpentine (`primitive = "rxhigh"`) takes one of the kit's widths (`w` = 0.35, 0.69, 1.41, 2.85 or 5.73 µm),
the body length of a segment between its contact slots (`l`) and the number of segments. Each segment is one
device, and the segments are joined in series on met1 at their heads. The shortest segment is 0.51 µm rather than
the kit's 0.5 µm, because Magic reads the body as the marked poly less 0.08 µm at each end and asks for 0.35 µm
of it (P+ poly.1a). The catalogue's `furl_rxhigh`, eight segments of 0.35 × 10 µm, is 588.4 kΩ by the kit's
typical model, and its extracted netlist gives 588.36 kΩ in ngspice at tt 27 C (`cargo test --release --test
furl rxhigh`).

A pnp array (`primitive = "pnp"`) takes the kit's size (`size = "W0p68L0p68"` or `"W3p40L3p40"`), the units of
one or two emitter groups (`groups = [1, 8]`), the grid that holds them (`rows`, `columns`), `order = "row"` or
`"centroid"`, and `dummies = true` for a ring of dummy units around the grid. One group comes out on pin `e`,
two on `ea` and `eb`; the bases share `b` and the collector ring is `c`. A centroid pattern places every group
symmetric about the centre, so at most one group may have an odd count, and only on a grid with a middle place.

## The high-pass

`furl size designs/hpf.toml` fills in every `auto` of the high-pass description and prints the predicted fc at
every process corner, at 1.62 and 1.98 V and at 0, 27 and 70 C, and at 100 C for the stretch row fc_hot, with fc
at twice the bias over fc beside each. It then gives each figure against the specification's limit and against our
own aim: fc_ratio at least 1.85, a box of at most 70,000 µm² and an offset `|mean| + 3σ` of at most 4 mV. The box
is the bounding box of the floorplan that draws the cell. A description whose fixed sizes miss a binding row, or
for which no automatic size meets them all, is refused with the row named. The sizing reads
`data/calibration.toml`, which `furl calibrate designs/hpf.toml` writes from 23 single-threaded ngspice runs on
the kit, four at a time (about a minute). Calibrate again whenever a device unit, the follower count, the bias or
the supply range of the description changes, because `furl size` refuses data taken with other values.
`furl size designs/hpf.toml --point tt,nominal,1.98,0` prints fc, fc_ratio and the offset sigma with its follower
and sink terms at one point. `studies/offset_model.rst` holds that offset sigma against a linear analysis of each
device's share and against 5000-sample Monte Carlo runs of the extracted cell, 1.7 % apart at that point.

The committed design has ten stages of W/L 1.4/11.4 ladder units folded into three rows, followers of W/L 1/10 two
a side, `Cc` of 5 x 9 units of 30 x 30 µm (81.8 pF) and `ref` of 2 x 9 units cut to 25.0 pF. `studies/hpf_margin.rst`
gives the trials that led to it, and `doc/hpf_layout.rst` describes the floorplan and holds the extracted
junctions against the schematic's. `signoff run signoff/hpf.toml` measures every row of the specification on the
extracted netlist and catches the ten planted faults (figures from its run on commit e62f90d):

| row | figure on the extracted cell | limit |
|---|---|---|
| fc | 0.753 to 1.007 Hz | 0.4 to 2 Hz |
| passband | -0.012 dB at worst | at least -0.1 dB |
| sine_at_fc | 0.7076 at tt (fc 0.8386 Hz) | 0.693 to 0.721 |
| fc_ratio | 1.882 to 1.979 | 1.8 to 2.2 |
| thd | 0.029 to 0.047 % | at most 1 % |
| offset | -3.82 to 3.25 mV (mean ± 3σ, 20 samples) | within ±6 mV |
| idd | 0.030 nA at most | at most 30 nA |
| area | 68,805 µm² | at most 80,000 µm² |
| fc_hot (stretch) | 1.545 to 1.976 Hz | 0.4 to 2 Hz |
| noise (stretch) | 11.99 to 13.46 µVrms | under 20 µVrms |
| ecg (stretch) | 0.53 to 0.68 % | at most 5 % |

`doc/datasheet.rst` is written from the values of that run by `make datasheet` (`furl datasheet`), and
`lef/furl_hpf.lef` is the committed abstract, which the sign-off holds equal to the one just built; copy
`build/lef/furl_hpf.lef` there after a change of the layout (the same holds for the oscillator's). `studies/crossings.rst` holds the block at the
crossings of its ranges that CI leaves out (ss with caps low, ff with caps high and so on) and at 27 C.

The benches are plain ngspice decks under `benches/hpf/`. The sine, thd and ecg decks write their waveforms with
`wrdata`, and `furl measure` takes the figure from them after each run (`src/measure.rs`): the gain and the THD
over the last four whole periods of the input, resampled evenly, and the peak of each triangle over the output
just before it. `cargo test --release --test benches` runs each deck on the schematic at tt, 27 C and holds it
against a second calculation (the model's fc ratio, the `.ac` magnitude at fc, ngspice's own `.four`, κ·kT/C,
ngspice's own noise total, and a first-order high-pass applied to the triangle by hand).

The noise deck integrates the spectrum itself by the trapezoid rule. ngspice's own total adds up a power-law
integral for each device, and on one variant layout four wiring resistors on `out` made it NaN while the spectrum
was finite. That high-pass (ladder units of W/L 1.5/6, ten stages, fc target 1.2 Hz) is kept as a case in
`tests/cases/hpf_variant/` with its own calibration, and `bench_noise_variant_extracted` builds it, extracts it
with `signoff sim` and holds its noise within 10 % of its schematic's (13.69 against 13.78 µVrms at tt, 27 C in that test). The noise, fc_hot
and ecg rows are stretch rows, which gate nothing, so `signoff/hpf.toml` adds our own binding rows that take the
same figures and ask only that each was measured; a NaN or a missing figure fails them (faults `noise_nan` and
`noise_missing`). `signoff/relax.toml` does the same for the oscillator's freq and current (`osc_freq_nan`, which runs only with
`--release` because it reruns the osc bench at all twenty points).

For xschem, `furl build` writes `build/xschem/furl_hpf.sym` from the cell's pins, in the subcircuit's port order,
and `signoff/hpf.toml` holds the committed `xschem/furl_hpf.sym` equal to it. The testbench
`xschem/furl_hpf_tb.sch` drives the symbol from the ac bench's ideal sources and includes
`build/spice/furl_hpf.spice`, so it opens after `make views` with `xschem --rcfile xschem/xschemrc
xschem/furl_hpf_tb.sch`. Its `.ac` at tt 27 C gives fc 0.8432 Hz, the same as `benches/hpf/ac.sp` on the same
schematic (`cargo test --release --test xschem`).

`veriloga/furl_hpf.va` is a behavioural model of the cell for OpenVAF, and `cargo test --release --test
veriloga` holds its `.ac` against that of the extracted cell at tt and 1.8 V (27 C at 10 and 20 nA, 70 and
100 C at 10 nA): fc is within 1 % and the gain within 0.001 dB at every point, against limits of 5 % and 0.2 dB.
`doc/veriloga.rst` gives its equations, the sources of its defaults and what it leaves out.

## The oscillator

`furl_relax_osc` charges a 21 × 21 µm MiM from a copy of the 10 nA bias, fires a starved comparator at its
threshold and divides the fires by two in a master-slave toggle, so `clk` is a square wave near 10 kHz.
`designs/relax.toml` gives the four units (W/L 2/8 nfet and 4/8 pfet for the mirrors, 1/0.5 for the switches) and
the MiM's side. `furl build designs/relax.toml --out build`, which `make views` runs, draws the circuit of
`studies/relax_osc.sp` unit for unit. It places four rows of units in their own guard rings, one met3 column for
each net that joins rows, and the pins `ibias` and `vss` at the bottom edge and `clk` and `vdd` at the top. Each
pin column ends in a via3 near the edge, from which a met4 stub on the nearest met4 track is the pin. The rows end
in dummies, which LVS drops. `lef/furl_relax_osc.lef` is its committed abstract, held equal to the built one.

`signoff run signoff/relax.toml` signs it off on its extracted netlist. The osc bench starts from 0 V with 10 nA
into `ibias`, waits two periods of `clk` and measures two, and the start-up bench steps the supply up in 1 µs and
counts the periods to the first edge of `clk`. `furl clock` takes their figures from the table that each deck
writes. Over the five corners, 1.62 to 1.98 V and 0 to 70 C, the clock runs at 7.62 to 11.15 kHz and the cell
draws 37.1 to 44.5 nA (run on commit e62f90d), against the stretch rows of 5 to 20 kHz and 100 nA, and `clk`
makes its first edge within 1.24 of its periods, against the three of our own `startup` row. The switching charge is 0.93 to 1.25 pC a period,
more than the 1 pC that finding DR-3 of the design review allows. `studies/relax_osc.rst` gives the figures at
every point, the crossings and the reason for the charge.

## The PTAT reference

`furl_ptat` is a ΔVbe/R loop: a 1:8 pair of pnp_05v5 W3p40L3p40 units in a 3 x 3 common centroid, a
res_xhigh_po serpentine of 64 segments (11.1 MΩ), an NMOS pair under lvt cascodes and lvt PMOS strings under lvt
cascodes, with a static start-up whose sinks stand on a diode-connected nfet. It sources `iout`, 10 nA at 27 C
into 0.46 V, and gives `vref` from the pair's one-unit emitter. `signoff run signoff/ptat.toml` runs five benches
on the extracted cell at the six corners of the short form and at ff with res and cap high, 70 C and 1.98 V, where
the start-up's sense meets the least core current (`op`, `ptat`, `line`, `comp` and `startup` under
`benches/ptat/`), and plants three faults. Every row is met in simulation there and over the full grid of the
crossings study, but the ptat row only because ngspice drops the temperature coefficient of the res_xhigh_po
body. With the kit's own coefficient the ratio is 1.48 against the 1.31 limit, a miss that `doc/ptat.rst` and the
design review's P-7 keep; `signoff/pending` cannot hold it, because the sign-off's simulation meets the row.
`doc/ptat.rst` explains the loop, the start-up and the pins and gives the measured table, and
`cargo test --release --test ptat` holds the description's refusals, the device counts, the pins and the area.

## The common-mode op-amp

`furl_cm_opamp` holds the replica follower's source at `vref` by driving `vcm`, the followers' gate line. It is a
telescopic OTA in weak inversion from a 12.5 nA tail: an lvt nfet pair, lvt nfet cascodes, lvt pfet strings under
lvt pfet cascodes, and a 2.5 pF MiM on `vcm` in series with two triode bias units. `designs/cmamp.toml` describes
it, and `signoff run signoff/cmamp.toml` runs four benches under `benches/cmamp/` on the extracted cell around a
replica follower, at the six corners of the short form, and plants the fault `opamp_comp_cut`. Every row is met but
the area, 10,986 µm² against 8,000 (run on commit e62f90d), which stays in `signoff/pending`. `doc/cm_opamp.rst`
gives the pins and the measured table, and `cargo test --release --test cmamp` holds the description's refusals,
the device counts and the pins.

## Macro views

Both blocks are meant to be placed as macros in a digital top level, so their LEFs keep a router out of them. Each
LEF that `furl build` writes blocks every routing and cut layer from li1 to met5 over the whole cell, except an
opening around each pin on the pin's own layer: the pin grown by that layer's spacing to wide metal (0.4 µm on
met3 and met4), because the blanket itself is wide. With only the least spacing (0.3 µm) OpenROAD's router found no
access point on two of the pins. Drawn metal inside an
opening that is not the pin (the route that carries on into the cell) is blocked as well, so every shape lies under
a PIN or an OBS.

A pin of either block is a stub that reaches 1 µm into the cell from its edge, 0.4 µm wide (0.6 µm for the
high-pass's `in`). It is on a layer whose tracks cross that edge (met3 on the left and right, met4 on the top and
bottom) and centred on one of that layer's tracks, counted from the cell's origin with the pitch and offset of the
kit's standard-cell technology LEF. A macro placed with its origin on a multiple of 0.92 µm in x and 0.68 µm in y
therefore has every pin on a track. `Kit::open` reads those pitches and offsets from the kit's
`sky130_fd_sc_hd__nom.tlef` and refuses to draw if any differs from furl's. Every stub meets its layer's least area
(0.24 µm² on met3 and met4).

| cell | pin | layer | edge | direction |
|---|---|---|---|---|
| `furl_hpf` | `in` | met3 | left | input |
| `furl_hpf` | `out`, `ref` | met3 | right | output |
| `furl_hpf` | `vcm` | met3 | right | input |
| `furl_hpf` | `ibias` | met4 | bottom | input |
| `furl_hpf` | `vdd` | met4 | bottom | inout, power |
| `furl_hpf` | `vss` | met3 | left | inout, ground |
| `furl_relax_osc` | `ibias` | met4 | bottom | input |
| `furl_relax_osc` | `clk` | met4 | top | output |
| `furl_relax_osc` | `vdd` | met4 | top | inout, power |
| `furl_relax_osc` | `vss` | met4 | bottom | inout, ground |

Directions come from each cell's pin table, the one that the datasheet and the xschem symbol use. Each signal pin
carries `ANTENNAGATEAREA` and `ANTENNADIFFAREA`, the gate area and the junction area of the devices on its net (40
µm² of gate on the high-pass's `vcm`, its four follower units of W/L 1/10). OpenROAD's `check_ip` on both macros,
read with the kit's technology and standard-cell LEFs, reports no finding (the place test below runs it).

The primitives' LEFs are written the same way, but their pins lie inside their rings, so a router could reach them
only through the blocked layers. They are views for furl's own generators and for the sign-off's `lef` check, not
macros for a digital flow.

## Guard-ring rule

`furl rules --design DESCRIPTION.toml... GDS...` holds our own layout rules, for guard rings and for the npc around
poly contacts (the next section). Extraction carries no substrate, so a deleted or broken ring passes DRC, LVS and
every extracted figure, and this rule is what fails it. It reads each GDS file on its own
and prints one line per cell, and it exits non-zero when any cell fails or any file can't be read. It asks for the
following.

- Every NMOS gate (poly over diffusion under nsdm, outside nwell) lies inside a closed p+ substrate ring tied to
  `vss`, and every PMOS gate (poly over diffusion under psdm, in nwell) inside a closed n-well ring tied to `vdd`
  whose n-well is the gate's own.
- No gate lies more than 15 µm from its ring, the tap distance of the kit's latch-up rules LU.2 and LU.3. Distances
  are measured the way the kit's decks grow shapes, as the larger of the x and y distances, and the line of a
  passing cell gives the farthest gate.
- A high-pass also needs every device (MiM capm included) inside one closed n-well ring tied to `vdd`, although it
  holds no PMOS (R2-2 in the design review). The rule learns which cells are high-passes from the descriptions
  given with `--design`, never from a cell's name, and it refuses a GDS cell that none of them names.

A ring is closed only where its whole stack is. Tap, its implant (psdm outside nwell on a substrate ring, nsdm and
nwell on an n-well ring), li1 and met1 must overlap all the way around the device, and the licon and mcon cuts
inside that stack may leave no gap of more than 1 µm between neighbours. A ring is tied to a net when its met1
reaches a label of that net, and of no other net, through li1, met1 to met5 and their contacts and vias. A failing
line names the ring and the first device it fails, with their boxes in µm, and the box of the break where the
ring is open. With the psdm of the top side deleted from `furl_bult10` (the case `rules_bult10_psdm_side_deleted`
of `cargo test --release --test rules`) it prints

    furl_bult10  FAIL  substrate ring (0.125, 0.125)-(303.335, 7.445) um is open in psdm at (0.125, 6.945)-(303.335, 7.445) um (33 devices): the first is NMOS gate (1.81, 3.655)-(9.81, 5.655) um

On the built primitives the farthest gate is 9 µm from its ring, in `furl_bult16_folded` (`make views`, then
`furl rules` on `build/gds/*.gds` with the four descriptions, as `make test` runs it). The rule reads one flat
structure of rectangles and rectilinear polygons, as furl writes it, and refuses instances, paths and diagonal edges.

## NPC rule

The kit asks for nitride poly cut (npc) at least 0.1 µm around every poly contact (licon.15). Its sign-off KLayout
deck, the one `signoff` runs, leaves this rule out, and so does Magic's, because Magic grows the npc itself when it
writes a layout it drew. furl writes its GDS directly, so the npc is only what furl draws, and `furl rules` checks
it on the same line as the guard rings. The kit's full KLayout deck (`sky130A.lydrc`) states the rule among its
front-end checks, which it ships switched off.

The MOS unit draws one npc around its row of gate contacts, grown by exactly 0.1 µm, so every gate contact sits at
the limit. The precision resistor's npc covers its whole poly by 0.095 µm (rpm.5), which leaves 0.175 µm around its
contacts. The rule takes every licon that overlaps poly and finds the largest margin by which it grown stays inside
npc, measured as the decks grow shapes. A passing line gives the count of poly contacts and the least enclosed one.
With the npc of `furl_nfet_unit` cut back 5 nm on its right side (the case `rules_npc_past_limit`) it prints

    furl_nfet_unit  FAIL  licon.15: 1 poly contact of 23 enclosed by npc under 0.1 um; the least, (9.465, 5.035)-(9.635, 5.205) um, by 0.095 um

A contact with no npc over part of it is reported as not wholly in npc. The planted fault `npc_short` of the
high-pass's configuration grows the unit's npc by 75 nm, and the rule then fails all 1395 poly contacts of
`furl_hpf`. On the cells of `make views` the rule finds no contact under the limit. The kit's full deck, run by `klayout -b` from a copy outside the project with its
front-end checks switched on, found no licon.15 marker on any of the 37 cells built by commit e62f90d. Its other
markers there are listed under known issues.

## Known issues

The kit's full KLayout deck, run as in the NPC rule above, reports two other kinds of marker on those 37 cells. A
script placed every licon marker on a resistor contact, and the three m3.3ab markers were read against the shapes
under them. Neither kind is a miss of ours, and the sign-off deck and Magic's rules pass both.

| item | markers | what lies under them |
|---|---|---|
| `primitives:drc:furl_rxhigh/licon.1`, `licon.7`, the same for `furl_rxhigh_long` and `furl_rxhigh_wide`, and `ptat:drc:furl_ptat/licon.1`, `licon.7` | one licon.7 and four licon.1 on every precision-resistor contact (128 in the PTAT) | contacts of 0.19 x 2.0 µm, the size the kit's xhigh resistor asks for (licon.1b and licon.1c in Magic's deck); the full deck exempts such contacts only on poly marked rpm, and ours lie under urpm |
| `cmamp:drc:furl_cm_opamp/m3.3ab`, `hpf:drc:furl_hpf/m3.3ab`, `relax:drc:furl_relax_osc/m3.3ab` | one each, an edge pair 0 µm apart | a met3 pin stub that runs into a met3 plate wider than 3 µm; the deck splits the merged shape into its wide part and the rest and measures one against the other where they touch |

## Macros in a top level

`cargo test --release --test place` places the built `furl_hpf` and `furl_relax_osc` as fixed macros in a
580 × 300 µm die with OpenROAD and the kit's tech and standard-cell LEFs. The top level `tests/cases/place/top.v`
puts a `sky130_fd_sc_hd__buf_2` on the oscillator's `clk` and takes every signal pin of both macros to a die pin of
its own on the far side of the die, so that a straight route would cross a macro. `tests/cases/place/route.py`
first runs OpenROAD's `check_ip` on both masters after `make_tracks`, then routes met1 to met5 and writes a table
that `furl::place` judges. The case `place_macros` fails when `check_ip` reports anything, when a routed shape
enters a macro's box anywhere but inside that macro's own pin on the same layer and net, when a signal pin has no
access point or no route, or when detailed routing ends with violations. The supplies are left to a PDN and are
not routed. On the built LEFs it judges 108 routed shapes and finds no intrusion and no violation.

Three planted cases go with it. `place_macros_obs_removed` deletes the OBS of both LEFs and must report routes
inside the macros (37 shapes). `place_pin_under_area` cuts the high-pass's `vdd` pin to 0.4 × 0.595 µm, 5 nm short
of met4's least area, and `check_ip` must refuse it; `place_pin_shortened` cuts it to 0.4 × 0.6 µm, just inside,
and must pass. `check_ip` does not catch a pin moved 50 nm off its track while the track still crosses the pin, so
the exact centring is held by the pin cases of `cargo test` (`size_pins_at_the_edge`, `relax_pins_at_edge`). One
OpenROAD run takes about 2 s.

## Tools

The project needs the sign-off command `signoff`, installed on the machine. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. It also
needs Rust (cargo), ngspice, OpenVAF, xschem, Magic, Netgen, KLayout and OpenROAD (built with Python), and the
sky130A kit under `$PDK_ROOT`. `.ci/run` checks that they are present and installs `make` and `patch` from Debian's
packages if they are missing.

| crate | version | use |
|---|---|---|
| gds21 | 3.0.0-pre.2 | GDS writer and reader |
| lef21 | 3.0.0-pre.2 | LEF writer and reader |
| rust_decimal | 1.x | LEF coordinates, as lef21 takes them |
| serde, toml | 1.x, 0.8 | the descriptions |
| clap | 4.6 | the command line; `furl --help` and `furl COMMAND --help` print the usage |

gds21 and lef21 3.0.0-pre.2 are the versions crates.io serves. lef21 3.0.0-pre.2 ends the `MACRO` line with a
semicolon that LEF does not have and that its own reader refuses, so furl writes that line without it.

## Layout

| folder | holds |
|---|---|
| `src/` | the crate: `geom`, `tech/sky130`, `cell`, `write/{gds,lef,spice,xschem}`, `prim/*`, `cells/{hpf,floorplan,relax,ptat}`, `design`, `size`, `calibrate`, `ratio`, `compose`, `extracted`, `measure`, `datasheet`, `veriloga`, `clock`, `rules`, `place`, `bin/furl.rs` |
| `designs/` | the descriptions that `furl build` reads |
| `data/` | the data that `furl calibrate` and `furl compose` write, committed |
| `benches/` | ngspice decks that the sign-off runs, the high-pass's under `benches/hpf/` and the oscillator's under `benches/relax/`; `benches/ptat/` the PTAT reference's |
| `signoff/` | configurations, the locked limits copies and `pending` |
| `tests/` | cargo tests; `tests/cases` holds their own inputs, `tests/misses` lists cases that fail and stay in, and `tests/faults` holds the planted faults |
| `studies/` | decks run outside CI with `studies/run DECK.sp`, the margin study of the high-pass, and their notes |
| `xschem/` | the high-pass's xschem symbol, its testbench schematic and an `xschemrc` that adds the folder to the kit's setup |
| `veriloga/` | `furl_hpf.va`, the behavioural model of the high-pass for OpenVAF |
| `doc/` | the design review table, the MiM array's capacitance check, the high-pass layout and its datasheet, the PTAT reference and the common-mode op-amp |
| `lef/` | the committed LEFs of the high-pass and the oscillator |

The rule values that the generators draw to are in `src/tech/sky130.rs`, each under the kit's rule name. `Kit::open`
reads the kit's two KLayout decks and its Magic technology file and refuses to draw if any value differs from the kit's.

## CI time

CPU time (user plus sys) of each stage of `.ci/run`, from one run on a clean clone of commit 627c5e3 with an empty
HOME, our processes held to two cores by `taskset -c 0,1` and nothing else running on the 8-core machine. The meter
`studies/ci_time/cpu.py` ran on an eighth core beside it (`taskset -c 7 python3 studies/ci_time/cpu.py OUT --
taskset -c 0,1 .ci/run`). It reads each process's time from `/proc` every 0.1 s and gives a stage the time of the
processes it started, and the whole from the kernel's count of reaped children.

| stage | CPU s |
|---|---|
| `cargo build` (fetch and compile) | 77.8 |
| `furl build`, every view | 2.6 |
| `furl rules` | 1.3 |
| `cargo test`, compiling the test binaries | 48.7 |
| tests `size`, `benches`, `furl`, `rules`, `veriloga`, `xschem` | 199.5, 61.1, 60.1, 45.1, 29.1, 12.9 |
| tests `ci_time`, `ptat`, `place`, `relax` | 5.3, 4.0, 3.5, 1.0 |
| sign-off of the high-pass: spec, extraction and LVS, DRC | 368.8, 6.3, 7.5 |
| its faults `tap_moved`, `mim_quarter_fc`, `metal_spacing`, `follower_short`, `mim_quarter_lvs`, `noise_nan`, `noise_missing` | 68.2, 68.1, 48.8, 43.6, 41.1, 28.5, 28.8 |
| the run itself, with the faults `ring_deleted` and `nwell_ring_deleted` | 124.0 |
| sign-off of the oscillator: spec, extraction and LVS, DRC, the run itself | 193.5, 1.9, 5.3, 3.7 |
| sign-off of the PTAT reference: spec, extraction and LVS, DRC | 119.9, 0.8, 6.8 |
| its faults `ptat_startup_cut`, `ptat_r_half` | 77.3, 54.0 |
| the run itself, with the fault `ptat_ratio_one` | 62.4 |
| sign-off of the primitives: extraction and LVS, DRC, spec, the run itself | 23.2, 18.0, 3.6, 12.3 |
| processes too short for the meter, and `.ci/run` and `make` themselves | 21.6 |
| whole | 1,989.6 (33.2 CPU-min) |
| wall | 18 min 23 s |
| use of the two cores (CPU over twice the wall) | 90 % |

`make test` compiles the tests, then runs `cargo test` with the oscillator's and the PTAT reference's sign-off runs
beside it, and then the primitives' and the high-pass's side by side, so both cores stay busy. In this run the
meter did not yet follow a process that a shell script turns into another by `exec`, or a fault that is a command,
so `ptat_ratio_one`, `ring_deleted` and `nwell_ring_deleted` are counted in their run's own row. The relaxation
oscillator's planted fault `osc_freq_nan` runs only with `--release` and is not in these figures.
