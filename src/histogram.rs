// Histograms over fixed bin edges, as Markdown tables and CSV

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{Result, bail, ensure};

/// Counts over the bins [edge k, edge k+1), the last bin closed at its upper
/// edge, with what falls outside kept apart rather than dropped
#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub edges: Vec<f64>,
    pub counts: Vec<usize>,
    pub below: usize,
    pub above: usize,
    /// every value added, for the mean and the extremes
    pub values: Vec<f64>,
}

impl Histogram {
    pub fn new(edges: &[f64]) -> Result<Histogram> {
        ensure!(edges.len() >= 2, "a histogram needs two bin edges, got {}", edges.len());
        ensure!(edges.iter().all(|edge| edge.is_finite()), "bin edges {edges:?} hold a value that is not finite");
        ensure!(edges.windows(2).all(|pair| pair[0] < pair[1]), "bin edges {edges:?} do not rise");
        Ok(Histogram { edges: edges.to_vec(), counts: vec![0; edges.len() - 1], below: 0, above: 0, values: Vec::new() })
    }

    pub fn add(&mut self, value: f64) -> Result<()> {
        ensure!(value.is_finite(), "cannot bin {value}");
        let last = self.edges[self.edges.len() - 1];
        if value < self.edges[0] {
            self.below += 1;
        } else if value > last {
            self.above += 1;
        } else if value == last {
            *self.counts.last_mut().expect("two edges at least") += 1;
        } else {
            let bin = self.edges.partition_point(|edge| *edge <= value) - 1;
            self.counts[bin] += 1;
        }
        self.values.push(value);
        Ok(())
    }

    pub fn total(&self) -> usize {
        self.values.len()
    }

    pub fn mean(&self) -> Option<f64> {
        (!self.values.is_empty()).then(|| self.values.iter().sum::<f64>() / self.values.len() as f64)
    }

    pub fn least(&self) -> Option<f64> {
        self.values.iter().copied().reduce(f64::min)
    }

    pub fn greatest(&self) -> Option<f64> {
        self.values.iter().copied().reduce(f64::max)
    }
}

/// One histogram a column (a corner or an edge) and class, all on the same edges
#[derive(Debug, Clone)]
pub struct Classed {
    pub edges: Vec<f64>,
    pub histograms: BTreeMap<(String, String), Histogram>,
}

impl Classed {
    pub fn new(edges: &[f64]) -> Result<Classed> {
        Histogram::new(edges)?;
        Ok(Classed { edges: edges.to_vec(), histograms: BTreeMap::new() })
    }

    /// A value of a class in a column; a missing value (None) fails, naming both
    pub fn add(&mut self, column: &str, class: &str, value: Option<f64>) -> Result<()> {
        let Some(value) = value else { bail!("{column} {class}: a value is missing") };
        let fresh = Histogram::new(&self.edges)?;
        self.histograms.entry((column.to_string(), class.to_string())).or_insert(fresh).add(value).map_err(|error| error.context(format!("{column} {class}")))
    }

    pub fn columns(&self) -> Vec<&str> {
        let mut columns: Vec<&str> = self.histograms.keys().map(|(column, _)| column.as_str()).collect();
        columns.dedup();
        columns
    }

    /// Every class of one column together, or of every column with None
    pub fn pooled(&self, column: Option<&str>) -> Result<Histogram> {
        let mut all = Histogram::new(&self.edges)?;
        for ((name, _), histogram) in &self.histograms {
            if column.is_none_or(|column| column == name) {
                for value in &histogram.values {
                    all.add(*value)?;
                }
            }
        }
        Ok(all)
    }

    /// Bin labels, e.g. "-2 to -1", with the outside bins first and last
    pub fn bin_labels(&self, digits: usize) -> Vec<String> {
        let mut labels = vec![format!("below {:.digits$}", self.edges[0])];
        labels.extend(self.edges.windows(2).map(|pair| format!("{:.digits$} to {:.digits$}", pair[0], pair[1])));
        labels.push(format!("above {:.digits$}", self.edges[self.edges.len() - 1]));
        labels
    }

    /// A Markdown table of bins by column, every class pooled, with the
    /// counts, means and extremes below
    pub fn markdown(&self, bin_heading: &str, digits: usize) -> Result<String> {
        let mut text = String::new();
        let columns = self.columns();
        writeln!(text, "| {bin_heading} | {} | all |", columns.join(" | "))?;
        writeln!(text, "|---|{}---:|", "---:|".repeat(columns.len()))?;
        let mut pooled = columns.iter().map(|column| self.pooled(Some(column))).collect::<Result<Vec<Histogram>>>()?;
        pooled.push(self.pooled(None)?);
        let counts = |histogram: &Histogram| -> Vec<usize> {
            let mut counts = vec![histogram.below];
            counts.extend(&histogram.counts);
            counts.push(histogram.above);
            counts
        };
        for (row, label) in self.bin_labels(digits).iter().enumerate() {
            let cells: Vec<String> = pooled.iter().map(|histogram| counts(histogram)[row].to_string()).collect();
            writeln!(text, "| {label} | {} |", cells.join(" | "))?;
        }
        for (name, value) in [("count", Histogram::total as fn(&Histogram) -> usize)] {
            let cells: Vec<String> = pooled.iter().map(|histogram| value(histogram).to_string()).collect();
            writeln!(text, "| {name} | {} |", cells.join(" | "))?;
        }
        let finer = digits + 1;
        for (name, value) in [("mean", Histogram::mean as fn(&Histogram) -> Option<f64>), ("least", Histogram::least), ("greatest", Histogram::greatest)] {
            let cells: Vec<String> = pooled.iter().map(|histogram| value(histogram).map(|v| format!("{v:.finer$}")).unwrap_or_default()).collect();
            writeln!(text, "| {name} | {} |", cells.join(" | "))?;
        }
        Ok(text)
    }

    /// Column, class, count and mean of every class whose mean lies outside
    /// plus or minus `limit` of `centre`
    pub fn away_from(&self, centre: f64, limit: f64) -> Vec<(&str, &str, usize, f64)> {
        self.histograms
            .iter()
            .filter_map(|((column, class), histogram)| {
                let mean = histogram.mean()?;
                ((mean - centre).abs() > limit).then_some((column.as_str(), class.as_str(), histogram.total(), mean))
            })
            .collect()
    }

    /// One row a column and class: its counts in every bin, the outside bins first and last
    pub fn csv(&self, header_comment: &str) -> String {
        let edges: Vec<String> = self.edges.iter().map(|edge| edge.to_string()).collect();
        let mut text = format!("# {header_comment}\n# edges {}\ncolumn,class,below", edges.join(" "));
        for index in 0..self.edges.len() - 1 {
            text += &format!(",bin{}", index + 1);
        }
        text += ",above\n";
        for ((column, class), histogram) in &self.histograms {
            let mut counts = vec![histogram.below];
            counts.extend(&histogram.counts);
            counts.push(histogram.above);
            let counts: Vec<String> = counts.iter().map(|count| count.to_string()).collect();
            text += &format!("{column},\"{class}\",{}\n", counts.join(","));
        }
        text
    }
}

/// Edges from `first` to `last` in steps of `step`
pub fn steps(first: f64, last: f64, step: f64) -> Vec<f64> {
    let count = ((last - first) / step).round() as usize;
    (0..=count).map(|index| first + step * index as f64).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_value_on_an_edge_goes_to_the_bin_above_it() {
        let mut histogram = Histogram::new(&[-1.0, 0.0, 1.0, 2.0]).unwrap();
        for value in [-1.0, 0.0, 0.5, 1.0, 2.0] {
            histogram.add(value).unwrap();
        }
        assert_eq!(histogram.counts, [1, 2, 2]);
        assert_eq!((histogram.below, histogram.above), (0, 0));
    }

    #[test]
    fn values_past_either_end_are_kept_apart() {
        let mut histogram = Histogram::new(&[-1.0, 0.0, 1.0]).unwrap();
        histogram.add(1.0 + 1e-12).unwrap();
        histogram.add(-1.0 - 1e-12).unwrap();
        assert_eq!((histogram.below, histogram.counts.clone(), histogram.above), (1, vec![0, 0], 1));
        assert_eq!(histogram.total(), 2);
    }

    #[test]
    fn nan_missing_values_and_bad_edges_fail() {
        let mut histogram = Histogram::new(&[0.0, 1.0]).unwrap();
        assert!(histogram.add(f64::NAN).is_err());
        assert!(histogram.add(f64::INFINITY).is_err());
        let mut classed = Classed::new(&[0.0, 1.0]).unwrap();
        assert!(classed.add("tt_025C_1v80", "inv_1 A to Y rise", None).unwrap_err().to_string().contains("inv_1 A to Y rise"));
        assert!(classed.add("tt_025C_1v80", "inv_1 A to Y rise", Some(f64::NAN)).is_err());
        assert!(Histogram::new(&[1.0]).is_err());
        assert!(Histogram::new(&[1.0, 0.5]).is_err());
        assert!(Histogram::new(&[0.0, f64::NAN]).is_err());
    }

    #[test]
    fn columns_pool_their_classes_and_an_empty_class_counts_nothing() {
        let mut classed = Classed::new(&[0.0, 1.0, 2.0]).unwrap();
        classed.add("hot", "b", Some(1.5)).unwrap();
        classed.add("cold", "a", Some(0.5)).unwrap();
        classed.add("cold", "b", Some(2.5)).unwrap();
        classed.histograms.insert(("hot".into(), "empty".into()), Histogram::new(&[0.0, 1.0, 2.0]).unwrap());
        let table = classed.markdown("Bin", 1).unwrap();
        assert!(table.starts_with("| Bin | cold | hot | all |\n"), "{table}");
        assert!(table.contains("| 0.0 to 1.0 | 1 | 0 | 1 |"), "{table}");
        assert!(table.contains("| above 2.0 | 1 | 0 | 1 |"), "{table}");
        assert!(table.contains("| count | 2 | 1 | 3 |"), "{table}");
        assert!(table.contains("| mean | 1.50 | 1.50 | 1.50 |"), "{table}");

        // away from 1 by more than 0.6: a at 0.5 is not, b at 2.5 is
        assert_eq!(classed.away_from(1.0, 0.6), [("cold", "b", 1, 2.5)]);
        let csv = classed.csv("made in a test");
        assert!(csv.contains("# edges 0 1 2\ncolumn,class,below,bin1,bin2,above\n"), "{csv}");
        assert!(csv.contains("cold,\"a\",0,1,0,0\n") && csv.contains("hot,\"empty\",0,0,0,0\n"), "{csv}");
    }

    #[test]
    fn steps_end_on_the_last_edge() {
        let edges = steps(-10.0, 10.0, 1.0);
        assert_eq!((edges.len(), edges[0], edges[20]), (21, -10.0, 10.0));
    }
}
