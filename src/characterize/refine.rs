// pufade grid: the index of one cell, refined until bilinear interpolation holds at every centre

use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::characterize::grid::{GridFile, bilinear, misses, refine_shared, split_axis, start_loads_pf, start_slews_ns};
use crate::characterize::library::{Options, jobs};
use crate::liberty::model::CellModel;
use crate::characterize::run::{centre_values, characterize_cell};
use crate::kit::Corner;
use crate::ngspice::Pool;

/// Refinement rounds before the grid is given up on.
const ROUNDS: usize = 8;

pub struct Refinement {
    pub grid: GridFile,
    pub rounds: usize,
    /// centres that still miss when the axes are full
    pub misses: usize,
}

/// Refines the index of `cell` over the sample's corners, which share it.
pub fn refine_cell(pool: &Pool, cell: &str, corners: &[Corner], options: &Options, generated_by: &str) -> Result<Refinement> {
    let cells = [cell.to_string()];

    // the start index ends at the smallest max_capacitance of the corners
    let mut start_jobs = jobs(corners, &cells, options)?;
    for job in &mut start_jobs {
        job.grid = None;
    }
    let first: Vec<CellModel> = pool.run(&start_jobs, |sim, job| characterize_cell(sim, job)).into_iter().collect::<Result<_>>()?;
    let least = first
        .iter()
        .flat_map(|m| m.outputs.iter().map(|o| o.max_capacitance))
        .fold(f64::INFINITY, f64::min);
    let mut slews = start_slews_ns();
    let mut loads = start_loads_pf(least);

    for round in 1..=ROUNDS {
        let mut grid_jobs = jobs(corners, &cells, options)?;
        for job in &mut grid_jobs {
            job.grid = Some(GridFile { generated_by: generated_by.into(), cell: cell.into(), slews_ns: slews.clone(), loads_pf: loads.clone() });
        }

        // tables on the current index, then their centres
        let models: Vec<CellModel> = pool
            .run(&grid_jobs, |sim, job| characterize_cell(sim, job))
            .into_iter()
            .collect::<Result<_>>()
            .with_context(|| format!("{cell}, round {round}"))?;
        let index_loads = models[0].outputs[0].timing[0].cell_rise.loads_pf.clone();
        let index_slews = models[0].outputs[0].timing[0].cell_rise.slews_ns.clone();
        let centres: Vec<_> = pool
            .run(&grid_jobs, |sim, job| centre_values(sim, job, &index_slews, &index_loads))
            .into_iter()
            .collect::<Result<_>>()?;

        let mut tables = Vec::new();
        for (model, centre) in models.iter().zip(&centres) {
            let groups = model.outputs.iter().flat_map(|o| o.timing.iter());
            for (group, values) in groups.zip(centre) {
                for (table, value) in [&group.cell_rise, &group.cell_fall, &group.rise_transition, &group.fall_transition].into_iter().zip(values) {
                    tables.push((table, value.as_slice()));
                }
            }
        }
        let remaining = count_misses(&tables)?;
        let (slew_cells, load_cells) = refine_shared(&tables)?;
        if slew_cells.is_empty() && load_cells.is_empty() {
            let grid = GridFile { generated_by: generated_by.into(), cell: cell.into(), slews_ns: index_slews, loads_pf: index_loads };
            return Ok(Refinement { grid, rounds: round, misses: remaining });
        }
        slews = split_axis(&index_slews, &slew_cells)?;
        loads = split_axis(&index_loads, &load_cells)?;
    }
    bail!("{cell}: the index still changes after {ROUNDS} rounds")
}

fn count_misses(tables: &[(&crate::liberty::model::Table, &[Vec<f64>])]) -> Result<usize> {
    let mut count = 0;
    for (table, centres) in tables {
        let slews = crate::characterize::grid::centres(&table.slews_ns);
        let loads = crate::characterize::grid::centres(&table.loads_pf);
        for (i, slew) in slews.iter().enumerate() {
            for (j, load) in loads.iter().enumerate() {
                if misses(bilinear(table, *slew, *load)?, centres[i][j]) {
                    count += 1;
                }
            }
        }
    }
    Ok(count)
}

pub fn save(refinement: &Refinement, folder: &Path) -> Result<()> {
    refinement.grid.save(&GridFile::path(folder, &refinement.grid.cell))
}
