// Cells as a Liberty library holds them, in its units

use std::collections::BTreeMap;

// input slew (ns) by output load (pF)
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    /// values[slew][load]
    pub values: Vec<Vec<f64>>,
}

impl Table {
    pub fn check(&self) -> anyhow::Result<()> {
        use anyhow::{bail, ensure};
        for (axis_name, axis) in [("index_1", &self.slews_ns), ("index_2", &self.loads_pf)] {
            ensure!(!axis.is_empty(), "{axis_name} is empty");
            if let Some(position) = axis.iter().position(|value| !value.is_finite()) {
                bail!("{axis_name} point {position} is {}", axis[position]);
            }
            if let Some(position) = axis.windows(2).position(|pair| pair[1] <= pair[0]) {
                bail!("{axis_name} does not rise after point {position}");
            }
        }
        ensure!(self.values.len() == self.slews_ns.len(), "{} rows of values for {} slews", self.values.len(), self.slews_ns.len());
        for (row_index, row) in self.values.iter().enumerate() {
            ensure!(row.len() == self.loads_pf.len(), "row {row_index} has {} values for {} loads", row.len(), self.loads_pf.len());
            if let Some(column) = row.iter().position(|value| !value.is_finite()) {
                bail!("value [{row_index}][{column}] is {}", row[column]);
            }
        }
        Ok(())
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
}

impl Sense {
    pub fn liberty(&self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
        }
    }
}

/// The level of every side input under which a timing group holds
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Condition(pub Vec<(String, bool)>);

impl Condition {
    /// Liberty's form, e.g. "A1_N&!A2_N&B2"
    pub fn when(&self) -> String {
        self.0.iter().map(|(pin, high)| if *high { pin.clone() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
    }

    /// SDF's form, e.g. "A1_N == 1'b1 && A2_N == 1'b0 && B2 == 1'b1"
    pub fn sdf_cond(&self) -> String {
        self.0.iter().map(|(pin, high)| format!("{pin} == 1'b{}", u8::from(*high))).collect::<Vec<_>>().join(" && ")
    }

    pub fn levels(&self) -> BTreeMap<String, bool> {
        self.0.iter().cloned().collect()
    }
}

/// One side state of a pin pair, under its condition, or every side state of
/// one sense where the pair has no other
#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub related_pin: String,
    pub sense: Sense,
    /// None where the pin pair has one side state and one sense
    pub condition: Option<Condition>,
    /// ns
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// internal energy in pJ (1 V x 1 pF), by the output's edge
    pub rise_power: Table,
    pub fall_power: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPin {
    pub name: String,
    /// pF
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

impl InputPin {
    pub fn capacitance(&self) -> f64 {
        self.rise_capacitance.max(self.fall_capacitance)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPin {
    pub name: String,
    /// Liberty function as the kit writes it, e.g. "(!A)"
    pub function: String,
    /// pF
    pub max_capacitance: f64,
    pub timing: Vec<TimingGroup>,
}

impl OutputPin {
    /// One internal_power group a related pin, as the kit writes them. A
    /// non-unate pin has two timing groups, and each of its energy tables takes
    /// the greater entry of the two, so the pin's energy is that of its worst
    /// side state on either sense.
    pub fn internal_power(&self) -> anyhow::Result<Vec<(String, Table, Table)>> {
        let mut found: Vec<(String, Table, Table)> = Vec::new();
        for group in &self.timing {
            match found.iter_mut().find(|(pin, _, _)| *pin == group.related_pin) {
                Some((pin, rise, fall)) => {
                    *rise = greater(rise, &group.rise_power).map_err(|e| e.context(format!("rise_power from {pin}")))?;
                    *fall = greater(fall, &group.fall_power).map_err(|e| e.context(format!("fall_power from {pin}")))?;
                }
                None => found.push((group.related_pin.clone(), group.rise_power.clone(), group.fall_power.clone())),
            }
        }
        Ok(found)
    }
}

// entry by entry, on one index
fn greater(first: &Table, second: &Table) -> anyhow::Result<Table> {
    anyhow::ensure!(
        first.slews_ns == second.slews_ns && first.loads_pf == second.loads_pf,
        "the timing groups of one pin have different indices"
    );
    let values = first
        .values
        .iter()
        .zip(&second.values)
        .map(|(a, b)| a.iter().zip(b).map(|(x, y)| x.max(*y)).collect())
        .collect();
    Ok(Table { slews_ns: first.slews_ns.clone(), loads_pf: first.loads_pf.clone(), values })
}

// one input state, nW by pg_pin
#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    /// e.g. "!A&B"
    pub when: String,
    /// e.g. [("VPWR", 0.0002), ("VPB", 0.0027)]
    pub supplies: Vec<(String, f64)>,
}

impl Leakage {
    pub fn total_nw(&self) -> f64 {
        self.supplies.iter().map(|(_, nw)| nw).sum()
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellModel {
    pub name: String,
    /// um^2, from the kit's LEF
    pub area: f64,
    pub inputs: Vec<InputPin>,
    pub outputs: Vec<OutputPin>,
    pub leakage: Vec<Leakage>,
}

impl CellModel {
    pub fn cell_leakage_power(&self) -> f64 {
        self.leakage.iter().map(Leakage::total_nw).sum::<f64>() / self.leakage.len().max(1) as f64
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(values: [[f64; 2]; 2]) -> Table {
        Table { slews_ns: vec![0.01, 0.1], loads_pf: vec![0.001, 0.01], values: values.iter().map(|row| row.to_vec()).collect() }
    }

    fn group(pin: &str, sense: Sense, rise: [[f64; 2]; 2], fall: [[f64; 2]; 2]) -> TimingGroup {
        let delay = table([[0.1, 0.2], [0.3, 0.4]]);
        TimingGroup {
            related_pin: pin.into(),
            sense,
            condition: None,
            cell_rise: delay.clone(),
            cell_fall: delay.clone(),
            rise_transition: delay.clone(),
            fall_transition: delay,
            rise_power: table(rise),
            fall_power: table(fall),
        }
    }

    fn pin(timing: Vec<TimingGroup>) -> OutputPin {
        OutputPin { name: "Y".into(), function: "(A^B)".into(), max_capacitance: 0.1, timing }
    }

    #[test]
    fn a_non_unate_pin_takes_the_greater_energy_of_each_entry() {
        let positive = group("A", Sense::PositiveUnate, [[1.0, 5.0], [2.0, -3.0]], [[7.0, 1.0], [0.5, 0.2]]);
        let negative = group("A", Sense::NegativeUnate, [[3.0, 2.0], [2.5, -4.0]], [[6.0, 2.0], [0.4, 0.3]]);
        let other = group("B", Sense::PositiveUnate, [[9.0, 9.0], [9.0, 9.0]], [[8.0, 8.0], [8.0, 8.0]]);
        for timing in [vec![positive.clone(), negative.clone(), other.clone()], vec![negative, positive, other]] {
            let power = pin(timing).internal_power().unwrap();
            let pins: Vec<&str> = power.iter().map(|(name, _, _)| name.as_str()).collect();
            assert_eq!(pins, ["A", "B"]);
            assert_eq!(power[0].1.values, [[3.0, 5.0], [2.5, -3.0]]);
            assert_eq!(power[0].2.values, [[7.0, 2.0], [0.5, 0.3]]);
            assert_eq!(power[1].1.values, [[9.0, 9.0], [9.0, 9.0]]);
        }
    }

    #[test]
    fn groups_of_one_pin_on_different_indices_fail() {
        let positive = group("A", Sense::PositiveUnate, [[1.0, 5.0], [2.0, 3.0]], [[7.0, 1.0], [0.5, 0.2]]);
        let mut negative = group("A", Sense::NegativeUnate, [[3.0, 2.0], [2.5, 4.0]], [[6.0, 2.0], [0.4, 0.3]]);
        negative.rise_power.loads_pf = vec![0.001, 0.02];
        let error = format!("{:#}", pin(vec![positive, negative]).internal_power().unwrap_err());
        assert!(error.contains("different indices") && error.contains("rise_power from A"), "{error}");
    }
}
