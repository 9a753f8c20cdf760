//! xschem symbol of a cell: its ports in the subcircuit's order, inputs on the left, outputs on the right,
//! power on top and ground below.

use crate::cell::{port_directions, Cell, PinUse};
use crate::error::{Error, Result};
use std::path::Path;

pub use crate::cell::Direction;

impl Direction {
    /// The value of a pin's `dir` attribute.
    pub fn xschem_name(self) -> &'static str {
        match self {
            Direction::Input => "in",
            Direction::Output => "out",
            Direction::Inout => "inout",
        }
    }

    fn from_xschem(text: &str) -> Option<Direction> {
        [Direction::Input, Direction::Output, Direction::Inout].into_iter().find(|d| d.xschem_name() == text)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct SymbolPin {
    pub name: String,
    pub direction: Direction,
    /// where a wire meets the pin, in xschem units
    pub x: f64,
    pub y: f64,
}

/// What furl reads back from a symbol file.
#[derive(Debug, Clone, PartialEq)]
pub struct Symbol {
    pub kind: String,
    pub format: String,
    pub template: String,
    /// in file order, which is the order of `@pinlist`
    pub pins: Vec<SymbolPin>,
}

const PITCH: i64 = 20;
const STUB: i64 = 20;

/// Rough text widths in xschem units a character, at the sizes used below.
const LABEL_CHAR: i64 = 6;
const NAME_CHAR: i64 = 8;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Left,
    Right,
    Top,
    Bottom,
}

/// The symbol text. Signal ports take their direction from `directions`, which must name every signal
/// port of the cell and nothing else; power and ground ports are inout.
pub fn symbol(cell: &Cell, directions: &[(&str, Direction)]) -> Result<String> {
    let field = format!("{} symbol", cell.name);
    plain(&field, &cell.name)?;
    if cell.ports().is_empty() {
        return Err(Error::new(&field, "the cell has no pins"));
    }
    let ports = port_directions(cell, directions).map_err(|e| Error::new(&field, e.message))?;

    // ports by side, each with its place along the side
    let mut pins: Vec<(&str, Direction, Side, i64)> = Vec::new();
    for (name, use_, direction) in &ports {
        let (name, use_, direction) = (name.as_str(), *use_, *direction);
        plain(&field, name)?;
        let side = match (use_, direction) {
            (PinUse::Power, _) => Side::Top,
            (PinUse::Ground, _) => Side::Bottom,
            (_, Direction::Output) => Side::Right,
            _ => Side::Left,
        };
        let place = pins.iter().filter(|p| p.2 == side).count() as i64;
        pins.push((name, direction, side, place));
    }
    let count = |side: Side| pins.iter().filter(|p| p.2 == side).count() as i64;
    let longest = |side: Side| pins.iter().filter(|p| p.2 == side).map(|p| p.0.len() as i64).max().unwrap_or(0);

    // box: side rows from y = 0, a row above for power labels and one below for ground labels
    let rows = count(Side::Left).max(count(Side::Right)).max(2);
    let across = count(Side::Top).max(count(Side::Bottom));
    let text_width = LABEL_CHAR * (longest(Side::Left) + longest(Side::Right)) + NAME_CHAR * cell.name.len() as i64 + 40;
    let half_width = round_up(text_width / 2, 10).max(PITCH * (across - 1).max(0) + 30).max(60);
    let (x0, x1) = (-half_width, half_width);
    let upper = if count(Side::Top) == 0 { -PITCH } else { -2 * PITCH };
    let lower = PITCH * (rows - 1) + if count(Side::Bottom) == 0 { PITCH } else { 2 * PITCH };
    let middle = PITCH * (rows - 1) / 2;

    let mut out = String::new();
    out.push_str(&format!("v {{xschem version=3.4.7 file_version=1.2 * {} (written by furl build)}}\n", cell.name));
    out.push_str("G {}\n");
    out.push_str("K {type=subcircuit\n");
    out.push_str(&format!("format=\"@name @pinlist {}\"\n", cell.name));
    out.push_str("template=\"name=x1\"\n");
    // The subcircuit comes from furl's netlist, so xschem must not write an empty one of its own for the
    // schematic that does not exist beside the symbol.
    out.push_str("spice_primitive=true\n");
    out.push_str("}\nV {}\nS {}\nE {}\n");

    // outline
    for (a, b, c, d) in [(x0, upper, x1, upper), (x1, upper, x1, lower), (x0, lower, x1, lower), (x0, upper, x0, lower)] {
        out.push_str(&format!("L 4 {a} {b} {c} {d} {{}}\n"));
    }

    // pins in port order, each with its stub, then the labels
    let mut labels = String::new();
    for &(name, direction, side, place) in &pins {
        let along = 2 * PITCH * place - PITCH * (count(side) - 1);
        let (end, edge, label) = match side {
            Side::Left => ((x0 - STUB, PITCH * place), (x0, PITCH * place), format!("{} {} 0 0 0.2 0.2 {{}}", x0 + 5, PITCH * place - 4)),
            Side::Right => ((x1 + STUB, PITCH * place), (x1, PITCH * place), format!("{} {} 0 1 0.2 0.2 {{}}", x1 - 5, PITCH * place - 4)),
            Side::Top => ((along, upper - STUB), (along, upper), format!("{along} {} 0 0 0.2 0.2 {{hcenter=true}}", upper + 5)),
            Side::Bottom => ((along, lower + STUB), (along, lower), format!("{along} {} 0 0 0.2 0.2 {{hcenter=true}}", lower - 13)),
        };
        out.push_str(&format!("L 4 {} {} {} {} {{}}\n", end.0, end.1, edge.0, edge.1));
        let (x, y) = (end.0 as f64, end.1 as f64);
        let dir = direction.xschem_name();
        out.push_str(&format!("B 5 {} {} {} {} {{name={name} dir={dir}}}\n", x - 2.5, y - 2.5, x + 2.5, y + 2.5));
        labels.push_str(&format!("T {{{name}}} {label}\n"));
    }
    out.push_str(&labels);

    // names
    out.push_str(&format!("T {{{}}} 0 {} 0 0 0.25 0.25 {{hcenter=true}}\n", cell.name, middle - 14));
    out.push_str(&format!("T {{@name}} 0 {} 0 0 0.2 0.2 {{hcenter=true}}\n", middle + 2));
    Ok(out)
}

fn round_up(value: i64, step: i64) -> i64 {
    (value + step - 1).div_euclid(step) * step
}

/// A name goes into xschem attributes and texts unquoted, so it must be a plain identifier.
fn plain(field: &str, name: &str) -> Result<()> {
    if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(Error::new(field, format!("'{name}' is not a plain name (letters, digits and _)")));
    }
    Ok(())
}

pub fn read(path: &Path) -> Result<Symbol> {
    let where_ = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(&where_, format!("can't read the symbol: {e}")))?;
    parse(&text).map_err(|e| Error::new(format!("{where_}:{}", e.field), e.message))
}

/// Reads a symbol back. Every record must be one that xschem writes and be complete, the `K` block must
/// give the type and format, and every pin must have a name and one of the three directions. The error's
/// field is the line.
pub fn parse(text: &str) -> Result<Symbol> {
    let records = records(text)?;
    match records.first() {
        Some(r) if r.tag == 'v' && r.attributes.contains("xschem version=") && r.attributes.contains("file_version=") => {}
        _ => return Err(Error::new("1", "the file does not start with xschem's version record")),
    }

    let mut global: Option<(usize, String)> = None;
    let mut pins: Vec<SymbolPin> = Vec::new();
    for record in &records {
        let line = record.line.to_string();
        let numbers = record
            .fields
            .iter()
            .map(|f| f.parse::<f64>().map_err(|_| Error::new(&line, format!("'{f}' is not a number"))))
            .collect::<Result<Vec<f64>>>()?;
        let count = match record.tag {
            'v' | 'G' | 'K' | 'V' | 'S' | 'E' => 0,
            'L' | 'B' => 5,
            'A' | 'T' => 6,
            'P' if numbers.len() >= 2 && numbers[1] >= 0.0 => 2 + 2 * numbers[1] as usize,
            'P' => return Err(Error::new(&line, "a P record without its point count")),
            other => return Err(Error::new(&line, format!("'{other}' is not a record of a symbol"))),
        };
        if numbers.len() != count {
            return Err(Error::new(&line, format!("'{}' record has {} fields, not {count}", record.tag, numbers.len())));
        }

        if record.tag == 'K' {
            if global.is_some() {
                return Err(Error::new(&line, "a second K record"));
            }
            global = Some((record.line, record.attributes.clone()));
        }
        if record.tag == 'B' && numbers[0] == 5.0 {
            let attributes = attributes(&record.attributes).map_err(|m| Error::new(&line, m))?;
            let name = lookup(&attributes, "name").ok_or_else(|| Error::new(&line, "a pin without a name"))?;
            let dir = lookup(&attributes, "dir").ok_or_else(|| Error::new(&line, format!("pin '{name}' has no dir")))?;
            let direction = Direction::from_xschem(dir).ok_or_else(|| Error::new(&line, format!("pin '{name}' has dir '{dir}'")))?;
            if pins.iter().any(|p| p.name == name) {
                return Err(Error::new(&line, format!("pin '{name}' twice")));
            }
            let (x, y) = ((numbers[1] + numbers[3]) / 2.0, (numbers[2] + numbers[4]) / 2.0);
            pins.push(SymbolPin { name: name.to_string(), direction, x, y });
        }
    }

    let (line, text) = global.ok_or_else(|| Error::new("K", "no K record"))?;
    let attributes = attributes(&text).map_err(|m| Error::new(line.to_string(), m))?;
    let get = |key: &str| lookup(&attributes, key).map(str::to_string).ok_or_else(|| Error::new(line.to_string(), format!("the K record has no {key}")));
    let (kind, format, template) = (get("type")?, get("format")?, get("template")?);
    if pins.is_empty() {
        return Err(Error::new("B", "the symbol has no pins"));
    }
    Ok(Symbol { kind, format, template, pins })
}

struct Record {
    tag: char,
    line: usize,
    fields: Vec<String>,
    attributes: String,
}

/// Splits the file into records: a tag, its numbers up to the brace on the same line, and the braced
/// text, which may run over several lines. A text record has its string in braces before the numbers. A
/// backslash inside braces takes the next character as it is, as xschem reads it.
fn records(text: &str) -> Result<Vec<Record>> {
    let mut reader = Reader { chars: text.chars().peekable(), line: 1 };
    let mut records = Vec::new();
    loop {
        // blank lines between records
        while let Some(c) = reader.chars.next_if(|c| c.is_whitespace()) {
            if c == '\n' {
                reader.line += 1;
            }
        }
        let Some(tag) = reader.chars.next() else { break };
        let start = reader.line;
        let unclosed = || Error::new(start.to_string(), format!("'{tag}' record is not closed"));
        let mut head = reader.until_brace().ok_or_else(|| Error::new(start.to_string(), format!("'{tag}' record has no braced text")))?;
        let mut body = reader.braced().ok_or_else(unclosed)?;
        if tag == 'T' {
            if !head.trim().is_empty() {
                return Err(Error::new(start.to_string(), "a T record with numbers before its text"));
            }
            head = reader.until_brace().ok_or_else(|| Error::new(start.to_string(), "a T record without attributes"))?;
            body = reader.braced().ok_or_else(unclosed)?;
        }

        // nothing may follow the braces on the line
        while let Some(c) = reader.chars.next_if(|&c| c != '\n') {
            if !c.is_whitespace() {
                return Err(Error::new(reader.line.to_string(), format!("'{c}' after the end of a record")));
            }
        }
        let fields = head.split_whitespace().map(str::to_string).collect();
        records.push(Record { tag, line: start, fields, attributes: body });
    }
    Ok(records)
}

struct Reader<'a> {
    chars: std::iter::Peekable<std::str::Chars<'a>>,
    line: usize,
}

impl Reader<'_> {
    /// The text up to an opening brace on the same line, which is taken.
    fn until_brace(&mut self) -> Option<String> {
        let mut text = String::new();
        loop {
            match self.chars.next()? {
                '{' => return Some(text),
                '\n' => return None,
                c => text.push(c),
            }
        }
    }

    /// The text up to the brace that closes the one just taken.
    fn braced(&mut self) -> Option<String> {
        let mut text = String::new();
        let mut depth = 1;
        loop {
            let c = match self.chars.next()? {
                '\\' => self.chars.next()?,
                '{' => {
                    depth += 1;
                    '{'
                }
                '}' => {
                    depth -= 1;
                    if depth == 0 {
                        return Some(text);
                    }
                    '}'
                }
                c => c,
            };
            if c == '\n' {
                self.line += 1;
            }
            text.push(c);
        }
    }
}

/// `key=value` pairs, where a value may be quoted with `"` and hold `\"`.
fn attributes(text: &str) -> std::result::Result<Vec<(String, String)>, String> {
    let mut pairs = Vec::new();
    let mut chars = text.chars().peekable();
    loop {
        while chars.peek().is_some_and(|c| c.is_whitespace()) {
            chars.next();
        }
        if chars.peek().is_none() {
            return Ok(pairs);
        }
        let mut key = String::new();
        while let Some(&c) = chars.peek() {
            if c == '=' || c.is_whitespace() {
                break;
            }
            key.push(c);
            chars.next();
        }
        if chars.next() != Some('=') {
            return Err(format!("'{key}' has no value"));
        }
        let mut value = String::new();
        if chars.peek() == Some(&'"') {
            chars.next();
            loop {
                match chars.next() {
                    None => return Err(format!("the value of '{key}' is not closed")),
                    Some('\\') => value.extend(chars.next()),
                    Some('"') => break,
                    Some(c) => value.push(c),
                }
            }
        } else {
            while let Some(&c) = chars.peek() {
                if c.is_whitespace() {
                    break;
                }
                value.push(c);
                chars.next();
            }
        }
        if key.is_empty() {
            return Err("a value without a key".into());
        }
        pairs.push((key, value));
    }
}

fn lookup<'a>(pairs: &'a [(String, String)], key: &str) -> Option<&'a str> {
    pairs.iter().find(|(k, _)| k == key).map(|(_, v)| v.as_str())
}
