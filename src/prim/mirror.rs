//! Series-parallel current mirror. Every branch is built from the unit: a branch of p in parallel and s in
//! series is p strings of s units, so it carries p/s of a unit's current. Branch 0 is the reference, its
//! top drains tied to the common gate `in`; the others go out on `out1`, `out2`, and so on. Series
//! composition is exact for a long-channel device in every region, which is why the ratios hold at
//! picoamperes where sizing by W would not.

use crate::cell::{Cell, PinUse};
use crate::prim::mos::{MosUnit, Polarity};
use crate::prim::row::{self, Slot};
use crate::tech::Layer;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Branch {
    pub parallel: u32,
    pub series: u32,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Order {
    /// branch after branch
    Row,
    /// each branch symmetric about the row's centre
    Centroid,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Mirror {
    pub unit: MosUnit,
    pub branches: Vec<Branch>,
    pub order: Order,
}

pub const GATE: &str = "in";

pub fn rail(polarity: Polarity) -> &'static str {
    crate::prim::body_net(polarity)
}

pub fn output(branch: usize) -> String {
    if branch == 0 {
        GATE.to_string()
    } else {
        format!("out{branch}")
    }
}

impl Mirror {
    /// The units of one branch, source end first in each string.
    fn branch_slots(&self, b: usize) -> Vec<Slot> {
        let branch = self.branches[b];
        let rail = rail(self.unit.polarity);
        let mut slots = Vec::new();
        for k in 0..branch.parallel {
            let node = |j: u32| format!("b{b}p{k}s{j}");
            for j in 0..branch.series {
                let source = if j == 0 { rail.to_string() } else { node(j - 1) };
                let drain = if j + 1 == branch.series { output(b) } else { node(j) };
                slots.push(Slot::new(&format!("m{b}_{k}_{j}"), &drain, GATE, &source));
            }
        }
        slots
    }

    /// Branches whose unit count is odd; a centroid row can centre at most one of them.
    pub fn odd_branches(&self) -> usize {
        self.branches.iter().filter(|b| (b.parallel * b.series) % 2 == 1).count()
    }

    /// The row between its two dummies.
    pub fn slots(&self) -> Vec<Slot> {
        let mut pools: Vec<Vec<Slot>> = (0..self.branches.len()).map(|b| self.branch_slots(b)).collect();
        let total: usize = pools.iter().map(Vec::len).sum();
        let middle: Vec<Slot> = match self.order {
            Order::Row => pools.into_iter().flatten().collect(),
            Order::Centroid => {
                // symmetric pairs from the ends inwards, branch by branch, then the odd unit in the middle
                let mut places: Vec<Option<Slot>> = vec![None; total];
                let (mut left, mut right) = (0, total);
                for pool in &mut pools {
                    pool.reverse();
                }
                while pools.iter().any(|p| p.len() >= 2) {
                    for pool in pools.iter_mut().filter(|p| p.len() >= 2) {
                        right -= 1;
                        places[left] = pool.pop();
                        places[right] = pool.pop();
                        left += 1;
                    }
                }
                for pool in &mut pools {
                    if let Some(unit) = pool.pop() {
                        places[left] = Some(unit);
                        left += 1;
                    }
                }
                places.into_iter().map(|p| p.expect("every place filled")).collect()
            }
        };
        let rail = rail(self.unit.polarity);
        let mut slots = vec![Slot::dummy("dl", rail)];
        slots.extend(middle);
        slots.push(Slot::dummy("dr", rail));
        slots
    }

    pub fn build(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name);
        let rail = rail(self.unit.polarity);
        let row = row::draw(&mut cell, &self.unit, &self.slots(), rail, &Default::default());
        cell.pin(GATE, Layer::Met1, row.buses[GATE], PinUse::Signal);
        for b in 1..self.branches.len() {
            let net = output(b);
            cell.pin(&net, Layer::Met2, row.below.tracks[&net], PinUse::Signal);
        }
        let use_ = if self.unit.polarity == Polarity::N { PinUse::Ground } else { PinUse::Power };
        cell.pin(rail, Layer::Met1, row.ring.bottom, use_);
        cell.normalise();
        cell
    }
}
