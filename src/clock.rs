//! Figures of the oscillator's osc bench, taken from the table that its deck writes with `wrdata` (one time
//! column, vector names on the first line). One power-up run gives the frequency, the currents and the
//! periods to the first edge of clk, and `furl clock osc FOLDER` prints them as `name = value` lines.

use std::path::Path;

/// The table the deck writes, and the counts of periods that it writes beside it.
pub const DATA: &str = "clock.data";
pub const PERIODS: &str = "clock.periods";

/// The supply has settled once it is within this fraction of its last value.
pub const SETTLED: f64 = 0.99;

/// The straight part of the ramp, where nothing switches. The supply current there is taken as the static
/// draw, and the rest of the supply's charge as switching and short-circuit charge.
pub const QUIET_FROM_V: f64 = 0.1;
pub const QUIET_TO_V: f64 = 0.3;

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub names: Vec<String>,
    pub rows: Vec<Vec<f64>>,
}

impl Table {
    pub fn parse(text: &str) -> Result<Table, String> {
        let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
        let (_, header) = lines.next().ok_or("the table is empty")?;
        let names: Vec<String> = header.split_whitespace().map(str::to_string).collect();
        if names.first().map(String::as_str) != Some("time") {
            return Err(format!("the table's first column is not time: '{}'", header.trim()));
        }
        let mut rows: Vec<Vec<f64>> = Vec::new();
        for (i, line) in lines {
            let values: Vec<f64> = line
                .split_whitespace()
                .map(|v| v.parse::<f64>().ok().filter(|x| x.is_finite()))
                .collect::<Option<_>>()
                .ok_or_else(|| format!("line {}: not a row of numbers: '{}'", i + 1, line.trim()))?;
            if values.len() != names.len() {
                return Err(format!("line {}: {} values under {} names", i + 1, values.len(), names.len()));
            }
            if rows.last().is_some_and(|last| values[0] <= last[0]) {
                return Err(format!("line {}: time does not increase", i + 1));
            }
            rows.push(values);
        }
        if rows.len() < 2 {
            return Err(format!("the table holds {} rows, too few for a waveform", rows.len()));
        }
        Ok(Table { names, rows })
    }

    pub fn column(&self, name: &str) -> Result<Vec<f64>, String> {
        let k = self.names.iter().position(|n| n == name).ok_or_else(|| format!("the table has no column {name}"))?;
        Ok(self.rows.iter().map(|r| r[k]).collect())
    }
}

/// Times at which `values` crosses `level`, upwards or downwards, by linear interpolation.
pub fn crossings(time: &[f64], values: &[f64], level: f64, rising: bool) -> Vec<f64> {
    let mut at = Vec::new();
    for k in 1..time.len() {
        let (a, b) = (values[k - 1], values[k]);
        let crosses = if rising { a < level && b >= level } else { a > level && b <= level };
        if crosses {
            at.push(time[k - 1] + (level - a) / (b - a) * (time[k] - time[k - 1]));
        }
    }
    at
}

/// Trapezoidal integral of `values` from `from` to `to`, both inside the table.
pub fn integral(time: &[f64], values: &[f64], from: f64, to: f64) -> f64 {
    let value = |t: f64| {
        let k = time.partition_point(|&x| x < t).clamp(1, time.len() - 1);
        let f = (t - time[k - 1]) / (time[k] - time[k - 1]);
        values[k - 1] + f * (values[k] - values[k - 1])
    };
    let mut points: Vec<(f64, f64)> = vec![(from, value(from))];
    points.extend(time.iter().zip(values).filter(|(&t, _)| t > from && t < to).map(|(&t, &v)| (t, v)));
    points.push((to, value(to)));
    points.windows(2).map(|w| (w[1].0 - w[0].0) * (w[0].1 + w[1].1) / 2.0).sum()
}

/// The supply's last value and the time it first comes within `SETTLED` of it.
fn supply(table: &Table) -> Result<(f64, f64), String> {
    let time = table.column("time")?;
    let vdd = table.column("v(vdd)")?;
    let last = *vdd.last().expect("two rows or more");
    if last <= 0.0 {
        return Err(format!("the supply ends at {last} V"));
    }
    let k = vdd.iter().position(|&v| v >= SETTLED * last).expect("the last value is in reach");
    Ok((last, time[k]))
}

/// Periods waited for start-up, and periods measured.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Periods {
    pub start: usize,
    pub count: usize,
}

impl Periods {
    /// Reads `start N count M`, as the osc deck writes it.
    pub fn parse(text: &str) -> Result<Periods, String> {
        let words: Vec<&str> = text.split_whitespace().collect();
        let number = |w: &str| w.parse::<usize>().ok();
        match words[..] {
            ["start", s, "count", c] => match (number(s), number(c)) {
                (Some(start), Some(count)) if count > 0 => Ok(Periods { start, count }),
                _ => Err(format!("the periods are not 'start N count M' with M above 0: '{}'", text.trim())),
            },
            _ => Err(format!("the periods are not 'start N count M': '{}'", text.trim())),
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Osc {
    pub freq_khz: f64,
    pub ivdd_na: f64,
    pub ibias_na: f64,
    pub itotal_na: f64,
    /// charge from the supply, a period
    pub qvdd_fc: f64,
    /// supply current on the straight part of the ramp
    pub iquiet_na: f64,
    /// charge from the supply beyond the quiet current, a period
    pub qswitch_fc: f64,
}

/// Frequency, currents and charge over `count` whole periods of `clk`, from its rising edge number `start`
/// (counted from 0) after the supply has settled.
pub fn osc(table: &Table, periods: Periods) -> Result<Osc, String> {
    let time = table.column("time")?;
    let (clk, ivdd, ibias, ramp) = (table.column("v(clk)")?, table.column("i(vvdd)")?, table.column("i(vbias)")?, table.column("v(xdut.ramp)")?);
    let (vdd, settled) = supply(table)?;

    // whole periods
    let rises: Vec<f64> = crossings(&time, &clk, vdd / 2.0, true).into_iter().filter(|&t| t > settled).collect();
    let Periods { start, count } = periods;
    if rises.len() <= start + count {
        return Err(format!("clk rises {} times after the supply settles, and {} periods from edge {start} need {}", rises.len(), count, start + count + 1));
    }
    let (t0, t1) = (rises[start], rises[start + count]);
    let span = t1 - t0;

    // charge over them; the supply's current is negative into the source
    let q_vdd = -integral(&time, &ivdd, t0, t1);
    let q_bias = integral(&time, &ibias, t0, t1);
    if q_vdd <= 0.0 {
        return Err(format!("the supply delivers {q_vdd:e} C over the periods, so i(vvdd) has the wrong sense"));
    }
    if q_bias <= 0.0 {
        return Err(format!("the bias pin takes {q_bias:e} C over the periods, so i(vbias) has the wrong sense"));
    }

    // quiet windows: each ramp from QUIET_FROM_V up to QUIET_TO_V, inside the periods
    let starts = crossings(&time, &ramp, QUIET_FROM_V, true);
    let ends = crossings(&time, &ramp, QUIET_TO_V, true);
    let windows: Vec<(f64, f64)> = starts
        .iter()
        .filter(|&&a| a >= t0)
        .filter_map(|&a| ends.iter().find(|&&b| b > a).map(|&b| (a, b)))
        .filter(|&(a, b)| b <= t1 && !starts.iter().any(|&s| s > a && s < b))
        .collect();
    if windows.len() + 1 < 2 * count {
        return Err(format!("the ramp passes {QUIET_FROM_V} to {QUIET_TO_V} V {} times in {count} periods, under the {} that two ramps a period give", windows.len(), 2 * count - 1));
    }
    let quiet_time: f64 = windows.iter().map(|(a, b)| b - a).sum();
    let quiet_charge: f64 = windows.iter().map(|&(a, b)| -integral(&time, &ivdd, a, b)).sum();
    let i_quiet = quiet_charge / quiet_time;

    let per = 1e15 / count as f64;
    Ok(Osc {
        freq_khz: count as f64 / span / 1e3,
        ivdd_na: q_vdd / span * 1e9,
        ibias_na: q_bias / span * 1e9,
        itotal_na: (q_vdd + q_bias) / span * 1e9,
        qvdd_fc: q_vdd * per,
        iquiet_na: i_quiet * 1e9,
        qswitch_fc: (q_vdd - i_quiet * span) * per,
    })
}

/// Time from power-up to the first edge of `clk` after the supply has settled, in periods of the clock
/// measured from the next two rising edges.
pub fn startup(table: &Table) -> Result<f64, String> {
    let time = table.column("time")?;
    let clk = table.column("v(clk)")?;
    let (vdd, settled) = supply(table)?;
    let after = |rising: bool| crossings(&time, &clk, vdd / 2.0, rising).into_iter().find(|&t| t > settled);
    let toggle = match (after(true), after(false)) {
        (Some(r), Some(f)) => r.min(f),
        (Some(t), None) | (None, Some(t)) => t,
        (None, None) => return Err("clk never crosses half the supply after it settles".into()),
    };
    let rises: Vec<f64> = crossings(&time, &clk, vdd / 2.0, true).into_iter().filter(|&t| t > toggle).take(2).collect();
    let [first, second] = rises[..] else {
        return Err(format!("clk rises {} times after its first edge, and a period needs two", rises.len()));
    };
    Ok(toggle / (second - first))
}

fn read(folder: &Path, name: &str) -> Result<String, String> {
    let path = folder.join(name);
    std::fs::read_to_string(&path).map_err(|e| format!("can't read {}: {e}", path.display()))
}

/// `furl clock osc FOLDER`: the figures of one run, as `name = value` lines.
pub fn command(bench: &str, folder: &Path) -> Result<String, String> {
    if bench != "osc" {
        return Err(format!("unknown bench '{bench}' (osc)"));
    }
    let table = Table::parse(&read(folder, DATA)?).map_err(|e| format!("{}: {e}", folder.join(DATA).display()))?;
    let periods = Periods::parse(&read(folder, PERIODS)?).map_err(|e| format!("{}: {e}", folder.join(PERIODS).display()))?;
    let f = osc(&table, periods)?;
    let toggle = startup(&table)?;
    Ok(format!(
        "freq_khz = {:.6}\nitotal_na = {:.6}\nivdd_na = {:.6}\nibias_na = {:.6}\nqvdd_fc = {:.3}\niquiet_na = {:.6}\nqswitch_fc = {:.3}\ntoggle_periods = {:.6}\n",
        f.freq_khz, f.itotal_na, f.ivdd_na, f.ibias_na, f.qvdd_fc, f.iquiet_na, f.qswitch_fc, toggle
    ))
}
