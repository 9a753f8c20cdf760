use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "usage: furl build DESCRIPTION.toml [...] --out FOLDER
       furl size DESCRIPTION.toml
       furl calibrate DESCRIPTION.toml [--work FOLDER]";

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
    let mut netlists = Vec::new();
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
            netlists.push((sizing.hpf.name.clone(), sizing.hpf.netlist()));
            continue;
        }
        let design = furl::design::load(file).map_err(|e| e.to_string())?;
        for spec in &design.cells {
            claim(spec.name())?;
        }
        cells.extend(design.cells.iter().map(|spec| spec.build()));
    }
    if !cells.is_empty() {
        furl::design::write_views(&cells, &out).map_err(|e| e.to_string())?;
    }
    for (name, text) in &netlists {
        let folder = out.join("spice");
        std::fs::create_dir_all(&folder).map_err(|e| format!("--out: can't make {}: {e}", folder.display()))?;
        let path = folder.join(format!("{name}.spice"));
        std::fs::write(&path, text).map_err(|e| format!("--out: can't write {}: {e}", path.display()))?;
    }
    for name in cells.iter().map(|c| &c.name).chain(netlists.iter().map(|n| &n.0)) {
        println!("{name}");
    }
    Ok(())
}

fn is_hpf(file: &Path) -> bool {
    std::fs::read_to_string(file).map(|t| furl::cells::hpf::is_hpf(&t)).unwrap_or(false)
}

fn sized(file: &Path) -> Result<furl::size::Sizing, String> {
    let desc = furl::cells::hpf::load(file).map_err(|e| e.to_string())?;
    let cal = furl::size::Calibration::load(&desc.calibration).map_err(|e| e.to_string())?;
    furl::size::size(&desc, &cal).map_err(|e| e.to_string())
}

fn size(args: &[String]) -> Result<(), String> {
    let [file] = args else { return Err(USAGE.into()) };
    let file = Path::new(file);
    let desc = furl::cells::hpf::load(file).map_err(|e| e.to_string())?;
    let sizing = sized(file)?;
    print!("{}", furl::size::report(&desc, &sizing));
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

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
        Some("size") => size(&args[1..]),
        Some("calibrate") => calibrate(&args[1..]),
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
