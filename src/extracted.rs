//! Extracted netlists as `signoff extract` writes them, and the figures read from them: the MiM array's
//! capacitance, the serpentine's resistance and the pnp array's emitter areas.

use crate::error::{Error, Result};
use crate::prim::mim::{Mim, BOT, TOP};
use crate::tech::sky130::{MimModel, CAP_MIM_M3_1, PNP_05V5};
use std::collections::BTreeMap;
use std::path::Path;

/// A subcircuit instance: nodes, model and numeric parameters.
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub parameters: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Capacitor {
    pub a: String,
    pub b: String,
    /// F
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Netlist {
    pub instances: Vec<Instance>,
    pub capacitors: Vec<Capacitor>,
}

/// A SPICE number with an optional scale suffix (1.2e-13, 8.04f).
fn number(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (mantissa, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        "f" => 1e-15,
        "p" => 1e-12,
        "n" => 1e-9,
        "u" => 1e-6,
        "m" => 1e-3,
        "k" => 1e3,
        "meg" => 1e6,
        _ => return None,
    };
    mantissa.parse::<f64>().ok().map(|v| v * scale).filter(|v| v.is_finite())
}

/// Reads one flat subcircuit: X, C and R lines. Anything else is refused, so a garbled file can't pass
/// with part of its capacitance unread.
pub fn parse(file: &str, text: &str) -> Result<Netlist> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (i, line) in text.lines().enumerate() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix('+') {
            let last = lines.last_mut().ok_or_else(|| Error::new(format!("{file}:{}", i + 1), "continuation with no line"))?;
            last.1.push(' ');
            last.1.push_str(rest);
        } else if !line.is_empty() && !line.starts_with('*') {
            lines.push((i + 1, line.to_string()));
        }
    }

    let mut netlist = Netlist::default();
    let (mut opened, mut closed) = (0, 0);
    for (number_at, line) in &lines {
        let at = |message: String| Error::new(format!("{file}:{number_at}"), message);
        let words: Vec<&str> = line.split_whitespace().collect();
        let head = words[0].to_ascii_lowercase();
        if head == ".subckt" {
            opened += 1;
        } else if head == ".ends" {
            closed += 1;
        } else if head.starts_with('x') {
            let (named, nodes): (Vec<&str>, Vec<&str>) = words[1..].iter().partition(|w| w.contains('='));
            let Some((model, nodes)) = nodes.split_last() else { return Err(at(format!("{} has no model", words[0]))) };
            let mut parameters = BTreeMap::new();
            for pair in named {
                let (key, value) = pair.split_once('=').expect("partitioned on '='");
                let value = number(value).ok_or_else(|| at(format!("{} = '{value}' is not a number", key)))?;
                parameters.insert(key.to_ascii_lowercase(), value);
            }
            let nodes = nodes.iter().map(|n| n.to_string()).collect();
            netlist.instances.push(Instance { name: words[0].to_string(), nodes, model: model.to_string(), parameters });
        } else if head.starts_with('c') {
            let [_, a, b, value] = words[..] else { return Err(at(format!("'{line}' is not 'C a b value'"))) };
            let value = number(value).ok_or_else(|| at(format!("capacitance '{value}' is not a number")))?;
            netlist.capacitors.push(Capacitor { a: a.into(), b: b.into(), value });
        } else if !head.starts_with('r') {
            return Err(at(format!("unexpected line '{line}'")));
        }
    }
    if opened != 1 || closed != 1 {
        return Err(Error::new(file, "not one .subckt with its .ends"));
    }
    Ok(netlist)
}

pub fn read(path: &Path) -> Result<Netlist> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(&file, format!("can't read: {e}")))?;
    parse(&file, &text)
}

/// Capacitances of the array's top plate, in F.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MimFigures {
    /// the MiM devices, from the kit's typical model
    pub devices: f64,
    /// parasitic capacitors between top and bot
    pub wiring: f64,
    /// parasitic capacitors from top to any other net
    pub elsewhere: f64,
}

impl MimFigures {
    pub fn between(&self) -> f64 {
        self.devices + self.wiring
    }
}

pub fn mim_figures(netlist: &Netlist, model: &MimModel) -> Result<MimFigures> {
    let mut figures = MimFigures { devices: 0.0, wiring: 0.0, elsewhere: 0.0 };
    let mims: Vec<&Instance> = netlist.instances.iter().filter(|i| i.model == CAP_MIM_M3_1).collect();
    if mims.is_empty() {
        return Err(Error::new("", format!("the netlist holds no {CAP_MIM_M3_1}")));
    }
    for mim in mims {
        if mim.nodes != [TOP, BOT] {
            return Err(Error::new(&mim.name, format!("joins {:?}, not {TOP} and then {BOT}", mim.nodes)));
        }
        let size = |key: &str| mim.parameters.get(key).copied().ok_or_else(|| Error::new(&mim.name, format!("has no {key}")));
        figures.devices += model.capacitance(size("w")?, size("l")?);
    }
    for c in &netlist.capacitors {
        match (c.a.as_str(), c.b.as_str()) {
            (TOP, BOT) | (BOT, TOP) => figures.wiring += c.value,
            (TOP, _) | (_, TOP) => figures.elsewhere += c.value,
            _ => {}
        }
    }
    Ok(figures)
}

/// The same figures for two nets of a whole cell, whose pieces (`NET__piece`) count as the net. A MiM device
/// may join the two nets in either order; one that joins `top` to any other net is refused.
pub fn mim_between(netlist: &Netlist, model: &MimModel, top: &str, bottom: &str) -> Result<MimFigures> {
    let mut figures = MimFigures { devices: 0.0, wiring: 0.0, elsewhere: 0.0 };
    let mut count = 0;
    for mim in netlist.instances.iter().filter(|i| i.model == CAP_MIM_M3_1) {
        let nets: Vec<&str> = mim.nodes.iter().map(|n| net_of(n)).collect();
        if !nets.contains(&top) {
            continue;
        }
        if nets != [top, bottom] && nets != [bottom, top] {
            return Err(Error::new(&mim.name, format!("joins {nets:?}, not {top} and {bottom}")));
        }
        let size = |key: &str| mim.parameters.get(key).copied().ok_or_else(|| Error::new(&mim.name, format!("has no {key}")));
        figures.devices += model.capacitance(size("w")?, size("l")?);
        count += 1;
    }
    if count == 0 {
        return Err(Error::new("", format!("no {CAP_MIM_M3_1} joins {top} and {bottom}")));
    }
    for c in &netlist.capacitors {
        let (a, b) = (net_of(&c.a), net_of(&c.b));
        if (a, b) == (top, bottom) || (a, b) == (bottom, top) {
            figures.wiring += c.value;
        } else if (a == top) != (b == top) {
            figures.elsewhere += c.value;
        }
    }
    Ok(figures)
}

/// The hand value in F: every unit at 2 fF/um² over (W + 0.15 um)(L + 0.15 um), and the met5 shield over
/// the top plate's met4 at `met4_met5` aF/um².
pub fn mim_hand(mim: &Mim, met4_met5: f64) -> f64 {
    let side = |nm: i64| nm as f64 / 1000.0 + 0.15;
    let units = mim.units() as f64 * 2e-15 * side(mim.w) * side(mim.l);
    units + mim.top_met4_area() as f64 / 1e6 * met4_met5 * 1e-18
}

/// Largest difference between the extracted capacitance and the hand value.
pub const MATCH_LIMIT: f64 = 0.03;
/// Capacitance from the top plate to other nets, as a fraction of the capacitor.
pub const ELSEWHERE_LIMIT: f64 = 0.01;

pub fn check_mim(figures: &MimFigures, hand: f64) -> Result<()> {
    let between = figures.between();
    if !(between > 0.0 && hand > 0.0 && figures.elsewhere >= 0.0) {
        return Err(Error::new("", format!("capacitances {figures:?} and hand value {hand:e} are not positive")));
    }
    let error = (between - hand) / hand;
    if error.abs() > MATCH_LIMIT {
        return Err(Error::new("", format!("top to bot is {between:e} F, {:+.2} % off the hand value {hand:e} F", error * 100.0)));
    }
    let share = figures.elsewhere / between;
    if share >= ELSEWHERE_LIMIT {
        return Err(Error::new("", format!("top to other nets is {:e} F, {:.3} % of the capacitor", figures.elsewhere, share * 100.0)));
    }
    Ok(())
}

/// Largest difference between two figures of one resistance.
pub const RESISTANCE_LIMIT: f64 = 0.03;

/// A resistance against a second figure of it, within `RESISTANCE_LIMIT`.
pub fn check_resistance(what: &str, value: f64, reference: f64) -> Result<()> {
    if !(value.is_finite() && reference.is_finite() && value > 0.0 && reference > 0.0) {
        return Err(Error::new(what, format!("{value:e} ohm against {reference:e} ohm is not two positive resistances")));
    }
    let error = value / reference - 1.0;
    if error.abs() > RESISTANCE_LIMIT {
        return Err(Error::new(what, format!("{value:.1} ohm is {:+.2} % off {reference:.1} ohm", error * 100.0)));
    }
    Ok(())
}

/// Emitter area of each group in um², from the pnp devices of an extracted array. A device with all three
/// terminals on one net is a dummy; every other must join `collector`, `base` and one of `emitters`.
pub fn pnp_areas(netlist: &Netlist, emitters: &[String], base: &str, collector: &str) -> Result<Vec<f64>> {
    let mut areas = vec![0.0; emitters.len()];
    for device in &netlist.instances {
        let Some(&(_, side, _)) = PNP_05V5.iter().find(|(_, _, model)| *model == device.model) else {
            return Err(Error::new(&device.name, format!("{} is not a pnp_05v5", device.model)));
        };
        let [c, b, e] = &device.nodes[..] else {
            return Err(Error::new(&device.name, format!("has {} terminals, not three", device.nodes.len())));
        };
        if c == b && b == e {
            continue;
        }
        let group = emitters.iter().position(|name| name == e);
        match group {
            Some(g) if c == collector && b == base => areas[g] += (side as f64 / 1000.0).powi(2),
            _ => return Err(Error::new(&device.name, format!("joins {c} {b} {e}, not {collector} {base} and an emitter of {emitters:?}"))),
        }
    }
    if let Some(g) = areas.iter().position(|&a| a == 0.0) {
        return Err(Error::new("", format!("no pnp has its emitter on {}", emitters[g])));
    }
    Ok(areas)
}

/// Largest difference between an extracted emitter area, or the ratio of two, and the description's.
pub const AREA_LIMIT: f64 = 0.001;

pub fn check_pnp_areas(extracted: &[f64], described: &[f64]) -> Result<()> {
    if extracted.len() != described.len() || extracted.is_empty() {
        return Err(Error::new("", format!("{} groups extracted, {} described", extracted.len(), described.len())));
    }
    let close = |a: f64, b: f64| a.is_finite() && b.is_finite() && a > 0.0 && b > 0.0 && (a / b - 1.0).abs() <= AREA_LIMIT;
    for (g, (&a, &d)) in extracted.iter().zip(described).enumerate() {
        if !close(a, d) {
            return Err(Error::new("", format!("group {g} has {a} um² of emitter, the description {d} um²")));
        }
    }
    if let ([a0, a1], [d0, d1]) = (extracted, described) {
        if !close(a1 / a0, d1 / d0) {
            return Err(Error::new("", format!("emitter ratio {:.4}, the description {:.4}", a1 / a0, d1 / d0)));
        }
    }
    Ok(())
}

/// The body length in um of every device of a serpentine, in netlist order. Any other device, or one
/// without its length, is refused.
pub fn resistor_lengths(netlist: &Netlist, model: &str) -> Result<Vec<f64>> {
    let mut lengths = Vec::new();
    for device in &netlist.instances {
        if device.model != model {
            return Err(Error::new(&device.name, format!("{} is not {model}", device.model)));
        }
        if device.nodes.len() != 3 {
            return Err(Error::new(&device.name, format!("has {} terminals, not three", device.nodes.len())));
        }
        lengths.push(device.parameters.get("l").copied().ok_or_else(|| Error::new(&device.name, "has no l"))?);
    }
    if lengths.is_empty() {
        return Err(Error::new("", format!("the netlist holds no {model}")));
    }
    Ok(lengths)
}

/// Junction area (um²) and perimeter (um) that the MOS devices put on one net.
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Junction {
    pub area: f64,
    pub perimeter: f64,
}

/// The net of a node: an extracted net's pieces are named `NET__piece`.
pub fn net_of(node: &str) -> &str {
    node.split("__").next().unwrap_or(node)
}

/// Junctions by net: each MOS device's `ad` and `pd` on its drain's net, `as` and `ps` on its source's.
/// A device with no junction parameters is refused, because it would count as none.
pub fn junctions(netlist: &Netlist) -> Result<BTreeMap<String, Junction>> {
    let mut nets: BTreeMap<String, Junction> = BTreeMap::new();
    for mos in netlist.instances.iter().filter(|i| i.model.contains("fet_")) {
        if mos.nodes.len() != 4 {
            return Err(Error::new(&mos.name, format!("has {} nodes, not drain, gate, source and body", mos.nodes.len())));
        }
        for (node, area, perimeter) in [(&mos.nodes[0], "ad", "pd"), (&mos.nodes[2], "as", "ps")] {
            let get = |key: &str| mos.parameters.get(key).copied().ok_or_else(|| Error::new(&mos.name, format!("has no {key}")));
            let j = nets.entry(net_of(node).to_string()).or_default();
            j.area += get(area)?;
            j.perimeter += get(perimeter)?;
        }
    }
    Ok(nets)
}

/// Every named net carries no more junction in the extracted netlist than in the schematic, and is in both.
pub fn check_junctions(schematic: &BTreeMap<String, Junction>, extracted: &BTreeMap<String, Junction>, nets: &[String]) -> Result<()> {
    const SLACK: f64 = 1e-6;
    for net in nets {
        let (Some(s), Some(e)) = (schematic.get(net), extracted.get(net)) else {
            return Err(Error::new(net, "is not in both netlists"));
        };
        if e.area > s.area + SLACK || e.perimeter > s.perimeter + SLACK {
            return Err(Error::new(
                net,
                format!("extracted {:.4} um² and {:.3} um, the schematic {:.4} um² and {:.3} um", e.area, e.perimeter, s.area, s.perimeter),
            ));
        }
    }
    Ok(())
}
