use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use anyhow::{Context, Result, bail};
use clap::{Parser, Subcommand};

use pufade::bench::ring::{BenchEnv, Ring, TABLE_II_RD_1000S_PCT, points_csv};
use pufade::nbti::Card;
use pufade::bench::study;
use pufade::kit::Corner;
use pufade::ngspice::Pool;

#[derive(Parser)]
#[command(name = "pufade", version, about = "NBTI ageing of sky130_fd_sc_hd cells, measured in ngspice")]
struct Cli {
    /// ngspice workers (0: one per core)
    #[arg(short = 'j', long, default_value_t = 0, global = true)]
    jobs: usize,

    /// Kit of the cells
    #[arg(long, default_value = "sky130hd", global = true)]
    kit: String,

    /// Folder of the workers' copies of libngspice, one a command that runs beside others
    #[arg(long, default_value = "build/run", global = true)]
    run_dir: PathBuf,

    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// The stopped ring under DC stress: dc_stressed, f0, the fits of Eq. 4 and R_D
    Ring {
        #[arg(long, default_value = "models/nbti_sky130.toml")]
        card: PathBuf,
        /// Study outside CI: f0 and R_D at every body bias of Table II, into reports/ring_bias.md
        #[arg(long)]
        sweep: bool,
        /// Every bench of release 1 at once, into reports/ring.md and reports/ring_points.csv
        #[arg(long, conflicts_with = "sweep")]
        report: bool,
        #[arg(long, default_value = "tests/fixtures/table_iii.csv")]
        table_iii: PathBuf,
        #[arg(long, default_value = "tests/fixtures/table_ii.csv")]
        table_ii: PathBuf,
    },
    /// The stopped ring over the long range, 1 s to 1e8 s: b_long
    RingLong {
        #[arg(long, default_value = "models/nbti_sky130.toml")]
        card: PathBuf,
    },
    /// The running ring under AC stress: stressed, alpha_error and rd_ratio
    RingAc {
        #[arg(long, default_value = "models/nbti_sky130.toml")]
        card: PathBuf,
    },
    /// The ring under +0.3 V forward body bias against zero bias: rd_ratio_fwd
    RingBias {
        #[arg(long, default_value = "models/nbti_sky130.toml")]
        card: PathBuf,
    },
    /// Finds A by bisection on ring runs so that R_D at 1,000 s of DC stress is Table II's 0.711%
    Calibrate {
        #[arg(long, default_value = "models/nbti_sky130.toml")]
        card: PathBuf,
        /// Compare the result with the card's A instead of writing it
        #[arg(long)]
        check: bool,
    },
    /// Id-Vg of inv_1 fresh and with its PMOS aged by 50 mV: shift_error_mv, nmos_shift_mv, current_error_pct
    Idvg,
    /// The kit's combinational cells in five families, into cells/FAMILY.txt
    Cells {
        #[arg(long, default_value = "cells")]
        out: PathBuf,
    },
    /// Aged netlists of the sample's cells for a mission profile, into build/CORNER/CELL.sp
    Age {
        /// An aged corner and its mission profile, CORNER=PROFILE, repeatable
        #[arg(long = "corner", value_delimiter = ',', default_value = "tt_150C_1v80_aged10y=profiles/hot150.toml")]
        corners: Vec<String>,
        #[arg(long, value_delimiter = ',', default_value = SAMPLE_CELLS)]
        cells: Vec<String>,
        #[arg(long, default_value = "models/nbti_sky130.toml")]
        card: PathBuf,
        /// Write the table of every PMOS's alpha and dVth here (reports/aged_cells.md)
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Liberty of the sample's cells at its corners, into build/lib/CORNER/pufade_CORNER.lib
    Characterize {
        #[arg(long, value_delimiter = ',', default_value = SAMPLE_CORNERS)]
        corners: Vec<String>,
        #[arg(long, value_delimiter = ',', default_value = SAMPLE_CELLS)]
        cells: Vec<String>,
        /// Write every job's times, runs and peak memory here
        #[arg(long)]
        stats: Option<PathBuf>,
        /// Folder of the libraries, CORNER/pufade_CORNER.lib beneath it
        #[arg(long, default_value = "build/lib")]
        out: PathBuf,
        /// Resistor and capacitor models of every corner, as sign-off's keys res and cap: nominal, low or high
        #[arg(long, default_value = "nominal")]
        rescap: String,
    },
    /// The characteriser on eight cells at one corner with one worker and with every core, into reports/characterize_perf.md
    BenchCharacterize {
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
    },
    /// Refines the index of each cell over the sample's corners and writes grids/CELL.toml (outside CI)
    Grid {
        #[arg(long, value_delimiter = ',', default_value = "tt_025C_1v80,tt_150C_1v80")]
        corners: Vec<String>,
        #[arg(long, value_delimiter = ',', default_value = SAMPLE_CELLS)]
        cells: Vec<String>,
        /// Start from each committed grid, its last load moved out to the greatest
        /// max_capacitance of the corners, instead of from the start grid
        #[arg(long)]
        extend: bool,
        /// More corners whose max_capacitance the load axis must reach, without refining on their tables
        #[arg(long, value_delimiter = ',')]
        reach: Vec<String>,
        /// Folder the grids are written to; --extend reads the committed ones in grids/
        #[arg(long, default_value = "grids")]
        out: PathBuf,
    },
    /// reports/library.md from the written libraries and sign-off's report on them (after signoff run signoff/pufade.toml)
    LibraryReport {
        #[arg(long, value_delimiter = ',', default_value = SAMPLE_CORNERS)]
        corners: Vec<String>,
        #[arg(long, default_value = "build/signoff/pufade/report.json")]
        signoff: PathBuf,
        #[arg(long, default_value = "reports/library.md")]
        out: PathBuf,
        /// sign-off's kept output, whose last line is quoted as its verdict
        #[arg(long)]
        verdict: Option<PathBuf>,
        #[arg(long, default_value = "Liberty of the sample")]
        title: String,
    },
    /// reports/process_corners.md from the sign-off runs of make process at the slow and fast corners
    ProcessReport {
        #[arg(long, value_delimiter = ',', default_value = "ss_100C_1v60,ff_n40C_1v95")]
        corners: Vec<String>,
        /// Sign-off's report on the libraries at nominal res and cap
        #[arg(long, default_value = "build/signoff/process_study/report.json")]
        study: PathBuf,
        #[arg(long, default_value = "build/lib")]
        libs: PathBuf,
        /// Sign-off's report on the libraries at the corners' res and cap keys
        #[arg(long, default_value = "build/signoff/process_rescap/report.json")]
        rescap: PathBuf,
        #[arg(long, default_value = "build/lib_rescap")]
        rescap_libs: PathBuf,
        /// Sign-off's report of signoff/process.toml, whose typical corner is the baseline
        #[arg(long, default_value = "build/signoff/process/report.json")]
        typical: PathBuf,
        /// sign-off's kept output of signoff/process.toml, whose last line is quoted
        #[arg(long)]
        verdict: Option<PathBuf>,
        #[arg(long, default_value = "reports/process_corners.md")]
        out: PathBuf,
    },
    /// reports/FAMILY.md from the run of make library FAMILY=NAME and its sign-off
    FamilyReport {
        family: String,
        /// The signed-off corners, the kit's first
        #[arg(long, value_delimiter = ',', default_value = "tt_025C_1v80,tt_150C_1v80_aged10y")]
        corners: Vec<String>,
        /// The fresh corner at the aged corner's temperature, for the ageing ratios
        #[arg(long, default_value = "tt_150C_1v80")]
        fresh_twin: String,
    },
    /// Names the worst-aged corner among two or more libraries, whatever their order
    Worst {
        #[arg(required = true, num_args = 2..)]
        libs: Vec<PathBuf>,
        /// Also write the answer as Markdown here, naming the commit
        #[arg(long)]
        report: Option<PathBuf>,
        /// The paths' delays (paths.csv of pufade paths --report), to rank the corners by them too
        #[arg(long)]
        paths: Option<PathBuf>,
    },
    /// Joins Liberty shards of one corner into the library that one run over all their cells writes
    Merge {
        #[arg(long)]
        out: PathBuf,
        /// A family whose every cell the library must hold, repeatable
        #[arg(long)]
        family: Vec<String>,
        /// More cells the library must hold, by their full names
        #[arg(long, value_delimiter = ',')]
        cells: Vec<String>,
        /// Rows NAME:liberty:CELL/CORNER/present here excuse a required cell that no shard holds
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        /// Folder of the family lists, which set the order of the cells
        #[arg(long, default_value = "cells")]
        families: PathBuf,
        #[arg(required = true)]
        shards: Vec<PathBuf>,
    },
    /// Maps a small design onto a written library with Yosys and proves it equal to its RTL
    Map {
        #[arg(long)]
        lib: PathBuf,
        #[arg(long, default_value = "tests/cases/mapping/adder_compare.v")]
        rtl: PathBuf,
        #[arg(long, default_value = "adder_compare")]
        top: String,
    },
    /// chain11, mixed1 and mixed2 timed by OpenSTA against whole-path ngspice: error_pct, stage_error_pct, and shift_margin at an aged corner
    Paths {
        /// Corners to run outside sign-off, which names its own
        #[arg(long, value_delimiter = ',', default_value = SAMPLE_CORNERS)]
        corners: Vec<String>,
        /// Write the tables of every path, edge and stage and the histograms here
        /// (reports/paths.md), with a CSV beside it for each histogram and paths.csv
        #[arg(long)]
        report: Option<PathBuf>,
        /// Sign-off's report on the same libraries, whose arcs items the histograms bin
        #[arg(long, default_value = "build/signoff/pufade/report.json")]
        signoff: PathBuf,
    },
    /// Copies of chain11 with the kit's mismatch models, fresh and after an NBTI burn-in: the delay and threshold spreads
    Burnin {
        #[arg(long, default_value = "profiles/burnin.toml")]
        profile: PathBuf,
        #[arg(long, default_value = "models/nbti_sky130.toml")]
        card: PathBuf,
        /// Study outside CI: the bench at every K2 and burn-in time of the sweep, into reports/burnin.md
        #[arg(long)]
        sweep: bool,
    },
    /// 50 inv_1 transients in one libngspice session against one ngspice process per point
    BenchNgspice {
        #[arg(long, default_value = "build/run/session-bench")]
        run_dir: PathBuf,
        #[arg(long, default_value = "reports/ngspice_session.md")]
        report: PathBuf,
    },
    /// Refit of Eq. 6 to the points of Table II at Vbs >= 0: k, l, m and points
    Eq6 {
        /// Write k, l and m into the model card
        #[arg(long)]
        write_card: bool,
        #[arg(long, default_value = "models/nbti_sky130.toml")]
        card: PathBuf,
        #[arg(long, default_value = "tests/fixtures/table_ii.csv")]
        table_ii: PathBuf,
        #[arg(long, default_value = "tests/fixtures/table_iii.csv")]
        table_iii: PathBuf,
    },
    /// Eq. 4 fitted to a ring_points.csv: a, b, f0 with f0 held, and a_free, b_free, f0_free
    FitEq4 {
        file: PathBuf,
        /// Fit only the points up to this stress time (1e4 gives the ring's gated range)
        #[arg(long)]
        max_stress_s: Option<f64>,
    },
}

fn run(cli: Cli) -> Result<()> {
    pufade::kit::check_kit(&cli.kit)?;
    // the fits only read files, so they run without the kit's models
    let no_models = matches!(
        cli.command,
        Command::Eq6 { .. }
            | Command::FitEq4 { .. }
            | Command::Map { .. }
            | Command::Merge { .. }
            | Command::Worst { .. }
            | Command::ProcessReport { .. }
            | Command::FamilyReport { .. }
    );
    if !no_models {
        pufade::kit::pdk_root()?;
    }
    let jobs = cli.jobs;
    let run_dir = cli.run_dir.as_path();
    match cli.command {
        Command::Ring { card, report: true, table_ii, table_iii, .. } => ring_report(&card, &table_ii, &table_iii, jobs),
        Command::Ring { card, sweep: true, table_ii, .. } => ring_sweep(&card, &table_ii, jobs),
        Command::Ring { card, .. } => ring(&card, jobs),
        Command::RingLong { card } => ring_long(&card, jobs),
        Command::RingAc { card } => ring_ac(&card, jobs),
        Command::RingBias { card } => ring_bias(&card, jobs),
        Command::Calibrate { card, check } => calibrate(&card, check, jobs),
        Command::Idvg => idvg(jobs),
        Command::Eq6 { write_card, card, table_ii, table_iii } => eq6(write_card, &card, &table_ii, &table_iii),
        Command::FitEq4 { file, max_stress_s } => fit_eq4(&file, max_stress_s),
        Command::Cells { out } => cells(&out),
        Command::Age { corners, cells, card, report } => age(&corners, &cells, &card, report.as_deref(), run_dir, jobs),
        Command::Characterize { corners, cells, stats, out, rescap } => characterize(&corners, &cells, stats.as_deref(), out, &rescap, run_dir, jobs),
        Command::BenchCharacterize { corner } => bench_characterize(&corner),
        Command::Grid { corners, cells, extend, reach, out } => grid(&corners, &cells, extend, &reach, &out, run_dir, jobs),
        Command::LibraryReport { corners, signoff, out, verdict, title } => {
            library_report(&corners, &signoff, &out, verdict.as_deref(), &title)
        }
        Command::ProcessReport { corners, study, libs, rescap, rescap_libs, typical, verdict, out } => {
            process_report(&corners, (&study, &libs), (&rescap, &rescap_libs), &typical, verdict.as_deref(), &out)
        }
        Command::FamilyReport { family, corners, fresh_twin } => family_report(&family, &corners, &fresh_twin),
        Command::Worst { libs, report, paths } => worst(&libs, report.as_deref(), paths.as_deref()),
        Command::Merge { out, family, cells, pending, families, shards } => merge(&shards, &out, &family, &cells, &pending, &families),
        Command::Map { lib, rtl, top } => map(&lib, &rtl, &top),
        Command::Paths { corners, report, signoff } => paths(&corners, report.as_deref(), &signoff, jobs),
        Command::Burnin { profile, card, sweep } => burnin(&profile, &card, sweep, jobs),
        Command::BenchNgspice { run_dir, report } => pufade::bench::session::bench_ngspice(&run_dir, &report),
    }
}

fn print_lines(lines: &[String]) {
    for line in lines {
        println!("{line}");
    }
}

fn ring_report(card: &Path, table_ii: &Path, table_iii: &Path, jobs: usize) -> Result<()> {
    let (env, ring) = ring_from_env(card, "build/ring_report")?;
    let pool = env.pool(jobs)?;
    let dc = ring.dc_bench(&pool)?;
    let long = ring.long_bench(&pool)?;
    let ac = ring.ac_bench(&pool)?;
    let bias = pufade::bench::ring_ac::bias_sweep(&ring, &pool, &[0.0, FORWARD_BIAS_V])?;
    let idvg = pufade::bench::idvg::Idvg::new(env.header.clone(), &env.netlist, env.corner.clone())?.run(&pool)?;
    let refit = pufade::bench::eq6::refit(&pufade::fit::eq6::table_ii(table_ii)?)?;
    let paper = pufade::fit::eq6::table_iii(table_iii)?;
    let commit = pufade::report::commit();
    let text = pufade::bench::report::ring_report(&pufade::bench::report::ReleaseOne {
        corner: &env.corner.name,
        commit: &commit,
        a_mv: ring.card.a_mv,
        dc: &dc,
        long: &long,
        ac: &ac,
        bias: (bias[0].2, bias[1].2),
        idvg: &idvg,
        refit: &refit,
        table_iii: &paper,
    })?;
    std::fs::create_dir_all("reports")?;
    pufade::report::write_atomic(Path::new("reports/ring.md"), &text)?;
    let points = format!("# generated by `pufade ring --report` at commit {commit}\n{}", points_csv(long.f0_hz, &long.aged_hz));
    pufade::report::write_atomic(Path::new("reports/ring_points.csv"), &points)?;
    eprintln!("wrote reports/ring.md and reports/ring_points.csv");
    Ok(())
}

fn ring_sweep(card: &Path, table_ii: &Path, jobs: usize) -> Result<()> {
    let (env, ring) = ring_from_env(card, "build/ring_sweep")?;
    let pool = env.pool(jobs)?;
    let rows = pufade::fit::table::read(table_ii, &["vbs_v", "rd_pct"])?;
    let table: Vec<(f64, f64)> = rows.iter().map(|r| (r[0], r[1])).collect();
    let points = study::bias_study(&ring, &pool, &table)?;
    std::fs::create_dir_all("reports")?;
    pufade::report::write_atomic(Path::new("reports/ring_bias.csv"), &study::study_csv(&points))?;
    let report = study::study_report(&points, &env.corner.name, &pufade::report::commit())?;
    pufade::report::write_atomic(Path::new("reports/ring_bias.md"), &report)?;
    eprintln!("wrote reports/ring_bias.md and reports/ring_bias.csv");
    Ok(())
}

fn ring(card: &Path, jobs: usize) -> Result<()> {
    let (env, ring) = ring_from_env(card, "build/ring")?;
    let figures = ring.dc_bench(&env.pool(jobs)?)?;
    std::fs::write(env.dir.join("ring_points.csv"), points_csv(figures.f0_hz, &figures.aged_hz))?;
    print_lines(&figures.lines());
    Ok(())
}

fn ring_long(card: &Path, jobs: usize) -> Result<()> {
    let (env, ring) = ring_from_env(card, "build/ring_long")?;
    let figures = ring.long_bench(&env.pool(jobs)?)?;
    std::fs::write(env.dir.join("ring_points.csv"), points_csv(figures.f0_hz, &figures.aged_hz))?;
    print_lines(&figures.lines());
    Ok(())
}

fn ring_ac(card: &Path, jobs: usize) -> Result<()> {
    let (env, ring) = ring_from_env(card, "build/ring_ac")?;
    print_lines(&ring.ac_bench(&env.pool(jobs)?)?.lines());
    Ok(())
}

fn ring_bias(card: &Path, jobs: usize) -> Result<()> {
    let (env, ring) = ring_from_env(card, "build/ring_bias")?;
    let sweep = pufade::bench::ring_ac::bias_sweep(&ring, &env.pool(jobs)?, &[0.0, FORWARD_BIAS_V])?;
    let (zero, forward) = (sweep[0], sweep[1]);
    println!("f0_zero_mhz = {:.6}", zero.1 / 1e6);
    println!("f0_fwd_mhz = {:.6}", forward.1 / 1e6);
    println!("rd_zero_pct = {:.6}", zero.2);
    println!("rd_fwd_pct = {:.6}", forward.2);
    println!("rd_ratio_fwd = {:.6}", forward.2 / zero.2);
    Ok(())
}

fn calibrate(card_path: &Path, check: bool, jobs: usize) -> Result<()> {
    let (env, ring) = ring_from_env(card_path, "build/calibrate")?;
    let committed = ring.card.a_mv;
    let (a, rd) = ring.calibrate(&env.pool(jobs)?, TABLE_II_RD_1000S_PCT, 5.0, 100.0)?;
    println!("a_mv = {a:.3}");
    println!("rd_1000s_pct = {rd:.6}");
    if check {
        println!("a_mv_card = {committed:.3}");
        if (a - committed).abs() > CALIBRATION_TOLERANCE_MV {
            bail!("the card's A = {committed} mV differs from the calibrated {a:.3} mV by more than {CALIBRATION_TOLERANCE_MV} mV; run pufade calibrate");
        }
        return Ok(());
    }
    let comment = format!(
        "Calibrated by `pufade calibrate` at commit {}: R_D at 1,000 s = {rd:.4}% on the DC-aged ring at {}",
        pufade::report::commit(),
        env.corner.name
    );
    Card::write_a(card_path, (a * 1000.0).round() / 1000.0, &comment)?;
    eprintln!("wrote A = {a:.3} mV into {}", card_path.display());
    Ok(())
}

fn idvg(jobs: usize) -> Result<()> {
    let env = BenchEnv::from_env("tt_125C_1v80", Path::new("build/idvg"))?;
    let bench = pufade::bench::idvg::Idvg::new(env.header.clone(), &env.netlist, env.corner.clone())?;
    print_lines(&bench.run(&env.pool(jobs)?)?.lines());
    Ok(())
}

fn eq6(write_card: bool, card: &Path, table_ii: &Path, table_iii: &Path) -> Result<()> {
    let refit = pufade::bench::eq6::refit(&pufade::fit::eq6::table_ii(table_ii)?)?;
    let paper = pufade::fit::eq6::table_iii(table_iii)?;
    eprint!("{}", pufade::bench::eq6::eq6_report(&refit, &paper));
    print_lines(&refit.lines());
    if write_card {
        let comment = refit.card_comment(&pufade::report::commit());
        Card::write_eq6(card, refit.fit.k, refit.fit.l, refit.fit.m, &comment)?;
        eprintln!("wrote k, l and m of Eq. 6 into {}", card.display());
    }
    Ok(())
}

fn fit_eq4(file: &Path, max_stress_s: Option<f64>) -> Result<()> {
    let (f0, aged) = pufade::fit::ring_points(file)?;
    let limit = max_stress_s.unwrap_or(f64::INFINITY);
    let (t, f): (Vec<f64>, Vec<f64>) = aged.into_iter().filter(|(t, _)| *t <= limit).unzip();
    let held = pufade::fit::fit_eq4(&t, &f, Some(f0))?;
    let free = pufade::fit::fit_eq4(&t, &f, None)?;
    println!("a = {}", held.a);
    println!("b = {}", held.b);
    println!("f0 = {}", held.f0);
    println!("a_free = {}", free.a);
    println!("b_free = {}", free.b);
    println!("f0_free = {}", free.f0);
    Ok(())
}

fn cells(out: &Path) -> Result<()> {
    use pufade::liberty::kit::{HEADER_CORNER, kit_liberty};
    let liberty = kit_liberty(HEADER_CORNER)?;
    let families = pufade::liberty::families::Families::derive(&liberty.library, &liberty.source())?;
    let kit_file = liberty.path.file_name().map(|name| name.to_string_lossy().to_string()).unwrap_or_default();
    let generator = format!("generated by `pufade cells` at commit {} from the kit's {kit_file}", pufade::report::commit());
    families.write(out, &generator)?;
    for (family, cells) in &families.lists {
        println!("{} {}", pufade::liberty::families::Families::path(out, family).display(), cells.len());
    }
    Ok(())
}

fn age(corners: &[String], cells: &[String], card_path: &Path, report: Option<&Path>, run_dir: &Path, jobs: usize) -> Result<()> {
    use pufade::nbti::age::{age_corner, render_report};
    let card = Card::load(card_path)?;
    let options = pufade::characterize::library::Options::default();
    let pool = Pool::new(run_dir, jobs)?;
    let mut aged = Vec::new();
    for pair in corners {
        let (name, profile) = pair.split_once('=').with_context(|| format!("--corner {pair} is not CORNER=PROFILE"))?;
        let corner = Corner::parse(name)?;
        let profile = pufade::nbti::Profile::load(profile)?;
        let inputs = pufade::nbti::age::AgeInputs {
            card: &card,
            card_path,
            extracted: &options.extracted,
            template: &options.template,
        };
        let corner = age_corner(&pool, &corner, &profile, &inputs, cells, &options.netlists)?;
        for cell in &corner.cells {
            println!("{}", options.netlists.join(&corner.corner.name).join(format!("{}.sp", cell.cell)).display());
        }
        aged.push(corner);
    }
    if let Some(path) = report {
        pufade::report::write_atomic(path, &render_report(&aged, card_path, &pufade::report::commit())?)?;
        eprintln!("wrote {}", path.display());
    }
    Ok(())
}

fn characterize(corners: &[String], cells: &[String], stats: Option<&Path>, out: PathBuf, rescap: &str, run_dir: &Path, jobs: usize) -> Result<()> {
    let started = std::time::Instant::now();
    let rescap = pufade::kit::RcCorner::parse(rescap)?;
    let corners = corners.iter().map(|c| Ok(Corner { rescap, ..Corner::parse(c)? })).collect::<Result<Vec<_>>>()?;
    let pool = Pool::new(run_dir, jobs)?.with_progress("pufade characterize");
    let options = pufade::characterize::library::Options { out, ..Default::default() };
    let times = pufade::characterize::library::characterize(&pool, &corners, cells, &options)?;
    let mut by_cell: BTreeMap<(String, String), (f64, f64, usize)> = BTreeMap::new();
    for time in &times {
        let entry = by_cell.entry((time.corner.clone(), time.cell.clone())).or_default();
        entry.0 += time.wall_s;
        entry.1 += time.analysis_s;
        entry.2 += time.runs;
    }
    for ((corner, cell), (wall_s, analysis_s, runs)) in &by_cell {
        eprintln!("{cell} at {corner}: {runs} runs, {wall_s:.1} s in jobs, {analysis_s:.1} s of analysis");
    }
    for corner in &corners {
        println!("{}", pufade::characterize::library::library_path(&options.out, &corner.name).display());
    }
    if let Some(path) = stats {
        let run = pufade::bench::perf::RunStats::new(pool.workers(), started.elapsed().as_secs_f64(), &times)?;
        std::fs::write(path, toml::to_string(&run)?).with_context(|| format!("cannot write {}", path.display()))?;
    }
    Ok(())
}

fn bench_characterize(corner: &str) -> Result<()> {
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let report = Path::new("reports/characterize_perf.md");
    pufade::bench::perf::bench_characterize(corner, cores, Path::new("build/bench-characterize"), report, &pufade::report::commit())?;
    eprintln!("wrote {}", report.display());
    Ok(())
}

fn grid(corners: &[String], cells: &[String], extend: bool, reach: &[String], out: &Path, run_dir: &Path, jobs: usize) -> Result<()> {
    use pufade::characterize::grid::GridFile;
    use pufade::characterize::refine::Index;
    let corners = corners.iter().map(|c| Corner::parse(c)).collect::<Result<Vec<_>>>()?;
    let reach = reach.iter().map(|c| Corner::parse(c)).collect::<Result<Vec<_>>>()?;
    let pool = Pool::new(run_dir, jobs)?.with_progress("pufade grid");
    let options = pufade::characterize::library::Options::default();
    let generated_by = format!("pufade grid at commit {}", pufade::report::commit());
    let mut failed = Vec::new();
    for cell in cells {
        let committed = match extend {
            true => {
                let grid = GridFile::load(&GridFile::path(&options.grids, cell))?;
                Some(Index { slews_ns: grid.slews_ns, loads_pf: grid.loads_pf })
            }
            false => None,
        };

        // a cell that still misses keeps the grid file it had
        let refinement = match pufade::characterize::refine::refine_cell(&pool, cell, &corners, &reach, &options, committed.as_ref()) {
            Ok(refinement) => refinement,
            Err(error) => {
                eprintln!("pufade: {error:#}");
                failed.push(cell.as_str());
                continue;
            }
        };
        let grid = GridFile {
            generated_by: generated_by.clone(),
            cell: cell.clone(),
            slews_ns: refinement.index.slews_ns,
            loads_pf: refinement.index.loads_pf,
        };
        grid.save(&GridFile::path(out, cell))?;
        eprintln!("{cell}: {} slews by {} loads after {} rounds", grid.slews_ns.len(), grid.loads_pf.len(), refinement.rounds);
        if let Some(committed) = &committed {
            eprintln!(
                "{cell}: {} slews and {} loads gained, last load {} pF against {} pF",
                grid.slews_ns.len() - committed.slews_ns.len(),
                grid.loads_pf.len() - committed.loads_pf.len(),
                grid.loads_pf[grid.loads_pf.len() - 1],
                committed.loads_pf[committed.loads_pf.len() - 1]
            );
        }
    }
    if !failed.is_empty() {
        bail!("no grid written for {}", failed.join(", "));
    }
    Ok(())
}

fn library_report(corners: &[String], signoff: &Path, out: &Path, verdict: Option<&Path>, title: &str) -> Result<()> {
    use pufade::characterize::report::{Heading, SignoffFigures, Written, render, verdict_line};
    let mut written = Vec::new();
    for name in corners {
        let corner = Corner::parse(name)?;
        let path = pufade::characterize::library::library_path(Path::new("build/lib"), name);
        let source = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
        let library = pufade::liberty::parser::parse(&source, &path.display().to_string())?;
        let kit_ships = pufade::liberty::kit::kit_liberty_path(name).is_ok();
        let notes = pufade::characterize::report::opening_notes(&source);
        written.push(Written { corner, path, library, kit_ships, notes });
    }
    let json = std::fs::read_to_string(signoff)
        .with_context(|| format!("cannot read {} (run signoff run signoff/pufade.toml first)", signoff.display()))?;
    let figures = SignoffFigures::parse(&json).with_context(|| signoff.display().to_string())?;
    let verdict_line = match verdict {
        Some(path) => {
            let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
            Some(verdict_line(&text).with_context(|| path.display().to_string())?)
        }
        None => None,
    };
    let commit = pufade::report::commit();
    let heading = Heading { title, verdict_line: verdict_line.as_deref(), commit: &commit };
    pufade::report::write_atomic(out, &render(&written, &figures, signoff, &heading)?)?;
    eprintln!("wrote {}", out.display());
    Ok(())
}

fn process_report(
    corners: &[String],
    study: (&Path, &Path),
    rescap: (&Path, &Path),
    typical: &Path,
    verdict: Option<&Path>,
    out: &Path,
) -> Result<()> {
    use pufade::characterize::process_report::{Heading, Run, render};
    let nominal = Run::load(study.0, study.1, corners)?;
    let keyed = Run::load(rescap.0, rescap.1, corners)?;
    let base_corner = pufade::liberty::kit::HEADER_CORNER;
    let base = Run::load(typical, study.1, &[base_corner.to_string()])?;
    let verdict_line = match verdict {
        Some(path) => {
            let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
            Some(pufade::characterize::report::verdict_line(&text).with_context(|| path.display().to_string())?)
        }
        None => None,
    };
    let commit = pufade::report::commit();
    let heading = Heading { commit: &commit, verdict_line: verdict_line.as_deref(), bound_pct: KIT_MEDIAN_BOUND_PCT };
    pufade::report::write_atomic(out, &render(corners, &nominal, &keyed, (&base, base_corner), &heading)?)?;
    eprintln!("wrote {}", out.display());
    Ok(())
}

fn family_report(family: &str, corners: &[String], fresh_twin: &str) -> Result<()> {
    use pufade::characterize::family_report::{FamilyLibrary, FamilyRun, left_out, render};
    let folder = PathBuf::from("build/family").join(family);
    let library = |corner: &str| FamilyLibrary::load(corner, &pufade::characterize::library::library_path(&folder, corner));
    let libraries = corners.iter().map(|corner| library(corner)).collect::<Result<Vec<_>>>()?;
    let twin = library(fresh_twin)?;

    let signoff = PathBuf::from("build/signoff").join(family);
    let report_json = signoff.join("report.json");
    let json = std::fs::read_to_string(&report_json).with_context(|| format!("cannot read {}", report_json.display()))?;
    let figures = pufade::characterize::report::SignoffFigures::parse(&json).with_context(|| report_json.display().to_string())?;
    let log = folder.join("signoff.txt");
    let log_text = std::fs::read_to_string(&log).with_context(|| format!("cannot read {}", log.display()))?;
    let verdict_line = pufade::characterize::report::verdict_line(&log_text).with_context(|| log.display().to_string())?;
    let pending = std::fs::read_to_string("signoff/pending").context("cannot read signoff/pending")?;
    let families = pufade::liberty::families::Families::load(Path::new("cells"))?;

    let commit = pufade::report::commit();
    let reference = signoff.join("models").join(format!("reference.{}.csv", corners[0]));
    let left_out = left_out(&pending, family);
    let run = FamilyRun {
        family,
        commit: &commit,
        report_json: &report_json,
        figures: &figures,
        verdict_line: &verdict_line,
        libraries: &libraries,
        fresh_twin: &twin,
        reference: &reference,
        left_out: &left_out,
        cells: families.cells(family)?,
    };
    let out = PathBuf::from("reports").join(format!("{family}.md"));
    pufade::report::write_atomic(&out, &render(&run)?)?;
    eprintln!("wrote {}", out.display());
    Ok(())
}

/// sign-off's bound on the median error against the kit's tables of an extracted cell
const KIT_MEDIAN_BOUND_PCT: f64 = 10.0;

fn worst(libs: &[PathBuf], report: Option<&Path>, paths: Option<&Path>) -> Result<()> {
    use pufade::liberty::worst::{CornerLibrary, rank, rank_by_paths, render_both};
    let libraries = libs.iter().map(|path| CornerLibrary::load(path)).collect::<Result<Vec<_>>>()?;
    let ranking = rank(&libraries)?;
    let answer = ranking.render();
    print!("{answer}");
    let both = match paths {
        Some(path) => {
            let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
            let corners: Vec<String> = libraries.iter().map(|library| library.corner.clone()).collect();
            let by_paths = rank_by_paths(&text, &path.display().to_string(), &corners)?;
            let both = render_both(&ranking, &by_paths);
            print!("\n{both}");
            Some((path, both))
        }
        None => None,
    };
    if let Some(report) = report {
        let mut text = format!(
            "# Worst-aged corner\n\nGenerated by `pufade worst` at commit {}. Every library is read at the same slews and loads, over the timing groups that all of them hold, and the corner with the greatest mean cell_rise and cell_fall there is named.\n\n```\n{answer}```\n",
            pufade::report::commit()
        );
        if let Some((path, both)) = both {
            text += &format!(
                "\n## By path delay\n\nThe same corners ranked by the mean ngspice delay of chain11, mixed1 and mixed2 over both input edges, from `{}`, beside the ranking above.\n\n{both}",
                path.display()
            );
        }
        pufade::report::write_atomic(report, &text)?;
    }
    Ok(())
}

fn paths(corners: &[String], report: Option<&Path>, signoff: &Path, jobs: usize) -> Result<()> {
    use pufade::paths::bench::{CornerInputs, check_loads, load_cases, render_report, run_corner};
    use pufade::paths::spice::{CellNetlists, TEMPLATE, cells};
    let root = Path::new(".");
    let cases = load_cases(root)?;
    check_loads(&cases, root)?;
    let names = cells(&cases);

    // under sign-off, the corner it names and its netlist, in its folder
    let signoff_dir = std::env::var_os("SIGNOFF_DIR").map(PathBuf::from);
    let corners: Vec<String> = match std::env::var("SIGNOFF_CORNER") {
        Ok(corner) => vec![corner],
        Err(_) => corners.to_vec(),
    };
    let folder = signoff_dir.clone().unwrap_or_else(|| PathBuf::from("build"));
    let pool = Pool::new(&folder.join("run"), jobs)?;

    let mut runs = Vec::new();
    for name in &corners {
        let corner = Corner::parse(name)?;
        let fresh = match corner.aged_years {
            Some(_) => Some(CellNetlists::for_corner(Path::new("build"), &corner.fresh_name(), &names)?),
            None => None,
        };
        let inputs = CornerInputs {
            library: pufade::characterize::library::library_path(Path::new("build/lib"), name),
            header: pufade::kit::header_for(&corner)?,
            netlists: CellNetlists::signoff_or(Path::new("build"), name, &names)?,
            fresh,
            folder: folder.join("paths").join(name),
            corner,
        };
        let run = run_corner(&pool, &cases, inputs, Path::new(TEMPLATE))?;
        let figures = run.figures()?;
        if corners.len() > 1 {
            println!("# {name}");
        }
        print_lines(&figures.lines());
        eprintln!("{name}: worst path {}, worst stage {}", figures.worst_path, figures.worst_stage);
        runs.push(run);
    }
    if let Some(path) = report {
        let commit = pufade::report::commit();
        let generator = format!("generated by `pufade paths --report` at commit {commit}");
        let folder = path.parent().filter(|parent| !parent.as_os_str().is_empty()).unwrap_or(Path::new("."));
        let json = std::fs::read_to_string(signoff).with_context(|| format!("cannot read {} (run sign-off first)", signoff.display()))?;
        let judged = pufade::characterize::report::SignoffFigures::parse(&json).with_context(|| signoff.display().to_string())?;
        let (figures, notes) = pufade::paths::histograms::all(&runs, &judged, signoff, Path::new("build/lib"))?;

        let mut text = render_report(&runs, &commit)?;
        text += "\n## Histograms\n\n";
        for note in notes {
            text += &format!("{note}\n\n");
        }
        for figure in &figures {
            text += &pufade::paths::histograms::render(figure, folder, &generator)?;
        }
        pufade::report::write_atomic(&folder.join("paths.csv"), &pufade::paths::bench::delays_csv(&runs, &generator))?;
        pufade::report::write_atomic(path, &text)?;
        eprintln!("wrote {}, paths.csv and {} histograms beside it", path.display(), figures.len());
    }
    Ok(())
}

fn burnin(profile: &Path, card: &Path, sweep: bool, jobs: usize) -> Result<()> {
    use pufade::bench::burnin::{
        BurninFigures, BurninProfile, Chains, INV, SWEEP_HOURS, SWEEP_K2, TEMPLATE, chains_csv, check_same_draws, nominal_threshold, run_burnins,
        run_deck, sweep_csv, sweep_report,
    };
    use pufade::paths::spice::CellNetlists;
    let profile = BurninProfile::load(profile)?;
    let card = Card::load(card)?;
    let corner = Corner::parse(&std::env::var("SIGNOFF_CORNER").unwrap_or_else(|_| "tt_025C_1v80".to_string()))?;
    let folder = std::env::var_os("SIGNOFF_DIR").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("build/burnin"));
    std::fs::create_dir_all(&folder)?;
    let case = pufade::paths::PathCase::load(Path::new("tests/cases/paths/chain11.toml"))?;
    // sign-off's netlist of the corner, else the extracted cell, which a fresh corner takes unchanged
    let netlists = match std::env::var_os("SIGNOFF_NETLIST") {
        Some(path) if !path.is_empty() => CellNetlists::read(&[PathBuf::from(path)])?,
        _ => CellNetlists::read(&[PathBuf::from(format!("build/extracted/{INV}.spice"))])?,
    };
    let fresh = netlists.subckt(INV)?.clone();

    // the nominal device at the bench's corner and at the burn-in temperature
    let hot = Corner { name: format!("{}_burnin", corner.name), temp_c: profile.temperature_c, ..corner.clone() };
    let mut sim = pufade::ngspice::Simulator::open(&folder.join("nominal"))?;
    let template = Path::new(TEMPLATE);
    let nominal_corner = nominal_threshold(&mut sim, &case, &fresh, &corner, &pufade::kit::model_header(&corner)?, template)?;
    let nominal_hot = nominal_threshold(&mut sim, &case, &fresh, &hot, &pufade::kit::model_header(&hot)?, template)?;
    drop(sim);
    eprintln!("nominal PMOS threshold {:.2} mV at {}, {:.2} mV at {} C", nominal_corner * 1e3, corner.name, nominal_hot * 1e3, profile.temperature_c);

    let header = pufade::kit::mismatch_header(&corner)?;
    let chains = Chains::new(&case, &fresh, &corner, &header, template, profile.chains_per_deck)?;
    let workers = if jobs == 0 { profile.seeds.len() } else { jobs.min(profile.seeds.len()) };
    let pool = Pool::new(&folder.join("run"), workers)?;
    if sweep {
        let burnins: Vec<(Card, BurninProfile)> = SWEEP_K2
            .iter()
            .flat_map(|k2| SWEEP_HOURS.iter().map(move |hours| (*k2, *hours)))
            .map(|(k2, hours)| (Card { k2_per_v: k2, ..card.clone() }, BurninProfile { hours, ..profile.clone() }))
            .collect();
        let decks = pool
            .run(&profile.seeds, |sim, seed| run_burnins(sim, &chains, *seed, &burnins, (nominal_corner, nominal_hot)))
            .into_iter()
            .collect::<Result<Vec<_>>>()?;
        let mut rows = Vec::new();
        for (index, (card, burnin)) in burnins.iter().enumerate() {
            let runs: Vec<_> = decks.iter().map(|deck| deck[index].clone()).collect();
            for run in &runs {
                check_same_draws(run)?;
            }
            rows.push((card.k2_per_v, burnin.hours, BurninFigures::of(&runs)?));
        }
        let commit = pufade::report::commit();
        let generator = format!("generated by `pufade burnin --sweep` at commit {commit}");
        pufade::report::write_atomic(Path::new("reports/burnin_sweep.csv"), &sweep_csv(&rows, &generator))?;
        pufade::report::write_atomic(Path::new("reports/burnin.md"), &sweep_report(&rows, &profile, &corner.name, &commit)?)?;
        eprintln!("wrote reports/burnin.md and reports/burnin_sweep.csv");
        return Ok(());
    }
    let runs = pool
        .run(&profile.seeds, |sim, seed| run_deck(sim, &chains, *seed, &card, &profile, (nominal_corner, nominal_hot)))
        .into_iter()
        .collect::<Result<Vec<_>>>()?;
    for run in &runs {
        check_same_draws(run)?;
    }
    let figures = BurninFigures::of(&runs)?;
    let generator = format!("generated by `pufade burnin` at commit {}", pufade::report::commit());
    pufade::report::write_atomic(&folder.join("chains.csv"), &chains_csv(&runs, &generator))?;
    print_lines(&figures.lines());
    println!("peak_rss_mb = {:.1}", pufade::characterize::library::peak_rss_mb()?);
    Ok(())
}

fn merge(shards: &[PathBuf], out: &Path, family: &[String], cells: &[String], pending: &Path, folder: &Path) -> Result<()> {
    use pufade::liberty::merge::{merge_files, required_cells};
    let families = pufade::liberty::families::Families::load(folder)?;
    let required = required_cells(&families, family, cells)?;
    let merged = merge_files(shards, out, &families, &required, pending)?;
    for left in &merged.left_out {
        eprintln!("{}: {} ({})", left.cell, left.reason, pending.display());
    }
    println!("{} {} cells", out.display(), merged.cells.len());
    Ok(())
}

fn map(lib: &Path, rtl: &Path, top: &str) -> Result<()> {
    let stem = lib.file_stem().and_then(|s| s.to_str()).context("the library has no file name")?;
    let folder = PathBuf::from("build/map").join(stem);
    let mapping = pufade::map::check_library(lib, rtl, top, &folder).with_context(|| lib.display().to_string())?;
    print_lines(&mapping.lines());
    Ok(())
}

/// The corners of signoff/pufade.toml
const SAMPLE_CORNERS: &str = "tt_025C_1v80,tt_150C_1v80,tt_150C_1v80_aged10y";

/// The cells of signoff/pufade.toml
const SAMPLE_CELLS: &str = "sky130_fd_sc_hd__inv_1,sky130_fd_sc_hd__nand2_1,sky130_fd_sc_hd__xnor2_1,sky130_fd_sc_hd__nor4_2,sky130_fd_sc_hd__a2bb2oi_1,sky130_fd_sc_hd__clkbuf_8,sky130_fd_sc_hd__mux2_2,sky130_fd_sc_hd__fa_1";

/// Forward body bias of the ring_bias bench, the last point of Table II.
const FORWARD_BIAS_V: f64 = 0.3;

fn ring_from_env(card: &Path, dir: &str) -> Result<(BenchEnv, Ring)> {
    let env = BenchEnv::from_env("tt_125C_1v80", Path::new(dir))?;
    let card = Card::load(card)?;
    let ring = Ring::new(env.header.clone(), &env.netlist, env.corner.clone(), card)?;
    Ok((env, ring))
}

/// Twice the bisection's final interval.
const CALIBRATION_TOLERANCE_MV: f64 = 0.02;

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("pufade: {error:#}");
            ExitCode::FAILURE
        }
    }
}
