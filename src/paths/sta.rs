// Running OpenSTA and reading what it prints

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, bail, ensure};

const STA: &str = "sta";

/// Half a unit of the SDF's sixth decimal, plus the 32-bit float that OpenSTA
/// keeps each delay in and the ninth decimal that report_edges prints
pub fn round_trip_tolerance(delay_ns: f64) -> f64 {
    0.5e-6 + delay_ns.abs() * f64::from(f32::EPSILON) + 1e-9
}

// Edges and conditions

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn parse(token: &str) -> Option<Edge> {
        match token {
            "^" => Some(Edge::Rise),
            "v" => Some(Edge::Fall),
            _ => None,
        }
    }

    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn delay_kind(self) -> &'static str {
        match self {
            Edge::Rise => "cell_rise",
            Edge::Fall => "cell_fall",
        }
    }

    pub fn transition_kind(self) -> &'static str {
        match self {
            Edge::Rise => "rise_transition",
            Edge::Fall => "fall_transition",
        }
    }
}

pub type Side = BTreeMap<String, bool>;

/// Literals of a Liberty `when` in their order, such as `!A2_N&B1`
pub fn when_literals(when: &str) -> Result<Vec<(String, bool)>> {
    let mut literals = Vec::new();
    for literal in when.split('&') {
        let (name, value) = match literal.strip_prefix('!') {
            Some(name) => (name, false),
            None => (literal, true),
        };
        ensure!(!name.is_empty() && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'), "`{when}` is not a conjunction of pins");
        literals.push((name.to_string(), value));
    }
    Ok(literals)
}

pub fn side_of(literals: &[(String, bool)], text: &str) -> Result<Side> {
    let mut side = Side::new();
    for (name, value) in literals {
        ensure!(side.insert(name.clone(), *value).is_none(), "`{text}` names {name} twice");
    }
    Ok(side)
}

/// OpenSTA prints a condition as `(!A2_N*B1)*!B2`
pub fn sta_condition(condition: &str) -> Result<Side> {
    let flat: String = condition.chars().filter(|c| !matches!(c, '(' | ')')).collect();
    let literals = when_literals(&flat.replace('*', "&")).with_context(|| format!("condition `{condition}`"))?;
    side_of(&literals, condition)
}

// Running OpenSTA

pub struct Section {
    pub words: Vec<String>,
    pub body: String,
}

/// Each `puts "pufade ..."` of the scripts opens a section, which holds the report after it
pub fn sections(text: &str) -> Result<Vec<Section>> {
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

/// A path braced as one Tcl word
pub fn tcl_word(path: &Path) -> Result<String> {
    let text = path.display().to_string();
    ensure!(!text.contains(['{', '}', '\\']), "{text} cannot be braced for Tcl");
    Ok(format!("{{{text}}}"))
}

/// Writes `name`.tcl, which sets the script's variables and sources it, runs
/// sta on it and returns what sta printed. A failed run, anything on stderr and
/// any line with Warning or Error is an error.
pub fn run_sta(folder: &Path, name: &str, settings: &[(&str, String)], script: &Path) -> Result<String> {
    let mut text = String::new();
    for (variable, value) in settings {
        text.push_str(&format!("set {variable} {value}\n"));
    }
    text.push_str(&format!("source {}\n", tcl_word(script)?));
    let path = folder.join(format!("{name}.tcl"));
    fs::write(&path, text).with_context(|| format!("cannot write {}", path.display()))?;

    let output = Command::new(STA)
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&path)
        .output()
        .with_context(|| format!("cannot run {STA}, which must be on PATH"))?;
    let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = folder.join(format!("{name}.log"));
    fs::write(&log, format!("{stdout}{stderr}")).with_context(|| format!("cannot write {}", log.display()))?;
    ensure!(output.status.success(), "sta failed on {}:\n{stdout}{stderr}", path.display());
    ensure!(stderr.trim().is_empty(), "sta wrote to stderr on {}:\n{stderr}", path.display());
    let flagged: Vec<&str> = stdout.lines().filter(|line| line.contains("Warning") || line.contains("Error")).collect();
    ensure!(flagged.is_empty(), "sta on {}:\n{}", path.display(), flagged.join("\n"));
    Ok(stdout)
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
pub struct Lookup {
    pub slew_ns: f64,
    pub load_pf: f64,
    pub slews: [f64; 2],
    pub loads: [f64; 2],
    pub corners: [[f64; 2]; 2],
    pub table_value: f64,
    pub result: f64,
}

#[derive(Debug)]
pub struct DcalcArc {
    pub from: String,
    pub from_edge: Edge,
    pub to: String,
    pub to_edge: Edge,
    pub delay: Lookup,
    pub transition: Lookup,
}

/// report_dcalc prints one of these for each timing group between the pins
#[derive(Debug)]
pub struct DcalcSet {
    pub library: String,
    pub cell: String,
    pub sense: String,
    pub arcs: Vec<DcalcArc>,
}

pub fn parse_dcalc(text: &str) -> Result<Vec<DcalcSet>> {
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
pub struct EdgeArc {
    pub from_edge: Edge,
    pub to_edge: Edge,
    pub early: f64,
    pub late: f64,
}

/// One timing group between the pins as report_edges prints it
#[derive(Debug)]
pub struct StaEdge {
    pub from: String,
    pub to: String,
    pub disabled: Option<String>,
    pub condition: Option<String>,
    pub arcs: Vec<EdgeArc>,
}

pub fn parse_edges(text: &str) -> Result<Vec<StaEdge>> {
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

/// One row of report_checks, with a value under each column that it fills
#[derive(Debug, Clone, Default)]
pub struct PathRow {
    pub cap: Option<f64>,
    pub slew: Option<f64>,
    pub delay: Option<f64>,
    pub time: Option<f64>,
    pub edge: Option<Edge>,
    pub text: String,
}

impl PathRow {
    fn cell(&mut self, column: &str) -> &mut Option<f64> {
        match column {
            "Cap" => &mut self.cap,
            "Slew" => &mut self.slew,
            "Delay" => &mut self.delay,
            _ => &mut self.time,
        }
    }
}

/// report_checks in its full format
#[derive(Debug)]
pub struct PathReport {
    pub startpoint: String,
    pub endpoint: String,
    pub path_type: String,
    pub rows: Vec<PathRow>,
}

/// The columns that -fields can add before Delay and Time, in the order printed
const PATH_COLUMNS: [&str; 4] = ["Cap", "Slew", "Delay", "Time"];

/// Words of a line with the column just past each one's last character
fn spans(line: &str) -> Vec<(usize, &str)> {
    let mut spans = Vec::new();
    let mut start = None;
    for (at, c) in line.char_indices().chain([(line.len(), ' ')]) {
        match (start, c.is_whitespace()) {
            (None, false) => start = Some(at),
            (Some(first), true) => {
                spans.push((at, &line[first..at]));
                start = None;
            }
            _ => {}
        }
    }
    spans
}

pub fn parse_path(text: &str) -> Result<PathReport> {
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

    // Numbers are right-aligned under their heads
    let heads = spans(cursor.next("the column heads")?);
    let names: Vec<&str> = heads.iter().map(|(_, name)| *name).collect();
    let known = names.split_last().is_some_and(|(last, columns)| {
        let mut order = PATH_COLUMNS.iter();
        *last == "Description" && columns.ends_with(&["Delay", "Time"]) && columns.iter().all(|name| order.any(|known| known == name))
    });
    if !known {
        return cursor.refuse("column heads out of Cap Slew Delay Time, then Description");
    }
    let columns = &heads[..heads.len() - 1];

    let mut rows = Vec::new();
    while !cursor.done() {
        let line = cursor.next("a row")?;
        if line.trim().is_empty() || line.chars().all(|c| c == '-') {
            continue;
        }
        let words = spans(line);
        let mut row = PathRow::default();
        let mut count = 0;
        for (end, word) in &words {
            if word.parse::<f64>().is_err() {
                break;
            }
            let Some((_, column)) = columns.iter().find(|(column_end, _)| column_end == end) else {
                return cursor.refuse("each number under a column head");
            };
            let value = cursor.number(word)?;
            if row.cell(column).replace(value).is_some() {
                return cursor.refuse("one number a column");
            }
            count += 1;
        }
        if count == 0 {
            return cursor.refuse("a row that starts with a number");
        }
        let mut rest: Vec<&str> = words[count..].iter().map(|(_, word)| *word).collect();
        row.edge = rest.first().and_then(|word| Edge::parse(word));
        if row.edge.is_some() {
            rest.remove(0);
        }
        if rest.is_empty() {
            return cursor.refuse("a description after the numbers");
        }
        row.text = rest.join(" ");
        rows.push(row);
    }
    ensure!(rows.iter().any(|row| row.text == "data arrival time"), "report_checks printed no data arrival time");
    Ok(PathReport { startpoint, endpoint, path_type, rows })
}

impl PathReport {
    /// Rows up to the data arrival time
    pub fn data_path(&self) -> &[PathRow] {
        let arrival = self.rows.iter().position(|row| row.text == "data arrival time").unwrap_or(self.rows.len());
        &self.rows[..arrival]
    }

    /// The delay of the cell's arc on the data path, whose output pin has this edge
    pub fn cell_delay(&self, instance: &str, cell: &str, from: &str, to: &str, edge: Edge) -> Result<f64> {
        let data_path = self.data_path();
        let input = format!("{instance}/{from} ({cell})");
        let output = format!("{instance}/{to} ({cell})");
        let at = data_path
            .iter()
            .position(|row| row.text == output)
            .with_context(|| format!("the path from {} holds no row for {output}", self.startpoint))?;
        ensure!(at > 0 && data_path[at - 1].text == input, "the path to {} does not reach {output} from {input}", self.endpoint);
        let row = &data_path[at];
        ensure!(row.edge == Some(edge), "{output} does not {} on the path", edge.word());
        match (row.delay, row.time) {
            (Some(delay), Some(_)) => Ok(delay),
            _ => bail!("the row of {output} has no delay and time"),
        }
    }
}

/// report_parasitic_annotation -report_unannotated
#[derive(Debug)]
pub struct ParasiticReport {
    /// drivers whose net has no parasitics
    pub unannotated: Vec<String>,
    /// drivers whose parasitics miss some of their loads, with those loads
    pub partial: Vec<(String, Vec<String>)>,
}

pub fn parse_parasitics(text: &str) -> Result<ParasiticReport> {
    let mut cursor = Cursor::new("report_parasitic_annotation", text);
    let count = |cursor: &mut Cursor, what: &str| -> Result<usize> {
        let words = cursor.words(what)?;
        let expected: Vec<&str> = what.split_whitespace().collect();
        match words.as_slice() {
            ["Found", count, rest @ ..] if rest == expected.as_slice() => match count.parse() {
                Ok(count) => Ok(count),
                Err(_) => cursor.refuse("a count"),
            },
            _ => cursor.refuse(&format!("Found COUNT {what}")),
        }
    };
    let indented = |line: &str, depth: usize| {
        let name = line.get(depth..).unwrap_or("");
        line.starts_with(&" ".repeat(depth)) && !name.is_empty() && !name.contains(char::is_whitespace)
    };

    let total = count(&mut cursor, "unannotated drivers.")?;
    let mut unannotated = Vec::new();
    for _ in 0..total {
        let line = cursor.next("a driver")?;
        if !indented(line, 1) {
            return cursor.refuse("a driver indented by one space");
        }
        unannotated.push(line[1..].to_string());
    }
    let total = count(&mut cursor, "partially unannotated drivers.")?;
    let mut partial = Vec::new();
    for _ in 0..total {
        let line = cursor.next("a driver")?;
        if !indented(line, 1) {
            return cursor.refuse("a driver indented by one space");
        }
        let mut loads = Vec::new();
        while let Some(load) = cursor.peek().filter(|line| indented(line, 2)) {
            loads.push(load[2..].to_string());
            cursor.at += 1;
        }
        if loads.is_empty() {
            cursor.next("a load")?;
            return cursor.refuse("a load indented by two spaces");
        }
        partial.push((line[1..].to_string(), loads));
    }
    if !cursor.done() {
        cursor.next("the end")?;
        return cursor.refuse("the end of the report");
    }
    Ok(ParasiticReport { unannotated, partial })
}

/// A capacitance that report_net prints as `0.001680-0.001768`, or as one number where both ends meet
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Range {
    pub min: f64,
    pub max: f64,
}

impl Range {
    fn parse(token: &str) -> Option<Range> {
        let number = |text: &str| text.parse::<f64>().ok().filter(|value| value.is_finite());
        match token.split_once('-') {
            Some((min, max)) => Some(Range { min: number(min)?, max: number(max)? }),
            None => number(token).map(|value| Range { min: value, max: value }),
        }
    }
}

#[derive(Debug)]
pub struct NetPin {
    pub name: String,
    /// such as `output (sky130_fd_sc_hd__inv_1)` or `output port pin`
    pub description: String,
    /// load pins only
    pub capacitance: Option<Range>,
}

/// report_net, in pF
#[derive(Debug)]
pub struct NetReport {
    pub name: String,
    pub pins: Range,
    pub wire: Range,
    pub total: Range,
    pub drivers: Vec<NetPin>,
    pub loads: Vec<NetPin>,
}

pub fn parse_net(text: &str) -> Result<NetReport> {
    let mut cursor = Cursor::new("report_net", text);
    let name = cursor.field("Net")?.to_string();
    let range = |cursor: &mut Cursor, label: &str| -> Result<Range> {
        let value = cursor.field(label)?;
        match Range::parse(value) {
            Some(range) => Ok(range),
            None => cursor.refuse(&format!("{label} and a capacitance")),
        }
    };
    let pins = range(&mut cursor, " Pin capacitance:")?;
    let wire = range(&mut cursor, " Wire capacitance:")?;
    let total = range(&mut cursor, " Total capacitance:")?;
    let mut counts = [0; 3];
    for (count, label) in counts.iter_mut().zip([" Number of drivers:", " Number of loads:", " Number of pins:"]) {
        let value = cursor.field(label)?;
        *count = match value.parse() {
            Ok(count) => count,
            Err(_) => cursor.refuse(&format!("{label} and a count"))?,
        };
    }
    let [driver_count, load_count, pin_count] = counts;

    let listing = |cursor: &mut Cursor, heading: &str, count: usize, loads: bool| -> Result<Vec<NetPin>> {
        cursor.blank()?;
        if cursor.next(heading)? != heading {
            return cursor.refuse(heading);
        }
        let mut pins = Vec::new();
        for _ in 0..count {
            let line = cursor.next("a pin")?;
            let mut words: Vec<&str> = line.split_whitespace().collect();
            if !line.starts_with(' ') || words.len() < 2 {
                return cursor.refuse("a pin, its direction and its cell");
            }
            let capacitance = if loads {
                match words.last().and_then(|word| Range::parse(word)) {
                    Some(range) => {
                        words.pop();
                        Some(range)
                    }
                    None => return cursor.refuse("a load pin with its capacitance last"),
                }
            } else {
                None
            };
            pins.push(NetPin { name: words[0].to_string(), description: words[1..].join(" "), capacitance });
        }
        Ok(pins)
    };
    let drivers = listing(&mut cursor, "Driver pins", driver_count, false)?;
    let loads = listing(&mut cursor, "Load pins", load_count, true)?;
    ensure!(
        pin_count == driver_count + load_count,
        "report_net of {name}: {pin_count} pins for {driver_count} drivers and {load_count} loads"
    );
    ensure!(cursor.done(), "report_net of {name} goes on after its load pins");
    Ok(NetReport { name, pins, wire, total, drivers, loads })
}

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct SdfCond {
    pub instance: String,
    pub from: String,
    pub to: String,
    pub cond: String,
}

/// report_annotated_delay -cell -report_annotated -report_unannotated
#[derive(Debug)]
pub struct Annotation {
    pub total: usize,
    pub annotated: usize,
    pub unannotated: usize,
    pub annotated_arcs: Vec<SdfCond>,
    pub unannotated_arcs: Vec<SdfCond>,
}

pub fn parse_annotation(text: &str) -> Result<Annotation> {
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
pub struct SdfPath {
    pub instance: String,
    pub from: String,
    pub to: String,
    pub cond: Option<String>,
    /// min and max of the output's rise, then of its fall
    pub rise: (f64, f64),
    pub fall: (f64, f64),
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
    Ok((number(min)?, number(max)?))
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
pub fn sdf_paths(text: &str) -> Result<Vec<SdfPath>> {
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
                                let words = words.with_context(|| format!("SDF: a COND of {instance} is not one flat expression"))?;
                                let path = last.items("IOPATH").with_context(|| format!("SDF: a COND of {instance} holds no IOPATH"))?;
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
pub fn sdf_cond_problems(expected: &BTreeSet<SdfCond>, paths: &[SdfPath]) -> Vec<String> {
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

// Arcs of both runs

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcName {
    pub instance: String,
    pub from: String,
    pub to: String,
    pub condition: String,
    pub from_edge: Edge,
    pub to_edge: Edge,
}

impl ArcName {
    pub fn label(&self) -> String {
        let mark = |edge: Edge| if edge == Edge::Rise { "^" } else { "v" };
        format!("{} {} {} -> {} {} when {}", self.instance, self.from, mark(self.from_edge), self.to, mark(self.to_edge), self.condition)
    }
}

pub type ArcDelays = BTreeMap<ArcName, EdgeArc>;

/// The `arcs` sections, each the report_edges of one input and one output pin of an instance
pub fn cell_arcs(sections: &[Section]) -> Result<ArcDelays> {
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
pub fn compare_runs(first: &ArcDelays, second: &ArcDelays) -> Vec<String> {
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

#[cfg(test)]
mod tests {
    use super::*;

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
        assert!(parse_path(&PATH.replace("   0.000000    0.000000   clock network delay (ideal)\n", "   clock network delay\n")).is_err());
        assert!(
            parse_path(&PATH.replace("      Delay        Time   Description", "      Delay        Time   Slew   Description")).is_err()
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

        let unconditional = SDF.replace(
            "    (COND B == 1'b1\n     (IOPATH A Y (0.192078::0.192078) (0.196063::0.196063)))",
            "    (IOPATH A Y (0.192078::0.192078) (0.196063::0.196063))",
        );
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

    // Printed by sta 3.1.0 for mixed1 at tt_025C_1v80, the path for a rising input
    const FIELDS_PATH: &str = "Startpoint: in (input port clocked by virtual)
Endpoint: out (output port clocked by virtual)
Path Group: virtual
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.000000    0.000000    0.000000   clock virtual (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
                           0.000000    0.000000 ^ input external delay
   0.002222    0.050000    0.000000    0.000000 ^ in (in)
               0.050000    0.000000    0.000000 ^ x1/A1_N (sky130_fd_sc_hd__a2bb2oi_1)
   0.002768    0.118797    0.111553    0.111553 ^ x1/Y (sky130_fd_sc_hd__a2bb2oi_1)
               0.118797    0.000000    0.111553 ^ x2/A0 (sky130_fd_sc_hd__mux2_2)
   0.006711    0.062494    0.194593    0.306147 ^ x2/X (sky130_fd_sc_hd__mux2_2)
               0.062494    0.000000    0.306147 ^ x3/CIN (sky130_fd_sc_hd__fa_1)
   0.007304    0.104077    0.212189    0.518335 ^ x3/SUM (sky130_fd_sc_hd__fa_1)
               0.104077    0.000000    0.518335 ^ x4/A (sky130_fd_sc_hd__nor4_2)
   0.007515    0.046778    0.068289    0.586624 v x4/Y (sky130_fd_sc_hd__nor4_2)
               0.046778    0.000000    0.586624 v x5/A (sky130_fd_sc_hd__clkbuf_8)
   0.009170    0.030490    0.133612    0.720236 v x5/X (sky130_fd_sc_hd__clkbuf_8)
               0.030490    0.000000    0.720236 v x6/A (sky130_fd_sc_hd__xnor2_1)
   0.007000    0.074110    0.136797    0.857033 v x6/Y (sky130_fd_sc_hd__xnor2_1)
               0.074110    0.000000    0.857033 v out (out)
                                       0.857033   data arrival time

               0.000000   10.000000   10.000000   clock virtual (rise edge)
                           0.000000   10.000000   clock network delay (ideal)
                           0.000000   10.000000   clock reconvergence pessimism
                           0.000000   10.000000   output external delay
                                      10.000000   data required time
---------------------------------------------------------------------------------------
                                      10.000000   data required time
                                      -0.857033   data arrival time
---------------------------------------------------------------------------------------
                                       9.142966   slack (MET)
";

    // mixed1 at tt_025C_1v80
    const PARASITICS: &str = "Found 13 unannotated drivers.
 in
 s1_A2_N
 s1_B1
 s1_B2
 s2_A1
 s2_S
 s3_A
 s3_B
 s4_B
 s4_C
 s4_D
 s6_B
 x3/COUT
Found 0 partially unannotated drivers.
";

    // mixed1 at tt_025C_1v80 with no *RES in the SPEF (tests/faults/spef_without_resistors.patch)
    const PARTIAL: &str = "Found 13 unannotated drivers.
 in
 s1_A2_N
 s1_B1
 s1_B2
 s2_A1
 s2_S
 s3_A
 s3_B
 s4_B
 s4_C
 s4_D
 s6_B
 x3/COUT
Found 6 partially unannotated drivers.
 x1/Y
  x2/A0
 x2/X
  x3/CIN
 x3/SUM
  x4/A
 x4/Y
  x5/A
 x5/X
  x6/A
 x6/Y
  out
";

    const NET: &str = "Net n1
 Pin capacitance: 0.001680-0.001768
 Wire capacitance: 0.001000-0.001000
 Total capacitance: 0.002680-0.002768
 Number of drivers: 1
 Number of loads: 1
 Number of pins: 2

Driver pins
 x1/Y output (sky130_fd_sc_hd__a2bb2oi_1)

Load pins
 x2/A0 input (sky130_fd_sc_hd__mux2_2) 0.001680-0.001768

";

    #[test]
    fn path_reader_puts_each_number_under_its_column() {
        let path = parse_path(FIELDS_PATH).unwrap();
        let row = |text: &str| path.data_path().iter().find(|row| row.text == text).unwrap().clone();
        let driver = row("x1/Y (sky130_fd_sc_hd__a2bb2oi_1)");
        assert_eq!((driver.cap, driver.slew, driver.delay, driver.time), (Some(0.002768), Some(0.118797), Some(0.111553), Some(0.111553)));
        assert_eq!(driver.edge, Some(Edge::Rise));
        let load = row("x2/A0 (sky130_fd_sc_hd__mux2_2)");
        assert_eq!((load.cap, load.slew, load.time), (None, Some(0.118797), Some(0.111553)));
        let network = row("clock network delay (ideal)");
        assert_eq!((network.slew, network.delay), (None, Some(0.0)));
        assert_eq!(path.cell_delay("x4", "sky130_fd_sc_hd__nor4_2", "A", "Y", Edge::Fall).unwrap(), 0.068289);
        assert_eq!(path.rows.iter().find(|row| row.text == "slack (MET)").unwrap().time, Some(9.142966));

        // a number out of its column, a column unknown or out of order
        let shifted = FIELDS_PATH.replace("   0.002768    0.118797 ", "  0.002768     0.118797 ");
        let error = parse_path(&shifted).unwrap_err().to_string();
        assert!(error.contains("line 13") && error.contains("under a column head"), "{error}");
        assert!(parse_path(&FIELDS_PATH.replace("        Cap        Slew", "     Fanout        Slew")).is_err());
        assert!(parse_path(&FIELDS_PATH.replace("        Cap        Slew", "       Slew         Cap")).is_err());
        assert!(parse_path(&FIELDS_PATH.replace(" ^ x1/Y (sky130_fd_sc_hd__a2bb2oi_1)", "")).is_err());
    }

    #[test]
    fn parasitic_reader_counts_what_it_lists() {
        let report = parse_parasitics(PARASITICS).unwrap();
        assert_eq!(report.unannotated.len(), 13);
        assert_eq!((report.unannotated[0].as_str(), report.unannotated[12].as_str()), ("in", "x3/COUT"));
        assert!(report.partial.is_empty());
        let partial = parse_parasitics(PARTIAL).unwrap();
        assert_eq!(partial.unannotated, report.unannotated);
        assert_eq!(partial.partial.len(), 6);
        assert_eq!(partial.partial[0], ("x1/Y".to_string(), vec!["x2/A0".to_string()]));
        assert_eq!(partial.partial[5], ("x6/Y".to_string(), vec!["out".to_string()]));

        assert!(parse_parasitics(&PARASITICS.replace("Found 13 ", "Found 14 ")).is_err());
        assert!(parse_parasitics(&PARASITICS.replace("Found 13 ", "Found 12 ")).is_err());
        assert!(parse_parasitics(&PARASITICS.replace(" s2_S\n", " s2_S extra\n")).is_err());
        assert!(parse_parasitics(&PARASITICS.replace("partially unannotated drivers", "partially unannotated nets")).is_err());
        assert!(parse_parasitics(&PARTIAL.replace("Found 6 partially", "Found 5 partially")).is_err());
        assert!(parse_parasitics(&PARTIAL.replace("  x4/A\n", "")).is_err());
        assert!(parse_parasitics(&PARTIAL.replace("  x4/A\n", "   x4/A\n")).is_err());
        assert!(parse_parasitics("").is_err());
    }

    #[test]
    fn net_reader_takes_each_capacitance_as_a_range() {
        let net = parse_net(NET).unwrap();
        assert_eq!(net.name, "n1");
        assert_eq!(net.total, Range { min: 0.00268, max: 0.002768 });
        assert_eq!(net.wire, Range { min: 0.001, max: 0.001 });
        assert_eq!(net.drivers[0].name, "x1/Y");
        assert_eq!(net.drivers[0].description, "output (sky130_fd_sc_hd__a2bb2oi_1)");
        assert_eq!((net.loads[0].name.as_str(), net.loads[0].capacitance), ("x2/A0", Some(Range { min: 0.00168, max: 0.001768 })));
        let single = parse_net(&NET.replace("Wire capacitance: 0.001000-0.001000", "Wire capacitance: 0.001000")).unwrap();
        assert_eq!(single.wire, Range { min: 0.001, max: 0.001 });

        assert!(parse_net(&NET.replace("0.002680-0.002768", "0.002680-")).is_err());
        assert!(parse_net(&NET.replace(" 0.001680-0.001768\n", "\n")).is_err());
        assert!(parse_net(&NET.replace("Number of pins: 2", "Number of pins: 3")).is_err());
        assert!(parse_net(&NET.replace("Load pins", "Loads")).is_err());
        assert!(parse_net(&format!("{NET}Extra\n")).is_err());
    }
}
