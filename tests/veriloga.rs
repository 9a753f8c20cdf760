mod harness;

use harness::{ensure, scratch};

use furl::calibrate::{self, read_values, value, Job};
use furl::cells::hpf::{self, Description};
use furl::extracted::{self, MimFigures};
use furl::size::{self, Calibration, Model, Sizing};
use furl::tech::sky130::MimModel;
use furl::veriloga::{self, Figures};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

/// A point of the comparison: tt, 1.8 V, the gate level of the benches, and this temperature and bias.
#[derive(Debug, Clone, Copy)]
struct Point {
    temp: f64,
    bias: f64,
}

const POINTS: [Point; 4] = [
    Point { temp: 27.0, bias: 10e-9 },
    Point { temp: 27.0, bias: 20e-9 },
    Point { temp: 70.0, bias: 10e-9 },
    Point { temp: 100.0, bias: 10e-9 },
];

const CASES: &[harness::Case] = &[
    ("va_compiles", compiles),
    ("va_compile_refuses_garble", compile_refuses_garble),
    ("va_ports_are_the_cell", ports_are_the_cell),
    ("va_defaults_are_the_design", defaults_are_the_design),
    ("va_coupling_read", coupling_read),
    ("va_tt_27c_10na", || point_holds(0)),
    ("va_tt_27c_20na", || point_holds(1)),
    ("va_tt_70c_10na", || point_holds(2)),
    ("va_tt_100c_10na", || point_holds(3)),
    ("va_bias_fixed_caught_at_20na", || fault_caught("va_bias_fixed", 1)),
    ("va_tap_temperature_fixed_caught_at_70c", || fault_caught("va_tap_temperature_fixed", 2)),
    ("va_temperature_fixed_caught_at_70c", || fault_caught("va_temperature_fixed", 2)),
    ("va_temperature_fixed_caught_at_100c", || fault_caught("va_temperature_fixed", 3)),
];

fn main() {
    harness::main(CASES);
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn model_file() -> PathBuf {
    root().join("veriloga/furl_hpf.va")
}

/// The committed description, sized with the committed data, once for every case.
fn design() -> Result<&'static (Description, Calibration, Sizing), String> {
    static DESIGN: OnceLock<Result<(Description, Calibration, Sizing), String>> = OnceLock::new();
    DESIGN
        .get_or_init(|| {
            let desc = hpf::load(&root().join("designs/hpf.toml")).map_err(|e| e.to_string())?;
            let cal = Calibration::load(&desc.calibration).map_err(|e| e.to_string())?;
            let sizing = size::size(&desc, &cal).map_err(|e| e.to_string())?;
            Ok((desc, cal, sizing))
        })
        .as_ref()
        .map_err(|e| e.clone())
}

// compiling the model

/// Compiles a model file with OpenVAF into `folder` and gives the `.osdi` file.
fn compile(source: &Path, folder: &Path) -> Result<PathBuf, String> {
    ensure(source.is_file(), || format!("{} does not exist", source.display()))?;
    let osdi = folder.join("furl_hpf.osdi");
    let run = Command::new("openvaf").arg(source).arg("-o").arg(&osdi).current_dir(folder).output().map_err(|e| format!("openvaf: {e}"))?;
    ensure(run.status.success(), || format!("openvaf refused {}: {}{}", source.display(), String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr)))?;
    ensure(osdi.is_file(), || format!("openvaf wrote no {}", osdi.display()))?;
    Ok(osdi)
}

/// The committed model, compiled once for every case.
fn compiled() -> Result<&'static PathBuf, String> {
    static OSDI: OnceLock<Result<PathBuf, String>> = OnceLock::new();
    OSDI.get_or_init(|| compile(&model_file(), &scratch("va-compile"))).as_ref().map_err(|e| e.clone())
}

fn compiles() -> Result<(), String> {
    compiled()?;
    let version = Command::new("openvaf").arg("--version").output().map_err(|e| format!("openvaf: {e}"))?;
    println!("        {}", String::from_utf8_lossy(&version.stdout).trim());
    Ok(())
}

fn compile_refuses_garble() -> Result<(), String> {
    let dir = scratch("va-garbled");
    let text = std::fs::read_to_string(model_file()).map_err(|e| e.to_string())?;
    let garbled = dir.join("garbled.va");
    std::fs::write(&garbled, text.replacen("analog begin", "analog begn", 1)).map_err(|e| e.to_string())?;
    ensure(compile(&garbled, &dir).is_err(), || "a model with a misspelt keyword compiled".into())?;
    ensure(compile(&dir.join("missing.va"), &dir).is_err(), || "a missing model compiled".into())
}

// the model file against the design

fn ports_are_the_cell() -> Result<(), String> {
    let text = std::fs::read_to_string(model_file()).map_err(|e| e.to_string())?;
    let (name, ports) = veriloga::ports("veriloga/furl_hpf.va", &text).map_err(|e| e.to_string())?;
    let (_, _, sizing) = design()?;
    ensure(name == sizing.hpf.name && ports == hpf::PORTS, || format!("module {name}({}), the cell {}({})", ports.join(", "), sizing.hpf.name, hpf::PORTS.join(", ")))
}

fn defaults_are_the_design() -> Result<(), String> {
    let (desc, cal, sizing) = design()?;
    let text = std::fs::read_to_string(model_file()).map_err(|e| e.to_string())?;
    let given = veriloga::parameters("veriloga/furl_hpf.va", &text).map_err(|e| e.to_string())?;
    let wanted = veriloga::defaults(desc, cal, sizing).map_err(|e| e.to_string())?;
    println!("        | parameter | model file | design |");
    for (name, value) in &wanted {
        println!("        | {name} | {:.4e} | {value:.4e} |", given.get(*name).copied().unwrap_or(f64::NAN));
    }
    veriloga::check_defaults(&given, &wanted).map_err(|e| e.to_string())
}

// Cc and Cp of the extracted cell

fn coupling_read() -> Result<(), String> {
    let model = MimModel { area_cap: 2e-15, dw: 0.15 };
    let lines = [
        "X1 out__a in__b sky130_fd_pr__cap_mim_m3_1 w=30 l=30",
        "X2 in__c out sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
        "X3 ref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=22.885",
        "C1 out__a in 1e-15",
        "C2 out__a vss 2e-15",
        "C3 vss out__b 3e-15",
        "C4 out__a out__b 5e-15",
        "C5 ref vss 7e-15",
        "R1 out out__a 1",
    ];
    let read = |body: &[&str]| -> Result<MimFigures, String> {
        let text = format!(".subckt x in out ref vss\n{}\n.ends x\n", body.join("\n"));
        let netlist = extracted::parse("case", &text).map_err(|e| e.to_string())?;
        extracted::mim_between(&netlist, &model, "out", "in").map_err(|e| e.to_string())
    };
    let devices = model.capacitance(30.0, 30.0) + model.capacitance(10.0, 10.0);
    let reversed: Vec<&str> = lines.iter().rev().copied().collect();
    for body in [&lines[..], &reversed[..]] {
        let f = read(body)?;
        let near = |a: f64, b: f64| (a - b).abs() < 1e-21;
        ensure(near(f.devices, devices) && near(f.wiring, 1e-15) && near(f.elsewhere, 5e-15), || format!("{f:?}"))?;
    }

    let mut to_vss = lines.to_vec();
    to_vss.push("X4 out__d vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30");
    ensure(read(&to_vss).is_err(), || "a MiM from out to vss was read".into())?;
    ensure(read(&lines[2..]).is_err(), || "a cell with no MiM between out and in was read".into())?;
    let mut no_width = lines.to_vec();
    no_width[0] = "X1 out__a in__b sky130_fd_pr__cap_mim_m3_1 l=30";
    ensure(read(&no_width).is_err(), || "a MiM with no w was read".into())?;
    let mut garbled = lines.to_vec();
    garbled[4] = "C2 out__a vss 2x";
    ensure(read(&garbled).is_err(), || "a garbled capacitance was read".into())
}

/// Cc and Cp of the extracted cell: the MiM devices and wiring between out and in, and every other
/// capacitance on out with the devices' own at tt 27 C as the calibration gives them.
struct Extraction {
    netlist: String,
    figures: MimFigures,
    devices: f64,
}

impl Extraction {
    fn cc(&self) -> f64 {
        self.figures.between()
    }

    fn cp(&self) -> f64 {
        self.figures.elsewhere + self.devices
    }
}

/// Writes the views of the committed design under build/ and extracts the cell with `signoff extract`, once.
fn extraction() -> Result<&'static Extraction, String> {
    static EXTRACTION: OnceLock<Result<Extraction, String>> = OnceLock::new();
    EXTRACTION
        .get_or_init(|| {
            let (desc, cal, sizing) = design()?;
            let netlist = harness::signoff_extract(sizing.hpf.layout(), "signoff/hpf.toml")?;
            let parsed = extracted::parse("furl_hpf extracted", &netlist).map_err(|e| e.to_string())?;
            let mim = desc.kit.mim_model().map_err(|e| e.to_string())?;
            let figures = extracted::mim_between(&parsed, &mim, "out", "in").map_err(|e| e.to_string())?;
            let op = Model::new(cal).op("tt", veriloga::TNOM, 1.8, sizing.hpf.divider.stages, desc.bias).map_err(|e| e.to_string())?;
            let extraction = Extraction { netlist, figures, devices: op.cp };
            println!(
                "        extracted Cc {:.4} pF ({:.4} devices, {:.4} wiring), Cp {:.2} fF ({:.2} wiring, {:.2} devices)",
                extraction.cc() * 1e12,
                figures.devices * 1e12,
                figures.wiring * 1e12,
                extraction.cp() * 1e15,
                figures.elsewhere * 1e15,
                op.cp * 1e15
            );
            Ok(extraction)
        })
        .as_ref()
        .map_err(|e| e.clone())
}

// the .ac runs

/// The figures and DC levels of one run.
#[derive(Debug, Clone, Copy)]
struct Run {
    figures: Figures,
    out: f64,
    ibias: f64,
    idd: f64,
}

const MEASURE: &str = ".control\nset num_threads=1\nset numdgt=8\nop\nlet out_v = v(out)\nlet ibias_v = v(ibias)\nlet idd_a = -i(vdd)\n\
    print out_v ibias_v idd_a\nac dec 100 0.01 1k\nmeas ac gain_db find vdb(out) at=100\nlet edge = gain_db - 3\n\
    meas ac fc when vdb(out)=edge\nlet fc_hz = fc\nprint fc_hz gain_db\n.endc\n.end\n";

fn sources(point: Point) -> String {
    format!(
        "{}\n.temp {}\nvin in 0 dc 0 ac 1\nvcm vcm 0 {}\nvdd vdd 0 1.8\nibias 0 ibias {:e}\n",
        calibrate::OPTIONS,
        point.temp,
        calibrate::VCM,
        point.bias
    )
}

fn label(point: Point) -> String {
    format!("tt {} C {} nA", point.temp, point.bias * 1e9)
}

fn read_run(log: &str) -> Result<Run, String> {
    let values = read_values(log);
    let get = |name: &str| value(&values, name).map_err(|e| e.to_string());
    Ok(Run { figures: Figures { gain_db: get("gain_db")?, fc_hz: get("fc_hz")? }, out: get("out_v")?, ibias: get("ibias_v")?, idd: get("idd_a")? })
}

/// The extracted cell at every point, two runs at a time, once.
fn transistor_level() -> Result<&'static Vec<Run>, String> {
    static RUNS: OnceLock<Result<Vec<Run>, String>> = OnceLock::new();
    RUNS.get_or_init(|| {
        let extraction = extraction()?;
        let (desc, _, _) = design()?;
        let dir = scratch("va-transistor");
        let mut jobs = Vec::new();
        for (i, point) in POINTS.iter().enumerate() {
            let folder = dir.join(format!("point{i}"));
            std::fs::create_dir_all(&folder).map_err(|e| e.to_string())?;
            std::fs::write(folder.join("furl_hpf.spice"), &extraction.netlist).map_err(|e| e.to_string())?;
            let deck = format!(
                "* furl_hpf extracted, .ac at {}\n{}\n.include furl_hpf.spice\n{}xdut in out ref vcm ibias vdd 0 furl_hpf\n{MEASURE}",
                label(*point),
                calibrate::models(&desc.kit, "tt"),
                sources(*point)
            );
            jobs.push(Job { folder, deck });
        }
        calibrate::run(&jobs, 2).into_iter().map(|log| read_run(&log.map_err(|e| e.to_string())?)).collect()
    })
    .as_ref()
    .map_err(|e| e.clone())
}

/// The compiled model with the extracted Cc and Cp at one point.
fn model_run(osdi: &Path, point: Point, folder: &Path) -> Result<Run, String> {
    let extraction = extraction()?;
    let deck = format!(
        "* furl_hpf Verilog-A model, .ac at {}\n{}.model hpf furl_hpf cc={:e} cp={:e}\nnhpf in out ref vcm ibias vdd 0 hpf\n{}",
        label(point),
        sources(point),
        extraction.cc(),
        extraction.cp(),
        MEASURE.replacen(".control\n", &format!(".control\npre_osdi {}\n", osdi.display()), 1)
    );
    let log = calibrate::run(&[Job { folder: folder.to_path_buf(), deck }], 1).remove(0).map_err(|e| e.to_string())?;
    read_run(&log)
}

fn point_holds(index: usize) -> Result<(), String> {
    let point = POINTS[index];
    let transistor = transistor_level()?[index];
    let model = model_run(compiled()?, point, &scratch(&format!("va-model{index}")))?;
    let (m, t) = (model.figures, transistor.figures);
    println!(
        "        {}: gain {:.4} dB model, {:.4} dB transistor level; fc {:.4} Hz model, {:.4} Hz transistor level ({:+.2} %)",
        label(point),
        m.gain_db,
        t.gain_db,
        m.fc_hz,
        t.fc_hz,
        (m.fc_hz / t.fc_hz - 1.0) * 100.0
    );
    println!(
        "        {}: out {:.4} and {:.4} V, ibias {:.4} and {:.4} V, idd {:.2} and {:.2} pA",
        label(point),
        model.out,
        transistor.out,
        model.ibias,
        transistor.ibias,
        model.idd * 1e12,
        transistor.idd * 1e12
    );
    veriloga::hold(&m, &t).map_err(|e| e.to_string())
}

/// A planted fault in a copy of the model must fail the hold on fc at the point.
fn fault_caught(fault: &str, index: usize) -> Result<(), String> {
    let point = POINTS[index];
    let dir = scratch(&format!("{fault}-{index}"));
    let copy = dir.join("veriloga");
    std::fs::create_dir_all(&copy).map_err(|e| e.to_string())?;
    std::fs::copy(model_file(), copy.join("furl_hpf.va")).map_err(|e| e.to_string())?;
    let patch = std::fs::File::open(root().join(format!("tests/faults/{fault}.patch"))).map_err(|e| format!("{fault}.patch: {e}"))?;
    let applied = Command::new("patch").args(["-p1", "--quiet", "--batch"]).current_dir(&dir).stdin(patch).output().map_err(|e| format!("patch: {e}"))?;
    ensure(applied.status.success(), || format!("{fault}.patch does not apply: {}", String::from_utf8_lossy(&applied.stdout)))?;

    let osdi = compile(&copy.join("furl_hpf.va"), &dir)?;
    let model = model_run(&osdi, point, &dir.join("run"))?;
    let transistor = transistor_level()?[index];
    let verdict = veriloga::hold(&model.figures, &transistor.figures);
    println!(
        "        {fault} at {}: fc {:.4} Hz against {:.4} Hz ({:+.2} %)",
        label(point),
        model.figures.fc_hz,
        transistor.figures.fc_hz,
        (model.figures.fc_hz / transistor.figures.fc_hz - 1.0) * 100.0
    );
    match verdict {
        Err(e) if e.field == "fc" => Ok(()),
        Err(e) => Err(format!("failed on something other than fc: {e}")),
        Ok(()) => Err(format!("the model with {fault} holds at {}", label(point))),
    }
}
