// Characteriser run time on eight cells, one worker against every core

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::characterize::library::{JobTime, Options, peak_rss_mb};

pub const CELLS: [&str; 8] = [
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__a2bb2oi_1",
    "sky130_fd_sc_hd__mux2_2",
    "sky130_fd_sc_hd__fa_1",
    "sky130_fd_sc_hd__nor4_2",
    "sky130_fd_sc_hd__clkbuf_8",
    "sky130_fd_sc_hd__xnor2_1",
];

const PREFIX: &str = "sky130_fd_sc_hd__";

// goals
pub const SPEEDUP_GOAL: f64 = 5.0;
pub const SPEEDUP_GOAL_WORKERS: usize = 8;
pub const OVERHEAD_GOAL: f64 = 1.2;
/// 20 minutes of the CI sample on two cores
pub const MEAN_RUN_BUDGET_MS: f64 = 48.0;

/// Written by `pufade characterize --stats`
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RunStats {
    pub workers: usize,
    pub wall_s: f64,
    /// VmHWM of the process after the last job
    pub peak_rss_mb: f64,
    pub jobs: Vec<JobTime>,
}

impl RunStats {
    pub fn new(workers: usize, wall_s: f64, times: &[JobTime]) -> Result<RunStats> {
        if let Some(time) = times.iter().find(|time| time.worker >= workers) {
            bail!("{} ({}) ran on worker {}, but the pool has {workers}", time.cell, time.job, time.worker);
        }
        Ok(RunStats { workers, wall_s, peak_rss_mb: peak_rss_mb()?, jobs: times.to_vec() })
    }

    pub fn runs(&self) -> usize {
        self.jobs.iter().map(|job| job.runs).sum()
    }
}

pub fn read_stats(path: &Path) -> Result<RunStats> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("garbled {}", path.display()))
}

/// The worker with the most analysis time, and that time
pub fn busiest_worker(jobs: &[JobTime]) -> Option<(usize, f64)> {
    let mut by_worker = BTreeMap::new();
    for job in jobs {
        *by_worker.entry(job.worker).or_insert(0.0) += job.analysis_s;
    }
    by_worker.into_iter().fold(None, |busiest, (worker, seconds)| match busiest {
        Some((_, most)) if most >= seconds => busiest,
        _ => Some((worker, seconds)),
    })
}

/// The jobs that finished first and last
pub fn first_and_last(jobs: &[JobTime]) -> Option<(&JobTime, &JobTime)> {
    let first = jobs.iter().min_by(|a, b| a.finished_s.total_cmp(&b.finished_s))?;
    let last = jobs.iter().max_by(|a, b| a.finished_s.total_cmp(&b.finished_s))?;
    Some((first, last))
}

/// Every run counts, so the characteriser's own time is in it too
pub fn mean_run_ms(run: &RunStats) -> f64 {
    1e3 * run.wall_s / run.runs() as f64
}

pub fn speedup(one: &RunStats, all: &RunStats) -> f64 {
    one.wall_s / all.wall_s
}

pub fn speedup_met(speedup: f64) -> bool {
    speedup >= SPEEDUP_GOAL
}

pub fn overhead_met(overhead: f64) -> bool {
    overhead <= OVERHEAD_GOAL
}

pub fn mean_run_met(mean_run_ms: f64) -> bool {
    mean_run_ms <= MEAN_RUN_BUDGET_MS
}

fn verdict(met: bool) -> &'static str {
    if met { "met" } else { "missed" }
}

#[derive(Debug, Clone, PartialEq)]
pub struct RunFigures {
    pub analysis_s: f64,
    pub busiest_s: f64,
    pub overhead: f64,
    /// VmHWM per worker when the first and the last job finished
    pub first_peak_mb: f64,
    pub last_peak_mb: f64,
}

impl RunFigures {
    pub fn new(run: &RunStats) -> Result<RunFigures> {
        let (Some((_, busiest_s)), Some((first, last))) = (busiest_worker(&run.jobs), first_and_last(&run.jobs)) else {
            bail!("the run with {} workers has no jobs", run.workers);
        };
        let workers = run.workers.max(1) as f64;
        Ok(RunFigures {
            analysis_s: run.jobs.iter().map(|job| job.analysis_s).sum(),
            busiest_s,
            overhead: run.wall_s / busiest_s,
            first_peak_mb: first.peak_rss_mb / workers,
            last_peak_mb: last.peak_rss_mb / workers,
        })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellFigures {
    pub analysis_s: f64,
    pub runs: usize,
    /// slews times loads of one table
    pub points: usize,
    pub runs_per_point: f64,
    pub mean_run_ms: f64,
}

impl CellFigures {
    pub fn new(jobs: &[JobTime], cell: &str) -> Result<CellFigures> {
        let jobs: Vec<&JobTime> = jobs.iter().filter(|job| job.cell == cell).collect();
        let tables: Vec<&&JobTime> = jobs.iter().filter(|job| job.points > 0).collect();
        let Some(table) = tables.first() else {
            bail!("{cell} has no table job in the stats");
        };
        let analysis_s: f64 = jobs.iter().map(|job| job.analysis_s).sum();
        let runs: usize = jobs.iter().map(|job| job.runs).sum();
        let table_runs: usize = tables.iter().map(|job| job.runs).sum();
        Ok(CellFigures {
            analysis_s,
            runs,
            points: table.points,
            runs_per_point: table_runs as f64 / table.points as f64,
            mean_run_ms: 1e3 * analysis_s / runs as f64,
        })
    }
}

fn run_once(workers: usize, corner: &str, stats: &Path) -> Result<RunStats> {
    let exe = std::env::current_exe().context("cannot find the pufade executable")?;
    let status = Command::new(exe)
        .args(["-j", &workers.to_string(), "characterize", "--corners", corner, "--cells", &CELLS.join(","), "--stats"])
        .arg(stats)
        .arg("--out")
        .arg(stats.with_extension("lib"))
        .stdout(std::io::stderr())
        .status()
        .context("cannot start pufade characterize")?;
    if !status.success() {
        bail!("pufade -j {workers} characterize failed ({status})");
    }
    read_stats(stats)
}

pub fn bench_characterize(corner: &str, cores: usize, folder: &Path, report: &Path, commit: &str) -> Result<()> {
    std::fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let one = run_once(1, corner, &folder.join("one.toml"))?;
    let all = run_once(cores, corner, &folder.join("all.toml"))?;
    let text = render(&one, &all, corner, commit, &Options::default().grids)?;
    crate::report::write_atomic(report, &text)?;

    let one_figures = RunFigures::new(&one)?;
    let all_figures = RunFigures::new(&all)?;
    println!("speedup = {:.3}", speedup(&one, &all));
    println!("overhead_one = {:.3}", one_figures.overhead);
    println!("overhead_all = {:.3}", all_figures.overhead);
    println!("mean_run_ms = {:.2}", mean_run_ms(&one));
    println!("peak_mb_first_one = {:.1}", one_figures.first_peak_mb);
    println!("peak_mb_last_one = {:.1}", one_figures.last_peak_mb);
    println!("peak_mb_first_all = {:.1}", all_figures.first_peak_mb);
    println!("peak_mb_last_all = {:.1}", all_figures.last_peak_mb);
    Ok(())
}

/// reports/characterize_perf.md
pub fn render(one: &RunStats, all: &RunStats, corner: &str, commit: &str, grids: &Path) -> Result<String> {
    let one_figures = RunFigures::new(one)?;
    let all_figures = RunFigures::new(all)?;
    let speedup = speedup(one, all);
    let mean_run_ms = mean_run_ms(one);
    let cores = all.workers;

    let mut text = String::new();
    let _ = writeln!(text, "# Characteriser run time\n");
    let _ = writeln!(
        text,
        "Generated by `pufade bench-characterize --corner {corner}` (`make bench-characterize`) at commit {commit}. \
         We characterise eight sky130_fd_sc_hd cells at {corner}, once with one ngspice worker and once with {cores}. \
         A job is the tables of one arc, the max_capacitance search of one arc, or the capacitance and leakage of a cell, \
         and each worker keeps its ngspice session from one job to the next. \
         A run is one transient or operating point, and the analysis time is ngspice's own \"Total analysis time\".\n"
    );

    let _ = writeln!(text, "## Cells\n");
    let _ = writeln!(
        text,
        "These figures come from the run with one worker. The grid points are the slews times the loads of one table, \
         and a cell uses its committed grid where grids/CELL.toml exists and the start grid otherwise. \
         Runs a grid point counts the runs of every table job of the cell, so a cell with more arcs has a higher figure.\n"
    );
    let _ = writeln!(text, "| Cell | Grid | Analysis time (s) | Runs | Grid points | Runs a grid point | Mean analysis time a run (ms) |");
    let _ = writeln!(text, "|---|---|---:|---:|---:|---:|---:|");
    for cell in CELLS {
        let figures = CellFigures::new(&one.jobs, cell)?;
        let grid = if grids.join(format!("{cell}.toml")).exists() { "committed" } else { "start" };
        let _ = writeln!(
            text,
            "| {} | {grid} | {:.1} | {} | {} | {:.1} | {:.1} |",
            cell.strip_prefix(PREFIX).unwrap_or(cell),
            figures.analysis_s,
            figures.runs,
            figures.points,
            figures.runs_per_point,
            figures.mean_run_ms
        );
    }

    let _ = writeln!(text, "\n## Runs\n");
    let _ = writeln!(
        text,
        "The overhead is the wall time over the analysis time of the busiest worker. \
         The peak memory is the process's VmHWM when the first and when the last job finished, divided by the workers of the run.\n"
    );
    let _ = writeln!(
        text,
        "| Workers | Jobs | Runs | Wall time (s) | Summed analysis time (s) | Busiest worker's analysis time (s) | Overhead | Peak memory per worker at the first job (MB) | Peak memory per worker at the last job (MB) |"
    );
    let _ = writeln!(text, "|---:|---:|---:|---:|---:|---:|---:|---:|---:|");
    for (run, figures) in [(one, &one_figures), (all, &all_figures)] {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {:.1} | {:.1} | {:.1} | {:.2} | {:.0} | {:.0} |",
            run.workers,
            run.jobs.len(),
            run.runs(),
            run.wall_s,
            figures.analysis_s,
            figures.busiest_s,
            figures.overhead,
            figures.first_peak_mb,
            figures.last_peak_mb
        );
    }

    let _ = writeln!(text, "\n## Goals\n");
    let _ = writeln!(
        text,
        "The mean time a run is the wall time of the one-worker run over all of its runs, so it includes the characteriser's own work besides ngspice. \
         Its budget of {MEAN_RUN_BUDGET_MS} ms lets the CI sample finish in 20 minutes on two cores.\n"
    );
    let _ = writeln!(
        text,
        "- The mean time a run is {mean_run_ms:.1} ms, so the budget of at most {MEAN_RUN_BUDGET_MS} ms is {}.",
        verdict(mean_run_met(mean_run_ms))
    );
    let _ = writeln!(
        text,
        "- The overhead goal of at most {OVERHEAD_GOAL} is {} with one worker ({:.2}) and {} with {cores} ({:.2}).",
        verdict(overhead_met(one_figures.overhead)),
        one_figures.overhead,
        verdict(overhead_met(all_figures.overhead)),
        all_figures.overhead
    );
    let _ = write!(
        text,
        "- The speed-up from 1 to {cores} workers is {speedup:.2}, so the goal of at least {SPEEDUP_GOAL} on {SPEEDUP_GOAL_WORKERS} workers is {}.",
        verdict(speedup_met(speedup))
    );
    if cores != SPEEDUP_GOAL_WORKERS {
        let _ = write!(text, " Note that this machine has {cores} cores rather than {SPEEDUP_GOAL_WORKERS}.");
    }
    let _ = writeln!(text);
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(worker: usize, analysis_s: f64) -> JobTime {
        JobTime {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            corner: "tt_025C_1v80".into(),
            job: "tables, A rising to Y".into(),
            wall_s: analysis_s,
            analysis_s,
            worker,
            runs: 10,
            points: 0,
            finished_s: 0.0,
            peak_rss_mb: 0.0,
        }
    }

    fn finished(finished_s: f64, peak_rss_mb: f64) -> JobTime {
        JobTime { finished_s, peak_rss_mb, ..job(0, 1.0) }
    }

    fn scratch(name: &str) -> std::path::PathBuf {
        let folder = std::env::temp_dir().join(format!("pufade-perf-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        folder.join(name)
    }

    #[test]
    fn busiest_worker_in_either_order() {
        let jobs = vec![job(0, 10.0), job(1, 20.0), job(0, 5.0)];
        let mut reversed = jobs.clone();
        reversed.reverse();
        assert_eq!(busiest_worker(&jobs), Some((1, 20.0)));
        assert_eq!(busiest_worker(&reversed), Some((1, 20.0)));

        let swapped = vec![job(0, 20.0), job(1, 10.0), job(1, 5.0)];
        let mut reversed = swapped.clone();
        reversed.reverse();
        assert_eq!(busiest_worker(&swapped), Some((0, 20.0)));
        assert_eq!(busiest_worker(&reversed), Some((0, 20.0)));
        assert_eq!(busiest_worker(&[]), None);
    }

    #[test]
    fn first_and_last_job_in_either_order() {
        let jobs = vec![finished(3.0, 300.0), finished(1.0, 100.0), finished(2.0, 200.0)];
        let mut reversed = jobs.clone();
        reversed.reverse();
        for jobs in [&jobs, &reversed] {
            let (first, last) = first_and_last(jobs).unwrap();
            assert_eq!((first.finished_s, first.peak_rss_mb), (1.0, 100.0));
            assert_eq!((last.finished_s, last.peak_rss_mb), (3.0, 300.0));
        }
        assert!(first_and_last(&[]).is_none());
    }

    #[test]
    fn peak_memory_is_shared_by_the_workers() {
        let run = RunStats { workers: 4, wall_s: 10.0, peak_rss_mb: 500.0, jobs: vec![finished(2.0, 400.0), finished(1.0, 200.0)] };
        let figures = RunFigures::new(&run).unwrap();
        assert_eq!((figures.first_peak_mb, figures.last_peak_mb), (50.0, 100.0));
    }

    #[test]
    fn speedup_goal_at_its_limit() {
        assert!(!speedup_met(4.99));
        assert!(speedup_met(5.01));
    }

    #[test]
    fn overhead_goal_at_its_limit() {
        assert!(overhead_met(1.19));
        assert!(!overhead_met(1.21));
    }

    #[test]
    fn mean_run_budget_at_its_limit() {
        assert!(mean_run_met(47.9));
        assert!(!mean_run_met(48.1));
    }

    #[test]
    fn mean_run_counts_every_job() {
        let run = RunStats { workers: 1, wall_s: 3.0, peak_rss_mb: 0.0, jobs: vec![job(0, 1.0), job(0, 1.0)] };
        assert!((mean_run_ms(&run) - 150.0).abs() < 1e-9);
    }

    #[test]
    fn runs_a_grid_point_from_table_jobs_only() {
        let table = |runs, points| JobTime { runs, points, ..job(0, 1.0) };
        let jobs = vec![
            table(100, 25),
            JobTime { job: "max_capacitance, A rising to Y".into(), ..table(30, 0) },
            table(60, 25),
            JobTime { job: "capacitance and leakage".into(), ..table(10, 0) },
            JobTime { cell: "sky130_fd_sc_hd__nand2_1".into(), ..table(500, 25) },
        ];
        let figures = CellFigures::new(&jobs, "sky130_fd_sc_hd__inv_1").unwrap();
        assert_eq!((figures.runs, figures.points), (200, 25));
        assert!((figures.runs_per_point - 6.4).abs() < 1e-12);
        assert!((figures.analysis_s - 4.0).abs() < 1e-12);
        assert!((figures.mean_run_ms - 20.0).abs() < 1e-12);
        assert!(CellFigures::new(&jobs[1..2], "sky130_fd_sc_hd__inv_1").is_err());
    }

    #[test]
    fn stats_round_trip() {
        let run = RunStats { workers: 2, wall_s: 12.5, peak_rss_mb: 80.0, jobs: vec![finished(2.0, 70.0), job(1, 3.0)] };
        let path = scratch("round_trip.toml");
        std::fs::write(&path, toml::to_string(&run).unwrap()).unwrap();
        assert_eq!(read_stats(&path).unwrap(), run);
        std::fs::remove_file(&path).unwrap();
    }

    #[test]
    fn garbled_stats_fail() {
        let path = scratch("garbled.toml");
        std::fs::write(&path, "workers = 1\nwall_s = \"x\"\n").unwrap();
        assert!(read_stats(&path).is_err());

        std::fs::write(&path, "workers = 1\nwall_s = 1.0\npeak_rss_mb = 1.0\njobs = []\nbusiest_worker_analysis_s = 1.0\n").unwrap();
        assert!(read_stats(&path).is_err());
        std::fs::remove_file(&path).unwrap();
    }

    #[test]
    fn report_covers_every_cell_and_goal() {
        let run = |workers: usize, wall_s: f64| RunStats {
            workers,
            wall_s,
            peak_rss_mb: 0.0,
            jobs: CELLS
                .iter()
                .map(|cell| JobTime { cell: cell.to_string(), runs: 490, points: 49, finished_s: wall_s, peak_rss_mb: 64.0, ..job(0, wall_s / 8.0) })
                .collect(),
        };
        let text = render(&run(1, 160.0), &run(8, 30.0), "tt_025C_1v80", "abc1234", Path::new("grids")).unwrap();
        assert!(text.contains("`pufade bench-characterize --corner tt_025C_1v80`"));
        assert!(CELLS.iter().all(|cell| text.contains(&format!("| {} |", cell.strip_prefix(PREFIX).unwrap()))));
        assert!(text.contains("40.8 ms, so the budget of at most 48 ms is met"));
        assert!(text.contains("is 5.33, so the goal of at least 5 on 8 workers is met"));
    }

    #[test]
    fn missing_stats_fail() {
        assert!(read_stats(&scratch("missing.toml")).is_err());
    }

    #[test]
    fn worker_outside_the_pool_fails() {
        let time = |worker| JobTime {
            cell: "sky130_fd_sc_hd__inv_1".into(),
            corner: "tt_025C_1v80".into(),
            job: "capacitance and leakage".into(),
            wall_s: 1.0,
            analysis_s: 1.0,
            worker,
            runs: 4,
            points: 0,
            finished_s: 1.0,
            peak_rss_mb: 60.0,
        };
        assert_eq!(RunStats::new(2, 1.0, &[time(1)]).unwrap().jobs, vec![time(1)]);
        assert!(RunStats::new(2, 1.0, &[time(2)]).is_err());
    }
}
