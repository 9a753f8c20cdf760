mod harness;

use harness::{ensure, scratch};

use furl::calibrate::{self, read_values, value, Job};
use furl::cells::hpf;
use furl::measure;
use furl::size::{self, Calibration, Model, Sizing};
use std::path::{Path, PathBuf};
use std::process::Command;

const CASES: &[harness::Case] = &[
    ("bench_ratio_against_model", ratio_against_model),
    ("bench_sine_against_ac", sine_against_ac),
    ("bench_thd_against_four", thd_against_four),
    ("bench_noise_against_kt_c", noise_against_kt_c),
    ("bench_noise_two_integrals", noise_two_integrals),
    ("bench_noise_variant_extracted", noise_variant_extracted),
    ("bench_ecg_against_hand", ecg_against_hand),
    ("bench_decks_keep_the_rules", decks_keep_the_rules),
    ("bench_ptat_decks_keep_the_rules", ptat_decks_keep_the_rules),
];

fn main() {
    harness::main(CASES);
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn sized() -> Result<(Calibration, Sizing), String> {
    let desc = hpf::load(&root().join("designs/hpf.toml")).map_err(|e| e.to_string())?;
    let cal = Calibration::load(&desc.calibration).map_err(|e| e.to_string())?;
    let sizing = size::size(&desc, &cal).map_err(|e| e.to_string())?;
    Ok((cal, sizing))
}

/// Runs a bench deck of `benches/hpf` on the schematic at tt, 27 C and 1.8 V, as signoff would run it on the
/// extracted cell: the kit's models, the cell and the temperature go in after the title line, and `extra`
/// control lines before `.endc`. Gives the log and the run's folder.
fn run_bench(name: &str, extra: &str) -> Result<(String, PathBuf), String> {
    let (_, sizing) = sized()?;
    let text = std::fs::read_to_string(root().join(format!("benches/hpf/{name}.sp"))).map_err(|e| e.to_string())?;
    let kit = furl::tech::Kit::open("sky130A").map_err(|e| e.to_string())?;
    let (title, body) = text.split_once('\n').ok_or("the deck has no title line")?;
    let body = body.replace("{vdd}", "1.8").replacen(".endc", &format!("{extra}.endc"), 1);
    let deck = format!("{title}\n{}\n.include furl_hpf.spice\n.temp 27\n{body}", calibrate::models(&kit, "tt"));
    let dir = scratch(&format!("bench-{name}"));
    std::fs::write(dir.join("furl_hpf.spice"), sizing.hpf.netlist()).map_err(|e| e.to_string())?;
    let log = calibrate::run(&[Job { folder: dir.clone(), deck }], 1).remove(0).map_err(|e| e.to_string())?;
    Ok((log, dir))
}

/// A figure against its second calculation, within a fraction of the second.
fn close(what: &str, figure: f64, second: f64, tolerance: f64) -> Result<(), String> {
    let error = figure / second - 1.0;
    println!("        {what}: {figure:.5} against {second:.5} ({:+.2} %)", error * 100.0);
    ensure(figure.is_finite() && second.is_finite() && error.abs() <= tolerance, || {
        format!("{what}: {figure} against {second}, {:+.2} % past ±{:.0} %", error * 100.0, tolerance * 100.0)
    })
}

/// fc at twice the bias over fc, against the sizing model at the same point.
fn ratio_against_model() -> Result<(), String> {
    let (cal, sizing) = sized()?;
    let (log, _) = run_bench("ratio", "")?;
    let measured = value(&read_values(&log), "fc_ratio").map_err(|e| e.to_string())?;
    let model = Model::new(&cal);
    let stages = sizing.hpf.divider.stages;
    let fc = |bias: f64| model.op("tt", 27.0, 1.8, stages, bias).map(|op| op.fc(sizing.cc)).map_err(|e| e.to_string());
    close("fc_ratio at tt 27 C", measured, fc(20e-9)? / fc(10e-9)?, 0.02)
}

/// The transient sine's gain at fc against the .ac magnitude at the same frequency, from the same deck.
fn sine_against_ac() -> Result<(), String> {
    let (log, dir) = run_bench("sine", "")?;
    let ac = value(&read_values(&log), "ac_gain_at_fc").map_err(|e| e.to_string())?;
    let fc_text = std::fs::read_to_string(dir.join("fc.txt")).map_err(|e| e.to_string())?;
    let fc = measure::printed("fc.txt", &fc_text, "fc_hz").map_err(|e| e.to_string())?;
    let wave = measure::read(&dir.join("sine.txt"), 2).map_err(|e| e.to_string())?;
    let (gain, f) = measure::sine_gain(&wave, fc).map_err(|e| e.to_string())?;
    println!("        fc {fc:.5} Hz, the sine at {f:.5} Hz");
    close("gain at fc, transient against .ac", gain, ac, 0.01)
}

/// The THD over the last four periods against ngspice's own `fourier` of the same run, which takes the last
/// period alone.
fn thd_against_four() -> Result<(), String> {
    let (log, dir) = run_bench("thd", "fourier 50 v(out)\n")?;
    let wave = measure::read(&dir.join("thd.txt"), 2).map_err(|e| e.to_string())?;
    let (thd, _) = measure::thd_pct(&wave).map_err(|e| e.to_string())?;
    let line = log.lines().find(|l| l.contains("THD:")).ok_or("ngspice printed no THD")?;
    let four: f64 = line
        .split("THD:")
        .nth(1)
        .and_then(|rest| rest.split('%').next())
        .and_then(|v| v.trim().parse().ok())
        .ok_or(format!("'{line}' holds no THD"))?;
    close("THD %, four periods against .four's last period", thd, four, 0.25)
}

/// The output noise of out minus ref against κ·kT/C of both nodes in the band, which the sizing predicts
/// from the white part alone.
fn noise_against_kt_c() -> Result<(), String> {
    let (_, sizing) = sized()?;
    let (log, _) = run_bench("noise", "")?;
    let measured = value(&read_values(&log), "vn_uvrms").map_err(|e| e.to_string())?;
    close("noise µVrms, ngspice against κ·kT/C", measured, sizing.noise_band().sqrt() * 1e6, 0.25)
}

/// The deck's trapezoid integral of the spectrum against ngspice's own total, which sums each device's
/// power-law integral between the points.
fn noise_two_integrals() -> Result<(), String> {
    let (log, _) = run_bench("noise", "setplot noise2\nlet vn_total_uvrms = onoise_total * 1e6\nprint vn_total_uvrms\n")?;
    let values = read_values(&log);
    let trapezoid = value(&values, "vn_uvrms").map_err(|e| e.to_string())?;
    let total = value(&values, "vn_total_uvrms").map_err(|e| e.to_string())?;
    close("noise µVrms, trapezoid against ngspice's total", trapezoid, total, 0.01)
}

/// The noise bench on the variant high-pass of tests/cases/hpf_variant, extracted with `signoff sim`, against
/// the same bench on its schematic. Its extracted wiring on out once made ngspice's total NaN.
fn noise_variant_extracted() -> Result<(), String> {
    let built = Command::new(env!("CARGO_BIN_EXE_furl"))
        .current_dir(root())
        .args(["build", "tests/cases/hpf_variant/hpf.toml", "--out", "build/variant"])
        .output()
        .map_err(|e| e.to_string())?;
    ensure(built.status.success(), || format!("furl build: {}", String::from_utf8_lossy(&built.stderr)))?;
    let figure = |netlist: &str| -> Result<f64, String> {
        let out = scratch(&format!("bench-variant-{netlist}"));
        let mut command = Command::new("signoff");
        command.current_dir(root()).args(["sim", "tests/cases/hpf_variant/signoff.toml", "noise", "--corner", "tt", "--out"]).arg(&out);
        if netlist == "schematic" {
            command.arg("--schematic");
        }
        let run = command.output().map_err(|e| format!("signoff sim: {e}"))?;
        ensure(run.status.success(), || format!("signoff sim on the {netlist}: {}", String::from_utf8_lossy(&run.stderr)))?;
        let log = std::fs::read_to_string(out.join("spec/noise/tt/run.log")).map_err(|e| format!("the {netlist} run's log: {e}"))?;
        value(&read_values(&log), "vn_uvrms").map_err(|e| format!("the {netlist}: {e}"))
    };
    close("variant noise µVrms, extracted against schematic", figure("extracted")?, figure("schematic")?, 0.10)
}

/// Each triangle's peak error against a first-order high-pass at the fc of the same schematic, applied to
/// the triangle's rise by hand.
fn ecg_against_hand() -> Result<(), String> {
    let (ac_log, _) = run_bench("ac", "")?;
    let fc = value(&read_values(&ac_log), "fc_hz").map_err(|e| e.to_string())?;
    let (_, dir) = run_bench("ecg", "")?;
    let wave = measure::read(&dir.join("ecg.txt"), 2).map_err(|e| e.to_string())?;
    let [small, large] = measure::last_two(&measure::triangles(&wave).map_err(|e| e.to_string())?).map_err(|e| e.to_string())?;
    let hand = measure::ramp_error_pct(fc, 2e-3);
    println!("        fc {fc:.5} Hz");
    close("0.4 mV peak error %, against the hand high-pass", small.error_pct(), hand, 0.3)?;
    close("6.4 mV peak error %, against the hand high-pass", large.error_pct(), hand, 0.3)
}

/// Every deck has a title line, one thread, and abstol and gmin at 1e-16 or tighter, and feeds the cell
/// from {vdd}.
fn decks_keep_the_rules() -> Result<(), String> {
    let folder = root().join("benches/hpf");
    let mut decks: Vec<PathBuf> = std::fs::read_dir(&folder).map_err(|e| e.to_string())?.filter_map(|e| e.ok().map(|e| e.path())).collect();
    decks.sort();
    ensure(decks.len() == 8, || format!("{} decks in {}", decks.len(), folder.display()))?;
    for deck in &decks {
        let text = std::fs::read_to_string(deck).map_err(|e| e.to_string())?;
        let name = deck.file_name().and_then(|n| n.to_str()).unwrap_or_default();
        ensure(text.starts_with("* furl_hpf "), || format!("{name}: no title line"))?;
        ensure(text.contains("set num_threads=1"), || format!("{name}: not one thread"))?;
        ensure(text.contains(".option abstol=1e-16 gmin=1e-16"), || format!("{name}: abstol and gmin"))?;
        ensure(text.contains("vdd vdd 0 {vdd}"), || format!("{name}: not fed from {{vdd}}"))?;
        ensure(!text.contains(" m="), || format!("{name}: m="))?;
    }
    ensure(Path::new(&folder).join("ac.sp").exists(), || "no ac deck".into())
}

/// The PTAT reference's decks: a title line, one thread, abstol and gmin at 1e-16, the cell fed from {vdd}, and
/// every figure that signoff/ptat.limits.toml names printed by its deck.
fn ptat_decks_keep_the_rules() -> Result<(), String> {
    let folder = root().join("benches/ptat");
    let limits = std::fs::read_to_string(root().join("signoff/ptat.limits.toml")).map_err(|e| e.to_string())?;
    let figures: Vec<&str> = limits.lines().filter_map(|l| l.strip_prefix("figure = \"")?.strip_suffix('"')).filter(|f| !f.contains("area_um2")).collect();
    ensure(figures.len() >= 8, || format!("{} figures in the limits", figures.len()))?;
    for figure in figures {
        let (bench, name) = figure.split_once('.').ok_or(format!("figure {figure}"))?;
        let text = std::fs::read_to_string(folder.join(format!("{bench}.sp"))).map_err(|e| format!("{bench}.sp: {e}"))?;
        ensure(text.starts_with("* furl_ptat "), || format!("{bench}.sp: no title line"))?;
        ensure(text.contains("set num_threads=1"), || format!("{bench}.sp: not one thread"))?;
        ensure(text.contains(".option abstol=1e-16 gmin=1e-16"), || format!("{bench}.sp: abstol and gmin"))?;
        ensure(text.contains("{vdd}"), || format!("{bench}.sp: not fed from {{vdd}}"))?;
        let printed = text.lines().any(|l| l.trim_start().starts_with("print ") && l.split_whitespace().any(|w| w == name));
        ensure(printed, || format!("{bench}.sp prints no {name}"))?;
    }
    Ok(())
}
