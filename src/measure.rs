//! Figures that the high-pass benches take from the waveforms ngspice writes with `wrdata`: the gain of a
//! sine, its harmonic distortion, and the peak error of the ECG triangles. ngspice steps its time unevenly,
//! so a waveform is resampled by linear interpolation onto whole periods of the input before any sum.

use crate::error::{Error, Result};
use std::f64::consts::PI;
use std::path::Path;

/// Whole periods at the end of a run that the sine and THD figures take.
pub const PERIODS: usize = 4;

/// Samples a period after resampling.
pub const POINTS: usize = 512;

/// Harmonics that the THD sums, the fundamental included.
pub const HARMONICS: usize = 10;

/// How far the sine's frequency may lie from the fc that its deck measured.
pub const FREQUENCY_TOLERANCE: f64 = 1e-3;

/// A waveform on one time base: `signals[k][n]` is vector k at `time[n]`.
#[derive(Debug, Clone, PartialEq)]
pub struct Wave {
    pub time: Vec<f64>,
    pub signals: Vec<Vec<f64>>,
}

/// Reads what `wrdata FILE v(a) v(b) ...` writes: a line a time point, with a time and a value for each vector.
pub fn parse(file: &str, text: &str, vectors: usize) -> Result<Wave> {
    let mut time = Vec::new();
    let mut signals = vec![Vec::new(); vectors];
    for (i, line) in text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty()) {
        let at = |m: String| Error::new(format!("{file}:{}", i + 1), m);
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|w| w.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<Vec<f64>>>()
            .ok_or_else(|| at(format!("'{}' is not a line of numbers", line.trim())))?;
        if values.len() != 2 * vectors {
            return Err(at(format!("{} numbers, where {vectors} vectors need {}", values.len(), 2 * vectors)));
        }
        let t = values[0];
        if values.chunks(2).any(|pair| pair[0] != t) {
            return Err(at("the vectors are not on one time base".into()));
        }
        if time.last().is_some_and(|&last| t <= last) {
            return Err(at(format!("time {t:e} does not rise")));
        }
        time.push(t);
        for (k, pair) in values.chunks(2).enumerate() {
            signals[k].push(pair[1]);
        }
    }
    if time.len() < 2 {
        return Err(Error::new(file, "the waveform holds fewer than two points"));
    }
    Ok(Wave { time, signals })
}

pub fn read(path: &Path, vectors: usize) -> Result<Wave> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| Error::new(&file, format!("can't read: {e}")))?;
    parse(&file, &text, vectors)
}

/// The value of a `name = number` line, as ngspice's `print` writes it (a plot name may come first).
pub fn printed(file: &str, text: &str, name: &str) -> Result<f64> {
    let found = text.lines().find_map(|line| {
        let (left, right) = line.split_once('=')?;
        let key = left.trim();
        (key == name || key.ends_with(&format!(".{name}"))).then(|| right.trim().parse::<f64>().ok().filter(|v| v.is_finite()))
    });
    match found {
        Some(Some(v)) => Ok(v),
        Some(None) => Err(Error::new(file, format!("{name} is not a number"))),
        None => Err(Error::new(file, format!("no {name} is printed"))),
    }
}

fn interpolate(time: &[f64], values: &[f64], t: f64) -> f64 {
    let upper = time.partition_point(|&x| x < t).clamp(1, time.len() - 1);
    let (t0, t1) = (time[upper - 1], time[upper]);
    let w = if t1 > t0 { (t - t0) / (t1 - t0) } else { 0.0 };
    values[upper - 1] + w * (values[upper] - values[upper - 1])
}

/// The frequency of a sine from its last rising zero crossings, found about its mean over the last half of
/// the run. It needs `periods` + 1 crossings.
pub fn frequency(time: &[f64], values: &[f64], periods: usize) -> Result<f64> {
    let half = time.len() / 2;
    let mean = values[half..].iter().sum::<f64>() / (values.len() - half) as f64;
    let mut crossings = Vec::new();
    for n in 1..time.len() {
        let (a, b) = (values[n - 1] - mean, values[n] - mean);
        if a < 0.0 && b >= 0.0 {
            crossings.push(time[n - 1] + (time[n] - time[n - 1]) * (-a) / (b - a));
        }
    }
    if crossings.len() < periods + 1 {
        return Err(Error::new("", format!("{} rising crossings, where {} whole periods need {}", crossings.len(), periods, periods + 1)));
    }
    let last = &crossings[crossings.len() - periods - 1..];
    Ok(periods as f64 / (last[periods] - last[0]))
}

/// The last `periods` whole periods of `frequency` before the end of the run, resampled to `POINTS` a period.
pub fn window(time: &[f64], values: &[f64], frequency: f64, periods: usize) -> Result<Vec<f64>> {
    let end = time[time.len() - 1];
    let start = end - periods as f64 / frequency;
    if !(frequency > 0.0) || start < time[0] {
        return Err(Error::new("", format!("the run is shorter than {periods} periods of {frequency} Hz")));
    }
    let n = periods * POINTS;
    Ok((0..n).map(|i| interpolate(time, values, start + (i as f64 + 0.5) / n as f64 * (end - start))).collect())
}

/// Amplitude of harmonic `k` of a window of whole periods.
pub fn harmonic(window: &[f64], periods: usize, k: usize) -> f64 {
    let n = window.len() as f64;
    let mean = window.iter().sum::<f64>() / n;
    let (mut re, mut im) = (0.0, 0.0);
    for (i, v) in window.iter().enumerate() {
        let phase = 2.0 * PI * (k * periods) as f64 * (i as f64 + 0.5) / n;
        re += (v - mean) * phase.cos();
        im += (v - mean) * phase.sin();
    }
    2.0 * re.hypot(im) / n
}

/// Output over input amplitude of a sine over the last whole periods, at the input's own frequency, which
/// must be `expected` (the fc that the deck measured) within `FREQUENCY_TOLERANCE`.
pub fn sine_gain(wave: &Wave, expected: f64) -> Result<(f64, f64)> {
    let (input, output) = (&wave.signals[0], &wave.signals[1]);
    let f = frequency(&wave.time, input, PERIODS)?;
    if !((f / expected - 1.0).abs() <= FREQUENCY_TOLERANCE) {
        return Err(Error::new("", format!("the sine is at {f:.6} Hz, not at the measured fc of {expected:.6} Hz")));
    }
    let a_in = harmonic(&window(&wave.time, input, f, PERIODS)?, PERIODS, 1);
    let a_out = harmonic(&window(&wave.time, output, f, PERIODS)?, PERIODS, 1);
    if !(a_in > 0.0) {
        return Err(Error::new("", "the input holds no sine"));
    }
    Ok((a_out / a_in, f))
}

/// Total harmonic distortion of the output in percent, over the last whole periods of the input's frequency.
pub fn thd_pct(wave: &Wave) -> Result<(f64, f64)> {
    let f = frequency(&wave.time, &wave.signals[0], PERIODS)?;
    let w = window(&wave.time, &wave.signals[1], f, PERIODS)?;
    let fundamental = harmonic(&w, PERIODS, 1);
    if !(fundamental > 0.0) {
        return Err(Error::new("", "the output holds no fundamental"));
    }
    let rest: f64 = (2..=HARMONICS).map(|k| harmonic(&w, PERIODS, k).powi(2)).sum();
    Ok((100.0 * rest.sqrt() / fundamental, f))
}

/// One triangle of the input and what the output made of it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Peak {
    /// input peak, V
    pub input: f64,
    /// output peak over its baseline just before the triangle, V
    pub output: f64,
    /// time of the triangle's start, s
    pub start: f64,
}

impl Peak {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.output - self.input) / self.input
    }
}

/// The triangles of the input: runs of samples above a millionth of the largest input. The baseline is the
/// output at the last sample before the run, so the threshold must sit far below the smallest triangle's
/// first step; a thousandth of a 6.4 mV peak would already be 1.6 % up a 0.4 mV triangle.
pub fn triangles(wave: &Wave) -> Result<Vec<Peak>> {
    let (input, output) = (&wave.signals[0], &wave.signals[1]);
    let top = input.iter().copied().fold(0.0, f64::max);
    if !(top > 0.0) {
        return Err(Error::new("", "the input holds no triangle"));
    }
    let threshold = top * 1e-6;
    let mut peaks = Vec::new();
    let mut n = 1;
    while n < input.len() {
        if input[n] > threshold && input[n - 1] <= threshold {
            let start = n;
            while n < input.len() && input[n] > threshold {
                n += 1;
            }
            if n == input.len() {
                return Err(Error::new("", "the run ends inside a triangle"));
            }
            let baseline = output[start - 1];
            let input_peak = input[start..n].iter().copied().fold(f64::MIN, f64::max);
            let output_peak = output[start..n].iter().copied().fold(f64::MIN, f64::max) - baseline;
            peaks.push(Peak { input: input_peak, output: output_peak, start: wave.time[start - 1] });
        }
        n += 1;
    }
    Ok(peaks)
}

/// The last triangle of each of the two amplitudes of the input, the smaller first. Anything but two
/// amplitudes, each seen at least twice so that the last one is settled, is refused.
pub fn last_two(peaks: &[Peak]) -> Result<[Peak; 2]> {
    let mut amplitudes: Vec<f64> = Vec::new();
    for p in peaks {
        if !amplitudes.iter().any(|a| (p.input / a - 1.0).abs() < 0.01) {
            amplitudes.push(p.input);
        }
    }
    if amplitudes.len() != 2 {
        return Err(Error::new("", format!("{} triangle amplitudes, where the bench needs two", amplitudes.len())));
    }
    amplitudes.sort_by(f64::total_cmp);
    let pick = |a: f64| -> Result<Peak> {
        let same: Vec<&Peak> = peaks.iter().filter(|p| (p.input / a - 1.0).abs() < 0.01).collect();
        if same.len() < 2 {
            return Err(Error::new("", format!("the {:.3} mV triangle comes once, so none is settled", a * 1e3)));
        }
        Ok(*same[same.len() - 1])
    };
    Ok([pick(amplitudes[0])?, pick(amplitudes[1])?])
}

/// The larger of two peak errors in magnitude, in percent.
pub fn worse(a: f64, b: f64) -> f64 {
    a.abs().max(b.abs())
}

/// First-order high-pass of corner `fc` driven by a ramp that rises for `rise` seconds: the peak over
/// the input's peak, less one, in percent.
pub fn ramp_error_pct(fc: f64, rise: f64) -> f64 {
    let tau = 1.0 / (2.0 * PI * fc);
    100.0 * (tau / rise * (1.0 - (-rise / tau).exp()) - 1.0)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A cosine input of `amplitude` at `f`, so that it rises through its mean at 0.75 of each period, and an
    /// output of half its amplitude on a DC level with a second harmonic, on an uneven time base.
    fn sine(f: f64, amplitude: f64, second: f64, periods: f64) -> Wave {
        let mut time = Vec::new();
        let mut t = 0.0;
        let mut n = 0;
        while t <= periods / f {
            time.push(t);
            t += (0.5 + 0.5 * ((n * 7919) % 13) as f64 / 13.0) / f / 300.0;
            n += 1;
        }
        let input: Vec<f64> = time.iter().map(|t| amplitude * (2.0 * PI * f * t).cos()).collect();
        let output: Vec<f64> = time
            .iter()
            .map(|t| 0.56 + 0.5 * amplitude * (2.0 * PI * f * t + 0.3).sin() + second * (4.0 * PI * f * t).cos())
            .collect();
        Wave { time, signals: vec![input, output] }
    }

    #[test]
    fn gain_and_distortion_of_a_known_sine() {
        let wave = sine(0.84, 1e-3, 1e-6, 12.0);
        let (gain, f) = sine_gain(&wave, 0.84).unwrap();
        assert!((gain - 0.5).abs() < 1e-4 && (f - 0.84).abs() < 1e-5, "{gain} {f}");
        let (thd, _) = thd_pct(&wave).unwrap();
        assert!((thd - 0.2).abs() < 2e-3, "{thd}");
    }

    #[test]
    fn sine_at_another_frequency_refused() {
        let wave = sine(0.84, 1e-3, 0.0, 12.0);
        assert!(sine_gain(&wave, 0.84 * (1.0 + 0.99 * FREQUENCY_TOLERANCE)).is_ok());
        assert!(sine_gain(&wave, 0.84 * (1.0 + 1.01 * FREQUENCY_TOLERANCE)).is_err());
        assert!(sine_gain(&wave, 0.84 * (1.0 - 1.01 * FREQUENCY_TOLERANCE)).is_err());
    }

    #[test]
    fn too_short_a_run_refused() {
        // four whole periods need five rising crossings: 4.8 periods hold five, 4.7 only four
        assert!(thd_pct(&sine(50.0, 5e-3, 0.0, 4.8)).is_ok());
        assert!(thd_pct(&sine(50.0, 5e-3, 0.0, 4.7)).is_err());
        let flat = Wave { time: vec![0.0, 1.0, 2.0], signals: vec![vec![0.0; 3], vec![0.5; 3]] };
        assert!(thd_pct(&flat).is_err());
    }

    #[test]
    fn wrdata_read() {
        let good = " 0.0 1e-3 0.0 0.55\n 1e-3 2e-3 1e-3 0.56\n";
        let w = parse("w", good, 2).unwrap();
        assert_eq!(w.time, vec![0.0, 1e-3]);
        assert_eq!(w.signals[1], vec![0.55, 0.56]);
        for bad in [
            "",
            " 0.0 1e-3 0.0\n 1e-3 2e-3 1e-3 0.56\n",
            " 0.0 1e-3 0.0 0.55\n 1e-3 2e-3 2e-3 0.56\n",
            " 0.0 1e-3 0.0 0.55\n 0.0 2e-3 0.0 0.56\n",
            " 0.0 1e-3 0.0 nan\n 1e-3 2e-3 1e-3 0.56\n",
            " 0.0 1e-3 0.0 x\n 1e-3 2e-3 1e-3 0.56\n",
            " 0.0 1e-3 0.0 0.55\n",
        ] {
            assert!(parse("w", bad, 2).is_err(), "read: {bad:?}");
        }
        assert!(read(Path::new("/nonexistent/wave.txt"), 2).is_err());
    }

    #[test]
    fn printed_values_read() {
        assert_eq!(printed("f", "ac1.fc_hz = 8.431984e-01\n", "fc_hz").unwrap(), 0.8431984);
        assert_eq!(printed("f", "fc_hz = 1.5\n", "fc_hz").unwrap(), 1.5);
        assert!(printed("f", "fc_hz = abc\n", "fc_hz").is_err());
        assert!(printed("f", "gain = 1\n", "fc_hz").is_err());
    }

    /// Triangles of 0.4 and 6.4 mV in turn, one a second for `count` pairs, through a made-up output that
    /// loses `small` and `large` of each peak over a level of 0.56 V.
    fn ecg(small: f64, large: f64, count: usize) -> Wave {
        let mut time = Vec::new();
        let (mut input, mut output) = (Vec::new(), Vec::new());
        for i in 0..count * 2000 {
            let t = i as f64 * 1e-3;
            let phase = t % 2.0;
            let (a, loss) = if phase < 1.0 { (0.4e-3, small) } else { (6.4e-3, large) };
            let local = phase % 1.0 - 0.5;
            let v = if (0.0..0.002).contains(&local) {
                a * local / 0.002
            } else if (0.002..0.015).contains(&local) {
                a * (0.015 - local) / 0.013
            } else {
                0.0
            };
            time.push(t);
            input.push(v);
            output.push(0.56 + v * (1.0 - loss));
        }
        Wave { time, signals: vec![input, output] }
    }

    #[test]
    fn ecg_errors_either_order() {
        let [a, b] = last_two(&triangles(&ecg(0.01, 0.03, 3)).unwrap()).unwrap();
        assert!((a.input - 0.4e-3).abs() < 1e-9 && (b.input - 6.4e-3).abs() < 1e-9);
        assert!((a.error_pct() + 1.0).abs() < 1e-6 && (b.error_pct() + 3.0).abs() < 1e-6);
        assert_eq!(worse(a.error_pct(), b.error_pct()), worse(b.error_pct(), a.error_pct()));
        assert!((worse(a.error_pct(), b.error_pct()) - 3.0).abs() < 1e-6);
        let [c, d] = last_two(&triangles(&ecg(0.03, 0.01, 3)).unwrap()).unwrap();
        assert!((worse(c.error_pct(), d.error_pct()) - 3.0).abs() < 1e-6);
        assert!((worse(-5.01, 4.0) - 5.01).abs() < 1e-12);
    }

    /// A small triangle sampled finely on its rise, as ngspice steps after a breakpoint: the baseline is
    /// the output before the rise, so the error is the output's own.
    #[test]
    fn small_triangle_baseline_before_its_rise() {
        let mut wave = ecg(0.006, 0.006, 3);
        let time = &mut wave.time;
        let (input, output) = wave.signals.split_at_mut(1);
        let (input, output) = (&mut input[0], &mut output[0]);
        let mut extra = Vec::new();
        for (i, t) in time.iter().enumerate() {
            if (t - 4.5).abs() < 1e-9 {
                for step in [1e-5, 3e-5, 7e-5] {
                    let v = 0.4e-3 * step / 0.002;
                    extra.push((i + 1, t + step, v, 0.56 + v * (1.0 - 0.006)));
                }
            }
        }
        for (at, t, v, o) in extra.into_iter().rev() {
            time.insert(at, t);
            input.insert(at, v);
            output.insert(at, o);
        }
        let [small, large] = last_two(&triangles(&wave).unwrap()).unwrap();
        assert!((small.error_pct() + 0.6).abs() < 1e-6 && (large.error_pct() + 0.6).abs() < 1e-6, "{small:?} {large:?}");
    }

    #[test]
    fn ecg_needs_two_settled_amplitudes() {
        assert!(last_two(&triangles(&ecg(0.01, 0.01, 1)).unwrap()).is_err());
        let one = Wave { time: vec![0.0, 0.001, 0.002, 0.003], signals: vec![vec![0.0, 1e-3, 0.0, 0.0], vec![0.5; 4]] };
        assert!(last_two(&triangles(&one).unwrap()).is_err());
        let open = Wave { time: vec![0.0, 0.001, 0.002], signals: vec![vec![0.0, 1e-3, 2e-3], vec![0.5; 3]] };
        assert!(triangles(&open).is_err());
        let none = Wave { time: vec![0.0, 1.0], signals: vec![vec![0.0, 0.0], vec![0.5, 0.5]] };
        assert!(triangles(&none).is_err());
    }

    #[test]
    fn ramp_error_by_hand() {
        // tau = 1/(2 pi 0.8432) = 188.75 ms, rise 2 ms: tau/rise (1 - exp(-rise/tau)) - 1 = -0.527 %
        assert!((ramp_error_pct(0.8432, 2e-3) + 0.527).abs() < 0.001, "{}", ramp_error_pct(0.8432, 2e-3));
    }
}
