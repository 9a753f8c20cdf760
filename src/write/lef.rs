//! LEF through lef21: the cell box, every pin on its own net's metal, and an OBS over every other
//! metal shape on every routing layer that the cell draws.

use crate::cell::{Cell, PinUse};
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::tech::sky130::LAYERS;
use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};
use std::path::Path;

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

/// The cell must be normalised (bounding box from the origin).
pub fn library(cell: &Cell) -> Result<LefLibrary> {
    let bbox = cell.bbox().ok_or_else(|| Error::new("", format!("cell {} is empty", cell.name)))?;
    let mut mac = LefMacro::new(cell.name.clone());
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.foreign = Some(LefForeign { cell_name: cell.name.clone(), pt: Some(LefPoint::new(um(0), um(0))), orient: None });
    mac.origin = Some(LefPoint::new(um(0), um(0)));
    mac.size = Some((um(bbox.x1), um(bbox.y1)));

    for name in cell.ports() {
        let shapes: Vec<_> = cell.pins.iter().filter(|p| p.name == name).collect();
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for layer in LAYERS {
            let geometries: Vec<LefGeometry> = shapes.iter().filter(|p| p.layer == layer).map(|p| rect(&p.rect)).collect();
            if let (Some(layer_name), false) = (layer.lef_name(), geometries.is_empty()) {
                layers.push(LefLayerGeometries { layer_name: layer_name.to_string(), geometries, ..Default::default() });
            }
        }
        let use_ = match shapes[0].use_ {
            PinUse::Signal => LefPinUse::Signal,
            PinUse::Ground => LefPinUse::Ground,
            PinUse::Power => LefPinUse::Power,
        };
        mac.pins.push(LefPin {
            name,
            ports: vec![LefPort { class: None, layers }],
            direction: Some(LefPinDirection::Inout),
            use_: Some(use_),
            ..Default::default()
        });
    }

    for layer in LAYERS {
        let Some(layer_name) = layer.lef_name() else { continue };
        let geometries: Vec<LefGeometry> = cell
            .shapes
            .iter()
            .filter(|s| s.layer == layer)
            .filter(|s| !cell.pins.iter().any(|p| p.layer == layer && p.rect == s.rect))
            .map(|s| rect(&s.rect))
            .collect();
        if !geometries.is_empty() {
            mac.obs.push(LefLayerGeometries { layer_name: layer_name.to_string(), geometries, ..Default::default() });
        }
    }

    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.units = Some(LefUnits { database_microns: Some(LefDbuPerMicron(1000)), ..Default::default() });
    lib.macros.push(mac);
    Ok(lib)
}

/// lef21 3.0.0-pre.2 ends the MACRO line with a semicolon, which LEF does not have and its own reader
/// refuses, so the line is written without it.
pub fn text(cell: &Cell) -> Result<String> {
    let text = library(cell)?.to_string().map_err(|e| Error::new("", format!("LEF of {}: {e:?}", cell.name)))?;
    let lines: Vec<String> = text
        .lines()
        .map(|line| match line.trim_end().strip_prefix("MACRO ").and_then(|rest| rest.strip_suffix(" ;")) {
            Some(name) => format!("MACRO {name}"),
            None => line.trim_end().to_string(),
        })
        .collect();
    Ok(format!("# {}: written by `furl build` from its description\n{}\n", cell.name, lines.join("\n")))
}

pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    std::fs::write(path, text(cell)?).map_err(|e| Error::new("", format!("can't write {}: {e}", path.display())))
}
