// Process kit, corners and device-model header

use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

pub const KIT: &str = "sky130hd";
pub const PDK: &str = "sky130A";

pub fn check_kit(name: &str) -> Result<()> {
    if name != KIT {
        bail!("kit '{name}' is not supported: pufade characterises {KIT} (sky130_fd_sc_hd) only");
    }
    Ok(())
}

/// $PDK_ROOT, checked for sky130A's combined models
pub fn pdk_root() -> Result<PathBuf> {
    let root = std::env::var_os("PDK_ROOT")
        .filter(|v| !v.is_empty())
        .context("PDK_ROOT is not set: point it at the folder that holds sky130A")?;
    let root = PathBuf::from(root);
    let lib = combined_lib(&root);
    if !lib.is_file() {
        bail!("PDK_ROOT={} has no {PDK} device models ({} is missing)", root.display(), lib.display());
    }
    Ok(root)
}

fn combined_lib(root: &Path) -> PathBuf {
    root.join(PDK).join("libs.tech/combined/sky130.lib.spice")
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp_c: f64,
    /// years of the mission profile in an aged corner's name (aged10y)
    pub aged_years: Option<u32>,
    /// resistor and capacitor models, as sign-off's corner keys res and cap
    pub rescap: RcCorner,
}

/// The kit's resistor and capacitor corners, which move together (sections ll and hh)
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub enum RcCorner {
    #[default]
    Nominal,
    Low,
    High,
}

impl RcCorner {
    pub fn parse(text: &str) -> Result<RcCorner> {
        match text {
            "nominal" => Ok(RcCorner::Nominal),
            "low" => Ok(RcCorner::Low),
            "high" => Ok(RcCorner::High),
            other => bail!("res and cap corner '{other}' is not nominal, low or high"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            RcCorner::Nominal => "nominal",
            RcCorner::Low => "low",
            RcCorner::High => "high",
        }
    }

    // the included files of the nominal sections and their replacements
    fn files(self) -> Vec<(&'static str, String)> {
        let level = self.name();
        match self {
            RcCorner::Nominal => Vec::new(),
            _ => vec![
                ("continuous/parameters_res_nom.spice", format!("continuous/parameters_res_{level}.spice")),
                ("continuous/parameters_cap_nom.spice", format!("continuous/parameters_cap_{level}.spice")),
                ("rescap/res_typical__cap_typical.spice", format!("rescap/res_{level}__cap_{level}.spice")),
                ("rescap/res_typical__cap_typical__lin.spice", format!("rescap/res_{level}__cap_{level}__lin.spice")),
            ],
        }
    }
}

impl Corner {
    /// tt_125C_1v80 or tt_150C_1v80_aged10y
    pub fn parse(name: &str) -> Result<Corner> {
        let mut parts = name.split('_');
        let (Some(process), Some(temp), Some(volts)) = (parts.next(), parts.next(), parts.next()) else {
            bail!("corner '{name}' is not PROCESS_TEMPC_VOLTS, e.g. tt_125C_1v80");
        };
        if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
            bail!("corner '{name}': unknown process '{process}'");
        }
        let temp_c = temp
            .strip_suffix('C')
            .map(|t| t.replacen('n', "-", 1))
            .and_then(|t| t.parse::<f64>().ok())
            .with_context(|| format!("corner '{name}': temperature '{temp}' is not like 125C or n40C"))?;
        let vdd = volts
            .replacen('v', ".", 1)
            .parse::<f64>()
            .ok()
            .filter(|v| *v > 0.0)
            .with_context(|| format!("corner '{name}': supply '{volts}' is not like 1v80"))?;
        let aged_years = match parts.next() {
            None => None,
            Some(aged) => Some(
                aged.strip_prefix("aged")
                    .and_then(|years| years.strip_suffix('y'))
                    .and_then(|years| years.parse::<u32>().ok())
                    .with_context(|| format!("corner '{name}': '{aged}' is not like aged10y"))?,
            ),
        };
        if let Some(extra) = parts.next() {
            bail!("corner '{name}': unexpected '{extra}' after the supply and age");
        }
        Ok(Corner { name: name.to_string(), process: process.to_string(), vdd, temp_c, aged_years, rescap: RcCorner::Nominal })
    }

    /// The fresh corner an aged corner was aged from
    pub fn fresh_name(&self) -> String {
        match self.aged_years {
            Some(years) => self.name.trim_end_matches(&format!("_aged{years}y")).to_string(),
            None => self.name.clone(),
        }
    }

    pub fn temp_k(&self) -> f64 {
        self.temp_c + 273.15
    }

    /// Above the kit's qualified range the device models are extrapolated
    pub fn extrapolated(&self) -> bool {
        extrapolated_temperature(self.temp_c)
    }
}

/// The sky130 device models are qualified from -40 C to 125 C
pub const QUALIFIED_MAX_TEMP_C: f64 = 125.0;

pub fn extrapolated_temperature(temp_c: f64) -> bool {
    temp_c > QUALIFIED_MAX_TEMP_C
}

/// We copy the .param and .include lines of the process's section of
/// libs.tech/combined/sky130.lib.spice and include the files directly, because
/// `.lib` costs about 10 s a load.
pub fn model_header(corner: &Corner) -> Result<Vec<String>> {
    section_header(corner, &corner.process)
}

/// The corner's process with the kit's mismatch models (section tt_mm for tt),
/// which draw every device's mismatch when the netlist is read
pub fn mismatch_header(corner: &Corner) -> Result<Vec<String>> {
    section_header(corner, &format!("{}_mm", corner.process))
}

fn section_header(corner: &Corner, section: &str) -> Result<Vec<String>> {
    let root = pdk_root()?;
    let lib = combined_lib(&root);
    let text = fs::read_to_string(&lib).with_context(|| format!("cannot read {}", lib.display()))?;
    section_lines(&text, &lib, corner, section)
}

/// The section's lines, with the resistor and capacitor files of the corner's
/// res and cap level in place of the nominal ones, as sign-off's header has them
fn section_lines(text: &str, lib: &Path, corner: &Corner, section: &str) -> Result<Vec<String>> {
    let folder = lib.parent().context("the combined library has no folder")?;
    let swaps = corner.rescap.files();
    let mut swapped = vec![false; swaps.len()];

    let mut lines = vec![match corner.rescap {
        RcCorner::Nominal => format!("* {} device models", corner.name),
        level => format!("* {} device models, res {}, cap {}", corner.name, level.name(), level.name()),
    }];
    let mut inside = false;
    let mut found = false;
    for (number, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".lib ") && lower[5..].trim() == section {
            inside = true;
            found = true;
            continue;
        }
        if !inside {
            continue;
        }
        if lower.starts_with(".endl") {
            break;
        }
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if lower.starts_with(".param") {
            lines.push(line.to_string());
        } else if let Some(file) = lower.strip_prefix(".include").map(|_| line[8..].trim().trim_matches('"')) {
            let file = match swaps.iter().position(|(nominal, _)| *nominal == file) {
                Some(position) => {
                    swapped[position] = true;
                    swaps[position].1.as_str()
                }
                None => file,
            };
            let path = folder.join(file);
            if !path.is_file() {
                bail!("{}:{}: included file {} is missing", lib.display(), number + 1, path.display());
            }
            lines.push(format!(".include {}", path.display()));
        } else {
            bail!("{}:{}: unexpected line in section {section}: {line}", lib.display(), number + 1);
        }
    }
    if !found {
        bail!("{} has no section {section}", lib.display());
    }
    if let Some(position) = swapped.iter().position(|done| !done) {
        bail!("{}: section {section} does not include {}, so res and cap cannot be set {}", lib.display(), swaps[position].0, corner.rescap.name());
    }
    lines.push(format!(".temp {}", corner.temp_c));
    lines.push(format!(".param vdd={}", corner.vdd));
    Ok(lines)
}

/// Sign-off's header ($SIGNOFF_HEADER), else our own
pub fn header_for(corner: &Corner) -> Result<Vec<String>> {
    match std::env::var_os("SIGNOFF_HEADER") {
        Some(path) if !path.is_empty() => {
            let path = PathBuf::from(path);
            let text = fs::read_to_string(&path).with_context(|| format!("cannot read SIGNOFF_HEADER {}", path.display()))?;
            Ok(text.lines().map(str::to_string).collect())
        }
        _ => model_header(corner),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_names() {
        let corner = Corner::parse("tt_125C_1v80").unwrap();
        assert_eq!((corner.process.as_str(), corner.temp_c, corner.vdd), ("tt", 125.0, 1.8));
        assert!((corner.temp_k() - 398.15).abs() < 1e-9);
        assert_eq!(Corner::parse("ss_n40C_1v60").unwrap().temp_c, -40.0);
        let aged = Corner::parse("tt_150C_1v80_aged10y").unwrap();
        assert_eq!((aged.temp_c, aged.aged_years), (150.0, Some(10)));
        assert_eq!(aged.fresh_name(), "tt_150C_1v80");
        assert_eq!(corner.aged_years, None);
        assert_eq!(corner.fresh_name(), "tt_125C_1v80");
        assert!(Corner::parse("tt_150C_1v80_old").is_err());
        assert!(Corner::parse("tt_150C_1v80_aged10").is_err());
        assert!(Corner::parse("tt_150C_1v80_aged10y_x").is_err());
        assert!(Corner::parse("tt_125_1v80").is_err());
        assert!(Corner::parse("xx_125C_1v80").is_err());
        assert!(Corner::parse("tt").is_err());
    }

    #[test]
    fn res_and_cap_follow_the_corner_keys() {
        let mut corner = Corner::parse("ss_100C_1v60").unwrap();
        let nominal = model_header(&corner).unwrap();
        assert!(nominal[0].ends_with("ss_100C_1v60 device models"));
        let includes = |header: &[String], word: &str| header.iter().filter(|line| line.contains(word)).count();
        assert_eq!(includes(&nominal, "parameters_res_nom.spice"), 1);
        assert_eq!(includes(&nominal, "res_typical__cap_typical"), 2);

        for (level, word) in [(RcCorner::High, "high"), (RcCorner::Low, "low")] {
            corner.rescap = level;
            let header = model_header(&corner).unwrap();
            assert_eq!(header[0], format!("* ss_100C_1v60 device models, res {word}, cap {word}"));
            assert_eq!(header.len(), nominal.len());
            assert_eq!(includes(&header, &format!("parameters_res_{word}.spice")), 1);
            assert_eq!(includes(&header, &format!("parameters_cap_{word}.spice")), 1);
            assert_eq!(includes(&header, &format!("rescap/res_{word}__cap_{word}.spice")), 1);
            assert_eq!(includes(&header, &format!("rescap/res_{word}__cap_{word}__lin.spice")), 1);
            assert_eq!(includes(&header, "_nom.spice") + includes(&header, "typical"), 0);
            // the transistors stay the process's
            assert_eq!(includes(&header, "parameters_fet_ss.spice"), 1);
        }

        // a section without the nominal files cannot take the keys
        let root = pdk_root().unwrap();
        let lib = combined_lib(&root);
        let text = ".lib ss\n.include continuous/parameters_fet_ss.spice\n.endl ss\n";
        let error = section_lines(text, &lib, &corner, "ss").unwrap_err().to_string();
        assert!(error.contains("does not include continuous/parameters_res_nom.spice"), "{error}");
        corner.rescap = RcCorner::Nominal;
        section_lines(text, &lib, &corner, "ss").unwrap();

        assert_eq!(RcCorner::parse("high").unwrap(), RcCorner::High);
        assert!(RcCorner::parse("typical").is_err());
    }

    #[test]
    fn wrong_kit_is_refused() {
        let error = check_kit("nokit").unwrap_err().to_string();
        assert!(error.contains("nokit") && error.contains("sky130hd"), "{error}");
        check_kit("sky130hd").unwrap();
    }
}
