// OpenSTA's timing of one path case at one library, checked before it is used

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};

use super::case::{INPUT, OUTPUT, PathCase};
use super::netlist;
use super::sta::{self, ArcDelays, Edge, NetReport, ParasiticReport, PathReport, Section, Side, StaEdge};
use crate::liberty::parser::{self, Group};

const TIME_SCRIPT: &str = include_str!("../../tcl/time_paths.tcl");
const SDF_SCRIPT: &str = include_str!("../../tcl/read_path_sdf.tcl");

/// report_net and report_checks print pF to 6 decimals, and OpenSTA keeps
/// capacitances in 32-bit floats, so a load matches to 1 aF.
pub const CAPACITANCE_TOLERANCE_PF: f64 = 1e-6;

/// report_checks prints ns to 6 decimals and report_edges to 9, so a stage's
/// delay matches its group's to 1 fs.
pub const PRINTED_NS: f64 = 1e-6;

#[derive(Debug, Clone, PartialEq)]
pub struct StaStage {
    pub cell: String,
    pub from: String,
    pub to: String,
    pub output_rises: bool,
    /// Arrival at `to` less arrival at `from`. The wire into `from` is left out,
    /// which through the SPEF's ties comes to well under 1 fs.
    pub delay_ns: f64,
    /// at `from` and at `to`
    pub input_slew_ns: f64,
    pub output_slew_ns: f64,
    /// the wire and the next pin's capacitance for this edge, or the output load
    pub load_pf: f64,
    /// `when` of the timing group that OpenSTA used, none where the pin pair has one group
    pub when: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct StaPath {
    pub input_rises: bool,
    pub stages: Vec<StaStage>,
    /// arrival at out less arrival at in
    pub delay_ns: f64,
}

/// What the driver writes for OpenSTA, all in one folder
#[derive(Debug, Clone)]
pub struct PathFiles {
    pub folder: PathBuf,
    pub verilog: PathBuf,
    pub spef: PathBuf,
    pub sdc: PathBuf,
}

/// Writes the case's files under `folder`, times the case with the library
/// and returns the path for a rising and then a falling input.
pub fn time_path(case: &PathCase, library: &Path, folder: &Path) -> Result<Vec<StaPath>> {
    let files = write_files(case, folder)?;
    time_files(case, library, &files)
}

pub fn write_files(case: &PathCase, folder: &Path) -> Result<PathFiles> {
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;
    let files = PathFiles {
        folder: folder.to_path_buf(),
        verilog: folder.join(format!("{}.v", case.name)),
        spef: folder.join(format!("{}.spef", case.name)),
        sdc: folder.join(format!("{}.sdc", case.name)),
    };
    for (path, text) in [(&files.verilog, netlist::verilog(case)?), (&files.spef, netlist::spef(case)?), (&files.sdc, netlist::sdc(case)?)]
    {
        fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
    }
    Ok(files)
}

/// Times files that write_files wrote for this case
pub fn time_files(case: &PathCase, library_path: &Path, files: &PathFiles) -> Result<Vec<StaPath>> {
    let library = parser::read(library_path)?;
    let corner =
        library.simple("default_operating_conditions").or(library.args.first().map(String::as_str)).unwrap_or("unnamed").to_string();
    let scene = Scene { case, stages: stage_libraries(case, &library, &corner)? };

    // Scripts and old results
    let folder = &files.folder;
    let sdf = folder.join(format!("{}.sdf", case.name));
    let time_script = folder.join("time_paths.tcl");
    let sdf_script = folder.join("read_path_sdf.tcl");
    for (path, text) in [(&time_script, TIME_SCRIPT), (&sdf_script, SDF_SCRIPT)] {
        fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))?;
    }
    if sdf.exists() {
        fs::remove_file(&sdf).with_context(|| format!("cannot remove {}", sdf.display()))?;
    }

    // First run
    let common = [
        ("library", sta::tcl_word(library_path)?),
        ("design", case.name.clone()),
        ("verilog", sta::tcl_word(&files.verilog)?),
        ("sdf", sta::tcl_word(&sdf)?),
    ];
    let mut settings = common.to_vec();
    settings.push(("spef", sta::tcl_word(&files.spef)?));
    settings.push(("sdc", sta::tcl_word(&files.sdc)?));
    let nets: Vec<String> = case.nets().into_iter().skip(1).map(|net| net.name).collect();
    settings.push(("nets", format!("{{{}}}", nets.join(" "))));
    settings.push(("stages", scene.stage_list()));
    let text = sta::run_sta(folder, "first_run", &settings, &time_script)?;
    let first = FirstRun::read(&text).with_context(|| format!("{} at {corner}, first OpenSTA run", case.name))?;

    let paths = scene.check_first(&first).with_context(|| format!("{} at {corner}", case.name))?;

    // SDF and the second run
    let sdf_text = fs::read_to_string(&sdf).with_context(|| format!("OpenSTA wrote no SDF {}", sdf.display()))?;
    scene.check_sdf(&sdf_text).with_context(|| format!("{} at {corner}, {}", case.name, sdf.display()))?;
    let text = sta::run_sta(folder, "second_run", &common, &sdf_script)?;
    check_round_trip(&first.arcs, &text).with_context(|| format!("{} at {corner}, SDF read back", case.name))?;
    Ok(paths)
}

// Library side

/// One timing group between a stage's pins
#[derive(Debug)]
struct LibraryGroup {
    when: Option<String>,
    sdf_cond: Option<String>,
    side: Side,
}

/// Capacitance of what a stage drives besides its wire, in pF
#[derive(Debug)]
struct Load {
    rise: f64,
    fall: f64,
    capacitance: f64,
}

impl Load {
    fn for_edge(&self, rises: bool) -> f64 {
        if rises { self.rise } else { self.fall }
    }
}

#[derive(Debug)]
struct StageLibrary {
    groups: Vec<LibraryGroup>,
    /// the group of the stage's side state
    chosen: usize,
    /// outputs of the cell other than the stage's, left open
    open_outputs: Vec<String>,
    load: Load,
}

fn cell<'a>(case: &PathCase, library: &'a Group, corner: &str, name: &str) -> Result<&'a Group> {
    library.find("cell", name).with_context(|| format!("{}: the library at {corner} has no cell {name}", case.name))
}

fn pin<'a>(cell: &'a Group, name: &str) -> Result<&'a Group> {
    cell.groups_of("pin")
        .find(|pin| pin.args.first().is_some_and(|first| first == name))
        .with_context(|| format!("{} has no pin {name}", cell.args.first().map_or("a cell", String::as_str)))
}

fn number(group: &Group, attribute: &str) -> Result<Option<f64>> {
    group.simple(attribute).map(|text| text.parse::<f64>().with_context(|| format!("{attribute} `{text}` is not a number"))).transpose()
}

/// OpenSTA takes rise_capacitance and fall_capacitance by the edge where the pin has them, and capacitance where it does not
fn pin_load(cell: &Group, name: &str) -> Result<Load> {
    let group = pin(cell, name)?;
    let capacitance = number(group, "capacitance")?.with_context(|| format!("pin {name} has no capacitance"))?;
    Ok(Load {
        rise: number(group, "rise_capacitance")?.unwrap_or(capacitance),
        fall: number(group, "fall_capacitance")?.unwrap_or(capacitance),
        capacitance,
    })
}

fn stage_libraries(case: &PathCase, library: &Group, corner: &str) -> Result<Vec<StageLibrary>> {
    let mut stages = Vec::new();
    for (index, stage) in case.stages.iter().enumerate() {
        let place = format!("{} {} to {} at {corner}", stage.cell, stage.from, stage.to);
        let group = cell(case, library, corner, &stage.cell)?;
        let output = pin(group, &stage.to)?;

        let mut groups = Vec::new();
        for timing in output.groups_of("timing") {
            if timing.simple("related_pin") != Some(stage.from.as_str()) {
                continue;
            }
            let when = timing.simple("when").map(String::from);
            let side = match &when {
                Some(when) => sta::side_of(&sta::when_literals(when)?, when)?,
                None => Side::new(),
            };
            groups.push(LibraryGroup { when, sdf_cond: timing.simple("sdf_cond").map(String::from), side });
        }
        ensure!(!groups.is_empty(), "{place}: the library has no timing group");
        let chosen = match &stage.condition {
            Some(condition) => {
                let chosen = groups
                    .iter()
                    .position(|group| group.side == condition.levels())
                    .with_context(|| format!("{place}: the library has no timing group when {}", condition.when()))?;
                ensure!(
                    groups[chosen].sdf_cond.as_deref() == Some(condition.sdf_cond().as_str()),
                    "{place}: the group when {} has sdf_cond {:?}, not `{}`",
                    condition.when(),
                    groups[chosen].sdf_cond,
                    condition.sdf_cond()
                );
                chosen
            }
            None => {
                ensure!(
                    groups.len() == 1 && groups[0].when.is_none(),
                    "{place}: the stage needs the pin pair's one group, and the library has {} with when {:?}",
                    groups.len(),
                    groups.iter().map(|group| group.when.as_deref().unwrap_or("none")).collect::<Vec<_>>()
                );
                0
            }
        };

        let open_outputs = group
            .groups_of("pin")
            .filter(|pin| pin.simple("direction") == Some("output"))
            .filter_map(|pin| pin.args.first())
            .filter(|name| **name != stage.to)
            .cloned()
            .collect();
        let load = match case.stages.get(index + 1) {
            Some(next) => {
                pin_load(cell(case, library, corner, &next.cell)?, &next.from).with_context(|| format!("{} at {corner}", next.cell))?
            }
            None => Load { rise: case.output_load_pf, fall: case.output_load_pf, capacitance: case.output_load_pf },
        };
        stages.push(StageLibrary { groups, chosen, open_outputs, load });
    }
    Ok(stages)
}

// First run

struct FirstRun {
    parasitics: ParasiticReport,
    nets: BTreeMap<String, NetReport>,
    /// report_edges by `instance/from instance/to`
    edges: BTreeMap<(String, String), Vec<StaEdge>>,
    arcs: ArcDelays,
    /// report_checks by launch edge, read once the stages are checked
    paths: BTreeMap<Edge, String>,
}

impl FirstRun {
    fn read(text: &str) -> Result<FirstRun> {
        let sections = sta::sections(text)?;
        let mut parasitics = None;
        let mut nets = BTreeMap::new();
        let mut edges = BTreeMap::new();
        let mut paths = BTreeMap::new();
        for section in &sections {
            let words: Vec<&str> = section.words.iter().map(String::as_str).collect();
            match words.as_slice() {
                ["parasitics"] => {
                    ensure!(parasitics.is_none(), "report_parasitic_annotation comes twice");
                    parasitics = Some(sta::parse_parasitics(&section.body)?);
                }
                ["net", name] => {
                    let report = sta::parse_net(&section.body)?;
                    ensure!(report.name == *name, "report_net of {name} names net {}", report.name);
                    ensure!(nets.insert(name.to_string(), report).is_none(), "net {name} is reported twice");
                }
                ["arcs", from, to] => {
                    let listed = sta::parse_edges(&section.body).with_context(|| format!("edges from {from} to {to}"))?;
                    edges.insert((from.to_string(), to.to_string()), listed);
                }
                ["path", launch] => {
                    let edge = match *launch {
                        "rise" => Edge::Rise,
                        "fall" => Edge::Fall,
                        other => bail!("`path {other}` names no edge"),
                    };
                    ensure!(paths.insert(edge, section.body.clone()).is_none(), "the path for a {launch} at {INPUT} is reported twice");
                }
                _ => bail!("the output holds a section `{}` that is not read", words.join(" ")),
            }
        }
        let parasitics = parasitics.context("the output holds no report_parasitic_annotation")?;
        let arcs = sta::cell_arcs(&sections)?;
        Ok(FirstRun { parasitics, nets, edges, arcs, paths })
    }
}

fn edge(rises: bool) -> Edge {
    if rises { Edge::Rise } else { Edge::Fall }
}

struct Scene<'a> {
    case: &'a PathCase,
    stages: Vec<StageLibrary>,
}

impl Scene<'_> {
    /// Tcl list of {instance from to edge_when_in_rises edge_when_in_falls}
    fn stage_list(&self) -> String {
        let (rising, falling) = (self.case.output_edges(true), self.case.output_edges(false));
        let entries: Vec<String> = self
            .case
            .stages
            .iter()
            .enumerate()
            .map(|(index, stage)| {
                format!(
                    "{{{} {} {} {} {}}}",
                    self.case.instance(index),
                    stage.from,
                    stage.to,
                    edge(rising[index]).word(),
                    edge(falling[index]).word()
                )
            })
            .collect();
        format!("{{{}}}", entries.join(" "))
    }

    fn label(&self, index: usize) -> String {
        let stage = &self.case.stages[index];
        format!("stage {} ({} {} {} to {})", index + 1, self.case.instance(index), stage.cell, stage.from, stage.to)
    }

    fn check_first(&self, first: &FirstRun) -> Result<Vec<StaPath>> {
        self.check_parasitics(&first.parasitics)?;
        self.check_nets(&first.nets)?;
        let enabled = self.check_groups(&first.edges)?;
        let mut paths = Vec::new();
        for (launch, input_rises) in [(Edge::Rise, true), (Edge::Fall, false)] {
            let place = format!("the path for a {} at {INPUT}", launch.word());
            let text = first.paths.get(&launch).with_context(|| format!("no report of {place}"))?;
            let report = sta::parse_path(text).with_context(|| place.clone())?;
            paths.push(self.read_path(&report, input_rises, &enabled).with_context(|| place.clone())?);
        }
        Ok(paths)
    }

    /// Only the input port, the side ports and the open outputs may lack parasitics
    fn check_parasitics(&self, report: &ParasiticReport) -> Result<()> {
        let case = self.case;
        let mut expected = BTreeSet::from([INPUT.to_string()]);
        for (index, stage) in case.stages.iter().enumerate() {
            expected.extend(stage.side.keys().map(|pin| case.side_port(index, pin)));
            expected.extend(self.stages[index].open_outputs.iter().map(|pin| format!("{}/{pin}", case.instance(index))));
        }
        let found: BTreeSet<String> = report.unannotated.iter().cloned().collect();
        let bare: Vec<&String> = found.difference(&expected).collect();
        ensure!(bare.is_empty(), "OpenSTA finds no parasitics for the nets driven by {bare:?}");
        ensure!(found == expected, "OpenSTA lists {found:?} without parasitics, not {expected:?}");
        ensure!(
            report.partial.is_empty(),
            "OpenSTA finds parasitics cut off from loads: {}",
            report.partial.iter().map(|(driver, loads)| format!("{driver} misses {}", loads.join(", "))).collect::<Vec<_>>().join("; ")
        );
        Ok(())
    }

    /// Each net's total is its wire and the capacitance it feeds, between the two edges
    fn check_nets(&self, nets: &BTreeMap<String, NetReport>) -> Result<()> {
        let case = self.case;
        ensure!(nets.len() == case.stages.len(), "{} nets reported for {} stages", nets.len(), case.stages.len());
        for (index, stage) in case.stages.iter().enumerate() {
            let name = case.net_name(index);
            let report = nets.get(&name).with_context(|| format!("net {name} is not reported"))?;
            let load = &self.stages[index].load;
            let driver = format!("{}/{}", case.instance(index), stage.to);
            let fed = match case.stages.get(index + 1) {
                Some(next) => format!("{}/{}", case.instance(index + 1), next.from),
                None => OUTPUT.to_string(),
            };
            let names = |pins: &[sta::NetPin]| pins.iter().map(|pin| pin.name.clone()).collect::<Vec<_>>();
            ensure!(names(&report.drivers) == [driver.clone()], "net {name} is driven by {:?}, not {driver}", names(&report.drivers));
            ensure!(names(&report.loads) == [fed.clone()], "net {name} loads {:?}, not {fed}", names(&report.loads));

            let near = |found: f64, expected: f64| (found - expected).abs() <= CAPACITANCE_TOLERANCE_PF;
            ensure!(
                near(report.wire.min, stage.wire_pf) && near(report.wire.max, stage.wire_pf),
                "net {name}: OpenSTA finds {}-{} pF of wire, the case gives {} pF",
                report.wire.min,
                report.wire.max,
                stage.wire_pf
            );
            // The low end takes the pin's lesser edge capacitance, the high end its capacitance attribute
            let (low, high) = (stage.wire_pf + load.rise.min(load.fall), stage.wire_pf + load.capacitance);
            ensure!(
                near(report.total.min, low) && near(report.total.max, high),
                "net {name}: OpenSTA totals {}-{} pF, the wire and {fed} come to {low}-{high} pF",
                report.total.min,
                report.total.max
            );
        }
        Ok(())
    }

    /// The one enabled group of each stage is the stage's own. Returns its edges.
    fn check_groups<'b>(&self, edges: &'b BTreeMap<(String, String), Vec<StaEdge>>) -> Result<Vec<&'b StaEdge>> {
        let case = self.case;
        let mut enabled = Vec::new();
        for (index, stage) in case.stages.iter().enumerate() {
            let label = self.label(index);
            let key = (format!("{}/{}", case.instance(index), stage.from), format!("{}/{}", case.instance(index), stage.to));
            let listed = edges.get(&key).with_context(|| format!("{label}: report_edges lists no arc"))?;
            let library = &self.stages[index];
            ensure!(
                listed.len() == library.groups.len(),
                "{label}: OpenSTA has {} groups, the library {}",
                listed.len(),
                library.groups.len()
            );

            let mut live = Vec::new();
            for edge in listed {
                let side = match &edge.condition {
                    Some(condition) => sta::sta_condition(condition)?,
                    None => Side::new(),
                };
                let group =
                    library.groups.iter().position(|group| group.side == side).with_context(|| {
                        format!("{label}: OpenSTA has a group with condition {:?} that the library lacks", edge.condition)
                    })?;
                if edge.disabled.is_none() {
                    live.push((group, edge));
                }
            }
            let whens: Vec<&str> = live.iter().map(|(group, _)| library.groups[*group].when.as_deref().unwrap_or("none")).collect();
            let own = library.groups[library.chosen].when.as_deref().unwrap_or("none");
            match live.as_slice() {
                [(group, edge)] if *group == library.chosen => enabled.push(*edge),
                _ => bail!("{label}: OpenSTA keeps the groups when {whens:?} enabled, not the stage's own group when {own}"),
            }
        }
        Ok(enabled)
    }

    fn read_path(&self, report: &PathReport, input_rises: bool, enabled: &[&StaEdge]) -> Result<StaPath> {
        let case = self.case;
        ensure!(report.path_type == "max", "a path of type {}", report.path_type);
        ensure!(report.startpoint.starts_with(&format!("{INPUT} (")), "the path starts at {}", report.startpoint);
        ensure!(report.endpoint.starts_with(&format!("{OUTPUT} (")), "the path ends at {}", report.endpoint);
        let rows = report.data_path();
        let find = |text: &str| -> Result<usize> {
            let mut found = rows.iter().enumerate().filter(|(_, row)| row.text == text).map(|(at, _)| at);
            match (found.next(), found.next()) {
                (Some(at), None) => Ok(at),
                (None, _) => bail!("the path holds no row {text}"),
                _ => bail!("the path holds {text} twice"),
            }
        };
        let arrival = |at: usize, rises: bool| -> Result<f64> {
            let row = &rows[at];
            ensure!(row.edge == Some(edge(rises)), "{} does not {} on the path", row.text, edge(rises).word());
            row.time.with_context(|| format!("{} has no arrival time", row.text))
        };

        let start = find(&format!("{INPUT} ({INPUT})"))?;
        let start_time = arrival(start, input_rises)?;
        let output_edges = case.output_edges(input_rises);
        let mut stages = Vec::new();
        let mut rising = input_rises;
        for (index, stage) in case.stages.iter().enumerate() {
            let label = self.label(index);
            let instance = case.instance(index);
            let input = find(&format!("{instance}/{} ({})", stage.from, stage.cell))?;
            let output = find(&format!("{instance}/{} ({})", stage.to, stage.cell))?;
            ensure!(output == input + 1, "{label}: the path does not go from {} to {}", stage.from, stage.to);
            let output_rises = output_edges[index];
            let delay_ns = arrival(output, output_rises)? - arrival(input, rising)?;
            let (input_row, output_row) = (&rows[input], &rows[output]);

            // the path's delay is the enabled group's
            let (from_edge, to_edge) = (edge(rising), edge(output_rises));
            let arc = enabled[index]
                .arcs
                .iter()
                .find(|arc| arc.from_edge == from_edge && arc.to_edge == to_edge)
                .with_context(|| format!("{label}: the enabled group has no arc from {} to {}", from_edge.word(), to_edge.word()))?;
            let printed = output_row.delay.with_context(|| format!("{label}: no delay on the path"))?;
            ensure!(
                (printed - arc.late).abs() <= PRINTED_NS,
                "{label}: the path takes {printed} ns, the enabled group gives {} ns",
                arc.late
            );

            let load_pf = output_row.cap.with_context(|| format!("{label}: no load on the path"))?;
            let expected = stage.wire_pf + self.stages[index].load.for_edge(output_rises);
            ensure!(
                (load_pf - expected).abs() <= CAPACITANCE_TOLERANCE_PF,
                "{label}: the path loads {} with {load_pf} pF, the wire and the next pin's {} capacitance come to {expected} pF",
                stage.to,
                edge(output_rises).word()
            );
            stages.push(StaStage {
                cell: stage.cell.clone(),
                from: stage.from.clone(),
                to: stage.to.clone(),
                output_rises,
                delay_ns,
                input_slew_ns: input_row.slew.with_context(|| format!("{label}: no slew at {}", stage.from))?,
                output_slew_ns: output_row.slew.with_context(|| format!("{label}: no slew at {}", stage.to))?,
                load_pf,
                when: self.stages[index].groups[self.stages[index].chosen].when.clone(),
            });
            rising = output_rises;
        }
        let end = find(&format!("{OUTPUT} ({OUTPUT})"))?;
        let delay_ns = arrival(end, rising)? - start_time;
        Ok(StaPath { input_rises, stages, delay_ns })
    }

    /// Every conditional group of a stage's pin pair has its COND, and no
    /// IOPATH without COND stands beside them to overwrite them on read_sdf.
    fn check_sdf(&self, text: &str) -> Result<()> {
        let case = self.case;
        let paths = sta::sdf_paths(text)?;
        for (index, stage) in case.stages.iter().enumerate() {
            let label = self.label(index);
            let instance = case.instance(index);
            let entries: Vec<&sta::SdfPath> =
                paths.iter().filter(|path| path.instance == instance && path.from == stage.from && path.to == stage.to).collect();
            let mut written: Vec<Option<&str>> = entries.iter().map(|path| path.cond.as_deref()).collect();
            let mut expected: Vec<Option<&str>> = self.stages[index].groups.iter().map(|group| group.sdf_cond.as_deref()).collect();
            written.sort_unstable();
            expected.sort_unstable();
            if self.stages[index].groups.iter().any(|group| group.when.is_some()) {
                ensure!(
                    !written.contains(&None),
                    "{label}: an IOPATH without COND, which read_sdf would give to every group between the pins"
                );
            }
            ensure!(written == expected, "{label}: the SDF holds the IOPATHs {written:?}, the library's groups {expected:?}");
        }
        Ok(())
    }
}

/// The second run must find every cell arc in the SDF, each with the delay of the first run
fn check_round_trip(first: &ArcDelays, text: &str) -> Result<()> {
    let sections: Vec<Section> = sta::sections(text)?;
    let mut annotation = None;
    for section in &sections {
        match section.words.first().map(String::as_str) {
            Some("annotated") if section.words.len() == 1 && annotation.is_none() => {
                annotation = Some(sta::parse_annotation(&section.body)?);
            }
            Some("arcs") => {}
            _ => bail!("the output holds a section `{}` that is not read", section.words.join(" ")),
        }
    }
    let annotation = annotation.context("the output holds no report_annotated_delay")?;
    ensure!(
        annotation.unannotated == 0 && annotation.annotated == annotation.total,
        "read_sdf annotates {} of {} cell arcs, missing {:?}",
        annotation.annotated,
        annotation.total,
        annotation.unannotated_arcs
    );
    let second = sta::cell_arcs(&sections)?;
    let problems = sta::compare_runs(first, &second);
    ensure!(problems.is_empty(), "{}", problems.join("\n"));
    Ok(())
}
