//! The datasheet of a signed-off block, written from the table of the specification and the values that a
//! `signoff run` leaves in `spec/values.csv`. Every row of the table must have been measured.

use crate::error::{Error, Result};
use std::fmt::Write as _;

/// One measured figure: the row, where it was measured, and its value.
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub row: String,
    pub place: String,
    pub value: f64,
    pub unit: String,
}

/// Splits one CSV line, with double quotes around fields that hold commas.
fn fields(line: &str) -> Option<Vec<String>> {
    let mut out = Vec::new();
    let mut current = String::new();
    let mut quoted = false;
    let mut chars = line.chars().peekable();
    while let Some(c) = chars.next() {
        match (c, quoted) {
            ('"', false) if current.is_empty() => quoted = true,
            ('"', true) if chars.peek() == Some(&'"') => {
                current.push('"');
                chars.next();
            }
            ('"', true) => quoted = false,
            (',', false) => out.push(std::mem::take(&mut current)),
            ('"', false) => return None,
            (c, _) => current.push(c),
        }
    }
    if quoted {
        return None;
    }
    out.push(current);
    Some(out)
}

/// Reads `spec/values.csv`: a header `row,where,value,unit,netlist`, then one line a figure.
pub fn parse_values(file: &str, text: &str) -> Result<Vec<Value>> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    let header = lines.next().map(|(_, l)| l.trim()).unwrap_or_default();
    if header != "row,where,value,unit,netlist" {
        return Err(Error::new(file, format!("the header is '{header}', not row,where,value,unit,netlist")));
    }
    let mut values = Vec::new();
    for (i, line) in lines {
        let at = |m: String| Error::new(format!("{file}:{}", i + 1), m);
        let f = fields(line).ok_or_else(|| at(format!("'{line}' is not a line of CSV")))?;
        let [row, place, value, unit, _netlist] = &f[..] else {
            return Err(at(format!("{} fields, not 5", f.len())));
        };
        let value: f64 = value.parse().ok().filter(|v: &f64| v.is_finite()).ok_or_else(|| at(format!("'{value}' is not a number")))?;
        values.push(Value { row: row.clone(), place: place.clone(), value, unit: unit.clone() });
    }
    if values.is_empty() {
        return Err(Error::new(file, "no figure"));
    }
    Ok(values)
}

/// A row of the specification's table.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub about: String,
    pub unit: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub stretch: bool,
}

/// A corner of the specification's table.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub cap: String,
}

/// The rows and corners of a limits file.
pub fn parse_limits(file: &str, text: &str) -> Result<(Vec<Row>, Vec<Corner>)> {
    let table: toml::Table = text.parse().map_err(|e: toml::de::Error| Error::new(file, e.message().to_string()))?;
    let list = |key: &str| -> Result<Vec<toml::Table>> {
        let items = table.get(key).and_then(|v| v.as_array()).ok_or_else(|| Error::new(file, format!("no [[{key}]]")))?;
        items.iter().map(|v| v.as_table().cloned().ok_or_else(|| Error::new(file, format!("a [[{key}]] is not a table")))).collect()
    };
    let text_of = |t: &toml::Table, key: &str| t.get(key).and_then(|v| v.as_str()).unwrap_or_default().to_string();
    let number = |t: &toml::Table, key: &str| t.get(key).and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)));
    let mut rows = Vec::new();
    for t in list("spec")? {
        let name = text_of(&t, "name");
        if name.is_empty() {
            return Err(Error::new(file, "a [[spec]] has no name"));
        }
        let (min, max) = (number(&t, "min"), number(&t, "max"));
        if min.is_none() && max.is_none() {
            return Err(Error::new(file, format!("row {name} has no limit")));
        }
        let stretch = t.get("stretch").and_then(|v| v.as_bool()).unwrap_or(false);
        rows.push(Row { name, about: text_of(&t, "about"), unit: text_of(&t, "unit"), min, max, stretch });
    }
    let corners = list("corner")?
        .iter()
        .map(|t| Corner { name: text_of(t, "name"), process: text_of(t, "process"), cap: text_of(t, "cap") })
        .collect();
    Ok((rows, corners))
}

/// The least and the greatest figure of a row, each with where it was measured; the first on a tie.
pub fn extremes<'a>(values: &'a [Value], row: &str) -> Option<(&'a Value, &'a Value)> {
    let mine: Vec<&Value> = values.iter().filter(|v| v.row == row).collect();
    let least = mine.iter().copied().reduce(|a, b| if b.value < a.value { b } else { a })?;
    let greatest = mine.iter().copied().reduce(|a, b| if b.value > a.value { b } else { a })?;
    Some((least, greatest))
}

/// True when every figure lies inside the row's limits.
pub fn met(row: &Row, least: f64, greatest: f64) -> bool {
    row.min.is_none_or(|m| least >= m) && row.max.is_none_or(|m| greatest <= m)
}

fn number(v: f64) -> String {
    let a = v.abs();
    if a != 0.0 && !(1e-3..1e5).contains(&a) {
        format!("{v:.3e}")
    } else {
        let digits = if a >= 100.0 { 0 } else if a >= 1.0 { 3 } else { 4 };
        format!("{v:.digits$}")
    }
}

/// A limit as the specification writes it (0.4, 2, 80000).
fn limit(row: &Row) -> String {
    let unit = if row.unit.is_empty() { String::new() } else { format!(" {}", row.unit) };
    match (row.min, row.max) {
        (Some(lo), Some(hi)) => format!("{lo} to {hi}{unit}"),
        (Some(lo), None) => format!("at least {lo}{unit}"),
        (None, Some(hi)) => format!("at most {hi}{unit}"),
        (None, None) => String::new(),
    }
}

/// A pin of the block: name, direction and function.
pub type Pin = (&'static str, &'static str, &'static str);

/// The datasheet in reStructuredText. `command` is what wrote it, and goes on its first line; `run` is the
/// sign-off run that measured the values.
pub fn render(cell: &str, summary: &str, pins: &[Pin], rows: &[Row], corners: &[Corner], values: &[Value], command: &str, run: &str) -> Result<String> {
    let mut d = String::new();
    let _ = writeln!(d, ".. Written by `{command}`; run it again after a sign-off run rather than editing this file.\n");
    let title = format!("{cell} datasheet");
    let _ = writeln!(d, "{title}\n{}\n\n{summary}\n", "=".repeat(title.chars().count()));

    let _ = writeln!(d, "Pins\n----\n\n.. list-table::\n   :header-rows: 1\n\n   * - pin\n     - direction\n     - function");
    for (name, direction, function) in pins {
        let _ = writeln!(d, "   * - ``{name}``\n     - {direction}\n     - {function}");
    }

    let _ = writeln!(d, "\nCorners\n-------\n\n.. list-table::\n   :header-rows: 1\n\n   * - corner\n     - process\n     - passives");
    for c in corners {
        let cap = if c.cap.is_empty() { "nominal" } else { &c.cap };
        let _ = writeln!(d, "   * - {}\n     - {}\n     - {cap}", c.name, c.process);
    }

    let _ = writeln!(
        d,
        "\nCharacteristics\n---------------\n\nEach figure is the least and the greatest over every corner and point at which ``{run}`` measured the row on\nthe extracted netlist.\n\n.. list-table::\n   :header-rows: 1\n\n   * - row\n     - what\n     - limit\n     - least, at\n     - greatest, at\n     - verdict"
    );
    for row in rows {
        let (least, greatest) = extremes(values, &row.name).ok_or_else(|| Error::new(&row.name, "the values hold no figure of this row"))?;
        let verdict = match (met(row, least.value, greatest.value), row.stretch) {
            (true, false) => "met",
            (true, true) => "met (stretch)",
            (false, false) => "missed",
            (false, true) => "missed (stretch)",
        };
        let unit = if least.unit.is_empty() { String::new() } else { format!(" {}", least.unit) };
        let _ = writeln!(
            d,
            "   * - {}\n     - {}\n     - {}\n     - {}{unit}, {}\n     - {}{unit}, {}\n     - {verdict}",
            row.name,
            row.about,
            limit(row),
            number(least.value),
            least.place,
            number(greatest.value),
            greatest.place
        );
    }
    Ok(d)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VALUES: &str = "row,where,value,unit,netlist\nfc,tt temp=0 vdd=1.62,0.8859,Hz,layout\nfc,ss_caphigh temp=70 vdd=1.98,0.7525,Hz,layout\n\
        offset,\"tt temp=0 vdd=1.62, 3sigma of 20 samples\",-4.33,mV,layout\noffset,\"tt temp=0 vdd=1.62, 3sigma of 20 samples\",4.10,mV,layout\n";

    #[test]
    fn values_read() {
        let v = parse_values("v", VALUES).unwrap();
        assert_eq!(v.len(), 4);
        assert_eq!(v[2].place, "tt temp=0 vdd=1.62, 3sigma of 20 samples");
        assert_eq!(v[3].value, 4.10);
        for bad in [
            "",
            "row,where,value\nfc,tt,1,Hz,layout\n",
            "row,where,value,unit,netlist\n",
            "row,where,value,unit,netlist\nfc,tt,x,Hz,layout\n",
            "row,where,value,unit,netlist\nfc,tt,nan,Hz,layout\n",
            "row,where,value,unit,netlist\nfc,\"tt,1,Hz,layout\n",
            "row,where,value,unit,netlist\nfc,tt,1,Hz\n",
        ] {
            assert!(parse_values("v", bad).is_err(), "{bad:?}");
        }
    }

    #[test]
    fn extremes_either_order() {
        let v = parse_values("v", VALUES).unwrap();
        let (least, greatest) = extremes(&v, "fc").unwrap();
        assert_eq!((least.value, greatest.value), (0.7525, 0.8859));
        let reversed: Vec<Value> = v.iter().rev().cloned().collect();
        let (least, greatest) = extremes(&reversed, "fc").unwrap();
        assert_eq!((least.value, greatest.value), (0.7525, 0.8859));
        assert_eq!(least.place, "ss_caphigh temp=70 vdd=1.98");
        assert!(extremes(&v, "thd").is_none());
    }

    #[test]
    fn limits_just_past() {
        let row = Row { name: "fc".into(), about: String::new(), unit: "Hz".into(), min: Some(0.4), max: Some(2.0), stretch: false };
        assert!(met(&row, 0.4, 2.0));
        assert!(!met(&row, 0.3999, 1.0));
        assert!(!met(&row, 1.0, 2.0001));
        let upper = Row { min: None, max: Some(30.0), ..row.clone() };
        assert!(met(&upper, -5.0, 30.0) && !met(&upper, 0.0, 30.001));
    }

    #[test]
    fn limits_read() {
        let text = "kind = \"analog\"\n[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n[[spec]]\nname = \"fc\"\nmin = 0.4\nmax = 2.0\nunit = \"Hz\"\n\
                    [[spec]]\nname = \"noise\"\nmax = 20\nstretch = true\n";
        let (rows, corners) = parse_limits("l", text).unwrap();
        assert_eq!(rows.len(), 2);
        assert!(rows[1].stretch && rows[1].max == Some(20.0));
        assert_eq!(corners[0].name, "tt");
        assert!(parse_limits("l", "[[spec]]\nname = \"fc\"\n").is_err());
        assert!(parse_limits("l", "[[spec]\n").is_err());
        assert!(parse_limits("l", "[[corner]]\nname = \"tt\"\n").is_err());
    }

    #[test]
    fn unmeasured_row_refused() {
        let v = parse_values("v", VALUES).unwrap();
        let rows = [Row { name: "thd".into(), about: String::new(), unit: "%".into(), min: None, max: Some(1.0), stretch: false }];
        assert!(render("furl_x", "", &[], &rows, &[], &v, "furl datasheet", "signoff run x").is_err());
        let rows = [Row { name: "fc".into(), about: "corner".into(), unit: "Hz".into(), min: Some(0.4), max: Some(2.0), stretch: false }];
        let text = render("furl_x", "A block.", &[("in", "input", "signal")], &rows, &[], &v, "furl datasheet", "signoff run x").unwrap();
        assert!(text.starts_with(".. Written by `furl datasheet`"));
        assert!(text.contains("0.7525 Hz, ss_caphigh temp=70 vdd=1.98") && text.contains("- met\n"));
        assert!(text.contains("- 0.4 to 2 Hz\n") && text.contains("``signoff run x``"), "{text}");
    }
}
