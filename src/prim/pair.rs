//! Common-centroid pair: two matched devices A and B from identical units in ABBA order (ABBAABBA and so
//! on for more units), a dummy at each end, inside the ring of their polarity. Every unit has its own
//! diffusion, so the two sources have the same area and perimeter and junction leakage adds no systematic
//! offset.

use crate::cell::{Cell, PinUse};
use crate::geom::snap_down;
use crate::prim::mos::{MosUnit, Polarity};
use crate::prim::row::{self, Slot};
use crate::tech::Layer;
use std::collections::BTreeMap;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Pair {
    pub unit: MosUnit,
    /// units a side, even
    pub units: u32,
}

pub const SIDES: [&str; 2] = ["a", "b"];

/// Distance of each gate track's end from the last unit's centre.
pub const GATE_STEP: i64 = 1000;

impl Pair {
    /// The rail that the dummies and the ring are on.
    pub fn rail(&self) -> &'static str {
        crate::prim::body_net(self.unit.polarity)
    }

    pub fn slots(&self) -> Vec<Slot> {
        let mut slots = vec![Slot::dummy("dl", self.rail())];
        let mut count = [0u32; 2];
        for i in 0..2 * self.units {
            let side = if matches!(i % 4, 0 | 3) { 0 } else { 1 };
            let x = SIDES[side];
            slots.push(Slot::new(&format!("m{x}{}", count[side]), &format!("d{x}"), &format!("g{x}"), &format!("s{x}")));
            count[side] += 1;
        }
        slots.push(Slot::dummy("dr", self.rail()));
        slots
    }

    /// Both gate tracks run to the last unit, one a step past its centre and one a step short, so that
    /// each can take a via clear of the other.
    pub fn gate_reach(&self) -> BTreeMap<String, i64> {
        let pitch = self.unit.width() + row::unit_gap();
        let last = 2 * self.units as i64 * pitch + self.unit.width() / 2;
        [("ga".to_string(), snap_down(last + GATE_STEP)), ("gb".to_string(), snap_down(last - GATE_STEP))].into_iter().collect()
    }

    pub fn build(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name);
        let row = row::draw(&mut cell, &self.unit, &self.slots(), self.rail(), &self.gate_reach());
        let above = row.above.as_ref().expect("two gate nets rise to a channel");
        for x in SIDES {
            cell.pin(&format!("g{x}"), Layer::Met2, above.tracks[&format!("g{x}")], PinUse::Signal);
            cell.pin(&format!("s{x}"), Layer::Met2, row.below.tracks[&format!("s{x}")], PinUse::Signal);
            cell.pin(&format!("d{x}"), Layer::Met2, row.below.tracks[&format!("d{x}")], PinUse::Signal);
        }
        let use_ = if self.unit.polarity == Polarity::N { PinUse::Ground } else { PinUse::Power };
        cell.pin(self.rail(), Layer::Met1, row.ring.bottom, use_);
        cell.normalise();
        cell
    }
}
