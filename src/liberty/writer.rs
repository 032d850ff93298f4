// Liberty text of characterised cells, for OpenSTA and Yosys

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};

use crate::liberty::function::Expr;
use crate::liberty::model::{CellModel, InputPin, OutputPin, Sense, Table, TimingGroup};
use crate::liberty::kit::KitHeader;

#[derive(Debug, Clone, PartialEq)]
pub struct LibraryDoc {
    /// e.g. "pufade_tt_025C_1v80"
    pub name: String,
    pub process: f64,
    /// V
    pub voltage: f64,
    /// degrees C
    pub temperature: f64,
    /// corner name, e.g. "tt_025C_1v80"
    pub operating_conditions: String,
    /// read from the kit's tt_025C_1v80 Liberty
    pub header: KitHeader,
    pub cells: Vec<CellModel>,
    /// opening comments, one line each, such as the mission profile of an aged corner
    pub notes: Vec<String>,
}

const SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

pub fn write_library(lib: &LibraryDoc) -> Result<String> {
    let mut out = Out::default();
    header(&mut out, lib).context("library header")?;

    // in the order given, which the caller takes from the family lists
    let cells: Vec<&CellModel> = lib.cells.iter().collect();
    let mut names = std::collections::BTreeSet::new();
    if let Some(cell) = cells.iter().find(|cell| !names.insert(cell.name.as_str())) {
        bail!("cell {} appears twice", cell.name);
    }

    let mut indices = Vec::with_capacity(cells.len());
    for cell in &cells {
        check_cell(cell).with_context(|| format!("cell {}", cell.name))?;
        indices.push(cell_indices(cell));
    }

    // templates
    for index in indices.iter().flatten() {
        for (template, name, variable_1) in [
            ("lu_table_template", &index.delay, "input_net_transition"),
            ("power_lut_template", &index.power, "input_transition_time"),
        ] {
            out.open(&format!("{template} (\"{name}\")"));
            out.quoted("variable_1", variable_1);
            out.quoted("variable_2", "total_output_net_capacitance");
            out.line(&format!("index_1(\"{}\");", joined(&index.slews_ns)));
            out.line(&format!("index_2(\"{}\");", joined(&index.loads_pf)));
            out.close();
        }
    }

    for (cell, named) in cells.iter().zip(&indices) {
        out.blank();
        write_cell(&mut out, cell, named).with_context(|| format!("cell {}", cell.name))?;
    }
    out.close();
    Ok(out.text)
}

// on any error no file is left
pub fn write_library_file(lib: &LibraryDoc, path: &Path) -> Result<()> {
    let text = write_library(lib).with_context(|| format!("{} not written", path.display()))?;
    crate::report::write_atomic(path, &text)
}

#[derive(Default)]
struct Out {
    text: String,
    depth: usize,
}

impl Out {
    fn line(&mut self, text: &str) {
        for _ in 0..self.depth {
            self.text.push_str("    ");
        }
        self.text.push_str(text);
        self.text.push('\n');
    }

    fn open(&mut self, head: &str) {
        self.line(&format!("{head} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn blank(&mut self) {
        self.text.push('\n');
    }

    fn attribute(&mut self, name: &str, value: f64) {
        self.line(&format!("{name} : {};", number(value)));
    }

    fn quoted(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : \"{value}\";"));
    }
}

// ten digits, plain decimals from 1e-5 to 1e10 as the kit writes them
fn number(value: f64) -> String {
    let scientific = format!("{:.9e}", value + 0.0);
    let (mantissa, exponent) = scientific.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("integer exponent");
    if !(-5..10).contains(&exponent) {
        return format!("{mantissa}e{exponent:+03}");
    }

    let (sign, mantissa) = match mantissa.strip_prefix('-') {
        Some(rest) => ("-", rest),
        None => ("", mantissa),
    };
    let digits: String = mantissa.chars().filter(char::is_ascii_digit).collect();
    let point = exponent + 1;
    if point <= 0 {
        format!("{sign}0.{}{digits}", "0".repeat(-point as usize))
    } else {
        let (whole, fraction) = digits.split_at(point as usize);
        if fraction.is_empty() {
            format!("{sign}{whole}.0")
        } else {
            format!("{sign}{whole}.{fraction}")
        }
    }
}

fn joined(values: &[f64]) -> String {
    values
        .iter()
        .map(|&value| number(value))
        .collect::<Vec<_>>()
        .join(", ")
}

fn header(out: &mut Out, lib: &LibraryDoc) -> Result<()> {
    let h = &lib.header;
    check_text("library name", &lib.name)?;
    check_text("operating conditions", &lib.operating_conditions)?;
    for (what, text) in [
        ("delay_model", &h.delay_model),
        ("time_unit", &h.time_unit),
        ("voltage_unit", &h.voltage_unit),
        ("current_unit", &h.current_unit),
        ("pulling_resistance_unit", &h.pulling_resistance_unit),
        ("leakage_power_unit", &h.leakage_power_unit),
        ("capacitive_load_unit", &h.capacitive_load_unit.1),
        ("driver_model", &h.driver_model),
    ] {
        check_text(what, text)?;
    }
    let defaults = [
        ("default_cell_leakage_power", h.default_cell_leakage_power),
        ("default_fanout_load", h.default_fanout_load),
        ("default_inout_pin_cap", h.default_inout_pin_cap),
        ("default_input_pin_cap", h.default_input_pin_cap),
        ("default_max_transition", h.default_max_transition),
        ("default_output_pin_cap", h.default_output_pin_cap),
    ];
    let thresholds = [
        ("input_threshold_pct_fall", h.input_threshold_pct_fall),
        ("input_threshold_pct_rise", h.input_threshold_pct_rise),
        ("output_threshold_pct_fall", h.output_threshold_pct_fall),
        ("output_threshold_pct_rise", h.output_threshold_pct_rise),
        ("slew_derate_from_library", h.slew_derate_from_library),
        ("slew_lower_threshold_pct_fall", h.slew_lower_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", h.slew_lower_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", h.slew_upper_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", h.slew_upper_threshold_pct_rise),
    ];
    let corner = [
        ("process", lib.process),
        ("voltage", lib.voltage),
        ("temperature", lib.temperature),
        ("capacitive_load_unit", h.capacitive_load_unit.0),
    ];
    for (what, value) in defaults.iter().chain(&thresholds).chain(&corner) {
        ensure!(value.is_finite(), "{what} is {value}");
    }
    for (supply, volts) in &h.voltage_map {
        check_text("voltage_map name", supply)?;
        ensure!(volts.is_finite(), "voltage_map {supply} is {volts}");
    }
    for supply in SUPPLIES {
        ensure!(
            h.voltage_map.iter().any(|(name, _)| name == supply),
            "voltage_map has no {supply}, which every cell's pg_pin names"
        );
    }

    out.line("/* Generated by pufade characterize from its own ngspice runs of the extracted cells. */");
    if crate::kit::extrapolated_temperature(lib.temperature) {
        out.line(&format!(
            "/* Extrapolated device models: the kit's models are qualified up to {} C, and this corner is at {} C. */",
            crate::kit::QUALIFIED_MAX_TEMP_C,
            lib.temperature
        ));
    }
    for note in &lib.notes {
        ensure!(!note.contains("*/") && !note.contains(['\n', '\r']), "library note `{note}` cannot stand in one comment");
        out.line(&format!("/* {note} */"));
    }
    out.open(&format!("library (\"{}\")", lib.name));
    out.line(&h.driver_model_define.line());
    out.quoted("delay_model", &h.delay_model);
    out.quoted("time_unit", &h.time_unit);
    out.quoted("voltage_unit", &h.voltage_unit);
    out.quoted("current_unit", &h.current_unit);
    out.quoted("pulling_resistance_unit", &h.pulling_resistance_unit);
    out.quoted("leakage_power_unit", &h.leakage_power_unit);
    out.line(&format!(
        "capacitive_load_unit({}, \"{}\");",
        number(h.capacitive_load_unit.0),
        h.capacitive_load_unit.1
    ));
    for (name, value) in defaults {
        out.attribute(name, value);
    }

    // corner
    out.open(&format!(
        "operating_conditions (\"{}\")",
        lib.operating_conditions
    ));
    out.attribute("process", lib.process);
    out.attribute("voltage", lib.voltage);
    out.attribute("temperature", lib.temperature);
    out.quoted("tree_type", "balanced_tree");
    out.close();
    out.quoted("default_operating_conditions", &lib.operating_conditions);
    out.attribute("nom_process", lib.process);
    out.attribute("nom_voltage", lib.voltage);
    out.attribute("nom_temperature", lib.temperature);

    for (supply, volts) in &h.voltage_map {
        out.line(&format!("voltage_map(\"{supply}\", {});", number(*volts)));
    }
    out.quoted("driver_model", &h.driver_model);
    for (name, value) in thresholds {
        out.attribute(name, value);
    }
    Ok(())
}

/// Quotes in names would end the Liberty string early.
fn check_text(what: &str, text: &str) -> Result<()> {
    ensure!(!text.is_empty(), "{what} is empty");
    ensure!(
        !text.contains(['"', '\\', '\n', '\r']),
        "{what} {text:?} holds a quote, backslash or line break"
    );
    Ok(())
}

fn check_value(what: &str, value: f64) -> Result<()> {
    ensure!(value.is_finite(), "{what} is {value}");
    Ok(())
}

fn check_table(what: &str, table: &Table) -> Result<()> {
    table.check().with_context(|| what.to_string())
}

fn tables(group: &TimingGroup) -> [(&'static str, &Table); 6] {
    [
        ("cell_rise", &group.cell_rise),
        ("cell_fall", &group.cell_fall),
        ("rise_transition", &group.rise_transition),
        ("fall_transition", &group.fall_transition),
        ("rise_power", &group.rise_power),
        ("fall_power", &group.fall_power),
    ]
}

fn check_cell(cell: &CellModel) -> Result<()> {
    check_text("cell name", &cell.name)?;
    check_value("area", cell.area)?;
    ensure!(!cell.leakage.is_empty(), "no leakage states");
    for state in &cell.leakage {
        check_text("leakage when", &state.when)?;
        ensure!(!state.supplies.is_empty(), "leakage when {} names no supply", state.when);
        for (supply, value) in &state.supplies {
            ensure!(
                SUPPLIES.contains(&supply.as_str()),
                "leakage when {} is drawn from {supply}, which is no pg_pin",
                state.when
            );
            check_value(&format!("leakage when {} from {supply}", state.when), *value)?;
        }
    }

    for pin in &cell.inputs {
        check_text("input name", &pin.name)?;
        check_value(
            &format!("pin {} rise_capacitance", pin.name),
            pin.rise_capacitance,
        )?;
        check_value(
            &format!("pin {} fall_capacitance", pin.name),
            pin.fall_capacitance,
        )?;
    }
    ensure!(!cell.outputs.is_empty(), "no output pin");
    for pin in &cell.outputs {
        check_text("output name", &pin.name)?;
        check_text(&format!("pin {} function", pin.name), &pin.function)?;
        check_value(&format!("pin {} max_capacitance", pin.name), pin.max_capacitance)?;
        ensure!(!pin.timing.is_empty(), "pin {} has no timing groups", pin.name);
        for group in &pin.timing {
            ensure!(
                cell.inputs.iter().any(|input| input.name == group.related_pin),
                "pin {} has timing from {}, which is no input",
                pin.name,
                group.related_pin
            );
            for (name, table) in tables(group) {
                let what = format!(
                    "pin {} from {} ({}) {name}",
                    pin.name,
                    group.related_pin,
                    group.sense.liberty()
                );
                check_table(&what, table)?;
            }
        }
        check_conditions(cell, pin).with_context(|| format!("pin {}", pin.name))?;
    }
    Ok(())
}

/// A conditional group names every other input once, and its state moves the
/// output with the related pin in the group's sense. The conditions of a pin
/// pair cover each of its side states once, with no unconditional group beside them.
fn check_conditions(cell: &CellModel, pin: &OutputPin) -> Result<()> {
    let function = Expr::parse(&pin.function)?;
    for input in &cell.inputs {
        let groups: Vec<&TimingGroup> = pin.timing.iter().filter(|group| group.related_pin == input.name).collect();
        let conditional = groups.iter().filter(|group| group.condition.is_some()).count();
        if conditional == 0 {
            continue;
        }
        ensure!(
            conditional == groups.len(),
            "{} of the {} timing groups from {} have a condition, and an unconditional group would stand beside them",
            conditional,
            groups.len(),
            input.name
        );

        let mut seen = Vec::new();
        for group in groups {
            let condition = group.condition.as_ref().expect("counted as conditional");
            let place = format!("from {} when {}", input.name, condition.when());
            for (position, (side, _)) in condition.0.iter().enumerate() {
                ensure!(*side != input.name, "{place}: the condition names the related pin");
                ensure!(cell.inputs.iter().any(|other| other.name == *side), "{place}: {side} is no input");
                ensure!(!condition.0[..position].iter().any(|(other, _)| other == side), "{place}: {side} is named twice");
            }
            ensure!(condition.0.len() + 1 == cell.inputs.len(), "{place}: the condition does not name every side input");

            let mut levels = condition.levels();
            levels.insert(input.name.clone(), false);
            let low = function.eval(&levels)?;
            levels.insert(input.name.clone(), true);
            let high = function.eval(&levels)?;
            ensure!(low != high, "{place}: {} does not move {} in that state", input.name, pin.name);
            let sense = if high { Sense::PositiveUnate } else { Sense::NegativeUnate };
            ensure!(sense == group.sense, "{place}: the state is {}, not {}", sense.liberty(), group.sense.liberty());
            ensure!(!seen.contains(&condition.when()), "{place}: the condition is written twice");
            seen.push(condition.when());
        }

        let sides: Vec<&str> = cell.inputs.iter().map(|other| other.name.as_str()).filter(|other| *other != input.name).collect();
        let sensitising = (0..1usize << sides.len())
            .filter(|bits| {
                let mut levels: BTreeMap<String, bool> =
                    sides.iter().enumerate().map(|(index, side)| (side.to_string(), bits >> index & 1 == 1)).collect();
                levels.insert(input.name.clone(), false);
                let low = function.eval(&levels);
                levels.insert(input.name.clone(), true);
                matches!((low, function.eval(&levels)), (Ok(low), Ok(high)) if low != high)
            })
            .count();
        ensure!(
            seen.len() == sensitising,
            "the conditions from {} cover {} of its {sensitising} side states",
            input.name,
            seen.len()
        );
    }
    Ok(())
}

struct NamedIndex {
    slews_ns: Vec<f64>,
    loads_pf: Vec<f64>,
    delay: String,
    power: String,
}

fn cell_indices(cell: &CellModel) -> Vec<NamedIndex> {
    let mut named: Vec<NamedIndex> = Vec::new();
    for group in cell.outputs.iter().flat_map(|pin| &pin.timing) {
        for (_, table) in tables(group) {
            if find_index(&named, table).is_some() {
                continue;
            }
            let size = format!("{}_{}", table.slews_ns.len(), table.loads_pf.len());
            let same_size = named
                .iter()
                .filter(|index| {
                    index.slews_ns.len() == table.slews_ns.len()
                        && index.loads_pf.len() == table.loads_pf.len()
                })
                .count();
            let suffix = if same_size == 0 {
                size
            } else {
                format!("{size}_{}", same_size + 1)
            };
            named.push(NamedIndex {
                slews_ns: table.slews_ns.clone(),
                loads_pf: table.loads_pf.clone(),
                delay: format!("del_{}_{suffix}", cell.name),
                power: format!("pow_{}_{suffix}", cell.name),
            });
        }
    }
    named
}

fn find_index<'a>(named: &'a [NamedIndex], table: &Table) -> Option<&'a NamedIndex> {
    named
        .iter()
        .find(|index| index.slews_ns == table.slews_ns && index.loads_pf == table.loads_pf)
}

fn write_cell(out: &mut Out, cell: &CellModel, named: &[NamedIndex]) -> Result<()> {
    out.open(&format!("cell (\"{}\")", cell.name));
    out.attribute("area", cell.area);
    out.attribute("cell_leakage_power", cell.cell_leakage_power());
    for state in &cell.leakage {
        for (supply, value) in &state.supplies {
            out.open("leakage_power ()");
            out.attribute("value", *value);
            out.quoted("when", &state.when);
            out.quoted("related_pg_pin", supply);
            out.close();
        }
    }

    // supplies as the kit states them
    for (name, pg_type, bias) in [
        ("VPWR", "primary_power", Some("VPB")),
        ("VGND", "primary_ground", Some("VNB")),
        ("VPB", "nwell", None),
        ("VNB", "pwell", None),
    ] {
        out.open(&format!("pg_pin (\"{name}\")"));
        out.quoted("pg_type", pg_type);
        match bias {
            Some(bias) => out.quoted("related_bias_pin", bias),
            None => out.quoted("physical_connection", "device_layer"),
        }
        out.quoted("voltage_name", name);
        out.close();
    }

    for pin in &cell.inputs {
        write_input(out, pin);
    }
    for pin in &cell.outputs {
        write_output(out, pin, named)?;
    }
    out.close();
    Ok(())
}

fn write_input(out: &mut Out, pin: &InputPin) {
    out.open(&format!("pin (\"{}\")", pin.name));
    out.quoted("direction", "input");
    out.attribute("capacitance", pin.capacitance());
    out.attribute("rise_capacitance", pin.rise_capacitance);
    out.attribute("fall_capacitance", pin.fall_capacitance);
    out.quoted("related_power_pin", "VPWR");
    out.quoted("related_ground_pin", "VGND");
    out.close();
}

fn write_output(out: &mut Out, pin: &OutputPin, named: &[NamedIndex]) -> Result<()> {
    out.open(&format!("pin (\"{}\")", pin.name));
    out.quoted("direction", "output");
    out.quoted("function", &pin.function);
    out.attribute("max_capacitance", pin.max_capacitance);
    out.quoted("related_power_pin", "VPWR");
    out.quoted("related_ground_pin", "VGND");
    for group in &pin.timing {
        write_timing(out, group, named);
    }
    for (related_pin, rise_power, fall_power) in pin.internal_power().with_context(|| format!("pin {}", pin.name))? {
        out.open("internal_power ()");
        out.quoted("related_pin", &related_pin);
        write_table(out, "rise_power", &rise_power, named, false);
        write_table(out, "fall_power", &fall_power, named, false);
        out.close();
    }
    out.close();
    Ok(())
}

fn write_timing(out: &mut Out, group: &TimingGroup, named: &[NamedIndex]) {
    out.open("timing ()");
    out.quoted("related_pin", &group.related_pin);
    out.quoted("timing_sense", group.sense.liberty());
    out.quoted("timing_type", "combinational");
    if let Some(condition) = &group.condition {
        out.quoted("when", &condition.when());
        out.quoted("sdf_cond", &condition.sdf_cond());
    }
    write_table(out, "cell_rise", &group.cell_rise, named, true);
    write_table(out, "cell_fall", &group.cell_fall, named, true);
    write_table(out, "rise_transition", &group.rise_transition, named, true);
    write_table(out, "fall_transition", &group.fall_transition, named, true);
    out.close();
}

fn write_table(out: &mut Out, kind: &str, table: &Table, named: &[NamedIndex], delay: bool) {
    let index = find_index(named, table).expect("every table's index is named");
    let template = if delay { &index.delay } else { &index.power };
    out.open(&format!("{kind} (\"{template}\")"));
    out.line(&format!("index_1(\"{}\");", joined(&table.slews_ns)));
    out.line(&format!("index_2(\"{}\");", joined(&table.loads_pf)));

    let mut rows = String::new();
    for (position, row) in table.values.iter().enumerate() {
        if position == 0 {
            let _ = write!(rows, "values(\"{}\"", joined(row));
        } else {
            rows.push_str(", \\\n");
            for _ in 0..=out.depth {
                rows.push_str("    ");
            }
            let _ = write!(rows, "\"{}\"", joined(row));
        }
    }
    rows.push_str(");");
    out.line(&rows);
    out.close();
}

#[cfg(test)]
mod tests {
    use std::fs;
    use std::path::PathBuf;
    use std::process::Command;

    use super::*;
    use crate::liberty::model::{Condition, Leakage};

    const TIMING_GROUP: &str = include_str!("../../tests/cases/liberty/writer_timing_group.lib");

    fn table(slews_ns: &[f64], loads_pf: &[f64], base: f64) -> Table {
        let values = slews_ns
            .iter()
            .map(|slew| {
                loads_pf
                    .iter()
                    .map(|load| base + 0.2 * slew + 4.0 * load)
                    .collect()
            })
            .collect();
        Table {
            slews_ns: slews_ns.to_vec(),
            loads_pf: loads_pf.to_vec(),
            values,
        }
    }

    fn group(related_pin: &str, slews_ns: &[f64], loads_pf: &[f64]) -> TimingGroup {
        TimingGroup {
            related_pin: related_pin.into(),
            sense: Sense::NegativeUnate,
            condition: None,
            cell_rise: table(slews_ns, loads_pf, 0.02),
            cell_fall: table(slews_ns, loads_pf, 0.015),
            rise_transition: table(slews_ns, loads_pf, 0.014),
            fall_transition: table(slews_ns, loads_pf, 0.008),
            rise_power: table(slews_ns, loads_pf, 0.0077),
            fall_power: table(slews_ns, loads_pf, -0.002),
        }
    }

    fn input(name: &str, rise: f64, fall: f64) -> InputPin {
        InputPin {
            name: name.into(),
            rise_capacitance: rise,
            fall_capacitance: fall,
        }
    }

    fn leakage(when: &str, vpwr_nw: f64, vpb_nw: f64) -> Leakage {
        Leakage {
            when: when.into(),
            supplies: vec![("VPWR".into(), vpwr_nw), ("VPB".into(), vpb_nw)],
        }
    }

    fn inv() -> CellModel {
        let slews = [0.005, 0.05, 0.5, 1.5];
        let loads = [0.0005, 0.005, 0.05, 0.18];
        CellModel {
            name: "sky130_fd_sc_hd__inv_1".into(),
            area: 3.7536,
            inputs: vec![input("A", 0.00239, 0.002214)],
            outputs: vec![OutputPin {
                name: "Y".into(),
                function: "(!A)".into(),
                max_capacitance: 0.18,
                timing: vec![group("A", &slews, &loads)],
            }],
            leakage: vec![leakage("A", 0.0000082, 0.0027028), leakage("!A", 0.0002035, 0.0000001)],
        }
    }

    fn nand2() -> CellModel {
        let slews = [0.005, 0.1, 1.5];
        let loads = [0.0005, 0.01, 0.07];
        CellModel {
            name: "sky130_fd_sc_hd__nand2_1".into(),
            area: 3.7536,
            inputs: vec![input("A", 0.0024, 0.0023), input("B", 0.0024, 0.0022)],
            outputs: vec![OutputPin {
                name: "Y".into(),
                function: "(!A) | (!B)".into(),
                max_capacitance: 0.07,
                timing: vec![group("A", &slews, &loads), group("B", &slews, &loads)],
            }],
            leakage: vec![
                leakage("!A&!B", 0.002, 0.0001),
                leakage("!A&B", 0.003, 0.0002),
                leakage("A&!B", 0.004, 0.0003),
                leakage("A&B", 0.05, 0.0004),
            ],
        }
    }

    fn library(cells: Vec<CellModel>) -> LibraryDoc {
        LibraryDoc {
            name: "pufade_tt_025C_1v80".into(),
            process: 1.0,
            voltage: 1.8,
            temperature: 25.0,
            operating_conditions: "tt_025C_1v80".into(),
            header: crate::liberty::kit::kit_header().unwrap(),
            cells,
            notes: Vec::new(),
        }
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("pufade-writer-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        folder
    }

    /// The group that starts at the first line equal to `head`, up to its
    /// closing brace.
    fn group_text<'a>(text: &'a str, head: &str) -> &'a str {
        let start = text.find(head).unwrap_or_else(|| panic!("no {head:?}"));
        let indent = text[..start].rsplit('\n').next().unwrap();
        let close = format!("\n{indent}}}\n");
        let end = start + text[start..].find(&close).unwrap() + close.len();
        &text[start - indent.len()..end]
    }

    #[test]
    fn numbers_keep_ten_digits() {
        assert_eq!(number(0.002302), "0.002302000000");
        assert_eq!(number(1.8), "1.800000000");
        assert_eq!(number(25.0), "25.00000000");
        assert_eq!(number(-0.0020153), "-0.002015300000");
        assert_eq!(number(0.0), "0.000000000");
        assert_eq!(number(-0.0), "0.000000000");
        assert_eq!(number(1.0 / 3.0), "0.3333333333");
        assert_eq!(number(0.99999999999), "1.000000000");
        assert_eq!(number(1.2345e-5), "0.00001234500000");
        assert_eq!(number(1.2345e-6), "1.234500000e-06");
        assert_eq!(number(1234567890.0), "1234567890.0");
        assert_eq!(number(1.5e10), "1.500000000e+10");
    }

    #[test]
    fn corners_above_125_c_say_their_models_are_extrapolated() {
        let mark = "/* Extrapolated device models";
        for (temperature, marked) in [(125.0, false), (126.0, true), (150.0, true), (25.0, false)] {
            let text = write_library(&LibraryDoc { temperature, ..library(vec![inv()]) }).unwrap();
            let opening: Vec<&str> = text.lines().take_while(|line| !line.starts_with("library")).collect();
            assert_eq!(opening.iter().any(|line| line.starts_with(mark)), marked, "{temperature} C: {opening:?}");
        }
        let text = write_library(&LibraryDoc { temperature: 150.0, ..library(vec![inv()]) }).unwrap();
        assert!(text.contains("qualified up to 125 C, and this corner is at 150 C"), "{}", &text[..300]);
    }

    #[test]
    fn notes_open_the_library() {
        let notes = vec!["Aged by mission profile hot150".to_string()];
        let text = write_library(&LibraryDoc { notes, ..library(vec![inv()]) }).unwrap();
        let opening: Vec<&str> = text.lines().take_while(|line| !line.starts_with("library")).collect();
        assert_eq!(opening.last(), Some(&"/* Aged by mission profile hot150 */"));
        for bad in ["ends */ early", "two\nlines"] {
            assert!(write_library(&LibraryDoc { notes: vec![bad.into()], ..library(vec![inv()]) }).is_err());
        }
    }

    #[test]
    fn two_cells_in_order() {
        let text = write_library(&library(vec![inv(), nand2()])).unwrap();
        let swapped = write_library(&library(vec![nand2(), inv()])).unwrap();
        assert!(swapped.find("cell (\"sky130_fd_sc_hd__nand2_1\")").unwrap() < swapped.find("cell (\"sky130_fd_sc_hd__inv_1\")").unwrap());
        assert!(
            text.starts_with(
                "/* Generated by pufade characterize from its own ngspice runs of the extracted cells. */\n\
                 library (\"pufade_tt_025C_1v80\") {\n    define(driver_model,library,string);\n"
            )
        );
        assert!(text.ends_with("    }\n}\n"));
        assert_eq!(text.matches('{').count(), text.matches('}').count());

        let inv_at = text.find("cell (\"sky130_fd_sc_hd__inv_1\")").unwrap();
        let nand_at = text.find("cell (\"sky130_fd_sc_hd__nand2_1\")").unwrap();
        assert!(inv_at < nand_at);
        for template in [
            "lu_table_template (\"del_sky130_fd_sc_hd__inv_1_4_4\")",
            "power_lut_template (\"pow_sky130_fd_sc_hd__inv_1_4_4\")",
            "lu_table_template (\"del_sky130_fd_sc_hd__nand2_1_3_3\")",
            "power_lut_template (\"pow_sky130_fd_sc_hd__nand2_1_3_3\")",
        ] {
            assert_eq!(text.matches(template).count(), 1, "{template}");
            assert!(text.find(template).unwrap() < inv_at);
        }

        let conditions = group_text(&text, "operating_conditions (\"tt_025C_1v80\")");
        assert!(conditions.contains("process : 1.000000000;"));
        assert!(conditions.contains("voltage : 1.800000000;"));
        assert!(conditions.contains("temperature : 25.00000000;"));
        assert!(conditions.contains("tree_type : \"balanced_tree\";"));
        assert!(text.contains("default_operating_conditions : \"tt_025C_1v80\";"));
        assert!(text.contains("nom_voltage : 1.800000000;"));
        assert!(text.contains("capacitive_load_unit(1.000000000, \"pf\");"));
        assert!(text.contains("voltage_map(\"VPWR\", 1.800000000);"));
        assert!(text.contains("driver_model : \"ramp\";"));

        // nand2: four states, pins A then B, two arcs
        let nand = group_text(&text, "cell (\"sky130_fd_sc_hd__nand2_1\")");
        assert_eq!(nand.matches("leakage_power ()").count(), 8);
        assert!(nand.contains("cell_leakage_power : 0.01500000000;"));
        assert_eq!(nand.matches("related_pg_pin : \"VPWR\";").count(), 4);
        assert_eq!(nand.matches("related_pg_pin : \"VPB\";").count(), 4);
        assert_eq!(nand.matches("pg_pin (").count(), 4);
        assert!(nand.find("pin (\"A\")").unwrap() < nand.find("pin (\"B\")").unwrap());
        assert_eq!(nand.matches("timing ()").count(), 2);
        assert_eq!(nand.matches("internal_power ()").count(), 2);
        assert!(nand.contains("function : \"(!A) | (!B)\";"));

        let pin_a = group_text(nand, "pin (\"A\")");
        assert!(pin_a.contains("capacitance : 0.002400000000;"));
        assert!(pin_a.contains("fall_capacitance : 0.002300000000;"));

        let vpwr = group_text(nand, "pg_pin (\"VPWR\")");
        assert!(vpwr.contains("pg_type : \"primary_power\";"));
        assert!(vpwr.contains("related_bias_pin : \"VPB\";"));
        let vnb = group_text(nand, "pg_pin (\"VNB\")");
        assert!(vnb.contains("physical_connection : \"device_layer\";"));

        let power = group_text(nand, "internal_power ()");
        assert!(power.contains("rise_power (\"pow_sky130_fd_sc_hd__nand2_1_3_3\")"));
        assert!(power.contains("fall_power (\"pow_sky130_fd_sc_hd__nand2_1_3_3\")"));
    }

    #[test]
    fn a_library_at_1v6_reads_back_every_supply_at_1v6() {
        let header = crate::liberty::kit::kit_header().unwrap().at_supply(1.6).unwrap();
        let doc = LibraryDoc {
            name: "pufade_ss_100C_1v60".into(),
            voltage: 1.6,
            temperature: 100.0,
            operating_conditions: "ss_100C_1v60".into(),
            header,
            ..library(vec![inv()])
        };
        let text = write_library(&doc).unwrap();
        let read = crate::liberty::parser::parse(&text, "ss.lib").unwrap();
        let map: Vec<(String, f64)> = read
            .attributes_named("voltage_map")
            .map(|attribute| match &attribute.value {
                crate::liberty::Value::Complex(args) => (args[0].clone(), args[1].parse().unwrap()),
                other => panic!("{other:?}"),
            })
            .collect();
        assert_eq!(map.len(), 8);
        for (name, volts) in &map {
            let ground = ["VGND", "VNB", "VSS"].contains(&name.as_str());
            assert_eq!(*volts, if ground { 0.0 } else { 1.6 }, "{name}");
        }
        assert_eq!(read.simple("nom_voltage"), Some("1.600000000"));
        assert_eq!(read.find("operating_conditions", "ss_100C_1v60").unwrap().simple("voltage"), Some("1.600000000"));
        let corner = crate::kit::Corner::parse("ss_100C_1v60").unwrap();
        crate::liberty::supplies::check_supplies(&read, "ss.lib", &corner).unwrap();

        // the tt header's map under a 1.6 V corner is what the check refuses
        let stale = write_library(&LibraryDoc { header: crate::liberty::kit::kit_header().unwrap(), ..doc }).unwrap();
        let read = crate::liberty::parser::parse(&stale, "stale.lib").unwrap();
        let error = format!("{:#}", crate::liberty::supplies::check_supplies(&read, "stale.lib", &corner).unwrap_err());
        assert!(error.contains("voltage_map VPWR is at 1.8 V") && error.contains("voltage_map VPB is at 1.8 V"), "{error}");
    }

    fn numbers(text: &str) -> Vec<f64> {
        text.split(',')
            .map(|field| field.trim().parse().unwrap())
            .collect()
    }

    #[test]
    fn parses_back() {
        let cells = vec![inv(), nand2()];
        let text = write_library(&library(cells.clone())).unwrap();
        let top = crate::liberty::parser::parse(&text, "written").unwrap();
        assert_eq!(
            (top.kind.as_str(), top.args.as_slice()),
            ("library", ["pufade_tt_025C_1v80".to_string()].as_slice())
        );
        assert_eq!(
            top.complex("define").unwrap(),
            ["driver_model", "library", "string"]
        );
        assert_eq!(top.simple("driver_model"), Some("ramp"));
        assert_eq!(top.groups_of("lu_table_template").count(), 2);
        assert_eq!(top.groups_of("power_lut_template").count(), 2);
        assert_eq!(top.groups_of("cell").count(), 2);

        for model in &cells {
            let cell = top.find("cell", &model.name).unwrap();
            let pins: Vec<&str> = cell.groups_of("pin").map(|pin| pin.args[0].as_str()).collect();
            let inputs = model.inputs.iter().map(|pin| pin.name.as_str());
            let names: Vec<&str> = inputs
                .chain(model.outputs.iter().map(|pin| pin.name.as_str()))
                .collect();
            assert_eq!(pins, names);
            let written: Vec<(String, String, f64)> = cell
                .groups_of("leakage_power")
                .map(|group| {
                    let value = group.simple("value").unwrap().parse().unwrap();
                    (group.simple("when").unwrap().to_string(), group.simple("related_pg_pin").unwrap().to_string(), value)
                })
                .collect();
            let expected: Vec<(String, String, f64)> = model
                .leakage
                .iter()
                .flat_map(|state| state.supplies.iter().map(|(supply, nw)| (state.when.clone(), supply.clone(), *nw)))
                .collect();
            assert_eq!(written.len(), expected.len());
            for (written, expected) in written.iter().zip(&expected) {
                assert_eq!((&written.0, &written.1), (&expected.0, &expected.1));
                assert!((written.2 - expected.2).abs() <= 1e-9 * expected.2.abs());
            }

            let output = cell.find("pin", &model.outputs[0].name).unwrap();
            for (timing, group) in output.groups_of("timing").zip(&model.outputs[0].timing) {
                assert_eq!(timing.simple("related_pin"), Some(group.related_pin.as_str()));
                let written = timing.groups_of("cell_rise").next().unwrap();
                assert_eq!(
                    numbers(&written.complex("index_1").unwrap()[0]),
                    group.cell_rise.slews_ns
                );
                assert_eq!(
                    numbers(&written.complex("index_2").unwrap()[0]),
                    group.cell_rise.loads_pf
                );
                let rows: Vec<Vec<f64>> = written
                    .complex("values")
                    .unwrap()
                    .iter()
                    .map(|row| numbers(row))
                    .collect();
                assert_eq!(rows.len(), group.cell_rise.values.len());
                for (row, expected) in rows.iter().zip(&group.cell_rise.values) {
                    assert_eq!(row.len(), expected.len());
                    for (value, expected) in row.iter().zip(expected) {
                        assert!((value - expected).abs() <= 1e-9 * expected.abs());
                    }
                }
            }
        }
    }

    #[test]
    fn one_timing_group_exactly() {
        let slews = [0.01, 0.5];
        let loads = [0.001, 0.05];
        let mut cell = inv();
        cell.outputs[0].timing = vec![TimingGroup {
            related_pin: "A".into(),
            sense: Sense::NegativeUnate,
            condition: None,
            cell_rise: Table {
                slews_ns: slews.to_vec(),
                loads_pf: loads.to_vec(),
                values: vec![vec![0.0203433, 0.1628902], vec![0.0801236, 0.2799442]],
            },
            cell_fall: table(&slews, &loads, 0.015),
            rise_transition: table(&slews, &loads, 0.014),
            fall_transition: table(&slews, &loads, 0.008),
            rise_power: table(&slews, &loads, 0.0077),
            fall_power: table(&slews, &loads, -0.002),
        }];
        let text = write_library(&library(vec![cell])).unwrap();
        assert_eq!(group_text(&text, "timing ()"), TIMING_GROUP);
    }

    // a2bb2oi_1's B1 moves Y in three side states, each written as a group of its own
    fn a2bb2oi() -> CellModel {
        let slews = [0.005, 0.1, 1.5];
        let loads = [0.0005, 0.01, 0.07];
        let pins = ["A1_N", "A2_N", "B1", "B2"];
        let mut timing: Vec<TimingGroup> = pins.iter().filter(|pin| **pin != "B1").map(|pin| group(pin, &slews, &loads)).collect();
        for (position, levels) in [[false, true, true], [true, false, true], [true, true, true]].iter().enumerate() {
            let mut state = group("B1", &slews, &loads);
            state.condition = Some(Condition(["A1_N", "A2_N", "B2"].iter().map(|pin| pin.to_string()).zip(levels.iter().copied()).collect()));
            state.cell_rise = table(&slews, &loads, 0.03 + 0.01 * position as f64);
            timing.push(state);
        }
        CellModel {
            name: "sky130_fd_sc_hd__a2bb2oi_1".into(),
            area: 8.7584,
            inputs: pins.iter().map(|pin| input(pin, 0.0016, 0.0015)).collect(),
            outputs: vec![OutputPin {
                name: "Y".into(),
                function: "(A1_N&!B1) | (A1_N&!B2) | (A2_N&!B1) | (A2_N&!B2)".into(),
                max_capacitance: 0.07,
                timing,
            }],
            leakage: vec![leakage("!A1_N&!A2_N&!B1&!B2", 0.002, 0.0001)],
        }
    }

    #[test]
    fn a_state_of_three_side_inputs_is_written_as_when_and_sdf_cond() {
        let text = write_library(&library(vec![a2bb2oi()])).unwrap();
        assert_eq!(text.matches("sdf_cond : ").count(), 3);
        assert!(text.contains("when : \"A1_N&!A2_N&B2\";"), "{text}");
        assert!(text.contains("sdf_cond : \"A1_N == 1'b1 && A2_N == 1'b0 && B2 == 1'b1\";"), "{text}");
        assert!(text.contains("sdf_cond : \"A1_N == 1'b0 && A2_N == 1'b1 && B2 == 1'b1\";"), "{text}");

        // a pin pair of one state and one sense is written without a condition
        let text = write_library(&library(vec![inv()])).unwrap();
        assert!(!group_text(&text, "timing ()").contains("when"), "{text}");
    }

    #[test]
    fn each_state_keeps_its_own_tables_in_either_order() {
        let forward = a2bb2oi();
        let mut backward = forward.clone();
        backward.outputs[0].timing.reverse();
        for cell in [forward, backward] {
            let text = write_library(&library(vec![cell])).unwrap();
            let library = crate::liberty::parser::parse(&text, "conditions.lib").unwrap();
            let arcs = crate::liberty::tables::timing_tables(&library).unwrap();
            for (when, base) in [("!A1_N&A2_N&B2", 0.03), ("A1_N&!A2_N&B2", 0.04), ("A1_N&A2_N&B2", 0.05)] {
                let (_, tables) = arcs.iter().find(|(key, _)| key.related_pin == "B1" && key.when == when).unwrap();
                let expected = table(&[0.005, 0.1, 1.5], &[0.0005, 0.01, 0.07], base).values;
                let written = tables["cell_rise"].values.iter().flatten();
                assert!(written.zip(expected.iter().flatten()).all(|(a, b)| (a - b).abs() < 1e-12), "{when}");
            }
        }
    }

    #[test]
    fn bad_conditions_fail() {
        let side = |levels: &[(&str, bool)]| Some(Condition(levels.iter().map(|(pin, high)| (pin.to_string(), *high)).collect()));
        let cases: [(Option<Condition>, &str); 5] = [
            (side(&[("A1_N", true), ("A1_N", false), ("B2", true)]), "A1_N is named twice"),
            (side(&[("A1_N", false), ("A2_N", false), ("B2", true)]), "does not move Y"),
            (side(&[("A1_N", true), ("B1", false), ("B2", true)]), "names the related pin"),
            (side(&[("A1_N", true), ("B2", true)]), "does not name every side input"),
            (None, "an unconditional group would stand beside them"),
        ];
        for (condition, expected) in cases {
            let mut cell = a2bb2oi();
            let last = cell.outputs[0].timing.len() - 1;
            cell.outputs[0].timing[last].condition = condition;
            let error = format!("{:#}", write_library(&library(vec![cell])).unwrap_err());
            assert!(error.contains(expected), "{error}");
        }

        // a state left out, a state written twice, a state of the wrong sense
        let mut short = a2bb2oi();
        short.outputs[0].timing.pop();
        let error = format!("{:#}", write_library(&library(vec![short])).unwrap_err());
        assert!(error.contains("cover 2 of its 3 side states"), "{error}");
        let mut twice = a2bb2oi();
        let copy = twice.outputs[0].timing[3].clone();
        twice.outputs[0].timing[4] = copy;
        let error = format!("{:#}", write_library(&library(vec![twice])).unwrap_err());
        assert!(error.contains("written twice"), "{error}");
        let mut sense = a2bb2oi();
        sense.outputs[0].timing[3].sense = Sense::PositiveUnate;
        let error = format!("{:#}", write_library(&library(vec![sense])).unwrap_err());
        assert!(error.contains("not positive_unate"), "{error}");
    }

    #[test]
    fn second_index_gets_its_own_templates() {
        let mut cell = nand2();
        let wider = [0.005, 0.1, 0.5];
        let loads = [0.0005, 0.01, 0.07];
        cell.outputs[0].timing[1] = group("B", &wider, &loads);
        let text = write_library(&library(vec![cell])).unwrap();
        assert!(text.contains("lu_table_template (\"del_sky130_fd_sc_hd__nand2_1_3_3\")"));
        assert!(text.contains("lu_table_template (\"del_sky130_fd_sc_hd__nand2_1_3_3_2\")"));
        assert!(text.contains("cell_rise (\"del_sky130_fd_sc_hd__nand2_1_3_3_2\")"));
        assert!(text.contains("fall_power (\"pow_sky130_fd_sc_hd__nand2_1_3_3_2\")"));
    }

    #[test]
    fn nan_names_cell_and_table_and_leaves_no_file() {
        let mut cell = nand2();
        cell.outputs[0].timing[1].fall_transition.values[1][2] = f64::NAN;
        let lib = library(vec![inv(), cell]);

        let folder = scratch("nan");
        let path = folder.join("lib").join("pufade.lib");
        let err = format!("{:#}", write_library_file(&lib, &path).unwrap_err());
        assert!(err.contains("sky130_fd_sc_hd__nand2_1"), "{err}");
        assert!(err.contains("from B (negative_unate) fall_transition"), "{err}");
        assert!(err.contains("[1][2] is NaN"), "{err}");
        assert!(!path.exists());
        assert!(!folder.exists() || fs::read_dir(&folder).unwrap().count() == 0);
    }

    #[test]
    fn bad_cells_fail() {
        let mut infinite_area = inv();
        infinite_area.area = f64::INFINITY;
        let mut quoted = inv();
        quoted.outputs[0].function = "\"!A\"".into();
        let mut stray_arc = inv();
        stray_arc.outputs[0].timing[0].related_pin = "B".into();
        let mut ragged = inv();
        ragged.outputs[0].timing[0].rise_power.values[3].pop();
        let mut no_leakage = inv();
        no_leakage.leakage.clear();
        let mut stray_supply = inv();
        stray_supply.leakage[0].supplies[1].0 = "VDD".into();
        let mut no_supply = inv();
        no_supply.leakage[1].supplies.clear();
        for cell in [infinite_area, quoted, stray_arc, ragged, no_leakage, stray_supply, no_supply] {
            assert!(write_library(&library(vec![cell])).is_err());
        }
        assert!(write_library(&library(vec![inv(), inv()])).is_err());

        let mut lib = library(vec![inv()]);
        lib.temperature = f64::NAN;
        assert!(write_library(&lib).is_err());
        let mut lib = library(vec![inv()]);
        lib.header.voltage_map.retain(|(name, _)| name != "VNB");
        assert!(write_library(&lib).is_err());
    }

    #[test]
    fn file_replaces_old_one() {
        let folder = scratch("replace");
        let path = folder.join("new").join("pufade.lib");
        write_library_file(&library(vec![inv()]), &path).unwrap();
        write_library_file(&library(vec![inv(), nand2()]), &path).unwrap();
        let text = fs::read_to_string(&path).unwrap();
        assert!(text.contains("sky130_fd_sc_hd__nand2_1"));
        assert_eq!(fs::read_dir(path.parent().unwrap()).unwrap().count(), 1);
        let _ = fs::remove_dir_all(&folder);
    }

    fn run(tool: &str, command: &mut Command) -> String {
        let output = command
            .output()
            .unwrap_or_else(|err| panic!("cannot run {tool}, which must be on PATH: {err}"));
        let text = format!(
            "{}{}",
            String::from_utf8_lossy(&output.stdout),
            String::from_utf8_lossy(&output.stderr)
        );
        assert!(output.status.success(), "{tool} failed:\n{text}");
        text
    }

    #[test]
    fn opensta_reads_without_warning() {
        let folder = scratch("sta");
        let path = folder.join("pufade.lib");
        write_library_file(&library(vec![inv(), nand2()]), &path).unwrap();
        let script = folder.join("read.tcl");
        fs::write(
            &script,
            format!(
                "read_liberty {{{}}}\nputs \"cells [llength [get_lib_cells pufade_tt_025C_1v80/*]]\"\nexit\n",
                path.display()
            ),
        )
        .unwrap();

        let text = run(
            "sta",
            Command::new("sta")
                .args(["-no_init", "-no_splash", "-exit"])
                .arg(&script),
        );
        assert!(!text.contains("Warning") && !text.contains("Error"), "{text}");
        assert!(text.contains("cells 2"), "{text}");
        let _ = fs::remove_dir_all(&folder);
    }

    #[test]
    fn yosys_reads() {
        let folder = scratch("yosys");
        let path = folder.join("pufade.lib");
        write_library_file(&library(vec![inv(), nand2()]), &path).unwrap();

        let read = format!("read_liberty -lib {}", path.display());
        let text = run("yosys", Command::new("yosys").args(["-p", &read]));
        assert!(!text.contains("ERROR"), "{text}");
        assert!(text.contains("Imported 2 cell types"), "{text}");
        let _ = fs::remove_dir_all(&folder);
    }
}
