//! The subcircuit: one line a device, no multiplier. Sizes in um and junctions in plain um² and um,
//! because the kit's models run under `.option scale=1.0u` (a suffixed `ad=0.58p` would mean zero).

use crate::cell::Cell;
use crate::geom::um_text;
use crate::tech::sky130::size_parameters;

fn um2_text(nm2: i64) -> String {
    let value = nm2 as f64 / 1e6;
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn subcircuit(cell: &Cell) -> String {
    let mut out = String::new();
    out.push_str(&format!("* {} (written by furl build)\n", cell.name));
    out.push_str(&format!(".subckt {} {}\n", cell.name, cell.ports().join(" ")));
    for d in &cell.devices {
        out.push_str(&format!("X{} {} {}", d.name, d.terminals.join(" "), d.model));
        for &parameter in size_parameters(d.model) {
            out.push_str(&format!(" {parameter}={}", um_text(if parameter == "w" { d.w } else { d.l })));
        }
        if let Some(j) = &d.junctions {
            out.push_str(&format!(
                " ad={} as={} pd={} ps={}",
                um2_text(j.area_drain),
                um2_text(j.area_source),
                um_text(j.perimeter_drain),
                um_text(j.perimeter_source),
            ));
        }
        out.push('\n');
    }
    out.push_str(&format!(".ends {}\n", cell.name));
    out
}
