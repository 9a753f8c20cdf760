//! Integer geometry in nanometres on the kit's 5 nm grid.

use crate::error::{Error, Result};
use std::fmt;

pub const GRID: i64 = 5;

/// A length in nanometres, always on the grid.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Nm(i64);

impl Nm {
    pub fn new(value: i64) -> Result<Nm> {
        if value % GRID != 0 {
            return Err(Error::new("", format!("{value} nm is not on the {GRID} nm grid")));
        }
        Ok(Nm(value))
    }

    /// Reads a length given in micrometres, as descriptions give it.
    pub fn from_um(field: &str, um: f64) -> Result<Nm> {
        if !um.is_finite() {
            return Err(Error::new(field, format!("{um} is not a length")));
        }
        let nm = um * 1000.0;
        let rounded = nm.round();
        if (nm - rounded).abs() > 1e-6 || (rounded as i64) % GRID != 0 {
            return Err(Error::new(field, format!("{um} um is not on the {GRID} nm grid")));
        }
        Ok(Nm(rounded as i64))
    }

    pub fn nm(self) -> i64 {
        self.0
    }

    pub fn um(self) -> f64 {
        self.0 as f64 / 1000.0
    }
}

impl fmt::Display for Nm {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}", um_text(self.0))
    }
}

/// A length in nanometres written in micrometres with no trailing zeros (2000 gives "2", 150 gives "0.15").
pub fn um_text(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let whole = nm.abs() / 1000;
    let frac = nm.abs() % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let text = format!("{frac:03}");
        format!("{sign}{whole}.{}", text.trim_end_matches('0'))
    }
}

/// Rounds down to the grid.
pub fn snap_down(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

/// Rounds up to the grid.
pub fn snap_up(value: i64) -> i64 {
    -snap_down(-value)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Point {
    pub x: i64,
    pub y: i64,
}

/// An axis-aligned rectangle, x0 < x1 and y0 < y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    /// A rectangle from any two corners. Off-grid or empty rectangles are refused.
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Result<Rect> {
        for v in [xa, ya, xb, yb] {
            if v % GRID != 0 {
                return Err(Error::new("", format!("coordinate {v} nm is not on the {GRID} nm grid")));
            }
        }
        let r = Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) };
        if r.x0 == r.x1 || r.y0 == r.y1 {
            return Err(Error::new("", format!("rectangle {r:?} has no area")));
        }
        Ok(r)
    }

    /// Generators build rectangles from grid values only, so an off-grid one is a bug in furl.
    pub fn at(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect::new(xa, ya, xb, yb).expect("furl drew an off-grid or empty rectangle")
    }

    /// A rectangle of the given size centred on (cx, cy), which must keep it on the grid.
    pub fn centred(cx: i64, cy: i64, width: i64, height: i64) -> Rect {
        Rect::at(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i64 {
        self.width() * self.height()
    }

    pub fn centre(&self) -> Point {
        Point { x: (self.x0 + self.x1) / 2, y: (self.y0 + self.y1) / 2 }
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::at(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect { x0: self.x0 + dx, y0: self.y0 + dy, x1: self.x1 + dx, y1: self.y1 + dy }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }

    /// True when the two share area or an edge.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    /// The shared area, if there is any.
    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        self.overlaps(other).then(|| Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        })
    }

    /// What is left of this rectangle outside `hole`: up to four pieces, full-width bands below and above
    /// the hole and the parts left and right of it.
    pub fn subtract(&self, hole: &Rect) -> Vec<Rect> {
        let Some(cut) = self.intersection(hole) else { return vec![*self] };
        let pieces = [
            Rect { x0: self.x0, y0: self.y0, x1: self.x1, y1: cut.y0 },
            Rect { x0: self.x0, y0: cut.y1, x1: self.x1, y1: self.y1 },
            Rect { x0: self.x0, y0: cut.y0, x1: cut.x0, y1: cut.y1 },
            Rect { x0: cut.x1, y0: cut.y0, x1: self.x1, y1: cut.y1 },
        ];
        pieces.into_iter().filter(|r| r.x0 < r.x1 && r.y0 < r.y1).collect()
    }
}

/// The parts of `area` outside every hole.
pub fn subtract_all(area: &[Rect], holes: &[Rect]) -> Vec<Rect> {
    let mut left = area.to_vec();
    for hole in holes {
        left = left.iter().flat_map(|r| r.subtract(hole)).collect();
    }
    left
}

/// Positions of `count` cuts of size `cut` at spacing `space`, centred in [lo, hi]; None when not even one fits.
pub fn cut_row(lo: i64, hi: i64, cut: i64, space: i64) -> Option<Vec<i64>> {
    let length = hi - lo;
    if length < cut {
        return None;
    }
    let count = (length + space) / (cut + space);
    let used = count * cut + (count - 1) * space;
    let start = lo + snap_down((length - used) / 2);
    Some((0..count).map(|i| start + i * (cut + space)).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn off_grid_refused() {
        assert!(Rect::new(0, 0, 1002, 500).is_err());
        assert!(Rect::new(0, 0, 1005, 500).is_ok());
        assert!(Nm::new(7).is_err());
        assert!(Nm::from_um("w", 2.003).is_err());
        assert_eq!(Nm::from_um("w", 0.15).unwrap().nm(), 150);
    }

    #[test]
    fn empty_refused() {
        assert!(Rect::new(0, 0, 0, 500).is_err());
    }

    #[test]
    fn micrometre_text() {
        assert_eq!(um_text(2000), "2");
        assert_eq!(um_text(150), "0.15");
        assert_eq!(um_text(-4725), "-4.725");
    }

    #[test]
    fn subtract_leaves_the_frame() {
        let area = Rect::at(0, 0, 1000, 1000);
        let pieces = area.subtract(&Rect::at(200, 300, 400, 500));
        assert_eq!(pieces.len(), 4);
        assert_eq!(pieces.iter().map(Rect::area).sum::<i64>(), 1000 * 1000 - 200 * 200);
        assert!(pieces.iter().all(|p| area.contains(p) && !p.overlaps(&Rect::at(200, 300, 400, 500))));

        // a hole on the edge leaves three pieces, a hole outside the whole rectangle
        assert_eq!(area.subtract(&Rect::at(-100, 300, 400, 500)).len(), 3);
        assert_eq!(area.subtract(&Rect::at(1000, 0, 1200, 500)), vec![area]);
        assert!(area.subtract(&Rect::at(-5, -5, 1005, 1005)).is_empty());
    }

    #[test]
    fn subtract_all_holes() {
        let left = subtract_all(&[Rect::at(0, 0, 1000, 100)], &[Rect::at(100, 0, 200, 100), Rect::at(500, 0, 600, 100)]);
        assert_eq!(left.iter().map(Rect::area).sum::<i64>(), 800 * 100);
        assert_eq!(left.len(), 3);
    }

    #[test]
    fn cuts_centred() {
        let cuts = cut_row(0, 2000, 170, 170).unwrap();
        assert_eq!(cuts.len(), 6);
        assert!(cuts[0] >= 0 && cuts[5] + 170 <= 2000);
        assert!(cut_row(0, 100, 170, 170).is_none());
    }
}
