// Cells as a Liberty library holds them, in its units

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

// all side states of one sense
#[derive(Debug, Clone, PartialEq)]
pub struct TimingGroup {
    pub related_pin: String,
    pub sense: Sense,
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
