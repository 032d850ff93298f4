// Libraries of characterised cells, one per corner, over the worker pool

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, anyhow, bail};
use serde::{Deserialize, Serialize};

use crate::characterize::grid::{GridFile, last_load_pf, start_loads_pf, start_slews_ns};
use crate::characterize::measure::Thresholds;
use crate::characterize::run::{Arc, ArcRunner, ArcTables, CellJob, Setup, Statics, assemble, prepare_netlist, statics};
use crate::liberty::model::CellModel;
use crate::kit::{Corner, RcCorner, model_header};
use crate::liberty::families::Families;
use crate::liberty::kit::kit_header;
use crate::liberty::supplies::check_supplies;
use crate::liberty::writer::{LibraryDoc, write_library};
use crate::ngspice::Pool;
use crate::spice::Provenance;

pub struct Options {
    pub extracted: PathBuf,
    /// holds CORNER/CELL.sp, the netlists characterised
    pub netlists: PathBuf,
    pub grids: PathBuf,
    pub template: PathBuf,
    pub out: PathBuf,
    /// cells/FAMILY.txt, whose order every library keeps
    pub cells: PathBuf,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            extracted: PathBuf::from("build/extracted"),
            netlists: PathBuf::from("build"),
            grids: PathBuf::from("grids"),
            template: PathBuf::from("decks/cell.sp"),
            out: PathBuf::from("build/lib"),
            cells: PathBuf::from("cells"),
        }
    }
}

/// One job's times, as `pufade characterize --stats` writes them
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct JobTime {
    pub cell: String,
    pub corner: String,
    /// what the job ran, for example "tables A rising to Y"
    pub job: String,
    pub wall_s: f64,
    /// ngspice's own "Total analysis time" of the job
    pub analysis_s: f64,
    /// the pool worker that ran it
    pub worker: usize,
    /// transients and operating points
    pub runs: usize,
    /// grid points of the tables it made, 0 for other jobs
    pub points: usize,
    /// since the command started
    pub finished_s: f64,
    /// the process's peak resident memory (VmHWM) when it finished
    pub peak_rss_mb: f64,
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
            let netlist = prepare_netlist(&options.extracted, &options.netlists, corner, cell)?;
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

/// Every cell and corner with its parsed netlist and deck
pub struct Plan {
    pub jobs: Vec<CellJob>,
    pub setups: Vec<Setup>,
}

impl Plan {
    pub fn new(jobs: Vec<CellJob>) -> Result<Plan> {
        let setups = jobs
            .iter()
            .map(|job| Setup::new(job).with_context(|| format!("{} at {}", job.cell, job.corner.name)))
            .collect::<Result<Vec<_>>>()?;
        Ok(Plan { jobs, setups })
    }

    pub fn name(&self, cell: usize) -> String {
        format!("{} at {}", self.jobs[cell].cell, self.jobs[cell].corner.name)
    }

    // Cells with the most runs a point and the largest netlists first, so
    // that no long job starts last. The jobs of one cell stay together, so
    // that a worker keeps its deck.
    fn by_cost(&self) -> Vec<usize> {
        let cost = |cell: usize| {
            let setup = &self.setups[cell];
            let devices = setup.netlist.subckt(&self.jobs[cell].cell).map(|s| s.elements.len()).unwrap_or(0);
            setup.runs_per_point() * devices
        };
        let mut order: Vec<usize> = (0..self.jobs.len()).collect();
        order.sort_by_key(|&cell| (std::cmp::Reverse(cost(cell)), cell));
        order
    }
}

pub enum Work {
    /// the least load at which the arc's transition reaches the limit
    Limit { cell: usize, arc: Arc },
    /// pin capacitance and leakage
    Statics { cell: usize },
    Tables { cell: usize, arc: Arc, slews_ns: Vec<f64>, loads_pf: Vec<f64>, centres: bool },
}

impl Work {
    fn cell(&self) -> usize {
        match self {
            Work::Limit { cell, .. } | Work::Statics { cell } | Work::Tables { cell, .. } => *cell,
        }
    }

    fn label(&self) -> String {
        match self {
            Work::Limit { arc, .. } => format!("max_capacitance, {}", arc.label()),
            Work::Statics { .. } => "capacitance and leakage".into(),
            Work::Tables { arc, .. } => format!("tables, {}", arc.label()),
        }
    }
}

pub enum Outcome {
    Limit(f64),
    Statics(Statics),
    Tables(Vec<ArcTables>),
}

/// Runs `works` on the pool; each result comes with its job's time
pub fn execute(pool: &Pool, plan: &Plan, works: &[Work], started: Instant) -> Vec<(Result<Outcome>, Option<JobTime>)> {
    let done = pool.run_jobs(works, |sim, worker, work| {
        let began = Instant::now();
        let cell = work.cell();
        let (job, setup) = (&plan.jobs[cell], &plan.setups[cell]);
        let mut run = || -> Result<(Outcome, usize, usize, f64)> {
            setup.load(sim)?;
            let before = sim.analysis_total()?;
            let bench = setup.bench(job)?;
            let (outcome, runs, points) = match work {
                Work::Limit { arc, .. } => {
                    let mut runner = ArcRunner::new(&bench, setup, arc);
                    let load = runner.limit(sim, job.max_transition_ns)?;
                    (Outcome::Limit(load), runner.runs, 0)
                }
                Work::Statics { .. } => {
                    let found = statics(sim, &bench, setup, job)?;
                    let runs = found.runs + found.leakage.len();
                    (Outcome::Statics(found), runs, 0)
                }
                Work::Tables { arc, slews_ns, loads_pf, centres, .. } => {
                    let mut runner = ArcRunner::new(&bench, setup, arc);
                    let tables = runner.tables(sim, slews_ns, loads_pf, *centres)?;
                    (Outcome::Tables(tables), runner.runs, slews_ns.len() * loads_pf.len())
                }
            };
            let analysis_s = sim.analysis_total()? - before;
            Ok((outcome, runs, points, analysis_s))
        };
        let (outcome, runs, points, analysis_s) = run().with_context(|| format!("{}: {}", plan.name(cell), work.label()))?;
        let time = JobTime {
            cell: job.cell.clone(),
            corner: job.corner.name.clone(),
            job: work.label(),
            wall_s: began.elapsed().as_secs_f64(),
            analysis_s,
            worker,
            runs,
            points,
            finished_s: started.elapsed().as_secs_f64(),
            peak_rss_mb: peak_rss_mb()?,
        };
        Ok((outcome, time))
    });
    done.into_iter()
        .map(|done| match done.result {
            Ok((outcome, time)) => (Ok(outcome), Some(time)),
            Err(error) => (Err(error), None),
        })
        .collect()
}

/// max_capacitance of every output of every cell; a cell whose search failed gets its error
pub fn limits(pool: &Pool, plan: &Plan, started: Instant, times: &mut Vec<JobTime>) -> Vec<Result<BTreeMap<String, f64>>> {
    let works: Vec<Work> = plan
        .by_cost()
        .into_iter()
        .flat_map(|cell| plan.setups[cell].arcs().into_iter().map(move |arc| Work::Limit { cell, arc }))
        .collect();
    let mut found: Vec<Result<BTreeMap<String, f64>>> = (0..plan.jobs.len()).map(|_| Ok(BTreeMap::new())).collect();
    for (work, (result, time)) in works.iter().zip(execute(pool, plan, &works, started)) {
        times.extend(time);
        let (cell, arc) = match work {
            Work::Limit { cell, arc } => (*cell, arc),
            _ => continue,
        };
        let Ok(limits) = &mut found[cell] else { continue };
        match result {
            Ok(Outcome::Limit(load)) => {
                let least = limits.entry(arc.output.clone()).or_insert(f64::INFINITY);
                *least = least.min(load);
            }
            Ok(_) => found[cell] = Err(anyhow!("{}: a limit job returned something else", plan.name(cell))),
            Err(error) => found[cell] = Err(error),
        }
    }
    found
}

// a failed job leaves its corner with no library
pub fn characterize(pool: &Pool, corners: &[Corner], cells: &[String], options: &Options) -> Result<Vec<JobTime>> {
    let started = Instant::now();
    let plan = Plan::new(jobs(corners, cells, options)?)?;
    let mut times = Vec::new();
    let mut failures: Vec<Option<anyhow::Error>> = (0..plan.jobs.len()).map(|_| None).collect();

    // limits and the index they ask for
    let found = limits(pool, &plan, started, &mut times);
    let mut indices = Vec::new();
    let mut limits_of = Vec::new();
    for (cell, result) in found.into_iter().enumerate() {
        let job = &plan.jobs[cell];
        let index = result.and_then(|limits| {
            let greatest = limits.values().copied().fold(0.0, f64::max);
            let (slews, loads) = match &job.grid {
                Some(grid) => (grid.slews_ns.clone(), grid.loads_pf.clone()),
                None => (start_slews_ns(), start_loads_pf(last_load_pf(&limits.values().copied().collect::<Vec<_>>())?)),
            };

            // a load up to max_capacitance is legal, so the index must reach it
            let last_load = loads[loads.len() - 1];
            if last_load < greatest {
                bail!(
                    "{}: the load index ends at {last_load} pF, short of max_capacitance {greatest} pF; refine the grid again",
                    plan.name(cell)
                );
            }
            Ok(((slews, loads), limits))
        });
        match index {
            Ok((index, limits)) => {
                indices.push(Some(index));
                limits_of.push(limits);
            }
            Err(error) => {
                failures[cell] = Some(error);
                indices.push(None);
                limits_of.push(BTreeMap::new());
            }
        }
    }

    // tables of every arc, and capacitance and leakage
    let mut works = Vec::new();
    for cell in plan.by_cost() {
        let Some((slews, loads)) = &indices[cell] else { continue };
        for arc in plan.setups[cell].arcs() {
            works.push(Work::Tables { cell, arc, slews_ns: slews.clone(), loads_pf: loads.clone(), centres: false });
        }
        works.push(Work::Statics { cell });
    }
    let mut tables: Vec<Vec<ArcTables>> = (0..plan.jobs.len()).map(|_| Vec::new()).collect();
    let mut statics: Vec<Option<Statics>> = (0..plan.jobs.len()).map(|_| None).collect();
    for (work, (result, time)) in works.iter().zip(execute(pool, &plan, &works, started)) {
        times.extend(time);
        let cell = work.cell();
        match result {
            Ok(Outcome::Tables(found)) => tables[cell].extend(found),
            Ok(Outcome::Statics(found)) => statics[cell] = Some(found),
            Ok(Outcome::Limit(_)) => {}
            Err(error) => {
                if failures[cell].is_none() {
                    failures[cell] = Some(error);
                }
            }
        }
    }

    // one library a corner, written only when every cell of it passed
    let header = kit_header()?;
    let families = Families::load(&options.cells)?;
    let mut failed = Vec::new();
    for corner in corners {
        let mut cells_done: Vec<CellModel> = Vec::new();
        let mut complete = true;
        for cell in (0..plan.jobs.len()).filter(|&c| plan.jobs[c].corner.name == corner.name) {
            if let Some(error) = failures[cell].take() {
                complete = false;
                failed.push(format!("{error:#}"));
                continue;
            }
            let Some(found) = statics[cell].take() else {
                complete = false;
                failed.push(format!("{}: no capacitance and leakage", plan.name(cell)));
                continue;
            };
            match assemble(&plan.jobs[cell], &plan.setups[cell], &limits_of[cell], found, &tables[cell]) {
                Ok(model) => cells_done.push(model),
                Err(error) => {
                    complete = false;
                    failed.push(format!("{error:#}"));
                }
            }
        }
        let path = library_path(&options.out, &corner.name);
        if !complete {
            let _ = std::fs::remove_file(&path);
            continue;
        }
        families.sort(&mut cells_done, |cell| cell.name.as_str());
        let mut notes = match corner.aged_years {
            Some(_) => {
                let netlists: Vec<&Path> =
                    plan.jobs.iter().filter(|job| job.corner.name == corner.name).map(|job| job.netlist.as_path()).collect();
                vec![aged_note(&corner.name, &netlists)?]
            }
            None => Vec::new(),
        };
        if corner.rescap != RcCorner::Nominal {
            let level = corner.rescap.name();
            notes.push(format!("Resistor and capacitor models of the kit at res {level} and cap {level}."));
        }
        let doc = LibraryDoc {
            name: format!("pufade_{}", corner.name),
            process: process_number(&corner.process)?,
            voltage: corner.vdd,
            temperature: corner.temp_c,
            operating_conditions: corner.name.clone(),
            header: header.at_supply(corner.vdd)?,
            cells: cells_done,
            notes,
        };
        write_checked(&doc, &path, corner)?;
    }
    if !failed.is_empty() {
        bail!("{} cell(s) failed, and their corners have no library:\n{}", failed.len(), failed.join("\n"));
    }
    Ok(times)
}

/// The text is read back and its supplies held to the corner before the
/// file is written, so a library at the wrong supply never lands
pub fn write_checked(doc: &LibraryDoc, path: &Path, corner: &Corner) -> Result<()> {
    let source = path.display().to_string();
    let text = write_library(doc).with_context(|| format!("{source} not written"))?;
    let written = crate::liberty::parser::parse(&text, &source)?;
    check_supplies(&written, &source, corner).with_context(|| format!("{source} not written"))?;
    crate::report::write_atomic(path, &text)
}

/// Every cell of an aged corner must come from one mission profile and one
/// model card, each as it reads now
fn aged_note(corner: &str, netlists: &[&Path]) -> Result<String> {
    let mut records: Vec<Provenance> = Vec::new();
    for netlist in netlists {
        let record = Provenance::read(netlist)?;
        if let Some(first) = records.first() {
            let differs = [
                (first.profile != record.profile, "mission profiles", &first.profile, &record.profile),
                (first.profile_file != record.profile_file, "mission profile files", &first.profile_file.sha256, &record.profile_file.sha256),
                (first.card != record.card, "model cards", &first.card.sha256, &record.card.sha256),
            ];
            if let Some((_, what, one, other)) = differs.iter().find(|(differs, ..)| *differs) {
                bail!("the cells of {corner} were aged with different {what}: {one} and {other} ({})", netlist.display());
            }
        }
        records.push(record);
    }
    let record = records.first().with_context(|| format!("no cell of {corner} to note"))?;
    Ok(format!("PMOS thresholds aged by NBTI in pufade age, mission profile {}.", record.profile))
}

/// VmHWM in MB
pub fn peak_rss_mb() -> Result<f64> {
    let status = std::fs::read_to_string("/proc/self/status").context("cannot read /proc/self/status")?;
    let line = status.lines().find(|l| l.starts_with("VmHWM:")).context("no VmHWM in /proc/self/status")?;
    let kb: f64 = line
        .split_whitespace()
        .nth(1)
        .and_then(|v| v.parse().ok())
        .with_context(|| format!("cannot read '{line}'"))?;
    Ok(kb / 1024.0)
}

fn process_number(process: &str) -> Result<f64> {
    match process {
        "tt" | "ss" | "ff" | "sf" | "fs" => Ok(1.0),
        other => bail!("unknown process corner {other}"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::Source;

    fn source(path: &str, digit: char) -> Source {
        Source { path: PathBuf::from(path), sha256: digit.to_string().repeat(64) }
    }

    fn record(profile: &str, profile_digit: char, card_digit: char) -> Provenance {
        Provenance {
            profile: format!("{profile} (profiles/{profile}.toml): 10 years at 150 C"),
            profile_file: source(&format!("profiles/{profile}.toml"), profile_digit),
            card: source("models/nbti_sky130.toml", card_digit),
            extraction: source("build/extracted/cell.spice", 'e'),
        }
    }

    #[test]
    fn the_aged_note_needs_one_profile_and_one_card() {
        let folder = std::env::temp_dir().join(format!("pufade-aged-note-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let write = |name: &str, record: &Provenance| {
            let path = folder.join(name);
            std::fs::write(&path, format!("* cell\n{}.subckt c A\n.ends\n", record.comments())).unwrap();
            path
        };
        let same = [write("a.sp", &record("hot150", '1', 'c')), write("b.sp", &record("hot150", '1', 'c'))];
        let note = aged_note("aged", &[&same[0], &same[1]]).unwrap();
        assert_eq!(note, "PMOS thresholds aged by NBTI in pufade age, mission profile hot150 (profiles/hot150.toml): 10 years at 150 C.");

        // another card, another profile file, another profile, in both orders
        let others = [
            (write("card.sp", &record("hot150", '1', 'd')), "different model cards"),
            (write("file.sp", &record("hot150", '2', 'c')), "different mission profile files"),
            (write("name.sp", &record("hot125", '1', 'c')), "different mission profiles"),
        ];
        for (other, expected) in &others {
            for order in [[&same[0], other], [other, &same[0]]] {
                let error = aged_note("aged", &[order[0].as_path(), order[1].as_path()]).unwrap_err().to_string();
                assert!(error.contains(expected), "{error}");
            }
        }

        // no cell, and a netlist without the record
        assert!(aged_note("aged", &[]).is_err());
        let bare = folder.join("bare.sp");
        std::fs::write(&bare, ".subckt c A\n.ends\n").unwrap();
        assert!(aged_note("aged", &[&same[0], &bare]).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
