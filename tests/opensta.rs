// OpenSTA on the committed sample: case analysis over the conditional timing groups and an SDF round trip

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail, ensure};
use pufade::liberty::model::Table;
use pufade::liberty::parser::{self, Group};
use pufade::liberty::tables::{ArcKey, bilinear, timing_tables};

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

// Half a unit of the SDF's sixth decimal, plus the 32-bit float that OpenSTA
// keeps each delay in and the ninth decimal that report_edges prints
fn round_trip_tolerance(delay_ns: f64) -> f64 {
    0.5e-6 + delay_ns.abs() * f64::from(f32::EPSILON) + 1e-9
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn cases() -> PathBuf {
    root().join("tests/cases/sta")
}

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn cell_of(instance: &str) -> Result<&'static str> {
    INSTANCES
        .iter()
        .find(|(name, _)| *name == instance)
        .map(|(_, cell)| *cell)
        .with_context(|| format!("no instance {instance} in cells.v"))
}

// Library side

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
enum Edge {
    Rise,
    Fall,
}

impl Edge {
    fn parse(token: &str) -> Option<Edge> {
        match token {
            "^" => Some(Edge::Rise),
            "v" => Some(Edge::Fall),
            _ => None,
        }
    }

    fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    fn delay_kind(self) -> &'static str {
        match self {
            Edge::Rise => "cell_rise",
            Edge::Fall => "cell_fall",
        }
    }

    fn transition_kind(self) -> &'static str {
        match self {
            Edge::Rise => "rise_transition",
            Edge::Fall => "fall_transition",
        }
    }
}

type Side = BTreeMap<String, bool>;

/// Literals of a Liberty `when` in their order, such as `!A2_N&B1`
fn when_literals(when: &str) -> Result<Vec<(String, bool)>> {
    let mut literals = Vec::new();
    for literal in when.split('&') {
        let (name, value) = match literal.strip_prefix('!') {
            Some(name) => (name, false),
            None => (literal, true),
        };
        ensure!(
            !name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'),
            "`{when}` is not a conjunction of pins"
        );
        literals.push((name.to_string(), value));
    }
    Ok(literals)
}

fn side_of(literals: &[(String, bool)], text: &str) -> Result<Side> {
    let mut side = Side::new();
    for (name, value) in literals {
        ensure!(side.insert(name.clone(), *value).is_none(), "`{text}` names {name} twice");
    }
    Ok(side)
}

/// OpenSTA prints a condition as `(!A2_N*B1)*!B2`
fn sta_condition(condition: &str) -> Result<Side> {
    let flat: String = condition.chars().filter(|c| !matches!(c, '(' | ')')).collect();
    let literals = when_literals(&flat.replace('*', "&")).with_context(|| format!("condition `{condition}`"))?;
    side_of(&literals, condition)
}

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

struct Section {
    words: Vec<String>,
    body: String,
}

/// Each `puts "pufade ..."` of the scripts opens a section, which holds the report after it
fn sections(text: &str) -> Result<Vec<Section>> {
    let mut sections: Vec<Section> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        if let Some(marker) = line.strip_prefix("pufade ") {
            let words = marker.split_whitespace().map(String::from).collect();
            sections.push(Section { words, body: String::new() });
            continue;
        }
        match sections.last_mut() {
            Some(section) => {
                section.body.push_str(line);
                section.body.push('\n');
            }
            None if line.trim().is_empty() => {}
            None => bail!("output line {}, `{line}`, comes before any report", index + 1),
        }
    }
    Ok(sections)
}

fn tcl_word(path: &Path) -> String {
    let text = path.display().to_string();
    assert!(!text.contains(['{', '}', '\\']), "{text} cannot be braced for Tcl");
    format!("{{{text}}}")
}

/// Sets the script's variables, sources it and returns what sta printed, which
/// must hold no line with Warning or Error.
fn run_sta(folder: &Path, name: &str, settings: &[(&str, String)], script: &str) -> String {
    let mut text = String::new();
    for (variable, value) in settings {
        text.push_str(&format!("set {variable} {value}\n"));
    }
    text.push_str(&format!("source {}\n", tcl_word(&cases().join(script))));
    let path = folder.join(format!("{name}.tcl"));
    fs::write(&path, text).unwrap();

    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&path)
        .output()
        .unwrap_or_else(|error| panic!("cannot run sta, which must be on PATH: {error}"));
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "sta failed on {name}:\n{stdout}{stderr}");
    assert!(stderr.trim().is_empty(), "sta wrote to stderr on {name}:\n{stderr}");
    let flagged: Vec<&str> = stdout.lines().filter(|line| line.contains("Warning") || line.contains("Error")).collect();
    assert!(flagged.is_empty(), "sta on {name}:\n{}", flagged.join("\n"));
    stdout
}

fn library_setting() -> (&'static str, String) {
    ("library", tcl_word(&root().join(SAMPLE)))
}

// Reading OpenSTA's reports

struct Cursor<'a> {
    what: &'static str,
    lines: Vec<&'a str>,
    at: usize,
}

impl<'a> Cursor<'a> {
    fn new(what: &'static str, text: &'a str) -> Cursor<'a> {
        let mut lines: Vec<&str> = text.lines().collect();
        while lines.last().is_some_and(|line| line.trim().is_empty()) {
            lines.pop();
        }
        Cursor { what, lines, at: 0 }
    }

    fn done(&self) -> bool {
        self.at >= self.lines.len()
    }

    fn peek(&self) -> Option<&'a str> {
        self.lines.get(self.at).copied()
    }

    fn next(&mut self, expected: &str) -> Result<&'a str> {
        let line = self.peek().with_context(|| format!("{}: the text ends where {expected} should follow", self.what))?;
        self.at += 1;
        Ok(line)
    }

    /// An error at the line last taken
    fn refuse<T>(&self, expected: &str) -> Result<T> {
        bail!("{} line {}: expected {expected}, found `{}`", self.what, self.at, self.lines[self.at - 1])
    }

    fn number(&self, token: &str) -> Result<f64> {
        match token.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => self.refuse("a number")?,
        }
    }

    fn words(&mut self, expected: &str) -> Result<Vec<&'a str>> {
        Ok(self.next(expected)?.split_whitespace().collect())
    }

    fn blank(&mut self) -> Result<()> {
        if !self.next("a blank line")?.trim().is_empty() {
            return self.refuse("a blank line");
        }
        Ok(())
    }

    /// `Label: value`, one word
    fn field(&mut self, label: &str) -> Result<&'a str> {
        let line = self.next(label)?;
        match line.strip_prefix(label).and_then(|rest| rest.strip_prefix(' ')) {
            Some(value) if !value.is_empty() && !value.contains(char::is_whitespace) => Ok(value),
            _ => self.refuse(&format!("{label} and one word")),
        }
    }

    /// `name = number`
    fn assignment(&mut self, name: &str) -> Result<f64> {
        let line = self.next(name)?;
        match line.strip_prefix(name).and_then(|rest| rest.strip_prefix(" = ")) {
            Some(value) => self.number(value),
            None => self.refuse(&format!("{name} = NUMBER")),
        }
    }

    fn rule(&mut self, mark: char) -> Result<()> {
        let line = self.next("a rule")?;
        if line.is_empty() || !line.chars().all(|c| c == mark) {
            return self.refuse(&format!("a rule of {mark}"));
        }
        Ok(())
    }
}

/// One table lookup of report_dcalc
#[derive(Debug)]
struct Lookup {
    slew_ns: f64,
    load_pf: f64,
    slews: [f64; 2],
    loads: [f64; 2],
    corners: [[f64; 2]; 2],
    table_value: f64,
    result: f64,
}

#[derive(Debug)]
struct DcalcArc {
    from: String,
    from_edge: Edge,
    to: String,
    to_edge: Edge,
    delay: Lookup,
    transition: Lookup,
}

/// report_dcalc prints one of these for each timing group between the pins
#[derive(Debug)]
struct DcalcSet {
    library: String,
    cell: String,
    sense: String,
    arcs: Vec<DcalcArc>,
}

fn parse_dcalc(text: &str) -> Result<Vec<DcalcSet>> {
    let mut cursor = Cursor::new("report_dcalc", text);
    let mut sets = Vec::new();
    while !cursor.done() {
        let library = cursor.field("Library:")?.to_string();
        let cell = cursor.field("Cell:")?.to_string();
        let sense = cursor.field("Arc sense:")?.to_string();
        if cursor.field("Arc type:")? != "combinational" {
            return cursor.refuse("Arc type: combinational");
        }
        let mut arcs = Vec::new();
        loop {
            arcs.push(dcalc_arc(&mut cursor)?);
            if cursor.peek().is_none_or(|line| line.starts_with("Library:")) {
                break;
            }
        }
        sets.push(DcalcSet { library, cell, sense, arcs });
    }
    ensure!(!sets.is_empty(), "report_dcalc printed no arc");
    Ok(sets)
}

fn dcalc_arc(cursor: &mut Cursor) -> Result<DcalcArc> {
    let header = cursor.words("FROM EDGE -> TO EDGE")?;
    let (from, from_edge, to, to_edge) = match header.as_slice() {
        [from, from_edge, "->", to, to_edge] => match (Edge::parse(from_edge), Edge::parse(to_edge)) {
            (Some(from_edge), Some(to_edge)) => (from.to_string(), from_edge, to.to_string(), to_edge),
            _ => return cursor.refuse("edges ^ or v"),
        },
        _ => return cursor.refuse("FROM EDGE -> TO EDGE"),
    };
    match cursor.words("P = V = T =")?.as_slice() {
        ["P", "=", process, "V", "=", voltage, "T", "=", temperature] => {
            for value in [process, voltage, temperature] {
                cursor.number(value)?;
            }
        }
        _ => return cursor.refuse("P = NUMBER V = NUMBER T = NUMBER"),
    }

    let mut delay = lookup(cursor)?;
    delay.table_value = cursor.assignment("Table value")?;
    if cursor.assignment("PVT scale factor")? != 1.0 {
        return cursor.refuse("a PVT scale factor of 1");
    }
    delay.result = cursor.assignment("Delay")?;
    cursor.blank()?;

    let mut transition = lookup(cursor)?;
    transition.table_value = cursor.assignment("Table value")?;
    if cursor.assignment("PVT scale factor")? != 1.0 {
        return cursor.refuse("a PVT scale factor of 1");
    }
    transition.result = cursor.assignment("Slew")?;
    cursor.assignment("Driver waveform slew")?;
    cursor.blank()?;
    cursor.rule('.')?;
    if !cursor.done() {
        cursor.blank()?;
    }
    Ok(DcalcArc { from, from_edge, to, to_edge, delay, transition })
}

/// The two by two corner of the table that report_dcalc prints around the point
fn lookup(cursor: &mut Cursor) -> Result<Lookup> {
    let slew_ns = match cursor.words("the slew")?.as_slice() {
        ["-------", "input_net_transition", "=", value] => cursor.number(value)?,
        _ => return cursor.refuse("------- input_net_transition = NUMBER"),
    };
    let load_pf = match cursor.words("the load")?.as_slice() {
        ["|", "total_output_net_capacitance", "=", value] => cursor.number(value)?,
        _ => return cursor.refuse("| total_output_net_capacitance = NUMBER"),
    };
    let loads = match cursor.words("the load points")?.as_slice() {
        ["|", first, second] => [cursor.number(first)?, cursor.number(second)?],
        _ => return cursor.refuse("| LOAD LOAD"),
    };
    match cursor.words("the rule under the loads")?.as_slice() {
        ["v", rule] if rule.chars().all(|c| c == '-') => {}
        _ => return cursor.refuse("v ----"),
    }
    let mut slews = [0.0; 2];
    let mut corners = [[0.0; 2]; 2];
    for row in 0..2 {
        match cursor.words("a row of the table")?.as_slice() {
            [slew, "|", first, second] => {
                slews[row] = cursor.number(slew)?;
                corners[row] = [cursor.number(first)?, cursor.number(second)?];
            }
            _ => return cursor.refuse("SLEW | VALUE VALUE"),
        }
    }
    Ok(Lookup { slew_ns, load_pf, slews, loads, corners, table_value: f64::NAN, result: f64::NAN })
}

#[derive(Debug, Clone)]
struct EdgeArc {
    from_edge: Edge,
    to_edge: Edge,
    early: f64,
    late: f64,
}

/// One timing group between the pins as report_edges prints it
#[derive(Debug)]
struct StaEdge {
    from: String,
    to: String,
    disabled: Option<String>,
    condition: Option<String>,
    arcs: Vec<EdgeArc>,
}

fn parse_edges(text: &str) -> Result<Vec<StaEdge>> {
    let mut cursor = Cursor::new("report_edges", text);
    let mut edges = Vec::new();
    while !cursor.done() {
        let (from, to) = match cursor.words("FROM -> TO combinational")?.as_slice() {
            [from, "->", to, "combinational"] => (from.to_string(), to.to_string()),
            _ => return cursor.refuse("FROM -> TO combinational"),
        };
        let mut edge = StaEdge { from, to, disabled: None, condition: None, arcs: Vec::new() };
        if let Some(reason) = cursor.peek().and_then(|line| line.strip_prefix("  Disabled by ")) {
            cursor.at += 1;
            edge.disabled = Some(reason.to_string());
        }
        if let Some(condition) = cursor.peek().and_then(|line| line.strip_prefix("  Condition: ")) {
            cursor.at += 1;
            edge.condition = Some(condition.to_string());
        }
        while cursor.peek().is_some_and(|line| line.starts_with("  ^ ") || line.starts_with("  v ")) {
            let words = cursor.words("an arc")?;
            // The last word marks an arc that the sense under case analysis rules out
            let (from_edge, to_edge, delays) = match words.as_slice() {
                [from_edge, "->", to_edge, delays] | [from_edge, "->", to_edge, delays, "disabled"] => {
                    (Edge::parse(from_edge), Edge::parse(to_edge), *delays)
                }
                _ => return cursor.refuse("EDGE -> EDGE EARLY:LATE"),
            };
            let (Some(from_edge), Some(to_edge), Some((early, late))) = (from_edge, to_edge, delays.split_once(':')) else {
                return cursor.refuse("EDGE -> EDGE EARLY:LATE");
            };
            let (early, late) = (cursor.number(early)?, cursor.number(late)?);
            edge.arcs.push(EdgeArc { from_edge, to_edge, early, late });
        }
        if edge.arcs.is_empty() {
            cursor.next("an arc")?;
            return cursor.refuse("an arc such as `  ^ -> v 0.1:0.1`");
        }
        edges.push(edge);
    }
    Ok(edges)
}

#[derive(Debug)]
struct PathRow {
    numbers: Vec<f64>,
    edge: Option<Edge>,
    text: String,
}

/// report_checks in its full format
#[derive(Debug)]
struct PathReport {
    startpoint: String,
    endpoint: String,
    path_type: String,
    rows: Vec<PathRow>,
}

fn parse_path(text: &str) -> Result<PathReport> {
    let mut cursor = Cursor::new("report_checks", text);
    let mut heading = |label: &str| -> Result<String> {
        let line = cursor.next(label)?;
        match line.strip_prefix(label).and_then(|rest| rest.strip_prefix(' ')) {
            Some(value) if !value.is_empty() => Ok(value.to_string()),
            _ => cursor.refuse(&format!("{label} VALUE")),
        }
    };
    let startpoint = heading("Startpoint:")?;
    let endpoint = heading("Endpoint:")?;
    heading("Path Group:")?;
    let path_type = heading("Path Type:")?;
    cursor.blank()?;
    if cursor.words("the column heads")? != ["Delay", "Time", "Description"] {
        return cursor.refuse("Delay Time Description");
    }

    let mut rows = Vec::new();
    while !cursor.done() {
        let line = cursor.next("a row")?;
        if line.trim().is_empty() || line.chars().all(|c| c == '-') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let count = words.iter().take(2).take_while(|word| word.parse::<f64>().is_ok()).count();
        if count == 0 {
            return cursor.refuse("a row that starts with a number");
        }
        let numbers = words[..count].iter().map(|word| cursor.number(word)).collect::<Result<Vec<_>>>()?;
        let mut rest = &words[count..];
        let edge = rest.first().and_then(|word| Edge::parse(word));
        if edge.is_some() {
            rest = &rest[1..];
        }
        if rest.is_empty() {
            return cursor.refuse("a description after the numbers");
        }
        rows.push(PathRow { numbers, edge, text: rest.join(" ") });
    }
    ensure!(rows.iter().any(|row| row.text == "data arrival time"), "report_checks printed no data arrival time");
    Ok(PathReport { startpoint, endpoint, path_type, rows })
}

impl PathReport {
    /// The delay of the cell's arc on the data path, whose output pin has this edge
    fn cell_delay(&self, instance: &str, cell: &str, from: &str, to: &str, edge: Edge) -> Result<f64> {
        let arrival = self.rows.iter().position(|row| row.text == "data arrival time").unwrap();
        let data_path = &self.rows[..arrival];
        let input = format!("{instance}/{from} ({cell})");
        let output = format!("{instance}/{to} ({cell})");
        let at = data_path
            .iter()
            .position(|row| row.text == output)
            .with_context(|| format!("the path from {} holds no row for {output}", self.startpoint))?;
        ensure!(at > 0 && data_path[at - 1].text == input, "the path to {} does not reach {output} from {input}", self.endpoint);
        let row = &data_path[at];
        ensure!(row.edge == Some(edge), "{output} does not {} on the path", edge.word());
        ensure!(row.numbers.len() == 2, "the row of {output} has {} numbers", row.numbers.len());
        Ok(row.numbers[0])
    }
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
struct SdfCond {
    instance: String,
    from: String,
    to: String,
    cond: String,
}

/// report_annotated_delay -cell -report_annotated -report_unannotated
#[derive(Debug)]
struct Annotation {
    total: usize,
    annotated: usize,
    unannotated: usize,
    annotated_arcs: Vec<SdfCond>,
    unannotated_arcs: Vec<SdfCond>,
}

fn parse_annotation(text: &str) -> Result<Annotation> {
    let mut cursor = Cursor::new("report_annotated_delay", text);
    if cursor.words("the column heads")? != ["Not"] {
        return cursor.refuse("Not");
    }
    if cursor.words("the column heads")? != ["Delay", "type", "Total", "Annotated", "Annotated"] {
        return cursor.refuse("Delay type Total Annotated Annotated");
    }
    cursor.rule('-')?;
    let counts = |cursor: &Cursor, words: &[&str]| -> Result<[usize; 3]> {
        let mut counts = [0; 3];
        for (count, word) in counts.iter_mut().zip(words) {
            *count = match word.parse() {
                Ok(value) => value,
                Err(_) => cursor.refuse("a count")?,
            };
        }
        Ok(counts)
    };
    let [total, annotated, unannotated] = match cursor.words("the cell arcs")?.as_slice() {
        ["cell", "arcs", a, b, c] => counts(&cursor, &[*a, *b, *c])?,
        _ => return cursor.refuse("cell arcs TOTAL ANNOTATED NOT"),
    };
    cursor.rule('-')?;
    let sums = match cursor.words("the sums")?.as_slice() {
        [a, b, c] => counts(&cursor, &[*a, *b, *c])?,
        _ => return cursor.refuse("TOTAL ANNOTATED NOT"),
    };
    ensure!(sums == [total, annotated, unannotated], "the sums {sums:?} are not the cell arcs' counts");
    cursor.blank()?;

    let mut listing = |heading: &str| -> Result<Vec<SdfCond>> {
        if cursor.next(heading)? != heading {
            return cursor.refuse(heading);
        }
        let mut arcs = Vec::new();
        while cursor.peek().is_some_and(|line| !line.trim().is_empty()) {
            let words = cursor.words("an arc")?;
            let (from, to, cond) = match words.as_slice() {
                ["delay", from, "->", to, cond @ ..] => (from, to, cond.join(" ")),
                _ => return cursor.refuse("delay FROM -> TO CONDITION"),
            };
            let (Some((instance, from)), Some((to_instance, to))) = (from.split_once('/'), to.split_once('/')) else {
                return cursor.refuse("pins as INSTANCE/PIN");
            };
            if instance != to_instance {
                return cursor.refuse("an arc within one instance");
            }
            arcs.push(SdfCond { instance: instance.into(), from: from.into(), to: to.into(), cond });
        }
        if !cursor.done() {
            cursor.blank()?;
        }
        Ok(arcs)
    };
    let annotated_arcs = listing("Annotated Arcs")?;
    let unannotated_arcs = listing("Unannotated Arcs")?;
    ensure!(cursor.done(), "report_annotated_delay goes on after its listings");
    Ok(Annotation { total, annotated, unannotated, annotated_arcs, unannotated_arcs })
}

// SDF

#[derive(Debug)]
enum Sexp {
    Atom(String),
    List(Vec<Sexp>),
}

fn read_sexp(text: &str) -> Result<Sexp> {
    let mut stack: Vec<Vec<Sexp>> = vec![Vec::new()];
    let mut line = 1;
    let mut chars = text.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            '\n' => line += 1,
            c if c.is_whitespace() => {}
            '(' => stack.push(Vec::new()),
            ')' => {
                ensure!(stack.len() > 1, "SDF line {line}: `)` closes no list");
                let list = stack.pop().unwrap();
                stack.last_mut().unwrap().push(Sexp::List(list));
            }
            '"' => {
                let mut word = String::new();
                loop {
                    match chars.next() {
                        Some('"') => break,
                        Some('\n') | None => bail!("SDF line {line}: a string is left open"),
                        Some(c) => word.push(c),
                    }
                }
                stack.last_mut().unwrap().push(Sexp::Atom(word));
            }
            c => {
                let mut word = String::from(c);
                while let Some(&next) = chars.peek() {
                    if next.is_whitespace() || matches!(next, '(' | ')' | '"') {
                        break;
                    }
                    word.push(next);
                    chars.next();
                }
                stack.last_mut().unwrap().push(Sexp::Atom(word));
            }
        }
    }
    ensure!(stack.len() == 1, "SDF: {} list(s) left open at the end", stack.len() - 1);
    let mut top = stack.pop().unwrap();
    ensure!(top.len() == 1, "SDF: expected one DELAYFILE, found {} items", top.len());
    Ok(top.pop().unwrap())
}

impl Sexp {
    fn atom(&self) -> Option<&str> {
        match self {
            Sexp::Atom(word) => Some(word),
            Sexp::List(_) => None,
        }
    }

    /// The items after the head of a list whose head is this word
    fn items(&self, head: &str) -> Option<&[Sexp]> {
        match self {
            Sexp::List(items) if items.first().and_then(Sexp::atom) == Some(head) => Some(&items[1..]),
            _ => None,
        }
    }

    fn head(&self) -> &str {
        match self {
            Sexp::List(items) => items.first().and_then(Sexp::atom).unwrap_or(""),
            Sexp::Atom(_) => "",
        }
    }
}

#[derive(Debug)]
struct SdfPath {
    instance: String,
    from: String,
    to: String,
    cond: Option<String>,
    /// min and max of the output's rise, then of its fall
    rise: (f64, f64),
    fall: (f64, f64),
}

fn sdf_triple(item: &Sexp) -> Result<(f64, f64)> {
    let text = match item {
        Sexp::List(values) if values.len() == 1 => values[0].atom().unwrap_or(""),
        _ => "",
    };
    let parts: Vec<&str> = text.split(':').collect();
    let [min, _, max] = parts.as_slice() else {
        bail!("SDF: `{text}` is not a triple such as (0.1::0.1)");
    };
    let number = |word: &str| word.parse::<f64>().with_context(|| format!("SDF: `{text}` holds no number at each end"));
    Ok((number(*min)?, number(*max)?))
}

fn iopath(instance: &str, items: &[Sexp], cond: Option<String>) -> Result<SdfPath> {
    let [from, to, rise, fall] = items else {
        bail!("SDF: an IOPATH of {instance} is not FROM TO (RISE) (FALL)");
    };
    let (Some(from), Some(to)) = (from.atom(), to.atom()) else {
        bail!("SDF: an IOPATH of {instance} names no pins");
    };
    Ok(SdfPath {
        instance: instance.to_string(),
        from: from.to_string(),
        to: to.to_string(),
        cond,
        rise: sdf_triple(rise)?,
        fall: sdf_triple(fall)?,
    })
}

/// Every IOPATH of an SDF in ns, each with its COND if it has one
fn sdf_paths(text: &str) -> Result<Vec<SdfPath>> {
    let file = read_sexp(text)?;
    let items = file.items("DELAYFILE").context("SDF: the file is not a DELAYFILE")?;
    let mut paths = Vec::new();
    for item in items {
        match item.head() {
            "SDFVERSION" | "DESIGN" | "VENDOR" | "PROGRAM" | "DIVIDER" | "VOLTAGE" | "PROCESS" | "TEMPERATURE" => {}
            "TIMESCALE" => {
                let scale = item.items("TIMESCALE").and_then(|rest| rest.first()).and_then(Sexp::atom);
                ensure!(scale == Some("1ns"), "SDF: the timescale is {scale:?}, not 1ns");
            }
            "CELL" => paths.extend(sdf_cell(item.items("CELL").unwrap())?),
            other => bail!("SDF: `{other}` is not read here"),
        }
    }
    Ok(paths)
}

fn sdf_cell(items: &[Sexp]) -> Result<Vec<SdfPath>> {
    let mut instance = None;
    let mut paths = Vec::new();
    for item in items {
        match item.head() {
            "CELLTYPE" => {}
            "INSTANCE" => {
                let name = item.items("INSTANCE").unwrap().first().and_then(Sexp::atom).unwrap_or("");
                instance = Some(name.to_string());
            }
            "DELAY" => {
                let instance = instance.as_deref().context("SDF: a DELAY comes before its INSTANCE")?;
                for delay in item.items("DELAY").unwrap() {
                    let entries = delay.items("ABSOLUTE").context("SDF: a DELAY holds more than ABSOLUTE")?;
                    for entry in entries {
                        match entry.head() {
                            "INTERCONNECT" => {}
                            "IOPATH" => paths.push(iopath(instance, entry.items("IOPATH").unwrap(), None)?),
                            "COND" => {
                                let rest = entry.items("COND").unwrap();
                                let Some((last, condition)) = rest.split_last() else {
                                    bail!("SDF: an empty COND in {instance}");
                                };
                                let words: Option<Vec<&str>> = condition.iter().map(Sexp::atom).collect();
                                let words =
                                    words.with_context(|| format!("SDF: a COND of {instance} is not one flat expression"))?;
                                let path =
                                    last.items("IOPATH").with_context(|| format!("SDF: a COND of {instance} holds no IOPATH"))?;
                                paths.push(iopath(instance, path, Some(words.join(" ")))?);
                            }
                            other => bail!("SDF: `{other}` in {instance} is not read here"),
                        }
                    }
                }
            }
            other => bail!("SDF: `{other}` in a CELL is not read here"),
        }
    }
    Ok(paths)
}

/// Names each COND that the SDF lacks or adds, and each IOPATH without one
fn sdf_cond_problems(expected: &BTreeSet<SdfCond>, paths: &[SdfPath]) -> Vec<String> {
    let mut problems = Vec::new();
    let mut found = BTreeSet::new();
    for path in paths {
        let Some(cond) = &path.cond else {
            problems.push(format!(
                "IOPATH {} {} -> {} has no COND, so read_sdf would give it to every arc between the pins",
                path.instance, path.from, path.to
            ));
            continue;
        };
        let key = SdfCond { instance: path.instance.clone(), from: path.from.clone(), to: path.to.clone(), cond: cond.clone() };
        if !found.insert(key) {
            problems.push(format!("COND {cond} of {} {} -> {} comes twice", path.instance, path.from, path.to));
        }
    }
    for missing in expected.difference(&found) {
        problems.push(format!("no COND {} for {} {} -> {}", missing.cond, missing.instance, missing.from, missing.to));
    }
    for extra in found.difference(expected) {
        problems.push(format!("COND {} for {} {} -> {} is not in the library", extra.cond, extra.instance, extra.from, extra.to));
    }
    problems
}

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

// Arcs of both runs

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
struct ArcName {
    instance: String,
    from: String,
    to: String,
    condition: String,
    from_edge: Edge,
    to_edge: Edge,
}

impl ArcName {
    fn label(&self) -> String {
        let mark = |edge: Edge| if edge == Edge::Rise { "^" } else { "v" };
        format!(
            "{} {} {} -> {} {} when {}",
            self.instance,
            self.from,
            mark(self.from_edge),
            self.to,
            mark(self.to_edge),
            self.condition
        )
    }
}

type ArcDelays = BTreeMap<ArcName, EdgeArc>;

/// The `arcs` sections of cell_arcs.tcl
fn cell_arcs(sections: &[Section]) -> Result<ArcDelays> {
    let mut arcs = ArcDelays::new();
    for section in sections.iter().filter(|section| section.words.first().map(String::as_str) == Some("arcs")) {
        let [_, from, to] = section.words.as_slice() else {
            bail!("the marker `arcs {}` names no two pins", section.words.join(" "));
        };
        let (Some((instance, from_pin)), Some((_, to_pin))) = (from.split_once('/'), to.split_once('/')) else {
            bail!("`{from}` and `{to}` are not INSTANCE/PIN");
        };
        for edge in parse_edges(&section.body).with_context(|| format!("edges from {from} to {to}"))? {
            ensure!(edge.from == from_pin && edge.to == to_pin, "an edge {} -> {} under {from} to {to}", edge.from, edge.to);
            let condition = edge.condition.clone().unwrap_or_default();
            for arc in edge.arcs {
                let name = ArcName {
                    instance: instance.to_string(),
                    from: from_pin.to_string(),
                    to: to_pin.to_string(),
                    condition: condition.clone(),
                    from_edge: arc.from_edge,
                    to_edge: arc.to_edge,
                };
                ensure!(!arcs.contains_key(&name), "{} is listed twice", name.label());
                arcs.insert(name, arc);
            }
        }
    }
    Ok(arcs)
}

/// Names each arc that one run lacks or that the two runs time apart
fn compare_runs(first: &ArcDelays, second: &ArcDelays) -> Vec<String> {
    let mut problems = Vec::new();
    for (name, before) in first {
        let Some(after) = second.get(name) else {
            problems.push(format!("{} is missing from the second run", name.label()));
            continue;
        };
        for (what, a, b) in [("early", before.early, after.early), ("late", before.late, after.late)] {
            if (a - b).abs() > round_trip_tolerance(a) {
                problems.push(format!("{} {what}: {a:.9} ns, then {b:.9} ns from the SDF", name.label()));
            }
        }
    }
    for name in second.keys().filter(|name| !first.contains_key(*name)) {
        problems.push(format!("{} is missing from the first run", name.label()));
    }
    problems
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
    let text = run_sta(&folder("opensta-case-analysis"), "case_analysis", &settings, "case_analysis.tcl");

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
    let folder = folder("opensta-libraries");
    for path in &libraries {
        let library = parser::read(path).unwrap();
        let name = library.args.first().unwrap().clone();
        let cells = library.groups_of("cell").count();
        let settings = [("library", tcl_word(path)), ("name", name.clone())];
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
        [library_setting(), ("slew", SDF_SLEW_NS.to_string()), ("load", SDF_LOAD_PF.to_string()), ("sdf", tcl_word(&sdf_path))];
    let text = run_sta(folder, "write_sdf", &settings, "write_sdf.tcl");
    let arcs = cell_arcs(&sections(&text).unwrap()).unwrap();
    let sdf = fs::read_to_string(&sdf_path).unwrap();
    FirstRun { sdf_path, sdf, arcs }
}

fn read_run(folder: &Path, sdf_path: &Path) -> (Annotation, ArcDelays) {
    let settings = [library_setting(), ("sdf", tcl_word(sdf_path))];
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

    let folder = folder("opensta-sdf-round-trip");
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
    let folder = folder("opensta-sdf-unconditional");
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

// Readers on short texts

// Printed by sta 3.1.0 for tests/cases/sta/cells.v at 0.1 ns and 0.012 pF
// (the first group of report_dcalc, and report_edges and report_checks under
// case analysis with B high)
const DCALC: &str = "Library: pufade_tt_025C_1v80
Cell: sky130_fd_sc_hd__xnor2_1
Arc sense: negative_unate
Arc type: combinational
A ^ -> Y v
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.012000
|        0.008990     0.018513
v      --------------------
0.057623 | 0.100664     0.152378
0.130157 | 0.121963     0.173988
Table value = 0.129511
PVT scale factor = 1.000000
Delay = 0.129511

------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.012000
|        0.008990     0.018513
v      --------------------
0.057623 | 0.086026     0.154317
0.130157 | 0.088469     0.154644
Table value = 0.108648
PVT scale factor = 1.000000
Slew = 0.108648
Driver waveform slew = 0.108648

.............................................

A v -> Y ^
P = 1.000000 V = 1.800000 T = 25.000000
------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.012000
|        0.008990     0.018513
v      --------------------
0.057623 | 0.245465     0.390751
0.130157 | 0.273639     0.419127
Table value = 0.307883
PVT scale factor = 1.000000
Delay = 0.307883

------- input_net_transition = 0.100000
|       total_output_net_capacitance = 0.012000
|        0.008990     0.018513
v      --------------------
0.057623 | 0.253354     0.451540
0.130157 | 0.253318     0.451551
Table value = 0.315983
PVT scale factor = 1.000000
Slew = 0.315983
Driver waveform slew = 0.315983

.............................................

";

const EDGES: &str = "A -> Y combinational
  Disabled by constant
  Condition: !B
  ^ -> v 0.129511:0.129511 disabled
  v -> ^ 0.307883:0.307883 disabled
A -> Y combinational
  Condition: B
  ^ -> ^ 0.192078:0.192078
  v -> v 0.196063:0.196063
";

const PATH: &str = "Startpoint: equal_a (input port clocked by virtual)
Endpoint: equal_y (output port clocked by virtual)
Path Group: virtual
Path Type: max

      Delay        Time   Description
-----------------------------------------------------------------
   0.000000    0.000000   clock virtual (rise edge)
   0.000000    0.000000   clock network delay (ideal)
   0.000000    0.000000 ^ input external delay
   0.000000    0.000000 ^ equal_a (in)
   0.000000    0.000000 ^ equal/A (sky130_fd_sc_hd__xnor2_1)
   0.192078    0.192078 ^ equal/Y (sky130_fd_sc_hd__xnor2_1)
   0.000000    0.192078 ^ equal_y (out)
               0.192078   data arrival time

  10.000000   10.000000   clock virtual (rise edge)
   0.000000   10.000000   clock network delay (ideal)
   0.000000   10.000000   clock reconvergence pessimism
   0.000000   10.000000   output external delay
              10.000000   data required time
-----------------------------------------------------------------
              10.000000   data required time
              -0.192078   data arrival time
-----------------------------------------------------------------
               9.807922   slack (MET)


";

// The equal instance alone, after read_sdf of the first COND of SDF below
const ANNOTATION: &str = "                                                          Not   
Delay type                        Total    Annotated   Annotated
----------------------------------------------------------------
cell arcs                             4           1           3
----------------------------------------------------------------
                                      4           1           3

Annotated Arcs
 delay              equal/A -> equal/Y B == 1'b0

Unannotated Arcs
 delay              equal/A -> equal/Y B == 1'b1
 delay              equal/B -> equal/Y A == 1'b0
 delay              equal/B -> equal/Y A == 1'b1
";

// The equal instance's entries of write_sdf at 0.1 ns and 0.012 pF, without those for pin B
const SDF: &str = "(DELAYFILE
 (SDFVERSION \"3.0\")
 (DESIGN \"cells\")
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE \"sky130_fd_sc_hd__xnor2_1\")
  (INSTANCE equal)
  (DELAY
   (ABSOLUTE
    (COND B == 1'b0
     (IOPATH A Y (0.307883::0.307883) (0.129511::0.129511)))
    (COND B == 1'b1
     (IOPATH A Y (0.192078::0.192078) (0.196063::0.196063)))
   )
  )
 )
)
";

#[test]
fn dcalc_reader_refuses_what_it_does_not_know() {
    let sets = parse_dcalc(DCALC).unwrap();
    assert_eq!(sets.len(), 1);
    assert_eq!(sets[0].arcs.len(), 2);
    let arc = &sets[0].arcs[0];
    assert_eq!((arc.from_edge, arc.to_edge), (Edge::Rise, Edge::Fall));
    assert_eq!((arc.delay.result, arc.transition.result), (0.129511, 0.108648));
    assert_eq!(arc.delay.corners[1], [0.121963, 0.173988]);
    assert_eq!(sets[0].arcs[1].delay.result, 0.307883);

    // read_sdf adds this line, which the case analysis never sees
    let annotated = DCALC.replace("Delay = 0.129511\n", "Delay = 0.129511\nAnnotated value = 0.129511\n");
    let error = format!("{:#}", parse_dcalc(&annotated).unwrap_err());
    assert!(error.contains("line 16") && error.contains("Annotated value"), "{error}");
    assert!(parse_dcalc(&DCALC.replace("Slew = 0.108648\n", "")).is_err());
    assert!(parse_dcalc(&DCALC.replace("PVT scale factor = 1.000000", "PVT scale factor = 1.100000")).is_err());
    assert!(parse_dcalc(&DCALC.replace("0.130157 | 0.121963     0.173988", "0.130157 | 0.121963")).is_err());
    assert!(parse_dcalc(&DCALC.replace("A v -> Y ^", "A v -> Y")).is_err());
    assert!(parse_dcalc(&DCALC[..DCALC.find("Table value").unwrap()]).is_err());
    assert!(parse_dcalc("").is_err());
}

#[test]
fn edge_reader_refuses_what_it_does_not_know() {
    let edges = parse_edges(EDGES).unwrap();
    assert_eq!(edges.len(), 2);
    assert_eq!(edges[0].disabled.as_deref(), Some("constant"));
    assert_eq!(edges[1].condition.as_deref(), Some("B"));
    assert_eq!(edges[1].arcs[1].late, 0.196063);
    assert_eq!(sta_condition("(!A2_N*B1)*!B2").unwrap(), side_of(&when_literals("!A2_N&B1&!B2").unwrap(), "").unwrap());
    assert!(sta_condition("A+B").is_err());

    assert!(parse_edges(&EDGES.replace("A -> Y combinational\n  Condition: B", "A => Y combinational\n  Condition: B")).is_err());
    assert!(parse_edges(&EDGES.replace("  ^ -> ^ 0.192078:0.192078\n", "  ^ -> ^ 0.192078\n")).is_err());
    assert!(
        parse_edges(&EDGES.replace("  Condition: B\n  ^ -> ^ 0.192078:0.192078", "  ^ -> ^ 0.192078:0.192078\n  Condition: B"))
            .is_err()
    );
    assert!(parse_edges(&EDGES.replace("0.129511:0.129511 disabled", "0.129511:0.129511 off")).is_err());
    assert!(parse_edges("A -> Y combinational\n  Condition: B\n").is_err());
}

#[test]
fn path_reader_refuses_what_it_does_not_know() {
    let path = parse_path(PATH).unwrap();
    let delay = path.cell_delay("equal", "sky130_fd_sc_hd__xnor2_1", "A", "Y", Edge::Rise).unwrap();
    assert_eq!(delay, 0.192078);
    assert!(path.cell_delay("equal", "sky130_fd_sc_hd__xnor2_1", "A", "Y", Edge::Fall).is_err());
    assert!(path.cell_delay("equal", "sky130_fd_sc_hd__xnor2_1", "B", "Y", Edge::Rise).is_err());

    assert!(parse_path("No paths found.\n").is_err());
    assert!(
        parse_path(&PATH.replace("   0.000000    0.000000   clock network delay (ideal)\n", "   clock network delay\n")).is_err()
    );
    assert!(
        parse_path(&PATH.replace("      Delay        Time   Description", "      Delay        Time   Slew   Description"))
            .is_err()
    );
}

#[test]
fn annotation_reader_refuses_what_it_does_not_know() {
    let annotation = parse_annotation(ANNOTATION).unwrap();
    assert_eq!((annotation.total, annotation.annotated, annotation.unannotated), (4, 1, 3));
    assert_eq!(annotation.annotated_arcs[0].cond, "B == 1'b0");
    assert_eq!(annotation.unannotated_arcs[2].from, "B");

    assert!(parse_annotation(&ANNOTATION.replace("cell arcs ", "net arcs  ")).is_err());
    assert!(
        parse_annotation(&ANNOTATION.replace(
            "                                      4           1           3",
            "                                      4           2           2"
        ))
        .is_err()
    );
    assert!(
        parse_annotation(
            &ANNOTATION.replace(" delay              equal/A -> equal/Y B == 1'b1", " delay              equal/A equal/Y")
        )
        .is_err()
    );
    assert!(parse_annotation(&ANNOTATION.replace("Unannotated Arcs\n", "")).is_err());
}

#[test]
fn sdf_reader_names_what_is_missing_or_unconditional() {
    let expected: BTreeSet<SdfCond> = ["B == 1'b0", "B == 1'b1", "A == 1'b0"]
        .iter()
        .map(|cond| SdfCond {
            instance: "equal".into(),
            from: if cond.starts_with('B') { "A" } else { "B" }.into(),
            to: "Y".into(),
            cond: cond.to_string(),
        })
        .collect();
    let paths = sdf_paths(SDF).unwrap();
    assert_eq!(paths[0].rise, (0.307883, 0.307883));
    assert_eq!(sdf_cond_problems(&expected, &paths), ["no COND A == 1'b0 for equal B -> Y"]);

    let unconditional = strip_cond(SDF, "B == 1'b1", "A", "Y");
    assert!(unconditional.contains("\n    (IOPATH A Y (0.192078::0.192078) (0.196063::0.196063))\n   )"), "{unconditional}");
    let problems = sdf_cond_problems(&expected, &sdf_paths(&unconditional).unwrap());
    assert_eq!(problems.len(), 3, "{problems:?}");
    assert!(problems[0].starts_with("IOPATH equal A -> Y has no COND"));

    assert!(sdf_paths(&SDF.replace("(0.307883::0.307883)", "(0.307883::0.307883")).is_err());
    assert!(sdf_paths(&SDF.replace("(TIMESCALE 1ns)", "(TIMESCALE 1ps)")).is_err());
    assert!(sdf_paths(&SDF.replace("(0.192078::0.192078)", "(0.192078)")).is_err());
    assert!(sdf_paths(&SDF.replace("(COND B == 1'b0", "(CONDELSE")).is_err());
}

#[test]
fn output_before_the_first_report_is_refused() {
    assert!(sections("pufade edges\nA -> Y combinational\n").is_ok());
    assert!(sections("\npufade edges\n").is_ok());
    let error = sections("Warning: something\npufade edges\n").err().unwrap().to_string();
    assert!(error.contains("line 1"), "{error}");
}
