//! Descriptions: the TOML files under `designs/`. Everything is checked before anything is drawn, so a
//! bad description writes nothing.

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{um_text, Nm};
use crate::prim::bult::{Bult, MAX_ROWS, MAX_STAGES, MIN_STAGES};
use crate::prim::mim::{self, Mim};
use crate::prim::mirror::{Branch, Mirror, Order};
use crate::prim::mos::{MosUnit, Polarity, Vt};
use crate::prim::pair::Pair;
use crate::prim::pnp::{self, PnpArray};
use crate::prim::ring::RingKind;
use crate::prim::row::ring_kind;
use crate::ratio::{Operating, REFERENCE_NA};
use crate::prim::rxhigh::{self, Serpentine};
use crate::tech::sky130::{Bin, LVT_PFET_LENGTH, PNP_05V5, RES_XHIGH_PO};
use crate::tech::Kit;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct FileEntry {
    kit: String,
    composition: Option<String>,
    cell: Vec<CellEntry>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct UnitEntry {
    w: f64,
    l: f64,
    fingers: Option<i64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct BranchEntry {
    parallel: i64,
    series: i64,
    drain_v: Option<f64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellEntry {
    name: String,
    primitive: String,
    device: Option<String>,
    vt: Option<String>,
    ring: Option<String>,
    w: Option<f64>,
    l: Option<f64>,
    fingers: Option<i64>,
    stages: Option<i64>,
    unit: Option<UnitEntry>,
    branches: Option<Vec<BranchEntry>>,
    order: Option<String>,
    units: Option<i64>,
    rows: Option<i64>,
    columns: Option<i64>,
    reference_na: Option<f64>,
    drain_v: Option<f64>,
    segments: Option<i64>,
    size: Option<String>,
    groups: Option<Vec<i64>>,
    dummies: Option<bool>,
}

impl CellEntry {
    /// The optional keys that this entry sets.
    fn given(&self) -> Vec<&'static str> {
        [
            ("device", self.device.is_some()),
            ("vt", self.vt.is_some()),
            ("ring", self.ring.is_some()),
            ("w", self.w.is_some()),
            ("l", self.l.is_some()),
            ("fingers", self.fingers.is_some()),
            ("stages", self.stages.is_some()),
            ("unit", self.unit.is_some()),
            ("branches", self.branches.is_some()),
            ("order", self.order.is_some()),
            ("units", self.units.is_some()),
            ("rows", self.rows.is_some()),
            ("columns", self.columns.is_some()),
            ("reference_na", self.reference_na.is_some()),
            ("drain_v", self.drain_v.is_some()),
            ("segments", self.segments.is_some()),
            ("size", self.size.is_some()),
            ("groups", self.groups.is_some()),
            ("dummies", self.dummies.is_some()),
        ]
        .into_iter()
        .filter(|(_, given)| *given)
        .map(|(key, _)| key)
        .collect()
    }
}

/// A checked cell description.
#[derive(Debug, Clone, PartialEq)]
pub enum Spec {
    Unit { name: String, unit: MosUnit },
    Bult { name: String, bult: Bult },
    Mirror { name: String, mirror: Mirror },
    Pair { name: String, pair: Pair },
    Mim { name: String, mim: Mim },
    Rxhigh { name: String, serpentine: Serpentine },
    Pnp { name: String, pnp: PnpArray },
}

impl Spec {
    pub fn name(&self) -> &str {
        match self {
            Spec::Unit { name, .. } | Spec::Bult { name, .. } | Spec::Mirror { name, .. } | Spec::Pair { name, .. } | Spec::Mim { name, .. } => name,
            Spec::Rxhigh { name, .. } | Spec::Pnp { name, .. } => name,
        }
    }

    pub fn build(&self) -> Cell {
        match self {
            Spec::Unit { name, unit } => crate::prim::unit_cell(name, unit),
            Spec::Bult { name, bult } => bult.build(name),
            Spec::Mirror { name, mirror } => mirror.build(name),
            Spec::Pair { name, pair } => pair.build(name),
            Spec::Mim { name, mim } => mim.build(name),
            Spec::Rxhigh { name, serpentine } => serpentine.build(name),
            Spec::Pnp { name, pnp } => pnp.build(name),
        }
    }
}

#[derive(Debug, Clone)]
pub struct Design {
    pub kit: Kit,
    pub cells: Vec<Spec>,
    /// the data that `furl compose` writes, from the description's own folder
    pub composition: Option<PathBuf>,
    /// each mirror's reference current and drain voltages, by cell name
    pub operating: BTreeMap<String, Operating>,
}

pub const MAX_FINGERS: i64 = 64;

/// Most units in parallel or in series in one mirror branch.
pub const MAX_UNITS: i64 = 64;

pub(crate) fn unit(field: &str, polarity: Polarity, vt: Vt, w: Option<f64>, l: Option<f64>, fingers: Option<i64>, kit: &Kit) -> Result<MosUnit> {
    let model = polarity.model(vt);
    let bins: Vec<Bin> = kit.bins(model)?;
    let w = w.ok_or_else(|| Error::new(format!("{field}w"), "missing"))?;
    let l = l.ok_or_else(|| Error::new(format!("{field}l"), "missing"))?;
    let w = Nm::from_um(&format!("{field}w"), w)?.nm();
    let l = Nm::from_um(&format!("{field}l"), l)?.nm();
    let fingers = fingers.unwrap_or(1);
    if !(1..=MAX_FINGERS).contains(&fingers) {
        return Err(Error::new(format!("{field}fingers"), format!("{fingers} is outside 1 to {MAX_FINGERS}")));
    }
    let least_w = bins.iter().map(|b| b.wmin).min().unwrap_or(0);
    let mut least_l = bins.iter().map(|b| b.lmin).min().unwrap_or(0);
    if (polarity, vt) == (Polarity::P, Vt::Low) {
        least_l = least_l.max(LVT_PFET_LENGTH.value);
    }
    if w < least_w {
        return Err(Error::new(
            format!("{field}w"),
            format!("{} um is under the kit's minimum width of {model} ({} um)", um_text(w), um_text(least_w)),
        ));
    }
    if l < least_l {
        return Err(Error::new(
            format!("{field}l"),
            format!("{} um is under the kit's minimum length of {model} ({} um)", um_text(l), um_text(least_l)),
        ));
    }
    let most_l = bins.iter().map(|b| b.lmax).max().unwrap_or(0);
    if l >= most_l {
        return Err(Error::new(
            format!("{field}l"),
            format!("{} um is not under the kit's longest modelled {model} ({} um)", um_text(l), um_text(most_l)),
        ));
    }
    if !bins.iter().any(|b| b.holds(w, l)) {
        return Err(Error::new(
            format!("{field}w"),
            format!("no model bin of {model} holds w = {} um, l = {} um", um_text(w), um_text(l)),
        ));
    }
    Ok(MosUnit { polarity, vt, w, l, fingers: fingers as u32 })
}

/// A MiM unit side, on the grid and inside the range that furl draws.
pub(crate) fn mim_side(field: &str, um: f64) -> Result<i64> {
    let nm = Nm::from_um(field, um)?.nm();
    if !(mim::MIN_SIDE..=mim::MAX_SIDE).contains(&nm) {
        let (least, most) = (um_text(mim::MIN_SIDE), um_text(mim::MAX_SIDE));
        return Err(Error::new(field, format!("{} um is outside {least} to {most} um", um_text(nm))));
    }
    Ok(nm)
}

fn mim_count(field: &str, count: Option<i64>) -> Result<u32> {
    let count = count.ok_or_else(|| Error::new(field, "missing"))?;
    if !(1..=mim::MAX_COUNT as i64).contains(&count) {
        return Err(Error::new(field, format!("{count} is outside 1 to {}", mim::MAX_COUNT)));
    }
    Ok(count as u32)
}

pub(crate) fn check_name(field: &str, name: &str) -> Result<()> {
    let legal = name.starts_with("furl_") && name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
    if !legal {
        return Err(Error::new(field, format!("'{name}' must start with furl_ and hold only a-z, 0-9 and _")));
    }
    Ok(())
}

/// Reads and checks a description. `file` names it in messages.
pub fn parse(file: &str, text: &str) -> Result<Design> {
    let entry: FileEntry = crate::error::from_toml(file, text)?;
    let kit = Kit::open(&entry.kit).map_err(|e| Error::new(format!("{file}: kit"), e.message))?;
    let mut cells = Vec::new();
    let mut operating = BTreeMap::new();
    for c in &entry.cell {
        let field = format!("{file}: cell '{}': ", c.name);
        check_name(&format!("{field}name"), &c.name)?;
        if cells.iter().any(|s: &Spec| s.name() == c.name) {
            return Err(Error::new(format!("{field}name"), "appears twice"));
        }
        let spec = cell_spec(&field, c, &kit)?;
        if matches!(spec, Spec::Mirror { .. }) {
            operating.insert(c.name.clone(), mirror_operating(&field, c)?);
        }
        cells.push(spec);
    }
    if cells.is_empty() {
        return Err(Error::new(format!("{file}: cell"), "the description holds no cell"));
    }
    let folder = Path::new(file).parent().unwrap_or(Path::new(""));
    let composition = entry.composition.map(|c| crate::cells::hpf::tidy(&folder.join(c)));
    Ok(Design { kit, cells, composition, operating })
}

fn polarity(field: &str, device: Option<&str>) -> Result<Polarity> {
    match device {
        None | Some("nfet") => Ok(Polarity::N),
        Some("pfet") => Ok(Polarity::P),
        Some(other) => Err(Error::new(format!("{field}device"), format!("unknown device '{other}' (nfet, pfet)"))),
    }
}

fn vt(field: &str, asked: Option<&str>) -> Result<Vt> {
    match asked {
        None => Ok(Vt::Standard),
        Some(name) => Vt::from_name(name).ok_or_else(|| {
            Error::new(format!("{field}vt"), format!("unknown threshold flavour '{name}' ({}, {})", Vt::Standard.name(), Vt::Low.name()))
        }),
    }
}

/// The ring a cell asks for must be the one its devices need: a pfet sits in an n-well ring, an nfet in a
/// substrate ring.
fn ring(field: &str, asked: Option<&str>, polarity: Polarity) -> Result<()> {
    let needed = ring_kind(polarity);
    let Some(asked) = asked else { return Ok(()) };
    let kind = match asked {
        "substrate" => RingKind::Substrate,
        "nwell" => RingKind::Nwell,
        other => return Err(Error::new(format!("{field}ring"), format!("unknown ring '{other}' (substrate, nwell)"))),
    };
    if kind != needed {
        return Err(Error::new(
            format!("{field}ring"),
            format!("a {} cell needs a {} ring, not a {} ring", polarity.name(), needed.name(), kind.name()),
        ));
    }
    Ok(())
}

fn cell_spec(field: &str, c: &CellEntry, kit: &Kit) -> Result<Spec> {
    let allowed: &[&str] = match c.primitive.as_str() {
        "nfet" | "pfet" => &["vt", "ring", "w", "l", "fingers"],
        "bult" => &["ring", "stages", "unit", "rows"],
        "mirror" => &["device", "vt", "ring", "unit", "branches", "order", "reference_na", "drain_v"],
        "pair" => &["device", "vt", "ring", "unit", "units"],
        "mim" => &["unit", "rows", "columns"],
        "rxhigh" => &["w", "l", "segments"],
        "pnp" => &["size", "groups", "rows", "columns", "order", "dummies"],
        other => {
            return Err(Error::new(
                format!("{field}primitive"),
                format!("unknown primitive '{other}' (nfet, pfet, bult, mirror, pair, mim, rxhigh, pnp)"),
            ))
        }
    };
    if let Some(key) = c.given().into_iter().find(|key| !allowed.contains(key)) {
        return Err(Error::new(format!("{field}{key}"), format!("does not apply to a {} cell", c.primitive)));
    }
    let name = c.name.clone();
    let unit_entry = || c.unit.as_ref().ok_or_else(|| Error::new(format!("{field}unit"), "missing"));
    let mos = |polarity: Polarity, vt: Vt| -> Result<MosUnit> {
        let u = unit_entry()?;
        unit(&format!("{field}unit."), polarity, vt, Some(u.w), Some(u.l), u.fingers, kit)
    };
    match c.primitive.as_str() {
        "nfet" | "pfet" => {
            let polarity = polarity(field, Some(&c.primitive))?;
            let vt = vt(field, c.vt.as_deref())?;
            ring(field, c.ring.as_deref(), polarity)?;
            Ok(Spec::Unit { name, unit: unit(field, polarity, vt, c.w, c.l, c.fingers, kit)? })
        }
        "bult" => {
            ring(field, c.ring.as_deref(), Polarity::N)?;
            let stages = c.stages.ok_or_else(|| Error::new(format!("{field}stages"), "missing"))?;
            if !(MIN_STAGES as i64..=MAX_STAGES as i64).contains(&stages) {
                return Err(Error::new(format!("{field}stages"), format!("{stages} is outside {MIN_STAGES} to {MAX_STAGES}")));
            }
            let rows = c.rows.unwrap_or(1);
            if !(1..=MAX_ROWS as i64).contains(&rows) {
                return Err(Error::new(format!("{field}rows"), format!("{rows} is outside 1 to {MAX_ROWS}")));
            }
            let bult = Bult { unit: mos(Polarity::N, Vt::Standard)?, stages: stages as u32, rows: rows as u32 };
            if !bult.folds() {
                return Err(Error::new(format!("{field}rows"), format!("{stages} stages are too few to fold into {rows} rows")));
            }
            Ok(Spec::Bult { name, bult })
        }
        "mirror" => {
            let polarity = polarity(field, c.device.as_deref())?;
            let vt = vt(field, c.vt.as_deref())?;
            ring(field, c.ring.as_deref(), polarity)?;
            let unit = mos(polarity, vt)?;
            let entries = c.branches.as_ref().ok_or_else(|| Error::new(format!("{field}branches"), "missing"))?;
            if entries.len() < 2 {
                return Err(Error::new(format!("{field}branches"), "a mirror needs the reference and at least one output branch"));
            }
            let mut branches = Vec::new();
            for (i, b) in entries.iter().enumerate() {
                for (key, count) in [("parallel", b.parallel), ("series", b.series)] {
                    if !(1..=MAX_UNITS).contains(&count) {
                        return Err(Error::new(format!("{field}branches[{i}].{key}"), format!("{count} units is outside 1 to {MAX_UNITS}")));
                    }
                }
                branches.push(Branch { parallel: b.parallel as u32, series: b.series as u32 });
            }
            let order = match c.order.as_deref() {
                None | Some("row") => Order::Row,
                Some("centroid") => Order::Centroid,
                Some(other) => return Err(Error::new(format!("{field}order"), format!("unknown order '{other}' (row, centroid)"))),
            };
            let mirror = Mirror { unit, branches, order };
            if order == Order::Centroid && mirror.odd_branches() > 1 {
                return Err(Error::new(format!("{field}order"), "a centroid row can centre only one branch with an odd unit count"));
            }
            Ok(Spec::Mirror { name, mirror })
        }
        "pair" => {
            let polarity = polarity(field, c.device.as_deref())?;
            let vt = vt(field, c.vt.as_deref())?;
            ring(field, c.ring.as_deref(), polarity)?;
            let unit = mos(polarity, vt)?;
            let units = c.units.ok_or_else(|| Error::new(format!("{field}units"), "missing"))?;
            if units < 2 || units % 2 == 1 || units > MAX_UNITS {
                return Err(Error::new(
                    format!("{field}units"),
                    format!("{units} units a side: the ABBA order needs an even count from 2 to {MAX_UNITS}"),
                ));
            }
            Ok(Spec::Pair { name, pair: Pair { unit, units: units as u32 } })
        }
        "rxhigh" => Ok(Spec::Rxhigh { name, serpentine: serpentine(field, c, kit)? }),
        "pnp" => Ok(Spec::Pnp { name, pnp: pnp_array(field, c, kit)? }),
        _ => {
            let u = unit_entry()?;
            if u.fingers.is_some() {
                return Err(Error::new(format!("{field}unit.fingers"), "does not apply to a mim cell"));
            }
            let w = mim_side(&format!("{field}unit.w"), u.w)?;
            let l = mim_side(&format!("{field}unit.l"), u.l)?;
            let rows = mim_count(&format!("{field}rows"), c.rows)?;
            let columns = mim_count(&format!("{field}columns"), c.columns)?;
            Ok(Spec::Mim { name, mim: Mim { w, l, rows, columns } })
        }
    }
}

/// A drain voltage from the rail; the composition data refuse one outside their range.
fn drain(field: &str, v: Option<f64>) -> Result<Option<f64>> {
    match v {
        Some(v) if !(v.is_finite() && v > 0.0) => Err(Error::new(field, format!("{v} V must be above zero"))),
        other => Ok(other),
    }
}

fn mirror_operating(field: &str, c: &CellEntry) -> Result<Operating> {
    let reference_na = c.reference_na.unwrap_or(REFERENCE_NA);
    if !(reference_na.is_finite() && reference_na > 0.0) {
        return Err(Error::new(format!("{field}reference_na"), format!("{reference_na} nA must be above zero")));
    }
    let common = drain(&format!("{field}drain_v"), c.drain_v)?;
    let entries = c.branches.as_deref().unwrap_or_default();
    if entries.first().is_some_and(|b| b.drain_v.is_some()) {
        return Err(Error::new(format!("{field}branches[0].drain_v"), "the reference's drain is its gate"));
    }
    let mut drain_v = vec![None];
    for (i, b) in entries.iter().enumerate().skip(1) {
        drain_v.push(drain(&format!("{field}branches[{i}].drain_v"), b.drain_v)?.or(common));
    }
    Ok(Operating { reference_na, drain_v })
}

fn serpentine(field: &str, c: &CellEntry, kit: &Kit) -> Result<Serpentine> {
    serpentine_of(field, c.w, c.l, c.segments, kit)
}

/// A serpentine of segments `w` wide and `l` long, checked against the kit and the sizes furl draws.
pub(crate) fn serpentine_of(field: &str, w: Option<f64>, l: Option<f64>, segments: Option<i64>, kit: &Kit) -> Result<Serpentine> {
    let kit_error = |e: Error| Error::new(format!("{field}kit"), e.message);
    let w = w.ok_or_else(|| Error::new(format!("{field}w"), "missing"))?;
    let w = Nm::from_um(&format!("{field}w"), w)?.nm();
    let Some(model) = rxhigh::model(w) else {
        let widths: Vec<String> = RES_XHIGH_PO.iter().map(|(w, _)| um_text(*w)).collect();
        return Err(Error::new(format!("{field}w"), format!("{} um is not a width of res_xhigh_po ({} um)", um_text(w), widths.join(", "))));
    };
    let (low, high) = kit.extraction_window(model, "w").map_err(kit_error)?;
    let um = w as f64 / 1000.0;
    if !(um > low && um < high) {
        return Err(Error::new(format!("{field}kit"), format!("Magic extracts {model} only for w from {low} to {high} um")));
    }

    let l = l.ok_or_else(|| Error::new(format!("{field}l"), "missing"))?;
    let l = Nm::from_um(&format!("{field}l"), l)?.nm();
    let least = kit.least_length(model).map_err(kit_error)?;
    if l < least {
        return Err(Error::new(format!("{field}l"), format!("{} um is under the kit's minimum length of {model} ({} um)", um_text(l), um_text(least))));
    }
    if l < rxhigh::least_length() {
        return Err(Error::new(
            format!("{field}l"),
            format!("{} um is under {} um, the shortest body that keeps Magic's uhrpoly width rule (P+ poly.1a)", um_text(l), um_text(rxhigh::least_length())),
        ));
    }
    if l > rxhigh::MAX_LENGTH {
        return Err(Error::new(format!("{field}l"), format!("{} um is over the longest segment furl draws ({} um)", um_text(l), um_text(rxhigh::MAX_LENGTH))));
    }

    let segments = segments.ok_or_else(|| Error::new(format!("{field}segments"), "missing"))?;
    if !(1..=rxhigh::MAX_SEGMENTS as i64).contains(&segments) {
        return Err(Error::new(format!("{field}segments"), format!("{segments} is outside 1 to {}", rxhigh::MAX_SEGMENTS)));
    }
    Ok(Serpentine { w, l, segments: segments as u32 })
}

fn pnp_array(field: &str, c: &CellEntry, kit: &Kit) -> Result<PnpArray> {
    let size = c.size.as_deref().ok_or_else(|| Error::new(format!("{field}size"), "missing"))?;
    let index = pnp_size(field, size, kit)?;
    let entries = c.groups.as_ref().ok_or_else(|| Error::new(format!("{field}groups"), "missing"))?;
    if !(1..=2).contains(&entries.len()) {
        return Err(Error::new(format!("{field}groups"), format!("{} groups: an array has one or two", entries.len())));
    }
    let most = (pnp::MAX_COUNT * pnp::MAX_COUNT) as i64;
    if let Some(n) = entries.iter().find(|&&n| !(1..=most).contains(&n)) {
        return Err(Error::new(format!("{field}groups"), format!("a group of {n} units is outside 1 to {most}")));
    }
    let rows = grid_count(&format!("{field}rows"), c.rows, pnp::MAX_COUNT)?;
    let columns = grid_count(&format!("{field}columns"), c.columns, pnp::MAX_COUNT)?;
    let groups: Vec<u32> = entries.iter().map(|&n| n as u32).collect();
    let units: u32 = groups.iter().sum();
    if units != rows * columns {
        return Err(Error::new(format!("{field}groups"), format!("the groups hold {units} units, {rows} x {columns} places hold {}", rows * columns)));
    }
    let order = match c.order.as_deref() {
        None | Some("row") => pnp::Order::Row,
        Some("centroid") => pnp::Order::Centroid,
        Some(other) => return Err(Error::new(format!("{field}order"), format!("unknown order '{other}' (row, centroid)"))),
    };
    let array = PnpArray { size: index, groups, rows, columns, order, dummies: c.dummies.unwrap_or(false) };
    if array.pattern().is_none() {
        let counts: Vec<String> = array.groups.iter().map(u32::to_string).collect();
        return Err(Error::new(
            format!("{field}order"),
            format!(
                "groups of {} units can't be centred on {rows} x {columns} places: only one group may be odd, and it takes the middle place of an odd grid",
                counts.join(" and ")
            ),
        ));
    }
    Ok(array)
}

/// The index of a pnp_05v5 size that Magic extracts, refused with the sizes there are.
pub(crate) fn pnp_size(field: &str, size: &str, kit: &Kit) -> Result<usize> {
    let Some(index) = PNP_05V5.iter().position(|(name, _, _)| *name == size) else {
        let sizes: Vec<&str> = PNP_05V5.iter().map(|(name, _, _)| *name).collect();
        return Err(Error::new(format!("{field}size"), format!("unknown pnp size '{size}' ({})", sizes.join(", "))));
    };
    let (_, side, model) = PNP_05V5[index];
    let (low, high) = kit.extraction_window(model, "a1").map_err(|e| Error::new(format!("{field}kit"), e.message))?;
    let area = (side as f64 / 1000.0).powi(2);
    if !(area > low && area < high) {
        return Err(Error::new(format!("{field}kit"), format!("Magic extracts {model} only for an emitter of {low} to {high} um², not {area} um²")));
    }
    Ok(index)
}

fn grid_count(field: &str, count: Option<i64>, most: u32) -> Result<u32> {
    let count = count.ok_or_else(|| Error::new(field, "missing"))?;
    if !(1..=most as i64).contains(&count) {
        return Err(Error::new(field, format!("{count} is outside 1 to {most}")));
    }
    Ok(count as u32)
}

pub fn load(path: &Path) -> Result<Design> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(&file, format!("can't read: {e}")))?;
    parse(&file, &text)
}

/// Writes `gds/CELL.gds`, `spice/CELL.spice` and `lef/CELL.lef` under `out` for every cell.
pub fn write_views(cells: &[Cell], out: &Path) -> Result<()> {
    for folder in ["gds", "spice", "lef"] {
        std::fs::create_dir_all(out.join(folder))
            .map_err(|e| Error::new("--out", format!("can't make {}: {e}", out.join(folder).display())))?;
    }
    for cell in cells {
        crate::write::gds::write(cell, &out.join(format!("gds/{}.gds", cell.name)))?;
        let spice = out.join(format!("spice/{}.spice", cell.name));
        std::fs::write(&spice, crate::write::spice::subcircuit(cell))
            .map_err(|e| Error::new("--out", format!("can't write {}: {e}", spice.display())))?;
        crate::write::lef::write(cell, &out.join(format!("lef/{}.lef", cell.name)))?;
    }
    Ok(())
}

/// Symbols as `(cell, text)`, each to `xschem/CELL.sym` under `out`.
pub fn write_symbols(symbols: &[(String, String)], out: &Path) -> Result<()> {
    let folder = out.join("xschem");
    std::fs::create_dir_all(&folder).map_err(|e| Error::new("--out", format!("can't make {}: {e}", folder.display())))?;
    for (cell, text) in symbols {
        let path = folder.join(format!("{cell}.sym"));
        std::fs::write(&path, text).map_err(|e| Error::new("--out", format!("can't write {}: {e}", path.display())))?;
    }
    Ok(())
}

