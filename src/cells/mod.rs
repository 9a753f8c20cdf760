pub mod cmamp;
pub mod floorplan;
pub mod hpf;
pub mod ptat;
pub mod relax;

use crate::cell::{Cell, Direction, PinUse};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::prim::route;
use crate::tech::Layer;
use std::collections::BTreeMap;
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

/// Draws each landed net's met3 column from its lowest landing to its highest. A port's column runs on to a via3
/// just clear of its met4 pin's stub, on the bottom edge for the nets in `bottom` and on the top edge for the
/// others. Returns the pins by net.
pub fn columns_and_pins(
    cell: &mut Cell,
    columns: &BTreeMap<&str, i64>,
    landings: &BTreeMap<&str, Vec<i64>>,
    ports: &[&str],
    bottom: &[&str],
) -> BTreeMap<String, Rect> {
    let half3 = route::via2_pads().1 .0 / 2;
    let edge = cell.bbox().expect("cell has shapes");
    let mut pins = BTreeMap::new();
    for (net, ys) in landings {
        let x = columns[net];
        let (mut low, mut high) = (ys.iter().min().expect("landed") - half3, ys.iter().max().expect("landed") + half3);
        if ports.contains(net) {
            let y = if bottom.contains(net) { edge.y0 + route::PIN_CLEAR } else { edge.y1 - route::PIN_CLEAR };
            (low, high) = (low.min(y - half3), high.max(y + half3));
            pins.insert(net.to_string(), route::met4_edge_pin(cell, &edge, x, y));
        }
        cell.add(Layer::Met3, Rect::at(x - half3, low, x + half3, high));
    }
    pins
}

/// Puts every port's met4 pin on the cell, with its use and the pin table's direction, and normalises the cell.
pub fn finish_pins(cell: &mut Cell, ports: &[&str], pins: &BTreeMap<String, Rect>, table: &[(&'static str, &str, &str)]) {
    for net in ports {
        let use_ = match *net {
            "vdd" => PinUse::Power,
            "vss" => PinUse::Ground,
            _ => PinUse::Signal,
        };
        cell.pin(net, Layer::Met4, pins[*net], use_);
    }
    cell.set_directions(&directions(table)).expect("the pin table directs every signal port");
    cell.normalise();
}
