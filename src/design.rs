//! Descriptions: the TOML files under `designs/`. Everything is checked before anything is drawn, so a
//! bad description writes nothing.

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{um_text, Nm};
use crate::prim::bult::{Bult, MAX_STAGES, MIN_STAGES};
use crate::prim::mim::{self, Mim};
use crate::prim::mos::MosUnit;
use crate::tech::sky130::{Bin, NFET_01V8};
use crate::tech::Kit;
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct FileEntry {
    kit: String,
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
struct CellEntry {
    name: String,
    primitive: String,
    w: Option<f64>,
    l: Option<f64>,
    fingers: Option<i64>,
    stages: Option<i64>,
    unit: Option<UnitEntry>,
    rows: Option<i64>,
    columns: Option<i64>,
}

/// A checked cell description.
#[derive(Debug, Clone, PartialEq)]
pub enum Spec {
    Nfet { name: String, unit: MosUnit },
    Bult { name: String, bult: Bult },
    Mim { name: String, mim: Mim },
}

impl Spec {
    pub fn name(&self) -> &str {
        match self {
            Spec::Nfet { name, .. } | Spec::Bult { name, .. } | Spec::Mim { name, .. } => name,
        }
    }

    pub fn build(&self) -> Cell {
        match self {
            Spec::Nfet { name, unit } => crate::prim::nfet_cell(name, unit),
            Spec::Bult { name, bult } => bult.build(name),
            Spec::Mim { name, mim } => mim.build(name),
        }
    }
}

#[derive(Debug, Clone)]
pub struct Design {
    pub kit: Kit,
    pub cells: Vec<Spec>,
}

pub const MAX_FINGERS: i64 = 64;

fn unit(field: &str, w: Option<f64>, l: Option<f64>, fingers: Option<i64>, bins: &[Bin]) -> Result<MosUnit> {
    let w = w.ok_or_else(|| Error::new(format!("{field}w"), "missing"))?;
    let l = l.ok_or_else(|| Error::new(format!("{field}l"), "missing"))?;
    let w = Nm::from_um(&format!("{field}w"), w)?.nm();
    let l = Nm::from_um(&format!("{field}l"), l)?.nm();
    let fingers = fingers.unwrap_or(1);
    if !(1..=MAX_FINGERS).contains(&fingers) {
        return Err(Error::new(format!("{field}fingers"), format!("{fingers} is outside 1 to {MAX_FINGERS}")));
    }
    let least_w = bins.iter().map(|b| b.wmin).min().unwrap_or(0);
    let least_l = bins.iter().map(|b| b.lmin).min().unwrap_or(0);
    if w < least_w {
        return Err(Error::new(
            format!("{field}w"),
            format!("{} um is under the kit's minimum width of {NFET_01V8} ({} um)", um_text(w), um_text(least_w)),
        ));
    }
    if l < least_l {
        return Err(Error::new(
            format!("{field}l"),
            format!("{} um is under the kit's minimum length of {NFET_01V8} ({} um)", um_text(l), um_text(least_l)),
        ));
    }
    if !bins.iter().any(|b| b.holds(w, l)) {
        return Err(Error::new(
            format!("{field}w"),
            format!("no model bin of {NFET_01V8} holds w = {} um, l = {} um", um_text(w), um_text(l)),
        ));
    }
    Ok(MosUnit { w, l, fingers: fingers as u32 })
}

/// A MiM unit side, on the grid and inside the range that furl draws.
fn mim_side(field: &str, um: f64) -> Result<i64> {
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

fn check_name(field: &str, name: &str) -> Result<()> {
    let legal = name.starts_with("furl_") && name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
    if !legal {
        return Err(Error::new(field, format!("'{name}' must start with furl_ and hold only a-z, 0-9 and _")));
    }
    Ok(())
}

/// Reads and checks a description. `file` names it in messages.
pub fn parse(file: &str, text: &str) -> Result<Design> {
    let entry: FileEntry = toml::from_str(text).map_err(|e| {
        let message: Vec<&str> = e.message().lines().map(str::trim).filter(|l| !l.is_empty()).collect();
        Error::new(file, message.join(", ")).with_span(text, e.span())
    })?;
    let kit = Kit::open(&entry.kit).map_err(|e| Error::new(format!("{file}: kit"), e.message))?;
    let bins = kit.bins(NFET_01V8)?;
    let mut cells = Vec::new();
    for c in &entry.cell {
        let field = format!("{file}: cell '{}': ", c.name);
        check_name(&format!("{field}name"), &c.name)?;
        if cells.iter().any(|s: &Spec| s.name() == c.name) {
            return Err(Error::new(format!("{field}name"), "appears twice"));
        }
        let unused = |key: &str, present: bool| -> Result<()> {
            if present {
                return Err(Error::new(format!("{field}{key}"), format!("does not apply to a {} cell", c.primitive)));
            }
            Ok(())
        };
        let spec = match c.primitive.as_str() {
            "nfet" => {
                unused("stages", c.stages.is_some())?;
                unused("unit", c.unit.is_some())?;
                unused("rows", c.rows.is_some())?;
                unused("columns", c.columns.is_some())?;
                Spec::Nfet { name: c.name.clone(), unit: unit(&field, c.w, c.l, c.fingers, &bins)? }
            }
            "bult" => {
                unused("w", c.w.is_some())?;
                unused("l", c.l.is_some())?;
                unused("fingers", c.fingers.is_some())?;
                unused("rows", c.rows.is_some())?;
                unused("columns", c.columns.is_some())?;
                let stages = c.stages.ok_or_else(|| Error::new(format!("{field}stages"), "missing"))?;
                if !(MIN_STAGES as i64..=MAX_STAGES as i64).contains(&stages) {
                    return Err(Error::new(
                        format!("{field}stages"),
                        format!("{stages} is outside {MIN_STAGES} to {MAX_STAGES}"),
                    ));
                }
                let u = c.unit.as_ref().ok_or_else(|| Error::new(format!("{field}unit"), "missing"))?;
                let unit = unit(&format!("{field}unit."), Some(u.w), Some(u.l), u.fingers, &bins)?;
                Spec::Bult { name: c.name.clone(), bult: Bult { unit, stages: stages as u32 } }
            }
            "mim" => {
                unused("w", c.w.is_some())?;
                unused("l", c.l.is_some())?;
                unused("fingers", c.fingers.is_some())?;
                unused("stages", c.stages.is_some())?;
                let u = c.unit.as_ref().ok_or_else(|| Error::new(format!("{field}unit"), "missing"))?;
                unused("unit.fingers", u.fingers.is_some())?;
                let w = mim_side(&format!("{field}unit.w"), u.w)?;
                let l = mim_side(&format!("{field}unit.l"), u.l)?;
                let rows = mim_count(&format!("{field}rows"), c.rows)?;
                let columns = mim_count(&format!("{field}columns"), c.columns)?;
                Spec::Mim { name: c.name.clone(), mim: Mim { w, l, rows, columns } }
            }
            other => {
                return Err(Error::new(format!("{field}primitive"), format!("unknown primitive '{other}' (nfet, bult, mim)")));
            }
        };
        cells.push(spec);
    }
    if cells.is_empty() {
        return Err(Error::new(format!("{file}: cell"), "the description holds no cell"));
    }
    Ok(Design { kit, cells })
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

impl Error {
    /// Adds the line that a parser's byte span points at.
    fn with_span(mut self, text: &str, span: Option<std::ops::Range<usize>>) -> Error {
        if let Some(span) = span {
            let line = text[..span.start.min(text.len())].matches('\n').count() + 1;
            self.field = format!("{}:{line}", self.field);
        }
        self
    }
}
