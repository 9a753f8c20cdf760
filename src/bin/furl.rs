use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: furl build DESCRIPTION.toml [...] --out FOLDER
       furl size DESCRIPTION.toml [--point PROCESS,CAP,VDD,TEMP ...]
       furl calibrate DESCRIPTION.toml [--work FOLDER]
       furl rules [--core CELL ...] GDS [...]
       furl compose DESCRIPTION.toml [...] [--work FOLDER]
       furl ratio DESCRIPTION.toml [...]
       furl measure sine|thd|ecg WAVE [FC]
       furl datasheet VALUES.csv LIMITS.toml
       furl clock osc|startup FOLDER";

fn build(args: &[String]) -> Result<(), String> {
    let mut files = Vec::new();
    let mut out: Option<PathBuf> = None;
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--out" => out = Some(rest.next().ok_or(USAGE)?.into()),
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
            file => files.push(PathBuf::from(file)),
        }
    }
    let out = out.ok_or(USAGE)?;
    if files.is_empty() {
        return Err(USAGE.into());
    }

    // every description is checked and drawn before the first file is written
    let mut cells = Vec::new();
    let mut symbols = Vec::new();
    let mut named: Vec<(String, &Path)> = Vec::new();
    for file in &files {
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
    furl::design::write_views(&cells, &out).map_err(|e| e.to_string())?;
    furl::design::write_symbols(&symbols, &out).map_err(|e| e.to_string())?;
    for cell in &cells {
        println!("{}", cell.name);
    }
    Ok(())
}

fn is_hpf(file: &Path) -> bool {
    std::fs::read_to_string(file).map(|t| furl::cells::hpf::is_hpf(&t)).unwrap_or(false)
}

fn is_relax(file: &Path) -> bool {
    std::fs::read_to_string(file).map(|t| furl::cells::relax::is_relax(&t)).unwrap_or(false)
}

fn sized(file: &Path) -> Result<furl::size::Sizing, String> {
    let desc = furl::cells::hpf::load(file).map_err(|e| e.to_string())?;
    let cal = furl::size::Calibration::load(&desc.calibration).map_err(|e| e.to_string())?;
    furl::size::size(&desc, &cal).map_err(|e| e.to_string())
}

fn size(args: &[String]) -> Result<(), String> {
    let Some((file, rest)) = args.split_first() else { return Err(USAGE.into()) };
    let mut points = Vec::new();
    let mut rest = rest.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--point" => points.push(rest.next().ok_or(USAGE)?.clone()),
            _ => return Err(USAGE.into()),
        }
    }
    let file = Path::new(file);
    let desc = furl::cells::hpf::load(file).map_err(|e| e.to_string())?;
    let sizing = sized(file)?;
    if points.is_empty() {
        print!("{}", furl::size::report(&desc, &sizing));
        return Ok(());
    }
    let cal = furl::size::Calibration::load(&desc.calibration).map_err(|e| e.to_string())?;
    let mut rows = Vec::new();
    for text in &points {
        let bad = || format!("--point {text}: give PROCESS,CAP,VDD,TEMP (for example ss,low,1.62,0)");
        let parts: Vec<&str> = text.split(',').collect();
        let [process, cap, vdd, temp] = parts[..] else { return Err(bad()) };
        let (vdd, temp): (f64, f64) = (vdd.parse().map_err(|_| bad())?, temp.parse().map_err(|_| bad())?);
        let (fc, ratio) = furl::size::point(&desc, &cal, &sizing.hpf, process, cap, vdd, temp).map_err(|e| format!("--point {text}: {}", e.message))?;
        rows.push(format!("| {process} | {cap} | {vdd} | {temp} | {fc:.4} | {ratio:.4} |"));
    }
    println!("| process | cap | vdd V | temp C | fc Hz | fc_ratio |\n|---|---|---|---|---|---|\n{}", rows.join("\n"));
    Ok(())
}

fn calibrate(args: &[String]) -> Result<(), String> {
    let mut file = None;
    let mut work = PathBuf::from("build/calibrate");
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--work" => work = rest.next().ok_or(USAGE)?.into(),
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
            name if file.is_none() => file = Some(PathBuf::from(name)),
            _ => return Err(USAGE.into()),
        }
    }
    let file = file.ok_or(USAGE)?;
    let desc = furl::cells::hpf::load(&file).map_err(|e| e.to_string())?;
    let cal = furl::calibrate::calibrate(&desc, &work).map_err(|e| e.to_string())?;
    let command = format!("furl calibrate {}", file.display());
    std::fs::write(&desc.calibration, furl::calibrate::to_toml(&cal, &command))
        .map_err(|e| format!("can't write {}: {e}", desc.calibration.display()))?;
    print!("{}", furl::calibrate::summary(&cal));
    println!("\nwritten to {}", desc.calibration.display());
    Ok(())
}

fn rules(args: &[String]) -> Result<(), String> {
    let mut files = Vec::new();
    let mut core: Vec<String> = Vec::new();
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--core" => core.push(rest.next().ok_or(USAGE)?.clone()),
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
            file => files.push(file.to_string()),
        }
    }
    if files.is_empty() {
        return Err(USAGE.into());
    }

    let mut failed = 0;
    let mut cells = Vec::new();
    for file in &files {
        match furl::rules::read(Path::new(file)) {
            Ok(layout) => {
                let wants_core = furl::rules::CORE_RING_CELLS.contains(&layout.name.as_str()) || core.contains(&layout.name);
                let report = furl::rules::check(&layout, wants_core);
                println!("{}", report.line());
                failed += usize::from(!report.passed());
                cells.push(layout.name);
            }
            Err(e) => {
                println!("{file}  ERROR  {}", e.message);
                failed += 1;
            }
        }
    }
    for name in core.iter().filter(|n| !cells.contains(n)) {
        println!("{name}  ERROR  --core names a cell that none of the files holds");
        failed += 1;
    }
    if failed > 0 {
        return Err(format!("rules: {failed} of {} cells failed", files.len() + core.iter().filter(|n| !cells.contains(n)).count()));
    }
    Ok(())
}

fn designs(files: &[PathBuf]) -> Result<Vec<(String, furl::design::Design)>, String> {
    if files.is_empty() {
        return Err(USAGE.into());
    }
    files.iter().map(|f| furl::design::load(f).map(|d| (f.display().to_string(), d)).map_err(|e| e.to_string())).collect()
}

fn compose(args: &[String]) -> Result<(), String> {
    let mut files = Vec::new();
    let mut work = PathBuf::from("build/compose");
    let mut rest = args.iter();
    while let Some(arg) = rest.next() {
        match arg.as_str() {
            "--work" => work = rest.next().ok_or(USAGE)?.into(),
            flag if flag.starts_with('-') => return Err(format!("unknown option {flag}\n{USAGE}")),
            file => files.push(PathBuf::from(file)),
        }
    }
    let designs = designs(&files)?;
    let (path, keys) = furl::compose::keys(&designs).map_err(|e| e.to_string())?;
    let data = furl::compose::compose(&designs[0].1.kit, &keys, &work).map_err(|e| e.to_string())?;
    let command = format!("furl compose {}", files.iter().map(|f| f.display().to_string()).collect::<Vec<_>>().join(" "));
    std::fs::write(&path, furl::compose::to_toml(&data, &command)).map_err(|e| format!("can't write {}: {e}", path.display()))?;
    print!("{}", furl::compose::summary(&data));
    println!("written to {}", path.display());
    Ok(())
}

fn ratio(args: &[String]) -> Result<(), String> {
    if let Some(flag) = args.iter().find(|a| a.starts_with('-')) {
        return Err(format!("unknown option {flag}\n{USAGE}"));
    }
    let files: Vec<PathBuf> = args.iter().map(PathBuf::from).collect();
    let mut out = String::new();
    for (file, design) in designs(&files)? {
        out.push_str(&furl::ratio::design_report(&file, &design).map_err(|e| e.to_string())?);
    }
    if out.is_empty() {
        return Err("the descriptions hold no mirror".into());
    }
    print!("{out}");
    Ok(())
}

/// The figures of the sine, thd and ecg benches, from the waveform a deck wrote with wrdata.
fn measure(args: &[String]) -> Result<(), String> {
    use furl::measure;
    let err = |e: furl::Error| e.to_string();
    match args {
        [kind, wave, fc] if kind == "sine" => {
            let text = std::fs::read_to_string(fc).map_err(|e| format!("{fc}: can't read: {e}"))?;
            let expected = measure::printed(fc, &text, "fc_hz").map_err(err)?;
            let (gain, f) = measure::sine_gain(&measure::read(Path::new(wave), 2).map_err(err)?, expected).map_err(|e| format!("{wave}: {}", e.message))?;
            println!("gain_at_fc = {gain:.6}\nsine_hz = {f:.6}");
        }
        [kind, wave] if kind == "thd" => {
            let (thd, f) = measure::thd_pct(&measure::read(Path::new(wave), 2).map_err(err)?).map_err(|e| format!("{wave}: {}", e.message))?;
            println!("thd_pct = {thd:.6}\nthd_hz = {f:.4}");
        }
        [kind, wave] if kind == "ecg" => {
            let peaks = measure::triangles(&measure::read(Path::new(wave), 2).map_err(err)?).map_err(|e| format!("{wave}: {}", e.message))?;
            let [small, large] = measure::last_two(&peaks).map_err(|e| format!("{wave}: {}", e.message))?;
            println!("peak_error_pct = {:.4}", measure::worse(small.error_pct(), large.error_pct()));
            println!("small_error_pct = {:.4}\nlarge_error_pct = {:.4}", small.error_pct(), large.error_pct());
        }
        _ => return Err(USAGE.into()),
    }
    Ok(())
}

/// The datasheet, from the values that a sign-off run left and the specification's table.
fn datasheet(args: &[String]) -> Result<(), String> {
    use furl::datasheet;
    let [values_path, limits_path] = args else { return Err(USAGE.into()) };
    let read = |p: &String| std::fs::read_to_string(p).map_err(|e| format!("{p}: can't read: {e}"));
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
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("size") => size(&args[1..]),
        Some("calibrate") => calibrate(&args[1..]),
        Some("rules") => rules(&args[1..]),
        Some("compose") => compose(&args[1..]),
        Some("ratio") => ratio(&args[1..]),
        Some("measure") => measure(&args[1..]),
        Some("datasheet") => datasheet(&args[1..]),
        Some("clock") => furl::clock::command(&args[1..]).map(|figures| print!("{figures}")),
        _ => Err(USAGE.into()),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("furl: {message}");
            ExitCode::FAILURE
        }
    }
}
