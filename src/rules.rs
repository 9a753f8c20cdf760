//! furl's own rules, read from written GDS: the guard rings, and the npc around every poly contact, which
//! the kit's sign-off deck leaves out.

use crate::error::{Error, Result};
use crate::geom::{um_text, Rect};
use crate::tech::sky130::NPC_ENCLOSE_POLY_LICON;
use crate::tech::Layer;
use gds21::{GdsElement, GdsError, GdsLibrary};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Farthest a gate may lie from its ring, nm. The kit's latch-up rules LU.2 and LU.3 (Magic deck) ask
/// for a tap within 15 um of every diffusion.
pub const TAP_DISTANCE: i64 = 15_000;

/// Widest gap between neighbouring contacts along a ring, nm. A ring drawn at the kit's contact pitch
/// leaves 0.17 um along its sides and about 0.5 um at a corner of a 0.5 um ring, so this passes rings up
/// to about 1.3 um wide and fails one that has lost three neighbouring contacts.
pub const CONTACT_GAP: i64 = 1_000;

/// Least npc around a poly contact, nm: the kit's licon.15, stated in its full KLayout deck.
pub const NPC_ENCLOSURE: i64 = NPC_ENCLOSE_POLY_LICON.value;

/// Farthest an npc enclosure is measured, nm; a wider one is reported as this.
const NPC_REACH: i64 = 2_000;

const LABEL_DATATYPES: [i16; 2] = [5, 16];
const PIN_DATATYPE: i16 = 16;

/// A text on a metal, as Magic reads a port.
#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: i64,
    pub y: i64,
}

/// One flat cell: rectangles by layer, in nm, and its labels.
#[derive(Debug, Clone, Default)]
pub struct Layout {
    pub name: String,
    pub shapes: BTreeMap<Layer, Vec<Rect>>,
    pub labels: Vec<Label>,
}

impl Layout {
    pub fn on(&self, layer: Layer) -> &[Rect] {
        self.shapes.get(&layer).map_or(&[], Vec::as_slice)
    }
}

fn gds_error(e: &GdsError) -> String {
    let text = match e {
        GdsError::Parse { msg, bytepos, .. } => format!("{msg} at byte {bytepos}"),
        other => format!("{other:?}"),
    };
    text.chars().take(160).collect()
}

/// Reads the one structure of a GDS file. Anything the rule can't judge (hierarchy, paths, diagonal
/// edges, a database unit that isn't a whole number of nm) is refused.
pub fn read(path: &Path) -> Result<Layout> {
    let file = path.display().to_string();
    let bytes = std::fs::read(path).map_err(|e| Error::new(&file, format!("can't read: {e}")))?;

    // gds21 can panic on a truncated record, so a panic is turned into a refusal
    let hook = std::panic::take_hook();
    std::panic::set_hook(Box::new(|_| {}));
    let parsed = std::panic::catch_unwind(|| GdsLibrary::from_bytes(&bytes));
    std::panic::set_hook(hook);
    let lib = match parsed {
        Ok(Ok(lib)) => lib,
        Ok(Err(e)) => return Err(Error::new(&file, format!("not a readable GDS: {}", gds_error(&e)))),
        Err(_) => return Err(Error::new(&file, "not a readable GDS: the reader stopped on a broken record")),
    };
    from_library(&lib).map_err(|message| Error::new(&file, message))
}

fn from_library(lib: &GdsLibrary) -> std::result::Result<Layout, String> {
    let per_nm = lib.units.db_unit() / 1e-9;
    let scale = per_nm.round() as i64;
    if !(per_nm.is_finite() && scale >= 1 && (per_nm - scale as f64).abs() < 1e-6) {
        return Err(format!("database unit of {} m is not a whole number of nm", lib.units.db_unit()));
    }
    let [structure] = lib.structs.as_slice() else {
        return Err(format!("holds {} structures, and furl rules reads one flat cell", lib.structs.len()));
    };

    let mut layout = Layout { name: structure.name.clone(), ..Layout::default() };
    let drawn = |layer: i16, datatype: i16| match Layer::from_gds(layer, 20) {
        Some(metal) if datatype == PIN_DATATYPE && metal.is_metal() => Some(metal),
        _ => Layer::from_gds(layer, datatype),
    };
    for elem in &structure.elems {
        match elem {
            GdsElement::GdsBoundary(b) => {
                let Some(layer) = drawn(b.layer, b.datatype) else { continue };
                let points: Vec<(i64, i64)> = b.xy.iter().map(|p| (p.x as i64 * scale, p.y as i64 * scale)).collect();
                let rects = rectangles(&points).ok_or_else(|| {
                    let (x, y) = points.first().copied().unwrap_or_default();
                    format!("boundary on {}/{} at ({}, {}) um is not a rectilinear polygon", b.layer, b.datatype, um_text(x), um_text(y))
                })?;
                layout.shapes.entry(layer).or_default().extend(rects);
            }
            GdsElement::GdsTextElem(t) => {
                let metal = Layer::from_gds(t.layer, 20).filter(|l| l.is_metal());
                if let (Some(layer), true) = (metal, LABEL_DATATYPES.contains(&t.texttype)) {
                    layout.labels.push(Label { text: t.string.clone(), layer, x: t.xy.x as i64 * scale, y: t.xy.y as i64 * scale });
                }
            }
            GdsElement::GdsStructRef(r) => return Err(format!("places an instance of {}, and furl rules reads flat cells only", r.name)),
            GdsElement::GdsArrayRef(r) => return Err(format!("places an array of {}, and furl rules reads flat cells only", r.name)),
            GdsElement::GdsPath(p) if drawn(p.layer, p.datatype).is_some() => {
                return Err(format!("draws a path on {}/{}, which furl rules does not read", p.layer, p.datatype))
            }
            GdsElement::GdsBox(b) if drawn(b.layer, b.boxtype).is_some() => {
                return Err(format!("draws a box element on {}/{}, which furl rules does not read", b.layer, b.boxtype))
            }
            GdsElement::GdsPath(_) | GdsElement::GdsBox(_) | GdsElement::GdsNode(_) => {}
        }
    }
    Ok(layout)
}

/// Splits a rectilinear polygon into rectangles, one horizontal slab at a time. None for a polygon
/// with a diagonal edge or fewer than four corners.
fn rectangles(points: &[(i64, i64)]) -> Option<Vec<Rect>> {
    let mut corners = points.to_vec();
    if corners.len() > 1 && corners.first() == corners.last() {
        corners.pop();
    }
    if corners.len() < 4 {
        return None;
    }
    let mut verticals = Vec::new();
    for (i, &(xa, ya)) in corners.iter().enumerate() {
        let (xb, yb) = corners[(i + 1) % corners.len()];
        if xa == xb {
            verticals.push((xa, ya.min(yb), ya.max(yb)));
        } else if ya != yb {
            return None;
        }
    }
    let mut ys: Vec<i64> = corners.iter().map(|c| c.1).collect();
    ys.sort_unstable();
    ys.dedup();
    let mut rects = Vec::new();
    for slab in ys.windows(2) {
        let (y0, y1) = (slab[0], slab[1]);
        let mut xs: Vec<i64> = verticals.iter().filter(|v| v.1 <= y0 && y1 <= v.2).map(|v| v.0).collect();
        if xs.len() % 2 == 1 {
            return None;
        }
        xs.sort_unstable();
        rects.extend(xs.chunks(2).filter(|p| p[0] < p[1]).map(|p| Rect { x0: p[0], y0, x1: p[1], y1 }));
    }
    Some(rects)
}

// rectangle sets

fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let r = Rect { x0: a.x0.max(b.x0), y0: a.y0.max(b.y0), x1: a.x1.min(b.x1), y1: a.y1.min(b.y1) };
    (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
}

fn grown(r: &Rect, by: i64) -> Rect {
    Rect { x0: r.x0 - by, y0: r.y0 - by, x1: r.x1 + by, y1: r.y1 + by }
}

fn intersect(a: &[Rect], b: &[Rect]) -> Vec<Rect> {
    a.iter().flat_map(|ra| b.iter().filter_map(move |rb| overlap(ra, rb))).collect()
}

fn minus(p: &Rect, cut: &Rect) -> Vec<Rect> {
    let Some(o) = overlap(p, cut) else { return vec![*p] };
    let mut pieces = Vec::new();
    if p.y0 < o.y0 {
        pieces.push(Rect { y1: o.y0, ..*p });
    }
    if o.y1 < p.y1 {
        pieces.push(Rect { y0: o.y1, ..*p });
    }
    if p.x0 < o.x0 {
        pieces.push(Rect { x0: p.x0, y0: o.y0, x1: o.x0, y1: o.y1 });
    }
    if o.x1 < p.x1 {
        pieces.push(Rect { x0: o.x1, y0: o.y0, x1: p.x1, y1: o.y1 });
    }
    pieces
}

fn subtract(a: &[Rect], b: &[Rect]) -> Vec<Rect> {
    let mut pieces = a.to_vec();
    for cut in b {
        if pieces.is_empty() {
            break;
        }
        pieces = pieces.iter().flat_map(|p| minus(p, cut)).collect();
    }
    pieces
}

fn area(rects: &[Rect]) -> i64 {
    let mut pieces: Vec<Rect> = Vec::new();
    for r in rects {
        let fresh = subtract(&[*r], &pieces);
        pieces.extend(fresh);
    }
    pieces.iter().map(Rect::area).sum()
}

fn bbox(rects: &[Rect]) -> Option<Rect> {
    rects.iter().copied().reduce(|a, b| a.union(&b))
}

/// True when the two overlap or share an edge of some length; a shared corner alone does not join.
fn joined(a: &Rect, b: &Rect) -> bool {
    let (x0, x1) = (a.x0.max(b.x0), a.x1.min(b.x1));
    let (y0, y1) = (a.y0.max(b.y0), a.y1.min(b.y1));
    (x0 < x1 && y0 <= y1) || (y0 < y1 && x0 <= x1)
}

fn find(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

fn unite(parent: &mut [usize], a: usize, b: usize) {
    let (ra, rb) = (find(parent, a), find(parent, b));
    if ra != rb {
        parent[ra.max(rb)] = ra.min(rb);
    }
}

/// Joins every pair of joined rectangles, sweeping in x.
fn join_all(rects: &[Rect], parent: &mut [usize], offset: usize) {
    let mut order: Vec<usize> = (0..rects.len()).collect();
    order.sort_by_key(|&i| rects[i].x0);
    for (k, &i) in order.iter().enumerate() {
        for &j in &order[k + 1..] {
            if rects[j].x0 > rects[i].x1 {
                break;
            }
            if joined(&rects[i], &rects[j]) {
                unite(parent, offset + i, offset + j);
            }
        }
    }
}

/// Connected pieces, in order of their first rectangle.
fn components(rects: &[Rect]) -> Vec<Vec<Rect>> {
    let mut parent: Vec<usize> = (0..rects.len()).collect();
    join_all(rects, &mut parent, 0);
    let mut groups: BTreeMap<usize, Vec<Rect>> = BTreeMap::new();
    for (i, r) in rects.iter().enumerate() {
        let root = find(&mut parent, i);
        groups.entry(root).or_default().push(*r);
    }
    groups.into_values().collect()
}

/// Merges rectangles that continue one another in a row or a column, which keeps the grids of long
/// contact rows small.
fn merged(rects: &[Rect]) -> Vec<Rect> {
    let mut out = rects.to_vec();
    for along_x in [true, false] {
        let key = |r: &Rect| if along_x { (r.y0, r.y1, r.x0, r.x1) } else { (r.x0, r.x1, r.y0, r.y1) };
        out.sort_by_key(key);
        let mut next: Vec<Rect> = Vec::new();
        for r in out {
            match next.last_mut() {
                Some(last) if along_x && last.y0 == r.y0 && last.y1 == r.y1 && r.x0 <= last.x1 => last.x1 = last.x1.max(r.x1),
                Some(last) if !along_x && last.x0 == r.x0 && last.x1 == r.x1 && r.y0 <= last.y1 => last.y1 = last.y1.max(r.y1),
                _ => next.push(r),
            }
        }
        out = next;
    }
    out
}

// enclosure on a compressed grid

const FILLED: u32 = u32::MAX;

/// The plane cut at every edge of a set of rectangles, each cell filled or labelled by the empty region
/// it belongs to: 0 for the outside, 1 and up for the holes. Empty cells join across corners, so two
/// rectangles that touch only at a corner leave a gap.
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    labels: Vec<u32>,
}

impl Grid {
    fn new(filled: &[Rect], also: &[Rect]) -> Grid {
        let all: Vec<Rect> = filled.iter().chain(also).copied().collect();
        let frame = grown(&bbox(&all).unwrap_or(Rect { x0: 0, y0: 0, x1: 1, y1: 1 }), 1);
        let mut xs: Vec<i64> = all.iter().flat_map(|r| [r.x0, r.x1]).chain([frame.x0, frame.x1]).collect();
        let mut ys: Vec<i64> = all.iter().flat_map(|r| [r.y0, r.y1]).chain([frame.y0, frame.y1]).collect();
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let mut grid = Grid { labels: vec![0; (xs.len() - 1) * (ys.len() - 1)], xs, ys };
        for r in filled {
            let (i0, i1, j0, j1) = grid.span(r);
            for j in j0..j1 {
                for i in i0..i1 {
                    let k = grid.at(i, j);
                    grid.labels[k] = FILLED;
                }
            }
        }
        grid.label();
        grid
    }

    fn nx(&self) -> usize {
        self.xs.len() - 1
    }

    fn ny(&self) -> usize {
        self.ys.len() - 1
    }

    fn at(&self, i: usize, j: usize) -> usize {
        j * self.nx() + i
    }

    /// Cell columns and rows that a rectangle made of grid edges covers.
    fn span(&self, r: &Rect) -> (usize, usize, usize, usize) {
        let x = |v: i64| self.xs.partition_point(|&e| e < v);
        let y = |v: i64| self.ys.partition_point(|&e| e < v);
        (x(r.x0), x(r.x1), y(r.y0), y(r.y1))
    }

    /// The cell that holds a point, edges going to the cell above and to the right.
    fn cell(&self, x: i64, y: i64) -> usize {
        let i = self.xs.partition_point(|&e| e <= x).clamp(1, self.nx()) - 1;
        let j = self.ys.partition_point(|&e| e <= y).clamp(1, self.ny()) - 1;
        self.at(i, j)
    }

    fn cell_rect(&self, k: usize) -> Rect {
        let (i, j) = (k % self.nx(), k / self.nx());
        Rect { x0: self.xs[i], y0: self.ys[j], x1: self.xs[i + 1], y1: self.ys[j + 1] }
    }

    fn label(&mut self) {
        let unset = FILLED - 1;
        for l in self.labels.iter_mut().filter(|l| **l != FILLED) {
            *l = unset;
        }
        let (nx, ny) = (self.nx() as i64, self.ny() as i64);
        let mut next = 0;
        for start in 0..self.labels.len() {
            if self.labels[start] != unset {
                continue;
            }
            self.labels[start] = next;
            let mut stack = vec![start];
            while let Some(k) = stack.pop() {
                let (i, j) = ((k as i64) % nx, (k as i64) / nx);
                for (di, dj) in [(-1, -1), (0, -1), (1, -1), (-1, 0), (1, 0), (-1, 1), (0, 1), (1, 1)] {
                    let (a, b) = (i + di, j + dj);
                    if a < 0 || b < 0 || a >= nx || b >= ny {
                        continue;
                    }
                    let n = (b * nx + a) as usize;
                    if self.labels[n] == unset {
                        self.labels[n] = next;
                        stack.push(n);
                    }
                }
            }
            next += 1;
        }
    }

    /// The region of a point's cell, None where the cell is filled.
    fn region(&self, x: i64, y: i64) -> Option<u32> {
        Some(self.labels[self.cell(x, y)]).filter(|&l| l != FILLED)
    }
}

/// A closed region: the set of rectangles and its grid.
struct Loop {
    rects: Vec<Rect>,
    grid: Grid,
}

impl Loop {
    fn new(rects: Vec<Rect>) -> Loop {
        let grid = Grid::new(&rects, &[]);
        Loop { rects, grid }
    }

    /// The hole that holds every piece of a target, if one does.
    fn hole(&self, target: &[Rect]) -> Option<u32> {
        if !intersect(target, &self.rects).is_empty() {
            return None;
        }
        let holes: BTreeSet<Option<u32>> = target.iter().map(|r| self.grid.region((r.x0 + r.x1) / 2, (r.y0 + r.y1) / 2)).collect();
        match holes.into_iter().collect::<Vec<_>>().as_slice() {
            [Some(h)] if *h > 0 => Some(*h),
            _ => None,
        }
    }
}

/// Where a ring's band leaks: the part of `band` outside `layer` that joins the target's side to the
/// rest of the plane, as its bounding box.
fn leak(band: &[Rect], layer: &[Rect], target: &[Rect]) -> Option<Rect> {
    let grid = Grid::new(layer, &[band, target].concat());
    let centre = target.first()?.centre();
    let inside = grid.region(centre.x, centre.y)?;
    let mut in_band = vec![false; grid.labels.len()];
    for r in band {
        let (i0, i1, j0, j1) = grid.span(r);
        for j in j0..j1 {
            for i in i0..i1 {
                in_band[grid.at(i, j)] = true;
            }
        }
    }
    let cells: Vec<Rect> = (0..grid.labels.len()).filter(|&k| in_band[k] && grid.labels[k] == inside).map(|k| grid.cell_rect(k)).collect();
    bbox(&cells)
}

// the rule

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Kind {
    Substrate,
    Nwell,
}

impl Kind {
    fn ring(self) -> &'static str {
        match self {
            Kind::Substrate => "substrate ring",
            Kind::Nwell => "n-well ring",
        }
    }

    fn net(self) -> &'static str {
        match self {
            Kind::Substrate => "vss",
            Kind::Nwell => "vdd",
        }
    }

    fn device(self) -> &'static str {
        match self {
            Kind::Substrate => "NMOS",
            Kind::Nwell => "PMOS",
        }
    }

    fn implant(self) -> Layer {
        match self {
            Kind::Substrate => Layer::Psdm,
            Kind::Nwell => Layer::Nsdm,
        }
    }
}

fn layer_name(layer: Layer) -> &'static str {
    match layer {
        Layer::Tap => "tap",
        Layer::Psdm => "psdm",
        Layer::Nsdm => "nsdm",
        Layer::Nwell => "nwell",
        Layer::Licon => "licon",
        Layer::Mcon => "mcon",
        other => other.lef_name().unwrap_or("a layer"),
    }
}

fn point_text(x: i64, y: i64) -> String {
    format!("({}, {})", um_text(x), um_text(y))
}

pub fn box_text(r: &Rect) -> String {
    format!("{}-{} um", point_text(r.x0, r.y0), point_text(r.x1, r.y1))
}

/// Electrical nets of li1 up to met5 and the MiM top plate, with the labels on each.
struct Nets {
    shapes: Vec<(Layer, Rect)>,
    root: Vec<usize>,
    labels: BTreeMap<usize, BTreeSet<String>>,
}

const CONDUCTORS: [Layer; 7] = [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Capm, Layer::Met4, Layer::Met5];

impl Nets {
    fn new(layout: &Layout) -> Nets {
        let mut shapes = Vec::new();
        let mut starts = BTreeMap::new();
        for layer in CONDUCTORS {
            starts.insert(layer, shapes.len());
            shapes.extend(layout.on(layer).iter().map(|r| (layer, *r)));
        }
        let mut parent: Vec<usize> = (0..shapes.len()).collect();
        for layer in CONDUCTORS {
            let rects: Vec<Rect> = layout.on(layer).to_vec();
            join_all(&rects, &mut parent, starts[&layer]);
        }

        // a via3 over a MiM top plate lands on the capm, not on the met3 plate below it
        let capm = layout.on(Layer::Capm);
        let vias = [
            (Layer::Mcon, Layer::Li, Layer::Met1),
            (Layer::Via1, Layer::Met1, Layer::Met2),
            (Layer::Via2, Layer::Met2, Layer::Met3),
            (Layer::Via3, Layer::Met3, Layer::Met4),
            (Layer::Via4, Layer::Met4, Layer::Met5),
        ];
        let mut by_layer: BTreeMap<Layer, Vec<usize>> = BTreeMap::new();
        for (i, (layer, _)) in shapes.iter().enumerate() {
            by_layer.entry(*layer).or_default().push(i);
        }
        for (via, below, above) in vias {
            for cut in layout.on(via) {
                let below = if via == Layer::Via3 && capm.iter().any(|c| overlap(c, cut).is_some()) { Layer::Capm } else { below };
                let touching: Vec<usize> = [below, above]
                    .iter()
                    .flat_map(|l| by_layer.get(l).into_iter().flatten())
                    .copied()
                    .filter(|&i| overlap(&shapes[i].1, cut).is_some())
                    .collect();
                for pair in touching.windows(2) {
                    unite(&mut parent, pair[0], pair[1]);
                }
            }
        }
        let root: Vec<usize> = (0..shapes.len()).map(|i| find(&mut parent, i)).collect();
        let mut labels: BTreeMap<usize, BTreeSet<String>> = BTreeMap::new();
        for label in &layout.labels {
            let on = |(layer, r): &(Layer, Rect)| *layer == label.layer && r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1;
            for (i, _) in shapes.iter().enumerate().filter(|(_, s)| on(s)) {
                labels.entry(root[i]).or_default().insert(label.text.clone());
            }
        }
        Nets { shapes, root, labels }
    }

    /// Labels of the nets that a set of met1 rectangles lies on.
    fn labels_on_met1(&self, rects: &[Rect]) -> BTreeSet<String> {
        let mut found = BTreeSet::new();
        for (i, (layer, r)) in self.shapes.iter().enumerate() {
            if *layer == Layer::Met1 && rects.iter().any(|c| overlap(c, r).is_some()) {
                found.extend(self.labels.get(&self.root[i]).into_iter().flatten().cloned());
            }
        }
        found
    }
}

/// A candidate ring: one connected piece of the whole stack, with what the rule asks of it.
struct Ring {
    kind: Kind,
    stack: Loop,
    outline: Rect,
    licon: Loop,
    mcon: Loop,
    labels: BTreeSet<String>,
    well: Option<usize>,
}

impl Ring {
    fn name(&self) -> String {
        format!("{} {}", self.kind.ring(), box_text(&self.outline))
    }

    /// The first thing that keeps this ring from serving `target`; None when it serves.
    fn problem(&self, target: &[Rect], well: Option<usize>) -> Option<String> {
        for (chain, layer) in [(&self.licon, Layer::Licon), (&self.mcon, Layer::Mcon)] {
            if chain.hole(target).is_none() {
                let at = leak(&self.stack.rects, &chain.rects, target).map_or(String::new(), |r| format!(" at {}", box_text(&r)));
                return Some(format!("{} has a gap of more than {} um in its {}{at}", self.name(), um_text(CONTACT_GAP), layer_name(layer)));
            }
        }
        let net = self.kind.net();
        let others: Vec<&str> = self.labels.iter().map(String::as_str).filter(|l| *l != net).collect();
        if self.labels.is_empty() {
            return Some(format!("{} is tied to no label", self.name()));
        }
        if !self.labels.contains(net) {
            return Some(format!("{} is tied to {}, not {net}", self.name(), others.join(" and ")));
        }
        if !others.is_empty() {
            return Some(format!("{} is tied to {net} and also to {}", self.name(), others.join(" and ")));
        }
        if well.is_some() && well != self.well {
            return Some(format!("{} is on another n-well than the gate", self.name()));
        }
        None
    }
}

/// The greatest distance from a point of the target to the nearest point of the ring, measured as the
/// kit's decks grow shapes (the larger of the x and y distances), in nm.
fn distance(target: &[Rect], ring: &[Rect]) -> i64 {
    let covered = |d: i64| subtract(target, &ring.iter().map(|r| grown(r, d)).collect::<Vec<_>>()).is_empty();
    let mut high = 1;
    while !covered(high) {
        high *= 2;
    }
    let mut low = 0;
    while low < high {
        let mid = (low + high) / 2;
        if covered(mid) {
            high = mid;
        } else {
            low = mid + 1;
        }
    }
    low
}

/// Poly over diffusion, or a MiM top plate.
struct Device {
    pieces: Vec<Rect>,
    outline: Rect,
    kind: Option<Kind>,
    capacitor: bool,
}

impl Device {
    fn name(&self) -> String {
        let what = match (self.capacitor, self.kind) {
            (true, _) => "capm".to_string(),
            (false, Some(k)) => format!("{} gate", k.device()),
            (false, None) => "gate".to_string(),
        };
        format!("{what} {}", box_text(&self.outline))
    }
}

#[derive(Debug, Clone, PartialEq)]
struct Failure {
    reason: String,
    device: String,
    /// nm, for a gate too far from its ring
    distance: Option<i64>,
}

/// What the rule found in one cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    cell: String,
    /// gates of each kind that passed, with the farthest one's distance and outline
    worst: BTreeMap<Kind, (usize, i64, Rect)>,
    /// the ring that holds the core, where the cell asks for one, with its device count
    core: Option<(Rect, usize)>,
    failures: Vec<Failure>,
    npc: Npc,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.failures.is_empty() && self.npc.short.is_empty()
    }

    /// One line: the cell, pass or FAIL, and what was found.
    pub fn line(&self) -> String {
        if !self.passed() {
            let mut groups: Vec<(&str, Vec<&Failure>)> = Vec::new();
            for f in &self.failures {
                match groups.iter_mut().find(|(reason, _)| *reason == f.reason) {
                    Some((_, members)) => members.push(f),
                    None => groups.push((&f.reason, vec![f])),
                }
            }
            let mut parts: Vec<String> = groups
                .iter()
                .map(|(reason, members)| {
                    let count = if members.len() == 1 { "1 device".to_string() } else { format!("{} devices", members.len()) };
                    match members.iter().filter_map(|m| m.distance.map(|d| (d, *m))).max_by_key(|(d, _)| *d) {
                        Some((d, farthest)) => format!("{reason} ({count}): the farthest, {}, is {} um from it", farthest.device, um_text(d)),
                        None => format!("{reason} ({count}): the first is {}", members[0].device),
                    }
                })
                .collect();
            parts.extend(self.npc.failed());
            return format!("{}  FAIL  {}", self.cell, parts.join("; "));
        }
        let mut parts: Vec<String> = self
            .worst
            .iter()
            .map(|(kind, (count, d, outline))| {
                let (gates, article) = (if *count == 1 { "gate" } else { "gates" }, if *kind == Kind::Nwell { "an" } else { "a" });
                format!(
                    "{count} {} {gates} in {article} {} tied to {}, the farthest {} um from it at {} (at most {} um)",
                    kind.device(),
                    kind.ring(),
                    kind.net(),
                    um_text(*d),
                    box_text(outline),
                    um_text(TAP_DISTANCE)
                )
            })
            .collect();
        if let Some((outline, count)) = &self.core {
            parts.push(format!("the core's {count} devices in the n-well ring {} tied to vdd", box_text(outline)));
        }
        if parts.is_empty() {
            parts.push("no MOS gates".into());
        }
        parts.push(self.npc.passed());
        format!("{}  pass  {}", self.cell, parts.join("; "))
    }
}

/// The npc around each poly contact: how many were judged, the least enclosure with its contact, and every
/// contact under the limit. An enclosure of -1 stands for a contact not wholly in npc.
#[derive(Debug, Clone, PartialEq, Default)]
struct Npc {
    contacts: usize,
    least: Option<(i64, Rect)>,
    short: Vec<(i64, Rect)>,
}

impl Npc {
    fn measure(layout: &Layout) -> Npc {
        let (poly, npc) = (layout.on(Layer::Poly), layout.on(Layer::Npc));
        let mut found = Npc::default();
        for licon in layout.on(Layer::Licon) {
            let on_poly = intersect(&[*licon], poly);
            if on_poly.is_empty() {
                continue;
            }
            let reach = grown(licon, NPC_REACH);
            let near: Vec<Rect> = npc.iter().filter(|r| overlap(r, &reach).is_some()).copied().collect();
            let covered = |d: i64| subtract(&on_poly.iter().map(|r| grown(r, d)).collect::<Vec<_>>(), &near).is_empty();
            let enclosure = if !covered(0) {
                -1
            } else if covered(NPC_REACH) {
                NPC_REACH
            } else {
                let (mut low, mut high) = (0, NPC_REACH);
                while high - low > 1 {
                    let mid = (low + high) / 2;
                    if covered(mid) {
                        low = mid;
                    } else {
                        high = mid;
                    }
                }
                low
            };
            found.contacts += 1;
            if found.least.is_none_or(|(d, _)| enclosure < d) {
                found.least = Some((enclosure, *licon));
            }
            if enclosure < NPC_ENCLOSURE {
                found.short.push((enclosure, *licon));
            }
        }
        found
    }

    fn passed(&self) -> String {
        match self.least {
            None => "no poly contacts".into(),
            Some((d, licon)) => format!(
                "{} poly contacts in npc, the least enclosed by {} um at {} (licon.15, at least {} um)",
                self.contacts,
                um_text(d),
                box_text(&licon),
                um_text(NPC_ENCLOSURE)
            ),
        }
    }

    fn failed(&self) -> Option<String> {
        let (d, licon) = self.least?;
        if self.short.is_empty() {
            return None;
        }
        let count = if self.short.len() == 1 { "1 poly contact".to_string() } else { format!("{} poly contacts", self.short.len()) };
        let least = if d < 0 { format!("{} is not wholly in npc", box_text(&licon)) } else { format!("the least, {}, by {} um", box_text(&licon), um_text(d)) };
        Some(format!("licon.15: {count} of {} enclosed by npc under {} um; {least}", self.contacts, um_text(NPC_ENCLOSURE)))
    }
}

struct Judge<'a> {
    layout: &'a Layout,
    rings: Vec<Ring>,
    taps: Vec<Loop>,
    wells: Vec<Vec<Rect>>,
}

impl<'a> Judge<'a> {
    fn new(layout: &'a Layout) -> Judge<'a> {
        let nets = Nets::new(layout);
        let wells = components(layout.on(Layer::Nwell));
        let mut rings = Vec::new();
        for kind in [Kind::Substrate, Kind::Nwell] {
            let mut stack = intersect(layout.on(Layer::Tap), layout.on(kind.implant()));
            stack = match kind {
                Kind::Substrate => subtract(&stack, layout.on(Layer::Nwell)),
                Kind::Nwell => intersect(&stack, layout.on(Layer::Nwell)),
            };
            stack = intersect(&intersect(&stack, layout.on(Layer::Li)), layout.on(Layer::Met1));
            for piece in components(&stack) {
                let chain = |layer: Layer| {
                    let outline = bbox(&piece).expect("a piece holds rectangles");
                    let cuts: Vec<Rect> = layout
                        .on(layer)
                        .iter()
                        .filter(|c| outline.contains(c) && subtract(&[**c], &piece).is_empty())
                        .map(|c| grown(c, CONTACT_GAP / 2))
                        .collect();
                    Loop::new(merged(&intersect(&piece, &merged(&cuts))))
                };
                let well = wells.iter().position(|w| !intersect(&piece[..1], w).is_empty());
                rings.push(Ring {
                    kind,
                    outline: bbox(&piece).expect("a piece holds rectangles"),
                    licon: chain(Layer::Licon),
                    mcon: chain(Layer::Mcon),
                    labels: nets.labels_on_met1(&piece),
                    well,
                    stack: Loop::new(piece),
                });
            }
        }
        let taps = components(layout.on(Layer::Tap)).into_iter().map(Loop::new).collect();
        Judge { layout, rings, taps, wells }
    }

    fn well_of(&self, pieces: &[Rect]) -> Option<usize> {
        self.wells.iter().position(|w| !intersect(pieces, w).is_empty())
    }

    fn devices(&self) -> Vec<Device> {
        let layout = self.layout;
        let mut devices: Vec<Device> = components(&intersect(layout.on(Layer::Poly), layout.on(Layer::Diff)))
            .into_iter()
            .map(|pieces| {
                let covered = |layer: Layer| subtract(&pieces, layout.on(layer)).is_empty();
                let clear = |layer: Layer| intersect(&pieces, layout.on(layer)).is_empty();
                let kind = if covered(Layer::Nsdm) && clear(Layer::Psdm) && clear(Layer::Nwell) {
                    Some(Kind::Substrate)
                } else if covered(Layer::Psdm) && clear(Layer::Nsdm) && covered(Layer::Nwell) {
                    Some(Kind::Nwell)
                } else {
                    None
                };
                Device { outline: bbox(&pieces).expect("a piece holds rectangles"), pieces, kind, capacitor: false }
            })
            .collect();
        for pieces in components(layout.on(Layer::Capm)) {
            devices.push(Device { outline: bbox(&pieces).expect("a piece holds rectangles"), pieces, kind: None, capacitor: true });
        }
        devices.sort_by_key(|d| (d.capacitor, d.outline.y0, d.outline.x0, d.outline.y1, d.outline.x1));
        devices
    }

    /// Why no ring of `kind` serves the device, starting from the innermost tap loop around it.
    fn diagnose(&self, device: &Device, kind: Kind, well: Option<usize>, far: bool) -> Failure {
        let failure = |reason: String, distance| Failure { reason, device: device.name(), distance };
        let around = self.rings.iter().filter(|r| r.kind == kind && r.stack.hole(&device.pieces).is_some());
        if let Some(ring) = around.min_by_key(|r| r.outline.area()) {
            if let Some(problem) = ring.problem(&device.pieces, well) {
                return failure(problem, None);
            }
            if far {
                let d = distance(&device.pieces, &ring.stack.rects);
                return failure(format!("{} is more than {} um from its gates", ring.name(), um_text(TAP_DISTANCE)), Some(d));
            }
        }

        // taps around the device that are mostly of this kind's implant, or of none
        let layout = self.layout;
        let of_kind = |tap: &Loop| {
            let p = area(&intersect(&tap.rects, layout.on(Layer::Psdm)));
            let n = area(&intersect(&tap.rects, layout.on(Layer::Nsdm)));
            match kind {
                Kind::Substrate => p >= n,
                Kind::Nwell => n >= p,
            }
        };
        let tap = self
            .taps
            .iter()
            .filter(|t| bbox(&t.rects).is_some_and(|b| b.contains(&device.outline)) && of_kind(t))
            .min_by_key(|t| bbox(&t.rects).map_or(0, |b| b.area()));
        let Some(tap) = tap else {
            return failure(format!("in no {}", kind.ring()), None);
        };
        let name = format!("{} {}", kind.ring(), box_text(&bbox(&tap.rects).expect("a tap holds rectangles")));
        if tap.hole(&device.pieces).is_none() {
            return failure(format!("{name} is open in tap"), None);
        }
        let mut layers: Vec<(String, Vec<Rect>)> = vec![(layer_name(kind.implant()).into(), intersect(&tap.rects, layout.on(kind.implant())))];
        match kind {
            Kind::Substrate => layers.push(("the part outside nwell".into(), subtract(&tap.rects, layout.on(Layer::Nwell)))),
            Kind::Nwell => layers.push(("nwell".into(), intersect(&tap.rects, layout.on(Layer::Nwell)))),
        }
        for layer in [Layer::Li, Layer::Met1] {
            layers.push((layer_name(layer).into(), intersect(&tap.rects, layout.on(layer))));
        }
        let open: Vec<String> = layers
            .iter()
            .filter(|(_, region)| Loop::new(region.clone()).hole(&device.pieces).is_none())
            .map(|(layer, region)| match leak(&tap.rects, region, &device.pieces) {
                Some(at) => format!("{layer} at {}", box_text(&at)),
                None => layer.clone(),
            })
            .collect();
        if open.is_empty() {
            failure(format!("{name} is open where its tap, {}, li1 and met1 do not all overlap", layer_name(kind.implant())), None)
        } else {
            failure(format!("{name} is open in {}", open.join(" and ")), None)
        }
    }

    /// The rings of `kind` that hold the device and serve it, with its distance to each.
    fn serving(&self, device: &Device, kind: Kind, well: Option<usize>) -> Vec<(usize, i64)> {
        self.rings
            .iter()
            .enumerate()
            .filter(|(_, r)| r.kind == kind && r.stack.hole(&device.pieces).is_some() && r.problem(&device.pieces, well).is_none())
            .map(|(i, r)| (i, distance(&device.pieces, &r.stack.rects)))
            .collect()
    }
}

/// Judges one cell: every NMOS gate in a substrate ring tied to vss and every PMOS gate in an n-well ring
/// tied to vdd, each within `TAP_DISTANCE` of it, with `core` every device in one n-well ring tied to vdd,
/// and every poly contact in npc by `NPC_ENCLOSURE` or more.
pub fn check(layout: &Layout, core: bool) -> Report {
    let judge = Judge::new(layout);
    let devices = judge.devices();
    let npc = Npc::measure(layout);
    let mut report = Report { cell: layout.name.clone(), worst: BTreeMap::new(), core: None, failures: Vec::new(), npc };

    for device in devices.iter().filter(|d| !d.capacitor) {
        let Some(kind) = device.kind else {
            report.failures.push(Failure {
                reason: "poly over diffusion that is neither NMOS (nsdm, outside nwell) nor PMOS (psdm, in nwell)".into(),
                device: device.name(),
                distance: None,
            });
            continue;
        };
        let well = (kind == Kind::Nwell).then(|| judge.well_of(&device.pieces)).flatten();
        let nearest = judge.serving(device, kind, well).into_iter().map(|(_, d)| d).min();
        match nearest {
            Some(d) if d <= TAP_DISTANCE => {
                let entry = report.worst.entry(kind).or_insert((0, d, device.outline));
                entry.0 += 1;
                if d > entry.1 {
                    (entry.1, entry.2) = (d, device.outline);
                }
            }
            _ => report.failures.push(judge.diagnose(device, kind, well, true)),
        }
    }

    if core {
        if devices.is_empty() {
            report.failures.push(Failure { reason: "asks for a core ring but holds no device".into(), device: "the cell".into(), distance: None });
        }
        let mut common: Option<BTreeSet<usize>> = None;
        for device in &devices {
            let rings: BTreeSet<usize> = judge.serving(device, Kind::Nwell, None).into_iter().map(|(i, _)| i).collect();
            if rings.is_empty() {
                let mut failure = judge.diagnose(device, Kind::Nwell, None, false);
                failure.reason = format!("core: {}", failure.reason);
                report.failures.push(failure);
            }
            common = Some(match common {
                None => rings,
                Some(c) => c.intersection(&rings).copied().collect(),
            });
        }
        match common.and_then(|c| c.first().copied()) {
            Some(ring) => report.core = Some((judge.rings[ring].outline, devices.len())),
            None if report.passed() => report.failures.push(Failure {
                reason: "core: no one n-well ring tied to vdd holds every device".into(),
                device: devices[0].name(),
                distance: None,
            }),
            None => {}
        }
    }
    report
}

#[cfg(test)]
mod tests {
    use super::*;

    fn r(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0, y0, x1, y1 }
    }

    fn frame(inner: Rect, width: i64) -> Vec<Rect> {
        vec![
            r(inner.x0 - width, inner.y0 - width, inner.x1 + width, inner.y0),
            r(inner.x0 - width, inner.y1, inner.x1 + width, inner.y1 + width),
            r(inner.x0 - width, inner.y0, inner.x0, inner.y1),
            r(inner.x1, inner.y0, inner.x1 + width, inner.y1),
        ]
    }

    #[test]
    fn polygon_split() {
        let ell = [(0, 0), (300, 0), (300, 100), (100, 100), (100, 200), (0, 200), (0, 0)];
        let rects = rectangles(&ell).unwrap();
        assert_eq!(rects.iter().map(Rect::area).sum::<i64>(), 300 * 100 + 100 * 100);
        assert!(rectangles(&[(0, 0), (100, 50), (0, 100), (0, 0)]).is_none());
        assert!(rectangles(&[(0, 0), (100, 0), (0, 0)]).is_none());
    }

    #[test]
    fn frame_encloses_until_slit() {
        let inner = r(0, 0, 1000, 1000);
        let gate = [r(400, 400, 600, 600)];
        assert!(Loop::new(frame(inner, 100)).hole(&gate).is_some());
        let slit = subtract(&frame(inner, 100), &[r(1000, 500, 1100, 505)]);
        assert!(Loop::new(slit.clone()).hole(&gate).is_none());
        assert_eq!(leak(&frame(inner, 100), &slit, &gate), Some(r(1000, 500, 1100, 505)));
        let corner = vec![r(-100, -100, 0, 0), r(0, 0, 1000, 100)];
        assert!(Loop::new(corner).hole(&[r(500, 500, 600, 600)]).is_none());
    }

    #[test]
    fn distance_in_a_frame() {
        let inner = r(0, 0, 10000, 4000);
        // the gate's centre row is 2000 from the bottom and top; along x the nearest side is 4000 away
        assert_eq!(distance(&[r(3000, 1000, 7000, 3000)], &frame(inner, 500)), 2000);
        assert_eq!(distance(&[r(500, 1000, 1500, 1200)], &frame(inner, 500)), 1200);
    }

    #[test]
    fn area_counts_overlap_once() {
        assert_eq!(area(&[r(0, 0, 10, 10), r(5, 5, 15, 15)]), 175);
    }

    #[test]
    fn merge_keeps_area() {
        let row: Vec<Rect> = (0..10).map(|i| r(i * 300, 0, i * 300 + 400, 100)).collect();
        assert_eq!(merged(&row), vec![r(0, 0, 3100, 100)]);
    }
}
