mod harness;

use furl::cell::{Cell, Direction, PinUse};
use furl::cells::ptat::{self, Ptat, PORTS};
use furl::tech::Layer;
use harness::{ensure, scratch};
use std::collections::BTreeMap;
use std::path::PathBuf;

const CASES: &[harness::Case] = &[
    ("ptat_loads", ptat_loads),
    ("ptat_device_count", ptat_device_count),
    ("ptat_sinks_over_diode", ptat_sinks_over_diode),
    ("ptat_pnp_emitters", ptat_pnp_emitters),
    ("ptat_resistor_chain", ptat_resistor_chain),
    ("ptat_dummies_on_rails", ptat_dummies_on_rails),
    ("ptat_pins_at_edge", ptat_pins_at_edge),
    ("ptat_area", ptat_area),
    ("ptat_build_writes_views", ptat_build_writes_views),
    ("ptat_bad_kit", || bad("foreign", "kit = \"sky130A\"", "kit = \"nokit\"", "kit")),
    ("ptat_bad_name", || bad("prefix", "name = \"furl_ptat\"", "name = \"ptat_reference\"", "ptat.name")),
    ("ptat_bad_name_case", || bad("upper", "name = \"furl_ptat\"", "name = \"furl_PTAT\"", "ptat.name")),
    ("ptat_bad_unknown_field", || bad("field", "segments = 64 }\n", "segments = 64 }\ntrim = 2\n", "`trim`")),
    ("ptat_bad_unknown_device_field", || bad("inner", "units = 4 }", "units = 4, nf = 2 }", "`nf`")),
    ("ptat_bad_missing_field", || bad("missing", "sense = { w = 0.42, l = 20.0, gates = 8 }\n", "", "`sense`")),
    ("ptat_bad_missing_sink_diode", || bad("no-diode", "sink_diode = { w = 4.0, l = 2.0 }\n", "", "`sink_diode`")),
    ("ptat_bad_missing_units", || bad("count", "sink = { w = 4.0, l = 2.0, units = 4 }", "sink = { w = 4.0, l = 2.0 }", "ptat.sink.units")),
    ("ptat_bad_missing_segments", || bad("serpentine", "l = 23.55, segments = 64 }", "l = 23.55 }", "`segments`")),
    ("ptat_bad_pair_width_grid", || bad("w4003", "pair = { w = 4.0,", "pair = { w = 4.003,", "ptat.pair.w")),
    ("ptat_bad_sense_length_grid", || bad("l19998", "sense = { w = 0.42, l = 20.0,", "sense = { w = 0.42, l = 19.998,", "ptat.sense.l")),
    ("ptat_bad_sense_width_under", || bad("w0415", "sense = { w = 0.42,", "sense = { w = 0.415,", "ptat.sense.w")),
    ("ptat_bad_cascode_length_under", || bad("l0145", "pair_cascode = { w = 3.75, l = 1.0,", "pair_cascode = { w = 3.75, l = 0.145,", "ptat.pair_cascode.l")),
    ("ptat_bad_lvt_length_under", || bad("l0345", "mirror_cascode = { w = 1.2, l = 1.2,", "mirror_cascode = { w = 1.2, l = 0.345,", "ptat.mirror_cascode.l")),
    ("ptat_bad_mirror_length_over", || bad("l202", "mirror = { w = 1.2, l = 20.0,", "mirror = { w = 1.2, l = 20.2,", "ptat.mirror.l")),
    ("ptat_bad_sense_length_over", || bad("sense-l202", "sense = { w = 0.42, l = 20.0,", "sense = { w = 0.42, l = 20.2,", "ptat.sense.l")),
    ("ptat_bad_pair_width_over", || bad("w1010", "pair = { w = 4.0,", "pair = { w = 1010.0,", "ptat.pair.w")),
    ("ptat_bad_fingers_over", || bad("f65", "fingers = 2 }", "fingers = 65 }", "ptat.mirror_cascode.fingers")),
    ("ptat_bad_fingers_under", || bad("f0", "fingers = 2 }", "fingers = 0 }", "ptat.mirror_cascode.fingers")),
    ("ptat_bad_fingers_on_string", || bad("f2", "gates = 9 }", "gates = 9, fingers = 2 }", "ptat.mirror.fingers")),
    ("ptat_bad_units_on_switch", || bad("u2", "switch = { w = 4.0, l = 2.0 }", "switch = { w = 4.0, l = 2.0, units = 2 }", "ptat.switch.units")),
    ("ptat_bad_gates_on_pair", || bad("g2", "l = 8.0, units = 4 }", "l = 8.0, units = 4, gates = 2 }", "ptat.pair.gates")),
    ("ptat_bad_pair_units_over", || bad("u10", "l = 8.0, units = 4 }", "l = 8.0, units = 10 }", "ptat.pair.units")),
    ("ptat_bad_pair_units_odd", || bad("u3", "l = 8.0, units = 4 }", "l = 8.0, units = 3 }", "ptat.pair.units")),
    ("ptat_bad_cascode_units_odd", || bad("cascode-u3", "l = 1.0, units = 2 }", "l = 1.0, units = 3 }", "ptat.pair_cascode.units")),
    ("ptat_bad_cascode_units_under", || bad("cascode-u0", "l = 1.0, units = 2 }", "l = 1.0, units = 0 }", "ptat.pair_cascode.units")),
    ("ptat_bad_sink_units_over", || bad("u9", "l = 2.0, units = 4 }", "l = 2.0, units = 9 }", "ptat.sink.units")),
    ("ptat_bad_mirror_gates_over", || bad("g17", "gates = 9 }", "gates = 17 }", "ptat.mirror.gates")),
    ("ptat_bad_mirror_gates_under", || bad("g1", "gates = 9 }", "gates = 1 }", "ptat.mirror.gates")),
    ("ptat_bad_sense_gates_over", || bad("sense-g17", "gates = 8 }", "gates = 17 }", "ptat.sense.gates")),
    ("ptat_bad_sink_width", || bad("w45", "sink = { w = 4.0,", "sink = { w = 4.5,", "ptat.sink.w")),
    ("ptat_bad_sink_diode_width", || bad("diode-w45", "sink_diode = { w = 4.0,", "sink_diode = { w = 4.5,", "ptat.sink_diode.w")),
    ("ptat_bad_units_on_sink_diode", || bad("diode-u2", "sink_diode = { w = 4.0, l = 2.0 }", "sink_diode = { w = 4.0, l = 2.0, units = 2 }", "ptat.sink_diode.units")),
    ("ptat_bad_switch_width", || bad("w35", "switch = { w = 4.0,", "switch = { w = 3.5,", "ptat.switch.w")),
    ("ptat_bad_mirror_cascode_width", || bad("w125", "mirror_cascode = { w = 1.2,", "mirror_cascode = { w = 1.25,", "ptat.mirror_cascode.w")),
    ("ptat_bad_pnp_size", || bad("unlisted", "pnp = \"W3p40L3p40\"", "pnp = \"W1p00L1p00\"", "ptat.pnp.size")),
    ("ptat_bad_resistor_width", || bad("w036", "resistor = { w = 0.35,", "resistor = { w = 0.36,", "ptat.resistor.w")),
    ("ptat_bad_resistor_width_grid", || bad("w0352", "resistor = { w = 0.35,", "resistor = { w = 0.352,", "ptat.resistor.w")),
    ("ptat_bad_resistor_length_kit", || bad("l0495", "l = 23.55,", "l = 0.495,", "ptat.resistor.l")),
    ("ptat_bad_resistor_length_under", || bad("l0505", "l = 23.55,", "l = 0.505,", "ptat.resistor.l")),
    ("ptat_bad_resistor_length_over", || bad("l200005", "l = 23.55,", "l = 200.005,", "ptat.resistor.l")),
    ("ptat_bad_segments_over", || bad("s65", "segments = 64 }", "segments = 65 }", "ptat.resistor.segments")),
    ("ptat_bad_segments_under", || bad("s0", "segments = 64 }", "segments = 0 }", "ptat.resistor.segments")),
    ("ptat_bad_garbled_width", || bad("string", "pair = { w = 4.0,", "pair = { w = \"4.0\",", "bad.toml:6")),
    ("ptat_bad_garbled_segments", || bad("segments-string", "segments = 64 }", "segments = \"sixty-four\" }", "bad.toml:15")),
    ("ptat_bad_garbled_pnp", || bad("number", "pnp = \"W3p40L3p40\"", "pnp = 3.4", "bad.toml:14")),
];

fn main() {
    harness::main(CASES);
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}


fn committed() -> Result<Ptat, String> {
    ptat::load(&root().join("designs/ptat.toml")).map_err(|e| e.to_string())
}

fn device_lines(netlist: &str) -> Vec<String> {
    netlist.lines().filter(|l| l.starts_with('X')).map(str::to_string).collect()
}

/// The switch's dummy is named `switch_dummy`, the others `*_dummy_left` and `*_dummy_right`.
fn is_dummy(line: &str) -> bool {
    line.split_whitespace().next().is_some_and(|name| name.contains("_dummy"))
}

fn ptat_loads() -> Result<(), String> {
    let p = committed()?;
    ensure(p.name == "furl_ptat", || format!("named {}", p.name))?;
    let counts = [p.pair_units, p.cascode_units, p.mirror_gates, p.sense_gates, p.sink_units, p.mirror_cascode.fingers, p.resistor.segments];
    ensure(counts == [4, 2, 9, 8, 4, 2, 64], || format!("counts {counts:?}"))
}

// the written subcircuit against the description

fn ptat_device_count() -> Result<(), String> {
    let netlist = committed()?.netlist();
    let lines = device_lines(&netlist);
    let count = |model: &str, size: &str| {
        lines.iter().filter(|d| !is_dummy(d) && d.contains(&format!("__{model} ")) && d.contains(&format!(" {size}"))).count()
    };
    let counts = [
        count("nfet_01v8", "w=4 l=8 "),
        count("nfet_01v8_lvt", "w=3.75 l=1 "),
        count("nfet_01v8", "w=4 l=2 "),
        count("pfet_01v8_lvt", "w=1.2 l=20 "),
        count("pfet_01v8_lvt", "w=1.2 l=1.2 "),
        count("pfet_01v8", "w=0.42 l=20 "),
    ];
    // pair, cascodes, sinks with their diode and the switch, mirror strings of nine gates, two-finger mirror
    // cascodes, sense string
    let expected = [2 * 4, 2 * 2, 4 + 1 + 1, 4 * 9, 4 * 2, 8];
    ensure(counts == expected, || format!("units of each kind {counts:?}, the description gives {expected:?}"))?;
    let pnps = lines.iter().filter(|d| d.contains("pnp_05v5_W3p40L3p40")).count();
    ensure(pnps == 1 + 8, || format!("{pnps} pnp units, the pair's 1 + 8"))?;
    let segments = lines.iter().filter(|d| d.contains("res_xhigh_po_0p35 l=23.55")).count();
    ensure(segments == 64, || format!("{segments} resistor segments"))?;
    let dummies = lines.iter().filter(|d| is_dummy(d)).count();
    ensure(dummies == 2 + 2 + 1, || format!("{dummies} dummies, one at each end of both NMOS rows and one by the switch"))?;
    ensure(lines.len() == 8 + 4 + 6 + 36 + 8 + 8 + 9 + 64 + 5, || format!("{} device lines", lines.len()))?;
    ensure(netlist.lines().nth(1) == Some(".subckt furl_ptat iout vref vdd vss"), || format!("ports: {:?}", netlist.lines().nth(1)))
}

fn ptat_pnp_emitters() -> Result<(), String> {
    let netlist = committed()?.netlist();
    let mut emitters: BTreeMap<String, usize> = BTreeMap::new();
    for line in device_lines(&netlist).iter().filter(|d| d.contains("pnp_05v5")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        ensure(words[1] == "vss" && words[2] == "vss", || format!("collector or base off vss: {line}"))?;
        *emitters.entry(words[3].to_string()).or_default() += 1;
    }
    let expected: BTreeMap<String, usize> = [("vref".to_string(), 1), ("e8".to_string(), 8)].into_iter().collect();
    ensure(emitters == expected, || format!("units on each emitter {emitters:?}"))
}

fn ptat_resistor_chain() -> Result<(), String> {
    let netlist = committed()?.netlist();
    let mut ends: BTreeMap<String, usize> = BTreeMap::new();
    for line in device_lines(&netlist).iter().filter(|d| d.contains("res_xhigh_po")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        ensure(words[3] == "vss", || format!("a segment's body off vss: {line}"))?;
        for node in &words[1..3] {
            *ends.entry(node.to_string()).or_default() += 1;
        }
    }
    ensure(ends.get("e8") == Some(&1) && ends.get("rt") == Some(&1), || "the serpentine does not run from e8 to rt".into())?;
    let branches: Vec<&String> = ends.iter().filter(|(n, k)| !["e8", "rt"].contains(&n.as_str()) && **k != 2).map(|(n, _)| n).collect();
    ensure(branches.is_empty(), || format!("inner nodes not on exactly two segments: {branches:?}"))?;
    ensure(ends.len() == 64 + 1, || format!("{} nodes on 64 segments in series", ends.len()))
}

/// The start-up's sinks stand on a diode-connected nfet: each sink's source is the diode's drain and gate, and the
/// sinks pull on `s`, the switch's gate.
fn ptat_sinks_over_diode() -> Result<(), String> {
    let p = committed()?;
    let lines = device_lines(&p.netlist());
    let nets = |name: &str| -> Result<Vec<String>, String> {
        let line = lines.iter().find(|d| d.starts_with(&format!("X{name} "))).ok_or(format!("no device {name}"))?;
        Ok(line.split_whitespace().skip(1).take(4).map(str::to_string).collect())
    };
    ensure(nets("sink_diode")? == ["qs", "qs", "vss", "vss"], || format!("diode drain, gate, source, body: {:?}", nets("sink_diode")))?;
    for k in 0..p.sink_units {
        ensure(nets(&format!("sink_{k}"))? == ["s", "ng", "qs", "vss"], || format!("sink {k}: {:?}", nets(&format!("sink_{k}"))))?;
    }
    ensure(nets("switch")? == ["pg", "s", "vref", "vss"], || format!("switch: {:?}", nets("switch")))
}

fn ptat_dummies_on_rails() -> Result<(), String> {
    for line in device_lines(&committed()?.netlist()).iter().filter(|d| is_dummy(d)) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let rail = if words[5].contains("nfet") { "vss" } else { "vdd" };
        ensure(words[1..5].iter().all(|w| *w == rail), || format!("a dummy off its rail: {line}"))?;
    }
    Ok(())
}

// layout

fn ptat_pins_at_edge() -> Result<(), String> {
    let cell: Cell = committed()?.layout();
    let edge = cell.bbox().ok_or("the layout is empty")?;
    ensure(cell.ports() == PORTS, || format!("ports {:?}", cell.ports()))?;
    harness::edge_pins(&cell)?;
    for pin in &cell.pins {
        ensure(pin.layer == Layer::Met4, || format!("{} is on {:?}", pin.name, pin.layer))?;
        let at_bottom = pin.rect.y0 == edge.y0;
        let at_top = pin.rect.y1 == edge.y1;
        let wanted = matches!(pin.name.as_str(), "vref" | "vss");
        ensure(if wanted { at_bottom } else { at_top }, || format!("{} at {:?} is off its edge of {edge:?}", pin.name, pin.rect))?;
        let use_ = match pin.name.as_str() {
            "vdd" => PinUse::Power,
            "vss" => PinUse::Ground,
            _ => PinUse::Signal,
        };
        ensure(pin.use_ == use_, || format!("{} is {:?}", pin.name, pin.use_))?;
        let direction = match pin.name.as_str() {
            "iout" | "vref" => Direction::Output,
            _ => Direction::Inout,
        };
        ensure(pin.direction == direction, || format!("{} is {:?}", pin.name, pin.direction))?;
    }
    Ok(())
}

/// The architecture's aim for the whole reference, start-up included.
const AREA_AIM_UM2: i64 = 12_000;

fn ptat_area() -> Result<(), String> {
    let edge = committed()?.layout().bbox().ok_or("the layout is empty")?;
    let area = edge.area() / 1_000_000;
    let (w, h) = (edge.width() as f64 / 1000.0, edge.height() as f64 / 1000.0);
    ensure(edge.area() <= AREA_AIM_UM2 * 1_000_000, || format!("{w} x {h} um is {area} um², over {AREA_AIM_UM2} um²"))
}


fn ptat_build_writes_views() -> Result<(), String> {
    let out = scratch("ptat-views");
    let run = harness::run_build(&root().join("designs/ptat.toml"), &out);
    ensure(run.status.success(), || format!("furl build failed: {}", String::from_utf8_lossy(&run.stderr)))?;
    for view in ["gds/furl_ptat.gds", "spice/furl_ptat.spice", "lef/furl_ptat.lef"] {
        ensure(out.join(view).is_file(), || format!("{view} not written"))?;
    }
    let spice = std::fs::read_to_string(out.join("spice/furl_ptat.spice")).map_err(|e| e.to_string())?;
    ensure(spice == committed()?.netlist(), || "the written schematic is not the layout's device list".into())
}

fn bad(name: &str, from: &str, to: &str, field: &str) -> Result<(), String> {
    harness::bad_description("designs/ptat.toml", &format!("ptat-bad-{name}"), from, to, field)
}
