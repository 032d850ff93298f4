// Supply levels of a written library against its corner

use std::path::Path;

use anyhow::{Result, bail};

use super::parser::{self, Group, Value};
use crate::kit::Corner;

/// Levels are written with ten digits, so a microvolt is far above rounding
pub const TOLERANCE: f64 = 1e-6;

const POWER: [&str; 2] = ["VPWR", "VPB"];
const GROUND: [&str; 2] = ["VGND", "VNB"];

/// Every supply attribute must follow the corner: the operating conditions,
/// nom_voltage and nom_temperature, and each voltage_map entry at either the
/// corner's VDD or 0 V, with VPWR and VPB at VDD and VGND and VNB at 0 V.
/// Each miss is named with its line.
pub fn check_supplies(library: &Group, source: &str, corner: &Corner) -> Result<()> {
    let mut misses = Vec::new();
    let mut miss = |line: usize, text: String| misses.push(format!("{source}:{line}: {text}"));

    match library.simple("default_operating_conditions") {
        Some(name) if name == corner.name => {}
        Some(name) => miss(line_of(library, "default_operating_conditions"), format!("default_operating_conditions is {name}, not {}", corner.name)),
        None => miss(library.line, "the library has no default_operating_conditions".into()),
    }
    match library.find("operating_conditions", &corner.name) {
        Some(conditions) => {
            level(conditions, "voltage", corner.vdd, "V", &mut miss);
            level(conditions, "temperature", corner.temp_c, "C", &mut miss);
        }
        None => miss(library.line, format!("the library has no operating_conditions ({})", corner.name)),
    }
    level(library, "nom_voltage", corner.vdd, "V", &mut miss);
    level(library, "nom_temperature", corner.temp_c, "C", &mut miss);

    let mut seen = Vec::new();
    for attribute in library.attributes_named("voltage_map") {
        let volts = match &attribute.value {
            Value::Complex(args) if args.len() == 2 => match args[1].trim().parse::<f64>() {
                Ok(volts) if volts.is_finite() => Some((args[0].clone(), volts)),
                _ => None,
            },
            _ => None,
        };
        let Some((name, volts)) = volts else {
            miss(attribute.line, "voltage_map is not (name, volts)".into());
            continue;
        };
        let expected = if GROUND.contains(&name.as_str()) || (!POWER.contains(&name.as_str()) && volts.abs() <= TOLERANCE) {
            0.0
        } else {
            corner.vdd
        };
        if (volts - expected).abs() > TOLERANCE {
            miss(attribute.line, format!("voltage_map {name} is at {volts} V, and {} takes {expected} V", corner.name));
        }
        seen.push(name);
    }
    for name in POWER.iter().chain(&GROUND) {
        if !seen.iter().any(|seen| seen == name) {
            miss(library.line, format!("voltage_map has no {name}"));
        }
    }

    if !misses.is_empty() {
        bail!("the supplies do not follow corner {}:\n{}", corner.name, misses.join("\n"));
    }
    Ok(())
}

pub fn check_supplies_file(path: &Path, corner: &Corner) -> Result<()> {
    check_supplies(&parser::read(path)?, &path.display().to_string(), corner)
}

fn line_of(group: &Group, key: &str) -> usize {
    group.attribute(key).map_or(group.line, |attribute| attribute.line)
}

fn level(group: &Group, key: &str, expected: f64, unit: &str, miss: &mut impl FnMut(usize, String)) {
    match group.simple(key).map(|text| (text, text.trim().parse::<f64>())) {
        Some((_, Ok(value))) if (value - expected).abs() <= TOLERANCE => {}
        Some((_, Ok(value))) => miss(line_of(group, key), format!("{key} is {value} {unit}, not {expected} {unit}")),
        Some((text, Err(_))) => miss(line_of(group, key), format!("{key} is not a number ({text})")),
        None => miss(group.line, format!("{} has no {key}", group.kind)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SS: &str = include_str!("../../tests/cases/liberty/supplies_ss_100C_1v60.lib");

    fn check(text: &str, corner: &str) -> Result<()> {
        let library = parser::parse(text, "ss.lib")?;
        check_supplies(&library, "ss.lib", &Corner::parse(corner).unwrap())
    }

    fn error(text: &str, corner: &str) -> String {
        format!("{:#}", check(text, corner).unwrap_err())
    }

    #[test]
    fn a_library_at_its_corner_passes() {
        check(SS, "ss_100C_1v60").unwrap();
    }

    #[test]
    fn one_entry_left_at_1v8_fails_naming_it() {
        for name in ["VPB", "VPWR", "KAPWR"] {
            let text = SS.replace(&format!("voltage_map(\"{name}\", 1.600000000);"), &format!("voltage_map(\"{name}\", 1.800000000);"));
            let message = error(&text, "ss_100C_1v60");
            assert!(message.contains(&format!("voltage_map {name} is at 1.8 V, and ss_100C_1v60 takes 1.6 V")), "{message}");
            assert_eq!(message.lines().count(), 2, "{message}");
        }
        let text = SS.replace("voltage_map(\"VNB\", 0.000000000);", "voltage_map(\"VNB\", 1.600000000);");
        assert!(error(&text, "ss_100C_1v60").contains("voltage_map VNB is at 1.6 V, and ss_100C_1v60 takes 0 V"));
    }

    #[test]
    fn a_microvolt_is_the_limit() {
        let near = SS.replace("voltage_map(\"VPB\", 1.600000000);", "voltage_map(\"VPB\", 1.6000009);");
        check(&near, "ss_100C_1v60").unwrap();
        let past = SS.replace("voltage_map(\"VPB\", 1.600000000);", "voltage_map(\"VPB\", 1.6000011);");
        assert!(error(&past, "ss_100C_1v60").contains("voltage_map VPB"));
        let past = SS.replace("nom_voltage : 1.600000000;", "nom_voltage : 1.5999989;");
        assert!(error(&past, "ss_100C_1v60").contains("ss.lib:11: nom_voltage is 1.5999989 V, not 1.6 V"));
    }

    #[test]
    fn each_supply_attribute_follows_the_corner() {
        let cases = [
            ("voltage : 1.600000000;", "voltage : 1.800000000;", "ss.lib:5: voltage is 1.8 V, not 1.6 V"),
            ("temperature : 100.0000000;", "temperature : 25.0000000;", "ss.lib:6: temperature is 25 C, not 100 C"),
            ("nom_temperature : 100.0000000;", "nom_temperature : 25.0000000;", "nom_temperature is 25 C"),
            ("default_operating_conditions : \"ss_100C_1v60\";", "default_operating_conditions : \"tt_025C_1v80\";", "default_operating_conditions is tt_025C_1v80"),
        ];
        for (from, to, words) in cases {
            assert!(SS.contains(from), "{from}");
            let message = error(&SS.replace(from, to), "ss_100C_1v60");
            assert!(message.contains(words), "{message}");
        }
        // the whole library judged against another corner
        let message = error(SS, "ff_n40C_1v95");
        assert!(message.contains("no operating_conditions (ff_n40C_1v95)") && message.contains("nom_voltage is 1.6 V, not 1.95 V"), "{message}");
        assert!(message.contains("voltage_map VPWR is at 1.6 V, and ff_n40C_1v95 takes 1.95 V"), "{message}");
    }

    #[test]
    fn missing_or_garbled_entries_fail() {
        let text = SS.replace("    voltage_map(\"VPB\", 1.600000000);\n", "");
        assert!(error(&text, "ss_100C_1v60").contains("voltage_map has no VPB"));
        let text = SS.replace("    voltage_map(\"VGND\", 0.000000000);\n", "");
        assert!(error(&text, "ss_100C_1v60").contains("voltage_map has no VGND"));
        let text = SS.replace("voltage_map(\"VPWR\", 1.600000000);", "voltage_map(\"VPWR\", high);");
        assert!(error(&text, "ss_100C_1v60").contains("ss.lib:19: voltage_map is not (name, volts)"));
        let text = SS.replace("nom_voltage : 1.600000000;", "nom_voltage : high;");
        assert!(error(&text, "ss_100C_1v60").contains("nom_voltage is not a number (high)"));
        let text = SS.replace("    nom_voltage : 1.600000000;\n", "");
        assert!(error(&text, "ss_100C_1v60").contains("library has no nom_voltage"));
        assert!(check("library (x) {", "ss_100C_1v60").is_err());

        let missing = std::env::temp_dir().join("pufade-supplies-none.lib");
        let message = format!("{:#}", check_supplies_file(&missing, &Corner::parse("ss_100C_1v60").unwrap()).unwrap_err());
        assert!(message.contains("pufade-supplies-none.lib"), "{message}");
    }
}
