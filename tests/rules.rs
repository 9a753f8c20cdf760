// the helpers are shared with the other test binaries, and this one writes no output folder
#[allow(dead_code)]
mod harness;

use harness::{ensure, scratch};

use furl::cell::{Cell, PinUse, Shape};
use furl::design;
use furl::geom::{um_text, Rect};
use furl::prim::mim::Mim;
use furl::prim::mos::{self, MosUnit, Nets, Polarity, Vt};
use furl::prim::ring::{Ring, RingKind, RingSides, RING_WIDTH};
use furl::rules::{box_text, CONTACT_GAP, NPC_ENCLOSURE, TAP_DISTANCE};
use furl::tech::sky130::{IMPLANT_ENCLOSE_N, IMPLANT_ENCLOSE_P, NFET_01V8, NFET_01V8_LVT, NWELL_ENCLOSE_NTAP, PFET_01V8, PFET_01V8_LVT};
use furl::tech::Layer;
use std::path::{Path, PathBuf};
use std::process::Command;

const NFET: &str = "furl_nfet_unit";
const PFET: &str = "furl_pfet_unit";

const CASES: &[harness::Case] = &[
    ("rules_built_cells_pass", built_cells_pass),
    ("rules_substrate_ring_deleted", || ring_deleted(NFET, "in no substrate ring")),
    ("rules_nwell_ring_deleted", || ring_deleted(PFET, "in no n-well ring")),
    ("rules_substrate_open_tap", || slit(NFET, Layer::Tap, "tap")),
    ("rules_substrate_open_psdm", || slit(NFET, Layer::Psdm, "psdm")),
    ("rules_substrate_open_li1", || slit(NFET, Layer::Li, "li1")),
    ("rules_substrate_open_met1", || slit(NFET, Layer::Met1, "met1")),
    ("rules_nwell_open_tap", || slit(PFET, Layer::Tap, "tap")),
    ("rules_nwell_open_nsdm", || slit(PFET, Layer::Nsdm, "nsdm")),
    ("rules_nwell_open_nwell", || slit(PFET, Layer::Nwell, "nwell")),
    ("rules_nwell_open_li1", || slit(PFET, Layer::Li, "li1")),
    ("rules_nwell_open_met1", || slit(PFET, Layer::Met1, "met1")),
    ("rules_substrate_licon_gap_at_limit", || contact_gap(NFET, Layer::Licon, CONTACT_GAP)),
    ("rules_substrate_licon_gap_past_limit", || contact_gap(NFET, Layer::Licon, CONTACT_GAP + 5)),
    ("rules_substrate_mcon_gap_at_limit", || contact_gap(NFET, Layer::Mcon, CONTACT_GAP)),
    ("rules_substrate_mcon_gap_past_limit", || contact_gap(NFET, Layer::Mcon, CONTACT_GAP + 5)),
    ("rules_nwell_licon_gap_past_limit", || contact_gap(PFET, Layer::Licon, CONTACT_GAP + 5)),
    ("rules_nwell_mcon_gap_past_limit", || contact_gap(PFET, Layer::Mcon, CONTACT_GAP + 5)),
    ("rules_distance_at_limit", || distance_case(TAP_DISTANCE)),
    ("rules_distance_past_limit", || distance_case(TAP_DISTANCE + 5)),
    ("rules_two_devices_near_first", || two_devices("near_first", [(0, 0), (16000, 8000)])),
    ("rules_two_devices_far_first", || two_devices("far_first", [(16000, 8000), (30000, 14000)])),
    ("rules_ring_wrong_net", || relabelled("wrong", Some("vdd"), None, "is tied to vdd, not vss")),
    ("rules_ring_no_label", || relabelled("none", None, None, "is tied to no label")),
    ("rules_ring_two_nets", || relabelled("two", Some("vss"), Some("vdd"), "is tied to vss and also to vdd")),
    ("rules_tie_through_vias", || via_stack(None)),
    ("rules_tie_via3_missing", || via_stack(Some(Layer::Via3))),
    ("rules_gate_unclassified", gate_unclassified),
    ("rules_pmos_other_well", pmos_other_well),
    ("rules_bult10_psdm_side_deleted", bult10_psdm_deleted),
    ("rules_bult10_psdm_moved_along", || bult10_psdm_moved("along", 0, 500, "open in psdm")),
    ("rules_bult10_psdm_moved_across", || bult10_psdm_moved("across", -500, 0, "in its licon")),
    ("rules_core_ring_present", core_ring_present),
    ("rules_core_ring_deleted", || core_ring_absent("furl_hpf")),
    ("rules_core_not_asked_of_a_primitive", || core_ring_absent(NFET)),
    ("rules_core_substrate_ring_deleted", core_substrate_ring_deleted),
    ("rules_core_ring_open_nsdm", core_ring_open_nsdm),
    ("rules_npc_at_limit", npc_at_limit),
    ("rules_npc_past_limit", npc_past_limit),
    ("rules_npc_deleted", npc_deleted),
    ("rules_npc_two_contacts_wider_first", || npc_two_contacts("wider_first", [150, 120])),
    ("rules_npc_two_contacts_narrower_first", || npc_two_contacts("narrower_first", [120, 150])),
    ("rules_npc_two_short_wider_first", || npc_two_contacts("short_wider_first", [95, 90])),
    ("rules_npc_two_short_narrower_first", || npc_two_contacts("short_narrower_first", [90, 95])),
    ("rules_cell_not_described", cell_not_described),
    ("rules_core_named_twice_primitive_first", || core_named_twice(true)),
    ("rules_core_named_twice_high_pass_first", || core_named_twice(false)),
    ("rules_hpf_top_tap_deleted", hpf_top_tap_deleted),
    ("rules_hpf_renamed", hpf_renamed),
    ("rules_design_missing", || design_refused("missing")),
    ("rules_design_garbled", || design_refused("garbled")),
    ("rules_gds_missing", gds_missing),
    ("rules_gds_truncated", || gds_garbled("truncated")),
    ("rules_gds_junk", || gds_garbled("junk")),
    ("rules_gds_instance_refused", gds_instance_refused),
    ("rules_gds_polygon_ring", gds_polygon_ring),
    ("rules_gds_diagonal_refused", gds_diagonal_refused),
];

fn main() {
    harness::main(CASES);
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

const PRIMITIVES: [&str; 2] = ["designs/primitives.toml", "designs/sizes.toml"];

/// Every cell that the two primitive descriptions build.
fn built_cells() -> Result<Vec<Cell>, String> {
    let mut cells = Vec::new();
    for file in PRIMITIVES {
        let design = design::load(&root().join(file)).map_err(|e| e.to_string())?;
        cells.extend(design.cells.iter().map(|spec| spec.build()));
    }
    Ok(cells)
}

fn built(name: &str) -> Result<Cell, String> {
    built_cells()?.into_iter().find(|c| c.name == name).ok_or(format!("no cell {name} in designs/"))
}

/// The descriptions of the primitives are always given; `options` may add more.
fn furl_rules(files: &[PathBuf], options: &[&str]) -> Result<std::process::Output, String> {
    let mut command = Command::new(env!("CARGO_BIN_EXE_furl"));
    command.arg("rules");
    for file in PRIMITIVES {
        command.arg("--design").arg(root().join(file));
    }
    command.args(options).args(files).output().map_err(|e| e.to_string())
}

/// Runs `furl rules` on the files: whether it passed, and its lines.
fn run(files: &[PathBuf], options: &[&str]) -> Result<(bool, Vec<String>), String> {
    let output = furl_rules(files, options)?;
    let lines = String::from_utf8_lossy(&output.stdout).lines().map(str::to_string).collect();
    Ok((output.status.success(), lines))
}

fn write_in(folder: &Path, cell: &Cell) -> Result<PathBuf, String> {
    let path = folder.join(format!("{}.gds", cell.name));
    furl::write::gds::write(cell, &path).map_err(|e| e.to_string())?;
    Ok(path)
}

fn write(case: &str, cell: &Cell) -> Result<PathBuf, String> {
    write_in(&scratch(&format!("rules-{case}")), cell)
}

/// The one line that `furl rules` prints for the cell.
fn judged(case: &str, cell: &Cell, options: &[&str]) -> Result<(bool, String), String> {
    let (ok, lines) = run(&[write(case, cell)?], options)?;
    ensure(lines.len() == 1, || format!("{} lines: {lines:?}", lines.len()))?;
    Ok((ok, lines[0].clone()))
}

fn passes(case: &str, cell: &Cell, options: &[&str]) -> Result<String, String> {
    let (ok, line) = judged(case, cell, options)?;
    ensure(ok && line.starts_with(&format!("{}  pass  ", cell.name)), || format!("failed: {line}"))?;
    Ok(line)
}

fn fails(case: &str, cell: &Cell, options: &[&str], words: &[&str]) -> Result<String, String> {
    let (ok, line) = judged(case, cell, options)?;
    ensure(!ok && line.starts_with(&format!("{}  FAIL  ", cell.name)), || format!("passed: {line}"))?;
    for word in words {
        ensure(line.contains(word), || format!("does not say '{word}': {line}"))?;
    }
    Ok(line)
}

// mutations

fn minus(p: Rect, cut: Rect) -> Vec<Rect> {
    if !p.overlaps(&cut) {
        return vec![p];
    }
    let o = Rect { x0: p.x0.max(cut.x0), y0: p.y0.max(cut.y0), x1: p.x1.min(cut.x1), y1: p.y1.min(cut.y1) };
    let mut pieces = Vec::new();
    if p.y0 < o.y0 {
        pieces.push(Rect { y1: o.y0, ..p });
    }
    if o.y1 < p.y1 {
        pieces.push(Rect { y0: o.y1, ..p });
    }
    if p.x0 < o.x0 {
        pieces.push(Rect { x0: p.x0, y0: o.y0, x1: o.x0, y1: o.y1 });
    }
    if o.x1 < p.x1 {
        pieces.push(Rect { x0: o.x1, y0: o.y0, x1: p.x1, y1: o.y1 });
    }
    pieces
}

/// Removes `hole` from every shape on the layer.
fn carve(cell: &mut Cell, layer: Layer, hole: Rect) {
    let shapes = std::mem::take(&mut cell.shapes);
    for shape in shapes {
        if shape.layer == layer {
            cell.shapes.extend(minus(shape.rect, hole).into_iter().map(|rect| Shape { layer, rect }));
        } else {
            cell.shapes.push(shape);
        }
    }
}

/// The four tap sides of a cell's only ring.
fn sides(cell: &Cell) -> Result<RingSides, String> {
    let taps: Vec<Rect> = cell.layer_shapes(Layer::Tap).copied().collect();
    ensure(taps.len() == 4, || format!("{}: {} tap shapes", cell.name, taps.len()))?;
    let mut rows: Vec<Rect> = taps.iter().copied().filter(|r| r.width() > r.height()).collect();
    let mut columns: Vec<Rect> = taps.iter().copied().filter(|r| r.width() <= r.height()).collect();
    rows.sort_by_key(|r| r.y0);
    columns.sort_by_key(|r| r.x0);
    ensure(rows.len() == 2 && columns.len() == 2, || format!("{}: taps {taps:?}", cell.name))?;
    Ok(RingSides { bottom: rows[0], top: rows[1], left: columns[0], right: columns[1] })
}

fn ring_layers(kind: RingKind) -> [Layer; 6] {
    let implant = if kind == RingKind::Substrate { Layer::Psdm } else { Layer::Nsdm };
    [Layer::Tap, implant, Layer::Li, Layer::Met1, Layer::Licon, Layer::Mcon]
}

/// Deletes every shape of the ring's stack that lies on its sides, and the n-well that the ring drew
/// over its whole box, where it drew one.
fn delete_ring(cell: &mut Cell, ring: &RingSides, kind: RingKind) {
    let enclosure = IMPLANT_ENCLOSE_P.value.max(IMPLANT_ENCLOSE_N.value).max(NWELL_ENCLOSE_NTAP.value);
    let bands = [ring.bottom, ring.top, ring.left, ring.right].map(|r| r.grow(enclosure));
    let layers = ring_layers(kind);
    let well = ring.bottom.union(&ring.top).grow(NWELL_ENCLOSE_NTAP.value);
    cell.shapes.retain(|s| {
        let in_ring = layers.contains(&s.layer) && bands.iter().any(|b| b.contains(&s.rect));
        let ring_well = kind == RingKind::Nwell && s.layer == Layer::Nwell && (s.rect == well || bands.iter().any(|b| b.contains(&s.rect)));
        !(in_ring || ring_well)
    });
}

fn kind_of(name: &str) -> RingKind {
    if name == PFET {
        RingKind::Nwell
    } else {
        RingKind::Substrate
    }
}

// the built cells

fn built_cells_pass() -> Result<(), String> {
    let cells = built_cells()?;
    let folder = scratch("rules-built");
    let files: Vec<PathBuf> = cells.iter().map(|c| write_in(&folder, c)).collect::<Result<_, _>>()?;
    let (ok, lines) = run(&files, &[])?;
    ensure(lines.len() == cells.len(), || format!("{} lines for {} cells", lines.len(), cells.len()))?;
    for (cell, line) in cells.iter().zip(&lines) {
        ensure(line.starts_with(&format!("{}  pass  ", cell.name)), || format!("failed: {line}"))?;
        let count = |models: [&str; 2]| cell.devices.iter().filter(|d| models.contains(&d.model)).count();
        let (nmos, pmos) = ([NFET_01V8, NFET_01V8_LVT], [PFET_01V8, PFET_01V8_LVT]);
        for (models, kind) in [(nmos, "NMOS gate"), (pmos, "PMOS gate")] {
            let n = count(models);
            ensure(n == 0 || line.contains(&format!("  {n} {kind}")), || format!("{} has {n} {kind}s: {line}", cell.name))?;
        }
        if count(nmos) + count(pmos) == 0 {
            ensure(line.contains("  pass  no MOS gates; "), || line.to_string())?;
        }
    }
    ensure(ok, || "furl rules failed on the built cells".into())
}

fn ring_deleted(name: &str, says: &str) -> Result<(), String> {
    let mut cell = built(name)?;
    let ring = sides(&cell)?;
    delete_ring(&mut cell, &ring, kind_of(name));
    fails(&format!("deleted-{name}"), &cell, &[], &[says])?;
    Ok(())
}

/// A cut one grid step wide across the right side of the ring, in one layer.
fn slit(name: &str, layer: Layer, says: &str) -> Result<(), String> {
    let mut cell = built(name)?;
    let right = sides(&cell)?.right;
    let y = right.y0 + right.height() / 2 / 5 * 5;
    carve(&mut cell, layer, Rect::at(right.x0 - 200, y, right.x1 + 400, y + 5));
    let at = if layer == Layer::Tap { String::new() } else { format!(" at {}", box_text(&Rect::at(right.x0, y, right.x1, y + 5))) };
    fails(&format!("slit-{name}-{says}"), &cell, &[], &[&format!("is open in {says}{at}")])?;
    Ok(())
}

/// Contacts taken out of the ring's right side and one put back so that the gap above it is `gap` wide.
fn contact_gap(name: &str, layer: Layer, gap: i64) -> Result<(), String> {
    let mut cell = built(name)?;
    let right = sides(&cell)?.right;
    let mut cuts: Vec<(usize, Rect)> = cell.shapes.iter().enumerate().filter(|(_, s)| s.layer == layer && right.contains(&s.rect)).map(|(i, s)| (i, s.rect)).collect();
    cuts.sort_by_key(|c| c.1.y0);
    ensure(cuts.len() >= 8, || format!("{} {layer:?} cuts on the right side", cuts.len()))?;
    let (size, space) = (cuts[0].1.height(), cuts[1].1.y0 - cuts[0].1.y1);
    let a = cuts.len() / 4;
    let b = (a + 1..cuts.len()).find(|&k| cuts[k].1.y0 - cuts[a].1.y1 >= gap + size + space).ok_or("side too short")?;
    let top = cuts[b].1.y0 - gap;
    let moved = Rect::at(cuts[a].1.x0, top - size, cuts[a].1.x1, top);
    ensure(moved.y0 - cuts[a].1.y1 <= CONTACT_GAP, || "the gap below the moved cut is too wide".into())?;
    let gone: Vec<usize> = cuts[a + 1..b].iter().map(|c| c.0).collect();
    cell.shapes = cell.shapes.iter().enumerate().filter(|(i, _)| !gone.contains(i)).map(|(_, s)| s.clone()).collect();
    cell.add(layer, moved);

    let case = format!("gap-{name}-{layer:?}-{gap}");
    if gap <= CONTACT_GAP {
        passes(&case, &cell, &[])?;
    } else {
        let name = if layer == Layer::Licon { "licon" } else { "mcon" };
        fails(&case, &cell, &[], &[&format!("has a gap of more than {} um in its {name}", um_text(CONTACT_GAP))])?;
    }
    Ok(())
}

// distances

fn unit() -> MosUnit {
    MosUnit { polarity: Polarity::N, vt: Vt::Standard, w: 2000, l: 8000, fingers: 1 }
}

/// The unit's gate when it is drawn at (dx, dy).
fn gate_at(dx: i64, dy: i64) -> Rect {
    let sd = mos::region_length();
    Rect::at(sd, 0, sd + unit().l, unit().w).translate(dx, dy)
}

/// Units drawn at the given places inside one substrate ring around `hole`, tied to vss.
fn units_in_ring(name: &str, places: &[(i64, i64)], hole: Rect) -> Cell {
    let mut cell = Cell::new(name);
    for (i, &(dx, dy)) in places.iter().enumerate() {
        unit().draw(&mut cell, &format!("m{i}"), &Nets { drain: "d", gate: "g", source: "s", body: "vss" }, dx, dy);
    }
    let sides = Ring { kind: RingKind::Substrate, inner: hole, width: RING_WIDTH }.draw(&mut cell);
    cell.pin("vss", Layer::Met1, sides.bottom, PinUse::Ground);
    cell
}

/// Distance from a rectangle to the inside edge of a rectangular ring, by hand: along each axis the point
/// nearest the hole's middle, and the nearer of the two axes.
fn hand_distance(gate: Rect, hole: Rect) -> i64 {
    let axis = |g0: i64, g1: i64, h0: i64, h1: i64| {
        let middle = (h0 + h1) / 2;
        let x = middle.clamp(g0, g1);
        (x - h0).min(h1 - x)
    };
    axis(gate.x0, gate.x1, hole.x0, hole.x1).min(axis(gate.y0, gate.y1, hole.y0, hole.y1))
}

fn distance_case(distance: i64) -> Result<(), String> {
    let gate = gate_at(0, 0);
    let hole = gate.grow(distance - gate.height() / 2);
    ensure(hand_distance(gate, hole) == distance, || format!("hand distance {}", hand_distance(gate, hole)))?;
    let cell = units_in_ring(NFET, &[(0, 0)], hole);
    let case = format!("distance-{distance}");
    if distance <= TAP_DISTANCE {
        passes(&case, &cell, &[])?;
    } else {
        fails(&case, &cell, &[], &[&format!("is {} um from it", um_text(distance)), &box_text(&gate)])?;
    }
    Ok(())
}

/// Two units at unequal distances from their ring, the first drawn first.
fn two_devices(case: &str, places: [(i64, i64); 2]) -> Result<(), String> {
    let hole = Rect::at(-2000, -2000, 42000, 22000);
    let distances = places.map(|(x, y)| hand_distance(gate_at(x, y), hole));
    ensure(distances[0] != distances[1], || format!("equal distances {distances:?}"))?;
    let far = if distances[0] > distances[1] { 0 } else { 1 };
    let cell = units_in_ring(NFET, &places, hole);
    let line = passes(case, &cell, &[])?;
    let expected = format!("the farthest {} um from it at {}", um_text(distances[far]), box_text(&gate_at(places[far].0, places[far].1)));
    ensure(line.contains("2 NMOS gates") && line.contains(&expected), || format!("expected '{expected}': {line}"))
}

// npc around poly contacts

/// The unit's gate contacts and the one npc around them.
fn gate_contacts(cell: &Cell) -> Result<(Vec<Rect>, Rect), String> {
    let on = |layer: Layer| cell.shapes.iter().filter(move |s| s.layer == layer).map(|s| s.rect);
    let poly: Vec<Rect> = on(Layer::Poly).collect();
    let mut licons: Vec<Rect> = on(Layer::Licon).filter(|l| poly.iter().any(|p| p.overlaps(l))).collect();
    licons.sort_by_key(|l| (l.x0, l.y0));
    let npc: Vec<Rect> = on(Layer::Npc).collect();
    ensure(npc.len() == 1 && licons.len() >= 2, || format!("{} npc and {} gate contacts", npc.len(), licons.len()))?;
    Ok((licons, npc[0]))
}

/// By hand: the npc is the contacts' row grown by the limit, so every contact is enclosed by exactly that.
fn npc_at_limit() -> Result<(), String> {
    let cell = built(NFET)?;
    let (licons, npc) = gate_contacts(&cell)?;
    let row = Rect::at(licons[0].x0, licons[0].y0, licons[licons.len() - 1].x1, licons[0].y1);
    ensure(npc == row.grow(NPC_ENCLOSURE), || format!("npc {} around the row {}", box_text(&npc), box_text(&row)))?;
    let line = passes("npc-at-limit", &cell, &[])?;
    let expected = format!("{} poly contacts in npc, the least enclosed by {} um at {}", licons.len(), um_text(NPC_ENCLOSURE), box_text(&licons[0]));
    ensure(line.contains(&expected), || format!("expected '{expected}': {line}"))
}

/// The npc's right edge 5 nm in: only the last contact falls short, by 5 nm.
fn npc_past_limit() -> Result<(), String> {
    let mut cell = built(NFET)?;
    let (licons, npc) = gate_contacts(&cell)?;
    carve(&mut cell, Layer::Npc, Rect::at(npc.x1 - 5, npc.y0 - 100, npc.x1 + 100, npc.y1 + 100));
    let last = licons[licons.len() - 1];
    let says = format!("licon.15: 1 poly contact of {} enclosed by npc under {} um; the least, {}, by {} um", licons.len(), um_text(NPC_ENCLOSURE), box_text(&last), um_text(NPC_ENCLOSURE - 5));
    fails("npc-past-limit", &cell, &[], &[&says])?;
    Ok(())
}

fn npc_deleted() -> Result<(), String> {
    let mut cell = built(NFET)?;
    let (licons, _) = gate_contacts(&cell)?;
    cell.shapes.retain(|s| s.layer != Layer::Npc);
    let n = licons.len();
    fails("npc-deleted", &cell, &[], &[&format!("licon.15: {n} poly contacts of {n} enclosed by npc under"), "is not wholly in npc"])?;
    Ok(())
}

/// Two poly contacts, each in its own npc grown by the given enclosure (nm), in the order given: the least is
/// reported whichever comes first, and a cell with one under the limit fails.
fn npc_two_contacts(case: &str, enclosures: [i64; 2]) -> Result<(), String> {
    ensure(enclosures[0] != enclosures[1], || "equal enclosures".into())?;
    let mut cell = Cell::new("furl_nfet_unit");
    let mut licons = Vec::new();
    for (i, &by) in enclosures.iter().enumerate() {
        let licon = Rect::at(0, 0, 170, 170).translate(i as i64 * 3000, 0);
        cell.add(Layer::Poly, licon.grow(80));
        cell.add(Layer::Licon, licon);
        cell.add(Layer::Li, licon.grow(80));
        cell.add(Layer::Npc, licon.grow(by));
        licons.push(licon);
    }
    let least = if enclosures[0] < enclosures[1] { 0 } else { 1 };
    let by = enclosures[least];
    let at = box_text(&licons[least]);
    let case = format!("npc-two-{case}");
    if by >= NPC_ENCLOSURE {
        let line = passes(&case, &cell, &[])?;
        let expected = format!("2 poly contacts in npc, the least enclosed by {} um at {at}", um_text(by));
        ensure(line.contains(&expected), || format!("expected '{expected}': {line}"))
    } else {
        let short = enclosures.iter().filter(|&&e| e < NPC_ENCLOSURE).count();
        fails(&case, &cell, &[], &[&format!("licon.15: {short} poly contact"), &format!("the least, {at}, by {} um", um_text(by))])?;
        Ok(())
    }
}

// ties

fn relabelled(case: &str, name: Option<&str>, extra: Option<&str>, says: &str) -> Result<(), String> {
    let mut cell = built(NFET)?;
    let ring = sides(&cell)?;
    let at = cell.pins.iter().position(|p| p.name == "vss").ok_or("no vss pin")?;
    match name {
        Some(name) => cell.pins[at].name = name.into(),
        None => {
            cell.pins.remove(at);
        }
    }
    if let Some(extra) = extra {
        cell.pin(extra, Layer::Met1, ring.top, PinUse::Power);
    }
    fails(&format!("label-{case}"), &cell, &[], &[says])?;
    Ok(())
}

/// The ring's vss label moved to met5 over a stack of vias on its bottom side, less one via when asked.
fn via_stack(without: Option<Layer>) -> Result<(), String> {
    let mut cell = built(NFET)?;
    let ring = sides(&cell)?;
    cell.pins.retain(|p| p.name != "vss");
    let c = ring.bottom.centre();
    let c = (c.x / 10 * 10, c.y / 10 * 10);
    let stack = [
        (Layer::Via1, 150),
        (Layer::Met2, 400),
        (Layer::Via2, 200),
        (Layer::Met3, 600),
        (Layer::Via3, 200),
        (Layer::Met4, 1600),
        (Layer::Via4, 800),
        (Layer::Met5, 1600),
    ];
    for (layer, side) in stack.into_iter().filter(|(l, _)| Some(*l) != without) {
        cell.add(layer, Rect::centred(c.0, c.1, side, side));
    }
    cell.pin("vss", Layer::Met5, Rect::centred(c.0, c.1, 1600, 1600), PinUse::Ground);
    match without {
        None => passes("vias", &cell, &[]).map(|_| ()),
        Some(_) => fails("vias-missing", &cell, &[], &["is tied to no label"]).map(|_| ()),
    }
}

fn gate_unclassified() -> Result<(), String> {
    let mut cell = built(NFET)?;
    cell.shapes.retain(|s| s.layer != Layer::Nsdm);
    fails("unclassified", &cell, &[], &["neither NMOS", "nor PMOS"])?;
    Ok(())
}

/// The pfet's own n-well left as an island: the ring's n-well becomes a band that does not reach it.
fn pmos_other_well() -> Result<(), String> {
    let mut cell = built(PFET)?;
    let ring = sides(&cell)?;
    let well = ring.bottom.union(&ring.top).grow(NWELL_ENCLOSE_NTAP.value);
    let before = cell.shapes.len();
    cell.shapes.retain(|s| !(s.layer == Layer::Nwell && s.rect == well));
    ensure(cell.shapes.len() + 1 == before, || "the ring's n-well was not found".into())?;
    for side in [ring.bottom, ring.top, ring.left, ring.right] {
        cell.add(Layer::Nwell, side.grow(NWELL_ENCLOSE_NTAP.value));
    }
    fails("other-well", &cell, &[], &["is on another n-well than the gate"])?;
    Ok(())
}

// faults drawn in furl_bult10

fn bult10_psdm_deleted() -> Result<(), String> {
    let mut cell = built("furl_bult10")?;
    let implant = sides(&cell)?.top.grow(IMPLANT_ENCLOSE_P.value);
    let before = cell.shapes.len();
    cell.shapes.retain(|s| !(s.layer == Layer::Psdm && s.rect == implant));
    ensure(cell.shapes.len() + 1 == before, || "the top side's psdm was not found".into())?;
    fails("bult10-deleted", &cell, &[], &["substrate ring", "is open in psdm", "33 devices"])?;
    Ok(())
}

fn bult10_psdm_moved(case: &str, dx: i64, dy: i64, says: &str) -> Result<(), String> {
    let mut cell = built("furl_bult10")?;
    let implant = sides(&cell)?.left.grow(IMPLANT_ENCLOSE_P.value);
    let shape = cell.shapes.iter_mut().find(|s| s.layer == Layer::Psdm && s.rect == implant).ok_or("the left side's psdm was not found")?;
    shape.rect = shape.rect.translate(dx, dy);
    fails(&format!("bult10-{case}"), &cell, &[], &["substrate ring", says])?;
    Ok(())
}

// the core ring

/// The nfet unit in its substrate ring and a MiM unit beside it, inside an n-well ring tied to vdd whose
/// n-well is only a band, so that the nfet stays in the substrate.
fn core_cell(name: &str) -> Result<(Cell, RingSides, RingSides), String> {
    let mut cell = built(NFET)?;
    cell.name = name.into();
    let inner = sides(&cell)?;
    let mut mim = Mim { w: 2000, l: 2000, rows: 1, columns: 1 }.build("mim");
    mim.translate(cell.bbox().ok_or("empty")?.x1 + 3000, 0);
    cell.shapes.extend(mim.shapes);
    cell.pins.extend(mim.pins);
    cell.devices.extend(mim.devices);

    let first = cell.shapes.len();
    let outer = Ring { kind: RingKind::Nwell, inner: cell.bbox().ok_or("empty")?.grow(2000), width: RING_WIDTH }.draw(&mut cell);
    ensure(cell.shapes[first].layer == Layer::Nwell, || "the ring's n-well is not its first shape".into())?;
    cell.shapes.remove(first);
    for side in [outer.bottom, outer.top, outer.left, outer.right] {
        cell.add(Layer::Nwell, side.grow(NWELL_ENCLOSE_NTAP.value));
    }
    cell.pin("vdd", Layer::Met1, outer.bottom, PinUse::Power);
    Ok((cell, inner, outer))
}

fn high_pass() -> [&'static str; 2] {
    ["--design", concat!(env!("CARGO_MANIFEST_DIR"), "/designs/hpf.toml")]
}

fn core_ring_present() -> Result<(), String> {
    let (cell, _, outer) = core_cell("furl_hpf")?;
    let line = passes("core", &cell, &high_pass())?;
    let ring = outer.bottom.union(&outer.top);
    let says = format!("the core's 2 devices in the n-well ring {} tied to vdd", box_text(&ring));
    ensure(line.contains(&says) && line.contains("1 NMOS gate in a substrate ring"), || format!("expected '{says}': {line}"))
}

/// The core cell without its n-well ring: a high-pass's description asks for the ring, a primitive's does not.
fn core_ring_absent(name: &str) -> Result<(), String> {
    let (mut cell, _, outer) = core_cell(name)?;
    delete_ring(&mut cell, &outer, RingKind::Nwell);
    ensure(cell.layer_shapes(Layer::Nwell).next().is_none(), || "n-well left after the ring was deleted".into())?;
    let case = format!("core-absent-{name}");
    if name == NFET {
        let line = passes(&case, &cell, &high_pass())?;
        return ensure(!line.contains("core"), || format!("a primitive was asked for the core ring: {line}"));
    }
    let line = fails(&case, &cell, &high_pass(), &["core: in no n-well ring (2 devices)"])?;
    ensure(!line.contains("substrate ring"), || format!("the substrate ring failed too: {line}"))
}

fn core_substrate_ring_deleted() -> Result<(), String> {
    let (mut cell, inner, _) = core_cell("furl_hpf")?;
    delete_ring(&mut cell, &inner, RingKind::Substrate);
    let line = fails("core-substrate", &cell, &high_pass(), &["in no substrate ring (1 device)"])?;
    ensure(!line.contains("core:"), || format!("the core ring failed too: {line}"))
}

fn core_ring_open_nsdm() -> Result<(), String> {
    let (mut cell, _, outer) = core_cell("furl_hpf")?;
    let implant = outer.right.grow(IMPLANT_ENCLOSE_N.value);
    cell.shapes.retain(|s| !(s.layer == Layer::Nsdm && s.rect == implant));
    fails("core-nsdm", &cell, &high_pass(), &["core: n-well ring", "is open in nsdm"])?;
    Ok(())
}

/// A cell that no description names is refused, beside one that passes.
fn cell_not_described() -> Result<(), String> {
    let mut stranger = built(NFET)?;
    stranger.name = "furl_rules_nothing".into();
    let folder = scratch("rules-not-described");
    let files = [write_in(&folder, &built(NFET)?)?, write_in(&folder, &stranger)?];
    let (ok, lines) = run(&files, &high_pass())?;
    ensure(!ok, || "passed".into())?;
    ensure(lines.len() == 2 && lines[0].contains("  pass  "), || format!("{lines:?}"))?;
    ensure(lines[1].starts_with("furl_rules_nothing  ERROR  no description given names this cell"), || format!("{lines:?}"))
}

/// The core cell without its n-well ring, named both by a primitive description and by the high-pass's: the
/// core ring is asked in either order.
fn core_named_twice(primitive_first: bool) -> Result<(), String> {
    let (mut cell, _, outer) = core_cell("furl_hpf")?;
    delete_ring(&mut cell, &outer, RingKind::Nwell);
    let folder = scratch(&format!("rules-named-twice-{primitive_first}"));
    let primitive = folder.join("primitive.toml");
    let text = "kit = \"sky130A\"\n\n[[cell]]\nname = \"furl_hpf\"\nprimitive = \"nfet\"\nw = 2.0\nl = 8.0\n";
    std::fs::write(&primitive, text).map_err(|e| e.to_string())?;
    let primitive = primitive.display().to_string();
    let [_, high_pass] = high_pass();
    let order = if primitive_first { [primitive.as_str(), high_pass] } else { [high_pass, primitive.as_str()] };
    let gds = write_in(&folder, &cell)?;
    let (ok, lines) = run(&[gds], &["--design", order[0], "--design", order[1]])?;
    ensure(!ok && lines.len() == 1, || format!("{lines:?}"))?;
    ensure(lines[0].contains("core: in no n-well ring"), || format!("{lines:?}"))
}

// the committed high-pass with its core ring broken

/// The high-pass of designs/hpf.toml with the tap of its core ring deleted along the whole top edge.
fn hpf_without_top_tap(name: &str) -> Result<Cell, String> {
    let desc = furl::cells::hpf::load(&root().join("designs/hpf.toml")).map_err(|e| e.to_string())?;
    let cal = furl::size::Calibration::load(&desc.calibration).map_err(|e| e.to_string())?;
    let mut cell = furl::size::size(&desc, &cal).map_err(|e| e.to_string())?.hpf.layout();
    let outline = cell.bbox().ok_or("empty")?;
    let top = cell
        .layer_shapes(Layer::Tap)
        .filter(|r| r.width() * 10 > outline.width() * 9)
        .max_by_key(|r| r.y1)
        .copied()
        .ok_or("no tap across the top")?;
    let before = cell.shapes.len();
    cell.shapes.retain(|s| !(s.layer == Layer::Tap && s.rect == top));
    ensure(cell.shapes.len() + 1 == before, || "the top tap was not deleted".into())?;
    cell.name = name.into();
    Ok(cell)
}

fn hpf_top_tap_deleted() -> Result<(), String> {
    let cell = hpf_without_top_tap("furl_hpf")?;
    fails("hpf-top-tap", &cell, &high_pass(), &["core: "])?;
    Ok(())
}

/// The same layout under another name passes neither with the committed description alone nor with one that
/// names it.
fn hpf_renamed() -> Result<(), String> {
    let cell = hpf_without_top_tap("furl_hpf_renamed")?;
    let folder = scratch("rules-hpf-renamed");
    let gds = write_in(&folder, &cell)?;
    let (ok, lines) = run(std::slice::from_ref(&gds), &high_pass())?;
    ensure(!ok && lines.len() == 1, || format!("{lines:?}"))?;
    ensure(lines[0].starts_with("furl_hpf_renamed  ERROR  no description given names this cell"), || format!("{lines:?}"))?;

    let text = std::fs::read_to_string(root().join("designs/hpf.toml")).map_err(|e| e.to_string())?;
    let renamed = text.replacen("name = \"furl_hpf\"", "name = \"furl_hpf_renamed\"", 1);
    ensure(renamed != text, || "the description's name was not found".into())?;
    let description = folder.join("hpf_renamed.toml");
    std::fs::write(&description, renamed).map_err(|e| e.to_string())?;
    let (ok, lines) = run(&[gds], &["--design", &description.display().to_string()])?;
    ensure(!ok && lines.len() == 1, || format!("{lines:?}"))?;
    ensure(lines[0].starts_with("furl_hpf_renamed  FAIL  ") && lines[0].contains("core: "), || format!("{lines:?}"))
}

/// A description that can't be read stops the whole run, with no line for any cell.
fn design_refused(how: &str) -> Result<(), String> {
    let folder = scratch(&format!("rules-design-{how}"));
    let description = folder.join("hpf.toml");
    if how == "garbled" {
        std::fs::write(&description, "[hpf\nname = ").map_err(|e| e.to_string())?;
    }
    let gds = write_in(&folder, &built(NFET)?)?;
    let output = furl_rules(&[gds], &["--design", &description.display().to_string()])?;
    harness::refused("furl rules", &output, &description.display().to_string())?;
    ensure(output.stdout.is_empty(), || format!("printed {}", String::from_utf8_lossy(&output.stdout)))
}

// inputs it must refuse

/// furl rules must print an error line for the bad file and end in one line of error.
fn refused(files: &[PathBuf], bad: &Path, says: &str) -> Result<(), String> {
    let output = furl_rules(files, &[])?;
    harness::refused("furl rules", &output, &format!("1 of {} cells failed", files.len()))?;
    let lines: Vec<String> = String::from_utf8_lossy(&output.stdout).lines().map(str::to_string).collect();
    let line = lines.iter().find(|l| l.starts_with(&format!("{}  ERROR  ", bad.display()))).ok_or(format!("no error line: {lines:?}"))?;
    ensure(line.contains(says), || format!("does not say '{says}': {line}"))
}

fn gds_missing() -> Result<(), String> {
    let good = write("missing", &built(NFET)?)?;
    let absent = good.with_file_name("absent.gds");
    refused(&[good, absent.clone()], &absent, "can't read")
}

fn gds_garbled(how: &str) -> Result<(), String> {
    let good = write(&format!("garbled-{how}"), &built(NFET)?)?;
    let bytes = std::fs::read(&good).map_err(|e| e.to_string())?;
    let garbled = match how {
        "truncated" => bytes[..bytes.len() / 2].to_vec(),
        _ => (0..4096u32).map(|i| (i.wrapping_mul(2_654_435_761) >> 13) as u8).collect(),
    };
    let bad = good.with_file_name(format!("{how}.gds"));
    std::fs::write(&bad, garbled).map_err(|e| e.to_string())?;
    refused(std::slice::from_ref(&bad), &bad, "not a readable GDS")
}

fn gds_instance_refused() -> Result<(), String> {
    let cell = built(NFET)?;
    let mut lib = furl::write::gds::library(&cell).map_err(|e| e.to_string())?;
    lib.structs[0].elems.push(gds21::GdsElement::GdsStructRef(gds21::GdsStructRef { name: "furl_other".into(), ..Default::default() }));
    let bad = scratch("rules-instance").join("instance.gds");
    lib.save(&bad).map_err(|e| format!("{e:?}"))?;
    refused(std::slice::from_ref(&bad), &bad, "places an instance of furl_other")
}

fn gds_point(x: i64, y: i64) -> gds21::GdsPoint {
    gds21::GdsPoint::new(x as i32, y as i32)
}

/// The nfet unit's tap ring written as one polygon with a seam, as other tools write a ring.
fn gds_polygon_ring() -> Result<(), String> {
    let cell = built(NFET)?;
    let ring = sides(&cell)?;
    let (o, i) = (ring.bottom.union(&ring.top), Rect::at(ring.left.x1, ring.bottom.y1, ring.right.x0, ring.top.y0));
    let corners = [
        (o.x0, o.y0),
        (o.x1, o.y0),
        (o.x1, o.y1),
        (o.x0, o.y1),
        (o.x0, i.y0),
        (i.x0, i.y0),
        (i.x0, i.y1),
        (i.x1, i.y1),
        (i.x1, i.y0),
        (i.x0, i.y0),
        (o.x0, i.y0),
        (o.x0, o.y0),
    ];
    let mut lib = furl::write::gds::library(&cell).map_err(|e| e.to_string())?;
    let (layer, datatype) = Layer::Tap.gds();
    let elems = &mut lib.structs[0].elems;
    elems.retain(|e| !matches!(e, gds21::GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == (layer, datatype)));
    elems.push(gds21::GdsElement::GdsBoundary(gds21::GdsBoundary {
        layer,
        datatype,
        xy: corners.iter().map(|&(x, y)| gds_point(x, y)).collect(),
        ..Default::default()
    }));
    let path = scratch("rules-polygon").join("polygon.gds");
    lib.save(&path).map_err(|e| format!("{e:?}"))?;
    let (ok, lines) = run(&[path], &[])?;
    let plain = passes("polygon-plain", &cell, &[])?;
    ensure(ok && lines == [plain.clone()], || format!("{lines:?}, with rectangles {plain}"))
}

fn gds_diagonal_refused() -> Result<(), String> {
    let mut lib = furl::write::gds::library(&built(NFET)?).map_err(|e| e.to_string())?;
    let (layer, datatype) = Layer::Tap.gds();
    lib.structs[0].elems.push(gds21::GdsElement::GdsBoundary(gds21::GdsBoundary {
        layer,
        datatype,
        xy: [(0, 0), (1000, 0), (0, 1000), (0, 0)].iter().map(|&(x, y)| gds_point(x, y)).collect(),
        ..Default::default()
    }));
    let bad = scratch("rules-diagonal").join("diagonal.gds");
    lib.save(&bad).map_err(|e| format!("{e:?}"))?;
    refused(std::slice::from_ref(&bad), &bad, "is not a rectilinear polygon")
}
