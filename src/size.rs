//! Weak-inversion sizing of the high-pass. The follower is an ACM transistor whose source conductance is
//! `gms = I/(κ·φt)`, so `fc = I_F/(κ·φt·2π·(Cc + Cp))`, where `I_F` is what the divider's last branch
//! sinks plus the junction leakage of the follower's own source. Every number comes from `furl calibrate`
//! runs on the kit (division, κ, leakage, MiM capacitance), interpolated between calibration points,
//! never from `2^N`. Sizing takes the shallowest divider whose rectangle of MiM units centres the fc
//! spread on the target inside the area limit, because the deepest tap carries the least current and so
//! suffers most from leakage and noise.

use crate::cells::floorplan::{Floorplan, Parts};
use crate::cells::hpf::{Description, Hpf, MimUnit, MIM_MAX, MIM_MIN};
use crate::error::{Error, Result};
use crate::geom::{snap_up, um_text, GRID};
use crate::prim::bult::{Bult, MAX_ROWS};
use crate::prim::mim::Mim;
use crate::prim::mos::MosUnit;
use crate::prim::pair::Pair;
use std::collections::BTreeMap;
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
        let cal: Calibration = crate::error::from_toml(file, text)?;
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
        MosUnit { polarity: crate::prim::mos::Polarity::N, vt: crate::prim::mos::Vt::Standard, w, l, fingers: 1 }
    }

    pub fn follower_unit(&self) -> MosUnit {
        let (w, l) = Calibration::unit(&self.follower_unit);
        MosUnit { polarity: crate::prim::mos::Polarity::N, vt: crate::prim::mos::Vt::Standard, w, l, fingers: 1 }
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
    /// fc at twice the bias over fc
    pub fc_ratio: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sizing {
    pub hpf: Hpf,
    /// fields that were auto
    pub filled: Vec<&'static str>,
    pub cc: f64,
    pub cref: f64,
    pub unit_c: f64,
    pub ref_unit_c: f64,
    /// every corner at every supply and temperature the binding rows name
    pub predictions: Vec<Prediction>,
    /// every corner at both supplies at the stretch row's temperature
    pub hot: Vec<Prediction>,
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

    /// Mean square of out minus ref in the band: the two nodes' noise is independent, so their mean
    /// squares add.
    pub fn noise_band(&self) -> f64 {
        difference_noise(self.noise_out.1, self.noise_ref.1)
    }
}

/// Mean square of the difference of two independent nodes.
pub fn difference_noise(out: f64, reference: f64) -> f64 {
    out + reference
}

/// The supplies and temperatures at which the binding rows are predicted: both ends of each range, and
/// 27 C where it lies inside, because fc is lowest there at the slow corner.
pub fn points(desc: &Description) -> Vec<(f64, f64)> {
    let (v, t) = (desc.vdd, desc.temp);
    let mut temps = vec![t.0];
    if t.0 < 27.0 && 27.0 < t.1 {
        temps.push(27.0);
    }
    temps.push(t.1);
    [v.0, v.1].iter().flat_map(|&vdd| temps.iter().map(move |&temp| (vdd, temp))).collect()
}

/// The least and greatest of a set and their geometric centre.
pub fn spread(values: &[f64]) -> Option<(f64, f64, f64)> {
    let low = values.iter().copied().reduce(f64::min)?;
    let high = values.iter().copied().reduce(f64::max)?;
    Some((low, high, (low * high).sqrt()))
}

/// A candidate array, and how it is ranked: nearest centre, then the squarest, then the smallest.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Candidate {
    pub stages: u32,
    pub rows: u32,
    pub columns: u32,
    pub ref_rows: u32,
    pub ref_l: i64,
    pub fold: u32,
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

/// A predicted figure outside a limit of the specification.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    /// the row: fc, fc_ratio, offset, area, or fc_hot for the stretch row
    pub row: &'static str,
    pub text: String,
}

/// The binding rows that the predictions miss, in the order of the specification's table.
pub fn binding_misses(desc: &Description, predictions: &[Prediction], offset_3sigma: f64, area: f64) -> Vec<Miss> {
    let mut misses = Vec::new();
    let outside = |p: &Prediction| p.fc < desc.fc_min || p.fc > desc.fc_max;
    if let Some(p) = predictions.iter().find(|p| outside(p)) {
        misses.push(Miss { row: "fc", text: format!("fc {:.3} Hz at {}, {} V, {} C is outside {} to {} Hz", p.fc, p.corner, p.vdd, p.temp, desc.fc_min, desc.fc_max) });
    }
    let (low, high) = desc.fc_ratio;
    if let Some(p) = predictions.iter().find(|p| !(low..=high).contains(&p.fc_ratio)) {
        misses.push(Miss { row: "fc_ratio", text: format!("fc_ratio {:.3} at {}, {} V, {} C is outside {low} to {high}", p.fc_ratio, p.corner, p.vdd, p.temp) });
    }
    if !(offset_3sigma <= desc.offset_max) {
        misses.push(Miss { row: "offset", text: format!("offset 3σ {:.2} mV is over {} mV", offset_3sigma * 1e3, desc.offset_max * 1e3) });
    }
    if !(area <= desc.area_max) {
        misses.push(Miss { row: "area", text: format!("a box of {} um² is over {} um²", thousands(area), thousands(desc.area_max)) });
    }
    misses
}

/// The stretch row fc_hot, where it misses.
pub fn hot_misses(desc: &Description, hot: &[Prediction]) -> Vec<Miss> {
    hot.iter()
        .filter(|p| p.fc < desc.fc_min || p.fc > desc.fc_max)
        .map(|p| Miss { row: "fc_hot", text: format!("fc {:.3} Hz at {}, {} V, {} C", p.fc, p.corner, p.vdd, p.temp) })
        .collect()
}

/// The ref array for a column count: its rows and the length of its unit, each given or the least that
/// holds the description's minimum capacitance at the nominal corner.
pub fn ref_array(desc: &Description, model: &Model, mim: MimUnit, columns: u32) -> (u32, i64) {
    let per_unit = |l: i64| model.mim_unit("nominal", MimUnit { w: mim.w, l });
    let rows = desc.ref_rows.unwrap_or_else(|| {
        let longest = desc.ref_l.unwrap_or(MIM_MAX);
        ((desc.ref_min / (columns as f64 * per_unit(longest))) * (1.0 - 1e-9)).ceil().max(1.0) as u32
    });
    let units = (rows * columns) as f64;
    let l = desc.ref_l.unwrap_or_else(|| {
        let m = model.cal.mim("nominal");
        let needed = desc.ref_min / (units * m.ca_ff_per_um2 * 1e-15 * (mim.w as f64 / 1000.0 + m.dw_um)) - m.dw_um;
        let mut l = snap_up((needed * 1000.0).ceil() as i64).clamp(MIM_MIN, MIM_MAX);
        while l < MIM_MAX && units * per_unit(l) < desc.ref_min * (1.0 - 1e-12) {
            l += GRID;
        }
        l
    });
    (rows, l)
}

/// Part sizes of every ladder fold and the pair, so that a candidate's box is the floorplan's without
/// drawing the arrays.
struct Boxes {
    ladders: BTreeMap<(u32, u32), (i64, i64)>,
    pair: (i64, i64),
}

impl Boxes {
    fn new(ladder: MosUnit, stages: &[u32], follower: MosUnit, units: u32) -> Boxes {
        let mut ladders = BTreeMap::new();
        for &n in stages {
            for rows in 1..=MAX_ROWS {
                let bult = Bult { unit: ladder, stages: n, rows };
                if bult.folds() {
                    let b = bult.build("ladder").bbox().expect("ladder has shapes");
                    ladders.insert((n, rows), (b.width(), b.height()));
                }
            }
        }
        let b = Pair { unit: follower, units }.build("pair").bbox().expect("pair has shapes");
        Boxes { ladders, pair: (b.width(), b.height()) }
    }

    /// The fold that gives the smallest box, and the box in um².
    fn best(&self, stages: u32, cc: Mim, cref: Mim) -> (u32, f64) {
        let mut best: Option<(u32, i64)> = None;
        for (&(n, rows), &ladder) in &self.ladders {
            if n != stages {
                continue;
            }
            let area = Floorplan::new(&Parts { ladder, pair: self.pair, cc: cc.size(), cref: cref.size() }).edge().area();
            if best.is_none_or(|(_, least)| area < least) {
                best = Some((rows, area));
            }
        }
        let (rows, area) = best.expect("every stage count folds into one row");
        (rows, area as f64 / 1e6)
    }
}

/// Fills in every auto of the description and predicts the result. A design that misses a binding row
/// of the specification is refused, whether its sizes were given or auto.
pub fn size(desc: &Description, cal: &Calibration) -> Result<Sizing> {
    let field = |name: &str| format!("{}: {name}", desc.file);
    check_rules(&[MIM_SPACE], &std::fs::read_to_string(desc.kit.klayout_deck()).unwrap_or_default(), "", "")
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
    if desc.bias < b1 * (1.0 - 1e-9) || 2.0 * desc.bias > b2 * (1.0 + 1e-9) {
        return Err(stale("hpf.bias_na", format!("{} to {} nA, which must reach twice the bias for fc_ratio", cal.bias_na[0], cal.bias_na[1])));
    }
    let (temps, vdds) = (cal.temps(), cal.vdds());
    for (what, t) in [("hpf.temp", desc.temp.0), ("hpf.temp", desc.temp.1), ("hpf.hot_c", desc.hot_temp)] {
        if bracket(&temps, t).is_none() {
            return Err(stale(what, format!("{} to {} C", temps[0], temps[temps.len() - 1])));
        }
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
    let wrap = |e: Error| Error::new(field(&e.field), e.message);
    let matching = vt_matching(&desc.kit).map_err(|e| Error::new(field("kit"), e.message))?;

    // operating points at every corner and point, for each stage count
    let stage_choices: Vec<u32> = desc.stages.map_or(cal.stages.clone(), |s| vec![s]);
    let boxes = Boxes::new(ladder_unit, &stage_choices, follower_unit, desc.follower_units);
    let mut reasons: Vec<String> = Vec::new();
    let mut chosen: Option<Candidate> = None;
    let mut nearest: Option<Candidate> = None;
    let both_auto = desc.rows.is_none() && desc.columns.is_none();
    let range = |given: Option<u32>| given.map_or(1..=100, |v| v..=v);
    for &stages in &stage_choices {
        let mut set = Vec::new();
        let mut ratios = Vec::new();
        let mut sigmas = Vec::new();
        for corner in CORNERS {
            for (vdd, temp) in points(desc) {
                let op = model.op(corner, temp, vdd, stages, desc.bias).map_err(wrap)?;
                let double = model.op(corner, temp, vdd, stages, 2.0 * desc.bias).map_err(wrap)?;
                ratios.push(double.gms / op.gms);
                sigmas.push(offset(&op, matching, &cal.follower_unit, cal.follower_units, &cal.ladder_unit).total);
                set.push((model.mim_unit(cap_corner(corner), mim), op));
            }
        }

        // fc_ratio and the offset hold for every array, or for none
        let (low, high) = desc.fc_ratio;
        if let Some(r) = ratios.iter().find(|r| !(low..=high).contains(*r)) {
            reasons.push(format!("{stages} stages give an fc_ratio of {r:.3}, outside {low} to {high}"));
            continue;
        }
        let worst = 3.0 * sigmas.iter().copied().fold(0.0, f64::max);
        if worst > desc.offset_max {
            reasons.push(format!("{stages} stages give an offset 3σ of {:.2} mV, over {} mV", worst * 1e3, desc.offset_max * 1e3));
            continue;
        }

        // every rectangle the description allows
        let mut best: Option<Candidate> = None;
        let mut any_fits = false;
        let mut any_inside = false;
        for rows in range(desc.rows) {
            for columns in range(desc.columns) {
                if both_auto && (columns < rows || columns > 2 * rows) {
                    continue;
                }
                let (ref_rows, ref_l) = ref_array(desc, &model, mim, columns);
                let cc = Mim { w: mim.w, l: mim.l, rows, columns };
                let cref = Mim { w: mim.w, l: ref_l, rows: ref_rows, columns };
                let (fold, area) = boxes.best(stages, cc, cref);
                if area > desc.area_max {
                    continue;
                }
                any_fits = true;
                let fcs: Vec<f64> = set.iter().map(|(unit, op)| op.fc((rows * columns) as f64 * unit)).collect();
                let (low, high, centre) = spread(&fcs).expect("thirty points");
                if low < desc.fc_min || high > desc.fc_max {
                    continue;
                }
                any_inside = true;
                let c = Candidate { stages, rows, columns, ref_rows, ref_l, fold, centre, area };
                nearest = Some(nearest.map_or(c, |n| nearer(n, c, desc.fc_target)));
                if centred(c.centre, desc.fc_target) {
                    best = Some(best.map_or(c, |b| better(b, c, desc.fc_target)));
                }
            }
        }
        if !any_fits {
            reasons.push(format!("with {stages} stages no array fits in {} um² of box", thousands(desc.area_max)));
        } else if !any_inside {
            reasons.push(format!("with {stages} stages no array inside {} um² holds fc within {} to {} Hz", thousands(desc.area_max), desc.fc_min, desc.fc_max));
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
        ("hpf.ref_cap.unit_l", desc.ref_l.is_none()),
    ] {
        if auto {
            filled.push(name);
        }
    }
    let sizes_auto = desc.stages.is_none() || desc.rows.is_none() || desc.columns.is_none();
    let pick = match chosen {
        Some(c) => c,
        None if !sizes_auto => {
            // everything given: predict it as it stands, and refuse it below if it misses a row
            let (stages, rows, columns) = (desc.stages.unwrap(), desc.rows.unwrap(), desc.columns.unwrap());
            let (ref_rows, ref_l) = ref_array(desc, &model, mim, columns);
            let cc = Mim { w: mim.w, l: mim.l, rows, columns };
            let (fold, area) = boxes.best(stages, cc, Mim { w: mim.w, l: ref_l, rows: ref_rows, columns });
            Candidate { stages, rows, columns, ref_rows, ref_l, fold, centre: 0.0, area }
        }
        None => {
            let autos: Vec<&str> = filled.iter().copied().filter(|f| !f.ends_with("unit")).collect();
            let why = match (reasons.is_empty(), nearest) {
                (true, Some(n)) => format!(
                    "no size within the limits puts the fc centre within {} % of {} Hz (the nearest is {:.3} Hz, {} stages, {} x {})",
                    CENTRE_TOLERANCE * 100.0,
                    desc.fc_target,
                    n.centre,
                    n.stages,
                    n.rows,
                    n.columns
                ),
                _ => format!("no size meets every binding row: {}", reasons.join("; ")),
            };
            return Err(Error::new(field(&autos.join(", ")), why));
        }
    };

    let hpf = Hpf {
        name: desc.name.clone(),
        divider: Bult { unit: ladder_unit, stages: pick.stages, rows: pick.fold },
        follower: follower_unit,
        follower_units: desc.follower_units,
        mim,
        rows: pick.rows,
        columns: pick.columns,
        ref_rows: pick.ref_rows,
        ref_mim: MimUnit { w: mim.w, l: pick.ref_l },
    };
    let sizing = predict(desc, cal, hpf, filled)?;
    let misses = binding_misses(desc, &sizing.predictions, 3.0 * sizing.offset_worst.0, sizing.area());
    if let Some(first) = misses.first() {
        let rows: Vec<&str> = misses.iter().map(|m| m.row).collect();
        return Err(Error::new(field(&format!("hpf ({})", rows.join(", "))), format!("the design misses the specification: {}", first.text)));
    }
    Ok(sizing)
}

/// Predictions for a sized high-pass.
pub fn predict(desc: &Description, cal: &Calibration, hpf: Hpf, filled: Vec<&'static str>) -> Result<Sizing> {
    let field = |name: &str| format!("{}: {name}", desc.file);
    let model = Model::new(cal);
    let stages = hpf.divider.stages;
    let wrap = |e: Error| Error::new(field(&e.field), e.message);
    let matching = vt_matching(&desc.kit).map_err(|e| Error::new(field("kit"), e.message))?;

    let mut predictions = Vec::new();
    let mut hot = Vec::new();
    let mut offsets = Vec::new();
    for corner in CORNERS {
        let unit = model.mim_unit(cap_corner(corner), hpf.mim);
        let cc = hpf.cc_units() as f64 * unit;
        let hot_points = [(desc.vdd.0, desc.hot_temp), (desc.vdd.1, desc.hot_temp)];
        for (vdd, temp) in points(desc).into_iter().chain(hot_points) {
            let op = model.op(corner, temp, vdd, stages, desc.bias).map_err(wrap)?;
            let fc = op.fc(cc);
            let fc_ratio = model.op(corner, temp, vdd, stages, 2.0 * desc.bias).map_err(wrap)?.fc(cc) / fc;
            let p = Prediction { corner, vdd, temp, fc, fc_ratio };
            if temp == desc.hot_temp {
                hot.push(p);
                continue;
            }
            predictions.push(p);
            let o = offset(&op, matching, &cal.follower_unit, cal.follower_units, &cal.ladder_unit);
            offsets.push((o.total, format!("{corner}, {vdd} V, {temp} C")));
        }
    }
    let fcs: Vec<f64> = predictions.iter().map(|p| p.fc).collect();
    let (low, high, centre) = spread(&fcs).expect("thirty points");
    let offset_worst = greatest(&offsets).expect("thirty points");

    let nominal_vdd = (desc.vdd.0 + desc.vdd.1) / 2.0;
    let nominal_temp = 27.0_f64.clamp(desc.temp.0, desc.temp.1);
    let nominal = model.op("tt", nominal_temp, nominal_vdd, stages, desc.bias).map_err(wrap)?;
    let unit_c = model.mim_unit("nominal", hpf.mim);
    let ref_unit_c = model.mim_unit("nominal", hpf.ref_mim);
    let cc = hpf.cc_units() as f64 * unit_c;
    let cref = hpf.ref_units() as f64 * ref_unit_c;
    let edge = hpf.floorplan().edge();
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
        ref_unit_c,
        predictions,
        hot,
        nominal,
        low,
        high,
        centre,
        offset_worst,
        width_um: edge.width() as f64 / 1000.0,
        height_um: edge.height() as f64 / 1000.0,
    })
}

/// fc and fc_ratio at any process corner, cap corner, supply and temperature inside the calibration, for
/// points that the specification's corners do not name (a slow process with low caps, say).
/// The model at one point: fc, fc at twice the bias over fc, and the offset of out minus ref, one sigma, V.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct AtPoint {
    pub fc: f64,
    pub fc_ratio: f64,
    pub offset: Offset,
}

pub fn point(desc: &Description, cal: &Calibration, hpf: &Hpf, process: &str, cap: &str, vdd: f64, temp: f64) -> Result<AtPoint> {
    if !CORNERS.contains(&process) {
        return Err(Error::new("point", format!("unknown process corner '{process}' ({})", CORNERS.join(", "))));
    }
    if !["nominal", "high", "low"].contains(&cap) {
        return Err(Error::new("point", format!("unknown cap corner '{cap}' (nominal, high, low)")));
    }
    let model = Model::new(cal);
    let cc = hpf.cc_units() as f64 * model.mim_unit(cap, hpf.mim);
    let op = model.op(process, temp, vdd, hpf.divider.stages, desc.bias)?;
    let double = model.op(process, temp, vdd, hpf.divider.stages, 2.0 * desc.bias)?;
    let matching = vt_matching(&desc.kit)?;
    let offset = offset(&op, matching, &cal.follower_unit, cal.follower_units, &cal.ladder_unit);
    Ok(AtPoint { fc: op.fc(cc), fc_ratio: double.fc(cc) / op.fc(cc), offset })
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

/// A margin against a bound, as a signed percentage of the bound: positive inside.
fn margin(value: f64, bound: f64, upper: bool) -> String {
    let m = if upper { (bound - value) / bound } else { (value - bound) / bound };
    format!("{:+.1} %", m * 100.0)
}

/// The table that `furl size` prints.
pub fn report(desc: &Description, s: &Sizing) -> String {
    let h = &s.hpf;
    let auto = |name: &str| if s.filled.contains(&name) { " (auto)" } else { "" };
    let mut out = String::new();
    out.push_str(&format!("{} from {}, calibration {}\n\n", h.name, desc.file, desc.calibration.display()));
    out.push_str("| value | size |\n|---|---|\n");
    out.push_str(&format!(
        "| divider | {} stages{}, folded into {} row{} |\n",
        h.divider.stages,
        auto("hpf.divider.stages"),
        h.divider.rows,
        if h.divider.rows == 1 { "" } else { "s" }
    ));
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
    out.push_str(&format!(
        "| ref array | {} x {} = {} units of {} x {} um, {:.1} pF{} |\n",
        h.ref_rows,
        h.columns,
        h.ref_units(),
        um_text(h.ref_mim.w),
        um_text(h.ref_mim.l),
        s.cref * 1e12,
        if s.filled.contains(&"hpf.ref_cap.rows") || s.filled.contains(&"hpf.ref_cap.unit_l") { " (auto)" } else { "" }
    ));

    // fc at every point, the stretch temperature last
    let mut columns: Vec<(f64, f64)> = points(desc);
    columns.extend([(desc.vdd.0, desc.hot_temp), (desc.vdd.1, desc.hot_temp)]);
    out.push_str(&format!(
        "\nPredicted fc in Hz at {} nA, with fc at twice the bias over fc in parentheses. The {} C columns are the stretch row fc_hot; a * marks a figure outside its limits.\n\n| corner | cap |",
        desc.bias * 1e9,
        desc.hot_temp
    ));
    for (v, t) in &columns {
        out.push_str(&format!(" {v} V {t} C |"));
    }
    out.push_str("\n|---|---|");
    out.push_str(&"---|".repeat(columns.len()));
    out.push('\n');
    let (ratio_low, ratio_high) = desc.fc_ratio;
    for corner in CORNERS {
        out.push_str(&format!("| {corner} | {} |", cap_corner(corner)));
        for p in s.predictions.iter().chain(&s.hot).filter(|p| p.corner == corner) {
            let fc_mark = if p.fc < desc.fc_min || p.fc > desc.fc_max { "*" } else { "" };
            let binding = p.temp != desc.hot_temp;
            let ratio_mark = if binding && !(ratio_low..=ratio_high).contains(&p.fc_ratio) { "*" } else { "" };
            out.push_str(&format!(" {:.3}{fc_mark} ({:.3}{ratio_mark}) |", p.fc, p.fc_ratio));
        }
        out.push('\n');
    }
    out.push_str(&format!(
        "\nThe spread is {:.3} to {:.3} Hz, so its geometric centre is {:.3} Hz against the target {} Hz ({:+.1} %).\n",
        s.low,
        s.high,
        s.centre,
        desc.fc_target,
        (s.centre / desc.fc_target - 1.0) * 100.0
    ));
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

    // every figure against its limit and our aim
    let least_ratio = greatest(&s.predictions.iter().map(|p| (-p.fc_ratio, format!("{}, {} V, {} C", p.corner, p.vdd, p.temp))).collect::<Vec<_>>())
        .expect("thirty points");
    let most_ratio = s.predictions.iter().map(|p| p.fc_ratio).fold(f64::MIN, f64::max);
    let offset = 3.0 * s.offset_worst.0;
    let hot: Vec<f64> = s.hot.iter().map(|p| p.fc).collect();
    let (hot_low, hot_high, _) = spread(&hot).expect("ten points");
    let verdict = |inside: bool| if inside { "met" } else { "missed" };
    out.push_str("\n| figure | prediction | limit | margin | aim | against the aim |\n|---|---|---|---|---|---|\n");
    out.push_str(&format!(
        "| fc, least | {:.3} Hz | at least {} Hz | {} | | |\n| fc, greatest | {:.3} Hz | at most {} Hz | {} | | |\n",
        s.low,
        desc.fc_min,
        margin(s.low, desc.fc_min, false),
        s.high,
        desc.fc_max,
        margin(s.high, desc.fc_max, true)
    ));
    out.push_str(&format!(
        "| fc_ratio, least | {:.3} at {} | at least {ratio_low} | {} | at least {} | {} |\n",
        -least_ratio.0,
        least_ratio.1,
        margin(-least_ratio.0, ratio_low, false),
        desc.aims.fc_ratio_min,
        verdict(-least_ratio.0 >= desc.aims.fc_ratio_min)
    ));
    out.push_str(&format!("| fc_ratio, greatest | {most_ratio:.3} | at most {ratio_high} | {} | | |\n", margin(most_ratio, ratio_high, true)));
    out.push_str(&format!(
        "| offset, 3σ of out minus ref | {:.2} mV at {} (σ {:.3} mV: followers {:.3}, sinks {:.3} at tt) | at most {} mV | {} | at most {} mV | {} |\n",
        offset * 1e3,
        s.offset_worst.1,
        s.offset_worst.0 * 1e3,
        s.offset.followers * 1e3,
        s.offset.sinks * 1e3,
        desc.offset_max * 1e3,
        margin(offset, desc.offset_max, true),
        desc.aims.offset * 1e3,
        verdict(offset <= desc.aims.offset)
    ));
    out.push_str(&format!(
        "| bounding box | {:.2} x {:.2} um = {} um² | at most {} um² | {} | at most {} um² | {} |\n",
        s.width_um,
        s.height_um,
        thousands(s.area()),
        thousands(desc.area_max),
        margin(s.area(), desc.area_max, true),
        thousands(desc.aims.area),
        verdict(s.area() <= desc.aims.area)
    ));
    out.push_str(&format!(
        "| fc at {} C (stretch) | {:.3} to {:.3} Hz | {} to {} Hz | {} | | {} |\n",
        desc.hot_temp,
        hot_low,
        hot_high,
        desc.fc_min,
        desc.fc_max,
        margin(hot_high, desc.fc_max, true),
        verdict(hot_low >= desc.fc_min && hot_high <= desc.fc_max)
    ));
    out.push_str(&format!(
        "| white noise κ·kT/C in {} to {} Hz, tt | out {:.1}, ref {:.1}, out minus ref {:.1} µVrms | | | | |\n",
        NOISE_BAND.0,
        NOISE_BAND.1,
        s.noise_out.1.sqrt() * 1e6,
        s.noise_ref.1.sqrt() * 1e6,
        s.noise_band().sqrt() * 1e6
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
        let c = |rows, columns, centre| Candidate { stages: 10, rows, columns, ref_rows: 2, ref_l: 30000, fold: 2, centre, area: 1.0 };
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
        let c = |centre| Candidate { stages: 10, rows: 5, columns: 9, ref_rows: 2, ref_l: 30000, fold: 2, centre, area: 1.0 };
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
