mod common;

use std::path::PathBuf;
use std::sync::OnceLock;

use common::{CORNER, folder, netlist, root};

use pufade::kit::{Corner, model_header};
use pufade::liberty::tables::{bilinear, timing_tables};
use pufade::ngspice::{Pool, Simulator};
use pufade::paths::PathCase;
use pufade::paths::spice::{CaseRuns, CellNetlists, PathSetup, SpicePath, cells, run_cases};

fn case(name: &str) -> PathCase {
    PathCase::load(&root().join("tests/cases/paths").join(format!("{name}.toml"))).unwrap()
}

// the fresh extracted cells of the committed fixtures
fn setup(cases: &[PathCase]) -> PathSetup {
    let corner = Corner::parse(CORNER).unwrap();
    let files: Vec<PathBuf> = cells(cases).iter().map(|cell| netlist(cell)).collect();
    PathSetup::new(&corner, model_header(&corner).unwrap(), &root().join("decks/path.sp"), CellNetlists::read(&files).unwrap()).unwrap()
}

fn print(runs: &CaseRuns) {
    for path in &runs.edges {
        let stages: Vec<String> = path.stages.iter().map(|stage| format!("{:.2}", stage.delay_ns * 1e3)).collect();
        eprintln!(
            "{} at {}, input {}: {:.2} ps, stages {} ps, settled at {:.2} ns",
            runs.case,
            runs.label,
            if path.input_rises { "rising" } else { "falling" },
            path.delay_ns * 1e3,
            stages.join(" "),
            path.settled_ns
        );
    }
}

// chain11 and mixed1 once for every test of this file
fn runs() -> &'static [CaseRuns] {
    static RUNS: OnceLock<Vec<CaseRuns>> = OnceLock::new();
    RUNS.get_or_init(|| {
        let cases = [case("chain11"), case("mixed1")];
        let pool = Pool::new(&folder("paths-spice"), 2).unwrap();
        let runs = run_cases(&pool, &cases, &setup(&cases)).unwrap();
        runs.iter().for_each(print);
        runs
    })
}

fn chain_edge(input_rises: bool) -> &'static SpicePath {
    runs()[0].edge(input_rises).unwrap()
}

#[test]
fn path_delay_is_the_sum_of_its_stage_delays() {
    for runs in runs() {
        for path in &runs.edges {
            let sum: f64 = path.stages.iter().map(|stage| stage.delay_ns).sum();
            assert!((sum - path.delay_ns).abs() < 1e-12, "{}: stages add up to {sum} ns, the path takes {} ns", runs.case, path.delay_ns);
            assert!(path.delay_ns > 0.0);
        }
        for (rising, falling) in runs.edges[0].stages.iter().zip(&runs.edges[1].stages) {
            assert_ne!(rising.output_rises, falling.output_rises);
        }
    }

    // each stage's input is the stage before's output, and the first one's the ramp
    let path = chain_edge(true);
    for pair in path.stages.windows(2) {
        assert_eq!(pair[1].input_slew_ns, pair[0].output_slew_ns);
    }
    assert!((path.stages[0].input_slew_ns - 0.05).abs() < 1e-9, "{}", path.stages[0].input_slew_ns);
}

// Stage 1 of chain11 is an inv_1 driven by a 0.05 ns ramp into 2 fF of wire
// and the next inv_1's gate. In the library that gate is 2.151110930 fF
// falling (fall_capacitance) and 2.408476384 fF rising, so the load is
// 4.151111 fF where n1 falls and 4.408476 fF where it rises.
//
// The four table points around it, inv_1 A to Y in
// liberty/pufade_tt_025C_1v80.lib (slews 0.02551049786 and 0.05762267283 ns,
// loads 0.003918173721 and 0.005914341862 pF):
//
//   cell_fall  0.03083275151  0.03739389394
//              0.04232222875  0.04943911030
//   cell_rise  0.05791500033  0.07295969575
//              0.07208060301  0.08710450927
//
// Slew share (0.05 - 0.02551049786) / 0.03211217497 = 0.762624.
// Fall: load share (0.004151111 - 0.003918174) / 0.001996168 = 0.116692,
// rows 0.031598386 and 0.043152713, so 0.031598386 + 0.762624 * 0.011554328
// = 0.040410 ns. Rise: load share 0.245622, rows 0.061610307 and 0.075770804,
// so 0.061610307 + 0.762624 * 0.014160497 = 0.072409 ns.
const HAND_FALL_NS: f64 = 0.040410;
const HAND_RISE_NS: f64 = 0.072409;

#[test]
fn chain11_first_stage_matches_the_committed_library() {
    let library = pufade::liberty::parser::read(&root().join("liberty/pufade_tt_025C_1v80.lib")).unwrap();
    let tables = timing_tables(&library).unwrap();
    let (_, inv) = tables.iter().find(|(key, _)| key.cell == "sky130_fd_sc_hd__inv_1" && key.related_pin == "A").unwrap();

    // the hand calculation holds the library's numbers
    let read = |kind: &str, load_pf: f64| bilinear(&inv[kind], 0.05, load_pf).unwrap();
    assert!((read("cell_fall", 0.002 + 0.002151110930) - HAND_FALL_NS).abs() < 1e-6);
    assert!((read("cell_rise", 0.002 + 0.002408476384) - HAND_RISE_NS).abs() < 1e-6);

    // the input rising makes n1 fall
    for (input_rises, hand_ns) in [(true, HAND_FALL_NS), (false, HAND_RISE_NS)] {
        let stage = chain_edge(input_rises).stages[0];
        let allowed = (0.05 * hand_ns).max(0.002);
        let error = stage.delay_ns - hand_ns;
        eprintln!(
            "chain11 stage 1, input {}: {:.3} ps against {:.3} ps from the library, {:+.3} ps ({:+.2}%), {:.3} ps allowed",
            if input_rises { "rising" } else { "falling" },
            stage.delay_ns * 1e3,
            hand_ns * 1e3,
            error * 1e3,
            100.0 * error / hand_ns,
            allowed * 1e3
        );
        assert!(error.abs() <= allowed, "stage 1 takes {} ns against {hand_ns} ns from the library", stage.delay_ns);
        assert_eq!(stage.output_rises, !input_rises);
    }
}

#[test]
fn a_run_past_its_budget_fails_naming_path_corner_and_edge() {
    let chain = case("chain11");
    let mut setup = setup(std::slice::from_ref(&chain));
    setup.point_budget = 40;
    let mut sim = Simulator::open(&folder("paths-spice-budget")).unwrap();
    let error = format!("{:#}", setup.run_case(&mut sim, &chain).unwrap_err());
    eprintln!("{error}");
    assert!(error.contains("chain11 at tt_025C_1v80 with the input rising") && error.contains("budget of 40"), "{error}");
}

#[test]
fn a_netlist_without_a_cell_fails_naming_it() {
    let mixed = case("mixed1");
    let mut setup = setup(std::slice::from_ref(&mixed));
    let files: Vec<PathBuf> = cells(std::slice::from_ref(&mixed)).iter().filter(|cell| !cell.ends_with("fa_1")).map(|cell| netlist(cell)).collect();
    setup.netlists = CellNetlists::read(&files).unwrap();
    let error = format!("{:#}", setup.deck(&mixed).unwrap_err());
    assert!(error.contains("mixed1 stage 3") && error.contains("no netlist holds sky130_fd_sc_hd__fa_1"), "{error}");
}
