mod harness;

use harness::{ensure, scratch};

use furl::calibrate::{self, read_values, value, Job};
use furl::cell::{Cell, PinUse};
use furl::cells::hpf;
use furl::geom::Rect;
use furl::size::{self, Calibration};
use furl::tech::sky130::Layer;
use furl::write::xschem::{self, Direction, Symbol};
use std::path::{Path, PathBuf};
use std::process::Command;

const CASES: &[harness::Case] = &[
    ("xschem_symbol_pins_are_the_ports", symbol_pins_are_the_ports),
    ("xschem_testbench_fc_against_ac_bench", testbench_fc_against_ac_bench),
    ("xschem_other_cell_other_pins", other_cell_other_pins),
    ("xschem_writer_refuses_incomplete_directions", writer_refuses_incomplete_directions),
    ("xschem_missing_symbol_refused", missing_symbol_refused),
    ("xschem_garbled_symbol_refused", garbled_symbol_refused),
];

fn main() {
    harness::main(CASES);
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// The pins of the high-pass as the architecture's pin table gives them.
const HPF_PINS: [(&str, Direction); 7] = [
    ("in", Direction::Input),
    ("out", Direction::Output),
    ("ref", Direction::Output),
    ("vcm", Direction::Input),
    ("ibias", Direction::Input),
    ("vdd", Direction::Inout),
    ("vss", Direction::Inout),
];

fn hpf_cell() -> Result<Cell, String> {
    let desc = hpf::load(&root().join("designs/hpf.toml")).map_err(|e| e.to_string())?;
    let cal = Calibration::load(&desc.calibration).map_err(|e| e.to_string())?;
    Ok(size::size(&desc, &cal).map_err(|e| e.to_string())?.hpf.layout())
}

fn pins_of(symbol: &Symbol) -> Vec<(String, Direction)> {
    symbol.pins.iter().map(|p| (p.name.clone(), p.direction)).collect()
}

fn owned(pins: &[(&str, Direction)]) -> Vec<(String, Direction)> {
    pins.iter().map(|(n, d)| (n.to_string(), *d)).collect()
}

/// Netlists `schematic` with xschem from `dir`, with a HOME of its own there, and gives the netlist. A
/// symbol that xschem could not find, a failed run or a missing netlist is an error.
fn netlist(dir: &Path, rcfile: &Path, schematic: &Path) -> Result<String, String> {
    let home = dir.join("home");
    let out = dir.join("netlist");
    for folder in [home.join(".xschem"), out.clone()] {
        std::fs::create_dir_all(&folder).map_err(|e| format!("can't make {}: {e}", folder.display()))?;
    }
    let log = dir.join("xschem.log");
    let status = Command::new("xschem")
        .env("HOME", &home)
        .arg("-l")
        .arg(&log)
        .arg("--rcfile")
        .arg(rcfile)
        .args(["-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o"])
        .arg(&out)
        .arg(schematic)
        .current_dir(dir)
        .output()
        .map_err(|e| format!("can't run xschem: {e}"))?
        .status;
    let stem = schematic.file_stem().and_then(|s| s.to_str()).ok_or("the schematic has no name")?;
    let text = std::fs::read_to_string(out.join(format!("{stem}.spice")));
    if let Some(line) = text.as_ref().ok().and_then(|t| t.lines().find(|l| l.contains("IS MISSING"))) {
        return Err(format!("xschem: {}", line.trim_start_matches('*').trim()));
    }
    if !status.success() {
        let log = std::fs::read_to_string(&log).unwrap_or_default();
        let errors: Vec<&str> = log.lines().filter(|l| l.starts_with("Error")).collect();
        return Err(format!("xschem exited with {status}: {}", errors.join("; ")));
    }
    text.map_err(|e| format!("xschem wrote no netlist of {stem}: {e}"))
}

/// The nets of the instance line that starts with `name`, without the subcircuit's name.
fn instance_nets(netlist: &str, name: &str, cell: &str) -> Result<Vec<String>, String> {
    let line = netlist.lines().find(|l| l.split_whitespace().next() == Some(name)).ok_or(format!("no instance {name} in the netlist"))?;
    let mut words: Vec<String> = line.split_whitespace().skip(1).map(str::to_string).collect();
    ensure(words.last().map(String::as_str) == Some(cell), || format!("'{line}' does not end in {cell}"))?;
    words.pop();
    Ok(words)
}

/// The committed symbol and the one the writer makes from the sized cell both hold the cell's ports, in
/// order, with the directions of the pin table.
fn symbol_pins_are_the_ports() -> Result<(), String> {
    let cell = hpf_cell()?;
    let ports = cell.ports();
    ensure(ports == HPF_PINS.map(|p| p.0), || format!("the cell's ports are {ports:?}"))?;

    let text = xschem::symbol(&cell, &hpf::directions()).map_err(|e| e.to_string())?;
    let first = text.lines().next().unwrap_or_default();
    ensure(first.starts_with("v {xschem version=") && first.contains("written by furl build"), || format!("first line '{first}'"))?;
    let written = xschem::parse(&text).map_err(|e| e.to_string())?;
    let committed = xschem::read(&root().join("xschem/furl_hpf.sym")).map_err(|e| e.to_string())?;
    for (what, symbol) in [("written", &written), ("committed", &committed)] {
        ensure(pins_of(symbol) == owned(&HPF_PINS), || format!("{what} symbol pins {:?}", pins_of(symbol)))?;
        ensure(symbol.kind == "subcircuit", || format!("{what} symbol type {}", symbol.kind))?;
        ensure(symbol.format == "@name @pinlist furl_hpf", || format!("{what} symbol format '{}'", symbol.format))?;
    }
    Ok(())
}

/// The committed testbench, netlisted by xschem beside the committed symbol and run at tt 27 C on the
/// schematic's subcircuit, against `benches/hpf/ac.sp` on the same subcircuit, models and temperature.
fn testbench_fc_against_ac_bench() -> Result<(), String> {
    let cell = hpf_cell()?;
    let subcircuit = furl::write::spice::subcircuit(&cell);
    let dir = scratch("xschem-testbench");

    // the xschem folder and the subcircuit where the testbench looks for it
    let folder = dir.join("xschem");
    let spice = dir.join("build/spice");
    for f in [&folder, &spice] {
        std::fs::create_dir_all(f).map_err(|e| e.to_string())?;
    }
    for name in ["furl_hpf.sym", "furl_hpf_tb.sch", "xschemrc"] {
        std::fs::copy(root().join("xschem").join(name), folder.join(name)).map_err(|e| format!("{name}: {e}"))?;
    }
    std::fs::write(spice.join("furl_hpf.spice"), &subcircuit).map_err(|e| e.to_string())?;
    xschem::read(&folder.join("furl_hpf.sym")).map_err(|e| e.to_string())?;
    let text = netlist(&dir, &folder.join("xschemrc"), &folder.join("furl_hpf_tb.sch"))?;

    // the instance carries the ports in order, with vss on ground
    let nets = instance_nets(&text, "xdut", "furl_hpf")?;
    let wanted: Vec<String> = cell.ports().iter().map(|p| if p == "vss" { "GND".to_string() } else { p.clone() }).collect();
    ensure(nets == wanted, || format!("xdut nets {nets:?}, not {wanted:?}"))?;
    let include = format!(".include {}", spice.canonicalize().map_err(|e| e.to_string())?.join("furl_hpf.spice").display());
    ensure(text.lines().any(|l| l.trim() == include), || format!("the netlist has no '{include}'"))?;
    for rule in [".option abstol=1e-16 gmin=1e-16", "set num_threads=1", ".temp 27", "sky130.lib.spice tt"] {
        ensure(text.contains(rule), || format!("the netlist has no '{rule}'"))?;
    }

    // the ac bench as the sign-off runs it, on the same subcircuit
    let bench = std::fs::read_to_string(root().join("benches/hpf/ac.sp")).map_err(|e| e.to_string())?;
    let (title, body) = bench.split_once('\n').ok_or("the ac deck has no title line")?;
    let kit = furl::tech::Kit::open("sky130A").map_err(|e| e.to_string())?;
    let deck = format!("{title}\n{}\n.include furl_hpf.spice\n.temp 27\n{}", calibrate::models(&kit, "tt"), body.replace("{vdd}", "1.8"));
    let bench_dir = dir.join("ac");
    std::fs::create_dir_all(&bench_dir).map_err(|e| e.to_string())?;
    std::fs::write(bench_dir.join("furl_hpf.spice"), &subcircuit).map_err(|e| e.to_string())?;

    let jobs = [Job { folder: dir.join("tb"), deck: text }, Job { folder: bench_dir, deck }];
    let mut logs = calibrate::run(&jobs, 2).into_iter();
    let mut figures = || -> Result<(f64, f64), String> {
        let log = logs.next().ok_or("a run is missing")?.map_err(|e| e.to_string())?;
        let values = read_values(&log);
        Ok((value(&values, "fc_hz").map_err(|e| e.to_string())?, value(&values, "gain_db").map_err(|e| e.to_string())?))
    };
    let (fc, gain) = figures()?;
    let (bench_fc, bench_gain) = figures()?;
    let error = fc / bench_fc - 1.0;
    println!("        fc {fc:.5} Hz against {bench_fc:.5} Hz ({:+.3} %), gain at 100 Hz {gain:.5} dB against {bench_gain:.5} dB", error * 100.0);
    ensure(error.abs() <= 0.01, || format!("fc {fc} Hz against the ac bench's {bench_fc} Hz, {:+.2} % past ±1 %", error * 100.0))
}

/// A cell made up for the case, with a pin drawn twice, supplies of both kinds and every direction.
fn probe_cell() -> Result<Cell, String> {
    let mut cell = Cell::new("furl_probe");
    let pins = [
        ("clk", Layer::Met1, PinUse::Signal),
        ("d", Layer::Met2, PinUse::Signal),
        ("q", Layer::Met1, PinUse::Signal),
        ("vdd", Layer::Met1, PinUse::Power),
        ("bus", Layer::Met3, PinUse::Signal),
        ("d", Layer::Met3, PinUse::Signal),
        ("qb", Layer::Met2, PinUse::Signal),
        ("vss", Layer::Met1, PinUse::Ground),
        ("vssa", Layer::Met2, PinUse::Ground),
    ];
    for (i, (name, layer, use_)) in pins.into_iter().enumerate() {
        let x = 1000 * i as i64;
        let rect = Rect::new(x, 0, x + 500, 500).map_err(|e| e.to_string())?;
        cell.add(layer, rect);
        cell.pin(name, layer, rect, use_);
    }
    Ok(cell)
}

const PROBE_DIRECTIONS: [(&str, Direction); 5] =
    [("clk", Direction::Input), ("d", Direction::Input), ("q", Direction::Output), ("bus", Direction::Inout), ("qb", Direction::Output)];

/// The writer on a cell with other pins gives those pins, each at its own place on the grid, and xschem
/// instantiates them in port order.
fn other_cell_other_pins() -> Result<(), String> {
    let cell = probe_cell()?;
    let text = xschem::symbol(&cell, &PROBE_DIRECTIONS).map_err(|e| e.to_string())?;
    let symbol = xschem::parse(&text).map_err(|e| e.to_string())?;
    let wanted = owned(&[
        ("clk", Direction::Input),
        ("d", Direction::Input),
        ("q", Direction::Output),
        ("vdd", Direction::Inout),
        ("bus", Direction::Inout),
        ("qb", Direction::Output),
        ("vss", Direction::Inout),
        ("vssa", Direction::Inout),
    ]);
    ensure(pins_of(&symbol) == wanted, || format!("pins {:?}", pins_of(&symbol)))?;
    ensure(symbol.format == "@name @pinlist furl_probe", || format!("format '{}'", symbol.format))?;
    for (i, a) in symbol.pins.iter().enumerate() {
        ensure(a.x % 10.0 == 0.0 && a.y % 10.0 == 0.0, || format!("pin {} at ({}, {}) is off the 10 grid", a.name, a.x, a.y))?;
        for b in &symbol.pins[i + 1..] {
            ensure((a.x, a.y) != (b.x, b.y), || format!("pins {} and {} share ({}, {})", a.name, b.name, a.x, a.y))?;
        }
    }

    // a label on every pin, and a source on every input so that xschem finds no undriven net
    let dir = scratch("xschem-probe");
    std::fs::write(dir.join("furl_probe.sym"), &text).map_err(|e| e.to_string())?;
    let mut schematic = String::from("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n");
    schematic.push_str("C {furl_probe.sym} 0 0 0 0 {name=x1}\n");
    for (k, pin) in symbol.pins.iter().enumerate() {
        schematic.push_str(&format!("C {{devices/lab_pin.sym}} {} {} 0 0 {{name=p{k} lab=n_{}}}\n", pin.x, pin.y, pin.name));
        if pin.direction == Direction::Input {
            let x = -400 - 100 * k as i64;
            schematic.push_str(&format!("C {{devices/vsource.sym}} {x} -300 0 0 {{name=V{k} value=0}}\n"));
            schematic.push_str(&format!("C {{devices/lab_pin.sym}} {x} -330 0 0 {{name=s{k} lab=n_{}}}\n", pin.name));
            schematic.push_str(&format!("C {{devices/gnd.sym}} {x} -270 0 0 {{name=g{k} lab=GND}}\n"));
        }
    }
    std::fs::write(dir.join("probe.sch"), schematic).map_err(|e| e.to_string())?;
    let rcfile = Path::new(&std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set")?).join("sky130A/libs.tech/xschem/xschemrc");
    let text = netlist(&dir, &rcfile, &dir.join("probe.sch"))?;
    let nets = instance_nets(&text, "x1", "furl_probe")?;
    let wanted: Vec<String> = cell.ports().iter().map(|p| format!("n_{p}")).collect();
    ensure(nets == wanted, || format!("x1 nets {nets:?}, not {wanted:?}"))
}

/// A signal port without a direction, a direction for a port that the cell lacks, a direction on a
/// supply, a name that xschem can't hold unquoted and a cell without pins are each refused.
fn writer_refuses_incomplete_directions() -> Result<(), String> {
    let cell = probe_cell()?;
    let refused = |what: &str, cell: &Cell, directions: &[(&str, Direction)], says: &str| -> Result<(), String> {
        match xschem::symbol(cell, directions) {
            Ok(_) => Err(format!("{what}: written")),
            Err(e) => ensure(e.to_string().contains(says), || format!("{what}: '{e}' does not say '{says}'")),
        }
    };
    refused("no direction for qb", &cell, &PROBE_DIRECTIONS[..4], "'qb' has no direction")?;
    let mut extra = PROBE_DIRECTIONS.to_vec();
    extra.push(("reset", Direction::Input));
    refused("a direction for reset", &cell, &extra, "'reset', which is not a port")?;
    let mut supply = PROBE_DIRECTIONS.to_vec();
    supply.push(("vdd", Direction::Input));
    refused("a direction for vdd", &cell, &supply, "'vdd' is a supply port")?;
    let mut spaced = cell.clone();
    spaced.pins[0].name = "c k".into();
    let mut directions = PROBE_DIRECTIONS.to_vec();
    directions[0].0 = "c k";
    refused("a name with a space", &spaced, &directions, "'c k' is not a plain name")?;
    refused("no pins", &Cell::new("furl_empty"), &[], "has no pins")
}

fn missing_symbol_refused() -> Result<(), String> {
    let dir = scratch("xschem-missing");
    ensure(xschem::read(&dir.join("furl_hpf.sym")).is_err(), || "the reader took a missing file".into())?;

    // the testbench without its symbol
    let folder = dir.join("xschem");
    std::fs::create_dir_all(&folder).map_err(|e| e.to_string())?;
    for name in ["furl_hpf_tb.sch", "xschemrc"] {
        std::fs::copy(root().join("xschem").join(name), folder.join(name)).map_err(|e| format!("{name}: {e}"))?;
    }
    match netlist(&dir, &folder.join("xschemrc"), &folder.join("furl_hpf_tb.sch")) {
        Ok(_) => Err("the testbench netlisted without its symbol".into()),
        Err(e) => {
            println!("        {e}");
            Ok(())
        }
    }
}

/// Each way of garbling the written symbol is refused, and the symbol as written is read.
fn garbled_symbol_refused() -> Result<(), String> {
    let text = xschem::symbol(&hpf_cell()?, &hpf::directions()).map_err(|e| e.to_string())?;
    xschem::parse(&text).map_err(|e| format!("as written: {e}"))?;
    let pin = "B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=in}";
    ensure(text.contains(pin), || format!("the symbol has no '{pin}'"))?;
    let cut = text.find("{name=out").ok_or("no out pin")? + 4;
    let garbled = [
        ("cut inside a record", text[..cut].to_string(), "'B' record is not closed"),
        ("empty", String::new(), "does not start with xschem's version record"),
        ("no version record", text.lines().skip(1).collect::<Vec<_>>().join("\n"), "does not start with xschem's version record"),
        ("no K record", text.replace("K {type=subcircuit", "G {type=subcircuit"), "no K record"),
        ("no format", text.replace("format=\"@name @pinlist furl_hpf\"\n", ""), "has no format"),
        ("a pin without dir", text.replace(pin, "B 5 -102.5 -2.5 -97.5 2.5 {name=in}"), "pin 'in' has no dir"),
        ("a pin without name", text.replace(pin, "B 5 -102.5 -2.5 -97.5 2.5 {dir=in}"), "a pin without a name"),
        ("a pin with another dir", text.replace(pin, "B 5 -102.5 -2.5 -97.5 2.5 {name=in dir=sideways}"), "has dir 'sideways'"),
        ("a pin twice", text.replace(pin, &format!("{pin}\n{pin}")), "pin 'in' twice"),
        ("a pin short of a corner", text.replace(pin, "B 5 -102.5 -2.5 -97.5 {name=in dir=in}"), "has 4 fields, not 5"),
        ("a word for a number", text.replace(pin, "B 5 -102.5 -2.5 -97.5 two {name=in dir=in}"), "'two' is not a number"),
        ("an unknown record", text.replace(pin, &format!("Q 1 2 {{}}\n{pin}")), "'Q' is not a record"),
        ("words after a record", text.replace(pin, &format!("{pin} stray")), "after the end of a record"),
        ("an open quote", text.replace("template=\"name=x1\"", "template=\"name=x1"), "'template' is not closed"),
        ("an open brace", text.replace("{name=in dir=in}", "{name=in dir=in"), "is not closed"),
    ];
    for (what, garbled, says) in &garbled {
        match xschem::parse(garbled) {
            Ok(symbol) => return Err(format!("{what}: read, with pins {:?}", pins_of(&symbol))),
            Err(e) => ensure(e.to_string().contains(says), || format!("{what}: '{e}' does not say '{says}'"))?,
        }
    }

    // through the file reader, which names the file
    let dir = scratch("xschem-garbled");
    let path = dir.join("furl_hpf.sym");
    std::fs::write(&path, &garbled[0].1).map_err(|e| e.to_string())?;
    match xschem::read(&path) {
        Ok(_) => Err("the reader took a cut file".into()),
        Err(e) => ensure(e.to_string().contains(&path.display().to_string()), || format!("'{e}' does not name the file")),
    }
}
