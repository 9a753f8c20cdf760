//! res_xhigh_po serpentine: straight segments side by side, each one device, joined head to head on met1
//! so that the current runs up one segment and down the next. One urpm, npc and psdm cover all of them,
//! and a substrate ring tied to vss surrounds the lot.

use crate::cell::{Cell, Device, PinUse};
use crate::geom::{cut_row, snap_up, Rect};
use crate::prim::ring::{Ring, RingKind, RING_WIDTH};
use crate::prim::row::RING_CLEARANCE;
use crate::tech::sky130::*;
use crate::tech::Layer;

pub const A: &str = "a";
pub const B: &str = "b";
pub const VSS: &str = "vss";

/// Most segments, and the longest segment in nm
pub const MAX_SEGMENTS: u32 = 64;
pub const MAX_LENGTH: i64 = 200_000;

/// Magic's own output draws npc 95 nm, psdm 110 nm and urpm 200 nm around a precision resistor and
/// its heads; we draw the same.
pub const NPC_ENCLOSURE: i64 = 95;
pub const PSDM_ENCLOSURE: i64 = 110;
pub const URPM_ENCLOSURE: i64 = 200;

/// Space between the contact slots of a wide head, as Magic's output spaces them.
pub const SLOT_SPACE: i64 = 520;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Serpentine {
    /// one of the kit's widths, nm
    pub w: i64,
    /// body of one segment between its contact slots, nm (the device's l)
    pub l: i64,
    pub segments: u32,
}

/// A slot is as wide as the resistor contact less its li enclosure, and as long as its area allows.
pub fn slot_width() -> i64 {
    XRES_CONTACT_WIDTH.value - 2 * LI_ENCLOSE_LICON.value
}

pub fn slot_length() -> i64 {
    XRES_CONTACT_AREA.value / XRES_CONTACT_WIDTH.value
}

/// Poly of a head past the body: the slot and the poly's enclosure beyond it.
pub fn head_length() -> i64 {
    slot_length() + POLY_ENCLOSE_LICON_ONE_WAY.value
}

/// Magic reads the body as the marked poly less the contact surround at each end and asks that to be
/// as wide as a resistor, so a segment must be longer than the kit's own minimum of 0.5 um.
pub fn least_length() -> i64 {
    XRES_WIDTH.value + 2 * POLY_ENCLOSE_LICON_ONE_WAY.value
}

pub fn model(w: i64) -> Option<&'static str> {
    RES_XHIGH_PO.iter().find(|(width, _)| *width == w).map(|(_, name)| *name)
}

impl Serpentine {
    pub fn model(&self) -> &'static str {
        model(self.w).expect("a checked width")
    }

    /// Space between neighbouring segments: the precision resistor spacing, which also keeps the heads'
    /// li1 and met1 apart.
    pub fn gap() -> i64 {
        XRES_SPACE.value.max(LI_SPACE.value).max(MET1_SPACE.value)
    }

    pub fn pitch(&self) -> i64 {
        self.w + Serpentine::gap()
    }

    /// The net between segment i - 1 and segment i.
    pub fn node(&self, i: u32) -> String {
        if i == 0 {
            A.into()
        } else if i == self.segments {
            B.into()
        } else {
            format!("n{i}")
        }
    }

    /// Typical resistance from a to b, ohm.
    pub fn resistance(&self, model: &XhighModel) -> f64 {
        self.segments as f64 * model.resistance(self.w, self.l)
    }

    /// Met1 over the head of segment i, at the bottom (y < 0) or the top.
    fn head_met1(&self, cell: &mut Cell, i: u32, top: bool) -> Rect {
        let x0 = i as i64 * self.pitch();
        let (y0, y1) = if top { (self.l, self.l + slot_length()) } else { (-slot_length(), 0) };
        let across = POLY_ENCLOSE_LICON_ONE_WAY.value;
        for x in cut_row(x0 + across, x0 + self.w - across, slot_width(), SLOT_SPACE).expect("a width holds one slot") {
            cell.add(Layer::Licon, Rect::at(x, y0, x + slot_width(), y1));
        }
        let li = Rect::at(x0, y0 - LI_ENCLOSE_LICON.value, x0 + self.w, y1 + LI_ENCLOSE_LICON.value);
        cell.add(Layer::Li, li);
        crate::prim::route::cut_grid(cell, Layer::Mcon, li, MCON.value, MCON_SPACE.value, MET1_ENCLOSE_MCON_ONE_WAY.value)
    }

    pub fn build(&self, name: &str) -> Cell {
        let mut cell = Cell::new(name);
        let n = self.segments;

        // segments, one device each
        for i in 0..n {
            let x0 = i as i64 * self.pitch();
            cell.add(Layer::Poly, Rect::at(x0, -head_length(), x0 + self.w, self.l + head_length()));
            cell.add(Layer::PolyRes, Rect::at(x0, 0, x0 + self.w, self.l));
            cell.devices.push(Device {
                name: format!("r{i}"),
                model: self.model(),
                terminals: vec![self.node(i), self.node(i + 1), VSS.into()],
                w: self.w,
                l: self.l,
                junctions: None,
            });
        }
        let poly = cell.layer_shapes(Layer::Poly).copied().reduce(|a, b| a.union(&b)).expect("one segment");
        cell.add(Layer::Npc, poly.grow(NPC_ENCLOSURE));
        cell.add(Layer::Psdm, poly.grow(PSDM_ENCLOSURE));
        let urpm = poly.grow(URPM_ENCLOSURE);
        let widen = |size: i64| snap_up((URPM_WIDTH.value - size).max(0) / 2 + 1);
        let (dx, dy) = (widen(urpm.width()), widen(urpm.height()));
        cell.add(Layer::Urpm, Rect::at(urpm.x0 - dx, urpm.y0 - dy, urpm.x1 + dx, urpm.y1 + dy));

        // heads: the top joins segments 0-1, 2-3 and so on, the bottom 1-2, 3-4; the two free heads are a and b
        let heads: Vec<(Rect, Rect)> = (0..n).map(|i| (self.head_met1(&mut cell, i, false), self.head_met1(&mut cell, i, true))).collect();
        let mut free = Vec::new();
        for i in 0..n as usize {
            for top in [false, true] {
                let head = if top { heads[i].1 } else { heads[i].0 };
                let partner = if (i % 2 == 0) == top { i + 1 } else { i.wrapping_sub(1) };
                match heads.get(partner) {
                    Some(other) if partner > i => cell.add(Layer::Met1, head.union(if top { &other.1 } else { &other.0 })),
                    Some(_) => {}
                    None => {
                        cell.add(Layer::Met1, head);
                        free.push(head);
                    }
                }
            }
        }

        // ring
        let contents = cell.bbox().expect("cell has shapes");
        let ring = Ring { kind: RingKind::Substrate, inner: contents.grow(RING_CLEARANCE), width: RING_WIDTH };
        let sides = ring.draw(&mut cell);
        cell.pin(A, Layer::Met1, free[0], PinUse::Signal);
        cell.pin(B, Layer::Met1, free[1], PinUse::Signal);
        cell.pin(VSS, Layer::Met1, sides.bottom, PinUse::Ground);
        cell.normalise();
        cell
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn heads_meet_the_rules() {
        assert_eq!(slot_width(), 190);
        assert_eq!(slot_length(), 2000);
        assert!(head_length() + POLY_ENCLOSE_LICON_ONE_WAY.value >= XRES_HEAD.value);
        assert!(slot_width() >= LICON.value);
        assert!(RES_XHIGH_PO[0].0 >= slot_width() + 2 * POLY_ENCLOSE_LICON_ONE_WAY.value);
        assert!(RING_CLEARANCE + URPM_ENCLOSURE >= XRES_POLY_DIFF_SPACE.value);
    }

    #[test]
    fn free_heads_are_the_ends() {
        for segments in 1..=4 {
            let serpentine = Serpentine { w: 350, l: 2000, segments };
            let cell = serpentine.build("furl_case");
            let a = cell.pins.iter().find(|p| p.name == A).unwrap().rect;
            let b = cell.pins.iter().find(|p| p.name == B).unwrap().rect;
            assert!(a.x0 < b.x0 || segments == 1);
            assert_eq!(a.y1 < b.y0, segments % 2 == 1, "{segments} segments");
            assert_eq!(cell.devices.len(), segments as usize);
        }
    }
}
