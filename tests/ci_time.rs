// studies/ci_time/cpu.py against processes whose CPU time is known, because they spin until process_time says so
#[allow(dead_code)]
mod harness;

use harness::{ensure, scratch};

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const CASES: &[harness::Case] = &[
    ("ci_time_one_stage_against_process_time", one_stage),
    ("ci_time_short_first", || two_stages("short_first", [0.4, 0.9])),
    ("ci_time_long_first", || two_stages("long_first", [0.9, 0.4])),
    ("ci_time_signoff_checks", signoff_checks),
    ("ci_time_command_fails", command_fails),
    ("ci_time_command_missing", command_missing),
    ("ci_time_usage", usage),
];

fn main() {
    harness::main(CASES);
}

fn script() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("studies/ci_time/cpu.py")
}

/// A folder holding target/release/deps/NAME-HASH, a link to the Python interpreter, so that the script takes it
/// for a test binary.
fn fake_tests(dir: &Path, names: &[&str]) -> Result<(), String> {
    let found = Command::new("python3").args(["-c", "import os, sys; print(os.path.realpath(sys.executable))"]).output().map_err(|e| e.to_string())?;
    let python = String::from_utf8_lossy(&found.stdout).trim().to_string();
    ensure(found.status.success() && !python.is_empty(), || "python3 gives no interpreter".into())?;
    let deps = dir.join("target/release/deps");
    std::fs::create_dir_all(&deps).map_err(|e| e.to_string())?;
    for name in names {
        std::os::unix::fs::symlink(&python, deps.join(format!("{name}-0123456789abcdef"))).map_err(|e| e.to_string())?;
    }
    Ok(())
}

fn spin(name: &str, seconds: f64) -> String {
    format!("target/release/deps/{name}-0123456789abcdef -c 'import time\nwhile time.process_time() < {seconds}: pass'")
}

fn measure(dir: &Path, command: &[&str]) -> Result<(Output, BTreeMap<String, f64>), String> {
    let out = dir.join("cpu.txt");
    let output = Command::new("python3").arg(script()).arg(&out).arg("--").args(command).current_dir(dir).output().map_err(|e| e.to_string())?;
    let mut rows = BTreeMap::new();
    if let Ok(text) = std::fs::read_to_string(&out) {
        for line in text.lines() {
            let (name, value) = line.split_once('\t').ok_or_else(|| format!("unparsed line {line:?}"))?;
            rows.insert(name.to_string(), value.parse::<f64>().map_err(|e| format!("{line:?}: {e}"))?);
        }
    }
    Ok((output, rows))
}

fn near(rows: &BTreeMap<String, f64>, name: &str, want: f64) -> Result<(), String> {
    let got = *rows.get(name).ok_or_else(|| format!("no row {name}: {rows:?}"))?;
    ensure((got - want).abs() <= 0.25, || format!("{name}: {got} s against {want} s by process_time"))
}

fn one_stage() -> Result<(), String> {
    let dir = scratch("ci_time_one");
    fake_tests(&dir, &["spin"])?;
    let (output, rows) = measure(&dir, &["sh", "-c", &spin("spin", 1.0)])?;
    ensure(output.status.success(), || format!("failed: {}", String::from_utf8_lossy(&output.stderr)))?;
    near(&rows, "test spin", 1.0)?;
    let whole = rows.get("whole").copied().unwrap_or(0.0);
    ensure(whole >= 1.0, || format!("the whole tree took {whole} s, under the 1 s that one process spent"))
}

fn two_stages(name: &str, seconds: [f64; 2]) -> Result<(), String> {
    let dir = scratch(&format!("ci_time_{name}"));
    fake_tests(&dir, &["first", "second"])?;
    let line = format!("{}; {}", spin("first", seconds[0]), spin("second", seconds[1]));
    let (output, rows) = measure(&dir, &["sh", "-c", &line])?;
    ensure(output.status.success(), || format!("failed: {}", String::from_utf8_lossy(&output.stderr)))?;
    near(&rows, "test first", seconds[0])?;
    near(&rows, "test second", seconds[1])
}

/// A stand-in for the sign-off, started as its launcher starts it (python -c CODE HOME ARGS). It runs one tool in
/// a check's folder, one planted fault's check as a script that a shell execs after a pause, and a second fault's
/// command in a copy with its output to that fault's log.
fn signoff_checks() -> Result<(), String> {
    let dir = scratch("ci_time_signoff");
    let copy = PathBuf::from("/var/tmp").join(format!("signoff-ci-time-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&copy);
    for folder in [dir.join("build/signoff/demo/spec/tt"), dir.join("build/signoff/demo/faults/command"), copy.clone()] {
        std::fs::create_dir_all(&folder).map_err(|e| e.to_string())?;
    }
    let spin = |seconds: f64| format!("import time\nwhile time.process_time() < {seconds}: pass");
    let script = dir.join("signoff");
    std::fs::write(&script, spin(0.4)).map_err(|e| e.to_string())?;
    let out = dir.join("build/signoff/demo/faults/planted/run").display().to_string();
    let exec = format!("sleep 0.3; exec python3 {} run x.toml --out {out}", script.display());
    let log = dir.join("build/signoff/demo/faults/command/command.log").display().to_string();
    let code = format!(
        "# signoff.cli\nimport subprocess\n\
         subprocess.run(['python3', '-c', {spec:?}], cwd='build/signoff/demo/spec/tt', check=True)\n\
         subprocess.run(['sh', '-c', {exec:?}], cwd={copy:?}, check=True)\n\
         subprocess.run(['python3', '-c', {command:?}], cwd={copy:?}, stdout=open({log:?}, 'w'), check=True)\n",
        spec = spin(0.6),
        command = spin(0.8),
        copy = copy.display().to_string(),
    );
    let result = measure(&dir, &["python3", "-c", &code, "home", "run", "signoff/demo.toml"]);
    let _ = std::fs::remove_dir_all(&copy);
    let (output, rows) = result?;
    ensure(output.status.success(), || format!("failed: {}", String::from_utf8_lossy(&output.stderr)))?;
    near(&rows, "signoff demo spec", 0.6)?;
    near(&rows, "fault planted", 0.4)?;
    near(&rows, "fault command", 0.8)
}

fn command_fails() -> Result<(), String> {
    let dir = scratch("ci_time_fails");
    let (output, rows) = measure(&dir, &["sh", "-c", "exit 3"])?;
    ensure(output.status.code() == Some(3), || format!("exit {:?}, not the command's 3", output.status.code()))?;
    ensure(rows.get("exit") == Some(&3.0), || format!("the table says {:?}", rows.get("exit")))
}

fn command_missing() -> Result<(), String> {
    let dir = scratch("ci_time_missing");
    let (output, _) = measure(&dir, &["./no-such-command"])?;
    ensure(!output.status.success(), || "a command that can't start passed".into())
}

fn usage() -> Result<(), String> {
    let dir = scratch("ci_time_usage");
    let output = Command::new("python3").arg(script()).arg(dir.join("cpu.txt")).arg("sh").current_dir(&dir).output().map_err(|e| e.to_string())?;
    ensure(output.status.code() == Some(2), || format!("exit {:?} without --", output.status.code()))
}
