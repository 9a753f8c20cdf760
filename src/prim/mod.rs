pub mod bult;
pub mod mim;
pub mod mos;
pub mod ring;
pub mod route;

use crate::cell::{Cell, PinUse};
use crate::prim::mos::{MosUnit, Nets, Terminal};
use crate::prim::ring::{Ring, RingKind, RING_WIDTH};
use crate::prim::route::Drop;
use crate::tech::sky130::POLY_ENDCAP;
use crate::tech::Layer;

/// A lone unit nfet in its substrate ring, with its source and drain brought to met2 tracks.
pub fn nfet_cell(name: &str, unit: &MosUnit) -> Cell {
    let mut cell = Cell::new(name);
    let placed = unit.draw(&mut cell, "m1", &Nets { drain: "d", gate: "g", source: "s", body: "vss" }, 0, 0);
    let drops: Vec<Drop> = placed
        .straps
        .iter()
        .map(|s| Drop { net: if s.terminal == Terminal::Drain { "d" } else { "s" }.into(), strap: s.met1 })
        .collect();
    let channel = route::channel(&mut cell, &drops, -POLY_ENDCAP.value - 2 * route::track_pitch());
    let contents = cell.bbox().expect("cell has shapes");
    let ring = Ring { kind: RingKind::Substrate, inner: contents.grow(bult::RING_CLEARANCE), width: RING_WIDTH };
    let sides = ring.draw(&mut cell);
    cell.pin("d", Layer::Met2, channel.tracks["d"], PinUse::Signal);
    cell.pin("g", Layer::Met1, placed.gate, PinUse::Signal);
    cell.pin("s", Layer::Met2, channel.tracks["s"], PinUse::Signal);
    cell.pin("vss", Layer::Met1, sides.bottom, PinUse::Ground);
    cell.normalise();
    cell
}
