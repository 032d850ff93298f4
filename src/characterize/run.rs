// One cell at one corner: every arc, capacitance, leakage state and limit

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::characterize::arcs::{ArcGroup, all_states, arc_groups, greatest, when};
use crate::characterize::grid::{GridFile, last_load_pf, start_loads_pf, start_slews_ns};
use crate::characterize::measure::{CellBench, Sample, Thresholds, read_template};
use crate::liberty::model::{CellModel, InputPin, Leakage, OutputPin, Sense, Table, TimingGroup};
use crate::kit::Corner;
use crate::liberty::kit::{Direction, KitCell, kit_cell, lef_area};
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

pub fn pins(cell: &KitCell, direction: Direction) -> Vec<String> {
    cell.pins.iter().filter(|p| p.direction == direction).map(|p| p.name.clone()).collect()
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
    })
}

fn group_point(bench: &CellBench, sim: &mut Simulator, group: &ArcGroup, rising: bool, slew_ns: f64, load_pf: f64) -> Result<Sample> {
    let mut samples = Vec::new();
    for state in &group.side_states {
        let sample = bench.transient(sim, &group.input, rising, state, &group.output, slew_ns, load_pf)?;
        let expected = rising == (group.sense == Sense::PositiveUnate);
        if sample.output_rises != expected {
            bail!("{} {} to {}: the output moved against the {} sense", bench.subckt.name, group.input, group.output, group.sense.liberty());
        }
        samples.push(sample);
    }
    worst_of(&samples).with_context(|| format!("{} to {}", group.input, group.output))
}

// secant steps on transition against load
pub fn max_capacitance(bench: &CellBench, sim: &mut Simulator, groups: &[ArcGroup], output: &str, target_ns: f64) -> Result<f64> {
    let mut least = f64::INFINITY;
    for group in groups.iter().filter(|g| g.output == output) {
        for rising in [true, false] {
            let transition = |sim: &mut Simulator, load: f64| -> Result<f64> {
                Ok(group_point(bench, sim, group, rising, MAX_CAP_SLEW_NS, load)?.transition_ns)
            };
            let (mut c0, mut c1) = (0.02, 0.2);
            let (mut t0, mut t1) = (transition(sim, c0)?, transition(sim, c1)?);
            let mut found = None;
            for _ in 0..MAX_CAP_STEPS {
                if (t1 - t0).abs() < 1e-9 {
                    bail!("{output}: the transition does not change with load");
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
                format!("{} {output}: no load gives a {target_ns} ns transition within {MAX_CAP_STEPS} steps", bench.subckt.name)
            })?;
            least = least.min(load);
        }
    }
    if !least.is_finite() {
        bail!("{output} has no arc");
    }
    Ok(least)
}

fn empty_table(slews: &[f64], loads: &[f64]) -> Table {
    Table { slews_ns: slews.to_vec(), loads_pf: loads.to_vec(), values: vec![vec![0.0; loads.len()]; slews.len()] }
}

pub struct Setup {
    pub kit: KitCell,
    pub groups: Vec<ArcGroup>,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub netlist: Netlist,
}

impl Setup {
    pub fn new(job: &CellJob) -> Result<Setup> {
        let kit = kit_cell(&job.cell)?;
        let groups = arc_groups(&kit)?;
        let inputs = pins(&kit, Direction::Input);
        let outputs = pins(&kit, Direction::Output);
        let netlist = crate::spice::parse_file(&job.netlist)?;
        netlist.subckt(&job.cell)?;
        Ok(Setup { kit, groups, inputs, outputs, netlist })
    }

    pub fn load<'a>(&'a self, sim: &mut Simulator, job: &'a CellJob) -> Result<CellBench<'a>> {
        let subckt = self.netlist.subckt(&job.cell)?;
        let bench = CellBench::new(subckt, &job.corner, &self.inputs, &self.outputs, job.thresholds.clone())?;
        let deck = bench.deck(&read_template(&job.template)?, &job.header)?;
        sim.load(&deck)?;
        Ok(bench)
    }
}

// by group: [cell_rise, cell_fall, rise_transition, fall_transition][slew interval][load interval]
pub fn centre_values(sim: &mut Simulator, job: &CellJob, slews: &[f64], loads: &[f64]) -> Result<Vec<[Vec<Vec<f64>>; 4]>> {
    let setup = Setup::new(job)?;
    let bench = setup.load(sim, job)?;
    let slew_centres = crate::characterize::grid::centres(slews);
    let load_centres = crate::characterize::grid::centres(loads);
    let mut out = Vec::new();
    for group in &setup.groups {
        let mut tables: [Vec<Vec<f64>>; 4] = std::array::from_fn(|_| vec![vec![0.0; load_centres.len()]; slew_centres.len()]);
        for (i, slew) in slew_centres.iter().enumerate() {
            for (j, load) in load_centres.iter().enumerate() {
                for rising in [true, false] {
                    let sample = group_point(&bench, sim, group, rising, *slew, *load)?;
                    let base = if sample.output_rises { 0 } else { 1 };
                    tables[base][i][j] = sample.delay_ns;
                    tables[base + 2][i][j] = sample.transition_ns;
                }
            }
        }
        out.push(tables);
    }
    Ok(out)
}

fn output_limits(bench: &CellBench, sim: &mut Simulator, setup: &Setup, job: &CellJob) -> Result<BTreeMap<String, f64>> {
    let mut limits = BTreeMap::new();
    for output in &setup.outputs {
        limits.insert(output.clone(), max_capacitance(bench, sim, &setup.groups, output, job.max_transition_ns)?);
    }
    Ok(limits)
}

/// max_capacitance of every output, without the tables
pub fn max_capacitances(sim: &mut Simulator, job: &CellJob) -> Result<BTreeMap<String, f64>> {
    let setup = Setup::new(job)?;
    let bench = setup.load(sim, job)?;
    output_limits(&bench, sim, &setup, job)
}

pub fn characterize_cell(sim: &mut Simulator, job: &CellJob) -> Result<CellModel> {
    let setup = Setup::new(job)?;
    let bench = setup.load(sim, job)?;
    let (kit, groups, inputs, outputs) = (&setup.kit, &setup.groups, &setup.inputs, &setup.outputs);

    // limits and index
    let limits = output_limits(&bench, sim, &setup, job)?;
    let greatest_limit = limits.values().copied().fold(0.0, f64::max);
    let (slews, loads) = match &job.grid {
        Some(grid) => (grid.slews_ns.clone(), grid.loads_pf.clone()),
        None => (start_slews_ns(), start_loads_pf(last_load_pf(&limits.values().copied().collect::<Vec<_>>())?)),
    };

    // a load up to max_capacitance is legal, so the index must reach it
    let last_load = loads[loads.len() - 1];
    if last_load < greatest_limit {
        bail!(
            "{} at {}: the load index ends at {last_load} pF, short of max_capacitance {greatest_limit} pF; refine the grid again",
            job.cell,
            job.corner.name
        );
    }

    // timing and internal energy at every point
    let mut timing: BTreeMap<String, Vec<TimingGroup>> = BTreeMap::new();
    for group in groups {
        let mut tables: Vec<Table> = (0..6).map(|_| empty_table(&slews, &loads)).collect();
        for (i, slew) in slews.iter().enumerate() {
            for (j, load) in loads.iter().enumerate() {
                for rising in [true, false] {
                    let sample = group_point(&bench, sim, group, rising, *slew, *load)?;
                    let base = if sample.output_rises { 0 } else { 1 };
                    tables[base].values[i][j] = sample.delay_ns;
                    tables[base + 2].values[i][j] = sample.transition_ns;
                    tables[base + 4].values[i][j] = sample.energy_pj;
                }
            }
        }
        let mut tables = tables.into_iter();
        let mut next = || tables.next().unwrap();
        timing.entry(group.output.clone()).or_default().push(TimingGroup {
            related_pin: group.input.clone(),
            sense: group.sense,
            cell_rise: next(),
            cell_fall: next(),
            rise_transition: next(),
            fall_transition: next(),
            rise_power: next(),
            fall_power: next(),
        });
    }

    // pin capacitance, with the side inputs at the first state that sensitises the pin
    let mut input_pins = Vec::new();
    for input in inputs {
        let group = groups
            .iter()
            .find(|g| &g.input == input)
            .with_context(|| format!("{}: input {input} reaches no output", job.cell))?;
        let (rise, fall) = bench.input_capacitance(sim, input, &group.side_states[0], &group.output)?;
        input_pins.push(InputPin { name: input.clone(), rise_capacitance: rise, fall_capacitance: fall });
    }

    // leakage at every input state
    let mut leakage = Vec::new();
    for state in all_states(inputs) {
        let drawn = bench.leakage(sim, &state)?;
        leakage.push(Leakage { when: when(&state), supplies: vec![("VPWR".into(), drawn.vpwr_nw), ("VPB".into(), drawn.vpb_nw)] });
    }

    let output_pins = outputs
        .iter()
        .map(|name| {
            let function = kit
                .pins
                .iter()
                .find(|p| &p.name == name)
                .and_then(|p| p.function.clone())
                .with_context(|| format!("{}: output {name} has no function", job.cell))?;
            Ok(OutputPin {
                name: name.clone(),
                function,
                max_capacitance: limits[name],
                timing: timing.remove(name).unwrap_or_default(),
            })
        })
        .collect::<Result<Vec<_>>>()?;

    Ok(CellModel {
        name: job.cell.clone(),
        area: lef_area(&job.cell)?,
        inputs: input_pins,
        outputs: output_pins,
        leakage,
    })
}

// a fresh corner takes the extracted netlist unchanged
pub fn prepare_netlist(extracted: &Path, netlists: &Path, corner: &str, cell: &str) -> Result<PathBuf> {
    let source = extracted.join(format!("{cell}.spice"));
    let folder = netlists.join(corner);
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
        Sample { delay_ns, transition_ns, energy_pj, output_rises: false }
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
