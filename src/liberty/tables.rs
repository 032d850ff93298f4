// Delay and transition tables of a parsed library, keyed by arc

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail, ensure};

use super::model::Table;
use super::parser::Group;

pub const TABLE_KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];

const SLEW_VARIABLE: &str = "input_net_transition";
const LOAD_VARIABLE: &str = "total_output_net_capacitance";

/// One timing group: cell, output pin, related pin, sense, type and when
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcKey {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub sense: String,
    pub timing_type: String,
    pub when: String,
}

impl ArcKey {
    pub fn label(&self) -> String {
        let short = self.cell.trim_start_matches("sky130_fd_sc_hd__");
        let when = if self.when.is_empty() { String::new() } else { format!(" when {}", self.when) };
        format!("{short} {} to {} {}{when}", self.related_pin, self.pin, self.sense)
    }
}

/// Every timing group of the library with its tables, by kind
pub fn timing_tables(library: &Group) -> Result<BTreeMap<ArcKey, BTreeMap<String, Table>>> {
    let mut arcs = BTreeMap::new();
    for cell in library.groups_of("cell") {
        let cell_name = cell.args.first().context("a cell group has no name")?;
        for pin in cell.groups_of("pin") {
            let pin_name = pin.args.first().with_context(|| format!("{cell_name}: a pin group has no name"))?;
            for timing in pin.groups_of("timing") {
                let place = format!("{cell_name} pin {pin_name}, timing at line {}", timing.line);
                let key = ArcKey {
                    cell: cell_name.clone(),
                    pin: pin_name.clone(),
                    related_pin: timing.simple("related_pin").with_context(|| format!("{place} has no related_pin"))?.to_string(),
                    sense: timing.simple("timing_sense").unwrap_or("").to_string(),
                    timing_type: timing.simple("timing_type").unwrap_or("combinational").to_string(),
                    when: timing.simple("when").unwrap_or("").to_string(),
                };
                let mut tables = BTreeMap::new();
                for kind in TABLE_KINDS {
                    if let Some(group) = timing.groups_of(kind).next() {
                        let table = read_table(library, group).with_context(|| format!("{place}, {kind}"))?;
                        tables.insert(kind.to_string(), table);
                    }
                }
                if arcs.insert(key.clone(), tables).is_some() {
                    bail!("{place} repeats the timing group of {}", key.label());
                }
            }
        }
    }
    Ok(arcs)
}

/// A table with its own index or its template's; slew must be index_1 and load index_2
pub fn read_table(library: &Group, group: &Group) -> Result<Table> {
    let template_name = group.args.first().context("the table names no template")?;
    let template = if template_name == "scalar" { None } else { library.find("lu_table_template", template_name) };
    if template_name != "scalar" && template.is_none() {
        bail!("template {template_name} is not in the library");
    }
    if let Some(template) = template {
        let variables = (template.simple("variable_1"), template.simple("variable_2"));
        ensure!(
            variables == (Some(SLEW_VARIABLE), Some(LOAD_VARIABLE)),
            "template {template_name} is {variables:?}, and only {SLEW_VARIABLE} by {LOAD_VARIABLE} is read"
        );
    }
    let index = |name: &str| -> Result<Vec<f64>> {
        let text = group
            .complex(name)
            .or_else(|| template.and_then(|t| t.complex(name)))
            .with_context(|| format!("no {name}"))?;
        numbers(&text.join(","), name)
    };
    let values = group.complex("values").context("no values")?;
    let table = Table {
        slews_ns: index("index_1")?,
        loads_pf: index("index_2")?,
        values: values.iter().enumerate().map(|(row, text)| numbers(text, &format!("values row {row}"))).collect::<Result<_>>()?,
    };
    table.check()?;
    ensure!(table.slews_ns.len() >= 2 && table.loads_pf.len() >= 2, "a table needs two points on each axis");
    Ok(table)
}

fn numbers(text: &str, what: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(str::trim)
        .filter(|item| !item.is_empty())
        .map(|item| item.parse::<f64>().with_context(|| format!("{what}: `{item}` is not a number")))
        .collect()
}

/// Geometric middle of an axis
pub fn axis_centre(axis: &[f64]) -> f64 {
    (axis[0] * axis[axis.len() - 1]).sqrt()
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::liberty::parser::parse;

    pub(crate) const LIBRARY: &str = r#"library (probe) {
    lu_table_template (del_2_3) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01, 0.1");
    }
    lu_table_template (swapped) {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
    }
    cell (inv) {
        pin (Y) {
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise (del_2_3) {
                    values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023");
                }
                cell_fall (del_2_3) {
                    index_1 ("0.02, 0.2");
                    values ("0.031, 0.032, 0.033", "0.041, 0.042, 0.043");
                }
            }
        }
    }
}
"#;

    #[test]
    fn tables_take_their_own_index_or_the_template_s() {
        let library = parse(LIBRARY, "probe.lib").unwrap();
        let arcs = timing_tables(&library).unwrap();
        assert_eq!(arcs.len(), 1);
        let (key, tables) = arcs.iter().next().unwrap();
        assert_eq!(key.label(), "inv A to Y negative_unate");
        assert_eq!(key.timing_type, "combinational");
        let rise = &tables["cell_rise"];
        assert_eq!((rise.slews_ns.clone(), rise.loads_pf.clone()), (vec![0.01, 0.1], vec![0.001, 0.01, 0.1]));
        assert_eq!(rise.values[1], [0.021, 0.022, 0.023]);
        assert_eq!(tables["cell_fall"].slews_ns, [0.02, 0.2]);
        assert!(!tables.contains_key("rise_transition"));
        assert!((axis_centre(&rise.loads_pf) - 0.01).abs() < 1e-15);
    }

    #[test]
    fn bad_tables_fail_naming_the_place() {
        let cases = [
            ("cell_rise (del_2_3)", "cell_rise (missing)", "template missing"),
            ("cell_rise (del_2_3)", "cell_rise (swapped)", "only input_net_transition"),
            ("0.021, 0.022, 0.023", "0.021, 0.022", "row 1 has 2 values"),
            ("0.021, 0.022, 0.023", "0.021, x, 0.023", "`x` is not a number"),
            ("related_pin : \"A\";", "", "no related_pin"),
        ];
        for (from, to, expected) in cases {
            let library = parse(&LIBRARY.replacen(from, to, 1), "probe.lib").unwrap();
            let error = format!("{:#}", timing_tables(&library).unwrap_err());
            assert!(error.contains(expected), "{to}: {error}");
        }
    }
}
