mod harness;

use harness::{ensure, scratch};

use furl::calibrate::{self, read_values, value, Job};
use furl::cells::hpf::{self, Description};
use furl::size::{self, Calibration, Model, Sizing};
use std::path::{Path, PathBuf};
use std::process::Command;

const CASES: &[harness::Case] = &[
    ("size_fc_tt_0", || fc_against_ac(0.0)),
    ("size_fc_tt_27", || fc_against_ac(27.0)),
    ("size_fc_tt_70", || fc_against_ac(70.0)),
    ("size_offset_monte_carlo", offset_monte_carlo),
    ("size_noise", noise),
    ("size_noise_parts_read", noise_parts_read),
    ("size_within_limits", within_limits),
    ("size_sigma_refuses_garble", sigma_refuses_garble),
    ("size_netlist", netlist),
    ("size_area_limit_edge", area_limit_edge),
    ("size_design_centred", design_centred),
    ("size_interpolation", interpolation),
    ("size_edges_accepted", edges_accepted),
    ("size_calibration_refuses_garble", calibration_refuses_garble),
    ("size_bad_bias_zero", || bad("bias0", &with("bias_na = 10.0", "bias_na = 0.0"), "hpf.bias_na")),
    ("size_bad_bias_negative", || bad("bias-10", &with("bias_na = 10.0", "bias_na = -10.0"), "hpf.bias_na")),
    ("size_bad_window", || bad("window", &with("fc_min_hz = 0.4", "fc_min_hz = 2.5"), "hpf.fc_min_hz")),
    ("size_bad_window_closed", || bad("closed", &with("fc_min_hz = 0.4", "fc_min_hz = 2.0"), "hpf.fc_min_hz")),
    ("size_bad_target_above", || bad("above", &with("fc_target_hz = 0.894", "fc_target_hz = 2.0001"), "hpf.fc_target_hz")),
    ("size_bad_target_below", || bad("below", &with("fc_target_hz = 0.894", "fc_target_hz = 0.3999"), "hpf.fc_target_hz")),
    ("size_bad_area", || bad("area", &with("stages = \"auto\"", "stages = 8"), "hpf.mim.rows, hpf.mim.columns")),
    ("size_bad_kit", || bad("kit", &with("kit = \"sky130A\"", "kit = \"nokit\""), "kit")),
    ("size_bad_stale_unit", || bad("stale", &with("w = 1.0, l = 10.0", "w = 1.0, l = 8.0"), "hpf.follower.unit")),
    ("size_bad_calibration_missing", || bad("nodata", &with("data/calibration.toml", "data/nothing.toml"), "nothing.toml")),
    ("size_bad_calibration_garbled", bad_calibration_garbled),
    ("size_harness_owns_misses", harness_owns_misses),
    ("size_points_take_27", points_take_27),
    ("size_noise_adds_mean_squares", noise_adds_mean_squares),
    ("size_misses_just_past_each_limit", misses_just_past_each_limit),
    ("size_misses_either_order", misses_either_order),
    ("size_ref_array_least_length", ref_array_least_length),
    ("size_box_is_the_layout", box_is_the_layout),
    ("size_limits_are_the_specification", limits_are_the_specification),
    ("size_bad_stages_deep", || bad("deep", &with("stages = \"auto\"", "stages = 12"), "fc_ratio")),
    ("size_bad_fixed_array", bad_fixed_array),
    ("size_junctions_summed", junctions_summed),
    ("size_junction_check_limits", junction_check_limits),
    ("size_junctions_extracted", junctions_extracted),
    ("size_fc_extracted", fc_extracted),
    ("size_point_matches_the_table", point_matches_the_table),
    ("size_point_refuses", point_refuses),
    ("size_pins_are_the_ports", pins_are_the_ports),
    ("size_pins_at_the_edge", pins_at_the_edge),
];

fn main() {
    harness::main(CASES);
}


fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}


fn description_text() -> String {
    std::fs::read_to_string(root().join("designs/hpf.toml")).expect("designs/hpf.toml")
}

/// The committed description with one edit, its calibration path made absolute so that it can be
/// read from a scratch folder.
fn with(from: &str, to: &str) -> String {
    let data = root().join("data/calibration.toml").display().to_string();
    let text = description_text().replacen("\"../data/calibration.toml\"", &format!("\"{data}\""), 1);
    assert!(text.contains(from), "designs/hpf.toml holds no '{from}'");
    text.replacen(from, to, 1)
}

/// The committed description, sized with the committed data.
fn sized() -> Result<(Description, Calibration, Sizing), String> {
    let desc = hpf::load(&root().join("designs/hpf.toml")).map_err(|e| e.to_string())?;
    let cal = Calibration::load(&desc.calibration).map_err(|e| e.to_string())?;
    let sizing = size::size(&desc, &cal).map_err(|e| e.to_string())?;
    Ok((desc, cal, sizing))
}

// checks

/// A prediction within a fraction of what ngspice gives.
fn within(predicted: f64, measured: f64, tolerance: f64) -> Result<(), String> {
    ensure(predicted.is_finite() && measured.is_finite() && measured != 0.0, || format!("{predicted} against {measured}"))?;
    let error = predicted / measured - 1.0;
    ensure(error.abs() <= tolerance, || {
        format!("predicted {predicted:.4e}, ngspice {measured:.4e}: {:+.1} % against ±{:.0} %", error * 100.0, tolerance * 100.0)
    })
}

/// Sample standard deviation; two finite samples or more.
fn sigma(values: &[f64]) -> Result<f64, String> {
    ensure(values.len() >= 2, || format!("{} samples", values.len()))?;
    ensure(values.iter().all(|v| v.is_finite()), || "a sample is not a number".into())?;
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    Ok((values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt())
}

fn within_limits() -> Result<(), String> {
    for measured in [1.0, -1.0] {
        within(1.0499 * measured, measured, 0.05).map_err(|e| format!("inside: {e}"))?;
        within(0.9501 * measured, measured, 0.05).map_err(|e| format!("inside: {e}"))?;
        ensure(within(1.0501 * measured, measured, 0.05).is_err(), || "5.01 % high passed".into())?;
        ensure(within(0.9499 * measured, measured, 0.05).is_err(), || "5.01 % low passed".into())?;
    }
    ensure(within(1.0, 0.0, 0.05).is_err(), || "a zero measurement passed".into())?;
    ensure(within(f64::NAN, 1.0, 0.05).is_err(), || "nan passed".into())
}

fn sigma_refuses_garble() -> Result<(), String> {
    ensure(sigma(&[]).is_err() && sigma(&[1.0]).is_err(), || "too few samples passed".into())?;
    ensure(sigma(&[1.0, f64::NAN, 2.0]).is_err(), || "nan passed".into())?;
    let (a, b) = (sigma(&[1.0, 2.0, 4.0])?, sigma(&[4.0, 1.0, 2.0])?);
    ensure((a / b - 1.0).abs() < 1e-12 && (a - 1.527525).abs() < 1e-6, || format!("{a} and {b}"))?;
    ensure(sigma(&[3.0, 3.0])? == 0.0, || "equal samples".into())
}

// benches on the generated schematic

fn header(corner: &str, temp: f64, extra: &str) -> String {
    let kit = furl::tech::Kit::open("sky130A").expect("kit");
    format!(
        "{}\n.include furl_hpf.spice\n{} {extra}\n.temp {temp}\n\
         xdut in out ref vcm ibias vdd 0 furl_hpf\n\
         vin in 0 dc 0 ac 1\nvcm vcm 0 {}\nvdd vdd 0 1.8\nibias 0 ibias 10n\n",
        calibrate::models(&kit, corner),
        calibrate::OPTIONS,
        calibrate::VCM
    )
}

fn job(folder: &Path, netlist: &str, deck: String) -> Result<Job, String> {
    std::fs::create_dir_all(folder).map_err(|e| e.to_string())?;
    std::fs::write(folder.join("furl_hpf.spice"), netlist).map_err(|e| e.to_string())?;
    Ok(Job { folder: folder.to_path_buf(), deck })
}

fn fc_against_ac(temp: f64) -> Result<(), String> {
    let (_, cal, sizing) = sized()?;
    let dir = scratch(&format!("fc{temp}"));
    let deck = format!(
        "* furl_hpf fc at tt, {temp} C, 1.8 V\n{}\
         .control\nset num_threads=1\nset numdgt=8\nac dec 100 0.01 1k\n\
         meas ac gain_db find vdb(out) at=100\nlet edge = gain_db - 3\nmeas ac fc when vdb(out)=edge\n\
         let fc_hz = fc\nprint fc_hz\n.endc\n.end\n",
        header("tt", temp, "")
    );
    let jobs = [job(&dir, &sizing.hpf.netlist(), deck)?];
    let log = calibrate::run(&jobs, 1).remove(0).map_err(|e| e.to_string())?;
    let measured = value(&read_values(&log), "fc_hz").map_err(|e| e.to_string())?;

    let op = Model::new(&cal).op("tt", temp, 1.8, sizing.hpf.divider.stages, 10e-9).map_err(|e| e.to_string())?;
    let predicted = op.fc(sizing.cc);
    println!("        tt {temp} C: model {predicted:.4} Hz, ngspice .ac {measured:.4} Hz, {:+.2} %", (predicted / measured - 1.0) * 100.0);
    within(predicted, measured, 0.05)
}

fn offset_deck(seed: u32) -> String {
    format!(
        "* furl_hpf offset, tt_mm, 27 C, seed {seed}\n{}\
         .control\nset num_threads=1\nset numdgt=10\nop\nlet offset_v = v(out) - v(ref)\nprint offset_v\n.endc\n.end\n",
        header("tt_mm", 27.0, &format!("seed={seed}"))
    )
}

/// Seeds of the Monte Carlo, one process each, and the seed that is run twice.
const SEEDS: std::ops::RangeInclusive<u32> = 1..=20;
const RERUN: u32 = 7;

fn offset_monte_carlo() -> Result<(), String> {
    let (_, _, sizing) = sized()?;
    let dir = scratch("offset");
    let netlist = sizing.hpf.netlist();
    let mut jobs = Vec::new();
    for seed in SEEDS.chain([RERUN]) {
        let folder = dir.join(format!("seed{seed}_{}", jobs.len()));
        jobs.push(job(&folder, &netlist, offset_deck(seed))?);
    }
    let mut offsets = Vec::new();
    for log in calibrate::run(&jobs, calibrate::PARALLEL) {
        let log = log.map_err(|e| e.to_string())?;
        offsets.push(value(&read_values(&log), "offset_v").map_err(|e| e.to_string())?);
    }
    let rerun = offsets.pop().expect("the rerun");
    let first = offsets[(RERUN - SEEDS.start()) as usize];
    ensure(rerun == first, || format!("seed {RERUN} gave {first:e} V and then {rerun:e} V"))?;

    let measured = sigma(&offsets)?;
    ensure(measured > 0.0, || "every sample gave the same offset".into())?;
    let mean = offsets.iter().sum::<f64>() / offsets.len() as f64;
    println!(
        "        {} samples: mean {:.3} mV, sigma {:.3} mV; model {:.3} mV (followers {:.3}, sinks {:.3})",
        offsets.len(),
        mean * 1e3,
        measured * 1e3,
        sizing.offset.total * 1e3,
        sizing.offset.followers * 1e3,
        sizing.offset.sinks * 1e3
    );
    within(sizing.offset.total, measured, 0.30)
}

/// Channel and flicker parts of an integrated output noise, from the device contributions that ngspice
/// prints with `print all` in the noise summary plot.
fn noise_parts(log: &str) -> Result<(f64, f64), String> {
    let (mut channel, mut flicker, mut count) = (0.0, 0.0, 0);
    for line in log.lines().filter(|l| l.starts_with("onoise_total.")) {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        let v: f64 = value.trim().parse().map_err(|_| format!("'{line}' holds no number"))?;
        if name.ends_with(".id") {
            channel += v * v;
            count += 1;
        } else if name.ends_with(".1overf") {
            flicker += v * v;
        }
    }
    ensure(count > 0, || "ngspice printed no device contributions".into())?;
    Ok((channel.sqrt(), flicker.sqrt()))
}

fn noise_parts_read() -> Result<(), String> {
    let log = "onoise_total = 5e-06\nonoise_total.m.x1.msky130_fd_pr__nfet_01v8.id = 3e-06\n\
               onoise_total.m.x1.msky130_fd_pr__nfet_01v8.1overf = 1e-06\nonoise_total.m.x2.msky130_fd_pr__nfet_01v8.id = 4e-06\n\
               onoise_total.m.x2.msky130_fd_pr__nfet_01v8.1overf = 0\n";
    let (channel, flicker) = noise_parts(log)?;
    ensure((channel - 5e-6).abs() < 1e-12 && (flicker - 1e-6).abs() < 1e-12, || format!("{channel} {flicker}"))?;
    ensure(noise_parts("onoise_total = 5e-06\n").is_err(), || "a log without contributions was read".into())?;
    ensure(noise_parts("onoise_total.m.x1.msky130_fd_pr__nfet_01v8.id = x\n").is_err(), || "a garbled value was read".into())
}

fn noise() -> Result<(), String> {
    let (_, _, sizing) = sized()?;
    let dir = scratch("noise");
    let (f1, f2) = size::NOISE_BAND;
    // Linear steps, because at 50 points a decade ngspice's total of a flat spectrum reads about 2 % low.
    let deck = format!(
        "* furl_hpf noise of out minus ref, tt, 27 C\n{}\
         .control\nset num_threads=1\nset numdgt=8\nnoise v(out,ref) vin lin 3000 {f1} {f2} 1\n\
         let vn_v = onoise_total\nprint vn_v\nprint all\n.endc\n.end\n",
        header("tt", 27.0, "")
    );
    let jobs = [job(&dir, &sizing.hpf.netlist(), deck)?];
    let log = calibrate::run(&jobs, 1).remove(0).map_err(|e| e.to_string())?;
    let measured = value(&read_values(&log), "vn_v").map_err(|e| e.to_string())?;
    let (channel, flicker) = noise_parts(&log)?;
    let predicted = sizing.noise_band().sqrt();
    println!(
        "        {f1} to {f2} Hz: model {:.2} µVrms (white), ngspice {:.2} µVrms ({:.2} channel, {:.2} flicker), difference {:+.2} µVrms",
        predicted * 1e6,
        measured * 1e6,
        channel * 1e6,
        flicker * 1e6,
        (measured - predicted) * 1e6
    );
    within(predicted, measured, 0.25)
}

// the netlist and the sizing

fn netlist() -> Result<(), String> {
    let (_, _, sizing) = sized()?;
    let h = &sizing.hpf;
    let text = h.netlist();
    let lines: Vec<&str> = text.lines().collect();
    ensure(lines[1] == ".subckt furl_hpf in out ref vcm ibias vdd vss", || format!("ports: {}", lines[1]))?;
    ensure(!text.contains(" m="), || "a device line carries m=".into())?;

    let mos: Vec<&str> = lines.iter().copied().filter(|l| l.contains(" sky130_fd_pr__nfet_01v8 ")).collect();
    let n = h.divider.stages as usize;
    let expected = 2 * h.follower_units as usize + 2 + 3 * n + 1 + 2 * h.divider.rows as usize;
    ensure(mos.len() == expected, || format!("{} MOS lines, expected {expected}", mos.len()))?;
    let mims: Vec<&str> = lines.iter().copied().filter(|l| l.contains(hpf::MIM)).collect();
    ensure(mims.len() == (h.cc_units() + h.ref_units()) as usize, || format!("{} MiM lines", mims.len()))?;
    let plates = |l: &str| l.split_whitespace().skip(1).take(2).collect::<Vec<_>>().join(" ");
    let cc = mims.iter().filter(|l| plates(l) == "out in").count();
    let cref = mims.iter().filter(|l| plates(l) == "ref vss").count();
    ensure(cc == h.cc_units() as usize && cref == h.ref_units() as usize, || format!("{cc} units out-in, {cref} ref-vss"))?;

    // both followers alike, and the divider as its own writer gives it
    let geometry = |source: &str| -> Vec<String> {
        mos.iter().filter(|l| l.split_whitespace().nth(3) == Some(source)).map(|l| l.split_whitespace().skip(5).collect::<Vec<_>>().join(" ")).collect()
    };
    let (a, b) = (geometry("out"), geometry("ref"));
    ensure(a.len() == h.follower_units as usize && a == b, || format!("follower lines differ: {a:?} and {b:?}"))?;
    let bult = furl::write::spice::subcircuit(&h.divider.build("furl_bult"));
    for line in bult.lines().filter(|l| l.starts_with('X')) {
        let renamed = line.replacen('X', "Xl", 1).replace(" outa ", " out ").replace(" outb ", " ref ");
        ensure(lines.contains(&renamed.as_str()), || format!("the divider's line '{line}' is not in the netlist"))?;
    }
    Ok(())
}

fn area_limit_edge() -> Result<(), String> {
    let (desc, cal, sizing) = sized()?;
    ensure(sizing.area() <= desc.area_max, || format!("{} um² over {}", sizing.area(), desc.area_max))?;
    let mut at = desc.clone();
    at.area_max = sizing.area();
    let same = size::size(&at, &cal).map_err(|e| e.to_string())?;
    ensure(same.hpf == sizing.hpf, || "a limit equal to the chosen area changed the choice".into())?;
    let mut under = desc.clone();
    under.area_max = sizing.area() - 0.5;
    match size::size(&under, &cal) {
        Ok(other) => ensure(other.hpf != sizing.hpf && other.area() <= under.area_max, || "a limit just under the area kept the choice".into()),
        Err(e) => ensure(e.message.contains("um²"), || e.to_string()),
    }
}

fn design_centred() -> Result<(), String> {
    let (desc, _, sizing) = sized()?;
    ensure(size::centred(sizing.centre, desc.fc_target), || format!("centre {:.3} Hz", sizing.centre))?;
    ensure(sizing.low >= desc.fc_min && sizing.high <= desc.fc_max, || format!("spread {:.3} to {:.3} Hz", sizing.low, sizing.high))?;
    let expected = size::CORNERS.len() * size::points(&desc).len();
    ensure(sizing.predictions.len() == expected && sizing.hot.len() == 2 * size::CORNERS.len(), || {
        format!("{} predictions and {} at {} C", sizing.predictions.len(), sizing.hot.len(), desc.hot_temp)
    })?;
    let h = &sizing.hpf;
    ensure(h.columns >= h.rows && h.columns <= 2 * h.rows, || format!("{} x {} is not near square", h.rows, h.columns))?;
    ensure(sizing.cref >= desc.ref_min, || format!("ref {:.1} pF", sizing.cref * 1e12))
}

/// Between calibration points the model lies between its neighbours, and outside them it refuses.
fn interpolation() -> Result<(), String> {
    let (_, cal, sizing) = sized()?;
    let model = Model::new(&cal);
    let stages = sizing.hpf.divider.stages;
    let fc = |temp: f64, vdd: f64| model.op("tt", temp, vdd, stages, 10e-9).map(|op| op.fc(sizing.cc));
    let err = |e: furl::Error| e.to_string();
    for (low, middle, high) in [
        (fc(27.0, 1.8).map_err(err)?, fc(48.5, 1.8).map_err(err)?, fc(70.0, 1.8).map_err(err)?),
        (fc(27.0, 1.62).map_err(err)?, fc(27.0, 1.71).map_err(err)?, fc(27.0, 1.8).map_err(err)?),
    ] {
        ensure(middle > low.min(high) && middle < low.max(high), || format!("{middle} is not between {low} and {high}"))?;
    }
    for (temp, vdd) in [(-0.1, 1.8), (100.1, 1.8), (27.0, 1.61), (27.0, 1.99)] {
        ensure(fc(temp, vdd).is_err(), || format!("{temp} C, {vdd} V was extrapolated"))?;
    }
    ensure(model.op("tt", 27.0, 1.8, 7, 10e-9).is_err(), || "an uncalibrated stage count was read".into())?;
    ensure(model.op("tt", 27.0, 1.8, stages, 9.99e-9).is_err(), || "a bias under the calibration was read".into())
}

fn edges_accepted() -> Result<(), String> {
    for (from, to) in [
        ("fc_target_hz = 0.894", "fc_target_hz = 0.4"),
        ("fc_target_hz = 0.894", "fc_target_hz = 2.0"),
        ("fc_min_hz = 0.4", "fc_min_hz = 0.893"),
        ("bias_na = 10.0", "bias_na = 0.001"),
    ] {
        hpf::parse("designs/hpf.toml", &with(from, to)).map_err(|e| format!("{to} refused: {e}"))?;
    }
    Ok(())
}

fn calibration_refuses_garble() -> Result<(), String> {
    let path = root().join("data/calibration.toml");
    let text = std::fs::read_to_string(&path).map_err(|e| e.to_string())?;
    Calibration::parse("data", &text).map_err(|e| format!("the committed data: {e}"))?;
    ensure(text.lines().next().is_some_and(|l| l.starts_with("# Written by `furl calibrate")), || "no command on the first line".into())?;

    let point = text.find("[[point]]").ok_or("no point")?;
    let second = point + 1 + text[point + 1..].find("[[point]]").ok_or("one point")?;
    let cases = [
        ("a point missing", format!("{}{}", &text[..point], &text[second..])),
        ("a short list", text.replacen("kappa = [", "kappa = [1.0, ", 1)),
        ("a negative division", text.replacen("division = [", "division = [-", 1)),
        ("a garbled line", text.replacen("vcm_v = 0.9", "vcm_v = 0..9", 1)),
        ("an unknown corner", text.replacen("corner = \"tt\"", "corner = \"xx\"", 1)),
        ("falling currents", text.replacen("sink_pa = [0.1, 0.2", "sink_pa = [0.2, 0.1", 1)),
    ];
    for (what, garbled) in cases {
        ensure(garbled != text, || format!("{what}: the edit did not apply"))?;
        ensure(Calibration::parse("data", &garbled).is_err(), || format!("{what} was read"))?;
    }
    Ok(())
}

// bad descriptions through the command

fn furl(args: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_furl")).args(args).current_dir(root()).output().expect("furl runs")
}

/// Both `furl size` and `furl build` refuse with one line that names the field, and write nothing.
fn bad(name: &str, text: &str, field: &str) -> Result<(), String> {
    let dir = scratch(&format!("bad-{name}"));
    let description = dir.join("bad.toml");
    std::fs::write(&description, text).map_err(|e| e.to_string())?;
    let out = dir.join("out");
    std::fs::create_dir_all(&out).map_err(|e| e.to_string())?;
    let file = description.display().to_string();
    let results = [furl(&["size", &file]), furl(&["build", &file, "--out", &out.display().to_string()])];
    for (command, result) in ["furl size", "furl build"].iter().zip(&results) {
        harness::refused(command, result, field)?;
    }
    harness::left_empty(&out)
}

fn bad_calibration_garbled() -> Result<(), String> {
    let dir = scratch("garbled-data");
    let data = dir.join("garbled.toml");
    std::fs::write(&data, "kit = \"sky130A\"\nbias_na = [10.0, \n").map_err(|e| e.to_string())?;
    let committed = root().join("data/calibration.toml").display().to_string();
    bad("garbled", &with(&committed, &data.display().to_string()), "garbled.toml")
}

fn harness_owns_misses() -> Result<(), String> {
    let misses: std::collections::BTreeMap<String, String> =
        [("size_a", "x"), ("bult_b", "y")].iter().map(|(a, b)| (a.to_string(), b.to_string())).collect();
    let mine = harness::owned(misses.clone(), &["size_a", "size_c"]);
    let theirs = harness::owned(misses, &["bult_b", "gds_read_back"]);
    ensure(mine.keys().collect::<Vec<_>>() == ["size_a"], || format!("{mine:?}"))?;
    ensure(theirs.keys().collect::<Vec<_>>() == ["bult_b"], || format!("{theirs:?}"))
}

// the sizing's own figures

fn points_take_27() -> Result<(), String> {
    let (desc, _, _) = sized()?;
    let temps: Vec<f64> = size::points(&desc).iter().map(|p| p.1).collect();
    ensure(temps.iter().filter(|t| **t == 27.0).count() == 2, || format!("points at {temps:?}"))?;
    let mut narrow = desc.clone();
    narrow.temp = (27.0, 70.0);
    let temps: Vec<f64> = size::points(&narrow).iter().map(|p| p.1).collect();
    ensure(temps == [27.0, 70.0, 27.0, 70.0], || format!("a range starting at 27 C gives {temps:?}"))
}

fn noise_adds_mean_squares() -> Result<(), String> {
    // out 6.1 and ref 10.8 uVrms: sqrt(6.1² + 10.8²) = 12.40, where adding mean squares as amplitudes gives 11.1
    let (out, reference) = (6.1e-6_f64.powi(2), 10.8e-6_f64.powi(2));
    for (a, b) in [(out, reference), (reference, out)] {
        let total = size::difference_noise(a, b).sqrt();
        ensure((total - 12.403e-6).abs() < 0.005e-6, || format!("{total:e} Vrms"))?;
    }
    Ok(())
}

fn prediction(fc: f64, fc_ratio: f64) -> size::Prediction {
    size::Prediction { corner: "tt", vdd: 1.8, temp: 27.0, fc, fc_ratio }
}

fn rows(misses: &[size::Miss]) -> Vec<&'static str> {
    misses.iter().map(|m| m.row).collect()
}

fn misses_just_past_each_limit() -> Result<(), String> {
    let (desc, _, _) = sized()?;
    let check = |what: &str, p: Vec<size::Prediction>, offset: f64, area: f64, expected: &[&str]| -> Result<(), String> {
        let got = size::binding_misses(&desc, &p, offset, area);
        ensure(rows(&got) == expected, || format!("{what}: {:?}, expected {expected:?}", rows(&got)))
    };
    let good = || vec![prediction(1.0, 2.0)];
    check("inside", good(), 5.999e-3, 79_999.0, &[])?;
    check("at the limits", vec![prediction(0.4, 1.8), prediction(2.0, 2.2)], 6.0e-3, 80_000.0, &[])?;
    check("fc low", vec![prediction(0.3999, 2.0)], 0.0, 0.0, &["fc"])?;
    check("fc high", vec![prediction(2.0001, 2.0)], 0.0, 0.0, &["fc"])?;
    check("ratio low", vec![prediction(1.0, 1.7999)], 0.0, 0.0, &["fc_ratio"])?;
    check("ratio high", vec![prediction(1.0, 2.2001)], 0.0, 0.0, &["fc_ratio"])?;
    check("offset", good(), 6.001e-3, 0.0, &["offset"])?;
    check("area", good(), 0.0, 80_000.5, &["area"])?;
    check("not a number", vec![prediction(1.0, 2.0)], f64::NAN, f64::NAN, &["offset", "area"])?;
    let hot = size::hot_misses(&desc, &[prediction(2.0, 1.3), prediction(2.0001, 1.3), prediction(0.3999, 1.3)]);
    ensure(hot.len() == 2 && hot.iter().all(|m| m.row == "fc_hot"), || format!("{hot:?}"))
}

/// A miss among good predictions is found wherever it stands.
fn misses_either_order() -> Result<(), String> {
    let (desc, _, _) = sized()?;
    let (good, bad) = (prediction(1.0, 2.0), prediction(2.5, 1.5));
    for set in [vec![good.clone(), bad.clone()], vec![bad.clone(), good.clone()]] {
        let got = size::binding_misses(&desc, &set, 0.0, 0.0);
        ensure(rows(&got) == ["fc", "fc_ratio"], || format!("{:?}", rows(&got)))?;
        ensure(got[0].text.contains("2.500") && got[1].text.contains("1.500"), || format!("{got:?}"))?;
    }
    Ok(())
}

/// The ref unit is the shortest on the grid that holds the minimum, and 5 nm less would not.
fn ref_array_least_length() -> Result<(), String> {
    let (desc, cal, sizing) = sized()?;
    let model = Model::new(&cal);
    let h = &sizing.hpf;
    let (rows, l) = size::ref_array(&desc, &model, h.mim, h.columns);
    let total = |l: i64| (rows * h.columns) as f64 * model.mim_unit("nominal", hpf::MimUnit { w: h.mim.w, l });
    ensure(rows == h.ref_rows && l == h.ref_mim.l, || format!("{rows} rows of {l} nm"))?;
    ensure(total(l) >= desc.ref_min && total(l - 5) < desc.ref_min, || {
        format!("{:.4} pF at {l} nm, {:.4} pF at 5 nm less, against {} pF", total(l) * 1e12, total(l - 5) * 1e12, desc.ref_min * 1e12)
    })
}

/// The box that furl size reports is the laid-out cell's.
fn box_is_the_layout() -> Result<(), String> {
    let (_, _, sizing) = sized()?;
    let b = sizing.hpf.layout().bbox().ok_or("the layout is empty")?;
    let drawn = (b.width() as f64 / 1000.0, b.height() as f64 / 1000.0);
    ensure(drawn == (sizing.width_um, sizing.height_um), || {
        format!("furl size gives {} x {} um, the layout {} x {} um", sizing.width_um, sizing.height_um, drawn.0, drawn.1)
    })?;
    println!("        box {:.2} x {:.2} um = {:.0} um²", drawn.0, drawn.1, drawn.0 * drawn.1);
    Ok(())
}

/// The limits that furl size holds the design to are the specification's, as the locked table states them.
fn limits_are_the_specification() -> Result<(), String> {
    let (desc, _, _) = sized()?;
    let text = std::fs::read_to_string(root().join("signoff/hpf.limits.toml")).map_err(|e| e.to_string())?;
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| e.to_string())?;
    let spec = |name: &str| -> Result<toml::Table, String> {
        table["spec"].as_array().and_then(|rows| rows.iter().find(|r| r["name"].as_str() == Some(name))).and_then(|r| r.as_table().cloned()).ok_or(format!("no row {name}"))
    };
    let number = |row: &toml::Table, key: &str| -> Result<f64, String> {
        row.get(key).and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64))).ok_or(format!("no {key}"))
    };
    let (fc, ratio, offset, area, hot) = (spec("fc")?, spec("fc_ratio")?, spec("offset")?, spec("area")?, spec("fc_hot")?);
    let pairs = [
        ("fc min", number(&fc, "min")?, desc.fc_min),
        ("fc max", number(&fc, "max")?, desc.fc_max),
        ("fc_ratio min", number(&ratio, "min")?, desc.fc_ratio.0),
        ("fc_ratio max", number(&ratio, "max")?, desc.fc_ratio.1),
        ("offset max", number(&offset, "max")?, desc.offset_max * 1e3),
        ("area max", number(&area, "max")?, desc.area_max),
        ("fc_hot temperature", number(hot["at"].as_table().ok_or("fc_hot has no at")?, "temp")?, desc.hot_temp),
    ];
    for (what, locked, described) in pairs {
        ensure((locked - described).abs() < 1e-9, || format!("{what}: the specification gives {locked}, designs/hpf.toml {described}"))?;
    }
    Ok(())
}

/// Every size given, and an array too small: refused with the fc row named.
fn bad_fixed_array() -> Result<(), String> {
    let (_, _, sizing) = sized()?;
    let text = with("stages = \"auto\"", &format!("stages = {}", sizing.hpf.divider.stages))
        .replacen("rows = \"auto\"\ncolumns = \"auto\"", "rows = 1\ncolumns = 4", 1);
    bad("fixed", &text, "fc")
}

// the drawn cell against its schematic

fn extract_hpf(sizing: &Sizing) -> Result<String, String> {
    harness::signoff_extract(sizing.hpf.layout(), "signoff/hpf.toml")
}

fn junctions_summed() -> Result<(), String> {
    use furl::extracted::{junctions, parse};
    let lines = ["Xa n__p1 g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=1 l=1", "Xb s g n__p2 b sky130_fd_pr__nfet_01v8 ad=0.1 pd=0.5 as=0.25 ps=2 w=1 l=1"];
    for order in [[0, 1], [1, 0]] {
        let text = format!(".subckt x n s g b\n{}\n{}\n.ends x\n", lines[order[0]], lines[order[1]]);
        let j = junctions(&parse("case", &text).map_err(|e| e.to_string())?).map_err(|e| e.to_string())?;
        ensure((j["n"].area - 0.75).abs() < 1e-12 && (j["n"].perimeter - 5.0).abs() < 1e-12, || format!("n: {:?}", j["n"]))?;
        ensure((j["s"].area - 0.3).abs() < 1e-12 && (j["s"].perimeter - 1.5).abs() < 1e-12, || format!("s: {:?}", j["s"]))?;
    }
    let missing = ".subckt x n s g b\nXa n g s b sky130_fd_pr__nfet_01v8 pd=3 as=0.2 ps=1 w=1 l=1\n.ends x\n";
    ensure(junctions(&parse("case", missing).map_err(|e| e.to_string())?).is_err(), || "a device with no ad was read".into())?;
    let short = ".subckt x n s g\nXa n g s sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=1 l=1\n.ends x\n";
    ensure(junctions(&parse("case", short).map_err(|e| e.to_string())?).is_err(), || "a device with three nodes was read".into())?;
    ensure(parse("case", "Xa n g s b sky130_fd_pr__nfet_01v8 ad=x\n").is_err(), || "a garbled netlist was read".into())
}

fn junction_check_limits() -> Result<(), String> {
    use furl::extracted::{check_junctions, Junction};
    let schematic: std::collections::BTreeMap<String, Junction> = [("out".to_string(), Junction { area: 0.72, perimeter: 5.44 })].into_iter().collect();
    let with = |area: f64, perimeter: f64| -> std::collections::BTreeMap<String, Junction> { [("out".to_string(), Junction { area, perimeter })].into_iter().collect() };
    let nets = ["out".to_string()];
    check_junctions(&schematic, &with(0.72, 5.44), &nets).map_err(|e| format!("equal: {e}"))?;
    check_junctions(&schematic, &with(0.36, 2.72), &nets).map_err(|e| format!("less: {e}"))?;
    ensure(check_junctions(&schematic, &with(0.72002, 5.44), &nets).is_err(), || "more area passed".into())?;
    ensure(check_junctions(&schematic, &with(0.72, 5.44002), &nets).is_err(), || "more perimeter passed".into())?;
    ensure(check_junctions(&schematic, &with(0.72, 5.44), &["ref".to_string()]).is_err(), || "a missing net passed".into())
}

/// `out`, `ref` and every node of the ladder carry no more junction in the extracted netlist than in the
/// schematic, because Magic takes the areas and perimeters from the drawn diffusion.
fn junctions_extracted() -> Result<(), String> {
    use furl::extracted::{check_junctions, junctions, parse};
    let (_, _, sizing) = sized()?;
    let extracted = junctions(&parse("furl_hpf extracted", &extract_hpf(&sizing)?).map_err(|e| e.to_string())?).map_err(|e| e.to_string())?;
    let schematic = junctions(&parse("furl_hpf schematic", &sizing.hpf.netlist()).map_err(|e| e.to_string())?).map_err(|e| e.to_string())?;
    let ladder: Vec<String> = sizing
        .hpf
        .divider
        .build("ladder")
        .devices
        .iter()
        .flat_map(|d| [d.terminals[0].clone(), d.terminals[2].clone()])
        .filter(|n| !["ibias", "vss", "outa", "outb"].contains(&n.as_str()))
        .collect::<std::collections::BTreeSet<_>>()
        .into_iter()
        .collect();
    let mut nets = vec!["out".to_string(), "ref".to_string()];
    nets.extend(ladder);
    println!("        | net | schematic um² | extracted um² | schematic um | extracted um |");
    for net in &nets {
        let (s, e) = (schematic.get(net).copied().unwrap_or_default(), extracted.get(net).copied().unwrap_or_default());
        println!("        | {net} | {:.4} | {:.4} | {:.3} | {:.3} |", s.area, e.area, s.perimeter, e.perimeter);
    }
    check_junctions(&schematic, &extracted, &nets).map_err(|e| e.to_string())
}

/// furl size's fc at tt 27 C against the .ac of the extracted netlist.
fn fc_extracted() -> Result<(), String> {
    let (_, cal, sizing) = sized()?;
    let netlist = extract_hpf(&sizing)?;
    let dir = scratch("fc_extracted");
    let deck = format!(
        "* furl_hpf extracted, fc at tt, 27 C, 1.8 V\n{}\
         .control\nset num_threads=1\nset numdgt=8\nac dec 100 0.01 1k\n\
         meas ac gain_db find vdb(out) at=100\nlet edge = gain_db - 3\nmeas ac fc when vdb(out)=edge\n\
         let fc_hz = fc\nprint fc_hz gain_db\n.endc\n.end\n",
        header("tt", 27.0, "")
    );
    let jobs = [job(&dir, &netlist, deck)?];
    let log = calibrate::run(&jobs, 1).remove(0).map_err(|e| e.to_string())?;
    let measured = value(&read_values(&log), "fc_hz").map_err(|e| e.to_string())?;
    let op = Model::new(&cal).op("tt", 27.0, 1.8, sizing.hpf.divider.stages, 10e-9).map_err(|e| e.to_string())?;
    let predicted = op.fc(sizing.cc);
    println!("        extracted, tt 27 C: model {predicted:.4} Hz, ngspice .ac {measured:.4} Hz, {:+.2} %", (predicted / measured - 1.0) * 100.0);
    within(predicted, measured, 0.05)
}

/// A point at a specification corner predicts what the table gives there.
fn point_matches_the_table() -> Result<(), String> {
    let (desc, cal, sizing) = sized()?;
    let mut offsets = Vec::new();
    for p in sizing.predictions.iter().chain(&sizing.hot) {
        let at = size::point(&desc, &cal, &sizing.hpf, p.corner, size::cap_corner(p.corner), p.vdd, p.temp).map_err(|e| e.to_string())?;
        let (fc, ratio) = (at.fc, at.fc_ratio);
        ensure((fc / p.fc - 1.0).abs() < 1e-12 && (ratio / p.fc_ratio - 1.0).abs() < 1e-12, || format!("{} {} V {} C: {fc} against {}", p.corner, p.vdd, p.temp, p.fc))?;
        if p.temp != desc.hot_temp {
            offsets.push(at.offset.total);
        }
    }
    // the table's worst offset is the greatest of the points'
    let worst = offsets.iter().copied().fold(0.0, f64::max);
    ensure((worst / sizing.offset_worst.0 - 1.0).abs() < 1e-12, || format!("worst offset σ {worst} against the table's {}", sizing.offset_worst.0))
}

fn point_refuses() -> Result<(), String> {
    let point = |args: &[&str]| {
        let mut all = vec!["size", "designs/hpf.toml"];
        all.extend(args);
        furl(&all)
    };
    for (args, field) in [
        (["--point", "xx,low,1.8,27"], "unknown process"),
        (["--point", "ss,medium,1.8,27"], "unknown cap"),
        (["--point", "ss,low,1.8"], "PROCESS,CAP,VDD,TEMP"),
        (["--point", "ss,low,1.8,hot"], "PROCESS,CAP,VDD,TEMP"),
        (["--point", "ss,low,1.8,100.01"], "outside the calibrated"),
        (["--point", "ss,low,1.61,27"], "outside the calibrated"),
    ] {
        harness::refused("furl size --point", &point(&args), field)?;
        ensure(point(&args).stdout.is_empty(), || format!("{args:?} printed a table"))?;
    }
    let good = point(&["--point", "ss,low,1.8,100"]);
    ensure(good.status.success() && String::from_utf8_lossy(&good.stdout).contains("| ss | low | 1.8 | 100 |"), || "the good point".into())
}

/// The datasheet's pins are the subcircuit's ports, in order, as the layout labels them.
fn pins_are_the_ports() -> Result<(), String> {
    let (_, _, sizing) = sized()?;
    let named: Vec<&str> = hpf::PINS.iter().map(|p| p.0).collect();
    let drawn = sizing.hpf.layout().ports();
    ensure(named == hpf::PORTS && drawn == hpf::PORTS, || format!("datasheet {named:?}, layout {drawn:?}, ports {:?}", hpf::PORTS))
}

/// Every pin a stub on a track at the edge, with the direction of the pin table.
fn pins_at_the_edge() -> Result<(), String> {
    let (_, _, sizing) = sized()?;
    let cell = sizing.hpf.layout();
    harness::edge_pins(&cell)?;
    for pin in &cell.pins {
        let wanted = hpf::directions().iter().find(|(n, _)| *n == pin.name).map(|(_, d)| *d).unwrap_or(furl::cell::Direction::Inout);
        ensure(pin.direction == wanted, || format!("{} is {:?}, the pin table says {wanted:?}", pin.name, pin.direction))?;
    }

    // by hand: vcm reaches the gates of both followers, each of its units on a side, none of the dummies
    let follower = sizing.hpf.follower;
    let by_hand = 2 * i64::from(sizing.hpf.follower_units) * i64::from(follower.fingers) * follower.w * follower.l;
    let (gate, diffusion) = furl::write::lef::antenna_areas(&cell, "vcm");
    println!("        vcm antenna gate area {} um² from the devices, {} um² by hand", gate as f64 / 1e6, by_hand as f64 / 1e6);
    ensure(gate == by_hand && diffusion == 0, || format!("vcm gate area {gate} nm² and diffusion {diffusion} nm², {by_hand} nm² of gate by hand"))
}
