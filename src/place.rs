//! The judge of a routed top level with furl macros, read from the table that `tests/cases/place/route.py`
//! writes after OpenROAD's global and detailed routing.

use crate::error::{Error, Result};
use crate::geom::{subtract_all, um_text, Rect};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub struct Macro {
    pub instance: String,
    pub master: String,
    pub rect: Rect,
}

/// One shape of a macro pin in die coordinates. `net` is "-" for a pin that is not connected.
#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub instance: String,
    pub pin: String,
    pub net: String,
    pub use_: String,
    pub layer: String,
    pub rect: Rect,
}

impl Pin {
    /// Supplies are left to a PDN, so they have no access points or routes to judge.
    pub fn is_signal(&self) -> bool {
        !matches!(self.use_.as_str(), "POWER" | "GROUND")
    }
}

/// A routed shape of a signal net; a via gives one on each of its layers.
#[derive(Debug, Clone, PartialEq)]
pub struct Wire {
    pub net: String,
    pub layer: String,
    pub rect: Rect,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Facts {
    pub macros: Vec<Macro>,
    pub pins: Vec<Pin>,
    /// Access points by (instance, pin)
    pub access: BTreeMap<(String, String), u64>,
    pub wires: Vec<Wire>,
    pub violations: u64,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Finding {
    /// `part` is the bounding box of what lies inside the macro and outside its pins of the same net and layer.
    Intrusion { wire: Wire, instance: String, part: Rect },
    NoAccess { instance: String, pin: String },
    Unconnected { instance: String, pin: String },
    Unrouted { net: String },
    Violations(u64),
}

fn rect_text(r: &Rect) -> String {
    format!("({}, {})-({}, {}) um", um_text(r.x0), um_text(r.y0), um_text(r.x1), um_text(r.y1))
}

impl fmt::Display for Finding {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Finding::Intrusion { wire, instance, part } => write!(
                f,
                "net {} on {} at {} enters {instance} at {} outside its own pin",
                wire.net,
                wire.layer,
                rect_text(&wire.rect),
                rect_text(part)
            ),
            Finding::NoAccess { instance, pin } => write!(f, "pin {instance}/{pin} has no access point"),
            Finding::Unconnected { instance, pin } => write!(f, "signal pin {instance}/{pin} is on no net"),
            Finding::Unrouted { net } => write!(f, "net {net} has no routed shape"),
            Finding::Violations(count) => write!(f, "detailed routing ended with {count} violations"),
        }
    }
}

/// Every finding. A routed shape may lie inside a macro's box only where it is inside one of that macro's
/// pin shapes on the same layer and net.
pub fn judge(facts: &Facts) -> Vec<Finding> {
    let mut findings = Vec::new();

    // routed shapes inside macros
    for wire in &facts.wires {
        for m in &facts.macros {
            let Some(inside) = wire.rect.intersection(&m.rect) else { continue };
            let own: Vec<Rect> = facts
                .pins
                .iter()
                .filter(|p| p.instance == m.instance && p.layer == wire.layer && p.net == wire.net)
                .map(|p| p.rect)
                .collect();
            let left = subtract_all(&[inside], &own);
            if let Some(first) = left.first() {
                let part = left.iter().fold(*first, |a, r| a.union(r));
                findings.push(Finding::Intrusion { wire: wire.clone(), instance: m.instance.clone(), part });
            }
        }
    }

    // signal pins: a net, access points and a route
    let mut seen = BTreeSet::new();
    for pin in facts.pins.iter().filter(|p| p.is_signal()) {
        if !seen.insert((pin.instance.clone(), pin.pin.clone())) {
            continue;
        }
        if pin.net == "-" {
            findings.push(Finding::Unconnected { instance: pin.instance.clone(), pin: pin.pin.clone() });
        } else if !facts.wires.iter().any(|w| w.net == pin.net) && !findings.contains(&Finding::Unrouted { net: pin.net.clone() }) {
            findings.push(Finding::Unrouted { net: pin.net.clone() });
        }
        if facts.access.get(&(pin.instance.clone(), pin.pin.clone())).copied().unwrap_or(0) == 0 {
            findings.push(Finding::NoAccess { instance: pin.instance.clone(), pin: pin.pin.clone() });
        }
    }

    if facts.violations > 0 {
        findings.push(Finding::Violations(facts.violations));
    }
    findings
}

/// Reads the table. A line that is not understood, a missing or repeated section, a pin of no macro, a signal
/// pin without an access count or a table with no end line is refused, never judged.
pub fn parse(file: &str, text: &str) -> Result<Facts> {
    let mut facts = Facts { macros: Vec::new(), pins: Vec::new(), access: BTreeMap::new(), wires: Vec::new(), violations: 0 };
    let mut dbu = None;
    let mut violations = None;
    let mut ended = false;

    for (i, line) in text.lines().enumerate() {
        let at = |message: String| Error::new(format!("{file}:{}", i + 1), message);
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if ended {
            return Err(at(format!("'{line}' after the end line")));
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let count = |n: usize| if words.len() == n { Ok(()) } else { Err(at(format!("'{line}' does not have {n} fields"))) };
        let integer = |word: &str| word.parse::<i64>().map_err(|_| at(format!("'{word}' is not an integer in '{line}'")));
        let rect = |from: usize| -> Result<Rect> {
            let v = words[from..from + 4].iter().map(|w| integer(w)).collect::<Result<Vec<i64>>>()?;
            let r = Rect { x0: v[0], y0: v[1], x1: v[2], y1: v[3] };
            if r.x0 < r.x1 && r.y0 < r.y1 {
                Ok(r)
            } else {
                Err(at(format!("'{line}' is not a rectangle with area")))
            }
        };
        match words[0] {
            "dbu_per_micron" => {
                count(2)?;
                if dbu.replace(integer(words[1])?).is_some() {
                    return Err(at("a second dbu_per_micron line".into()));
                }
                if dbu != Some(1000) {
                    return Err(at(format!("{} database units a micrometre, not 1000 (nm)", words[1])));
                }
            }
            "macro" => {
                count(7)?;
                if facts.macros.iter().any(|m| m.instance == words[1]) {
                    return Err(at(format!("macro {} is given twice", words[1])));
                }
                facts.macros.push(Macro { instance: words[1].into(), master: words[2].into(), rect: rect(3)? });
            }
            "pin" => {
                count(10)?;
                if !facts.macros.iter().any(|m| m.instance == words[1]) {
                    return Err(at(format!("pin of {}, which no macro line names", words[1])));
                }
                facts.pins.push(Pin {
                    instance: words[1].into(),
                    pin: words[2].into(),
                    net: words[3].into(),
                    use_: words[4].into(),
                    layer: words[5].into(),
                    rect: rect(6)?,
                });
            }
            "access" => {
                count(4)?;
                let key = (words[1].to_string(), words[2].to_string());
                if !facts.pins.iter().any(|p| p.instance == key.0 && p.pin == key.1) {
                    return Err(at(format!("access count of {}/{}, which no pin line names", key.0, key.1)));
                }
                let points = words[3].parse::<u64>().map_err(|_| at(format!("'{}' is not a count", words[3])))?;
                if facts.access.insert(key, points).is_some() {
                    return Err(at(format!("a second access count of {}/{}", words[1], words[2])));
                }
            }
            "wire" => {
                count(7)?;
                facts.wires.push(Wire { net: words[1].into(), layer: words[2].into(), rect: rect(3)? });
            }
            "violations" => {
                count(2)?;
                let n = words[1].parse::<u64>().map_err(|_| at(format!("'{}' is not a count", words[1])))?;
                if violations.replace(n).is_some() {
                    return Err(at("a second violations line".into()));
                }
            }
            "end" => {
                count(1)?;
                ended = true;
            }
            _ => return Err(at(format!("'{line}' is not a line of the table"))),
        }
    }

    let missing = |what: &str| Err(Error::new(file, format!("the table has no {what}")));
    if dbu.is_none() {
        return missing("dbu_per_micron line");
    }
    if facts.macros.is_empty() {
        return missing("macro line");
    }
    if let Some(m) = facts.macros.iter().find(|m| !facts.pins.iter().any(|p| p.instance == m.instance)) {
        return missing(&format!("pin of macro {}", m.instance));
    }
    if let Some(p) = facts.pins.iter().find(|p| p.is_signal() && !facts.access.contains_key(&(p.instance.clone(), p.pin.clone()))) {
        return missing(&format!("access count of signal pin {}/{}", p.instance, p.pin));
    }
    if facts.wires.is_empty() {
        return missing("routed shape");
    }
    facts.violations = match violations {
        Some(n) => n,
        None => return missing("violations line"),
    };
    if !ended {
        return missing("end line");
    }
    Ok(facts)
}

pub fn read(path: &Path) -> Result<Facts> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(file.as_str(), format!("can't read it: {e}")))?;
    parse(&file, &text)
}

#[cfg(test)]
mod tests {
    use super::*;

    // A macro at (10, 10)-(110, 60) um with pin `a` on met3 at its left edge, 2 um deep; the pin's net `n`
    // is routed in from the left.
    const HEAD: &str = "dbu_per_micron 1000
macro u1 furl_probe 10000 10000 110000 60000
pin u1 a n SIGNAL met3 10000 30000 12000 30300
pin u1 vdd VDD POWER met3 50000 59570 50400 60000
access u1 a 4
";

    fn table(wires: &str, violations: u64) -> String {
        format!("{HEAD}{wires}violations {violations}\nend\n")
    }

    fn findings(text: &str) -> Vec<Finding> {
        judge(&parse("facts.txt", text).expect("the table parses"))
    }

    fn intrusions(found: &[Finding]) -> Vec<String> {
        found.iter().filter_map(|f| if let Finding::Intrusion { instance, .. } = f { Some(instance.clone()) } else { None }).collect()
    }

    #[test]
    fn wire_to_inner_end_of_band_passes() {
        let found = findings(&table("wire n met3 0 30000 12000 30300\n", 0));
        assert!(found.is_empty(), "{found:?}");
    }

    #[test]
    fn wire_5nm_past_band_fails() {
        let found = findings(&table("wire n met3 0 30000 12005 30300\n", 0));
        assert_eq!(found.len(), 1, "{found:?}");
        let Finding::Intrusion { part, .. } = &found[0] else { panic!("{found:?}") };
        assert_eq!(*part, Rect { x0: 12000, y0: 30000, x1: 12005, y1: 30300 });
    }

    #[test]
    fn wire_touching_box_edge_passes() {
        let found = findings(&table("wire n met3 0 30000 12000 30300\nwire n met2 20000 0 20300 10000\nwire n met1 0 0 10000 40000\n", 0));
        assert!(found.is_empty(), "{found:?}");
    }

    #[test]
    fn other_net_in_band_fails() {
        let found = findings(&table("wire n met3 0 30000 12000 30300\nwire m met3 10500 30000 11500 30300\n", 0));
        assert_eq!(intrusions(&found), ["u1"], "{found:?}");
        assert!(found.iter().any(|f| f.to_string().contains("net m on met3")), "{found:?}");
    }

    #[test]
    fn other_layer_over_pin_fails() {
        let found = findings(&table("wire n met3 0 30000 12000 30300\nwire n met4 10500 29900 11500 30400\n", 0));
        assert_eq!(intrusions(&found), ["u1"], "{found:?}");
    }

    #[test]
    fn two_macros_in_both_orders() {
        // u2 below u1, with pin b of net n on met2 at its top edge; the last wire reaches 5 nm past its inner end
        let u1 = "macro u1 furl_probe 10000 10000 110000 60000\npin u1 a n SIGNAL met3 10000 30000 12000 30300\n";
        let u2 = "macro u2 furl_other 20000 0 40000 8000\npin u2 b n SIGNAL met2 29000 6000 29300 8000\n";
        let rest = "access u1 a 4\naccess u2 b 2\nwire n met3 0 30000 12000 30300\nwire n met2 29000 6000 29300 9000\n\
                    wire n met2 29000 5995 29300 6000\nviolations 0\nend\n";
        for order in [[u1, u2], [u2, u1]] {
            let text = format!("dbu_per_micron 1000\n{}{}{rest}", order[0], order[1]);
            let found = findings(&text);
            assert_eq!(intrusions(&found), ["u2"], "{found:?}");
            let Finding::Intrusion { part, .. } = &found[0] else { panic!("{found:?}") };
            assert_eq!(*part, Rect { x0: 29000, y0: 5995, x1: 29300, y1: 6000 });
        }
    }

    #[test]
    fn pin_without_access_point_fails() {
        let text = table("wire n met3 0 30000 12000 30300\n", 0).replace("access u1 a 4", "access u1 a 0");
        assert_eq!(findings(&text), [Finding::NoAccess { instance: "u1".into(), pin: "a".into() }]);
    }

    #[test]
    fn one_violation_fails() {
        assert_eq!(findings(&table("wire n met3 0 30000 12000 30300\n", 1)), [Finding::Violations(1)]);
    }

    #[test]
    fn unrouted_net_fails() {
        assert_eq!(findings(&table("wire m met3 0 0 1000 300\n", 0)), [Finding::Unrouted { net: "n".into() }]);
    }

    #[test]
    fn missing_table_refused() {
        assert!(read(Path::new("/nonexistent/facts.txt")).is_err());
    }

    #[test]
    fn garbled_table_refused() {
        let good = table("wire n met3 0 30000 12000 30300\n", 0);
        assert!(parse("facts.txt", &good).is_ok());
        let broken = [
            good.replace("wire n met3 0 30000 12000 30300", "wire n met3 0 30000 12000"),
            good.replace("wire n met3 0 30000", "wire n met3 0 3x000"),
            good.replace("wire n met3 0 30000 12000 30300", "wire n met3 12000 30000 12000 30300"),
            good.replace("violations 0", "violations 0\nroute n met3"),
            good.replace("violations 0", "violations -1"),
            good.replace("\nend\n", "\nend\nwire n met3 0 30000 12000 30300\n"),
            good.replace("access u1 a 4\n", "access u1 a 4\naccess u1 b 4\n"),
            good.replace("dbu_per_micron 1000", "dbu_per_micron 2000"),
            good[..good.len() / 2].to_string(),
        ];
        for text in &broken {
            assert!(parse("facts.txt", text).is_err(), "accepted:\n{text}");
        }
    }

    #[test]
    fn missing_section_refused() {
        let good = table("wire n met3 0 30000 12000 30300\n", 0);
        for line in ["dbu_per_micron 1000\n", "access u1 a 4\n", "wire n met3 0 30000 12000 30300\n", "violations 0\n", "end\n"] {
            let text = good.replace(line, "");
            assert!(parse("facts.txt", &text).is_err(), "accepted without '{}'", line.trim());
        }
        let no_pins = good.lines().filter(|l| !l.starts_with("pin") && !l.starts_with("access")).collect::<Vec<_>>().join("\n");
        assert!(parse("facts.txt", &no_pins).is_err());
        assert!(parse("facts.txt", "").is_err());
    }
}
