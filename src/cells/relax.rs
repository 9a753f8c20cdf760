//! The relaxation oscillator `furl_relax_osc`, drawn whole. Its 48 units stand in four rows, one for each
//! unit, every row in its own guard ring with its units' right ends lined up. One met3 column a net crosses
//! the rows near the net's units and lands on the rows' met2 tracks. The units that the switches share a net
//! with stand at the right ends of the mirror rows, under the switch rows, so that the starved nodes carry
//! little wiring. The timing MiM sits right of the rows, and the pins leave through the bottom and top edges.

use crate::cell::Cell;
use crate::error::{Error, Result};
use crate::geom::{snap_down, Rect};
use crate::prim::mim::{self, Mim};
use crate::prim::mos::{MosUnit, Polarity, Vt};
use crate::prim::route;
use crate::prim::row::{self, Row, Slot};
use crate::tech::Kit;
use crate::tech::Layer;
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Ports in the subcircuit's order.
pub const PORTS: [&str; 4] = ["ibias", "clk", "vdd", "vss"];

/// The pins, in the port order.
pub const PINS: [(&str, &str, &str); 4] = [
    ("ibias", "input", "bias current into the nfet mirror's diode, 10 nA"),
    ("clk", "output", "square wave near 10 kHz, full swing"),
    ("vdd", "supply", "1.62 to 1.98 V"),
    ("vss", "ground", "substrate rings, the mirrors' return and the timing MiM's bottom plate"),
];

/// Nets that run between rows, or out to a pin. Each has one met3 column.
pub const COLUMNS: [&str; 23] = [
    "ramp", "ibias", "pbias", "trip", "fire", "hyst", "buffer_down", "clk_down", "copy", "master", "master_b", "slave",
    "slave_b", "buffer", "clk", "master_up", "master_b_up", "slave_up", "slave_b_up", "buffer_up", "clk_up", "vdd",
    "vss",
];

/// Pins taken out through the bottom edge; the others leave through the top.
const BOTTOM_PINS: [&str; 2] = ["ibias", "vss"];

/// Pitch of the columns, and the least distance from the rows' right end to the first column right of them.
pub const COLUMN_PITCH: i64 = 1000;
pub const COLUMN_MARGIN: i64 = 1000;

/// Between the drawn extents of neighbouring rings and of the MiM. Two n-well rings need 1.27 um.
pub const BLOCK_GAP: i64 = 1500;

/// Width of the met4 route from the MiM's top plate to the `ramp` column.
pub const RAMP_ROUTE: i64 = 600;

/// A checked description.
#[derive(Debug, Clone, PartialEq)]
pub struct Relax {
    pub name: String,
    /// units of the nfet and pfet mirrors
    pub mirror_n: MosUnit,
    pub mirror_p: MosUnit,
    /// units of the nfet and pfet switches
    pub switch_n: MosUnit,
    pub switch_p: MosUnit,
    /// side of the square MiM unit, nm
    pub mim_side: i64,
}

/// One row of the cell: its unit, its rail and its slots between two dummies.
#[derive(Debug, Clone)]
pub struct Block {
    pub name: &'static str,
    pub unit: MosUnit,
    pub rail: &'static str,
    pub slots: Vec<Slot>,
}

impl Block {
    fn new(name: &'static str, unit: MosUnit, devices: &[(&str, &str, &str, &str)]) -> Block {
        let rail = crate::prim::body_net(unit.polarity);
        let mut slots = vec![Slot::dummy(&format!("{name}_dummy_left"), rail)];
        slots.extend(devices.iter().map(|&(device, drain, gate, source)| Slot::new(device, drain, gate, source)));
        slots.push(Slot::dummy(&format!("{name}_dummy_right"), rail));
        Block { name, unit, rail, slots }
    }

    pub fn pitch(&self) -> i64 {
        self.unit.width() + row::unit_gap()
    }

    /// Right end of the last unit, in the row's own frame.
    pub fn right(&self) -> i64 {
        (self.slots.len() as i64 - 1) * self.pitch() + self.unit.width()
    }

    fn nets(&self) -> BTreeSet<&str> {
        self.slots.iter().flat_map(|s| [s.drain.as_str(), s.gate.as_str(), s.source.as_str()]).collect()
    }
}

impl Relax {
    /// The four rows from the bottom: nfet mirror, nfet switches, pfet switches, pfet mirror. Devices are
    /// named and connected as in the schematic study (drain, gate, source).
    pub fn blocks(&self) -> [Block; 4] {
        let mirror_n = Block::new(
            "nmirror",
            self.mirror_n,
            &[
                ("bias_n", "ibias", "ibias", "vss"),
                ("bias_sink", "pbias", "ibias", "vss"),
                ("clk_sink1", "clk_down", "ibias", "vss"),
                ("clk_sink2", "clk_down", "ibias", "vss"),
                ("buffer_sink", "buffer_down", "ibias", "vss"),
                ("fire_load", "fire", "ibias", "vss"),
                ("trip_in", "trip", "ramp", "vss"),
                ("hyst_in", "hyst", "ramp", "vss"),
            ],
        );
        let switch_n = Block::new(
            "nswitch",
            self.switch_n,
            &[
                ("clk_push", "clk", "buffer", "clk_down"),
                ("slave_enable", "slave", "copy", "slave_write"),
                ("slave_b_enable", "slave_b", "copy", "slave_b_write"),
                ("master_b_hold", "master_b", "master", "vss"),
                ("slave_b_data", "slave_b_write", "master", "vss"),
                ("slave_data", "slave_write", "master_b", "vss"),
                ("master_hold", "master", "master_b", "vss"),
                ("master_b_data", "master_b_write", "slave_b", "vss"),
                ("slave_hold", "slave", "slave_b", "vss"),
                ("buffer_push", "buffer", "slave", "buffer_down"),
                ("slave_b_hold", "slave_b", "slave", "vss"),
                ("master_data", "master_write", "slave", "vss"),
                ("master_enable", "master", "fire", "master_write"),
                ("master_b_enable", "master_b", "fire", "master_b_write"),
                ("copy_in", "copy", "fire", "vss"),
                ("hyst_switch", "trip", "fire", "hyst"),
                ("discharge", "ramp", "fire", "vss"),
            ],
        );
        let switch_p = Block::new(
            "pswitch",
            self.switch_p,
            &[
                ("master_pull", "master", "master_b", "master_up"),
                ("master_b_pull", "master_b", "master", "master_b_up"),
                ("slave_pull", "slave", "slave_b", "slave_up"),
                ("slave_b_pull", "slave_b", "slave", "slave_b_up"),
                ("buffer_pull", "buffer", "slave", "buffer_up"),
                ("clk_pull", "clk", "buffer", "clk_up"),
                ("fire_in", "fire", "trip", "vdd"),
            ],
        );
        let mirror_p = Block::new(
            "pmirror",
            self.mirror_p,
            &[
                ("bias_p", "pbias", "pbias", "vdd"),
                ("clk_load1", "clk_up", "pbias", "vdd"),
                ("clk_load2", "clk_up", "pbias", "vdd"),
                ("buffer_load", "buffer_up", "pbias", "vdd"),
                ("slave_b_load", "slave_b_up", "pbias", "vdd"),
                ("slave_load", "slave_up", "pbias", "vdd"),
                ("master_b_load1", "master_b_up", "pbias", "vdd"),
                ("master_b_load2", "master_b_up", "pbias", "vdd"),
                ("master_load1", "master_up", "pbias", "vdd"),
                ("master_load2", "master_up", "pbias", "vdd"),
                ("copy_load1", "copy1", "pbias", "vdd"),
                ("copy_load2", "copy2", "pbias", "copy1"),
                ("copy_load3", "copy3", "pbias", "copy2"),
                ("copy_load4", "copy", "pbias", "copy3"),
                ("trip_load", "trip", "pbias", "vdd"),
                ("charge", "ramp", "pbias", "vdd"),
            ],
        );
        [mirror_n, switch_n, switch_p, mirror_p]
    }

    pub fn mim(&self) -> Mim {
        Mim { w: self.mim_side, l: self.mim_side, rows: 1, columns: 1 }
    }

    /// The whole cell: shapes, pins and devices.
    pub fn layout(&self) -> Cell {
        let mut cell = Cell::new(self.name.clone());
        let blocks = self.blocks();
        let x_right = blocks.iter().map(Block::right).max().expect("four rows");
        let columns = columns(&blocks, x_right);

        // rows, each drawn in its own frame with its tracks reaching their columns
        let mut rows: Vec<(Cell, Row, i64)> = Vec::new();
        for block in &blocks {
            let dx = x_right - block.right();
            let nets = block.nets();
            let reach: BTreeMap<String, i64> =
                columns.iter().filter(|(n, _)| nets.contains(**n)).map(|(n, x)| (n.to_string(), x - dx)).collect();
            let mut part = Cell::new(block.name);
            let row = row::draw(&mut part, &block.unit, &block.slots, block.rail, &reach);
            rows.push((part, row, dx));
        }

        // stacked upwards; the pfet mirror, the last row, also clears the MiM, which stands right of the others
        let mut placed: Vec<(Row, i64, i64, Rect)> = Vec::new();
        let mut next_y = 0;
        let mut mim_at = None;
        let mim_cell = {
            let mut c = self.mim().build("timing");
            c.flip_x();
            c
        };
        for (i, (part, row, dx)) in rows.into_iter().enumerate() {
            let b = part.bbox().expect("row has shapes");
            if i == 3 {
                let lower = placed.iter().map(|p| p.3).reduce(|a, b| a.union(&b)).expect("three rows below");
                let (mim_w, mim_h) = self.mim().size();
                let at = (lower.x1 + BLOCK_GAP, lower.y0);
                mim_at = Some(Rect::at(at.0, at.1, at.0 + mim_w, at.1 + mim_h));
                next_y = next_y.max(at.1 + mim_h + BLOCK_GAP);
            }
            let dy = next_y - b.y0;
            cell.place(&part, dx, dy, "", |n| n.to_string());
            let extent = b.translate(dx, dy);
            next_y = extent.y1 + BLOCK_GAP;
            placed.push((row, dx, dy, extent));
        }
        let mim_box = mim_at.expect("MiM placed");
        cell.place(&mim_cell, mim_box.x0, mim_box.y0, "", |n| if n == mim::TOP { "ramp".into() } else { "vss".into() });
        if let Some(device) = cell.devices.last_mut() {
            device.name = "timing".into();
        }

        // landings of every column on its net's tracks
        let mut landings: BTreeMap<&str, Vec<i64>> = BTreeMap::new();
        for (row, _, dy, _) in &placed {
            for channel in std::iter::once(&row.below).chain(row.above.as_ref()) {
                for (net, track) in &channel.tracks {
                    if let Some(net) = COLUMNS.iter().find(|c| **c == net) {
                        landings.entry(net).or_default().push(track.centre().y + dy);
                    }
                }
            }
        }
        for (net, ys) in &landings {
            for &y in ys {
                route::via2(&mut cell, columns[net], y);
            }
        }
        let (x_ramp, x_vss) = (columns["ramp"], columns["vss"]);

        // MiM top plate to the ramp column on met4, its bottom plate to the vss column on met3
        let strap = mim_cell.pin_rect(mim::TOP, Layer::Met4).expect("MiM top pin").translate(mim_box.x0, mim_box.y0);
        let y_top = strap.centre().y;
        let half4 = RAMP_ROUTE / 2;
        cell.add(Layer::Met4, Rect::at(x_ramp - half4, y_top - half4, strap.x1, y_top + half4));
        route::via3(&mut cell, x_ramp, y_top);
        landings.get_mut("ramp").expect("ramp lands").push(y_top);
        let half3 = route::via2_pads().1 .0 / 2;
        let y_bot = mim_box.y0 + mim::fence_width() / 2;
        cell.add(Layer::Met3, Rect::at(x_vss - half3, y_bot - half3, mim_box.x0 + mim::fence_width(), y_bot + half3));
        landings.get_mut("vss").expect("vss lands").push(y_bot);

        // columns; a pin column runs on to a via3 just clear of its pin's stub, where its met4 run to the edge leaves
        let pins = super::columns_and_pins(&mut cell, &columns, &landings, &PORTS, &BOTTOM_PINS);

        super::finish_pins(&mut cell, &PORTS, &pins, &PINS);
        cell
    }

    /// The schematic: the devices that the layout draws, dummies included, one line each.
    pub fn netlist(&self) -> String {
        crate::write::spice::subcircuit(&self.layout())
    }
}

/// Columns right of the rows, left to right: `ramp` between two quiet rails, and `vss` last, where the MiM's
/// bottom plate joins it.
pub const RIGHT_COLUMNS: [&str; 3] = ["ramp", "vdd", "vss"];

/// The x of every column. Each other net's column goes as near as it can to the mean x of the net's units in
/// the switch rows, or of all its units where the switches have none, with the columns a pitch apart. The long
/// tracks therefore run in the mirror rows, whose nets are mostly quiet.
pub fn columns(blocks: &[Block], x_right: i64) -> BTreeMap<&'static str, i64> {
    let centres = |rows: &[Block], net: &str| -> Vec<f64> {
        rows.iter()
            .flat_map(|b| {
                let dx = x_right - b.right();
                b.slots
                    .iter()
                    .enumerate()
                    .filter(|(_, s)| !s.dummy && [&s.drain, &s.gate, &s.source].iter().any(|n| *n == net))
                    .map(move |(i, _)| (dx + i as i64 * b.pitch() + b.unit.width() / 2) as f64)
                    .collect::<Vec<f64>>()
            })
            .collect()
    };
    let mut wanted: Vec<(f64, &'static str)> = COLUMNS
        .iter()
        .filter(|n| !RIGHT_COLUMNS.contains(n))
        .map(|&net| {
            let switches = centres(&blocks[1..3], net);
            let xs = if switches.is_empty() { centres(blocks, net) } else { switches };
            (xs.iter().sum::<f64>() / xs.len() as f64, net)
        })
        .collect();
    wanted.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.cmp(b.1)));

    // least squares under the pitch: fit a non-decreasing run to x - k pitch by pooling neighbours
    let pitch = COLUMN_PITCH as f64;
    let mut pools: Vec<(f64, usize)> = Vec::new();
    for (k, (x, _)) in wanted.iter().enumerate() {
        pools.push((x - k as f64 * pitch, 1));
        while pools.len() > 1 && pools[pools.len() - 2].0 > pools[pools.len() - 1].0 {
            let (b, nb) = pools.pop().expect("two pools");
            let (a, na) = pools.pop().expect("two pools");
            pools.push(((a * na as f64 + b * nb as f64) / (na + nb) as f64, na + nb));
        }
    }
    let fitted = pools.iter().flat_map(|&(value, n)| std::iter::repeat(value).take(n));
    let mut placed = BTreeMap::new();
    let mut last = i64::MIN;
    for (k, ((_, net), z)) in wanted.iter().zip(fitted).enumerate() {
        let x = snap_down((z + k as f64 * pitch) as i64).max(last.saturating_add(COLUMN_PITCH));
        placed.insert(*net, x);
        last = x;
    }
    let first = (x_right + COLUMN_MARGIN).max(last.saturating_add(COLUMN_PITCH));
    for (k, net) in RIGHT_COLUMNS.iter().enumerate() {
        placed.insert(*net, first + k as i64 * COLUMN_PITCH);
    }
    placed
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct FileEntry {
    kit: String,
    relax: RelaxEntry,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct RelaxEntry {
    name: String,
    mirror_n: UnitEntry,
    mirror_p: UnitEntry,
    switch_n: UnitEntry,
    switch_p: UnitEntry,
    mim_side: f64,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct UnitEntry {
    w: f64,
    l: f64,
}

/// True when a description holds the oscillator.
pub fn is_relax(text: &str) -> bool {
    text.parse::<toml::Table>().map(|t| t.contains_key("relax")).unwrap_or(false)
}

/// Reads and checks an oscillator description; `file` names it in messages.
pub fn parse(file: &str, text: &str) -> Result<Relax> {
    let entry: FileEntry = crate::error::from_toml(file, text)?;
    let kit = Kit::open(&entry.kit).map_err(|e| Error::new(format!("{file}: kit"), e.message))?;
    let r = &entry.relax;
    crate::design::check_name(&format!("{file}: relax.name"), &r.name)?;
    let unit = |key: &str, polarity: Polarity, u: &UnitEntry| {
        crate::design::unit(&format!("{file}: relax.{key}."), polarity, Vt::Standard, Some(u.w), Some(u.l), None, &kit)
    };
    Ok(Relax {
        name: r.name.clone(),
        mirror_n: unit("mirror_n", Polarity::N, &r.mirror_n)?,
        mirror_p: unit("mirror_p", Polarity::P, &r.mirror_p)?,
        switch_n: unit("switch_n", Polarity::N, &r.switch_n)?,
        switch_p: unit("switch_p", Polarity::P, &r.switch_p)?,
        mim_side: crate::design::mim_side(&format!("{file}: relax.mim_side"), r.mim_side)?,
    })
}

pub fn load(path: &Path) -> Result<Relax> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(&file, format!("can't read: {e}")))?;
    parse(&file, &text)
}
