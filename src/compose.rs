//! `furl compose` measures the kit's series composition for every mirror in the descriptions: one
//! ngspice process a unit, corner and temperature, whose deck holds the mirror's reference branch as a
//! diode at its current and strings of 1 to 8 units on that gate, once with each drain held at the
//! diode's voltage and once swept from the rail. It writes the data that `furl::ratio` reads.

use crate::calibrate::{models, read_values, run, value, Job, OPTIONS};
use crate::cell::Cell;
use crate::cells::hpf::mos_lines;
use crate::error::{Error, Result};
use crate::prim::mos::{MosUnit, Nets, Polarity, Vt};
use crate::design::Design;
use crate::ratio::{mirrors, Composition, Key, PointData, ReferenceData, SetData, UnitData};
use crate::size::CORNERS;
use crate::tech::Kit;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

pub const TEMPS: [f64; 3] = [0.0, 27.0, 70.0];
pub const SERIES: u32 = 8;

/// Parallel ngspice processes at most.
pub const PARALLEL: usize = 2;

/// Supply of the pfet decks. Every pfet node is taken from it, so the data hold at any supply.
pub const PFET_RAIL_V: f64 = 1.8;

/// How far the reference may stray from its current, so that a miswired deck is caught.
pub const REFERENCE_TOLERANCE: f64 = 1e-3;

/// Drain voltages from the rail: 20 mV apart up to 0.3 V, where a string leaves its triode region and
/// the current bends most, then 0.1 V apart to 1.8 V.
pub fn drain_grid() -> Vec<f64> {
    let fine = (0..=10).map(|i| 0.1 + 0.02 * i as f64);
    let coarse = (4..=18).map(|i| 0.1 * i as f64);
    fine.chain(coarse).map(|v| (v * 1000.0).round() / 1000.0).collect()
}

/// One string of `count` units from the rail up to `drain`, every gate on `g`.
fn string(unit: &MosUnit, name: &str, drain: &str, count: u32, rail: &str) -> Vec<String> {
    let mut cell = Cell::new(name);
    for j in 0..count {
        let node = |k: u32| format!("{name}_{k}");
        let source = if j == 0 { rail.to_string() } else { node(j - 1) };
        let top = if j + 1 == count { drain.to_string() } else { node(j) };
        unit.draw(&mut cell, &format!("{name}_{j}"), &Nets { drain: &top, gate: "g", source: &source, body: rail }, 0, 0);
    }
    mos_lines(cell.devices)
}

/// The deck of one set at one corner and temperature.
pub fn deck(kit: &Kit, key: &Key, corner: &str, temp: f64) -> String {
    let unit = &key.unit;
    let grid = drain_grid();
    let (rail, current) = match unit.polarity {
        Polarity::N => ("0", format!("iref 0 g {:e}", key.current_na * 1e-9)),
        Polarity::P => ("vdd", format!("iref g 0 {:e}", key.current_na * 1e-9)),
    };
    let mut d = String::new();
    let _ = writeln!(d, "* furl compose: {}, {corner}, {temp} C", key.describe());
    let _ = writeln!(d, "{}", models(kit, corner));
    let _ = writeln!(d, "{OPTIONS}");
    let _ = writeln!(d, ".temp {temp}");
    if unit.polarity == Polarity::P {
        let _ = writeln!(d, "vdd vdd 0 {PFET_RAIL_V}");
    }

    // reference branch as a diode
    let _ = writeln!(d, "\n{current}");
    for k in 0..key.reference.parallel {
        for line in string(unit, &format!("r{k}"), "g", key.reference.series, rail) {
            let _ = writeln!(d, "{line}");
        }
    }

    // strings held at the diode's voltage, and strings swept from the rail
    let _ = writeln!(d, "\nvsweep sweep 0 {}", grid[0]);
    for s in 1..=SERIES {
        let _ = writeln!(d, "ed{s} d{s} 0 g 0 1");
        let swept = match unit.polarity {
            Polarity::N => format!("ex{s} x{s} 0 sweep 0 1"),
            Polarity::P => format!("ex{s} x{s} vdd sweep 0 -1"),
        };
        let _ = writeln!(d, "{swept}");
        for line in string(unit, &format!("sa{s}"), &format!("d{s}"), s, rail).into_iter().chain(string(unit, &format!("sk{s}"), &format!("x{s}"), s, rail)) {
            let _ = writeln!(d, "{line}");
        }
    }

    let _ = writeln!(d, "\n.control\nset num_threads=1\nset numdgt=8\nop");
    let diode = match unit.polarity {
        Polarity::N => "v(g)".to_string(),
        Polarity::P => format!("{PFET_RAIL_V} - v(g)"),
    };
    let _ = writeln!(d, "let diode = {diode}\nprint diode");
    for s in 1..=SERIES {
        let _ = writeln!(d, "let a{s} = i(ed{s})\nprint a{s}");
    }
    for (i, v) in grid.iter().enumerate() {
        let _ = writeln!(d, "alter vsweep = {v}\nop");
        for s in 1..=SERIES {
            let _ = writeln!(d, "let k{i}_{s} = i(ex{s})\nprint k{i}_{s}");
        }
    }
    let _ = writeln!(d, ".endc\n.end");
    d
}

/// The reference branch must carry its current, or the deck did not set the gate as the mirror does.
pub fn check_reference(carried: f64, current: f64) -> Result<()> {
    let error = carried / current - 1.0;
    if error.is_nan() || error.abs() > REFERENCE_TOLERANCE {
        return Err(Error::new(
            "reference",
            format!("carries {carried:e} A against {current:e} A ({:+.3} %, limit {} %)", error * 100.0, REFERENCE_TOLERANCE * 100.0),
        ));
    }
    Ok(())
}

/// Reads one point's log. Every current is taken over the single unit's at the diode's voltage.
pub fn read_point(log: &str, key: &Key, corner: &str, temp: f64) -> Result<PointData> {
    let values = read_values(log);
    let at = format!("{}, {corner} {temp} C", key.describe());
    let get = |name: &str| value(&values, name).map_err(|e| Error::new(&at, format!("{}: {}", e.field, e.message)));
    let unit = get("a1")?;
    if unit == 0.0 {
        return Err(Error::new(&at, "one unit at the diode's voltage carries nothing"));
    }
    let ratio = |current: f64| -> Result<f64> {
        let r = current / unit;
        if r > 0.0 {
            Ok(r)
        } else {
            Err(Error::new(&at, format!("a string carries {current:e} A against {unit:e} A of the unit")))
        }
    };
    let at_diode: Vec<f64> = (1..=SERIES).map(|s| get(&format!("a{s}")).and_then(ratio)).collect::<Result<_>>()?;
    let reference = get(&format!("a{}", key.reference.series))?.abs() * key.reference.parallel as f64;
    check_reference(reference, key.current_na * 1e-9).map_err(|e| Error::new(&at, format!("{} {}", e.field, e.message)))?;
    let grid = drain_grid();
    let at_drain = (1..=SERIES)
        .map(|s| (0..grid.len()).map(|i| get(&format!("k{i}_{s}")).and_then(ratio)).collect::<Result<Vec<f64>>>())
        .collect::<Result<_>>()?;
    Ok(PointData { corner: corner.to_string(), temp_c: temp, diode_v: get("diode")?, at_diode, at_drain })
}

/// The sets that the mirrors of these descriptions need, and the one data file that they all name.
pub fn keys(designs: &[(String, Design)]) -> Result<(PathBuf, Vec<Key>)> {
    let mut keys: Vec<Key> = Vec::new();
    let mut path: Option<(PathBuf, &str)> = None;
    for (file, design) in designs {
        let mirrors = mirrors(design);
        if mirrors.is_empty() {
            continue;
        }
        let named = design.composition.clone().ok_or_else(|| Error::new(format!("{file}: composition"), "missing; it names the file to write"))?;
        match &path {
            Some((first, other)) if *first != named => {
                return Err(Error::new(
                    format!("{file}: composition"),
                    format!("names {}, but {other} names {}; one run writes one file", named.display(), first.display()),
                ))
            }
            Some(_) => {}
            None => path = Some((named, file)),
        }
        if design.kit.name != designs[0].1.kit.name {
            return Err(Error::new(format!("{file}: kit"), format!("{}, but {} is on {}", design.kit.name, designs[0].0, designs[0].1.kit.name)));
        }
        for (_, mirror, operating) in mirrors {
            let key = Key::of(mirror, operating);
            if !keys.contains(&key) {
                keys.push(key);
            }
        }
    }
    let (path, _) = path.ok_or_else(|| Error::new("", "the descriptions hold no mirror"))?;
    Ok((path, keys))
}

/// Runs every set at every corner and temperature under `work`, one folder a run.
pub fn compose(kit: &Kit, keys: &[Key], work: &Path) -> Result<Composition> {
    let mut jobs = Vec::new();
    let mut labels = Vec::new();
    for (n, key) in keys.iter().enumerate() {
        for corner in CORNERS {
            for temp in TEMPS {
                jobs.push(Job { folder: work.join(format!("set{}_{corner}_{temp}", n + 1)), deck: deck(kit, key, corner, temp) });
                labels.push((n, corner, temp));
            }
        }
    }
    let logs = run(&jobs, PARALLEL);
    let mut points: Vec<Vec<PointData>> = vec![Vec::new(); keys.len()];
    for (&(n, corner, temp), log) in labels.iter().zip(&logs) {
        let log = log.as_ref().map_err(|e| e.clone())?;
        points[n].push(read_point(log, &keys[n], corner, temp)?);
    }
    let um = |nm: i64| nm as f64 / 1000.0;
    let set = keys
        .iter()
        .zip(points)
        .map(|(key, point)| SetData {
            device: key.unit.polarity.name().to_string(),
            vt: (key.unit.vt != Vt::Standard).then(|| key.unit.vt.name().to_string()),
            unit: UnitData { w_um: um(key.unit.w), l_um: um(key.unit.l), fingers: key.unit.fingers },
            reference: ReferenceData { parallel: key.reference.parallel, series: key.reference.series, current_na: key.current_na },
            point,
        })
        .collect();
    Ok(Composition { kit: kit.name.clone(), series: (1..=SERIES).collect(), drain_v: drain_grid(), set })
}

/// Six significant digits.
fn figure(v: f64) -> String {
    if v == 0.0 {
        return "0.0".to_string();
    }
    let digits = (5 - v.abs().log10().floor() as i32).max(1) as usize;
    let text = format!("{v:.digits$}");
    let text = text.trim_end_matches('0');
    if text.ends_with('.') {
        format!("{text}0")
    } else {
        text.to_string()
    }
}

fn list(values: &[f64]) -> String {
    format!("[{}]", values.iter().map(|v| figure(*v)).collect::<Vec<_>>().join(", "))
}

/// The data file. Its first line names the command that wrote it.
pub fn to_toml(data: &Composition, command: &str) -> String {
    let mut t = String::new();
    let _ = writeln!(t, "# Written by `{command}`: ngspice on the kit's models, one process a unit, corner and temperature.");
    let _ = writeln!(t, "kit = \"{}\"", data.kit);
    let _ = writeln!(t, "series = [{}]", data.series.iter().map(|s| s.to_string()).collect::<Vec<_>>().join(", "));
    let _ = writeln!(t, "drain_v = {}", list(&data.drain_v));
    for set in &data.set {
        let (u, r) = (&set.unit, &set.reference);
        let _ = writeln!(t, "\n[[set]]\ndevice = \"{}\"", set.device);
        if let Some(vt) = &set.vt {
            let _ = writeln!(t, "vt = \"{vt}\"");
        }
        let _ = writeln!(t, "unit = {{ w_um = {}, l_um = {}, fingers = {} }}", figure(u.w_um), figure(u.l_um), u.fingers);
        let _ = writeln!(t, "reference = {{ parallel = {}, series = {}, current_na = {} }}", r.parallel, r.series, figure(r.current_na));
        for p in &set.point {
            let _ = writeln!(t, "\n[[set.point]]\ncorner = \"{}\"\ntemp_c = {}\ndiode_v = {}", p.corner, figure(p.temp_c), figure(p.diode_v));
            let _ = writeln!(t, "at_diode = {}", list(&p.at_diode));
            let _ = writeln!(t, "at_drain = [");
            for row in &p.at_drain {
                let _ = writeln!(t, "  {},", list(row));
            }
            let _ = writeln!(t, "]");
        }
    }
    t
}

/// What `furl compose` prints: per set, the diode's voltage and a few strings at every point.
pub fn summary(data: &Composition) -> String {
    let mut out = String::new();
    let column = |v: f64| data.drain_v.iter().position(|&d| (d - v).abs() < 1e-9);
    let (low, high) = (column(0.2), column(1.6));
    for set in &data.set {
        out.push_str(&format!("{}\n\n", set.key().describe()));
        out.push_str("| corner | temp C | diode V | 2 | 4 | 8 in series | one unit at 0.2 / 1.6 V |\n|---|---|---|---|---|---|---|\n");
        for corner in CORNERS {
            for p in set.point.iter().filter(|p| p.corner == corner) {
                let unit = match (low, high) {
                    (Some(a), Some(b)) => format!("{:.4} / {:.4}", p.at_drain[0][a], p.at_drain[0][b]),
                    _ => "-".to_string(),
                };
                let at = |s: usize| p.at_diode.get(s - 1).map_or("-".to_string(), |r| format!("{r:.4}"));
                out.push_str(&format!("| {corner} | {} | {:.4} | {} | {} | {} | {unit} |\n", p.temp_c, p.diode_v, at(2), at(4), at(8)));
            }
        }
        out.push('\n');
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::mirror::Branch;

    fn key(polarity: Polarity, reference: (u32, u32), fingers: u32) -> Key {
        Key {
            unit: MosUnit { polarity, vt: Vt::Standard, w: 2000, l: 8000, fingers },
            reference: Branch { parallel: reference.0, series: reference.1 },
            current_na: 10.0,
        }
    }

    /// A log as ngspice prints it for a pfet set with a 2 x 1 reference: each unit carries 5 nA at the
    /// diode's voltage, a string of s carries 1/s of it, and the drain adds 10 % a volt.
    fn log(unit: f64) -> String {
        let mut log = String::from("Circuit: * furl compose\ndiode = 4.0e-01\n");
        for s in 1..=SERIES {
            log.push_str(&format!("a{s} = {:e}\n", unit / s as f64));
            for (i, v) in drain_grid().iter().enumerate() {
                log.push_str(&format!("k{i}_{s} = {:e}\n", unit / s as f64 * (1.0 + 0.1 * v)));
            }
        }
        log
    }

    #[test]
    fn point_read() {
        let k = key(Polarity::P, (2, 1), 1);
        let p = read_point(&log(5e-9), &k, "tt", 27.0).unwrap();
        assert_eq!(p.at_diode[0], 1.0);
        assert!((p.at_diode[3] - 0.25).abs() < 1e-12 && (p.at_drain[1][0] - 0.5 * 1.01).abs() < 1e-12, "{p:?}");
        assert_eq!((p.diode_v, p.at_drain.len(), p.at_drain[7].len()), (0.4, 8, drain_grid().len()));
    }

    #[test]
    fn point_refuses_garble() {
        let k = key(Polarity::P, (2, 1), 1);
        assert!(read_point(&log(5e-9).replace("k3_5 = ", "k3_5 = x"), &k, "tt", 27.0).is_err());
        assert!(read_point(&log(5e-9).replace("diode = ", "diodes = "), &k, "tt", 27.0).is_err());
        assert!(read_point(&log(5e-9).replacen("a4 = ", "a4 = -", 1), &k, "tt", 27.0).is_err());
        assert!(read_point(&log(0.0), &k, "tt", 27.0).is_err());
        // the same log with a reference of one unit carries half its current
        assert!(read_point(&log(5e-9), &key(Polarity::P, (1, 1), 1), "tt", 27.0).is_err());
    }

    #[test]
    fn reference_limits() {
        let current = 10e-9;
        for error in [0.00099, -0.00099] {
            check_reference(current * (1.0 + error), current).unwrap();
        }
        for error in [0.00101, -0.00101] {
            assert!(check_reference(current * (1.0 + error), current).is_err(), "{error}");
        }
        assert!(check_reference(f64::NAN, current).is_err());
        assert!(check_reference(-current, current).is_err());
    }

    #[test]
    fn grid_rises_over_the_range() {
        let grid = drain_grid();
        assert_eq!((grid.len(), grid[0], grid[grid.len() - 1]), (26, 0.1, 1.8));
        assert!(grid.windows(2).all(|w| w[1] > w[0] && w[1] - w[0] <= 0.1 + 1e-9));
        assert!(grid.contains(&0.2) && grid.contains(&0.3) && grid.contains(&0.4));
    }

    #[test]
    fn deck_holds_every_string() {
        let kit = Kit::open("sky130A").unwrap();
        let d = deck(&kit, &key(Polarity::N, (2, 3), 2), "ss", 70.0);
        let devices = d.lines().filter(|l| l.starts_with('X')).count();
        let strings: u32 = (1..=SERIES).sum();
        assert_eq!(devices as u32, 2 * (2 * 3 + 2 * strings));
        assert!(d.contains(OPTIONS) && d.contains("set num_threads=1") && d.contains(".temp 70") && d.contains(" ss\n"));
        assert!(!d.contains(" m="));
        assert_eq!(d.matches("\nop\n").count(), 1 + drain_grid().len());
    }

    fn description(composition: &str, mirrors: &[(&str, &str)]) -> String {
        let mut text = format!("kit = \"sky130A\"\n{composition}\n");
        for (i, (device, w)) in mirrors.iter().enumerate() {
            text.push_str(&format!(
                "\n[[cell]]\nname = \"furl_m{i}\"\nprimitive = \"mirror\"\ndevice = \"{device}\"\nunit = {{ w = {w}, l = 8.0 }}\n\
                 branches = [{{ parallel = 1, series = 1 }}, {{ parallel = 1, series = 2 }}]\n"
            ));
        }
        if mirrors.is_empty() {
            text.push_str("\n[[cell]]\nname = \"furl_u\"\nprimitive = \"nfet\"\nw = 2.0\nl = 8.0\n");
        }
        text
    }

    fn designs(texts: &[(&str, String)]) -> Vec<(String, Design)> {
        texts.iter().map(|(file, text)| (file.to_string(), crate::design::parse(file, text).unwrap())).collect()
    }

    #[test]
    fn sets_of_the_descriptions() {
        let named = "composition = \"../data/composition.toml\"";
        let both = designs(&[
            ("designs/a.toml", description(named, &[("nfet", "2.0"), ("pfet", "4.0"), ("nfet", "2.0")])),
            ("designs/b.toml", description(named, &[("pfet", "4.0"), ("pfet", "1.0")])),
            ("designs/c.toml", description("", &[])),
        ]);
        let (path, found) = keys(&both).unwrap();
        assert_eq!(path, PathBuf::from("data/composition.toml"));
        let units: Vec<(Polarity, i64)> = found.iter().map(|k| (k.unit.polarity, k.unit.w)).collect();
        assert_eq!(units, [(Polarity::N, 2000), (Polarity::P, 4000), (Polarity::P, 1000)]);

        let apart = designs(&[("designs/a.toml", description(named, &[("nfet", "2.0")])), ("other/deeper/b.toml", description(named, &[("nfet", "2.0")]))]);
        assert_eq!(keys(&apart).unwrap_err().field, "other/deeper/b.toml: composition");
        let unnamed = designs(&[("designs/a.toml", description("", &[("nfet", "2.0")]))]);
        assert_eq!(keys(&unnamed).unwrap_err().field, "designs/a.toml: composition");
        assert!(keys(&designs(&[("designs/c.toml", description(named, &[]))])).is_err());
    }

    #[test]
    fn figures_written() {
        assert_eq!(figure(0.0), "0.0");
        assert_eq!(figure(10.0), "10.0");
        assert_eq!(figure(0.5447981), "0.544798");
        assert_eq!(figure(1.8), "1.8");
        assert_eq!(figure(1.125091), "1.12509");
    }
}
