// The kit's transistor models cut down to the devices and bins that a cell uses

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex, PoisonError};

use anyhow::{Context, Result, bail, ensure};

use crate::kit::{Corner, model_header};
use crate::spice::{ElementKind, Subckt};

/// The file of the section that holds every transistor model
const FET_MODELS: &str = "continuous/models_fet.spice";

/// Files of the section that hold no model a standard cell's transistors use:
/// bipolars, diodes, resistors, capacitors, and the legacy and SRAM devices
const LEFT_OUT: [&str; 7] = [
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "/corners/",
    "/rescap/",
    "specialized_cells.spice",
];

// The models' instance sizes are in um and their bin edges in m (scale=1.0u),
// and a size on a bin edge is kept in both bins.
const SCALE_M: f64 = 1e-6;
const EDGE_SHARE: f64 = 1e-9;

/// One transistor of a cell: its model's subcircuit and its size
#[derive(Debug, Clone, PartialEq)]
pub struct Transistor {
    pub model: String,
    pub width_um: f64,
    pub length_um: f64,
}

impl Transistor {
    pub fn of_cell(cell: &Subckt) -> Result<Vec<Transistor>> {
        let mut found = Vec::new();
        for element in &cell.elements {
            let ElementKind::Mosfet { model, .. } = &element.kind else { continue };
            let fingers = match element.param("nf") {
                Some(_) => element.param_f64("nf")?,
                None => 1.0,
            };
            ensure!(fingers > 0.0, "{} of {} has nf = {fingers}", element.name, cell.name);
            found.push(Transistor {
                model: model.to_ascii_lowercase(),
                width_um: element.param_f64("w")? / fingers,
                length_um: element.param_f64("l")?,
            });
        }
        ensure!(!found.is_empty(), "{} has no transistor", cell.name);
        Ok(found)
    }
}

/// One `.model` card of a device's subcircuit, with its bin
#[derive(Debug, Clone)]
struct Bin {
    text: String,
    length_m: (f64, f64),
    width_m: (f64, f64),
}

impl Bin {
    fn holds(&self, transistor: &Transistor) -> bool {
        let inside = |value: f64, (low, high): (f64, f64)| value >= low * (1.0 - EDGE_SHARE) && value <= high * (1.0 + EDGE_SHARE);
        inside(transistor.length_um * SCALE_M, self.length_m) && inside(transistor.width_um * SCALE_M, self.width_m)
    }
}

/// A device's subcircuit in the order of its lines: text, and model cards
#[derive(Debug, Clone)]
enum Part {
    Text(String),
    Card(Bin),
}

/// Every transistor subcircuit of the models file, by name
pub struct FetModels {
    path: PathBuf,
    devices: BTreeMap<String, Vec<Part>>,
}

impl FetModels {
    pub fn parse(text: &str, path: &Path) -> Result<FetModels> {
        let source = path.display().to_string();
        let mut devices = BTreeMap::new();
        // the subcircuit being read: name, first line, parts, and the card being read
        let mut open: Option<(String, usize, Vec<Part>, Option<(String, usize)>)> = None;
        for (index, raw) in text.lines().enumerate() {
            let number = index + 1;
            let line = format!("{}\n", raw.trim_end());
            let lower = raw.trim_start().to_ascii_lowercase();
            let first = lower.split_whitespace().next().unwrap_or("");
            let Some((name, start, parts, card)) = &mut open else {
                match first {
                    ".subckt" => {
                        let name = lower.split_whitespace().nth(1).with_context(|| format!("{source}:{number}: .subckt with no name"))?;
                        open = Some((name.to_string(), number, vec![Part::Text(line)], None));
                    }
                    ".ends" => bail!("{source}:{number}: .ends outside any .subckt"),
                    _ => {}
                }
                continue;
            };

            // continuation and comment lines stay with the card they follow
            if card.is_some() && (first.starts_with('+') || first.starts_with('*') || first.is_empty()) {
                card.as_mut().unwrap().0.push_str(&line);
                continue;
            }
            if let Some((text, card_line)) = card.take() {
                parts.push(Part::Card(bin(&text, &source, card_line)?));
            }
            match first {
                ".subckt" => bail!("{source}:{number}: a .subckt starts inside {name} of line {start}"),
                ".model" => *card = Some((line, number)),
                ".ends" => {
                    parts.push(Part::Text(line));
                    let (name, _, parts, _) = open.take().unwrap();
                    devices.insert(name, parts);
                }
                _ => parts.push(Part::Text(line)),
            }
        }
        if let Some((name, start, ..)) = open {
            bail!("{source}:{start}: .subckt {name} has no .ends");
        }
        ensure!(!devices.is_empty(), "{source} holds no device subcircuit");
        Ok(FetModels { path: path.to_path_buf(), devices })
    }

    /// The subcircuits of the transistors' models, each with only the bins
    /// that hold one of them
    pub fn trimmed(&self, transistors: &[Transistor]) -> Result<String> {
        let mut by_model: BTreeMap<&str, Vec<&Transistor>> = BTreeMap::new();
        for transistor in transistors {
            by_model.entry(transistor.model.as_str()).or_default().push(transistor);
        }
        let mut text = format!("* transistor models of {}, cut to the bins in use\n", self.path.display());
        for (model, sized) in by_model {
            let parts = self.devices.get(model).with_context(|| format!("{} has no subcircuit {model}", self.path.display()))?;
            for transistor in &sized {
                ensure!(
                    parts.iter().any(|part| matches!(part, Part::Card(bin) if bin.holds(transistor))),
                    "{model} has no bin for w = {} um and l = {} um in {}",
                    transistor.width_um,
                    transistor.length_um,
                    self.path.display()
                );
            }
            for part in parts {
                match part {
                    Part::Text(line) => text += line,
                    Part::Card(bin) if sized.iter().any(|transistor| bin.holds(transistor)) => text += &bin.text,
                    Part::Card(_) => {}
                }
            }
        }
        Ok(text)
    }
}

fn bin(text: &str, source: &str, start: usize) -> Result<Bin> {
    let lower = text.to_ascii_lowercase().replace('+', " ").replace('=', " = ");
    let words: Vec<&str> = lower.split_whitespace().collect();
    let value = |key: &str| -> Result<f64> {
        let position = words.windows(3).position(|w| w[0] == key && w[1] == "=").with_context(|| format!("{source}:{start}: the model card has no {key}"))?;
        words[position + 2].parse::<f64>().ok().filter(|v| v.is_finite()).with_context(|| format!("{source}:{start}: {key} is not a number"))
    };
    Ok(Bin { text: text.to_string(), length_m: (value("lmin")?, value("lmax")?), width_m: (value("wmin")?, value("wmax")?) })
}

fn fet_models(path: &Path) -> Result<Arc<FetModels>> {
    static READ: Mutex<BTreeMap<PathBuf, Arc<FetModels>>> = Mutex::new(BTreeMap::new());
    let mut read = READ.lock().unwrap_or_else(PoisonError::into_inner);
    if let Some(models) = read.get(path) {
        return Ok(models.clone());
    }
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let models = Arc::new(FetModels::parse(&text, path)?);
    read.insert(path.to_path_buf(), models.clone());
    Ok(models)
}

/// The corner's model header with the transistor models of `cell` inlined and
/// cut to their bins, and the files that hold no model of it left out
pub fn cell_model_header(corner: &Corner, cell: &Subckt) -> Result<Vec<String>> {
    trim_header(&model_header(corner)?, &Transistor::of_cell(cell)?)
}

pub fn trim_header(header: &[String], transistors: &[Transistor]) -> Result<Vec<String>> {
    let mut lines = Vec::new();
    let mut fets = 0;
    for line in header {
        let Some(file) = line.strip_prefix(".include ") else {
            lines.push(line.clone());
            continue;
        };
        if file.ends_with(FET_MODELS) {
            lines.extend(fet_models(Path::new(file))?.trimmed(transistors)?.lines().map(str::to_string));
            fets += 1;
        } else if !LEFT_OUT.iter().any(|left| file.contains(left)) {
            lines.push(line.clone());
        }
    }
    ensure!(fets == 1, "the model header includes {FET_MODELS} {fets} times, not once");
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    const MODELS: &str = "* two devices\n\
        .subckt dev_a d g s b\n\
        .param l = 1 w = 1\n\
        Mdev_a d g s b dev_a_model l = {l} w = {w}\n\
        .model dev_a_model.1 nmos\n\
        + level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 4.2E-7 wmax = 7E-7\n\
        + vth0 = 0.4\n\
        .model dev_a_model.2 nmos\n\
        + level = 54 lmin = 1.5E-7 lmax = 5E-7 wmin = 7E-7 wmax = 1E-6\n\
        + vth0 = 0.41\n\
        .model dev_a_model.3 nmos\n\
        + level = 54 lmin = 5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-6\n\
        .ends dev_a\n\
        .subckt dev_b d g s b\n\
        Mdev_b d g s b dev_b_model\n\
        .model dev_b_model.1 pmos\n\
        + lmin = 1E-7 lmax = 1E-5 wmin = 1E-7 wmax = 1E-5\n\
        .ends dev_b\n";

    fn transistor(model: &str, width_um: f64, length_um: f64) -> Transistor {
        Transistor { model: model.into(), width_um, length_um }
    }

    #[test]
    fn only_the_bins_in_use_are_kept() {
        let models = FetModels::parse(MODELS, Path::new("models.spice")).unwrap();
        let text = models.trimmed(&[transistor("dev_a", 0.65, 0.15)]).unwrap();
        assert!(text.contains(".subckt dev_a") && text.contains(".ends dev_a") && text.contains("Mdev_a d g s b"));
        assert!(text.contains(".model dev_a_model.1") && text.contains("+ vth0 = 0.4\n"));
        assert!(!text.contains(".model dev_a_model.2") && !text.contains(".model dev_a_model.3") && !text.contains("dev_b"));

        // a width on a bin edge keeps both bins, and either device order gives the same text
        let both = [transistor("dev_a", 0.7, 0.15), transistor("dev_b", 1.0, 0.15)];
        let text = models.trimmed(&both).unwrap();
        assert!(text.contains(".model dev_a_model.1") && text.contains(".model dev_a_model.2") && text.contains(".model dev_b_model.1"));
        assert_eq!(text, models.trimmed(&[both[1].clone(), both[0].clone()]).unwrap());
    }

    #[test]
    fn a_size_or_model_out_of_the_file_fails() {
        let models = FetModels::parse(MODELS, Path::new("models.spice")).unwrap();
        let error = models.trimmed(&[transistor("dev_a", 2.0, 0.15)]).unwrap_err().to_string();
        assert!(error.contains("dev_a has no bin for w = 2 um and l = 0.15 um in models.spice"), "{error}");
        let error = models.trimmed(&[transistor("dev_c", 1.0, 0.15)]).unwrap_err().to_string();
        assert!(error.contains("models.spice has no subcircuit dev_c"), "{error}");
    }

    #[test]
    fn a_garbled_or_missing_models_file_fails_naming_it() {
        let error = FetModels::parse(&MODELS.replace(".ends dev_b\n", ""), Path::new("models.spice")).err().unwrap().to_string();
        assert_eq!(error, "models.spice:14: .subckt dev_b has no .ends");
        let error = FetModels::parse(&MODELS.replace("lmax = 5E-7 wmin = 7E-7", "lmax = x wmin = 7E-7"), Path::new("models.spice"))
            .err()
            .unwrap()
            .to_string();
        assert_eq!(error, "models.spice:8: lmax is not a number");
        let error = FetModels::parse("* nothing\n", Path::new("models.spice")).err().unwrap().to_string();
        assert!(error.contains("holds no device"), "{error}");
        let missing = std::env::temp_dir().join("pufade-no-models.spice");
        let error = format!("{:#}", fet_models(&missing).err().unwrap());
        assert!(error.contains("pufade-no-models.spice"), "{error}");
    }

    #[test]
    fn the_header_keeps_parameters_and_drops_other_devices() {
        let folder = std::env::temp_dir().join(format!("pufade-trim-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("continuous")).unwrap();
        let fets = folder.join(FET_MODELS);
        std::fs::write(&fets, MODELS).unwrap();
        let header: Vec<String> = [
            "* tt device models".to_string(),
            ".param mc_mm_switch=0".into(),
            format!(".include {}", folder.join("continuous/parameters_fet_tt.spice").display()),
            format!(".include {}", folder.join("continuous/models_diodes.spice").display()),
            format!(".include {}", fets.display()),
            format!(".include {}", folder.join("corners/tt.spice").display()),
            ".temp 25".into(),
        ]
        .into();
        let trimmed = trim_header(&header, &[transistor("dev_b", 1.0, 0.15)]).unwrap();
        assert_eq!(trimmed[..3], header[..3]);
        assert!(trimmed.iter().any(|line| line == ".subckt dev_b d g s b") && trimmed.last().unwrap() == ".temp 25");
        assert!(!trimmed.iter().any(|line| line.contains("diodes") || line.contains("corners") || line.contains("dev_a")));
        assert!(trim_header(&header[..4], &[transistor("dev_b", 1.0, 0.15)]).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
