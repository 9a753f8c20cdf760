//! `furl calibrate` runs ngspice on the drawn units at every process corner and temperature, one
//! process a point, and writes the data that `furl::size` reads. Each point's deck holds a follower unit
//! with an ideal sink, swept from 0.1 pA into moderate inversion, and the high-pass's DC circuit for
//! every stage count, with the divider's outputs reaching the follower pair through 0 V sources. The MiM
//! unit is measured at the three cap corners on its own.

use crate::cells::hpf::{mos_lines, Description, Hpf, MimUnit, MIM};
use crate::error::{Error, Result};
use crate::prim::bult::Bult;
use crate::prim::mos::{MosUnit, Nets};
use crate::size::{acm_factor, thermal_voltage, Calibration, CORNERS};
use crate::tech::sky130::NFET_01V8;
use crate::tech::Kit;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

pub const TEMPS: [f64; 4] = [0.0, 27.0, 70.0, 100.0];
pub const STAGES: [u32; 7] = [8, 9, 10, 11, 12, 13, 14];

/// Sink currents of one follower unit in the table, pA, and the strong currents that find the
/// specific current, A.
pub const SINK_PA: [f64; 11] = [0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0, 200.0];
pub const STRONG_A: [f64; 10] = [1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 2e-7, 3e-7, 5e-7, 1e-6, 3e-6];

/// The two MiM sizes whose capacitances give the kit's area term and edge growth, um.
pub const MIM_PROBES: [f64; 2] = [10.0, 30.0];

/// Parallel ngspice processes at most.
pub const PARALLEL: usize = 4;

/// Options every deck carries; the defaults are of the order of the currents here.
pub const OPTIONS: &str = ".option abstol=1e-16 gmin=1e-16 reltol=1e-5";

/// One ngspice run in its own folder.
#[derive(Debug, Clone)]
pub struct Job {
    pub folder: PathBuf,
    pub deck: String,
}

/// Runs each job as one single-threaded ngspice process, at most `parallel` at a time, and gives each
/// job's log in order.
pub fn run(jobs: &[Job], parallel: usize) -> Vec<Result<String>> {
    let next = AtomicUsize::new(0);
    let results: Mutex<Vec<Option<Result<String>>>> = Mutex::new(jobs.iter().map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..parallel.clamp(1, jobs.len().max(1)) {
            scope.spawn(|| loop {
                let i = next.fetch_add(1, Ordering::SeqCst);
                if i >= jobs.len() {
                    break;
                }
                let result = run_one(&jobs[i]);
                results.lock().expect("results")[i] = Some(result);
            });
        }
    });
    results.into_inner().expect("results").into_iter().map(|r| r.expect("every job ran")).collect()
}

fn run_one(job: &Job) -> Result<String> {
    let where_ = job.folder.display().to_string();
    std::fs::create_dir_all(&job.folder).map_err(|e| Error::new(&where_, format!("can't make the folder: {e}")))?;
    std::fs::write(job.folder.join("deck.sp"), &job.deck).map_err(|e| Error::new(&where_, format!("can't write deck.sp: {e}")))?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&job.folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| Error::new(&where_, format!("can't start ngspice: {e}")))?;
    let log = String::from_utf8_lossy(&output.stdout).to_string();
    let errors = String::from_utf8_lossy(&output.stderr).to_string();
    let _ = std::fs::write(job.folder.join("ngspice.log"), format!("{log}{errors}"));
    if !output.status.success() {
        let first = errors.lines().chain(log.lines()).find(|l| l.to_lowercase().contains("error")).unwrap_or("no message");
        return Err(Error::new(&where_, format!("ngspice failed: {first}")));
    }
    Ok(log)
}

/// Every `name = number` line of a log; ngspice may put a plot name before the vector's.
pub fn read_values(log: &str) -> BTreeMap<String, f64> {
    let mut values = BTreeMap::new();
    for line in log.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let name = name.trim();
        let name = name.rsplit('.').next().unwrap_or(name);
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        if let Ok(v) = value.trim().parse::<f64>() {
            values.insert(name.to_string(), v);
        }
    }
    values
}

/// A value the deck must have printed, finite.
pub fn value(values: &BTreeMap<String, f64>, name: &str) -> Result<f64> {
    let v = *values.get(name).ok_or_else(|| Error::new(name, "ngspice printed no value"))?;
    if !v.is_finite() {
        return Err(Error::new(name, format!("{v} is not a number")));
    }
    Ok(v)
}

/// The kit's combined models at one corner.
pub fn models(kit: &Kit, section: &str) -> String {
    format!(".lib {}/libs.tech/combined/sky130.lib.spice {section}", kit.root.display())
}

fn number(v: f64) -> String {
    format!("{v:e}")
}

/// Devices and their nets under a prefix, with `vdd`, `vcm` and `vss` (node 0) shared by every circuit.
fn prefixed(devices: Vec<crate::cell::Device>, prefix: &str) -> Vec<crate::cell::Device> {
    devices
        .into_iter()
        .map(|mut d| {
            d.name = format!("{prefix}{}", d.name);
            for t in &mut d.terminals {
                *t = match t.as_str() {
                    "vdd" | "vcm" => t.clone(),
                    "vss" => "0".to_string(),
                    other => format!("{prefix}{other}"),
                };
            }
            d
        })
        .collect()
}

/// What a point's deck is built from.
#[derive(Debug, Clone)]
pub struct Setup {
    pub ladder: MosUnit,
    pub follower: MosUnit,
    pub follower_units: u32,
    pub vcm: f64,
    pub vdds: [f64; 3],
    pub biases: [f64; 2],
}

impl Setup {
    /// Only the MOS devices of this high-pass go into a deck, so its array is a placeholder.
    fn hpf(&self, stages: u32) -> Hpf {
        Hpf {
            name: "calibration".into(),
            divider: Bult { unit: self.ladder, stages, rows: 1 },
            follower: self.follower,
            follower_units: self.follower_units,
            mim: MimUnit { w: 30000, l: 30000 },
            rows: 1,
            columns: 1,
            ref_rows: 1,
            ref_mim: MimUnit { w: 30000, l: 30000 },
        }
    }
}

fn op_param(device: &str, name: &str) -> String {
    format!("@m.{device}.m{NFET_01V8}[{name}]")
}

/// The deck of one process corner at one temperature.
pub fn point_deck(kit: &Kit, setup: &Setup, corner: &str, temp: f64) -> String {
    let mut d = String::new();
    let _ = writeln!(d, "* furl calibrate: follower unit and high-pass DC circuits, {corner}, {temp} C");
    let _ = writeln!(d, "{}", models(kit, corner));
    let _ = writeln!(d, "{OPTIONS}");
    let _ = writeln!(d, ".temp {temp}");
    let _ = writeln!(d, "vdd vdd 0 {}", setup.vdds[1]);
    let _ = writeln!(d, "vcm vcm 0 {}", setup.vcm);

    // follower unit
    let _ = writeln!(d, "\n* follower unit, ideal sink on its source");
    let mut scratch = crate::cell::Cell::new("unit");
    setup.follower.draw(&mut scratch, "u", &Nets { drain: "vdd", gate: "vcm", source: "us", body: "0" }, 0, 0);
    for line in mos_lines(scratch.devices) {
        let _ = writeln!(d, "{line}");
    }
    let _ = writeln!(d, "iu us 0 {}", number(SINK_PA[0] * 1e-12));

    // high-pass DC circuits
    for n in STAGES {
        let prefix = format!("n{n}_");
        let _ = writeln!(d, "\n* {n} stages");
        let _ = writeln!(d, "in{n} 0 {prefix}ibias {}", number(setup.biases[0]));
        for line in mos_lines(prefixed(setup.hpf(n).mos_devices("sa", "sb"), &prefix)) {
            let _ = writeln!(d, "{line}");
        }
        let _ = writeln!(d, "vsa{n} {prefix}out {prefix}sa 0");
        let _ = writeln!(d, "vsb{n} {prefix}ref {prefix}sb 0");
        let _ = writeln!(d, "iac{n} 0 {prefix}out dc 0 ac 1");
    }

    let _ = writeln!(d, "\n.control\nset num_threads=1\nset numdgt=8");
    let unit_currents: Vec<f64> = SINK_PA.iter().map(|i| i * 1e-12).chain(STRONG_A).collect();
    for (vi, vdd) in setup.vdds.iter().enumerate() {
        let _ = writeln!(d, "alter vdd = {vdd}");
        for (ii, current) in unit_currents.iter().enumerate() {
            let _ = writeln!(d, "alter iu = {}\nop", number(*current));
            let name = |q: &str| format!("u{vi}_{ii}_{q}");
            let _ = writeln!(d, "let {} = v(us)", name("vs"));
            for q in ["id", "gm", "gmbs", "gds"] {
                let _ = writeln!(d, "let {} = {}", name(q), op_param("xu", q));
            }
            let _ = writeln!(d, "print {} {} {} {} {}", name("vs"), name("id"), name("gm"), name("gmbs"), name("gds"));
        }
        for (bi, bias) in setup.biases.iter().enumerate().rev() {
            for n in STAGES {
                let _ = writeln!(d, "alter in{n} = {}", number(*bias));
            }
            let _ = writeln!(d, "op");
            for n in STAGES {
                let name = |q: &str| format!("l{vi}_{bi}_n{n}_{q}");
                let upper = format!("xn{n}_loa2");
                let _ = writeln!(d, "let {} = i(vsa{n})", name("ia"));
                let _ = writeln!(d, "let {} = i(vsb{n})", name("ib"));
                let _ = writeln!(d, "let {} = {} / {}", name("gmid"), op_param(&upper, "gm"), op_param(&upper, "id"));
                let _ = writeln!(d, "let {} = v(n{n}_out)", name("vout"));
                let _ = writeln!(d, "print {} {} {} {}", name("ia"), name("ib"), name("gmid"), name("vout"));
            }
        }
        // the last op is at the first bias
        let _ = writeln!(d, "ac lin 1 1k 1k");
        for n in STAGES {
            let name = |q: &str| format!("a{vi}_n{n}_{q}");
            let _ = writeln!(d, "let {} = real(1 / v(n{n}_out))", name("g"));
            let _ = writeln!(d, "let {} = imag(1 / v(n{n}_out)) / (2 * pi * 1000)", name("cp"));
            let _ = writeln!(d, "print {} {}", name("g"), name("cp"));
        }
    }
    let _ = writeln!(d, ".endc\n.end");
    d
}

/// The MiM deck at one cap corner: two unit sizes, each driven by 1 V of ac.
pub fn mim_deck(kit: &Kit, cap: &str) -> String {
    let section = match cap {
        "high" => "hh",
        "low" => "ll",
        _ => "tt",
    };
    let mut d = String::new();
    let _ = writeln!(d, "* furl calibrate: MiM unit capacitance, cap {cap} (typical fets)");
    let _ = writeln!(d, "{}", models(kit, section));
    let _ = writeln!(d, "{OPTIONS}");
    for (i, size) in MIM_PROBES.iter().enumerate() {
        let _ = writeln!(d, "vm{i} m{i} 0 dc 0 ac 1");
        let _ = writeln!(d, "xc{i} m{i} 0 {MIM} w={size} l={size}");
    }
    let _ = writeln!(d, ".control\nset num_threads=1\nset numdgt=8\nac lin 1 1k 1k");
    for i in 0..MIM_PROBES.len() {
        let _ = writeln!(d, "let mim{i} = abs(imag(i(vm{i}))) / (2 * pi * 1000)\nprint mim{i}");
    }
    let _ = writeln!(d, ".endc\n.end");
    d
}

/// Area term (fF/um²) and edge growth (um) from the two probe capacitances: `C = ca·(w + dw)²`.
pub fn fit_mim(small: f64, large: f64) -> Result<(f64, f64)> {
    let (a, b) = (MIM_PROBES[0], MIM_PROBES[1]);
    if !(small > 0.0 && large > small) {
        return Err(Error::new("mim", format!("capacitances {small:e} and {large:e} F do not grow with size")));
    }
    let r = (large / small).sqrt();
    let dw = (b - a * r) / (r - 1.0);
    let ca = large / (b + dw).powi(2) * 1e15;
    Ok((ca, dw))
}

/// One follower-unit operating point from the sweep.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub source_v: f64,
    pub id: f64,
    pub gm: f64,
    pub gmbs: f64,
    pub gds: f64,
}

impl Sample {
    pub fn gms(&self) -> f64 {
        self.gm + self.gmbs + self.gds
    }

    pub fn kappa(&self, temp: f64) -> f64 {
        self.id / (thermal_voltage(temp) * self.gms())
    }
}

/// ACM parameters and the weak-inversion table of the follower unit.
#[derive(Debug, Clone, PartialEq)]
pub struct UnitFit {
    pub n: f64,
    pub ispec_na_per_square: f64,
    pub vt0_v: f64,
    pub source_v: Vec<f64>,
    pub channel_pa: Vec<f64>,
    pub kappa: Vec<f64>,
}

/// In ACM, `gms·φt/I = 2/(1 + sqrt(1 + i_f))`, which is half of its weak-inversion value at `i_f = 3`,
/// and the source sits at the pinch-off voltage there. So the current where κ has grown by half over
/// its weak-inversion value is three times the specific current, and `VT0 = VG − n·VS` at that current.
/// `table` holds the samples at `SINK_PA`, `strong` those at `STRONG_A`.
pub fn fit_unit(table: &[Sample], strong: &[Sample], temp: f64, squares: f64, vcm: f64) -> Result<UnitFit> {
    if table.len() < 2 || strong.len() < 2 {
        return Err(Error::new("sweep", "too few points"));
    }
    if table.iter().chain(strong).any(|s| !(s.id > 0.0 && s.gm > 0.0 && s.gms() > 0.0 && s.source_v.is_finite())) {
        return Err(Error::new("sweep", "a point has no current or no conductance"));
    }
    let n = table.iter().map(|s| s.gms() / s.gm).sum::<f64>() / table.len() as f64;
    let weak = table[table.len() - 1].kappa(temp);

    let rise: Vec<f64> = strong.iter().map(|s| s.kappa(temp) / weak).collect();
    let cross = rise.windows(2).position(|w| w[0] < 1.5 && w[1] >= 1.5).ok_or_else(|| {
        Error::new("sweep", format!("κ never grows by half over its weak-inversion value ({:.3} at most)", rise.iter().copied().fold(0.0, f64::max)))
    })?;
    let (a, b) = (&strong[cross], &strong[cross + 1]);
    let w = (1.5 - rise[cross]) / (rise[cross + 1] - rise[cross]);
    let at_three = (a.id.ln() + w * (b.id.ln() - a.id.ln())).exp();
    let pinch = a.source_v + w * (b.source_v - a.source_v);
    let specific = at_three / 3.0;

    Ok(UnitFit {
        n,
        ispec_na_per_square: specific / squares * 1e9,
        vt0_v: vcm - n * pinch,
        source_v: table.iter().map(|s| s.source_v).collect(),
        channel_pa: table.iter().map(|s| s.id * 1e12).collect(),
        kappa: table.iter().map(|s| s.kappa(temp) / acm_factor(s.id / specific)).collect(),
    })
}

/// Reads one point's log into the data of each supply.
pub fn read_point(log: &str, setup: &Setup, corner: &str, temp: f64) -> Result<Vec<crate::size::PointData>> {
    let values = read_values(log);
    let get = |name: &str| value(&values, name).map_err(|e| Error::new(format!("{corner} {temp} C"), format!("{}: {}", e.field, e.message)));
    let squares = setup.follower.w as f64 / setup.follower.l as f64;
    let mut points = Vec::new();
    for (vi, vdd) in setup.vdds.iter().enumerate() {
        let sample = |ii: usize| -> Result<Sample> {
            let name = |q: &str| format!("u{vi}_{ii}_{q}");
            Ok(Sample { source_v: get(&name("vs"))?, id: get(&name("id"))?, gm: get(&name("gm"))?, gmbs: get(&name("gmbs"))?, gds: get(&name("gds"))? })
        };
        let table: Vec<Sample> = (0..SINK_PA.len()).map(sample).collect::<Result<_>>()?;
        let strong: Vec<Sample> = (SINK_PA.len()..SINK_PA.len() + STRONG_A.len()).map(sample).collect::<Result<_>>()?;
        let fit = fit_unit(&table, &strong, temp, squares, setup.vcm).map_err(|e| Error::new(format!("{corner} {temp} C {vdd} V"), e.message))?;

        let mut division = Vec::new();
        let mut division_high = Vec::new();
        let mut gm_id = Vec::new();
        let mut cp = Vec::new();
        for n in STAGES {
            for (bi, list) in [(0, &mut division), (1, &mut division_high)] {
                let sink = get(&format!("l{vi}_{bi}_n{n}_ia"))?;
                if sink <= 0.0 {
                    return Err(Error::new(format!("{corner} {temp} C"), format!("{n} stages sink {sink:e} A")));
                }
                list.push(setup.biases[bi] / sink);
            }
            gm_id.push(get(&format!("l{vi}_0_n{n}_gmid"))?);
            cp.push(get(&format!("a{vi}_n{n}_cp"))? * 1e15);
        }
        points.push(crate::size::PointData {
            corner: corner.to_string(),
            temp_c: temp,
            vdd_v: *vdd,
            n: fit.n,
            ispec_na_per_square: fit.ispec_na_per_square,
            vt0_v: fit.vt0_v,
            source_v: fit.source_v,
            channel_pa: fit.channel_pa,
            kappa: fit.kappa,
            division,
            division_high,
            ladder_gm_id: gm_id,
            cp_ff: cp,
        });
    }
    Ok(points)
}

/// The setup from a description, whose device units must be given.
pub fn setup(desc: &Description) -> Result<Setup> {
    let field = |name: &str| format!("{}: {name}", desc.file);
    let ladder = desc.ladder_unit.ok_or_else(|| Error::new(field("hpf.divider.unit"), "calibration needs a given unit, not auto"))?;
    let follower = desc.follower_unit.ok_or_else(|| Error::new(field("hpf.follower.unit"), "calibration needs a given unit, not auto"))?;
    let middle = (desc.vdd.0 + desc.vdd.1) / 2.0;
    Ok(Setup {
        ladder,
        follower,
        follower_units: desc.follower_units,
        vcm: VCM,
        vdds: [desc.vdd.0, (middle * 1000.0).round() / 1000.0, desc.vdd.1],
        biases: [desc.bias, 2.0 * desc.bias],
    })
}

/// Gate level of both followers in every bench.
pub const VCM: f64 = 0.9;

/// Runs every point and the MiM corners under `work`, one folder a run.
pub fn calibrate(desc: &Description, work: &Path) -> Result<Calibration> {
    let setup = setup(desc)?;
    let kit = &desc.kit;
    let mut jobs = Vec::new();
    let mut labels = Vec::new();
    for corner in CORNERS {
        for temp in TEMPS {
            jobs.push(Job { folder: work.join(format!("{corner}_{temp}")), deck: point_deck(kit, &setup, corner, temp) });
            labels.push((corner, temp));
        }
    }
    let caps = ["nominal", "high", "low"];
    for cap in caps {
        jobs.push(Job { folder: work.join(format!("mim_{cap}")), deck: mim_deck(kit, cap) });
    }
    let logs = run(&jobs, PARALLEL);

    let mut point = Vec::new();
    for ((corner, temp), log) in labels.iter().zip(&logs) {
        let log = log.as_ref().map_err(|e| e.clone())?;
        point.extend(read_point(log, &setup, corner, *temp)?);
    }
    let mut mim = Vec::new();
    for (cap, log) in caps.iter().zip(&logs[labels.len()..]) {
        let values = read_values(log.as_ref().map_err(|e| e.clone())?);
        let (ca, dw) = fit_mim(value(&values, "mim0")?, value(&values, "mim1")?)?;
        mim.push(crate::size::MimData { cap: cap.to_string(), ca_ff_per_um2: ca, dw_um: dw });
    }
    let um = |nm: i64| nm as f64 / 1000.0;
    let cal = Calibration {
        kit: kit.name.clone(),
        bias_na: setup.biases.iter().map(|b| b * 1e9).collect(),
        vcm_v: setup.vcm,
        ladder_unit: crate::size::UnitSize { w_um: um(setup.ladder.w), l_um: um(setup.ladder.l) },
        follower_unit: crate::size::UnitSize { w_um: um(setup.follower.w), l_um: um(setup.follower.l) },
        follower_units: setup.follower_units,
        stages: STAGES.to_vec(),
        sink_pa: SINK_PA.to_vec(),
        mim,
        point,
    };
    Ok(cal)
}

/// Six significant digits, in plain form where that reads well.
fn figure(v: f64) -> String {
    if v == 0.0 || (1e-3..1e6).contains(&v.abs()) {
        let digits = (5 - v.abs().log10().floor() as i32).max(0) as usize;
        let text = format!("{v:.digits$}");
        if text.contains('.') {
            let text = text.trim_end_matches('0');
            return text.strip_suffix('.').map_or(text.to_string(), |t| format!("{t}.0"));
        }
        return text;
    }
    format!("{v:.5e}")
}

fn list(values: &[f64]) -> String {
    format!("[{}]", values.iter().map(|v| figure(*v)).collect::<Vec<_>>().join(", "))
}

/// The data file. Its first line names the command that wrote it.
pub fn to_toml(cal: &Calibration, command: &str) -> String {
    let mut t = String::new();
    let _ = writeln!(t, "# Written by `{command}`: ngspice on the kit's models, one process a corner and temperature.");
    let _ = writeln!(t, "kit = \"{}\"", cal.kit);
    let _ = writeln!(t, "bias_na = {}", list(&cal.bias_na));
    let _ = writeln!(t, "vcm_v = {}", figure(cal.vcm_v));
    let _ = writeln!(t, "ladder_unit = {{ w_um = {}, l_um = {} }}", figure(cal.ladder_unit.w_um), figure(cal.ladder_unit.l_um));
    let _ = writeln!(t, "follower_unit = {{ w_um = {}, l_um = {} }}", figure(cal.follower_unit.w_um), figure(cal.follower_unit.l_um));
    let _ = writeln!(t, "follower_units = {}", cal.follower_units);
    let _ = writeln!(t, "stages = [{}]", cal.stages.iter().map(|s| s.to_string()).collect::<Vec<_>>().join(", "));
    let _ = writeln!(t, "sink_pa = {}", list(&cal.sink_pa));
    for m in &cal.mim {
        let _ = writeln!(t, "\n[[mim]]\ncap = \"{}\"\nca_ff_per_um2 = {}\ndw_um = {}", m.cap, figure(m.ca_ff_per_um2), figure(m.dw_um));
    }
    for p in &cal.point {
        let _ = writeln!(t, "\n[[point]]");
        let _ = writeln!(t, "corner = \"{}\"\ntemp_c = {}\nvdd_v = {}", p.corner, figure(p.temp_c), figure(p.vdd_v));
        let _ = writeln!(t, "n = {}\nispec_na_per_square = {}\nvt0_v = {}", figure(p.n), figure(p.ispec_na_per_square), figure(p.vt0_v));
        let _ = writeln!(t, "source_v = {}\nchannel_pa = {}\nkappa = {}", list(&p.source_v), list(&p.channel_pa), list(&p.kappa));
        let _ = writeln!(t, "division = {}\ndivision_high = {}", list(&p.division), list(&p.division_high));
        let _ = writeln!(t, "ladder_gm_id = {}\ncp_ff = {}", list(&p.ladder_gm_id), list(&p.cp_ff));
    }
    t
}

/// The table that `furl calibrate` prints: the follower unit's ACM parameters and the divider at each
/// corner and temperature, at the middle supply.
pub fn summary(cal: &Calibration) -> String {
    let vdds = cal.vdds();
    let middle = vdds[vdds.len() / 2];
    let ten = cal.stages.iter().position(|&s| s == 10);
    let mut out = format!("Calibration at {middle} V and {} nA\n\n", cal.bias_na[0]);
    out.push_str("| corner | temp C | n | Ispec nA/sq | VT0 V | κ at 5 pA | leak pA at 0.1 pA | division 8 / 10 / 14 |\n");
    out.push_str("|---|---|---|---|---|---|---|---|\n");
    let five = cal.sink_pa.iter().position(|&i| i == 5.0);
    for corner in CORNERS {
        for p in cal.point.iter().filter(|p| p.corner == corner && p.vdd_v == middle) {
            let kappa = five.map_or("-".to_string(), |k| format!("{:.4}", p.kappa[k]));
            let leak = p.channel_pa[0] - cal.sink_pa[0];
            let last = p.division.len() - 1;
            let division = ten.map_or(format!("{:.0} / - / {:.0}", p.division[0], p.division[last]), |k| {
                format!("{:.0} / {:.1} / {:.0}", p.division[0], p.division[k], p.division[last])
            });
            out.push_str(&format!(
                "| {corner} | {} | {:.4} | {:.1} | {:.4} | {kappa} | {leak:.3} | {division} |\n",
                p.temp_c, p.n, p.ispec_na_per_square, p.vt0_v
            ));
        }
    }

    // temperature coefficients over the calibrated range
    out.push_str("\n| corner | dVT0/dT mV/K | Ispec ∝ T^a, a | n at low / high T |\n|---|---|---|---|\n");
    let temps = cal.temps();
    let (cold, hot) = (temps[0], temps[temps.len() - 1]);
    for corner in CORNERS {
        let find = |t: f64| cal.point.iter().find(|p| p.corner == corner && p.temp_c == t && p.vdd_v == middle);
        if let (Some(a), Some(b)) = (find(cold), find(hot)) {
            let slope = (b.vt0_v - a.vt0_v) / (hot - cold) * 1e3;
            let power = (b.ispec_na_per_square / a.ispec_na_per_square).ln() / ((hot + 273.15) / (cold + 273.15)).ln();
            out.push_str(&format!("| {corner} | {slope:.3} | {power:.2} | {:.4} / {:.4} |\n", a.n, b.n));
        }
    }
    out.push('\n');
    for m in &cal.mim {
        out.push_str(&format!("MiM {}: {:.4} fF/um², edge {:.4} um\n", m.cap, m.ca_ff_per_um2, m.dw_um));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_read() {
        let log = "Circuit: x\nop1.u0_1_vs = 5.6e-01\nl0_0_n8_ia = 1.2e-11\nnoise = abc\nbad name = 1\n";
        let v = read_values(log);
        assert_eq!(v.get("u0_1_vs"), Some(&0.56));
        assert_eq!(v.get("l0_0_n8_ia"), Some(&1.2e-11));
        assert!(value(&v, "noise").is_err());
        assert!(value(&v, "missing").is_err());
    }

    #[test]
    fn mim_fit_round_trip() {
        let c = |w: f64| 2.0e-15 * (w + 0.15) * (w + 0.15);
        let (ca, dw) = fit_mim(c(10.0), c(30.0)).unwrap();
        assert!((ca - 2.0).abs() < 1e-9 && (dw - 0.15).abs() < 1e-9, "{ca} {dw}");
        assert!(fit_mim(c(30.0), c(10.0)).is_err());
        assert!(fit_mim(0.0, c(10.0)).is_err());
    }

    #[test]
    fn figures_written() {
        assert_eq!(figure(1.0), "1.0");
        assert_eq!(figure(797.123456), "797.123");
        assert_eq!(figure(0.5623456), "0.562346");
        assert_eq!(figure(1.5e-5), "1.50000e-5");
        assert_eq!(figure(27.0), "27.0");
    }

    /// An ideal ACM follower: `gms = I/(κw·φt)·2/(1 + sqrt(1 + i_f))`, `VS = VP − φt·F(i_f)`.
    fn ideal(current: f64, specific: f64, temp: f64) -> Sample {
        let ut = thermal_voltage(temp);
        let i_f = current / specific;
        let gms = current / (1.1 * ut) / acm_factor(i_f);
        let root = (1.0 + i_f).sqrt();
        let vp = (0.9 - 0.5) / 1.2;
        Sample { source_v: vp - ut * (root - 2.0 + (root - 1.0).ln()), id: current, gm: gms / 1.2, gmbs: gms - gms / 1.2, gds: 0.0 }
    }

    #[test]
    fn acm_fit_recovers_an_ideal_device() {
        let specific = 80e-9;
        let table: Vec<Sample> = SINK_PA.iter().map(|i| ideal(i * 1e-12, specific, 27.0)).collect();
        let strong: Vec<Sample> = STRONG_A.iter().map(|i| ideal(*i, specific, 27.0)).collect();
        let fit = fit_unit(&table, &strong, 27.0, 0.4, 0.9).unwrap();
        assert!((fit.n - 1.2).abs() < 1e-9);
        assert!((fit.ispec_na_per_square / (specific / 0.4 * 1e9) - 1.0).abs() < 0.02, "{}", fit.ispec_na_per_square);
        assert!((fit.vt0_v - 0.5).abs() < 0.005, "{}", fit.vt0_v);
        assert!(fit.kappa.iter().all(|k| (k - 1.1).abs() < 1e-3));

        // a sweep that never leaves weak inversion can't give the specific current
        let weak: Vec<Sample> = STRONG_A.iter().map(|i| ideal(*i, 1.0, 27.0)).collect();
        assert!(fit_unit(&table, &weak, 27.0, 0.4, 0.9).is_err());
        let mut broken = table.clone();
        broken[3].gm = 0.0;
        assert!(fit_unit(&broken, &strong, 27.0, 0.4, 0.9).is_err());
    }
}
