# The variant high-pass, for the benches of benches/hpf run on a high-pass other than the committed one.
# tests/benches.rs builds it from tests/cases/hpf_variant/hpf.toml into build/variant and runs its noise
# bench with `signoff sim`, on the extracted cell and on the schematic. Its cell keeps the name furl_hpf so
# that the decks instantiate it unchanged.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["furl_hpf"]
layout = "build/variant/gds/{cell}.gds"
schematic = "build/variant/spice/{cell}.spice"
parasitics = "rc"

[[bench]]
name = "noise"
deck = "benches/hpf/noise.sp"

[[bench]]
name = "offset"
deck = "benches/hpf/offset.sp"
