//! A flat cell: drawn shapes, pins and the device netlist that the shapes implement.

use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::tech::Layer;

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Ground,
    Power,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// A port of the cell: its label and LEF pin shape.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
    pub use_: PinUse,
    /// inout until the cell's pin table says otherwise
    pub direction: Direction,
}

/// One device line of the subcircuit. Sizes in nm, junctions in nm² and nm.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub model: &'static str,
    pub terminals: Vec<String>,
    pub w: i64,
    pub l: i64,
    /// None for a capacitor
    pub junctions: Option<Junctions>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Junctions {
    pub area_drain: i64,
    pub area_source: i64,
    pub perimeter_drain: i64,
    pub perimeter_source: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    pub devices: Vec<Device>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), shapes: Vec::new(), pins: Vec::new(), devices: Vec::new() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Marks drawn metal as a port. The rectangle must be one that is drawn on that layer.
    pub fn pin(&mut self, name: &str, layer: Layer, rect: Rect, use_: PinUse) {
        debug_assert!(self.shapes.iter().any(|s| s.layer == layer && s.rect == rect));
        self.pins.push(Pin { name: name.to_string(), layer, rect, use_, direction: Direction::Inout });
    }

    /// Gives the signal ports their directions from a pin table, which must name every signal port and
    /// nothing else; supplies stay inout.
    pub fn set_directions(&mut self, table: &[(&str, Direction)]) -> Result<()> {
        let resolved = port_directions(self, table)?;
        for pin in &mut self.pins {
            pin.direction = resolved.iter().find(|(name, _, _)| *name == pin.name).map(|(_, _, d)| *d).unwrap_or(Direction::Inout);
        }
        Ok(())
    }

    /// Port order of the subcircuit: first appearance among the pins.
    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = Vec::new();
        for pin in &self.pins {
            if !ports.contains(&pin.name) {
                ports.push(pin.name.clone());
            }
        }
        ports
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn translate(&mut self, dx: i64, dy: i64) {
        for shape in &mut self.shapes {
            shape.rect = shape.rect.translate(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(dx, dy);
        }
    }

    /// Moves the cell so that its bounding box starts at the origin, as the LEF assumes.
    pub fn normalise(&mut self) {
        if let Some(b) = self.bbox() {
            self.translate(-b.x0, -b.y0);
        }
    }

    /// Mirrors the cell about the y axis and moves it back to the origin.
    pub fn flip_x(&mut self) {
        let flip = |r: &Rect| Rect { x0: -r.x1, y0: r.y0, x1: -r.x0, y1: r.y1 };
        for shape in &mut self.shapes {
            shape.rect = flip(&shape.rect);
        }
        for pin in &mut self.pins {
            pin.rect = flip(&pin.rect);
        }
        self.normalise();
    }

    /// Draws `part` moved by (dx, dy), its devices named with `prefix` and their nets renamed by `net`.
    /// The part's pins are not carried over; the caller reaches them through `part.pins`.
    pub fn place(&mut self, part: &Cell, dx: i64, dy: i64, prefix: &str, net: impl Fn(&str) -> String) {
        for shape in &part.shapes {
            self.shapes.push(Shape { layer: shape.layer, rect: shape.rect.translate(dx, dy) });
        }
        for device in &part.devices {
            let mut d = device.clone();
            d.name = format!("{prefix}{}", d.name);
            d.terminals = d.terminals.iter().map(|t| net(t)).collect();
            self.devices.push(d);
        }
    }

    /// The rectangle of the pin `name`, on `layer`; the first where there are several.
    pub fn pin_rect(&self, name: &str, layer: Layer) -> Option<Rect> {
        self.pins.iter().find(|p| p.name == name && p.layer == layer).map(|p| p.rect)
    }

    pub fn layer_shapes(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes.iter().filter(move |s| s.layer == layer).map(|s| &s.rect)
    }
}

/// Every port of `cell` in the subcircuit's order with its direction from `table`. The table must give each
/// signal port a direction and name no supply and nothing that is not a port.
pub fn port_directions(cell: &Cell, table: &[(&str, Direction)]) -> Result<Vec<(String, PinUse, Direction)>> {
    let field = format!("{} pins", cell.name);
    let ports = cell.ports();
    for (name, _) in table {
        if !ports.iter().any(|p| p == name) {
            return Err(Error::new(&field, format!("a direction is given for '{name}', which is not a port of the cell")));
        }
    }
    let mut out = Vec::new();
    for name in ports {
        let use_ = cell.pins.iter().find(|p| p.name == name).map(|p| p.use_).unwrap_or(PinUse::Signal);
        let given = table.iter().find(|(n, _)| *n == name).map(|(_, d)| *d);
        let direction = match (use_, given) {
            (PinUse::Signal, Some(d)) => d,
            (PinUse::Signal, None) => return Err(Error::new(&field, format!("signal port '{name}' has no direction"))),
            (_, Some(_)) => return Err(Error::new(&field, format!("'{name}' is a supply port, which is always inout"))),
            (_, None) => Direction::Inout,
        };
        out.push((name, use_, direction));
    }
    Ok(out)
}
