//! Channel below a row of units: one met2 track a net, shared by nets whose spans don't overlap, and
//! each met1 strap carried straight down to its net's track through a via1.

use crate::cell::Cell;
use crate::geom::{Rect, GRID};
use crate::tech::sky130::*;
use crate::tech::Layer;
use std::collections::BTreeMap;

/// A met1 strap to bring down to the track of `net`.
#[derive(Debug, Clone, PartialEq)]
pub struct Drop {
    pub net: String,
    pub strap: Rect,
}

/// Side of the square met1 and met2 pads around a via1.
pub fn via_pad() -> i64 {
    VIA1.value + 2 * MET1_ENCLOSE_VIA1_ONE_WAY.value.max(MET2_ENCLOSE_VIA1_ONE_WAY.value)
}

pub fn track_pitch() -> i64 {
    via_pad() + MET2_SPACE.value + 2 * GRID
}

#[derive(Debug, Clone, PartialEq)]
pub struct Channel {
    /// met2 track of each net
    pub tracks: BTreeMap<String, Rect>,
    /// the channel's edge away from the row
    pub far: i64,
}

/// A via1 with its met1 and met2 pads centred on (x, y).
pub fn via1(cell: &mut Cell, x: i64, y: i64) {
    let pad = via_pad();
    stacked(cell, x, y, VIA1.value, (Layer::Via1, Layer::Met1, Layer::Met2), ((pad, pad), (pad, pad)));
}

/// Pads of a via2, met2 then met3: the met2 is widened along x to the one-way enclosure.
pub fn via2_pads() -> ((i64, i64), (i64, i64)) {
    let met2 = (VIA2.value + 2 * MET2_ENCLOSE_VIA2_ONE_WAY.value, VIA2.value + 2 * MET2_ENCLOSE_VIA2.value);
    let side = VIA2.value + 2 * MET3_ENCLOSE_VIA2.value;
    (met2, (side, side))
}

/// A square cut of `side` on `layers.0` with a pad of the given size on each metal, centred on (x, y).
fn stacked(cell: &mut Cell, x: i64, y: i64, side: i64, layers: (Layer, Layer, Layer), pads: ((i64, i64), (i64, i64))) {
    let (cut, lower, upper) = layers;
    let ((w0, h0), (w1, h1)) = pads;
    cell.add(cut, Rect::centred(x, y, side, side));
    cell.add(lower, Rect::centred(x, y, w0, h0));
    cell.add(upper, Rect::centred(x, y, w1, h1));
}

/// A via2 with its met2 and met3 pads centred on (x, y).
pub fn via2(cell: &mut Cell, x: i64, y: i64) {
    stacked(cell, x, y, VIA2.value, (Layer::Via2, Layer::Met2, Layer::Met3), via2_pads());
}

/// Pads of a via3, met3 then met4.
pub fn via3_pads() -> ((i64, i64), (i64, i64)) {
    let met3 = (VIA3.value + 2 * MET3_ENCLOSE_VIA3_ONE_WAY.value, VIA3.value + 2 * MET3_ENCLOSE_VIA3.value);
    let side = VIA3.value + 2 * MET4_ENCLOSE_VIA3.value;
    (met3, (side, side))
}

/// A via3 with its met3 and met4 pads centred on (x, y).
pub fn via3(cell: &mut Cell, x: i64, y: i64) {
    stacked(cell, x, y, VIA3.value, (Layer::Via3, Layer::Met3, Layer::Met4), via3_pads());
}

/// How far a pin reaches into the cell from its edge. The LEF leaves only this stub open to a router.
pub const PIN_LENGTH: i64 = 1000;

/// Width of a pin stub on met3 or met4.
pub const PIN_WIDTH: i64 = 400;

/// Least distance from the edge to a via or jog behind a pin, so that the LEF's opening around the stub
/// holds nothing but the stub's own straight run.
pub const PIN_CLEAR: i64 = PIN_LENGTH + MET4_WIDE_SPACE.value + PIN_WIDTH / 2;

/// The part of `route` within `PIN_LENGTH` of the side of `edge` that it reaches.
pub fn edge_stub(route: &Rect, edge: &Rect) -> Rect {
    if route.x0 == edge.x0 {
        Rect::at(route.x0, route.y0, route.x0 + PIN_LENGTH, route.y1)
    } else if route.x1 == edge.x1 {
        Rect::at(route.x1 - PIN_LENGTH, route.y0, route.x1, route.y1)
    } else if route.y0 == edge.y0 {
        Rect::at(route.x0, route.y0, route.x1, route.y0 + PIN_LENGTH)
    } else {
        assert_eq!(route.y1, edge.y1, "a pin's route reaches the cell's edge");
        Rect::at(route.x0, route.y1 - PIN_LENGTH, route.x1, route.y1)
    }
}

/// A met4 pin on the bottom or top side of `edge`, on the met4 track nearest `x`, reached from met3 at
/// (x, y) through a via3, a met4 jog along y and a met4 run to the edge. Returns the pin's stub, which is
/// drawn as well. The via must stand `PIN_CLEAR` or more from the edge.
pub fn met4_edge_pin(cell: &mut Cell, edge: &Rect, x: i64, y: i64) -> Rect {
    assert!((y - edge.y0).min(edge.y1 - y) >= PIN_CLEAR, "a pin's via3 stands {} nm from the edge", (y - edge.y0).min(edge.y1 - y));
    let track = Track::of(Layer::Met4).nearest(edge.x0, x);
    let half = PIN_WIDTH / 2;
    via3(cell, x, y);
    cell.add(Layer::Met4, Rect::at(x.min(track) - half, y - half, x.max(track) + half, y + half));
    let bottom = y - edge.y0 < edge.y1 - y;
    let run = if bottom { Rect::at(track - half, edge.y0, track + half, y + half) } else { Rect::at(track - half, y - half, track + half, edge.y1) };
    cell.add(Layer::Met4, run);
    let stub = edge_stub(&run, edge);
    cell.add(Layer::Met4, stub);
    stub
}

/// A grid of square cuts centred in `area`, row by row, and the box that encloses them by `enclose`. The
/// generators size every area to hold one cut at least.
pub fn cut_grid(cell: &mut Cell, layer: Layer, area: Rect, cut: i64, space: i64, enclose: i64) -> Rect {
    let xs = crate::geom::cut_row(area.x0, area.x1, cut, space).expect("the area holds one cut");
    let ys = crate::geom::cut_row(area.y0, area.y1, cut, space).expect("the area holds one cut");
    for &y in &ys {
        for &x in &xs {
            cell.add(layer, Rect::at(x, y, x + cut, y + cut));
        }
    }
    Rect::at(xs[0] - enclose, ys[0] - enclose, xs[xs.len() - 1] + cut + enclose, ys[ys.len() - 1] + cut + enclose)
}

/// Which way a channel grows from its edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    /// below a row: the edge is the channel's top and straps run down
    Below,
    /// above a row: the edge is the channel's bottom and straps run up
    Above,
}

/// Routes the drops in a channel that starts at `edge` and grows away from the row.
pub fn channel(cell: &mut Cell, drops: &[Drop], edge: i64, side: Side) -> Channel {
    channel_reaching(cell, drops, &BTreeMap::new(), edge, side)
}

/// As `channel`, with the track of each net in `reach` carried at least to that x, where a via2 will land.
pub fn channel_reaching(cell: &mut Cell, drops: &[Drop], reach: &BTreeMap<String, i64>, edge: i64, side: Side) -> Channel {
    let pad = via_pad();

    // net spans, then first-fit tracks in order of left edge
    let mut spans: BTreeMap<&str, (i64, i64)> = BTreeMap::new();
    for d in drops {
        let x = d.strap.centre().x;
        let span = spans.entry(&d.net).or_insert((x, x));
        span.0 = span.0.min(x);
        span.1 = span.1.max(x);
    }
    let via2_half = via2_pads().0 .0 / 2 - pad / 2 + GRID;
    for (net, &x) in reach {
        if let Some(span) = spans.get_mut(net.as_str()) {
            span.0 = span.0.min(x - via2_half);
            span.1 = span.1.max(x + via2_half);
        }
    }
    let mut order: Vec<(&str, (i64, i64))> = spans.into_iter().collect();
    order.sort_by_key(|(net, (x0, _))| (*x0, net.to_string()));
    let gap = 2 * MET2_SPACE.value;
    let mut track_ends: Vec<i64> = Vec::new();
    let mut assigned: BTreeMap<String, (usize, i64, i64)> = BTreeMap::new();
    for (net, (x0, x1)) in order {
        let (left, right) = (x0 - pad / 2, x1 + pad / 2);
        let track = match track_ends.iter().position(|&end| end + gap <= left) {
            Some(t) => t,
            None => {
                track_ends.push(i64::MIN);
                track_ends.len() - 1
            }
        };
        track_ends[track] = right;
        assigned.insert(net.to_string(), (track, left, right));
    }

    let centre = |t: usize| match side {
        Side::Below => edge - pad / 2 - t as i64 * track_pitch(),
        Side::Above => edge + pad / 2 + t as i64 * track_pitch(),
    };
    let mut tracks = BTreeMap::new();
    for (net, &(t, left, right)) in &assigned {
        let y = centre(t);
        let rect = Rect::at(left, y - pad / 2, right, y + pad / 2);
        cell.add(Layer::Met2, rect);
        tracks.insert(net.clone(), rect);
    }
    for d in drops {
        let y = centre(assigned[&d.net].0);
        let x = d.strap.centre().x;
        let from = match side {
            Side::Below => d.strap.y0 + MET1_WIDTH.value,
            Side::Above => d.strap.y1 - MET1_WIDTH.value,
        };
        cell.add(Layer::Met1, Rect::at(d.strap.x0, y, d.strap.x1, from));
        via1(cell, x, y);
    }
    let last = centre(track_ends.len().saturating_sub(1));
    let far = match side {
        Side::Below => last - pad / 2,
        Side::Above => last + pad / 2,
    };
    Channel { tracks, far }
}
