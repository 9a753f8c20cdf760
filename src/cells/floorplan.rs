//! The high-pass drawn whole. The ladder and the follower pair stand side by side in a strip at the
//! bottom, their substrate rings abutting, with the outputs of the ladder at the pair's end. Above them
//! runs a band of horizontal routes, then the `Cc` array and the `ref` array, whose top plates leave on
//! the right and come down to the pair on met4. An n-well loop tied to `vdd` surrounds the core, and
//! every pin reaches the cell edge on met3 or met4.

use crate::cell::{Cell, PinUse};
use crate::cells::hpf::Hpf;
use crate::geom::{snap_down, Rect};
use crate::prim::bult::DUMP;
use crate::prim::mim::{self, Mim};
use crate::prim::pair::Pair;
use crate::prim::ring::{Ring, RingKind, RING_WIDTH};
use crate::prim::route;
use crate::tech::sky130::*;
use crate::tech::Layer;

/// Width of the met4 and met3 routes.
pub const MET4_ROUTE: i64 = 600;
pub const MET3_ROUTE: i64 = 400;

/// Space from a route to unrelated metal, and the pitch of parallel routes.
pub const ROUTE_SPACE: i64 = 500;
pub const ROUTE_PITCH: i64 = 1000;

/// Met3 tracks between the band's routes, which lie on the tracks so that the pins taken out of them do.
pub const BAND_TRACKS: i64 = 2;

/// Between the strip and the first route of the band, and between the last one and the `Cc` array.
pub const BAND_MARGIN: i64 = 700;

/// Between the two arrays: the met5 shields on `in` and on `vss` need 1.6 um.
pub const ARRAY_GAP: i64 = 2000;

/// From the drawn core to the inside of the n-well loop.
pub const CORE_CLEARANCE: i64 = 1000;

/// Offset between the cuts of a via stack, so that no via lands on another.
pub const VIA_STEP: i64 = 600;

/// Room kept at a track's end for a via stack.
const TRACK_END: i64 = 1000;

/// Where the parts and the long routes go, in the cell's own coordinates before the edge is moved to
/// the origin.
#[derive(Debug, Clone, PartialEq)]
pub struct Floorplan {
    pub ladder: Rect,
    pub pair: Rect,
    pub cc: Rect,
    pub cref: Rect,
    /// band routes, from the bottom
    pub y_ref: i64,
    pub y_out: i64,
    pub y_vcm: i64,
    /// met4 verticals: `out` and `ref` on the right, `vss` on the left
    pub x_out: i64,
    pub x_ref: i64,
    pub x_vss: i64,
    pub ring: Ring,
}

/// Sizes of the parts, nm.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Parts {
    pub ladder: (i64, i64),
    pub pair: (i64, i64),
    pub cc: (i64, i64),
    pub cref: (i64, i64),
}

impl Floorplan {
    pub fn new(parts: &Parts) -> Floorplan {
        let (lw, lh) = parts.ladder;
        let (pw, ph) = parts.pair;
        let (aw, ch) = parts.cc;
        let rh = parts.cref.1;

        // strip, its right end under the arrays' right edge where it fits; the rings' implants overlap so
        // that their taps touch
        let overlap = 2 * IMPLANT_ENCLOSE_P.value;
        let x_ladder = (aw.max(parts.cref.0) - lw - pw + overlap).max(0);
        let ladder = Rect::at(x_ladder, 0, x_ladder + lw, lh);
        let pair = Rect::at(ladder.x1 - overlap, 0, ladder.x1 - overlap + pw, ph);

        // band on met3 tracks counted from the cell's lower edge, the n-well loop below the strip, then the arrays
        let strip_top = lh.max(ph);
        let met3 = Track::of(Layer::Met3);
        let edge_y0 = -(CORE_CLEARANCE + RING_WIDTH + RingKind::NwellLoop.enclosure());
        let y_ref = met3.at_or_past(edge_y0, strip_top + BAND_MARGIN + MET4_ROUTE / 2);
        let y_out = y_ref + BAND_TRACKS * met3.pitch;
        let y_vcm = y_out + BAND_TRACKS * met3.pitch;
        let cc_y = y_vcm + MET4_ROUTE / 2 + BAND_MARGIN;
        let cc = Rect::at(0, cc_y, aw, cc_y + ch);
        let cref = Rect::at(0, cc.y1 + ARRAY_GAP, parts.cref.0, cc.y1 + ARRAY_GAP + rh);

        // verticals beside the arrays
        let right = cc.x1.max(cref.x1).max(pair.x1);
        let x_out = right + ROUTE_SPACE + MET4_ROUTE / 2;
        let x_ref = x_out + ROUTE_PITCH;
        let x_vss = -(ROUTE_SPACE + MET4_ROUTE / 2);

        let core = Rect::at(x_vss - MET4_ROUTE / 2, 0, x_ref + MET4_ROUTE / 2, cref.y1);
        let ring = Ring { kind: RingKind::NwellLoop, inner: core.grow(CORE_CLEARANCE), width: RING_WIDTH };
        debug_assert_eq!(ring.extent().y0, edge_y0);
        Floorplan { ladder, pair, cc, cref, y_ref, y_out, y_vcm, x_out, x_ref, x_vss, ring }
    }

    /// The cell's bounding box: the n-well loop, which the pins reach.
    pub fn edge(&self) -> Rect {
        self.ring.extent()
    }
}

impl Hpf {
    pub fn cc_array(&self) -> Mim {
        Mim { w: self.mim.w, l: self.mim.l, rows: self.rows, columns: self.columns }
    }

    pub fn ref_array(&self) -> Mim {
        Mim { w: self.ref_mim.w, l: self.ref_mim.l, rows: self.ref_rows, columns: self.columns }
    }

    pub fn pair(&self) -> Pair {
        Pair { unit: self.follower, units: self.follower_units }
    }

    /// The ladder turned so that its outputs are on the right, next to the pair.
    pub fn ladder_cell(&self) -> Cell {
        let mut cell = self.divider.build("ladder");
        if self.divider.outputs_left() {
            cell.flip_x();
        }
        cell
    }

    pub fn parts(&self) -> Parts {
        let size = |c: &Cell| {
            let b = c.bbox().expect("part has shapes");
            (b.width(), b.height())
        };
        Parts {
            ladder: size(&self.ladder_cell()),
            pair: size(&self.pair().build("pair")),
            cc: self.cc_array().size(),
            cref: self.ref_array().size(),
        }
    }

    pub fn floorplan(&self) -> Floorplan {
        Floorplan::new(&self.parts())
    }

    /// The whole cell: shapes, pins and devices.
    pub fn layout(&self) -> Cell {
        let plan = self.floorplan();
        let mut cell = Cell::new(self.name.clone());

        // parts
        let ladder = self.ladder_cell();
        let pair = self.pair().build("pair");
        let cc = self.cc_array().build("cc");
        let cref = self.ref_array().build("cref");
        let at = |c: &Cell, r: Rect, pin: &str, layer: Layer| {
            c.pin_rect(pin, layer).expect("part pin").translate(r.x0, r.y0)
        };
        cell.place(&ladder, plan.ladder.x0, plan.ladder.y0, "l", |n| match n {
            "outa" => "out".into(),
            "outb" => "ref".into(),
            other => other.into(),
        });
        cell.place(&pair, plan.pair.x0, plan.pair.y0, "f", |n| match n {
            "da" | "db" => "vdd".into(),
            "ga" | "gb" => "vcm".into(),
            "sa" => "out".into(),
            "sb" => "ref".into(),
            other => other.into(),
        });
        cell.place(&cc, plan.cc.x0, plan.cc.y0, "cc", |n| if n == mim::TOP { "out".into() } else { "in".into() });
        cell.place(&cref, plan.cref.x0, plan.cref.y0, "cr", |n| if n == mim::TOP { "ref".into() } else { "vss".into() });
        let track = |c: &Cell, r: Rect, pin: &str| at(c, r, pin, Layer::Met2);
        let (sa, sb, ga, gb, da, db) = (
            track(&pair, plan.pair, "sa"),
            track(&pair, plan.pair, "sb"),
            track(&pair, plan.pair, "ga"),
            track(&pair, plan.pair, "gb"),
            track(&pair, plan.pair, "da"),
            track(&pair, plan.pair, "db"),
        );
        let (outa, outb) = (track(&ladder, plan.ladder, "outa"), track(&ladder, plan.ladder, "outb"));
        let bus = at(&ladder, plan.ladder, "ibias", Layer::Met1);
        let cc_top = at(&cc, plan.cc, mim::TOP, Layer::Met4);
        let cref_top = at(&cref, plan.cref, mim::TOP, Layer::Met4);
        let edge = plan.edge();
        let w4 = MET4_ROUTE / 2;
        let w3 = MET3_ROUTE / 2;

        // out: the Cc strap, down the right side, along the band and down to the pair's sa track
        let x_pa = sa.x0 + TRACK_END;
        let x_pb = sb.x0 + TRACK_END;
        cell.add(Layer::Met4, Rect::at(cc_top.x0, cc_top.y0, plan.x_out + w4, cc_top.y1));
        cell.add(Layer::Met4, Rect::at(plan.x_out - w4, plan.y_out - w4, plan.x_out + w4, cc_top.y1));
        cell.add(Layer::Met4, Rect::at(x_pa - w4, plan.y_out - w4, plan.x_out + w4, plan.y_out + w4));
        cell.add(Layer::Met4, Rect::at(x_pa - w4, sa.centre().y - w4, x_pa + w4, plan.y_out + w4));
        down_to_track(&mut cell, x_pa, sa.centre().y);

        // ref: the same from the ref array, outside the out route
        cell.add(Layer::Met4, Rect::at(cref_top.x0, cref_top.y0, plan.x_ref + w4, cref_top.y1));
        cell.add(Layer::Met4, Rect::at(plan.x_ref - w4, plan.y_ref - w4, plan.x_ref + w4, cref_top.y1));
        cell.add(Layer::Met4, Rect::at(x_pb - w4, plan.y_ref - w4, plan.x_ref + w4, plan.y_ref + w4));
        cell.add(Layer::Met4, Rect::at(x_pb - w4, sb.centre().y - w4, x_pb + w4, plan.y_ref + w4));
        down_to_track(&mut cell, x_pb, sb.centre().y);

        // the ladder's outputs up into the band on met3, each to its met4 corner
        for (track, y, corner) in [(outa, plan.y_out, x_pa), (outb, plan.y_ref, x_pb)] {
            let x = track_end(track);
            route::via2(&mut cell, x, track.centre().y);
            cell.add(Layer::Met3, Rect::at(x - w3, track.centre().y, x + w3, y + w3));
            cell.add(Layer::Met3, Rect::at(x - w3, y - w3, corner + w3, y + w3));
            route::via3(&mut cell, corner, y);
        }

        // vcm: both gate tracks up to the band, then right to the edge
        let (x_gb, x_ga) = (track_end(gb), track_end(ga));
        for (x, track) in [(x_gb, gb), (x_ga, ga)] {
            route::via2(&mut cell, x, track.centre().y);
            cell.add(Layer::Met3, Rect::at(x - w3, track.centre().y, x + w3, plan.y_vcm + w3));
        }
        let vcm_route = Rect::at(x_gb - w3, plan.y_vcm - w3, edge.x1, plan.y_vcm + w3);
        cell.add(Layer::Met3, vcm_route);

        // vss: down the left side from the ref array's fence to the ladder's ring
        let ladder_ring = plan.ladder.grow(-IMPLANT_ENCLOSE_P.value);
        let y_vt = ladder_ring.y1 - RING_WIDTH / 2;
        let y_vref = plan.cref.centre().y;
        cell.add(Layer::Met4, Rect::at(plan.x_vss - w4, y_vt - w4, plan.x_vss + w4, y_vref + w4));
        cell.add(Layer::Met4, Rect::at(plan.x_vss - w4, y_vref - w4, plan.cref.x0 + mim::fence_width(), y_vref + w4));
        let x_tie = ladder_ring.x0 + TRACK_END;
        cell.add(Layer::Met4, Rect::at(plan.x_vss - w4, y_vt - w4, x_tie + w4, y_vt + w4));
        down_to_met1(&mut cell, x_tie, y_vt);
        let met3 = Track::of(Layer::Met3);
        let y_vss = met3.at_or_past(edge.y0, y_vt);
        route::via3(&mut cell, plan.x_vss, y_vss);
        let vss_route = Rect::at(edge.x0, y_vss - w3, plan.x_vss, y_vss + w3);
        cell.add(Layer::Met3, vss_route);

        // in: the Cc array's met3 edge out to the left
        let cc_bot = at(&cc, plan.cc, mim::BOT, Layer::Met3);
        let y_in = met3.nearest(edge.y0, plan.cc.centre().y);
        let in_route = Rect::at(edge.x0, y_in - w4, cc_bot.x1, y_in + w4);
        cell.add(Layer::Met3, in_route);

        // the n-well loop, tied to vdd from both drain tracks
        let sides = plan.ring.draw(&mut cell);
        let y_ring = sides.bottom.centre().y;
        let (x_db, x_da) = (db.x1 - TRACK_END, da.x1 - TRACK_END);
        for (x, track) in [(x_db, db), (x_da, da)] {
            route::via2(&mut cell, x, track.centre().y);
            cell.add(Layer::Met3, Rect::at(x - w3, y_ring - w3, x + w3, track.centre().y));
            up_from_met1(&mut cell, x, y_ring);
        }
        let vdd_pin = route::met4_edge_pin(&mut cell, &edge, x_da, edge.y0 + route::PIN_CLEAR);

        // ibias: the ladder's bus down to the bottom edge
        let x_ib = snap_down(bus.centre().x);
        let y_bus = bus.centre().y;
        route::via1(&mut cell, x_ib, y_bus);
        cell.add(Layer::Met2, Rect::at(x_ib, y_bus - route::via_pad() / 2, x_ib + VIA_STEP, y_bus + route::via_pad() / 2));
        route::via2(&mut cell, x_ib + VIA_STEP, y_bus);
        cell.add(Layer::Met3, Rect::at(x_ib + VIA_STEP, y_bus - w3, x_ib + 2 * VIA_STEP, y_bus + w3));
        let ibias_pin = route::met4_edge_pin(&mut cell, &edge, x_ib + 2 * VIA_STEP, y_bus);

        // out and ref leave the right verticals on met3 along the band
        route::via3(&mut cell, plan.x_out, plan.y_out);
        let out_route = Rect::at(plan.x_out, plan.y_out - w3, edge.x1, plan.y_out + w3);
        cell.add(Layer::Met3, out_route);
        route::via3(&mut cell, plan.x_ref, plan.y_ref);
        let ref_route = Rect::at(plan.x_ref, plan.y_ref - w3, edge.x1, plan.y_ref + w3);
        cell.add(Layer::Met3, ref_route);

        // pins in the subcircuit's port order, each the stub of its route at the edge
        let mut stub = |route: Rect| {
            let stub = route::edge_stub(&route, &edge);
            cell.add(Layer::Met3, stub);
            stub
        };
        let (in_pin, out_pin, ref_pin, vcm_pin, vss_pin) = (stub(in_route), stub(out_route), stub(ref_route), stub(vcm_route), stub(vss_route));
        cell.pin("in", Layer::Met3, in_pin, PinUse::Signal);
        cell.pin("out", Layer::Met3, out_pin, PinUse::Signal);
        cell.pin("ref", Layer::Met3, ref_pin, PinUse::Signal);
        cell.pin("vcm", Layer::Met3, vcm_pin, PinUse::Signal);
        cell.pin(DUMP, Layer::Met4, ibias_pin, PinUse::Signal);
        cell.pin("vdd", Layer::Met4, vdd_pin, PinUse::Power);
        cell.pin("vss", Layer::Met3, vss_pin, PinUse::Ground);
        cell.set_directions(&crate::cells::hpf::directions()).expect("the pin table directs every signal port");
        cell.normalise();
        cell
    }
}

/// The via2 that a primitive's reach leaves room for at the right end of a track.
fn track_end(track: Rect) -> i64 {
    track.x1 - route::via2_pads().0 .0 / 2 - crate::geom::GRID
}

/// From a met4 route at (x, y) down to the met2 track below: a via3, a met3 step, a via2.
fn down_to_track(cell: &mut Cell, x: i64, y: i64) {
    route::via3(cell, x, y);
    let half = route::via3_pads().0 .1 / 2;
    cell.add(Layer::Met3, Rect::at(x, y - half, x + VIA_STEP, y + half));
    route::via2(cell, x + VIA_STEP, y);
}

/// From a met4 route at (x, y) down to met1: via3, via2 and via1, each a step further right.
fn down_to_met1(cell: &mut Cell, x: i64, y: i64) {
    route::via3(cell, x, y);
    let half3 = route::via3_pads().0 .1 / 2;
    cell.add(Layer::Met3, Rect::at(x, y - half3, x + VIA_STEP, y + half3));
    route::via2(cell, x + VIA_STEP, y);
    let half2 = route::via_pad() / 2;
    cell.add(Layer::Met2, Rect::at(x + VIA_STEP, y - half2, x + 2 * VIA_STEP, y + half2));
    route::via1(cell, x + 2 * VIA_STEP, y);
}

/// From a met3 route at (x, y) down to met1: a via2, a met2 step, a via1.
fn up_from_met1(cell: &mut Cell, x: i64, y: i64) {
    route::via2(cell, x, y);
    let half = route::via_pad() / 2;
    cell.add(Layer::Met2, Rect::at(x, y - half, x + VIA_STEP, y + half));
    route::via1(cell, x + VIA_STEP, y);
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn band_holds_three_routes() {
        let parts = Parts { ladder: (166660, 13520), pair: (69220, 12295), cc: (281920, 158560), cref: (281920, 66040) };
        let plan = Floorplan::new(&parts);
        assert!(plan.y_ref - MET4_ROUTE / 2 >= plan.ladder.y1.max(plan.pair.y1) + ROUTE_SPACE);
        assert!(plan.cc.y0 - (plan.y_vcm + MET4_ROUTE / 2) >= ROUTE_SPACE);
        assert_eq!(plan.pair.x1, plan.cc.x1);
        assert!(plan.x_out - MET4_ROUTE / 2 - plan.cc.x1 >= ROUTE_SPACE);
    }
}
