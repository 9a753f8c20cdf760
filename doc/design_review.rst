Design review
=============

The first plan went through one round of design review in which the reviewers had only the requirements and the
plan, and each looked for one kind of failure (normal operation, limits and mode changes, budgets). We checked
every finding against the kit before the plan was fixed, for instance by running the ladder study again at 0 and 70
C, and no requirement was eased to close a finding. The status column reflects what is built so far: the crate, the
unit nfet and pfet, the substrate and n-well guard rings, the series-parallel mirrors with their measured
composition, the common-centroid pair, the Bult dividers, the MiM array with its shield, the res_xhigh_po
serpentine, the pnp_05v5 array, the sizing model, and the high-pass and the relaxation oscillator laid out whole.

First plan
----------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 26 16 16

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - DR-1
     - serious
     - With the met5 shield grounded above the met4 top plate, ``out`` carries about 3.1 pF (43 units of
       900 µm² at 68 aF/µm², plus fringe). The passband gain drops to 0.963, a sine at fc leaves at 0.680 of
       its input, 3.7 % short of 0.707, and the ECG peak error climbs to 4.9 % in the ff, cap low, 0 C
       corner.
     - Tie the shield to ``in`` so that its capacitance adds to ``Cc``, and budget ``Cp`` on ``out`` at 1 % of
       ``Cc``.
     - Locked rows ``passband`` (-0.1 dB or better) and ``sine_at_fc`` on the extracted netlist, and the
       ``ecg`` stretch row.
     - partly met: the MiM array ties its met5 plane and fence to ``bot``, which is ``in`` in ``furl_hpf``. In
       ``furl_mim_2x3`` (6 units of 30 × 30 µm) the extracted ``top`` couples 8.04 fF to the substrate and nothing
       else, 0.073 % of its 11.02 pF to ``bot``, 0.81 % over the hand value with the shield counted (``cargo test
       --release --test furl mim_2x3_extracted``, doc/mim_check.rst). The ``passband`` row is met on the extracted
       ``furl_hpf`` at every corner and point, -0.0119 dB at worst, a sine at the measured fc comes out at 0.7083
       of its input at tt (``sine_at_fc``), and the ECG triangles' peak error is 0.53 to 0.68 % over the five
       corners (``ecg``, stretch), all in ``signoff run signoff/hpf.toml``.
   * - DR-2
     - serious
     - The toggle stage halves the ramp rate. With ``Ct·Vth`` = 1 pC at 10 nA a ramp takes 100 µs, and ``clk``
       comes out at 4.9 kHz at tt and 4.0 kHz at cap high and 1.98 V, under the 5 kHz floor.
     - Take the period as ``2·(Ct·Vth/I + t_delay + t_discharge)`` and set ``Ct·Vth`` near 0.45 pC for 10 kHz.
     - ``freq`` stretch row at every corner and every V and T extreme.
     - met: the schematic study sets the half period from ``Ct·Vth/I``, the delay and the discharge, and lands
       within 1.3 % of that sum at tt, 1.8 V, 27 C. On the extracted ``furl_relax_osc`` the ``freq`` row is 7.61
       to 11.15 kHz over the five corners at 1.62 and 1.98 V and 0 and 70 C (``signoff run
       signoff/relax.toml``), and 8.15 to 10.36 kHz with the passive corner against the transistor corner
       (``signoff sim signoff/relax-crossings.toml osc``).
   * - DR-3
     - serious
     - A plain inverter after the current-starved comparator gets edges of 0.5 to 1.5 µs and pulls 10 to
       20 pC of crowbar charge each cycle, which comes to 100 to 250 nA (ff, 1.98 V and 70 C) against the
       100 nA row. The PMOS diode branch was left out of the budget.
     - Every gate that sees a slow node is current-starved or regenerative as far as a latch. Switching charge
       stays under 1 pC a cycle and the PMOS diode is counted, about 70 nA in all.
     - ``current`` stretch row at ff, 1.98 V, 70 C, and a bench that prints the charge per period.
     - partly met: every gate on a slow node is starved or regenerative, and the ``current`` row is 37.3 to
       44.7 nA on the extracted cell at every corner and extreme, 44.7 nA at ff, 1.98 V, 70 C (``signoff run
       signoff/relax.toml``). The osc bench prints the switching charge a period, 0.93 to 1.25 pC on the
       extracted cell and so over 1 pC at 16 of the 20 points, against 0.48 to 0.71 pC on the schematic. The
       wiring of the rows' channels on the rail-to-rail nodes makes the difference (relaxation oscillator
       study, section Drawn cell).
   * - DR-4
     - serious
     - The ratio of the ten-stage ladder is 824 at 0 C, 797 at 27 C and 762 at 70 C. A model fitted at 27 C that
       scales fc as 1/T lands +3.9 % and -5.4 % away from the schematic, so at 70 C it fails its own 5 % test.
     - Calibrate the division and ``κ`` at every process corner for 0, 27, 70 and 100 C, and interpolate
       between those points.
     - Sizing model fc held to an ngspice ``.ac`` of the schematic at tt for 0, 27 and 70 C (``size_fc_tt_0``,
       ``size_fc_tt_27``, ``size_fc_tt_70`` in ``tests/size.rs``).
     - met: ``furl calibrate`` records the division with junctions as drawn, κ and the follower's leakage at every
       corner for 0, 27, 70 and 100 C in ``data/calibration.toml``. For the chosen design the model lands within
       0.4 % of the schematic's ``.ac`` at tt for 0, 27 and 70 C, within 0.15 % of the extracted cell's at tt
       27 C (``size_fc_extracted``), and within 1.1 % of the extracted cell at every crossing of
       ``studies/crossings.rst``, 100 C included.
   * - DR-5
     - serious
     - On a two-core CI machine the first table meant 940 ngspice runs, each paying 4 to 6 s of model load.
       That is about 76 CPU-min of simulation and more than 60 min of wall time once the rest is added.
     - Binding rows only at the four corners of the V and T range (20 runs a row), offset with 20 samples at
       the typical and both extreme corners (240 runs) and stretch rows at each corner, all inside
       100 CPU-min timed on two cores.
     - CI time measured with ``taskset -c 0,1``, in the CI time table of the README.
     - met: every row of ``signoff/hpf.limits.toml`` is measured at its corners and points, 361 ngspice runs on
       the extracted cell with the offset's 240, and ``.ci/run`` ends within the time that the README's CI table
       gives for two cores.
   * - DR-6
     - serious
     - Extracting ``rc`` everywhere takes in the MiM array, the serpentine, the pnp array and lone rings. Magic's
       resistance extraction can fail on cells without MOS, and pex would then fail because of the tool.
     - ``parasitics = "c"`` on those cells and ``rc`` on cells with MOS, stated in the configuration.
     - ``signoff run signoff/primitives.toml``
     - met: ``rc`` on the cells with MOS and ``c`` on the MiM arrays, the serpentines (``furl_rxhigh``,
       ``furl_rxhigh_wide``, ``furl_rxhigh_long``) and the pnp arrays (``furl_pnp_1x8``, ``furl_pnp_single``,
       ``furl_pnp_large``) in signoff/primitives.toml, and ``signoff run signoff/primitives.toml`` ends in
       SIGNOFF PASS with pex on every cell.
   * - DR-7
     - serious
     - ``make`` used to write the views and also run sign-off. A fault built with ``make`` would then start a
       nested sign-off inside every fault copy.
     - ``make views`` only writes views and is the ``build`` of every fault, and ``make`` and ``make test`` run
       sign-off once for each configuration.
     - The Makefile, and the ``[[fault]]`` entries with ``build = "make views"``.
     - met: the seven ``[[fault]]`` entries of ``signoff/hpf.toml`` build with ``make views``, and the fault run
       of ``signoff run signoff/hpf.toml`` catches all seven.
   * - DR-8
     - minor
     - Because 43 is prime the array could only be one row of 43 units, 1,326 µm long. The area was also a sum of
       parts, whereas the row measures the bounding box.
     - The sizing chooses the array's rows and columns (42 units as 6 × 7, 76.4 pF), and the area is budgeted
       as a bounding box of about 50,000 µm².
     - ``area`` row.
     - met: ``furl size`` picks the rows and columns and computes the bounding box from the drawn floorplan
       (RV-1). The design holds 5 × 9 units (81.8 pF) over 2 × 9 ref units cut to 25.0 pF, and the ``area`` row
       measures 68,491 µm² on the laid-out cell (``signoff run signoff/hpf.toml``).
   * - DR-9
     - minor
     - ``set rndseed`` inside an ngspice loop does not pin the draw (reruns gave σ from 0.57 to 0.72 mV), and
       ``.option seed`` with ``reset`` gives the same sample every time.
     - Our Monte Carlo starts one process per sample with ``.option seed=K``. A test runs one seed twice and
       checks that σ is above zero for the set, and the 0.6 mV of the study is given as an estimate.
     - Own mismatch test (``size_offset_monte_carlo``).
     - met: for the design of the time, 20 samples at tt_mm, one ngspice process each with ``.option seed=K``,
       gave 0.835 mV against the 0.840 mV Pelgrom prediction, and for the chosen design 1.093 mV against
       1.304 mV; seed 7 run again gives the same offset. The ``offset`` row of the sign-off draws its 20 samples
       with the tool's own fixed seeds.
   * - DR-10
     - minor
     - Under the kit's ``.option scale=1.0u``, ``ad=0.58p`` means no junction at all, and the studies had none.
       With minimum junctions fc_ratio falls to 1.92 at 70 C and hits 1.8 once about 3 pA leaks onto ``out``.
     - Junction areas and perimeters in plain µm² and µm, small diffusions on ``out`` and the deep ladder nodes,
       and fc_ratio at 70 C with fc_hot in the crossings study.
     - ``fc_ratio`` row, crossings study.
     - met: junctions go out in µm² and µm, the extracted cell carries no more junction on ``out``,
       ``ref`` and the ladder's nodes than the schematic (``size_junctions_extracted``, doc/hpf_layout.rst),
       and the ``fc_ratio`` row is met on the extracted cell at every corner and point, 1.8826 at worst (ss with
       cap high, 70 C, 1.62 V; ``signoff run signoff/hpf.toml``). The crossings study (``studies/crossings.rst``)
       runs fc at every pairing of process and cap corner at 0 and 70 C, and at ff with caps low, 1.62 V, 70 and
       100 C; every figure is inside the window, 1.976 Hz at worst at 100 C.
   * - DR-11
     - minor
     - An ABBA pair leaves two end diffusions on ``out`` and one shared diffusion on ``ref``. At 70 C that is
       0.33 pA more leakage on ``out`` and a systematic -0.76 mV, and the sink share of the offset is 0.71 mV
       instead of 0.55 mV.
     - Both followers get the same source diffusion geometry, and the offset budget becomes 3.7 mV.
     - ``offset`` row; the own test ``pair_order_and_sources`` checks the ABBA order and that both sides'
       sources have the same junction area and perimeter.
     - met: every unit of the pair has its own diffusion, so ``out`` and ``ref`` carry the same junction
       (1.224 µm² and 8.96 µm each, extracted). The ``offset`` row's 20 samples give a mean of -0.12 mV and a
       sigma of 1.41 mV at every corner and point it names, ``|mean| + 3σ`` = 4.34 mV against the 6 mV limit
       (``signoff run signoff/hpf.toml``). Our own aim of 4 mV is missed by 0.34 mV; the sizing predicted
       3.92 mV with a sigma of 1.307 mV.
   * - DR-12
     - minor
     - The studies took ``κ`` from W/L 2/10 devices and the offset from W/L 4/10, so they did not describe the
       same follower.
     - Followers are W/L 4/10 units, and the sizing calibrates at the drawn size.
     - Sizing model held to ngspice at the drawn size (``size_fc_tt_*``, ``size_offset_monte_carlo``).
     - partly met: the calibration and the sizing tests use W/L 4/10 follower units with their junctions as
       drawn, two a side. The common-centroid pair is not built.

Second review of the plan
-------------------------

A second review of the plan found two more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 24 16 16

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - R2-1
     - minor (stretch)
     - The next stage uses ``out`` minus ``ref``, and ``ref`` has no filter, so it passes the full-band noise
       of MF4 and sink B. At 12.55 pA, gms = I/(κ·φt) ≈ 0.44 nS turns the shot noise of MF4 alone,
       sqrt(2qI) ≈ 2.0 fA/√Hz, into ≈ 4.6 µV/√Hz, or ≈ 56 µVrms from 0.5 to 150 Hz against the 20 µVrms
       stretch limit, while the planned noise bench probes ``out`` alone (≈ 7 µVrms).
     - A MiM capacitor of about 25 pF from ``ref`` to ``vss`` (about 14 units, 13,300 µm², which the
       80,000 µm² area row still holds), and the noise row measured on ``out`` minus ``ref``.
     - ``noise`` stretch row on ``out`` minus ``ref``. The study ``studies/run studies/ref_noise.sp`` (tt,
       27 C, mirror sinks so that their noise is modelled) gives 77.8 µVrms on ``ref`` with 50 fF and
       16.6 µVrms on ``out`` minus ``ref`` with 25 pF, so the case holds and 25 pF leaves a thin margin.
     - met: ``furl_hpf`` carries 2 × 9 ref units of 30 × 22.885 µm, 25.0 pF at the nominal corner, from ``ref``
       to ``vss``, with their own met5 shield on ``vss``, and the ``noise`` bench integrates ``out`` minus
       ``ref`` from 0.5 to 150 Hz: 11.99 to 13.46 µVrms over the five corners on the extracted cell against the
       20 µVrms stretch limit (``signoff run signoff/hpf.toml``).
   * - R2-2
     - serious
     - Deleting the n-well ring that surrounds the whole high-pass core (tied to ``vdd``) passes every check. The
       planned own layout rule asks for an n-well ring only around PMOS gates, of which the high-pass has none,
       and the ring is not a device, so DRC, LVS and extraction never see it.
     - ``furl rules`` also requires a closed n-well ring tied to ``vdd`` around the core of ``furl_hpf``, and a
       second planted fault deletes that ring.
     - ``furl rules`` on ``furl_hpf``, and the planted fault that deletes the n-well ring.
     - met: ``furl rules`` requires of ``furl_hpf`` that every device, MiM capm included, lies inside one closed
       n-well ring tied to ``vdd``, and the built cell passes it. The fault nwell_ring_deleted leaves the loop out
       of the layout and the rule prints "core: in no n-well ring"; ring_deleted leaves out the substrate rings and
       it prints "in no substrate ring" (``signoff run signoff/hpf.toml``, faults).

Review of the revised high-pass plan
------------------------------------

One reviewer who had no part in the revision read the requirements, the revised plan, this table and the
calibration data, and ran ``furl size`` on copies of the description. The sizing to margin that answers it is
``studies/hpf_margin.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 24 16 16

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - RV-1
     - serious
     - The revised floorplan put the ten-stage ladder (303.5 x 7.57 µm) along the long side of a nine-column
       array (281.9 µm with its fence), a box of about 82,400 µm², while ``furl size`` still estimated
       79,624 µm² from another floorplan.
     - ``furl size`` computes the box from the floorplan that draws the cell (``src/cells/floorplan.rs``): the
       ladder folds into the rows that give the smallest box, beside the follower pair in a strip under the
       arrays, and the ref units are cut to the 25 pF that the ref array needs.
     - ``size_box_is_the_layout`` (the box that ``furl size`` prints equals the laid-out cell's), and the
       ``area`` row.
     - met: 288.48 x 237.42 µm = 68,491 µm² for the chosen design, equal to the drawn cell and to the ``area``
       figure of ``signoff run signoff/hpf.toml``.
   * - RV-2
     - minor (stretch)
     - At 100 C the tap leaked 19.6 pA and the follower sources 14.9 pA against a 13.5 pA tap, so fc at 100 C
       was 2.70 Hz at tt and 3.06 Hz at ff with cap low, not near 1.8 Hz.
     - ``furl size`` prints fc at 100 C, and the margin study tried the follower sources as a lever beside the
       ladder. Followers of W/L 1/10 and ladder units of W/L 1.4/11.4 were chosen.
     - ``fc_hot`` stretch row; ``studies/hpf_margin.rst``.
     - met: the stretch row measures 1.545 to 1.976 Hz on the extracted cell at every corner and both supplies
       (``signoff run signoff/hpf.toml``), against 1.563 to 1.998 Hz predicted; the margin is 1.2 % at ff with
       caps low and 1.62 V (``studies/crossings.rst``).
   * - RV-3
     - minor
     - ``noise_band`` took ``hypot`` of two mean squares, so out minus ref printed 11.1 µVrms instead of
       12.4 µVrms.
     - The two nodes' mean squares add (``difference_noise`` in ``src/size.rs``).
     - ``size_noise_adds_mean_squares`` (6.1 and 10.8 µVrms in both orders give 12.40 µVrms), and
       ``size_noise`` against ngspice's ``.noise`` of the schematic.
     - met: the chosen design predicts 14.15 µVrms of white noise, and ngspice gives 12.77 µVrms
       (10.85 channel, 6.74 flicker) at tt 27 C.
   * - RV-4
     - minor
     - The only fc_ratio lever with a number, W/L 1/4 ladder units, raised the sink sigma to 1.59 mV and
       ``|mean| + 3σ`` to about 5 mV.
     - Narrower ladder units at the same gate area, and narrower follower sources, each calibrated.
     - ``studies/hpf_margin.rst`` (trials T1 to T10).
     - met: T1 gives 4.98 mV; the chosen design gives 3.92 mV with the sinks at 0.76 mV a sigma.
   * - RV-5
     - minor
     - fc is lowest inside the temperature range (0.767 Hz at ss, cap high, 27 C), below what the sizing
       centred on.
     - The points that the sizing centres and checks include 27 C at both supplies.
     - ``size_points_take_27``, ``size_design_centred``.
     - met: the least predicted fc is 0.744 Hz at ss, 1.98 V, 27 C.
   * - RV-6
     - minor
     - The plan put the high-pass layout and its fc row in one step and the faults that test them two steps
       later, so for a while a moved tap or a quartered array would have passed CI.
     - tap_moved, mim_quarter_fc, mim_quarter_lvs, follower_short and metal_spacing land with the layout, and
       the two ring faults with ``furl rules``.
     - The ``[[fault]]`` entries of ``signoff/hpf.toml``.
     - met: all seven are caught in ``signoff run signoff/hpf.toml``. tap_moved takes fc to 1.70 to 2.44 Hz,
       out of the window at 10 of the 20 points; mim_quarter_fc to 2.75 to 3.65 Hz; mim_quarter_lvs and
       follower_short fail lvs; metal_spacing fails m1.2; the ring faults make ``furl rules`` print "in no
       substrate ring" and "core: in no n-well ring".

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 24 16 16

   * - id
     - severity
     - case
     - consequence
     - test or run
     - status
   * - B-1
     - serious
     - The kit's models do not compose series units exactly in weak inversion. At 10 nA, four W/L 2/8 nfet
       units in series carry 0.295 of a unit's current instead of 0.25 (two carry 0.561), and four W/L 4/8
       pfet units carry 0.340, also with the drain at the diode's voltage. The same effect is why the
       ten-stage ladder divides by about 800 and not by 1022.
     - A series branch of a mirror can't be sized by its hand ratio. Its ratio has to come from simulation,
       as the divider's does from calibration.
     - ``nmirror_ngspice`` and ``pmirror_ngspice`` in ``cargo test`` hold the hand ratios and stay listed in
       ``tests/misses``. ``nmirror_composed_ngspice``, ``pmirror_composed_ngspice`` and
       ``pmirror_short_composed_ngspice`` hold each generated schematic to the ratios that ``furl ratio``
       predicts, within 0.5 % at the diode's voltage and 2 % elsewhere.
     - met: ``furl compose`` measures strings of 1 to 8 units against one unit on the gate of each mirror's own
       reference, at every corner for 0, 27 and 70 C, with the drain at the diode's voltage and from 0.1 to 1.8 V,
       and ``furl ratio`` predicts every branch from those data. At 10 nA, tt 27 C, the three mirrors of the
       catalogue and of the edge sizes carry the predicted ratios within 0.05 % at every branch, at the diode's
       voltage, at 0.15, 0.55 and 1.65 V, and at the drain voltages of the descriptions (0.9 V, and 0.6 and
       1.2 V in ``furl_pmirror_short``), in ``cargo test --release --test furl composed``. Four nfet units in
       series carry 0.2911 at the diode's voltage and 0.2948 at 0.9 V.
   * - B-2
     - serious
     - The ladder's junctions leak at 70 C. With every junction as furl writes it, the ten-stage divider
       divides by 692 at tt 70 C, with the junctions of the last branches alone by 715, and with none by 762.
       The output unit's drain alone (0.72 µm² at 0.5 V) leaks about 0.27 pA against 13 pA of tap current.
     - The sink drains on ``out`` and ``ref`` add leakage that does not scale with the bias, which lowers
       fc_ratio at 70 C (DR-10).
     - Stretch row ``bult10_ratio_temp`` of ``signoff/primitives.toml``; the margin study; the ``fc`` row and
       the ``fc_hot`` stretch row of ``signoff/hpf.toml``.
     - met: the margin study (``studies/hpf_margin.rst``) narrowed the follower sources to W = 1 µm and
       the ladder units to W = 1.4 µm, which lifts the predicted least fc_ratio to 1.885 and holds fc at 100 C
       inside the window (1.545 to 1.976 Hz on the extracted cell). The ``fc_ratio`` row is met at every corner and
       point of the extracted cell, 1.8826 at worst.
   * - B-3
     - minor
     - Magic counts met4 over a MiM top plate as coupling to the met3 bottom plate below, although the capm lies
       between them. With one met4 sheet over every unit, the extracted capacitance between ``top`` and ``bot``
       came out 4.5 % over the hand value.
     - The array reaches its top plates through narrow met4 runners, one a column, so the extracted value
       stays within 1 % of the hand value. A full-sheet top plate would read a few percent high.
     - ``mim_2x3_extracted`` in ``cargo test``.
     - met: both arrays of ``furl_hpf`` keep the runners, and the extracted fc at tt 27 C is 0.15 % under the
       sizing model's (``size_fc_extracted``).
   * - B-4
     - minor
     - Two substrate rings placed side by side at their drawn boxes leave their taps 0.25 µm apart, because each
       box includes the psdm that encloses its tap by 0.125 µm, and difftap.3 asks 0.27 µm.
     - The floorplan overlaps the ladder's and the pair's boxes by both enclosures, so that the taps touch and
       merge into one 1 µm wide side.
     - ``signoff run signoff/hpf.toml`` (drc).
     - met
   * - B-5
     - minor
     - The gate track ``gb`` of an A B B A pair holds one rise, so it is one via pad long and no via2 fits on it
       clear of the via1. The first layout left it, and one ladder output, unconnected, which LVS caught.
     - A primitive carries the tracks that a cell will reach to given points (``reach`` in ``src/prim/row.rs``):
       the pair's gate tracks to its last unit, the ladder's outputs past the end dummy.
     - ``signoff run signoff/hpf.toml`` (lvs).
     - met
   * - B-6
     - minor
     - The tap_moved fault raises fc 2.3 to 2.4 times on the extracted cell (1.70 to 2.44 Hz against 0.75 to
       1.01 Hz), not the 4 times of two ideal halvings, and leaves the window at 10 of the 20 points. The two
       stages past the new tap stay in the ladder, and the 2R branch of the ninth stage still feeds the tapped node
       through r8.
     - None: the fault is caught by the ``fc`` row as planted, and the design is not weakened to catch it more
       widely.
     - The tap_moved ``[[fault]]`` of ``signoff/hpf.toml``.
     - met

Checks on any high-pass
-----------------------

A variant high-pass (ladder units of W/L 1.5/6, ten stages, fc target 1.2 Hz, the rest as in
``designs/hpf.toml``) was sized, calibrated, built and signed off in a scratch copy. It met every binding row, and
three of our checks and benches did not hold on it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 24 16 16

   * - id
     - severity
     - case
     - consequence
     - test or run
     - status
   * - H-1
     - serious
     - The noise bench printed ``vn_uvrms = -nan`` at every corner on the variant layout, although the
       spectrum was finite. ngspice's ``onoise_total`` adds a power-law integral for each device, and those of
       four wiring resistors of 1.55 to 1.86 Ω on ``out`` in the extracted netlist were NaN. The stretch row was
       never measured, and nothing failed.
     - A figure from ngspice's own total can't be trusted on an extracted netlist, and a stretch row gates
       nothing, so a NaN there passes unseen.
     - ``bench_noise_variant_extracted`` and ``bench_noise_two_integrals`` in ``cargo test --release --test
       benches``; the rows ``noise_measured``, ``fc_hot_measured`` and ``ecg_measured`` of
       ``signoff/hpf.toml`` with the faults ``noise_nan`` and ``noise_missing``; ``freq_measured`` and
       ``current_measured`` of ``signoff/relax.toml`` with ``osc_freq_nan``.
     - met: the deck integrates the spectrum by the trapezoid rule. The variant case, kept in
       ``tests/cases/hpf_variant/``, reads 13.69 µVrms extracted against 13.78 µVrms on its schematic at tt,
       27 C, and on the committed schematic the deck's figure is within 0.01 % of ngspice's total (12.772
       against 12.771 µVrms), both in that test run.
   * - H-2
     - minor
     - ``furl size`` predicted a 3σ offset of 4.41 mV for the variant case, and a 400-sample Monte Carlo at tt,
       0 C, 1.98 V on the extracted cell gave 4.66 mV, 5.4 % more.
     - If the model read low, the sizing would pass an offset that the cell misses.
     - ``studies/offset_model.rst``: per-device slopes of the offset at that point, and ``signoff sim
       signoff/hpf.toml offset`` with 5000 fixed-seed samples on the schematic and the extracted cell, and on
       the extracted variant case.
     - met: both terms of the model agree with the linear sum of the slopes within 0.6 %, and over 5000
       samples the model lies 1.7 % over the extracted ``furl_hpf`` (1.3062 against 1.2849 mV) and 0.9 %
       over the extracted variant case (1.4695 against 1.4563 mV). Seeds 1 to 1000 alone draw 3.8 to 8.0 %
       under the model in all three runs, and the draws themselves, not the model, are low there. The model
       gives no mean, and the extracted cell's mean is -0.079 mV over 5000 samples.
   * - H-3
     - serious
     - ``furl rules`` asked for the core n-well ring by the cell's name (``furl_hpf``). With the tap of the
       core ring deleted along its whole top edge, the GDS failed under its own name and passed once its top
       cell was renamed.
     - Any variant or renamed high-pass, such as the two of the second release, escaped the rule.
     - ``rules_hpf_top_tap_deleted``, ``rules_hpf_renamed``, ``rules_cell_not_described``,
       ``rules_core_not_asked_of_a_primitive`` and ``rules_design_missing`` in ``cargo test --release --test
       rules``.
     - met: ``furl rules`` takes the descriptions with ``--design``. Every high-pass description asks for the
       core ring, and a GDS cell that no description names is refused. The renamed, damaged layout is refused
       with the committed description alone and fails ``core: n-well ring ... is open in tap`` with a
       description that names it.

The PTAT reference
------------------

The second release's plan fixed two cases of the PTAT reference in its review, RV2-3 and RV2-4, and the cell as
drawn turned up seven more (P-1 to P-7), and a crossing of the passives against the transistors an eighth (P-8).
The plan, the generator, the benches and the studies were read, and the committed benches ran with extra
prints on a copy of the extracted netlist at the six corners of the short form. Those reruns are not kept. The
figures in the status column are from ``signoff run signoff/ptat.toml`` on commit f2a9980 unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 24 16 16

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - RV2-3
     - serious
     - Four branches of 10 nA (the core's two, ``iout`` and ``vref``) carry 13.4 nA each at ff with R low and
       70 C, where ΔVbe is 64 mV. That is 53.5 nA against the 50 nA row before the start-up draws anything.
     - The core runs at 5 nA a branch and ``iout`` is a copy of two branch units. ``vref`` is Q1's emitter, so
       it needs no branch of its own (P-1), and no resistor is added.
     - ``idd`` row of ``signoff run signoff/ptat.toml``.
     - met: 15.9 nA at ss, 1.62 V, 0 C to 34.6 nA at ff with R low, 1.98 V and 70 C, of which 9.3 nA is the
       start-up's sense string on the schematic (P-2).
   * - RV2-4
     - serious
     - The plain loop gives line +7 to +11 % from 1.62 to 1.98 V, compliance -8.7 % and a 0 to 70 C ratio of
       1.34 to 1.42, because 1 mV of gate-source difference is 2 % of ΔVbe.
     - The NMOS pair (W/L 4/8) stands under lvt 3.75/1 cascodes gated by ``ng``, and each lvt PMOS string of
       nine 1.2/20 gates under an lvt 1.2/1.2 cascode gated by ``pg``. The headroom study holds every saturated
       device 0.1 V or more above its edge at the five corners at 0 C and 1.62 V and at 70 C and 1.98 V.
     - ``line``, ``compliance`` and ``ptat`` rows of ``signoff run signoff/ptat.toml``; the study "Headroom of
       the PTAT reference".
     - partly met: line 0.123 to 0.146 %, compliance 0.042 to 0.064 % and a ratio of 1.2465 to 1.2502. The least
       margin is MN1's 2 mV at ss, 70 C and 1.98 V. The ratio holds only because ngspice leaves the serpentine
       flat over temperature (P-7).
   * - P-1
     - minor
     - ``vref`` is the emitter of Q1 at the full branch current, and not one more pnp at a quarter of the core
       current as the plan said. It sits 20 to 30 mV under the plan's figures, 0.60 V at 0 C, 0.54 V at 27 C
       and 0.44 V at 70 C.
     - The quarter branch is saved. Whatever loads ``vref`` loads the core, so a leak of 1 % of Q1's current
       moves ``iout`` by about 0.5 %, and the start-up switch returns its current into Q1.
     - ``vref`` and ``iout`` rows.
     - met: ``vref`` is 0.440 to 0.603 V, 40 mV over the 0.4 V floor at 70 C. No bench loads ``vref``, so the
       op-amp's own load on it is still to be checked with the op-amp.
   * - P-2
     - serious
     - The start-up's sense string draws 5.7 to 9.9 nA at 1.98 V and 70 C against our aim of under 1 nA,
       because its drive ``vdd - ng`` grows with supply and temperature.
     - The sinks stand on a diode-connected nfet, so with the core running they take far more than the sense
       gives. At 1.98 V ``s`` lies 70 to 340 mV under ``vref`` at every process and passive corner from 0 to
       70 C, and ``iout`` moves by 1 % first at 2.27 V, at fs and 70 C.
     - The study "Start-up margin of the PTAT reference" (schematic, commit 6692920); the corner
       ``ff_hot_rhigh`` of ``signoff/ptat.toml`` and the crossings study on the extracted cell.
     - open: the aim is missed by six to ten times. Every row holds at every point of the crossings, with 290 mV
       of supply to spare at fs and 70 C.
   * - P-3
     - minor
     - The pair is pnp_05v5_W3p40L3p40 and not W0p68L0p68, for 54 to 67 mV less Veb, which the stack at sf,
       0 C and 1.62 V needs. Its ΔVbe is 50.7, 55.5 and 63.1 mV at 0, 27 and 70 C. The 3 x 3 array has no ring
       of dummy units, so Q8's units stand at its edge around Q1.
     - ``iout`` by hand must use the W3p40 figures. A systematic difference between centre and edge units would
       not show in simulation.
     - The study "PTAT current against its devices": ``iout`` by hand against the extracted cell at tt, 27 C.
     - met: 9.994 nA by hand against 10.003 nA, -0.08 %.
   * - P-4
     - minor
     - The pair's drains sit at Vgs of the standard nfet less Vgs of the lvt cascode, 102 to 124 mV, which is
       3.5 to 4.5 thermal voltages. At ss, 70 C and 1.98 V that is 2 mV over the 0.1 V bar.
     - Both sides see the same drain voltage, so line and compliance stay small. The margin follows the two
       flavours' thresholds and not the supply.
     - ``line`` and ``compliance`` rows; the headroom study.
     - met: line at most 0.146 % and compliance at most 0.064 %.
   * - P-5
     - minor
     - The PMOS mirror strings, the sense string and the serpentine have no dummies at their ends, and MP1 and
       MP2 stand in adjacent rows without interdigitation.
     - The kit's models hold no edge or well-proximity terms, so only the random part shows, in the matching
       row at tt.
     - ``matching`` row (20 fixed-seed samples at tt); the crossings run at sf and fs.
     - met in simulation, with little room: σ/mean 0.0169 at tt against 0.02, and 0.0199 at sf, 0 C and
       1.62 V in the crossings run (the crossings study, "Matching at sf and fs"). Twenty samples know σ only to
       about ±16 %, so another draw of seeds could read over the limit there. The systematic part is not
       simulated.
   * - P-6
     - minor
     - Magic's rc extraction cut the pnp arrays' ``vss`` into about 44,000 resistors and left one pnp's
       collector on a piece of its own, so the sign-off counted 4 pnp devices against 3.
     - The cell is extracted with parasitics ``c``, the one cell with MOS devices that is. Without the sense pnp
       (P-8) rc passed on the cell once, but failed on the copy with the fault ``ptat_startup_cut`` and in
       crossings runs. Wire resistance does not matter at these currents, but a collector tied to ``vss`` only
       through the substrate would pass.
     - ``signoff run signoff/ptat.toml`` (lvs, pex).
     - open: the metal path from every pnp collector to ``vss`` is not checked yet.
   * - P-7
     - serious
     - ngspice drops tc1 and tc2 of the res_xhigh_po body, whose resistance is an equation of its voltage, so
       the simulated serpentine stays at 11.10 MΩ from 0 to 70 C. With the model's own coefficients it falls
       from 11.80 to 9.93 MΩ and the ratio becomes 1.48.
     - The ``ptat`` row passes at 1.2465 to 1.2502 only because the resistor is flat in simulation. A series
       resistor of positive coefficient that cancels it would need several times the cell's area with the
       kit's resistors.
     - The study "PTAT current against its devices", section "Temperature ratio".
     - open, with its best figure of 1.48 by hand. It has no row in ``signoff/pending``, where a row needs a
       failing check under it and the simulated row passes.
   * - P-8
     - serious
     - At ff with res high and 70 C the sense overcame the sinks below 1.98 V: line 4.03 %.
     - The sinks stand on a diode-connected nfet.
     - The corner ``ff_hot_rhigh`` of ``signoff/ptat.toml``.
     - met: line 0.109 % there on commit 6692920.

The CI budget
-------------

The second release's plan went through a review of its CI budget, B4-1 to B4-5, which counted each
configuration's runs against CPU per run. The budget is 108 CPU-minutes of user plus sys time, of which the first
release may take 40.

.. list-table::
   :header-rows: 1
   :widths: 6 8 32 24 16 16

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - B4-1
     - serious
     - The first release's sign-off simulations alone were about 66 CPU-minutes, and the build, ``cargo test``,
       DRC, LVS, extraction and the fault rebuilds were untimed.
     - Time every stage as user plus sys, then cut the largest. The thd deck runs 45 periods at a 200 µs step,
       and the oscillator's osc and startup decks are one power-up deck that ends once its edges are in.
     - The README's CI table; the study "Cheaper CI decks".
     - met: the whole CI run took 33.2 CPU-minutes on commit 627c5e3 (the README's CI table), against 56.4
       on commit b8d3b8b. The thd deck's four tt runs take 20 % of their earlier CPU and the oscillator's one
       deck 24 % of the two. The oscillator's frequency misses the study's 0.2 % bound against the earlier deck
       at one point of twenty (-0.26 % at ff, 70 C, 1.62 V), where that deck is itself 0.54 % off its reltol
       1e-5 rerun.
   * - B4-2
     - serious
     - The channel's trim search at six corners over all 32 codes is 192 sweeps, and with its other rows about
       19 CPU-minutes against its share of 15.
     - Bisection and the two neighbours at every corner but tt, a 0.2 to 5 Hz sweep plus 100 Hz, and the cheaper
       thd deck.
     - The channel's CPU figure.
     - open: the channel is not built yet.
   * - B4-3
     - serious
     - The ring's osc, supply and start-up rows at six corners are 24 transients, 15.4 CPU-minutes at the
       oscillator's old cost against a share of 8.
     - The ring's decks end once their edges are in, as the oscillator's one deck now does.
     - The ring's CPU figure.
     - open: the ring is not built yet.
   * - B4-4
     - serious
     - 120 CPU-minutes is not 60 minutes on two cores: the measured run kept 1.80 cores busy.
     - Budget 108 CPU-minutes, and start the sign-off runs that need only the views beside ``cargo test``.
     - The README's CI table, use of the two cores.
     - met: the same run used the two cores 90 % (1,989.6 CPU-seconds over 18 min 23 s of wall).
   * - B4-5
     - minor
     - The README's CI table (35 min 42 s on two cores) could not describe the run it named.
     - Replace it with a table of stages measured on a quiet machine.
     - The README's CI table.
     - met: the README's table gives every stage of that run.
