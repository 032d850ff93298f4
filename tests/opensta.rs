// OpenSTA on the committed sample: case analysis over the conditional timing groups and an SDF round trip

mod common;

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use common::{empty_folder, root};
use anyhow::{Context, Result, bail, ensure};
use pufade::liberty::model::Table;
use pufade::liberty::parser::{self, Group};
use pufade::liberty::tables::{ArcKey, bilinear, timing_tables};
use pufade::paths::sta::{
    self, Annotation, ArcDelays, ArcName, DcalcSet, Edge, PathReport, SdfCond, SdfPath, Section, Side, StaEdge, cell_arcs,
    compare_runs, parse_annotation, parse_dcalc, parse_edges, parse_path, round_trip_tolerance, sdf_cond_problems, sdf_paths,
    sections, side_of, sta_condition, tcl_word, when_literals,
};

const SAMPLE: &str = "liberty/pufade_tt_025C_1v80.lib";

// Instances of tests/cases/sta/cells.v
const INSTANCES: [(&str, &str); 3] =
    [("aoi", "sky130_fd_sc_hd__a2bb2oi_1"), ("adder", "sky130_fd_sc_hd__fa_1"), ("equal", "sky130_fd_sc_hd__xnor2_1")];

// Between index points of every table of the three cells
const CASE_SLEW_NS: f64 = 0.1;
const CASE_LOAD_PF: f64 = 0.012;
const SDF_SLEW_NS: f64 = 0.07;
const SDF_LOAD_PF: f64 = 0.025;

// report_dcalc, report_edges and report_checks round ns to 6 decimals, so
// within 0.5 fs. OpenSTA interpolates in 32-bit floats, which adds a few
// tenths of a fs below 1 ns, so we allow 1 fs in all.
const PRINTED_NS: f64 = 1e-6;

fn cases() -> PathBuf {
    root().join("tests/cases/sta")
}

fn cell_of(instance: &str) -> Result<&'static str> {
    INSTANCES
        .iter()
        .find(|(name, _)| *name == instance)
        .map(|(_, cell)| *cell)
        .with_context(|| format!("no instance {instance} in cells.v"))
}

// Library side

fn sdf_form(literals: &[(String, bool)]) -> String {
    let terms: Vec<String> = literals.iter().map(|(name, value)| format!("{name} == 1'b{}", u8::from(*value))).collect();
    terms.join(" && ")
}

struct Conditional {
    key: ArcKey,
    sdf_cond: String,
    side: Side,
}

struct Sample {
    tables: BTreeMap<ArcKey, BTreeMap<String, Table>>,
    conditionals: Vec<Conditional>,
}

struct Pair<'a> {
    instance: &'static str,
    cell: &'static str,
    from: String,
    to: String,
    groups: Vec<&'a Conditional>,
}

impl Sample {
    fn read() -> Sample {
        let library = parser::read(&root().join(SAMPLE)).unwrap();
        Sample::new(&library).unwrap()
    }

    fn new(library: &Group) -> Result<Sample> {
        let tables = timing_tables(library)?;
        let mut conditionals = Vec::new();
        for cell in library.groups_of("cell") {
            let cell_name = cell.args.first().context("a cell has no name")?;
            let inputs: BTreeSet<&str> = cell
                .groups_of("pin")
                .filter(|pin| pin.simple("direction") == Some("input"))
                .filter_map(|pin| pin.args.first().map(String::as_str))
                .collect();
            for pin in cell.groups_of("pin") {
                let pin_name = pin.args.first().with_context(|| format!("{cell_name} has a pin without a name"))?;
                for timing in pin.groups_of("timing") {
                    let Some(when) = timing.simple("when") else { continue };
                    let key = ArcKey {
                        cell: cell_name.clone(),
                        pin: pin_name.clone(),
                        related_pin: timing.simple("related_pin").unwrap_or("").to_string(),
                        sense: timing.simple("timing_sense").unwrap_or("").to_string(),
                        timing_type: timing.simple("timing_type").unwrap_or("combinational").to_string(),
                        when: when.to_string(),
                    };
                    let label = key.label();
                    let literals = when_literals(when).with_context(|| label.clone())?;
                    let side = side_of(&literals, when)?;
                    let named: BTreeSet<&str> = side.keys().map(String::as_str).collect();
                    let mut expected = inputs.clone();
                    expected.remove(key.related_pin.as_str());
                    ensure!(named == expected, "{label} names {named:?}, not every side input {expected:?}");

                    let sdf_cond = timing.simple("sdf_cond").with_context(|| format!("{label} has no sdf_cond"))?;
                    ensure!(sdf_cond == sdf_form(&literals), "{label} has sdf_cond `{sdf_cond}`, not `{}`", sdf_form(&literals));
                    ensure!(tables.contains_key(&key), "{label} has no tables");
                    conditionals.push(Conditional { key, sdf_cond: sdf_cond.to_string(), side });
                }
            }
        }
        Ok(Sample { tables, conditionals })
    }

    fn table(&self, group: &Conditional, kind: &str) -> Result<&Table> {
        self.tables
            .get(&group.key)
            .and_then(|tables| tables.get(kind))
            .with_context(|| format!("{} has no {kind}", group.key.label()))
    }

    fn value(&self, group: &Conditional, kind: &str, slew_ns: f64, load_pf: f64) -> Result<f64> {
        bilinear(self.table(group, kind)?, slew_ns, load_pf)
    }

    /// Conditional pin pairs of the netlist's instances, with their groups in library order
    fn pairs(&self) -> Vec<Pair<'_>> {
        let mut pairs: Vec<Pair> = Vec::new();
        for (instance, cell) in INSTANCES {
            for group in self.conditionals.iter().filter(|group| group.key.cell == cell) {
                let (from, to) = (&group.key.related_pin, &group.key.pin);
                match pairs.iter_mut().find(|pair| pair.instance == instance && pair.from == *from && pair.to == *to) {
                    Some(pair) => pair.groups.push(group),
                    None => pairs.push(Pair { instance, cell, from: from.clone(), to: to.clone(), groups: vec![group] }),
                }
            }
        }
        pairs
    }

    /// Every COND that the SDF of cells.v must hold: instance, from, to and condition
    fn expected_conds(&self) -> BTreeSet<SdfCond> {
        let mut expected = BTreeSet::new();
        for pair in self.pairs() {
            for group in &pair.groups {
                expected.insert(SdfCond {
                    instance: pair.instance.to_string(),
                    from: pair.from.clone(),
                    to: pair.to.clone(),
                    cond: group.sdf_cond.clone(),
                });
            }
        }
        expected
    }

    /// Whether any timing group of the three cells stands without `when`
    fn unconditional_groups(&self) -> Vec<String> {
        self.tables
            .keys()
            .filter(|key| key.when.is_empty() && INSTANCES.iter().any(|(_, cell)| *cell == key.cell))
            .map(ArcKey::label)
            .collect()
    }
}

/// Where a point lies inside its interval, from 0 at the lower index point to 1 at the upper
fn position_on_axis(axis: &[f64], point: f64) -> Option<f64> {
    axis.windows(2).find(|pair| pair[0] <= point && point <= pair[1]).map(|pair| (point - pair[0]) / (pair[1] - pair[0]))
}

fn between_index_points(table: &Table, slew_ns: f64, load_pf: f64) -> bool {
    let inside = |axis: &[f64], point| position_on_axis(axis, point).is_some_and(|at| (0.05..=0.95).contains(&at));
    inside(&table.slews_ns, slew_ns) && inside(&table.loads_pf, load_pf)
}

// Running OpenSTA

fn run_sta(folder: &Path, name: &str, settings: &[(&str, String)], script: &str) -> String {
    sta::run_sta(folder, name, settings, &cases().join(script)).unwrap_or_else(|error| panic!("{error:#}"))
}

fn library_setting() -> (&'static str, String) {
    ("library", tcl_word(&root().join(SAMPLE)).unwrap())
}

// SDF

/// The SDF with one COND taken away from around its IOPATH
fn strip_cond(text: &str, cond: &str, from: &str, to: &str) -> String {
    let head = format!("(COND {cond}");
    let starts: Vec<usize> = text
        .match_indices(&head)
        .map(|(start, _)| start)
        .filter(|start| text[start + head.len()..].trim_start().starts_with(&format!("(IOPATH {from} {to} ")))
        .collect();
    assert_eq!(starts.len(), 1, "{head} (IOPATH {from} {to} is not in the SDF once");
    let start = starts[0];
    let inner = start + text[start..].find("(IOPATH").unwrap();
    let mut depth = 0;
    let mut end = start;
    for (offset, c) in text[start..].char_indices() {
        match c {
            '(' => depth += 1,
            ')' => depth -= 1,
            _ => {}
        }
        if depth == 0 {
            end = start + offset;
            break;
        }
    }
    format!("{}{}{}", &text[..start], &text[inner..end], &text[end + 1..])
}

// Case analysis

struct PairReport {
    edges: Vec<StaEdge>,
    dcalc: Vec<DcalcSet>,
    paths: BTreeMap<(Edge, String), PathReport>,
}

fn pair_report(sections: &mut std::slice::Iter<Section>) -> Result<PairReport> {
    let mut next = |words: &[&str]| -> Result<&Section> {
        let section = sections.next().with_context(|| format!("the output ends before `{}`", words.join(" ")))?;
        ensure!(section.words == words, "found `{}` where `{}` should follow", section.words.join(" "), words.join(" "));
        Ok(section)
    };
    let edges = parse_edges(&next(&["edges"])?.body)?;
    let dcalc = parse_dcalc(&next(&["dcalc"])?.body)?;
    let mut paths = BTreeMap::new();
    for edge in [Edge::Rise, Edge::Fall] {
        for delay in ["max", "min"] {
            let path = parse_path(&next(&["path", edge.word(), delay])?.body)?;
            ensure!(path.path_type == delay, "a {delay} path report is of type {}", path.path_type);
            paths.insert((edge, delay.to_string()), path);
        }
    }
    Ok(PairReport { edges, dcalc, paths })
}

fn near(a: f64, b: f64, tolerance: f64) -> bool {
    (a - b).abs() <= tolerance
}

/// Compares one pair's reports with the tables. Under a state only its own
/// group may be enabled, and the timed path takes that group's delay. With no
/// state, max and min paths take the greatest and least delay of the groups.
fn check_pair(
    sample: &Sample,
    pair: &Pair,
    state: Option<&Conditional>,
    report: &PairReport,
    (slew, load): (f64, f64),
    problems: &mut Vec<String>,
) -> Result<()> {
    let scene = match state {
        Some(group) => format!("{} {} to {} when {}", pair.instance, pair.from, pair.to, group.key.when),
        None => format!("{} {} to {} with no case analysis", pair.instance, pair.from, pair.to),
    };

    // Edges to groups by condition
    ensure!(
        report.edges.len() == pair.groups.len(),
        "{scene}: {} edges for {} timing groups",
        report.edges.len(),
        pair.groups.len()
    );
    let mut groups = Vec::new();
    for edge in &report.edges {
        ensure!(edge.from == pair.from && edge.to == pair.to, "{scene}: an edge {} -> {}", edge.from, edge.to);
        let condition = edge.condition.as_deref().with_context(|| format!("{scene}: an edge has no condition"))?;
        let side = sta_condition(condition)?;
        let group = pair
            .groups
            .iter()
            .find(|group| group.side == side)
            .with_context(|| format!("{scene}: no timing group has the condition {condition}"))?;
        ensure!(!groups.iter().any(|seen: &&Conditional| seen.key == group.key), "{scene}: {condition} comes twice");
        groups.push(*group);
    }

    // Which groups case analysis leaves enabled
    for (edge, group) in report.edges.iter().zip(&groups) {
        let live = state.is_none_or(|state| state.key == group.key);
        match (&edge.disabled, live) {
            (None, true) => {}
            (Some(reason), false) if reason == "constant" => {}
            (disabled, _) => problems.push(format!(
                "{scene}: the group when {} is {}",
                group.key.when,
                disabled.as_ref().map_or("enabled".to_string(), |reason| format!("disabled by {reason}"))
            )),
        }
    }

    // Each group's lookup against its own tables
    ensure!(
        report.dcalc.len() == groups.len(),
        "{scene}: report_dcalc printed {} groups for {} edges",
        report.dcalc.len(),
        groups.len()
    );
    for ((set, edge), group) in report.dcalc.iter().zip(&report.edges).zip(&groups) {
        let label = format!("{scene}, group when {}", group.key.when);
        ensure!(set.library == "pufade_tt_025C_1v80", "{label}: library {}", set.library);
        ensure!(set.cell == pair.cell, "{label}: cell {}", set.cell);
        ensure!(set.sense == group.key.sense, "{label}: report_dcalc has sense {}", set.sense);
        ensure!(set.arcs.len() == edge.arcs.len(), "{label}: report_dcalc and report_edges differ in arcs");
        for (arc, edge_arc) in set.arcs.iter().zip(&edge.arcs) {
            ensure!(arc.from == pair.from && arc.to == pair.to, "{label}: an arc {} -> {}", arc.from, arc.to);
            ensure!(
                (arc.from_edge, arc.to_edge) == (edge_arc.from_edge, edge_arc.to_edge),
                "{label}: report_dcalc and report_edges list the arcs in another order"
            );
            let unate =
                if group.key.sense == "positive_unate" { arc.from_edge == arc.to_edge } else { arc.from_edge != arc.to_edge };
            ensure!(unate, "{label}: an arc of the wrong sense");

            for (kind, lookup) in [(arc.to_edge.delay_kind(), &arc.delay), (arc.to_edge.transition_kind(), &arc.transition)] {
                let table = sample.table(group, kind)?;
                let place = format!("{label}, {kind}");
                if !near(lookup.slew_ns, slew, 0.5e-6) || !near(lookup.load_pf, load, 0.5e-6) {
                    problems.push(format!(
                        "{place}: looked up at {} ns and {} pF, not the {slew} ns and {load} pF set",
                        lookup.slew_ns, lookup.load_pf
                    ));
                }
                let i = table.slews_ns.iter().position(|&point| near(point, lookup.slews[0], 0.5e-6));
                let j = table.loads_pf.iter().position(|&point| near(point, lookup.loads[0], 0.5e-6));
                let (Some(i), Some(j)) = (i, j) else {
                    bail!("{place}: the index points {:?} by {:?} are not in the table", lookup.slews, lookup.loads);
                };
                let corner = [[table.values[i][j], table.values[i][j + 1]], [table.values[i + 1][j], table.values[i + 1][j + 1]]];
                let same_corner = near(table.slews_ns[i + 1], lookup.slews[1], 0.5e-6)
                    && near(table.loads_pf[j + 1], lookup.loads[1], 0.5e-6)
                    && (0..2).all(|row| (0..2).all(|column| near(corner[row][column], lookup.corners[row][column], PRINTED_NS)));
                if !same_corner {
                    problems.push(format!("{place}: OpenSTA read {:?}, the table holds {corner:?}", lookup.corners));
                }
                let expected = bilinear(table, slew, load)?;
                if !near(lookup.result, expected, PRINTED_NS) || lookup.table_value != lookup.result {
                    problems.push(format!("{place}: OpenSTA {:.6} ns, table {expected:.9} ns", lookup.result));
                }
            }
            let expected = sample.value(group, arc.to_edge.delay_kind(), slew, load)?;
            for value in [edge_arc.early, edge_arc.late] {
                if !near(value, expected, PRINTED_NS) {
                    problems.push(format!("{label}: report_edges {value:.6} ns, table {expected:.9} ns"));
                }
            }
        }
    }

    // The timed path through the pair
    for edge in [Edge::Rise, Edge::Fall] {
        let values = match state {
            Some(group) => vec![sample.value(group, edge.delay_kind(), slew, load)?],
            None => groups.iter().map(|group| sample.value(group, edge.delay_kind(), slew, load)).collect::<Result<_>>()?,
        };
        for delay in ["max", "min"] {
            let expected = if delay == "max" {
                values.iter().copied().fold(f64::MIN, f64::max)
            } else {
                values.iter().copied().fold(f64::MAX, f64::min)
            };
            let path = &report.paths[&(edge, delay.to_string())];
            let found = path.cell_delay(pair.instance, pair.cell, &pair.from, &pair.to, edge).with_context(|| scene.clone())?;
            println!("{scene:<58} {:<4} {delay}  path {found:.6}  table {expected:.9}", edge.word());
            if !near(found, expected, PRINTED_NS) {
                problems.push(format!("{scene}: {delay} path, output {}: {found:.6} ns, table {expected:.9} ns", edge.word()));
            }
        }
    }
    Ok(())
}

#[test]
fn case_analysis_picks_the_state_group() {
    let sample = Sample::read();
    let pairs = sample.pairs();
    let (slew, load) = (CASE_SLEW_NS, CASE_LOAD_PF);
    assert!(pairs.iter().any(|pair| pair.instance == "aoi" && pair.from == "A1_N" && pair.groups.len() == 3));
    assert!(
        pairs.iter().any(|pair| pair.instance == "adder" && pair.from == "CIN" && pair.to == "SUM" && pair.groups.len() == 4)
    );
    for group in pairs.iter().flat_map(|pair| &pair.groups) {
        for (kind, table) in &sample.tables[&group.key] {
            assert!(
                between_index_points(table, slew, load),
                "{} {kind} has an index point near {slew} ns or {load} pF",
                group.key.label()
            );
        }
    }

    let mut states = String::from("{\n");
    let mut free = String::from("{\n");
    for pair in &pairs {
        for group in &pair.groups {
            let side: Vec<String> = group.side.iter().map(|(pin, value)| format!("{pin} {}", u8::from(*value))).collect();
            states.push_str(&format!("    {{{} {} {} {{{}}}}}\n", pair.instance, pair.from, pair.to, side.join(" ")));
        }
        free.push_str(&format!("    {{{} {} {}}}\n", pair.instance, pair.from, pair.to));
    }
    states.push('}');
    free.push('}');
    let settings =
        [library_setting(), ("slew", slew.to_string()), ("load", load.to_string()), ("states", states), ("pairs", free)];
    let text = run_sta(&empty_folder("opensta-case-analysis"), "case_analysis", &settings, "case_analysis.tcl");

    let sections = sections(&text).unwrap();
    let mut iter = sections.iter();
    let mut problems = Vec::new();
    let mut states_seen = BTreeSet::new();
    let mut pairs_seen = BTreeSet::new();
    while let Some(section) = iter.next() {
        let words: Vec<&str> = section.words.iter().map(String::as_str).collect();
        assert!(section.body.trim().is_empty(), "`{}` is followed by {}", words.join(" "), section.body);
        let (kind, instance, from, to, side) = match words.as_slice() {
            [kind @ ("state" | "free"), instance, from, to, side @ ..] => (*kind, *instance, *from, *to, side),
            _ => panic!("`{}` opens no pin pair", words.join(" ")),
        };
        let pair = pairs
            .iter()
            .find(|pair| pair.instance == instance && pair.from == from && pair.to == to)
            .unwrap_or_else(|| panic!("{instance} {from} to {to} is not a conditional pair"));
        let report = pair_report(&mut iter).unwrap_or_else(|error| panic!("{instance} {from} to {to}: {error:#}"));
        let state = if kind == "state" {
            let side: Side = side.chunks(2).map(|chunk| (chunk[0].to_string(), chunk[1] == "1")).collect();
            let group = pair.groups.iter().copied().find(|group| group.side == side).unwrap();
            assert!(states_seen.insert(group.key.clone()), "{} is reported twice", group.key.label());
            Some(group)
        } else {
            assert!(side.is_empty());
            assert!(pairs_seen.insert((instance, from, to)));
            None
        };
        check_pair(&sample, pair, state, &report, (slew, load), &mut problems).unwrap();
    }

    let groups = pairs.iter().map(|pair| pair.groups.len()).sum::<usize>();
    assert_eq!(states_seen.len(), groups, "not every state was reported");
    assert_eq!(pairs_seen.len(), pairs.len(), "not every pair was reported with no case analysis");
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn opensta_reads_every_committed_library() {
    let mut libraries: Vec<PathBuf> = fs::read_dir(root().join("liberty"))
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| {
            let name = path.file_name().unwrap().to_string_lossy();
            name.starts_with("pufade_") && name.ends_with(".lib")
        })
        .collect();
    libraries.sort();
    assert!(libraries.contains(&root().join(SAMPLE)));

    // Each library is read in a session of its own. OpenSTA matches the timing
    // groups of a cell across the libraries of one session and warns wherever
    // one library has a group a side state and another one group for them all.
    let folder = empty_folder("opensta-libraries");
    for path in &libraries {
        let library = parser::read(path).unwrap();
        let name = library.args.first().unwrap().clone();
        let cells = library.groups_of("cell").count();
        let settings = [("library", tcl_word(path).unwrap()), ("name", name.clone())];
        let text = run_sta(&folder, &name, &settings, "read_library.tcl");
        let sections = sections(&text).unwrap();
        let [section] = sections.as_slice() else { panic!("{name}: {text}") };
        assert_eq!(section.words, ["cells".to_string(), cells.to_string()], "{name}");
        assert!(section.body.trim().is_empty(), "{name}: {}", section.body);
    }
}

// SDF round trip

struct FirstRun {
    sdf_path: PathBuf,
    sdf: String,
    arcs: ArcDelays,
}

fn write_run(folder: &Path) -> FirstRun {
    let sdf_path = folder.join("cells.sdf");
    let settings =
        [library_setting(), ("slew", SDF_SLEW_NS.to_string()), ("load", SDF_LOAD_PF.to_string()), ("sdf", tcl_word(&sdf_path).unwrap())];
    let text = run_sta(folder, "write_sdf", &settings, "write_sdf.tcl");
    let arcs = cell_arcs(&sections(&text).unwrap()).unwrap();
    let sdf = fs::read_to_string(&sdf_path).unwrap();
    FirstRun { sdf_path, sdf, arcs }
}

fn read_run(folder: &Path, sdf_path: &Path) -> (Annotation, ArcDelays) {
    let settings = [library_setting(), ("sdf", tcl_word(sdf_path).unwrap())];
    let text = run_sta(folder, "read_sdf", &settings, "read_sdf.tcl");
    let sections = sections(&text).unwrap();
    let annotated = sections.iter().find(|section| section.words == ["annotated"]).expect("no annotation report");
    let annotation = parse_annotation(&annotated.body).unwrap();
    (annotation, cell_arcs(&sections).unwrap())
}

/// Every arc of the first run is a group of the library, each group has its
/// two arcs, and the SDF holds each arc's delays.
fn check_first_run(sample: &Sample, first: &FirstRun, paths: &[SdfPath]) {
    let mut problems = Vec::new();
    let mut covered = BTreeSet::new();
    for (name, arc) in &first.arcs {
        let cell = cell_of(&name.instance).unwrap();
        let side = sta_condition(&name.condition).unwrap();
        let group = sample.conditionals.iter().find(|group| {
            group.key.cell == cell && group.key.related_pin == name.from && group.key.pin == name.to && group.side == side
        });
        let Some(group) = group else {
            problems.push(format!("{} is no conditional group of the library", name.label()));
            continue;
        };
        covered.insert((name.instance.clone(), group.key.clone(), name.to_edge));
        let path = paths.iter().find(|path| {
            path.instance == name.instance
                && path.from == name.from
                && path.to == name.to
                && path.cond.as_ref() == Some(&group.sdf_cond)
        });
        let Some(path) = path else { continue };
        let (min, max) = if name.to_edge == Edge::Rise { path.rise } else { path.fall };
        for (what, written, timed) in [("min", min, arc.early), ("max", max, arc.late)] {
            if (written - timed).abs() > round_trip_tolerance(timed) {
                problems.push(format!("{} {what}: timed {timed:.9} ns, written {written}", name.label()));
            }
        }
    }
    for pair in sample.pairs() {
        for group in &pair.groups {
            for edge in [Edge::Rise, Edge::Fall] {
                if !covered.contains(&(pair.instance.to_string(), group.key.clone(), edge)) {
                    problems.push(format!("the first run lists no arc of {} to a {} output", group.key.label(), edge.word()));
                }
            }
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

#[test]
fn sdf_round_trip_keeps_every_conditional_arc() {
    let sample = Sample::read();
    assert_eq!(sample.unconditional_groups(), Vec::<String>::new(), "a group without when stands beside conditional ones");
    let expected = sample.expected_conds();
    println!("{} conditional groups in the three cells", expected.len());

    let folder = empty_folder("opensta-sdf-round-trip");
    let first = write_run(&folder);
    let paths = sdf_paths(&first.sdf).unwrap();
    let problems = sdf_cond_problems(&expected, &paths);
    assert!(problems.is_empty(), "{}", problems.join("\n"));
    check_first_run(&sample, &first, &paths);

    let (annotation, second) = read_run(&folder, &first.sdf_path);
    assert_eq!(
        (annotation.total, annotation.annotated, annotation.unannotated),
        (expected.len(), expected.len(), 0),
        "{annotation:?}"
    );
    let listed: BTreeSet<SdfCond> = annotation.annotated_arcs.iter().cloned().collect();
    assert_eq!(listed, expected, "report_annotated_delay lists other arcs");
    assert!(annotation.unannotated_arcs.is_empty(), "{:?}", annotation.unannotated_arcs);

    assert_eq!(first.arcs.len(), 2 * expected.len());
    let problems = compare_runs(&first.arcs, &second);
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

// read_sdf applies an IOPATH without COND to every arc between its pins, and
// a later entry overwrites an earlier one. So an unconditional entry after the
// conditional ones takes their place, and both checks must say so.
#[test]
fn an_unconditional_iopath_after_the_conditional_ones_overwrites_them() {
    let sample = Sample::read();
    let folder = empty_folder("opensta-sdf-unconditional");
    let first = write_run(&folder);
    let paths = sdf_paths(&first.sdf).unwrap();
    let last = paths.iter().filter(|path| path.instance == "aoi" && path.from == "A1_N" && path.to == "Y").last().unwrap();
    let stripped = last.cond.clone().unwrap();
    let doctored = strip_cond(&first.sdf, &stripped, "A1_N", "Y");
    let doctored_path = folder.join("unconditional.sdf");
    fs::write(&doctored_path, &doctored).unwrap();

    let problems = sdf_cond_problems(&sample.expected_conds(), &sdf_paths(&doctored).unwrap());
    assert_eq!(problems.len(), 2, "{problems:?}");
    assert!(problems[0].starts_with("IOPATH aoi A1_N -> Y has no COND"), "{problems:?}");
    assert!(problems[1].contains(&stripped), "{problems:?}");

    let (_, second) = read_run(&folder, &doctored_path);
    let problems = compare_runs(&first.arcs, &second);
    let stripped_side = &sample
        .conditionals
        .iter()
        .find(|group| group.key.cell == cell_of("aoi").unwrap() && group.key.related_pin == "A1_N" && group.sdf_cond == stripped)
        .unwrap()
        .side;
    let overwritten: BTreeSet<String> = first
        .arcs
        .keys()
        .filter(|name| name.instance == "aoi" && name.from == "A1_N")
        .filter(|name| sta_condition(&name.condition).unwrap() != *stripped_side)
        .map(ArcName::label)
        .collect();
    assert_eq!(overwritten.len(), 4);
    for label in &overwritten {
        assert!(
            problems.iter().any(|problem| problem.starts_with(label.as_str())),
            "{label} kept its delay:\n{}",
            problems.join("\n")
        );
    }
    assert!(
        problems.iter().all(|problem| overwritten.iter().any(|label| problem.starts_with(label.as_str()))),
        "{}",
        problems.join("\n")
    );
}


#[test]
fn strip_cond_leaves_its_iopath_in_place() {
    let entries = "    (COND B == 1'b0
     (IOPATH A Y (0.307883::0.307883) (0.129511::0.129511)))
    (COND B == 1'b1
     (IOPATH A Y (0.192078::0.192078) (0.196063::0.196063)))
   )
";
    let stripped = strip_cond(entries, "B == 1'b1", "A", "Y");
    assert!(stripped.contains("\n    (IOPATH A Y (0.192078::0.192078) (0.196063::0.196063))\n   )"), "{stripped}");
    assert!(stripped.starts_with("    (COND B == 1'b0\n"), "{stripped}");
}
