mod harness;

use harness::{ensure, scratch};

use furl::place::{self, Finding};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

const CASES: &[harness::Case] = &[
    ("place_macros", macros),
    ("place_macros_obs_removed", macros_obs_removed),
    ("place_pin_under_area", pin_under_area),
    ("place_pin_shortened", pin_shortened),
];

const MACROS: [&str; 2] = ["furl_hpf", "furl_relax_osc"];

fn main() {
    harness::main(CASES);
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn built_lef(name: &str) -> Result<PathBuf, String> {
    let path = root().join("build/lef").join(format!("{name}.lef"));
    ensure(path.is_file(), || format!("{} is missing; run make views", path.display()))?;
    Ok(path)
}

/// Places and routes the top level in `dir` on the given macro LEFs, then judges the table the script wrote.
/// The supplies are not routed: the script leaves them to a PDN, so only signal pins are judged.
fn route(case: &str, dir: &Path, lefs: &[PathBuf]) -> Result<Vec<Finding>, String> {
    let kit = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let library = Path::new(&kit).join("sky130A/libs.ref/sky130_fd_sc_hd");
    let tech = library.join("techlef/sky130_fd_sc_hd__nom.tlef");
    let cells = library.join("lef/sky130_fd_sc_hd.lef");
    for file in [&tech, &cells] {
        ensure(file.is_file(), || format!("{} is missing", file.display()))?;
    }
    let inputs = root().join("tests/cases/place");

    let started = Instant::now();
    let run = Command::new("openroad")
        .args(["-threads", "1", "-no_init", "-exit", "-python"])
        .arg(inputs.join("route.py"))
        .arg(&tech)
        .arg(&cells)
        .args(lefs)
        .arg(inputs.join("top.v"))
        .arg(dir)
        .current_dir(dir)
        .output()
        .map_err(|e| format!("can't run openroad: {e}"))?;
    let seconds = started.elapsed().as_secs_f64();
    let log = [run.stdout, run.stderr].concat();
    std::fs::write(dir.join("openroad.log"), &log).map_err(|e| e.to_string())?;
    if !run.status.success() {
        let text = String::from_utf8_lossy(&log);
        let tail: Vec<&str> = text.lines().rev().take(5).collect();
        return Err(format!("openroad exited with {}: {}", run.status, tail.into_iter().rev().collect::<Vec<_>>().join(" | ")));
    }

    let facts = place::read(&dir.join("facts.txt")).map_err(|e| e.to_string())?;
    let findings = place::judge(&facts);
    let intrusions = findings.iter().filter(|f| matches!(f, Finding::Intrusion { .. })).count();
    println!(
        "        {case}: {} wire shapes judged, {intrusions} intrusions, {} violations, openroad {seconds:.1} s",
        facts.wires.len(),
        facts.violations
    );
    Ok(findings)
}

/// Intrusions counted by net and macro, then every other finding.
fn listed(findings: &[Finding]) -> String {
    let mut counts: BTreeMap<(String, String), usize> = BTreeMap::new();
    let mut others = Vec::new();
    for finding in findings {
        match finding {
            Finding::Intrusion { wire, instance, .. } => *counts.entry((wire.net.clone(), instance.clone())).or_default() += 1,
            other => others.push(other.to_string()),
        }
    }
    let mut parts: Vec<String> = counts.iter().map(|((net, instance), n)| format!("{net} into {instance} ({n} shapes)")).collect();
    parts.extend(others);
    parts.join(", ")
}

fn macros() -> Result<(), String> {
    let dir = scratch("place-macros");
    let lefs = MACROS.iter().map(|m| built_lef(m)).collect::<Result<Vec<_>, _>>()?;
    let findings = route("place_macros", &dir, &lefs)?;
    ensure(findings.is_empty(), || format!("{} findings: {}", findings.len(), listed(&findings)))
}

/// Every line from `OBS` to its `END`, taken out of a LEF.
fn without_obs(lef: &str) -> Result<String, String> {
    let mut kept = Vec::new();
    let mut inside = false;
    let mut removed = 0;
    for line in lef.lines() {
        let word = line.trim();
        if word == "OBS" {
            inside = true;
            removed += 1;
        } else if inside && word == "END" {
            inside = false;
        } else if !inside {
            kept.push(line);
        }
    }
    ensure(removed == 1 && !inside, || format!("{removed} OBS sections, {}", if inside { "the last one unended" } else { "not one" }))?;
    Ok(kept.join("\n") + "\n")
}

/// A deliberate planted case: both macros without their OBS, so nothing keeps the router out of them. The
/// judge must report routes inside the macros.
fn macros_obs_removed() -> Result<(), String> {
    let dir = scratch("place-macros-obs-removed");
    let mut lefs = Vec::new();
    for name in MACROS {
        let text = std::fs::read_to_string(built_lef(name)?).map_err(|e| e.to_string())?;
        let copy = dir.join(format!("{name}.lef"));
        std::fs::write(&copy, without_obs(&text).map_err(|e| format!("{name}: {e}"))?).map_err(|e| e.to_string())?;
        lefs.push(copy);
    }
    let findings = route("place_macros_obs_removed", &dir, &lefs)?;
    let intrusions = findings.iter().filter(|f| matches!(f, Finding::Intrusion { .. })).count();
    ensure(intrusions > 0, || format!("no route enters a macro without its OBS; findings: {}", listed(&findings)))
}

/// The pin `pin` of a LEF with its first rectangle's far side moved to `reach` um from the edge at y = 0.
fn with_pin_reach(lef: &str, pin: &str, reach: &str) -> Result<String, String> {
    let mut inside = false;
    let mut changed = 0;
    let lines: Vec<String> = lef
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.as_slice() {
                ["PIN", name] => inside = *name == pin,
                ["RECT", x0, "0", x1, _, ";"] if inside && changed == 0 => {
                    changed += 1;
                    return format!("                RECT {x0} 0 {x1} {reach} ;");
                }
                _ => {}
            }
            line.to_string()
        })
        .collect();
    ensure(changed == 1, || format!("no rectangle of pin {pin} starts at the bottom edge"))?;
    Ok(lines.join("\n") + "\n")
}

/// The built LEFs with the high-pass's vdd pin cut to `reach` um, run through the script.
fn vdd_cut_to(case: &str, reach: &str) -> Result<Result<Vec<Finding>, String>, String> {
    let dir = scratch(case);
    let hpf = std::fs::read_to_string(built_lef("furl_hpf")?).map_err(|e| e.to_string())?;
    let copy = dir.join("furl_hpf.lef");
    std::fs::write(&copy, with_pin_reach(&hpf, "vdd", reach)?).map_err(|e| e.to_string())?;
    Ok(route(case, &dir, &[copy, built_lef("furl_relax_osc")?]))
}

/// A deliberate planted case: the vdd pin cut to 0.4 x 0.595 um, 0.238 um² against met4's least area of
/// 0.24 um², which OpenROAD's check_ip must refuse.
fn pin_under_area() -> Result<(), String> {
    match vdd_cut_to("place-pin-under-area", "0.595")? {
        Err(message) => ensure(message.contains("check_ip"), || format!("the run failed elsewhere: {message}")),
        Ok(_) => Err("a pin under the least area passed check_ip".into()),
    }
}

/// The same cut just inside the limit, 0.4 x 0.6 um, must pass.
fn pin_shortened() -> Result<(), String> {
    let findings = vdd_cut_to("place-pin-shortened", "0.6")??;
    ensure(findings.is_empty(), || format!("{} findings: {}", findings.len(), listed(&findings)))
}
