The PTAT reference
==================

``furl_ptat`` gives the channel its bias. It sources ``iout``, about 10 nA at 27 C and proportional to absolute
temperature, into the high-pass's ``ibias``, and it gives the common-mode op-amp its level ``vref``. It is drawn
whole by ``furl build designs/ptat.toml`` and signed off by ``signoff run signoff/ptat.toml``.

The loop
--------

Two pnp_05v5 emitters are held at the same voltage and carry the same current. Q1 is one W3p40L3p40 unit and Q8
is eight, in a 3 x 3 common centroid with Q1 in the middle, so Q8 needs less Veb for the same current and the
difference ΔVbe falls across the res_xhigh_po serpentine in series with Q8's emitter::

    I = ΔVbe / R = (kT/q) ln 8 / R        iout = 2 I

R is 64 segments of 0.35 x 23.55 µm, 11.10 MΩ in the kit's model, and ΔVbe is 55.5 mV at 27 C, so each branch
runs at 5.0 nA and ``iout`` is 10.0 nA at tt. Note that ΔVbe is 1.7 mV more than (kT/q) ln 8, mostly because β of
this pnp is below 10 at 5 nA (study "PTAT current against its devices").

The emitters are held equal by the NMOS pair MN1 and MN2 (four W/L 4/8 nfet_01v8 units a side, in A B B A order
between dummies), whose gates share the line ``ng``. MN1's source is Q1's emitter, and MN2's source is the top of
the serpentine (``rt``). The PMOS mirror above them is four strings of nine pfet_01v8_lvt gates of W/L 1.2/20 in
series, one for each core branch and two for ``iout``. The Q8 branch is the mirror's diode, on ``pg``.

ΔVbe is only 51 to 63 mV over temperature, so 1 mV of difference between the two NMOS gate-source voltages moves
the current by about 2 %. Every device of the loop is therefore cascoded. The NMOS pair stands under nfet_01v8_lvt
cascodes (W/L 3.75/1) gated by ``ng``. Their lower threshold leaves the pair's drains 102 to 124 mV above its
sources at every corner, which the two thresholds set and the supply does not. Each PMOS string has a two-finger
lvt 1.2/1.2 cascode gated by ``pg``. No branch is spent on cascode bias, and at 1.62 V the stack still fits: the
least margin of a saturated device over 0.1 V is MN1's 2 mV at ss, 70 C and 1.98 V, and MNC2's 11 mV at sf, 0 C
and 1.62 V (study "Headroom of the PTAT reference").

``vref`` is Q1's emitter, 0.44 V at 70 C to 0.60 V at 0 C. The plan had a fifth branch of a quarter of the core
current into one more pnp for ``vref``. We take it from the pair instead and save that branch, but anything that
loads ``vref`` now loads the core: a leak of 1 % of Q1's current moves ``iout`` by about 0.5 %. The op-amp's gate
is the only load that ``vref`` is meant for.

The start-up
------------

The loop also balances with no current at all, so it needs a start-up that works for a supply ramp of any rate.
It is static. A long pfet sense string (eight 0.42/20 gates) from ``vdd``, gated by ``ng``, is compared on node
``s`` against four nfet 4/2 sinks, also gated by ``ng``, whose sources stand on ``qs``, the drain and gate of a
diode-connected nfet 4/2 on ``vss``. While the core is off, ``ng`` is low, the sense wins, ``s`` rises and the
switch (nfet 4/2 from ``pg`` to ``vref``) pulls the PMOS gate line down, so current flows. Once the core runs,
``ng`` stands at the pair's gate-source voltage over Q1's Veb, 0.9 to 1.1 V, far above what the sinks and their
diode need to take all that the sense gives, so ``s`` falls to ``qs`` and the switch lets go. The planted fault
``ptat_startup_cut`` removes the pull-down, and the cell then stays off on the 100 ms ramp, so the sign-off's fault
check sees the ``startup_slow`` row fail.

The sense string draws more than we aimed for. Its drive ``vdd - ng`` grows with supply and temperature, and at
1.98 V and 70 C it draws 5.7 to 9.9 nA against our aim of under 1 nA. The sinks take it with room to spare: at
every process and passive corner from 0 to 70 C, ``s`` lies 70 to 340 mV under ``vref`` at 1.98 V, so the
switch's gate is below its source, and the switch carries at most 1.6e-6 of ``iout``. Above the range, ``iout``
leaves its value at 1.62 V by 1 % first at 2.27 V, at fs and 70 C, and at 0 and 27 C nowhere below 2.40 V. These
figures come from the study "Start-up margin of the PTAT reference", run on the schematic because it reads the
devices' currents. On the extracted cell, the sign-off's own corner of ff with res and cap high at 70 C and
1.98 V, where the sense is strongest against the least core current, holds every row, and so does the full grid
of the crossings study with both crossed res corners at 0, 27 and 70 C.

Pins
----

All four pins are met4 stubs at the cell edge, ``vref`` and ``vss`` at the bottom and ``iout`` and ``vdd`` at the
top (``cargo test --release --test ptat ptat_pins_at_edge``).

=========  =========  ==============================================================================
pin        use        what it carries
=========  =========  ==============================================================================
``iout``   output     10 nA at 27 C, sourced, proportional to absolute temperature, into 0.3 V to vdd - 0.45 V
``vref``   output     Q1's emitter, 0.44 to 0.60 V, for a gate only
``vdd``    supply     1.62 to 1.98 V
``vss``    ground     substrate rings, pnp collectors and bases
=========  =========  ==============================================================================

Layout
------

The cell is 189.4 x 60.66 µm (11,489 µm² against the 12,000 µm² row). The NMOS rows stand in one substrate ring at
the bottom left, with the pnp pair and the serpentine to their right, and the PMOS rows in one n-well ring above.
Nets between the blocks run on met3 columns right of the NMOS rows. The NMOS rows end in dummies. The PMOS strings,
the sense string and the serpentine have none, and the pnp pair has no ring of dummy units, so its eight Q8 units
stand at the array's edge around Q1.

The cell is extracted with parasitics ``c`` and not ``rc``. Magic's resistance extraction of this cell cuts the
``vss`` of the pnp array into thousands of resistors and can leave a pnp's collector on a piece of its own, and the
sign-off then refuses the netlist ("Magic changed the circuit: pnp_05v5_w3p40l3p40: 3 in the layout, 2 in the
schematic"). With ``rc`` the sign-off of commit 6692920 passed, but the same extraction failed on the copy with
the fault ``ptat_startup_cut`` and in runs of the crossings study, so the configuration keeps ``c``. Wire
resistance does not matter at these currents, and the serpentine is a device either way. We have not yet checked
that every pnp collector reaches ``vss`` in metal, not only through the substrate.

Measured
--------

From ``signoff run signoff/ptat.toml`` on commit e62f90d, on the extracted cell at the six corners of the short
form and one of our own. These are tt at 1.8 V and 27 C, ss, sf and fs at 1.62 V and 0 C, ff with res and cap low
at 70 C with 1.98 V and with 1.62 V, and ff with res and cap high at 70 C and 1.98 V. The iout row runs at 27 C at
each of the seven, and matching takes 20 fixed-seed samples at tt.

=============================  ====================  ==================  ==========================
row                            limit                 measured            worst at
=============================  ====================  ==================  ==========================
iout at 27 C                   8 to 12.5 nA          8.722 to 11.732 nA  ss, 1.62 V
iout(70 C) / iout(0 C)         1.20 to 1.31          1.2465 to 1.2501    ss, 1.62 V
line, 1.62 to 1.98 V           at most 2 %           0.109 to 0.146 %    ss, 0 C
compliance, 0.3 V to vdd-0.45  at most 1 %           0.042 to 0.064 %    ff, 1.98 V, 70 C
vref                           0.4 to 0.7 V          0.440 to 0.603 V    ff, 1.62 V, 70 C
idd                            at most 50 nA         15.9 to 34.6 nA     ff, 1.98 V, 70 C
start-up, 1 µs ramp            at most 2 ms          0.651 to 0.964 ms   ff, res high, 1.98 V, 70 C
start-up, 1 ms ramp            at most 2 ms          0.481 to 0.828 ms   ff, res high, 1.98 V, 70 C
start-up, 100 ms ramp          at most 2 ms          0 ms                every corner
matching, σ/mean               at most 0.02          0.0150              tt
area                           at most 12,000 µm²    11,489 µm²
=============================  ====================  ==================  ==========================

A start-up time of 0 means that ``iout`` was already within 1 % of its final value when the supply passed 1.62 V.
The full grid of five process corners, both supplies and 0, 27 and 70 C, with both crossed res corners and with
matching at sf and fs, ran once on the extracted cell of commit 6692920 (``studies/crossings/ptat.run``,
"Crossings of the PTAT reference" in the crossings study). No point misses a limit there. Line is largest at ss
with res low and 0 C (0.154 %), vref least at sf, 70 C and 1.62 V (0.439 V), start-up slowest at ff with res high
(0.981 ms), and matching comes to 0.0137 at sf and 0 C. The fixed draws fall on the devices in the extracted
netlist's order, so a layout change that reorders the devices moves the matching figure, and the crossings study
shows that the draws alone move it by a factor of 2.

The ptat row passes in simulation only. The body of every res_xhigh_po segment is an equation in the kit's model,
and ngspice drops the tc1 and tc2 that the model gives it, so the simulated serpentine stays at 11.10 MΩ from 0 to
70 C. With the model's own coefficients (tc1 = -2.47e-3 /K, tc2 = 2.7e-6 /K²) it falls from 11.80 to 9.93 MΩ and
the ratio becomes 1.48 by hand, over the 1.31 limit (study "PTAT current against its devices", section
"Temperature ratio"). The miss stays open here and in the design review (P-7) until the design answers it. It
has no row in ``signoff/pending``: the sign-off's simulation meets the row, and a pending row under which nothing
fails is refused.

How the benches solve
---------------------

The kit's res_xhigh_po also solves with a node of the serpentine far below ground, so an op from zero can land on a
state with the serpentine's foot at -1e11 V. Every bench therefore starts its op with gmin stepping, gives each node
1e-16 S to ground (``rshunt``), and refuses any state with ``e8`` or ``vref`` outside 0.2 to 1 V or ``iout``
outside 0 to 100 nA. A refused op is taken again from shifted node sets, then with a first Newton step, and a
bench that finds no state inside prints ``nan``, which fails its row.

The line and compliance benches ramp the supply or the pin over 100 s in one transient rather than sweeping it.
In a dc sweep most points fell back to gmin stepping, at seconds a point, and one sweep at tt landed on a state
with ``vref`` at -0.6 V for four points. The ramp's charging currents are far below 1 pA. At the six corners the
ramp gives compliance within 1 % of its value from a dc sweep whose every point was held to the rails (0.0644
against 0.0650 % at ff, 1.98 V, 70 C, the largest difference), and line over 0.123 to 0.146 %, where an op of its
own at each supply gave 0.124 to 0.146 % (``signoff sim signoff/ptat.toml comp`` and ``line``, run with each
version of the decks).

The cell's sign-off run and its three faults took 379 CPU-seconds (6.3 minutes) against its share of 6, on two
cores with nothing else running, metered by ``studies/ci_time/cpu.py`` on commit 6692920: 131 s of spec, 112, 58
and 57 s for the faults ``ptat_startup_cut``, ``ptat_r_half`` and ``ptat_ratio_one``, and 21 s for the rest. The
seventh corner costs the spec and every fault that runs it; ``ptat_startup_cut`` runs its start-up bench to the end
at each corner, since the cut cell never starts.
