//! Bult divider: an R-2R ladder of identical units with every gate on the dump node. The bias enters
//! the dump node, which every 2R branch drains into, and returns to vss through the ladder; the two
//! last 2R branches each carry 1/(2^N - 2) of it in the ideal model and go out on outa and outb.
//!
//! The units stand in ladder order, the four units of the two last branches interleaved (a b b a), with a
//! dummy at each end, inside a substrate ring tied to vss. A long ladder folds into several rows, each
//! with its own dummies, every other row running back so that the fold nets stay short.

use crate::cell::{Cell, PinUse};
use crate::geom::snap_down;
use crate::prim::mos::MosUnit;
use crate::prim::row::{self, Slot};
use crate::tech::Layer;

/// The dump node is the bias pin.
pub const DUMP: &str = "ibias";

pub const MIN_STAGES: u32 = 2;
pub const MAX_STAGES: u32 = 16;

/// Distance between the ends of the two output tracks.
pub const OUTPUT_STEP: i64 = 1500;

/// Most rows a ladder folds into.
pub const MAX_ROWS: u32 = 4;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bult {
    pub unit: MosUnit,
    pub stages: u32,
    /// rows the ladder folds into, 1 for a straight row
    pub rows: u32,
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

    /// Where the active units split into rows: after a whole stage, so that one node crosses each fold.
    fn cuts(&self) -> Vec<usize> {
        let total = self.active().len();
        let per_row = total as f64 / self.rows.max(1) as f64;
        (1..self.rows as usize).map(|r| ((r as f64 * per_row / 3.0).round() as usize * 3).min(total - 4)).collect()
    }

    /// True when every row holds at least one stage and the last one the whole a b b a group.
    pub fn folds(&self) -> bool {
        if !(1..=MAX_ROWS).contains(&self.rows) {
            return false;
        }
        let cuts = self.cuts();
        let mut bounds = vec![0];
        bounds.extend(&cuts);
        bounds.push(self.active().len());
        bounds.windows(2).all(|w| w[1] >= w[0] + 3)
    }

    /// The units between the two dummies.
    fn active(&self) -> Vec<Slot> {
        let mut slots = self.slots();
        slots.pop();
        slots.remove(0);
        slots
    }

    /// The rows from the bottom, each between its own dummies. The rows hold near equal counts, the last
    /// one the whole a b b a group, and odd rows run right to left.
    pub fn row_slots(&self) -> Vec<Vec<Slot>> {
        if self.rows <= 1 {
            return vec![self.slots()];
        }
        let active = self.active();
        let total = active.len();
        let cuts = self.cuts();
        let mut rows = Vec::new();
        let mut start = 0;
        for (r, end) in cuts.into_iter().chain([total]).enumerate() {
            let mut units: Vec<Slot> = active[start..end].to_vec();
            if r % 2 == 1 {
                units.reverse();
            }
            let mut row = vec![Slot::dummy(&format!("d{r}l"), "vss")];
            row.extend(units);
            row.push(Slot::dummy(&format!("d{r}r"), "vss"));
            rows.push(row);
            start = end;
        }
        rows
    }

    /// True when the a b b a group, and so both outputs, sits at the left end of the last row.
    pub fn outputs_left(&self) -> bool {
        self.rows > 1 && self.rows % 2 == 0
    }

    /// Where the output tracks reach: past the dummy at the group's end of the last row, outb a step
    /// further out than outa, so that both tracks end clear of the straps and of each other.
    pub fn output_reach(&self) -> [(String, i64); 2] {
        let pitch = self.unit.width() + row::unit_gap();
        let slots = self.row_slots();
        let last = slots.last().expect("one row or more").len() as i64;
        let dummy = if self.outputs_left() { 0 } else { (last - 1) * pitch } + self.unit.width() / 2;
        let step = if self.outputs_left() { -OUTPUT_STEP } else { OUTPUT_STEP };
        [("outa".to_string(), snap_down(dummy)), ("outb".to_string(), snap_down(dummy + step))]
    }

    pub fn build(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name);
        let reach = self.output_reach().into_iter().collect();
        let rows = row::draw_rows(&mut cell, &self.unit, &self.row_slots(), "vss", &reach);
        let last = rows.rows.last().expect("one row or more");
        cell.pin("ibias", Layer::Met1, rows.rows[0].buses[DUMP], PinUse::Signal);
        cell.pin("outa", Layer::Met2, last.below.tracks["outa"], PinUse::Signal);
        cell.pin("outb", Layer::Met2, last.below.tracks["outb"], PinUse::Signal);
        cell.pin("vss", Layer::Met1, rows.ring.bottom, PinUse::Ground);
        cell.normalise();
        cell
    }
}
