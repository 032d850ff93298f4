//! Stress probability of every PMOS from operating points, and the aged netlists

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};

use super::model::{Card, Stress};
use super::profile::Profile;
use super::stress::{DeviceBias, classify};
use crate::characterize::measure::{CellBench, Thresholds, read_template};
use crate::kit::Corner;
use crate::liberty::kit::{Direction, kit_cell};
use crate::ngspice::{Pool, Simulator};
use crate::report::write_atomic;
use crate::spice::aged::{Provenance, Source, has_nbti_sources, write_aged};
use crate::spice::flat::{TopInstance, flatten_mos};
use crate::spice::netlist::{Polarity, parse_file};

/// 16 input vectors
pub const MAX_INPUTS: usize = 4;

/// One cell of one aged corner
pub struct AgeJob<'a> {
    pub cell: String,
    pub corner: &'a Corner,
    pub profile: &'a Profile,
    pub card: &'a Card,
    /// the file `card` was read from
    pub card_path: &'a Path,
    /// build/extracted/CELL.spice
    pub extracted: PathBuf,
    pub header: &'a [String],
    pub template: &'a Path,
    pub thresholds: &'a Thresholds,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PmosAge {
    pub device: String,
    /// gate net as written in the cell
    pub gate: String,
    /// vectors of nonzero weight that stress it
    pub stressed_vectors: usize,
    pub alpha: f64,
    pub dvth_v: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellAge {
    pub cell: String,
    pub inputs: Vec<String>,
    pub probabilities: Vec<f64>,
    pub vectors: usize,
    /// every PMOS in netlist order
    pub devices: Vec<PmosAge>,
}

impl CellAge {
    /// (device, dVth) of every PMOS stressed in some vector
    pub fn shifts(&self) -> Vec<(String, f64)> {
        self.devices.iter().filter(|d| d.alpha > 0.0).map(|d| (d.device.clone(), d.dvth_v)).collect()
    }
}

/// p for a high input, 1 - p for a low one
pub fn vector_weight(probabilities: &[f64], levels: &[bool]) -> Result<f64> {
    ensure!(probabilities.len() == levels.len(), "{} probabilities for {} inputs", probabilities.len(), levels.len());
    let mut weight = 1.0;
    for (&p, &high) in probabilities.iter().zip(levels) {
        ensure!((0.0..=1.0).contains(&p), "signal probability {p} lies outside 0 to 1");
        weight *= if high { p } else { 1.0 - p };
    }
    Ok(weight)
}

/// Input levels of vector `index`, the first input the most significant bit
pub fn vector_levels(inputs: usize, index: usize) -> Vec<bool> {
    (0..inputs).map(|bit| index >> (inputs - 1 - bit) & 1 == 1).collect()
}

/// Sum over vectors of the weights in which each device is stressed
pub fn alphas(weights: &[f64], stressed: &[Vec<bool>]) -> Result<Vec<f64>> {
    ensure!(weights.len() == stressed.len(), "{} weights for {} vectors", weights.len(), stressed.len());
    let total: f64 = weights.iter().sum();
    ensure!((total - 1.0).abs() < 1e-9, "vector weights sum to {total}, not 1");
    let devices = stressed.first().map_or(0, Vec::len);
    let mut sums = vec![0.0; devices];
    for (weight, row) in weights.iter().zip(stressed) {
        ensure!(row.len() == devices, "a vector classifies {} devices where others classify {devices}", row.len());
        for (sum, &hit) in sums.iter_mut().zip(row) {
            if hit {
                *sum += weight;
            }
        }
    }
    // rounding of the weights may carry a sum a hair past 1
    Ok(sums.into_iter().map(|sum| sum.min(1.0)).collect())
}

pub fn age_cell(sim: &mut Simulator, job: &AgeJob) -> Result<CellAge> {
    let netlist = parse_file(&job.extracted)?;
    let subckt = netlist.subckt(&job.cell)?;
    ensure!(
        !has_nbti_sources(subckt),
        "{} already holds NBTI sources, and an aged netlist is never aged again",
        job.extracted.display()
    );

    let kit = kit_cell(&job.cell)?;
    let inputs = kit.pin_names(Direction::Input);
    let outputs = kit.pin_names(Direction::Output);
    ensure!(
        inputs.len() <= MAX_INPUTS,
        "{} has {} inputs, and pufade age runs at most {} vectors",
        job.cell,
        inputs.len(),
        1 << MAX_INPUTS
    );
    let probabilities = job.profile.input_probabilities(&job.cell, &inputs)?;

    let bench = CellBench::new(subckt, job.corner, &inputs, &outputs, job.thresholds.clone())?;
    let deck = bench.deck(&read_template(job.template)?, job.header)?;
    sim.load(&deck)?;

    let top = TopInstance {
        name: "Xdut".into(),
        cell: subckt.name.clone(),
        nets: subckt.ports.iter().map(|port| port.to_ascii_lowercase()).collect(),
    };
    let pmos: Vec<_> = flatten_mos(&netlist, &[top])?.into_iter().filter(|m| m.polarity == Polarity::P).collect();

    // vectors
    let vpb_v = job.corner.vdd - job.profile.body_bias_v;
    let vectors = 1usize << inputs.len();
    let mut weights = Vec::with_capacity(vectors);
    let mut stressed = Vec::with_capacity(vectors);
    for index in 0..vectors {
        let levels = vector_levels(inputs.len(), index);
        let state: BTreeMap<String, bool> = inputs.iter().cloned().zip(levels.iter().copied()).collect();
        bench
            .operating_point(sim, &state, vpb_v)
            .with_context(|| format!("{} operating point at {}", job.cell, describe(&state)))?;
        let biases = pmos.iter().map(|device| DeviceBias::read(sim, device, &device.device)).collect::<Result<Vec<_>>>()?;
        let verdicts = classify(job.card, &biases, job.corner.vdd)?;
        weights.push(vector_weight(&probabilities, &levels)?);
        stressed.push(verdicts.into_iter().map(|(_, _, hit)| hit).collect::<Vec<bool>>());
    }
    let alphas = alphas(&weights, &stressed)?;

    // shifts
    let mut devices = Vec::with_capacity(pmos.len());
    for (index, (device, alpha)) in pmos.iter().zip(alphas).enumerate() {
        let dvth_v = if alpha > 0.0 {
            job.card.dvth_v(&Stress {
                temp_k: job.corner.temp_k(),
                vfwd_v: job.profile.body_bias_v,
                alpha,
                duty: job.profile.duty,
                t_s: job.profile.lifetime_s(),
            })?
        } else {
            0.0
        };
        let gate = subckt
            .element(&device.device)
            .and_then(|element| element.nodes().get(1).map(|net| net.to_string()))
            .with_context(|| format!("{} has no gate for {}", job.cell, device.device))?;
        devices.push(PmosAge {
            device: device.device.clone(),
            gate,
            stressed_vectors: stressed.iter().zip(&weights).filter(|(row, weight)| row[index] && **weight > 0.0).count(),
            alpha,
            dvth_v,
        });
    }
    Ok(CellAge { cell: job.cell.clone(), inputs, probabilities, vectors, devices })
}

fn describe(state: &BTreeMap<String, bool>) -> String {
    state.iter().map(|(pin, high)| format!("{pin}={}", u8::from(*high))).collect::<Vec<_>>().join(" ")
}

/// The aged subcircuit keeps the cell's name, so that sign-off and the
/// characteriser instantiate it as they would the fresh one.
pub fn aged_netlist(job: &AgeJob, age: &CellAge) -> Result<String> {
    let netlist = parse_file(&job.extracted)?;
    let subckt = netlist.subckt(&job.cell)?;
    let body = write_aged(subckt, &age.shifts(), &subckt.name)?;
    let profile = job.profile;
    let provenance = Provenance {
        profile: format!("{} ({}): {}", profile.name, profile.path.display(), profile.summary()),
        profile_file: Source::of(&profile.path).with_context(|| format!("mission profile {}", profile.name))?,
        card: Source::of(job.card_path).context("model card")?,
        extraction: Source::of(&job.extracted)?,
    };
    let mut text = String::new();
    writeln!(text, "* {} at {}, written by pufade age", job.cell, job.corner.name)?;
    text.push_str(&provenance.comments());
    writeln!(text, "* each Vnbti source raises one PMOS gate by that device's threshold shift in volts")?;
    text.push_str(&body);
    Ok(text)
}

pub struct AgedCorner {
    pub corner: Corner,
    pub profile: Profile,
    pub cells: Vec<CellAge>,
}

/// What every aged corner shares
pub struct AgeInputs<'a> {
    pub card: &'a Card,
    pub card_path: &'a Path,
    /// holds CELL.spice
    pub extracted: &'a Path,
    pub template: &'a Path,
}

/// Ages every cell for one corner and writes NETLISTS/CORNER/CELL.sp
pub fn age_corner(
    pool: &Pool,
    corner: &Corner,
    profile: &Profile,
    inputs: &AgeInputs,
    cells: &[String],
    netlists: &Path,
) -> Result<AgedCorner> {
    profile.check_corner(corner)?;
    profile.check_cells(cells)?;
    let header = crate::kit::model_header(corner)?;
    let thresholds = Thresholds::from_header(&crate::liberty::kit::kit_header()?)?;
    let jobs: Vec<AgeJob> = cells
        .iter()
        .map(|cell| AgeJob {
            cell: cell.clone(),
            corner,
            profile,
            card: inputs.card,
            card_path: inputs.card_path,
            extracted: inputs.extracted.join(format!("{cell}.spice")),
            header: &header,
            template: inputs.template,
            thresholds: &thresholds,
        })
        .collect();

    let folder = netlists.join(&corner.name);
    std::fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let results = pool.run(&jobs, |sim, job| age_cell(sim, job));
    let mut aged = Vec::new();
    let mut failed = Vec::new();
    for (job, result) in jobs.iter().zip(results) {
        let target = folder.join(format!("{}.sp", job.cell));
        let _ = std::fs::remove_file(&target);
        let written = result.and_then(|age| {
            write_atomic(&target, &aged_netlist(job, &age)?)?;
            Ok(age)
        });
        match written {
            Ok(age) => aged.push(age),
            Err(error) => failed.push(format!("{}: {error:#}", job.cell)),
        }
    }
    if !failed.is_empty() {
        bail!("pufade age at {} failed for {}", corner.name, failed.join("; "));
    }
    Ok(AgedCorner { corner: corner.clone(), profile: profile.clone(), cells: aged })
}

/// reports/aged_cells.md
pub fn render_report(corners: &[AgedCorner], card: &Path, commit: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Aged cells")?;
    writeln!(text)?;
    writeln!(text, "Generated by `pufade age` at commit {commit} with the model card {}.", card.display())?;
    writeln!(
        text,
        "alpha is the summed weight of the input vectors whose operating point stresses the PMOS (Vgs <= -0.9 VDD), and each vector weighs the product of p for a high input and 1 - p for a low one. dVth is the card's shift for that alpha, which the aged netlist applies as the device's Vnbti source."
    )?;
    for aged in corners {
        let profile = &aged.profile;
        writeln!(text)?;
        writeln!(text, "## {}", aged.corner.name)?;
        writeln!(text)?;
        writeln!(text, "Mission profile {} ({}): {}.", profile.name, profile.path.display(), profile.summary())?;
        writeln!(text)?;
        writeln!(text, "| Cell | Signal probabilities | PMOS | Gate | Stressed vectors | alpha | dVth (mV) |")?;
        writeln!(text, "|---|---|---|---|---|---|---|")?;
        for cell in &aged.cells {
            let short = cell.cell.trim_start_matches("sky130_fd_sc_hd__");
            let probabilities: Vec<String> =
                cell.inputs.iter().zip(&cell.probabilities).map(|(pin, p)| format!("{pin} {p}")).collect();
            for (index, device) in cell.devices.iter().enumerate() {
                let (name, probabilities) = if index == 0 { (short, probabilities.join(", ")) } else { ("", String::new()) };
                writeln!(
                    text,
                    "| {name} | {probabilities} | {} | {} | {} of {} | {:.4} | {:.1} |",
                    device.device,
                    device.gate,
                    device.stressed_vectors,
                    cell.vectors,
                    device.alpha,
                    device.dvth_v * 1e3
                )?;
            }
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn weights_take_p_for_high_and_one_less_p_for_low() {
        let p = [0.1, 0.3];
        assert!((vector_weight(&p, &[true, false]).unwrap() - 0.1 * 0.7).abs() < 1e-15);
        assert!((vector_weight(&p, &[false, true]).unwrap() - 0.9 * 0.3).abs() < 1e-15);
        let total: f64 = (0..4).map(|i| vector_weight(&p, &vector_levels(2, i)).unwrap()).sum();
        assert!((total - 1.0).abs() < 1e-15);
        assert!(vector_weight(&[1.0001], &[true]).is_err());
        assert!(vector_weight(&[0.5], &[true, false]).is_err());
    }

    #[test]
    fn first_input_is_the_most_significant_bit() {
        assert_eq!(vector_levels(3, 0), [false, false, false]);
        assert_eq!(vector_levels(3, 4), [true, false, false]);
        assert_eq!(vector_levels(3, 6), [true, true, false]);
        assert_eq!(vector_levels(1, 1), [true]);
    }

    #[test]
    fn alpha_sums_the_stressing_vectors() {
        let weights = [0.1, 0.2, 0.3, 0.4];
        let stressed = vec![vec![true, false, false], vec![true, true, false], vec![false, true, false], vec![false, false, false]];
        let alphas = alphas(&weights, &stressed).unwrap();
        assert!((alphas[0] - 0.3).abs() < 1e-15 && (alphas[1] - 0.5).abs() < 1e-15);
        assert_eq!(alphas[2], 0.0);

        assert!(super::alphas(&[0.5, 0.4], &[vec![true], vec![true]]).is_err());
        assert!(super::alphas(&[0.5, 0.5], &[vec![true], vec![true, false]]).is_err());
        assert!(super::alphas(&[1.0], &[]).is_err());
    }
}
