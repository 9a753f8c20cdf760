use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: furl build DESCRIPTION.toml [...] --out FOLDER";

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
    for file in &files {
        let design = furl::design::load(file).map_err(|e| e.to_string())?;
        cells.extend(design.cells.iter().map(|spec| spec.build()));
    }
    furl::design::write_views(&cells, &out).map_err(|e| e.to_string())?;
    for cell in &cells {
        println!("{}", cell.name);
    }
    Ok(())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let result = match args.first().map(String::as_str) {
        Some("build") => build(&args[1..]),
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
