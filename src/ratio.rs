//! Mirror ratios from the kit's composition. A branch of p strings of s units carries p times what one
//! string carries, and `furl compose` measures that string against one unit on the same gate, with the
//! gate set by the mirror's own reference branch. Nothing here assumes that s units in series carry 1/s,
//! because the kit's models do not compose series units that way in weak inversion.

use crate::design::{Design, Spec};
use crate::error::{Error, Result};
use crate::geom::um_text;
use crate::prim::mirror::{output, Branch, Mirror};
use crate::prim::mos::{MosUnit, Polarity, Vt};
use crate::size::{bracket, CORNERS};
use serde::Deserialize;
use std::path::Path;

/// Current into a mirror's reference where the description gives none, nA. The benches bias with it.
pub const REFERENCE_NA: f64 = 10.0;

/// The corner and temperature of the ratio that `furl ratio` puts first.
pub const TYPICAL: (&str, f64) = ("tt", 27.0);

/// What a mirror's layout does not fix: the current into its reference and each branch's drain voltage
/// from the rail. A branch without one has its drain at the diode's voltage; entry 0 is the reference.
#[derive(Debug, Clone, PartialEq)]
pub struct Operating {
    pub reference_na: f64,
    pub drain_v: Vec<Option<f64>>,
}

/// What one set of composition data was taken with.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Key {
    pub unit: MosUnit,
    pub reference: Branch,
    pub current_na: f64,
}

impl Key {
    pub fn of(mirror: &Mirror, operating: &Operating) -> Key {
        Key { unit: mirror.unit, reference: mirror.branches[0], current_na: operating.reference_na }
    }

    pub fn describe(&self) -> String {
        format!("{} {}, {} nA into a {} reference", self.unit.kind(), unit_text(&self.unit), self.current_na, shape(self.reference))
    }
}

pub fn unit_text(unit: &MosUnit) -> String {
    let fingers = if unit.fingers == 1 { String::new() } else { format!(", {} fingers", unit.fingers) };
    format!("W/L {}/{}{fingers}", um_text(unit.w), um_text(unit.l))
}

fn shape(branch: Branch) -> String {
    format!("{} x {}", branch.parallel, branch.series)
}

// the data file

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct UnitData {
    pub w_um: f64,
    pub l_um: f64,
    pub fingers: u32,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct ReferenceData {
    pub parallel: u32,
    pub series: u32,
    pub current_na: f64,
}

/// One process corner and temperature of a set.
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct PointData {
    pub corner: String,
    pub temp_c: f64,
    /// gate to rail
    pub diode_v: f64,
    /// a string over one unit, both with the drain at the diode's voltage, one value a series count
    pub at_diode: Vec<f64>,
    /// a string over one unit at the diode's voltage, one list a series count, one value a drain voltage
    pub at_drain: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct SetData {
    pub device: String,
    /// the threshold flavour, absent for the standard one
    #[serde(default)]
    pub vt: Option<String>,
    pub unit: UnitData,
    pub reference: ReferenceData,
    pub point: Vec<PointData>,
}

impl SetData {
    pub fn key(&self) -> Key {
        let polarity = if self.device == "pfet" { Polarity::P } else { Polarity::N };
        let vt = self.vt.as_deref().and_then(Vt::from_name).unwrap_or_default();
        let nm = |um: f64| (um * 1000.0).round() as i64;
        Key {
            unit: MosUnit { polarity, vt, w: nm(self.unit.w_um), l: nm(self.unit.l_um), fingers: self.unit.fingers },
            reference: Branch { parallel: self.reference.parallel, series: self.reference.series },
            current_na: self.reference.current_na,
        }
    }

    pub fn temps(&self) -> Vec<f64> {
        let mut temps: Vec<f64> = self.point.iter().map(|p| p.temp_c).collect();
        temps.sort_by(|a, b| a.total_cmp(b));
        temps.dedup();
        temps
    }

    fn at(&self, corner: &str, temp: f64) -> &PointData {
        self.point.iter().find(|p| p.corner == corner && p.temp_c == temp).expect("grid checked")
    }
}

#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Composition {
    pub kit: String,
    /// series counts, 1 upwards
    pub series: Vec<u32>,
    /// drain voltages from the rail of `at_drain`, rising
    pub drain_v: Vec<f64>,
    pub set: Vec<SetData>,
}

fn all_positive(values: &[f64]) -> bool {
    values.iter().all(|v| v.is_finite() && *v > 0.0)
}

impl Composition {
    pub fn parse(file: &str, text: &str) -> Result<Composition> {
        let data: Composition = crate::error::from_toml(file, text)?;
        data.check(file)?;
        Ok(data)
    }

    pub fn load(path: &Path) -> Result<Composition> {
        let file = path.display().to_string();
        let text = std::fs::read_to_string(path)
            .map_err(|e| Error::new(&file, format!("can't read the composition data ({e}); run furl compose")))?;
        Composition::parse(&file, &text)
    }

    /// Every list has its length and every value its sign, and each set holds every corner at each of
    /// its temperatures once.
    fn check(&self, file: &str) -> Result<()> {
        let bad = |what: &str, why: String| Err(Error::new(format!("{file}: {what}"), why));
        if self.series.is_empty() || self.series.iter().enumerate().any(|(i, &s)| s as usize != i + 1) {
            return bad("series", format!("{:?} must count up from 1", self.series));
        }
        if self.drain_v.len() < 2 || !all_positive(&self.drain_v) || !self.drain_v.windows(2).all(|w| w[0] < w[1]) {
            return bad("drain_v", "must be two or more rising voltages above zero".into());
        }
        for (i, set) in self.set.iter().enumerate() {
            let what = format!("set {}", i + 1);
            if set.device != "nfet" && set.device != "pfet" {
                return bad(&what, format!("unknown device '{}' (nfet, pfet)", set.device));
            }
            if let Some(vt) = set.vt.as_deref().filter(|vt| Vt::from_name(vt) != Some(Vt::Low)) {
                return bad(&what, format!("unknown vt '{vt}' ({}, or none for the standard flavour)", Vt::Low.name()));
            }
            let r = &set.reference;
            if !all_positive(&[set.unit.w_um, set.unit.l_um, r.current_na]) || set.unit.fingers == 0 || r.parallel == 0 {
                return bad(&what, "sizes, fingers, the reference's strings and its current must be above zero".into());
            }
            if r.series == 0 || r.series as usize > self.series.len() {
                return bad(&what, format!("a reference of {} in series is outside the series counts", r.series));
            }
            if self.set[..i].iter().any(|other| other.key() == set.key()) {
                return bad(&what, format!("{} appears twice", set.key().describe()));
            }
            for p in &set.point {
                let what = format!("{what}, point {} {} C", p.corner, p.temp_c);
                if !CORNERS.contains(&p.corner.as_str()) {
                    return bad(&what, format!("unknown corner '{}'", p.corner));
                }
                if !p.temp_c.is_finite() || !all_positive(&[p.diode_v]) {
                    return bad(&what, "temp_c and diode_v must be numbers, diode_v above zero".into());
                }
                if p.at_diode.len() != self.series.len() || !all_positive(&p.at_diode) || (p.at_diode[0] - 1.0).abs() > 1e-6 {
                    return bad(&what, format!("at_diode needs {} values above zero, the first 1", self.series.len()));
                }
                let rows = p.at_drain.len() == self.series.len();
                if !rows || p.at_drain.iter().any(|row| row.len() != self.drain_v.len() || !all_positive(row)) {
                    return bad(&what, format!("at_drain needs {} lists of {} values above zero", self.series.len(), self.drain_v.len()));
                }
            }
            let temps = set.temps();
            if temps.is_empty() {
                return bad(&what, "holds no point".into());
            }
            for corner in CORNERS {
                for &t in &temps {
                    let count = set.point.iter().filter(|p| p.corner == corner && p.temp_c == t).count();
                    if count != 1 {
                        return bad(&what, format!("{count} points for {corner}, {t} C; the grid needs one"));
                    }
                }
            }
        }
        Ok(())
    }

    /// The set taken with this mirror's unit, reference and current. The error's field is the key of
    /// the mirror cell that differs.
    pub fn set_for(&self, key: &Key) -> Result<&SetData> {
        if let Some(set) = self.set.iter().find(|s| s.key() == *key) {
            return Ok(set);
        }
        let taken = |sets: Vec<&SetData>, what: &dyn Fn(&Key) -> String| -> String {
            let mut list: Vec<String> = sets.iter().map(|s| what(&s.key())).collect();
            list.dedup();
            list.join(", ")
        };
        let stale = |field: &str, data: String| Error::new(field, format!("the composition data were taken with {data}; run furl compose"));
        let polarity: Vec<&SetData> = self.set.iter().filter(|s| s.key().unit.polarity == key.unit.polarity).collect();
        if polarity.is_empty() {
            return Err(Error::new("device", format!("the composition data hold no {}; run furl compose", key.unit.polarity.name())));
        }
        let kind: Vec<&SetData> = polarity.iter().copied().filter(|s| s.key().unit.vt == key.unit.vt).collect();
        if kind.is_empty() {
            return Err(Error::new("vt", format!("the composition data hold no {}; run furl compose", key.unit.kind())));
        }
        let unit: Vec<&SetData> = kind.iter().copied().filter(|s| s.key().unit == key.unit).collect();
        if unit.is_empty() {
            return Err(stale("unit", taken(kind, &|k| unit_text(&k.unit))));
        }
        let reference: Vec<&SetData> = unit.iter().copied().filter(|s| s.key().reference == key.reference).collect();
        if reference.is_empty() {
            return Err(stale("branches[0]", format!("a reference of {}", taken(unit, &|k| shape(k.reference)))));
        }
        Err(stale("reference_na", taken(reference, &|k| format!("{} nA", k.current_na))))
    }

    /// Each branch's current over the reference's, entry 0 being the reference itself, at one corner and
    /// a temperature inside the data's range.
    pub fn ratios(&self, mirror: &Mirror, operating: &Operating, corner: &str, temp: f64) -> Result<Vec<f64>> {
        let set = self.set_for(&Key::of(mirror, operating))?;
        if !CORNERS.contains(&corner) {
            return Err(Error::new("corner", format!("unknown corner '{corner}'")));
        }
        let temps = set.temps();
        let (i, j, w) = bracket(&temps, temp)
            .ok_or_else(|| Error::new("temp", format!("{temp} C is outside the measured {} to {} C", temps[0], temps[temps.len() - 1])))?;
        let cold = self.ratios_at(mirror, operating, set.at(corner, temps[i]))?;
        let hot = self.ratios_at(mirror, operating, set.at(corner, temps[j]))?;
        Ok(cold.iter().zip(&hot).map(|(a, b)| a + w * (b - a)).collect())
    }

    fn ratios_at(&self, mirror: &Mirror, operating: &Operating, point: &PointData) -> Result<Vec<f64>> {
        let reference = mirror.branches[0];
        let carried = reference.parallel as f64 * point.at_diode[reference.series as usize - 1];
        let (low, high) = (self.drain_v[0], self.drain_v[self.drain_v.len() - 1]);
        let mut ratios = vec![1.0];
        for (b, branch) in mirror.branches.iter().enumerate().skip(1) {
            let s = branch.series as usize;
            if s > self.series.len() {
                return Err(Error::new(
                    format!("branches[{b}].series"),
                    format!("{s} in series is past the {} that the composition data hold", self.series.len()),
                ));
            }
            let string = match operating.drain_v.get(b).copied().flatten() {
                None => point.at_diode[s - 1],
                Some(v) => {
                    let (i, j, w) = bracket(&self.drain_v, v).ok_or_else(|| {
                        Error::new(format!("branches[{b}].drain_v"), format!("{v} V is outside the measured {low} to {high} V"))
                    })?;
                    let row = &point.at_drain[s - 1];
                    row[i] + w * (row[j] - row[i])
                }
            };
            ratios.push(branch.parallel as f64 * string / carried);
        }
        Ok(ratios)
    }
}

/// The mirrors of a description, each with its operating point.
pub fn mirrors(design: &Design) -> Vec<(&str, &Mirror, &Operating)> {
    design
        .cells
        .iter()
        .filter_map(|spec| match spec {
            Spec::Mirror { name, mirror } => Some((name.as_str(), mirror, &design.operating[name])),
            _ => None,
        })
        .collect()
}

/// The composition data that a description with mirrors names, taken on its kit.
pub fn data_for(file: &str, design: &Design) -> Result<Composition> {
    let path = design
        .composition
        .as_ref()
        .ok_or_else(|| Error::new(format!("{file}: composition"), "missing; a mirror's ratios come from the data that furl compose writes"))?;
    let data = Composition::load(path)?;
    if data.kit != design.kit.name {
        return Err(Error::new(format!("{file}: kit"), format!("the composition data ({}) were taken on {}; run furl compose", path.display(), data.kit)));
    }
    Ok(data)
}

/// The tables of every mirror in a description, one after another.
pub fn design_report(file: &str, design: &Design) -> Result<String> {
    let mirrors = mirrors(design);
    if mirrors.is_empty() {
        return Ok(String::new());
    }
    let data = data_for(file, design)?;
    let mut out = String::new();
    for (name, mirror, operating) in mirrors {
        let table = report(name, mirror, operating, &data).map_err(|e| Error::new(format!("{file}: cell '{name}': {}", e.field), e.message))?;
        out.push_str(&table);
        out.push('\n');
    }
    Ok(out)
}

/// A ratio and the corner and temperature it was taken at.
pub type Labelled = (f64, String);

/// The least and the greatest of labelled values, the first of equals.
pub fn extremes(values: &[Labelled]) -> Option<(&Labelled, &Labelled)> {
    let mut least = values.first()?;
    let mut greatest = least;
    for v in values {
        if v.0 < least.0 {
            least = v;
        }
        if v.0 > greatest.0 {
            greatest = v;
        }
    }
    Some((least, greatest))
}

/// The table of one mirror that `furl ratio` prints: each output branch against the reference, at the
/// typical corner and at its least and greatest over every measured corner and temperature.
pub fn report(name: &str, mirror: &Mirror, operating: &Operating, data: &Composition) -> Result<String> {
    let key = Key::of(mirror, operating);
    let set = data.set_for(&key)?;
    let typical = data.ratios(mirror, operating, TYPICAL.0, TYPICAL.1)?;
    let mut spread: Vec<Vec<Labelled>> = vec![Vec::new(); mirror.branches.len()];
    for corner in CORNERS {
        for temp in set.temps() {
            for (b, r) in data.ratios(mirror, operating, corner, temp)?.into_iter().enumerate() {
                spread[b].push((r, format!("{corner} {temp} C")));
            }
        }
    }
    let reference = mirror.branches[0];
    let mut out = format!("{name}: {}\n\n", key.describe());
    out.push_str(&format!("| branch | parallel | series | hand | drain V | {} {} C | least | greatest |\n", TYPICAL.0, TYPICAL.1));
    out.push_str("|---|---|---|---|---|---|---|---|\n");
    for (b, branch) in mirror.branches.iter().enumerate().skip(1) {
        let hand = (branch.parallel as f64 / branch.series as f64) / (reference.parallel as f64 / reference.series as f64);
        let drain = operating.drain_v.get(b).copied().flatten().map_or("diode".to_string(), |v| format!("{v}"));
        let (least, greatest) = extremes(&spread[b]).expect("every corner measured");
        out.push_str(&format!(
            "| {} | {} | {} | {} | {drain} | {:.4} | {:.4} ({}) | {:.4} ({}) |\n",
            output(b),
            branch.parallel,
            branch.series,
            figure(hand),
            typical[b],
            least.0,
            least.1,
            greatest.0,
            greatest.1
        ));
    }
    Ok(out)
}

fn figure(v: f64) -> String {
    let text = format!("{v:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEMPS: [f64; 3] = [0.0, 27.0, 70.0];

    /// A string of s units carries `s^-0.9` of one unit at the diode's voltage, scaled by `trend` with
    /// temperature and corner, and `1 + 0.1·V` of that at a drain voltage V, so that every prediction
    /// can be worked by hand. Entry 0 is exactly 1 at every point, as the measurement makes it.
    fn string(s: usize, corner: usize, temp: f64, trend: f64) -> f64 {
        if s == 1 {
            1.0
        } else {
            (s as f64).powf(-0.9) * (1.0 + trend * (temp / 100.0 + corner as f64 / 100.0))
        }
    }

    fn set(reference: (u32, u32), trend: f64, drain_v: &[f64]) -> SetData {
        let mut point = Vec::new();
        for (c, corner) in CORNERS.iter().enumerate() {
            for temp in TEMPS {
                let at_diode: Vec<f64> = (1..=8).map(|s| string(s, c, temp, trend)).collect();
                let at_drain = at_diode.iter().map(|g| drain_v.iter().map(|v| g * (1.0 + 0.1 * v)).collect()).collect();
                point.push(PointData { corner: corner.to_string(), temp_c: temp, diode_v: 0.46, at_diode, at_drain });
            }
        }
        SetData {
            device: "nfet".into(),
            vt: None,
            unit: UnitData { w_um: 2.0, l_um: 8.0, fingers: 1 },
            reference: ReferenceData { parallel: reference.0, series: reference.1, current_na: 10.0 },
            point,
        }
    }

    fn data(trend: f64) -> Composition {
        let drain_v = vec![0.1, 0.5, 1.8];
        Composition { kit: "sky130A".into(), series: (1..=8).collect(), set: vec![set((1, 1), trend, &drain_v), set((2, 2), trend, &drain_v)], drain_v }
    }

    fn mirror(branches: &[(u32, u32)]) -> Mirror {
        Mirror {
            unit: MosUnit { polarity: Polarity::N, vt: Vt::Standard, w: 2000, l: 8000, fingers: 1 },
            branches: branches.iter().map(|&(parallel, series)| Branch { parallel, series }).collect(),
            order: crate::prim::mirror::Order::Row,
        }
    }

    fn operating(drain_v: &[Option<f64>]) -> Operating {
        Operating { reference_na: 10.0, drain_v: drain_v.to_vec() }
    }

    fn close(a: f64, b: f64) -> bool {
        (a / b - 1.0).abs() < 1e-12
    }

    #[test]
    fn unequal_branches_in_both_orders() {
        let d = data(1.0);
        let forward = d.ratios(&mirror(&[(1, 1), (4, 1), (1, 4)]), &operating(&[None, Some(0.9), None]), "tt", 27.0).unwrap();
        let backward = d.ratios(&mirror(&[(1, 1), (1, 4), (4, 1)]), &operating(&[None, None, Some(0.9)]), "tt", 27.0).unwrap();
        assert_eq!(forward[0], 1.0);
        assert!(close(forward[1], 4.0 * 1.09), "{forward:?}");
        assert!(close(forward[2], string(4, 0, 27.0, 1.0)), "{forward:?}");
        assert!(close(forward[1], backward[2]) && close(forward[2], backward[1]), "{forward:?} {backward:?}");
    }

    #[test]
    fn reference_of_strings() {
        let d = data(1.0);
        let r = d.ratios(&mirror(&[(2, 2), (1, 4), (3, 1)]), &operating(&[None, None, Some(0.5)]), "ss", 70.0).unwrap();
        let carried = 2.0 * string(2, 1, 70.0, 1.0);
        assert!(close(r[1], string(4, 1, 70.0, 1.0) / carried), "{r:?}");
        assert!(close(r[2], 3.0 * 1.05 / carried), "{r:?}");
    }

    #[test]
    fn drain_range_edges() {
        let d = data(1.0);
        let m = mirror(&[(1, 1), (1, 2)]);
        for v in [0.1, 1.8] {
            let r = d.ratios(&m, &operating(&[None, Some(v)]), "tt", 27.0).unwrap();
            assert!(close(r[1], string(2, 0, 27.0, 1.0) * (1.0 + 0.1 * v)), "{v}: {r:?}");
        }
        for v in [0.0999, 1.8001] {
            let e = d.ratios(&m, &operating(&[None, Some(v)]), "tt", 27.0).unwrap_err();
            assert_eq!(e.field, "branches[1].drain_v", "{v}: {e}");
        }
    }

    #[test]
    fn temperature_range_edges() {
        let d = data(1.0);
        let m = mirror(&[(1, 1), (1, 3)]);
        let r = d.ratios(&m, &operating(&[None, None]), "fs", 13.5).unwrap();
        assert!(close(r[1], string(3, 4, 13.5, 1.0)), "{r:?}");
        for t in [0.0, 70.0] {
            assert!(d.ratios(&m, &operating(&[None, None]), "fs", t).is_ok(), "{t} C refused");
        }
        for t in [-0.1, 70.1, f64::NAN] {
            assert_eq!(d.ratios(&m, &operating(&[None, None]), "fs", t).unwrap_err().field, "temp", "{t} C");
        }
        assert_eq!(d.ratios(&m, &operating(&[None, None]), "nokit", 27.0).unwrap_err().field, "corner");
    }

    #[test]
    fn series_past_the_data() {
        let d = data(1.0);
        assert!(d.ratios(&mirror(&[(1, 1), (1, 8)]), &operating(&[None, None]), "tt", 27.0).is_ok());
        let e = d.ratios(&mirror(&[(1, 1), (2, 1), (1, 9)]), &operating(&[None, None, None]), "tt", 27.0).unwrap_err();
        assert_eq!(e.field, "branches[2].series");
    }

    #[test]
    fn other_data_refused() {
        let d = data(1.0);
        let good = mirror(&[(1, 1), (1, 4)]);
        let at = operating(&[None, None]);
        let field = |m: &Mirror, o: &Operating| d.ratios(m, o, "tt", 27.0).unwrap_err().field;
        let mut p = good.clone();
        p.unit.polarity = Polarity::P;
        assert_eq!(field(&p, &at), "device");
        let mut lvt = good.clone();
        lvt.unit.vt = Vt::Low;
        assert_eq!(field(&lvt, &at), "vt");
        for unit in [MosUnit { w: 2500, ..good.unit }, MosUnit { l: 4000, ..good.unit }, MosUnit { fingers: 2, ..good.unit }] {
            assert_eq!(field(&Mirror { unit, ..good.clone() }, &at), "unit");
        }
        assert_eq!(field(&mirror(&[(1, 2), (1, 4)]), &at), "branches[0]");
        assert_eq!(field(&good, &Operating { reference_na: 20.0, ..at.clone() }), "reference_na");
    }

    #[test]
    fn extremes_in_both_orders() {
        let values: Vec<Labelled> = [(2.0, "a"), (1.0, "b"), (3.0, "c"), (2.5, "d")].iter().map(|(v, l)| (*v, l.to_string())).collect();
        let reversed: Vec<Labelled> = values.iter().rev().cloned().collect();
        for list in [&values, &reversed] {
            let (least, greatest) = extremes(list).unwrap();
            assert_eq!((least.1.as_str(), greatest.1.as_str()), ("b", "c"));
        }
        assert!(extremes(&[]).is_none());
    }

    #[test]
    fn report_names_least_and_greatest() {
        let m = mirror(&[(1, 1), (1, 4)]);
        let at = operating(&[None, None]);
        let rising = report("furl_case", &m, &at, &data(1.0)).unwrap();
        assert!(rising.contains("(tt 0 C) |") && rising.contains("(fs 70 C) |"), "{rising}");
        assert!(rising.find("(tt 0 C)") < rising.find("(fs 70 C)"), "{rising}");
        let falling = report("furl_case", &m, &at, &data(-1.0)).unwrap();
        assert!(falling.find("(fs 70 C)") < falling.find("(tt 0 C)"), "{falling}");
        assert!(rising.contains("| out1 | 1 | 4 | 0.25 | diode |"), "{rising}");
    }

    fn text() -> String {
        crate::compose::to_toml(&data(1.0), "furl compose case.toml")
    }

    #[test]
    fn data_file_read_back() {
        let read = Composition::parse("case.toml", &text()).unwrap();
        assert_eq!(read.set.len(), 2);
        assert_eq!(read.set[1].key().reference, Branch { parallel: 2, series: 2 });
        let r = read.ratios(&mirror(&[(1, 1), (1, 4)]), &operating(&[None, None]), "tt", 27.0).unwrap();
        assert!((r[1] / string(4, 0, 27.0, 1.0) - 1.0).abs() < 1e-5, "{r:?}");
    }

    /// An lvt set beside a standard one of the same unit, reference and current is a set of its own.
    #[test]
    fn lvt_set_read_back() {
        let mut lvt = data(1.0);
        lvt.set[1] = SetData { vt: Some("lvt".into()), ..lvt.set[0].clone() };
        let text = crate::compose::to_toml(&lvt, "furl compose case.toml");
        assert_eq!(text.matches("vt = \"lvt\"").count(), 1, "{text}");
        let read = Composition::parse("case.toml", &text).unwrap();
        assert_eq!((read.set[0].key().unit.vt, read.set[1].key().unit.vt), (Vt::Standard, Vt::Low));
        let mut m = mirror(&[(1, 1), (1, 4)]);
        m.unit.vt = Vt::Low;
        assert!(read.ratios(&m, &operating(&[None, None]), "tt", 27.0).is_ok());
        assert!(read.set[1].key().describe().starts_with("nfet lvt W/L 2/8"), "{}", read.set[1].key().describe());
    }

    #[test]
    fn garbled_data_refused() {
        let good = text();
        let cases = [
            ("cut short", good[..good.len() / 3].to_string(), "case.toml:"),
            ("series", good.replacen("series = [1, 2, 3", "series = [1, 3, 2", 1), "series"),
            ("drain_v", good.replacen("drain_v = [0.1, 0.5, 1.8]", "drain_v = [0.5, 0.1, 1.8]", 1), "drain_v"),
            ("device", good.replacen("device = \"nfet\"", "device = \"nokit\"", 1), "set 1"),
            ("vt", good.replacen("device = \"nfet\"", "device = \"nfet\"\nvt = \"hvt\"", 1), "set 1"),
            ("at_diode", good.replacen("at_diode = [1.0,", "at_diode = [1.5,", 1), "set 1, point tt 0 C"),
            ("row", good.replacen("  [1.01,", "  [1.01, 1.0,", 1), "set 1, point tt 0 C"),
            ("nan", good.replacen("  [1.01,", "  [nan,", 1), "set 1, point tt 0 C"),
            ("corner", good.replacen("corner = \"ss\"", "corner = \"tt\"", 1), "set 1"),
            ("twice", good.replacen("parallel = 2, series = 2", "parallel = 1, series = 1", 1), "set 2"),
            ("unknown key", good.replacen("diode_v", "diode_mv", 1), "case.toml:"),
        ];
        for (what, text, field) in cases {
            assert_ne!(text, good, "{what}: the edit did not apply");
            let e = Composition::parse("case.toml", &text).expect_err(what);
            assert!(e.field.starts_with(field) || e.field.contains(field), "{what}: {e}");
        }
        let e = Composition::load(Path::new("/nonexistent/composition.toml")).unwrap_err();
        assert!(e.field.contains("composition.toml") && e.message.contains("furl compose"), "{e}");
    }
}
