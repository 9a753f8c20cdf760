pub mod cmamp;
pub mod floorplan;
pub mod hpf;
pub mod ptat;
pub mod relax;

use crate::cell::Direction;
use crate::error::{Error, Result};
use std::path::Path;

/// A cell that a description builds, and whether furl's rule asks for every device of it in one n-well ring.
#[derive(Debug, Clone, PartialEq)]
pub struct Described {
    pub name: String,
    pub core_ring: bool,
}

/// The cells that one description builds. Every high-pass asks for the core ring, because its picoampere nodes
/// need the carriers collected before they reach them; no other cell does yet.
pub fn described(path: &Path) -> Result<Vec<Described>> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(&file, format!("can't read: {e}")))?;
    if hpf::is_hpf(&text) {
        let desc = hpf::parse(&file, &text)?;
        return Ok(vec![Described { name: desc.name, core_ring: true }]);
    }
    if ptat::is_ptat(&text) {
        let ptat = ptat::parse(&file, &text)?;
        return Ok(vec![Described { name: ptat.name, core_ring: false }]);
    }
    if cmamp::is_cmamp(&text) {
        let amp = cmamp::parse(&file, &text)?;
        return Ok(vec![Described { name: amp.name, core_ring: false }]);
    }
    if relax::is_relax(&text) {
        let relax = relax::parse(&file, &text)?;
        return Ok(vec![Described { name: relax.name, core_ring: false }]);
    }
    let design = crate::design::parse(&file, &text)?;
    Ok(design.cells.iter().map(|spec| Described { name: spec.name().to_string(), core_ring: false }).collect())
}

/// The directions of a pin table's signal ports (input or output); the supplies are left inout.
pub fn directions(table: &[(&'static str, &str, &str)]) -> Vec<(&'static str, Direction)> {
    table
        .iter()
        .filter_map(|&(name, direction, _)| match direction {
            "input" => Some((name, Direction::Input)),
            "output" => Some((name, Direction::Output)),
            _ => None,
        })
        .collect()
}
