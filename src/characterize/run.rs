// One cell at one corner, split into jobs: one an arc, and one for pin capacitance and leakage

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::characterize::arcs::{ArcGroup, State, all_states, arc_groups, conditions, greatest, when};
use crate::characterize::grid::{GridFile, centres};
use crate::characterize::measure::{CellBench, Edge, Sample, Thresholds, read_template};
use crate::kit::Corner;
use crate::liberty::kit::{Direction, KitCell, kit_cell, lef_area};
use crate::liberty::model::{CellModel, InputPin, Leakage, OutputPin, Sense, Table, TimingGroup};
use crate::ngspice::Simulator;
use crate::spice::Netlist;

const MAX_CAP_SLEW_NS: f64 = 0.1;

// max_capacitance search
const MAX_CAP_STEPS: usize = 8;
const MAX_CAP_TOLERANCE: f64 = 0.002;

pub struct CellJob {
    pub cell: String,
    pub corner: Corner,
    /// build/CORNER/CELL.sp
    pub netlist: PathBuf,
    pub header: Vec<String>,
    pub template: PathBuf,
    /// grids/CELL.toml when committed; otherwise the start index
    pub grid: Option<GridFile>,
    pub max_transition_ns: f64,
    pub thresholds: Thresholds,
}

// Each table takes its own worst side state (greatest delay, transition and
// energy), so the three need not come from one state.
pub fn worst_of(samples: &[Sample]) -> Result<Sample> {
    let first = samples.first().context("no side state was simulated")?;
    if samples.iter().any(|s| s.output_rises != first.output_rises) {
        bail!("the side states of one group move the output in different directions");
    }
    let pick = |value: fn(&Sample) -> f64| -> Result<f64> {
        let candidates: Vec<(f64, f64)> = samples.iter().map(|s| (value(s), value(s))).collect();
        greatest(&candidates).copied()
    };
    Ok(Sample {
        delay_ns: pick(|s| s.delay_ns)?,
        transition_ns: pick(|s| s.transition_ns)?,
        energy_pj: pick(|s| s.energy_pj)?,
        output_rises: first.output_rises,
        settled_ns: pick(|s| s.settled_ns)?,
    })
}

/// One arc: a related pin, an output and the input's edge, with every side
/// state of every group between the two
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub rising: bool,
}

impl Arc {
    pub fn label(&self) -> String {
        format!("{} {} to {}", self.input, if self.rising { "rising" } else { "falling" }, self.output)
    }
}

/// The parsed cell and its deck, shared by every job of one cell and corner
pub struct Setup {
    pub kit: KitCell,
    pub groups: Vec<ArcGroup>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub netlist: Netlist,
    pub deck: Vec<String>,
    /// names the deck, so that a worker reloads only when it changes
    pub key: String,
}

impl Setup {
    pub fn new(job: &CellJob) -> Result<Setup> {
        let kit = kit_cell(&job.cell)?;
        let groups = arc_groups(&kit)?;
        let inputs = kit.pin_names(Direction::Input);
        let outputs = kit.pin_names(Direction::Output);
        let netlist = crate::spice::parse_file(&job.netlist)?;
        let subckt = netlist.subckt(&job.cell)?;
        let bench = CellBench::new(subckt, &job.corner, &inputs, &outputs, job.thresholds.clone())?;
        // the transistor models cut to this cell's bins, which load in a fraction of the time
        let header = crate::models::trim_header(&job.header, &crate::models::Transistor::of_cell(subckt)?)?;
        let deck = bench.deck(&read_template(&job.template)?, &header)?;
        let key = format!("{} at {} from {}", job.cell, job.corner.name, job.netlist.display());
        Ok(Setup { kit, groups, inputs, outputs, netlist, deck, key })
    }

    pub fn bench<'a>(&'a self, job: &'a CellJob) -> Result<CellBench<'a>> {
        CellBench::new(self.netlist.subckt(&job.cell)?, &job.corner, &self.inputs, &self.outputs, job.thresholds.clone())
    }

    pub fn load(&self, sim: &mut Simulator) -> Result<()> {
        sim.load_once(&self.key, &self.deck)
    }

    // in the order of the groups, rising edge first
    pub fn arcs(&self) -> Vec<Arc> {
        let mut arcs: Vec<Arc> = Vec::new();
        for group in &self.groups {
            for rising in [true, false] {
                let arc = Arc { input: group.input.clone(), output: group.output.clone(), rising };
                if !arcs.contains(&arc) {
                    arcs.push(arc);
                }
            }
        }
        arcs
    }

    pub fn groups_of<'a>(&'a self, arc: &'a Arc) -> impl Iterator<Item = (usize, &'a ArcGroup)> + 'a {
        self.groups.iter().enumerate().filter(move |(_, g)| g.input == arc.input && g.output == arc.output)
    }

    /// Transients a grid point over every arc: side states times edges
    pub fn runs_per_point(&self) -> usize {
        self.groups.iter().map(|g| 2 * g.side_states.len()).sum()
    }
}

/// The tables of one side state of one group on one input edge
#[derive(Debug, Clone)]
pub struct ArcTables {
    /// position in Setup::groups
    pub group: usize,
    /// position in the group's side_states
    pub state: usize,
    pub output_rises: bool,
    pub delay: Table,
    pub transition: Table,
    pub energy: Table,
    /// delay and transition at the centre of every interval pair, for pufade grid
    pub centres: Option<[Vec<Vec<f64>>; 2]>,
}

/// Runs the points of one arc in a loaded deck
pub struct ArcRunner<'a> {
    bench: &'a CellBench<'a>,
    setup: &'a Setup,
    arc: &'a Arc,
    // the operating-point draw of each state after the edge
    draws: BTreeMap<State, f64>,
    pub runs: usize,
}

impl<'a> ArcRunner<'a> {
    pub fn new(bench: &'a CellBench<'a>, setup: &'a Setup, arc: &'a Arc) -> ArcRunner<'a> {
        ArcRunner { bench, setup, arc, draws: BTreeMap::new(), runs: 0 }
    }

    fn final_draw(&mut self, sim: &mut Simulator, state: &State) -> Result<f64> {
        let mut after = state.clone();
        after.insert(self.arc.input.clone(), self.arc.rising);
        if let Some(draw) = self.draws.get(&after) {
            return Ok(*draw);
        }
        let draw = self.bench.settled_draw(sim, &after)?;
        self.draws.insert(after, draw);
        Ok(draw)
    }

    /// The slowest side state's delay, and each other figure's worst state
    pub fn point(&mut self, sim: &mut Simulator, group: &ArcGroup, slew_ns: f64, load_pf: f64) -> Result<Sample> {
        let samples = self.point_states(sim, group, slew_ns, load_pf)?;
        worst_of(&samples).with_context(|| format!("{} to {}", group.input, group.output))
    }

    /// One sample a side state, in the group's order
    pub fn point_states(&mut self, sim: &mut Simulator, group: &ArcGroup, slew_ns: f64, load_pf: f64) -> Result<Vec<Sample>> {
        let output_rises = self.arc.rising == (group.sense == Sense::PositiveUnate);
        let edge = Edge {
            pin: &self.arc.input,
            rising: self.arc.rising,
            output: &self.arc.output,
            output_rises,
            slew_ns,
            load_pf,
        };
        let mut samples = Vec::new();
        for state in &group.side_states {
            let draw = self.final_draw(sim, state)?;
            let sample = self.bench.transient(sim, &edge, state, draw)?;
            self.runs += 1;
            if sample.output_rises != output_rises {
                bail!(
                    "{} {} to {}: the output moved against the {} sense",
                    self.bench.subckt.name,
                    group.input,
                    group.output,
                    group.sense.liberty()
                );
            }
            samples.push(sample);
        }
        Ok(samples)
    }

    /// The least load at which a group of this arc reaches `target_ns`, by
    /// secant steps on transition against load
    pub fn limit(&mut self, sim: &mut Simulator, target_ns: f64) -> Result<f64> {
        let mut least = f64::INFINITY;
        let (setup, arc) = (self.setup, self.arc);
        for (_, group) in setup.groups_of(arc) {
            let mut transition = |sim: &mut Simulator, load: f64| -> Result<f64> {
                Ok(self.point(sim, group, MAX_CAP_SLEW_NS, load)?.transition_ns)
            };
            let (mut c0, mut c1) = (0.02, 0.2);
            let (mut t0, mut t1) = (transition(sim, c0)?, transition(sim, c1)?);
            let mut found = None;
            for _ in 0..MAX_CAP_STEPS {
                if (t1 - t0).abs() < 1e-9 {
                    bail!("{}: the transition does not change with load", self.arc.output);
                }
                let next = (c1 + (target_ns - t1) * (c1 - c0) / (t1 - t0)).clamp(c1 / 4.0, c1 * 4.0);
                (c0, t0) = (c1, t1);
                c1 = next;
                t1 = transition(sim, c1)?;
                if ((t1 - target_ns) / target_ns).abs() < MAX_CAP_TOLERANCE {
                    found = Some(c1);
                    break;
                }
            }
            let load = found.with_context(|| {
                format!(
                    "{} {}: no load gives a {target_ns} ns transition within {MAX_CAP_STEPS} steps",
                    self.bench.subckt.name,
                    self.arc.label()
                )
            })?;
            least = least.min(load);
        }
        if !least.is_finite() {
            bail!("{} has no timing group", self.arc.label());
        }
        Ok(least)
    }

    pub fn tables(&mut self, sim: &mut Simulator, slews: &[f64], loads: &[f64], with_centres: bool) -> Result<Vec<ArcTables>> {
        let mut out = Vec::new();
        let (setup, arc) = (self.setup, self.arc);
        for (position, group) in setup.groups_of(arc) {
            let states = group.side_states.len();
            let mut tables: Vec<[Table; 3]> = (0..states).map(|_| [0; 3].map(|_| empty_table(slews, loads))).collect();
            let mut output_rises = None;
            for (i, slew) in slews.iter().enumerate() {
                for (j, load) in loads.iter().enumerate() {
                    for (state, sample) in self.point_states(sim, group, *slew, *load)?.into_iter().enumerate() {
                        output_rises = Some(sample.output_rises);
                        tables[state][0].values[i][j] = sample.delay_ns;
                        tables[state][1].values[i][j] = sample.transition_ns;
                        tables[state][2].values[i][j] = sample.energy_pj;
                    }
                }
            }

            let mut centre_tables: Vec<Option<[Vec<Vec<f64>>; 2]>> = vec![None; states];
            if with_centres {
                let (slew_centres, load_centres) = (centres(slews), centres(loads));
                let empty = vec![vec![0.0; load_centres.len()]; slew_centres.len()];
                let mut found: Vec<[Vec<Vec<f64>>; 2]> = vec![[empty.clone(), empty]; states];
                for (i, slew) in slew_centres.iter().enumerate() {
                    for (j, load) in load_centres.iter().enumerate() {
                        for (state, sample) in self.point_states(sim, group, *slew, *load)?.into_iter().enumerate() {
                            found[state][0][i][j] = sample.delay_ns;
                            found[state][1][i][j] = sample.transition_ns;
                        }
                    }
                }
                centre_tables = found.into_iter().map(Some).collect();
            }

            let output_rises = output_rises.context("an empty index")?;
            for (state, ([delay, transition, energy], centres)) in tables.into_iter().zip(centre_tables).enumerate() {
                out.push(ArcTables { group: position, state, output_rises, delay, transition, energy, centres });
            }
        }
        Ok(out)
    }
}

fn empty_table(slews: &[f64], loads: &[f64]) -> Table {
    Table { slews_ns: slews.to_vec(), loads_pf: loads.to_vec(), values: vec![vec![0.0; loads.len()]; slews.len()] }
}

/// Pin capacitance and the leakage of every input state
pub struct Statics {
    pub inputs: Vec<InputPin>,
    pub leakage: Vec<Leakage>,
    pub runs: usize,
}

pub fn statics(sim: &mut Simulator, bench: &CellBench, setup: &Setup, job: &CellJob) -> Result<Statics> {
    // pin capacitance, with the side inputs at the first state that sensitises the pin
    let mut inputs = Vec::new();
    let mut runs = 0;
    for input in &setup.inputs {
        let group = setup
            .groups
            .iter()
            .find(|g| &g.input == input)
            .with_context(|| format!("{}: input {input} reaches no output", job.cell))?;
        let (rise, fall) = bench.input_capacitance(sim, input, &group.side_states[0], &group.output)?;
        runs += 2;
        inputs.push(InputPin { name: input.clone(), rise_capacitance: rise, fall_capacitance: fall });
    }

    let mut leakage = Vec::new();
    for state in all_states(&setup.inputs) {
        let drawn = bench.leakage(sim, &state)?;
        leakage.push(Leakage { when: when(&state), supplies: vec![("VPWR".into(), drawn.vpwr_nw), ("VPB".into(), drawn.vpb_nw)] });
    }
    Ok(Statics { inputs, leakage, runs })
}

/// The cell's model from its jobs' results. `limits` holds max_capacitance
/// of each output, and `tables` every arc's tables.
pub fn assemble(job: &CellJob, setup: &Setup, limits: &BTreeMap<String, f64>, statics: Statics, tables: &[ArcTables]) -> Result<CellModel> {
    let mut timing: BTreeMap<String, Vec<TimingGroup>> = BTreeMap::new();
    for (position, group) in setup.groups.iter().enumerate() {
        for (state, condition) in conditions(&setup.groups, position).into_iter().enumerate() {
            let find = |output_rises: bool| -> Result<&ArcTables> {
                tables.iter().find(|t| t.group == position && t.state == state && t.output_rises == output_rises).with_context(|| {
                    let edge = if output_rises { "rising" } else { "falling" };
                    format!("{}: no {edge} tables from {} to {} in side state {state}", job.cell, group.input, group.output)
                })
            };
            let (rise, fall) = (find(true)?, find(false)?);
            timing.entry(group.output.clone()).or_default().push(TimingGroup {
                related_pin: group.input.clone(),
                sense: group.sense,
                condition,
                cell_rise: rise.delay.clone(),
                cell_fall: fall.delay.clone(),
                rise_transition: rise.transition.clone(),
                fall_transition: fall.transition.clone(),
                rise_power: rise.energy.clone(),
                fall_power: fall.energy.clone(),
            });
        }
    }

    let outputs = setup
        .outputs
        .iter()
        .map(|name| {
            let function = setup
                .kit
                .pins
                .iter()
                .find(|p| &p.name == name)
                .and_then(|p| p.function.clone())
                .with_context(|| format!("{}: output {name} has no function", job.cell))?;
            let max_capacitance = *limits.get(name).with_context(|| format!("{}: no max_capacitance for {name}", job.cell))?;
            Ok(OutputPin { name: name.clone(), function, max_capacitance, timing: timing.remove(name).unwrap_or_default() })
        })
        .collect::<Result<Vec<_>>>()?;

    Ok(CellModel { name: job.cell.clone(), area: lef_area(&job.cell)?, inputs: statics.inputs, outputs, leakage: statics.leakage })
}

/// A fresh corner gets the extracted netlist unchanged, and an aged corner
/// takes the one pufade age wrote from that extraction
pub fn prepare_netlist(extracted: &Path, netlists: &Path, corner: &Corner, cell: &str) -> Result<PathBuf> {
    let source = extracted.join(format!("{cell}.spice"));
    let folder = netlists.join(&corner.name);
    if corner.aged_years.is_some() {
        let target = folder.join(format!("{cell}.sp"));
        crate::spice::check_aged_netlist(&target, &source)?;
        return Ok(target);
    }
    std::fs::create_dir_all(&folder)?;
    let target = folder.join(format!("{cell}.sp"));
    std::fs::copy(&source, &target)
        .with_context(|| format!("cannot copy {} (run signoff extract signoff/pufade.toml first)", source.display()))?;
    Ok(target)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(delay_ns: f64, transition_ns: f64, energy_pj: f64) -> Sample {
        Sample { delay_ns, transition_ns, energy_pj, output_rises: false, settled_ns: 1.0 }
    }

    #[test]
    fn every_table_takes_its_own_worst_state() {
        // the slower state has the sharper edge and draws less
        let slow = sample(0.120, 0.050, 0.0021);
        let fast = sample(0.100, 0.070, 0.0034);
        for states in [[slow, fast], [fast, slow]] {
            let worst = worst_of(&states).unwrap();
            assert_eq!((worst.delay_ns, worst.transition_ns, worst.energy_pj), (0.120, 0.070, 0.0034));
        }

        // negative energies: the greater is the one nearer zero
        let states = [sample(0.1, 0.05, -0.0011), sample(0.1, 0.05, -0.0013)];
        assert_eq!(worst_of(&states).unwrap().energy_pj, -0.0011);
    }

    #[test]
    fn mixed_or_missing_states_fail() {
        assert!(worst_of(&[]).is_err());
        let rising = Sample { output_rises: true, ..sample(0.1, 0.05, 0.002) };
        assert!(worst_of(&[sample(0.1, 0.05, 0.002), rising]).is_err());
        assert!(worst_of(&[sample(f64::NAN, 0.05, 0.002)]).is_err());
    }
}
