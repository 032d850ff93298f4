//! Deck templates with `{name}` placeholders

use anyhow::{Result, anyhow, bail, ensure};
use nom::branch::alt;
use nom::bytes::complete::{is_not, tag, take_while};
use nom::character::complete::{char, one_of, satisfy};
use nom::combinator::{all_consuming, map, recognize, value};
use nom::multi::many0;
use nom::sequence::{delimited, pair};
use nom::{IResult, Parser};

#[derive(Debug, Clone, Copy, PartialEq)]
enum Piece<'a> {
    Text(&'a str),
    Placeholder(&'a str),
}

fn identifier(input: &str) -> IResult<&str, &str> {
    recognize(pair(
        satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_'),
    ))
    .parse(input)
}

fn pieces(input: &str) -> IResult<&str, Vec<Piece<'_>>> {
    all_consuming(many0(alt((
        value(Piece::Text("{"), tag("{{")),
        value(Piece::Text("}"), tag("}}")),
        map(
            delimited(char('{'), identifier, char('}')),
            Piece::Placeholder,
        ),
        map(is_not("{}"), Piece::Text),
        map(recognize(one_of("{}")), Piece::Text),
    ))))
    .parse(input)
}

/// `{{` and `}}` stand for single braces, and braces around anything but a plain
/// name are copied as they are, so `{{vdd}}/2` and `{vdd/2}` both reach ngspice.
pub fn render(template: &str, vars: &[(&str, String)]) -> Result<String> {
    for (index, (name, _)) in vars.iter().enumerate() {
        ensure!(
            !vars[..index].iter().any(|(other, _)| other == name),
            "template variable {name} is given twice"
        );
    }

    let (_, pieces) = pieces(template).map_err(|e| anyhow!("cannot read template: {e}"))?;
    let mut used = vec![false; vars.len()];
    let mut out = String::with_capacity(template.len());
    for piece in pieces {
        match piece {
            Piece::Text(text) => out.push_str(text),
            Piece::Placeholder(name) => {
                let index = vars
                    .iter()
                    .position(|(var, _)| *var == name)
                    .ok_or_else(|| anyhow!("template placeholder {{{name}}} has no value"))?;
                used[index] = true;
                out.push_str(&vars[index].1);
            }
        }
    }
    if let Some(index) = used.iter().position(|used| !used) {
        bail!("template variable {} is not used", vars[index].0);
    }

    // ngspice takes the first line as the title whatever it holds, so a statement
    // there would be lost.
    let title = out.lines().next().unwrap_or("").trim();
    ensure!(
        !title.is_empty() && !title.starts_with('.'),
        "deck must begin with a title line, not `{title}`"
    );
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn message(template: &str, vars: &[(&str, String)]) -> String {
        render(template, vars).unwrap_err().to_string()
    }

    #[test]
    fn fills_placeholders() {
        let template = "inverter {cell}\n.include {netlist}\nVdd vdd 0 {vdd}\n.param half={{vdd}}/2 x={vdd/2}\n.end\n";
        let vars = [
            ("cell", "inv_1".to_string()),
            ("netlist", "cells.spice".to_string()),
            ("vdd", "1.8".to_string()),
        ];
        assert_eq!(
            render(template, &vars).unwrap(),
            "inverter inv_1\n.include cells.spice\nVdd vdd 0 1.8\n.param half={vdd}/2 x={vdd/2}\n.end\n"
        );
        assert_eq!(
            render("t {a}{a}\n", &[("a", "1".into())]).unwrap(),
            "t 11\n"
        );
    }

    #[test]
    fn refuses_bad_templates() {
        let vdd = || ("vdd", "1.8".to_string());
        assert_eq!(
            message("title\nV1 a 0 {vd}\n", &[vdd()]),
            "template placeholder {vd} has no value"
        );
        assert_eq!(
            message("title\nV1 a 0 1.8\n", &[vdd()]),
            "template variable vdd is not used"
        );
        assert_eq!(
            message("title {vdd}\n", &[vdd(), vdd()]),
            "template variable vdd is given twice"
        );
        assert!(message(".include x\n{vdd}\n", &[vdd()]).contains("title line"));
        assert!(message("\n{vdd}\n", &[vdd()]).contains("title line"));
        assert!(message("", &[]).contains("title line"));
        assert!(message("{title}\n", &[("title", ".end".into())]).contains("title line"));
    }
}
