//! Aged subcircuit copies with a Vnbti source on each PMOS gate

use anyhow::{Result, anyhow, bail, ensure};

use super::netlist::{ElementKind, Polarity, Subckt};

/// Any voltage source named Vnbti*
pub fn has_nbti_sources(sub: &Subckt) -> bool {
    sub.elements.iter().any(|element| {
        matches!(element.kind, ElementKind::Vsource { .. })
            && element.name.to_ascii_lowercase().starts_with("vnbti")
    })
}

struct GateEdit {
    line: usize,
    last_line: usize,
    device: String,
    source: String,
}

/// The gate of `X3` on net `A` moves to `A_nbti3`, and `Vnbti3 A_nbti3 A {shift}`
/// is placed after the device. Its gate then sits `shift` volts above `A`, which
/// on a PMOS is a threshold shift of minus `shift`.
pub fn write_aged(sub: &Subckt, shifts: &[(String, f64)], new_name: &str) -> Result<String> {
    ensure!(
        !has_nbti_sources(sub),
        "subcircuit {} at line {} already carries Vnbti sources",
        sub.name,
        sub.line
    );
    ensure!(
        !new_name.is_empty() && !new_name.contains(|c: char| c.is_whitespace() || c == '='),
        "`{new_name}` cannot be a subcircuit name"
    );

    // Edits
    let mut edits: Vec<GateEdit> = Vec::new();
    let mut new_nets: Vec<String> = Vec::new();
    for (device, shift) in shifts {
        ensure!(
            shift.is_finite(),
            "threshold shift of {device} in {} is {shift}",
            sub.name
        );
        let element = sub
            .element(device)
            .ok_or_else(|| anyhow!("subcircuit {} has no device {device}", sub.name))?;
        ensure!(
            !edits.iter().any(|edit| edit.line == element.line),
            "device {device} of {} is listed twice",
            sub.name
        );
        let ElementKind::Mosfet {
            gate,
            polarity: Polarity::P,
            ..
        } = &element.kind
        else {
            bail!(
                "device {} at line {} of {} is not a PMOS",
                element.name,
                element.line,
                sub.name
            );
        };

        let suffix = &element.name[1..];
        ensure!(
            !suffix.is_empty(),
            "device name {} is too short to age",
            element.name
        );
        let node = format!("{gate}_nbti{suffix}");
        let source_name = format!("Vnbti{suffix}");
        ensure!(
            !sub.has_net(&node) && !new_nets.iter().any(|net| net.eq_ignore_ascii_case(&node)),
            "aged gate net {node} of {} already exists in {}",
            element.name,
            sub.name
        );
        ensure!(
            sub.element(&source_name).is_none(),
            "element {source_name} already exists in {}",
            sub.name
        );

        // A continued device is joined onto one line, and a one-line device keeps its layout.
        let written = match sub.element_source(element) {
            [line] => line.as_str(),
            _ => element.text.as_str(),
        };
        let device_line = replace_field(written, 2, gate, &node).ok_or_else(|| {
            anyhow!(
                "line {}: gate of {} not found in `{written}`",
                element.line,
                element.name
            )
        })?;
        edits.push(GateEdit {
            line: element.line,
            last_line: element.last_line,
            device: device_line,
            source: format!("{source_name} {node} {gate} {shift}"),
        });
        new_nets.push(node);
    }

    // Lines
    let mut out = String::new();
    let last = sub.line + sub.source.len() - 1;
    let mut skip_until = 0;
    for (index, raw) in sub.source.iter().enumerate() {
        let line = sub.line + index;
        if line <= skip_until {
            continue;
        }
        if line == sub.line {
            let header = replace_field(raw, 1, &sub.name, new_name)
                .ok_or_else(|| anyhow!("line {line}: subcircuit name not found in `{raw}`"))?;
            out.push_str(&header);
        } else if line == last && raw.split_whitespace().count() == 2 {
            let footer = replace_field(raw, 1, &sub.name, new_name)
                .ok_or_else(|| anyhow!("line {line}: subcircuit name not found in `{raw}`"))?;
            out.push_str(&footer);
        } else if let Some(edit) = edits.iter().find(|edit| edit.line == line) {
            out.push_str(&edit.device);
            out.push('\n');
            out.push_str(&edit.source);
            skip_until = edit.last_line;
        } else {
            out.push_str(raw);
        }
        out.push('\n');
    }
    Ok(out)
}

/// Swaps field `index` only if it reads `expected`
fn replace_field(text: &str, index: usize, expected: &str, new: &str) -> Option<String> {
    let mut spans = Vec::new();
    let mut start = None;
    for (offset, c) in text.char_indices().chain([(text.len(), ' ')]) {
        match (start, c.is_whitespace()) {
            (None, false) => start = Some(offset),
            (Some(begin), true) => {
                spans.push((begin, offset));
                start = None;
            }
            _ => {}
        }
    }
    let &(begin, end) = spans.get(index)?;
    if !text[begin..end].eq_ignore_ascii_case(expected) {
        return None;
    }
    Some(format!("{}{}{}", &text[..begin], new, &text[end..]))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::case_path;
    use crate::spice::netlist::{parse_file, parse_str};

    const NAND2: &str = "sky130_fd_sc_hd__nand2_1";

    fn nand2() -> Subckt {
        let netlist = parse_file(case_path("sky130_fd_sc_hd__nand2_1.spice")).unwrap();
        netlist.subckt(NAND2).unwrap().clone()
    }

    fn shift(device: &str, volts: f64) -> Vec<(String, f64)> {
        vec![(device.to_string(), volts)]
    }

    #[test]
    fn ages_one_pmos() {
        let cell = nand2();
        let aged = write_aged(&cell, &shift("X0", 0.0412), "nand2_1_aged").unwrap();
        let lines: Vec<&str> = aged.lines().collect();
        assert_eq!(lines.len(), cell.source.len() + 1);
        assert_eq!(lines[0], ".subckt nand2_1_aged A B VGND VNB VPB VPWR Y");
        assert_eq!(
            lines[1],
            "X0 VPWR A_nbti0 Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15"
        );
        assert_eq!(lines[2], "Vnbti0 A_nbti0 A 0.0412");
        assert_eq!(
            lines[3..lines.len() - 1],
            cell.source[2..cell.source.len() - 1]
        );
        assert_eq!(lines[lines.len() - 1], ".ends nand2_1_aged");
        assert!(aged.ends_with('\n'));

        assert!(!has_nbti_sources(&cell));
        let reread = parse_str(&aged, "aged.spice").unwrap();
        let aged_cell = reread.subckt("nand2_1_aged").unwrap();
        assert!(has_nbti_sources(aged_cell));
        assert_eq!(
            aged_cell.element("X0").unwrap().nodes(),
            ["VPWR", "A_nbti0", "Y", "VPB"]
        );
    }

    #[test]
    fn ages_two_pmos_and_keeps_a_bare_ends() {
        let text = "* two\n.subckt c A B Y VPWR\n  X3 Y B VPWR VPWR pfet_01v8 w=1 l=0.15\nX4 Y A\n+ VPWR VPWR pfet_01v8 w=1 l=0.15\nC1 A Y 1f\n.ends\n";
        let netlist = parse_str(text, "deck.spice").unwrap();
        let shifts = vec![("x4".to_string(), -0.002), ("X3".to_string(), 0.05)];
        let aged = write_aged(netlist.subckt("c").unwrap(), &shifts, "c_aged").unwrap();
        assert_eq!(
            aged,
            ".subckt c_aged A B Y VPWR\n  X3 Y B_nbti3 VPWR VPWR pfet_01v8 w=1 l=0.15\nVnbti3 B_nbti3 B 0.05\n\
             X4 Y A_nbti4 VPWR VPWR pfet_01v8 w=1 l=0.15\nVnbti4 A_nbti4 A -0.002\nC1 A Y 1f\n.ends\n"
        );
    }

    #[test]
    fn refuses_bad_requests() {
        let cell = nand2();
        let cases = [
            (
                shift("X1", 0.01),
                "X1 at line 4 of sky130_fd_sc_hd__nand2_1 is not a PMOS",
            ),
            (
                shift("Cw0", 0.01),
                "Cw0 at line 7 of sky130_fd_sc_hd__nand2_1 is not a PMOS",
            ),
            (shift("X9", 0.01), "has no device X9"),
            (shift("X0", f64::NAN), "threshold shift of X0"),
            (shift("X3", f64::INFINITY), "threshold shift of X3"),
            (
                [shift("X0", 0.01), shift("x0", 0.02)].concat(),
                "listed twice",
            ),
        ];
        for (shifts, expected) in cases {
            let message = write_aged(&cell, &shifts, "aged").unwrap_err().to_string();
            assert!(message.contains(expected), "{shifts:?} gave {message}");
        }
        assert!(write_aged(&cell, &[], "bad name").is_err());

        let aged = write_aged(&cell, &shift("X3", 0.01), "aged").unwrap();
        let aged = parse_str(&aged, "aged.spice").unwrap();
        let message = write_aged(aged.subckt("aged").unwrap(), &shift("X0", 0.01), "again")
            .unwrap_err()
            .to_string();
        assert!(
            message.contains("already carries Vnbti sources"),
            "{message}"
        );
    }

    #[test]
    fn refuses_a_taken_net_name() {
        let text =
            ".subckt c A Y VPWR\nX0 Y A VPWR VPWR pfet w=1 l=0.15\nC0 A_NBTI0 Y 1f\n.ends c\n";
        let netlist = parse_str(text, "deck.spice").unwrap();
        let message = write_aged(netlist.subckt("c").unwrap(), &shift("X0", 0.01), "c_aged")
            .unwrap_err()
            .to_string();
        assert_eq!(message, "aged gate net A_nbti0 of X0 already exists in c");
    }

    #[test]
    fn empty_list_only_renames() {
        let cell = nand2();
        let aged = write_aged(&cell, &[], NAND2).unwrap();
        assert_eq!(aged, cell.to_spice());
    }
}
