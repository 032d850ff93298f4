use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use pufade::characterize::library::{Options, characterize, library_path};
use pufade::characterize::measure::{CAPACITANCE_SLEW_S, CellBench, Edge, MAX_STEP_S, Thresholds, crossing};
use pufade::kit::{Corner, model_header};
use pufade::ngspice::{Pool, Simulator};

const INV: &str = "sky130_fd_sc_hd__inv_1";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("extracted")).unwrap();
    folder
}

fn options(folder: &Path) -> Options {
    Options {
        extracted: folder.join("extracted"),
        netlists: folder.join("netlists"),
        grids: folder.join("no_grids"),
        template: root().join("decks/cell.sp"),
        out: folder.join("lib"),
        cells: root().join("cells"),
    }
}

fn inv_text() -> String {
    std::fs::read_to_string(root().join("tests/cases/spice/sky130_fd_sc_hd__inv_1.spice")).unwrap()
}

fn thresholds() -> Thresholds {
    Thresholds::from_header(&pufade::liberty::kit::kit_header().unwrap()).unwrap()
}

fn corner() -> Corner {
    Corner::parse("tt_025C_1v80").unwrap()
}

#[test]
fn a_cell_missing_from_its_netlist_fails_and_writes_no_library() {
    let folder = folder("char-missing");
    let nand = std::fs::read_to_string(root().join("tests/cases/spice/sky130_fd_sc_hd__nand2_1.spice")).unwrap();
    std::fs::write(folder.join("extracted").join(format!("{INV}.spice")), nand).unwrap();
    let pool = Pool::new(&folder.join("run"), 1).unwrap();
    let options = options(&folder);

    let error = format!("{:#}", characterize(&pool, &[corner()], &[INV.into()], &options).unwrap_err());
    assert!(error.contains("no subcircuit") && error.contains(INV), "{error}");
    assert!(!library_path(&options.out, "tt_025C_1v80").exists());
}

#[test]
fn a_failing_point_fails_and_writes_no_library() {
    // a source inside the cell fights the input's source, so no operating point exists
    let folder = folder("char-nonconverging");
    let broken = inv_text().replace(".ends", "Vshort A VPWR 0\n.ends");
    std::fs::write(folder.join("extracted").join(format!("{INV}.spice")), broken).unwrap();
    let pool = Pool::new(&folder.join("run"), 1).unwrap();
    let options = options(&folder);

    let error = format!("{:#}", characterize(&pool, &[corner()], &[INV.into()], &options).unwrap_err());
    assert!(error.contains(INV) && error.contains("ngspice"), "{error}");
    assert!(!library_path(&options.out, "tt_025C_1v80").exists());
}

#[test]
fn an_unknown_pin_in_a_function_fails_with_its_name() {
    let inputs = vec!["A".to_string()];
    let error = pufade::characterize::arcs::output_arc_groups(&inputs, "Y", "(!A & Q)").unwrap_err().to_string();
    assert!(error.contains('Q'), "{error}");
}

fn loaded<'a>(sim: &mut Simulator, corner: &'a Corner, netlist: &'a pufade::spice::Netlist) -> (Vec<String>, CellBench<'a>) {
    let bench = CellBench::new(netlist.subckt(INV).unwrap(), corner, &["A".into()], &["Y".into()], thresholds()).unwrap();
    let template = std::fs::read_to_string(root().join("decks/cell.sp")).unwrap();
    let deck = bench.deck(&template, &model_header(corner).unwrap()).unwrap();
    sim.load(&deck).unwrap();
    (deck, bench)
}

#[test]
fn cell_fall_against_a_deck_at_a_tenth_of_the_step() {
    let corner = corner();
    let netlist = pufade::spice::parse_str(&inv_text(), "inv_1.spice").unwrap();
    let mut sim = Simulator::open(&folder("char-second-delay").join("worker")).unwrap();
    let (deck, bench) = loaded(&mut sim, &corner, &netlist);
    let (slew_ns, load_pf) = (0.1, 0.01);
    let state = BTreeMap::new();
    let high: BTreeMap<String, bool> = [("A".to_string(), true)].into();
    let draw = bench.settled_draw(&mut sim, &high).unwrap();
    let edge = Edge { pin: "A", rising: true, output: "Y", output_rises: false, slew_ns, load_pf };
    let sample = bench.transient(&mut sim, &edge, &state, draw).unwrap();

    // the same deck with a fixed ramp and load, at a tenth of the step
    let ramp = slew_ns * 1e-9 / 0.6;
    let mut second: Vec<String> = deck
        .iter()
        .map(|line| {
            if line.starts_with("Vin_A") {
                format!("Vin_A a 0 pwl(0 0 50p 0 {:e} 1.8)", 50e-12 + ramp)
            } else if line.starts_with("Cload_y") {
                format!("Cload_y y y_load {}", load_pf * 1e-12)
            } else {
                line.clone()
            }
        })
        .collect();
    second.retain(|l| !l.is_empty());
    let mut other = Simulator::open(&folder("char-second-delay-fine").join("worker")).unwrap();
    other.load(&second).unwrap();
    let step = MAX_STEP_S / 10.0;
    other.run(&format!("tran {step:e} 1.5n 0 {step:e}"), 10_000_000).unwrap();
    let time = other.vector("time").unwrap();
    let input = other.vector("v(a)").unwrap();
    let output = other.vector("v(y)").unwrap();
    let fine = (crossing(&time, &output, 0.9, false).unwrap() - crossing(&time, &input, 0.9, true).unwrap()) * 1e9;

    eprintln!("cell_fall: {} ns at the step, {fine} ns at a tenth of it", sample.delay_ns);
    assert!(!sample.output_rises);
    assert!((sample.delay_ns / fine - 1.0).abs() < 0.02, "{} against {fine}", sample.delay_ns);
}

#[test]
fn input_capacitance_against_an_ac_analysis() {
    let corner = corner();
    let netlist = pufade::spice::parse_str(&inv_text(), "inv_1.spice").unwrap();
    let mut sim = Simulator::open(&folder("char-second-cap").join("worker")).unwrap();
    let (deck, bench) = loaded(&mut sim, &corner, &netlist);
    let (rise, fall) = bench.input_capacitance(&mut sim, "A", &BTreeMap::new(), "Y").unwrap();
    let charge_over_swing = 0.5 * (rise + fall);

    // small-signal capacitance of A, averaged over the swing: its integral over
    // the input voltage is the charge that a slow ramp moves
    let mut ac: Vec<String> = deck
        .iter()
        .map(|line| if line.starts_with("Vin_A") { "Vin_A a 0 dc 0 ac 1".to_string() } else { line.clone() })
        .collect();
    ac.retain(|l| l.trim() != ".end");
    ac.push(".end".into());
    let mut other = Simulator::open(&folder("char-second-cap-ac").join("worker")).unwrap();
    other.load(&ac).unwrap();
    let frequency = 1e6;
    let steps = 36;
    let mut total = 0.0;
    for k in 0..=steps {
        let bias = corner.vdd * k as f64 / steps as f64;
        other.command(&format!("alter vin_a dc = {bias}")).unwrap();
        other.run(&format!("ac lin 1 {frequency} {frequency}"), 100).unwrap();
        let names = other.vector_names().unwrap();
        assert!(names.iter().any(|n| n.to_ascii_lowercase().contains("vin_a")), "{names:?}");
        let imaginary = imaginary_current(&mut other);
        let capacitance = (imaginary / (2.0 * std::f64::consts::PI * frequency)).abs() * 1e12;
        let weight = if k == 0 || k == steps { 0.5 } else { 1.0 };
        total += weight * capacitance;
    }
    let average = total / steps as f64;
    eprintln!("input capacitance: {charge_over_swing} pF by charge over swing ({} ps slew), {average} pF by AC", CAPACITANCE_SLEW_S * 1e12);
    assert!((charge_over_swing / average - 1.0).abs() < 0.10, "{charge_over_swing} against {average}");
}

// the imaginary part of the input source's current, by ngspice's own arithmetic
fn imaginary_current(sim: &mut Simulator) -> f64 {
    sim.command("let pufade_imag = imag(i(vin_a))").unwrap();
    sim.scalar("pufade_imag").unwrap()
}

#[test]
fn a_grid_short_of_max_capacitance_is_refused() {
    let folder = folder("char-short-grid");
    std::fs::write(folder.join("extracted").join(format!("{INV}.spice")), inv_text()).unwrap();
    std::fs::create_dir_all(folder.join("grids")).unwrap();
    let grid = "generated_by = \"tests/characterize.rs\"\ncell = \"sky130_fd_sc_hd__inv_1\"\n\
                slews_ns = [0.01, 0.1, 1.5]\nloads_pf = [0.001, 0.01, 0.05]\n";
    std::fs::write(folder.join("grids").join(format!("{INV}.toml")), grid).unwrap();
    let pool = Pool::new(&folder.join("run"), 1).unwrap();
    let options = Options { grids: folder.join("grids"), ..options(&folder) };

    let error = format!("{:#}", characterize(&pool, &[corner()], &[INV.into()], &options).unwrap_err());
    assert!(error.contains("short of max_capacitance") && error.contains("0.05 pF"), "{error}");
    assert!(!library_path(&options.out, "tt_025C_1v80").exists());
}

#[test]
fn committed_load_indices_reach_max_capacitance() {
    let mut checked = 0;
    for entry in std::fs::read_dir(root().join("liberty")).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_none_or(|e| e != "lib") {
            continue;
        }
        let library = pufade::liberty::parser::read(&path).unwrap();
        for cell in library.groups_of("cell") {
            for pin in cell.groups_of("pin").filter(|p| p.simple("direction") == Some("output")) {
                let limit: f64 = pin.simple("max_capacitance").unwrap().parse().unwrap();
                let tables = pin.groups.iter().flat_map(|g| g.groups.iter()).filter(|t| t.complex("index_2").is_some());
                for table in tables {
                    let loads = &table.complex("index_2").unwrap()[0];
                    let last: f64 = loads.rsplit(',').next().unwrap().trim().parse().unwrap();
                    assert!(last >= limit, "{}: {} {} ends at {last} pF, short of {limit} pF", path.display(), cell.args[0], table.kind);
                    checked += 1;
                }
            }
        }
    }
    assert!(checked > 0, "no table was checked");
}

// inv_1 and nand2_1 give six arc jobs, so three workers each switch decks
#[test]
fn one_worker_and_three_write_the_same_library() {
    const NAND: &str = "sky130_fd_sc_hd__nand2_1";
    let cells = [INV.to_string(), NAND.to_string()];
    let mut written = Vec::new();
    for workers in [1, 3] {
        let folder = folder(&format!("char-workers-{workers}"));
        std::fs::create_dir_all(folder.join("grids")).unwrap();
        for cell in &cells {
            let netlist = std::fs::read_to_string(root().join(format!("tests/cases/spice/{cell}.spice"))).unwrap();
            std::fs::write(folder.join("extracted").join(format!("{cell}.spice")), netlist).unwrap();
            let grid = format!(
                "generated_by = \"tests/characterize.rs\"\ncell = \"{cell}\"\nslews_ns = [0.01, 0.1, 0.5]\nloads_pf = [0.001, 0.01, 0.2]\n"
            );
            std::fs::write(folder.join("grids").join(format!("{cell}.toml")), grid).unwrap();
        }
        let options = Options { grids: folder.join("grids"), ..options(&folder) };
        let pool = Pool::new(&folder.join("run"), workers).unwrap();
        let times = characterize(&pool, &[corner()], &cells, &options).unwrap();
        if workers == 3 {
            let used: std::collections::BTreeSet<usize> = times.iter().map(|t| t.worker).collect();
            assert_eq!(used.len(), 3, "workers used: {used:?}");
        }
        written.push(std::fs::read_to_string(library_path(&options.out, "tt_025C_1v80")).unwrap());
    }
    assert!(written[0] == written[1], "the libraries written with one worker and with three differ");
}
