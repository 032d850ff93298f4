// Path error and ageing shift figures of the paths bench

use anyhow::{Result, bail, ensure};

/// Sign-off's gate tolerance of one stage: 5% of its delay or 2 ps, whichever is larger
pub const STAGE_SHARE: f64 = 0.05;
pub const STAGE_FLOOR_NS: f64 = 0.002;

/// One path at one input edge, OpenSTA against ngspice
#[derive(Debug, Clone, PartialEq)]
pub struct Compared {
    pub path: String,
    pub input_rises: bool,
    pub sta_ns: f64,
    pub spice_ns: f64,
    /// stage delays in path order
    pub sta_stages_ns: Vec<f64>,
    pub spice_stages_ns: Vec<f64>,
}

impl Compared {
    pub fn edge(&self) -> &'static str {
        if self.input_rises { "rise" } else { "fall" }
    }

    pub fn error_pct(&self) -> Result<f64> {
        error_pct(self.sta_ns, self.spice_ns)
    }

    /// (stage index, error) of the stage OpenSTA misses most
    pub fn worst_stage(&self) -> Result<(usize, f64)> {
        ensure!(
            self.sta_stages_ns.len() == self.spice_stages_ns.len() && !self.sta_stages_ns.is_empty(),
            "{} {}: {} OpenSTA stages against {} ngspice stages",
            self.path,
            self.edge(),
            self.sta_stages_ns.len(),
            self.spice_stages_ns.len()
        );
        let errors = self
            .sta_stages_ns
            .iter()
            .zip(&self.spice_stages_ns)
            .map(|(sta, spice)| error_pct(*sta, *spice))
            .collect::<Result<Vec<f64>>>()?;
        let index = greatest(&errors)?;
        Ok((index, errors[index]))
    }
}

/// abs(OpenSTA - ngspice) / ngspice in percent
pub fn error_pct(sta_ns: f64, spice_ns: f64) -> Result<f64> {
    ensure!(sta_ns.is_finite() && spice_ns.is_finite() && spice_ns > 0.0, "cannot compare {sta_ns} ns with {spice_ns} ns");
    Ok(100.0 * (sta_ns - spice_ns).abs() / spice_ns)
}

/// Position of the greatest value; the first of equals
pub fn greatest(values: &[f64]) -> Result<usize> {
    let mut best: Option<usize> = None;
    for (index, value) in values.iter().enumerate() {
        ensure!(value.is_finite(), "value {} of {} is {value}", index + 1, values.len());
        if best.is_none_or(|b| *value > values[b]) {
            best = Some(index);
        }
    }
    best.ok_or_else(|| anyhow::anyhow!("nothing to choose from"))
}

/// The worst path error and the worst stage error over every path and edge
pub fn worst_errors(compared: &[Compared]) -> Result<((f64, &Compared), (f64, &Compared, usize))> {
    let path_errors = compared.iter().map(Compared::error_pct).collect::<Result<Vec<f64>>>()?;
    let path = greatest(&path_errors)?;
    let stages = compared.iter().map(Compared::worst_stage).collect::<Result<Vec<(usize, f64)>>>()?;
    let stage = greatest(&stages.iter().map(|(_, error)| *error).collect::<Vec<f64>>())?;
    Ok(((path_errors[path], &compared[path]), (stages[stage].1, &compared[stage], stages[stage].0)))
}

/// Twice the summed gate tolerance of the fresh stages
pub fn shift_bar_ns(fresh_stages_ns: &[f64]) -> Result<f64> {
    ensure!(!fresh_stages_ns.is_empty(), "no fresh stage to take a tolerance from");
    let mut sum = 0.0;
    for delay in fresh_stages_ns {
        ensure!(delay.is_finite() && *delay > 0.0, "a fresh stage delay of {delay} ns");
        sum += (STAGE_SHARE * delay).max(STAGE_FLOOR_NS);
    }
    Ok(2.0 * sum)
}

/// The aged path's shift over the fresh one at the same temperature, against
/// twice the summed stage tolerance; above 1 the ageing stands out of what a
/// cell model may miss by
pub fn shift_margin(fresh_path_ns: f64, fresh_stages_ns: &[f64], aged_path_ns: f64) -> Result<f64> {
    ensure!(fresh_path_ns.is_finite() && aged_path_ns.is_finite(), "path delays {fresh_path_ns} ns and {aged_path_ns} ns");
    Ok((aged_path_ns - fresh_path_ns) / shift_bar_ns(fresh_stages_ns)?)
}

/// Shift of the aged path as a share of the fresh delay, in percent
pub fn shift_pct(fresh_path_ns: f64, aged_path_ns: f64) -> Result<f64> {
    ensure!(fresh_path_ns > 0.0 && aged_path_ns.is_finite(), "path delays {fresh_path_ns} ns and {aged_path_ns} ns");
    Ok(100.0 * (aged_path_ns - fresh_path_ns) / fresh_path_ns)
}

/// The lesser margin of the two edges
pub fn worse_margin(margins: &[(bool, f64)]) -> Result<f64> {
    if margins.is_empty() {
        bail!("no edge gave a shift margin");
    }
    let negated: Vec<f64> = margins.iter().map(|(_, margin)| -margin).collect();
    Ok(margins[greatest(&negated)?].1)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn compared(path: &str, rises: bool, sta: f64, spice: f64, stages: &[(f64, f64)]) -> Compared {
        Compared {
            path: path.into(),
            input_rises: rises,
            sta_ns: sta,
            spice_ns: spice,
            sta_stages_ns: stages.iter().map(|(sta, _)| *sta).collect(),
            spice_stages_ns: stages.iter().map(|(_, spice)| *spice).collect(),
        }
    }

    #[test]
    fn errors_are_relative_to_ngspice() {
        assert!((error_pct(0.110, 0.100).unwrap() - 10.0).abs() < 1e-9);
        assert!((error_pct(0.090, 0.100).unwrap() - 10.0).abs() < 1e-9);
        assert!(error_pct(0.1, 0.0).is_err());
        assert!(error_pct(f64::NAN, 0.1).is_err());
    }

    #[test]
    fn the_worst_path_and_stage_in_either_order() {
        // chain: 2% off as a path, its second stage 12% off; mixed: 5% off, stages at most 6%
        let chain = compared("chain11", true, 0.102, 0.100, &[(0.050, 0.051), (0.056, 0.050)]);
        let mixed = compared("mixed1", false, 0.210, 0.200, &[(0.106, 0.100), (0.104, 0.100)]);
        for order in [vec![chain.clone(), mixed.clone()], vec![mixed.clone(), chain.clone()]] {
            let ((path_error, path), (stage_error, stage_path, stage)) = worst_errors(&order).unwrap();
            assert_eq!((path.path.as_str(), stage_path.path.as_str(), stage), ("mixed1", "chain11", 1));
            assert!((path_error - 5.0).abs() < 1e-9 && (stage_error - 12.0).abs() < 1e-9);
        }
        let mut short = chain;
        short.sta_stages_ns.pop();
        assert!(short.worst_stage().is_err());
        assert!(worst_errors(&[]).is_err());
    }

    // Eleven stages of 30 ps take the 2 ps floor (5% is 1.5 ps), so the bar is
    // 2 x 11 x 2 ps = 44 ps, and a 330 ps path that ages to 396 ps (+20%)
    // shifts by 66 ps, a margin of 1.5. At 50 ps a stage, 5% governs (2.5 ps),
    // and the bar is 55 ps.
    #[test]
    fn shift_margin_of_known_paths() {
        let stages = [0.030; 11];
        assert!((shift_bar_ns(&stages).unwrap() - 0.044).abs() < 1e-12);
        assert!((shift_margin(0.330, &stages, 0.396).unwrap() - 1.5).abs() < 1e-9);
        assert!((shift_pct(0.330, 0.396).unwrap() - 20.0).abs() < 1e-9);
        assert!((shift_bar_ns(&[0.050; 11]).unwrap() - 0.055).abs() < 1e-12);

        // just past the floor: 40.2 ps gives 2.01 ps, 39.8 ps the floor's 2 ps
        assert!((shift_bar_ns(&[0.0402]).unwrap() - 0.00402).abs() < 1e-12);
        assert!((shift_bar_ns(&[0.0398]).unwrap() - 0.004).abs() < 1e-12);

        assert!(shift_bar_ns(&[]).is_err());
        assert!(shift_bar_ns(&[0.03, -0.01]).is_err());
    }

    #[test]
    fn the_worse_edge_is_the_lesser_margin_in_either_order() {
        assert_eq!(worse_margin(&[(true, 2.4), (false, 2.1)]).unwrap(), 2.1);
        assert_eq!(worse_margin(&[(false, 2.1), (true, 2.4)]).unwrap(), 2.1);
        assert!(worse_margin(&[]).is_err());
        assert!(worse_margin(&[(true, f64::NAN)]).is_err());
    }
}
