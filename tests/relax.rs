mod harness;

use furl::calibrate::{self, Job};
use furl::cell::{Cell, Direction, PinUse};
use furl::cells::relax::{self, Relax, COLUMNS, COLUMN_PITCH};
use furl::clock::{self, Periods, Table};
use furl::tech::Layer;
use harness::{ensure, scratch};
use std::collections::BTreeSet;
use std::path::PathBuf;
use std::process::Command;

const CASES: &[harness::Case] = &[
    ("relax_device_count", relax_device_count),
    ("relax_devices_as_study", relax_devices_as_study),
    ("relax_dummies_on_rails", relax_dummies_on_rails),
    ("relax_pins_at_edge", relax_pins_at_edge),
    ("relax_columns_apart", relax_columns_apart),
    ("relax_build_writes_views", relax_build_writes_views),
    ("relax_bad_mim_over", || bad("mim30005", "mim_side = 21.0", "mim_side = 30.005", "relax.mim_side")),
    ("relax_bad_mim_under", || bad("mim1995", "mim_side = 21.0", "mim_side = 1.995", "relax.mim_side")),
    ("relax_bad_switch_length", || bad("l0145", "switch_n = { w = 1.0, l = 0.5 }", "switch_n = { w = 1.0, l = 0.145 }", "relax.switch_n.l")),
    ("relax_bad_mirror_width", || bad("w2003", "mirror_p = { w = 4.0, l = 8.0 }", "mirror_p = { w = 4.003, l = 8.0 }", "relax.mirror_p.w")),
    ("relax_bad_name", || bad("name", "name = \"furl_relax_osc\"", "name = \"relax_osc\"", "relax.name")),
    ("relax_bad_unknown_field", || bad("field", "mim_side = 21.0", "mim_side = 21.0\nmim_rows = 2", "mim_rows")),
    ("relax_bad_missing_field", || bad("missing", "mim_side = 21.0\n", "", "mim_side")),
    ("relax_bad_kit", || bad("kit", "kit = \"sky130A\"", "kit = \"nokit\"", "kit")),
    ("relax_clock_square_wave", relax_clock_square_wave),
    ("relax_clock_edges_limit", relax_clock_edges_limit),
    ("relax_clock_edges_after_settling", relax_clock_edges_after_settling),
    ("relax_clock_quiet_limit", relax_clock_quiet_limit),
    ("relax_clock_wrong_sense", relax_clock_wrong_sense),
    ("relax_clock_refuses_garble", relax_clock_refuses_garble),
    ("relax_clock_periods_refuse_garble", relax_clock_periods_refuse_garble),
    ("relax_startup_rise_first", || startup_order(true)),
    ("relax_startup_fall_first", || startup_order(false)),
    ("relax_startup_settling_limit", relax_startup_settling_limit),
    ("relax_startup_needs_a_period", relax_startup_needs_a_period),
    ("relax_clock_command", relax_clock_command),
    ("relax_clock_command_edges_limit", relax_clock_command_edges_limit),
    ("relax_clock_command_refuses_missing", relax_clock_command_refuses_missing),
    ("relax_osc_schematic_against_study", relax_osc_schematic_against_study),
    ("relax_row_gate_reach", relax_row_gate_reach),
];

fn main() {
    harness::main(CASES);
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}


fn committed() -> Result<Relax, String> {
    relax::load(&root().join("designs/relax.toml")).map_err(|e| e.to_string())
}

/// Device lines of the study's subcircuit, as `studies/relax_osc.sp` gives them.
fn study_lines() -> Result<BTreeSet<String>, String> {
    let text = std::fs::read_to_string(root().join("studies/relax_osc.sp")).map_err(|e| e.to_string())?;
    let start = text.find(".subckt furl_relax_osc ibias clk vdd vss").ok_or("the study holds no furl_relax_osc")?;
    let end = text[start..].find(".ends furl_relax_osc").ok_or("the study's subcircuit has no end")? + start;
    Ok(text[start..end].lines().filter(|l| l.starts_with('X')).map(|l| l.trim().to_string()).collect())
}

fn device_lines(netlist: &str) -> Vec<String> {
    netlist.lines().filter(|l| l.starts_with('X')).map(str::to_string).collect()
}

// the generator against the study's subcircuit

fn relax_device_count() -> Result<(), String> {
    let netlist = committed()?.netlist();
    let lines = device_lines(&netlist);
    let count = |model: &str, w: &str, l: &str| {
        lines.iter().filter(|d| !d.contains("_dummy_") && d.contains(model) && d.contains(&format!(" w={w} l={l} "))).count()
    };
    let counts = [
        count("nfet_01v8", "2", "8"),
        count("pfet_01v8", "4", "8"),
        count("nfet_01v8", "1", "0.5"),
        count("pfet_01v8", "1", "0.5"),
    ];
    ensure(counts == [8, 16, 17, 7], || format!("units of each kind {counts:?}, the study has [8, 16, 17, 7]"))?;
    let mims = lines.iter().filter(|d| d.contains("cap_mim_m3_1")).count();
    ensure(mims == 1, || format!("{mims} MiM devices"))?;
    let dummies = lines.iter().filter(|d| d.contains("_dummy_")).count();
    ensure(dummies == 8, || format!("{dummies} dummies, two to a row"))?;
    ensure(lines.len() == 48 + 1 + 8, || format!("{} device lines", lines.len()))
}

fn relax_devices_as_study() -> Result<(), String> {
    let netlist = committed()?.netlist();
    let drawn: BTreeSet<String> = device_lines(&netlist).into_iter().filter(|d| !d.contains("_dummy_")).collect();
    let study = study_lines()?;
    ensure(study.len() == 49, || format!("the study's subcircuit holds {} devices", study.len()))?;
    let missing: Vec<&String> = study.difference(&drawn).collect();
    let extra: Vec<&String> = drawn.difference(&study).collect();
    ensure(missing.is_empty() && extra.is_empty(), || format!("not drawn: {missing:?}; not in the study: {extra:?}"))?;
    let nets = |lines: &BTreeSet<String>| -> BTreeSet<String> {
        lines.iter().flat_map(|l| l.split_whitespace().skip(1).take_while(|w| !w.starts_with("sky130")).map(str::to_string).collect::<Vec<_>>()).collect()
    };
    ensure(nets(&drawn) == nets(&study), || "the nets differ".into())?;
    ensure(netlist.lines().nth(1) == Some(".subckt furl_relax_osc ibias clk vdd vss"), || format!("ports: {:?}", netlist.lines().nth(1)))
}

fn relax_dummies_on_rails() -> Result<(), String> {
    for line in device_lines(&committed()?.netlist()).iter().filter(|d| d.contains("_dummy_")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let rail = if words[5].contains("nfet") { "vss" } else { "vdd" };
        ensure(words[1..5].iter().all(|w| *w == rail), || format!("a dummy off its rail: {line}"))?;
    }
    Ok(())
}

fn relax_pins_at_edge() -> Result<(), String> {
    let cell: Cell = committed()?.layout();
    let edge = cell.bbox().ok_or("the layout is empty")?;
    ensure(cell.ports() == ["ibias", "clk", "vdd", "vss"], || format!("ports {:?}", cell.ports()))?;
    harness::edge_pins(&cell)?;
    for pin in &cell.pins {
        ensure(pin.layer == Layer::Met4, || format!("{} is on {:?}", pin.name, pin.layer))?;
        let at_bottom = pin.rect.y0 == edge.y0;
        let at_top = pin.rect.y1 == edge.y1;
        let wanted = matches!(pin.name.as_str(), "ibias" | "vss");
        ensure(if wanted { at_bottom } else { at_top }, || format!("{} at {:?} is off its edge of {edge:?}", pin.name, pin.rect))?;
        let use_ = match pin.name.as_str() {
            "vdd" => PinUse::Power,
            "vss" => PinUse::Ground,
            _ => PinUse::Signal,
        };
        ensure(pin.use_ == use_, || format!("{} is {:?}", pin.name, pin.use_))?;
        let direction = match pin.name.as_str() {
            "ibias" => Direction::Input,
            "clk" => Direction::Output,
            _ => Direction::Inout,
        };
        ensure(pin.direction == direction, || format!("{} is {:?}", pin.name, pin.direction))?;
    }
    Ok(())
}

fn relax_columns_apart() -> Result<(), String> {
    let r = committed()?;
    let blocks = r.blocks();
    let x_right = blocks.iter().map(|b| b.right()).max().ok_or("no rows")?;
    let columns = relax::columns(&blocks, x_right);
    ensure(columns.len() == COLUMNS.len(), || format!("{} columns for {} nets", columns.len(), COLUMNS.len()))?;
    let mut xs: Vec<(i64, &str)> = columns.iter().map(|(n, x)| (*x, *n)).collect();
    xs.sort();
    for pair in xs.windows(2) {
        ensure(pair[1].0 - pair[0].0 >= COLUMN_PITCH, || format!("{} and {} are {} nm apart", pair[0].1, pair[1].1, pair[1].0 - pair[0].0))?;
    }
    let last: Vec<&str> = xs.iter().rev().take(3).map(|(_, n)| *n).collect();
    ensure(last == ["vss", "vdd", "ramp"], || format!("the last columns are {last:?}"))?;
    ensure(xs[xs.len() - 3].0 > x_right, || "ramp is not right of the rows".into())
}


fn relax_build_writes_views() -> Result<(), String> {
    let out = scratch("relax-views");
    let run = harness::run_build(&root().join("designs/relax.toml"), &out);
    ensure(run.status.success(), || format!("furl build failed: {}", String::from_utf8_lossy(&run.stderr)))?;
    for view in ["gds/furl_relax_osc.gds", "spice/furl_relax_osc.spice", "lef/furl_relax_osc.lef"] {
        ensure(out.join(view).is_file(), || format!("{view} not written"))?;
    }
    let spice = std::fs::read_to_string(out.join("spice/furl_relax_osc.spice")).map_err(|e| e.to_string())?;
    ensure(spice == committed()?.netlist(), || "the written schematic is not the layout's device list".into())
}

fn bad(name: &str, from: &str, to: &str, field: &str) -> Result<(), String> {
    harness::bad_description("designs/relax.toml", &format!("relax-bad-{name}"), from, to, field)
}

// the bench's figures on drawn waveforms

const VDD: f64 = 1.8;
const STEP: f64 = 0.1e-6;

/// A drawn oscillator: edges of clk (time, rising) of 1 us each, a supply ramp, 20 nA of quiet supply current
/// with a 100 fC pulse after every edge, 10 nA into the bias pin, and a ramp on each half period that waits
/// 3 us at 0 V and then climbs to `peaks[k]`.
struct Drawn {
    edges: Vec<(f64, bool)>,
    supply_ramp: f64,
    peaks: Vec<f64>,
    end: f64,
    ivdd_sign: f64,
    ibias_sign: f64,
}

impl Drawn {
    /// Rising edges at 30 us and every 100 us after it, falling edges half way between.
    fn regular(rises: usize, end: f64) -> Drawn {
        let mut edges = Vec::new();
        for k in 0..rises {
            let t = 30e-6 + k as f64 * 100e-6;
            edges.push((t, true));
            edges.push((t + 50e-6, false));
        }
        let peaks = vec![0.5; edges.len()];
        Drawn { edges, supply_ramp: 10e-6, peaks, end, ivdd_sign: -1.0, ibias_sign: 1.0 }
    }

    fn clk(&self, t: f64) -> f64 {
        let mut level = 0.0;
        for &(at, rising) in &self.edges {
            let f = ((t - at) / 1e-6).clamp(0.0, 1.0);
            if t >= at {
                level = if rising { f * VDD } else { (1.0 - f) * VDD };
            }
        }
        level
    }

    fn vdd(&self, t: f64) -> f64 {
        VDD * (t / self.supply_ramp).min(1.0)
    }

    fn ivdd(&self, t: f64) -> f64 {
        let pulses: f64 = self
            .edges
            .iter()
            .map(|&(at, _)| {
                let x = t - at - 1e-6;
                if x <= 0.0 || x >= 1.1e-6 {
                    0.0
                } else {
                    (x / 0.1e-6).min(1.0).min((1.1e-6 - x) / 0.1e-6)
                }
            })
            .sum();
        self.ivdd_sign * (20e-9 + 100e-9 * pulses)
    }

    fn ramp(&self, t: f64) -> f64 {
        let Some(k) = self.edges.iter().rposition(|&(at, _)| at <= t) else { return 0.0 };
        let at = self.edges[k].0 + 3e-6;
        let next = self.edges.get(k + 1).map_or(at + 47e-6, |e| e.0);
        if t <= at {
            0.0
        } else {
            self.peaks[k] * ((t - at) / (next - at)).min(1.0)
        }
    }

    fn table(&self) -> String {
        let mut text = String::from(" time v(clk) v(vdd) i(vvdd) i(vbias) v(xdut.ramp)\n");
        let steps = (self.end / STEP).round() as usize;
        for k in 1..=steps {
            let t = k as f64 * STEP;
            text.push_str(&format!(
                " {t:.10e} {:.10e} {:.10e} {:.10e} {:.10e} {:.10e}\n",
                self.clk(t),
                self.vdd(t),
                self.ivdd(t),
                self.ibias_sign * 10e-9,
                self.ramp(t)
            ));
        }
        text
    }

    fn osc(&self, start: usize, count: usize) -> Result<clock::Osc, String> {
        clock::osc(&Table::parse(&self.table())?, Periods { start, count })
    }
}

fn close(what: &str, value: f64, wanted: f64, within: f64) -> Result<(), String> {
    ensure((value - wanted).abs() <= within, || format!("{what} is {value}, {wanted} wanted"))
}

fn relax_clock_square_wave() -> Result<(), String> {
    let f = Drawn::regular(6, 600e-6).osc(2, 2)?;
    close("freq_khz", f.freq_khz, 10.0, 1e-6)?;
    close("ivdd_na", f.ivdd_na, 22.0, 1e-6)?;
    close("ibias_na", f.ibias_na, 10.0, 1e-6)?;
    close("itotal_na", f.itotal_na, 32.0, 1e-6)?;
    close("qvdd_fc", f.qvdd_fc, 2200.0, 1e-3)?;
    close("iquiet_na", f.iquiet_na, 20.0, 1e-6)?;
    close("qswitch_fc", f.qswitch_fc, 200.0, 1e-3)
}

fn relax_clock_edges_limit() -> Result<(), String> {
    // five rising edges serve edge 2 and two periods; the fifth crosses half the supply at 430.5 us
    Drawn::regular(5, 440e-6).osc(2, 2).map_err(|e| format!("five edges refused: {e}"))?;
    ensure(Drawn::regular(5, 430e-6).osc(2, 2).is_err(), || "four edges passed".into())?;
    ensure(Drawn::regular(6, 600e-6).osc(3, 2).is_ok() && Drawn::regular(6, 600e-6).osc(4, 2).is_err(), || "start not counted in edges".into())
}

fn relax_clock_edges_after_settling() -> Result<(), String> {
    // a supply ramp of 60 us puts the first rise (30 us) before the supply settles, so it is not counted
    let mut early = Drawn::regular(6, 600e-6);
    early.supply_ramp = 60e-6;
    let f = early.osc(1, 2)?;
    let late = Drawn::regular(6, 600e-6).osc(2, 2)?;
    ensure(f == late, || format!("the rise before settling was counted: {f:?} against {late:?}"))
}

fn relax_clock_quiet_limit() -> Result<(), String> {
    // two periods from 230 us hold four ramps (edges 4 to 7); one that stops just under 0.3 V leaves three
    let mut reaching = Drawn::regular(6, 600e-6);
    reaching.peaks[5] = 0.301;
    reaching.peaks[6] = 0.301;
    let f = reaching.osc(2, 2).map_err(|e| format!("ramps just over 0.3 V refused: {e}"))?;
    close("iquiet_na", f.iquiet_na, 20.0, 1e-6)?;
    let mut one = Drawn::regular(6, 600e-6);
    one.peaks[5] = 0.299;
    let f = one.osc(2, 2).map_err(|e| format!("three quiet windows refused: {e}"))?;
    close("iquiet_na", f.iquiet_na, 20.0, 1e-6)?;
    let mut two = Drawn::regular(6, 600e-6);
    two.peaks[5] = 0.299;
    two.peaks[6] = 0.299;
    ensure(two.osc(2, 2).is_err(), || "two quiet windows passed".into())
}

fn relax_clock_wrong_sense() -> Result<(), String> {
    let mut supply = Drawn::regular(6, 600e-6);
    supply.ivdd_sign = 1.0;
    ensure(supply.osc(2, 2).is_err(), || "a supply that takes charge passed".into())?;
    let mut bias = Drawn::regular(6, 600e-6);
    bias.ibias_sign = -1.0;
    ensure(bias.osc(2, 2).is_err(), || "a bias pin that gives charge passed".into())
}

fn relax_clock_refuses_garble() -> Result<(), String> {
    let good = Drawn::regular(6, 600e-6).table();
    let lines: Vec<&str> = good.lines().collect();
    let with_row = |row: &str| -> String { [&[lines[0], row][..], &lines[2..]].concat().join("\n") };
    let first: Vec<&str> = lines[1].split_whitespace().collect();
    let cases = [
        ("nothing", String::new()),
        ("no time column", good.replacen(" time", " when", 1)),
        ("text in a row", with_row(&format!("{} x{}", first[0], first[1..].join(" ")))),
        ("a short row", with_row(&first[..4].join(" "))),
        ("a nan", with_row(&format!("{} nan {}", first[0], first[2..].join(" ")))),
        ("time running back", [&[lines[0], lines[2], lines[1]][..], &lines[3..]].concat().join("\n")),
        ("one row", lines[..2].join("\n")),
    ];
    for (what, text) in cases {
        ensure(Table::parse(&text).is_err(), || format!("a table with {what} was read"))?;
    }
    let table = Table::parse(&good)?;
    let without_ramp = Table { names: table.names.iter().map(|n| n.replace("v(xdut.ramp)", "v(other)")).collect(), rows: table.rows.clone() };
    ensure(clock::osc(&without_ramp, Periods { start: 2, count: 2 }).is_err(), || "a table without the ramp passed".into())?;
    let flat = Table { names: table.names.clone(), rows: table.rows.iter().map(|r| vec![r[0], r[1], 0.0, r[3], r[4], r[5]]).collect() };
    ensure(clock::osc(&flat, Periods { start: 2, count: 2 }).is_err(), || "a dead supply passed".into())
}

fn relax_clock_periods_refuse_garble() -> Result<(), String> {
    ensure(Periods::parse("start 2 count 2\n")? == Periods { start: 2, count: 2 }, || "the deck's line misread".into())?;
    for text in ["", "start 2", "start 2 count 0", "start x count 2", "count 2 start 2", "start 2 count 2 more", "start -1 count 2"] {
        ensure(Periods::parse(text).is_err(), || format!("'{text}' was read"))?;
    }
    Ok(())
}

fn startup_order(rise_first: bool) -> Result<(), String> {
    // the first edge after the supply settles crosses half the supply at 40.5 us, and the rises after it are
    // 100 us apart; falling first, clk rose at 5 us while the supply was still ramping
    let (mut edges, first_rise) = if rise_first { (vec![(40e-6, true), (90e-6, false)], 130e-6) } else { (vec![(5e-6, true), (40e-6, false)], 90e-6) };
    for k in 0..4 {
        let t = first_rise + k as f64 * 100e-6;
        edges.push((t, true));
        edges.push((t + 50e-6, false));
    }
    let mut drawn = Drawn::regular(0, 600e-6);
    drawn.peaks = vec![0.5; edges.len()];
    drawn.edges = edges;
    let periods = clock::startup(&Table::parse(&drawn.table())?)?;
    close("toggle_periods", periods, 40.5e-6 / 100e-6, 1e-9)
}

fn relax_startup_settling_limit() -> Result<(), String> {
    // the supply ramps over 100 us, so it is at 0.985 and 0.995 of its value at 98.5 and 99.5 us; a rise
    // crosses half the supply there and a fall 25.5 us later
    let toggle = |at: f64| -> Result<f64, String> {
        let mut drawn = Drawn::regular(5, 600e-6);
        drawn.supply_ramp = 100e-6;
        drawn.edges.retain(|e| e.0 > 110e-6);
        drawn.edges.insert(0, (at - 0.5e-6, true));
        drawn.edges.insert(1, (at + 25e-6, false));
        drawn.peaks = vec![0.5; drawn.edges.len()];
        clock::startup(&Table::parse(&drawn.table())?)
    };
    let before = toggle(98.5e-6)?;
    let after = toggle(99.5e-6)?;
    close("edge before settling", before, 124e-6 / 100e-6, 1e-9)?;
    close("edge after settling", after, 99.5e-6 / 100e-6, 1e-9)
}

fn relax_startup_needs_a_period() -> Result<(), String> {
    // the first edge is the rise at 30.5 us; the next rises cross at 130.5 and 230.5 us
    close("toggle_periods", clock::startup(&Table::parse(&Drawn::regular(3, 240e-6).table())?)?, 0.305, 1e-9)?;
    ensure(clock::startup(&Table::parse(&Drawn::regular(3, 230e-6).table())?).is_err(), || "one rise after the first edge passed".into())
}

fn clock_command(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_furl")).arg("clock").args(args).output().expect("furl runs")
}

fn relax_clock_command() -> Result<(), String> {
    let dir = scratch("relax-clock");
    std::fs::write(dir.join(clock::DATA), Drawn::regular(6, 600e-6).table()).map_err(|e| e.to_string())?;
    std::fs::write(dir.join(clock::PERIODS), "start 2 count 2\n").map_err(|e| e.to_string())?;
    let run = clock_command(&["osc", dir.to_str().ok_or("path")?]);
    let out = String::from_utf8_lossy(&run.stdout).to_string();
    ensure(run.status.success(), || format!("furl clock osc failed: {}", String::from_utf8_lossy(&run.stderr)))?;
    for name in ["freq_khz", "itotal_na", "ivdd_na", "ibias_na", "qvdd_fc", "iquiet_na", "qswitch_fc", "toggle_periods"] {
        let line = out.lines().find(|l| l.starts_with(&format!("{name} = "))).ok_or_else(|| format!("no {name} in {out}"))?;
        line[name.len() + 3..].parse::<f64>().map_err(|_| format!("unreadable: {line}"))?;
    }
    ensure(out.contains("freq_khz = 10.000000") && out.contains("toggle_periods = 0.305000"), || out.clone())?;

    // the osc deck gives the start-up figure too, so the startup bench is gone
    harness::refused("furl clock startup", &clock_command(&["startup", dir.to_str().ok_or("path")?]), "startup")
}

fn relax_clock_command_edges_limit() -> Result<(), String> {
    // the fifth rise, which closes the measured periods, crosses half the supply at 430.5 us
    let run_to = |end: f64| -> Result<std::process::Output, String> {
        let dir = scratch(&format!("relax-clock-edges-{}", (end * 1e6).round()));
        std::fs::write(dir.join(clock::DATA), Drawn::regular(5, end).table()).map_err(|e| e.to_string())?;
        std::fs::write(dir.join(clock::PERIODS), "start 2 count 2\n").map_err(|e| e.to_string())?;
        Ok(clock_command(&["osc", dir.to_str().ok_or("path")?]))
    };
    let run = run_to(440e-6)?;
    let out = String::from_utf8_lossy(&run.stdout).to_string();
    ensure(run.status.success(), || format!("five rises refused: {}", String::from_utf8_lossy(&run.stderr)))?;
    ensure(out.contains("freq_khz = 10.000000") && out.contains("toggle_periods = 0.305000"), || out.clone())?;
    harness::refused("furl clock osc", &run_to(430e-6)?, "clk rises 4 times")
}

fn relax_clock_command_refuses_missing() -> Result<(), String> {
    let dir = scratch("relax-clock-missing");
    harness::refused("furl clock osc", &clock_command(&["osc", dir.to_str().ok_or("path")?]), clock::DATA)?;
    std::fs::write(dir.join(clock::DATA), Drawn::regular(6, 600e-6).table()).map_err(|e| e.to_string())?;
    harness::refused("furl clock osc", &clock_command(&["osc", dir.to_str().ok_or("path")?]), clock::PERIODS)?;
    std::fs::write(dir.join(clock::PERIODS), "start 2 count\n").map_err(|e| e.to_string())?;
    harness::refused("furl clock osc", &clock_command(&["osc", dir.to_str().ok_or("path")?]), clock::PERIODS)?;
    harness::refused("furl clock", &clock_command(&["ring", dir.to_str().ok_or("path")?]), "ring")
}

// the bench on the generated schematic against the study

/// The osc bench at tt, 1.8 V, 27 C on the layout's own schematic. The study's figures at that point
/// (studies/relax_osc.rst, tables of frequency and current and of charge per period) come from ngspice's
/// measures and from a probe on each supply branch, which is a second simulation of each figure.
fn relax_osc_schematic_against_study() -> Result<(), String> {
    let deck = std::fs::read_to_string(root().join("benches/relax/osc.sp")).map_err(|e| e.to_string())?;
    let kit = furl::tech::Kit::open("sky130A").map_err(|e| e.to_string())?;
    let (title, body) = deck.split_once('\n').ok_or("the deck has no title")?;
    let deck = format!("{title}\n{}\n.include furl_relax_osc.spice\n.temp 27\n{}", calibrate::models(&kit, "tt"), body.replace("{vdd}", "1.8"));
    let dir = scratch("relax-osc-tt");
    std::fs::write(dir.join("furl_relax_osc.spice"), committed()?.netlist()).map_err(|e| e.to_string())?;
    calibrate::run(&[Job { folder: dir.clone(), deck }], 1).remove(0).map_err(|e| e.to_string())?;
    let table = Table::parse(&std::fs::read_to_string(dir.join(clock::DATA)).map_err(|e| e.to_string())?)?;

    // the deck halts the run at the rising edge that closes the measured periods, long before its 1.2 ms
    let end = table.rows.last().map_or(0.0, |r| r[0]);
    ensure(end < 0.6e-3, || format!("the run went on to {:.0} us", end * 1e6))?;
    let periods = Periods::parse(&std::fs::read_to_string(dir.join(clock::PERIODS)).map_err(|e| e.to_string())?)?;
    let f = clock::osc(&table, periods)?;
    println!("        tt 1.8 V 27 C: {:.3} kHz, {:.2} nA, {:.0} fC switching a period", f.freq_khz, f.itotal_na, f.qswitch_fc);
    close("freq_khz", f.freq_khz, 10.04, 0.05)?;
    close("itotal_na", f.itotal_na, 36.9, 0.5)?;
    // the study's figure is the supply's charge less its two static branches; ours takes the static draw from
    // the straight part of the ramp, where pbias has not quite recovered
    close("qswitch_fc", f.qswitch_fc, 613.0, 0.15 * 613.0)
}

// the rows' channel above

fn relax_row_gate_reach() -> Result<(), String> {
    use furl::prim::mos::{MosUnit, Polarity, Vt};
    use furl::prim::row::{self, Slot};
    let unit = MosUnit { polarity: Polarity::P, vt: Vt::Standard, w: 4000, l: 8000, fingers: 1 };
    let slots = |r: usize| -> Vec<Slot> {
        let mut s = vec![Slot::dummy(&format!("l{r}"), "vdd")];
        s.extend((0..3).map(|k| Slot::new(&format!("m{r}_{k}"), &format!("d{r}_{k}"), "g", "vdd")));
        s.push(Slot::dummy(&format!("r{r}"), "vdd"));
        s
    };
    let mut cell = Cell::new("alone");
    let alone = row::draw(&mut cell, &unit, &slots(0), "vdd", &Default::default());
    ensure(alone.above.is_none(), || "one gate net and no reach drew a channel above".into())?;
    let far = 60_000;
    let mut cell = Cell::new("reached");
    let reached = row::draw(&mut cell, &unit, &slots(0), "vdd", &[("g".to_string(), far)].into_iter().collect());
    let track = reached.above.as_ref().and_then(|a| a.tracks.get("g")).ok_or("a reached gate net has no track above")?;
    ensure(track.x1 > far, || format!("the gate track ends at {} nm, short of {far} nm", track.x1))?;
    // a gate net that two rows share is joined between them, which must not lift it to a channel above
    let mut cell = Cell::new("folded");
    let folded = row::draw_rows(&mut cell, &unit, &[slots(0), slots(1)], "vdd", &Default::default());
    ensure(folded.rows.iter().all(|r| r.above.is_none()), || "a join between rows drew a channel above".into())
}
