.. Written by `furl datasheet build/signoff/hpf/spec/values.csv signoff/hpf.limits.toml`; run it again after a sign-off run rather than editing this file.

furl_hpf datasheet
==================

A first-order gm-C high-pass for ECG front ends. A MiM capacitor couples ``in`` to the source of an NMOS follower, which a picoampere tap of a Bult divider biases, so the corner is set by the follower's source conductance at that current. A replica follower with its own tap and capacitor gives the DC reference ``ref`` for the next stage.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - ``in``
     - input
     - signal, on the bottom plate and shield of the Cc array
   * - ``out``
     - output
     - filter output, the source of the out follower and the top plate of Cc
   * - ``ref``
     - output
     - the source of the replica follower, the DC reference for the next stage
   * - ``vcm``
     - input
     - gate level of both followers, 0.9 V in the benches
   * - ``ibias``
     - input
     - bias current into the divider's dump node, 10 nA
   * - ``vdd``
     - supply
     - 1.62 to 1.98 V, the two followers' drains and the n-well loop
   * - ``vss``
     - ground
     - substrate rings, the divider's return and the ref array's bottom plate

Corners
-------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - passives
   * - tt
     - tt
     - nominal
   * - ss_caphigh
     - ss
     - high
   * - ff_caplow
     - ff
     - low
   * - sf
     - sf
     - nominal
   * - fs
     - fs
     - nominal

Characteristics
---------------

Each figure is the least and the greatest over every corner and point at which ``signoff run signoff/hpf.toml`` measured the row on
the extracted netlist.

.. list-table::
   :header-rows: 1

   * - row
     - what
     - limit
     - least, at
     - greatest, at
     - verdict
   * - fc
     - -3 dB corner with 10 nA on the bias pin
     - 0.4 to 2 Hz
     - 0.7526 Hz, ss_caphigh temp=70 vdd=1.98
     - 1.007 Hz, ff_caplow temp=0 vdd=1.62
     - met
   * - passband
     - gain at 100 Hz, which the shield and wiring on out must not load
     - at least -0.1 dB
     - -0.0117 dB, ff_caplow temp=0 vdd=1.62
     - -0.0091 dB, ss_caphigh temp=70 vdd=1.98
     - met
   * - sine_at_fc
     - output over input of a transient sine at the fc that .ac measured, 0.707 within 2 %
     - 0.693 to 0.721
     - 0.7076, tt
     - 0.7076, tt
     - met
   * - fc_ratio
     - fc at 20 nA over fc at 10 nA
     - 1.8 to 2.2
     - 1.882, ss_caphigh temp=70 vdd=1.62
     - 1.979, ff_caplow temp=0 vdd=1.98
     - met
   * - thd
     - 10 mVpp sine at 50 Hz
     - at most 1 %
     - 0.0291 %, ss_caphigh temp=70 vdd=1.98
     - 0.0469 %, ff_caplow temp=0 vdd=1.62
     - met
   * - offset
     - out minus ref at DC, mean plus and minus three sigma
     - -6 to 6 mV
     - -3.824 mV, ss_caphigh temp=70 vdd=1.98, 3sigma of 20 samples
     - 3.248 mV, ss_caphigh temp=0 vdd=1.98, 3sigma of 20 samples
     - met
   * - idd
     - VDD pin current, bias pin excluded
     - at most 30 nA
     - 0.0241 nA, fs temp=0 vdd=1.62
     - 0.0298 nA, sf temp=70 vdd=1.98
     - met
   * - area
     - bounding box of the laid-out cell
     - at most 80000 um2
     - 68805 um2, the bounding box of furl_hpf
     - 68805 um2, the bounding box of furl_hpf
     - met
   * - fc_hot
     - -3 dB corner at 100 C
     - 0.4 to 2 Hz
     - 1.545 Hz, ss_caphigh temp=100 vdd=1.98
     - 1.976 Hz, ff_caplow temp=100 vdd=1.62
     - met (stretch)
   * - noise
     - output noise integrated from 0.5 to 150 Hz
     - at most 20 uV
     - 11.992 uV, ss_caphigh
     - 13.463 uV, ff_caplow
     - met (stretch)
   * - ecg
     - CENELEC triangle, 0.4 and 6.4 mV, 2 ms rise, 13 ms fall
     - at most 5 %
     - 0.5301 %, ss_caphigh
     - 0.6800 %, ff_caplow
     - met (stretch)
