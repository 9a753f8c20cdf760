//! Bult divider: an R-2R ladder of identical units with every gate on the dump node. The bias enters
//! the dump node, which every 2R branch drains into, and returns to vss through the ladder; the two
//! last 2R branches each carry 1/(2^N - 2) of it in the ideal model and go out on outa and outb.
//!
//! The units stand in one row in ladder order, the four units of the two last branches interleaved
//! (a b b a), with a dummy at each end. Drains on dump rise into the gate bar; every other strap drops
//! into a channel below, and a substrate ring tied to vss surrounds it all.

use crate::cell::{Cell, PinUse};
use crate::geom::{Rect, GRID};
use crate::prim::mos::{MosUnit, Nets, Placed, Terminal};
use crate::prim::ring::{Ring, RingKind, RING_WIDTH};
use crate::prim::route::{self, Drop};
use crate::tech::sky130::*;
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

/// One unit of the row and its nets.
#[derive(Debug, Clone, PartialEq)]
pub struct Slot {
    pub name: String,
    pub drain: String,
    pub source: String,
    pub dummy: bool,
}

fn slot(name: &str, drain: &str, source: &str) -> Slot {
    Slot { name: name.into(), drain: drain.into(), source: source.into(), dummy: false }
}

/// Space between neighbouring units' diffusions.
pub fn unit_gap() -> i64 {
    DIFF_SPACE.value + 26 * GRID
}

/// Clearance from the drawn contents to the inside of the ring.
pub const RING_CLEARANCE: i64 = 700;

impl Bult {
    /// The row in order: dummy, then per stage k the 2R branch to dump (ka, kb) and the series unit rk,
    /// then the two last branches interleaved, then a dummy.
    pub fn slots(&self) -> Vec<Slot> {
        let n = self.stages;
        let node = |k: u32| if k == 1 { "vss".to_string() } else { format!("a{k}") };
        let mut slots = vec![Slot { name: "dl".into(), drain: "vss".into(), source: "vss".into(), dummy: true }];
        for k in 1..n {
            let mid = format!("h{k}");
            slots.push(slot(&format!("s{k}a"), &mid, &node(k)));
            slots.push(slot(&format!("s{k}b"), DUMP, &mid));
            slots.push(slot(&format!("r{k}"), &node(k + 1), &node(k)));
        }
        let last = node(n);
        slots.push(slot("oa1", "ma", &last));
        slots.push(slot("ob1", "mb", &last));
        slots.push(slot("ob2", "outb", "mb"));
        slots.push(slot("oa2", "outa", "ma"));
        slots.push(Slot { name: "dr".into(), drain: "vss".into(), source: "vss".into(), dummy: true });
        slots
    }

    pub fn build(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name);
        let unit = self.unit;
        let pitch = unit.width() + unit_gap();
        let slots = self.slots();

        // the row
        let mut placed: Vec<Placed> = Vec::new();
        for (i, s) in slots.iter().enumerate() {
            let gate = if s.dummy { "vss" } else { DUMP };
            let nets = Nets { drain: &s.drain, gate, source: &s.source, body: "vss" };
            placed.push(unit.draw(&mut cell, &s.name, &nets, i as i64 * pitch, 0));
        }
        let row = placed.iter().map(|p| p.diff).reduce(|a, b| a.union(&b)).expect("row has units");
        cell.add(Layer::Nsdm, row.grow(IMPLANT_ENCLOSE_N.value));

        // gate bus over the active units, dummies on their own bars
        for pair in placed.windows(2).zip(slots.windows(2)) {
            let ((a, b), (sa, sb)) = ((&pair.0[0], &pair.0[1]), (&pair.1[0], &pair.1[1]));
            if !sa.dummy && !sb.dummy {
                cell.add(Layer::Met1, Rect::at(a.gate.x1, a.gate.y0, b.gate.x0, a.gate.y1));
            }
        }
        let mut drops = Vec::new();
        for (p, s) in placed.iter().zip(&slots) {
            for strap in &p.straps {
                let net = match strap.terminal {
                    Terminal::Drain => &s.drain,
                    Terminal::Source => &s.source,
                };
                let rises = s.dummy || net == DUMP;
                if rises {
                    cell.add(Layer::Met1, Rect::at(strap.met1.x0, strap.met1.y1 - MET1_WIDTH.value, strap.met1.x1, p.gate.y0 + MET1_WIDTH.value));
                }
                if net != DUMP {
                    drops.push(Drop { net: net.clone(), strap: strap.met1 });
                }
            }
        }

        // channel, ring, and vss carried out to the ring
        let channel_top = -POLY_ENDCAP.value - 2 * route::track_pitch();
        let channel = route::channel(&mut cell, &drops, channel_top);
        let contents = cell.bbox().expect("cell has shapes");
        let ring = Ring { kind: RingKind::Substrate, inner: contents.grow(RING_CLEARANCE), width: RING_WIDTH };
        let sides = ring.draw(&mut cell);
        let vss = channel.tracks["vss"];
        assert!(
            channel.tracks.values().all(|t| t.x0 >= vss.x0 || t.y0 != vss.y0),
            "vss must be the leftmost net of its track to reach the ring"
        );
        cell.add(Layer::Met2, Rect::at(sides.left.x0, vss.y0, vss.x0 + GRID * 2, vss.y1));
        route::via1(&mut cell, sides.left.centre().x, vss.centre().y);

        // ports
        let bus = Rect::at(placed[1].gate.x0, placed[1].gate.y0, placed[slots.len() - 2].gate.x1, placed[1].gate.y1);
        cell.add(Layer::Met1, bus);
        cell.pin("ibias", Layer::Met1, bus, PinUse::Signal);
        cell.pin("outa", Layer::Met2, channel.tracks["outa"], PinUse::Signal);
        cell.pin("outb", Layer::Met2, channel.tracks["outb"], PinUse::Signal);
        cell.pin("vss", Layer::Met1, sides.bottom, PinUse::Ground);
        cell.normalise();
        cell
    }
}
