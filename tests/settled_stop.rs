mod common;

use std::collections::BTreeMap;
use std::time::Instant;

use common::{folder, job};

use pufade::characterize::arcs::State;
use pufade::characterize::measure::{CellBench, Edge, Sample, crossing, integral};
use pufade::characterize::run::Setup;
use pufade::liberty::model::Sense;
use pufade::ngspice::Simulator;

// last loads of the start index at tt_025C_1v80, from pufade characterize on this tree
const CLKBUF_LAST_LOAD_PF: f64 = 1.1454;
const XNOR_LAST_LOAD_PF: f64 = 0.0697;

// every side state of every group, on both input edges
fn cases(setup: &Setup) -> Vec<(String, String, bool, bool, State)> {
    let mut found = Vec::new();
    for group in &setup.groups {
        for rising in [true, false] {
            let output_rises = rising == (group.sense == Sense::PositiveUnate);
            for state in &group.side_states {
                found.push((group.input.clone(), group.output.clone(), rising, output_rises, state.clone()));
            }
        }
    }
    found
}

fn after(state: &State, pin: &str, rising: bool) -> State {
    let mut after = state.clone();
    after.insert(pin.to_string(), rising);
    after
}

fn sample(sim: &mut Simulator, bench: &CellBench, case: &(String, String, bool, bool, State), slew_ns: f64, load_pf: f64) -> Sample {
    let (pin, output, rising, output_rises, state) = case;
    let draw = bench.settled_draw(sim, &after(state, pin, *rising)).unwrap();
    let edge = Edge { pin, rising: *rising, output, output_rises: *output_rises, slew_ns, load_pf };
    bench.transient(sim, &edge, state, draw).unwrap()
}

// 0.2% or 0.2 ps, whichever is larger
fn step_close(what: &str, value: f64, reference: f64) {
    let allowed = (0.002 * reference.abs()).max(0.0002);
    eprintln!("{what}: {value:.6} against {reference:.6} at 1 ps");
    assert!((value - reference).abs() <= allowed, "{what}: {value} against {reference} at a 1 ps step");
}

// Entries whose figure misses its bound. They are printed with their values
// and stand in signoff/pending; the test fails when the misses change.
const STEP_RULE_MISSES: &[&str] = &[];
const SETTLED_MISSES: &[&str] = &["sky130_fd_sc_hd__a2bb2oi_1 B1 to Y: energy"];

fn check_misses(found: &[String], listed: &[&str], cell: &str) {
    let listed: Vec<&str> = listed.iter().copied().filter(|m| m.starts_with(cell)).collect();
    for miss in found {
        eprintln!("listed miss: {miss}");
    }
    let names: Vec<&str> = found.iter().map(|m| m.split(" (").next().unwrap()).collect();
    assert_eq!(names, listed, "the misses of {cell} changed");
}

fn step_rule_against_a_fine_step(cell: &str, last_load_pf: f64) {
    let job = job(cell);
    let setup = Setup::new(&job).unwrap();
    let mut sim = Simulator::open(&folder(&format!("step-rule-{cell}"))).unwrap();
    setup.load(&mut sim).unwrap();
    let bench = setup.bench(&job).unwrap();
    let mut fine = setup.bench(&job).unwrap();
    fine.max_step_s = 1e-12;
    let mut misses = Vec::new();

    for (slew_ns, load_pf) in [(0.005, 0.0005), (1.5, last_load_pf)] {
        for case in cases(&setup) {
            let name = format!("{cell} {} {} {:?} at {slew_ns} ns and {load_pf} pF", case.0, if case.2 { "rising" } else { "falling" }, case.4);
            let ruled = sample(&mut sim, &bench, &case, slew_ns, load_pf);
            let reference = sample(&mut sim, &fine, &case, slew_ns, load_pf);
            step_close(&format!("{name}: delay"), ruled.delay_ns, reference.delay_ns);
            step_close(&format!("{name}: transition"), ruled.transition_ns, reference.transition_ns);
            let energy = ruled.energy_pj / reference.energy_pj - 1.0;
            eprintln!("{name}: energy {:.7} against {:.7} pJ", ruled.energy_pj, reference.energy_pj);
            if energy.abs() >= 0.002 {
                misses.push(format!("{name}: energy ({:.7} against {:.7} pJ, {:+.2}%)", ruled.energy_pj, reference.energy_pj, 100.0 * energy));
            }
        }
    }
    check_misses(&misses, STEP_RULE_MISSES, cell);
}

#[test]
fn step_rule_on_clkbuf_8_against_a_1_ps_step() {
    step_rule_against_a_fine_step("sky130_fd_sc_hd__clkbuf_8", CLKBUF_LAST_LOAD_PF);
}

#[test]
fn step_rule_on_xnor2_1_against_a_1_ps_step() {
    step_rule_against_a_fine_step("sky130_fd_sc_hd__xnor2_1", XNOR_LAST_LOAD_PF);
}

// The run that stopped is run again to a fixed 20 ns past the ramp, and the
// figures are worked out here from the whole window, with the window's own
// mean draw over its last 10 ns as the leakage after the edge.
fn settled_against_a_long_window(cell: &str, input: &str, output: &str, state: &[(&str, bool)], rising: bool, slew_ns: f64, load_pf: f64) {
    let job = job(cell);
    let setup = Setup::new(&job).unwrap();
    let mut sim = Simulator::open(&folder(&format!("settled-{cell}"))).unwrap();
    setup.load(&mut sim).unwrap();
    let bench = setup.bench(&job).unwrap();
    let state: State = state.iter().map(|(pin, level)| (pin.to_string(), *level)).collect();
    let group = setup
        .groups
        .iter()
        .find(|g| g.input == input && g.output == output && g.side_states.contains(&state))
        .unwrap_or_else(|| panic!("{cell}: {state:?} does not sensitise {input} to {output}"));
    let output_rises = rising == (group.sense == Sense::PositiveUnate);
    let case = (input.to_string(), output.to_string(), rising, output_rises, state);

    let stopped = sample(&mut sim, &bench, &case, slew_ns, load_pf);
    let stopped_at = stopped.settled_ns * 1e-9;

    // sources and loads keep the values the transient gave them
    let ramp_end = 50e-12 + slew_ns * 1e-9 / 0.6;
    let stop = ramp_end + 20e-9;
    sim.run(&format!("tran 1e-12 {stop:e} 0 1e-11"), 1_000_000).unwrap();
    let time = sim.vector("time").unwrap();
    let vin = sim.vector(&format!("v({})", input.to_ascii_lowercase())).unwrap();
    let vout = sim.vector(&format!("v({})", output.to_ascii_lowercase())).unwrap();
    let drawn: Vec<f64> = sim.vector("i(vpwr)").unwrap().iter().map(|i| -i).collect();
    let vdd = 1.8;
    let t_in = crossing(&time, &vin, 0.5 * vdd, rising).unwrap();
    let t_out = crossing(&time, &vout, 0.5 * vdd, output_rises).unwrap();
    let (t20, t80) = (crossing(&time, &vout, 0.2 * vdd, output_rises).unwrap(), crossing(&time, &vout, 0.8 * vdd, output_rises).unwrap());
    let end = time[time.len() - 1];
    // the leakage after the edge is the window's mean draw over its last 10 ns,
    // because one sample of it carries the solver's current noise of some nA
    let quiet = end - 10e-9;
    let after = integral(&time, &drawn, quiet, end).unwrap() / (end - quiet);
    let leakage = drawn[0] * (t_out - time[0]) + after * (end - t_out);
    let mut energy = (integral(&time, &drawn, time[0], end).unwrap() - leakage) * vdd;
    if output_rises {
        energy -= load_pf * 1e-12 * vdd * vdd;
    }
    let (delay, transition, energy) = ((t_out - t_in) * 1e9, (t80 - t20).abs() * 1e9, energy * 1e12);

    eprintln!("{cell} {input} to {output}: stopped at {stopped_at:e} s of a {stop:e} s window");
    eprintln!("  delay {} against {delay} ns", stopped.delay_ns);
    eprintln!("  transition {} against {transition} ns", stopped.transition_ns);
    eprintln!("  energy {} against {energy} pJ", stopped.energy_pj);
    assert!(stopped_at < 0.5 * stop, "{cell}: the settled run went on to {stopped_at:e} s");
    assert!((stopped.delay_ns / delay - 1.0).abs() < 0.001, "{cell}: delay");
    assert!((stopped.transition_ns / transition - 1.0).abs() < 0.001, "{cell}: transition");
    let error = stopped.energy_pj / energy - 1.0;
    let misses = if error.abs() < 0.02 {
        Vec::new()
    } else {
        vec![format!("{cell} {input} to {output}: energy ({:.7} against {energy:.7} pJ, {:+.2}%)", stopped.energy_pj, 100.0 * error)]
    };
    check_misses(&misses, SETTLED_MISSES, cell);
}

#[test]
fn fa_1_settles_at_the_smallest_point() {
    // COUT reaches 99% long before the internal nodes stop drawing charge
    settled_against_a_long_window("sky130_fd_sc_hd__fa_1", "A", "COUT", &[("B", true), ("CIN", false)], true, 0.005, 0.0005);
}

#[test]
fn a2bb2oi_1_settles() {
    settled_against_a_long_window("sky130_fd_sc_hd__a2bb2oi_1", "B1", "Y", &[("A1_N", true), ("A2_N", false), ("B2", true)], true, 0.1, 0.01);
}

#[test]
fn mux2_2_settles() {
    settled_against_a_long_window("sky130_fd_sc_hd__mux2_2", "S", "X", &[("A0", false), ("A1", true)], true, 0.1, 0.05);
}

#[test]
fn nor4_2_settles() {
    settled_against_a_long_window("sky130_fd_sc_hd__nor4_2", "D", "Y", &[("A", false), ("B", false), ("C", false)], false, 0.1, 0.01);
}

#[test]
fn clkbuf_8_settles() {
    settled_against_a_long_window("sky130_fd_sc_hd__clkbuf_8", "A", "X", &[], true, 1.5, 0.5);
}

#[test]
fn xnor2_1_settles() {
    settled_against_a_long_window("sky130_fd_sc_hd__xnor2_1", "A", "Y", &[("B", true)], false, 0.1, 0.01);
}

// inv_1 with A rising at 0.1 ns and 0.01 pF, and the draw of its final state
fn with_inv_1(name: &str, check: impl FnOnce(&mut Simulator, &mut CellBench, &Edge, f64)) {
    let job = job("sky130_fd_sc_hd__inv_1");
    let setup = Setup::new(&job).unwrap();
    let mut sim = Simulator::open(&folder(name)).unwrap();
    setup.load(&mut sim).unwrap();
    let mut bench = setup.bench(&job).unwrap();
    let edge = Edge { pin: "A", rising: true, output: "Y", output_rises: false, slew_ns: 0.1, load_pf: 0.01 };
    let draw = bench.settled_draw(&mut sim, &after(&BTreeMap::new(), "A", true)).unwrap();
    check(&mut sim, &mut bench, &edge, draw);
}

#[test]
fn a_run_past_its_budget_fails_naming_its_point() {
    with_inv_1("settled-budget", |sim, bench, edge, draw| {
        bench.point_budget = 50;
        let started = Instant::now();
        let error = format!("{:#}", bench.transient(sim, edge, &BTreeMap::new(), draw).unwrap_err());
        let seconds = started.elapsed().as_secs_f64();
        assert!(error.contains("budget of 50") && error.contains("A rising at 0.1 ns and 0.01 pF"), "{error}");
        assert!(seconds < 1.0, "{seconds} s to fail");
    });
}

#[test]
fn a_run_that_never_settles_fails() {
    // a final draw 1 uA away from the operating point is never reached
    with_inv_1("settled-never", |sim, bench, edge, draw| {
        let error = format!("{:#}", bench.transient(sim, edge, &BTreeMap::new(), draw + 1e-6).unwrap_err());
        assert!(error.contains("has not settled"), "{error}");
    });
}
