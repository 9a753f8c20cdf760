//! One row of identical units inside a guard ring. Neighbouring units on the same gate net share a met1
//! gate bus; a strap on a gate net rises into its bus (a diode), and every other strap drops into a
//! channel below the row. Where the row has more than one gate net, or a gate net's track must reach a
//! given x, each bus rises into a channel above it. The rail's track runs out to the ring, which is the rail.

use crate::cell::Cell;
use crate::geom::{snap_down, Rect, GRID};
use crate::prim::mos::{MosUnit, Nets, Placed, Polarity, Terminal};
use crate::prim::ring::{Ring, RingKind, RingSides, RING_WIDTH};
use crate::prim::route::{self, Channel, Drop, Side};
use crate::tech::sky130::*;
use crate::tech::Layer;
use std::collections::{BTreeMap, BTreeSet};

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

/// One place of a row: a slot drawn as its unit, or as a stack of that unit's gates in series on one diffusion.
#[derive(Debug, Clone, PartialEq)]
pub struct Item {
    pub slot: Slot,
    pub unit: MosUnit,
    pub gates: u32,
}

impl Item {
    pub fn new(slot: Slot, unit: MosUnit, gates: u32) -> Item {
        Item { slot, unit, gates }
    }

    pub fn width(&self) -> i64 {
        if self.gates == 1 {
            self.unit.width()
        } else {
            self.unit.stack_width(self.gates)
        }
    }
}

/// Right end of the last item of a row, in the row's own frame.
pub fn length(items: &[Item]) -> i64 {
    items.iter().map(|i| i.width() + unit_gap()).sum::<i64>() - unit_gap()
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

/// One row of several stacked in one ring.
pub struct RowBody {
    pub buses: BTreeMap<String, Rect>,
    pub below: Channel,
    pub above: Option<Channel>,
}

/// Rows stacked upwards in one ring.
pub struct Rows {
    pub rows: Vec<RowBody>,
    pub ring: RingSides,
}

/// Space between the top of one row and the bottom of the channel of the row above.
pub const ROW_GAP: i64 = 600;

/// Pitch of the met3 joins between rows.
pub const JOIN_PITCH: i64 = 1500;

pub fn ring_kind(polarity: Polarity) -> RingKind {
    match polarity {
        Polarity::N => RingKind::Substrate,
        Polarity::P => RingKind::Nwell,
    }
}

/// Draws the slots left to right. The first and last slot must be dummies, so that the rail's track is
/// the leftmost of its channel and can run out to the ring.
/// The track of each net in `reach`, below or above the row, is carried at least to the x given.
pub fn draw(cell: &mut Cell, unit: &MosUnit, slots: &[Slot], rail: &str, reach: &BTreeMap<String, i64>) -> Row {
    let Rows { mut rows, ring } = draw_rows(cell, unit, &[slots.to_vec()], rail, reach);
    let RowBody { buses, below, above } = rows.remove(0);
    Row { buses, below, above, ring }
}

/// The nets each row drops into its channel, and the gate nets of its units.
fn row_nets(slots: &[Slot], rail: &str) -> (BTreeSet<String>, BTreeSet<String>) {
    let mut drops = BTreeSet::new();
    let mut gates = BTreeSet::new();
    for s in slots {
        if s.dummy {
            drops.insert(rail.to_string());
            continue;
        }
        gates.insert(s.gate.clone());
        for net in [&s.drain, &s.source] {
            if *net != s.gate {
                drops.insert(net.clone());
            }
        }
    }
    (drops, gates)
}

/// Draws rows of slots, each left to right, the first at the bottom, all in one ring. Every row must start
/// and end with a dummy. A net that appears in more than one row is joined by a met3 line at the right end
/// of the shortest row, landing on the net's track in each row's channel or, for a gate net, on its bus.
/// The track of each net in `reach` is carried at least to the x given, in every row that holds it.
pub fn draw_rows(cell: &mut Cell, unit: &MosUnit, rows: &[Vec<Slot>], rail: &str, reach: &BTreeMap<String, i64>) -> Rows {
    assert!(rows.iter().all(|r| r.first().is_some_and(|s| s.dummy) && r.last().is_some_and(|s| s.dummy)), "a row ends in dummies");
    let pitch = unit.width() + unit_gap();

    // nets in more than one row, and where their joins land
    let nets: Vec<(BTreeSet<String>, BTreeSet<String>)> = rows.iter().map(|r| row_nets(r, rail)).collect();
    let mut count: BTreeMap<&String, usize> = BTreeMap::new();
    for (drops, gates) in &nets {
        for net in drops.union(gates) {
            *count.entry(net).or_default() += 1;
        }
    }
    let shared: Vec<String> = count.into_iter().filter(|(n, c)| *c > 1 && n.as_str() != rail).map(|(n, _)| n.clone()).collect();
    let shortest = rows.iter().map(Vec::len).min().expect("one row or more") as i64;
    let last_unit = (shortest - 2) * pitch;
    let joins: BTreeMap<String, i64> =
        shared.iter().enumerate().map(|(k, n)| (n.clone(), snap_down(last_unit + unit.width() / 2 - k as i64 * JOIN_PITCH))).collect();

    // each row on its own, then stacked
    let mut bodies = Vec::new();
    let mut offset = 0;
    let mut previous_top: Option<i64> = None;
    for (slots, (drops, gates)) in rows.iter().zip(&nets) {
        let mut scratch = Cell::new("row");
        let row_reach: BTreeMap<String, i64> =
            joins.iter().chain(reach).filter(|(n, _)| drops.contains(*n) || gates.contains(*n)).map(|(n, x)| (n.clone(), *x)).collect();
        let gate_reached = gates.iter().any(|g| reach.contains_key(g));
        let items: Vec<Item> = slots.iter().map(|slot| Item::new(slot.clone(), *unit, 1)).collect();
        let body = draw_items(&mut scratch, &items, rail, &row_reach, gate_reached);
        let b = scratch.bbox().expect("row has shapes");
        if let Some(top) = previous_top {
            offset = top + ROW_GAP - b.y0;
        }
        previous_top = Some(offset + b.y1);
        for shape in scratch.shapes {
            cell.add(shape.layer, shape.rect.translate(0, offset));
        }
        cell.devices.extend(scratch.devices);
        bodies.push(shift(body, offset));
    }

    // joins between rows
    for (net, &x) in &joins {
        let mut ys = Vec::new();
        for body in &bodies {
            if let Some(track) = body.below.tracks.get(net) {
                let y = track.centre().y;
                route::via2(cell, x, y);
                ys.push(y);
            } else if let Some(bus) = body.buses.get(net) {
                let y = bus.centre().y;
                let beside = x + route::via_pad() / 2 + route::via2_pads().0 .0 / 2 + MET2_SPACE.value;
                route::via1(cell, x, y);
                cell.add(Layer::Met2, Rect::at(x, y - route::via_pad() / 2, beside, y + route::via_pad() / 2));
                route::via2(cell, beside, y);
                let half = route::via2_pads().1 .0 / 2;
                cell.add(Layer::Met3, Rect::at(x - half, y - half, beside + half, y + half));
                ys.push(y);
            }
        }
        let half = route::via2_pads().1 .0 / 2;
        let (low, high) = (ys.iter().min().expect("joined"), ys.iter().max().expect("joined"));
        cell.add(Layer::Met3, Rect::at(x - half, low - half, x + half, high + half));
    }

    // ring, and each row's rail track carried out to it
    let contents = cell.bbox().expect("cell has shapes");
    let ring = Ring { kind: ring_kind(unit.polarity), inner: contents.grow(RING_CLEARANCE), width: RING_WIDTH };
    let sides = ring.draw(cell);
    for body in &bodies {
        let track = body.below.tracks[rail];
        cell.add(Layer::Met2, Rect::at(sides.left.x0, track.y0, track.x0 + 2 * GRID, track.y1));
        route::via1(cell, sides.left.centre().x, track.centre().y);
    }
    Rows { rows: bodies, ring: sides }
}

fn shift(body: RowBody, dy: i64) -> RowBody {
    let move_channel = |c: Channel| Channel {
        tracks: c.tracks.into_iter().map(|(n, r)| (n, r.translate(0, dy))).collect(),
        far: c.far + dy,
    };
    RowBody {
        buses: body.buses.into_iter().map(|(n, r)| (n, r.translate(0, dy))).collect(),
        below: move_channel(body.below),
        above: body.above.map(move_channel),
    }
}

/// Draws rows of items, each left to right, the first at the bottom, all in one ring of the first item's
/// polarity, and carries each row's rail track out to the ring. Unlike `draw_rows`, nets that several rows share
/// are left for the caller to join, and items may differ in length and gate count; every item of a row must have
/// the same width, polarity and threshold flavour.
pub fn draw_block(cell: &mut Cell, rows: &[Vec<Item>], rail: &str, reach: &BTreeMap<String, i64>) -> Rows {
    let mut bodies = Vec::new();
    let mut previous_top: Option<i64> = None;
    for items in rows {
        let slots: Vec<Slot> = items.iter().map(|i| i.slot.clone()).collect();
        let (drops, gates) = row_nets(&slots, rail);
        let row_reach: BTreeMap<String, i64> =
            reach.iter().filter(|(n, _)| drops.contains(*n) || gates.contains(*n)).map(|(n, x)| (n.clone(), *x)).collect();
        let gate_reached = gates.iter().any(|g| reach.contains_key(g));
        let mut scratch = Cell::new("row");
        let body = draw_items(&mut scratch, items, rail, &row_reach, gate_reached);
        let b = scratch.bbox().expect("row has shapes");
        let offset = previous_top.map_or(0, |top| top + ROW_GAP - b.y0);
        previous_top = Some(offset + b.y1);
        for shape in scratch.shapes {
            cell.add(shape.layer, shape.rect.translate(0, offset));
        }
        cell.devices.extend(scratch.devices);
        bodies.push(shift(body, offset));
    }
    let polarity = rows.iter().flatten().next().expect("one item or more").unit.polarity;
    let contents = cell.bbox().expect("cell has shapes");
    let ring = Ring { kind: ring_kind(polarity), inner: contents.grow(RING_CLEARANCE), width: RING_WIDTH };
    let sides = ring.draw(cell);
    for body in &bodies {
        if let Some(track) = body.below.tracks.get(rail) {
            cell.add(Layer::Met2, Rect::at(sides.left.x0, track.y0, track.x0 + 2 * GRID, track.y1));
            route::via1(cell, sides.left.centre().x, track.centre().y);
        }
    }
    Rows { rows: bodies, ring: sides }
}

/// One row's items (units or stacks), each a unit gap right of the last, gate buses and channels, with its diffusion's bottom at y = 0. `gate_reached` is true when
/// the caller asks a gate net's track to reach out, which needs the channel above even for one gate net.
fn draw_items(cell: &mut Cell, items: &[Item], rail: &str, reach: &BTreeMap<String, i64>, gate_reached: bool) -> RowBody {
    let unit = items.first().expect("one item or more").unit;
    assert!(
        items.iter().all(|i| i.unit.w == unit.w && i.unit.polarity == unit.polarity && i.unit.vt == unit.vt),
        "the items of a row share width, polarity and flavour"
    );
    let slots: Vec<Slot> = items.iter().map(|i| i.slot.clone()).collect();
    let slots = slots.as_slice();

    // items, and one implant over the row
    let mut x = 0;
    let placed: Vec<Placed> = items
        .iter()
        .map(|item| {
            let s = &item.slot;
            let nets = Nets { drain: &s.drain, gate: &s.gate, source: &s.source, body: rail };
            let p = if item.gates == 1 { item.unit.draw(cell, &s.name, &nets, x, 0) } else { item.unit.draw_stack(cell, &s.name, item.gates, &nets, x, 0) };
            x += item.width() + unit_gap();
            p
        })
        .collect();
    let span = placed.iter().map(|p| p.diff).reduce(|a, b| a.union(&b)).expect("row has units");
    let (implant, enclosure) = unit.polarity.implant();
    cell.add(implant, span.grow(enclosure));

    // Neighbours' own lvtn would leave gaps under lvtn.2, so one lvtn spans the row.
    if let Some(lvtn) = unit.lvtn(span) {
        cell.add(Layer::Lvtn, lvtn);
    }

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
    let below = route::channel_reaching(cell, &drops, reach, -POLY_ENDCAP.value - 2 * route::track_pitch(), Side::Below);

    // with several gate nets, or one that must reach out, every bus rises to its net's track above
    let above = if gate_nets.len() > 1 || gate_reached {
        let stub = MCON.value + 2 * MET1_ENCLOSE_MCON_ONE_WAY.value;
        let rises: Vec<Drop> = runs
            .iter()
            .filter(|(n, _)| !n.is_empty())
            .map(|(n, bus)| {
                let x0 = snap_down(bus.centre().x) - stub / 2;
                Drop { net: n.clone(), strap: Rect::at(x0, bus.y0, x0 + stub, bus.y1) }
            })
            .collect();
        let edge = items.iter().map(|i| i.unit.top()).max().expect("one item or more") + 2 * route::track_pitch();
        Some(route::channel_reaching(cell, &rises, reach, edge, Side::Above))
    } else {
        None
    };
    let buses = runs
        .iter()
        .filter(|(n, _)| !n.is_empty() && runs.iter().filter(|(m, _)| m == n).count() == 1)
        .map(|(n, b)| (n.clone(), *b))
        .collect();

    RowBody { buses, below, above }
}
