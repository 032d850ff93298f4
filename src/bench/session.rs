// libngspice session against one ngspice process per point

use std::fs;
use std::path::Path;
use std::process::{Command, Stdio};
use std::time::Instant;

use anyhow::{Context, Result, bail};

use crate::bench::measure::rising_crossings;
use crate::kit::Corner;
use crate::ngspice::Simulator;
use crate::ngspice::instance::{analysis_time, INIT_COMMANDS, is_error_line};
use crate::spice::Subckt;

const CELL: &str = "sky130_fd_sc_hd__inv_1";
const NETLIST: &str = "build/extracted/sky130_fd_sc_hd__inv_1.spice";
const CORNER: &str = "tt_025C_1v80";

const POINTS: usize = 50;
const ANALYSIS: &str = "tran 1p 2n 0 10p";
const STOP_S: f64 = 2e-9;
const POINT_BUDGET: usize = 20_000;

const SPEEDUP_GOAL: f64 = 10.0;
const OVERHEAD_GOAL: f64 = 1.2;
const AGREEMENT: f64 = 1e-3;

struct Mode {
    wall_s: f64,
    analysis_s: f64,
    delays_s: Vec<f64>,
}

struct Session {
    mode: Mode,
    setup_s: f64,
    version: String,
}

/// Point load as an ngspice value (1f to 50f)
fn load(index: usize) -> String {
    format!("{}f", index + 1)
}

/// Both modes, delay check and report
pub fn bench_ngspice(run_dir: &Path, report: &Path) -> Result<()> {
    let corner = Corner::parse(CORNER)?;
    let netlist = crate::spice::parse_file(NETLIST)
        .with_context(|| format!("run signoff extract signoff/bench.toml first to write {NETLIST}"))?;
    let cell = netlist.subckt(CELL)?;
    let header = crate::models::cell_model_header(&corner, cell)?;
    let commit = git_commit()?;

    let session_dir = run_dir.join("session");
    let process_dir = run_dir.join("process");
    for dir in [&session_dir, &process_dir] {
        if dir.exists() {
            fs::remove_dir_all(dir).with_context(|| format!("cannot clear {}", dir.display()))?;
        }
        fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
    }

    let loads: Vec<String> = (0..POINTS).map(load).collect();
    let session = run_session(&session_dir, &deck(&header, cell, &corner, &loads[0])?, &loads, corner.vdd)?;
    let process = run_processes(&process_dir, &header, cell, &corner, &loads)?;

    // agreement of the two modes
    let mut worst = 0.0_f64;
    for (index, (a, b)) in session.mode.delays_s.iter().zip(&process.delays_s).enumerate() {
        let difference = (a - b).abs() / b.abs();
        if difference > AGREEMENT {
            bail!(
                "point {} ({}): the session measured {a:.6e} s and the process {b:.6e} s, {difference:.2e} apart (limit {AGREEMENT:e})",
                index + 1,
                femtofarads(&loads[index])
            );
        }
        worst = worst.max(difference);
    }
    for delays in [&session.mode.delays_s, &process.delays_s] {
        if let Some(index) = delays.windows(2).position(|pair| pair[1] <= pair[0]) {
            bail!("the delay does not grow from point {} to {}, so the load was not applied", index + 1, index + 2);
        }
    }

    let text = report_text(&session, &process, &loads, worst, &commit, &process_version()?);
    if let Some(parent) = report.parent().filter(|p| !p.as_os_str().is_empty()) {
        fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    let temporary = report.with_extension("md.tmp");
    fs::write(&temporary, &text).with_context(|| format!("cannot write {}", temporary.display()))?;
    fs::rename(&temporary, report).with_context(|| format!("cannot move the report to {}", report.display()))?;

    println!("session wall time = {:.3} s", session.mode.wall_s);
    println!("process wall time = {:.3} s", process.wall_s);
    println!("speed-up = {:.2}", process.wall_s / session.mode.wall_s);
    println!("session wall / analysis = {:.2}", session.mode.wall_s / session.mode.analysis_s);
    println!("report written to {}", report.display());
    Ok(())
}

/// Ramp on A, load capacitor on Y
fn deck(header: &[String], cell: &Subckt, corner: &Corner, load: &str) -> Result<Vec<String>> {
    let vdd = corner.vdd;
    let mut deck = vec![format!("* pufade session bench, {CELL} ramp into Cload")];
    deck.extend(header.iter().cloned());
    deck.extend(cell.to_spice().lines().map(str::to_string));

    let nets = cell
        .ports
        .iter()
        .map(|port| match port.to_ascii_uppercase().as_str() {
            "A" => Ok("a"),
            "Y" => Ok("y"),
            "VPWR" | "VPB" => Ok("vpwr"),
            "VGND" | "VNB" => Ok("0"),
            other => bail!("{CELL} has a port {other} that the testbench does not connect"),
        })
        .collect::<Result<Vec<_>>>()?;

    deck.push(format!("Vpwr vpwr 0 {vdd}"));
    deck.push(format!("Va a 0 pwl(0 0 100p 0 150p {vdd})"));
    deck.push(format!("Xdut {} {CELL}", nets.join(" ")));
    deck.push(format!("Cload y 0 {load}"));
    deck.push(".end".into());
    Ok(deck)
}

fn run_session(dir: &Path, deck: &[String], loads: &[String], vdd: f64) -> Result<Session> {
    let start = Instant::now();
    let mut sim = Simulator::open(dir)?;
    sim.load(deck)?;
    let setup_s = start.elapsed().as_secs_f64();

    // ngspice adds every run to the circuit's analysis time, so we keep the last total
    let mut delays_s = Vec::new();
    let mut analysis_s = 0.0;
    for (index, load) in loads.iter().enumerate() {
        sim.take_output();
        sim.command(&format!("alter cload {load}"))?;
        if let Some(line) = sim.take_output().iter().find(|line| is_error_line(line)) {
            bail!("session, point {}: alter cload {load}: {}", index + 1, line.trim());
        }
        sim.run(ANALYSIS, POINT_BUDGET)?;
        let time = sim.vector("time")?;
        let a = sim.vector("v(a)")?;
        let y = sim.vector("v(y)")?;
        delays_s.push(delay(&time, &a, &y, vdd).with_context(|| format!("session, point {}", index + 1))?);

        let total = sim
            .analysis_seconds()
            .with_context(|| format!("session, point {}: rusage time", index + 1))?;
        if total <= analysis_s {
            bail!("session, point {}: the analysis time did not grow ({total} s after {analysis_s} s)", index + 1);
        }
        analysis_s = total;
    }
    let wall_s = start.elapsed().as_secs_f64();

    let threads = sim.variable("num_threads")?;
    if threads != "1" {
        bail!("the libngspice session ran with num_threads {threads}, not 1");
    }
    sim.take_output();
    sim.command("version")?;
    let version = banner_version(sim.take_output().iter().map(String::as_str))
        .context("libngspice printed no version")?;

    Ok(Session { mode: Mode { wall_s, analysis_s, delays_s }, setup_s, version })
}

// The run folder holds its own .spiceinit with the session's settings, so
// ngspice reads neither the user's nor the repository's.
fn run_processes(dir: &Path, header: &[String], cell: &Subckt, corner: &Corner, loads: &[String]) -> Result<Mode> {
    fs::write(dir.join(".spiceinit"), INIT_COMMANDS.join("\n") + "\n")
        .with_context(|| format!("cannot write the init file in {}", dir.display()))?;

    let start = Instant::now();
    let mut delays_s = Vec::new();
    let mut analysis_s = 0.0;
    for (index, load) in loads.iter().enumerate() {
        let name = format!("point-{:02}", index + 1);
        let data = format!("{name}.txt");
        let log = format!("{name}.log");
        let deck_file = format!("{name}.sp");

        let mut lines = deck(header, cell, corner, load)?;
        lines.pop();
        lines.extend(
            [
                ".control",
                "echo num_threads $num_threads",
                ANALYSIS,
                "set wr_singlescale",
                "set numdgt=15",
                &format!("wrdata {data} v(a) v(y)"),
                "rusage time",
                "quit",
                ".endc",
                ".end",
            ]
            .map(str::to_string),
        );
        fs::write(dir.join(&deck_file), lines.join("\n") + "\n")
            .with_context(|| format!("cannot write {}", dir.join(&deck_file).display()))?;

        let output = Command::new("ngspice")
            .args(["-b", "-o", &log, &deck_file])
            .current_dir(dir)
            .stdin(Stdio::null())
            .output()
            .context("cannot start ngspice: it must be on PATH")?;
        let log_path = dir.join(&log);
        let place = || format!("process, point {} (log {})", index + 1, log_path.display());
        if !output.status.success() {
            bail!("{}: ngspice exited with {}", place(), output.status);
        }
        let text = fs::read_to_string(&log_path).with_context(place)?;
        if let Some(line) = text.lines().find(|line| is_error_line(line)) {
            bail!("{}: {}", place(), line.trim());
        }
        if !text.lines().any(|line| line.trim() == "num_threads 1") {
            bail!("{}: ngspice did not run with num_threads 1", place());
        }
        analysis_s += analysis_time(text.lines()).with_context(place)?;

        let (time, a, y) = read_columns(&dir.join(&data)).with_context(place)?;
        delays_s.push(delay(&time, &a, &y, corner.vdd).with_context(place)?);
    }
    let wall_s = start.elapsed().as_secs_f64();
    Ok(Mode { wall_s, analysis_s, delays_s })
}

/// A rising to Y falling, both at mid-rail
fn delay(time: &[f64], a: &[f64], y: &[f64], vdd: f64) -> Result<f64> {
    let half = vdd / 2.0;
    let end = *time.last().context("the transient holds no points")?;
    if end < STOP_S * (1.0 - 1e-9) {
        bail!("the transient stopped at {end:e} s of {STOP_S:e} s");
    }
    let settled = *y.last().context("Y holds no points")?;
    if settled > 0.1 * vdd {
        bail!("Y is still at {settled:.3} V at the end of the transient");
    }

    let input = *rising_crossings(time, a, half)?.first().context("A never crosses mid-rail")?;
    let inverted: Vec<f64> = y.iter().map(|v| -v).collect();
    let output = rising_crossings(time, &inverted, -half)?
        .into_iter()
        .find(|t| *t > input)
        .context("Y never falls through mid-rail after A rises")?;
    Ok(output - input)
}

/// time, v(a), v(y) from wrdata with wr_singlescale
fn read_columns(path: &Path) -> Result<(Vec<f64>, Vec<f64>, Vec<f64>)> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let (mut time, mut a, mut y) = (Vec::new(), Vec::new(), Vec::new());
    for (number, line) in text.lines().enumerate() {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(str::parse)
            .collect::<Result<_, _>>()
            .with_context(|| format!("{}:{}: not a row of numbers", path.display(), number + 1))?;
        let [t, va, vy] = values[..] else {
            bail!("{}:{}: {} columns where 3 were expected", path.display(), number + 1, values.len());
        };
        time.push(t);
        a.push(va);
        y.push(vy);
    }
    Ok((time, a, y))
}

/// Release name (ngspice-45) from the banner
fn banner_version<'a>(lines: impl Iterator<Item = &'a str>) -> Option<String> {
    lines
        .flat_map(str::split_whitespace)
        .find(|word| word.starts_with("ngspice-"))
        .map(str::to_string)
}

fn process_version() -> Result<String> {
    let output = Command::new("ngspice")
        .arg("-v")
        .stdin(Stdio::null())
        .output()
        .context("cannot start ngspice: it must be on PATH")?;
    let text = String::from_utf8_lossy(&output.stdout);
    banner_version(text.lines()).context("ngspice -v printed no version")
}

fn git_commit() -> Result<String> {
    let output = Command::new("git")
        .args(["rev-parse", "--short", "HEAD"])
        .output()
        .context("cannot run git, which names the commit in the report")?;
    if !output.status.success() {
        bail!("git rev-parse --short HEAD failed: {}", String::from_utf8_lossy(&output.stderr).trim());
    }
    Ok(String::from_utf8_lossy(&output.stdout).trim().to_string())
}

fn verdict(met: bool) -> &'static str {
    if met { "yes" } else { "no" }
}

fn report_text(session: &Session, process: &Mode, loads: &[String], worst: f64, commit: &str, process_version: &str) -> String {
    let speedup = process.wall_s / session.mode.wall_s;
    let overhead = session.mode.wall_s / session.mode.analysis_s;
    let points_s = session.mode.wall_s - session.setup_s;
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let mut lines = Vec::new();

    lines.push("# libngspice session against one ngspice process per point\n".to_string());
    lines.push(format!(
        "This report is generated by `pufade bench-ngspice` (run as `make bench-ngspice`) at commit `{commit}`.\n"
    ));
    lines.push(format!(
        "We run the same {POINTS} transients of {CELL} in two ways and time them. The cell is the extracted \
         netlist at {CORNER}. Input A ramps from 0 V to the supply between 100 ps and 150 ps, and Y drives a \
         load capacitor that goes from {} to {} in steps of 1 fF. Every point runs `{ANALYSIS}`, and its delay \
         is measured from A rising through mid-rail to Y falling through mid-rail.\n",
        femtofarads(&loads[0]),
        femtofarads(&loads[loads.len() - 1]),
    ));
    lines.push(format!(
        "In the session mode, one libngspice instance loads the deck once, and then for every point sets the \
         load with `alter cload` and runs the transient. In the process mode, every point has a deck file of its \
         own, which is run by `ngspice -b` in a new process with its log written by `-o`. Both modes run the \
         points one after another with one simulator thread (`set num_threads=1`) on a machine with {cores} \
         cores. The analysis time is the \"Total analysis time\" that ngspice prints for `rusage time`, summed \
         over the points. The shared library is {} and the executable is {process_version}.\n",
        session.version,
    ));

    lines.push("## Results\n".to_string());
    lines.push("| Figure | Session | One process per point |".to_string());
    lines.push("|---|---:|---:|".to_string());
    lines.push(format!("| Wall time (s) | {:.3} | {:.3} |", session.mode.wall_s, process.wall_s));
    lines.push(format!(
        "| Summed analysis time (s) | {:.3} | {:.3} |",
        session.mode.analysis_s, process.analysis_s
    ));
    lines.push(format!(
        "| Wall time / analysis time | {overhead:.2} | {:.2} |\n",
        process.wall_s / process.analysis_s
    ));
    lines.push(format!(
        "The session wall time runs from opening libngspice to the last delay. Opening the library and loading \
         the deck took {:.3} s of it, and the {POINTS} points took {points_s:.3} s, which is {:.2} times their \
         analysis time.\n",
        session.setup_s,
        points_s / session.mode.analysis_s
    ));

    lines.push("## Goals\n".to_string());
    lines.push("| Goal | Target | Measured | Met |".to_string());
    lines.push("|---|---|---:|---|".to_string());
    lines.push(format!(
        "| Process wall time / session wall time | at least {SPEEDUP_GOAL} | {speedup:.2} | {} |",
        verdict(speedup >= SPEEDUP_GOAL)
    ));
    lines.push(format!(
        "| Session wall time / session analysis time | at most {OVERHEAD_GOAL} | {overhead:.2} | {} |\n",
        verdict(overhead <= OVERHEAD_GOAL)
    ));
    if speedup < SPEEDUP_GOAL {
        lines.push(format!(
            "The session misses the first goal, because it is only {speedup:.2} times faster than one process per point.\n"
        ));
    }
    if overhead > OVERHEAD_GOAL {
        lines.push(format!(
            "The session misses the second goal. Opening the library and loading the deck is {:.0} % of its wall \
             time, and the points alone come to {:.2} times their analysis time.\n",
            session.setup_s / session.mode.wall_s * 100.0,
            points_s / session.mode.analysis_s
        ));
    }

    lines.push("## Delays\n".to_string());
    lines.push(format!(
        "The two modes must agree to {AGREEMENT:e} relative on every point. The largest difference measured \
         is {worst:.1e}.\n"
    ));
    lines.push("| Point | Load (fF) | Session delay (ps) | Process delay (ps) |".to_string());
    lines.push("|---:|---:|---:|---:|".to_string());
    for (index, (a, b)) in session.mode.delays_s.iter().zip(&process.delays_s).enumerate() {
        lines.push(format!(
            "| {} | {} | {:.4} | {:.4} |",
            index + 1,
            loads[index].trim_end_matches('f'),
            a * 1e12,
            b * 1e12
        ));
    }
    lines.join("\n") + "\n"
}

fn femtofarads(load: &str) -> String {
    format!("{} fF", load.trim_end_matches('f'))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn analysis_time_line() {
        assert_eq!(analysis_time(["stdout Total analysis time (seconds) = 0.0057264"]).unwrap(), 0.0057264);
        assert!(analysis_time(["stdout No. of Data Rows : 217"]).is_err());
    }

    #[test]
    fn delay_of_ramps() {
        let time: Vec<f64> = (0..=200).map(|i| i as f64 * 1e-11).collect();
        let a: Vec<f64> = time.iter().map(|t| (1.8 * (t - 1e-10) / 5e-11).clamp(0.0, 1.8)).collect();
        let y: Vec<f64> = time.iter().map(|t| 1.8 - (1.8 * (t - 1.5e-10) / 1e-10).clamp(0.0, 1.8)).collect();
        let measured = delay(&time, &a, &y, 1.8).unwrap();
        assert!((measured - 7.5e-11).abs() < 1e-15, "{measured}");
    }

    #[test]
    fn version_from_banner() {
        let banner = ["******", "** ngspice-45 : Circuit level simulation program"];
        assert_eq!(banner_version(banner.into_iter()).as_deref(), Some("ngspice-45"));
    }
}
