// the common-mode op-amp's description, its written views and its refusals
#[allow(dead_code)]
mod harness;

use harness::{ensure, scratch};

use furl::cell::{Cell, PinUse};
use furl::cells::cmamp::{self, CmAmp, PORTS};
use furl::tech::Layer;
use std::path::PathBuf;

/// The specification's area row, um²
const AREA_LIMIT_UM2: i64 = 8000;

const CASES: &[harness::Case] = &[
    ("cmamp_loads", loads),
    ("cmamp_device_count", device_count),
    ("cmamp_dummies_on_rails", dummies_on_rails),
    ("cmamp_pins_at_edge", pins_at_edge),
    ("cmamp_area", area),
    ("cmamp_build_writes_views", build_writes_views),
    ("cmamp_bad_kit", || bad("kit", "kit = \"sky130A\"", "kit = \"nokit\"", "kit")),
    ("cmamp_bad_name", || bad("name", "name = \"furl_cm_opamp\"", "name = \"cm_opamp\"", "cm_opamp.name")),
    ("cmamp_bad_unknown_field", || bad("field", "units = 2 }\n", "units = 2 }\ntrim = 1\n", "`trim`")),
    ("cmamp_bad_missing_field", || bad("missing", "sense_diode = { w = 0.6, l = 20.0 }\n", "", "`sense_diode`")),
    ("cmamp_bad_missing_units", || bad("units", "pair = { w = 10.0, l = 2.0, units = 4 }", "pair = { w = 10.0, l = 2.0 }", "cm_opamp.pair.units")),
    ("cmamp_bad_odd_pair", || bad("odd", "pair = { w = 10.0, l = 2.0, units = 4 }", "pair = { w = 10.0, l = 2.0, units = 3 }", "cm_opamp.pair.units")),
    ("cmamp_bad_gates_on_pair", || bad("gates", "l = 2.0, units = 4 }", "l = 2.0, units = 4, gates = 2 }", "cm_opamp.pair.gates")),
    ("cmamp_bad_units_on_string", || bad("string", "l = 15.0, gates = 4 }", "l = 15.0, gates = 4, units = 2 }", "cm_opamp.load.units")),
    ("cmamp_bad_tail_over", || bad("tail", "tail = 10", "tail = 25", "cm_opamp.bias.tail")),
    ("cmamp_bad_width_grid", || bad("grid", "pair = { w = 10.0,", "pair = { w = 10.003,", "cm_opamp.pair.w")),
    ("cmamp_comp_at_limit", || comp(24.8, 4, true)),
    ("cmamp_comp_past_limit", || comp(24.9, 4, false)),
];

fn main() {
    harness::main(CASES);
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn description() -> String {
    std::fs::read_to_string(root().join("designs/cmamp.toml")).expect("designs/cmamp.toml")
}

fn committed() -> Result<CmAmp, String> {
    cmamp::load(&root().join("designs/cmamp.toml")).map_err(|e| e.to_string())
}

fn device_lines(netlist: &str) -> Vec<String> {
    netlist.lines().filter(|l| l.starts_with('X')).map(str::to_string).collect()
}

fn loads() -> Result<(), String> {
    let c = committed()?;
    let counts = [c.diode_units, c.tail_units, c.zero_units, c.pair_units, c.cascode_units, c.load_gates, c.load_cascode_units, c.sense_gates, c.comp_units];
    ensure(counts == [8, 10, 2, 4, 2, 4, 4, 2, 2], || format!("counts {counts:?}"))
}

// the written subcircuit against the description, counted by the nets of each device
fn device_count() -> Result<(), String> {
    let lines = device_lines(&committed()?.netlist());
    let count = |nets: &str, model: &str| lines.iter().filter(|l| l.contains(&format!(" {nets} ")) && l.contains(model)).count();
    let wanted = [
        ("ibias ibias vss vss", "nfet_01v8 ", 8),
        ("tail ibias vss vss", "nfet_01v8 ", 10),
        ("z ibias vss vss", "nfet_01v8 ", 2),
        ("xl inp tail vss", "nfet_01v8_lvt", 4),
        ("xr inn tail vss", "nfet_01v8_lvt", 4),
        ("g cn xl vss", "nfet_01v8_lvt", 2),
        ("vcm cn xr vss", "nfet_01v8_lvt", 2),
        ("cn cn tail vss", "nfet_01v8 ", 1),
        ("g g c3 vdd", "pfet_01v8_lvt", 4),
        ("vcm g c4 vdd", "pfet_01v8_lvt", 4),
        ("z vcm", "cap_mim_m3_1", 2),
    ];
    for (nets, model, n) in wanted {
        let got = count(nets, model);
        ensure(got == n, || format!("{got} devices {nets} of {model}, not {n}"))?;
    }
    let gates = |length: &str| lines.iter().filter(|l| l.contains(" g ") && l.contains("pfet_01v8_lvt") && l.contains(length)).count();
    ensure(gates("l=15 ") == 8, || format!("{} load gates, not two strings of four", gates("l=15 ")))?;
    ensure(gates("l=20 ") == 2, || format!("{} sense gates, not one string of two", gates("l=20 ")))
}

fn dummies_on_rails() -> Result<(), String> {
    for line in device_lines(&committed()?.netlist()).iter().filter(|l| l.contains("_dummy_")) {
        let nets: Vec<&str> = line.split_whitespace().skip(1).take(4).collect();
        ensure(nets == ["vss"; 4], || format!("a dummy off its rail: {line}"))?;
    }
    Ok(())
}

fn pins_at_edge() -> Result<(), String> {
    let cell: Cell = committed()?.layout();
    let edge = cell.bbox().ok_or("the layout is empty")?;
    ensure(cell.ports() == PORTS, || format!("ports {:?}", cell.ports()))?;
    harness::edge_pins(&cell)?;
    for pin in &cell.pins {
        ensure(pin.layer == Layer::Met4, || format!("{} is on {:?}", pin.name, pin.layer))?;
        let bottom = matches!(pin.name.as_str(), "inp" | "inn" | "ibias" | "vss");
        let at = if bottom { pin.rect.y0 == edge.y0 } else { pin.rect.y1 == edge.y1 };
        ensure(at, || format!("{} at {:?} is off its edge of {edge:?}", pin.name, pin.rect))?;
        let use_ = match pin.name.as_str() {
            "vdd" => PinUse::Power,
            "vss" => PinUse::Ground,
            _ => PinUse::Signal,
        };
        ensure(pin.use_ == use_, || format!("{} is {:?}", pin.name, pin.use_))?;
    }
    Ok(())
}

fn area() -> Result<(), String> {
    let edge = committed()?.layout().bbox().ok_or("the layout is empty")?;
    let (w, h) = (edge.width() as f64 / 1000.0, edge.height() as f64 / 1000.0);
    ensure(edge.area() <= AREA_LIMIT_UM2 * 1_000_000, || format!("{w} x {h} um is {} um², over {AREA_LIMIT_UM2} um²", edge.area() / 1_000_000))
}


fn build_writes_views() -> Result<(), String> {
    let out = scratch("cmamp-views");
    let run = harness::run_build(&root().join("designs/cmamp.toml"), &out);
    ensure(run.status.success(), || format!("furl build failed: {}", String::from_utf8_lossy(&run.stderr)))?;
    for view in ["gds/furl_cm_opamp.gds", "spice/furl_cm_opamp.spice", "lef/furl_cm_opamp.lef"] {
        ensure(out.join(view).is_file(), || format!("{view} not written"))?;
    }
    let spice = std::fs::read_to_string(out.join("spice/furl_cm_opamp.spice")).map_err(|e| e.to_string())?;
    ensure(spice == committed()?.netlist(), || "the written schematic is not the layout's device list".into())
}

fn bad(name: &str, from: &str, to: &str, field: &str) -> Result<(), String> {
    harness::bad_description("designs/cmamp.toml", &format!("cmamp-bad-{name}"), from, to, field)
}

/// With the kit's nominal 2 fF/um² and 0.15 um of dw, four MiM units of 24.8 um come to 4.98 pF and of 24.9 um
/// to 5.02 pF, against the 5 pF allowed on vcm.
fn comp(side: f64, units: i64, accepted: bool) -> Result<(), String> {
    let text: String = description()
        .lines()
        .map(|l| if l.starts_with("comp = ") { format!("comp = {{ side = {side}, units = {units} }}\n") } else { format!("{l}\n") })
        .collect();
    ensure(text.contains(&format!("side = {side}")), || "the description holds no comp line".into())?;
    let parsed = cmamp::parse("comp.toml", &text);
    ensure(parsed.is_ok() == accepted, || format!("{units} units of {side} um: {parsed:?}"))?;
    if let Err(e) = parsed {
        ensure(e.to_string().contains("cm_opamp.comp"), || format!("the error names no field: {e}"))?;
    }
    Ok(())
}
