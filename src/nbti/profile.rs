//! Mission profiles: years, temperature, duty, supply, body bias and signal probabilities

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail, ensure};
use serde::Deserialize;

use crate::kit::Corner;

pub const SECONDS_PER_YEAR: f64 = 365.25 * 86400.0;

/// profiles/NAME.toml
#[derive(Debug, Clone, PartialEq)]
pub struct Profile {
    pub name: String,
    pub path: PathBuf,
    pub years: f64,
    pub temperature_c: f64,
    /// share of the lifetime that the part is powered
    pub duty: f64,
    pub vdd_v: f64,
    /// forward bias of the PMOS bodies, VPWR - VPB
    pub body_bias_v: f64,
    pub default_probability: f64,
    /// cell, then pin
    pub probabilities: BTreeMap<String, BTreeMap<String, f64>>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct ProfileFile {
    years: f64,
    temperature_c: f64,
    duty: f64,
    vdd_v: f64,
    body_bias_v: f64,
    signal_probability: toml::Table,
}

impl Profile {
    pub fn load(path: impl AsRef<Path>) -> Result<Profile> {
        let path = path.as_ref();
        let text = fs::read_to_string(path).with_context(|| format!("cannot read mission profile {}", path.display()))?;
        let name = path
            .file_stem()
            .and_then(|stem| stem.to_str())
            .with_context(|| format!("mission profile {} has no name", path.display()))?;
        Profile::parse(&text, name, path).with_context(|| format!("bad mission profile {}", path.display()))
    }

    pub fn parse(text: &str, name: &str, path: &Path) -> Result<Profile> {
        let file: ProfileFile = toml::from_str(text)?;

        let finite = [
            ("years", file.years),
            ("temperature_c", file.temperature_c),
            ("duty", file.duty),
            ("vdd_v", file.vdd_v),
            ("body_bias_v", file.body_bias_v),
        ];
        for (field, value) in finite {
            ensure!(value.is_finite(), "{field} must be finite, got {value}");
        }
        ensure!(file.years >= 0.0, "years must not be negative, got {}", file.years);
        ensure!((0.0..=1.0).contains(&file.duty), "duty must lie in 0 to 1, got {}", file.duty);
        ensure!(file.vdd_v > 0.0, "vdd_v must be positive, got {}", file.vdd_v);
        ensure!(file.temperature_c > -273.15, "temperature_c must lie above absolute zero, got {}", file.temperature_c);

        let mut default_probability = None;
        let mut probabilities = BTreeMap::new();
        for (key, value) in &file.signal_probability {
            if key == "default" {
                default_probability = Some(probability(value, "signal_probability.default")?);
                continue;
            }
            let pins = value
                .as_table()
                .ok_or_else(|| anyhow!("signal_probability.{key} must be a table of pins, got {value}"))?;
            let mut cell = BTreeMap::new();
            for (pin, value) in pins {
                cell.insert(pin.clone(), probability(value, &format!("signal_probability.{key}.{pin}"))?);
            }
            probabilities.insert(key.clone(), cell);
        }
        let default_probability = default_probability.context("missing field `default` in signal_probability")?;

        Ok(Profile {
            name: name.to_string(),
            path: path.to_path_buf(),
            years: file.years,
            temperature_c: file.temperature_c,
            duty: file.duty,
            vdd_v: file.vdd_v,
            body_bias_v: file.body_bias_v,
            default_probability,
            probabilities,
        })
    }

    pub fn lifetime_s(&self) -> f64 {
        self.years * SECONDS_PER_YEAR
    }

    /// The probability of each input in order; a named pin the cell lacks is refused
    pub fn input_probabilities(&self, cell: &str, inputs: &[String]) -> Result<Vec<f64>> {
        let named = self.probabilities.get(cell);
        if let Some(pins) = named {
            for pin in pins.keys() {
                ensure!(
                    inputs.iter().any(|input| input == pin),
                    "signal_probability.{cell}.{pin}: {cell} has no input {pin} (its inputs are {})",
                    inputs.join(", ")
                );
            }
        }
        Ok(inputs
            .iter()
            .map(|input| named.and_then(|pins| pins.get(input)).copied().unwrap_or(self.default_probability))
            .collect())
    }

    /// Every cell the profile names must be among those aged
    pub fn check_cells(&self, cells: &[String]) -> Result<()> {
        for cell in self.probabilities.keys() {
            ensure!(
                cells.iter().any(|aged| aged == cell),
                "signal_probability.{cell}: the cell is not among those aged ({})",
                cells.join(", ")
            );
        }
        Ok(())
    }

    /// An aged corner (tt_150C_1v80_aged10y) must have the profile's temperature, supply and years
    pub fn check_corner(&self, corner: &Corner) -> Result<()> {
        let Some(years) = corner.aged_years else {
            bail!("corner {} is not an aged corner (NAME_agedNy)", corner.name);
        };
        ensure!(
            (corner.temp_c - self.temperature_c).abs() < 1e-9,
            "temperature_c is {} but corner {} is at {} C",
            self.temperature_c,
            corner.name,
            corner.temp_c
        );
        ensure!(
            (corner.vdd - self.vdd_v).abs() < 1e-9,
            "vdd_v is {} but corner {} is at {} V",
            self.vdd_v,
            corner.name,
            corner.vdd
        );
        ensure!(
            (f64::from(years) - self.years).abs() < 1e-9,
            "years is {} but corner {} is aged {years} years",
            self.years,
            corner.name
        );
        Ok(())
    }

    pub fn summary(&self) -> String {
        format!(
            "{} years at {} C, duty {}, VDD {} V, body bias {} V",
            self.years, self.temperature_c, self.duty, self.vdd_v, self.body_bias_v
        )
    }
}

fn probability(value: &toml::Value, field: &str) -> Result<f64> {
    let number = match value {
        toml::Value::Float(number) => *number,
        toml::Value::Integer(number) => *number as f64,
        other => bail!("{field} must be a number, got {other}"),
    };
    ensure!((0.0..=1.0).contains(&number), "{field} must lie in 0 to 1, got {number}");
    Ok(number)
}

#[cfg(test)]
mod tests {
    use super::*;

    const HOT: &str = "years = 10\ntemperature_c = 150\nduty = 1.0\nvdd_v = 1.8\nbody_bias_v = 0.0\n\n[signal_probability]\ndefault = 0.5\n";

    fn parse(text: &str) -> Result<Profile> {
        Profile::parse(text, "hot", Path::new("hot.toml"))
    }

    fn message(text: &str) -> String {
        format!("{:#}", parse(text).unwrap_err())
    }

    fn inputs(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn reads_a_profile() {
        let profile = parse(&format!("{HOT}\n[signal_probability.sky130_fd_sc_hd__nor4_2]\nA = 0.1\nD = 1\n")).unwrap();
        assert_eq!((profile.years, profile.temperature_c, profile.duty), (10.0, 150.0, 1.0));
        assert_eq!((profile.vdd_v, profile.body_bias_v), (1.8, 0.0));
        assert!((profile.lifetime_s() - 315_576_000.0).abs() < 1e-3);
        let pins = inputs(&["A", "B", "C", "D"]);
        assert_eq!(profile.input_probabilities("sky130_fd_sc_hd__nor4_2", &pins).unwrap(), [0.1, 0.5, 0.5, 1.0]);
        assert_eq!(profile.input_probabilities("sky130_fd_sc_hd__inv_1", &inputs(&["A"])).unwrap(), [0.5]);
    }

    #[test]
    fn a_missing_field_is_named() {
        for field in ["years", "temperature_c", "duty", "vdd_v", "body_bias_v"] {
            let text: String = HOT.lines().filter(|line| !line.starts_with(field)).map(|line| format!("{line}\n")).collect();
            assert!(message(&text).contains(field), "{field}: {}", message(&text));
        }
        let text = HOT.replace("default = 0.5\n", "");
        assert!(message(&text).contains("default"), "{}", message(&text));
        let text = HOT.replace("[signal_probability]\ndefault = 0.5\n", "");
        assert!(message(&text).contains("signal_probability"), "{}", message(&text));
    }

    #[test]
    fn values_just_past_each_limit_fail() {
        let cases = [
            ("default = 0.5", "default = 1.0001", "signal_probability.default"),
            ("default = 0.5", "default = -0.0001", "signal_probability.default"),
            ("duty = 1.0", "duty = -0.0001", "duty"),
            ("duty = 1.0", "duty = 1.0001", "duty"),
            ("years = 10", "years = -0.0001", "years"),
            ("vdd_v = 1.8", "vdd_v = 0.0", "vdd_v"),
            ("default = 0.5", "default = \"half\"", "signal_probability.default"),
        ];
        for (from, to, field) in cases {
            let text = HOT.replace(from, to);
            let message = message(&text);
            assert!(message.contains(field), "{to}: {message}");
        }
        let pin = format!("{HOT}[signal_probability.sky130_fd_sc_hd__nor4_2]\nB = 1.0001\n");
        assert!(message(&pin).contains("signal_probability.sky130_fd_sc_hd__nor4_2.B"), "{}", message(&pin));

        // the limits themselves are legal
        for (from, to) in [("default = 0.5", "default = 0"), ("default = 0.5", "default = 1"), ("duty = 1.0", "duty = 0"), ("years = 10", "years = 0")] {
            parse(&HOT.replace(from, to)).unwrap();
        }
    }

    #[test]
    fn an_unknown_pin_or_cell_fails() {
        let profile = parse(&format!("{HOT}[signal_probability.sky130_fd_sc_hd__nor4_2]\nE = 0.2\n")).unwrap();
        let error = profile.input_probabilities("sky130_fd_sc_hd__nor4_2", &inputs(&["A", "B", "C", "D"])).unwrap_err().to_string();
        assert!(error.contains("signal_probability.sky130_fd_sc_hd__nor4_2.E"), "{error}");

        let error = profile.check_cells(&inputs(&["sky130_fd_sc_hd__inv_1"])).unwrap_err().to_string();
        assert!(error.contains("signal_probability.sky130_fd_sc_hd__nor4_2"), "{error}");
        profile.check_cells(&inputs(&["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor4_2"])).unwrap();

        let flat = format!("{HOT}A = 0.2\n");
        assert!(message(&flat).contains("signal_probability.A"), "{}", message(&flat));
    }

    #[test]
    fn garbled_or_unknown_keys_fail() {
        assert!(parse("years = 10\ntemperature_c = [").is_err());
        assert!(message(&format!("hours = 3\n{HOT}")).contains("hours"));
        assert!(Profile::load("profiles/nokit.toml").is_err());
    }

    #[test]
    fn the_corner_must_match() {
        let profile = parse(HOT).unwrap();
        profile.check_corner(&Corner::parse("tt_150C_1v80_aged10y").unwrap()).unwrap();
        let cases = [
            ("tt_125C_1v80_aged10y", "temperature_c"),
            ("tt_150C_1v60_aged10y", "vdd_v"),
            ("tt_150C_1v80_aged9y", "years"),
            ("tt_150C_1v80", "not an aged corner"),
        ];
        for (corner, field) in cases {
            let error = profile.check_corner(&Corner::parse(corner).unwrap()).unwrap_err().to_string();
            assert!(error.contains(field), "{corner}: {error}");
        }
    }
}
