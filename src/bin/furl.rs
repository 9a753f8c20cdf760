use clap::{Parser, Subcommand};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

// a repeated --out or --work takes its last value
#[derive(Parser)]
#[command(name = "furl", about, args_override_self = true)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Check the descriptions and write the views of every cell they name
    Build {
        #[arg(value_name = "DESCRIPTION.toml", required = true)]
        files: Vec<PathBuf>,
        /// Folder that receives the views
        #[arg(long, value_name = "FOLDER")]
        out: PathBuf,
    },
    /// Size the high-pass and print its predicted figures against the limits
    Size {
        #[arg(value_name = "DESCRIPTION.toml")]
        file: PathBuf,
        /// Print fc and fc_ratio at this point instead, for example ss,low,1.62,0
        #[arg(long = "point", value_name = "PROCESS,CAP,VDD,TEMP")]
        points: Vec<String>,
    },
    /// Write the high-pass calibration data from ngspice runs on the kit
    Calibrate {
        #[arg(value_name = "DESCRIPTION.toml")]
        file: PathBuf,
        /// Folder for the ngspice runs
        #[arg(long, value_name = "FOLDER", default_value = "build/calibrate")]
        work: PathBuf,
    },
    /// Check furl's own guard-ring rule on written GDS
    Rules {
        /// Description that builds the cells; every GDS cell must be named by one, and a high-pass's asks for the
        /// core ring
        #[arg(long = "design", value_name = "DESCRIPTION.toml", required = true)]
        designs: Vec<PathBuf>,
        #[arg(value_name = "GDS", required = true)]
        files: Vec<PathBuf>,
    },
    /// Write the series composition data that ratio reads
    Compose {
        #[arg(value_name = "DESCRIPTION.toml", required = true)]
        files: Vec<PathBuf>,
        /// Folder for the ngspice runs
        #[arg(long, value_name = "FOLDER", default_value = "build/compose")]
        work: PathBuf,
    },
    /// Print every mirror branch's current over the reference's
    Ratio {
        #[arg(value_name = "DESCRIPTION.toml", required = true)]
        files: Vec<PathBuf>,
    },
    /// Take the figure of a high-pass bench from the waveform its deck wrote
    Measure {
        #[command(subcommand)]
        bench: Bench,
    },
    /// Print the datasheet from the values of a sign-off run and the specification's limits
    Datasheet {
        #[arg(value_name = "VALUES.csv")]
        values: String,
        #[arg(value_name = "LIMITS.toml")]
        limits: String,
    },
    /// Print the frequency, current and start-up figures of one run of the oscillator's osc bench
    // The bench stays free text and furl::clock::command refuses an unknown one, so the refusal is one line
    // on stderr like any other error of a run.
    Clock {
        /// Bench that made the run: osc
        #[arg(value_name = "BENCH")]
        bench: String,
        /// Folder that holds the table the deck wrote
        #[arg(value_name = "FOLDER")]
        folder: PathBuf,
    },
}

#[derive(Subcommand)]
enum Bench {
    /// Print the gain at fc and the frequency of the sine
    Sine {
        /// Table the deck wrote with wrdata
        wave: String,
        /// File in which the deck printed fc_hz
        fc: String,
    },
    /// Print the total harmonic distortion and its fundamental
    Thd {
        /// Table the deck wrote with wrdata
        wave: String,
    },
    /// Print the peak error of the ECG-like triangles
    Ecg {
        /// Table the deck wrote with wrdata
        wave: String,
    },
}

fn build(files: &[PathBuf], out: &Path) -> Result<(), String> {
    // every description is checked and drawn before the first file is written
    let mut cells = Vec::new();
    let mut symbols = Vec::new();
    let mut named: Vec<(String, &Path)> = Vec::new();
    for file in files {
        let mut claim = |name: &str| match named.iter().find(|(n, _)| n == name) {
            Some((_, first)) => Err(format!("cell '{name}' is named in both {} and {}", first.display(), file.display())),
            None => {
                named.push((name.to_string(), file));
                Ok(())
            }
        };
        if is_hpf(file) {
            let sizing = sized(file)?;
            claim(&sizing.hpf.name)?;
            let cell = sizing.hpf.layout();
            let symbol = furl::write::xschem::symbol(&cell, &furl::cells::hpf::directions()).map_err(|e| e.to_string())?;
            symbols.push((cell.name.clone(), symbol));
            cells.push(cell);
            continue;
        }
        if is_ptat(file) {
            let ptat = furl::cells::ptat::load(file).map_err(|e| e.to_string())?;
            claim(&ptat.name)?;
            cells.push(ptat.layout());
            continue;
        }
        if is_cmamp(file) {
            let amp = furl::cells::cmamp::load(file).map_err(|e| e.to_string())?;
            claim(&amp.name)?;
            cells.push(amp.layout());
            continue;
        }
        if is_relax(file) {
            let relax = furl::cells::relax::load(file).map_err(|e| e.to_string())?;
            claim(&relax.name)?;
            cells.push(relax.layout());
            continue;
        }
        let design = furl::design::load(file).map_err(|e| e.to_string())?;
        for spec in &design.cells {
            claim(spec.name())?;
        }
        cells.extend(design.cells.iter().map(|spec| spec.build()));
    }
    furl::design::write_views(&cells, out).map_err(|e| e.to_string())?;
    furl::design::write_symbols(&symbols, out).map_err(|e| e.to_string())?;
    for cell in &cells {
        println!("{}", cell.name);
    }
    Ok(())
}

fn is_hpf(file: &Path) -> bool {
    std::fs::read_to_string(file).map(|t| furl::cells::hpf::is_hpf(&t)).unwrap_or(false)
}

fn is_ptat(file: &Path) -> bool {
    std::fs::read_to_string(file).map(|t| furl::cells::ptat::is_ptat(&t)).unwrap_or(false)
}

fn is_cmamp(file: &Path) -> bool {
    std::fs::read_to_string(file).map(|t| furl::cells::cmamp::is_cmamp(&t)).unwrap_or(false)
}

fn is_relax(file: &Path) -> bool {
    std::fs::read_to_string(file).map(|t| furl::cells::relax::is_relax(&t)).unwrap_or(false)
}

fn sized(file: &Path) -> Result<furl::size::Sizing, String> {
    let desc = furl::cells::hpf::load(file).map_err(|e| e.to_string())?;
    let cal = furl::size::Calibration::load(&desc.calibration).map_err(|e| e.to_string())?;
    furl::size::size(&desc, &cal).map_err(|e| e.to_string())
}

fn size(file: &Path, points: &[String]) -> Result<(), String> {
    let desc = furl::cells::hpf::load(file).map_err(|e| e.to_string())?;
    let sizing = sized(file)?;
    if points.is_empty() {
        print!("{}", furl::size::report(&desc, &sizing));
        return Ok(());
    }
    let cal = furl::size::Calibration::load(&desc.calibration).map_err(|e| e.to_string())?;
    let mut rows = Vec::new();
    for text in points {
        let bad = || format!("--point {text}: give PROCESS,CAP,VDD,TEMP (for example ss,low,1.62,0)");
        let parts: Vec<&str> = text.split(',').collect();
        let [process, cap, vdd, temp] = parts[..] else { return Err(bad()) };
        let (vdd, temp): (f64, f64) = (vdd.parse().map_err(|_| bad())?, temp.parse().map_err(|_| bad())?);
        let at = furl::size::point(&desc, &cal, &sizing.hpf, process, cap, vdd, temp).map_err(|e| format!("--point {text}: {}", e.message))?;
        let o = at.offset;
        rows.push(format!(
            "| {process} | {cap} | {vdd} | {temp} | {:.4} | {:.4} | {:.4} | {:.4} | {:.4} |",
            at.fc,
            at.fc_ratio,
            o.total * 1e3,
            o.followers * 1e3,
            o.sinks * 1e3
        ));
    }
    println!(
        "| process | cap | vdd V | temp C | fc Hz | fc_ratio | offset σ mV | followers σ mV | sinks σ mV |\n|---|---|---|---|---|---|---|---|---|\n{}",
        rows.join("\n")
    );
    Ok(())
}

fn calibrate(file: &Path, work: &Path) -> Result<(), String> {
    let desc = furl::cells::hpf::load(file).map_err(|e| e.to_string())?;
    let cal = furl::calibrate::calibrate(&desc, work).map_err(|e| e.to_string())?;
    let command = format!("furl calibrate {}", file.display());
    std::fs::write(&desc.calibration, furl::calibrate::to_toml(&cal, &command))
        .map_err(|e| format!("can't write {}: {e}", desc.calibration.display()))?;
    print!("{}", furl::calibrate::summary(&cal));
    println!("\nwritten to {}", desc.calibration.display());
    Ok(())
}

fn rules(designs: &[PathBuf], files: &[PathBuf]) -> Result<(), String> {
    let mut described: Vec<furl::cells::Described> = Vec::new();
    for design in designs {
        described.extend(furl::cells::described(design).map_err(|e| e.to_string())?);
    }
    let mut failed = 0;
    for file in files {
        let layout = match furl::rules::read(file) {
            Ok(layout) => layout,
            Err(e) => {
                println!("{}  ERROR  {}", file.display(), e.message);
                failed += 1;
                continue;
            }
        };
        // a cell that two descriptions name gets the core ring if either asks for it
        let named: Vec<&furl::cells::Described> = described.iter().filter(|d| d.name == layout.name).collect();
        if named.is_empty() {
            println!("{}  ERROR  no description given names this cell, so the rule can't tell whether it needs the core ring", layout.name);
            failed += 1;
            continue;
        }
        let report = furl::rules::check(&layout, named.iter().any(|d| d.core_ring));
        println!("{}", report.line());
        failed += usize::from(!report.passed());
    }
    if failed > 0 {
        return Err(format!("rules: {failed} of {} cells failed", files.len()));
    }
    Ok(())
}

fn designs(files: &[PathBuf]) -> Result<Vec<(String, furl::design::Design)>, String> {
    files.iter().map(|f| furl::design::load(f).map(|d| (f.display().to_string(), d)).map_err(|e| e.to_string())).collect()
}

fn compose(files: &[PathBuf], work: &Path) -> Result<(), String> {
    let designs = designs(files)?;
    let (path, keys) = furl::compose::keys(&designs).map_err(|e| e.to_string())?;
    let data = furl::compose::compose(&designs[0].1.kit, &keys, work).map_err(|e| e.to_string())?;
    let command = format!("furl compose {}", files.iter().map(|f| f.display().to_string()).collect::<Vec<_>>().join(" "));
    std::fs::write(&path, furl::compose::to_toml(&data, &command)).map_err(|e| format!("can't write {}: {e}", path.display()))?;
    print!("{}", furl::compose::summary(&data));
    println!("written to {}", path.display());
    Ok(())
}

fn ratio(files: &[PathBuf]) -> Result<(), String> {
    let mut out = String::new();
    for (file, design) in designs(files)? {
        out.push_str(&furl::ratio::design_report(&file, &design).map_err(|e| e.to_string())?);
    }
    if out.is_empty() {
        return Err("the descriptions hold no mirror".into());
    }
    print!("{out}");
    Ok(())
}

/// The figures of the sine, thd and ecg benches, from the waveform a deck wrote with wrdata.
fn measure(bench: &Bench) -> Result<(), String> {
    use furl::measure;
    let err = |e: furl::Error| e.to_string();
    match bench {
        Bench::Sine { wave, fc } => {
            let text = std::fs::read_to_string(fc).map_err(|e| format!("{fc}: can't read: {e}"))?;
            let expected = measure::printed(fc, &text, "fc_hz").map_err(err)?;
            let (gain, f) = measure::sine_gain(&measure::read(Path::new(wave), 2).map_err(err)?, expected).map_err(|e| format!("{wave}: {}", e.message))?;
            println!("gain_at_fc = {gain:.6}\nsine_hz = {f:.6}");
        }
        Bench::Thd { wave } => {
            let (thd, f) = measure::thd_pct(&measure::read(Path::new(wave), 2).map_err(err)?).map_err(|e| format!("{wave}: {}", e.message))?;
            println!("thd_pct = {thd:.6}\nthd_hz = {f:.4}");
        }
        Bench::Ecg { wave } => {
            let peaks = measure::triangles(&measure::read(Path::new(wave), 2).map_err(err)?).map_err(|e| format!("{wave}: {}", e.message))?;
            let [small, large] = measure::last_two(&peaks).map_err(|e| format!("{wave}: {}", e.message))?;
            println!("peak_error_pct = {:.4}", measure::worse(small.error_pct(), large.error_pct()));
            println!("small_error_pct = {:.4}\nlarge_error_pct = {:.4}", small.error_pct(), large.error_pct());
        }
    }
    Ok(())
}

/// The datasheet, from the values that a sign-off run left and the specification's table.
fn datasheet(values_path: &str, limits_path: &str) -> Result<(), String> {
    use furl::datasheet;
    let read = |p: &str| std::fs::read_to_string(p).map_err(|e| format!("{p}: can't read: {e}"));
    let values = datasheet::parse_values(values_path, &read(values_path)?).map_err(|e| e.to_string())?;
    let (rows, corners) = datasheet::parse_limits(limits_path, &read(limits_path)?).map_err(|e| e.to_string())?;
    let text = std::fs::read_to_string(limits_path).unwrap_or_default();
    let cell = text.parse::<toml::Table>().ok().and_then(|t| {
        t.get("spec")?.as_array()?.iter().find_map(|r| r.get("cell")?.as_str().map(str::to_string))
    });
    let (summary, pins) = match cell.as_deref() {
        Some("furl_hpf") => (furl::cells::hpf::SUMMARY, &furl::cells::hpf::PINS[..]),
        other => return Err(format!("{limits_path}: no datasheet for the cell {other:?}")),
    };
    let command = format!("furl datasheet {values_path} {limits_path}");
    let run = format!("signoff run {}", limits_path.replace(".limits.toml", ".toml"));
    let out = datasheet::render(cell.as_deref().unwrap_or_default(), summary, pins, &rows, &corners, &values, &command, &run).map_err(|e| e.to_string())?;
    print!("{out}");
    Ok(())
}

fn main() -> ExitCode {
    let result = match Cli::parse().command {
        Command::Build { files, out } => build(&files, &out),
        Command::Size { file, points } => size(&file, &points),
        Command::Calibrate { file, work } => calibrate(&file, &work),
        Command::Rules { designs, files } => rules(&designs, &files),
        Command::Compose { files, work } => compose(&files, &work),
        Command::Ratio { files } => ratio(&files),
        Command::Measure { bench } => measure(&bench),
        Command::Datasheet { values, limits } => datasheet(&values, &limits),
        Command::Clock { bench, folder } => furl::clock::command(&bench, &folder).map(|figures| print!("{figures}")),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("furl: {message}");
            ExitCode::FAILURE
        }
    }
}
