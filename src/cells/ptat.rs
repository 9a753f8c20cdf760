//! The PTAT current reference `furl_ptat`, drawn whole. A 1:8 pnp pair and a res_xhigh_po serpentine set
//! ΔVbe/R; an NMOS pair with self-biased cascodes holds the two emitters equal, and lvt PMOS strings of gates in
//! series mirror the current into both branches and into `iout`. The start-up compares a long pfet sense against
//! nfet sinks gated by the core's gate line over a diode-connected nfet, and pulls the PMOS gate line down until
//! the sinks win.
//!
//! The NMOS rows stand in one substrate ring at the bottom left, the pnp pair and the serpentine to their right,
//! and the PMOS rows in one n-well ring above. Nets between the blocks run on met3 columns in a zone right of the
//! NMOS rows; the serpentine's top reaches its column on met4.

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::prim::mos::{MosUnit, Polarity, Vt};
use crate::prim::pnp::{self, Order, PnpArray};
use crate::prim::route;
use crate::prim::row::{self, Item, Slot};
use crate::prim::rxhigh::{self, Serpentine};
use crate::tech::Kit;
use crate::tech::Layer;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

/// Ports in the subcircuit's order.
pub const PORTS: [&str; 4] = ["iout", "vref", "vdd", "vss"];

/// The pins, in the port order.
pub const PINS: [(&str, &str, &str); 4] = [
    ("iout", "output", "10 nA at 27 C, sourced, proportional to absolute temperature"),
    ("vref", "output", "emitter of the one-unit pnp, about 0.54 V at 27 C, a gate load only"),
    ("vdd", "supply", "1.62 to 1.98 V"),
    ("vss", "ground", "substrate rings, pnp collectors and bases"),
];

/// Nets on the met3 columns right of the NMOS rows, left to right. `vref` is last, nearest the pnp pair, whose
/// emitter reaches it on met3 without crossing another column.
pub const ZONE: [&str; 10] = ["vss", "d1", "d2", "pg", "ng", "s", "qs", "rt", "iout", "vref"];

/// Pitch of the columns and the gap from the last item of the widest NMOS row to the first.
pub const COLUMN_PITCH: i64 = 1000;
pub const COLUMN_MARGIN: i64 = 1500;

/// Between the drawn extents of neighbouring blocks. Two n-well rings need 1.27 um.
pub const BLOCK_GAP: i64 = 1500;

/// Width of the met4 run from the serpentine to its column.
pub const MET4_RUN: i64 = 400;

/// A checked description.
#[derive(Debug, Clone, PartialEq)]
pub struct Ptat {
    pub name: String,
    /// nfet units of each side of the pair, in parallel
    pub pair: MosUnit,
    pub pair_units: u32,
    /// nfet lvt cascode units of each side, gated by the pair's gate line
    pub pair_cascode: MosUnit,
    pub cascode_units: u32,
    /// pfet lvt gates in series in each mirror string
    pub mirror: MosUnit,
    pub mirror_gates: u32,
    /// pfet lvt cascode of each string, gated by the mirror's gate line
    pub mirror_cascode: MosUnit,
    /// the start-up's pfet sense string, its nfet copies and its switch
    pub sense: MosUnit,
    pub sense_gates: u32,
    pub sink: MosUnit,
    pub sink_units: u32,
    /// the diode-connected nfet under the sinks' sources
    pub sink_diode: MosUnit,
    pub switch: MosUnit,
    /// index into PNP_05V5 of the pair's size
    pub pnp: usize,
    pub resistor: Serpentine,
}

fn slot(name: &str, drain: &str, gate: &str, source: &str) -> Slot {
    Slot::new(name, drain, gate, source)
}

impl Ptat {
    /// The NMOS rows from the bottom: the pair in A B B A order between dummies, then the start-up's sinks, their
    /// diode and the switch; above it, the cascodes in the same order.
    pub fn nmos_rows(&self) -> Vec<Vec<Item>> {
        let pair = |name: &str, drain: &str, source: &str| Item::new(slot(name, drain, "ng", source), self.pair, 1);
        let mut bottom = vec![Item::new(Slot::dummy("pair_dummy_left", "vss"), self.pair, 1)];
        for k in 0..2 * self.pair_units {
            let left = [0, 3].contains(&(k % 4));
            let (side, drain, source) = if left { (1, "d1", "vref") } else { (2, "d2", "rt") };
            bottom.push(pair(&format!("mn{side}_{}", k / 2), drain, source));
        }
        bottom.push(Item::new(Slot::dummy("pair_dummy_right", "vss"), self.pair, 1));
        for k in 0..self.sink_units {
            bottom.push(Item::new(slot(&format!("sink_{k}"), "s", "ng", "qs"), self.sink, 1));
        }
        bottom.push(Item::new(slot("sink_diode", "qs", "qs", "vss"), self.sink_diode, 1));
        bottom.push(Item::new(slot("switch", "pg", "s", "vref"), self.switch, 1));
        bottom.push(Item::new(Slot::dummy("switch_dummy", "vss"), self.switch, 1));

        let mut top = vec![Item::new(Slot::dummy("cascode_dummy_left", "vss"), self.pair_cascode, 1)];
        for k in 0..2 * self.cascode_units {
            let left = [0, 3].contains(&(k % 4));
            let (side, drain, source) = if left { (1, "ng", "d1") } else { (2, "pg", "d2") };
            top.push(Item::new(slot(&format!("mnc{side}_{}", k / 2), drain, "ng", source), self.pair_cascode, 1));
        }
        top.push(Item::new(Slot::dummy("cascode_dummy_right", "vss"), self.pair_cascode, 1));
        vec![bottom, top]
    }

    /// The PMOS rows from the bottom: the sense string, then the four mirror strings, each with its cascode beside
    /// its drain. The output strings take the outer rows, so that both mirror sides share their centroid.
    pub fn pmos_rows(&self) -> Vec<Vec<Item>> {
        let sense = vec![Item::new(slot("sense", "s", "ng", "vdd"), self.sense, self.sense_gates)];
        let branch = |tag: &str, node: &str, out: &str| {
            vec![
                Item::new(slot(&format!("mp{tag}"), node, "pg", "vdd"), self.mirror, self.mirror_gates),
                Item::new(slot(&format!("mpc{tag}"), out, "pg", node), self.mirror_cascode, 1),
            ]
        };
        vec![sense, branch("oa", "yoa", "iout"), branch("1", "y1", "ng"), branch("2", "y2", "pg"), branch("ob", "yob", "iout")]
    }

    pub fn pair_pnp(&self) -> PnpArray {
        PnpArray { size: self.pnp, groups: vec![1, 8], rows: 3, columns: 3, order: Order::Centroid, dummies: false }
    }

    /// Right end of the widest NMOS row, in the rows' own frame.
    fn nmos_right(&self) -> i64 {
        self.nmos_rows().iter().map(|r| row::length(r)).max().expect("two rows")
    }

    /// The x of every zone column, in the frame that both blocks' rows start from.
    pub fn columns(&self) -> BTreeMap<&'static str, i64> {
        let first = self.nmos_right() + COLUMN_MARGIN;
        ZONE.iter().enumerate().map(|(k, net)| (*net, first + k as i64 * COLUMN_PITCH)).collect()
    }

    /// The whole cell: shapes, pins and devices.
    pub fn layout(&self) -> Cell {
        let mut cell = Cell::new(self.name.clone());
        let columns = self.columns();
        let reach: BTreeMap<String, i64> = columns.iter().map(|(n, x)| (n.to_string(), *x)).collect();

        // the two ringed blocks, drawn in the rows' frame
        let mut nmos = Cell::new("nmos");
        let n_rows = row::draw_block(&mut nmos, &self.nmos_rows(), "vss", &reach);
        let mut pmos = Cell::new("pmos");
        let p_rows = row::draw_block(&mut pmos, &self.pmos_rows(), "vdd", &reach);
        let n_box = nmos.bbox().expect("nmos rows");
        cell.place(&nmos, 0, 0, "", |n| n.to_string());

        // the pnp pair and the serpentine, bottoms level with the nmos block's
        let pair = self.pair_pnp().build("pair");
        let serpentine = self.resistor.build("resistor");
        let mut x = n_box.x1 + BLOCK_GAP;
        let mut side = |part: &Cell, nets: &dyn Fn(&str) -> String, prefix: &str, cell: &mut Cell| -> (i64, i64) {
            let b = part.bbox().expect("part has shapes");
            let at = (x - b.x0, n_box.y0 - b.y0);
            cell.place(part, at.0, at.1, prefix, nets);
            x += b.width() + BLOCK_GAP;
            at
        };
        let pair_nets = |n: &str| match n {
            "ea" => "vref".to_string(),
            "eb" => "e8".to_string(),
            _ => "vss".to_string(),
        };
        let pair_at = side(&pair, &pair_nets, "q", &mut cell);
        let resistor_nets = |n: &str| match n {
            rxhigh::A => "e8".to_string(),
            rxhigh::B => "rt".to_string(),
            rxhigh::VSS => "vss".to_string(),
            inner => format!("r_{inner}"),
        };
        let resistor_at = side(&serpentine, &resistor_nets, "", &mut cell);

        let lower = cell.bbox().expect("lower blocks");
        let p_box = pmos.bbox().expect("pmos rows");
        let p_dy = lower.y1 + BLOCK_GAP - p_box.y0;
        cell.place(&pmos, 0, p_dy, "", |n| n.to_string());

        // landings of each zone net on its tracks in every row that holds it
        let mut landings: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
        for (rows, dy) in [(&n_rows, 0), (&p_rows, p_dy)] {
            for body in &rows.rows {
                for channel in std::iter::once(&body.below).chain(body.above.as_ref()) {
                    for (net, track) in &channel.tracks {
                        if let Some(net) = ZONE.iter().find(|z| **z == net) {
                            landings.entry(net).or_default().push(track.centre().y + dy);
                        }
                    }
                }
            }
        }
        for (net, ys) in &landings {
            for &y in ys {
                route::via2(&mut cell, columns[net], y);
            }
        }

        // pair emitters: the one-unit side on met3 to the vref column, the eight-unit side to the serpentine's foot
        let (_, pad3) = route::via2_pads();
        let half3 = pad3.0 / 2;
        let ea = pair.pin_rect("ea", Layer::Met2).expect("pair emitter a").translate(pair_at.0, pair_at.1);
        let y_ea = ea.centre().y;
        route::via2(&mut cell, ea.centre().x, y_ea);
        cell.add(Layer::Met3, Rect::at(columns["vref"] - half3, y_ea - half3, ea.centre().x + half3, y_ea + half3));
        landings.get_mut("vref").expect("vref lands").push(y_ea);
        let eb = pair.pin_rect("eb", Layer::Met2).expect("pair emitter b").translate(pair_at.0, pair_at.1);
        let foot = serpentine.pin_rect(rxhigh::A, Layer::Met1).expect("serpentine a").translate(resistor_at.0, resistor_at.1);
        let y_eb = eb.y0 + half3;
        route::via2(&mut cell, eb.centre().x, y_eb);
        let x_foot = foot.centre().x;
        let y_foot = foot.centre().y;
        route::via1(&mut cell, x_foot, y_foot);
        route::via2(&mut cell, x_foot, y_foot);
        cell.add(Layer::Met3, Rect::at(eb.centre().x - half3, y_eb - half3, x_foot + half3, y_eb + half3));
        cell.add(Layer::Met3, Rect::at(x_foot - half3, y_foot.min(y_eb) - half3, x_foot + half3, y_foot.max(y_eb) + half3));

        // serpentine head to its column on met4, above the lower blocks' metal
        let head = serpentine.pin_rect(rxhigh::B, Layer::Met1).expect("serpentine b").translate(resistor_at.0, resistor_at.1);
        let (px, py) = (head.centre().x, head.centre().y);
        route::via1(&mut cell, px, py);
        route::via2(&mut cell, px, py);
        let y_run = lower.y1 - 4 * MET4_RUN;
        for xx in [px, columns["rt"]] {
            route::via3(&mut cell, xx, y_run);
        }
        cell.add(Layer::Met3, Rect::at(px - half3, py.min(y_run) - half3, px + half3, py.max(y_run) + half3));
        let half4 = MET4_RUN / 2;
        cell.add(Layer::Met4, Rect::at(columns["rt"] - half4, y_run - half4, px + half4, y_run + half4));
        landings.get_mut("rt").expect("rt lands in the nmos rows").push(y_run);

        // substrate: the lower blocks' rings bridged on met1 along their bottoms, and the pnp bases tied down
        let bridge = |cell: &mut Cell, x0: i64, x1: i64| cell.add(Layer::Met1, Rect::at(x0, lower.y0, x1, lower.y0 + row::RING_CLEARANCE));
        let ring_right = n_rows.ring.right.x1;
        bridge(&mut cell, ring_right - 10, pair_at.0 + pair.bbox().expect("pair").x0 + 2 * row::RING_CLEARANCE);
        let b = pair.bbox().expect("pair").translate(pair_at.0, pair_at.1);
        bridge(&mut cell, b.x1 - 2 * row::RING_CLEARANCE, b.x1 + BLOCK_GAP + 2 * row::RING_CLEARANCE);
        let base = pair.pin_rect(pnp::BASE, Layer::Met1).expect("base").translate(pair_at.0, pair_at.1);
        let collector = pair.pin_rect(pnp::COLLECTOR, Layer::Met1).expect("collector").translate(pair_at.0, pair_at.1);
        cell.add(Layer::Met1, Rect::at(base.x0, collector.y0, base.x0 + pnp::BASE_RING_WIDTH, base.y1));

        // columns; a pin column runs on to a via3 just clear of its pin's stub
        let edge = cell.bbox().expect("cell has shapes");
        let mut pins = super::columns_and_pins(&mut cell, &columns, &landings, &PORTS, &["vref", "vss"]);

        // vdd from the pmos ring's top side, through met3 to a pin on the top edge
        let top = p_rows.ring.top.translate(0, p_dy);
        let x_vdd = columns["vref"] + 2 * COLUMN_PITCH;
        let y_ring = top.centre().y;
        route::via1(&mut cell, x_vdd, y_ring);
        route::via2(&mut cell, x_vdd, y_ring);
        let y_pin = edge.y1 - route::PIN_CLEAR;
        cell.add(Layer::Met3, Rect::at(x_vdd - half3, y_pin - half3, x_vdd + half3, y_ring + half3));
        pins.insert("vdd".into(), route::met4_edge_pin(&mut cell, &edge, x_vdd, y_pin));

        super::finish_pins(&mut cell, &PORTS, &pins, &PINS);
        cell
    }

    /// The schematic: the devices that the layout draws, dummies included, one line each.
    pub fn netlist(&self) -> String {
        crate::write::spice::subcircuit(&self.layout())
    }
}


#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct FileEntry {
    kit: String,
    ptat: PtatEntry,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct PtatEntry {
    name: String,
    pair: DeviceEntry,
    pair_cascode: DeviceEntry,
    mirror: DeviceEntry,
    mirror_cascode: DeviceEntry,
    sense: DeviceEntry,
    sink: DeviceEntry,
    sink_diode: DeviceEntry,
    switch: DeviceEntry,
    pnp: String,
    resistor: ResistorEntry,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceEntry {
    w: f64,
    l: f64,
    fingers: Option<i64>,
    units: Option<i64>,
    gates: Option<i64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct ResistorEntry {
    w: f64,
    l: f64,
    segments: i64,
}

/// True when a description holds the PTAT reference.
pub fn is_ptat(text: &str) -> bool {
    text.parse::<toml::Table>().map(|t| t.contains_key("ptat")).unwrap_or(false)
}

/// Most units in parallel, and most gates in series, of one device of the cell
pub const MAX_UNITS: i64 = 8;
pub const MAX_GATES: i64 = 16;

/// Reads and checks a PTAT description; `file` names it in messages.
pub fn parse(file: &str, text: &str) -> Result<Ptat> {
    let entry: FileEntry = crate::error::from_toml(file, text)?;
    let kit = Kit::open(&entry.kit).map_err(|e| Error::new(format!("{file}: kit"), e.message))?;
    let p = &entry.ptat;
    crate::design::check_name(&format!("{file}: ptat.name"), &p.name)?;
    let device = |key: &str, polarity: Polarity, vt: Vt, d: &DeviceEntry| {
        crate::design::unit(&format!("{file}: ptat.{key}."), polarity, vt, Some(d.w), Some(d.l), d.fingers, &kit)
    };
    let count = |key: &str, field: &str, given: Option<i64>, most: i64, least: i64| -> Result<u32> {
        let field = format!("{file}: ptat.{key}.{field}");
        let n = given.ok_or_else(|| Error::new(&field, "missing"))?;
        if !(least..=most).contains(&n) {
            return Err(Error::new(&field, format!("{n} is outside {least} to {most}")));
        }
        Ok(n as u32)
    };
    let only = |key: &str, d: &DeviceEntry, units: bool, gates: bool| -> Result<()> {
        let field = format!("{file}: ptat.{key}");
        if d.units.is_some() && !units {
            return Err(Error::new(format!("{field}.units"), "this device is one unit"));
        }
        if d.gates.is_some() && !gates {
            return Err(Error::new(format!("{field}.gates"), "this device is one gate"));
        }
        if d.fingers.is_some() && gates {
            return Err(Error::new(format!("{field}.fingers"), "a string of gates in series has one finger a gate"));
        }
        Ok(())
    };

    let pair = device("pair", Polarity::N, Vt::Standard, &p.pair)?;
    only("pair", &p.pair, true, false)?;
    let pair_cascode = device("pair_cascode", Polarity::N, Vt::Low, &p.pair_cascode)?;
    only("pair_cascode", &p.pair_cascode, true, false)?;
    let mirror = device("mirror", Polarity::P, Vt::Low, &p.mirror)?;
    only("mirror", &p.mirror, false, true)?;
    let mirror_cascode = device("mirror_cascode", Polarity::P, Vt::Low, &p.mirror_cascode)?;
    only("mirror_cascode", &p.mirror_cascode, false, false)?;
    let sense = device("sense", Polarity::P, Vt::Standard, &p.sense)?;
    only("sense", &p.sense, false, true)?;
    let sink = device("sink", Polarity::N, Vt::Standard, &p.sink)?;
    only("sink", &p.sink, true, false)?;
    let sink_diode = device("sink_diode", Polarity::N, Vt::Standard, &p.sink_diode)?;
    only("sink_diode", &p.sink_diode, false, false)?;
    let switch = device("switch", Polarity::N, Vt::Standard, &p.switch)?;
    only("switch", &p.switch, false, false)?;

    // pairs of ABBA need an even count a side; a row's items share one width
    let pair_units = count("pair", "units", p.pair.units, MAX_UNITS, 1)?;
    let cascode_units = count("pair_cascode", "units", p.pair_cascode.units, MAX_UNITS, 1)?;
    for (key, n) in [("pair", pair_units), ("pair_cascode", cascode_units)] {
        if n % 2 == 1 {
            return Err(Error::new(format!("{file}: ptat.{key}.units"), format!("{n} a side can't stand in A B B A order: give an even count")));
        }
    }
    let mirror_gates = count("mirror", "gates", p.mirror.gates, MAX_GATES, 2)?;
    let sense_gates = count("sense", "gates", p.sense.gates, MAX_GATES, 2)?;
    let sink_units = count("sink", "units", p.sink.units, MAX_UNITS, 1)?;
    for (key, unit, row) in [("sink", sink, pair), ("sink_diode", sink_diode, pair), ("switch", switch, pair), ("mirror_cascode", mirror_cascode, mirror)] {
        if unit.w != row.w {
            return Err(Error::new(
                format!("{file}: ptat.{key}.w"),
                format!("{} um must equal the width of the row it stands in ({} um)", crate::geom::um_text(unit.w), crate::geom::um_text(row.w)),
            ));
        }
    }

    let pnp = crate::design::pnp_size(&format!("{file}: ptat.pnp."), &p.pnp, &kit)?;
    let r = &p.resistor;
    let resistor = crate::design::serpentine_of(&format!("{file}: ptat.resistor."), Some(r.w), Some(r.l), Some(r.segments), &kit)?;
    Ok(Ptat {
        name: p.name.clone(),
        pair,
        pair_units,
        pair_cascode,
        cascode_units,
        mirror,
        mirror_gates,
        mirror_cascode,
        sense,
        sense_gates,
        sink,
        sink_units,
        sink_diode,
        switch,
        pnp,
        resistor,
    })
}

pub fn load(path: &Path) -> Result<Ptat> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(&file, format!("can't read: {e}")))?;
    parse(&file, &text)
}
