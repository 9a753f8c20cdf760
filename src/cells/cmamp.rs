//! The common-mode op-amp `furl_cm_opamp`, drawn whole. A telescopic OTA in weak inversion: an lvt nfet pair on
//! a tail copied from `ibias`, lvt nfet cascodes, and lvt pfet strings under lvt pfet cascodes as the load. A
//! copy of the load current through a long pfet string into an nfet diode on the tail gives the nfet cascodes
//! their gate. The output `vcm` carries the compensation MiM in series with a triode nfet.
//!
//! The NMOS rows stand in substrate rings at the bottom left, two rows at most a ring so that every diffusion
//! is within the latch-up distance of a tap, the MiM to their right, and the PMOS rows in n-well rings above.
//! Nets between the blocks run on met3 columns right of the rows.

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::Rect;
use crate::prim::mim::{self, Mim};
use crate::prim::mos::{MosUnit, Polarity, Vt};
use crate::prim::route;
use crate::prim::row::{self, Item, Slot};
use crate::tech::Kit;
use crate::tech::Layer;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

/// Ports in the subcircuit's order.
pub const PORTS: [&str; 6] = ["inp", "inn", "vcm", "ibias", "vdd", "vss"];

/// The pins, in the port order.
pub const PINS: [(&str, &str, &str); 6] = [
    ("inp", "input", "non-inverting input, vref from the PTAT reference"),
    ("inn", "input", "inverting input, the replica follower's source"),
    ("vcm", "output", "gate line of the followers"),
    ("ibias", "input", "bias current into the nfet diode, 10 nA"),
    ("vdd", "supply", "1.62 to 1.98 V"),
    ("vss", "ground", "substrate ring, the nfet sources and the tail"),
];

/// Nets on the met3 columns right of the rows, left to right. `vcm` is last, nearest the MiM, whose bottom plate
/// reaches it on met3 without crossing another column. The rails' columns join the blocks' rings, and no two pins
/// of one edge have neighbouring columns.
pub const ZONE: [&str; 14] = ["vss", "z", "ibias", "tail", "inp", "xl", "cn", "inn", "xr", "c3", "c4", "vdd", "g", "vcm"];

/// Pins taken out through the bottom edge; the others leave through the top.
const BOTTOM_PINS: [&str; 4] = ["inp", "inn", "ibias", "vss"];

/// Pitch of the columns and the gap from the last item of the widest row to the first.
pub const COLUMN_PITCH: i64 = 1000;
pub const COLUMN_MARGIN: i64 = 1500;

/// Between the drawn extents of neighbouring blocks. Two n-well rings need 1.27 um.
pub const BLOCK_GAP: i64 = 1500;

/// Width of the met4 run from the MiM's top plate to its column.
pub const TOP_RUN: i64 = 600;

/// Most items in one row of bias units; more go on to another row.
pub const ROW_ITEMS: usize = 7;

/// A checked description.
#[derive(Debug, Clone, PartialEq)]
pub struct CmAmp {
    pub name: String,
    /// nfet units of the bias diode, the tail and the triode in series with the MiM, all gated by `ibias`
    pub bias: MosUnit,
    pub diode_units: u32,
    pub tail_units: u32,
    pub zero_units: u32,
    /// lvt nfet units of each side of the pair, and of each side's cascode
    pub pair: MosUnit,
    pub pair_units: u32,
    pub cascode: MosUnit,
    pub cascode_units: u32,
    /// lvt pfet gates in series in each load string, and lvt pfet cascode units of each side
    pub load: MosUnit,
    pub load_gates: u32,
    pub load_cascode: MosUnit,
    pub load_cascode_units: u32,
    /// the cascode bias: an lvt pfet string from the load's gate line into an nfet diode on the tail
    pub sense: MosUnit,
    pub sense_gates: u32,
    pub sense_diode: MosUnit,
    /// side and count of the square MiM units in series with the triode
    pub comp_side: i64,
    pub comp_units: u32,
}

fn slot(name: &str, drain: &str, gate: &str, source: &str) -> Slot {
    Slot::new(name, drain, gate, source)
}

/// A B B A order over `2 n` places: true where side A stands.
fn side_a(k: u32) -> bool {
    [0, 3].contains(&(k % 4))
}

impl CmAmp {
    /// The NMOS rows from the bottom: the bias units (diode and tail interleaved, then the triode), the pair and
    /// the cascodes in A B B A order, and the cascode bias diode, every row between dummies.
    pub fn nmos_rows(&self) -> Vec<Vec<Item>> {
        let mut bias = Vec::new();
        let (mut diode, mut tail) = (0, 0);
        while diode < self.diode_units || tail < self.tail_units {
            // the one further behind its share goes next
            let take_tail = diode >= self.diode_units || (tail < self.tail_units && tail * self.diode_units <= diode * self.tail_units);
            if take_tail {
                bias.push(Item::new(slot(&format!("tail_{tail}"), "tail", "ibias", "vss"), self.bias, 1));
                tail += 1;
            } else {
                bias.push(Item::new(slot(&format!("bias_{diode}"), "ibias", "ibias", "vss"), self.bias, 1));
                diode += 1;
            }
        }
        for k in 0..self.zero_units {
            bias.push(Item::new(slot(&format!("zero_{k}"), "z", "ibias", "vss"), self.bias, 1));
        }

        let mut rows: Vec<Vec<Item>> = Vec::new();
        for (k, chunk) in bias.chunks(ROW_ITEMS).enumerate() {
            rows.push(self.between_dummies(&format!("bias{k}"), self.bias, chunk.to_vec()));
        }
        let pair = (0..2 * self.pair_units)
            .map(|k| {
                let (side, drain, gate) = if side_a(k) { (1, "xl", "inp") } else { (2, "xr", "inn") };
                Item::new(slot(&format!("mn{side}_{}", k / 2), drain, gate, "tail"), self.pair, 1)
            })
            .collect();
        rows.push(self.between_dummies("pair", self.pair, pair));
        let cascode = (0..2 * self.cascode_units)
            .map(|k| {
                let (side, drain, source) = if side_a(k) { (1, "g", "xl") } else { (2, "vcm", "xr") };
                Item::new(slot(&format!("mnc{side}_{}", k / 2), drain, "cn", source), self.cascode, 1)
            })
            .collect();
        rows.push(self.between_dummies("cascode", self.cascode, cascode));
        let diode = vec![Item::new(slot("sense_diode", "cn", "cn", "tail"), self.sense_diode, 1)];
        rows.push(self.between_dummies("sense_diode", self.sense_diode, diode));
        rows
    }

    fn between_dummies(&self, name: &str, unit: MosUnit, items: Vec<Item>) -> Vec<Item> {
        let rail = crate::prim::body_net(unit.polarity);
        let mut row = vec![Item::new(Slot::dummy(&format!("{name}_dummy_left"), rail), unit, 1)];
        row.extend(items);
        row.push(Item::new(Slot::dummy(&format!("{name}_dummy_right"), rail), unit, 1));
        row
    }

    /// The PMOS rows from the bottom: the cascodes of both sides in A B B A order, the two load strings, and the
    /// sense string. The strings have no dummies.
    pub fn pmos_rows(&self) -> Vec<Vec<Item>> {
        let cascodes = (0..2 * self.load_cascode_units)
            .map(|k| {
                let (side, drain, source) = if side_a(k) { (3, "g", "c3") } else { (4, "vcm", "c4") };
                Item::new(slot(&format!("mpc{side}_{}", k / 2), drain, "g", source), self.load_cascode, 1)
            })
            .collect();
        vec![
            cascodes,
            vec![Item::new(slot("mp3", "c3", "g", "vdd"), self.load, self.load_gates)],
            vec![Item::new(slot("mp4", "c4", "g", "vdd"), self.load, self.load_gates)],
            vec![Item::new(slot("sense", "cn", "g", "vdd"), self.sense, self.sense_gates)],
        ]
    }

    pub fn mim(&self) -> Mim {
        Mim { w: self.comp_side, l: self.comp_side, rows: self.comp_units, columns: 1 }
    }

    /// Right end of the widest row of both blocks, in the rows' own frame.
    fn rows_right(&self) -> i64 {
        self.nmos_rows().iter().chain(self.pmos_rows().iter()).map(|r| row::length(r)).max().expect("rows")
    }

    /// The x of every zone column, in the frame that both blocks' rows start from.
    pub fn columns(&self) -> BTreeMap<&'static str, i64> {
        let first = self.rows_right() + COLUMN_MARGIN;
        ZONE.iter().enumerate().map(|(k, net)| (*net, first + k as i64 * COLUMN_PITCH)).collect()
    }

    /// The rows of each ringed block, bottom to top. No diffusion may stand more than 15 um from its ring's tap,
    /// so a block holds at most two rows.
    pub fn blocks(&self) -> (Vec<Vec<Vec<Item>>>, Vec<Vec<Vec<Item>>>) {
        let group = |rows: Vec<Vec<Item>>, sizes: &[usize]| -> Vec<Vec<Vec<Item>>> {
            let mut rows = rows.into_iter();
            sizes.iter().map(|&n| rows.by_ref().take(n).collect::<Vec<_>>()).filter(|b: &Vec<Vec<Item>>| !b.is_empty()).collect()
        };
        let nmos = self.nmos_rows();
        let bias_rows = nmos.len() - 3;
        let mut sizes: Vec<usize> = (0..bias_rows).step_by(2).map(|k| (bias_rows - k).min(2)).collect();
        sizes.extend([1, 2]);
        (group(nmos, &sizes), group(self.pmos_rows(), &[2, 2]))
    }

    /// The whole cell: shapes, pins and devices.
    pub fn layout(&self) -> Cell {
        let mut cell = Cell::new(self.name.clone());
        let columns = self.columns();
        let reach: BTreeMap<String, i64> = columns.iter().map(|(n, x)| (n.to_string(), *x)).collect();
        let (n_blocks, p_blocks) = self.blocks();

        // the nmos blocks stacked from the bottom, drawn in the rows' frame
        let mut placed_rows = Vec::new();
        let mut next_y = 0;
        let mut n_box: Option<Rect> = None;
        for (k, rows) in n_blocks.iter().enumerate() {
            let mut part = Cell::new(format!("nmos{k}"));
            let drawn = row::draw_block(&mut part, rows, "vss", &reach);
            let b = part.bbox().expect("nmos rows");
            let dy = next_y - b.y0;
            cell.place(&part, 0, dy, "", |n| n.to_string());
            next_y = b.y1 + dy + BLOCK_GAP;
            n_box = Some(n_box.map_or(b.translate(0, dy), |a| a.union(&b.translate(0, dy))));
            placed_rows.push((drawn, dy));
        }
        let n_box = n_box.expect("nmos blocks");

        // the MiM right of the nmos blocks, bottoms level
        let mim_cell = {
            let mut c = self.mim().build("comp");
            c.flip_x();
            c
        };
        let m_box = mim_cell.bbox().expect("MiM");
        let mim_at = (n_box.x1 + BLOCK_GAP - m_box.x0, n_box.y0 - m_box.y0);
        cell.place(&mim_cell, mim_at.0, mim_at.1, "", |n| if n == mim::TOP { "z".into() } else { "vcm".into() });
        let count = self.mim().units() as usize;
        let first = cell.devices.len() - count;
        for (k, device) in cell.devices[first..].iter_mut().enumerate() {
            device.name = format!("comp_{k}");
        }

        // the pmos blocks above everything
        let mut next_y = cell.bbox().expect("lower blocks").y1 + BLOCK_GAP;
        for (k, rows) in p_blocks.iter().enumerate() {
            let mut part = Cell::new(format!("pmos{k}"));
            let drawn = row::draw_block(&mut part, rows, "vdd", &reach);
            let b = part.bbox().expect("pmos rows");
            let dy = next_y - b.y0;
            cell.place(&part, 0, dy, "", |n| n.to_string());
            next_y = b.y1 + dy + BLOCK_GAP;
            placed_rows.push((drawn, dy));
        }

        // landings of each zone net on its tracks in every row that holds it
        let mut landings: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
        for (rows, dy) in &placed_rows {
            let dy = *dy;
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

        // MiM top plate to the z column on met4, its bottom plate to the vcm column on met3
        let (_, pad3) = route::via2_pads();
        let half3 = pad3.0 / 2;
        let strap = mim_cell.pin_rect(mim::TOP, Layer::Met4).expect("MiM top pin").translate(mim_at.0, mim_at.1);
        let y_top = strap.centre().y;
        let half4 = TOP_RUN / 2;
        cell.add(Layer::Met4, Rect::at(columns["z"] - half4, y_top - half4, strap.x1, y_top + half4));
        route::via3(&mut cell, columns["z"], y_top);
        landings.entry("z").or_default().push(y_top);
        let mim_box = m_box.translate(mim_at.0, mim_at.1);
        let y_bot = mim_box.y0 + mim::fence_width() / 2;
        cell.add(Layer::Met3, Rect::at(columns["vcm"] - half3, y_bot - half3, mim_box.x0 + mim::fence_width(), y_bot + half3));
        landings.entry("vcm").or_default().push(y_bot);

        // columns; a pin column runs on to a via3 just clear of its pin's stub
        let pins = super::columns_and_pins(&mut cell, &columns, &landings, &PORTS, &BOTTOM_PINS);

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
    cm_opamp: CmAmpEntry,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CmAmpEntry {
    name: String,
    bias: BiasEntry,
    pair: DeviceEntry,
    cascode: DeviceEntry,
    load: DeviceEntry,
    load_cascode: DeviceEntry,
    sense: DeviceEntry,
    sense_diode: DeviceEntry,
    comp: CompEntry,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct BiasEntry {
    w: f64,
    l: f64,
    diode: i64,
    tail: i64,
    zero: i64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct DeviceEntry {
    w: f64,
    l: f64,
    units: Option<i64>,
    gates: Option<i64>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct CompEntry {
    side: f64,
    units: i64,
}

/// True when a description holds the common-mode op-amp.
pub fn is_cmamp(text: &str) -> bool {
    text.parse::<toml::Table>().map(|t| t.contains_key("cm_opamp")).unwrap_or(false)
}

/// Most units in parallel, and most gates in series, of one device of the cell
pub const MAX_UNITS: i64 = 24;
pub const MAX_GATES: i64 = 16;

/// Most MiM units, and the most capacitance that the plan allows on `vcm`, F, at the kit's nominal corner
pub const MAX_COMP_UNITS: i64 = 4;
pub const MAX_COMP: f64 = 5e-12;

/// Reads and checks an op-amp description; `file` names it in messages.
pub fn parse(file: &str, text: &str) -> Result<CmAmp> {
    let entry: FileEntry = crate::error::from_toml(file, text)?;
    let kit = Kit::open(&entry.kit).map_err(|e| Error::new(format!("{file}: kit"), e.message))?;
    let c = &entry.cm_opamp;
    crate::design::check_name(&format!("{file}: cm_opamp.name"), &c.name)?;
    let device = |key: &str, polarity: Polarity, vt: Vt, w: f64, l: f64| {
        crate::design::unit(&format!("{file}: cm_opamp.{key}."), polarity, vt, Some(w), Some(l), None, &kit)
    };
    let count = |field: &str, given: Option<i64>, most: i64, least: i64| -> Result<u32> {
        let field = format!("{file}: cm_opamp.{field}");
        let n = given.ok_or_else(|| Error::new(&field, "missing"))?;
        if !(least..=most).contains(&n) {
            return Err(Error::new(&field, format!("{n} is outside {least} to {most}")));
        }
        Ok(n as u32)
    };
    let only = |key: &str, d: &DeviceEntry, units: bool, gates: bool| -> Result<()> {
        let field = format!("{file}: cm_opamp.{key}");
        if d.units.is_some() && !units {
            return Err(Error::new(format!("{field}.units"), "this device is one unit or one string"));
        }
        if d.gates.is_some() && !gates {
            return Err(Error::new(format!("{field}.gates"), "this device has one gate a unit"));
        }
        Ok(())
    };

    let b = &c.bias;
    let bias = device("bias", Polarity::N, Vt::Standard, b.w, b.l)?;
    let pair = device("pair", Polarity::N, Vt::Low, c.pair.w, c.pair.l)?;
    only("pair", &c.pair, true, false)?;
    let cascode = device("cascode", Polarity::N, Vt::Low, c.cascode.w, c.cascode.l)?;
    only("cascode", &c.cascode, true, false)?;
    let load = device("load", Polarity::P, Vt::Low, c.load.w, c.load.l)?;
    only("load", &c.load, false, true)?;
    let load_cascode = device("load_cascode", Polarity::P, Vt::Low, c.load_cascode.w, c.load_cascode.l)?;
    only("load_cascode", &c.load_cascode, true, false)?;
    let sense = device("sense", Polarity::P, Vt::Low, c.sense.w, c.sense.l)?;
    only("sense", &c.sense, false, true)?;
    let sense_diode = device("sense_diode", Polarity::N, Vt::Standard, c.sense_diode.w, c.sense_diode.l)?;
    only("sense_diode", &c.sense_diode, false, false)?;

    // pairs of ABBA need an even count a side
    let pair_units = count("pair.units", c.pair.units, MAX_UNITS, 1)?;
    let cascode_units = count("cascode.units", c.cascode.units, MAX_UNITS, 1)?;
    let load_cascode_units = count("load_cascode.units", c.load_cascode.units, MAX_UNITS, 1)?;
    for (key, n) in [("pair", pair_units), ("cascode", cascode_units), ("load_cascode", load_cascode_units)] {
        if n % 2 == 1 {
            return Err(Error::new(format!("{file}: cm_opamp.{key}.units"), format!("{n} a side can't stand in A B B A order: give an even count")));
        }
    }
    let load_gates = count("load.gates", c.load.gates, MAX_GATES, 1)?;
    let sense_gates = count("sense.gates", c.sense.gates, MAX_GATES, 1)?;
    let diode_units = count("bias.diode", Some(b.diode), MAX_UNITS, 1)?;
    let tail_units = count("bias.tail", Some(b.tail), MAX_UNITS, 1)?;
    let zero_units = count("bias.zero", Some(b.zero), MAX_UNITS, 1)?;
    let comp_side = crate::design::mim_side(&format!("{file}: cm_opamp.comp.side"), c.comp.side)?;
    let comp_units = count("comp.units", Some(c.comp.units), MAX_COMP_UNITS, 1)?;
    let model = kit.mim_model().map_err(|e| Error::new(format!("{file}: cm_opamp.comp"), e.message))?;
    let side = comp_side as f64 / 1000.0;
    let comp = comp_units as f64 * model.capacitance(side, side);
    if comp > MAX_COMP {
        return Err(Error::new(
            format!("{file}: cm_opamp.comp"),
            format!("{comp_units} units of {} um come to {:.2} pF, over the 5 pF allowed on vcm", crate::geom::um_text(comp_side), comp * 1e12),
        ));
    }
    Ok(CmAmp {
        name: c.name.clone(),
        bias,
        diode_units,
        tail_units,
        zero_units,
        pair,
        pair_units,
        cascode,
        cascode_units,
        load,
        load_gates,
        load_cascode,
        load_cascode_units,
        sense,
        sense_gates,
        sense_diode,
        comp_side,
        comp_units,
    })
}

pub fn load(path: &Path) -> Result<CmAmp> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(&file, format!("can't read: {e}")))?;
    parse(&file, &text)
}
