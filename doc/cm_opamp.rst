The common-mode op-amp
======================

``furl_cm_opamp`` holds ``ref_sense``, the source of the replica follower, at ``vref`` by driving ``vcm``, the gate
line of the three followers. It is one telescopic stage in weak inversion: an lvt nfet pair on a tail of 1.25 times
``ibias``, lvt nfet cascodes whose gate ``cn`` is a small diode standing on the tail, and lvt pfet strings of four
3/15 gates under four 5/1 gates on the same line as the load. A MiM of 2.5 pF on ``vcm`` returns to ``vss``
through two bias units with no voltage across them, which set a zero that follows the bias. The design and its
headroom are in the studies "Design of the common-mode op-amp" and "Headroom of the common-mode op-amp".

=======  =========  ==============================================
pin      direction  function
=======  =========  ==============================================
inp      input      ``vref`` from the PTAT reference
inn      input      ``ref_sense``, the replica follower's source
vcm      output     the followers' gate line
ibias    input      10 nA into the nfet diode
vdd      supply     1.62 to 1.98 V
vss      ground     substrate rings and the nfet sources
=======  =========  ==============================================

Measured
--------

From ``signoff run signoff/cmamp.toml`` on commit e62f90d, on the extracted cell at the six corners of the short
form, with the level row's 20 fixed-seed samples at tt, ss_cold and ff_hot. The run ended in SIGNOFF OPEN with only
the area open, and the planted fault ``opamp_comp_cut`` was caught by the phase margin row.

==============  ===================  ==================  =======================
row             limit                worst               where
==============  ===================  ==================  =======================
gain            at least 70 dB       77.69 dB            ss_cold, 0.70 V in
phase_margin    at least 60 deg      69.0 deg            ff_hot
level           within ±5 mV         -3.87 mV            ss_cold, mean - 3 sigma
idd             at most 20 nA        14.18 nA            ff_hot
noise           at most 10 µV        8.31 µV (stretch)   ff_hot
area            at most 8,000 µm²    10,986 µm²          missed
==============  ===================  ==================  =======================

The layout stacks five ringed blocks, each as wide as its widest row, with the MiM's two units beside them. The
gates and the MiM plates take about 2,000 µm² of the 10,986, so the area is a floorplan question: the load
strings must be folded and the n-well blocks set beside the MiM. The full grid of the crossings configuration
(``studies/crossings/cmamp.run``) has not been run yet.
