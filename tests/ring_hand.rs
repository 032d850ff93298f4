use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use pufade::bench::measure::rising_crossings;
use pufade::bench::ring::{BenchEnv, Enable, INV, NAND, Ring, STEP_S};
use pufade::fit::rd_pct;
use pufade::kit::{Corner, model_header};
use pufade::nbti::Card;
use pufade::ngspice::Simulator;
use pufade::spice::TopInstance;

const CORNER: &str = "tt_125C_1v80";

// Stage deck ramps
//
// Rerun the test after changing these, because a 25 ps ramp made ngspice stop with
// "timestep too small" right at the stop time. Ramps of 40 ps to 100 ps move the sum
// of delays by under 1 %.
const FALL_AT_S: f64 = 100e-12;
const RISE_AT_S: f64 = 600e-12;
const RAMP_S: f64 = 50e-12;
const STAGE_STOP_S: f64 = 1.1e-9;

const TOLERANCE: f64 = 0.10;

fn run_folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

fn falling_crossings(time: &[f64], v: &[f64], level: f64) -> Result<Vec<f64>> {
    let inverted: Vec<f64> = v.iter().map(|x| -x).collect();
    rising_crossings(time, &inverted, -level)
}

fn only_crossing(crossings: Vec<f64>, what: &str) -> Result<f64> {
    match crossings.as_slice() {
        [time] => Ok(*time),
        _ => bail!("{what} crossed mid-rail {} times where once was expected", crossings.len()),
    }
}

fn output_net(ring: &Ring, instance: &TopInstance) -> Result<String> {
    let index = ring
        .cells
        .subckt(&instance.cell)?
        .port_index("Y")
        .with_context(|| format!("{} has no port Y", instance.cell))?;
    Ok(instance.nets[index].clone())
}

struct StageDelays {
    name: String,
    rising_input_s: f64,
    falling_input_s: f64,
}

/// Ramp, driver, stage and two loads on the ring's nets
fn stage_deck(ring: &Ring, top: &[TopInstance], index: usize) -> Result<(Vec<String>, String, String)> {
    let vdd = ring.corner.vdd;
    let count = top.len();
    let driver = (index + count - 1) % count;
    let source_net = output_net(ring, &top[(index + count - 2) % count])?;
    let input_net = output_net(ring, &top[driver])?;
    let output_net = output_net(ring, &top[index])?;

    let mut deck = vec![format!("* pufade ring_hand, {} alone", top[index].name)];
    deck.extend(ring.header.iter().cloned());
    for cell in [INV, NAND] {
        deck.extend(ring.cells.subckt(cell)?.to_spice().lines().map(str::to_string));
    }

    // supplies and enable, as in the ring
    deck.push(format!("Vpwr vpwr 0 {vdd}"));
    deck.push("Vgnd vgnd 0 0".into());
    deck.push(format!("Vpb vpb 0 {}", vdd - ring.body_bias_v));
    deck.push(format!("Vnb vnb 0 {}", ring.body_bias_v));
    deck.push(format!("Ven en 0 {vdd}"));

    // ramp into the driver
    let fall_end = FALL_AT_S + RAMP_S;
    let rise_end = RISE_AT_S + RAMP_S;
    deck.push(format!(
        "Vramp {source_net} 0 pwl(0 {vdd} {FALL_AT_S:e} {vdd} {fall_end:e} 0 {RISE_AT_S:e} 0 {rise_end:e} {vdd})"
    ));

    // The load drives a copy of the next stage (output open), so that its own edge
    // is as in the ring.
    for position in [driver, index, (index + 1) % count, (index + 2) % count] {
        let instance = &top[position];
        deck.push(format!("{} {} {}", instance.name, instance.nets.join(" "), instance.cell));
    }

    deck.push(format!(".save v({input_net}) v({output_net})"));
    deck.push(".options reltol=1e-5 itl1=100 itl2=50 itl4=10".into());
    deck.push(".end".into());
    Ok((deck, input_net, output_net))
}

fn stage_delays(sim: &mut Simulator, ring: &Ring, top: &[TopInstance], index: usize) -> Result<StageDelays> {
    let name = top[index].name.clone();
    let (deck, input_net, output_net) = stage_deck(ring, top, index)?;
    sim.load(&deck)?;
    let budget = (4.0 * STAGE_STOP_S / STEP_S) as usize;
    sim.run(&format!("tran {STEP_S:e} {STAGE_STOP_S:e} 0 {STEP_S:e}"), budget)?;

    let time = sim.vector("time")?;
    if *time.last().unwrap() < STAGE_STOP_S * (1.0 - 1e-9) {
        bail!("{name}: the transient stopped at {:e} s", time.last().unwrap());
    }
    let input = sim.vector(&format!("v({input_net})"))?;
    let output = sim.vector(&format!("v({output_net})"))?;
    let level = ring.corner.vdd / 2.0;

    let input_rise = only_crossing(rising_crossings(&time, &input, level)?, &format!("{name} input {input_net}"))?;
    let input_fall = only_crossing(falling_crossings(&time, &input, level)?, &format!("{name} input {input_net}"))?;
    let output_fall = only_crossing(falling_crossings(&time, &output, level)?, &format!("{name} output {output_net}"))?;
    let output_rise = only_crossing(rising_crossings(&time, &output, level)?, &format!("{name} output {output_net}"))?;

    let delays = StageDelays {
        name,
        rising_input_s: output_fall - input_rise,
        falling_input_s: output_rise - input_fall,
    };
    if delays.rising_input_s <= 0.0 || delays.falling_input_s <= 0.0 {
        bail!(
            "{}: output moved before its input ({:e} s, {:e} s)",
            delays.name,
            delays.rising_input_s,
            delays.falling_input_s
        );
    }
    Ok(delays)
}

#[test]
fn ring_frequency_matches_sum_of_stage_delays() -> Result<()> {
    let folder = run_folder("ring-hand");
    let env = BenchEnv::from_env(CORNER, &folder.join("bench"))?;
    let corner = Corner::parse(CORNER)?;
    let header = model_header(&corner)?;
    let card = Card::load("models/nbti_sky130.toml")?;
    let ring = Ring::new(header, &env.netlist, corner, card)?;
    let names = BTreeMap::new();
    let top = ring.top(&names)?;

    let mut sim = Simulator::open(&folder.join("sim"))?;

    // fresh ring
    sim.load(&ring.deck("pufade ring_hand, fresh ring", &[], &names, Enable::Rising)?)?;
    let f_ring = ring.run_frequency(&mut sim, STEP_S)?;

    // stages one at a time
    let mut stages = Vec::new();
    for index in 0..top.len() {
        stages.push(stage_delays(&mut sim, &ring, &top, index)?);
    }

    let period: f64 = stages.iter().map(|s| s.rising_input_s + s.falling_input_s).sum();
    let f_hand = 1.0 / period;
    for stage in &stages {
        eprintln!(
            "{:6} rising input {:7.3} ps, falling input {:7.3} ps",
            stage.name,
            stage.rising_input_s * 1e12,
            stage.falling_input_s * 1e12
        );
    }
    eprintln!("sum of delays {:.3} ps", period * 1e12);
    eprintln!("f_ring {:.3} MHz, f_hand {:.3} MHz, ratio {:.4}", f_ring / 1e6, f_hand / 1e6, f_ring / f_hand);

    let error = f_ring / f_hand - 1.0;
    assert!(
        error.abs() < TOLERANCE,
        "ring {:.3} MHz and stage sum {:.3} MHz differ by {:.2} %",
        f_ring / 1e6,
        f_hand / 1e6,
        error * 100.0
    );
    Ok(())
}

#[test]
fn rd_from_printed_frequencies() {
    let f0_mhz: f64 = 2415.327542;
    let f_mhz: f64 = 2398.178;

    // (2415.327542 - 2398.178) / 2415.327542 * 100
    //   = 17.149542 / 2415.327542 * 100
    //   = 0.00710029662718 * 100
    //   = 0.710029662718 %
    let written_out = (f0_mhz - f_mhz) / f0_mhz * 100.0;
    assert!((written_out - 0.710029662718).abs() < 1e-9, "{written_out}");

    let rd = rd_pct(f0_mhz, f_mhz).unwrap();
    assert!((rd - written_out).abs() < 1e-9, "rd_pct gives {rd} %, Eq. 5 written out gives {written_out} %");
}
