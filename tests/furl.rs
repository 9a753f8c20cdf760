mod harness;

use harness::{ensure, scratch};

use furl::cell::Cell;
use furl::design::{self, Spec};
use furl::extracted::{self, MimFigures, Netlist};
use furl::geom::Rect;
use furl::prim::bult::Bult;
use furl::prim::mos::{MosUnit, Polarity, Vt};
use furl::tech::sky130::{Kit, Layer, MimModel};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

const CASES: &[harness::Case] = &[
    ("grid_off_refused", grid_off_refused),
    ("kit_rules_match_decks", kit_rules_match_decks),
    ("bult_devices_2", || bult_devices(2)),
    ("bult_devices_8", || bult_devices(8)),
    ("bult_devices_16", || bult_devices(16)),
    ("bult_folded_devices", bult_folded_devices),
    ("bad_rows_zero", || bad_description("rows0", &bult_text(8, "2.0", "8.0").replace("stages = 8", "stages = 8\nrows = 0"), "rows")),
    ("bad_rows_over", || bad_description("rows5", &bult_text(16, "2.0", "8.0").replace("stages = 16", "stages = 16\nrows = 5"), "rows")),
    ("bad_rows_too_few_stages", || bad_description("rows3", &bult_text(2, "2.0", "8.0").replace("stages = 2", "stages = 2\nrows = 3"), "rows")),
    ("gds_read_back", gds_read_back),
    ("lef_read_back", lef_read_back),
    ("harness_edge_pins", harness_edge_pins),
    ("ring_closed", ring_closed),
    ("bad_garbled", || bad_description("garbled", "kit = \"sky130A\"\n[[cell]\nname = ", "bad.toml:2")),
    ("bad_kit", || bad_description("kit", &catalogue_with("kit = \"sky130A\"", "kit = \"nokit\""), "kit")),
    ("bad_stages_zero", || bad_description("stages0", &bult_text(0, "2.0", "8.0"), "stages")),
    ("bad_stages_under", || bad_description("stages1", &bult_text(1, "2.0", "8.0"), "stages")),
    ("bad_stages_over", || bad_description("stages17", &bult_text(17, "2.0", "8.0"), "stages")),
    ("bad_width_under", || bad_description("w0415", &bult_text(8, "0.415", "8.0"), "unit.w")),
    ("bad_length_under", || bad_description("l0145", &bult_text(8, "2.0", "0.145"), "unit.l")),
    ("bad_length_over", || bad_description("l2025", &bult_text(8, "2.0", "20.2"), "unit.l")),
    ("bad_width_off_grid", || bad_description("w2003", &bult_text(8, "2.003", "8.0"), "unit.w")),
    ("bad_unknown_field", || bad_description("field", &bult_text(8, "2.0", "8.0").replace("stages", "stage"), "stage")),
    ("edges_accepted", edges_accepted),
    ("pair_order_and_sources", pair_order_and_sources),
    ("bad_pair_odd", || bad_description("pair3", &pair_text(3), "units")),
    ("bad_pair_one", || bad_description("pair1", &pair_text(1), "units")),
    ("bult10_ngspice", bult10_ngspice),
    ("nmirror_ngspice", || mirror_ngspice("furl_nmirror")),
    ("pmirror_ngspice", || mirror_ngspice("furl_pmirror")),
    ("nmirror_composed_ngspice", || composed_ngspice("designs/primitives.toml", "furl_nmirror")),
    ("pmirror_composed_ngspice", || composed_ngspice("designs/primitives.toml", "furl_pmirror")),
    ("pmirror_short_composed_ngspice", || composed_ngspice("designs/sizes.toml", "furl_pmirror_short")),
    ("plvt_mirror_composed_ngspice", || composed_ngspice("designs/primitives.toml", "furl_plvt_mirror")),
    ("composed_check_limits", composed_check_limits),
    ("ratio_refuses_missing_data", || ratio_refused("nodata", &data_path(), "\"/nonexistent/composition.toml\"", "/nonexistent/composition.toml")),
    ("ratio_refuses_garbled_data", ratio_refuses_garbled_data),
    ("ratio_refuses_other_unit", || ratio_refused("unit", "unit = { w = 2.0, l = 8.0 }\nbranches", "unit = { w = 2.5, l = 8.0 }\nbranches", "cell 'furl_nmirror': unit")),
    ("ratio_refuses_other_reference", || ratio_refused("reference", "[{ parallel = 1, series = 1 }, { parallel = 4, series = 1 }, { parallel = 1, series = 4 }]\norder = \"row\"", "[{ parallel = 1, series = 2 }, { parallel = 4, series = 1 }, { parallel = 1, series = 4 }]\norder = \"row\"", "cell 'furl_nmirror': branches[0]")),
    ("ratio_refuses_other_vt", || ratio_refused("vt", "device = \"nfet\"\nunit = { w = 2.0", "device = \"nfet\"\nvt = \"lvt\"\nunit = { w = 2.0", "cell 'furl_nmirror': vt")),
    ("ratio_refuses_other_current", || ratio_refused("current", "order = \"row\"\n", "order = \"row\"\nreference_na = 20.0\n", "cell 'furl_nmirror': reference_na")),
    ("ratio_refuses_drain_past_range", || ratio_refused("drain", "order = \"row\"\ndrain_v = 0.9", "order = \"row\"\ndrain_v = 1.801", "branches[1].drain_v")),
    ("bad_mirror_drain_on_reference", || bad_description("drainref", &catalogue_with("{ parallel = 1, series = 1 }, { parallel = 4", "{ parallel = 1, series = 1, drain_v = 0.5 }, { parallel = 4"), "branches[0].drain_v")),
    ("bad_mirror_drain_zero", || bad_description("drain0", &catalogue_with("drain_v = 0.9", "drain_v = 0.0"), "drain_v")),
    ("bad_mirror_current_zero", || bad_description("current0", &catalogue_with("order = \"row\"", "order = \"row\"\nreference_na = 0.0"), "reference_na")),
    ("ratio_check_limits", ratio_check_limits),
    ("mirror_centroid_symmetric", mirror_centroid_symmetric),
    ("bad_mirror_zero_parallel", || bad_description("zero_par", &mirror_text("pfet", "4.0", "0", "1", "", "row"), "branches[1].parallel")),
    ("bad_mirror_zero_series", || bad_description("zero_ser", &mirror_text("pfet", "4.0", "1", "0", "", "row"), "branches[1].series")),
    ("bad_mirror_small_unit", || bad_description("pmin", &mirror_text("pfet", "0.415", "4", "1", "", "row"), "unit.w")),
    ("bad_pmirror_substrate_ring", || bad_description("pring", &mirror_text("pfet", "4.0", "4", "1", "ring = \"substrate\"", "row"), "ring")),
    ("bad_nmirror_nwell_ring", || bad_description("nring", &mirror_text("nfet", "2.0", "4", "1", "ring = \"nwell\"", "row"), "ring")),
    ("bad_mirror_centroid_two_odd", || bad_description("odd", &mirror_text("nfet", "2.0", "3", "1", "", "centroid"), "order")),
    ("lvt_unit_layers", lvt_unit_layers),
    ("lvt_mirror_one_lvtn", lvt_mirror_one_lvtn),
    ("lvt_netlists_name_the_model", lvt_netlists_name_the_model),
    ("lvt_pair_on_vdd", lvt_pair_on_vdd),
    ("lvt_edges_accepted", lvt_edges_accepted),
    ("bad_unit_vt", || bad_description("unitvt", &lvt_unit_text("pfet", "hvt", "4.0", "4.0"), "vt")),
    ("bad_unit_vt_case", || bad_description("unitvtcase", &lvt_unit_text("pfet", "LVT", "4.0", "4.0"), "vt")),
    ("bad_mirror_vt", || bad_description("mirrorvt", &mirror_text("pfet", "4.0", "1", "1", "vt = \"low\"", "row"), "vt")),
    ("bad_pair_vt", || bad_description("pairvt", &pair_text(2).replace("units = 2", "units = 2\nvt = \"slow\""), "vt")),
    ("bad_bult_vt", || bad_description("bultvt", &bult_text(8, "2.0", "8.0").replace("stages = 8", "stages = 8\nvt = \"lvt\""), "vt")),
    ("bad_plvt_length_under", || bad_description("plvtl", &lvt_unit_text("pfet", "lvt", "4.0", "0.345"), "l")),
    ("bad_nlvt_width_under", || bad_description("nlvtw", &lvt_unit_text("nfet", "lvt", "0.415", "4.0"), "w")),
    ("lvt_threshold_ngspice", lvt_threshold_ngspice),
    ("lvt_extracted", lvt_extracted),
    ("divider_check_limits", divider_check_limits),
    ("read_values_refuses_garble", read_values_refuses_garble),
    ("harness_judges", harness_judges),
    ("mim_devices", mim_devices),
    ("mim_shield_encloses_top", mim_shield_encloses_top),
    ("bad_mim_w_under", || bad_description("mimw1995", &mim_text("1.995", "30.0", 2, 3), "unit.w")),
    ("bad_mim_w_over", || bad_description("mimw30005", &mim_text("30.005", "30.0", 2, 3), "unit.w")),
    ("bad_mim_l_under", || bad_description("miml1995", &mim_text("30.0", "1.995", 2, 3), "unit.l")),
    ("bad_mim_l_over", || bad_description("miml30005", &mim_text("30.0", "30.005", 2, 3), "unit.l")),
    ("bad_mim_rows_zero", || bad_description("mimrows0", &mim_text("30.0", "30.0", 0, 3), "rows")),
    ("bad_mim_columns_zero", || bad_description("mimcolumns0", &mim_text("30.0", "30.0", 2, 0), "columns")),
    ("bad_mim_rows_over", || bad_description("mimrows33", &mim_text("30.0", "30.0", 33, 3), "rows")),
    ("bad_mim_columns_missing", || bad_description("mimcolumns", &mim_text("30.0", "30.0", 2, 3).replace("columns = 3\n", ""), "columns")),
    ("bad_mim_fingers", || bad_description("mimfingers", &mim_text("30.0", "30.0", 2, 3).replace("l = 30.0", "l = 30.0, fingers = 2"), "unit.fingers")),
    ("mim_edges_accepted", mim_edges_accepted),
    ("mim_check_limits", mim_check_limits),
    ("mim_netlist_refuses_garble", mim_netlist_refuses_garble),
    ("mim_2x3_extracted", mim_2x3_extracted),
    ("rxhigh_devices", rxhigh_devices),
    ("bad_rxhigh_width", || bad_description("rxw05", &rxhigh_text("0.5", "10.0", "8"), "w")),
    ("bad_rxhigh_width_near", || bad_description("rxw036", &rxhigh_text("0.36", "10.0", "8"), "w")),
    ("bad_rxhigh_under_kit_length", || bad_description("rxl0495", &rxhigh_text("0.35", "0.495", "8"), "l")),
    ("bad_rxhigh_under_body", || bad_description("rxl0505", &rxhigh_text("0.35", "0.505", "8"), "l")),
    ("bad_rxhigh_over_length", || bad_description("rxl200005", &rxhigh_text("0.35", "200.005", "8"), "l")),
    ("bad_rxhigh_segments_zero", || bad_description("rxs0", &rxhigh_text("0.35", "10.0", "0"), "segments")),
    ("bad_rxhigh_segments_over", || bad_description("rxs65", &rxhigh_text("0.35", "10.0", "65"), "segments")),
    ("bad_rxhigh_segments_missing", || bad_description("rxsmissing", &rxhigh_text("0.35", "10.0", "8").replace("segments = 8\n", ""), "segments")),
    ("bad_rxhigh_ring", || bad_description("rxring", &format!("{}ring = \"substrate\"\n", rxhigh_text("0.35", "10.0", "8")), "ring")),
    ("rxhigh_edges_accepted", rxhigh_edges_accepted),
    ("rxhigh_check_limits", rxhigh_check_limits),
    ("rxhigh_netlist_refuses_garble", rxhigh_netlist_refuses_garble),
    ("rxhigh_hand", rxhigh_hand),
    ("rxhigh_extracted", rxhigh_extracted),
    ("pnp_devices", pnp_devices),
    ("pnp_groups_centred", pnp_groups_centred),
    ("bad_pnp_size", || bad_description("pnpsize", &pnp_text("W1p00L1p00", "[1, 8]", 3, 3, "centroid"), "size")),
    ("bad_pnp_size_missing", || bad_description("pnpnosize", &pnp_text("W0p68L0p68", "[1, 8]", 3, 3, "centroid").replace("size = \"W0p68L0p68\"\n", ""), "size")),
    ("bad_pnp_uncentred", || bad_description("pnp35", &pnp_text("W0p68L0p68", "[3, 5]", 2, 4, "centroid"), "order")),
    ("bad_pnp_odd_without_centre", || bad_description("pnp17", &pnp_text("W0p68L0p68", "[1, 7]", 2, 4, "centroid"), "order")),
    ("bad_pnp_count", || bad_description("pnp18", &pnp_text("W0p68L0p68", "[1, 8]", 2, 4, "centroid"), "groups")),
    ("bad_pnp_three_groups", || bad_description("pnp123", &pnp_text("W0p68L0p68", "[1, 2, 3]", 2, 3, "row"), "groups")),
    ("bad_pnp_empty_group", || bad_description("pnp08", &pnp_text("W0p68L0p68", "[0, 8]", 2, 4, "row"), "groups")),
    ("bad_pnp_rows_over", || bad_description("pnprows9", &pnp_text("W0p68L0p68", "[9]", 9, 1, "row"), "rows")),
    ("bad_pnp_order", || bad_description("pnporder", &pnp_text("W0p68L0p68", "[1, 8]", 3, 3, "spiral"), "order")),
    ("pnp_edges_accepted", pnp_edges_accepted),
    ("pnp_check_limits", pnp_check_limits),
    ("pnp_netlist_refuses_garble", pnp_netlist_refuses_garble),
    ("pnp_1x8_extracted", pnp_1x8_extracted),
    ("sizes_extracted", sizes_extracted),
    ("build_same_cell_twice", build_same_cell_twice),
    ("cli_help", cli_help),
    ("cli_subcommand_help", cli_subcommand_help),
    ("cli_unknown_command", || cli_refused(&["frobnicate"], &["frobnicate"])),
    ("cli_unknown_option", || cli_refused(&["size", "missing.toml", "--bogus"], &["--bogus"])),
    ("cli_missing_out", || cli_refused(&["build", "missing.toml"], &["--out"])),
    ("cli_missing_limits", || cli_refused(&["datasheet", "values.csv"], &["LIMITS.toml"])),
    ("cli_missing_design", || cli_refused(&["rules", "build/gds/furl_hpf.gds"], &["--design"])),
    ("cli_missing_design_value", || cli_refused(&["rules", "--design"], &["--design"])),
];

fn main() {
    harness::main(CASES);
}



fn catalogue_path() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/primitives.toml")
}

fn catalogue() -> Result<Vec<Cell>, String> {
    let design = design::load(&catalogue_path()).map_err(|e| e.to_string())?;
    Ok(design.cells.iter().map(|s| s.build()).collect())
}

fn catalogue_with(from: &str, to: &str) -> String {
    std::fs::read_to_string(catalogue_path()).expect("catalogue").replace(from, to)
}

fn bult_text(stages: i64, w: &str, l: &str) -> String {
    format!("kit = \"sky130A\"\n\n[[cell]]\nname = \"furl_bult_case\"\nprimitive = \"bult\"\nstages = {stages}\nunit = {{ w = {w}, l = {l} }}\n")
}

fn mirror_text(device: &str, w: &str, parallel: &str, series: &str, extra: &str, order: &str) -> String {
    format!(
        "kit = \"sky130A\"\n\n[[cell]]\nname = \"furl_mirror_case\"\nprimitive = \"mirror\"\ndevice = \"{device}\"\n{extra}\n\
         unit = {{ w = {w}, l = 8.0 }}\nbranches = [{{ parallel = 1, series = 1 }}, {{ parallel = {parallel}, series = {series} }}]\norder = \"{order}\"\n"
    )
}

fn pair_text(units: i64) -> String {
    format!("kit = \"sky130A\"\n\n[[cell]]\nname = \"furl_pair_case\"\nprimitive = \"pair\"\nunit = {{ w = 4.0, l = 10.0 }}\nunits = {units}\n")
}

fn unit_2_8() -> MosUnit {
    MosUnit { polarity: Polarity::N, vt: Vt::Standard, w: 2000, l: 8000, fingers: 1 }
}

// geometry and kit

fn grid_off_refused() -> Result<(), String> {
    ensure(Rect::new(0, 0, 1002, 500).is_err(), || "an off-grid rectangle was accepted".into())?;
    ensure(Rect::new(0, 0, 1005, 500).is_ok(), || "an on-grid rectangle was refused".into())
}

fn kit_rules_match_decks() -> Result<(), String> {
    Kit::open("sky130A").map(|_| ()).map_err(|e| e.to_string())
}

// the divider's netlist

fn bult_devices(stages: u32) -> Result<(), String> {
    let cell = Bult { unit: unit_2_8(), stages, rows: 1 }.build(&format!("furl_bult{stages}"));
    let n = stages as usize;
    let active = cell.devices.iter().filter(|d| d.terminals[0] != "vss" || d.terminals[2] != "vss").count();
    ensure(active == 3 * n + 1, || format!("{active} active units, the topology gives {}", 3 * n + 1))?;
    ensure(cell.devices.len() == 3 * n + 3, || format!("{} units with dummies, expected {}", cell.devices.len(), 3 * n + 3))?;

    let spice = furl::write::spice::subcircuit(&cell);
    let lines = spice.lines().filter(|l| l.starts_with('X')).count();
    ensure(lines == cell.devices.len(), || format!("{lines} device lines for {} devices", cell.devices.len()))?;
    ensure(!spice.contains(" m="), || "a device line carries m=".into())?;
    ensure(spice.lines().nth(1) == Some(&*format!(".subckt furl_bult{stages} ibias outa outb vss")), || "ports".into())?;

    // each last branch: out <- mid <- a_N, both built alike
    let branch = |out: &str| -> Result<Vec<(i64, i64, Option<furl::cell::Junctions>)>, String> {
        let top = cell.devices.iter().find(|d| d.terminals[0] == out).ok_or(format!("no device drives {out}"))?;
        let mid = &top.terminals[2];
        let bottom = cell.devices.iter().find(|d| &d.terminals[0] == mid).ok_or(format!("no device drives {mid}"))?;
        ensure(bottom.terminals[2] == format!("a{stages}"), || format!("{out} branch starts at {}", bottom.terminals[2]))?;
        Ok([top, bottom].iter().map(|d| (d.w, d.l, d.junctions)).collect())
    };
    let a = branch("outa")?;
    let b = branch("outb")?;
    ensure(a == b, || format!("last branches differ: {a:?} and {b:?}"))
}

/// A folded ladder holds the straight ladder's devices and two dummies more a row.
fn bult_folded_devices() -> Result<(), String> {
    let active = |cell: &Cell| -> Vec<String> {
        let mut lines: Vec<String> = furl::write::spice::subcircuit(cell)
            .lines()
            .filter(|l| l.starts_with('X') && !l.contains(" vss vss vss vss "))
            .map(str::to_string)
            .collect();
        lines.sort();
        lines
    };
    for (stages, rows) in [(10, 2), (16, 4), (2, 2), (3, 2)] {
        let straight = Bult { unit: unit_2_8(), stages, rows: 1 }.build("furl_bult_case");
        let folded = Bult { unit: unit_2_8(), stages, rows }.build("furl_bult_case");
        ensure(active(&straight) == active(&folded), || format!("{stages} stages in {rows} rows: the active units differ"))?;
        let dummies = folded.devices.len() - straight.devices.len();
        ensure(dummies == 2 * (rows as usize - 1), || format!("{stages} stages in {rows} rows: {dummies} dummies more"))?;
        ensure(folded.ports() == straight.ports(), || format!("ports {:?}", folded.ports()))?;
    }
    Ok(())
}

// views read back

fn gds_read_back() -> Result<(), String> {
    let dir = scratch("gds");
    for cell in catalogue()? {
        let path = dir.join(format!("{}.gds", cell.name));
        furl::write::gds::write(&cell, &path).map_err(|e| e.to_string())?;
        let lib = gds21::GdsLibrary::open(&path).map_err(|e| format!("{e:?}"))?;
        ensure(lib.structs.len() == 1 && lib.structs[0].name == cell.name, || format!("{}: structure", cell.name))?;
        let mut boundaries: Vec<(i16, i16, Rect)> = Vec::new();
        let mut labels = Vec::new();
        for elem in &lib.structs[0].elems {
            match elem {
                gds21::GdsElement::GdsBoundary(b) => {
                    let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                    let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                    let r = Rect::at(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap());
                    let known = Layer::from_gds(b.layer, b.datatype).is_some()
                        || (b.datatype == 16 && Layer::from_gds(b.layer, 20).is_some_and(|l| l.is_metal()));
                    ensure(known, || format!("{}: unknown layer {}/{}", cell.name, b.layer, b.datatype))?;
                    boundaries.push((b.layer, b.datatype, r));
                }
                gds21::GdsElement::GdsTextElem(t) => labels.push(t.clone()),
                other => return Err(format!("{}: unexpected element {other:?}", cell.name)),
            }
        }
        let mut names: Vec<String> = labels.iter().map(|t| t.string.clone()).collect();
        names.dedup();
        ensure(names == cell.ports(), || format!("{}: labels {names:?}, ports {:?}", cell.name, cell.ports()))?;
        for t in &labels {
            let on_metal = boundaries.iter().any(|(layer, datatype, r)| {
                *layer == t.layer && *datatype == 20 && r.x0 <= t.xy.x as i64 && (t.xy.x as i64) <= r.x1 && r.y0 <= t.xy.y as i64 && (t.xy.y as i64) <= r.y1
            });
            ensure(t.texttype == 16 && on_metal, || format!("{}: label {} is not on its metal", cell.name, t.string))?;
        }
    }
    Ok(())
}

fn lef_read_back() -> Result<(), String> {
    let dir = scratch("lef");
    for cell in catalogue()? {
        let path = dir.join(format!("{}.lef", cell.name));
        furl::write::lef::write(&cell, &path).map_err(|e| e.to_string())?;
        let lib = lef21::LefLibrary::open(&path).map_err(|e| format!("{e:?}"))?;
        let mac = lib.macros.iter().find(|m| m.name == cell.name).ok_or(format!("{}: no macro", cell.name))?;
        let pins: Vec<String> = mac.pins.iter().map(|p| p.name.clone()).collect();
        ensure(pins == cell.ports(), || format!("{}: pins {pins:?}", cell.name))?;
        for pin in &mac.pins {
            let metal = pin.ports.iter().flat_map(|p| &p.layers).any(|l| l.layer_name.starts_with("met") && !l.geometries.is_empty());
            ensure(metal, || format!("{}: pin {} has no metal rectangle", cell.name, pin.name))?;
        }
        ensure(!mac.obs.is_empty(), || format!("{}: no OBS", cell.name))?;
        ensure(mac.size.is_some(), || format!("{}: no SIZE", cell.name))?;
    }
    Ok(())
}

/// The edge-pin rule of the harness on a made-up cell: a met3 pin on the left edge and a met4 pin on the
/// bottom, each on a track, and each limit just passed.
fn harness_edge_pins() -> Result<(), String> {
    use furl::cell::PinUse;
    let cell = |left: Rect, bottom: Rect| {
        let mut cell = Cell::new("furl_edge_case");
        cell.add(Layer::Met1, Rect::at(0, 0, 20000, 20000));
        cell.add(Layer::Met3, left);
        cell.pin("a", Layer::Met3, left, PinUse::Signal);
        cell.add(Layer::Met4, bottom);
        cell.pin("b", Layer::Met4, bottom, PinUse::Signal);
        cell
    };
    let (left, bottom) = (Rect::at(0, 820, 1000, 1220), Rect::at(1180, 0, 1580, 600));
    harness::edge_pins(&cell(left, bottom))?;
    let bad = [
        ("an area 5 nm short", left, Rect::at(1180, 0, 1580, 595)),
        ("a centre 5 nm off its track", Rect::at(0, 825, 1000, 1225), bottom),
        ("a stub 5 nm too deep", Rect::at(0, 820, 1005, 1220), bottom),
        ("a met3 pin on the bottom edge", Rect::at(1160, 0, 1560, 1000), bottom),
        ("a pin off the edge", Rect::at(5, 820, 1005, 1220), bottom),
    ];
    for (what, a, b) in bad {
        ensure(harness::edge_pins(&cell(a, b)).is_err(), || format!("{what} passed"))?;
    }
    ensure(harness::edge_pins(&Cell::new("furl_empty")).is_err(), || "an empty cell passed".into())
}

fn ring_closed() -> Result<(), String> {
    let cell = furl::prim::unit_cell("furl_nfet_case", &unit_2_8());
    let taps: Vec<Rect> = cell.layer_shapes(Layer::Tap).copied().collect();
    ensure(taps.len() == 4, || format!("{} tap pieces", taps.len()))?;
    for (i, a) in taps.iter().enumerate() {
        let touching = taps.iter().enumerate().filter(|(j, b)| *j != i && a.touches(b)).count();
        ensure(touching == 2, || format!("tap piece {i} touches {touching} others"))?;
    }
    let diff = cell.layer_shapes(Layer::Diff).copied().reduce(|a, b| a.union(&b)).ok_or("no diffusion")?;
    let hull = taps.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
    ensure(hull.contains(&diff) && !taps.iter().any(|t| t.overlaps(&diff)), || "ring does not surround the device".into())
}

// bad descriptions through the command

fn run_furl(description: &Path, out: &Path) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_furl"))
        .arg("build")
        .arg(description)
        .arg("--out")
        .arg(out)
        .output()
        .expect("furl runs")
}

fn bad_description(name: &str, text: &str, field: &str) -> Result<(), String> {
    let dir = scratch(&format!("bad-{name}"));
    let description = dir.join("bad.toml");
    std::fs::write(&description, text).map_err(|e| e.to_string())?;
    let out = dir.join("out");
    std::fs::create_dir_all(&out).map_err(|e| e.to_string())?;
    harness::refused("furl build", &run_furl(&description, &out), field)?;
    harness::left_empty(&out)
}

fn edges_accepted() -> Result<(), String> {
    for (stages, w, l) in [(2, "2.0", "8.0"), (16, "2.0", "8.0"), (8, "0.42", "8.0"), (8, "2.0", "0.15"), (8, "2.0", "20.0")] {
        let text = bult_text(stages, w, l);
        design::parse("edge.toml", &text).map_err(|e| format!("refused stages {stages}, w {w}, l {l}: {e}"))?;
    }
    Ok(())
}

// the ten-stage divider in ngspice

/// Reads `name = value` lines that ngspice prints; a missing or unreadable value is an error.
fn read_values(log: &str, names: &[&str]) -> Result<BTreeMap<String, f64>, String> {
    let mut values = BTreeMap::new();
    for name in names {
        let line = log
            .lines()
            .find(|l| l.split('=').next().map(str::trim) == Some(name))
            .ok_or(format!("ngspice printed no {name}"))?;
        let text = line.split('=').nth(1).unwrap_or_default().trim();
        let value: f64 = text.parse().map_err(|_| format!("{name} = '{text}' is not a number"))?;
        ensure(value.is_finite(), || format!("{name} is {value}"))?;
        values.insert(name.to_string(), value);
    }
    Ok(values)
}

/// The two outputs agree within 0.5 %, and the current returned to vss is the bias plus both outputs
/// within 0.1 %, so nothing leaks through gmin or the solver's tolerance.
fn check_divider(ia: f64, ib: f64, ivss: f64, ibias: f64) -> Result<(), String> {
    ensure(ia > 0.0 && ib > 0.0, || format!("outputs {ia:e} and {ib:e} are not positive"))?;
    let split = (ia - ib).abs() / (0.5 * (ia + ib));
    ensure(split <= 0.005, || format!("outa {ia:e} and outb {ib:e} differ by {:.3} %", split * 100.0))?;
    let total = ibias + ia + ib;
    let error = (ivss - total).abs() / total;
    ensure(error <= 0.001, || format!("vss returns {ivss:e}, bias plus outputs is {total:e} ({:.3} %)", error * 100.0))
}

/// Runs one ngspice deck in its own folder with the kit's typical models and the given subcircuits.
fn ngspice(folder: &str, cells: &[&Cell], body: &str) -> Result<String, String> {
    let dir = scratch(folder);
    let pdk = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let mut deck = format!("* {folder}\n.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n");
    for cell in cells {
        deck.push_str(&furl::write::spice::subcircuit(cell));
    }
    deck.push_str(".option abstol=1e-16 gmin=1e-16 reltol=1e-5\n");
    deck.push_str(body);
    deck.push_str(".end\n");
    std::fs::write(dir.join("deck.sp"), deck).map_err(|e| e.to_string())?;
    let run = Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&dir).output().map_err(|e| format!("ngspice: {e}"))?;
    ensure(run.status.success(), || format!("ngspice failed: {}", String::from_utf8_lossy(&run.stderr)))?;
    Ok(String::from_utf8_lossy(&run.stdout).to_string())
}

/// A measured ratio against the hand ratio, within a relative tolerance.
fn check_ratio(what: &str, measured: f64, expected: f64, tolerance: f64) -> Result<(), String> {
    let error = (measured / expected - 1.0).abs();
    ensure(measured.is_finite() && error <= tolerance, || {
        format!("{what}: {measured:.5} against {expected} ({:.2} %, limit {:.1} %)", error * 100.0, tolerance * 100.0)
    })
}

/// 10 nA into the reference. One copy has its outputs at mid-supply (the hand ratios 4 and 1/4 within
/// 2 %), a second has each output held at its diode's voltage (within 0.5 %).
fn mirror_ngspice(name: &str) -> Result<(), String> {
    let cells = catalogue()?;
    let cell = cells.iter().find(|c| c.name == name).ok_or(format!("{name} is not in the catalogue"))?;
    let body = if name == "furl_nmirror" {
        "xa in out1 out2 0 furl_nmirror\niina 0 in 10n\nvo1 out1 0 0.9\nvo2 out2 0 0.9\n\
         xb inb o1b o2b 0 furl_nmirror\niinb 0 inb 10n\ne1 o1b 0 inb 0 1\ne2 o2b 0 inb 0 1\n\
         .control\nset num_threads=1\nop\nlet a1 = -i(vo1)/10n\nlet a2 = -i(vo2)/10n\nlet b1 = -i(e1)/10n\nlet b2 = -i(e2)/10n\nprint a1 a2 b1 b2\n.endc\n"
    } else {
        "vdd vdd 0 1.8\nxa in out1 out2 vdd furl_pmirror\niina in 0 10n\nvo1 out1 0 0.9\nvo2 out2 0 0.9\n\
         xb inb o1b o2b vdd furl_pmirror\niinb inb 0 10n\ne1 o1b 0 inb 0 1\ne2 o2b 0 inb 0 1\n\
         .control\nset num_threads=1\nop\nlet a1 = i(vo1)/10n\nlet a2 = i(vo2)/10n\nlet b1 = i(e1)/10n\nlet b2 = i(e2)/10n\nprint a1 a2 b1 b2\n.endc\n"
    };
    let log = ngspice(name, &[cell], body)?;
    let v = read_values(&log, &["a1", "a2", "b1", "b2"])?;
    let misses: Vec<String> = [
        check_ratio("four in parallel", v["a1"], 4.0, 0.02),
        check_ratio("four in series", v["a2"], 0.25, 0.02),
        check_ratio("four in parallel at the diode's voltage", v["b1"], 4.0, 0.005),
        check_ratio("four in series at the diode's voltage", v["b2"], 0.25, 0.005),
    ]
    .into_iter()
    .filter_map(Result::err)
    .collect();
    ensure(misses.is_empty(), || misses.join("; "))
}

/// The generated schematic at 10 nA, tt 27 C, in one run: one copy with every output at the diode's
/// voltage, one at the drain voltages of the description, and three at drain voltages between the points
/// of the composition data. Each branch must carry furl's predicted ratio within 0.5 % at the diode's
/// voltage and within 2 % elsewhere.
fn composed_ngspice(file: &str, name: &str) -> Result<(), String> {
    use furl::ratio::Operating;
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(file);
    let design = design::load(&path).map_err(|e| e.to_string())?;
    let (_, mirror, described) =
        furl::ratio::mirrors(&design).into_iter().find(|m| m.0 == name).ok_or(format!("{name} is not a mirror of {file}"))?;
    let data = furl::ratio::data_for(file, &design).map_err(|e| e.to_string())?;
    let cell = mirror.build(name);
    let outputs = mirror.branches.len() - 1;
    let reference = described.reference_na * 1e-9;

    let fixed = |v: f64| Operating { drain_v: (0..=outputs).map(|b| (b > 0).then_some(v)).collect(), ..described.clone() };
    let copies: Vec<(String, Operating, f64)> = vec![
        ("at the diode's voltage".into(), Operating { drain_v: vec![None; outputs + 1], ..described.clone() }, 0.005),
        ("at the described drain voltages".into(), described.clone(), 0.02),
        ("at 0.15 V".into(), fixed(0.15), 0.02),
        ("at 0.55 V".into(), fixed(0.55), 0.02),
        ("at 1.65 V".into(), fixed(1.65), 0.02),
    ];
    let n = mirror.unit.polarity == Polarity::N;
    let rail = if n { "0" } else { "vdd" };
    let mut body = String::from(if n { "" } else { "vdd vdd 0 1.8\n" });
    let mut prints = Vec::new();
    for (c, (_, operating, _)) in copies.iter().enumerate() {
        let nets: Vec<String> = (1..=outputs).map(|b| format!("c{c}o{b}")).collect();
        body.push_str(&format!("x{c} c{c}in {} {rail} {name}\n", nets.join(" ")));
        body.push_str(&if n { format!("i{c} 0 c{c}in {reference:e}\n") } else { format!("i{c} c{c}in 0 {reference:e}\n") });
        for b in 1..=outputs {
            let source = match (operating.drain_v[b], n) {
                (None, _) => format!("e{c}_{b} c{c}o{b} 0 c{c}in 0 1"),
                (Some(v), true) => format!("v{c}_{b} c{c}o{b} 0 {v:.4}"),
                (Some(v), false) => format!("v{c}_{b} c{c}o{b} 0 {:.4}", 1.8 - v),
            };
            body.push_str(&format!("{source}\n"));
            prints.push(format!("r{c}_{b}"));
        }
    }
    body.push_str(".control\nset num_threads=1\nset numdgt=8\nop\n");
    let sign = if n { "-" } else { "" };
    for (c, (_, operating, _)) in copies.iter().enumerate() {
        for b in 1..=outputs {
            let source = if operating.drain_v[b].is_none() { 'e' } else { 'v' };
            body.push_str(&format!("let r{c}_{b} = {sign}i({source}{c}_{b}) / {reference:e}\nprint r{c}_{b}\n"));
        }
    }
    body.push_str(".endc\n");
    let log = ngspice(&format!("composed_{name}"), &[&cell], &body)?;
    let names: Vec<&str> = prints.iter().map(String::as_str).collect();
    let measured = read_values(&log, &names)?;

    let mut misses = Vec::new();
    for (c, (what, operating, tolerance)) in copies.iter().enumerate() {
        let predicted = data.ratios(mirror, operating, "tt", 27.0).map_err(|e| format!("{what}: {e}"))?;
        let mut line = Vec::new();
        for b in 1..=outputs {
            let simulated = measured[&format!("r{c}_{b}")];
            let drain = operating.drain_v[b].filter(|_| c == 1).map_or(String::new(), |v| format!(" at {v} V"));
            line.push(format!("out{b}{drain} {:.4} / {simulated:.4} ({:+.3} %)", predicted[b], (simulated / predicted[b] - 1.0) * 100.0));
            if let Err(e) = check_ratio(&format!("out{b} {what}"), simulated, predicted[b], *tolerance) {
                misses.push(e);
            }
        }
        println!("        {name} {what}, predicted / ngspice: {}", line.join(", "));
    }
    ensure(misses.is_empty(), || misses.join("; "))
}

/// The limits of the composed cross-check, just inside and just past 2 % and 0.5 %, high and low.
fn composed_check_limits() -> Result<(), String> {
    let predicted = 0.2948;
    for (tolerance, inside, past) in [(0.02, 0.0199, 0.0201), (0.005, 0.0049, 0.0051)] {
        for sign in [1.0, -1.0] {
            let at = |error: f64| predicted * (1.0 + sign * error);
            check_ratio("case", at(inside), predicted, tolerance).map_err(|e| format!("inside: {e}"))?;
            ensure(check_ratio("case", at(past), predicted, tolerance).is_err(), || format!("{} passed {tolerance}", at(past)))?;
        }
    }
    ensure(check_ratio("case", f64::INFINITY, predicted, 0.02).is_err(), || "infinity passed".into())
}

/// The committed composition data, quoted as a description names them.
fn data_path() -> String {
    format!("\"{}\"", Path::new(env!("CARGO_MANIFEST_DIR")).join("data/composition.toml").display())
}

/// `furl ratio` on the catalogue with one edit must refuse, in one line that names `field`.
fn ratio_refused(name: &str, from: &str, to: &str, field: &str) -> Result<(), String> {
    let dir = scratch(&format!("ratio-{name}"));
    let text = catalogue_with("\"../data/composition.toml\"", &data_path());
    ensure(text.contains(from), || format!("the catalogue holds no '{from}'"))?;
    let description = dir.join("catalogue.toml");
    std::fs::write(&description, text.replacen(from, to, 1)).map_err(|e| e.to_string())?;
    let run = Command::new(env!("CARGO_BIN_EXE_furl")).arg("ratio").arg(&description).output().map_err(|e| e.to_string())?;
    harness::refused("furl ratio", &run, field)
}

/// A data file cut short, one with a row of the wrong length and one with a corner missing.
fn ratio_refuses_garbled_data() -> Result<(), String> {
    let good = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("data/composition.toml")).map_err(|e| e.to_string())?;
    let cut = good[..good.len() / 2].to_string();
    let row = good.replacen("\n  [", "\n  [1.0, ", 1);
    let corner = good.replacen("corner = \"ss\"", "corner = \"tt\"", 1);
    for (name, text, field) in [("cut", cut, "composition.toml:"), ("row", row, "at_drain"), ("corner", corner, "2 points for tt")] {
        let dir = scratch(&format!("ratio-garbled-{name}"));
        let data = dir.join("composition.toml");
        std::fs::write(&data, text).map_err(|e| e.to_string())?;
        let description = dir.join("catalogue.toml");
        std::fs::write(&description, catalogue_with("\"../data/composition.toml\"", &format!("\"{}\"", data.display()))).map_err(|e| e.to_string())?;
        let run = Command::new(env!("CARGO_BIN_EXE_furl")).arg("ratio").arg(&description).output().map_err(|e| e.to_string())?;
        harness::refused(&format!("furl ratio with data {name}"), &run, field)?;
    }
    Ok(())
}

fn ratio_check_limits() -> Result<(), String> {
    for (measured, passes) in [(4.0 * 1.0199, true), (4.0 * 0.9801, true), (4.0 * 1.0201, false), (4.0 * 0.9799, false)] {
        ensure(check_ratio("case", measured, 4.0, 0.02).is_ok() == passes, || format!("{measured} judged wrongly"))?;
    }
    ensure(check_ratio("case", f64::NAN, 4.0, 0.02).is_err(), || "nan passed".into())
}

// the low-threshold flavour

fn lvt_unit_text(device: &str, vt: &str, w: &str, l: &str) -> String {
    format!("kit = \"sky130A\"\n\n[[cell]]\nname = \"furl_unit_case\"\nprimitive = \"{device}\"\nvt = \"{vt}\"\nw = {w}\nl = {l}\n")
}

fn lvt_unit(polarity: Polarity, w: i64, l: i64, fingers: u32) -> MosUnit {
    MosUnit { polarity, vt: Vt::Low, w, l, fingers }
}

/// The gates of a cell: poly over diffusion.
fn gates(cell: &Cell) -> Vec<Rect> {
    let diffs: Vec<Rect> = cell.layer_shapes(Layer::Diff).copied().collect();
    cell.layer_shapes(Layer::Poly).flat_map(|p| diffs.iter().filter_map(|d| p.intersection(d))).filter(|g| g.area() > 0).collect()
}

/// Every gate inside one lvtn rectangle with the kit's enclosure, and every lvtn rectangle as wide and as
/// large as the kit asks.
fn check_lvtn(cell: &Cell) -> Result<(), String> {
    use furl::tech::sky130::{LVTN_AREA, LVTN_ENCLOSE_GATE, LVTN_WIDTH};
    let lvtn: Vec<Rect> = cell.layer_shapes(Layer::Lvtn).copied().collect();
    let gates = gates(cell);
    ensure(!lvtn.is_empty() && !gates.is_empty(), || format!("{}: {} lvtn shapes over {} gates", cell.name, lvtn.len(), gates.len()))?;
    for gate in &gates {
        let wanted = gate.grow(LVTN_ENCLOSE_GATE.value);
        ensure(lvtn.iter().any(|r| r.contains(&wanted)), || format!("{}: gate {gate:?} is not enclosed by {} nm of lvtn (lvtn.4b)", cell.name, LVTN_ENCLOSE_GATE.value))?;
    }
    for r in &lvtn {
        ensure(r.width().min(r.height()) >= LVTN_WIDTH.value, || format!("{}: lvtn {r:?} under {} nm wide (lvtn.1a)", cell.name, LVTN_WIDTH.value))?;
        ensure(r.area() >= LVTN_AREA.value, || format!("{}: lvtn {r:?} under {} nm² (lvtn.13)", cell.name, LVTN_AREA.value))?;
    }
    Ok(())
}

/// The catalogue's lvt unit on GDS layer 125/44 over its gate, its netlist on the lvt model, and the
/// standard unit with no lvtn at all. The smallest lvt units of either polarity meet the same rules.
fn lvt_unit_layers() -> Result<(), String> {
    ensure(Layer::Lvtn.gds() == (125, 44), || format!("lvtn is {:?}", Layer::Lvtn.gds()))?;
    let (_, spec) = catalogue_spec("furl_pfet_lvt_unit")?;
    let Spec::Unit { unit, .. } = &spec else { return Err("furl_pfet_lvt_unit is not a unit cell".into()) };
    ensure((unit.polarity, unit.vt, unit.w, unit.l) == (Polarity::P, Vt::Low, 4000, 4000), || format!("unit {unit:?}"))?;
    let cell = spec.build();
    check_lvtn(&cell)?;
    let nwell = cell.layer_shapes(Layer::Nwell).copied().reduce(|a, b| a.union(&b)).ok_or("no n-well")?;
    let lvtn = cell.layer_shapes(Layer::Lvtn).copied().reduce(|a, b| a.union(&b)).ok_or("no lvtn")?;
    ensure(nwell.contains(&lvtn), || format!("lvtn {lvtn:?} leaves the n-well {nwell:?}"))?;

    let standard = catalogue()?.into_iter().find(|c| c.name == "furl_pfet_unit").ok_or("no furl_pfet_unit")?;
    ensure(standard.layer_shapes(Layer::Lvtn).count() == 0, || "the standard unit draws lvtn".into())?;
    for unit in [lvt_unit(Polarity::P, 420, 350, 3), lvt_unit(Polarity::N, 420, 150, 4), lvt_unit(Polarity::N, 5000, 20000, 2)] {
        check_lvtn(&furl::prim::unit_cell("furl_unit_case", &unit)).map_err(|e| format!("{unit:?}: {e}"))?;
    }
    Ok(())
}

/// A row of lvt units lies under one lvtn, because each unit's own would sit 40 nm from its neighbour's.
fn lvt_mirror_one_lvtn() -> Result<(), String> {
    let (_, spec) = catalogue_spec("furl_plvt_mirror")?;
    let cell = spec.build();
    check_lvtn(&cell)?;
    let lvtn: Vec<Rect> = cell.layer_shapes(Layer::Lvtn).copied().collect();
    let whole = lvtn.iter().copied().reduce(|a, b| a.union(&b)).ok_or("no lvtn")?;
    ensure(lvtn.contains(&whole), || format!("the lvtn of {} is not one rectangle over the row: {lvtn:?}", cell.name))?;
    let units = cell.devices.len();
    ensure(gates(&cell).len() == units, || format!("{} gates for {units} devices", gates(&cell).len()))
}

/// Every device line of an lvt cell names the lvt model of its polarity, and no standard cell's does.
fn lvt_netlists_name_the_model() -> Result<(), String> {
    use furl::tech::sky130::{NFET_01V8_LVT, PFET_01V8_LVT};
    let model_of = |spice: &str| -> Vec<String> {
        spice.lines().filter(|l| l.starts_with('X')).map(|l| l.split_whitespace().nth(5).unwrap_or_default().to_string()).collect()
    };
    for cell in catalogue()? {
        let spice = furl::write::spice::subcircuit(&cell);
        let models = model_of(&spice);
        let lvt = cell.name.contains("lvt");
        let wanted = lvt.then_some(PFET_01V8_LVT);
        ensure(lvt == models.iter().any(|m| m.ends_with("_lvt")), || format!("{}: models {models:?}", cell.name))?;
        if let Some(model) = wanted {
            ensure(!models.is_empty() && models.iter().all(|m| m == model), || format!("{}: models {models:?}", cell.name))?;
        }
    }
    let text = lvt_unit_text("nfet", "lvt", "2.0", "8.0");
    let design = design::parse("nlvt.toml", &text).map_err(|e| e.to_string())?;
    let spice = furl::write::spice::subcircuit(&design.cells[0].build());
    ensure(model_of(&spice) == [NFET_01V8_LVT], || format!("nfet lvt unit:\n{spice}"))
}

/// A pair of pfet lvt units has its dummies and ring on vdd, and an nfet pair keeps vss.
fn lvt_pair_on_vdd() -> Result<(), String> {
    use furl::prim::pair::Pair;
    let text = pair_text(2).replace("primitive = \"pair\"", "primitive = \"pair\"\ndevice = \"pfet\"\nvt = \"lvt\"").replace("l = 10.0", "l = 4.0");
    let design = design::parse("plvtpair.toml", &text).map_err(|e| e.to_string())?;
    let Spec::Pair { pair, .. } = &design.cells[0] else { return Err("not a pair".into()) };
    ensure(pair.unit == lvt_unit(Polarity::P, 4000, 4000, 1), || format!("unit {:?}", pair.unit))?;
    let cell = pair.build("furl_pair_case");
    ensure(cell.ports() == ["ga", "sa", "da", "gb", "sb", "db", "vdd"], || format!("ports {:?}", cell.ports()))?;
    let dummies = cell.devices.iter().filter(|d| d.terminals.iter().all(|t| t == "vdd")).count();
    ensure(dummies == 2 && cell.devices.iter().all(|d| d.terminals[3] == "vdd"), || format!("{dummies} dummies, bodies not all on vdd"))?;
    check_lvtn(&cell)?;
    let nfet = Pair { unit: MosUnit { polarity: Polarity::N, vt: Vt::Standard, w: 4000, l: 10000, fingers: 1 }, units: 2 }.build("furl_pair_case");
    ensure(nfet.ports().last().map(String::as_str) == Some("vss"), || format!("nfet pair ports {:?}", nfet.ports()))
}

/// The least sizes of both lvt models: 0.42 um wide, 0.35 um long for the pfet (poly.1b) and 0.15 um
/// for the nfet, and an explicit standard flavour.
fn lvt_edges_accepted() -> Result<(), String> {
    for (device, vt, w, l) in [("pfet", "lvt", "0.42", "0.35"), ("nfet", "lvt", "0.42", "0.15"), ("pfet", "lvt", "4.0", "4.0"), ("pfet", "standard", "0.42", "0.15")] {
        design::parse("edge.toml", &lvt_unit_text(device, vt, w, l)).map_err(|e| format!("refused {device} {vt} {w}/{l}: {e}"))?;
    }
    Ok(())
}

/// Each lvt unit of W/L 4/4 against the standard unit of the same size, diode-connected at 10 nA, tt 27 C:
/// the lvt's gate-source voltage must be lower by at least 50 mV, far more than the solver's tolerance.
fn lvt_threshold_ngspice() -> Result<(), String> {
    let mut cells = Vec::new();
    for polarity in [Polarity::N, Polarity::P] {
        for vt in [Vt::Standard, Vt::Low] {
            let unit = MosUnit { polarity, vt, w: 4000, l: 4000, fingers: 1 };
            cells.push(furl::prim::unit_cell(&format!("furl_{}_{}", polarity.name(), vt.name()), &unit));
        }
    }
    let body = "vdd vdd 0 1.8
        xns nsd nsd 0 0 furl_nfet_standard
insd 0 nsd 10n
xnl nld nld 0 0 furl_nfet_lvt
inld 0 nld 10n
        xps psd psd vdd vdd furl_pfet_standard
ipsd psd 0 10n
xpl pld pld vdd vdd furl_pfet_lvt
ipld pld 0 10n
        .control
set num_threads=1
op
let ns = v(nsd)
let nl = v(nld)
let ps = 1.8 - v(psd)
let pl = 1.8 - v(pld)
print ns nl ps pl
.endc
";
    let log = ngspice("lvt_threshold", &cells.iter().collect::<Vec<_>>(), body)?;
    let v = read_values(&log, &["ns", "nl", "ps", "pl"])?;
    println!("        W/L 4/4 at 10 nA, tt 27 C: nfet {:.4} V, nfet lvt {:.4} V, pfet {:.4} V, pfet lvt {:.4} V", v["ns"], v["nl"], v["ps"], v["pl"]);
    for (what, standard, low) in [("nfet", v["ns"], v["nl"]), ("pfet", v["ps"], v["pl"])] {
        ensure(low > 0.0 && standard - low >= 0.05, || format!("{what}: lvt {low:.4} V against standard {standard:.4} V"))?;
    }
    Ok(())
}

/// Magic extracts the catalogue's lvt unit and mirror as lvt devices, each of the described size.
fn lvt_extracted() -> Result<(), String> {
    use furl::tech::sky130::PFET_01V8_LVT;
    for name in ["furl_pfet_lvt_unit", "furl_plvt_mirror"] {
        let (_, spec) = catalogue_spec(name)?;
        let described = spec.build();
        let netlist = signoff_extract(spec.build())?;
        let models: Vec<&str> = netlist.instances.iter().map(|i| i.model.as_str()).collect();
        ensure(models.len() == described.devices.len() && models.iter().all(|m| *m == PFET_01V8_LVT), || format!("{name}: extracted {models:?}"))?;
        for i in &netlist.instances {
            let size = (i.parameters.get("w").copied(), i.parameters.get("l").copied());
            ensure(size == (Some(4.0), Some(4.0)), || format!("{name}: {} has w, l {size:?}", i.name))?;
        }
    }
    Ok(())
}

fn mirror_centroid_symmetric() -> Result<(), String> {
    use furl::prim::mirror::{Branch, Mirror, Order};
    let mirror = Mirror {
        unit: unit_2_8(),
        branches: vec![Branch { parallel: 1, series: 1 }, Branch { parallel: 4, series: 1 }, Branch { parallel: 1, series: 4 }],
        order: Order::Centroid,
    };
    let slots = mirror.slots();
    let branch = |name: &str| name.split('_').next().unwrap_or_default().to_string();
    let names: Vec<String> = slots.iter().filter(|s| !s.dummy).map(|s| branch(&s.name)).collect();
    let reversed: Vec<String> = names.iter().rev().cloned().collect();
    ensure(names == reversed, || format!("row {names:?} is not symmetric"))?;
    ensure(names.len() == 9, || format!("{} units", names.len()))
}

/// ABBA, ABBAABBA; both sides' sources with the same junction area and perimeter; even counts accepted.
fn pair_order_and_sources() -> Result<(), String> {
    use furl::prim::pair::Pair;
    for (units, pattern) in [(2, "abba"), (4, "abbaabba")] {
        let pair = Pair { unit: MosUnit { polarity: Polarity::N, vt: Vt::Standard, w: 4000, l: 10000, fingers: 1 }, units };
        let order: String = pair.slots().iter().filter(|s| !s.dummy).map(|s| s.gate[1..].to_string()).collect();
        ensure(order == pattern, || format!("{units} a side gives {order}"))?;
        let cell = pair.build("furl_pair_case");
        let sources = |side: &str| -> Vec<Option<(i64, i64)>> {
            cell.devices.iter().filter(|d| d.terminals[2] == format!("s{side}")).map(|d| d.junctions.map(|j| (j.area_source, j.perimeter_source))).collect()
        };
        ensure(sources("a") == sources("b") && sources("a").len() == units as usize, || format!("sources differ: {:?} {:?}", sources("a"), sources("b")))?;
        design::parse("pair.toml", &pair_text(units as i64)).map_err(|e| e.to_string())?;
    }
    Ok(())
}

fn bult10_ngspice() -> Result<(), String> {
    let dir = scratch("bult10");
    let cell = Bult { unit: unit_2_8(), stages: 10, rows: 1 }.build("furl_bult10");
    std::fs::write(dir.join("furl_bult10.spice"), furl::write::spice::subcircuit(&cell)).map_err(|e| e.to_string())?;
    let pdk = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let deck = format!(
        "* furl_bult10 schematic, 10 nA into the dump node\n\
         .lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n\
         .include furl_bult10.spice\n\
         .option abstol=1e-16 gmin=1e-16 reltol=1e-5\n\
         xdut ibias outa outb vssx furl_bult10\n\
         ibias 0 ibias 10n\n\
         vouta outa 0 0.5\n\
         voutb outb 0 0.5\n\
         vvss vssx 0 0\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         let ia = -i(vouta)\n\
         let ib = -i(voutb)\n\
         let ivss = i(vvss)\n\
         print ia ib ivss\n\
         .endc\n\
         .end\n"
    );
    std::fs::write(dir.join("deck.sp"), deck).map_err(|e| e.to_string())?;
    let run = Command::new("ngspice").arg("-b").arg("deck.sp").current_dir(&dir).output().map_err(|e| format!("ngspice: {e}"))?;
    let log = String::from_utf8_lossy(&run.stdout).to_string();
    ensure(run.status.success(), || format!("ngspice failed: {}", String::from_utf8_lossy(&run.stderr)))?;
    let v = read_values(&log, &["ia", "ib", "ivss"])?;
    check_divider(v["ia"], v["ib"], v["ivss"], 10e-9)?;

    // the kit's models divide a ten-stage ladder by about 800 at tt 27 C, not by 2^N - 2
    let ratio = 10e-9 / v["ia"];
    ensure((760.0..=840.0).contains(&ratio), || format!("division {ratio:.1}"))
}

fn divider_check_limits() -> Result<(), String> {
    let base = 12.5e-12;
    // just inside and just past 0.5 %, in both orders
    for (a, b) in [(base * 1.0049, base), (base, base * 1.0049)] {
        check_divider(a, b, 10e-9 + a + b, 10e-9).map_err(|e| format!("inside the split limit: {e}"))?;
    }
    for (a, b) in [(base * 1.0051, base), (base, base * 1.0051)] {
        ensure(check_divider(a, b, 10e-9 + a + b, 10e-9).is_err(), || "a split past 0.5 % passed".into())?;
    }
    // the sum, just inside and just past 0.1 %, high and low
    let total = 10e-9 + 2.0 * base;
    for factor in [1.00099, 0.99901] {
        check_divider(base, base, total * factor, 10e-9).map_err(|e| format!("inside the sum limit: {e}"))?;
    }
    for factor in [1.00101, 0.99899] {
        ensure(check_divider(base, base, total * factor, 10e-9).is_err(), || "a sum past 0.1 % passed".into())?;
    }
    ensure(check_divider(-base, base, total, 10e-9).is_err(), || "a negative output passed".into())
}

fn read_values_refuses_garble() -> Result<(), String> {
    ensure(read_values("ia = 1.0e-11\n", &["ia", "ib"]).is_err(), || "a missing value passed".into())?;
    ensure(read_values("ia = abc\nib = 1\n", &["ia", "ib"]).is_err(), || "a garbled value passed".into())?;
    ensure(read_values("ia = nan\nib = 1\n", &["ia", "ib"]).is_err(), || "nan passed".into())?;
    let v = read_values("ia = 1.0e-11\nib = 2.0e-11\n", &["ia", "ib"])?;
    ensure(v["ib"] == 2.0e-11, || "value read wrong".into())
}

fn harness_judges() -> Result<(), String> {
    use harness::{is_bad, judge, parse_misses, Verdict};
    let misses = parse_misses("# comment\nknown_miss  fails because of x\nnow_passes  used to fail\nghost  no such case\n")?;
    let results: Vec<(&str, Result<(), String>)> = vec![
        ("passing", Ok(())),
        ("known_miss", Err("boom".into())),
        ("now_passes", Ok(())),
        ("new_failure", Err("bang".into())),
    ];
    let verdicts: BTreeMap<String, Verdict> = judge(&results, &misses).into_iter().collect();
    ensure(verdicts["passing"] == Verdict::Pass, || "a pass".into())?;
    ensure(!is_bad(&verdicts["known_miss"]), || "a listed miss failed the run".into())?;
    ensure(is_bad(&verdicts["now_passes"]), || "a listed miss that passes went unnoticed".into())?;
    ensure(is_bad(&verdicts["new_failure"]), || "an unlisted failure passed".into())?;
    ensure(is_bad(&verdicts["ghost"]), || "a miss naming no case passed".into())?;
    ensure(parse_misses("lonely_name\n").is_err(), || "a miss without a reason was read".into())?;
    let both = parse_misses("size_a  x\nplain  y\n")?;
    let sized: Vec<String> = harness::owned(both.clone(), &["size_one", "size_two"]).into_keys().collect();
    let plain: Vec<String> = harness::owned(both, &["one", "size_two"]).into_keys().collect();
    ensure(sized == ["size_a"] && plain == ["plain"], || format!("misses owned wrongly: {sized:?} {plain:?}"))?;
    ensure(parse_misses("a  x\na  y\n").is_err(), || "a miss listed twice was read".into())
}

// the MiM array

fn mim_text(w: &str, l: &str, rows: i64, columns: i64) -> String {
    format!("kit = \"sky130A\"\n\n[[cell]]\nname = \"furl_mim_case\"\nprimitive = \"mim\"\nunit = {{ w = {w}, l = {l} }}\nrows = {rows}\ncolumns = {columns}\n")
}

fn mim_2x3() -> Result<(Kit, furl::prim::mim::Mim, Cell), String> {
    let design = design::load(&catalogue_path()).map_err(|e| e.to_string())?;
    let spec = design.cells.iter().find(|s| s.name() == "furl_mim_2x3").ok_or("no furl_mim_2x3 in the catalogue")?;
    let Spec::Mim { mim, .. } = spec else { return Err("furl_mim_2x3 is not a mim cell".into()) };
    Ok((design.kit.clone(), *mim, spec.build()))
}

fn mim_devices() -> Result<(), String> {
    let (_, mim, cell) = mim_2x3()?;
    ensure(cell.devices.len() == 6 && mim.units() == 6, || format!("{} devices", cell.devices.len()))?;
    let spice = furl::write::spice::subcircuit(&cell);
    ensure(spice.lines().nth(1) == Some(".subckt furl_mim_2x3 top bot"), || "ports".into())?;
    ensure(spice.contains("\nXc1_2 top bot sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n"), || format!("device lines:\n{spice}"))?;
    ensure(!spice.contains(" m=") && !spice.contains(" ad="), || "a capacitor line carries m= or junctions".into())
}

/// Every met4 shape joined to the top pin lies under the met5 plane and over the met3 plate, reaches no
/// via4, and every via3 under it lands on capm.
fn mim_shield_encloses_top() -> Result<(), String> {
    let (_, _, cell) = mim_2x3()?;
    let shapes = |layer: Layer| cell.layer_shapes(layer).copied().collect::<Vec<Rect>>();
    let (met3, met4, met5, capm) = (shapes(Layer::Met3), shapes(Layer::Met4), shapes(Layer::Met5), shapes(Layer::Capm));
    let pin = cell.pins.iter().find(|p| p.name == "top").ok_or("no top pin")?;
    let mut top = vec![pin.rect];
    while let Some(more) = met4.iter().find(|m| !top.contains(m) && top.iter().any(|t| t.touches(m))) {
        top.push(*more);
    }
    ensure(top.len() < met4.len(), || "the fence's met4 is joined to top".into())?;
    for t in &top {
        ensure(met5.iter().any(|m| m.contains(t)) && met3.iter().any(|m| m.contains(t)), || format!("top met4 {t:?} is not shielded"))?;
        ensure(!cell.layer_shapes(Layer::Via4).any(|v| v.overlaps(t)), || format!("a via4 lands on top met4 {t:?}"))?;
        for v in cell.layer_shapes(Layer::Via3).filter(|v| v.overlaps(t)) {
            ensure(capm.iter().any(|c| c.contains(v)), || format!("via3 {v:?} under top met4 is off the capm"))?;
        }
    }
    Ok(())
}

fn mim_edges_accepted() -> Result<(), String> {
    for (w, l, rows, columns) in [("2.0", "2.0", 1, 1), ("30.0", "30.0", 32, 32), ("2.0", "30.0", 1, 32), ("30.0", "2.0", 32, 1)] {
        design::parse("edge.toml", &mim_text(w, l, rows, columns)).map_err(|e| format!("refused w {w}, l {l}, {rows} x {columns}: {e}"))?;
    }
    Ok(())
}

fn figures(devices: f64, wiring: f64, elsewhere: f64) -> MimFigures {
    MimFigures { devices, wiring, elsewhere }
}

fn mim_check_limits() -> Result<(), String> {
    let hand = 10.93e-12;
    // top to bot, just inside and just past 3 %, high and low
    for factor in [1.0299, 0.9701] {
        extracted::check_mim(&figures(hand * factor, 0.0, 0.0), hand).map_err(|e| format!("inside 3 %: {e}"))?;
    }
    for factor in [1.0301, 0.9699] {
        ensure(extracted::check_mim(&figures(hand * factor, 0.0, 0.0), hand).is_err(), || format!("{factor} of the hand value passed"))?;
    }

    // top to other nets, just under and at 1 %
    extracted::check_mim(&figures(hand, 0.0, hand * 0.0099), hand).map_err(|e| format!("0.99 %: {e}"))?;
    for share in [0.01, 0.0101] {
        ensure(extracted::check_mim(&figures(hand, 0.0, hand * share), hand).is_err(), || format!("{share} elsewhere passed"))?;
    }
    ensure(extracted::check_mim(&figures(0.0, 0.0, 0.0), 0.0).is_err(), || "zero capacitance passed".into())?;

    // both node orders count, and top's other nets add up whatever their order
    let model = MimModel { area_cap: 2e-15, dw: 0.15 };
    let text = ".subckt x top bot\nX0 top bot sky130_fd_pr__cap_mim_m3_1 l=30 w=30\nC0 top bot 1e-13\nC1 bot top 2e-13\n\
                C2 sub top 3e-15\nC3 top n1 1e-15\nC4 bot sub 5e-14\nR0 sub 0 1m\n.ends x\n";
    let f = extracted::mim_figures(&extracted::parse("case", text).map_err(|e| e.to_string())?, &model).map_err(|e| e.to_string())?;
    ensure((f.devices - 2e-15 * 30.15 * 30.15).abs() < 1e-20, || format!("device {:e}", f.devices))?;
    ensure((f.wiring - 3e-13).abs() < 1e-24 && (f.elsewhere - 4e-15).abs() < 1e-26, || format!("{f:?}"))
}

fn mim_netlist_refuses_garble() -> Result<(), String> {
    let model = MimModel { area_cap: 2e-15, dw: 0.15 };
    let good = ".subckt x top bot\nX0 top bot sky130_fd_pr__cap_mim_m3_1 l=30 w=30\nC0 top bot 1e-13\n.ends x\n";
    let read = |text: &str| extracted::parse("case", text).and_then(|n| extracted::mim_figures(&n, &model));
    read(good).map_err(|e| format!("the good netlist: {e}"))?;
    for (what, text) in [
        ("an empty file", String::new()),
        ("a cut file", good.replace(".ends x\n", "")),
        ("a garbled value", good.replace("1e-13", "1e-13x")),
        ("a short capacitor line", good.replace("C0 top bot 1e-13", "C0 top bot")),
        ("a stray line", good.replace("C0", "garbage here\nC0")),
        ("a unit with no w", good.replace(" w=30", "")),
        ("a garbled w", good.replace("w=30", "w=thirty")),
        ("plates swapped", good.replace("X0 top bot", "X0 bot top")),
        ("no MiM", good.replace("X0 top bot sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n", "")),
    ] {
        ensure(read(&text).is_err(), || format!("{what} was read"))?;
    }
    ensure(extracted::read(Path::new("/nonexistent/furl_mim_2x3.spice")).is_err(), || "a missing netlist was read".into())
}

/// Extracts the catalogue's 2 x 3 array with `signoff extract` and holds it to the hand value.
fn mim_2x3_extracted() -> Result<(), String> {
    let (kit, mim, cell) = mim_2x3()?;
    let netlist = signoff_extract(cell)?;
    let met4_met5 = kit.overlap_cap("allm5 metal5 allm4 metal4").map_err(|e| e.to_string())?;
    let f = extracted::mim_figures(&netlist, &kit.mim_model().map_err(|e| e.to_string())?).map_err(|e| e.to_string())?;
    let hand = extracted::mim_hand(&mim, met4_met5);
    let shield = hand - extracted::mim_hand(&mim, 0.0);
    println!(
        "        furl_mim_2x3: top to bot {:.4} pF (units {:.4} pF, wiring {:.2} fF), hand {:.4} pF (shield {:.2} fF), {:+.2} %",
        f.between() * 1e12,
        f.devices * 1e12,
        f.wiring * 1e15,
        hand * 1e12,
        shield * 1e15,
        (f.between() - hand) / hand * 100.0
    );
    println!("        furl_mim_2x3: top to other nets {:.3} fF, {:.4} % of top to bot", f.elsewhere * 1e15, f.elsewhere / f.between() * 100.0);
    extracted::check_mim(&f, hand).map_err(|e| e.to_string())
}

// the res_xhigh_po serpentine

fn rxhigh_text(w: &str, l: &str, segments: &str) -> String {
    format!("kit = \"sky130A\"\n\n[[cell]]\nname = \"furl_rxhigh_case\"\nprimitive = \"rxhigh\"\nw = {w}\nl = {l}\nsegments = {segments}\n")
}

fn catalogue_spec(name: &str) -> Result<(Kit, Spec), String> {
    let design = design::load(&catalogue_path()).map_err(|e| e.to_string())?;
    let spec = design.cells.iter().find(|s| s.name() == name).ok_or(format!("no {name} in the catalogue"))?;
    Ok((design.kit.clone(), spec.clone()))
}

fn rxhigh() -> Result<(Kit, furl::prim::rxhigh::Serpentine, Cell), String> {
    let (kit, spec) = catalogue_spec("furl_rxhigh")?;
    let Spec::Rxhigh { serpentine, .. } = &spec else { return Err("furl_rxhigh is not a rxhigh cell".into()) };
    Ok((kit, *serpentine, spec.build()))
}

/// Eight device lines in series from a to b, each with its body on vss, no m= and no w=.
fn rxhigh_devices() -> Result<(), String> {
    let (_, serpentine, cell) = rxhigh()?;
    let spice = furl::write::spice::subcircuit(&cell);
    ensure(spice.lines().nth(1) == Some(".subckt furl_rxhigh a b vss"), || format!("ports:\n{spice}"))?;
    let lines: Vec<&str> = spice.lines().filter(|l| l.starts_with('X')).collect();
    ensure(lines.len() == serpentine.segments as usize, || format!("{} device lines", lines.len()))?;
    let mut node = "a".to_string();
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        ensure(words.len() == 6 && words[1] == node && words[3] == "vss", || format!("'{line}' does not continue from {node}"))?;
        ensure(words[4] == "sky130_fd_pr__res_xhigh_po_0p35" && words[5] == "l=10", || format!("'{line}'"))?;
        node = words[2].to_string();
    }
    ensure(node == "b", || format!("the chain ends on {node}"))?;
    ensure(!spice.contains(" m=") && !spice.contains(" w="), || "a resistor line carries m= or w=".into())
}

fn rxhigh_edges_accepted() -> Result<(), String> {
    for (w, l, segments) in [("0.35", "0.51", "1"), ("5.73", "0.51", "64"), ("0.69", "200.0", "1"), ("1.41", "0.5100", "2"), ("2.85", "3.0", "3")] {
        design::parse("edge.toml", &rxhigh_text(w, l, segments)).map_err(|e| format!("refused w {w}, l {l}, {segments} segments: {e}"))?;
    }
    Ok(())
}

fn rxhigh_check_limits() -> Result<(), String> {
    let reference = 588_372.8;
    // just inside and just past 3 %, high and low
    for factor in [1.0299, 0.9701] {
        extracted::check_resistance("case", reference * factor, reference).map_err(|e| format!("inside 3 %: {e}"))?;
    }
    for factor in [1.0301, 0.9699] {
        ensure(extracted::check_resistance("case", reference * factor, reference).is_err(), || format!("{factor} of the reference passed"))?;
    }
    for (value, against) in [(0.0, reference), (reference, 0.0), (-reference, -reference), (f64::NAN, reference), (reference, f64::INFINITY)] {
        ensure(extracted::check_resistance("case", value, against).is_err(), || format!("{value} against {against} passed"))?;
    }
    Ok(())
}

fn rxhigh_netlist_refuses_garble() -> Result<(), String> {
    const MODEL: &str = "sky130_fd_pr__res_xhigh_po_0p35";
    let good = ".subckt x a b vss\nX0 a n1 vss sky130_fd_pr__res_xhigh_po_0p35 l=10\nX1 n1 b vss sky130_fd_pr__res_xhigh_po_0p35 l=10\nC0 a vss 1f\n.ends x\n";
    let read = |text: &str| extracted::parse("case", text).and_then(|n| extracted::resistor_lengths(&n, MODEL));
    ensure(read(good) == Ok(vec![10.0, 10.0]), || format!("the good netlist gives {:?}", read(good)))?;
    for (what, text) in [
        ("an empty file", String::new()),
        ("a cut file", good.replace(".ends x\n", "")),
        ("a garbled length", good.replace("l=10\nX1", "l=ten\nX1")),
        ("a device with no l", good.replace(" l=10\nX1", "\nX1")),
        ("another width", good.replace("X1 n1 b vss sky130_fd_pr__res_xhigh_po_0p35", "X1 n1 b vss sky130_fd_pr__res_xhigh_po_0p69")),
        ("a device with two terminals", good.replace("X1 n1 b vss", "X1 n1 b")),
        ("no resistor", ".subckt x a b vss\nC0 a vss 1f\n.ends x\n".to_string()),
    ] {
        ensure(read(&text).is_err(), || format!("{what} was read"))?;
    }
    ensure(extracted::read(Path::new("/nonexistent/furl_rxhigh.spice")).is_err(), || "a missing netlist was read".into())
}

/// By hand from the kit's model: the 0.35 um line is 0.35 - 0.056 - 0.0672 x 0.34 = 0.271152 um wide in
/// effect, so a 10 um segment is (10 - 0.0592) / 0.271152 = 36.661 squares of 2000 ohm, 73,322.7 ohm,
/// and its two heads add 2 x 188.2 / (0.271152 + 1.41) = 223.9 ohm. Eight segments make 588,373 ohm.
const RXHIGH_HAND: f64 = 588_373.0;

fn rxhigh_hand() -> Result<(), String> {
    let (kit, serpentine, _) = rxhigh()?;
    let furl = serpentine.resistance(&kit.xhigh_model().map_err(|e| e.to_string())?);
    println!("        furl_rxhigh: furl {:.1} ohm, by hand {RXHIGH_HAND:.1} ohm, {:+.3} %", furl, (furl / RXHIGH_HAND - 1.0) * 100.0);
    extracted::check_resistance("furl against the hand value", furl, RXHIGH_HAND).map_err(|e| e.to_string())
}

/// Extracts one cell of the catalogue.
fn signoff_extract(cell: Cell) -> Result<Netlist, String> {
    let name = cell.name.clone();
    extracted::parse(&name, &harness::signoff_extract(cell, "signoff/primitives.toml")?).map_err(|e| e.to_string())
}

/// The extracted serpentine at tt 27 C with 0.1 V from a to b, against furl's figure.
fn rxhigh_extracted() -> Result<(), String> {
    let (kit, serpentine, cell) = rxhigh()?;
    let netlist = signoff_extract(cell)?;
    let lengths = extracted::resistor_lengths(&netlist, serpentine.model()).map_err(|e| e.to_string())?;
    let described = serpentine.l as f64 / 1000.0;
    ensure(lengths.len() == serpentine.segments as usize && lengths.iter().all(|&l| (l - described).abs() < 1e-6), || {
        format!("extracted lengths {lengths:?}, described {} x {described}", serpentine.segments)
    })?;
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/extracted/furl_rxhigh.spice");
    let body = format!(
        ".include {}\nxdut a 0 0 furl_rxhigh\nva a 0 0.1\n.control\nset num_threads=1\nop\nlet ohm = 0.1/(-i(va))\nprint ohm\n.endc\n",
        path.display()
    );
    let log = ngspice("rxhigh_extracted", &[], &body)?;
    let measured = read_values(&log, &["ohm"])?["ohm"];
    let furl = serpentine.resistance(&kit.xhigh_model().map_err(|e| e.to_string())?);
    println!("        furl_rxhigh: extracted, ngspice tt 27 C {:.1} ohm, furl {:.1} ohm, {:+.3} %", measured, furl, (measured / furl - 1.0) * 100.0);
    extracted::check_resistance("extracted against furl", measured, furl).map_err(|e| e.to_string())
}

// the pnp_05v5 array

fn pnp_text(size: &str, groups: &str, rows: i64, columns: i64, order: &str) -> String {
    format!(
        "kit = \"sky130A\"\n\n[[cell]]\nname = \"furl_pnp_case\"\nprimitive = \"pnp\"\nsize = \"{size}\"\ngroups = {groups}\n\
         rows = {rows}\ncolumns = {columns}\norder = \"{order}\"\ndummies = true\n"
    )
}

fn pnp_1x8() -> Result<(furl::prim::pnp::PnpArray, Cell), String> {
    let (_, spec) = catalogue_spec("furl_pnp_1x8")?;
    let Spec::Pnp { pnp, .. } = &spec else { return Err("furl_pnp_1x8 is not a pnp cell".into()) };
    Ok((pnp.clone(), spec.build()))
}

/// One unit on ea, eight on eb, all on one base and collector, and a ring of sixteen dummies shorted to c.
fn pnp_devices() -> Result<(), String> {
    let (_, cell) = pnp_1x8()?;
    let spice = furl::write::spice::subcircuit(&cell);
    ensure(spice.lines().nth(1) == Some(".subckt furl_pnp_1x8 ea eb b c"), || format!("ports:\n{spice}"))?;
    let count = |line: &str| spice.lines().filter(|l| l.split_once(' ').map(|(_, rest)| rest) == Some(line)).count();
    let model = "sky130_fd_pr__pnp_05v5_W0p68L0p68";
    let found = [count(&format!("c b ea {model}")), count(&format!("c b eb {model}")), count(&format!("c c c {model}"))];
    ensure(found == [1, 8, 16], || format!("ea, eb and dummy units {found:?}:\n{spice}"))?;
    ensure(spice.lines().filter(|l| l.starts_with('X')).count() == 25, || "other device lines".into())?;
    ensure(spice.lines().any(|l| l == format!("Xq2_2 c b ea {model}")), || "the ea unit is not in the middle".into())
}

/// Every group's units average to the array's centre, in both group orders and on odd and even grids.
fn pnp_groups_centred() -> Result<(), String> {
    use furl::prim::pnp::{Order, PnpArray};
    for (groups, rows, columns) in [(vec![1, 8], 3, 3), (vec![8, 1], 3, 3), (vec![4, 4], 2, 4), (vec![2, 7], 3, 3), (vec![8, 56], 8, 8), (vec![24, 1], 5, 5), (vec![6], 2, 3)] {
        let array = PnpArray { size: 0, groups: groups.clone(), rows, columns, order: Order::Centroid, dummies: false };
        let pattern = array.pattern().ok_or(format!("{groups:?} on {rows} x {columns} refused"))?;
        for (g, &n) in groups.iter().enumerate() {
            let places: Vec<usize> = (0..pattern.len()).filter(|&p| pattern[p] == g).collect();
            ensure(places.len() == n as usize, || format!("{groups:?}: group {g} has {} units", places.len()))?;
            let (mut r, mut c) = (0, 0);
            for p in &places {
                r += 2 * (p / columns as usize) as i64 - (rows as i64 - 1);
                c += 2 * (p % columns as usize) as i64 - (columns as i64 - 1);
            }
            ensure(r == 0 && c == 0, || format!("{groups:?} on {rows} x {columns}: group {g} is off centre by ({r}, {c}) half pitches"))?;
        }
    }
    Ok(())
}

fn pnp_edges_accepted() -> Result<(), String> {
    for (size, groups, rows, columns, order) in [
        ("W0p68L0p68", "[1]", 1, 1, "row"),
        ("W3p40L3p40", "[64]", 8, 8, "row"),
        ("W3p40L3p40", "[1, 63]", 8, 8, "row"),
        ("W0p68L0p68", "[1, 8]", 3, 3, "centroid"),
        ("W0p68L0p68", "[2, 6]", 2, 4, "centroid"),
        ("W0p68L0p68", "[1, 1]", 1, 2, "row"),
    ] {
        design::parse("edge.toml", &pnp_text(size, groups, rows, columns, order)).map_err(|e| format!("refused {size} {groups} on {rows} x {columns}: {e}"))?;
    }
    Ok(())
}

fn pnp_check_limits() -> Result<(), String> {
    let unit = 0.68 * 0.68;
    let described = [unit, 8.0 * unit];
    extracted::check_pnp_areas(&described, &described).map_err(|e| format!("equal areas: {e}"))?;

    // each group just inside and just past 0.1 %, high and low
    for g in 0..2 {
        for (factor, passes) in [(1.00099, true), (0.99901, true), (1.00101, false), (0.99899, false)] {
            let mut areas = described;
            areas[g] *= factor;
            ensure(extracted::check_pnp_areas(&areas, &described).is_ok() == passes, || format!("group {g} at {factor} judged wrongly"))?;
        }
    }

    // the ratio alone just past 0.1 % while each group stays inside
    ensure(extracted::check_pnp_areas(&[unit * 0.9995, 8.0 * unit * 1.0006], &described).is_err(), || "a ratio 0.11 % off passed".into())?;
    ensure(extracted::check_pnp_areas(&[8.0 * unit, unit], &described).is_err(), || "swapped groups passed".into())?;
    ensure(extracted::check_pnp_areas(&[unit], &described).is_err(), || "a missing group passed".into())?;
    ensure(extracted::check_pnp_areas(&[], &[]).is_err(), || "no groups passed".into())?;
    ensure(extracted::check_pnp_areas(&[f64::NAN, 8.0 * unit], &described).is_err(), || "nan passed".into())
}

fn pnp_netlist_refuses_garble() -> Result<(), String> {
    let model = "sky130_fd_pr__pnp_05v5_W0p68L0p68";
    let good = format!(".subckt x ea eb b c\nX0 c c c {model}\nX1 c b eb {model}\nX2 c b ea {model}\nX3 c b eb {model}\nC0 ea c 1f\n.ends x\n");
    let emitters = ["ea".to_string(), "eb".to_string()];
    let read = |text: &str| extracted::parse("case", text).and_then(|n| extracted::pnp_areas(&n, &emitters, "b", "c"));
    let areas = read(&good).map_err(|e| format!("the good netlist: {e}"))?;
    let unit = 0.68 * 0.68;
    ensure((areas[0] - unit).abs() < 1e-9 && (areas[1] - 2.0 * unit).abs() < 1e-9, || format!("areas {areas:?}"))?;
    let big = good.replace("X3 c b eb sky130_fd_pr__pnp_05v5_W0p68L0p68", "X3 c b eb sky130_fd_pr__pnp_05v5_W3p40L3p40");
    let areas = read(&big).map_err(|e| format!("a large unit: {e}"))?;
    ensure((areas[1] - unit - 11.56).abs() < 1e-9, || format!("areas with a large unit {areas:?}"))?;
    for (what, text) in [
        ("an empty file", String::new()),
        ("a cut file", good.replace(".ends x\n", "")),
        ("an unknown device", good.replace("X3 c b eb sky130_fd_pr__pnp_05v5_W0p68L0p68", "X3 c b eb sky130_fd_pr__npn_05v5_W1p00L1p00")),
        ("an emitter on no group", good.replace("X2 c b ea", "X2 c b ec")),
        ("a base on the collector", good.replace("X1 c b eb", "X1 c c eb")),
        ("collector and base swapped", good.replace("X1 c b eb", "X1 b c eb")),
        ("a device with two terminals", good.replace("X1 c b eb", "X1 c eb")),
        ("no unit on ea", good.replace("X2 c b ea", "X2 c c c")),
    ] {
        ensure(read(&text).is_err(), || format!("{what} was read"))?;
    }
    Ok(())
}

/// The extracted 1:8 array holds the emitter areas of its description.
fn pnp_1x8_extracted() -> Result<(), String> {
    let (pnp, cell) = pnp_1x8()?;
    let netlist = signoff_extract(cell)?;
    let emitters: Vec<String> = (0..pnp.groups.len()).map(|g| furl::prim::pnp::emitter(pnp.groups.len(), g)).collect();
    let areas = extracted::pnp_areas(&netlist, &emitters, furl::prim::pnp::BASE, furl::prim::pnp::COLLECTOR).map_err(|e| e.to_string())?;
    let described = pnp.emitter_areas();
    println!(
        "        furl_pnp_1x8: extracted emitters {:.4} and {:.4} um², ratio {:.4}; described {:.4} and {:.4} um², ratio {:.4}",
        areas[0],
        areas[1],
        areas[1] / areas[0],
        described[0],
        described[1],
        described[1] / described[0]
    );
    extracted::check_pnp_areas(&areas, &described).map_err(|e| e.to_string())
}

/// Every serpentine and pnp array of designs/sizes.toml, extracted: the count and length of the segments,
/// and the emitter areas, against the description. LVS merges the segments in series before it compares
/// them, so only this holds each segment's length.
fn sizes_extracted() -> Result<(), String> {
    let design = design::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("designs/sizes.toml")).map_err(|e| e.to_string())?;
    let mut checked = 0;
    for spec in &design.cells {
        match spec {
            Spec::Rxhigh { name, serpentine } => {
                let netlist = signoff_extract(spec.build())?;
                let lengths = extracted::resistor_lengths(&netlist, serpentine.model()).map_err(|e| format!("{name}: {e}"))?;
                let described = serpentine.l as f64 / 1000.0;
                ensure(lengths.len() == serpentine.segments as usize && lengths.iter().all(|&l| (l - described).abs() < 1e-6), || {
                    format!("{name}: extracted lengths {lengths:?}, described {} x {described}", serpentine.segments)
                })?;
            }
            Spec::Pnp { name, pnp } => {
                let netlist = signoff_extract(spec.build())?;
                let emitters: Vec<String> = (0..pnp.groups.len()).map(|g| furl::prim::pnp::emitter(pnp.groups.len(), g)).collect();
                let areas = extracted::pnp_areas(&netlist, &emitters, furl::prim::pnp::BASE, furl::prim::pnp::COLLECTOR).map_err(|e| format!("{name}: {e}"))?;
                extracted::check_pnp_areas(&areas, &pnp.emitter_areas()).map_err(|e| format!("{name}: {e}"))?;
            }
            _ => continue,
        }
        checked += 1;
    }
    ensure(checked == 4, || format!("{checked} serpentines and pnp arrays in designs/sizes.toml, expected 4"))
}

// two descriptions that name one cell

fn build_same_cell_twice() -> Result<(), String> {
    let dir = scratch("twice");
    let out = dir.join("out");
    std::fs::create_dir_all(&out).map_err(|e| e.to_string())?;
    let catalogue = catalogue_path();
    let run = Command::new(env!("CARGO_BIN_EXE_furl")).arg("build").arg(&catalogue).arg(&catalogue).arg("--out").arg(&out).output().map_err(|e| e.to_string())?;
    harness::refused("furl build of one file twice", &run, "furl_nfet_unit")?;
    harness::left_empty(&out)?;

    let first = dir.join("first.toml");
    let second = dir.join("second.toml");
    std::fs::write(&first, bult_text(8, "2.0", "8.0")).map_err(|e| e.to_string())?;
    std::fs::write(&second, bult_text(10, "2.0", "8.0")).map_err(|e| e.to_string())?;
    let run = Command::new(env!("CARGO_BIN_EXE_furl")).arg("build").arg(&first).arg(&second).arg("--out").arg(&out).output().map_err(|e| e.to_string())?;
    harness::refused("furl build of two files", &run, "furl_bult_case")?;
    let stderr = String::from_utf8_lossy(&run.stderr);
    ensure(stderr.contains("first.toml") && stderr.contains("second.toml"), || format!("the error does not name both files: {stderr}"))?;
    harness::left_empty(&out)
}

// the command line

const COMMANDS: [&str; 9] = ["build", "size", "calibrate", "rules", "compose", "ratio", "measure", "datasheet", "clock"];

fn furl(args: &[&str]) -> Result<std::process::Output, String> {
    Command::new(env!("CARGO_BIN_EXE_furl")).args(args).output().map_err(|e| e.to_string())
}

fn cli_help() -> Result<(), String> {
    let run = furl(&["--help"])?;
    let out = String::from_utf8_lossy(&run.stdout);
    ensure(run.status.success(), || format!("furl --help failed: {}", String::from_utf8_lossy(&run.stderr)))?;
    ensure(out.contains("Usage: furl"), || format!("no usage: {out}"))?;
    for name in COMMANDS {
        ensure(out.lines().any(|l| l.trim_start().starts_with(&format!("{name} "))), || format!("{name} is not listed: {out}"))?;
    }
    Ok(())
}

fn cli_subcommand_help() -> Result<(), String> {
    for name in COMMANDS {
        let run = furl(&[name, "--help"])?;
        let out = String::from_utf8_lossy(&run.stdout);
        ensure(run.status.success(), || format!("furl {name} --help failed: {}", String::from_utf8_lossy(&run.stderr)))?;
        ensure(out.contains(&format!("Usage: furl {name}")), || format!("furl {name} --help: no usage: {out}"))?;
    }
    Ok(())
}

/// A command line that furl must refuse before it reads any file, with an error that names each of `words`.
fn cli_refused(args: &[&str], words: &[&str]) -> Result<(), String> {
    let run = furl(args)?;
    let stderr = String::from_utf8_lossy(&run.stderr);
    let line = args.join(" ");
    ensure(!run.status.success(), || format!("furl {line} passed"))?;
    ensure(!stderr.contains("can't read"), || format!("furl {line} read a file: {stderr}"))?;
    for word in words {
        ensure(stderr.contains(word), || format!("furl {line}: the error does not name {word}: {stderr}"))?;
    }
    Ok(())
}
