// Path case files of tests/cases/paths: cells, pins, side levels, wires and ends

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};
use serde::Deserialize;

use crate::liberty::function::Expr;
use crate::liberty::kit::{Direction, kit_cell};
use crate::liberty::model::{Condition, Sense};
use crate::liberty::parser::Group;

/// The path's input port; stage k drives net n{k}, and the last stage drives `out`.
pub const INPUT: &str = "in";
pub const OUTPUT: &str = "out";

#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub cell: String,
    /// the path's pin into the cell and out of it
    pub from: String,
    pub to: String,
    /// wire capacitance of the net the stage drives
    pub wire_pf: f64,
    /// level of every other input
    pub side: BTreeMap<String, bool>,
    /// the output's sense against `from` in that state
    pub sense: Sense,
    /// the timing group's condition, none where the pin pair has one state and one sense
    pub condition: Option<Condition>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PathCase {
    pub name: String,
    /// 20% to 80% time of the input ramp
    pub input_slew_ns: f64,
    /// load on the output port beside its wire
    pub output_load_pf: f64,
    pub stages: Vec<Stage>,
}

/// One net of the path, with what drives and loads it
#[derive(Debug, Clone, PartialEq)]
pub struct Net {
    pub name: String,
    /// stage that drives it; none for the input port
    pub driver: Option<usize>,
    /// stage that it feeds, none at the output port
    pub load: Option<usize>,
    pub wire_pf: f64,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    input_slew_ns: f64,
    output_load_pf: f64,
    stage: Vec<StageFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct StageFile {
    cell: String,
    from: String,
    to: String,
    wire_pf: f64,
    #[serde(default)]
    side: BTreeMap<String, u8>,
}

impl PathCase {
    pub fn load(path: &Path) -> Result<PathCase> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read path case {}", path.display()))?;
        let name = path.file_stem().and_then(|stem| stem.to_str()).with_context(|| format!("{} has no name", path.display()))?;
        PathCase::parse(&text, name).with_context(|| format!("path case {}", path.display()))
    }

    /// Reads the case and checks every stage against the kit's cell: known
    /// pins, every other input given a level, and a state that moves `to` with `from`.
    pub fn parse(text: &str, name: &str) -> Result<PathCase> {
        let file: CaseFile = toml::from_str(text)?;
        ensure!(file.input_slew_ns.is_finite() && file.input_slew_ns > 0.0, "input_slew_ns must be positive, got {}", file.input_slew_ns);
        ensure!(file.output_load_pf.is_finite() && file.output_load_pf >= 0.0, "output_load_pf must not be negative, got {}", file.output_load_pf);
        ensure!(!file.stage.is_empty(), "the path has no stage");
        let stages = file.stage.into_iter().enumerate().map(|(index, stage)| read_stage(stage).with_context(|| format!("stage {}", index + 1))).collect::<Result<Vec<_>>>()?;
        Ok(PathCase { name: name.to_string(), input_slew_ns: file.input_slew_ns, output_load_pf: file.output_load_pf, stages })
    }

    /// The net that stage `index` drives
    pub fn net_name(&self, index: usize) -> String {
        if index + 1 == self.stages.len() { OUTPUT.to_string() } else { format!("n{}", index + 1) }
    }

    /// The net into stage `index`
    pub fn input_net(&self, index: usize) -> String {
        if index == 0 { INPUT.to_string() } else { self.net_name(index - 1) }
    }

    /// Instance name of stage `index`
    pub fn instance(&self, index: usize) -> String {
        format!("x{}", index + 1)
    }

    /// The port of a side input of stage `index`, e.g. s1_B2
    pub fn side_port(&self, index: usize, pin: &str) -> String {
        format!("s{}_{pin}", index + 1)
    }

    /// Every net in path order, the input port first
    pub fn nets(&self) -> Vec<Net> {
        let mut nets = vec![Net { name: INPUT.into(), driver: None, load: Some(0), wire_pf: 0.0 }];
        for (index, stage) in self.stages.iter().enumerate() {
            let load = (index + 1 < self.stages.len()).then_some(index + 1);
            nets.push(Net { name: self.net_name(index), driver: Some(index), load, wire_pf: stage.wire_pf });
        }
        nets
    }

    /// Whether the output rises for a rising input, stage by stage
    pub fn output_edges(&self, input_rises: bool) -> Vec<bool> {
        let mut rising = input_rises;
        self.stages
            .iter()
            .map(|stage| {
                rising = rising == (stage.sense == Sense::PositiveUnate);
                rising
            })
            .collect()
    }

    /// Each net's total load (wire plus the pin it feeds, or the port's load)
    /// must stay below its driver's max_capacitance in every library.
    pub fn check_loads(&self, libraries: &[(String, &Group)]) -> Result<()> {
        for (corner, library) in libraries {
            for (index, stage) in self.stages.iter().enumerate() {
                let cell = library.find("cell", &stage.cell).with_context(|| format!("{}: the library at {corner} has no cell {}", self.name, stage.cell))?;
                let limit = pin_number(cell, &stage.to, "max_capacitance").with_context(|| format!("{corner}: {} pin {}", stage.cell, stage.to))?;
                let load = match self.stages.get(index + 1) {
                    Some(next) => {
                        let cell = library.find("cell", &next.cell).with_context(|| format!("{}: the library at {corner} has no cell {}", self.name, next.cell))?;
                        pin_number(cell, &next.from, "capacitance").with_context(|| format!("{corner}: {} pin {}", next.cell, next.from))?
                    }
                    None => self.output_load_pf,
                };
                let total = stage.wire_pf + load;
                ensure!(
                    total < limit,
                    "{}: net {} carries {total} pF, over the max_capacitance of {} pin {} at {corner} ({limit} pF)",
                    self.name,
                    self.net_name(index),
                    stage.cell,
                    stage.to
                );
            }
        }
        Ok(())
    }
}

fn pin_number(cell: &Group, pin: &str, attribute: &str) -> Result<f64> {
    let group = cell.groups_of("pin").find(|group| group.args.iter().any(|name| name == pin)).with_context(|| format!("no pin {pin}"))?;
    let text = group.simple(attribute).with_context(|| format!("no {attribute}"))?;
    text.parse().with_context(|| format!("{attribute} `{text}` is not a number"))
}

fn read_stage(file: StageFile) -> Result<Stage> {
    let kit = kit_cell(&file.cell)?;
    let inputs = kit.pin_names(Direction::Input);
    ensure!(inputs.contains(&file.from), "{} has no input {} (its inputs are {})", file.cell, file.from, inputs.join(", "));
    let output = kit
        .outputs()
        .find(|pin| pin.name == file.to)
        .with_context(|| format!("{} has no output {}", file.cell, file.to))?;
    ensure!(file.wire_pf.is_finite() && file.wire_pf >= 0.0, "wire_pf must not be negative, got {}", file.wire_pf);

    let mut side = BTreeMap::new();
    for (pin, level) in &file.side {
        ensure!(*pin != file.from, "side names the path pin {pin}");
        ensure!(inputs.contains(pin), "{} has no input {pin}", file.cell);
        let high = match level {
            0 => false,
            1 => true,
            other => bail!("side level of {pin} is {other}, not 0 or 1"),
        };
        side.insert(pin.clone(), high);
    }
    let missing: Vec<&String> = inputs.iter().filter(|pin| **pin != file.from && !side.contains_key(*pin)).collect();
    ensure!(missing.is_empty(), "side gives no level to {}", missing.iter().map(|pin| pin.as_str()).collect::<Vec<_>>().join(", "));

    let function = Expr::parse(output.function.as_deref().with_context(|| format!("{} {} has no function", file.cell, file.to))?)?;
    let mut levels = side.clone();
    levels.insert(file.from.clone(), false);
    let low = function.eval(&levels)?;
    levels.insert(file.from.clone(), true);
    let high = function.eval(&levels)?;
    ensure!(low != high, "{} {} does not move {} with that side state", file.cell, file.from, file.to);
    let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };

    let groups = crate::characterize::arcs::arc_groups(&kit)?;
    let position = groups
        .iter()
        .position(|group| group.input == file.from && group.output == file.to && group.sense == sense && group.side_states.contains(&side))
        .with_context(|| format!("{} {} to {} has no timing group for this state", file.cell, file.from, file.to))?;
    let state = groups[position].side_states.iter().position(|state| *state == side).expect("found above");
    let condition = crate::characterize::arcs::conditions(&groups, position).swap_remove(state);

    Ok(Stage { cell: file.cell, from: file.from, to: file.to, wire_pf: file.wire_pf, side, sense, condition })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> PathCase {
        PathCase::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/paths").join(format!("{name}.toml"))).unwrap()
    }

    fn samples() -> Vec<(String, Group)> {
        let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty");
        ["tt_025C_1v80", "tt_100C_1v80", "tt_125C_1v80", "tt_125C_1v80_aged10y", "tt_150C_1v80", "tt_150C_1v80_aged10y"]
            .iter()
            .map(|corner| (corner.to_string(), crate::liberty::parser::read(&folder.join(format!("pufade_{corner}.lib"))).unwrap()))
            .collect()
    }

    #[test]
    fn committed_cases_read_with_their_senses_and_conditions() {
        let chain = case("chain11");
        assert_eq!(chain.stages.len(), 11);
        assert!(chain.stages.iter().all(|stage| stage.sense == Sense::NegativeUnate && stage.condition.is_none()));
        assert_eq!(chain.output_edges(true)[..3], [false, true, false]);
        let nets = chain.nets();
        assert_eq!((nets[0].name.as_str(), nets[1].name.as_str(), nets[11].name.as_str()), ("in", "n1", "out"));
        assert_eq!((nets[11].driver, nets[11].load, nets[11].wire_pf), (Some(10), None, 0.002));

        let first = case("mixed1");
        assert_eq!(first.stages[0].condition.as_ref().unwrap().when(), "!A2_N&!B1&!B2");
        assert_eq!(first.stages[2].condition.as_ref().unwrap().sdf_cond(), "A == 1'b1 && B == 1'b1");
        assert!(first.stages[4].condition.is_none());
        let second = case("mixed2");
        assert_eq!((first.stages[5].sense, second.stages[0].sense), (Sense::PositiveUnate, Sense::NegativeUnate));

        // each of the six cells twice over the two mixed paths
        let mut cells: Vec<&str> = first.stages.iter().chain(&second.stages).map(|stage| stage.cell.as_str()).collect();
        cells.sort_unstable();
        cells.dedup();
        assert_eq!(cells.len(), 6);
        assert_eq!(first.stages.len() + second.stages.len(), 12);
    }

    #[test]
    fn committed_cases_load_no_net_past_max_capacitance() {
        let libraries = samples();
        let named: Vec<(String, &Group)> = libraries.iter().map(|(corner, library)| (corner.clone(), library)).collect();
        for name in ["chain11", "mixed1", "mixed2"] {
            case(name).check_loads(&named).unwrap();
        }
    }

    #[test]
    fn a_load_over_max_capacitance_or_a_missing_cell_fails_naming_it() {
        let libraries = samples();
        let named: Vec<(String, &Group)> = libraries.iter().map(|(corner, library)| (corner.clone(), library)).collect();

        // a2bb2oi_1 drives 53.19 fF at most at tt_150C_1v80_aged10y, 55.92 fF
        // at tt_125C_1v80_aged10y; 52 fF of wire and mux2_2's A0 come to 53.76 fF
        let mut heavy = case("mixed1");
        heavy.stages[0].wire_pf = 0.052;
        let error = heavy.check_loads(&named).unwrap_err().to_string();
        assert!(error.contains("net n1") && error.contains("tt_150C_1v80_aged10y"), "{error}");

        let text = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty/pufade_tt_025C_1v80.lib")).unwrap();
        let without = crate::liberty::parser::parse(&text.replace("cell (\"sky130_fd_sc_hd__fa_1\")", "cell (\"other\")"), "probe.lib").unwrap();
        let error = case("mixed1").check_loads(&[("tt_025C_1v80".into(), &without)]).unwrap_err().to_string();
        assert!(error.contains("no cell sky130_fd_sc_hd__fa_1"), "{error}");
    }

    #[test]
    fn bad_cases_fail_naming_what_is_wrong() {
        let stage = |cell: &str, from: &str, side: &str| {
            format!("input_slew_ns = 0.05\noutput_load_pf = 0.005\n[[stage]]\ncell = \"{cell}\"\nfrom = \"{from}\"\nto = \"Y\"\nwire_pf = 0.002\nside = {{ {side} }}\n")
        };
        let cases = [
            (stage("sky130_fd_sc_hd__nand2_1", "A", "B = 1"), ""),
            (stage("sky130_fd_sc_hd__nand2_1", "C", "B = 1"), "has no input C"),
            (stage("sky130_fd_sc_hd__nand2_1", "A", "B = 0"), "does not move Y"),
            (stage("sky130_fd_sc_hd__nand2_1", "A", ""), "gives no level to B"),
            (stage("sky130_fd_sc_hd__nand2_1", "A", "B = 1, D = 0"), "has no input D"),
            (stage("sky130_fd_sc_hd__nand2_1", "A", "B = 2"), "not 0 or 1"),
            (stage("sky130_fd_sc_hd__nand2_1", "A", "A = 1, B = 1"), "the path pin A"),
            (stage("sky130_fd_sc_hd__nokit_1", "A", "B = 1"), "nokit"),
            ("input_slew_ns = 0.05\n[[stage]\n".to_string(), "TOML"),
            ("input_slew_ns = 0.05\noutput_load_pf = 0.005\nstage = []\n".to_string(), "no stage"),
        ];
        for (text, expected) in cases {
            let result = PathCase::parse(&text, "probe");
            if expected.is_empty() {
                result.unwrap();
                continue;
            }
            let error = format!("{:#}", result.unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }
}
