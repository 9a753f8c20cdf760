//! Runs named cases and judges them against `tests/misses`: a listed miss that fails is reported and
//! passes, an unlisted failure fails, and a listed miss that now passes fails so that the list stays true.
// Each test binary uses only part of the harness.
#![allow(dead_code)]

use std::collections::BTreeMap;
use std::panic::{catch_unwind, AssertUnwindSafe};

pub type Case = (&'static str, fn() -> Result<(), String>);

#[derive(Debug, Clone, PartialEq)]
pub enum Verdict {
    Pass,
    ListedMiss(String),
    Failure(String),
    MissNowPasses,
    UnknownMiss,
}

/// `name  reason` lines; blank lines and # comments are skipped. A line without a reason is an error.
pub fn parse_misses(text: &str) -> Result<BTreeMap<String, String>, String> {
    let mut misses = BTreeMap::new();
    for (i, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let mut parts = line.splitn(2, char::is_whitespace);
        let name = parts.next().unwrap_or_default();
        let reason = parts.next().unwrap_or_default().trim();
        if reason.is_empty() {
            return Err(format!("tests/misses line {}: '{name}' has no reason", i + 1));
        }
        if misses.insert(name.to_string(), reason.to_string()).is_some() {
            return Err(format!("tests/misses line {}: '{name}' is listed twice", i + 1));
        }
    }
    Ok(misses)
}

/// Verdicts for every case, then for every listed miss that names no case.
pub fn judge(results: &[(&str, Result<(), String>)], misses: &BTreeMap<String, String>) -> Vec<(String, Verdict)> {
    let mut verdicts = Vec::new();
    for (name, result) in results {
        let verdict = match (result, misses.contains_key(*name)) {
            (Ok(()), false) => Verdict::Pass,
            (Ok(()), true) => Verdict::MissNowPasses,
            (Err(e), true) => Verdict::ListedMiss(e.clone()),
            (Err(e), false) => Verdict::Failure(e.clone()),
        };
        verdicts.push((name.to_string(), verdict));
    }
    for name in misses.keys() {
        if !results.iter().any(|(n, _)| n == name) {
            verdicts.push((name.clone(), Verdict::UnknownMiss));
        }
    }
    verdicts
}

/// Test binaries whose cases all start with one of these prefixes own the misses that start with it;
/// every other miss belongs to the binary whose cases have no such prefix.
pub const PREFIXES: &[&str] = &["size_", "rules_", "bench_", "xschem_", "va_", "relax_", "place_", "ptat_", "ci_time_", "cmamp_"];

/// The misses that the binary running `cases` judges.
pub fn owned(misses: BTreeMap<String, String>, cases: &[&str]) -> BTreeMap<String, String> {
    let prefix = PREFIXES.iter().find(|p| !cases.is_empty() && cases.iter().all(|c| c.starts_with(*p)));
    misses
        .into_iter()
        .filter(|(name, _)| match prefix {
            Some(p) => name.starts_with(p),
            None => !PREFIXES.iter().any(|p| name.starts_with(p)),
        })
        .collect()
}

pub fn ensure(condition: bool, message: impl FnOnce() -> String) -> Result<(), String> {
    if condition {
        Ok(())
    } else {
        Err(message())
    }
}

/// An empty folder of the case's own under the target's scratch space.
pub fn scratch(name: &str) -> std::path::PathBuf {
    let dir = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).expect("scratch folder");
    dir
}

/// A run of furl that must refuse its input: it fails with one line of error that names `field`.
pub fn refused(what: &str, output: &std::process::Output, field: &str) -> Result<(), String> {
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    ensure(!output.status.success(), || format!("{what} accepted it"))?;
    ensure(stderr.lines().count() == 1, || format!("{what}: not one line: {stderr}"))?;
    ensure(stderr.contains(field), || format!("{what}: the error does not name {field}: {stderr}"))
}

/// The output folder of a refused run must hold nothing.
pub fn left_empty(out: &std::path::Path) -> Result<(), String> {
    let left = std::fs::read_dir(out).map_err(|e| e.to_string())?.count();
    ensure(left == 0, || format!("{left} entries written to the output folder"))
}

pub fn is_bad(verdict: &Verdict) -> bool {
    matches!(verdict, Verdict::Failure(_) | Verdict::MissNowPasses | Verdict::UnknownMiss)
}

fn run_case(f: fn() -> Result<(), String>) -> Result<(), String> {
    match catch_unwind(AssertUnwindSafe(f)) {
        Ok(result) => result,
        Err(panic) => Err(format!(
            "panicked: {}",
            panic.downcast_ref::<String>().cloned().or_else(|| panic.downcast_ref::<&str>().map(|s| s.to_string())).unwrap_or_default()
        )),
    }
}

/// The test binary's main: runs the cases whose names contain the first argument, if one is given.
pub fn main(cases: &[Case]) {
    let filter = std::env::args().skip(1).find(|a| !a.starts_with('-'));
    let misses_path = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/misses");
    let misses = match std::fs::read_to_string(misses_path).map_err(|e| format!("can't read {misses_path}: {e}")).and_then(|t| parse_misses(&t)) {
        Ok(m) => m,
        Err(e) => {
            eprintln!("error: {e}");
            std::process::exit(1);
        }
    };
    let names: Vec<&str> = cases.iter().map(|(n, _)| *n).collect();
    let misses = owned(misses, &names);
    let chosen: Vec<&Case> = cases.iter().filter(|(n, _)| filter.as_deref().map_or(true, |f| n.contains(f))).collect();
    let results: Vec<(&str, Result<(), String>)> = chosen.iter().map(|(name, f)| (*name, run_case(*f))).collect();
    let misses: BTreeMap<String, String> = if filter.is_some() {
        misses.into_iter().filter(|(n, _)| results.iter().any(|(r, _)| r == n)).collect()
    } else {
        misses
    };
    let verdicts = judge(&results, &misses);
    let mut bad = 0;
    for (name, verdict) in &verdicts {
        let line = match verdict {
            Verdict::Pass => format!("ok      {name}"),
            Verdict::ListedMiss(e) => format!("miss    {name}: {e} (listed: {})", misses[name]),
            Verdict::Failure(e) => format!("FAILED  {name}: {e}"),
            Verdict::MissNowPasses => format!("FAILED  {name}: passes but is listed in tests/misses; take it off the list"),
            Verdict::UnknownMiss => format!("FAILED  {name}: listed in tests/misses but no case has that name"),
        };
        println!("{line}");
        bad += is_bad(verdict) as usize;
    }
    println!("{} cases, {} failed", verdicts.len(), bad);
    if bad > 0 {
        std::process::exit(1);
    }
}

/// Writes one cell's views into build/ and extracts it with `signoff extract CONFIG CELL`; gives the text of
/// the extracted netlist.
pub fn signoff_extract(cell: furl::cell::Cell, config: &str) -> Result<String, String> {
    let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
    let name = cell.name.clone();
    furl::design::write_views(&[cell], &root.join("build")).map_err(|e| e.to_string())?;
    let run = std::process::Command::new("signoff")
        .args(["extract", config, &name])
        .current_dir(root)
        .output()
        .map_err(|e| format!("signoff: {e}"))?;
    ensure(run.status.success(), || format!("signoff extract failed: {}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr)))?;
    std::fs::read_to_string(root.join(format!("build/extracted/{name}.spice"))).map_err(|e| e.to_string())
}

/// The pins of a macro as a digital flow needs them: each a stub at the cell's edge on a layer whose
/// tracks run across that edge, centred on a track, and no smaller than the layer's least area.
pub fn edge_pins(cell: &furl::cell::Cell) -> Result<(), String> {
    use furl::tech::sky130::Track;
    let edge = cell.bbox().ok_or("the layout is empty")?;
    ensure(!cell.pins.is_empty(), || format!("{} has no pins", cell.name))?;
    for pin in &cell.pins {
        let what = format!("{} pin {} at {:?} on {:?}", cell.name, pin.name, pin.rect, pin.layer);
        let area = pin.layer.min_area().ok_or(format!("{what}: not a routing layer"))?;
        ensure(pin.rect.area() >= area, || format!("{what}: {} nm² under the least area {area} nm²", pin.rect.area()))?;
        let track = Track::of(pin.layer);
        let (left, right) = (pin.rect.x0 == edge.x0, pin.rect.x1 == edge.x1);
        let (bottom, top) = (pin.rect.y0 == edge.y0, pin.rect.y1 == edge.y1);
        let depth = if left || right { pin.rect.width() } else { pin.rect.height() };
        ensure(left || right || bottom || top, || format!("{what}: off the edge {edge:?}"))?;
        ensure(depth <= furl::prim::route::PIN_LENGTH, || format!("{what}: reaches {depth} nm into the cell"))?;
        let across = if track.horizontal { left || right } else { bottom || top };
        ensure(across, || format!("{what}: its tracks run along the edge it leaves by"))?;
        let centre = if track.horizontal { (pin.rect.y0 + pin.rect.y1) / 2 - edge.y0 } else { (pin.rect.x0 + pin.rect.x1) / 2 - edge.x0 };
        ensure(track.holds(0, centre), || format!("{what}: centre {centre} nm is off the {:?} tracks", pin.layer))?;
    }
    Ok(())
}

/// Runs `furl build DESCRIPTION --out OUT`.
pub fn run_build(description: &std::path::Path, out: &std::path::Path) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_furl")).arg("build").arg(description).arg("--out").arg(out).output().expect("furl runs")
}

/// The committed description `design` with its first `from` replaced by `to` must be refused with one line that
/// names `field`, and nothing written.
pub fn bad_description(design: &str, name: &str, from: &str, to: &str, field: &str) -> Result<(), String> {
    let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join(design);
    let text = std::fs::read_to_string(&path).map_err(|e| format!("{design}: {e}"))?;
    ensure(text.contains(from), || format!("{design} holds no '{from}'"))?;
    let dir = scratch(name);
    let file = dir.join("bad.toml");
    std::fs::write(&file, text.replacen(from, to, 1)).map_err(|e| e.to_string())?;
    let out = dir.join("out");
    std::fs::create_dir_all(&out).map_err(|e| e.to_string())?;
    refused("furl build", &run_build(&file, &out), field)?;
    left_empty(&out)
}
