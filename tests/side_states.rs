mod common;

use common::{folder, job};
use pufade::characterize::arcs::State;
use pufade::characterize::measure::Edge;
use pufade::characterize::run::{Arc, ArcRunner, Setup};
use pufade::liberty::model::Sense;
use pufade::ngspice::Simulator;

const SLEW_NS: f64 = 0.1;
const LOAD_PF: f64 = 0.01;

// a2bb2oi_1 A1_N rising pulls Y up through B1 and B2's PMOS, both or one of
// them on in its three side states, so the delays differ. The group's entry
// must be the slowest of them whichever state comes first.
#[test]
fn every_side_state_of_a_group_is_simulated_and_the_slowest_kept() {
    let job = job("sky130_fd_sc_hd__a2bb2oi_1");
    let setup = Setup::new(&job).unwrap();
    let mut sim = Simulator::open(&folder("side-states-a2bb2oi")).unwrap();
    setup.load(&mut sim).unwrap();
    let bench = setup.bench(&job).unwrap();
    let arc = Arc { input: "A1_N".into(), output: "Y".into(), rising: true };
    let group = setup.groups.iter().find(|g| g.input == "A1_N").unwrap();
    assert_eq!((group.sense, group.side_states.len()), (Sense::PositiveUnate, 3));

    // each state on its own
    let edge = Edge { pin: "A1_N", rising: true, output: "Y", output_rises: true, slew_ns: SLEW_NS, load_pf: LOAD_PF };
    let mut delays = Vec::new();
    for state in &group.side_states {
        let mut after: State = state.clone();
        after.insert("A1_N".into(), true);
        let draw = bench.settled_draw(&mut sim, &after).unwrap();
        let sample = bench.transient(&mut sim, &edge, state, draw).unwrap();
        eprintln!("{state:?}: {} ns", sample.delay_ns);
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
        assert_eq!(runner.runs, 3);
        assert!((point.delay_ns - slowest).abs() < 1e-9, "reversed {reversed}: {} against {slowest}", point.delay_ns);
    }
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
