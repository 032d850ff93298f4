// Waveform measurements on ngspice vectors

use anyhow::{Result, bail};

/// Linear between points
pub fn rising_crossings(time: &[f64], v: &[f64], level: f64) -> Result<Vec<f64>> {
    if time.len() != v.len() {
        bail!("time has {} points and the waveform {}", time.len(), v.len());
    }
    if time.len() < 2 {
        bail!("a waveform of {} points has no crossings", time.len());
    }
    if let Some(bad) = time.iter().chain(v).position(|x| !x.is_finite()) {
        bail!("waveform holds a non-finite value at index {}", bad % time.len());
    }

    let mut crossings = Vec::new();
    for i in 1..time.len() {
        let (v0, v1) = (v[i - 1], v[i]);
        if v0 < level && v1 >= level {
            let share = (level - v0) / (v1 - v0);
            crossings.push(time[i - 1] + share * (time[i] - time[i - 1]));
        }
    }
    Ok(crossings)
}

/// Crossings `first` to `last` (1-based), the ones before `first` left as start-up
pub fn frequency(crossings: &[f64], first: usize, last: usize) -> Result<f64> {
    if first < 1 || last <= first {
        bail!("crossings {first} to {last} hold no period");
    }
    if crossings.len() < last {
        bail!("the ring crossed mid-rail {} times, fewer than the {last} needed", crossings.len());
    }
    let span = crossings[last - 1] - crossings[first - 1];
    if span <= 0.0 {
        bail!("crossings {first} to {last} span no time");
    }
    Ok((last - first) as f64 / span)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sine(frequency: f64, points_per_period: usize, periods: usize) -> (Vec<f64>, Vec<f64>) {
        let count = points_per_period * periods;
        let step = 1.0 / frequency / points_per_period as f64;
        let time: Vec<f64> = (0..=count).map(|i| i as f64 * step).collect();
        let v = time.iter().map(|t| 0.9 - 0.9 * (2.0 * std::f64::consts::PI * frequency * t).cos()).collect();
        (time, v)
    }

    #[test]
    fn frequency_of_a_sine() {
        let (time, v) = sine(2.4e9, 400, 32);
        let crossings = rising_crossings(&time, &v, 0.9).unwrap();
        assert_eq!(crossings.len(), 32);
        let f = frequency(&crossings, 10, 30).unwrap();
        assert!((f / 2.4e9 - 1.0).abs() < 1e-6, "{f}");
    }

    #[test]
    fn too_few_crossings_fail() {
        let (time, v) = sine(2.4e9, 100, 20);
        let crossings = rising_crossings(&time, &v, 0.9).unwrap();
        let error = frequency(&crossings, 10, 30).unwrap_err().to_string();
        assert!(error.contains("fewer than the 30"), "{error}");
    }

    #[test]
    fn garbled_waveforms_fail() {
        assert!(rising_crossings(&[0.0, 1.0], &[0.0], 0.5).is_err());
        assert!(rising_crossings(&[0.0, 1.0], &[0.0, f64::NAN], 0.5).is_err());
        assert!(rising_crossings(&[0.0], &[0.0], 0.5).is_err());
    }

    #[test]
    fn crossing_is_interpolated() {
        let crossings = rising_crossings(&[0.0, 1.0, 2.0], &[0.0, 0.4, 1.2], 0.8).unwrap();
        assert_eq!(crossings, vec![1.5]);
    }
}
