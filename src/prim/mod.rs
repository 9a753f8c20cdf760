pub mod bult;
pub mod mirror;
pub mod mim;
pub mod mos;
pub mod pair;
pub mod pnp;
pub mod ring;
pub mod route;
pub mod row;
pub mod rxhigh;

use crate::cell::{Cell, PinUse};
use crate::prim::mos::{MosUnit, Nets, Polarity, Terminal};
use crate::prim::ring::{Ring, RING_WIDTH};
use crate::prim::route::{Drop, Side};
use crate::tech::sky130::POLY_ENDCAP;
use crate::tech::Layer;

/// The body pin of a lone unit: the ring of its polarity.
pub fn body_net(polarity: Polarity) -> &'static str {
    match polarity {
        Polarity::N => "vss",
        Polarity::P => "vdd",
    }
}

/// A lone unit in the ring of its polarity, with its source and drain brought to met2 tracks.
pub fn unit_cell(name: &str, unit: &MosUnit) -> Cell {
    let mut cell = Cell::new(name);
    let body = body_net(unit.polarity);
    let placed = unit.draw(&mut cell, "m1", &Nets { drain: "d", gate: "g", source: "s", body }, 0, 0);
    let drops: Vec<Drop> = placed
        .straps
        .iter()
        .map(|s| Drop { net: if s.terminal == Terminal::Drain { "d" } else { "s" }.into(), strap: s.met1 })
        .collect();
    let channel = route::channel(&mut cell, &drops, -POLY_ENDCAP.value - 2 * route::track_pitch(), Side::Below);
    let contents = cell.bbox().expect("cell has shapes");
    let ring = Ring { kind: row::ring_kind(unit.polarity), inner: contents.grow(row::RING_CLEARANCE), width: RING_WIDTH };
    let sides = ring.draw(&mut cell);
    cell.pin("d", Layer::Met2, channel.tracks["d"], PinUse::Signal);
    cell.pin("g", Layer::Met1, placed.gate, PinUse::Signal);
    cell.pin("s", Layer::Met2, channel.tracks["s"], PinUse::Signal);
    let use_ = if unit.polarity == Polarity::N { PinUse::Ground } else { PinUse::Power };
    cell.pin(body, Layer::Met1, sides.bottom, use_);
    cell.normalise();
    cell
}
