// Eq. 6 refit to the forward points of Table II of "Measurement Results of Substrate
// Bias Dependency on Negative Bias Temperature Instability Degradation in a 65 nm Process"

use std::fmt::Write;

use anyhow::{Context, Result};

use crate::fit::{Eq6, fit_eq6};

/// Significant digits of k, l and m
pub const DIGITS: usize = 6;

#[derive(Debug, Clone, PartialEq)]
pub struct Refit {
    /// Vbs >= 0, as (Vbs in V, R_D in %)
    pub used: Vec<(f64, f64)>,
    /// Reverse bias, where Eq. 6 does not hold (Section III.B of the paper)
    pub left_out: Vec<(f64, f64)>,
    pub fit: Eq6,
}

/// Forward points only, rounded to DIGITS
pub fn refit(table_ii: &[(f64, f64)]) -> Result<Refit> {
    let used: Vec<(f64, f64)> = table_ii
        .iter()
        .copied()
        .filter(|(vbs, _)| *vbs >= 0.0)
        .collect();
    let left_out: Vec<(f64, f64)> = table_ii
        .iter()
        .copied()
        .filter(|(vbs, _)| *vbs < 0.0)
        .collect();
    let (vbs, rd): (Vec<f64>, Vec<f64>) = used.iter().copied().unzip();
    let fit =
        fit_eq6(&vbs, &rd).context("cannot fit Eq. 6 to the forward-bias points of Table II")?;
    let fit = Eq6 {
        k: significant(fit.k),
        l: significant(fit.l),
        m: significant(fit.m),
    };
    Ok(Refit {
        used,
        left_out,
        fit,
    })
}

fn significant(value: f64) -> f64 {
    format!("{value:.*e}", DIGITS - 1).parse().unwrap_or(value)
}

impl Refit {
    /// `name = value` lines for sign-off
    pub fn lines(&self) -> Vec<String> {
        vec![
            format!("k = {}", self.fit.k),
            format!("l = {}", self.fit.l),
            format!("m = {}", self.fit.m),
            format!("points = {}", self.used.len()),
        ]
    }

    /// RMS of R_D - Eq. 6 over the points used, in percent
    pub fn rms_pct(&self, eq6: &Eq6) -> f64 {
        let sum: f64 = self
            .used
            .iter()
            .map(|&(vbs, rd)| (rd - eq6.rd_pct(vbs)).powi(2))
            .sum();
        (sum / self.used.len() as f64).sqrt()
    }

    /// Card comment above k, l and m
    pub fn card_comment(&self, commit: &str) -> String {
        format!(
            "Body-bias acceleration of Eq. 6, R_D = k exp(l Vbs) + m, with k (%), l (1/V) and\n\
             m (%) from our own refit to the {} points of Table II of the paper at Vbs >= 0.\n\
             The reverse-bias points are left out, because Section III.B of the paper says\n\
             Eq. 6 does not fit them. B(Vfwd) is in use at every body bias.\n\
             Refitted by `pufade eq6 --write-card` at commit {commit}",
            self.used.len()
        )
    }
}

/// Markdown section, refit beside Table III
pub fn eq6_report(refit: &Refit, table_iii: &Eq6) -> String {
    let mut text = String::new();
    let fit = &refit.fit;

    let _ = writeln!(text, "## Eq. 6 refit\n");
    let _ = writeln!(
        text,
        "We fit Eq. 6, R_D = k exp(l Vbs) + m, to the {} points of Table II at Vbs >= 0 by Levenberg-Marquardt. \
         The {} reverse-bias points are left out, because Eq. 6 does not fit the degradation rate under reverse \
         body bias (Section III.B of the paper).\n",
        refit.used.len(),
        refit.left_out.len()
    );

    let _ = writeln!(
        text,
        "| Vbs (V) | R_D, Table II (%) | R_D, refit (%) | Used |"
    );
    let _ = writeln!(text, "|---|---|---|---|");
    let mut points: Vec<(f64, f64, bool)> =
        refit.left_out.iter().map(|&(v, r)| (v, r, false)).collect();
    points.extend(refit.used.iter().map(|&(v, r)| (v, r, true)));
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    for (vbs, rd, used) in points {
        let used = if used { "yes" } else { "no, reverse bias" };
        let _ = writeln!(
            text,
            "| {vbs:+.2} | {rd:.3} | {:.3} | {used} |",
            fit.rd_pct(vbs)
        );
    }

    let _ = writeln!(
        text,
        "\n| Parameter | Refit | Table III | Refit / Table III |"
    );
    let _ = writeln!(text, "|---|---|---|---|");
    for (name, ours, paper) in [
        ("k (%)", fit.k, table_iii.k),
        ("l (1/V)", fit.l, table_iii.l),
        ("m (%)", fit.m, table_iii.m),
    ] {
        let _ = writeln!(text, "| {name} | {ours} | {paper} | {:.4} |", ours / paper);
    }
    let _ = writeln!(
        text,
        "| RMS residual (%) | {:.4} | {:.4} | |",
        refit.rms_pct(fit),
        refit.rms_pct(table_iii)
    );
    let _ = writeln!(
        text,
        "\nTable III is printed for comparison and is not a pass mark. Its values carry three significant digits."
    );
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table_ii() -> Vec<(f64, f64)> {
        let path =
            std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/table_ii.csv");
        crate::fit::eq6::table_ii(path).unwrap()
    }

    #[test]
    fn only_forward_points_are_fitted() {
        let refit = refit(&table_ii()).unwrap();
        assert_eq!(refit.used.len(), 7);
        assert_eq!(refit.left_out.len(), 12);
        assert!(refit.used.iter().all(|(vbs, _)| *vbs >= 0.0));
        assert!(refit.left_out.iter().all(|(vbs, _)| *vbs < 0.0));
        let names: Vec<String> = refit
            .lines()
            .iter()
            .map(|line| line.split(" = ").next().unwrap().to_string())
            .collect();
        assert_eq!(names, ["k", "l", "m", "points"]);
    }

    #[test]
    fn refit_fits_no_worse_than_table_iii() {
        let refit = refit(&table_ii()).unwrap();
        let paper = Eq6 {
            k: 0.00976,
            l: 14.8,
            m: 0.778,
        };
        assert!(refit.rms_pct(&refit.fit) <= refit.rms_pct(&paper));
        let report = eq6_report(&refit, &paper);
        assert!(report.contains("Section III.B"), "{report}");
        assert_eq!(report.matches("no, reverse bias").count(), 12);
    }

    #[test]
    fn rounding_keeps_six_digits() {
        assert_eq!(significant(0.009764982541573616), 0.00976498);
        assert_eq!(significant(14.79218826562059), 14.7922);
    }
}
