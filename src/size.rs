//! Weak-inversion sizing of the high-pass. The follower is an ACM transistor whose source conductance is
//! `gms = I/(κ·φt)`, so `fc = I_F/(κ·φt·2π·(Cc + Cp))`, where `I_F` is what the divider's last branch
//! sinks plus the junction leakage of the follower's own source. Every number comes from `furl calibrate`
//! runs on the kit (division, κ, leakage, MiM capacitance), interpolated between calibration points,
//! never from `2^N`. Sizing takes the shallowest divider whose rectangle of MiM units centres the fc
//! spread on the target inside the area limit, because the deepest tap carries the least current and so
//! suffers most from leakage and noise.

use crate::cells::hpf::{Description, Hpf, MimUnit, MIM_MAX};
use crate::error::{Error, Result};
use crate::geom::um_text;
use crate::prim::bult::Bult;
use crate::prim::mos::MosUnit;
use crate::tech::sky130::{check_rules, Deck, Rule};
use crate::tech::Kit;
use serde::Deserialize;
use std::f64::consts::PI;
use std::path::Path;

pub const BOLTZMANN: f64 = 1.380649e-23;
pub const CHARGE: f64 = 1.602176634e-19;

/// Process corners of the specification. The cap corner goes with the process: ss with caps high,
/// ff with caps low, the rest nominal.
pub const CORNERS: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

pub fn cap_corner(process: &str) -> &'static str {
    match process {
        "ss" => "high",
        "ff" => "low",
        _ => "nominal",
    }
}

/// capm.2a of the kit's KLayout deck, checked when the kit opens for sizing.
pub const MIM_SPACE: Rule = Rule { name: "capm.2a", value: 840, deck: Deck::Klayout };

/// Floorplan allowances: the ladder and follower pair in a strip beside the array, and the rings and
/// fence on each side.
pub const STRIP_UM: f64 = 40.0;
pub const FENCE_UM: f64 = 10.0;

/// How far the geometric centre of the spread may land from the target.
pub const CENTRE_TOLERANCE: f64 = 0.05;

pub fn thermal_voltage(temp_c: f64) -> f64 {
    BOLTZMANN * (temp_c + 273.15) / CHARGE
}

// calibration data

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct UnitSize {
    pub w_um: f64,
    pub l_um: f64,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct MimData {
    pub cap: String,
    pub ca_ff_per_um2: f64,
    pub dw_um: f64,
}

/// One calibration point: a process corner, temperature and supply.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PointData {
    pub corner: String,
    pub temp_c: f64,
    pub vdd_v: f64,
    /// ACM parameters of the follower unit
    pub n: f64,
    pub ispec_na_per_square: f64,
    pub vt0_v: f64,
    /// follower unit with an ideal sink, one value per `sink_pa`
    pub source_v: Vec<f64>,
    pub channel_pa: Vec<f64>,
    pub kappa: Vec<f64>,
    /// divider in the high-pass, one value per stage count, at the first and the second bias
    pub division: Vec<f64>,
    pub division_high: Vec<f64>,
    /// gm/I of the upper unit of a last branch, 1/V
    pub ladder_gm_id: Vec<f64>,
    /// capacitance on `out` from the devices
    pub cp_ff: Vec<f64>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Calibration {
    pub kit: String,
    pub bias_na: Vec<f64>,
    pub vcm_v: f64,
    pub ladder_unit: UnitSize,
    pub follower_unit: UnitSize,
    pub follower_units: u32,
    pub stages: Vec<u32>,
    pub sink_pa: Vec<f64>,
    pub mim: Vec<MimData>,
    pub point: Vec<PointData>,
}

fn ascending(values: &[f64]) -> bool {
    values.windows(2).all(|w| w[0] < w[1])
}

fn all_positive(values: &[f64]) -> bool {
    values.iter().all(|v| v.is_finite() && *v > 0.0)
}

impl Calibration {
    pub fn parse(file: &str, text: &str) -> Result<Calibration> {
        let cal: Calibration = toml::from_str(text).map_err(|e| {
            let message: Vec<&str> = e.message().lines().map(str::trim).filter(|l| !l.is_empty()).collect();
            let line = e.span().map(|s| text[..s.start.min(text.len())].matches('\n').count() + 1);
            Error::new(line.map_or(file.to_string(), |l| format!("{file}:{l}")), message.join(", "))
        })?;
        cal.check(file)?;
        Ok(cal)
    }

    pub fn load(path: &Path) -> Result<Calibration> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error::new(&file, format!("can't read the calibration data ({e}); run furl calibrate")))?;
        Calibration::parse(&file, &text)
    }

    /// Every list has its length, every value its sign, and the grid is whole.
    fn check(&self, file: &str) -> Result<()> {
        let bad = |what: &str, why: String| Err(Error::new(format!("{file}: {what}"), why));
        if self.bias_na.len() != 2 || !all_positive(&self.bias_na) || !ascending(&self.bias_na) {
            return bad("bias_na", format!("{:?} must be two rising currents", self.bias_na));
        }
        if !all_positive(&[self.vcm_v, self.ladder_unit.w_um, self.ladder_unit.l_um, self.follower_unit.w_um, self.follower_unit.l_um]) {
            return bad("units", "sizes and vcm must be above zero".into());
        }
        if self.follower_units == 0 {
            return bad("follower_units", "must be at least 1".into());
        }
        let stages: Vec<f64> = self.stages.iter().map(|&s| s as f64).collect();
        if stages.is_empty() || !ascending(&stages) {
            return bad("stages", format!("{:?} must be rising stage counts", self.stages));
        }
        if self.sink_pa.len() < 2 || !all_positive(&self.sink_pa) || !ascending(&self.sink_pa) {
            return bad("sink_pa", "must be two or more rising currents".into());
        }
        for cap in ["nominal", "high", "low"] {
            let found: Vec<&MimData> = self.mim.iter().filter(|m| m.cap == cap).collect();
            if found.len() != 1 {
                return bad("mim", format!("needs exactly one entry for the {cap} cap corner, has {}", found.len()));
            }
            if !all_positive(&[found[0].ca_ff_per_um2]) || !found[0].dw_um.is_finite() {
                return bad("mim", format!("{cap}: a value is not a number"));
            }
        }
        for (i, p) in self.point.iter().enumerate() {
            let what = format!("point {} ({}, {} C, {} V)", i + 1, p.corner, p.temp_c, p.vdd_v);
            if !CORNERS.contains(&p.corner.as_str()) {
                return bad(&what, format!("unknown corner '{}'", p.corner));
            }
            let sweeps = [("source_v", &p.source_v), ("channel_pa", &p.channel_pa), ("kappa", &p.kappa)];
            for (name, list) in sweeps {
                if list.len() != self.sink_pa.len() || !all_positive(list) {
                    return bad(&what, format!("{name} needs {} values above zero", self.sink_pa.len()));
                }
            }
            let ladders = [("division", &p.division), ("division_high", &p.division_high), ("ladder_gm_id", &p.ladder_gm_id), ("cp_ff", &p.cp_ff)];
            for (name, list) in ladders {
                if list.len() != self.stages.len() || !all_positive(list) {
                    return bad(&what, format!("{name} needs {} values above zero", self.stages.len()));
                }
            }
            if !all_positive(&[p.n, p.ispec_na_per_square, p.vdd_v]) || !p.vt0_v.is_finite() || !p.temp_c.is_finite() {
                return bad(&what, "n, ispec_na_per_square, vt0_v and vdd_v must be numbers, the first two above zero".into());
            }
        }
        let temps = self.temps();
        let vdds = self.vdds();
        if temps.len() < 2 || vdds.len() < 2 {
            return bad("point", "needs two temperatures and two supplies or more".into());
        }
        for corner in CORNERS {
            for &t in &temps {
                for &v in &vdds {
                    let count = self.point.iter().filter(|p| p.corner == corner && p.temp_c == t && p.vdd_v == v).count();
                    if count != 1 {
                        return bad("point", format!("{count} entries for {corner}, {t} C, {v} V; the grid needs one"));
                    }
                }
            }
        }
        Ok(())
    }

    fn sorted(values: impl Iterator<Item = f64>) -> Vec<f64> {
        let mut v: Vec<f64> = values.collect();
        v.sort_by(|a, b| a.total_cmp(b));
        v.dedup();
        v
    }

    pub fn temps(&self) -> Vec<f64> {
        Calibration::sorted(self.point.iter().map(|p| p.temp_c))
    }

    pub fn vdds(&self) -> Vec<f64> {
        Calibration::sorted(self.point.iter().map(|p| p.vdd_v))
    }

    fn at(&self, corner: &str, temp: f64, vdd: f64) -> &PointData {
        self.point.iter().find(|p| p.corner == corner && p.temp_c == temp && p.vdd_v == vdd).expect("grid checked")
    }

    pub fn mim(&self, cap: &str) -> &MimData {
        self.mim.iter().find(|m| m.cap == cap).expect("cap corners checked")
    }

    fn unit(size: &UnitSize) -> (i64, i64) {
        ((size.w_um * 1000.0).round() as i64, (size.l_um * 1000.0).round() as i64)
    }

    pub fn ladder_unit(&self) -> MosUnit {
        let (w, l) = Calibration::unit(&self.ladder_unit);
        MosUnit { polarity: crate::prim::mos::Polarity::N, w, l, fingers: 1 }
    }

    pub fn follower_unit(&self) -> MosUnit {
        let (w, l) = Calibration::unit(&self.follower_unit);
        MosUnit { polarity: crate::prim::mos::Polarity::N, w, l, fingers: 1 }
    }
}

// interpolation

/// Where `x` falls in rising `xs`: the two neighbours and the weight of the upper one. None outside.
pub fn bracket(xs: &[f64], x: f64) -> Option<(usize, usize, f64)> {
    if xs.is_empty() || !x.is_finite() {
        return None;
    }
    let slack = 1e-9 * (xs[xs.len() - 1] - xs[0]).abs().max(1e-30);
    if x < xs[0] - slack || x > xs[xs.len() - 1] + slack {
        return None;
    }
    if xs.len() == 1 {
        return Some((0, 0, 0.0));
    }
    let upper = xs.iter().position(|&v| v >= x).unwrap_or(xs.len() - 1).max(1);
    let lower = upper - 1;
    let weight = ((x - xs[lower]) / (xs[upper] - xs[lower])).clamp(0.0, 1.0);
    Some((lower, upper, weight))
}

/// Linear interpolation of `ys` over rising `xs`; None outside the range.
pub fn interpolate(xs: &[f64], ys: &[f64], x: f64) -> Option<f64> {
    let (i, j, w) = bracket(xs, x)?;
    Some(ys[i] + w * (ys[j] - ys[i]))
}

fn ln_all(values: &[f64]) -> Vec<f64> {
    values.iter().map(|v| v.ln()).collect()
}

// the model

/// The follower and its sink at one operating point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Op {
    /// current the divider's last branch sinks, A
    pub sink: f64,
    /// follower channel current, A: the sink plus the follower's own source leakage
    pub follower: f64,
    pub kappa: f64,
    pub n: f64,
    /// source conductance on `out`, S
    pub gms: f64,
    /// device capacitance on `out`, F
    pub cp: f64,
    /// gm/I of the divider's last branch, 1/V
    pub ladder_gm_id: f64,
    /// follower source voltage, V
    pub source_v: f64,
    /// follower inversion coefficient
    pub inversion: f64,
    pub temp_c: f64,
}

impl Op {
    /// Blends two operating points, currents and conductances on a log scale.
    fn mix(&self, other: &Op, w: f64) -> Op {
        let lin = |a: f64, b: f64| a + w * (b - a);
        let log = |a: f64, b: f64| (a.ln() + w * (b.ln() - a.ln())).exp();
        Op {
            sink: log(self.sink, other.sink),
            follower: log(self.follower, other.follower),
            kappa: lin(self.kappa, other.kappa),
            n: lin(self.n, other.n),
            gms: log(self.gms, other.gms),
            cp: lin(self.cp, other.cp),
            ladder_gm_id: lin(self.ladder_gm_id, other.ladder_gm_id),
            source_v: lin(self.source_v, other.source_v),
            inversion: log(self.inversion, other.inversion),
            temp_c: lin(self.temp_c, other.temp_c),
        }
    }

    pub fn fc(&self, capacitance: f64) -> f64 {
        self.gms / (2.0 * PI * (capacitance + self.cp))
    }
}

/// The weak-inversion model over the calibration data.
pub struct Model<'a> {
    pub cal: &'a Calibration,
}

/// The ACM factor by which κ grows with the inversion coefficient: 1 in weak inversion.
pub fn acm_factor(inversion: f64) -> f64 {
    (1.0 + (1.0 + inversion).sqrt()) / 2.0
}

impl<'a> Model<'a> {
    pub fn new(cal: &'a Calibration) -> Model<'a> {
        Model { cal }
    }

    fn stage_index(&self, stages: u32) -> Result<usize> {
        self.cal.stages.iter().position(|&s| s == stages).ok_or_else(|| {
            Error::new("hpf.divider.stages", format!("{stages} stages are not calibrated (the data hold {:?})", self.cal.stages))
        })
    }

    /// The operating point at one calibration point.
    fn op_at(&self, p: &PointData, stages: u32, bias: f64) -> Result<Op> {
        let k = self.stage_index(stages)?;
        let (b1, b2) = (self.cal.bias_na[0] * 1e-9, self.cal.bias_na[1] * 1e-9);
        let (s1, s2) = (b1 / p.division[k], b2 / p.division_high[k]);
        if bias < b1 * (1.0 - 1e-9) || bias > b2 * (1.0 + 1e-9) {
            return Err(Error::new(
                "hpf.bias_na",
                format!("{} nA is outside the calibrated {} to {} nA", bias * 1e9, self.cal.bias_na[0], self.cal.bias_na[1]),
            ));
        }
        // the divider is linear in its input, and junction leakage adds a constant
        let sink = s1 + (bias - b1) * (s2 - s1) / (b2 - b1);

        let units = self.cal.follower_units as f64;
        let per_unit = sink / units;
        let currents = ln_all(&self.cal.sink_pa.iter().map(|i| i * 1e-12).collect::<Vec<_>>());
        let outside = || {
            Error::new(
                "hpf.bias_na",
                format!(
                    "{:.3} pA a follower unit is outside the calibrated {} to {} pA",
                    per_unit * 1e12,
                    self.cal.sink_pa[0],
                    self.cal.sink_pa[self.cal.sink_pa.len() - 1]
                ),
            )
        };
        let x = per_unit.ln();
        let channel = interpolate(&currents, &ln_all(&p.channel_pa), x).ok_or_else(outside)?.exp() * 1e-12;
        let kappa_weak = interpolate(&currents, &p.kappa, x).ok_or_else(outside)?;
        let source_v = interpolate(&currents, &p.source_v, x).ok_or_else(outside)?;

        let squares = self.cal.follower_unit.w_um / self.cal.follower_unit.l_um;
        let inversion = channel / (p.ispec_na_per_square * 1e-9 * squares);
        let kappa = kappa_weak * acm_factor(inversion);
        let follower = channel * units;
        Ok(Op {
            sink,
            follower,
            kappa,
            n: p.n,
            gms: follower / (kappa * thermal_voltage(p.temp_c)),
            cp: p.cp_ff[k] * 1e-15,
            ladder_gm_id: p.ladder_gm_id[k],
            source_v,
            inversion,
            temp_c: p.temp_c,
        })
    }

    /// The operating point at any temperature and supply inside the calibrated grid.
    pub fn op(&self, corner: &str, temp: f64, vdd: f64, stages: u32, bias: f64) -> Result<Op> {
        let temps = self.cal.temps();
        let vdds = self.cal.vdds();
        let (t0, t1, wt) = bracket(&temps, temp).ok_or_else(|| {
            Error::new("hpf.temp", format!("{temp} C is outside the calibrated {} to {} C", temps[0], temps[temps.len() - 1]))
        })?;
        let (v0, v1, wv) = bracket(&vdds, vdd).ok_or_else(|| {
            Error::new("hpf.vdd", format!("{vdd} V is outside the calibrated {} to {} V", vdds[0], vdds[vdds.len() - 1]))
        })?;
        let at = |t: usize, v: usize| self.op_at(self.cal.at(corner, temps[t], vdds[v]), stages, bias);
        let low = at(t0, v0)?.mix(&at(t0, v1)?, wv);
        let high = at(t1, v0)?.mix(&at(t1, v1)?, wv);
        let mut op = low.mix(&high, wt);
        // φt is exact at any temperature, so only κ and the current are blended
        op.gms = op.follower / (op.kappa * thermal_voltage(temp));
        op.temp_c = temp;
        Ok(op)
    }

    /// MiM capacitance of one unit at a cap corner.
    pub fn mim_unit(&self, cap: &str, unit: MimUnit) -> f64 {
        let m = self.cal.mim(cap);
        let (w, l) = (unit.w as f64 / 1000.0, unit.l as f64 / 1000.0);
        m.ca_ff_per_um2 * 1e-15 * (w + m.dw_um) * (l + m.dw_um)
    }
}

// mismatch

/// The kit's matching constant of nfet_01v8 threshold, V·um, from `sw_mm_vth0_sky130_fd_pr__nfet_01v8`
/// in `libs.tech/combined/continuous/models_global.spice`.
pub fn vt_matching(kit: &Kit) -> Result<f64> {
    let path = kit.root.join("libs.tech/combined/continuous/models_global.spice");
    let text = std::fs::read_to_string(&path).map_err(|e| Error::new("kit", format!("can't read {}: {e}", path.display())))?;
    read_matching(&text, "sw_mm_vth0_sky130_fd_pr__nfet_01v8")
        .ok_or_else(|| Error::new("kit", format!("no sw_mm_vth0_sky130_fd_pr__nfet_01v8 in {}", path.display())))
}

/// `+ NAME = VALUE ; comment` from a parameter block.
pub fn read_matching(text: &str, name: &str) -> Option<f64> {
    text.lines().find_map(|line| {
        let rest = line.trim_start_matches(|c: char| c == '+' || c.is_whitespace());
        let rest = rest.strip_prefix(name)?.trim_start();
        let value = rest.strip_prefix('=')?.split(';').next()?.trim();
        value.parse::<f64>().ok().filter(|v| v.is_finite() && *v > 0.0)
    })
}

/// Threshold sigma of one device, V. The size factors are those of `delvto` in the kit's subcircuit
/// `sky130_fd_pr__nfet_01v8` (`continuous/models_fet.spice`), which scale the Pelgrom term.
pub fn vt_sigma(matching: f64, w_um: f64, l_um: f64) -> f64 {
    let area = w_um * l_um;
    let shape = (0.008 * 8.0 / l_um + 0.992) * (0.035 * 7.0 / w_um + 0.965) * (0.001 * 56.0 / area + 0.999);
    matching / area.sqrt() * shape
}

/// Offset of out minus ref, one sigma, V.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Offset {
    pub followers: f64,
    pub sinks: f64,
    pub total: f64,
}

/// A follower's threshold moves its source by `gm/gms = 1/n`. A last branch is two units in series,
/// and in weak inversion each carries half of the branch's sensitivity, so the current ratio of the
/// two branches has the sigma of one unit; the follower turns it into `κ·φt·ΔI/I`.
pub fn offset(op: &Op, matching: f64, follower: &UnitSize, units: u32, ladder: &UnitSize) -> Offset {
    let follower_vt = vt_sigma(matching, follower.w_um, follower.l_um);
    let ladder_vt = vt_sigma(matching, ladder.w_um, ladder.l_um);
    let followers = (2.0 / units as f64).sqrt() * follower_vt / op.n;
    let sinks = op.kappa * thermal_voltage(op.temp_c) * ladder_vt * op.ladder_gm_id;
    Offset { followers, sinks, total: followers.hypot(sinks) }
}

// noise

/// White noise of one node: `κ·kT/C` over all frequencies, and the part between `f1` and `f2` with the
/// first-order corner `g/(2πC)`.
pub fn white_noise(op: &Op, capacitance: f64, f1: f64, f2: f64) -> (f64, f64) {
    let c = capacitance + op.cp;
    let total = op.kappa * BOLTZMANN * (op.temp_c + 273.15) / c;
    let corner = op.gms / (2.0 * PI * c);
    let share = 2.0 / PI * ((f2 / corner).atan() - (f1 / corner).atan());
    (total, total * share)
}

// sizing

/// One process corner at one supply and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Prediction {
    pub corner: &'static str,
    pub vdd: f64,
    pub temp: f64,
    pub fc: f64,
    /// fc at twice the bias over fc, when the calibration reaches twice the bias
    pub fc_ratio: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub hpf: Hpf,
    /// fields that were auto
    pub filled: Vec<&'static str>,
    pub cc: f64,
    pub cref: f64,
    pub unit_c: f64,
    pub predictions: Vec<Prediction>,
    pub nominal: Op,
    pub low: f64,
    pub high: f64,
    pub centre: f64,
    /// the kit's threshold matching constant, V·um
    pub matching: f64,
    pub offset: Offset,
    pub offset_worst: (f64, String),
    pub noise_out: (f64, f64),
    pub noise_ref: (f64, f64),
    pub width_um: f64,
    pub height_um: f64,
}

impl Sizing {
    pub fn area(&self) -> f64 {
        self.width_um * self.height_um
    }

    pub fn noise_band(&self) -> f64 {
        self.noise_out.1.hypot(self.noise_ref.1)
    }
}

/// The four extremes of supply and temperature.
pub fn extremes(desc: &Description) -> [(f64, f64); 4] {
    let (v, t) = (desc.vdd, desc.temp);
    [(v.0, t.0), (v.0, t.1), (v.1, t.0), (v.1, t.1)]
}

/// The least and greatest of a set and their geometric centre.
pub fn spread(values: &[f64]) -> Option<(f64, f64, f64)> {
    let low = values.iter().copied().reduce(f64::min)?;
    let high = values.iter().copied().reduce(f64::max)?;
    Some((low, high, (low * high).sqrt()))
}

/// Bounding box of the floorplan, um: the array and the ref rows under it, the strip beside them and
/// the fence around.
pub fn bounding_box(mim: MimUnit, rows: u32, columns: u32, ref_rows: u32) -> (f64, f64) {
    let pitch_x = (mim.w + MIM_SPACE.value) as f64 / 1000.0;
    let pitch_y = (mim.l + MIM_SPACE.value) as f64 / 1000.0;
    let width = columns as f64 * pitch_x + STRIP_UM + 2.0 * FENCE_UM;
    let height = (rows + ref_rows) as f64 * pitch_y + 2.0 * FENCE_UM;
    (width, height)
}

/// A candidate array, and how it is ranked: nearest centre, then the squarest, then the smallest.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Candidate {
    pub stages: u32,
    pub rows: u32,
    pub columns: u32,
    pub ref_rows: u32,
    pub centre: f64,
    pub area: f64,
}

impl Candidate {
    fn miss(&self, target: f64) -> f64 {
        (self.centre / target).ln().abs()
    }
}

/// True when a centre lands within `CENTRE_TOLERANCE` of the target, either side.
pub fn centred(centre: f64, target: f64) -> bool {
    (centre / target).ln().abs() <= (1.0 + CENTRE_TOLERANCE).ln()
}

/// The one of two candidates whose centre is nearer the target; the first on a tie.
pub fn nearer(a: Candidate, b: Candidate, target: f64) -> Candidate {
    if b.miss(target) < a.miss(target) {
        b
    } else {
        a
    }
}

/// The greatest of labelled values; the first on a tie.
pub fn greatest<T: Clone>(items: &[(f64, T)]) -> Option<(f64, T)> {
    items.iter().fold(None, |best: Option<(f64, T)>, item| match best {
        Some(b) if b.0 >= item.0 => Some(b),
        _ => Some(item.clone()),
    })
}

/// The better of two candidates of the same stage count.
pub fn better(a: Candidate, b: Candidate, target: f64) -> Candidate {
    let key = |c: &Candidate| {
        let miss = (c.miss(target) * 1e6).round() as i64;
        (miss, c.columns.abs_diff(c.rows), (c.area * 1e3).round() as i64)
    };
    if key(&b) < key(&a) {
        b
    } else {
        a
    }
}

/// Fills in every auto of the description and predicts the result.
pub fn size(desc: &Description, cal: &Calibration) -> Result<Sizing> {
    let field = |name: &str| format!("{}: {name}", desc.file);
    check_rules(&[MIM_SPACE], &std::fs::read_to_string(desc.kit.klayout_deck()).unwrap_or_default(), "")
        .map_err(|e| Error::new(field("kit"), e.message))?;
    let model = Model::new(cal);

    // the description must match the data
    let stale = |what: &str, data: String| {
        Error::new(field(what), format!("the calibration data were taken with {data}; run furl calibrate ({})", desc.calibration.display()))
    };
    if cal.kit != desc.kit.name {
        return Err(stale("kit", format!("kit {}", cal.kit)));
    }
    let ladder_unit = desc.ladder_unit.unwrap_or(cal.ladder_unit());
    if ladder_unit != cal.ladder_unit() {
        return Err(stale("hpf.divider.unit", format!("W/L {}/{}", cal.ladder_unit.w_um, cal.ladder_unit.l_um)));
    }
    let follower_unit = desc.follower_unit.unwrap_or(cal.follower_unit());
    if follower_unit != cal.follower_unit() {
        return Err(stale("hpf.follower.unit", format!("W/L {}/{}", cal.follower_unit.w_um, cal.follower_unit.l_um)));
    }
    if desc.follower_units != cal.follower_units {
        return Err(stale("hpf.follower.units", format!("{} units a side", cal.follower_units)));
    }
    let (b1, b2) = (cal.bias_na[0] * 1e-9, cal.bias_na[1] * 1e-9);
    if desc.bias < b1 * (1.0 - 1e-9) || desc.bias > b2 * (1.0 + 1e-9) {
        return Err(stale("hpf.bias_na", format!("{} to {} nA", cal.bias_na[0], cal.bias_na[1])));
    }
    let (temps, vdds) = (cal.temps(), cal.vdds());
    if bracket(&temps, desc.temp.0).is_none() || bracket(&temps, desc.temp.1).is_none() {
        return Err(stale("hpf.temp", format!("{} to {} C", temps[0], temps[temps.len() - 1])));
    }
    if bracket(&vdds, desc.vdd.0).is_none() || bracket(&vdds, desc.vdd.1).is_none() {
        return Err(stale("hpf.vdd", format!("{} to {} V", vdds[0], vdds[vdds.len() - 1])));
    }
    if let Some(stages) = desc.stages {
        if !cal.stages.contains(&stages) {
            return Err(stale("hpf.divider.stages", format!("stage counts {:?}", cal.stages)));
        }
    }
    // the largest unit packs the most capacitance into the box
    let mim = desc.mim.unwrap_or(MimUnit { w: MIM_MAX, l: MIM_MAX });
    let unit_nominal = model.mim_unit("nominal", mim);

    // conductance and Cp at every corner and extreme, for each stage count
    let stage_choices: Vec<u32> = desc.stages.map_or(cal.stages.clone(), |s| vec![s]);
    let mut ops = Vec::new();
    for &stages in &stage_choices {
        let mut set = Vec::new();
        for corner in CORNERS {
            for (vdd, temp) in extremes(desc) {
                let op = model.op(corner, temp, vdd, stages, desc.bias).map_err(|e| Error::new(field(&e.field), e.message))?;
                set.push((corner, model.mim_unit(cap_corner(corner), mim), op));
            }
        }
        ops.push((stages, set));
    }
    let centre_of = |set: &[(&str, f64, Op)], units: u32| -> f64 {
        let fcs: Vec<f64> = set.iter().map(|(_, unit, op)| op.fc(units as f64 * unit)).collect();
        spread(&fcs).expect("twenty extremes").2
    };

    // every rectangle the description allows
    let both_auto = desc.rows.is_none() && desc.columns.is_none();
    let range = |given: Option<u32>| given.map_or(1..=100, |v| v..=v);
    let mut chosen: Option<Candidate> = None;
    let mut nearest: Option<Candidate> = None;
    let mut any_fits = false;
    for (stages, set) in &ops {
        let mut best: Option<Candidate> = None;
        for rows in range(desc.rows) {
            for columns in range(desc.columns) {
                if both_auto && (columns < rows || columns > 2 * rows) {
                    continue;
                }
                let ref_rows = desc.ref_rows.unwrap_or_else(|| {
                    let per_row = columns as f64 * unit_nominal;
                    ((desc.ref_min / per_row) * (1.0 - 1e-9)).ceil().max(1.0) as u32
                });
                let (width, height) = bounding_box(mim, rows, columns, ref_rows);
                if width * height > desc.area_max {
                    continue;
                }
                any_fits = true;
                let c = Candidate { stages: *stages, rows, columns, ref_rows, centre: centre_of(set, rows * columns), area: width * height };
                nearest = Some(nearest.map_or(c, |n| nearer(n, c, desc.fc_target)));
                if centred(c.centre, desc.fc_target) {
                    best = Some(best.map_or(c, |b| better(b, c, desc.fc_target)));
                }
            }
        }
        if best.is_some() {
            chosen = best;
            break;
        }
    }

    let mut filled = Vec::new();
    for (name, auto) in [
        ("hpf.divider.stages", desc.stages.is_none()),
        ("hpf.divider.unit", desc.ladder_unit.is_none()),
        ("hpf.follower.unit", desc.follower_unit.is_none()),
        ("hpf.mim.unit", desc.mim.is_none()),
        ("hpf.mim.rows", desc.rows.is_none()),
        ("hpf.mim.columns", desc.columns.is_none()),
        ("hpf.ref_cap.rows", desc.ref_rows.is_none()),
    ] {
        if auto {
            filled.push(name);
        }
    }
    let sizes_auto = desc.stages.is_none() || desc.rows.is_none() || desc.columns.is_none() || desc.ref_rows.is_none();
    let pick = match chosen {
        Some(c) => c,
        None if !sizes_auto => {
            // everything given: predict it as it stands
            let (stages, set) = &ops[0];
            let (rows, columns, ref_rows) = (desc.rows.unwrap(), desc.columns.unwrap(), desc.ref_rows.unwrap());
            let (width, height) = bounding_box(mim, rows, columns, ref_rows);
            Candidate { stages: *stages, rows, columns, ref_rows, centre: centre_of(set, rows * columns), area: width * height }
        }
        None => {
            let autos: Vec<&str> = filled.iter().copied().filter(|f| !f.ends_with("unit")).collect();
            let why = if !any_fits {
                format!("no size fits in {} um² of bounding box", thousands(desc.area_max))
            } else {
                let n = nearest.expect("a candidate fits");
                format!(
                    "no size within {} um² puts the fc centre within {} % of {} Hz (the nearest is {:.3} Hz, {} stages, {} x {})",
                    thousands(desc.area_max),
                    CENTRE_TOLERANCE * 100.0,
                    desc.fc_target,
                    n.centre,
                    n.stages,
                    n.rows,
                    n.columns
                )
            };
            return Err(Error::new(field(&autos.join(", ")), why));
        }
    };

    let hpf = Hpf {
        name: desc.name.clone(),
        divider: Bult { unit: ladder_unit, stages: pick.stages, rows: 1 },
        follower: follower_unit,
        follower_units: desc.follower_units,
        mim,
        rows: pick.rows,
        columns: pick.columns,
        ref_rows: pick.ref_rows,
        ref_mim: mim,
    };
    let hpf = Hpf { divider: Bult { rows: crate::cells::floorplan::fold(&hpf), ..hpf.divider }, ..hpf };
    predict(desc, cal, hpf, filled)
}

/// Predictions for a sized high-pass.
pub fn predict(desc: &Description, cal: &Calibration, hpf: Hpf, filled: Vec<&'static str>) -> Result<Sizing> {
    let field = |name: &str| format!("{}: {name}", desc.file);
    let model = Model::new(cal);
    let stages = hpf.divider.stages;
    let wrap = |e: Error| Error::new(field(&e.field), e.message);
    let matching = vt_matching(&desc.kit).map_err(|e| Error::new(field("kit"), e.message))?;
    let double = desc.bias * 2.0 <= cal.bias_na[1] * 1e-9 * (1.0 + 1e-9);

    let mut predictions = Vec::new();
    let mut offsets = Vec::new();
    for corner in CORNERS {
        let unit = model.mim_unit(cap_corner(corner), hpf.mim);
        let cc = hpf.cc_units() as f64 * unit;
        for (vdd, temp) in extremes(desc) {
            let op = model.op(corner, temp, vdd, stages, desc.bias).map_err(wrap)?;
            let fc = op.fc(cc);
            let fc_ratio = if double { Some(model.op(corner, temp, vdd, stages, 2.0 * desc.bias).map_err(wrap)?.fc(cc) / fc) } else { None };
            predictions.push(Prediction { corner, vdd, temp, fc, fc_ratio });
            let o = offset(&op, matching, &cal.follower_unit, cal.follower_units, &cal.ladder_unit);
            offsets.push((o.total, format!("{corner}, {vdd} V, {temp} C")));
        }
    }
    let fcs: Vec<f64> = predictions.iter().map(|p| p.fc).collect();
    let (low, high, centre) = spread(&fcs).expect("twenty extremes");
    let offset_worst = greatest(&offsets).expect("twenty extremes");

    let nominal_vdd = (desc.vdd.0 + desc.vdd.1) / 2.0;
    let nominal_temp = 27.0_f64.clamp(desc.temp.0, desc.temp.1);
    let nominal = model.op("tt", nominal_temp, nominal_vdd, stages, desc.bias).map_err(wrap)?;
    let unit_c = model.mim_unit("nominal", hpf.mim);
    let cc = hpf.cc_units() as f64 * unit_c;
    let cref = hpf.ref_units() as f64 * unit_c;
    let (width_um, height_um) = bounding_box(hpf.mim, hpf.rows, hpf.columns, hpf.ref_rows);
    Ok(Sizing {
        matching,
        offset: offset(&nominal, matching, &cal.follower_unit, cal.follower_units, &cal.ladder_unit),
        noise_out: white_noise(&nominal, cc, NOISE_BAND.0, NOISE_BAND.1),
        noise_ref: white_noise(&nominal, cref, NOISE_BAND.0, NOISE_BAND.1),
        hpf,
        filled,
        cc,
        cref,
        unit_c,
        predictions,
        nominal,
        low,
        high,
        centre,
        offset_worst,
        width_um,
        height_um,
    })
}

/// The band of the noise row, Hz.
pub const NOISE_BAND: (f64, f64) = (0.5, 150.0);

fn thousands(value: f64) -> String {
    let whole = value.round() as i64;
    let text = whole.abs().to_string();
    let mut out = String::new();
    for (i, c) in text.chars().enumerate() {
        if i > 0 && (text.len() - i).is_multiple_of(3) {
            out.push(',');
        }
        out.push(c);
    }
    if whole < 0 {
        format!("-{out}")
    } else {
        out
    }
}

/// The table that `furl size` prints.
pub fn report(desc: &Description, s: &Sizing) -> String {
    let h = &s.hpf;
    let auto = |name: &str| if s.filled.contains(&name) { " (auto)" } else { "" };
    let mut out = String::new();
    out.push_str(&format!("{} from {}, calibration {}\n\n", h.name, desc.file, desc.calibration.display()));
    out.push_str("| value | size |\n|---|---|\n");
    out.push_str(&format!("| divider stages | {}{} |\n", h.divider.stages, auto("hpf.divider.stages")));
    out.push_str(&format!("| divider unit | W/L {}/{}{} |\n", um_text(h.divider.unit.w), um_text(h.divider.unit.l), auto("hpf.divider.unit")));
    out.push_str(&format!(
        "| follower unit | W/L {}/{}, {} a side{} |\n",
        um_text(h.follower.w),
        um_text(h.follower.l),
        h.follower_units,
        auto("hpf.follower.unit")
    ));
    out.push_str(&format!("| MiM unit | {} x {} um, {:.3} pF{} |\n", um_text(h.mim.w), um_text(h.mim.l), s.unit_c * 1e12, auto("hpf.mim.unit")));
    let array_auto = if s.filled.contains(&"hpf.mim.rows") || s.filled.contains(&"hpf.mim.columns") { " (auto)" } else { "" };
    out.push_str(&format!("| Cc array | {} x {} = {} units, {:.1} pF{} |\n", h.rows, h.columns, h.cc_units(), s.cc * 1e12, array_auto));
    out.push_str(&format!("| ref array | {} x {} = {} units, {:.1} pF{} |\n", h.ref_rows, h.columns, h.ref_units(), s.cref * 1e12, auto("hpf.ref_cap.rows")));

    let ex = extremes(desc);
    out.push_str(&format!("\nPredicted fc in Hz at {} nA", desc.bias * 1e9));
    let has_ratio = s.predictions.iter().all(|p| p.fc_ratio.is_some());
    if has_ratio {
        out.push_str(", with fc at twice the bias over fc in parentheses");
    }
    out.push_str("\n\n| corner | cap |");
    for (v, t) in ex {
        out.push_str(&format!(" {v} V {t} C |"));
    }
    out.push_str("\n|---|---|");
    out.push_str(&"---|".repeat(ex.len()));
    out.push('\n');
    for corner in CORNERS {
        out.push_str(&format!("| {corner} | {} |", cap_corner(corner)));
        for p in s.predictions.iter().filter(|p| p.corner == corner) {
            match p.fc_ratio {
                Some(r) => out.push_str(&format!(" {:.3} ({:.2}) |", p.fc, r)),
                None => out.push_str(&format!(" {:.3} |", p.fc)),
            }
        }
        out.push('\n');
    }
    out.push_str(&format!(
        "\nThe spread is {:.3} to {:.3} Hz, so its geometric centre is {:.3} Hz against the target {} Hz ({:+.1} %), inside the window of {} to {} Hz.\n",
        s.low,
        s.high,
        s.centre,
        desc.fc_target,
        (s.centre / desc.fc_target - 1.0) * 100.0,
        desc.fc_min,
        desc.fc_max
    ));
    let ratios: Vec<(f64, String)> = s
        .predictions
        .iter()
        .filter_map(|p| p.fc_ratio.map(|r| (-r, format!("{}, {} V, {} C", p.corner, p.vdd, p.temp))))
        .collect();
    if let Some((least, at)) = greatest(&ratios) {
        out.push_str(&format!("The least fc ratio is {:.3}, at {at}, because junction leakage does not scale with the bias.\n", -least));
    }
    let n = &s.nominal;
    out.push_str(&format!(
        "At tt, {} C the tap sinks {:.2} pA and the follower carries {:.2} pA, κ = {:.3}, n = {:.3}, inversion coefficient {:.1e}, out at {:.3} V.\n",
        n.temp_c,
        n.sink * 1e12,
        n.follower * 1e12,
        n.kappa,
        n.n,
        n.inversion,
        n.source_v
    ));

    out.push_str("\n| figure | prediction |\n|---|---|\n");
    out.push_str(&format!(
        "| offset sigma, out minus ref, tt {} C | {:.3} mV (followers {:.3}, sinks {:.3}), 3σ {:.2} mV, Pelgrom with the kit's {:.3} mV·um |\n",
        n.temp_c,
        s.offset.total * 1e3,
        s.offset.followers * 1e3,
        s.offset.sinks * 1e3,
        3.0 * s.offset.total * 1e3,
        s.matching * 1e3
    ));
    out.push_str(&format!("| largest offset sigma | {:.3} mV at {} |\n", s.offset_worst.0 * 1e3, s.offset_worst.1));
    out.push_str(&format!(
        "| white noise κ·kT/C, all frequencies | out {:.1} µVrms, ref {:.1} µVrms |\n",
        s.noise_out.0.sqrt() * 1e6,
        s.noise_ref.0.sqrt() * 1e6
    ));
    out.push_str(&format!(
        "| white noise in {} to {} Hz | out {:.1}, ref {:.1}, out minus ref {:.1} µVrms |\n",
        NOISE_BAND.0,
        NOISE_BAND.1,
        s.noise_out.1.sqrt() * 1e6,
        s.noise_ref.1.sqrt() * 1e6,
        s.noise_band().sqrt() * 1e6
    ));
    out.push_str(&format!(
        "| bounding box | {:.1} x {:.1} um = {} um² of {} |\n",
        s.width_um,
        s.height_um,
        thousands(s.area()),
        thousands(desc.area_max)
    ));
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn bracket_edges() {
        let xs = [0.0, 27.0, 70.0, 100.0];
        assert_eq!(bracket(&xs, 0.0), Some((0, 1, 0.0)));
        assert_eq!(bracket(&xs, 100.0), Some((2, 3, 1.0)));
        assert_eq!(bracket(&xs, 27.0).map(|b| (b.0, b.1)), Some((0, 1)));
        assert!(bracket(&xs, -0.01).is_none());
        assert!(bracket(&xs, 100.01).is_none());
        assert!((interpolate(&xs, &[1.0, 2.0, 3.0, 4.0], 48.5).unwrap() - 2.5).abs() < 1e-12);
    }

    #[test]
    fn spread_either_order() {
        assert_eq!(spread(&[0.5, 2.0]), Some((0.5, 2.0, 1.0)));
        assert_eq!(spread(&[2.0, 0.5]), Some((0.5, 2.0, 1.0)));
        assert_eq!(spread(&[]), None);
    }

    #[test]
    fn better_either_order() {
        let c = |rows, columns, centre| Candidate { stages: 10, rows, columns, ref_rows: 2, centre, area: 1.0 };
        let (near, far) = (c(6, 7, 0.90), c(6, 8, 0.95));
        assert_eq!(better(near, far, 0.894), near);
        assert_eq!(better(far, near, 0.894), near);
        // the same centre: the squarer one
        let (square, long) = (c(6, 7, 0.90), c(3, 14, 0.90));
        assert_eq!(better(square, long, 0.894), square);
        assert_eq!(better(long, square, 0.894), square);
    }

    #[test]
    fn nearer_and_greatest_either_order() {
        let c = |centre| Candidate { stages: 10, rows: 5, columns: 9, ref_rows: 2, centre, area: 1.0 };
        let (near, far) = (c(0.91), c(0.80));
        assert_eq!(nearer(near, far, 0.894), near);
        assert_eq!(nearer(far, near, 0.894), near);
        assert_eq!(greatest(&[(1.0, "a"), (2.0, "b")]), Some((2.0, "b")));
        assert_eq!(greatest(&[(2.0, "b"), (1.0, "a")]), Some((2.0, "b")));
        assert_eq!(greatest::<&str>(&[]), None);
    }

    #[test]
    fn centre_tolerance_edges() {
        assert!(centred(0.894 * 1.0499, 0.894));
        assert!(!centred(0.894 * 1.0501, 0.894));
        assert!(centred(0.894 / 1.0499, 0.894));
        assert!(!centred(0.894 / 1.0501, 0.894));
    }

    #[test]
    fn matching_read() {
        let text = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03 ;\n";
        assert_eq!(read_matching(text, "sw_mm_vth0_sky130_fd_pr__nfet_01v8"), Some(3.356e-3));
        assert_eq!(read_matching(text, "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"), Some(5.456e-3));
        assert_eq!(read_matching("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = abc\n", "sw_mm_vth0_sky130_fd_pr__nfet_01v8"), None);
        assert_eq!(read_matching("", "sw_mm_vth0_sky130_fd_pr__nfet_01v8"), None);
    }

    #[test]
    fn pelgrom_of_the_studies() {
        // W/L 4/10: 3.356 mV·um over sqrt(40 um²), times the kit's size factors
        let sigma = vt_sigma(3.356e-3, 4.0, 10.0);
        assert!((sigma - 0.5439e-3).abs() < 0.001e-3, "{sigma}");
    }

    #[test]
    fn white_noise_whole_band() {
        let op = Op {
            sink: 1e-11,
            follower: 1e-11,
            kappa: 1.1,
            n: 1.2,
            gms: 1e-11 / (1.1 * thermal_voltage(27.0)),
            cp: 0.0,
            ladder_gm_id: 30.0,
            source_v: 0.6,
            inversion: 1e-4,
            temp_c: 27.0,
        };
        let (total, all) = white_noise(&op, 50e-12, 0.0, 1e12);
        assert!((all / total - 1.0).abs() < 1e-6);
        assert!((total - 1.1 * BOLTZMANN * 300.15 / 50e-12).abs() < 1e-20);
    }
}
