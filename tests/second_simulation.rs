use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use pufade::characterize::library::{Options, characterize, library_path};
use pufade::kit::{Corner, model_header};
use pufade::liberty::Group;
use pufade::liberty::kit::{KitHeader, kit_header};
use pufade::ngspice::{Pool, Simulator};

const INV: &str = "sky130_fd_sc_hd__inv_1";
const CORNER: &str = "tt_025C_1v80";
const VDD: f64 = 1.8;

// the point checked, index 1 of both axes of the grid below
const SLEW_NS: f64 = 0.1;
const LOAD_PF: f64 = 0.01;
const GRID: &str = "generated_by = \"tests/second_simulation.rs\"\ncell = \"sky130_fd_sc_hd__inv_1\"\n\
                    slews_ns = [0.01, 0.1, 0.5]\nloads_pf = [0.001, 0.01, 0.2]\n";

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn inv_text() -> String {
    std::fs::read_to_string(root().join("tests/cases/spice/sky130_fd_sc_hd__inv_1.spice")).unwrap()
}

fn written_cell() -> &'static Group {
    static CELL: OnceLock<Group> = OnceLock::new();
    CELL.get_or_init(|| characterized(&Path::new(env!("CARGO_TARGET_TMPDIR")).join("second-simulation-liberty")))
}

fn characterized(folder: &Path) -> Group {
    let _ = std::fs::remove_dir_all(folder);
    for sub in ["extracted", "grids"] {
        std::fs::create_dir_all(folder.join(sub)).unwrap();
    }
    std::fs::write(folder.join("extracted").join(format!("{INV}.spice")), inv_text()).unwrap();
    std::fs::write(folder.join("grids").join(format!("{INV}.toml")), GRID).unwrap();
    let options = Options {
        extracted: folder.join("extracted"),
        netlists: folder.join("netlists"),
        grids: folder.join("grids"),
        template: root().join("decks/cell.sp"),
        out: folder.join("lib"),
        cells: root().join("cells"),
    };
    let pool = Pool::new(&folder.join("run"), 1).unwrap();
    characterize(&pool, &[Corner::parse(CORNER).unwrap()], &[INV.into()], &options).unwrap();
    let library = pufade::liberty::parser::read(&library_path(&options.out, CORNER)).unwrap();
    library.find("cell", INV).unwrap().clone()
}

fn number(text: &str) -> f64 {
    text.trim().parse().unwrap()
}

fn entry(group: &Group, kind: &str) -> f64 {
    let table = group.groups_of(kind).next().unwrap_or_else(|| panic!("no {kind}"));
    let axis = |key: &str| -> Vec<f64> { table.complex(key).unwrap()[0].split(',').map(number).collect() };
    assert!((axis("index_1")[1] - SLEW_NS).abs() < 1e-9 && (axis("index_2")[1] - LOAD_PF).abs() < 1e-9, "{kind}");
    let row = &table.complex("values").unwrap()[1];
    number(row.split(',').nth(1).unwrap())
}

fn close(what: &str, value: f64, expected: f64, tolerance: f64) {
    eprintln!("{what}: {value} against {expected}");
    assert!((value / expected - 1.0).abs() < tolerance, "{what}: {value} against {expected}");
}

// written here, apart from decks/cell.sp
fn deck(input: &str, load_pf: f64, options: &str) -> Vec<String> {
    let corner = Corner::parse(CORNER).unwrap();
    let mut deck = vec!["* inv_1 second simulation".to_string()];
    deck.extend(model_header(&corner).unwrap());
    deck.extend(inv_text().lines().map(str::to_string));
    deck.extend(
        [
            format!("Vpwr vpwr 0 {VDD}"),
            "Vgnd vgnd 0 0".into(),
            format!("Vpb vpb 0 {VDD}"),
            "Vnb vnb 0 0".into(),
            format!("Va a 0 {input}"),
            "Xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1".into(),
            format!("Cy y 0 {load_pf}p"),
            format!(".options {options}"),
            ".end".into(),
        ],
    );
    deck
}

fn simulator(folder: &Path, name: &str) -> Simulator {
    Simulator::open(&folder.join(name)).unwrap()
}

// the header's slew thresholds of an edge, percent
fn slew_pct(header: &KitHeader, rising: bool) -> (f64, f64) {
    if rising {
        (header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)
    } else {
        (header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)
    }
}

fn ramp_ns(header: &KitHeader, rising: bool, slew_ns: f64) -> f64 {
    let (lower, upper) = slew_pct(header, rising);
    slew_ns / ((upper - lower) / 100.0)
}

// one edge of A from 0.1 ns
fn edge_input(header: &KitHeader, a_rises: bool, slew_ns: f64) -> String {
    let (from, to) = if a_rises { (0.0, VDD) } else { (VDD, 0.0) };
    format!("pwl(0 {from} 0.1n {from} {}n {to})", 0.1 + ramp_ns(header, a_rises, slew_ns))
}

// seconds between the output's slew thresholds, in the order the edge passes them
fn output_slew(sim: &mut Simulator, header: &KitHeader, y_rises: bool) -> f64 {
    let (lower, upper) = slew_pct(header, y_rises);
    let (first, second, edge) = if y_rises { (lower, upper, "RISE") } else { (upper, lower, "FALL") };
    sim.measure(&format!(
        "meas tran slew TRIG v(y) VAL={} {edge}=1 TARG v(y) VAL={} {edge}=1",
        first / 100.0 * VDD,
        second / 100.0 * VDD
    ))
    .unwrap()
}

#[test]
fn liberty_of_inv_1_against_second_simulations() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("second-simulation");
    let cell = written_cell();
    let header = kit_header().unwrap();
    let y = cell.find("pin", "Y").unwrap();
    let timing = y.groups_of("timing").find(|t| t.simple("related_pin") == Some("A")).unwrap();
    let power = y.groups_of("internal_power").find(|t| t.simple("related_pin") == Some("A")).unwrap();

    // one edge each way: A rising gives cell_fall, fall_transition and fall_power
    for a_rises in [true, false] {
        let y_rises = !a_rises;
        let (input_pct, output_pct) = if a_rises {
            (header.input_threshold_pct_rise, header.output_threshold_pct_fall)
        } else {
            (header.input_threshold_pct_fall, header.output_threshold_pct_rise)
        };
        let mut sim = simulator(&folder, if a_rises { "rise" } else { "fall" });
        sim.load(&deck(&edge_input(&header, a_rises, SLEW_NS), LOAD_PF, "reltol=1e-4")).unwrap();
        sim.run("tran 0.2p 4n 0 0.2p", 1_000_000).unwrap();

        let (a_edge, y_edge) = (if a_rises { "RISE" } else { "FALL" }, if y_rises { "RISE" } else { "FALL" });
        let delay = sim
            .measure(&format!(
                "meas tran delay TRIG v(a) VAL={} {a_edge}=1 TARG v(y) VAL={} {y_edge}=1",
                input_pct / 100.0 * VDD,
                output_pct / 100.0 * VDD
            ))
            .unwrap();
        let slew = output_slew(&mut sim, &header, y_rises);
        let charge = -sim.measure("meas tran charge INTEG i(vpwr) FROM=0 TO=4n").unwrap();
        let leak_before = -sim.measure("meas tran before FIND i(vpwr) AT=0").unwrap();
        let leak_after = -sim.measure("meas tran after FIND i(vpwr) AT=4n").unwrap();
        let load_energy = if y_rises { LOAD_PF * 1e-12 * VDD * VDD } else { 0.0 };
        let energy_pj = (charge * VDD - load_energy) * 1e12;

        // the leakage over the window is far below the tolerance
        let leakage_pj = leak_before.abs().max(leak_after.abs()) * VDD * 4e-9 * 1e12;
        assert!(leakage_pj < 1e-3 * energy_pj.abs(), "{leakage_pj} pJ of leakage");

        let (cell_kind, slew_kind, power_kind) =
            if y_rises { ("cell_rise", "rise_transition", "rise_power") } else { ("cell_fall", "fall_transition", "fall_power") };
        close(cell_kind, entry(timing, cell_kind), delay * 1e9, 0.01);
        close(slew_kind, entry(timing, slew_kind), slew * 1e9, 0.01);
        close(power_kind, entry(power, power_kind), energy_pj, 0.02);
    }
}

#[test]
fn pin_capacitance_of_each_edge() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("second-simulation-capacitance");
    let cell = written_cell();
    let pin = cell.find("pin", "A").unwrap();
    let rise = number(pin.simple("rise_capacitance").unwrap());
    let fall = number(pin.simple("fall_capacitance").unwrap());

    // both edges in one run, each integrated over its own ramp alone
    let header = kit_header().unwrap();
    let slew_ns = pufade::characterize::measure::CAPACITANCE_SLEW_S * 1e9;
    let (rise_ramp, fall_ramp) = (ramp_ns(&header, true, slew_ns), ramp_ns(&header, false, slew_ns));
    let input = format!("pwl(0 0 0.1n 0 {}n {VDD} 2n {VDD} {}n 0)", 0.1 + rise_ramp, 2.0 + fall_ramp);
    let mut sim = simulator(&folder, "edges");
    sim.load(&deck(&input, 0.0005, "reltol=1e-4")).unwrap();
    sim.run("tran 0.1p 3n 0 0.1p", 1_000_000).unwrap();
    let rising = sim.measure(&format!("meas tran rising INTEG i(va) FROM=0.1n TO={}n", 0.1 + rise_ramp)).unwrap();
    let falling = sim.measure(&format!("meas tran falling INTEG i(va) FROM=2n TO={}n", 2.0 + fall_ramp)).unwrap();

    close("rise_capacitance", rise, rising.abs() / VDD * 1e12, 0.02);
    close("fall_capacitance", fall, falling.abs() / VDD * 1e12, 0.02);
}

#[test]
fn leakage_of_each_state_and_supply() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("second-simulation-leakage");
    let cell = written_cell();
    let written = |when: &str, supply: &str| -> f64 {
        let group = cell
            .groups_of("leakage_power")
            .find(|g| g.simple("when") == Some(when) && g.simple("related_pg_pin") == Some(supply))
            .unwrap_or_else(|| panic!("no leakage_power for {when} from {supply}"));
        number(group.simple("value").unwrap())
    };

    for (when, level) in [("A", VDD), ("!A", 0.0)] {
        let mut sim = simulator(&folder, "op");
        sim.load(&deck(&format!("dc {level}"), 0.0005, "reltol=1e-4 gmin=1e-15 abstol=1e-18 vntol=1e-12")).unwrap();
        sim.run("op", 1000).unwrap();
        // The VPB current with Y high is zero but for rounding (a few times
        // 1e-17 A), so values under 1e-6 nW are compared in absolute terms.
        for supply in ["VPWR", "VPB"] {
            let current = -sim.scalar(&format!("i({})", supply.to_ascii_lowercase())).unwrap();
            let (value, expected) = (written(when, supply), current * VDD * 1e9);
            if expected.abs() < 1e-6 {
                eprintln!("leakage {when} from {supply}: {value} against {expected}");
                assert!((value - expected).abs() < 1e-6, "leakage {when} from {supply}: {value} against {expected}");
            } else {
                close(&format!("leakage {when} from {supply}"), value, expected, 0.02);
            }
        }
    }
}

#[test]
fn max_capacitance_gives_the_maximum_transition() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("second-simulation-max-capacitance");
    let header = kit_header().unwrap();
    let limit = number(written_cell().find("pin", "Y").unwrap().simple("max_capacitance").unwrap());

    // the slower output edge at that load, from a 100 ps input, as ngspice measures it
    let transition = |load_pf: f64| -> f64 {
        let mut slowest: f64 = 0.0;
        for a_rises in [true, false] {
            let mut sim = simulator(&folder, if a_rises { "rise" } else { "fall" });
            sim.load(&deck(&edge_input(&header, a_rises, 0.1), load_pf, "reltol=1e-4")).unwrap();
            sim.run("tran 1p 12n 0 1p", 1_000_000).unwrap();
            let seconds = output_slew(&mut sim, &header, !a_rises);
            slowest = slowest.max(seconds * 1e9);
        }
        slowest
    };

    let at_limit = transition(limit);
    close("transition at max_capacitance", at_limit, header.default_max_transition, 0.005);
    assert!(transition(limit * 1.1) > header.default_max_transition);
}
