// Libraries of characterised cells, one per corner, over the worker pool

use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail};

use crate::characterize::grid::GridFile;
use crate::characterize::measure::Thresholds;
use crate::liberty::model::CellModel;
use crate::characterize::run::{CellJob, characterize_cell, prepare_netlist};
use crate::kit::{Corner, model_header};
use crate::liberty::kit::kit_header;
use crate::liberty::writer::{LibraryDoc, write_library_file};
use crate::ngspice::Pool;

pub struct Options {
    pub extracted: PathBuf,
    /// holds CORNER/CELL.sp, the netlists characterised
    pub netlists: PathBuf,
    pub grids: PathBuf,
    pub template: PathBuf,
    pub out: PathBuf,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            extracted: PathBuf::from("build/extracted"),
            netlists: PathBuf::from("build"),
            grids: PathBuf::from("grids"),
            template: PathBuf::from("decks/cell.sp"),
            out: PathBuf::from("build/lib"),
        }
    }
}

#[derive(Debug, Clone)]
pub struct JobTime {
    pub cell: String,
    pub corner: String,
    pub wall_s: f64,
    /// ngspice's own "Total analysis time" of the job
    pub analysis_s: f64,
    /// the pool worker that ran it
    pub worker: usize,
}

pub fn library_path(out: &Path, corner: &str) -> PathBuf {
    out.join(corner).join(format!("pufade_{corner}.lib"))
}

pub fn jobs(corners: &[Corner], cells: &[String], options: &Options) -> Result<Vec<CellJob>> {
    let header = kit_header()?;
    let thresholds = Thresholds::from_header(&header)?;
    let mut jobs = Vec::new();
    for corner in corners {
        let models = model_header(corner)?;
        for cell in cells {
            let netlist = prepare_netlist(&options.extracted, &options.netlists, &corner.name, cell)?;
            let grid_path = GridFile::path(&options.grids, cell);
            let grid = if grid_path.is_file() { Some(GridFile::load(&grid_path)?) } else { None };
            jobs.push(CellJob {
                cell: cell.clone(),
                corner: corner.clone(),
                netlist,
                header: models.clone(),
                template: options.template.clone(),
                grid,
                max_transition_ns: header.default_max_transition,
                thresholds: thresholds.clone(),
            });
        }
    }
    Ok(jobs)
}

// a failed job leaves its corner with no library
pub fn characterize(pool: &Pool, corners: &[Corner], cells: &[String], options: &Options) -> Result<Vec<JobTime>> {
    let jobs = jobs(corners, cells, options)?;
    let results = pool.run(&jobs, |sim, job| {
        let started = Instant::now();
        let model = characterize_cell(sim, job).with_context(|| format!("{} at {}", job.cell, job.corner.name))?;
        let analysis_s = sim.analysis_seconds()?;
        Ok((model, started.elapsed().as_secs_f64(), analysis_s, rayon::current_thread_index().unwrap_or(0)))
    });

    let header = kit_header()?;
    let mut times = Vec::new();
    let mut failures = Vec::new();
    for corner in corners {
        let mut cells_done: Vec<CellModel> = Vec::new();
        let mut failed = false;
        for (job, result) in jobs.iter().zip(&results) {
            if job.corner.name != corner.name {
                continue;
            }
            match result {
                Ok((model, wall_s, analysis_s, worker)) => {
                    times.push(JobTime {
                        cell: job.cell.clone(),
                        corner: corner.name.clone(),
                        wall_s: *wall_s,
                        analysis_s: *analysis_s,
                        worker: *worker,
                    });
                    cells_done.push(model.clone());
                }
                Err(error) => {
                    failed = true;
                    failures.push(format!("{error:#}"));
                }
            }
        }
        let path = library_path(&options.out, &corner.name);
        if failed {
            let _ = std::fs::remove_file(&path);
            continue;
        }
        cells_done.sort_by(|a, b| a.name.cmp(&b.name));
        let doc = LibraryDoc {
            name: format!("pufade_{}", corner.name),
            process: process_number(&corner.process)?,
            voltage: corner.vdd,
            temperature: corner.temp_c,
            operating_conditions: corner.name.clone(),
            header: header.clone(),
            cells: cells_done,
        };
        write_library_file(&doc, &path)?;
    }
    if !failures.is_empty() {
        bail!("{} job(s) failed, and their corners have no library:\n{}", failures.len(), failures.join("\n"));
    }
    Ok(times)
}

fn process_number(process: &str) -> Result<f64> {
    match process {
        "tt" | "ss" | "ff" | "sf" | "fs" => Ok(1.0),
        other => bail!("unknown process corner {other}"),
    }
}
