//! The Verilog-A model of the high-pass in `veriloga/`: its defaults as the committed design gives them,
//! and the hold of the model's `.ac` against the transistor level's.

use crate::cells::hpf::Description;
use crate::error::{Error, Result};
use crate::size::{Calibration, Model, Sizing};
use std::collections::BTreeMap;

/// Temperature at which the model's parameters are given, C.
pub const TNOM: f64 = 27.0;

/// Gain at 100 Hz and the -3 dB corner of one `.ac` run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub gain_db: f64,
    pub fc_hz: f64,
}

/// Largest difference of the passband gain, dB, and of fc, as a fraction of the transistor level's.
pub const GAIN_LIMIT_DB: f64 = 0.2;
pub const FC_LIMIT: f64 = 0.05;

/// The model's figures against the transistor level's.
pub fn hold(model: &Figures, transistor: &Figures) -> Result<()> {
    let usable = |f: &Figures| f.gain_db.is_finite() && f.fc_hz.is_finite() && f.fc_hz > 0.0;
    if !usable(model) || !usable(transistor) {
        return Err(Error::new("", format!("model {model:?} against transistor level {transistor:?} is not two sets of figures")));
    }
    let gain = model.gain_db - transistor.gain_db;
    if gain.abs() > GAIN_LIMIT_DB {
        return Err(Error::new("gain", format!("{:.4} dB against {:.4} dB, {gain:+.4} dB past ±{GAIN_LIMIT_DB} dB", model.gain_db, transistor.gain_db)));
    }
    let fc = model.fc_hz / transistor.fc_hz - 1.0;
    if fc.abs() > FC_LIMIT {
        return Err(Error::new(
            "fc",
            format!("{:.4} Hz against {:.4} Hz, {:+.2} % past ±{:.0} %", model.fc_hz, transistor.fc_hz, fc * 100.0, FC_LIMIT * 100.0),
        ));
    }
    Ok(())
}

// the model file

/// The module's name and ports, from its `module NAME(PORT, ...);` line.
pub fn ports(file: &str, text: &str) -> Result<(String, Vec<String>)> {
    let line = text.lines().map(str::trim).find(|l| l.starts_with("module ")).ok_or_else(|| Error::new(file, "has no module"))?;
    let garbled = || Error::new(file, format!("can't read '{line}'"));
    let (name, rest) = line["module ".len()..].split_once('(').ok_or_else(garbled)?;
    let list = rest.strip_suffix(");").ok_or_else(garbled)?;
    let ports: Vec<String> = list.split(',').map(|p| p.trim().to_string()).collect();
    if ports.iter().any(|p| p.is_empty() || !p.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')) {
        return Err(garbled());
    }
    Ok((name.trim().to_string(), ports))
}

/// Every `parameter real NAME = VALUE ...;` line. A parameter line that can't be read is refused, so a
/// default can't drop out of the comparison unseen.
pub fn parameters(file: &str, text: &str) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for (i, line) in text.lines().enumerate() {
        let Some(rest) = line.trim().strip_prefix("parameter ") else { continue };
        let at = |message: String| Error::new(format!("{file}:{}", i + 1), message);
        let rest = rest.trim_start().strip_prefix("real ").ok_or_else(|| at("only real parameters are read".into()))?;
        let (name, value) = rest.split_once('=').ok_or_else(|| at(format!("'{}' has no default", line.trim())))?;
        let name = name.trim();
        let value = value.split(|c: char| c == ';' || c.is_whitespace()).find(|w| !w.is_empty()).unwrap_or_default();
        let number = value.parse::<f64>().ok().filter(|v| v.is_finite()).ok_or_else(|| at(format!("{name} = '{value}' is not a number")))?;
        if found.insert(name.to_string(), number).is_some() {
            return Err(at(format!("{name} is given twice")));
        }
    }
    if found.is_empty() {
        return Err(Error::new(file, "has no parameters"));
    }
    Ok(found)
}

// defaults from the design

/// The model's defaults as the sized design and its calibration give them, at tt, the middle supply and
/// `TNOM`, with the tap current's temperature terms from the top of the binding range and the stretch
/// temperature. The follower current at a bias `I` is `I/D + L`, because the divider is linear in its
/// input and junction leakage does not scale with it.
pub fn defaults(desc: &Description, cal: &Calibration, sizing: &Sizing) -> Result<Vec<(&'static str, f64)>> {
    let model = Model::new(cal);
    let vdd = (desc.vdd.0 + desc.vdd.1) / 2.0;
    let stages = sizing.hpf.divider.stages;
    let bias = desc.bias;
    let op = |temp: f64, current: f64| model.op("tt", temp, vdd, stages, current);
    let split = |temp: f64| -> Result<(f64, f64)> {
        let (single, double) = (op(temp, bias)?.follower, op(temp, 2.0 * bias)?.follower);
        Ok((double - single, 2.0 * single - double))
    };

    // leakage, doubling every few kelvin
    let (top, hot) = (desc.temp.1, desc.hot_temp);
    let ((_, leak_top), (_, leak_hot)) = (split(top)?, split(hot)?);
    if !(leak_top > 0.0 && leak_hot > leak_top && hot > top && top > TNOM) {
        return Err(Error::new(
            "calibration",
            format!("leakage of {leak_top:e} A at {top} C and {leak_hot:e} A at {hot} C does not rise above {TNOM} C"),
        ));
    }
    let doubling = (hot - top) * 2f64.ln() / (leak_hot / leak_top).ln();
    let leak = leak_top * 2f64.powf(-(top - TNOM) / doubling);

    // division and its slope
    let nominal = op(TNOM, bias)?;
    let (proportional, _) = split(TNOM)?;
    let (proportional_top, _) = split(top)?;
    let division = bias / (nominal.follower - leak);
    let division_tc = (proportional / proportional_top - 1.0) / (top - TNOM);

    Ok(vec![
        ("cc", sizing.cc),
        ("cp", nominal.cp),
        ("cref", sizing.cref),
        ("kappa", nominal.kappa),
        ("division", division),
        ("division_tc", division_tc),
        ("leak", leak),
        ("leak_doubling", doubling),
        ("vgs", cal.vcm_v - nominal.source_v),
        ("tnom", TNOM),
    ])
}

/// Largest difference between a default in the model file and the design's, as a fraction.
pub const DEFAULT_LIMIT: f64 = 1e-3;

/// Every default of the design is in the model file, within `DEFAULT_LIMIT`.
pub fn check_defaults(file: &BTreeMap<String, f64>, design: &[(&str, f64)]) -> Result<()> {
    for (name, value) in design {
        let given = file.get(*name).ok_or_else(|| Error::new(*name, "is not a parameter of the model"))?;
        let close = value.is_finite() && *value != 0.0 && (given / value - 1.0).abs() <= DEFAULT_LIMIT;
        if !close {
            return Err(Error::new(*name, format!("the model gives {given:e}, the design {value:e}")));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figures(gain_db: f64, fc_hz: f64) -> Figures {
        Figures { gain_db, fc_hz }
    }

    #[test]
    fn hold_just_past_each_limit() {
        let transistor = figures(-0.0104, 0.8385);
        for sign in [1.0, -1.0] {
            assert!(hold(&figures(-0.0104 + sign * 0.1999, 0.8385), &transistor).is_ok());
            assert!(hold(&figures(-0.0104 + sign * 0.2001, 0.8385), &transistor).is_err());
            assert!(hold(&figures(-0.0104, 0.8385 * (1.0 + sign * 0.0499)), &transistor).is_ok());
            assert!(hold(&figures(-0.0104, 0.8385 * (1.0 + sign * 0.0501)), &transistor).is_err());
        }
        // a factor of two either way
        assert!(hold(&figures(-0.0104, 2.0 * 0.8385), &transistor).is_err());
        assert!(hold(&transistor, &figures(-0.0104, 2.0 * 0.8385)).is_err());
    }

    #[test]
    fn hold_refuses_missing_figures() {
        let good = figures(-0.01, 0.84);
        for bad in [figures(f64::NAN, 0.84), figures(-0.01, f64::NAN), figures(-0.01, 0.0), figures(-0.01, -0.84), figures(f64::INFINITY, 0.84)] {
            assert!(hold(&bad, &good).is_err(), "{bad:?} as the model");
            assert!(hold(&good, &bad).is_err(), "{bad:?} as the transistor level");
        }
    }

    #[test]
    fn ports_read() {
        let text = "// x\nmodule furl_hpf(in, out, ref);\n    inout in;\n";
        assert_eq!(ports("t", text).unwrap(), ("furl_hpf".to_string(), vec!["in".into(), "out".into(), "ref".into()]));
        assert!(ports("t", "analog begin end\n").is_err());
        assert!(ports("t", "module furl_hpf(in, out\n").is_err());
        assert!(ports("t", "module furl_hpf(in, , out);\n").is_err());
    }

    #[test]
    fn parameters_read() {
        let text = "    parameter real cc = 8.18e-11 from (0:inf); // F\n    parameter real tc = -9.6e-4;\nparameter real tnom = 27;\n";
        let p = parameters("t", text).unwrap();
        assert_eq!(p.len(), 3);
        assert_eq!((p["cc"], p["tc"], p["tnom"]), (8.18e-11, -9.6e-4, 27.0));
        assert!(parameters("t", "parameter real cc = 81.8p;\n").is_err());
        assert!(parameters("t", "parameter real cc;\n").is_err());
        assert!(parameters("t", "parameter integer n = 2;\n").is_err());
        assert!(parameters("t", "parameter real cc = 1;\nparameter real cc = 2;\n").is_err());
        assert!(parameters("t", "module x(a);\n").is_err());
    }

    #[test]
    fn defaults_just_past_the_limit() {
        let design = [("cc", 8.0e-11), ("division_tc", -1.0e-3)];
        let file = |cc: f64, tc: f64| -> BTreeMap<String, f64> { [("cc".to_string(), cc), ("division_tc".to_string(), tc)].into_iter().collect() };
        assert!(check_defaults(&file(8.0e-11 * 1.0009, -1.0e-3 * 0.9991), &design).is_ok());
        assert!(check_defaults(&file(8.0e-11 * 1.0011, -1.0e-3), &design).is_err());
        assert!(check_defaults(&file(8.0e-11 * 0.9989, -1.0e-3), &design).is_err());
        assert!(check_defaults(&file(8.0e-11, -1.0e-3 * 1.0011), &design).is_err());
        assert!(check_defaults(&file(8.0e-11, 1.0e-3), &design).is_err());
        let missing: BTreeMap<String, f64> = [("cc".to_string(), 8.0e-11)].into_iter().collect();
        assert!(check_defaults(&missing, &design).is_err());
        assert!(check_defaults(&file(8.0e-11, -1.0e-3), &[("cc", f64::NAN)]).is_err());
    }
}
