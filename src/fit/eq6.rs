//! Eq. 6 (R_D = k exp(l Vbs) + m) and Tables II and III of "Measurement Results of
//! Substrate Bias Dependency on Negative Bias Temperature Instability Degradation in
//! a 65 nm Process"

use std::path::Path;

use anyhow::{Context, Result, bail, ensure};
use nalgebra::{DMatrix, DVector};

use super::lm::{self, Options};
use super::table;

/// Table II, -0.70 V to +0.30 V
pub const TABLE_II_POINTS: usize = 19;

/// k and m in percent, l in 1/V, forward bias positive
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Eq6 {
    pub k: f64,
    pub l: f64,
    pub m: f64,
}

impl Eq6 {
    pub fn rd_pct(&self, vbs_v: f64) -> f64 {
        self.k * (self.l * vbs_v).exp() + self.m
    }
}

pub fn fit_eq6(vbs: &[f64], rd_pct: &[f64]) -> Result<Eq6> {
    ensure!(
        vbs.len() == rd_pct.len(),
        "{} body biases against {} degradation rates",
        vbs.len(),
        rd_pct.len()
    );
    ensure!(
        vbs.len() >= 4,
        "Eq. 6 needs at least 4 points here, got {}",
        vbs.len()
    );
    for (i, (&v, &rate)) in vbs.iter().zip(rd_pct).enumerate() {
        ensure!(v.is_finite(), "body bias {i} is {v}");
        ensure!(rate.is_finite(), "degradation rate {i} is {rate}");
    }
    let mut distinct = vbs.to_vec();
    distinct.sort_by(f64::total_cmp);
    distinct.dedup();
    ensure!(
        distinct.len() >= 3,
        "body biases must hold at least three distinct values, got {}",
        distinct.len()
    );
    ensure!(
        rd_pct.iter().any(|&rate| rate != rd_pct[0]),
        "degradation rates do not change with body bias, so l of Eq. 6 is undefined"
    );

    let start = start(vbs, rd_pct)
        .context("no start for Eq. 6: every trial l left k and m undetermined")?;
    let residual = |p: &DVector<f64>| {
        DVector::from_iterator(
            vbs.len(),
            vbs.iter()
                .zip(rd_pct)
                .map(|(v, rate)| p[0] * (p[1] * v).exp() + p[2] - rate),
        )
    };
    let jacobian = |p: &DVector<f64>| {
        DMatrix::from_fn(vbs.len(), 3, |i, j| {
            let growth = (p[1] * vbs[i]).exp();
            match j {
                0 => growth,
                1 => p[0] * vbs[i] * growth,
                _ => 1.0,
            }
        })
    };
    let fit = lm::minimize_with_jacobian(
        residual,
        jacobian,
        DVector::from_vec(vec![start.k, start.l, start.m]),
        &Options::default(),
    )?;

    let fitted = Eq6 {
        k: fit.params[0],
        l: fit.params[1],
        m: fit.params[2],
    };
    if !(fitted.k.is_finite() && fitted.l.is_finite() && fitted.m.is_finite()) {
        bail!("Eq. 6 fit diverged to {fitted:?}");
    }
    Ok(fitted)
}

/// k and m are linear for a fixed l, so we scan l over four decades of each sign
/// and keep the line with the smallest residual.
fn start(vbs: &[f64], rd_pct: &[f64]) -> Option<Eq6> {
    let low = vbs.iter().copied().fold(f64::INFINITY, f64::min);
    let high = vbs.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let span = high - low;

    // Exponents are taken about the middle of the range to keep them small.
    let middle = 0.5 * (low + high);

    let mut best: Option<(f64, Eq6)> = None;
    for step in 0..=80 {
        let magnitude = 0.05 * 10_f64.powf(f64::from(step) / 20.0) / span;
        for l in [magnitude, -magnitude] {
            let growth: Vec<f64> = vbs.iter().map(|v| (l * (v - middle)).exp()).collect();
            let n = vbs.len() as f64;
            let sum_g: f64 = growth.iter().sum();
            let sum_gg: f64 = growth.iter().map(|g| g * g).sum();
            let sum_r: f64 = rd_pct.iter().sum();
            let sum_gr: f64 = growth.iter().zip(rd_pct).map(|(g, r)| g * r).sum();
            let determinant = n * sum_gg - sum_g * sum_g;
            if determinant.is_nan() || determinant <= 1e-12 * n * sum_gg {
                continue;
            }
            let k_middle = (n * sum_gr - sum_g * sum_r) / determinant;
            let m = (sum_gg * sum_r - sum_g * sum_gr) / determinant;
            let cost: f64 = growth
                .iter()
                .zip(rd_pct)
                .map(|(g, r)| (k_middle * g + m - r).powi(2))
                .sum();
            let candidate = Eq6 {
                k: k_middle * (-l * middle).exp(),
                l,
                m,
            };
            let usable = cost.is_finite() && candidate.k.is_finite() && candidate.m.is_finite();
            if usable && best.as_ref().is_none_or(|(lowest, _)| cost < *lowest) {
                best = Some((cost, candidate));
            }
        }
    }
    best.map(|(_, start)| start)
}

/// Table II fixture as (Vbs in V, R_D in %)
pub fn table_ii(path: impl AsRef<Path>) -> Result<Vec<(f64, f64)>> {
    let path = path.as_ref();
    let rows = table::read(path, &["vbs_v", "rd_pct"])?;
    ensure!(
        rows.len() == TABLE_II_POINTS,
        "{} holds {} points, but Table II of the paper has {TABLE_II_POINTS}",
        path.display(),
        rows.len()
    );
    Ok(rows.into_iter().map(|row| (row[0], row[1])).collect())
}

/// The paper's own k, l and m (Table III fixture)
pub fn table_iii(path: impl AsRef<Path>) -> Result<Eq6> {
    let path = path.as_ref();
    let rows = table::read(path, &["k", "l", "m"])?;
    let [row] = rows.as_slice() else {
        bail!(
            "{} holds {} rows of k, l and m, expected one",
            path.display(),
            rows.len()
        );
    };
    Ok(Eq6 {
        k: row[0],
        l: row[1],
        m: row[2],
    })
}

#[cfg(test)]
mod tests {
    use std::fs;
    use std::path::PathBuf;

    use super::*;

    const TABLE_III: Eq6 = Eq6 {
        k: 0.00976,
        l: 14.8,
        m: 0.778,
    };
    const FORWARD_V: [f64; 7] = [0.0, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30];

    fn fixture(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/fixtures")
            .join(name)
    }

    fn scratch() -> PathBuf {
        let dir = std::env::temp_dir().join(format!("pufade-eq6-{}", std::process::id()));
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn assert_recovers(truth: Eq6, vbs: &[f64]) {
        let rates: Vec<f64> = vbs.iter().map(|&v| truth.rd_pct(v)).collect();
        let fit = fit_eq6(vbs, &rates).unwrap();
        for (name, got, want) in [
            ("k", fit.k, truth.k),
            ("l", fit.l, truth.l),
            ("m", fit.m, truth.m),
        ] {
            assert!(
                (got / want - 1.0).abs() < 1e-6,
                "{name}: {got} against {want} ({fit:?})"
            );
        }
    }

    #[test]
    fn recovers_table_iii_from_its_own_curve() {
        assert_recovers(TABLE_III, &FORWARD_V);
    }

    #[test]
    fn recovers_a_falling_curve_off_zero() {
        let vbs: Vec<f64> = (0..9).map(|i| 1.0 + 0.25 * f64::from(i)).collect();
        assert_recovers(
            Eq6 {
                k: 40.0,
                l: -2.5,
                m: -0.3,
            },
            &vbs,
        );
    }

    #[test]
    fn bad_input_is_refused() {
        let rates: Vec<f64> = FORWARD_V.iter().map(|&v| TABLE_III.rd_pct(v)).collect();
        assert!(fit_eq6(&FORWARD_V[..3], &rates[..3]).is_err());
        assert!(fit_eq6(&FORWARD_V, &rates[..6]).is_err());

        let mut nan = rates.clone();
        nan[2] = f64::NAN;
        assert!(fit_eq6(&FORWARD_V, &nan).is_err());
        let mut biases = FORWARD_V;
        biases[4] = f64::INFINITY;
        assert!(fit_eq6(&biases, &rates).is_err());

        let two_biases = [0.0, 0.0, 0.3, 0.3];
        assert!(fit_eq6(&two_biases, &rates[..4]).is_err());
        assert!(fit_eq6(&FORWARD_V, &[0.711; 7]).is_err());
    }

    #[test]
    fn committed_fixtures_read_back() {
        let points = table_ii(fixture("table_ii.csv")).unwrap();
        assert_eq!(points.len(), TABLE_II_POINTS);
        assert_eq!(points[0], (-0.70, 0.826));
        assert_eq!(points[12], (0.0, 0.711));
        assert_eq!(points[18], (0.30, 1.602));
        assert_eq!(points.iter().filter(|(v, _)| *v >= 0.0).count(), 7);
        assert_eq!(table_iii(fixture("table_iii.csv")).unwrap(), TABLE_III);
    }

    #[test]
    fn garbled_line_is_named_with_its_file() {
        let dir = scratch();
        let text = fs::read_to_string(fixture("table_ii.csv")).unwrap();

        let garbled = text.replace("0.15,0.812", "0.15;0.812");
        let line = garbled
            .lines()
            .position(|line| line == "0.15;0.812")
            .unwrap()
            + 1;
        let path = dir.join("garbled.csv");
        fs::write(&path, garbled).unwrap();
        let error = format!("{:#}", table_ii(&path).unwrap_err());
        assert!(error.contains(&path.display().to_string()), "{error}");
        assert!(error.contains(&format!("line {line}")), "{error}");

        let short: String = text
            .lines()
            .filter(|line| !line.starts_with("0.30"))
            .map(|line| format!("{line}\n"))
            .collect();
        let path = dir.join("short.csv");
        fs::write(&path, short).unwrap();
        let error = format!("{:#}", table_ii(&path).unwrap_err());
        assert!(error.contains("18 points"), "{error}");

        let path = dir.join("two_rows.csv");
        fs::write(&path, "k,l,m\n0.00976,14.8,0.778\n0.01,15,0.8\n").unwrap();
        assert!(table_iii(&path).is_err());

        fs::remove_dir_all(dir).unwrap();
    }
}
