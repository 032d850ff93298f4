//! Eq. 4 (f = a t^b + f0) and Eq. 5 (R_D) of "Measurement Results of Substrate Bias
//! Dependency on Negative Bias Temperature Instability Degradation in a 65 nm Process"

use std::path::Path;

use anyhow::{Result, bail, ensure};
use nalgebra::{DMatrix, DVector};

use super::lm::{self, Options};
use super::table;

/// f = a t^b + f0, in the units of the data
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Eq4 {
    pub a: f64,
    pub b: f64,
    pub f0: f64,
}

impl Eq4 {
    pub fn frequency(&self, t_s: f64) -> f64 {
        self.a * t_s.powf(self.b) + self.f0
    }
}

/// Eq. 5 degradation rate in percent
pub fn rd_pct(f0: f64, f: f64) -> Result<f64> {
    ensure!(
        f0.is_finite() && f0 > 0.0,
        "fresh frequency must be positive and finite, got {f0}"
    );
    ensure!(
        f.is_finite() && f > 0.0,
        "frequency must be positive and finite, got {f}"
    );
    Ok((f0 - f) / f0 * 100.0)
}

/// Only a and b are fitted when f0 is held
pub fn fit_eq4(t_s: &[f64], f: &[f64], f0_held: Option<f64>) -> Result<Eq4> {
    ensure!(
        t_s.len() == f.len(),
        "{} stress times against {} frequencies",
        t_s.len(),
        f.len()
    );
    let needed = if f0_held.is_some() { 3 } else { 4 };
    ensure!(
        t_s.len() >= needed,
        "Eq. 4 needs at least {needed} points here, got {}",
        t_s.len()
    );
    for (i, (&t, &value)) in t_s.iter().zip(f).enumerate() {
        ensure!(
            t.is_finite() && t > 0.0,
            "stress time {i} must be positive and finite, got {t}"
        );
        ensure!(value.is_finite(), "frequency {i} is {value}");
    }
    if let Some(f0) = f0_held {
        ensure!(f0.is_finite(), "held fresh frequency is {f0}");
    }
    let mut distinct = t_s.to_vec();
    distinct.sort_by(f64::total_cmp);
    distinct.dedup();
    ensure!(
        distinct.len() >= 2,
        "stress times must hold at least two distinct values"
    );

    // A flat curve is refused, because b is undefined and the start value would
    // pass for a fit.
    let reference = f0_held.unwrap_or(f[0]);
    ensure!(
        f.iter().any(|&value| value != reference),
        "frequencies do not change with stress time, so b of Eq. 4 is undefined"
    );

    let options = Options::default();
    match f0_held {
        Some(f0) => {
            let (a, b) = log_line(t_s, f, f0);
            let residual = |p: &DVector<f64>| {
                DVector::from_iterator(
                    t_s.len(),
                    t_s.iter().zip(f).map(|(t, f)| p[0] * t.powf(p[1]) + f0 - f),
                )
            };
            let jacobian = |p: &DVector<f64>| {
                DMatrix::from_fn(t_s.len(), 2, |i, j| {
                    let power = t_s[i].powf(p[1]);
                    if j == 0 {
                        power
                    } else {
                        p[0] * power * t_s[i].ln()
                    }
                })
            };
            let fit = lm::minimize_with_jacobian(
                residual,
                jacobian,
                DVector::from_vec(vec![a, b]),
                &options,
            )?;
            Ok(Eq4 {
                a: fit.params[0],
                b: fit.params[1],
                f0,
            })
        }
        None => {
            let start = free_start(t_s, f);
            let residual = |p: &DVector<f64>| {
                DVector::from_iterator(
                    t_s.len(),
                    t_s.iter()
                        .zip(f)
                        .map(|(t, f)| p[0] * t.powf(p[1]) + p[2] - f),
                )
            };
            let jacobian = |p: &DVector<f64>| {
                DMatrix::from_fn(t_s.len(), 3, |i, j| {
                    let power = t_s[i].powf(p[1]);
                    match j {
                        0 => power,
                        1 => p[0] * power * t_s[i].ln(),
                        _ => 1.0,
                    }
                })
            };
            let fit = lm::minimize_with_jacobian(
                residual,
                jacobian,
                DVector::from_vec(vec![start.a, start.b, start.f0]),
                &options,
            )?;
            let fitted = Eq4 {
                a: fit.params[0],
                b: fit.params[1],
                f0: fit.params[2],
            };
            if !(fitted.a.is_finite() && fitted.b.is_finite() && fitted.f0.is_finite()) {
                bail!("Eq. 4 fit diverged to {fitted:?}");
            }
            Ok(fitted)
        }
    }
}

/// Fresh frequency and aged points of ring_points.csv
pub fn ring_points(path: impl AsRef<Path>) -> Result<(f64, Vec<(f64, f64)>)> {
    let path = path.as_ref();
    let rows = table::read(path, &["stress_s", "frequency_hz"])?;
    let Some((fresh, aged)) = rows.split_first() else {
        bail!("{} holds no points", path.display());
    };
    ensure!(
        fresh[0] == 0.0,
        "{}: the first point must be the fresh ring at stress 0, got stress {} s",
        path.display(),
        fresh[0]
    );
    if let Some(row) = aged.iter().find(|row| row[0] <= 0.0) {
        bail!(
            "{}: stress {} s after the fresh point",
            path.display(),
            row[0]
        );
    }
    Ok((fresh[1], aged.iter().map(|row| (row[0], row[1])).collect()))
}

/// Start for a and b, a line through log|f0 - f| against log t
///
/// Points on the wrong side of f0 are left out.
fn log_line(t_s: &[f64], f: &[f64], f0: f64) -> (f64, f64) {
    let falling = f.iter().map(|f| f0 - f).sum::<f64>() >= 0.0;
    let sign = if falling { 1.0 } else { -1.0 };
    let points: Vec<(f64, f64)> = t_s
        .iter()
        .zip(f)
        .filter(|&(_, f)| sign * (f0 - f) > 0.0)
        .map(|(t, f)| (t.ln(), (sign * (f0 - f)).ln()))
        .collect();

    let n = points.len() as f64;
    let mean_x = points.iter().map(|p| p.0).sum::<f64>() / n;
    let mean_y = points.iter().map(|p| p.1).sum::<f64>() / n;
    let sxx: f64 = points.iter().map(|p| (p.0 - mean_x).powi(2)).sum();
    let sxy: f64 = points.iter().map(|p| (p.0 - mean_x) * (p.1 - mean_y)).sum();
    if points.len() < 2 || sxx == 0.0 {
        return (0.0, 1.0 / 6.0);
    }
    let b = sxy / sxx;
    let a = -sign * (mean_y - b * mean_x).exp();
    (a, b)
}

/// Free-fit start, f0 tried at several margins beyond the earliest point
fn free_start(t_s: &[f64], f: &[f64]) -> Eq4 {
    let mut order: Vec<usize> = (0..t_s.len()).collect();
    order.sort_by(|&i, &j| t_s[i].total_cmp(&t_s[j]));
    let first = f[order[0]];
    let last = f[order[order.len() - 1]];
    let span = (last - first)
        .abs()
        .max(first.abs() * 1e-9)
        .max(f64::MIN_POSITIVE);
    let away = if last <= first { 1.0 } else { -1.0 };

    let mut best: Option<(f64, Eq4)> = None;
    for share in [0.01, 0.03, 0.1, 0.2, 0.3, 0.5, 1.0, 2.0] {
        let f0 = first + away * share * span;
        let (a, b) = log_line(t_s, f, f0);
        let candidate = Eq4 { a, b, f0 };
        let cost: f64 = t_s
            .iter()
            .zip(f)
            .map(|(&t, &f)| (candidate.frequency(t) - f).powi(2))
            .sum();
        if cost.is_finite() && best.as_ref().is_none_or(|(lowest, _)| cost < *lowest) {
            best = Some((cost, candidate));
        }
    }
    best.map(|(_, start)| start).unwrap_or(Eq4 {
        a: 0.0,
        b: 1.0 / 6.0,
        f0: first,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const F0_MHZ: f64 = 2415.0;
    const B: f64 = 0.1667;
    const TIMES: [f64; 9] = [1.0, 3.0, 10.0, 30.0, 100.0, 300.0, 1000.0, 3000.0, 10000.0];

    // a puts R_D at 1,000 s at 0.711%, the zero-bias value of Table II of the paper
    fn a_mhz() -> f64 {
        -0.00711 * F0_MHZ / 1000_f64.powf(B)
    }

    fn ring_data() -> Vec<f64> {
        TIMES.iter().map(|t| a_mhz() * t.powf(B) + F0_MHZ).collect()
    }

    #[test]
    fn synthetic_ring_has_table_ii_rate() {
        let f = ring_data();
        let rate = rd_pct(F0_MHZ, f[6]).unwrap();
        assert!((rate - 0.711).abs() < 1e-9, "{rate}");
    }

    #[test]
    fn recovers_b_with_f0_held() {
        let fit = fit_eq4(&TIMES, &ring_data(), Some(F0_MHZ)).unwrap();
        assert!((fit.b - B).abs() < 1e-4, "{fit:?}");
        assert!((fit.a / a_mhz() - 1.0).abs() < 1e-4, "{fit:?}");
        assert_eq!(fit.f0, F0_MHZ);
    }

    #[test]
    fn recovers_b_with_f0_free() {
        let fit = fit_eq4(&TIMES, &ring_data(), None).unwrap();
        assert!((fit.b - B).abs() < 1e-4, "{fit:?}");
        assert!((fit.f0 - F0_MHZ).abs() < 1e-3, "{fit:?}");
        assert!((fit.a / a_mhz() - 1.0).abs() < 1e-3, "{fit:?}");
    }

    #[test]
    fn free_fit_does_not_depend_on_point_order() {
        let f = ring_data();
        let times: Vec<f64> = TIMES.iter().rev().copied().collect();
        let values: Vec<f64> = f.iter().rev().copied().collect();
        let fit = fit_eq4(&times, &values, None).unwrap();
        assert!((fit.b - B).abs() < 1e-4, "{fit:?}");
    }

    #[test]
    fn bad_input_is_refused() {
        let f = ring_data();
        assert!(fit_eq4(&TIMES[..2], &f[..2], Some(F0_MHZ)).is_err());
        assert!(fit_eq4(&TIMES[..3], &f[..3], None).is_err());
        assert!(fit_eq4(&TIMES[..3], &f[..3], Some(F0_MHZ)).is_ok());
        assert!(fit_eq4(&TIMES[..4], &f[..4], None).is_ok());
        assert!(fit_eq4(&TIMES, &f[..8], Some(F0_MHZ)).is_err());

        let mut nan = f.clone();
        nan[4] = f64::NAN;
        assert!(fit_eq4(&TIMES, &nan, Some(F0_MHZ)).is_err());
        assert!(fit_eq4(&TIMES, &nan, None).is_err());
        assert!(fit_eq4(&TIMES, &f, Some(f64::NAN)).is_err());

        let mut times = TIMES;
        times[0] = 0.0;
        assert!(fit_eq4(&times, &f, None).is_err());
        times[0] = f64::NAN;
        assert!(fit_eq4(&times, &f, None).is_err());

        let flat = [F0_MHZ; 9];
        assert!(fit_eq4(&TIMES, &flat, Some(F0_MHZ)).is_err());
        assert!(fit_eq4(&TIMES, &flat, None).is_err());
    }

    #[test]
    fn rate_checks_its_inputs() {
        assert!((rd_pct(2000.0, 1990.0).unwrap() - 0.5).abs() < 1e-12);
        assert!(rd_pct(f64::NAN, 1990.0).is_err());
        assert!(rd_pct(2000.0, f64::INFINITY).is_err());
        assert!(rd_pct(0.0, 1990.0).is_err());
        assert!(rd_pct(2000.0, -1.0).is_err());
    }
}
