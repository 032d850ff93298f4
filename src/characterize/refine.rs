// pufade grid: one index a cell, refined until bilinear interpolation holds at every centre

use std::fmt;
use std::time::Instant;

use anyhow::{Context, Result, bail, ensure};

use crate::characterize::grid::{centres, last_load_pf, misses, refine_shared, split_axis, start_loads_pf, start_slews_ns};
use crate::characterize::arcs::when;
use crate::characterize::library::{Options, Outcome, Plan, Work, execute, jobs};
use crate::kit::Corner;
use crate::liberty::model::Table;
use crate::liberty::tables::bilinear;
use crate::ngspice::Pool;

pub const ROUNDS: usize = 8;

#[derive(Debug, Clone, PartialEq)]
pub struct Index {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
}

/// One table on the index with its simulated centres
#[derive(Debug, Clone)]
pub struct SampledTable {
    /// corner, table and arc
    pub name: String,
    pub table: Table,
    /// [slew interval][load interval]
    pub centres: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CentreMiss {
    pub table: String,
    pub slew_ns: f64,
    pub load_pf: f64,
    pub simulated_ns: f64,
    pub interpolated_ns: f64,
}

impl fmt::Display for CentreMiss {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{} at slew {:.5} ns and load {:.6} pF: simulated {:.5} ns, interpolated {:.5} ns",
            self.table, self.slew_ns, self.load_pf, self.simulated_ns, self.interpolated_ns
        )
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Refinement {
    pub index: Index,
    pub rounds: usize,
}

pub fn centre_misses(tables: &[SampledTable]) -> Result<Vec<CentreMiss>> {
    let mut found = Vec::new();
    for sampled in tables {
        let slews = centres(&sampled.table.slews_ns);
        let loads = centres(&sampled.table.loads_pf);
        ensure!(
            sampled.centres.len() == slews.len(),
            "{}: {} rows of centre values for {} slew intervals",
            sampled.name,
            sampled.centres.len(),
            slews.len()
        );

        for (row, &slew_ns) in sampled.centres.iter().zip(&slews) {
            ensure!(
                row.len() == loads.len(),
                "{}: {} centre values in a row for {} load intervals",
                sampled.name,
                row.len(),
                loads.len()
            );
            for (&simulated_ns, &load_pf) in row.iter().zip(&loads) {
                let interpolated_ns = bilinear(&sampled.table, slew_ns, load_pf).with_context(|| sampled.name.clone())?;
                if misses(interpolated_ns, simulated_ns) {
                    found.push(CentreMiss { table: sampled.name.clone(), slew_ns, load_pf, simulated_ns, interpolated_ns });
                }
            }
        }
    }
    Ok(found)
}

/// Refines `start` from the tables that `sample` simulates on each index. An
/// index whose axes are both full while centres still miss is an error that
/// names every miss.
pub fn refine_index<F>(start: Index, mut sample: F) -> Result<Refinement>
where
    F: FnMut(&Index) -> Result<Vec<SampledTable>>,
{
    let mut index = start;
    for round in 1..=ROUNDS {
        let tables = sample(&index).with_context(|| format!("round {round}"))?;

        // on the index asked for, so the last load stays
        for sampled in &tables {
            ensure!(
                sampled.table.slews_ns == index.slews_ns && sampled.table.loads_pf == index.loads_pf,
                "round {round}: {} is not on the index it was simulated for",
                sampled.name
            );
        }

        let pairs: Vec<(&Table, &[Vec<f64>])> = tables.iter().map(|t| (&t.table, t.centres.as_slice())).collect();
        let (slew_cells, load_cells) = refine_shared(&pairs).with_context(|| format!("round {round}"))?;
        if slew_cells.is_empty() && load_cells.is_empty() {
            let missed = centre_misses(&tables)?;
            if missed.is_empty() {
                return Ok(Refinement { index, rounds: round });
            }
            let verb = if missed.len() == 1 { "centre still misses" } else { "centres still miss" };
            let lines: String = missed.iter().map(|miss| format!("\n  {miss}")).collect();
            bail!(
                "{} {verb} on {} slews by {} loads:{lines}",
                missed.len(),
                index.slews_ns.len(),
                index.loads_pf.len()
            );
        }

        index = Index {
            slews_ns: split_axis(&index.slews_ns, &slew_cells)?,
            loads_pf: split_axis(&index.loads_pf, &load_cells)?,
        };
    }
    bail!("the index still changes after {ROUNDS} rounds")
}

/// A committed index whose load axis must reach `last_load_pf`: its last load
/// moves out to it, and every other point stays, so the refinement that
/// follows only adds points where the wider last interval misses.
pub fn extended(committed: &Index, last_load_pf: f64) -> Result<Index> {
    let Some(&last) = committed.loads_pf.last() else { bail!("the committed load axis is empty") };
    if last_load_pf <= last {
        return Ok(committed.clone());
    }
    let mut loads_pf = committed.loads_pf.clone();
    *loads_pf.last_mut().unwrap() = last_load_pf;
    Ok(Index { slews_ns: committed.slews_ns.clone(), loads_pf })
}

/// Refines the index of `cell` over `corners`, which share it, from the
/// start grid, or from the committed one when `committed` is given. The load
/// axis reaches the greatest max_capacitance of `corners` and of `reach`,
/// corners that the cell is characterised at but whose tables do not refine it.
pub fn refine_cell(
    pool: &Pool,
    cell: &str,
    corners: &[Corner],
    reach: &[Corner],
    options: &Options,
    committed: Option<&Index>,
) -> Result<Refinement> {
    let started = Instant::now();
    let mut every = corners.to_vec();
    every.extend(reach.iter().filter(|corner| !corners.iter().any(|c| c.name == corner.name)).cloned());
    let plan = Plan::new(jobs(&every, &[cell.to_string()], options)?)?;
    let refined: Vec<usize> = (0..plan.jobs.len()).filter(|&p| corners.iter().any(|c| c.name == plan.jobs[p].corner.name)).collect();
    let mut times = Vec::new();

    // max_capacitance at every corner
    let mut limits = Vec::new();
    for (position, found) in crate::characterize::library::limits(pool, &plan, started, &mut times).into_iter().enumerate() {
        let found = found.with_context(|| plan.name(position))?;
        limits.extend(found.into_values());
    }
    let last = last_load_pf(&limits).with_context(|| cell.to_string())?;
    let start = match committed {
        Some(index) => extended(index, last).with_context(|| cell.to_string())?,
        None => Index { slews_ns: start_slews_ns(), loads_pf: start_loads_pf(last) },
    };

    let sample = |index: &Index| -> Result<Vec<SampledTable>> {
        let mut works = Vec::new();
        for &position in &refined {
            for arc in plan.setups[position].arcs() {
                works.push(Work::Tables {
                    cell: position,
                    arc,
                    slews_ns: index.slews_ns.clone(),
                    loads_pf: index.loads_pf.clone(),
                    centres: true,
                });
            }
        }

        let mut tables = Vec::new();
        for (work, (result, _)) in works.iter().zip(execute(pool, &plan, &works, started)) {
            let Work::Tables { cell: position, .. } = work else { continue };
            let corner = &plan.jobs[*position].corner.name;
            let Outcome::Tables(found) = result? else { bail!("{corner}: a table job returned something else") };
            for arc_tables in found {
                let group = &plan.setups[*position].groups[arc_tables.group];
                let state = match when(&group.side_states[arc_tables.state]) {
                    state if state.is_empty() => String::new(),
                    state => format!(" when {state}"),
                };
                let arc = format!("{} to {} ({}){state}", group.input, group.output, group.sense.liberty());
                let [delay, transition] = arc_tables.centres.context("no centre values")?;
                let (delay_kind, transition_kind) =
                    if arc_tables.output_rises { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
                tables.push(SampledTable { name: format!("{corner} {delay_kind} {arc}"), table: arc_tables.delay, centres: delay });
                tables.push(SampledTable {
                    name: format!("{corner} {transition_kind} {arc}"),
                    table: arc_tables.transition,
                    centres: transition,
                });
            }
        }
        Ok(tables)
    };

    refine_index(start, sample).with_context(|| cell.to_string())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterize::grid::MAX_POINTS;
    use crate::liberty::tables::geometric;

    fn start() -> Index {
        Index { slews_ns: start_slews_ns(), loads_pf: start_loads_pf(0.2) }
    }

    fn on_grid(slews: &[f64], loads: &[f64], surface: &impl Fn(f64, f64) -> f64) -> Vec<Vec<f64>> {
        slews.iter().map(|&slew| loads.iter().map(|&load| surface(slew, load)).collect()).collect()
    }

    fn sampled(name: &str, index: &Index, surface: impl Fn(f64, f64) -> f64) -> SampledTable {
        SampledTable {
            name: name.into(),
            table: Table {
                slews_ns: index.slews_ns.clone(),
                loads_pf: index.loads_pf.clone(),
                values: on_grid(&index.slews_ns, &index.loads_pf, &surface),
            },
            centres: on_grid(&centres(&index.slews_ns), &centres(&index.loads_pf), &surface),
        }
    }

    // value at fractions t (slew) and u (load) of a cell, worked out apart from tables::bilinear
    fn by_hand(corners: [[f64; 2]; 2], t: f64, u: f64) -> f64 {
        let low = corners[0][0] + u * (corners[0][1] - corners[0][0]);
        let high = corners[1][0] + u * (corners[1][1] - corners[1][0]);
        low + t * (high - low)
    }

    // a geometric centre lies 1 / (1 + sqrt(r)) into an interval of ratio r
    fn fraction(ratio: f64) -> f64 {
        1.0 / (1.0 + ratio.sqrt())
    }

    #[test]
    fn centre_misses_at_the_limits() {
        // ratios 10 then 5 on both axes, and no two values alike
        let slews = vec![0.01, 0.1, 0.5];
        let loads = vec![0.001, 0.01, 0.05];
        let (first, last) = (fraction(10.0), fraction(5.0));

        // 100 ps to 400 ps, where 2.5% is above the 1 ps floor
        let slow = Table {
            slews_ns: slews.clone(),
            loads_pf: loads.clone(),
            values: vec![vec![0.10, 0.12, 0.17], vec![0.14, 0.18, 0.26], vec![0.21, 0.27, 0.40]],
        };
        // 10 ps to 30 ps, where the 1 ps floor rules
        let fast = Table {
            slews_ns: slews,
            loads_pf: loads,
            values: vec![vec![0.010, 0.012, 0.015], vec![0.013, 0.016, 0.021], vec![0.017, 0.022, 0.030]],
        };

        let exact = |table: &Table| -> Vec<Vec<f64>> {
            let v = &table.values;
            let cell = |i: usize, j: usize| [[v[i][j], v[i][j + 1]], [v[i + 1][j], v[i + 1][j + 1]]];
            let part = [first, last];
            (0..2).map(|i| (0..2).map(|j| by_hand(cell(i, j), part[i], part[j])).collect()).collect()
        };
        let slow_exact = exact(&slow);
        let fast_exact = exact(&fast);
        let with_last = |table: &Table, centres: &[Vec<f64>], simulated: f64, name: &str| {
            let mut centres = centres.to_vec();
            centres[1][1] = simulated;
            SampledTable { name: name.into(), table: table.clone(), centres }
        };

        // the last cell's centre interpolates to 0.23731 ns and 0.019686 ns
        let slow_centre = slow_exact[1][1];
        let fast_centre = fast_exact[1][1];
        assert!((slow_centre - 0.23731).abs() < 1e-5 && (fast_centre - 0.019686).abs() < 1e-6);

        // over and under name the interpolation against the simulation
        let inside = [
            with_last(&slow, &slow_exact, slow_centre / 1.024, "slow over"),
            with_last(&slow, &slow_exact, slow_centre / 0.976, "slow under"),
            with_last(&fast, &fast_exact, fast_centre - 0.0009, "fast over"),
            with_last(&fast, &fast_exact, fast_centre + 0.0009, "fast under"),
        ];
        assert_eq!(centre_misses(&inside).unwrap(), vec![]);

        let past = [
            with_last(&slow, &slow_exact, slow_centre / 1.026, "slow over"),
            with_last(&slow, &slow_exact, slow_centre / 0.974, "slow under"),
            with_last(&fast, &fast_exact, fast_centre - 0.0011, "fast over"),
            with_last(&fast, &fast_exact, fast_centre + 0.0011, "fast under"),
        ];
        let found = centre_misses(&past).unwrap();
        let names: Vec<&str> = found.iter().map(|miss| miss.table.as_str()).collect();
        assert_eq!(names, ["slow over", "slow under", "fast over", "fast under"]);

        let miss = &found[2];
        assert!((miss.slew_ns - 0.05f64.sqrt()).abs() < 1e-12);
        assert!((miss.load_pf - 0.0005f64.sqrt()).abs() < 1e-12);
        assert!((miss.interpolated_ns - fast_centre).abs() < 1e-12);
        assert_eq!(miss.simulated_ns, fast_centre - 0.0011);
    }

    #[test]
    fn an_extended_axis_moves_only_its_last_load() {
        let committed = Index { slews_ns: vec![0.005, 0.05, 1.5], loads_pf: vec![0.0005, 0.004, 0.03, 0.0785] };
        assert_eq!(extended(&committed, 0.0785).unwrap(), committed);
        assert_eq!(extended(&committed, 0.07).unwrap(), committed);
        let moved = extended(&committed, 0.0786).unwrap();
        assert_eq!(moved.slews_ns, committed.slews_ns);
        assert_eq!(moved.loads_pf, [0.0005, 0.004, 0.03, 0.0786]);
        assert!(extended(&Index { slews_ns: vec![0.005], loads_pf: vec![] }, 0.1).is_err());
    }

    #[test]
    fn centre_misses_bad_shape() {
        let mut short = sampled("plane", &start(), |slew, load| 0.02 + 0.1 * slew + 3.0 * load);
        short.centres[3].pop();
        assert!(centre_misses(&[short.clone()]).is_err());
        short.centres.pop();
        assert!(centre_misses(&[short]).is_err());
    }

    #[test]
    fn curvature_in_slew_is_refined_on_the_slew_axis() {
        let surface = |slew: f64, load: f64| 0.02 + 0.1 * slew * slew + 3.0 * load;
        let mut asked = Vec::new();
        let refined = refine_index(start(), |index| {
            asked.push(index.clone());
            Ok(vec![sampled("curved", index, surface)])
        })
        .unwrap();

        assert!(refined.rounds > 1);
        assert_eq!(asked.len(), refined.rounds);
        assert_eq!(asked.last(), Some(&refined.index));
        assert!(refined.index.slews_ns.len() > start().slews_ns.len());
        assert!(refined.index.slews_ns.len() <= MAX_POINTS);
        assert_eq!(refined.index.loads_pf, start().loads_pf);
        assert_eq!(centre_misses(&[sampled("curved", &refined.index, surface)]).unwrap(), vec![]);
    }

    #[test]
    fn noisy_surface_fails_naming_its_misses() {
        // up to 10% off a plane, so no axis of MAX_POINTS points can follow it
        let noise = |x: f64| ((x * 12.9898).sin() * 43758.5453).rem_euclid(1.0) * 0.2 - 0.1;
        let surface = move |slew: f64, load: f64| (0.05 + 0.2 * slew + 2.0 * load) * (1.0 + noise(slew * 1e3 + load * 1e5));
        let mut last = None;
        let error = refine_index(start(), |index| {
            last = Some(index.clone());
            Ok(vec![sampled("tt_150C_1v80 cell_fall A to Y (negative_unate)", index, surface)])
        })
        .unwrap_err();

        let last = last.unwrap();
        assert_eq!((last.slews_ns.len(), last.loads_pf.len()), (MAX_POINTS, MAX_POINTS));
        let misses = centre_misses(&[sampled("noisy", &last, surface)]).unwrap();
        assert!(!misses.is_empty());

        let text = format!("{error:#}");
        assert!(text.starts_with(&format!("{} centres still miss on {MAX_POINTS} slews by {MAX_POINTS} loads:", misses.len())), "{text}");
        assert_eq!(text.lines().count(), misses.len() + 1);
        let first = &misses[0];
        assert!(text.contains(&format!(
            "tt_150C_1v80 cell_fall A to Y (negative_unate) at slew {:.5} ns and load {:.6} pF: simulated {:.5} ns, interpolated {:.5} ns",
            first.slew_ns, first.load_pf, first.simulated_ns, first.interpolated_ns
        )));
    }

    #[test]
    fn rounds_beyond_the_limit_fail() {
        // a plane whose first centre always sits 50% high adds one point a round
        let plane = |slew: f64, load: f64| 0.05 + 0.2 * slew + 2.0 * load;
        let mut rounds = 0;
        let error = refine_index(start(), |index| {
            rounds += 1;
            let mut table = sampled("plane", index, plane);
            table.centres[0][0] *= 1.5;
            Ok(vec![table])
        })
        .unwrap_err();
        assert_eq!(rounds, ROUNDS);
        assert_eq!(format!("{error:#}"), format!("the index still changes after {ROUNDS} rounds"));
    }

    #[test]
    fn sampling_errors_fail() {
        let error = refine_index(start(), |_| bail!("worker 3 lost its simulator")).unwrap_err();
        assert_eq!(format!("{error:#}"), "round 1: worker 3 lost its simulator");

        assert!(refine_index(start(), |_| Ok(vec![])).is_err());

        // a table on another index than the one asked for
        let error = refine_index(start(), |index| {
            let mut moved = index.clone();
            moved.loads_pf = geometric(0.0005, 0.18, 8);
            Ok(vec![sampled("moved", &moved, |slew, load| slew + load)])
        })
        .unwrap_err();
        assert!(format!("{error:#}").contains("moved is not on the index"));
    }
}
