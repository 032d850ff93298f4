// The burn-in bench: copies of chain11 with the kit's mismatch models, fresh and after an NBTI burn-in

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;

use crate::characterize::measure::{
    MAX_STEP_S, POINT_BUDGET, RAMP_START_S, Thresholds, read_template, run_settled, settled_conditions, settled_rail,
    transient_settings,
};
use crate::kit::Corner;
use crate::nbti::{Card, Stress};
use crate::ngspice::Simulator;
use crate::paths::PathCase;
use crate::paths::spice::single_crossing;
use crate::spice::{Subckt, render, write_aged};

pub const INV: &str = "sky130_fd_sc_hd__inv_1";
pub const TEMPLATE: &str = "decks/burnin.sp";

/// profiles/burnin.toml
#[derive(Debug, Clone, PartialEq)]
pub struct BurninProfile {
    pub path: PathBuf,
    pub temperature_c: f64,
    pub vdd_v: f64,
    pub hours: f64,
    /// share of the burn-in with the input high; each inverter's PMOS is stressed the rest of the time or this share
    pub input_high_share: f64,
    /// one deck a seed
    pub seeds: Vec<u64>,
    pub chains_per_deck: usize,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ProfileFile {
    temperature_c: f64,
    vdd_v: f64,
    hours: f64,
    input_high_share: f64,
    seeds: Vec<toml::Value>,
    chains_per_deck: usize,
}

impl BurninProfile {
    pub fn load(path: &Path) -> Result<BurninProfile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read burn-in profile {}", path.display()))?;
        BurninProfile::parse(&text, path).with_context(|| format!("bad burn-in profile {}", path.display()))
    }

    pub fn parse(text: &str, path: &Path) -> Result<BurninProfile> {
        let file: ProfileFile = toml::from_str(text)?;
        for (key, value) in [("temperature_c", file.temperature_c), ("vdd_v", file.vdd_v), ("hours", file.hours)] {
            ensure!(value.is_finite(), "{key} must be finite, got {value}");
        }
        ensure!(file.hours >= 0.0, "hours must not be negative, got {}", file.hours);
        ensure!(file.vdd_v > 0.0, "vdd_v must be positive, got {}", file.vdd_v);
        ensure!(file.temperature_c > -273.15, "temperature_c must lie above absolute zero, got {}", file.temperature_c);
        ensure!(
            file.input_high_share > 0.0 && file.input_high_share < 1.0,
            "input_high_share must lie between 0 and 1, so that every PMOS of the chain is stressed, got {}",
            file.input_high_share
        );
        ensure!(file.chains_per_deck >= 2, "chains_per_deck must be 2 or more, got {}", file.chains_per_deck);
        ensure!(!file.seeds.is_empty(), "seeds names no seed");
        let seeds = file
            .seeds
            .iter()
            .map(|seed| seed.as_integer().filter(|value| *value >= 0).map(|value| value as u64).with_context(|| format!("seeds: {seed} is not a whole number")))
            .collect::<Result<Vec<u64>>>()?;
        Ok(BurninProfile {
            path: path.to_path_buf(),
            temperature_c: file.temperature_c,
            vdd_v: file.vdd_v,
            hours: file.hours,
            input_high_share: file.input_high_share,
            seeds,
            chains_per_deck: file.chains_per_deck,
        })
    }

    /// The stress of a PMOS at stage `stage` of the chain: its gate is low
    /// while the input is low for an even stage and high for an odd one
    pub fn stress(&self, stage: usize) -> Stress {
        let alpha = if stage % 2 == 0 { 1.0 - self.input_high_share } else { self.input_high_share };
        Stress { temp_k: self.temperature_c + 273.15, vfwd_v: 0.0, alpha, duty: 1.0, t_s: self.hours * 3600.0 }
    }
}

/// Mean and sample standard deviation; values that are all equal fail,
/// because a spread of zero means that no mismatch was drawn
pub fn spread(values: &[f64], what: &str) -> Result<(f64, f64)> {
    ensure!(values.len() >= 2, "{what}: {} values give no spread", values.len());
    ensure!(values.iter().all(|value| value.is_finite()), "{what}: a value is not finite");
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    if values.iter().all(|value| *value == values[0]) {
        bail!("{what}: all {} values equal {}, so no mismatch was drawn", values.len(), values[0]);
    }
    let variance = values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64;
    Ok((mean, variance.sqrt()))
}

/// The chains of one deck, built on chain11's case
pub struct Chains<'a> {
    pub case: &'a PathCase,
    /// inv_1 with a 0 V NBTI source on its PMOS
    pub cell: Subckt,
    /// the PMOS device of the cell and its model, e.g. X1 and sky130_fd_pr__pfet_01v8_hvt
    pub pmos: (String, String),
    pub corner: &'a Corner,
    pub header: &'a [String],
    pub template: String,
    pub count: usize,
    pub thresholds: Thresholds,
}

impl<'a> Chains<'a> {
    pub fn new(case: &'a PathCase, fresh: &Subckt, corner: &'a Corner, header: &'a [String], template: &Path, count: usize) -> Result<Chains<'a>> {
        ensure!(case.stages.iter().all(|stage| stage.cell == INV && stage.from == "A" && stage.to == "Y"), "{} is not a chain of inv_1", case.name);
        let pmos: Vec<(String, String)> = fresh
            .elements
            .iter()
            .filter_map(|element| match &element.kind {
                crate::spice::ElementKind::Mosfet { polarity: crate::spice::Polarity::P, model, .. } => Some((element.name.clone(), model.clone())),
                _ => None,
            })
            .collect();
        let [pmos] = pmos.as_slice() else { bail!("{} holds {} PMOS, not one", fresh.name, pmos.len()) };
        let aged = crate::spice::parse_str(&write_aged(fresh, &[(pmos.0.clone(), 0.0)], &fresh.name)?, "burn-in cell")?;
        Ok(Chains {
            case,
            cell: aged.subckt(&fresh.name)?.clone(),
            pmos: pmos.clone(),
            corner,
            header,
            template: read_template(template)?,
            count,
            thresholds: Thresholds::from_header(&crate::liberty::kit::kit_header()?)?,
        })
    }

    pub fn instance(&self, chain: usize, stage: usize) -> String {
        format!("x{chain}_{stage}")
    }

    pub fn net(&self, chain: usize, stage: usize) -> String {
        if stage == 0 { "in".to_string() } else { format!("c{chain}_n{stage}") }
    }

    pub fn output(&self, chain: usize) -> String {
        self.net(chain, self.case.stages.len())
    }

    /// BSIM's name of a stage's PMOS, as ngspice flattens it
    pub fn device(&self, chain: usize, stage: usize) -> String {
        format!("m.{}.{}.m{}", self.instance(chain, stage), self.pmos.0, self.pmos.1).to_ascii_lowercase()
    }

    /// ngspice's name of a stage's NBTI source
    pub fn source(&self, chain: usize, stage: usize) -> String {
        let suffix = self.pmos.0.trim_start_matches(['X', 'x', 'M', 'm']);
        format!("v.{}.vnbti{suffix}", self.instance(chain, stage)).to_ascii_lowercase()
    }

    pub fn deck(&self, seed: u64) -> Result<Vec<String>> {
        let ports = &self.cell.ports;
        let mut stages = Vec::new();
        let mut wires = Vec::new();
        for chain in 0..self.count {
            for (index, stage) in self.case.stages.iter().enumerate() {
                let nets: Vec<String> = ports
                    .iter()
                    .map(|port| match port.to_ascii_uppercase().as_str() {
                        "A" => Ok(self.net(chain, index)),
                        "Y" => Ok(self.net(chain, index + 1)),
                        "VPWR" | "VGND" | "VPB" | "VNB" => Ok(port.to_ascii_lowercase()),
                        other => bail!("{} has a port {other} that a chain does not connect", self.cell.name),
                    })
                    .collect::<Result<_>>()?;
                stages.push(format!("{} {} {}", self.instance(chain, index), nets.join(" "), self.cell.name));
                wires.push(format!("Cw{chain}_{index} {} 0 {}p", self.net(chain, index + 1), stage.wire_pf));
            }
            wires.push(format!("Cload{chain} {} 0 {}p", self.output(chain), self.case.output_load_pf));
        }

        // chain 0 in full, the output and threshold of every chain
        let mut saved: Vec<String> = (1..=self.case.stages.len()).map(|stage| format!("v({})", self.net(0, stage))).collect();
        saved.extend((1..self.count).map(|chain| format!("v({})", self.output(chain))));
        for chain in 0..self.count {
            for stage in 0..self.case.stages.len() {
                saved.push(format!("@{}[vth]", self.device(chain, stage)));
            }
        }
        let outputs: Vec<String> = (0..self.count).map(|chain| format!("v({})", self.output(chain))).collect();

        let mut vars = vec![
            ("chains", self.count.to_string()),
            ("path", self.case.name.clone()),
            ("corner", self.corner.name.clone()),
            ("seed", seed.to_string()),
            ("header", self.header.join("\n")),
            ("netlist", self.cell.to_spice().trim_end().to_string()),
            ("vdd", format!("{}", self.corner.vdd)),
            ("stages", stages.join("\n")),
            ("wires", wires.join("\n")),
            ("outputs", outputs.join(" + ")),
            ("saved", saved.join(" ")),
        ];
        vars.extend(transient_settings());
        let text = render(&self.template, &vars)?;
        Ok(text.lines().map(str::to_string).collect())
    }

    fn hold_input(&self, sim: &mut Simulator, high: bool) -> Result<()> {
        let level = if high { self.corner.vdd } else { 0.0 };
        sim.command(&format!("alter @vin[pwl] = [ 0 {level} 1e-9 {level} ]"))
    }

    /// Every PMOS's threshold magnitude, [chain][stage], each read at the
    /// operating point in which its gate is low and the device on
    pub fn thresholds(&self, sim: &mut Simulator) -> Result<Vec<Vec<f64>>> {
        let stages = self.case.stages.len();
        let mut found = vec![vec![f64::NAN; stages]; self.count];
        for input_high in [false, true] {
            self.hold_input(sim, input_high)?;
            sim.run("op", 1000)?;
            for stage in (0..stages).filter(|stage| (stage % 2 == 1) == input_high) {
                for (chain, row) in found.iter_mut().enumerate() {
                    row[stage] = sim.scalar(&format!("@{}[vth]", self.device(chain, stage)))?.abs();
                }
            }
        }
        Ok(found)
    }

    /// Sets every NBTI source, [chain][stage] in volts
    pub fn set_shifts(&self, sim: &mut Simulator, shifts: &[Vec<f64>]) -> Result<()> {
        for (chain, row) in shifts.iter().enumerate() {
            for (stage, shift) in row.iter().enumerate() {
                ensure!(shift.is_finite(), "chain {chain} stage {stage}: a shift of {shift} V");
                sim.command(&format!("alter {} dc = {shift:.9e}", self.source(chain, stage)))?;
            }
        }
        Ok(())
    }

    /// One rising input run to the settled stop: every chain's delay, and
    /// chain 0's stage delays
    pub fn run_edge(&self, sim: &mut Simulator, what: &str) -> Result<(Vec<f64>, Vec<f64>)> {
        let vdd = self.corner.vdd;
        let stages = self.case.stages.len();
        self.hold_input(sim, true)?;
        sim.run("op", 1000).with_context(|| format!("{what}: operating point after the edge"))?;
        let final_draw_a = -sim.scalar("i(vpwr)")?;

        let ramp_end = RAMP_START_S + self.thresholds.ramp_s(true, self.case.input_slew_ns * 1e-9);
        sim.command(&format!("alter @vin[pwl] = [ 0 0 {RAMP_START_S:e} 0 {ramp_end:e} {vdd} ]"))?;
        // an odd chain ends low on a rising input, so the sum of the outputs
        // falls under one output's 1% only when every output has
        let outputs = settled_rail("outputs", stages % 2 == 0, self.count as f64, vdd);
        let conditions = settled_conditions(ramp_end, &[outputs], "draw", final_draw_a);
        run_settled(sim, ramp_end, MAX_STEP_S, POINT_BUDGET, &conditions, what)?;

        let time = sim.vector("time")?;
        let input = sim.vector("v(in)")?;
        let level = self.thresholds.input(true) * vdd;
        let t_in = single_crossing("in", &time, &input, level, true)?;
        let mut delays = Vec::with_capacity(self.count);
        for chain in 0..self.count {
            let out = sim.vector(&format!("v({})", self.output(chain)))?;
            let rises = stages % 2 == 0;
            let t_out = single_crossing(&self.output(chain), &time, &out, self.thresholds.output(rises) * vdd, rises).with_context(|| what.to_string())?;
            delays.push((t_out - t_in) * 1e12);
        }
        let mut stage_delays = Vec::with_capacity(stages);
        let mut before = t_in;
        for stage in 1..=stages {
            let net = self.net(0, stage);
            let rises = stage % 2 == 0;
            let wave = sim.vector(&format!("v({net})"))?;
            let at = single_crossing(&net, &time, &wave, self.thresholds.output(rises) * vdd, rises).with_context(|| what.to_string())?;
            stage_delays.push((at - before) * 1e12);
            before = at;
        }
        sim.command("destroy all")?;
        Ok((delays, stage_delays))
    }
}

/// The burn-in shift of every PMOS, [chain][stage] in volts, from its own
/// threshold: its overdrive under stress is the supply less its threshold at
/// the burn-in temperature, taken as the nominal device's there plus the
/// device's own offset from nominal at the bench's corner.
pub fn burnin_shifts(card: &Card, profile: &BurninProfile, fresh: &[Vec<f64>], nominal_corner_v: f64, nominal_burnin_v: f64) -> Result<Vec<Vec<f64>>> {
    let nominal_overdrive = profile.vdd_v - nominal_burnin_v;
    fresh
        .iter()
        .map(|row| {
            row.iter()
                .enumerate()
                .map(|(stage, vth)| {
                    let overdrive = profile.vdd_v - (nominal_burnin_v + vth - nominal_corner_v);
                    Ok(card.dvth_v(&profile.stress(stage))? * card.overdrive_factor(overdrive, nominal_overdrive)?)
                })
                .collect()
        })
        .collect()
}

/// What one deck gives
#[derive(Debug, Clone)]
pub struct DeckRun {
    pub seed: u64,
    pub fresh_vth: Vec<Vec<f64>>,
    /// read again after the sources were set, which must equal the fresh reading
    pub vth_after_alter: Vec<Vec<f64>>,
    pub shifts: Vec<Vec<f64>>,
    pub fresh_ps: Vec<f64>,
    pub after_ps: Vec<f64>,
    /// chain 0's stage delays, fresh and after
    pub stages_fresh_ps: Vec<f64>,
    pub stages_after_ps: Vec<f64>,
}

/// The threshold magnitude of a PMOS without mismatch, from one chain whose
/// first stage is on, under `header` (the plain models of a corner)
pub fn nominal_threshold(sim: &mut Simulator, case: &PathCase, fresh: &Subckt, corner: &Corner, header: &[String], template: &Path) -> Result<f64> {
    let single = Chains::new(case, fresh, corner, header, template, 1)?;
    sim.load(&single.deck(0)?)?;
    single.hold_input(sim, false)?;
    sim.run("op", 1000)?;
    Ok(sim.scalar(&format!("@{}[vth]", single.device(0, 0)))?.abs())
}

pub fn run_deck(sim: &mut Simulator, chains: &Chains, seed: u64, card: &Card, profile: &BurninProfile, nominal: (f64, f64)) -> Result<DeckRun> {
    let mut runs = run_burnins(sim, chains, seed, &[(card.clone(), profile.clone())], nominal)?;
    Ok(runs.remove(0))
}

/// One deck loaded once after its seed and run fresh, then burned in under
/// each card and profile in turn, the sources set anew each time
pub fn run_burnins(sim: &mut Simulator, chains: &Chains, seed: u64, burnins: &[(Card, BurninProfile)], nominal: (f64, f64)) -> Result<Vec<DeckRun>> {
    let label = format!("burn-in deck of seed {seed}");
    sim.command(&format!("setseed {seed}"))?;
    sim.load(&chains.deck(seed)?).with_context(|| label.clone())?;
    let fresh_vth = chains.thresholds(sim).with_context(|| label.clone())?;
    let (fresh_ps, stages_fresh_ps) = chains.run_edge(sim, &format!("{label}, fresh"))?;

    let mut runs = Vec::new();
    for (card, profile) in burnins {
        let shifts = burnin_shifts(card, profile, &fresh_vth, nominal.0, nominal.1)?;
        chains.set_shifts(sim, &shifts)?;
        let vth_after_alter = chains.thresholds(sim).with_context(|| label.clone())?;
        let what = format!("{label}, burned in {} h at K2 {} /V", profile.hours, card.k2_per_v);
        let (after_ps, stages_after_ps) = chains.run_edge(sim, &what)?;
        runs.push(DeckRun {
            seed,
            fresh_vth: fresh_vth.clone(),
            vth_after_alter,
            shifts,
            fresh_ps: fresh_ps.clone(),
            after_ps,
            stages_fresh_ps: stages_fresh_ps.clone(),
            stages_after_ps,
        });
    }
    Ok(runs)
}

/// The bench's figures over every deck
#[derive(Debug, Clone, PartialEq)]
pub struct BurninFigures {
    pub chains: usize,
    pub mean_fresh_ps: f64,
    pub sigma_fresh_ps: f64,
    pub mean_after_ps: f64,
    pub sigma_after_ps: f64,
    pub vth_mean_fresh_v: f64,
    pub vth_sigma_fresh_v: f64,
    pub vth_mean_after_v: f64,
    pub vth_sigma_after_v: f64,
}

impl BurninFigures {
    pub fn of(runs: &[DeckRun]) -> Result<BurninFigures> {
        for run in runs {
            let what = format!("deck of seed {}", run.seed);
            spread(&run.fresh_ps, &format!("{what}, fresh chain delays"))?;
        }
        let fresh: Vec<f64> = runs.iter().flat_map(|run| run.fresh_ps.iter().copied()).collect();
        let after: Vec<f64> = runs.iter().flat_map(|run| run.after_ps.iter().copied()).collect();
        let vth: Vec<f64> = runs.iter().flat_map(|run| run.fresh_vth.iter().flatten().copied()).collect();
        let aged: Vec<f64> = runs
            .iter()
            .flat_map(|run| run.fresh_vth.iter().flatten().zip(run.shifts.iter().flatten()).map(|(vth, shift)| vth + shift))
            .collect();
        let (mean_fresh_ps, sigma_fresh_ps) = spread(&fresh, "fresh chain delays")?;
        let (mean_after_ps, sigma_after_ps) = spread(&after, "burned-in chain delays")?;
        let (vth_mean_fresh_v, vth_sigma_fresh_v) = spread(&vth, "fresh PMOS thresholds")?;
        let (vth_mean_after_v, vth_sigma_after_v) = spread(&aged, "burned-in PMOS thresholds")?;
        Ok(BurninFigures { chains: fresh.len(), mean_fresh_ps, sigma_fresh_ps, mean_after_ps, sigma_after_ps, vth_mean_fresh_v, vth_sigma_fresh_v, vth_mean_after_v, vth_sigma_after_v })
    }

    pub fn lines(&self) -> Vec<String> {
        vec![
            format!("sigma_fresh_ps = {:.6}", self.sigma_fresh_ps),
            format!("sigma_after_ps = {:.6}", self.sigma_after_ps),
            format!("mean_fresh_ps = {:.6}", self.mean_fresh_ps),
            format!("mean_after_ps = {:.6}", self.mean_after_ps),
            format!("sigma_ratio = {:.6}", self.sigma_after_ps / self.sigma_fresh_ps),
            format!("vth_sigma_fresh_pct = {:.6}", 100.0 * self.vth_sigma_fresh_v / self.vth_mean_fresh_v),
            format!("vth_sigma_after_pct = {:.6}", 100.0 * self.vth_sigma_after_v / self.vth_mean_after_v),
            format!("chains = {}", self.chains),
        ]
    }
}

/// Every chain's delays, for a second calculation of the figures
pub fn chains_csv(runs: &[DeckRun], generator: &str) -> String {
    let mut text = format!("# {generator}\nseed,chain,fresh_ps,after_ps\n");
    for run in runs {
        for (chain, (fresh, after)) in run.fresh_ps.iter().zip(&run.after_ps).enumerate() {
            let _ = writeln!(text, "{},{chain},{fresh:.6},{after:.6}", run.seed);
        }
    }
    text
}

/// Thresholds read before and after the sources were set, which must match,
/// since the mismatch draws of the loaded circuit stay and BSIM's vth does
/// not see a gate source
pub fn check_same_draws(run: &DeckRun) -> Result<()> {
    for (chain, (before, after)) in run.fresh_vth.iter().zip(&run.vth_after_alter).enumerate() {
        for (stage, (a, b)) in before.iter().zip(after).enumerate() {
            ensure!((a - b).abs() <= 1e-9, "deck of seed {}: chain {chain} stage {stage} reads {a} V fresh and {b} V after", run.seed);
        }
    }
    Ok(())
}

/// K2 (1/V) and hours of the study outside CI
pub const SWEEP_K2: [f64; 3] = [0.0, 1.5, 3.0];
pub const SWEEP_HOURS: [f64; 2] = [1.0, 4.5];

// the burn-in slides' case study 2 (3000 samples) and case study 1
const SLIDES_MEAN_PS: (f64, f64) = (154.7, 154.6);
const SLIDES_SIGMA_PS: (f64, f64) = (10.3, 8.1);
const SLIDES_VTH_PCT: (f64, f64) = (27.0, 17.0);

/// One row a K2 and burn-in time, as CSV for the plot
pub fn sweep_csv(rows: &[(f64, f64, BurninFigures)], generator: &str) -> String {
    let mut text = format!("# {generator}\nk2_per_v,hours,mean_fresh_ps,sigma_fresh_ps,mean_after_ps,sigma_after_ps,vth_sigma_fresh_pct,vth_sigma_after_pct\n");
    for (k2, hours, figures) in rows {
        let _ = writeln!(
            text,
            "{k2},{hours},{:.4},{:.4},{:.4},{:.4},{:.4},{:.4}",
            figures.mean_fresh_ps,
            figures.sigma_fresh_ps,
            figures.mean_after_ps,
            figures.sigma_after_ps,
            100.0 * figures.vth_sigma_fresh_v / figures.vth_mean_fresh_v,
            100.0 * figures.vth_sigma_after_v / figures.vth_mean_after_v
        );
    }
    text
}

/// reports/burnin.md
pub fn sweep_report(rows: &[(f64, f64, BurninFigures)], profile: &BurninProfile, corner: &str, commit: &str) -> Result<String> {
    let first = &rows.first().context("no burn-in was run")?.2;
    let mut text = String::new();
    writeln!(text, "# Burn-in\n")?;
    writeln!(
        text,
        "Generated by `pufade burnin --sweep` at commit {commit}. {} copies of chain11 at {corner} with the kit's mismatch models (seeds {:?}, {} chains a deck), each run fresh on a rising input and again after a burn-in at {} C and {} V with the input high {} of the time, in the same loaded circuit, so that the mismatch draws are the very same. Each PMOS's shift uses its own overdrive under stress through the card's term ((Vgs - Vth) exp(K2 (Vgs - Vth)))^n, normalised to the card's shift at the nominal threshold. The spreads are sample standard deviations, and the threshold spread is over every PMOS of every chain, as a share of the mean threshold.\n",
        first.chains,
        profile.seeds,
        profile.chains_per_deck,
        profile.temperature_c,
        profile.vdd_v,
        profile.input_high_share
    )?;
    writeln!(text, "![Spread before and after burn-in](burnin_sweep.png)\n")?;
    writeln!(text, "| K2 (1/V) | Burn-in (h) | Mean fresh (ps) | Spread fresh (ps) | Mean after (ps) | Spread after (ps) | Spread after / fresh | PMOS Vth spread fresh | after |")?;
    writeln!(text, "|---:|---:|---:|---:|---:|---:|---:|---:|---:|")?;
    for (k2, hours, f) in rows {
        writeln!(
            text,
            "| {k2} | {hours} | {:.2} | {:.3} | {:.2} | {:.3} | {:.4} | {:.3}% | {:.3}% |",
            f.mean_fresh_ps,
            f.sigma_fresh_ps,
            f.mean_after_ps,
            f.sigma_after_ps,
            f.sigma_after_ps / f.sigma_fresh_ps,
            100.0 * f.vth_sigma_fresh_v / f.vth_mean_fresh_v,
            100.0 * f.vth_sigma_after_v / f.vth_mean_after_v
        )?;
    }
    writeln!(
        text,
        "| slides | 4.5 | {} | {} | {} | {} | {:.4} | {}% | {}% |\n",
        SLIDES_MEAN_PS.0,
        SLIDES_SIGMA_PS.0,
        SLIDES_MEAN_PS.1,
        SLIDES_SIGMA_PS.1,
        SLIDES_SIGMA_PS.1 / SLIDES_SIGMA_PS.0,
        SLIDES_VTH_PCT.0,
        SLIDES_VTH_PCT.1
    )?;
    let ratios: Vec<f64> = rows.iter().map(|(_, _, f)| f.sigma_after_ps / f.sigma_fresh_ps).collect();
    let (least, greatest) = (ratios.iter().copied().fold(f64::INFINITY, f64::min), ratios.iter().copied().fold(f64::NEG_INFINITY, f64::max));
    if greatest < 1.0 {
        writeln!(text, "The delay spread narrows at every K2 and burn-in time here, to {least:.3} to {greatest:.3} of its fresh value, against {:.3} in the slides.", SLIDES_SIGMA_PS.1 / SLIDES_SIGMA_PS.0)?;
    } else if least >= 1.0 {
        writeln!(
            text,
            "The delay spread does not narrow at any K2 or burn-in time here: it ends at {least:.3} to {greatest:.3} of its fresh value, against {:.3} in the slides.",
            SLIDES_SIGMA_PS.1 / SLIDES_SIGMA_PS.0
        )?;
    } else {
        writeln!(
            text,
            "The delay spread narrows at some K2 and burn-in times and widens at others: it ends at {least:.3} to {greatest:.3} of its fresh value, against {:.3} in the slides.",
            SLIDES_SIGMA_PS.1 / SLIDES_SIGMA_PS.0
        )?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PROFILE: &str = "temperature_c = 125\nvdd_v = 1.8\nhours = 4.5\ninput_high_share = 0.5\nseeds = [1, 2]\nchains_per_deck = 50\n";

    fn profile() -> BurninProfile {
        BurninProfile::parse(PROFILE, Path::new("burnin.toml")).unwrap()
    }

    #[test]
    fn bad_profiles_fail_naming_the_key() {
        let cases = [
            (PROFILE.replace("hours = 4.5\n", ""), "hours"),
            (PROFILE.replace("hours = 4.5", "hours = -1"), "hours must not be negative"),
            (PROFILE.replace("seeds = [1, 2]", "seeds = [1, 2.5]"), "seeds: 2.5 is not a whole number"),
            (PROFILE.replace("seeds = [1, 2]", "seeds = [1, \"two\"]"), "seeds"),
            (PROFILE.replace("input_high_share = 0.5", "input_high_share = 1.0"), "input_high_share"),
            (PROFILE.replace("vdd_v = 1.8", "vdd_v = 1.8 1"), "TOML"),
            (PROFILE.to_string() + "volts = 2\n", "volts"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", BurninProfile::parse(&text, Path::new("burnin.toml")).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn the_spread_needs_values_apart() {
        let error = spread(&[600.0; 50], "deck of seed 1").unwrap_err().to_string();
        assert!(error.contains("deck of seed 1") && error.contains("no mismatch was drawn"), "{error}");
        let mut apart = vec![600.0; 50];
        apart[17] = 600.0 + 1e-9;
        let (mean, sigma) = spread(&apart, "deck of seed 1").unwrap();
        assert!(sigma > 0.0 && (mean - 600.0).abs() < 1e-9);

        // 1, 2, 3, 4: mean 2.5, sample variance (2.25 + 0.25 + 0.25 + 2.25) / 3 = 5/3
        let (mean, sigma) = spread(&[4.0, 1.0, 3.0, 2.0], "hand").unwrap();
        assert!((mean - 2.5).abs() < 1e-12 && (sigma - (5.0f64 / 3.0).sqrt()).abs() < 1e-12);
    }

    // A stage-0 PMOS of threshold 880 mV at 25 C, where the nominal device
    // reads 860 mV, is taken to sit 20 mV above the nominal 650 mV at 125 C,
    // an overdrive of 1.8 - 0.67 = 1.13 V against 1.15 V. Its gate is low half
    // of 4.5 h at 125 C: A (0.5 x 16200 / 1000)^(1/6) x (1.13 / 1.15)^(1/6)
    // at K2 = 0, and at K2 = 1.5 /V also x exp(1.5 x -0.02 / 6).
    #[test]
    fn one_burn_in_shift_by_hand() {
        let card = Card::load(Path::new(env!("CARGO_MANIFEST_DIR")).join("models/nbti_sky130.toml")).unwrap();
        let base = card.a_mv * 1e-3 * (0.5f64 * 16200.0 / 1000.0).powf(1.0 / 6.0);
        let linear = (1.13f64 / 1.15).powf(1.0 / 6.0);
        for (k2, hand) in [(0.0, base * linear), (1.5, base * linear * (1.5f64 * -0.02 / 6.0).exp())] {
            let card = Card { k2_per_v: k2, ..card.clone() };
            let shifts = burnin_shifts(&card, &profile(), &[vec![0.880]], 0.860, 0.650).unwrap();
            assert!((shifts[0][0] - hand).abs() < 1e-12, "K2 {k2}: {} V against {hand} V", shifts[0][0]);
        }
        // the nominal device gets the card's shift alone
        let nominal = burnin_shifts(&card, &profile(), &[vec![0.860]], 0.860, 0.650).unwrap();
        assert!((nominal[0][0] - base).abs() < 1e-12);
        assert!(base > 0.040 && base < 0.042, "{base}");
    }
}
