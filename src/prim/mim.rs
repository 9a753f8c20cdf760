//! MiM capacitor array: rows × columns of cap_mim_m3_1 units on one met3 bottom plate. Each top plate is
//! contacted by via3 under a met4 runner, and a met4 bus joins the runners and leaves through the fence as
//! `top`. A met5 plane over the array and a fence around it (met3 up to met5) are tied to the bottom plate,
//! so the top plate sees only `bot` and the shield's capacitance adds to the capacitor.

use crate::cell::{Cell, Device, PinUse};
use crate::geom::{cut_row, snap_down, Rect};
use crate::tech::sky130::*;
use crate::tech::Layer;

pub const TOP: &str = "top";
pub const BOT: &str = "bot";

/// Unit sides, nm
pub const MIN_SIDE: i64 = 2000;
pub const MAX_SIDE: i64 = 30000;

/// Most rows, and most columns
pub const MAX_COUNT: u32 = 32;

/// Clearance from the top-plate met4 to the fence's met4 on either side.
pub const FENCE_CLEARANCE: i64 = 1000;

/// Width of the met4 runners over the top plates, three via3 across. We keep the runners narrow because
/// Magic counts met4 over capm as coupling to the met3 plate, which a full met4 sheet would add to the
/// extracted capacitor (doc/mim_check.rst).
pub const RUNNER_WIDTH: i64 = 1200;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Mim {
    /// unit width along x, nm
    pub w: i64,
    /// unit length along y, nm
    pub l: i64,
    pub rows: u32,
    pub columns: u32,
}

/// Width of the fence, set by a via4 with its met5 enclosure on both sides.
pub fn fence_width() -> i64 {
    let by_via4 = VIA4.value + 2 * MET5_ENCLOSE_VIA4.value.max(MET4_ENCLOSE_VIA4.value);
    by_via4.max(MET5_WIDTH.value)
}

/// A grid of square cuts inside `area`, kept `inset` from its edges.
fn cuts(cell: &mut Cell, layer: Layer, area: Rect, inset: (i64, i64), cut: i64, space: i64) {
    let xs = cut_row(area.x0 + inset.0, area.x1 - inset.0, cut, space).unwrap_or_default();
    let ys = cut_row(area.y0 + inset.1, area.y1 - inset.1, cut, space).unwrap_or_default();
    for &y in &ys {
        for &x in &xs {
            cell.add(layer, Rect::at(x, y, x + cut, y + cut));
        }
    }
}

impl Mim {
    pub fn units(&self) -> u32 {
        self.rows * self.columns
    }

    /// The capm of every unit, in row order.
    pub fn plates(&self) -> Vec<(u32, u32, Rect)> {
        let (pitch_x, pitch_y) = (self.w + CAPM_SPACE.value, self.l + CAPM_SPACE.value);
        let mut plates = Vec::new();
        for r in 0..self.rows {
            for c in 0..self.columns {
                let (x, y) = (c as i64 * pitch_x, r as i64 * pitch_y);
                plates.push((r, c, Rect::at(x, y, x + self.w, y + self.l)));
            }
        }
        plates
    }

    /// The array's outline, from the first capm to the last.
    pub fn array(&self) -> Rect {
        self.plates().iter().map(|p| p.2).reduce(|a, b| a.union(&b)).expect("array has units")
    }

    /// Width and height of the drawn cell: the array, its fence clearance and the fence.
    pub fn size(&self) -> (i64, i64) {
        let array = self.array();
        let margin = 2 * (FENCE_CLEARANCE + fence_width());
        (array.width() + margin, array.height() + margin)
    }

    /// Met4 of the top plate: a runner down every column, a bus across the middle, and the strap that
    /// takes the bus out through the fence as the `top` pin, in that order.
    pub fn top_met4(&self) -> Vec<Rect> {
        let array = self.array();
        let inner = array.grow(FENCE_CLEARANCE);
        let mut met4: Vec<Rect> = self.plates()[..self.columns as usize]
            .iter()
            .map(|&(_, _, p)| {
                let x0 = snap_down(p.centre().x - RUNNER_WIDTH / 2);
                Rect::at(x0, array.y0, x0 + RUNNER_WIDTH, array.y1)
            })
            .collect();
        let y0 = snap_down(array.centre().y - RUNNER_WIDTH / 2);
        met4.push(Rect::at(array.x0, y0, inner.x1, y0 + RUNNER_WIDTH));
        met4.push(Rect::at(inner.x1, y0, inner.x1 + fence_width(), y0 + RUNNER_WIDTH));
        met4
    }

    /// Area of the top plate's met4, nm², all of it under the met5 shield. Only the bus crosses the runners.
    pub fn top_met4_area(&self) -> i64 {
        let met4 = self.top_met4();
        let bus = met4[met4.len() - 2];
        let crossings = met4.iter().filter(|r| r.overlaps(&bus) && **r != bus).count() as i64 * RUNNER_WIDTH * RUNNER_WIDTH;
        met4.iter().map(Rect::area).sum::<i64>() - crossings
    }

    pub fn build(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name);

        // units, contacted by via3 under their column's runner
        let met4 = self.top_met4();
        for &(r, c, plate) in &self.plates() {
            cell.add(Layer::Capm, plate);
            let runner = met4[c as usize];
            let area = Rect::at(runner.x0, plate.y0, runner.x1, plate.y1);
            let inset = (MET4_ENCLOSE_VIA3.value, CAPM_ENCLOSE_VIA3.value);
            cuts(&mut cell, Layer::Via3, area, inset, VIA3.value, VIA3_SPACE.value);
            cell.devices.push(Device {
                name: format!("c{r}_{c}"),
                model: CAP_MIM_M3_1,
                terminals: vec![TOP.into(), BOT.into()],
                w: self.w,
                l: self.l,
                junctions: None,
            });
        }
        for &rect in &met4 {
            cell.add(Layer::Met4, rect);
        }

        // fence on met4: full-width bottom and top sides, the right side parted by the strap
        let strap = met4[met4.len() - 1];
        let inner = self.array().grow(FENCE_CLEARANCE);
        let outer = inner.grow(fence_width());
        let mut sides = vec![
            Rect::at(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::at(outer.x0, inner.y1, outer.x1, outer.y1),
        ];
        let posts = [
            (outer.x0, inner.y0, inner.y1),
            (inner.x1, inner.y0, strap.y0 - FENCE_CLEARANCE),
            (inner.x1, strap.y1 + FENCE_CLEARANCE, inner.y1),
        ];
        for (x0, y0, y1) in posts {
            if y1 - y0 >= fence_width() {
                sides.push(Rect::at(x0, y0, x0 + fence_width(), y1));
            }
        }
        for (i, &side) in sides.iter().enumerate() {
            cell.add(Layer::Met4, side);

            // bottom and top sides hold the corner cuts, the posts start a spacing clear of them
            let along = |cut: i64, space: i64| {
                let across = (fence_width() - cut) / 2;
                if i < 2 {
                    (across, across)
                } else {
                    (across, space)
                }
            };
            cuts(&mut cell, Layer::Via3, side, along(VIA3.value, VIA3_SPACE.value), VIA3.value, VIA3_SPACE.value);
            cuts(&mut cell, Layer::Via4, side, along(VIA4.value, VIA4_SPACE.value), VIA4.value, VIA4_SPACE.value);
        }

        // bottom plate, its left edge kept apart as the met3 pin, and the shield plane
        let bot_met3 = Rect::at(outer.x0, outer.y0, inner.x0, outer.y1);
        cell.add(Layer::Met3, bot_met3);
        cell.add(Layer::Met3, Rect::at(inner.x0, outer.y0, outer.x1, outer.y1));
        cell.add(Layer::Met5, outer);

        cell.pin(TOP, Layer::Met4, strap, PinUse::Signal);
        cell.pin(BOT, Layer::Met3, bot_met3, PinUse::Signal);
        cell.pin(BOT, Layer::Met5, outer, PinUse::Signal);
        cell.normalise();
        cell
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fixed_sizes_meet_the_rules() {
        assert!(MIN_SIDE >= CAPM_WIDTH.value);
        assert!(RUNNER_WIDTH >= 3 * VIA3.value + 2 * VIA3_SPACE.value + 2 * MET4_ENCLOSE_VIA3.value);
        assert!((MIN_SIDE - RUNNER_WIDTH) / 2 + MET4_ENCLOSE_VIA3.value >= CAPM_ENCLOSE_VIA3.value);
        assert!(FENCE_CLEARANCE >= MET4_WIDE_SPACE.value.max(MET4_SPACE.value));
        assert!(FENCE_CLEARANCE + MET4_ENCLOSE_VIA3.value >= CAPM_VIA3_SPACE.value);
        assert!(FENCE_CLEARANCE + fence_width() >= MET3_ENCLOSE_CAPM.value);
        let across = (fence_width() - VIA3.value) / 2;
        assert!(across >= MET3_ENCLOSE_VIA3_ONE_WAY.value.max(MET3_ENCLOSE_VIA3.value));
        assert!(fence_width() >= MET4_WIDTH.value.max(MET5_WIDTH.value));
    }

    #[test]
    fn size_is_the_drawn_box() {
        for mim in [Mim { w: 30000, l: 30000, rows: 5, columns: 9 }, Mim { w: 2000, l: 7005, rows: 1, columns: 3 }] {
            let b = mim.build("furl_mim_case").bbox().unwrap();
            assert_eq!((b.width(), b.height()), mim.size());
        }
    }

    #[test]
    fn top_met4_area_by_hand() {
        // three runners 1.2 x 60.84 um, the bus 1.2 x 92.68 um, the strap 1.2 x 1.6 um, less three crossings
        let mim = Mim { w: 30000, l: 30000, rows: 2, columns: 3 };
        assert_eq!(mim.top_met4_area(), 3 * 1200 * 60840 + 1200 * 92680 + 1200 * 1600 - 3 * 1200 * 1200);
        let one = Mim { w: 2000, l: 2000, rows: 1, columns: 1 };
        assert_eq!(one.top_met4_area(), 1200 * 2000 + 1200 * 3000 + 1200 * 1600 - 1200 * 1200);
    }
}
