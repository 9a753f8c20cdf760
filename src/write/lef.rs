//! LEF through lef21: the cell box, every pin on its own net's metal with the direction of the cell's pin
//! table, and an OBS that blocks every routing and cut layer over the whole cell but for an opening
//! around each pin.

use crate::cell::{Cell, Direction, PinUse};
use crate::error::{Error, Result};
use crate::geom::{subtract_all, Rect};
use crate::tech::sky130::LAYERS;
use crate::tech::Layer;
use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinAntennaAttr, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefUnits,
};
use std::path::Path;

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

/// The obstruction of one layer. A routing layer is blocked everywhere but in the openings, and inside an
/// opening the drawn metal that is not the pin is blocked too, so that every shape stays under a PIN or an
/// OBS. A cut layer is blocked over the whole box.
///
/// An opening is the pin grown by the layer's spacing to wide metal, not its least spacing: the blanket is
/// wide, and OpenROAD's router found no access point on a pin whose opening left only 0.3 um of met3 or
/// met4 to it.
pub fn obstruction(cell: &Cell, layer: Layer, bbox: &Rect) -> Vec<Rect> {
    let Some(space) = layer.wide_space() else { return vec![*bbox] };
    let pins: Vec<Rect> = cell.pins.iter().filter(|p| p.layer == layer).map(|p| p.rect).collect();
    let openings: Vec<Rect> = pins.iter().filter_map(|p| p.grow(space).intersection(bbox)).collect();
    let mut blocked = subtract_all(&[*bbox], &openings);
    for shape in cell.layer_shapes(layer) {
        let inside: Vec<Rect> = openings.iter().filter_map(|o| o.intersection(shape)).collect();
        blocked.extend(subtract_all(&inside, &pins));
    }
    blocked
}

/// Gate and diffusion area of the MOS devices on `net`, nm²: the antenna figures of a pin.
pub fn antenna_areas(cell: &Cell, net: &str) -> (i64, i64) {
    let (mut gate, mut diffusion) = (0, 0);
    for device in &cell.devices {
        let (Some(junctions), [drain, g, source, _]) = (device.junctions, device.terminals.as_slice()) else { continue };
        if g == net {
            gate += device.w * device.l;
        }
        if drain == net {
            diffusion += junctions.area_drain;
        }
        if source == net {
            diffusion += junctions.area_source;
        }
    }
    (gate, diffusion)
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
        let direction = match shapes[0].direction {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        };
        let mut antenna_attrs = Vec::new();
        if shapes[0].use_ == PinUse::Signal {
            let (gate, diffusion) = antenna_areas(cell, &name);
            for (key, area) in [("ANTENNAGATEAREA", gate), ("ANTENNADIFFAREA", diffusion)] {
                antenna_attrs.push(LefPinAntennaAttr { key: key.to_string(), val: LefDecimal::new(area, 6).normalize(), layer: None });
            }
        }
        mac.pins.push(LefPin {
            name,
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            antenna_attrs,
            ..Default::default()
        });
    }

    for layer in LAYERS {
        let Some(layer_name) = layer.lef_name().or(layer.lef_cut_name()) else { continue };
        let geometries: Vec<LefGeometry> = obstruction(cell, layer, &bbox).iter().map(rect).collect();
        mac.obs.push(LefLayerGeometries { layer_name: layer_name.to_string(), geometries, ..Default::default() });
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

#[cfg(test)]
mod tests {
    use super::*;

    /// A met3 route from the left edge into a block of met1, with its pin the first 2 um of the route.
    fn edge_cell() -> Cell {
        let mut cell = Cell::new("furl_edge");
        cell.add(Layer::Met1, Rect::at(0, 0, 10000, 8000));
        cell.add(Layer::Met3, Rect::at(0, 3800, 6000, 4200));
        let stub = Rect::at(0, 3800, 2000, 4200);
        cell.add(Layer::Met3, stub);
        cell.pin("a", Layer::Met3, stub, PinUse::Signal);
        cell.add(Layer::Met3, Rect::at(0, 600, 2000, 1000));
        cell.pin("vss", Layer::Met3, Rect::at(0, 600, 2000, 1000), PinUse::Ground);
        cell
    }

    fn area(rects: &[Rect]) -> i64 {
        rects.iter().map(Rect::area).sum()
    }

    #[test]
    fn blanket_with_an_opening_at_each_pin() {
        let cell = edge_cell();
        let bbox = cell.bbox().unwrap();
        let met3 = obstruction(&cell, Layer::Met3, &bbox);

        // nothing over a pin, and nothing in the opening but the route beyond the stub
        for pin in &cell.pins {
            assert!(!met3.iter().any(|r| r.overlaps(&pin.rect)), "OBS over pin {}", pin.name);
        }
        let opening = Rect::at(0, 3400, 2400, 4600);
        let in_opening: Vec<Rect> = met3.iter().filter_map(|r| r.intersection(&opening)).collect();
        assert_eq!(area(&in_opening), 400 * 400);

        // everything else is blocked, without overlaps
        let open_area = 2400 * 1200 - 400 * 400 + 2400 * 1200;
        assert_eq!(area(&met3), bbox.area() - open_area);

        // a layer with no pin and a cut layer are blocked whole
        assert_eq!(obstruction(&cell, Layer::Met1, &bbox), vec![bbox]);
        assert_eq!(obstruction(&cell, Layer::Via2, &bbox), vec![bbox]);
    }

    #[test]
    fn directions_from_the_pin_table() {
        let mut cell = edge_cell();
        let plain = text(&cell).unwrap();
        assert!(plain.contains("PIN a\n        DIRECTION INOUT ;"));
        cell.set_directions(&[("a", Direction::Output)]).unwrap();
        let directed = text(&cell).unwrap();
        assert!(directed.contains("PIN a\n        DIRECTION OUTPUT ;"), "{directed}");
        assert!(directed.contains("PIN vss\n        DIRECTION INOUT ;\n        USE GROUND ;"));

        // a table that misses a signal port or directs a supply is refused
        assert!(edge_cell().set_directions(&[]).is_err());
        assert!(edge_cell().set_directions(&[("a", Direction::Input), ("vss", Direction::Input)]).is_err());
        assert!(edge_cell().set_directions(&[("a", Direction::Input), ("b", Direction::Input)]).is_err());
    }

    #[test]
    fn antenna_areas_from_the_devices() {
        use crate::cell::{Device, Junctions};
        let mut cell = edge_cell();
        let junctions = Junctions { area_drain: 580_000, area_source: 290_000, perimeter_drain: 4720, perimeter_source: 2900 };
        let mos = |name: &str, d: &str, g: &str, s: &str| Device {
            name: name.into(),
            model: "sky130_fd_pr__nfet_01v8",
            terminals: vec![d.into(), g.into(), s.into(), "vss".into()],
            w: 2000,
            l: 8000,
            junctions: Some(junctions),
        };
        cell.devices.push(mos("m1", "a", "a", "vss"));
        cell.devices.push(mos("m2", "x", "a", "a"));
        cell.devices.push(Device { name: "c1".into(), model: "sky130_fd_pr__cap_mim_m3_1", terminals: vec!["a".into(), "vss".into()], w: 30000, l: 30000, junctions: None });

        // two gates of 2 x 8 um, the first device's drain and the second's source; the capacitor adds nothing
        assert_eq!(antenna_areas(&cell, "a"), (2 * 16_000_000, 580_000 + 290_000));
        assert_eq!(antenna_areas(&cell, "x"), (0, 580_000));
        let lef = text(&cell).unwrap();
        assert!(lef.contains("ANTENNAGATEAREA 32 "), "{lef}");
        assert!(lef.contains("ANTENNADIFFAREA 0.87 "), "{lef}");
    }

    #[test]
    fn every_layer_in_the_obs() {
        let lef = text(&edge_cell()).unwrap();
        let obs = &lef[lef.find("    OBS").unwrap()..];
        for name in ["li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5"] {
            assert!(obs.contains(&format!("LAYER {name} ;")), "no OBS on {name}");
        }
    }
}
