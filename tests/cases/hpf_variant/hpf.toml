# A variant high-pass: designs/hpf.toml with ladder units of W/L 1.5/6, ten stages and an fc target of 1.2 Hz.
# Its own calibration beside it is written by `furl calibrate tests/cases/hpf_variant/hpf.toml`. The cell keeps
# the name furl_hpf so that the decks of benches/hpf instantiate it unchanged.
kit = "sky130A"
calibration = "calibration.toml"

[hpf]
name = "furl_hpf"
bias_na = 10.0
fc_min_hz = 0.4
fc_max_hz = 2.0
fc_target_hz = 1.2
vdd = [1.62, 1.98]
temp = [0.0, 70.0]
area_max_um2 = 80000.0
fc_ratio = [1.8, 2.2]
offset_mv = 6.0
hot_c = 100.0

# our own margins inside the limits above, which furl size reports against
[hpf.aims]
fc_ratio_min = 1.85
area_um2 = 70000.0
offset_mv = 4.0

[hpf.divider]
stages = 10
unit = { w = 1.5, l = 6.0 }

# an A B B A pair, so two units a side
[hpf.follower]
unit = { w = 1.0, l = 10.0 }
units = 2

[hpf.mim]
unit = { w = 30.0, l = 30.0 }
rows = "auto"
columns = "auto"

# The ref capacitor shares the array's columns. Without it ref passes about 78 µVrms of the replica
# follower's noise (R2-1).
[hpf.ref_cap]
min_pf = 25.0
rows = "auto"
unit_l = "auto"
