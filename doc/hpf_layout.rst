The high-pass layout
====================

``furl_hpf`` is drawn whole by ``src/cells/floorplan.rs`` from the sized description in ``designs/hpf.toml``. A
strip at the bottom holds the ten-stage ladder, folded into three rows, and the common-centroid follower pair, with
the two substrate rings abutting so that their taps touch. The ladder is turned so that its outputs end next to the
pair. Above the strip runs a band of three horizontal routes, then the ``Cc`` array (5 x 9 units of 30 x 30 µm) and
the ``ref`` array (2 x 9 units of 30 x 22.885 µm). Each array's top plate leaves on the right on met4 and comes down
beside the arrays to its follower source and its ladder output. An n-well loop tied to ``vdd`` surrounds the core,
and every pin reaches the cell edge. Each pin is a 1 µm stub of its route at the edge, centred on a track of its
layer (the band's three routes lie two met3 tracks apart so that ``out``, ``ref`` and ``vcm`` can leave on tracks),
and the LEF opens only those stubs to a router.

.. list-table::
   :header-rows: 1

   * - pin
     - layer
     - edge
     - reaches
   * - ``in``
     - met3
     - left
     - the met3 bottom plate of ``Cc``, whose met5 shield and fence are also ``in``
   * - ``out``
     - met3
     - right
     - the ``Cc`` top plate, the source track of MF3 and the ladder output ``outa``
   * - ``ref``
     - met3
     - right
     - the ``ref`` top plate, the source track of MF4 and the ladder output ``outb``
   * - ``vcm``
     - met3
     - right
     - both gate tracks of the pair
   * - ``ibias``
     - met4
     - bottom
     - the ladder's gate bus, which is its dump node
   * - ``vdd``
     - met4
     - bottom
     - both drain tracks of the pair and the n-well loop
   * - ``vss``
     - met3
     - left
     - the substrate rings and the ``ref`` array's bottom plate, shield and fence

Junctions on the picoampere nodes
---------------------------------

Magic takes the junction areas and perimeters from the drawn diffusion, so the extracted netlist must carry no more
junction on the high-impedance nodes than the schematic that the sizing was calibrated on. The table is what
``cargo test --release --test size size_junctions_extracted`` prints for the committed design: every MOS device's
``ad`` and ``pd`` summed on its drain's net and ``as`` and ``ps`` on its source's, in the schematic that ``furl
build`` writes and in the netlist that ``signoff extract signoff/hpf.toml furl_hpf`` writes. The test fails if any
of these nets carries more in the extracted netlist.

======  ===========================  ===========================
net     area (µm²), schematic and    perimeter (µm), schematic
        extracted                    and extracted
======  ===========================  ===========================
out     1.2240   1.2240              8.960    8.960
ref     1.2240   1.2240              8.960    8.960
a2-a10  1.5120   1.5120 each         10.560   10.560 each
h1-h9   1.0080   1.0080 each         7.040    7.040 each
ma, mb  1.0080   1.0080 each         7.040    7.040 each
======  ===========================  ===========================

On ``out`` that is the sources of the two MF3 units (W = 1 µm) and the drain of the sink's upper unit (W = 1.4 µm).
Every unit has its own diffusion, so ``out`` and ``ref`` carry the same junction and leakage adds no systematic
offset.

Cross-checks
------------

.. list-table::
   :header-rows: 1

   * - figure
     - furl size
     - second figure
     - run
   * - fc at tt, 27 C, 1.8 V
     - 0.8398 Hz
     - 0.8387 Hz (+0.13 %) from ngspice's ``.ac`` of the extracted netlist
     - ``cargo test --release --test size size_fc_extracted``
   * - bounding box
     - 288.48 x 238.51 µm = 68,805 µm²
     - 68,805.36 µm², the ``area`` figure of the sign-off
     - ``signoff run signoff/hpf.toml``; ``size_box_is_the_layout`` holds the box that ``furl size`` prints to the
       drawn cell's
   * - by hand, for the area
     - 
     - arrays 281.92 µm wide (9 units at 30.84 µm pitch less one spacing, 2.6 µm of fence each side) plus 6.56 µm
       of side routes and n-well loop, 288.48 µm
     - the floorplan's constants in ``src/cells/floorplan.rs``

The sign-off run of ``signoff/hpf.toml`` on the extracted netlist gives fc from 0.7527 Hz (ss with cap high, 70 C,
1.98 V) to 1.0075 Hz over every corner and point, against 0.744 to 1.009 Hz predicted, and fc at 100 C from 1.545
to 1.976 Hz (stretch), against 1.563 to 1.998 Hz predicted.
