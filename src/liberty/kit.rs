// The kit's Liberty header, pin functions and LEF areas

use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;
use std::sync::{Arc, Mutex, PoisonError};

use anyhow::{Context, Result, bail, ensure};

use super::parser::{self, Group};
use crate::kit::{Corner, PDK, pdk_root};

pub const CELL_PREFIX: &str = "sky130_fd_sc_hd__";

// header and pin functions come from this corner only
pub const HEADER_CORNER: &str = "tt_025C_1v80";

pub fn cell_name(name: &str) -> String {
    if name.starts_with(CELL_PREFIX) { name.to_string() } else { format!("{CELL_PREFIX}{name}") }
}

// Kit Liberty files

pub struct KitLiberty {
    pub path: PathBuf,
    pub library: Group,
}

impl KitLiberty {
    pub fn source(&self) -> String {
        self.path.display().to_string()
    }
}

pub fn kit_liberty_path(corner: &str) -> Result<PathBuf> {
    Corner::parse(corner)?;
    let path =
        pdk_root()?.join(PDK).join("libs.ref/sky130_fd_sc_hd/lib").join(format!("sky130_fd_sc_hd__{corner}.lib"));
    if !path.is_file() {
        bail!("the kit has no Liberty for corner {corner} ({} is missing)", path.display());
    }
    Ok(path)
}

// The lock is held while parsing, so workers asking at the same time wait for one parse.
pub fn kit_liberty(corner: &str) -> Result<Arc<KitLiberty>> {
    static LOADED: Mutex<BTreeMap<String, Arc<KitLiberty>>> = Mutex::new(BTreeMap::new());
    let mut loaded = LOADED.lock().unwrap_or_else(PoisonError::into_inner);
    if let Some(liberty) = loaded.get(corner) {
        return Ok(liberty.clone());
    }

    let path = kit_liberty_path(corner)?;
    let library = parser::read(&path)?;
    if library.kind != "library" {
        bail!("{}:{}: expected a library group, found {}", path.display(), library.line, library.kind);
    }
    let liberty = Arc::new(KitLiberty { path, library });
    loaded.insert(corner.to_string(), liberty.clone());
    Ok(liberty)
}

// Library header

#[derive(Debug, Clone, PartialEq)]
pub struct Define {
    pub name: String,
    pub scope: String,
    pub kind: String,
}

impl Define {
    pub fn line(&self) -> String {
        format!("define({},{},{});", self.name, self.scope, self.kind)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitHeader {
    pub name: String,
    pub technology: String,
    pub delay_model: String,
    pub bus_naming_style: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub leakage_power_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    /// e.g. (1.0, "pf")
    pub capacitive_load_unit: (f64, String),
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub default_max_transition: f64,
    pub default_cell_leakage_power: f64,
    pub default_fanout_load: f64,
    pub default_inout_pin_cap: f64,
    pub default_input_pin_cap: f64,
    pub default_output_pin_cap: f64,
    /// driver_model is not a standard attribute, so it must be written after its define line.
    pub driver_model: String,
    pub driver_model_define: Define,
    pub voltage_map: Vec<(String, f64)>,
    pub nom_process: f64,
    pub nom_temperature: f64,
    pub nom_voltage: f64,
}

impl KitHeader {
    pub fn read(library: &Group, source: &str) -> Result<KitHeader> {
        let lib = Header { library, source };
        Ok(KitHeader {
            name: library.args.first().cloned().unwrap_or_default(),
            technology: lib.complex_text("technology")?,
            delay_model: lib.text("delay_model")?,
            bus_naming_style: lib.text("bus_naming_style")?,
            time_unit: lib.text("time_unit")?,
            voltage_unit: lib.text("voltage_unit")?,
            leakage_power_unit: lib.text("leakage_power_unit")?,
            current_unit: lib.text("current_unit")?,
            pulling_resistance_unit: lib.text("pulling_resistance_unit")?,
            capacitive_load_unit: lib.capacitive_load_unit()?,
            input_threshold_pct_rise: lib.number("input_threshold_pct_rise")?,
            input_threshold_pct_fall: lib.number("input_threshold_pct_fall")?,
            output_threshold_pct_rise: lib.number("output_threshold_pct_rise")?,
            output_threshold_pct_fall: lib.number("output_threshold_pct_fall")?,
            slew_lower_threshold_pct_rise: lib.number("slew_lower_threshold_pct_rise")?,
            slew_lower_threshold_pct_fall: lib.number("slew_lower_threshold_pct_fall")?,
            slew_upper_threshold_pct_rise: lib.number("slew_upper_threshold_pct_rise")?,
            slew_upper_threshold_pct_fall: lib.number("slew_upper_threshold_pct_fall")?,
            slew_derate_from_library: lib.number("slew_derate_from_library")?,
            default_max_transition: lib.number("default_max_transition")?,
            default_cell_leakage_power: lib.number("default_cell_leakage_power")?,
            default_fanout_load: lib.number("default_fanout_load")?,
            default_inout_pin_cap: lib.number("default_inout_pin_cap")?,
            default_input_pin_cap: lib.number("default_input_pin_cap")?,
            default_output_pin_cap: lib.number("default_output_pin_cap")?,
            driver_model: lib.text("driver_model")?,
            driver_model_define: lib.define("driver_model")?,
            voltage_map: lib.voltage_map()?,
            nom_process: lib.number("nom_process")?,
            nom_temperature: lib.number("nom_temperature")?,
            nom_voltage: lib.number("nom_voltage")?,
        })
    }
}

impl KitHeader {
    /// The header of a library at another supply. Every voltage_map entry at
    /// the header's nom_voltage moves to `vdd` and the grounds stay at 0 V;
    /// an entry at any other level has no rule, so it fails.
    pub fn at_supply(&self, vdd: f64) -> Result<KitHeader> {
        ensure!(vdd.is_finite() && vdd > 0.0, "a library's supply must be above 0 V, not {vdd}");
        let mut voltage_map = Vec::with_capacity(self.voltage_map.len());
        for (name, volts) in &self.voltage_map {
            let moved = if *volts == 0.0 {
                0.0
            } else if *volts == self.nom_voltage {
                vdd
            } else {
                bail!("voltage_map {name} is at {volts} V, neither 0 V nor the header's nom_voltage {} V", self.nom_voltage);
            };
            voltage_map.push((name.clone(), moved));
        }
        Ok(KitHeader { voltage_map, nom_voltage: vdd, ..self.clone() })
    }
}

pub fn kit_header() -> Result<KitHeader> {
    let liberty = kit_liberty(HEADER_CORNER)?;
    KitHeader::read(&liberty.library, &liberty.source())
}

struct Header<'a> {
    library: &'a Group,
    source: &'a str,
}

impl Header<'_> {
    fn missing(&self, key: &str) -> anyhow::Error {
        anyhow::anyhow!("{}:{}: the library group has no {key}", self.source, self.library.line)
    }

    fn text(&self, key: &str) -> Result<String> {
        self.library.simple(key).map(str::to_string).ok_or_else(|| self.missing(key))
    }

    fn complex_text(&self, key: &str) -> Result<String> {
        match self.library.complex(key) {
            Some([text]) => Ok(text.clone()),
            Some(_) => bail!("{}: {key} must have exactly one argument", self.source),
            None => Err(self.missing(key)),
        }
    }

    fn line_of(&self, key: &str) -> usize {
        self.library.attribute(key).map_or(self.library.line, |attribute| attribute.line)
    }

    fn parse_number(&self, key: &str, text: &str) -> Result<f64> {
        text.trim()
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .with_context(|| format!("{}:{}: {key} is not a number ({text})", self.source, self.line_of(key)))
    }

    fn number(&self, key: &str) -> Result<f64> {
        self.parse_number(key, &self.text(key)?)
    }

    fn capacitive_load_unit(&self) -> Result<(f64, String)> {
        let key = "capacitive_load_unit";
        match self.library.complex(key) {
            Some([scale, unit]) => Ok((self.parse_number(key, scale)?, unit.clone())),
            Some(_) => bail!("{}:{}: {key} must be (number, unit)", self.source, self.line_of(key)),
            None => Err(self.missing(key)),
        }
    }

    fn define(&self, name: &str) -> Result<Define> {
        let args = self
            .library
            .attributes_named("define")
            .find_map(|attribute| match &attribute.value {
                parser::Value::Complex(args) if args.first().is_some_and(|first| first == name) => Some(args),
                _ => None,
            })
            .ok_or_else(|| self.missing(&format!("define of {name}")))?;
        let [name, scope, kind] = args.as_slice() else {
            bail!("{}: the define of {name} must have three arguments", self.source);
        };
        Ok(Define { name: name.clone(), scope: scope.clone(), kind: kind.clone() })
    }

    fn voltage_map(&self) -> Result<Vec<(String, f64)>> {
        let mut map = Vec::new();
        for attribute in self.library.attributes_named("voltage_map") {
            let parser::Value::Complex(args) = &attribute.value else {
                bail!("{}:{}: voltage_map must be (name, volts)", self.source, attribute.line);
            };
            let [name, volts] = args.as_slice() else {
                bail!("{}:{}: voltage_map must be (name, volts)", self.source, attribute.line);
            };
            let volts = volts
                .parse::<f64>()
                .ok()
                .with_context(|| format!("{}:{}: voltage_map {name} is not a number", self.source, attribute.line))?;
            map.push((name.clone(), volts));
        }
        if map.is_empty() {
            return Err(self.missing("voltage_map"));
        }
        Ok(map)
    }
}

// Cell pins

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitPin {
    pub name: String,
    pub direction: Direction,
    /// As the kit writes it, e.g. "(!A) | (!B)"
    pub function: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitCell {
    pub name: String,
    /// In the order of the kit's Liberty
    pub pins: Vec<KitPin>,
}

const SEQUENTIAL_GROUPS: [&str; 5] = ["ff", "latch", "ff_bank", "latch_bank", "statetable"];

impl KitCell {
    /// Takes pin directions and functions only. Sequential and three-state cells are
    /// refused because their functions name internal state or need an enable we do not model.
    pub fn read(library: &Group, name: &str, source: &str) -> Result<KitCell> {
        let name = cell_name(name);
        let cell = library.find("cell", &name).with_context(|| format!("{source} has no cell {name}"))?;

        if let Some(group) = cell.groups.iter().find(|group| SEQUENTIAL_GROUPS.contains(&group.kind.as_str())) {
            bail!("{source}:{}: cell {name} is sequential (it has a {} group)", group.line, group.kind);
        }
        if let Some(group) = cell.groups.iter().find(|group| group.kind == "bus" || group.kind == "bundle") {
            bail!("{source}:{}: cell {name} has a {} group, which is not read", group.line, group.kind);
        }

        let mut pins = Vec::new();
        for group in cell.groups_of("pin") {
            if group.args.is_empty() {
                bail!("{source}:{}: a pin of cell {name} has no name", group.line);
            }
            let direction = match group.simple("direction") {
                Some("input") => Direction::Input,
                Some("output") => Direction::Output,
                Some(other) => bail!(
                    "{source}:{}: pin {} of cell {name} is {other}, not input or output",
                    group.line,
                    group.args[0]
                ),
                None => bail!("{source}:{}: pin {} of cell {name} has no direction", group.line, group.args[0]),
            };
            if group.attribute("three_state").is_some() {
                bail!("{source}:{}: pin {} of cell {name} is three-state", group.line, group.args[0]);
            }
            let function = group.simple("function").map(str::to_string);
            for pin in &group.args {
                pins.push(KitPin { name: pin.clone(), direction, function: function.clone() });
            }
        }
        if pins.is_empty() {
            bail!("{source}:{}: cell {name} has no pins", cell.line);
        }
        Ok(KitCell { name, pins })
    }

    pub fn inputs(&self) -> Vec<&str> {
        self.pins.iter().filter(|pin| pin.direction == Direction::Input).map(|pin| pin.name.as_str()).collect()
    }

    pub fn outputs(&self) -> impl Iterator<Item = &KitPin> {
        self.pins.iter().filter(|pin| pin.direction == Direction::Output)
    }

    /// Names of the pins of one direction, in the kit's order
    pub fn pin_names(&self, direction: Direction) -> Vec<String> {
        self.pins.iter().filter(|pin| pin.direction == direction).map(|pin| pin.name.clone()).collect()
    }
}

pub fn kit_cell(name: &str) -> Result<KitCell> {
    let liberty = kit_liberty(HEADER_CORNER)?;
    KitCell::read(&liberty.library, name, &liberty.source())
}

// Cell areas from the LEF

pub fn lef_path() -> Result<PathBuf> {
    let path = pdk_root()?.join(PDK).join("libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef");
    if !path.is_file() {
        bail!("the kit has no LEF ({} is missing)", path.display());
    }
    Ok(path)
}

pub fn lef_area(cell: &str) -> Result<f64> {
    static AREAS: Mutex<Option<Arc<BTreeMap<String, f64>>>> = Mutex::new(None);
    let areas = {
        let mut areas = AREAS.lock().unwrap_or_else(PoisonError::into_inner);
        match &*areas {
            Some(areas) => areas.clone(),
            None => {
                let path = lef_path()?;
                let text = fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
                let read = Arc::new(lef_areas(&text, &path.display().to_string())?);
                *areas = Some(read.clone());
                read
            }
        }
    };
    let name = cell_name(cell);
    areas.get(&name).copied().with_context(|| format!("the kit LEF has no MACRO {name}"))
}

fn lef_areas(text: &str, source: &str) -> Result<BTreeMap<String, f64>> {
    let mut areas = BTreeMap::new();
    let mut open: Option<(String, usize)> = None;
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = line.split_whitespace().collect();
        match (words.as_slice(), &open) {
            (["MACRO", name], None) => open = Some((name.to_string(), number)),
            (["MACRO", ..], None) => bail!("{source}:{number}: MACRO line is not understood: {}", line.trim()),
            (["MACRO", ..], Some((macro_name, start))) => {
                bail!("{source}:{number}: a MACRO starts before MACRO {macro_name} of line {start} has ended")
            }
            (["END", name], Some((macro_name, start))) if name == macro_name => {
                if !areas.contains_key(macro_name) {
                    bail!("{source}:{start}: MACRO {macro_name} has no SIZE");
                }
                open = None;
            }
            (["SIZE", ..], Some((macro_name, _))) => {
                let [_, width, "BY", height, ";"] = words.as_slice() else {
                    bail!("{source}:{number}: SIZE line is not 'SIZE w BY h ;': {}", line.trim());
                };
                let (Ok(width), Ok(height)) = (width.parse::<f64>(), height.parse::<f64>()) else {
                    bail!("{source}:{number}: SIZE line is not 'SIZE w BY h ;': {}", line.trim());
                };
                // LEF sizes sit on a 0.005 um grid, so rounding to 1e-6 um^2 only removes float noise
                let area = (width * height * 1e6).round() / 1e6;
                areas.insert(macro_name.clone(), area);
            }
            _ => {}
        }
    }
    if let Some((name, start)) = open {
        bail!("{source}:{start}: MACRO {name} has no END");
    }
    Ok(areas)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn case(name: &str) -> String {
        fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)).unwrap()
    }

    #[test]
    fn kit_header_values() {
        let header = kit_header().unwrap();
        assert_eq!(header.name, "sky130_fd_sc_hd__tt_025C_1v80");
        assert_eq!((header.time_unit.as_str(), header.voltage_unit.as_str()), ("1ns", "1V"));
        assert_eq!(header.leakage_power_unit, "1nW");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.delay_model, "table_lookup");
        assert_eq!((header.input_threshold_pct_rise, header.output_threshold_pct_fall), (50.0, 50.0));
        assert_eq!((header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_fall), (20.0, 80.0));
        assert_eq!(header.default_max_transition, 1.5);
        assert_eq!(header.driver_model, "ramp");
        assert_eq!(header.driver_model_define.line(), "define(driver_model,library,string);");
        assert_eq!(header.voltage_map.len(), 8);
        assert!(header.voltage_map.contains(&("VPWR".to_string(), 1.8)));
        assert_eq!(header.nom_voltage, 1.8);
    }

    #[test]
    fn every_supply_entry_follows_the_corner() {
        let header = kit_header().unwrap();
        let slow = header.at_supply(1.6).unwrap();
        assert_eq!(slow.nom_voltage, 1.6);
        assert_eq!(slow.voltage_map.len(), header.voltage_map.len());
        for ((name, volts), (tt_name, tt_volts)) in slow.voltage_map.iter().zip(&header.voltage_map) {
            assert_eq!(name, tt_name);
            assert_eq!(*volts, if *tt_volts == 0.0 { 0.0 } else { 1.6 }, "{name}");
        }
        for supply in ["VPWR", "VPB", "KAPWR"] {
            assert!(slow.voltage_map.contains(&(supply.to_string(), 1.6)), "{supply}");
        }
        for ground in ["VGND", "VNB", "VSS"] {
            assert!(slow.voltage_map.contains(&(ground.to_string(), 0.0)), "{ground}");
        }
        // units and thresholds stay the tt header's
        assert_eq!(KitHeader { voltage_map: header.voltage_map.clone(), nom_voltage: header.nom_voltage, ..slow.clone() }, header);

        let mut odd = header.clone();
        odd.voltage_map.push(("VDDIO".into(), 3.3));
        let error = odd.at_supply(1.6).unwrap_err().to_string();
        assert!(error.contains("voltage_map VDDIO is at 3.3 V"), "{error}");
        assert!(header.at_supply(0.0).is_err());
        assert!(header.at_supply(f64::NAN).is_err());
    }

    #[test]
    fn header_keys_are_required() {
        let text = case("header.lib");
        let library = parser::parse(&text, "header.lib").unwrap();
        assert_eq!(KitHeader::read(&library, "header.lib").unwrap().slew_derate_from_library, 1.0);

        let removals: [(&[&str], &str); 4] = [
            (&["    slew_derate_from_library : 1.0;\n"], "slew_derate_from_library"),
            (&["    define(driver_model,library,string);\n"], "define of driver_model"),
            (&["    voltage_map(\"VGND\", 0.0);\n", "    voltage_map(\"VPWR\", 1.8);\n"], "voltage_map"),
            (&["    capacitive_load_unit(1.0, \"pf\");\n"], "capacitive_load_unit"),
        ];
        for (lines, key) in removals {
            let mut short = text.clone();
            for line in lines {
                assert!(short.contains(line), "{line}");
                short = short.replace(line, "");
            }
            let library = parser::parse(&short, "header.lib").unwrap();
            let error = KitHeader::read(&library, "header.lib").unwrap_err().to_string();
            assert!(error.starts_with("header.lib:") && error.ends_with(&format!("has no {key}")), "{error}");
        }

        let garbled = text.replace("nom_voltage : 1.8;", "nom_voltage : high;");
        let library = parser::parse(&garbled, "header.lib").unwrap();
        let error = KitHeader::read(&library, "header.lib").unwrap_err().to_string();
        assert!(error.starts_with("header.lib:") && error.contains("nom_voltage is not a number (high)"), "{error}");
    }

    #[test]
    fn kit_cells() {
        let nand = kit_cell("nand2_1").unwrap();
        assert_eq!(nand, kit_cell("sky130_fd_sc_hd__nand2_1").unwrap());
        assert_eq!(nand.name, "sky130_fd_sc_hd__nand2_1");
        assert_eq!(nand.inputs(), ["A", "B"]);
        let outputs: Vec<_> = nand.outputs().collect();
        assert_eq!(outputs.len(), 1);
        assert_eq!((outputs[0].name.as_str(), outputs[0].function.as_deref()), ("Y", Some("(!A) | (!B)")));

        let error = kit_cell("nand9_1").unwrap_err().to_string();
        assert!(error.contains("no cell sky130_fd_sc_hd__nand9_1"), "{error}");
        let error = kit_cell("dfxtp_1").unwrap_err().to_string();
        assert!(error.contains("sequential"), "{error}");
        let error = kit_cell("ebufn_1").unwrap_err().to_string();
        assert!(error.contains("three-state"), "{error}");
    }

    #[test]
    fn odd_cells_are_refused() {
        let library = parser::parse(&case("cells.lib"), "cells.lib").unwrap();
        let cell = KitCell::read(&library, "pair", "cells.lib").unwrap();
        assert_eq!(cell.inputs(), ["A", "B"]);
        for (name, words) in [
            ("inout", "cells.lib:12: pin P of cell sky130_fd_sc_hd__inout is inout, not input or output"),
            ("no_direction", "cells.lib:17: pin A of cell sky130_fd_sc_hd__no_direction has no direction"),
        ] {
            let error = KitCell::read(&library, name, "cells.lib").unwrap_err().to_string();
            assert_eq!(error, words);
        }
    }

    #[test]
    fn liberty_paths_and_cache() {
        assert!(kit_liberty_path("tt_025C_1v80").unwrap().ends_with("sky130_fd_sc_hd__tt_025C_1v80.lib"));
        let error = kit_liberty_path("tt_150C_1v80").unwrap_err().to_string();
        assert!(error.contains("no Liberty for corner tt_150C_1v80"), "{error}");
        assert!(kit_liberty_path("../tt_025C_1v80").is_err());
        let first = kit_liberty(HEADER_CORNER).unwrap();
        assert!(Arc::ptr_eq(&first, &kit_liberty(HEADER_CORNER).unwrap()));
    }

    #[test]
    fn lef_areas_of_cells() {
        assert_eq!(lef_area("inv_1").unwrap(), 3.7536);
        assert_eq!(lef_area("sky130_fd_sc_hd__fa_1").unwrap(), 20.0192);
        let error = lef_area("inv_99").unwrap_err().to_string();
        assert!(error.contains("no MACRO sky130_fd_sc_hd__inv_99"), "{error}");

        let error = lef_areas(&case("garbled_size.lef"), "garbled_size.lef").unwrap_err().to_string();
        assert!(error.starts_with("garbled_size.lef:9: SIZE line"), "{error}");
    }
}
