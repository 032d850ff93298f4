use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::Result;
use clap::{Parser, Subcommand};

use pufade::bench::ring::{BenchEnv, Ring};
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
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("pufade: {error:#}");
            ExitCode::FAILURE
        }
    }
}
