use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::Result;
use clap::{Parser, Subcommand};

use pufade::bench::ring::{BenchEnv, Ring, TABLE_II_RD_1000S_PCT};
use pufade::nbti::Card;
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

    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// The stopped ring under DC stress: dc_stressed, f0, the fits of Eq. 4 and R_D
    Ring {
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
    /// 50 inv_1 transients in one libngspice session against one ngspice process per point
    BenchNgspice {
        #[arg(long, default_value = "build/run/session-bench")]
        run_dir: PathBuf,
        #[arg(long, default_value = "reports/ngspice_session.md")]
        report: PathBuf,
    },
}

fn run(cli: Cli) -> Result<()> {
    pufade::kit::check_kit(&cli.kit)?;
    pufade::kit::pdk_root()?;
    match cli.command {
        Command::Ring { card } => {
            let env = BenchEnv::from_env("tt_125C_1v80", &PathBuf::from("build/ring"))?;
            let card = Card::load(&card)?;
            let ring = Ring::new(env.header.clone(), &env.netlist, env.corner.clone(), card)?;
            let pool = Pool::new(&PathBuf::from("build/run"), cli.jobs)?;
            let figures = ring.dc_bench(&pool)?;
            std::fs::write(env.dir.join("ring_points.csv"), figures.points_csv())?;
            for line in figures.lines() {
                println!("{line}");
            }
            if let Err(reason) = &figures.b_long {
                eprintln!("pufade: b_long not measured, because the long range failed: {reason}");
            }
        }
        Command::Calibrate { card: card_path, check } => {
            let env = BenchEnv::from_env("tt_125C_1v80", &PathBuf::from("build/calibrate"))?;
            let card = Card::load(&card_path)?;
            let committed = card.a_mv;
            let ring = Ring::new(env.header.clone(), &env.netlist, env.corner.clone(), card)?;
            let pool = Pool::new(&PathBuf::from("build/run"), cli.jobs)?;
            let (a, rd) = ring.calibrate(&pool, TABLE_II_RD_1000S_PCT, 5.0, 100.0)?;
            println!("a_mv = {a:.3}");
            println!("rd_1000s_pct = {rd:.6}");
            if check {
                println!("a_mv_card = {committed:.3}");
                if (a - committed).abs() > CALIBRATION_TOLERANCE_MV {
                    anyhow::bail!(
                        "the card's A = {committed} mV differs from the calibrated {a:.3} mV by more than {CALIBRATION_TOLERANCE_MV} mV; run pufade calibrate"
                    );
                }
            } else {
                let comment = format!(
                    "Calibrated by `pufade calibrate` at commit {}: R_D at 1,000 s = {rd:.4}% on the DC-aged ring at {}",
                    pufade::report::commit(),
                    env.corner.name
                );
                Card::write_a(&card_path, (a * 1000.0).round() / 1000.0, &comment)?;
                eprintln!("wrote A = {a:.3} mV into {}", card_path.display());
            }
        }
        Command::BenchNgspice { run_dir, report } => {
            pufade::bench::session::bench_ngspice(&run_dir, &report)?;
        }
    }
    Ok(())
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
