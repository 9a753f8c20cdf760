//! Guard ring: a closed loop of tap around an inner box, contacted through li1 up to met1.

use crate::cell::Cell;
use crate::geom::{cut_row, snap_down, Rect};
use crate::tech::sky130::*;
use crate::tech::Layer;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RingKind {
    /// p+ tap in the substrate
    Substrate,
    /// n+ tap in an n-well that also covers everything inside the ring
    Nwell,
    /// n+ tap in a loop of n-well around a core in the substrate, which collects minority carriers
    NwellLoop,
}

impl RingKind {
    pub fn name(self) -> &'static str {
        match self {
            RingKind::Substrate => "substrate",
            RingKind::Nwell => "nwell",
            RingKind::NwellLoop => "nwell loop",
        }
    }

    /// How far the ring's implant or n-well reaches past its tap.
    pub fn enclosure(self) -> i64 {
        match self {
            RingKind::Substrate => IMPLANT_ENCLOSE_P.value,
            RingKind::Nwell | RingKind::NwellLoop => NWELL_ENCLOSE_NTAP.value.max(IMPLANT_ENCLOSE_N.value),
        }
    }
}

/// Default ring width: a contact with its one-way tap enclosure on both sides, rounded up.
pub const RING_WIDTH: i64 = 500;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ring {
    pub kind: RingKind,
    /// the box the ring surrounds; the ring lies wholly outside it
    pub inner: Rect,
    pub width: i64,
}

/// The four sides, in met1 (the same boxes are drawn in tap and li1).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RingSides {
    pub bottom: Rect,
    pub top: Rect,
    pub left: Rect,
    pub right: Rect,
}

impl Ring {
    pub fn least_width() -> i64 {
        LICON.value + 2 * TAP_ENCLOSE_LICON_ONE_WAY.value
    }

    pub fn outer(&self) -> Rect {
        self.inner.grow(self.width)
    }

    /// Everything the ring draws, its n-well included.
    pub fn extent(&self) -> Rect {
        self.outer().grow(self.kind.enclosure())
    }

    pub fn sides(&self) -> RingSides {
        let i = self.inner;
        let w = self.width;
        RingSides {
            bottom: Rect::at(i.x0 - w, i.y0 - w, i.x1 + w, i.y0),
            top: Rect::at(i.x0 - w, i.y1, i.x1 + w, i.y1 + w),
            left: Rect::at(i.x0 - w, i.y0, i.x0, i.y1),
            right: Rect::at(i.x1, i.y0, i.x1 + w, i.y1),
        }
    }

    pub fn draw(&self, cell: &mut Cell) -> RingSides {
        let sides = self.sides();
        let implant = match self.kind {
            RingKind::Substrate => (Layer::Psdm, IMPLANT_ENCLOSE_P.value),
            RingKind::Nwell | RingKind::NwellLoop => (Layer::Nsdm, IMPLANT_ENCLOSE_N.value),
        };
        match self.kind {
            RingKind::Nwell => cell.add(Layer::Nwell, self.outer().grow(NWELL_ENCLOSE_NTAP.value)),
            RingKind::NwellLoop => {
                for side in [sides.bottom, sides.top, sides.left, sides.right] {
                    cell.add(Layer::Nwell, side.grow(NWELL_ENCLOSE_NTAP.value));
                }
            }
            RingKind::Substrate => {}
        }
        for side in [sides.bottom, sides.top, sides.left, sides.right] {
            cell.add(Layer::Tap, side);
            cell.add(implant.0, side.grow(implant.1));
            cell.add(Layer::Li, side);
            cell.add(Layer::Met1, side);
        }

        // contacts along each side; the left and right runs stop a spacing short of the top and bottom
        let across = |lo: i64, hi: i64, cut: i64| lo + snap_down((hi - lo - cut) / 2);
        for side in [sides.bottom, sides.top] {
            let y = across(side.y0, side.y1, LICON.value);
            for x in cut_row(side.x0 + TAP_ENCLOSE_LICON_ONE_WAY.value, side.x1 - TAP_ENCLOSE_LICON_ONE_WAY.value, LICON.value, LICON_SPACE.value).unwrap_or_default() {
                cell.add(Layer::Licon, Rect::at(x, y, x + LICON.value, y + LICON.value));
            }
            let y = across(side.y0, side.y1, MCON.value);
            for x in cut_row(side.x0 + MET1_ENCLOSE_MCON_ONE_WAY.value, side.x1 - MET1_ENCLOSE_MCON_ONE_WAY.value, MCON.value, MCON_SPACE.value).unwrap_or_default() {
                cell.add(Layer::Mcon, Rect::at(x, y, x + MCON.value, y + MCON.value));
            }
        }
        for side in [sides.left, sides.right] {
            let x = across(side.x0, side.x1, LICON.value);
            for y in cut_row(side.y0 + LICON_SPACE.value, side.y1 - LICON_SPACE.value, LICON.value, LICON_SPACE.value).unwrap_or_default() {
                cell.add(Layer::Licon, Rect::at(x, y, x + LICON.value, y + LICON.value));
            }
            let x = across(side.x0, side.x1, MCON.value);
            for y in cut_row(side.y0 + MCON_SPACE.value, side.y1 - MCON_SPACE.value, MCON.value, MCON_SPACE.value).unwrap_or_default() {
                cell.add(Layer::Mcon, Rect::at(x, y, x + MCON.value, y + MCON.value));
            }
        }
        sides
    }
}
