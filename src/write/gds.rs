//! GDS through gds21: one structure, 1 nm database unit. A port is a pin rectangle and a text on the
//! pin datatype (16) of its metal, which Magic reads as a port.

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::Path;

pub const PIN_DATATYPE: i16 = 16;

fn point(x: i64, y: i64) -> Result<GdsPoint> {
    let fit = |v: i64| i32::try_from(v).map_err(|_| Error::new("", format!("coordinate {v} nm is out of GDS range")));
    Ok(GdsPoint::new(fit(x)?, fit(y)?))
}

fn boundary(layer: i16, datatype: i16, r: &Rect) -> Result<GdsElement> {
    let xy = vec![
        point(r.x0, r.y0)?,
        point(r.x1, r.y0)?,
        point(r.x1, r.y1)?,
        point(r.x0, r.y1)?,
        point(r.x0, r.y0)?,
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}

pub fn library(cell: &Cell) -> Result<GdsLibrary> {
    let mut structure = GdsStruct::new(cell.name.clone());
    for shape in &cell.shapes {
        let (layer, datatype) = shape.layer.gds();
        structure.elems.push(boundary(layer, datatype, &shape.rect)?);
    }
    for pin in &cell.pins {
        let (layer, _) = pin.layer.gds();
        structure.elems.push(boundary(layer, PIN_DATATYPE, &pin.rect)?);
        let c = pin.rect.centre();
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer,
            texttype: PIN_DATATYPE,
            xy: point(c.x, c.y)?,
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new(cell.name.clone());
    lib.units = GdsUnits::new(1e-3, 1e-9);
    lib.structs.push(structure);
    Ok(lib)
}

pub fn write(cell: &Cell, path: &Path) -> Result<()> {
    library(cell)?
        .save(path)
        .map_err(|e| Error::new("", format!("can't write {}: {e:?}", path.display())))
}
