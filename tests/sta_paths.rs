// The OpenSTA half of pufade paths on the committed cases and sample libraries

mod common;

use std::fs;
use std::path::PathBuf;

use common::{empty_folder, root};
use std::thread;

use pufade::liberty::parser;
use pufade::liberty::tables::{bilinear, timing_tables};
use pufade::paths::{PathCase, StaPath, time_files, time_path, write_files};

const CORNERS: [&str; 6] = ["tt_025C_1v80", "tt_100C_1v80", "tt_125C_1v80", "tt_125C_1v80_aged10y", "tt_150C_1v80", "tt_150C_1v80_aged10y"];

fn case(name: &str) -> PathCase {
    PathCase::load(&root().join("tests/cases/paths").join(format!("{name}.toml"))).unwrap()
}

fn sample(corner: &str) -> PathBuf {
    root().join("liberty").join(format!("pufade_{corner}.lib"))
}

fn table(name: &str, corner: &str, paths: &[StaPath]) -> String {
    let mut text = String::new();
    for path in paths {
        let input = if path.input_rises { "rising" } else { "falling" };
        text.push_str(&format!("{name} at {corner}, {input} input: {:.6} ns\n", path.delay_ns));
        for stage in &path.stages {
            text.push_str(&format!(
                "  {:<27} {:>4} -> {:<3} {} {:.6} ns  slew {:.6} -> {:.6} ns  load {:.6} pF  when {}\n",
                stage.cell,
                stage.from,
                stage.to,
                if stage.output_rises { "^" } else { "v" },
                stage.delay_ns,
                stage.input_slew_ns,
                stage.output_slew_ns,
                stage.load_pf,
                stage.when.as_deref().unwrap_or("none")
            ));
        }
    }
    text
}

/// Every stage on the group of its own side state, and stage delays that add up to the path's
fn check_paths(case: &PathCase, paths: &[StaPath]) {
    assert_eq!(paths.iter().map(|path| path.input_rises).collect::<Vec<_>>(), [true, false]);
    for path in paths {
        assert_eq!(path.stages.iter().map(|stage| stage.output_rises).collect::<Vec<_>>(), case.output_edges(path.input_rises));
        for (stage, timed) in case.stages.iter().zip(&path.stages) {
            assert_eq!(timed.when, stage.condition.as_ref().map(|condition| condition.when()), "{}", stage.cell);
            assert!(timed.delay_ns > 0.0 && timed.output_slew_ns > 0.0, "{timed:?}");
        }
        // each difference of two arrivals is good to 1 fs
        let sum: f64 = path.stages.iter().map(|stage| stage.delay_ns).sum();
        assert!((sum - path.delay_ns).abs() <= 1e-6 * path.stages.len() as f64, "stages {sum} ns, path {} ns", path.delay_ns);
    }
}

#[test]
fn mixed1_times_each_stage_on_its_own_group_and_load() {
    let mixed = case("mixed1");
    let paths = time_path(&mixed, &sample("tt_025C_1v80"), &empty_folder("sta-paths-mixed1")).unwrap_or_else(|error| panic!("{error:#}"));
    print!("{}", table("mixed1", "tt_025C_1v80", &paths));
    check_paths(&mixed, &paths);

    assert_eq!(mixed.stages[0].cell, "sky130_fd_sc_hd__a2bb2oi_1");
    assert_eq!(mixed.stages[2].cell, "sky130_fd_sc_hd__fa_1");
    for path in &paths {
        assert_eq!(path.stages[0].when.as_deref(), Some("!A2_N&!B1&!B2"));
        assert_eq!(path.stages[2].when.as_deref(), Some("A&B"));
    }

    // wire and the next pin's capacitance for the edge: mux2_2 A0 rises at 1.768 fF, fa_1 CIN falls at 4.590 fF
    assert!((paths[0].stages[0].load_pf - 0.002768).abs() <= 1e-6, "{:?}", paths[0].stages[0]);
    assert!((paths[1].stages[1].load_pf - 0.006590).abs() <= 1e-6, "{:?}", paths[1].stages[1]);
    assert_eq!(paths[0].stages[0].input_slew_ns, mixed.input_slew_ns);
}

#[test]
fn every_case_times_at_every_sample_corner() {
    let runs: Vec<(String, &str)> =
        ["chain11", "mixed1", "mixed2"].iter().flat_map(|name| CORNERS.map(|corner| (name.to_string(), corner))).collect();
    let results: Vec<Result<String, String>> = thread::scope(|scope| {
        let handles: Vec<_> = runs
            .iter()
            .map(|(name, corner)| {
                scope.spawn(move || {
                    let path_case = case(name);
                    let paths = time_path(&path_case, &sample(corner), &empty_folder(&format!("sta-paths-{name}-{corner}")))
                        .map_err(|error| format!("{name} at {corner}: {error:#}"))?;
                    check_paths(&path_case, &paths);
                    Ok(table(name, corner, &paths))
                })
            })
            .collect();
        handles.into_iter().map(|handle| handle.join().unwrap()).collect()
    });
    let mut failures = Vec::new();
    for result in results {
        match result {
            Ok(text) => print!("{text}"),
            Err(error) => failures.push(error),
        }
    }
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn a_warning_from_opensta_fails_the_driver() {
    let mixed = case("mixed1");
    let files = write_files(&mixed, &empty_folder("sta-paths-warning")).unwrap();
    let mut spef = fs::read_to_string(&files.spef).unwrap();
    spef.push_str("\n*D_NET stray 1.000000\n*CONN\n*I x1:Y O\n*CAP\n1 stray:1 1.000000\n*END\n");
    fs::write(&files.spef, spef).unwrap();

    let error = format!("{:#}", time_files(&mixed, &sample("tt_025C_1v80"), &files).unwrap_err());
    assert!(error.contains("Warning") && error.contains("net stray not found"), "{error}");
}

#[test]
fn a_library_without_a_path_cell_fails_naming_it() {
    let folder = empty_folder("sta-paths-missing-cell");
    let text = fs::read_to_string(sample("tt_025C_1v80")).unwrap();
    let library = folder.join("without_fa_1.lib");
    fs::write(&library, text.replace("cell (\"sky130_fd_sc_hd__fa_1\")", "cell (\"other\")")).unwrap();

    let error = format!("{:#}", time_path(&case("mixed1"), &library, &folder).unwrap_err());
    assert!(error.contains("mixed1: the library at tt_025C_1v80 has no cell sky130_fd_sc_hd__fa_1"), "{error}");
}

// OpenSTA must keep the group of the state the case holds. A side port set to
// another level in the SDC moves it to another group, and the check must say so.
#[test]
fn a_stage_on_another_group_fails_naming_it() {
    let mixed = case("mixed1");
    let files = write_files(&mixed, &empty_folder("sta-paths-other-group")).unwrap();
    let sdc = fs::read_to_string(&files.sdc).unwrap();
    let moved = sdc.replace("set_case_analysis 1 [get_ports s3_B]", "set_case_analysis 0 [get_ports s3_B]");
    assert_ne!(moved, sdc);
    fs::write(&files.sdc, moved).unwrap();

    let error = format!("{:#}", time_files(&mixed, &sample("tt_025C_1v80"), &files).unwrap_err());
    assert!(error.contains("mixed1 at tt_025C_1v80: stage 3 (x3 sky130_fd_sc_hd__fa_1 CIN to SUM)"), "{error}");
    assert!(error.contains("[\"A&!B\"]") && error.contains("not the stage's own group when A&B"), "{error}");
}

// OpenSTA 3.1.0 takes each stage's delay from the group that case analysis
// leaves enabled, but the slew it passes on is the greatest of every group
// between the two pins, disabled ones included. The next stage is then timed
// with that slew. The correlation against ngspice must allow for it.
#[test]
fn opensta_passes_on_the_worst_slew_of_every_group_of_a_stage() {
    let mixed = case("mixed1");
    let paths = time_path(&mixed, &sample("tt_025C_1v80"), &empty_folder("sta-paths-worst-slew")).unwrap_or_else(|error| panic!("{error:#}"));
    let library = parser::read(&sample("tt_025C_1v80")).unwrap();
    let tables = timing_tables(&library).unwrap();
    let group_value = |stage: usize, kind: &str, when: &str, slew: f64, load: f64| {
        let key = tables
            .keys()
            .find(|key| key.cell == mixed.stages[stage].cell && key.related_pin == mixed.stages[stage].from && key.when == when)
            .unwrap();
        bilinear(&tables[key][kind], slew, load).unwrap()
    };

    // Our interpolation at the printed slews and loads, against OpenSTA's own
    // in 32-bit floats at its effective capacitance, agrees to a few fs.
    let near = |a: f64, b: f64| (a - b).abs() <= 1e-5;

    // a2bb2oi_1 A1_N to Y rising, into 2.768 fF
    let first = &paths[0].stages[0];
    let whens = ["!A2_N&!B1&!B2", "!A2_N&!B1&B2", "!A2_N&B1&!B2"];
    let slews: Vec<f64> = whens.iter().map(|when| group_value(0, "rise_transition", when, first.input_slew_ns, first.load_pf)).collect();
    let own = slews[0];
    let worst = slews.iter().copied().fold(f64::MIN, f64::max);
    println!("a2bb2oi_1 rising: own group {own:.6} ns, worst group {worst:.6} ns, OpenSTA {:.6} ns", first.output_slew_ns);
    assert!(near(first.output_slew_ns, worst), "OpenSTA {} ns, worst group {worst} ns", first.output_slew_ns);
    assert!(worst - own > 0.04, "own {own} ns, worst {worst} ns");

    // mux2_2 A0 to X times with that slew
    let second = &paths[0].stages[1];
    assert_eq!(second.input_slew_ns, first.output_slew_ns);
    let at_worst = group_value(1, "cell_rise", "!A1&!S", second.input_slew_ns, second.load_pf);
    let at_own = group_value(1, "cell_rise", "!A1&!S", own, second.load_pf);
    println!("mux2_2 rising: {:.6} ns in OpenSTA, table {at_worst:.6} ns at that slew, {at_own:.6} ns at the own group's", second.delay_ns);
    assert!(near(second.delay_ns, at_worst), "OpenSTA {} ns, table {at_worst} ns", second.delay_ns);
    assert!(at_worst - at_own > 0.01, "{at_worst} ns against {at_own} ns");
}

// chain11's first inverter drives 2 fF of wire and the next inverter's A, which
// OpenSTA takes at its fall_capacitance (2.151 fF) for a falling output and its
// rise_capacitance (2.408 fF) for a rising one. Interpolated from the committed
// inv_1 tables at 50 ps (tests/paths_spice.rs works the interpolation out),
// that is 40.410 ps falling and 72.409 ps rising.
#[test]
fn chain11_first_stage_is_the_table_read_by_hand() {
    let chain = case("chain11");
    let paths = time_path(&chain, &sample("tt_025C_1v80"), &empty_folder("sta-paths-chain11")).unwrap_or_else(|error| panic!("{error:#}"));
    check_paths(&chain, &paths);
    for (path, hand_ns, load_pf) in [(&paths[0], 0.040410, 0.004151), (&paths[1], 0.072409, 0.004408)] {
        let first = &path.stages[0];
        assert!((first.delay_ns - hand_ns).abs() <= 1e-6, "{} ns against {hand_ns} ns", first.delay_ns);
        assert!((first.load_pf - load_pf).abs() <= 1e-6, "{} pF against {load_pf} pF", first.load_pf);
    }
}
