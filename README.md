# furl

furl is a Rust library of typed layout primitives for the SKY130 process (sky130A under `$PDK_ROOT`). Each
primitive is one parameter struct that writes a SPICE subcircuit, GDS and LEF from the same description, so a
change of ratio, stage count or size is one edit in `designs/` and a rebuild. The primitives are the building
blocks of a sub-hertz gm-C high-pass for ECG front ends and of a nanoamp relaxation oscillator.

Built so far: the unit `nfet_01v8` and `pfet_01v8`, the p+ substrate and n-well guard rings, series-parallel
mirrors of either polarity, the common-centroid pair, the Bult divider with any stage count from 2 to 16, the
MiM capacitor array with its met5 shield tied to the bottom plate, the `res_xhigh_po` serpentine and the
`pnp_05v5` array. `designs/primitives.toml` holds one cell of
each, and `designs/sizes.toml` the same primitives at the edges of the sizes a description allows; both are
signed off in `signoff/primitives.toml`. The weak-inversion sizing of the high-pass writes its schematic
`furl_hpf` from `designs/hpf.toml`; its layout is not drawn yet. What is not built yet is listed in
`signoff/pending`.

## Commands

| command | what it does |
|---|---|
| `make views` | builds the `furl` binary and writes `build/gds`, `build/spice` and `build/lef` for every cell in `designs/` |
| `make` | `make views`, then `signoff run` on each configuration in `signoff/`, side by side |
| `make test` | `make views`, `cargo test`, then the same sign-off runs; fails when any run ends in `SIGNOFF FAIL` or `SIGNOFF ERROR` |

`furl build DESCRIPTION.toml --out FOLDER` checks the whole description before it draws anything, so a bad
description gives one error that names the field and writes nothing. For the high-pass it writes only the SPICE
subcircuit, sized as below.

Two description files that name one cell are refused in the same way, with the cell and both files named.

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

`furl size designs/hpf.toml` fills in every `auto` of the high-pass description and prints the predicted fc at
each process corner and each extreme of supply and temperature, the offset sigma, the white noise and the bounding
box. It reads `data/calibration.toml`, which `furl calibrate designs/hpf.toml` writes from 23 single-threaded
ngspice runs on the kit, four at a time (about a minute). Calibrate again whenever a device unit, the follower
count, the bias or the supply range of the description changes, because `furl size` refuses data taken with other
values.

## Tools

The project needs the sign-off command `signoff`, installed on the machine. Only a run whose last line is
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`. It also
needs Rust (cargo), ngspice, Magic, Netgen and KLayout, and the sky130A kit under `$PDK_ROOT`. `.ci/run` checks
that they are present and installs `make` from Debian's packages if it is missing.

| crate | version | use |
|---|---|---|
| gds21 | 3.0.0-pre.2 | GDS writer and reader |
| lef21 | 3.0.0-pre.2 | LEF writer and reader |
| rust_decimal | 1.x | LEF coordinates, as lef21 takes them |
| serde, toml | 1.x, 0.8 | the descriptions |

gds21 and lef21 3.0.0-pre.2 are the versions crates.io serves. lef21 3.0.0-pre.2 ends the `MACRO` line with a
semicolon that LEF does not have and that its own reader refuses, so furl writes that line without it.

## Layout

| folder | holds |
|---|---|
| `src/` | the crate: `geom`, `tech/sky130`, `cell`, `write/{gds,lef,spice}`, `prim/*`, `cells/hpf`, `design`, `size`, `calibrate`, `extracted`, `bin/furl.rs` |
| `designs/` | the descriptions that `furl build` reads |
| `data/` | calibration data that `furl calibrate` writes, committed |
| `benches/` | ngspice decks that the sign-off runs |
| `signoff/` | configurations, the locked limits copies and `pending` |
| `tests/` | cargo tests; `tests/misses` lists cases that fail and stay in |
| `studies/` | decks run outside CI with `studies/run DECK.sp`, and their notes |
| `doc/` | the design review table and the MiM array's capacitance check |

The rule values that the generators draw to are in `src/tech/sky130.rs`, each under the kit's rule name. `Kit::open`
reads the kit's KLayout deck and Magic technology file and refuses to draw if any value differs from the kit's.

## CI time

Wall time of `.ci/run` on a clean clone with an empty HOME (so cargo fetches every crate), and of each sign-off
run after it, on this machine's 8 cores and again with our own processes held to two cores by `taskset -c 0,1`.

| run | 8 cores | 2 cores |
|---|---|---|
| `.ci/run`, whole | 82 s | 155 s |
| `signoff run signoff/primitives.toml` | 9 s | 20 s |
| `signoff run signoff/hpf.toml` (every row pending) | 1 s | under 1 s |

Most of the rest is the build and `cargo test`, whose sizing cases run about 40 ngspice decks. The figures will
grow with the high-pass benches, about 370 ngspice runs or 35 CPU-minutes.
