The Verilog-A model of the high-pass
====================================

``veriloga/furl_hpf.va`` is a behavioural model of ``furl_hpf`` for simulations of the channel in which the
transistor-level cell would be too slow. It is written for OpenVAF and has the cell's seven ports in the cell's
order (``in out ref vcm ibias vdd vss``). The model is the picture we size the cell with: ``Cc`` couples ``in``
to ``out``, and the follower's source conductance ``gms`` holds ``out`` at the follower's DC level against ``Cc``
and the parasitic ``Cp``, so the corner is ``gms/(2π(Cc + Cp))``. The replica follower holds ``ref`` at the same
level with its own ``Cref``.

OpenVAF compiles the model into an OSDI library, which ngspice loads before it reads the circuit::

    openvaf veriloga/furl_hpf.va -o furl_hpf.osdi

    .model hpf furl_hpf cc=82.50p cp=96.15f
    nhpf in out ref vcm ibias vdd 0 hpf
    .control
    pre_osdi furl_hpf.osdi
    ...

The defaults are those of the schematic. A testbench of the laid-out cell should pass the extracted ``cc`` and
``cp`` as above, because wiring adds 0.68 pF to ``Cc`` and 82 fF to ``Cp``.

Equations
---------

The tap current follows the current ``I_bias`` into ``ibias``. The divider is linear in its input, so its share
of the bias is ``I_bias/D``, and junction leakage onto ``out`` adds a part that does not scale with the bias and
grows steeply with temperature::

    I_tap = I_bias / (D · (1 + α·(T − Tnom))) + I_leak · 2^((T − Tnom)/T2)
    gms   = I_tap / (κ · φt),    φt = kT/q
    fc    = gms / (2π · (Cc + Cp)),    passband gain Cc / (Cc + Cp)

``out`` and ``ref`` each see ``gms`` to the level ``V(vcm) − V_GS``, with ``Cp`` on ``out`` and ``Cref`` on
``ref``. ``ibias`` is held at ``V_dump``, and ``vdd`` draws ``2·I_tap``, the current of the two followers.

At 10 nA and 27 C the tap carries 12.56 pA, so ``gms`` is 0.432 nS and fc 0.832 Hz with the extracted
capacitances (the ``.ac`` below reads 0.8339 Hz, because it takes fc 3 dB rather than 3.01 dB under the
passband). Twice the bias doubles fc. From 27 to 70 C the division falls by 4 % and the leakage grows from
0.04 to 1.49 pA, which together raise the tap current by 15 % and nearly cancel the 14 % rise of ``φt``, so fc
rises by little more than 1 %. At 100 C the leakage (19.5 pA) exceeds the divided bias (13.5 pA) and fc is 2.1 times
that at 27 C.

Parameters
----------

Every default is for tt and 1.8 V. ``cargo test --release --test veriloga va_defaults_are_the_design`` computes
them from ``designs/hpf.toml`` and ``data/calibration.toml`` through the sizing model and fails when a default in
the model file is more than 0.1 % away (``vdump`` excepted, which the sizing does not give).

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - default
     - source
   * - ``cc``
     - F
     - 81.81 p
     - ``Cc`` of ``furl size designs/hpf.toml``, 5 x 9 units of 30 x 30 µm
   * - ``cp``
     - F
     - 14.01 f
     - the MOS devices' capacitance on ``out`` in the calibration at 27 C (no wiring)
   * - ``cref``
     - F
     - 25.00 p
     - the ``ref`` array of ``furl size``, 2 x 9 units of 30 x 22.885 µm
   * - ``kappa``
     -
     - 1.125
     - ``κ`` of ``furl size`` at 27 C
   * - ``division``
     -
     - 798.4
     - 10 nA over the follower current of 12.56 pA that ``furl size`` gives at 27 C, less ``leak``
   * - ``division_tc``
     - 1/K
     - −9.683e-4
     - the part of the follower current that scales with the bias (its rise from 10 to 20 nA), which gives a
       division of 803.2 at 27 C and 769.7 at 70 C
   * - ``leak``
     - A
     - 37.4 f
     - the part that does not scale with the bias, 1.488 pA at 70 C and 19.45 pA at 100 C, taken back to 27 C
       with ``leak_doubling``
   * - ``leak_doubling``
     - K
     - 8.091
     - the same two leakages, 30 K apart
   * - ``vgs``
     - V
     - 0.3432
     - the gate level of 0.9 V less ``out`` at 0.557 V, as ``furl size`` gives it at 27 C
   * - ``vdump``
     - V
     - 0.4918
     - ``v(ibias)`` of the extracted cell at 27 C and 10 nA, printed by ``va_tt_27c_10na``
   * - ``tnom``
     - C
     - 27
     - the temperature of the defaults

The leakage is taken between 70 and 100 C, where it matters. At 27 C the same split of the current gives
0.11 pA, which is mostly the divider's own departure from linearity and below 1 % of the tap.

Against the transistor level
----------------------------

``cargo test --release --locked --test veriloga`` extracts the cell with ``signoff extract signoff/hpf.toml
furl_hpf`` and reads ``Cc`` (the MiM devices between ``out`` and ``in`` by the kit's typical model, 81.81 pF,
and wiring between the two nets, 0.68 pF) and ``Cp`` (every other capacitance on ``out``, 82.15 fF, and the
devices' 14.00 fF from the calibration). It runs ngspice's ``.ac`` on the extracted netlist with the kit's tt
models, and on the model with that ``Cc`` and ``Cp``, at 1.8 V with the gate level at 0.9 V. The gain is read at
100 Hz and fc where the gain is 3 dB under it. Each point must hold the gain within 0.2 dB and fc within 5 % of
the transistor level's.

.. list-table::
   :header-rows: 1

   * - point
     - gain, model
     - gain, transistor level
     - fc, model
     - fc, transistor level
     - fc difference
   * - 27 C, 10 nA
     - −0.0104 dB
     - −0.0104 dB
     - 0.8339 Hz
     - 0.8385 Hz
     - −0.55 %
   * - 27 C, 20 nA
     - −0.0113 dB
     - −0.0116 dB
     - 1.6650 Hz
     - 1.6555 Hz
     - +0.57 %
   * - 70 C, 10 nA
     - −0.0104 dB
     - −0.0104 dB
     - 0.8453 Hz
     - 0.8493 Hz
     - −0.47 %
   * - 100 C, 10 nA
     - −0.0115 dB
     - −0.0116 dB
     - 1.7578 Hz
     - 1.7409 Hz
     - +0.97 %

The same test plants three faults in copies of the model (``tests/faults/va_*.patch``). A tap current taken from
a fixed 10 nA gives fc 49.6 % low at 20 nA, and a tap that keeps its 27 C division and leakage gives fc 14.1 %
low at 70 C. Both fail the comparison. A model that ignores temperature altogether gives fc only 1.8 % low at
70 C, because the rise of the tap current and that of ``φt`` cancel there, so the 70 C point passes it
(``va_temperature_fixed_caught_at_70c`` in ``tests/misses``). The 100 C point catches it at 52.1 % low.

What the model leaves out
-------------------------

- Noise. The model has no noise sources, so neither the white ``κ·kT/C`` noise of ``out`` and ``ref`` nor the
  followers' flicker noise is there (11.99 to 13.46 µVrms of ``out`` minus ``ref`` together in the sign-off run
  of ``signoff/hpf.toml``).
- Mismatch and offset. ``out`` and ``ref`` sit at exactly the same level, where the cell has an offset of −4.34
  to 4.11 mV (mean ± 3σ over 20 samples in the same sign-off run).
- Process corners. Every default is tt with the nominal MiM. Another corner needs its own ``cc``, ``kappa``,
  ``division`` and leakage from the calibration.
- The supply. Nothing depends on ``vdd``, so there is no headroom limit and no supply rejection. The supply
  current is the two followers' only, without the leakage of the n-well ring and the diffusions (65.9 pA against
  73.7 pA on the transistor level at 100 C).
- The DC levels. ``out`` and ``ref`` follow ``vcm`` one for one, where the follower gives ``1/n``, about 0.82,
  and they do not move with the bias or the temperature. On the extracted cell ``out`` moves from 0.557 V to
  0.537 V at 20 nA and to 0.610 V at 70 C. ``ibias`` stays at 0.4918 V, where the dump node moves to 0.524 V at
  20 nA and to 0.455 V at 70 C.
- Large signals. ``gms`` is a linear conductance, so the model has no distortion (0.028 to 0.046 % THD in the
  sign-off run), no slewing of ``out`` and no limit at the rails.
- The small drifts of ``κ``. It falls by 0.7 % from 27 to 70 C and grows slightly with the tap current towards
  moderate inversion, and the model keeps it fixed.
- Temperatures below 27 C were not compared. The leakage form is fitted at 70 and 100 C and is negligible below
  27 C.
