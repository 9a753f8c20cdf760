MiM array capacitance check
===========================

``furl_mim_2x3`` is two rows of three ``sky130_fd_pr__cap_mim_m3_1`` units of 30 × 30 µm. The bottom plates
are one met3 sheet (``bot``). Each top plate is reached through via3 under a 1.2 µm met4 runner, one runner down
each column, and a met4 bus across the middle of the array joins the runners and leaves through the fence as the
``top`` pin. A met5 plane covers the whole array, and a fence of met3, via3, met4, via4 and met5 surrounds it.
Both are tied to ``bot``, so ``top`` sees the driven plate above and below it and the shield's capacitance adds
to the capacitor instead of loading ``top`` (DR-1).

We hold the extracted netlist to a hand value, and we check that ``top`` couples to nothing but ``bot``.

Hand value
----------

The kit's typical model gives each unit 2 fF/µm² over (W + 0.15 µm)(L + 0.15 µm), so the six units are
6 × 2 × 30.15 × 30.15 = 10.908 pF. The shield adds the met4 of the top plate times the met4 to met5 area
capacitance, 68.33 aF/µm², which is the ``defaultoverlap allm5 metal5 allm4 metal4`` value of the nominal
extraction style in ``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``.

.. list-table::
   :header-rows: 1

   * - met4 of ``top``
     - size
     - area
   * - runners, 3
     - 1.2 × 60.84 µm
     - 219.02 µm²
   * - bus
     - 1.2 × 92.68 µm
     - 111.22 µm²
   * - strap through the fence
     - 1.2 × 1.6 µm
     - 1.92 µm²
   * - bus over the runners, counted twice
     - 3 × 1.2 × 1.2 µm
     - -4.32 µm²
   * - total
     -
     - 327.84 µm²

The shield therefore adds 327.84 µm² × 68.33 aF/µm² = 22.40 fF, and the hand value is 10.931 pF.

Extracted figures
-----------------

The extracted capacitor is the device lines, each taken through the kit's typical model
(``sw_cap_mim_ca`` and ``sw_cap_mim_dw`` in ``libs.tech/combined/continuous/parameters_cap_nom.spice``), plus
every parasitic capacitor between ``top`` and ``bot``. Every other capacitor on ``top``, to any net and the
substrate included, must stay under 1 % of it, and the capacitor must be within 3 % of the hand value.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - limit
   * - six device lines, w = l = 30
     - 10.908 pF
     -
   * - parasitic ``top`` to ``bot``
     - 111.24 fF
     -
   * - ``top`` to ``bot``
     - 11.020 pF, +0.81 % of the hand value
     - within 3 %
   * - ``top`` to every other net (the untied substrate)
     - 8.04 fF, 0.073 % of ``top`` to ``bot``
     - under 1 %

The figures come from ``cargo test --release --test furl mim_2x3_extracted``. The case writes the cell's
views to ``build/``, runs ``signoff extract signoff/primitives.toml furl_mim_2x3``, reads
``build/extracted/furl_mim_2x3.spice`` with ``furl::extracted`` and prints both lines.

Notes on the extraction
-----------------------

The parasitic ``top`` to ``bot`` is five times the shield's 22.40 fF. The rest is met4 over met3, in the
0.84 µm gaps between units and also over the capm, fringe from the runners to met3 and met5, and side coupling
to the fence. All of it is between the two plates, so it adds to the capacitor and does not load ``top``.

Magic counts met4 over capm as met4 to met3 coupling, although the top plate lies between them. With one met4
sheet over all six units, the parasitic ``top`` to ``bot`` came to 892 fF against a 382 fF shield, and the
extracted capacitor came out 4.5 % above its hand value. The runners keep that error under 1 %. Magic has no capacitance rule for capm
itself, so the coupling from the uncovered capm to the met5 plane, again between the two plates, is not in the
netlist.

The 8.04 fF to the substrate stays the same when the capm and via3 are removed from the layout, so it comes from
the met4 runners' edges, which Magic's fringe model does not count as wholly shielded by the met3 plate below.
