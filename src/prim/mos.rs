//! Unit MOS device. Gates run vertically; source and drain regions alternate along x, each strapped on
//! li1 and met1; every finger joins one poly bar above the diffusion, contacted up to a met1 gate bar
//! that spans the whole unit so that neighbours can share it.

use crate::cell::{Cell, Device, Junctions};
use crate::geom::{cut_row, Rect, GRID};
use crate::tech::sky130::*;
use crate::tech::Layer;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

impl Polarity {
    pub fn model(self, vt: Vt) -> &'static str {
        match (self, vt) {
            (Polarity::N, Vt::Standard) => NFET_01V8,
            (Polarity::P, Vt::Standard) => PFET_01V8,
            (Polarity::N, Vt::Low) => NFET_01V8_LVT,
            (Polarity::P, Vt::Low) => PFET_01V8_LVT,
        }
    }

    /// Source and drain implant, and its enclosure of the diffusion.
    pub fn implant(self) -> (Layer, i64) {
        match self {
            Polarity::N => (Layer::Nsdm, IMPLANT_ENCLOSE_N.value),
            Polarity::P => (Layer::Psdm, IMPLANT_ENCLOSE_P.value),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Polarity::N => "nfet",
            Polarity::P => "pfet",
        }
    }
}

/// Threshold flavour. A low-threshold unit is the standard one with lvtn over its diffusion.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub enum Vt {
    #[default]
    Standard,
    Low,
}

impl Vt {
    /// The name that descriptions and the composition data use.
    pub fn name(self) -> &'static str {
        match self {
            Vt::Standard => "standard",
            Vt::Low => "lvt",
        }
    }

    pub fn from_name(name: &str) -> Option<Vt> {
        [Vt::Standard, Vt::Low].into_iter().find(|vt| vt.name() == name)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct MosUnit {
    pub polarity: Polarity,
    pub vt: Vt,
    /// width of one finger, nm
    pub w: i64,
    /// gate length, nm
    pub l: i64,
    pub fingers: u32,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Terminal {
    Source,
    Drain,
}

/// A met1 strap over one source or drain region, in cell coordinates.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Strap {
    pub terminal: Terminal,
    pub met1: Rect,
}

/// Where a placed unit put the things its neighbours and the router need.
#[derive(Debug, Clone, PartialEq)]
pub struct Placed {
    pub straps: Vec<Strap>,
    pub gate: Rect,
    pub diff: Rect,
}

/// Nets of one placed unit.
pub struct Nets<'a> {
    pub drain: &'a str,
    pub gate: &'a str,
    pub source: &'a str,
    pub body: &'a str,
}

/// Length of a source or drain region along x. It holds a contact with its gate spacing on both sides,
/// and keeps the li1 straps of neighbouring regions apart at the shortest gate. It is rounded up to two
/// grid steps past that, so that its centre stays on the grid.
pub fn region_length() -> i64 {
    let contact = LICON.value + 2 * LICON_GATE_SPACE.value.max(DIFF_ENCLOSE_LICON_ONE_WAY.value);
    let straps = li_strap_width() + LI_SPACE.value - POLY_WIDTH.value;
    let least = contact.max(straps).max(DIFF_PAST_GATE.value) + GRID;
    (least + 2 * GRID - 1) / (2 * GRID) * (2 * GRID)
}

fn li_strap_width() -> i64 {
    LICON.value + 2 * LI_ENCLOSE_LICON.value
}

fn met1_strap_width() -> i64 {
    MCON.value + 2 * MET1_ENCLOSE_MCON_ONE_WAY.value
}

impl MosUnit {
    pub fn model(&self) -> &'static str {
        self.polarity.model(self.vt)
    }

    /// The unit's kind as a description names it, such as `pfet` or `pfet lvt`.
    pub fn kind(&self) -> String {
        match self.vt {
            Vt::Standard => self.polarity.name().to_string(),
            vt => format!("{} {}", self.polarity.name(), vt.name()),
        }
    }

    /// The lvtn of a low-threshold unit over diffusion `diff`, or over a row of such units. It covers the
    /// whole diffusion, so every gate is enclosed by the kit's margin and no source or drain is left
    /// outside it.
    pub fn lvtn(&self, diff: Rect) -> Option<Rect> {
        (self.vt == Vt::Low).then(|| diff.grow(LVTN_ENCLOSE_GATE.value))
    }

    pub fn width(&self) -> i64 {
        let f = self.fingers as i64;
        f * self.l + (f + 1) * region_length()
    }

    /// Bottom of the gate contact, above the diffusion top: clear of the li1 and met1 straps and of
    /// the poly contact to diffusion spacing.
    fn gate_contact_y(&self) -> i64 {
        let li_top = self.w - DIFF_ENCLOSE_LICON_ONE_WAY.value + LI_ENCLOSE_LICON.value;
        let met1_top = li_top + MET1_ENCLOSE_MCON_ONE_WAY.value;
        let by_li = li_top + LI_SPACE.value + LI_ENCLOSE_LICON.value;
        let by_met1 = met1_top + MET1_SPACE.value + MET1_ENCLOSE_MCON_ONE_WAY.value;
        let to_diff = match self.polarity {
            Polarity::N => POLY_LICON_DIFF_SPACE.value,
            Polarity::P => POLY_LICON_PDIFF_SPACE.value,
        };
        let by_diff = self.w + to_diff;
        by_li.max(by_met1).max(by_diff) + 8 * GRID
    }

    /// Top of everything the unit draws above its diffusion (the npc).
    pub fn top(&self) -> i64 {
        self.gate_contact_y() + LICON.value + POLY_ENCLOSE_LICON_ONE_WAY.value + npc_margin()
    }

    /// The met1 gate bar of a unit drawn at (dx, dy).
    pub fn gate_bar(&self, dx: i64, dy: i64) -> Rect {
        let gy = self.gate_contact_y();
        Rect::at(0, gy - MET1_ENCLOSE_MCON_ONE_WAY.value, self.width(), gy + MCON.value + MET1_ENCLOSE_MCON_ONE_WAY.value)
            .translate(dx, dy)
    }

    /// Draws the unit with its diffusion's lower left corner at (dx, dy) and adds one device line a finger.
    pub fn draw(&self, cell: &mut Cell, name: &str, nets: &Nets, dx: i64, dy: i64) -> Placed {
        let sd = region_length();
        let (w, l, f) = (self.w, self.l, self.fingers as i64);
        let diff = self.body(cell, self.width(), dx, dy);
        let regions: Vec<(i64, Terminal)> =
            (0..=f).map(|j| (j * (sd + l) + sd / 2, if j % 2 == 0 { Terminal::Source } else { Terminal::Drain })).collect();
        let straps = self.straps(cell, &regions, dx, dy);
        let gates: Vec<i64> = (0..f).map(|i| sd + i * (sd + l)).collect();
        let gate = self.gates(cell, &gates, self.width(), dx, dy);

        // one device line a finger; an inner region is shared by two fingers
        for i in 0..f {
            let (left, right) = (i, i + 1);
            let (drain_region, source_region) = if i % 2 == 0 { (right, left) } else { (left, right) };
            let share = |j: i64| if j == 0 || j == f { 1 } else { 2 };
            let area = |j: i64| sd * w / share(j);
            let perimeter = |j: i64| 2 * (sd + w) / share(j);
            let suffix = if f == 1 { String::new() } else { format!("_{i}") };
            cell.devices.push(Device {
                name: format!("{name}{suffix}"),
                model: self.model(),
                terminals: vec![nets.drain.into(), nets.gate.into(), nets.source.into(), nets.body.into()],
                w,
                l,
                junctions: Some(Junctions {
                    area_drain: area(drain_region),
                    area_source: area(source_region),
                    perimeter_drain: perimeter(drain_region),
                    perimeter_source: perimeter(source_region),
                }),
            });
        }

        Placed { straps, gate, diff }
    }

    /// Length along x of `gates` units in series on one diffusion, contacted only at its two ends.
    pub fn stack_width(&self, gates: u32) -> i64 {
        let g = gates as i64;
        2 * region_length() + g * self.l + (g - 1) * STACK_GAP
    }

    /// Draws `gates` single-finger units in series on one diffusion, from the source at the left end to the drain at
    /// the right, with one device line a gate. Only the ends are contacted, so the inner nodes, named NAME_nK, carry
    /// no routing and share the diffusion between neighbouring gates.
    pub fn draw_stack(&self, cell: &mut Cell, name: &str, gates: u32, nets: &Nets, dx: i64, dy: i64) -> Placed {
        assert!(self.fingers == 1 && gates >= 2, "a stack holds two or more single-finger gates");
        let sd = region_length();
        let (w, l, g) = (self.w, self.l, gates as i64);
        let width = self.stack_width(gates);
        let diff = self.body(cell, width, dx, dy);
        let straps = self.straps(cell, &[(sd / 2, Terminal::Source), (width - sd / 2, Terminal::Drain)], dx, dy);
        let xs: Vec<i64> = (0..g).map(|i| sd + i * (l + STACK_GAP)).collect();
        let gate = self.gates(cell, &xs, width, dx, dy);

        // the end regions hold contacts, an inner one is half of each neighbour's
        let node = |k: i64| match k {
            0 => nets.source.to_string(),
            k if k == g => nets.drain.to_string(),
            k => format!("{name}_n{k}"),
        };
        let (end_area, end_perimeter) = (sd * w, 2 * (sd + w));
        let (inner_area, inner_perimeter) = (STACK_GAP * w / 2, STACK_GAP + w);
        let junction = |k: i64| if k == 0 || k == g { (end_area, end_perimeter) } else { (inner_area, inner_perimeter) };
        for k in 0..g {
            let ((area_source, perimeter_source), (area_drain, perimeter_drain)) = (junction(k), junction(k + 1));
            cell.devices.push(Device {
                name: format!("{name}_{k}"),
                model: self.model(),
                terminals: vec![node(k + 1), nets.gate.into(), node(k), nets.body.into()],
                w,
                l,
                junctions: Some(Junctions { area_drain, area_source, perimeter_drain, perimeter_source }),
            });
        }
        Placed { straps, gate, diff }
    }

    /// Diffusion of `width` with its implant, the n-well of a pfet and the lvtn of a low-threshold unit.
    fn body(&self, cell: &mut Cell, width: i64, dx: i64, dy: i64) -> Rect {
        let w = self.w;
        let mut add = |layer: Layer, r: Rect| cell.add(layer, r.translate(dx, dy));
        let diff = Rect::at(0, 0, width, w);
        add(Layer::Diff, diff);
        let (implant, enclosure) = self.polarity.implant();
        add(implant, diff.grow(enclosure));
        if self.polarity == Polarity::P {
            let grow = |size: i64| NWELL_ENCLOSE_PDIFF.value.max(crate::geom::snap_up((NWELL_WIDTH.value - size + 1) / 2));
            let (gx, gy) = (grow(width), grow(w));
            add(Layer::Nwell, Rect::at(-gx, -gy, width + gx, w + gy));
        }
        if let Some(lvtn) = self.lvtn(diff) {
            add(Layer::Lvtn, lvtn);
        }
        diff.translate(dx, dy)
    }

    /// Source and drain straps on li1 and met1, one at each centre x.
    fn straps(&self, cell: &mut Cell, regions: &[(i64, Terminal)], dx: i64, dy: i64) -> Vec<Strap> {
        let w = self.w;
        let mut add = |layer: Layer, r: Rect| cell.add(layer, r.translate(dx, dy));
        let licon_rows = cut_row(DIFF_ENCLOSE_LICON_ONE_WAY.value, w - DIFF_ENCLOSE_LICON_ONE_WAY.value, LICON.value, LICON_SPACE.value)
            .expect("width under one contact");
        let li_y0 = licon_rows[0] - LI_ENCLOSE_LICON.value;
        let li_y1 = licon_rows[licon_rows.len() - 1] + LICON.value + LI_ENCLOSE_LICON.value;
        let mcon_rows = cut_row(li_y0, li_y1, MCON.value, MCON_SPACE.value).expect("li1 strap under one mcon");
        let met1_y0 = mcon_rows[0] - MET1_ENCLOSE_MCON_ONE_WAY.value;
        let met1_y1 = mcon_rows[mcon_rows.len() - 1] + MCON.value + MET1_ENCLOSE_MCON_ONE_WAY.value;
        let mut straps = Vec::new();
        for &(cx, terminal) in regions {
            let x0 = cx - LICON.value / 2;
            for &y in &licon_rows {
                add(Layer::Licon, Rect::at(x0, y, x0 + LICON.value, y + LICON.value));
            }
            let li_half = li_strap_width() / 2;
            add(Layer::Li, Rect::at(cx - li_half, li_y0, cx + li_half, li_y1));
            for &y in &mcon_rows {
                add(Layer::Mcon, Rect::at(x0, y, x0 + MCON.value, y + MCON.value));
            }
            let m1_half = met1_strap_width() / 2;
            let met1 = Rect::at(cx - m1_half, met1_y0, cx + m1_half, met1_y1);
            add(Layer::Met1, met1);
            straps.push(Strap { terminal, met1: met1.translate(dx, dy) });
        }
        straps
    }

    /// Gates starting at each x, the poly bar that joins them above the diffusion, its contacts, and the met1 gate
    /// bar over a unit `width` long, which is returned.
    fn gates(&self, cell: &mut Cell, xs: &[i64], width: i64, dx: i64, dy: i64) -> Rect {
        let sd = region_length();
        let l = self.l;
        let mut add = |layer: Layer, r: Rect| cell.add(layer, r.translate(dx, dy));
        let gy = self.gate_contact_y();
        let bar_y0 = gy - POLY_ENCLOSE_LICON_ONE_WAY.value;
        let bar_y1 = gy + LICON.value + POLY_ENCLOSE_LICON_ONE_WAY.value;
        for &x0 in xs {
            add(Layer::Poly, Rect::at(x0, -POLY_ENDCAP.value, x0 + l, bar_y0));
        }
        let span_x0 = sd;
        let span_x1 = width - sd;
        let least = LICON.value + 2 * POLY_ENCLOSE_LICON_ONE_WAY.value;
        let (bar_x0, bar_x1) = if span_x1 - span_x0 >= least {
            (span_x0, span_x1)
        } else {
            let c = (span_x0 + span_x1) / 2;
            let x0 = crate::geom::snap_down(c - least / 2);
            (x0, x0 + least)
        };
        let bar = Rect::at(bar_x0, bar_y0, bar_x1, bar_y1);
        add(Layer::Poly, bar);
        add(Layer::Li, bar);
        let gate_licons = cut_row(bar_x0 + POLY_ENCLOSE_LICON_ONE_WAY.value, bar_x1 - POLY_ENCLOSE_LICON_ONE_WAY.value, LICON.value, LICON_SPACE.value)
            .expect("gate bar under one contact");
        for &x in &gate_licons {
            add(Layer::Licon, Rect::at(x, gy, x + LICON.value, gy + LICON.value));
        }
        let last = gate_licons[gate_licons.len() - 1] + LICON.value;
        add(Layer::Npc, Rect::at(gate_licons[0], gy, last, gy + LICON.value).grow(npc_margin()));
        for &x in &cut_row(bar_x0, bar_x1, MCON.value, MCON_SPACE.value).expect("gate bar under one mcon") {
            add(Layer::Mcon, Rect::at(x, gy, x + MCON.value, gy + MCON.value));
        }
        let gy0 = gy - MET1_ENCLOSE_MCON_ONE_WAY.value;
        let gate = Rect::at(0, gy0, width, gy + MCON.value + MET1_ENCLOSE_MCON_ONE_WAY.value);
        add(Layer::Met1, gate);
        gate.translate(dx, dy)
    }
}

/// Diffusion between two gates of a stack: the poly spacing, since no contact sits there.
pub const STACK_GAP: i64 = POLY_SPACE.value;

/// NPC around the poly contacts, also wide enough for its own width rule.
fn npc_margin() -> i64 {
    NPC_ENCLOSE_POLY_LICON.value.max((NPC_WIDTH.value - LICON.value) / 2)
}
