mod common;

use common::{folder, job};
use pufade::characterize::arcs::State;
use pufade::characterize::measure::Edge;
use pufade::characterize::run::{Arc, ArcRunner, Setup};
use pufade::liberty::model::Sense;
use pufade::ngspice::Simulator;

const SLEW_NS: f64 = 0.1;
const LOAD_PF: f64 = 0.01;

// Each side state of the group on its own, then the group's entry in both
// orders of its states, which must be the slowest state's delay
fn slowest_state_kept(cell: &str, pin: &str, output: &str, sense: Sense, states: usize) {
    let job = job(cell);
    let setup = Setup::new(&job).unwrap();
    let mut sim = Simulator::open(&folder(&format!("side-states-{cell}"))).unwrap();
    setup.load(&mut sim).unwrap();
    let bench = setup.bench(&job).unwrap();
    let arc = Arc { input: pin.into(), output: output.into(), rising: true };
    let group = setup.groups.iter().find(|g| g.input == pin && g.output == output && g.sense == sense).unwrap();
    assert_eq!(group.side_states.len(), states);

    let output_rises = sense == Sense::PositiveUnate;
    let edge = Edge { pin, rising: true, output, output_rises, slew_ns: SLEW_NS, load_pf: LOAD_PF };
    let mut delays = Vec::new();
    for state in &group.side_states {
        let mut after: State = state.clone();
        after.insert(pin.into(), true);
        let draw = bench.settled_draw(&mut sim, &after).unwrap();
        let sample = bench.transient(&mut sim, &edge, state, draw).unwrap();
        eprintln!("{cell} {pin} to {output} {state:?}: {} ns", sample.delay_ns);
        delays.push(sample.delay_ns);
    }
    let slowest = delays.iter().copied().fold(f64::MIN, f64::max);
    let fastest = delays.iter().copied().fold(f64::MAX, f64::min);
    assert!(slowest - fastest > 0.001, "the states differ by less than 1 ps: {delays:?}");

    for reversed in [false, true] {
        let mut ordered = group.clone();
        if reversed {
            ordered.side_states.reverse();
        }
        let mut runner = ArcRunner::new(&bench, &setup, &arc);
        let point = runner.point(&mut sim, &ordered, SLEW_NS, LOAD_PF).unwrap();
        assert_eq!(runner.runs, states);
        assert!((point.delay_ns - slowest).abs() < 1e-9, "reversed {reversed}: {} against {slowest}", point.delay_ns);
    }
}

// A1_N rising pulls Y up through B1 and B2's PMOS, both or one of them on
#[test]
fn a2bb2oi_1_keeps_its_slowest_side_state() {
    slowest_state_kept("sky130_fd_sc_hd__a2bb2oi_1", "A1_N", "Y", Sense::PositiveUnate, 3);
}

// SUM is non-unate in A, and each of its groups has two side states
#[test]
fn fa_1_sum_keeps_its_slowest_side_state_in_each_group() {
    slowest_state_kept("sky130_fd_sc_hd__fa_1", "A", "SUM", Sense::PositiveUnate, 2);
    slowest_state_kept("sky130_fd_sc_hd__fa_1", "A", "SUM", Sense::NegativeUnate, 2);
}

// xnor2_1's A is non-unate: the arc job of one edge fills both groups, each
// from its own side state, with outputs moving opposite ways
#[test]
fn a_non_unate_arc_fills_both_groups() {
    let job = job("sky130_fd_sc_hd__xnor2_1");
    let setup = Setup::new(&job).unwrap();
    let mut sim = Simulator::open(&folder("side-states-xnor2")).unwrap();
    setup.load(&mut sim).unwrap();
    let bench = setup.bench(&job).unwrap();
    let arc = Arc { input: "A".into(), output: "Y".into(), rising: true };

    let mut runner = ArcRunner::new(&bench, &setup, &arc);
    let tables = runner.tables(&mut sim, &[SLEW_NS], &[LOAD_PF], false).unwrap();
    assert_eq!(runner.runs, 2);
    assert_eq!(tables.len(), 2);
    let senses: Vec<(Sense, bool)> = tables.iter().map(|t| (setup.groups[t.group].sense, t.output_rises)).collect();
    assert_eq!(senses, [(Sense::PositiveUnate, true), (Sense::NegativeUnate, false)]);
    let (rise, fall) = (tables[0].delay.values[0][0], tables[1].delay.values[0][0]);
    eprintln!("A rising: Y rises after {rise} ns with B high, falls after {fall} ns with B low");
    assert!(rise > 0.0 && fall > 0.0 && (rise - fall).abs() > 0.001);
}
