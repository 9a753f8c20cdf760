//! pnp_05v5 array: units of one kit size on a grid, each a p+ emitter in its own n-well base with an n+
//! base ring, and a p+ collector grid in the substrate around every unit. The base rings are joined on
//! met1. Each emitter rises to met2, where the units of the first group join a track above their row's
//! centre and the second group a track below it; the tracks meet a spine on the left (first group) or on
//! the right (second group). A dummy unit has its emitter and base tied to the collector on li1.

use crate::cell::{Cell, Device, PinUse};
use crate::geom::{cut_row, Rect};
use crate::prim::ring::{Ring, RingKind, RingSides};
use crate::prim::route::{self, track_pitch, via_pad};
use crate::tech::sky130::*;
use crate::tech::Layer;

pub const BASE: &str = "b";
pub const COLLECTOR: &str = "c";

/// Most rows, and most columns, of units that carry current
pub const MAX_COUNT: u32 = 8;

/// Width of the base ring and of the collector strips.
pub const BASE_RING_WIDTH: i64 = 410;
pub const COLLECTOR_WIDTH: i64 = 500;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Order {
    /// the first group, then the second, row by row
    Row,
    /// every group symmetric about the array's centre
    Centroid,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PnpArray {
    /// index into PNP_05V5
    pub size: usize,
    /// units of each group, one or two groups
    pub groups: Vec<u32>,
    pub rows: u32,
    pub columns: u32,
    pub order: Order,
    /// a ring of dummy units around the array
    pub dummies: bool,
}

/// The emitter pin of each group.
pub fn emitter(groups: usize, group: usize) -> String {
    if groups == 1 {
        "e".into()
    } else {
        format!("e{}", ["a", "b"][group])
    }
}

/// Space from the emitter to the base ring: the diffusion spacing, and room for both implants.
pub fn emitter_gap() -> i64 {
    DIFF_SPACE.value.max(IMPLANT_ENCLOSE_P.value + IMPLANT_ENCLOSE_N.value)
}

impl PnpArray {
    pub fn side(&self) -> i64 {
        PNP_05V5[self.size].1
    }

    pub fn model(&self) -> &'static str {
        PNP_05V5[self.size].2
    }

    pub fn units(&self) -> u32 {
        self.groups.iter().sum()
    }

    /// Emitter area of each group, um².
    pub fn emitter_areas(&self) -> Vec<f64> {
        let side = self.side() as f64 / 1000.0;
        self.groups.iter().map(|&n| n as f64 * side * side).collect()
    }

    /// Half the width of a unit's n-well.
    fn well_half(&self) -> i64 {
        self.side() / 2 + emitter_gap() + BASE_RING_WIDTH + NWELL_ENCLOSE_NTAP.value
    }

    pub fn pitch(&self) -> i64 {
        2 * self.well_half() + NWELL_SPACE.value
    }

    /// Group of each place of the active rows × columns, row by row; None if the pattern can't be made.
    pub fn pattern(&self) -> Option<Vec<usize>> {
        let (rows, columns) = (self.rows as usize, self.columns as usize);
        let places = rows * columns;
        if places != self.units() as usize {
            return None;
        }
        match self.order {
            Order::Row => Some(self.groups.iter().enumerate().flat_map(|(g, &n)| vec![g; n as usize]).collect()),
            Order::Centroid => {
                // pairs of places mirrored through the centre, nearest the centre first; a group with an
                // odd count takes the centre, and each pair goes to the group that has had the smallest
                // share of its own pairs so far
                let odd: Vec<usize> = (0..self.groups.len()).filter(|&g| self.groups[g] % 2 == 1).collect();
                let centre = (rows % 2 == 1 && columns % 2 == 1).then_some((rows / 2) * columns + columns / 2);
                let mut pattern = vec![usize::MAX; places];
                match (odd.as_slice(), centre) {
                    ([], None) => {}
                    ([g], Some(c)) => pattern[c] = *g,
                    _ => return None,
                }
                let distance = |p: usize| {
                    let (r, c) = ((p / columns) as i64, (p % columns) as i64);
                    (2 * r - rows as i64 + 1).pow(2) + (2 * c - columns as i64 + 1).pow(2)
                };
                let mut pairs: Vec<usize> = (0..places).filter(|&p| p < places - 1 - p).collect();
                pairs.sort_by_key(|&p| (distance(p), p));
                let wanted: Vec<usize> = self.groups.iter().map(|&n| n as usize / 2).collect();
                let mut given = vec![0usize; self.groups.len()];
                for p in pairs {
                    let g = (0..self.groups.len())
                        .filter(|&g| given[g] < wanted[g])
                        .min_by(|&a, &b| (given[a] * wanted[b]).cmp(&(given[b] * wanted[a])).then(wanted[b].cmp(&wanted[a])))?;
                    given[g] += 1;
                    pattern[p] = g;
                    pattern[places - 1 - p] = g;
                }
                Some(pattern)
            }
        }
    }

    pub fn build(&self, name: &str) -> Cell {
        let pattern = self.pattern().expect("a checked pattern");
        let mut cell = Cell::new(name);
        let ring = self.dummies as usize;
        let (rows, columns) = (self.rows as usize + 2 * ring, self.columns as usize + 2 * ring);
        let pitch = self.pitch();
        let centre = |r: usize, c: usize| (c as i64 * pitch, r as i64 * pitch);
        let group = |r: usize, c: usize| -> Option<usize> {
            let (r, c) = (r.checked_sub(ring)?, c.checked_sub(ring)?);
            (r < self.rows as usize && c < self.columns as usize).then(|| pattern[r * self.columns as usize + c])
        };

        // units
        let mut bases: Vec<Vec<Option<RingSides>>> = vec![vec![None; columns]; rows];
        let mut emitters: Vec<(usize, usize, usize)> = Vec::new();
        for r in 0..rows {
            for c in 0..columns {
                let (x, y) = centre(r, c);
                let g = group(r, c);
                let sides = self.unit(&mut cell, x, y, g.is_some());
                if let Some(g) = g {
                    bases[r][c] = Some(sides);
                    emitters.push((r, c, g));
                }
                let terminals = match g {
                    Some(g) => vec![COLLECTOR.into(), BASE.into(), emitter(self.groups.len(), g)],
                    None => vec![COLLECTOR.into(); 3],
                };
                let prefix = if g.is_some() { "q" } else { "d" };
                cell.devices.push(Device { name: format!("{prefix}{r}_{c}"), model: self.model(), terminals, w: self.side(), l: self.side(), junctions: None });
            }
        }

        // base rings joined to their neighbours
        for r in 0..rows {
            for c in 0..columns {
                let Some(here) = bases[r][c] else { continue };
                if let Some(Some(right)) = bases[r].get(c + 1) {
                    cell.add(Layer::Met1, Rect::at(here.right.x0, here.right.centre().y - BASE_RING_WIDTH / 2, right.left.x1, here.right.centre().y + BASE_RING_WIDTH / 2));
                }
                if let Some(Some(above)) = bases.get(r + 1).map(|row| row[c]) {
                    cell.add(Layer::Met1, Rect::at(here.top.centre().x - BASE_RING_WIDTH / 2, here.top.y0, here.top.centre().x + BASE_RING_WIDTH / 2, above.bottom.y1));
                }
            }
        }

        // collector: an outer ring, and strips between the units
        let (first, last) = (centre(0, 0), centre(rows - 1, columns - 1));
        let wells = Rect::at(first.0 - self.well_half(), first.1 - self.well_half(), last.0 + self.well_half(), last.1 + self.well_half());
        let clearance = (NWELL_SPACE.value - COLLECTOR_WIDTH) / 2;
        let outer = Ring { kind: RingKind::Substrate, inner: wells.grow(clearance), width: COLLECTOR_WIDTH };
        let sides = outer.draw(&mut cell);
        let half = COLLECTOR_WIDTH / 2;
        let verticals: Vec<Rect> = (1..columns)
            .map(|c| {
                let x = (c as i64 * pitch) - pitch / 2;
                Rect::at(x - half, outer.inner.y0, x + half, outer.inner.y1)
            })
            .collect();
        let horizontals: Vec<Rect> = (1..rows)
            .map(|r| {
                let y = (r as i64 * pitch) - pitch / 2;
                Rect::at(outer.inner.x0, y - half, outer.inner.x1, y + half)
            })
            .collect();
        for strip in verticals.iter().chain(&horizontals) {
            cell.add(Layer::Tap, *strip);
            cell.add(Layer::Psdm, strip.grow(IMPLANT_ENCLOSE_P.value));
            cell.add(Layer::Li, *strip);
        }
        let mut xs: Vec<(i64, i64)> = vec![(outer.inner.x0, outer.inner.x0)];
        xs.extend(verticals.iter().map(|v| (v.x0, v.x1)));
        xs.push((outer.inner.x1, outer.inner.x1));
        let mut ys: Vec<(i64, i64)> = vec![(outer.inner.y0, outer.inner.y0)];
        ys.extend(horizontals.iter().map(|h| (h.y0, h.y1)));
        ys.push((outer.inner.y1, outer.inner.y1));
        for v in &verticals {
            let x = v.centre().x - LICON.value / 2;
            for pair in ys.windows(2) {
                for y in cut_row(pair[0].1 + LICON_SPACE.value, pair[1].0 - LICON_SPACE.value, LICON.value, LICON_SPACE.value).unwrap_or_default() {
                    cell.add(Layer::Licon, Rect::at(x, y, x + LICON.value, y + LICON.value));
                }
            }
        }
        for h in &horizontals {
            let y = h.centre().y - LICON.value / 2;
            for pair in xs.windows(2) {
                for x in cut_row(pair[0].1 + LICON_SPACE.value, pair[1].0 - LICON_SPACE.value, LICON.value, LICON_SPACE.value).unwrap_or_default() {
                    cell.add(Layer::Licon, Rect::at(x, y, x + LICON.value, y + LICON.value));
                }
            }
        }
        cell.add(Layer::PnpId, outer.outer());

        // emitters: a track above the row for the first group and below it for the second, and a spine each
        let pad = via_pad();
        let offset = track_pitch();
        let spines = [sides.left.centre().x, sides.right.centre().x];
        let mut spans: Vec<Option<(i64, i64)>> = vec![None; self.groups.len()];
        for r in 0..rows {
            let y = centre(r, 0).1;
            for g in 0..self.groups.len() {
                let xs: Vec<i64> = emitters.iter().filter(|e| e.0 == r && e.2 == g).map(|e| centre(e.0, e.1).0).collect();
                let Some(&near) = (if g == 0 { xs.iter().max() } else { xs.iter().min() }) else { continue };
                let track_y = if g == 0 { y + offset } else { y - offset };
                for &x in &xs {
                    cell.add(Layer::Met2, Rect::at(x - pad / 2, y.min(track_y) - pad / 2, x + pad / 2, y.max(track_y) + pad / 2));
                }
                cell.add(Layer::Met2, Rect::at(spines[g] - pad / 2, track_y - pad / 2, near + pad / 2, track_y + pad / 2));
                let span = spans[g].get_or_insert((track_y, track_y));
                span.0 = span.0.min(track_y);
                span.1 = span.1.max(track_y);
            }
        }
        for (g, span) in spans.iter().enumerate() {
            let (y0, y1) = span.expect("every group has a unit");
            let spine = Rect::at(spines[g] - pad / 2, y0 - pad / 2, spines[g] + pad / 2, y1 + pad / 2);
            cell.add(Layer::Met2, spine);
            cell.pin(&emitter(self.groups.len(), g), Layer::Met2, spine, PinUse::Signal);
        }

        let base = emitters.first().and_then(|e| bases[e.0][e.1]).expect("one unit carries current");
        cell.pin(BASE, Layer::Met1, base.bottom, PinUse::Signal);
        cell.pin(COLLECTOR, Layer::Met1, sides.bottom, PinUse::Ground);
        cell.normalise();
        cell
    }

    /// One unit centred on (x, y): emitter, base ring and n-well. An active emitter rises to met2; a
    /// dummy's is tied through its base ring to the collector strip above on li1.
    fn unit(&self, cell: &mut Cell, x: i64, y: i64, active: bool) -> RingSides {
        let half = self.side() / 2;
        let emitter = Rect::at(x - half, y - half, x + half, y + half);
        cell.add(Layer::Diff, emitter);
        cell.add(Layer::Psdm, emitter.grow(IMPLANT_ENCLOSE_P.value));
        let inset = DIFF_ENCLOSE_LICON_ONE_WAY.value;
        let li = route::cut_grid(cell, Layer::Licon, emitter.grow(-inset), LICON.value, LICON_SPACE.value, LI_ENCLOSE_LICON.value);
        cell.add(Layer::Li, li);

        let ring = Ring { kind: RingKind::Nwell, inner: emitter.grow(emitter_gap()), width: BASE_RING_WIDTH };
        let sides = ring.draw(cell);
        if active {
            let met1 = route::cut_grid(cell, Layer::Mcon, li, MCON.value, MCON_SPACE.value, MET1_ENCLOSE_MCON_ONE_WAY.value);
            cell.add(Layer::Met1, met1);
            route::via1(cell, x, y);
        } else {
            let top = y + self.pitch() / 2;
            cell.add(Layer::Li, Rect::at(x - BASE_RING_WIDTH / 2, y, x + BASE_RING_WIDTH / 2, top));
        }
        sides
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn array(groups: Vec<u32>, rows: u32, columns: u32, order: Order) -> PnpArray {
        PnpArray { size: 0, groups, rows, columns, order, dummies: false }
    }

    #[test]
    fn one_in_eight_centred() {
        let pattern = array(vec![1, 8], 3, 3, Order::Centroid).pattern().unwrap();
        assert_eq!(pattern, vec![1, 1, 1, 1, 0, 1, 1, 1, 1]);
        let pattern = array(vec![8, 1], 3, 3, Order::Centroid).pattern().unwrap();
        assert_eq!(pattern, vec![0, 0, 0, 0, 1, 0, 0, 0, 0]);
    }

    #[test]
    fn centroid_pairs_mirror() {
        let pattern = array(vec![4, 4], 2, 4, Order::Centroid).pattern().unwrap();
        for p in 0..8 {
            assert_eq!(pattern[p], pattern[7 - p]);
        }
        assert_eq!(pattern.iter().filter(|&&g| g == 0).count(), 4);
    }

    #[test]
    fn uncentred_refused() {
        assert!(array(vec![3, 5], 2, 4, Order::Centroid).pattern().is_none());
        assert!(array(vec![1, 7], 2, 4, Order::Centroid).pattern().is_none());
        assert!(array(vec![1, 8], 2, 4, Order::Centroid).pattern().is_none());
        assert!(array(vec![3, 5], 2, 4, Order::Row).pattern().is_some());
    }
}
