// Table indices: the start grid, interpolation and refinement at cell centres

use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};
use serde::{Deserialize, Serialize};

use crate::liberty::model::Table;
use crate::liberty::tables::{bilinear_in, check_axis, check_table, geometric};

pub const START_POINTS: usize = 8;
pub const FIRST_SLEW_NS: f64 = 0.005;
pub const LAST_SLEW_NS: f64 = 1.5;
pub const FIRST_LOAD_PF: f64 = 0.0005;
pub const MAX_POINTS: usize = 20;

// a centre misses when it is off by more than the larger of the two
pub const RELATIVE_TOLERANCE: f64 = 0.025;
pub const ABSOLUTE_TOLERANCE_NS: f64 = 0.001;

/// The last load sits 1% past the greatest max_capacitance, so that a rebuilt
/// max_capacitance up to 1% higher still lies on the table.
pub const LOAD_MARGIN: f64 = 0.01;

// steps of 0.1 fF
const LOAD_STEPS_PER_PF: f64 = 10_000.0;

pub fn start_slews_ns() -> Vec<f64> {
    geometric(FIRST_SLEW_NS, LAST_SLEW_NS, START_POINTS)
}

pub fn start_loads_pf(max_capacitance_pf: f64) -> Vec<f64> {
    geometric(FIRST_LOAD_PF, max_capacitance_pf, START_POINTS)
}

/// Last load of a shared index: the greatest max_capacitance of the corners
/// plus the margin, rounded up to the next 0.1 fF.
pub fn last_load_pf(max_capacitances_pf: &[f64]) -> Result<f64> {
    ensure!(!max_capacitances_pf.is_empty(), "no max_capacitance to end the load axis at");
    if let Some(bad) = max_capacitances_pf.iter().find(|&&value| !(value.is_finite() && value > FIRST_LOAD_PF)) {
        bail!("max_capacitance {bad} pF cannot end a load axis that starts at {FIRST_LOAD_PF} pF");
    }
    let greatest = max_capacitances_pf.iter().copied().fold(0.0, f64::max);
    Ok((greatest * (1.0 + LOAD_MARGIN) * LOAD_STEPS_PER_PF).ceil() / LOAD_STEPS_PER_PF)
}

// geometric means of neighbouring points
pub fn centres(axis: &[f64]) -> Vec<f64> {
    axis.windows(2).map(|pair| (pair[0] * pair[1]).sqrt()).collect()
}

/// `axis` with the centre of every listed interval added.
pub fn split_axis(axis: &[f64], intervals: &[usize]) -> Result<Vec<f64>> {
    check_axis("axis", axis)?;
    let middles = centres(axis);
    let mut points = axis.to_vec();
    for &interval in intervals {
        let middle = *middles
            .get(interval)
            .with_context(|| format!("interval {interval} is past the {} of the axis", middles.len()))?;
        points.push(middle);
    }
    points.sort_by(f64::total_cmp);
    points.dedup();
    ensure!(
        points.len() <= MAX_POINTS,
        "the axis would grow to {} points, more than {MAX_POINTS}",
        points.len()
    );
    Ok(points)
}

fn tolerance(simulated_ns: f64) -> f64 {
    (RELATIVE_TOLERANCE * simulated_ns.abs()).max(ABSOLUTE_TOLERANCE_NS)
}

/// A NaN on either side always misses.
pub fn misses(interpolated_ns: f64, simulated_ns: f64) -> bool {
    let gap = (interpolated_ns - simulated_ns).abs();
    !gap.is_finite() || gap > tolerance(simulated_ns)
}

// slew and load intervals to split, from centre_values[slew interval][load interval]
pub fn refine_axes(table: &Table, centre_values: &[Vec<f64>]) -> Result<(Vec<usize>, Vec<usize>)> {
    refine_shared(&[(table, centre_values)])
}

/// A missed centre is split on the axis whose curvature explains more of the
/// miss, because bilinear interpolation is exact for the cross term. Once both
/// axes hold MAX_POINTS the miss stays, so an empty answer does not mean that
/// every centre fits.
pub fn refine_shared(tables: &[(&Table, &[Vec<f64>])]) -> Result<(Vec<usize>, Vec<usize>)> {
    let Some((first, _)) = tables.first() else {
        bail!("no tables to refine");
    };
    let (slews, loads) = (&first.slews_ns, &first.loads_pf);

    let mut wanted = Vec::new();
    for (number, (table, centre_values)) in tables.iter().enumerate() {
        check_table(table).with_context(|| format!("table {number}"))?;
        ensure!(
            &table.slews_ns == slews && &table.loads_pf == loads,
            "table {number} has another index than table 0"
        );
        ensure!(
            slews.len() >= 3 && loads.len() >= 3,
            "table {number} is {} by {}, too small to judge curvature",
            slews.len(),
            loads.len()
        );
        misses_of(table, centre_values, &mut wanted).with_context(|| format!("table {number}"))?;
    }

    // worst first, then by position
    wanted.sort_by(|a, b| b.score.total_cmp(&a.score).then((a.i, a.j).cmp(&(b.i, b.j))));

    let mut slew_cells: Vec<usize> = Vec::new();
    let mut load_cells: Vec<usize> = Vec::new();
    for miss in wanted {
        let slew_choice = (miss.i, &mut slew_cells, slews.len());
        let load_choice = (miss.j, &mut load_cells, loads.len());
        let order = if miss.slew_first {
            [slew_choice, load_choice]
        } else {
            [load_choice, slew_choice]
        };
        for (cell, chosen, points) in order {
            if chosen.contains(&cell) {
                break;
            }
            if points + chosen.len() < MAX_POINTS {
                chosen.push(cell);
                break;
            }
        }
    }

    slew_cells.sort_unstable();
    load_cells.sort_unstable();
    Ok((slew_cells, load_cells))
}

struct Miss {
    i: usize,
    j: usize,
    // gap over tolerance
    score: f64,
    slew_first: bool,
}

fn misses_of(table: &Table, centre_values: &[Vec<f64>], wanted: &mut Vec<Miss>) -> Result<()> {
    let slew_centres = centres(&table.slews_ns);
    let load_centres = centres(&table.loads_pf);
    ensure!(
        centre_values.len() == slew_centres.len(),
        "{} rows of centre values for {} slew intervals",
        centre_values.len(),
        slew_centres.len()
    );

    for (i, row) in centre_values.iter().enumerate() {
        ensure!(
            row.len() == load_centres.len(),
            "centre row {i} has {} values for {} load intervals",
            row.len(),
            load_centres.len()
        );
        for (j, &simulated) in row.iter().enumerate() {
            ensure!(simulated.is_finite(), "centre value [{i}][{j}] is {simulated}");
            let interpolated = bilinear_in(table, i, j, slew_centres[i], load_centres[j]);
            if !misses(interpolated, simulated) {
                continue;
            }

            let along_slew = curvature_error(&table.slews_ns, i, slew_centres[i], |k| {
                (table.values[k][j] + table.values[k][j + 1]) / 2.0
            });
            let along_load = curvature_error(&table.loads_pf, j, load_centres[j], |k| {
                (table.values[i][k] + table.values[i + 1][k]) / 2.0
            });
            wanted.push(Miss {
                i,
                j,
                score: (interpolated - simulated).abs() / tolerance(simulated),
                slew_first: along_slew >= along_load,
            });
        }
    }
    Ok(())
}

// second divided difference times (c - x0)(x1 - c)
fn curvature_error(axis: &[f64], index: usize, centre: f64, value: impl Fn(usize) -> f64) -> f64 {
    let divided = |k: usize| {
        let (x0, x1, x2) = (axis[k], axis[k + 1], axis[k + 2]);
        let left = (value(k + 1) - value(k)) / (x1 - x0);
        let right = (value(k + 2) - value(k + 1)) / (x2 - x1);
        (right - left) / (x2 - x0)
    };
    let triples: Vec<usize> = [index.checked_sub(1), Some(index)]
        .into_iter()
        .flatten()
        .filter(|&k| k + 2 < axis.len())
        .collect();
    let mean = triples.iter().map(|&k| divided(k)).sum::<f64>() / triples.len() as f64;
    (mean * (centre - axis[index]) * (axis[index + 1] - centre)).abs()
}

/// grids/CELL.toml, the index shared by every table of the cell
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridFile {
    /// command and commit
    pub generated_by: String,
    pub cell: String,
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
}

impl GridFile {
    pub fn path(folder: &Path, cell: &str) -> PathBuf {
        folder.join(format!("{cell}.toml"))
    }

    pub fn parse(text: &str) -> Result<GridFile> {
        let grid: GridFile = toml::from_str(text)?;
        grid.check()?;
        Ok(grid)
    }

    pub fn load(path: &Path) -> Result<GridFile> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        GridFile::parse(&text).with_context(|| format!("bad grid file {}", path.display()))
    }

    pub fn save(&self, path: &Path) -> Result<()> {
        self.check()
            .with_context(|| format!("grid of {} not saved", self.cell))?;
        let text = toml::to_string(self)?;
        crate::report::write_atomic(path, &text)
    }

    fn check(&self) -> Result<()> {
        ensure!(!self.cell.is_empty(), "no cell named");
        ensure!(!self.generated_by.trim().is_empty(), "generated_by is empty");
        for (name, axis) in [("slew axis", &self.slews_ns), ("load axis", &self.loads_pf)] {
            check_axis(name, axis)?;
            ensure!(axis[0] > 0.0, "the {name} starts at {}, not above zero", axis[0]);
            ensure!(
                axis.len() <= MAX_POINTS,
                "the {name} has {} points, more than {MAX_POINTS}",
                axis.len()
            );
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1.0)
    }

    #[test]
    fn geometric_ends_and_ratio() {
        let slews = start_slews_ns();
        assert_eq!(slews.len(), 8);
        assert_eq!((slews[0], slews[7]), (0.005, 1.5));
        let ratio = slews[1] / slews[0];
        assert!(close(ratio, 300f64.powf(1.0 / 7.0)));
        assert!(slews.windows(2).all(|pair| close(pair[1] / pair[0], ratio)));

        let loads = start_loads_pf(0.1812840000);
        assert_eq!((loads[0], loads[7]), (0.0005, 0.181284));
    }

    #[test]
    fn last_load_covers_the_greatest_max_capacitance() {
        // inv_1: 0.1416 pF at tt_025C_1v80 and 0.1578 pF at tt_150C_1v80,
        // 1% on is 0.159378 pF, up to the next 0.1 fF
        let corners = [0.14158887347841045, 0.1578];
        assert_eq!(last_load_pf(&corners).unwrap(), 0.1594);
        assert_eq!(last_load_pf(&[0.1578, 0.14158887347841045]).unwrap(), 0.1594);
        assert_eq!(start_loads_pf(last_load_pf(&corners).unwrap())[7], 0.1594);

        assert!(last_load_pf(&[]).is_err());
        assert!(last_load_pf(&[0.1578, f64::NAN]).is_err());
        assert!(last_load_pf(&[0.1578, FIRST_LOAD_PF]).is_err());
    }

    #[test]
    fn miss_limits() {
        // 100 ps: 2.5% is 2.5 ps, above the 1 ps floor
        assert!(!misses(0.1 * 1.024, 0.1));
        assert!(misses(0.1 * 1.026, 0.1));
        assert!(!misses(0.1 * 0.976, 0.1));
        assert!(misses(0.1 * 0.974, 0.1));
        // 20 ps: 2.5% is 0.5 ps, so the 1 ps floor rules
        assert!(!misses(0.02 + 0.0009, 0.02));
        assert!(misses(0.02 + 0.0011, 0.02));
        assert!(!misses(0.02 - 0.0009, 0.02));
        assert!(misses(0.02 - 0.0011, 0.02));
    }

    #[test]
    fn nan_always_misses() {
        assert!(misses(f64::NAN, 0.1));
        assert!(misses(0.1, f64::NAN));
    }

    fn sampled(slews: &[f64], loads: &[f64], f: impl Fn(f64, f64) -> f64) -> (Table, Vec<Vec<f64>>) {
        let grid = |xs: &[f64], ys: &[f64]| -> Vec<Vec<f64>> {
            xs.iter()
                .map(|&x| ys.iter().map(|&y| f(x, y)).collect())
                .collect()
        };
        let table = Table {
            slews_ns: slews.to_vec(),
            loads_pf: loads.to_vec(),
            values: grid(slews, loads),
        };
        let middles = grid(&centres(slews), &centres(loads));
        (table, middles)
    }

    #[test]
    fn curvature_in_slew_splits_slew() {
        let (table, middles) = sampled(&start_slews_ns(), &start_loads_pf(0.2), |s, l| {
            0.02 + 0.5 * s * s + 3.0 * l
        });
        let (slew_cells, load_cells) = refine_axes(&table, &middles).unwrap();
        assert!(!slew_cells.is_empty());
        assert!(load_cells.is_empty(), "{load_cells:?}");
        assert!(slew_cells.contains(&6));
    }

    #[test]
    fn curvature_in_load_splits_load() {
        let (table, middles) = sampled(&start_slews_ns(), &start_loads_pf(0.2), |s, l| {
            0.02 + 0.1 * s + 40.0 * l * l
        });
        let (slew_cells, load_cells) = refine_axes(&table, &middles).unwrap();
        assert!(slew_cells.is_empty(), "{slew_cells:?}");
        assert!(load_cells.contains(&6));
    }

    #[test]
    fn plane_needs_no_split() {
        let (table, middles) = sampled(&start_slews_ns(), &start_loads_pf(0.2), |s, l| {
            0.02 + 0.1 * s + 3.0 * l + 2.0 * s * l
        });
        assert_eq!(refine_axes(&table, &middles).unwrap(), (vec![], vec![]));
    }

    #[test]
    fn splits_stop_at_the_largest_axis() {
        // more slew intervals miss than there is room for, so the slew axis
        // fills to exactly MAX_POINTS and the misses left over go to the load axis
        let curved = |s: f64, l: f64| 0.02 + 2.0 * s.powi(4) + 3.0 * l;
        let loads = start_loads_pf(0.2);
        for room in [2, 1, 0] {
            let points = MAX_POINTS - room;
            let (table, middles) = sampled(&geometric(0.005, 1.5, points), &loads, curved);
            let (slew_cells, load_cells) = refine_axes(&table, &middles).unwrap();
            assert_eq!(slew_cells.len(), room, "{points} slews");
            assert!(!load_cells.is_empty(), "{points} slews");
        }

        // nothing more once both axes are full
        let (table, middles) = sampled(&geometric(0.005, 1.5, MAX_POINTS), &geometric(0.0005, 0.2, MAX_POINTS), curved);
        assert_eq!(refine_axes(&table, &middles).unwrap(), (vec![], vec![]));
        assert!(split_axis(&table.slews_ns, &[3]).is_err());
        assert_eq!(split_axis(&geometric(0.005, 1.5, MAX_POINTS - 1), &[3]).unwrap().len(), MAX_POINTS);
    }

    #[test]
    fn split_adds_geometric_mean() {
        let axis = split_axis(&[0.01, 0.04, 1.0], &[1, 0]).unwrap();
        assert_eq!(axis.len(), 5);
        assert!(close(axis[1], 0.02) && close(axis[3], 0.2), "{axis:?}");
    }

    #[test]
    fn refine_bad_input() {
        let (table, mut middles) = sampled(&start_slews_ns(), &start_loads_pf(0.2), |s, l| s + l);
        middles[2][3] = f64::NAN;
        assert!(refine_axes(&table, &middles).is_err());
        middles.pop();
        assert!(refine_axes(&table, &middles).is_err());
    }

    #[test]
    fn grid_file_round_trip() {
        let folder = std::env::temp_dir().join(format!("pufade-grid-{}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        let grid = GridFile {
            generated_by: "pufade characterize inv_1 at 0123abc".into(),
            cell: "sky130_fd_sc_hd__inv_1".into(),
            slews_ns: start_slews_ns(),
            loads_pf: start_loads_pf(0.18),
        };
        let path = GridFile::path(&folder.join("grids"), &grid.cell);
        grid.save(&path).unwrap();
        assert_eq!(GridFile::load(&path).unwrap(), grid);
        assert_eq!(fs::read_dir(path.parent().unwrap()).unwrap().count(), 1);

        let falling = GridFile {
            slews_ns: vec![0.1, 0.05, 1.5],
            ..grid
        };
        let other = GridFile::path(&folder, "falling");
        assert!(falling.save(&other).is_err());
        assert!(!other.exists());
        let _ = fs::remove_dir_all(&folder);
    }
}
