// A header cut to a cell's transistor bins gives the full header's results exactly

mod common;

use std::collections::BTreeMap;

use common::{folder, root};
use pufade::characterize::measure::{CellBench, Edge, Thresholds};
use pufade::kit::{Corner, model_header};
use pufade::models::cell_model_header;
use pufade::ngspice::Simulator;

const FA: &str = "sky130_fd_sc_hd__fa_1";

// every process and temperature that a library of ours is written at
const CORNERS: [&str; 6] = ["tt_025C_1v80", "tt_100C_1v80", "tt_125C_1v80", "tt_150C_1v80", "ss_100C_1v60", "ff_n40C_1v95"];

fn figures(sim: &mut Simulator, bench: &CellBench, header: &[String]) -> Vec<f64> {
    let template = std::fs::read_to_string(root().join("decks/cell.sp")).unwrap();
    sim.load(&bench.deck(&template, header).unwrap()).unwrap();
    let state: BTreeMap<String, bool> = [("B".to_string(), true), ("CIN".to_string(), false)].into();
    let after: BTreeMap<String, bool> = [("A".to_string(), true), ("B".to_string(), true), ("CIN".to_string(), false)].into();
    let draw = bench.settled_draw(sim, &after).unwrap();
    let edge = Edge { pin: "A", rising: true, output: "COUT", output_rises: true, slew_ns: 0.05, load_pf: 0.005 };
    let sample = bench.transient(sim, &edge, &state, draw).unwrap();
    let leakage = bench.leakage(sim, &after).unwrap();
    let (rise, fall) = bench.input_capacitance(sim, "A", &state, "COUT").unwrap();
    vec![sample.delay_ns, sample.transition_ns, sample.energy_pj, leakage.vpwr_nw, leakage.vpb_nw, rise, fall]
}

#[test]
fn fa_1_on_its_own_bins_matches_the_full_header_at_every_corner() {
    let netlist = pufade::spice::parse_file(root().join("tests/fixtures/spice").join(format!("{FA}.spice"))).unwrap();
    let cell = netlist.subckt(FA).unwrap();
    let thresholds = Thresholds::from_header(&pufade::liberty::kit::kit_header().unwrap()).unwrap();
    let mut sim = Simulator::open(&folder("models-identity").join("worker")).unwrap();
    for name in CORNERS {
        let corner = Corner::parse(name).unwrap();
        let bench = CellBench::new(cell, &corner, &["A".into(), "B".into(), "CIN".into()], &["COUT".into(), "SUM".into()], thresholds.clone()).unwrap();
        let full = model_header(&corner).unwrap();
        let cut = cell_model_header(&corner, cell).unwrap();
        assert!(!cut.iter().any(|line| line.starts_with(".include") && line.contains("models_fet.spice")), "{name}");
        eprintln!("{name}: {} lines of cut models", cut.len());
        let (one, other) = (figures(&mut sim, &bench, &full), figures(&mut sim, &bench, &cut));
        eprintln!("{name}: {one:?}");
        assert_eq!(one, other, "{name}");
    }
}
