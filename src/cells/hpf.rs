//! The sub-hertz high-pass `furl_hpf`: its description, with sizes given or `auto`. `furl::size` fills in
//! the autos, and `cells::floorplan` draws the sized cell.

use crate::cell::{Cell, Device};
use crate::error::{Error, Result};
use crate::geom::{um_text, Nm};
use crate::prim::bult::{Bult, DUMP, MAX_STAGES, MIN_STAGES};
use crate::prim::mos::{MosUnit, Nets};
use crate::prim::pair::Pair;
use crate::tech::sky130::{Bin, NFET_01V8};
use crate::tech::Kit;
use crate::cell::Direction;
use serde::Deserialize;
use std::path::{Path, PathBuf};
use toml::Value;

pub const MIM: &str = "sky130_fd_pr__cap_mim_m3_1";

/// The sides of one unit that the MiM array draws, in nm.
pub const MIM_MIN: i64 = crate::prim::mim::MIN_SIDE;
pub const MIM_MAX: i64 = crate::prim::mim::MAX_SIDE;

/// The ladder's dump node is the bias pin.
pub const PORTS: [&str; 7] = ["in", "out", "ref", "vcm", DUMP, "vdd", "vss"];

/// The pins as the datasheet gives them, in the port order.
pub const PINS: [(&str, &str, &str); 7] = [
    ("in", "input", "signal, on the bottom plate and shield of the Cc array"),
    ("out", "output", "filter output, the source of the out follower and the top plate of Cc"),
    ("ref", "output", "the source of the replica follower, the DC reference for the next stage"),
    ("vcm", "input", "gate level of both followers, 0.9 V in the benches"),
    ("ibias", "input", "bias current into the divider's dump node, 10 nA"),
    ("vdd", "supply", "1.62 to 1.98 V, the two followers' drains and the n-well loop"),
    ("vss", "ground", "substrate rings, the divider's return and the ref array's bottom plate"),
];

/// The datasheet's opening paragraph.
pub const SUMMARY: &str = "A first-order gm-C high-pass for ECG front ends. A MiM capacitor couples ``in`` to the source of an NMOS \
follower, which a picoampere tap of a Bult divider biases, so the corner is set by the follower's source conductance at \
that current. A replica follower with its own tap and capacitor gives the DC reference ``ref`` for the next stage.";

/// Directions of the signal ports on the xschem symbol and in the LEF, from the pin table.
pub fn directions() -> Vec<(&'static str, Direction)> {
    super::directions(&PINS)
}

/// One MiM unit, top plate (capm) over a met3 bottom plate. Sizes in nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MimUnit {
    pub w: i64,
    pub l: i64,
}

/// A sized high-pass: every value is known.
#[derive(Debug, Clone, PartialEq)]
pub struct Hpf {
    pub name: String,
    pub divider: Bult,
    pub follower: MosUnit,
    /// follower units on each side, interleaved A B B A
    pub follower_units: u32,
    pub mim: MimUnit,
    pub rows: u32,
    pub columns: u32,
    /// rows of the ref capacitor, which shares the array's columns
    pub ref_rows: u32,
    /// unit of the ref capacitor, as wide as the `Cc` unit
    pub ref_mim: MimUnit,
}

impl Hpf {
    pub fn cc_units(&self) -> u32 {
        self.rows * self.columns
    }

    pub fn ref_units(&self) -> u32 {
        self.ref_rows * self.columns
    }

    /// The MOS devices with junctions as the primitives draw them: the follower pair (MF3 on `out`,
    /// MF4 on `ref`) and the divider, whose two last branches drain `sink_a` and `sink_b`.
    pub fn mos_devices(&self, sink_a: &str, sink_b: &str) -> Vec<Device> {
        let mut scratch = Cell::new("scratch");

        // follower pair in the pair primitive's order: MF3 is side a on out, MF4 side b on ref
        let pair = Pair { unit: self.follower, units: self.follower_units };
        let net = |n: &str| -> String {
            match n {
                "da" | "db" => "vdd",
                "ga" | "gb" => "vcm",
                "sa" => "out",
                "sb" => "ref",
                other => other,
            }
            .to_string()
        };
        for slot in pair.slots() {
            let (drain, gate, source) = (net(&slot.drain), net(&slot.gate), net(&slot.source));
            let nets = Nets { drain: &drain, gate: &gate, source: &source, body: "vss" };
            self.follower.draw(&mut scratch, &format!("f{}", slot.name), &nets, 0, 0);
        }
        let mut devices = scratch.devices;

        // divider
        let ladder = self.divider.build("ladder");
        for mut d in ladder.devices {
            d.name = format!("l{}", d.name);
            for t in &mut d.terminals {
                if t == "outa" {
                    *t = sink_a.to_string();
                } else if t == "outb" {
                    *t = sink_b.to_string();
                }
            }
            devices.push(d);
        }
        devices
    }

    /// The schematic subcircuit: the devices that the layout draws, one line each, in the port order of
    /// the layout's pins.
    pub fn netlist(&self) -> String {
        crate::write::spice::subcircuit(&self.layout())
    }
}

/// Device lines as the subcircuit writer gives them, for decks and netlists that are not one primitive.
pub fn mos_lines(devices: Vec<Device>) -> Vec<String> {
    let mut cell = Cell::new("lines");
    cell.devices = devices;
    crate::write::spice::subcircuit(&cell).lines().filter(|l| l.starts_with('X')).map(str::to_string).collect()
}

/// The description with its autos still open (`None`).
#[derive(Debug, Clone)]
pub struct Description {
    pub file: String,
    pub kit: Kit,
    pub calibration: PathBuf,
    pub name: String,
    /// A
    pub bias: f64,
    /// Hz
    pub fc_min: f64,
    pub fc_max: f64,
    pub fc_target: f64,
    /// V, low then high
    pub vdd: (f64, f64),
    /// C, low then high
    pub temp: (f64, f64),
    /// um²
    pub area_max: f64,
    /// the specification's fc_ratio window
    pub fc_ratio: (f64, f64),
    /// V, the bound on the offset's mean plus and minus three sigma
    pub offset_max: f64,
    /// C, where the stretch row fc_hot holds fc in the same window
    pub hot_temp: f64,
    pub aims: Aims,
    pub stages: Option<u32>,
    pub ladder_unit: Option<MosUnit>,
    pub follower_unit: Option<MosUnit>,
    pub follower_units: u32,
    pub mim: Option<MimUnit>,
    pub rows: Option<u32>,
    pub columns: Option<u32>,
    /// F, the least ref capacitance at the nominal corner
    pub ref_min: f64,
    pub ref_rows: Option<u32>,
    /// length of the ref unit, nm
    pub ref_l: Option<i64>,
}

/// Our own margins inside the specification's limits: reported against, never enforced.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Aims {
    pub fc_ratio_min: f64,
    /// um²
    pub area: f64,
    /// V
    pub offset: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct FileEntry {
    kit: String,
    calibration: String,
    hpf: HpfEntry,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct HpfEntry {
    name: String,
    bias_na: f64,
    fc_min_hz: f64,
    fc_max_hz: f64,
    fc_target_hz: f64,
    vdd: [f64; 2],
    temp: [f64; 2],
    area_max_um2: f64,
    fc_ratio: [f64; 2],
    offset_mv: f64,
    hot_c: f64,
    aims: AimsEntry,
    divider: DividerEntry,
    follower: FollowerEntry,
    mim: MimEntry,
    ref_cap: RefEntry,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct AimsEntry {
    fc_ratio_min: f64,
    area_um2: f64,
    offset_mv: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DividerEntry {
    stages: Value,
    unit: Value,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct FollowerEntry {
    unit: Value,
    units: i64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct MimEntry {
    unit: Value,
    rows: Value,
    columns: Value,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RefEntry {
    min_pf: f64,
    rows: Value,
    unit_l: Value,
}

/// True when a description holds a high-pass rather than a primitive catalogue.
pub fn is_hpf(text: &str) -> bool {
    text.parse::<toml::Table>().map(|t| t.contains_key("hpf")).unwrap_or(false)
}

fn is_auto(value: &Value) -> bool {
    value.as_str() == Some("auto")
}

fn not_a_choice(field: &str, value: &Value) -> Error {
    Error::new(field, format!("{value} is neither a value nor \"auto\""))
}

fn count(field: &str, value: &Value, least: i64, most: i64) -> Result<Option<u32>> {
    if is_auto(value) {
        return Ok(None);
    }
    let n = value.as_integer().ok_or_else(|| not_a_choice(field, value))?;
    if !(least..=most).contains(&n) {
        return Err(Error::new(field, format!("{n} is outside {least} to {most}")));
    }
    Ok(Some(n as u32))
}

/// A pair of lengths in um from `{ w = ..., l = ... }`, in nm on the grid.
fn lengths(field: &str, value: &Value) -> Result<Option<(i64, i64)>> {
    if is_auto(value) {
        return Ok(None);
    }
    let table = value.as_table().ok_or_else(|| not_a_choice(field, value))?;
    if let Some(key) = table.keys().find(|k| *k != "w" && *k != "l") {
        return Err(Error::new(format!("{field}.{key}"), "unknown field (w, l)"));
    }
    let get = |key: &str| -> Result<i64> {
        let sub = format!("{field}.{key}");
        let v = table.get(key).ok_or_else(|| Error::new(&sub, "missing"))?;
        let um = v.as_float().or_else(|| v.as_integer().map(|i| i as f64)).ok_or_else(|| Error::new(&sub, format!("{v} is not a length")))?;
        Ok(Nm::from_um(&sub, um)?.nm())
    };
    Ok(Some((get("w")?, get("l")?)))
}

fn mos_unit(field: &str, value: &Value, bins: &[Bin]) -> Result<Option<MosUnit>> {
    let Some((w, l)) = lengths(field, value)? else { return Ok(None) };
    if !bins.iter().any(|b| b.holds(w, l)) {
        return Err(Error::new(field, format!("no model bin of {NFET_01V8} holds w = {} um, l = {} um", um_text(w), um_text(l))));
    }
    Ok(Some(MosUnit { polarity: crate::prim::mos::Polarity::N, vt: crate::prim::mos::Vt::Standard, w, l, fingers: 1 }))
}

fn mim_unit(field: &str, value: &Value) -> Result<Option<MimUnit>> {
    let Some((w, l)) = lengths(field, value)? else { return Ok(None) };
    for (key, v) in [("w", w), ("l", l)] {
        if !(MIM_MIN..=MIM_MAX).contains(&v) {
            return Err(Error::new(
                format!("{field}.{key}"),
                format!("{} um is outside {} to {} um", um_text(v), um_text(MIM_MIN), um_text(MIM_MAX)),
            ));
        }
    }
    Ok(Some(MimUnit { w, l }))
}

/// One MiM side in um, or auto.
fn side(field: &str, value: &Value) -> Result<Option<i64>> {
    if is_auto(value) {
        return Ok(None);
    }
    let um = value.as_float().or_else(|| value.as_integer().map(|i| i as f64)).ok_or_else(|| not_a_choice(field, value))?;
    let nm = Nm::from_um(field, um)?.nm();
    if !(MIM_MIN..=MIM_MAX).contains(&nm) {
        return Err(Error::new(field, format!("{} um is outside {} to {} um", um_text(nm), um_text(MIM_MIN), um_text(MIM_MAX))));
    }
    Ok(Some(nm))
}

fn positive(field: &str, value: f64) -> Result<f64> {
    if !value.is_finite() || value <= 0.0 {
        return Err(Error::new(field, format!("{value} must be above zero")));
    }
    Ok(value)
}

fn ordered(field: &str, pair: [f64; 2]) -> Result<(f64, f64)> {
    if !pair.iter().all(|v| v.is_finite()) || pair[0] >= pair[1] {
        return Err(Error::new(field, format!("[{}, {}] must be a low value then a higher one", pair[0], pair[1])));
    }
    Ok((pair[0], pair[1]))
}

/// Reads and checks a high-pass description. `file` names it in messages, and the calibration path
/// is taken from the description's own folder.
pub fn parse(file: &str, text: &str) -> Result<Description> {
    let entry: FileEntry = crate::error::from_toml(file, text)?;
    let field = |name: &str| format!("{file}: {name}");
    let kit = Kit::open(&entry.kit).map_err(|e| Error::new(field("kit"), e.message))?;
    let bins = kit.bins(NFET_01V8)?;
    let h = &entry.hpf;

    let legal = h.name.starts_with("furl_") && h.name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
    if !legal {
        return Err(Error::new(field("hpf.name"), format!("'{}' must start with furl_ and hold only a-z, 0-9 and _", h.name)));
    }

    // bias and the fc window
    let bias = positive(&field("hpf.bias_na"), h.bias_na)? * 1e-9;
    positive(&field("hpf.fc_min_hz"), h.fc_min_hz)?;
    positive(&field("hpf.fc_max_hz"), h.fc_max_hz)?;
    if h.fc_min_hz >= h.fc_max_hz {
        return Err(Error::new(
            field("hpf.fc_min_hz"),
            format!("{} Hz is not below fc_max_hz ({} Hz)", h.fc_min_hz, h.fc_max_hz),
        ));
    }
    if !(h.fc_min_hz..=h.fc_max_hz).contains(&h.fc_target_hz) {
        return Err(Error::new(
            field("hpf.fc_target_hz"),
            format!("{} Hz is outside the window of {} to {} Hz", h.fc_target_hz, h.fc_min_hz, h.fc_max_hz),
        ));
    }

    // extremes and area
    let vdd = ordered(&field("hpf.vdd"), h.vdd)?;
    positive(&field("hpf.vdd"), vdd.0)?;
    let temp = ordered(&field("hpf.temp"), h.temp)?;
    let area_max = positive(&field("hpf.area_max_um2"), h.area_max_um2)?;
    let fc_ratio = ordered(&field("hpf.fc_ratio"), h.fc_ratio)?;
    positive(&field("hpf.fc_ratio"), fc_ratio.0)?;
    let offset_max = positive(&field("hpf.offset_mv"), h.offset_mv)? * 1e-3;
    if !(h.hot_c.is_finite() && h.hot_c > temp.1) {
        return Err(Error::new(field("hpf.hot_c"), format!("{} C is not above the temperature range's top ({} C)", h.hot_c, temp.1)));
    }
    let aims = Aims {
        fc_ratio_min: positive(&field("hpf.aims.fc_ratio_min"), h.aims.fc_ratio_min)?,
        area: positive(&field("hpf.aims.area_um2"), h.aims.area_um2)?,
        offset: positive(&field("hpf.aims.offset_mv"), h.aims.offset_mv)? * 1e-3,
    };

    // sizes, each given or auto
    let stages = count(&field("hpf.divider.stages"), &h.divider.stages, MIN_STAGES as i64, MAX_STAGES as i64)?;
    let ladder_unit = mos_unit(&field("hpf.divider.unit"), &h.divider.unit, &bins)?;
    let follower_unit = mos_unit(&field("hpf.follower.unit"), &h.follower.unit, &bins)?;
    if !(1..=8).contains(&h.follower.units) {
        return Err(Error::new(field("hpf.follower.units"), format!("{} is outside 1 to 8", h.follower.units)));
    }
    let mim = mim_unit(&field("hpf.mim.unit"), &h.mim.unit)?;
    let rows = count(&field("hpf.mim.rows"), &h.mim.rows, 1, 100)?;
    let columns = count(&field("hpf.mim.columns"), &h.mim.columns, 1, 100)?;
    let ref_min = positive(&field("hpf.ref_cap.min_pf"), h.ref_cap.min_pf)? * 1e-12;
    let ref_rows = count(&field("hpf.ref_cap.rows"), &h.ref_cap.rows, 1, 100)?;
    let ref_l = side(&field("hpf.ref_cap.unit_l"), &h.ref_cap.unit_l)?;

    let folder = Path::new(file).parent().unwrap_or(Path::new(""));
    Ok(Description {
        file: file.to_string(),
        kit,
        calibration: tidy(&folder.join(&entry.calibration)),
        name: h.name.clone(),
        bias,
        fc_min: h.fc_min_hz,
        fc_max: h.fc_max_hz,
        fc_target: h.fc_target_hz,
        vdd,
        temp,
        area_max,
        fc_ratio,
        offset_max,
        hot_temp: h.hot_c,
        aims,
        stages,
        ladder_unit,
        follower_unit,
        follower_units: h.follower.units as u32,
        mim,
        rows,
        columns,
        ref_min,
        ref_rows,
        ref_l,
    })
}

/// Drops each `name/..` pair, so that messages show the path a user would type.
pub fn tidy(path: &Path) -> PathBuf {
    let mut out: Vec<std::path::Component> = Vec::new();
    for part in path.components() {
        match (part, out.last()) {
            (std::path::Component::ParentDir, Some(std::path::Component::Normal(_))) => {
                out.pop();
            }
            (std::path::Component::CurDir, _) => {}
            _ => out.push(part),
        }
    }
    out.iter().collect()
}

pub fn load(path: &Path) -> Result<Description> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(&file, format!("can't read: {e}")))?;
    parse(&file, &text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn paths_tidied() {
        assert_eq!(tidy(Path::new("designs/../data/calibration.toml")), PathBuf::from("data/calibration.toml"));
        assert_eq!(tidy(Path::new("../data/x.toml")), PathBuf::from("../data/x.toml"));
        assert_eq!(tidy(Path::new("/a/b/../c")), PathBuf::from("/a/c"));
        assert_eq!(tidy(Path::new("./a")), PathBuf::from("a"));
    }
}
