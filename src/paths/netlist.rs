// Verilog, SPEF and SDC of one path case for OpenSTA

use std::fmt::Write;

use anyhow::{Result, ensure};

use super::case::{INPUT, OUTPUT, PathCase};

/// Every net in the SPEF ties its wire capacitance to each pin through this
/// resistance (ohm). OpenSTA 3.1.0 times a net whose capacitance is not joined
/// to its pins by resistors with the pins alone, and it gives no warning.
pub const TIE_OHM: f64 = 0.001;

/// Name of the internal node that holds a net's wire capacitance
fn wire_node(net: &str) -> String {
    format!("{net}:1")
}

fn check_name(case: &PathCase) -> Result<()> {
    let name = &case.name;
    ensure!(
        name.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') && name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_'),
        "path case `{name}` is not a plain Verilog name"
    );
    Ok(())
}

/// Side ports in stage order, each with its stage, pin and level
fn side_ports(case: &PathCase) -> Vec<(usize, &str, bool)> {
    let mut ports = Vec::new();
    for (index, stage) in case.stages.iter().enumerate() {
        for (pin, high) in &stage.side {
            ports.push((index, pin.as_str(), *high));
        }
    }
    ports
}

/// Structural Verilog: module named after the case, one instance a stage
pub fn verilog(case: &PathCase) -> Result<String> {
    check_name(case)?;
    let sides: Vec<String> = side_ports(case).iter().map(|(index, pin, _)| case.side_port(*index, pin)).collect();
    let mut ports = vec![INPUT.to_string(), OUTPUT.to_string()];
    ports.extend(sides.iter().cloned());

    let mut text = String::new();
    writeln!(text, "// Path case {}, written by pufade", case.name)?;
    writeln!(text, "module {} ({});", case.name, ports.join(", "))?;
    writeln!(text, "    input {INPUT};")?;
    for port in &sides {
        writeln!(text, "    input {port};")?;
    }
    writeln!(text, "    output {OUTPUT};")?;
    for index in 0..case.stages.len() - 1 {
        writeln!(text, "    wire {};", case.net_name(index))?;
    }
    writeln!(text)?;
    for (index, stage) in case.stages.iter().enumerate() {
        let mut pins = vec![format!(".{}({})", stage.from, case.input_net(index))];
        pins.extend(stage.side.keys().map(|pin| format!(".{pin}({})", case.side_port(index, pin))));
        pins.push(format!(".{}({})", stage.to, case.net_name(index)));
        writeln!(text, "    {} {} ({});", stage.cell, case.instance(index), pins.join(", "))?;
    }
    writeln!(text, "endmodule")?;
    Ok(text)
}

/// SPEF (IEEE 1481) in ps, fF and ohm, with a net for every stage's output.
/// The net's wire capacitance sits on one internal node, tied to the driver
/// and the load by TIE_OHM each. The input port's net carries no parasitics.
pub fn spef(case: &PathCase) -> Result<String> {
    check_name(case)?;
    let mut text = String::new();
    writeln!(text, "*SPEF \"IEEE 1481-1998\"")?;
    writeln!(text, "*DESIGN \"{}\"", case.name)?;
    writeln!(text, "*DATE \"\"")?;
    writeln!(text, "*VENDOR \"\"")?;
    writeln!(text, "*PROGRAM \"pufade\"")?;
    writeln!(text, "*VERSION \"{}\"", env!("CARGO_PKG_VERSION"))?;
    writeln!(text, "*DESIGN_FLOW \"PIN_CAP NONE\"")?;
    writeln!(text, "*DIVIDER /")?;
    writeln!(text, "*DELIMITER :")?;
    writeln!(text, "*BUS_DELIMITER [ ]")?;
    writeln!(text, "*T_UNIT 1 PS")?;
    writeln!(text, "*C_UNIT 1 FF")?;
    writeln!(text, "*R_UNIT 1 OHM")?;
    writeln!(text, "*L_UNIT 1 HENRY")?;

    writeln!(text, "\n*PORTS")?;
    writeln!(text, "{INPUT} I")?;
    for (index, pin, _) in side_ports(case) {
        writeln!(text, "{} I", case.side_port(index, pin))?;
    }
    writeln!(text, "{OUTPUT} O")?;

    for (index, stage) in case.stages.iter().enumerate() {
        let net = case.net_name(index);
        let node = wire_node(&net);
        let driver = format!("{}:{}", case.instance(index), stage.to);
        let (load, load_line) = match case.stages.get(index + 1) {
            Some(next) => {
                let pin = format!("{}:{}", case.instance(index + 1), next.from);
                (pin.clone(), format!("*I {pin} I"))
            }
            None => (OUTPUT.to_string(), format!("*P {OUTPUT} O")),
        };
        let femtofarads = stage.wire_pf * 1e3;

        writeln!(text, "\n*D_NET {net} {femtofarads:.6}")?;
        writeln!(text, "*CONN")?;
        writeln!(text, "*I {driver} O")?;
        writeln!(text, "{load_line}")?;
        writeln!(text, "*CAP")?;
        writeln!(text, "1 {node} {femtofarads:.6}")?;
        writeln!(text, "*RES")?;
        writeln!(text, "1 {node} {driver} {TIE_OHM}")?;
        writeln!(text, "2 {node} {load} {TIE_OHM}")?;
        writeln!(text, "*END")?;
    }
    Ok(text)
}

/// Constraints in the library's ns and pF. The library's slew thresholds are
/// 20% and 80%, so the case's input slew is set as it stands.
pub fn sdc(case: &PathCase) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "set_units -time ns -capacitance pF")?;
    writeln!(text, "create_clock -name virtual -period 10")?;
    writeln!(text, "set_input_delay 0 -clock virtual [get_ports {INPUT}]")?;
    writeln!(text, "set_output_delay 0 -clock virtual [get_ports {OUTPUT}]")?;
    writeln!(text, "set_input_transition {} [get_ports {INPUT}]", case.input_slew_ns)?;
    writeln!(text, "set_load {} [get_ports {OUTPUT}]", case.output_load_pf)?;
    for (index, pin, high) in side_ports(case) {
        writeln!(text, "set_case_analysis {} [get_ports {}]", u8::from(high), case.side_port(index, pin))?;
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;

    fn case(name: &str) -> PathCase {
        PathCase::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/paths").join(format!("{name}.toml"))).unwrap()
    }

    /// One *D_NET, in fF and ohm
    struct SpefNet {
        total: f64,
        caps: Vec<(String, f64)>,
        resistors: Vec<(String, String, f64)>,
    }

    fn spef_net(text: &str, net: &str) -> SpefNet {
        let head = format!("*D_NET {net} ");
        let start = text.find(&head).unwrap_or_else(|| panic!("no *D_NET {net}"));
        let body = &text[start..start + text[start..].find("*END").unwrap()];
        let total = body.lines().next().unwrap()[head.len()..].parse().unwrap();
        let mut section = "";
        let (mut caps, mut resistors) = (Vec::new(), Vec::new());
        for line in body.lines().skip(1) {
            if line.starts_with('*') && !line.starts_with("*I ") && !line.starts_with("*P ") {
                section = line;
                continue;
            }
            let words: Vec<&str> = line.split_whitespace().collect();
            match (section, words.as_slice()) {
                ("*CAP", [_, node, value]) => caps.push((node.to_string(), value.parse().unwrap())),
                ("*RES", [_, from, to, value]) => resistors.push((from.to_string(), to.to_string(), value.parse().unwrap())),
                ("*CONN", _) => {}
                _ => panic!("`{line}` in {section} of {net}"),
            }
        }
        SpefNet { total, caps, resistors }
    }

    #[test]
    fn spef_puts_each_net_wire_on_a_node_tied_to_every_pin() {
        let mixed = case("mixed1");
        let text = spef(&mixed).unwrap();
        assert_eq!(mixed.stages[2].wire_pf, 0.003);

        let SpefNet { total, caps, resistors } = spef_net(&text, "n3");
        assert!((total - mixed.stages[2].wire_pf * 1e3).abs() < 1e-9, "total {total} fF");
        let wire = caps.iter().fold(0.0, |sum, (_, value)| sum + value);
        assert!((wire - mixed.stages[2].wire_pf * 1e3).abs() < 1e-9, "n3 holds {wire} fF in {caps:?}");
        assert_eq!(caps.iter().map(|(node, _)| node.as_str()).collect::<Vec<_>>(), ["n3:1"]);
        let tied: Vec<(&str, &str)> = resistors.iter().map(|(from, to, _)| (from.as_str(), to.as_str())).collect();
        assert_eq!(tied, [("n3:1", "x3:SUM"), ("n3:1", "x4:A")]);
        assert!(resistors.iter().all(|(_, _, ohm)| *ohm == TIE_OHM));

        assert_eq!(spef_net(&text, "out").resistors[1].1, "out");
        assert!(!text.contains("*D_NET in "));
        assert_eq!(text.matches("*D_NET ").count(), mixed.stages.len());
    }

    #[test]
    fn verilog_and_sdc_name_every_side_port() {
        let mixed = case("mixed1");
        let netlist = verilog(&mixed).unwrap();
        assert!(netlist.contains("module mixed1 (in, out, s1_A2_N, s1_B1, s1_B2, s2_A1, s2_S, s3_A, s3_B, "), "{netlist}");
        assert!(netlist.contains("    sky130_fd_sc_hd__fa_1 x3 (.CIN(n2), .A(s3_A), .B(s3_B), .SUM(n3));\n"), "{netlist}");
        assert!(netlist.contains("    sky130_fd_sc_hd__xnor2_1 x6 (.A(n5), .B(s6_B), .Y(out));\n"), "{netlist}");

        let constraints = sdc(&mixed).unwrap();
        assert!(constraints.contains("set_input_transition 0.05 [get_ports in]\n"), "{constraints}");
        assert!(constraints.contains("set_load 0.005 [get_ports out]\n"), "{constraints}");
        assert!(constraints.contains("set_case_analysis 1 [get_ports s3_B]\n"), "{constraints}");
        assert_eq!(constraints.matches("set_case_analysis").count(), 11);

        let mut odd = mixed.clone();
        odd.name = "7paths".into();
        assert!(verilog(&odd).is_err() && spef(&odd).is_err());
    }
}
