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

/// Panics unless 0 < first < last, both finite, and count >= 2.
pub fn geometric(first: f64, last: f64, count: usize) -> Vec<f64> {
    assert!(
        first.is_finite() && last.is_finite() && 0.0 < first && first < last && count >= 2,
        "no geometric series from {first} to {last} in {count} points"
    );
    let ratio = last / first;
    let mut points: Vec<f64> = (0..count)
        .map(|index| first * ratio.powf(index as f64 / (count - 1) as f64))
        .collect();
    points[count - 1] = last;
    points
}

pub(crate) fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    ensure!(
        axis.len() >= 2,
        "the {name} has {} points, fewer than 2",
        axis.len()
    );
    if let Some(bad) = axis.iter().find(|value| !value.is_finite()) {
        bail!("the {name} holds {bad}");
    }
    if let Some(index) = axis.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!(
            "the {name} does not rise from point {index} ({}) to {} ({})",
            axis[index],
            index + 1,
            axis[index + 1]
        );
    }
    Ok(())
}

pub(crate) fn check_table(table: &Table) -> Result<()> {
    check_axis("slew axis", &table.slews_ns)?;
    check_axis("load axis", &table.loads_pf)?;
    table.check()
}

/// The right end of the axis falls in the last interval.
fn interval(name: &str, axis: &[f64], point: f64) -> Result<usize> {
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    ensure!(
        point.is_finite() && first <= point && point <= last,
        "{name} {point} is outside the table's {first} to {last}"
    );
    Ok(axis[1..axis.len() - 1].partition_point(|&value| value <= point))
}

/// Linear in slew and in load, as OpenSTA reads a table. We refuse to
/// extrapolate, so a point outside the table is an error.
pub fn bilinear(table: &Table, slew_ns: f64, load_pf: f64) -> Result<f64> {
    check_table(table)?;
    let i = interval("slew", &table.slews_ns, slew_ns)?;
    let j = interval("load", &table.loads_pf, load_pf)?;
    Ok(bilinear_in(table, i, j, slew_ns, load_pf))
}

pub(crate) fn bilinear_in(table: &Table, i: usize, j: usize, slew_ns: f64, load_pf: f64) -> f64 {
    let (s0, s1) = (table.slews_ns[i], table.slews_ns[i + 1]);
    let (l0, l1) = (table.loads_pf[j], table.loads_pf[j + 1]);
    let t = (slew_ns - s0) / (s1 - s0);
    let u = (load_pf - l0) / (l1 - l0);
    let v = &table.values;
    let low = v[i][j] + u * (v[i][j + 1] - v[i][j]);
    let high = v[i + 1][j] + u * (v[i + 1][j + 1] - v[i + 1][j]);
    low + t * (high - low)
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

    // corners of the last cell: 5 and 9 at slew 0.1, 10 and 20 at slew 0.5
    fn three_by_three() -> Table {
        Table {
            slews_ns: vec![0.01, 0.1, 0.5],
            loads_pf: vec![0.001, 0.01, 0.05],
            values: vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 9.0], vec![6.0, 10.0, 20.0]],
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1.0)
    }

    #[test]
    #[should_panic]
    fn geometric_needs_two_points() {
        geometric(0.005, 1.5, 1);
    }

    #[test]
    fn bilinear_in_last_interval_off_grid() {
        // slew 0.2 in [0.1, 0.5]: t = 0.1 / 0.4 = 0.25
        // load 0.03 in [0.01, 0.05]: u = 0.02 / 0.04 = 0.5
        // at slew 0.1: 5 + 0.5 * (9 - 5) = 7
        // at slew 0.5: 10 + 0.5 * (20 - 10) = 15
        // result: 7 + 0.25 * (15 - 7) = 9
        let value = bilinear(&three_by_three(), 0.2, 0.03).unwrap();
        assert!(close(value, 9.0), "{value}");
    }

    #[test]
    fn bilinear_in_first_interval_off_grid() {
        // slew 0.04: t = 0.03 / 0.09 = 1/3, load 0.004: u = 0.003 / 0.009 = 1/3
        // at slew 0.01: 1 + (2 - 1) / 3 = 4/3
        // at slew 0.1: 3 + (5 - 3) / 3 = 11/3
        // result: 4/3 + (11/3 - 4/3) / 3 = 19/9
        let value = bilinear(&three_by_three(), 0.04, 0.004).unwrap();
        assert!(close(value, 19.0 / 9.0), "{value}");
    }

    #[test]
    fn bilinear_limits() {
        let table = three_by_three();
        assert_eq!(bilinear(&table, 0.5, 0.05).unwrap(), 20.0);
        assert_eq!(bilinear(&table, 0.01, 0.001).unwrap(), 1.0);
        assert!(bilinear(&table, 0.5 + 1e-9, 0.03).is_err());
        assert!(bilinear(&table, 0.01 - 1e-9, 0.03).is_err());
        assert!(bilinear(&table, 0.2, 0.05 + 1e-9).is_err());
        assert!(bilinear(&table, 0.2, 0.001 - 1e-9).is_err());
    }

    #[test]
    fn bilinear_bad_input() {
        let table = three_by_three();
        assert!(bilinear(&table, f64::NAN, 0.03).is_err());
        assert!(bilinear(&table, 0.2, f64::NAN).is_err());

        let mut holed = table.clone();
        holed.values[1][1] = f64::NAN;
        assert!(bilinear(&holed, 0.2, 0.03).is_err());

        let mut flat = table.clone();
        flat.slews_ns = vec![0.01, 0.1, 0.1];
        assert!(bilinear(&flat, 0.05, 0.03).is_err());

        let single = Table {
            slews_ns: vec![0.1],
            loads_pf: vec![0.01, 0.05],
            values: vec![vec![1.0, 2.0]],
        };
        assert!(bilinear(&single, 0.1, 0.03).is_err());

        let mut short = table;
        short.values[2].pop();
        assert!(bilinear(&short, 0.2, 0.03).is_err());
    }
}
