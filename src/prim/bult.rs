//! Bult divider: an R-2R ladder of identical units with every gate on the dump node. The bias enters
//! the dump node, which every 2R branch drains into, and returns to vss through the ladder; the two
//! last 2R branches each carry 1/(2^N - 2) of it in the ideal model and go out on outa and outb.
//!
//! The units stand in one row in ladder order, the four units of the two last branches interleaved
//! (a b b a), with a dummy at each end, inside a substrate ring tied to vss.

use crate::cell::{Cell, PinUse};
use crate::prim::mos::MosUnit;
use crate::prim::row::{self, Slot};
use crate::tech::Layer;

/// The dump node is the bias pin.
pub const DUMP: &str = "ibias";

pub const MIN_STAGES: u32 = 2;
pub const MAX_STAGES: u32 = 16;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bult {
    pub unit: MosUnit,
    pub stages: u32,
}

impl Bult {
    /// The row in order: dummy, then per stage k the 2R branch to dump (ka, kb) and the series unit rk,
    /// then the two last branches interleaved, then a dummy.
    pub fn slots(&self) -> Vec<Slot> {
        let n = self.stages;
        let node = |k: u32| if k == 1 { "vss".to_string() } else { format!("a{k}") };
        let mut slots = vec![Slot::dummy("dl", "vss")];
        for k in 1..n {
            let mid = format!("h{k}");
            slots.push(Slot::new(&format!("s{k}a"), &mid, DUMP, &node(k)));
            slots.push(Slot::new(&format!("s{k}b"), DUMP, DUMP, &mid));
            slots.push(Slot::new(&format!("r{k}"), &node(k + 1), DUMP, &node(k)));
        }
        let last = node(n);
        slots.push(Slot::new("oa1", "ma", DUMP, &last));
        slots.push(Slot::new("ob1", "mb", DUMP, &last));
        slots.push(Slot::new("ob2", "outb", DUMP, "mb"));
        slots.push(Slot::new("oa2", "outa", DUMP, "ma"));
        slots.push(Slot::dummy("dr", "vss"));
        slots
    }

    pub fn build(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name);
        let row = row::draw(&mut cell, &self.unit, &self.slots(), "vss");
        cell.pin("ibias", Layer::Met1, row.buses[DUMP], PinUse::Signal);
        cell.pin("outa", Layer::Met2, row.below.tracks["outa"], PinUse::Signal);
        cell.pin("outb", Layer::Met2, row.below.tracks["outb"], PinUse::Signal);
        cell.pin("vss", Layer::Met1, row.ring.bottom, PinUse::Ground);
        cell.normalise();
        cell
    }
}
