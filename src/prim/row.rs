//! One row of identical units inside a guard ring. Neighbouring units on the same gate net share a met1
//! gate bus; a strap on a gate net rises into its bus (a diode), and every other strap drops into a
//! channel below the row. Where the row has more than one gate net, each bus rises into a channel
//! above it. The rail's track runs out to the ring, which is the rail.

use crate::cell::Cell;
use crate::geom::{snap_down, Rect, GRID};
use crate::prim::mos::{MosUnit, Nets, Placed, Polarity, Terminal};
use crate::prim::ring::{Ring, RingKind, RingSides, RING_WIDTH};
use crate::prim::route::{self, Channel, Drop, Side};
use crate::tech::sky130::*;
use crate::tech::Layer;
use std::collections::BTreeMap;

/// One unit of the row. A dummy has every terminal on the rail.
#[derive(Debug, Clone, PartialEq)]
pub struct Slot {
    pub name: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub dummy: bool,
}

impl Slot {
    pub fn new(name: &str, drain: &str, gate: &str, source: &str) -> Slot {
        Slot { name: name.into(), drain: drain.into(), gate: gate.into(), source: source.into(), dummy: false }
    }

    pub fn dummy(name: &str, rail: &str) -> Slot {
        Slot { name: name.into(), drain: rail.into(), gate: rail.into(), source: rail.into(), dummy: true }
    }
}

/// Space between neighbouring units' diffusions.
pub fn unit_gap() -> i64 {
    DIFF_SPACE.value + 26 * GRID
}

/// Clearance from the drawn contents to the inside of the ring.
pub const RING_CLEARANCE: i64 = 700;

/// What the row drew, for the caller's pins.
pub struct Row {
    /// met1 gate bus of each gate net, where one bus holds all of that net's units
    pub buses: BTreeMap<String, Rect>,
    pub below: Channel,
    pub above: Option<Channel>,
    pub ring: RingSides,
}

pub fn ring_kind(polarity: Polarity) -> RingKind {
    match polarity {
        Polarity::N => RingKind::Substrate,
        Polarity::P => RingKind::Nwell,
    }
}

/// Draws the slots left to right. The first and last slot must be dummies, so that the rail's track is
/// the leftmost of its channel and can run out to the ring.
pub fn draw(cell: &mut Cell, unit: &MosUnit, slots: &[Slot], rail: &str) -> Row {
    assert!(slots.first().is_some_and(|s| s.dummy) && slots.last().is_some_and(|s| s.dummy), "a row ends in dummies");
    let pitch = unit.width() + unit_gap();

    // units, and one implant over the row
    let placed: Vec<Placed> = slots
        .iter()
        .enumerate()
        .map(|(i, s)| {
            let nets = Nets { drain: &s.drain, gate: &s.gate, source: &s.source, body: rail };
            unit.draw(cell, &s.name, &nets, i as i64 * pitch, 0)
        })
        .collect();
    let span = placed.iter().map(|p| p.diff).reduce(|a, b| a.union(&b)).expect("row has units");
    let (implant, enclosure) = unit.polarity.implant();
    cell.add(implant, span.grow(enclosure));

    // gate buses over runs of neighbours on one net
    let mut runs: Vec<(String, Rect)> = Vec::new();
    for (p, s) in placed.iter().zip(slots) {
        match runs.last_mut() {
            Some((net, bus)) if *net == s.gate && !s.dummy => *bus = bus.union(&p.gate),
            _ => runs.push((if s.dummy { String::new() } else { s.gate.clone() }, p.gate)),
        }
    }
    for (_, bus) in &runs {
        cell.add(Layer::Met1, *bus);
    }
    let gate_nets: Vec<&str> = {
        let mut nets: Vec<&str> = runs.iter().filter(|(n, _)| !n.is_empty()).map(|(n, _)| n.as_str()).collect();
        nets.sort();
        nets.dedup();
        nets
    };

    // straps: up into the gate bus or down into the channel
    let mut drops = Vec::new();
    for (p, s) in placed.iter().zip(slots) {
        for strap in &p.straps {
            let net = match strap.terminal {
                Terminal::Drain => &s.drain,
                Terminal::Source => &s.source,
            };
            let on_gate = *net == s.gate;
            if s.dummy || on_gate {
                cell.add(Layer::Met1, Rect::at(strap.met1.x0, strap.met1.y1 - MET1_WIDTH.value, strap.met1.x1, p.gate.y0 + MET1_WIDTH.value));
            }
            if s.dummy || !on_gate {
                drops.push(Drop { net: net.clone(), strap: strap.met1 });
            }
        }
    }
    let below = route::channel(cell, &drops, -POLY_ENDCAP.value - 2 * route::track_pitch(), Side::Below);

    // with several gate nets, every bus rises to its net's track above
    let above = if gate_nets.len() > 1 {
        let stub = MCON.value + 2 * MET1_ENCLOSE_MCON_ONE_WAY.value;
        let rises: Vec<Drop> = runs
            .iter()
            .filter(|(n, _)| !n.is_empty())
            .map(|(n, bus)| {
                let x0 = snap_down(bus.centre().x) - stub / 2;
                Drop { net: n.clone(), strap: Rect::at(x0, bus.y0, x0 + stub, bus.y1) }
            })
            .collect();
        let edge = unit.top() + 2 * route::track_pitch();
        Some(route::channel(cell, &rises, edge, Side::Above))
    } else {
        None
    };
    let buses = runs
        .iter()
        .filter(|(n, _)| !n.is_empty() && runs.iter().filter(|(m, _)| m == n).count() == 1)
        .map(|(n, b)| (n.clone(), *b))
        .collect();

    // ring, and the rail's track carried out to it
    let contents = cell.bbox().expect("cell has shapes");
    let ring = Ring { kind: ring_kind(unit.polarity), inner: contents.grow(RING_CLEARANCE), width: RING_WIDTH };
    let sides = ring.draw(cell);
    let track = below.tracks[rail];
    cell.add(Layer::Met2, Rect::at(sides.left.x0, track.y0, track.x0 + 2 * GRID, track.y1));
    route::via1(cell, sides.left.centre().x, track.centre().y);

    Row { buses, below, above, ring: sides }
}
