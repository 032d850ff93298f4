//! SPICE subcircuit reader for Magic extractions

use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow};
use nom::branch::alt;
use nom::bytes::complete::{is_not, take_while, take_while1};
use nom::character::complete::{alpha1, char, satisfy, space0, space1};
use nom::combinator::{map, recognize};
use nom::multi::many0;
use nom::number::complete::recognize_float;
use nom::sequence::{delimited, pair, preceded, separated_pair};
use nom::{IResult, Parser};

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Polarity {
    P,
    N,
}

impl Polarity {
    /// From a model name (`sky130_fd_pr__pfet_01v8_hvt`)
    pub fn of_model(model: &str) -> Option<Polarity> {
        let model = model.to_ascii_lowercase();
        match (model.contains("pfet"), model.contains("nfet")) {
            (true, false) => Some(Polarity::P),
            (false, true) => Some(Polarity::N),
            _ => None,
        }
    }
}

impl fmt::Display for Polarity {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Polarity::P => "pmos",
            Polarity::N => "nmos",
        })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum ElementKind {
    Mosfet {
        drain: String,
        gate: String,
        source: String,
        body: String,
        model: String,
        polarity: Polarity,
        params: Vec<(String, String)>,
    },
    Instance {
        nodes: Vec<String>,
        cell: String,
        params: Vec<(String, String)>,
    },
    Capacitor {
        a: String,
        b: String,
        value: f64,
        params: Vec<(String, String)>,
    },
    Resistor {
        a: String,
        b: String,
        value: f64,
        params: Vec<(String, String)>,
    },
    Vsource {
        plus: String,
        minus: String,
        value: String,
    },
}

#[derive(Debug, Clone, PartialEq)]
pub struct Element {
    pub name: String,
    /// First physical line, 1-based
    pub line: usize,
    /// Last physical line, after any `+` lines
    pub last_line: usize,
    /// Continuation lines joined by a space
    pub text: String,
    pub kind: ElementKind,
}

impl Element {
    /// Nets in the order written
    pub fn nodes(&self) -> Vec<&str> {
        match &self.kind {
            ElementKind::Mosfet {
                drain,
                gate,
                source,
                body,
                ..
            } => vec![drain, gate, source, body],
            ElementKind::Instance { nodes, .. } => nodes.iter().map(String::as_str).collect(),
            ElementKind::Capacitor { a, b, .. } | ElementKind::Resistor { a, b, .. } => {
                vec![a, b]
            }
            ElementKind::Vsource { plus, minus, .. } => vec![plus, minus],
        }
    }

    pub fn params(&self) -> &[(String, String)] {
        match &self.kind {
            ElementKind::Mosfet { params, .. }
            | ElementKind::Instance { params, .. }
            | ElementKind::Capacitor { params, .. }
            | ElementKind::Resistor { params, .. } => params,
            ElementKind::Vsource { .. } => &[],
        }
    }

    pub fn param(&self, key: &str) -> Option<&str> {
        self.params()
            .iter()
            .find(|(name, _)| name.eq_ignore_ascii_case(key))
            .map(|(_, value)| value.as_str())
    }

    /// With SPICE scale suffixes applied
    pub fn param_f64(&self, key: &str) -> Result<f64> {
        let text = self
            .param(key)
            .ok_or_else(|| anyhow!("{} has no parameter {}", self.name, key))?;
        parse_number(text).ok_or_else(|| {
            anyhow!(
                "parameter {}={} of {} is not a number",
                key,
                text,
                self.name
            )
        })
    }

    pub fn polarity(&self) -> Option<Polarity> {
        match &self.kind {
            ElementKind::Mosfet { polarity, .. } => Some(*polarity),
            _ => None,
        }
    }

    pub fn is_pmos(&self) -> bool {
        self.polarity() == Some(Polarity::P)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub params: Vec<(String, String)>,
    /// `.subckt` line, 1-based
    pub line: usize,
    /// `.ends` line
    pub end_line: usize,
    pub elements: Vec<Element>,
    /// `.subckt` to `.ends` as read, comments included
    pub source: Vec<String>,
}

impl Subckt {
    pub fn element(&self, name: &str) -> Option<&Element> {
        self.elements
            .iter()
            .find(|element| element.name.eq_ignore_ascii_case(name))
    }

    pub fn port_index(&self, net: &str) -> Option<usize> {
        self.ports
            .iter()
            .position(|port| port.eq_ignore_ascii_case(net))
    }

    pub fn has_net(&self, net: &str) -> bool {
        self.port_index(net).is_some()
            || self.elements.iter().any(|element| {
                element
                    .nodes()
                    .iter()
                    .any(|node| node.eq_ignore_ascii_case(net))
            })
    }

    /// Including continuation lines
    pub fn element_source(&self, element: &Element) -> &[String] {
        &self.source[element.line - self.line..=element.last_line - self.line]
    }

    /// Source lines as read
    pub fn to_spice(&self) -> String {
        let mut text = self.source.join("\n");
        text.push('\n');
        text
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub path: PathBuf,
    pub subckts: Vec<Subckt>,
    /// Physical lines read
    pub lines: usize,
}

impl Netlist {
    pub fn subckt(&self, name: &str) -> Result<&Subckt> {
        self.subckts
            .iter()
            .find(|subckt| subckt.name.eq_ignore_ascii_case(name))
            .ok_or_else(|| {
                let known: Vec<&str> = self.subckts.iter().map(|s| s.name.as_str()).collect();
                anyhow!(
                    "{}:{}: no subcircuit {} in the {} lines read (found: {})",
                    self.path.display(),
                    self.lines,
                    name,
                    self.lines,
                    if known.is_empty() {
                        "none".to_string()
                    } else {
                        known.join(", ")
                    }
                )
            })
    }
}

pub fn parse_file(path: impl AsRef<Path>) -> Result<Netlist> {
    let path = path.as_ref();
    let text = std::fs::read_to_string(path)
        .with_context(|| format!("{}: cannot read netlist", path.display()))?;
    parse_str(&text, path)
}

/// SPICE number (`0.65`, `5.096e-17`, `1u`, `2meg`)
pub fn parse_number(text: &str) -> Option<f64> {
    let (rest, mantissa) = recognize_float::<&str, nom::error::Error<&str>>(text).ok()?;
    let mantissa: f64 = mantissa.parse().ok()?;
    let lower = rest.to_ascii_lowercase();
    let (scale, units) = if let Some(units) = lower.strip_prefix("meg") {
        (1e6, units)
    } else if let Some(units) = lower.strip_prefix("mil") {
        (25.4e-6, units)
    } else {
        let scale = match lower.chars().next() {
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            _ => 1.0,
        };
        let skip = if scale == 1.0 { 0 } else { 1 };
        (scale, &lower[skip..])
    };

    // trailing letters are units (1pF, 1.8V), as in ngspice
    if !units.chars().all(|c| c.is_ascii_alphabetic()) {
        return None;
    }
    let value = mantissa * scale;
    value.is_finite().then_some(value)
}

// Grammar of one statement

#[derive(Debug, Clone, Copy)]
enum Field<'a> {
    Word(&'a str),
    Param(&'a str, &'a str),
}

fn is_word_char(c: char) -> bool {
    !c.is_whitespace() && !"=(){},;'\"".contains(c)
}

fn element_name(input: &str) -> IResult<&str, &str> {
    recognize(pair(
        satisfy(|c| c.is_ascii_alphabetic()),
        take_while(is_word_char),
    ))
    .parse(input)
}

fn word(input: &str) -> IResult<&str, &str> {
    take_while1(is_word_char).parse(input)
}

fn param_key(input: &str) -> IResult<&str, &str> {
    recognize(pair(
        satisfy(|c| c.is_ascii_alphabetic() || c == '_'),
        take_while(|c: char| c.is_ascii_alphanumeric() || c == '_'),
    ))
    .parse(input)
}

fn param_value(input: &str) -> IResult<&str, &str> {
    alt((
        recognize(delimited(char('{'), is_not("}"), char('}'))),
        recognize(delimited(char('\''), is_not("'"), char('\''))),
        word,
    ))
    .parse(input)
}

fn field(input: &str) -> IResult<&str, Field<'_>> {
    alt((
        map(
            separated_pair(param_key, (space0, char('='), space0), param_value),
            |(key, value)| Field::Param(key, value),
        ),
        map(word, Field::Word),
    ))
    .parse(input)
}

fn fields(input: &str) -> IResult<&str, Vec<Field<'_>>> {
    many0(preceded(space1, field)).parse(input)
}

/// Head word and fields, or what is wrong
fn split_statement<'a>(
    text: &'a str,
    head: impl Parser<&'a str, Output = &'a str, Error = nom::error::Error<&'a str>>,
) -> std::result::Result<(&'a str, Vec<Field<'a>>), String> {
    let (rest, (name, fields, _)) = (head, fields, space0)
        .parse(text)
        .map_err(|_| format!("cannot parse `{text}`"))?;
    if rest.is_empty() {
        return Ok((name, fields));
    }
    if let (true, Some(Field::Word(key))) = (rest.starts_with('='), fields.last()) {
        return Err(format!("parameter {key} has no value"));
    }
    Err(format!("cannot parse `{rest}` in `{text}`"))
}

type Params = Vec<(String, String)>;

/// Leading words, then parameters
fn words_then_params<'a>(
    fields: &[Field<'a>],
) -> std::result::Result<(Vec<&'a str>, Params), String> {
    let mut words = Vec::new();
    let mut params = Vec::new();
    for field in fields {
        match *field {
            Field::Word(word) if params.is_empty() => words.push(word),
            Field::Word(word) => return Err(format!("parameter {word} has no value")),
            Field::Param(key, value) => params.push((key.to_string(), value.to_string())),
        }
    }
    Ok((words, params))
}

fn parse_element(text: &str) -> std::result::Result<(String, ElementKind), String> {
    let letter = text.chars().next().map(|c| c.to_ascii_lowercase());
    if letter == Some('v') {
        return parse_vsource(text);
    }

    let (name, fields) = split_statement(text, element_name)?;
    let (words, params) = words_then_params(&fields)?;
    let owned = |word: &str| word.to_string();
    let kind = match letter {
        Some('x') => {
            if words.len() < 2 {
                return Err(format!("{name} needs at least one net and a cell name"));
            }
            let (cell, nodes) = words.split_last().unwrap();
            match (nodes, Polarity::of_model(cell)) {
                ([drain, gate, source, body], Some(polarity)) => ElementKind::Mosfet {
                    drain: owned(drain),
                    gate: owned(gate),
                    source: owned(source),
                    body: owned(body),
                    model: owned(cell),
                    polarity,
                    params,
                },
                _ => ElementKind::Instance {
                    nodes: nodes.iter().map(|node| owned(node)).collect(),
                    cell: owned(cell),
                    params,
                },
            }
        }
        Some('c') | Some('r') => {
            let [a, b, value] = words[..] else {
                return Err(format!("{name} needs two nets and a value"));
            };
            let value = parse_number(value)
                .ok_or_else(|| format!("value {value} of {name} is not a number"))?;
            if letter == Some('c') {
                ElementKind::Capacitor {
                    a: owned(a),
                    b: owned(b),
                    value,
                    params,
                }
            } else {
                ElementKind::Resistor {
                    a: owned(a),
                    b: owned(b),
                    value,
                    params,
                }
            }
        }
        _ => {
            return Err(format!(
                "element {name} is of a type this reader does not handle"
            ));
        }
    };
    Ok((name.to_string(), kind))
}

/// Source values are free text (`DC 0`, `PULSE(0 1.8 ...)`), so we keep them as written.
fn parse_vsource(text: &str) -> std::result::Result<(String, ElementKind), String> {
    let parsed: IResult<&str, (&str, &str, &str, &str)> = (
        element_name,
        preceded(space1, word),
        preceded(space1, word),
        space0,
    )
        .parse(text);
    let (value, (name, plus, minus, _)) =
        parsed.map_err(|_| format!("cannot parse voltage source `{text}`"))?;
    if value.is_empty() {
        return Err(format!("voltage source {name} has no value"));
    }
    Ok((
        name.to_string(),
        ElementKind::Vsource {
            plus: plus.to_string(),
            minus: minus.to_string(),
            value: value.to_string(),
        },
    ))
}

fn control_keyword(input: &str) -> IResult<&str, &str> {
    recognize(pair(char('.'), alpha1)).parse(input)
}

// Statements and subcircuits

struct Statement {
    first: usize,
    last: usize,
    text: String,
}

/// Statements with `+` lines joined, comments dropped
fn statements(
    lines: &[&str],
    at: &impl Fn(usize, String) -> anyhow::Error,
) -> Result<Vec<Statement>> {
    let mut out: Vec<Statement> = Vec::new();
    let mut continuable = false;
    for (index, raw) in lines.iter().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continuable = false;
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            // ngspice allows a comment between a statement and its continuation.
            // We refuse it so that an element always owns one unbroken run of lines.
            let Some(last) = out.last_mut().filter(|_| continuable) else {
                return Err(at(
                    line,
                    "continuation line does not follow a statement".into(),
                ));
            };
            let rest = rest.trim();
            if !rest.is_empty() {
                last.text.push(' ');
                last.text.push_str(rest);
            }
            last.last = line;
            continue;
        }
        out.push(Statement {
            first: line,
            last: line,
            text: trimmed.to_string(),
        });
        continuable = true;
    }
    Ok(out)
}

pub fn parse_str(text: &str, path: impl AsRef<Path>) -> Result<Netlist> {
    let path = path.as_ref();
    let at = |line: usize, message: String| anyhow!("{}:{}: {}", path.display(), line, message);
    let lines: Vec<&str> = text.lines().collect();

    let mut subckts: Vec<Subckt> = Vec::new();
    let mut open: Option<Subckt> = None;

    for statement in statements(&lines, &at)? {
        let line = statement.first;
        let text = statement.text.as_str();

        if text.starts_with('.') {
            let (keyword, fields) =
                split_statement(text, control_keyword).map_err(|e| at(line, e))?;
            match keyword.to_ascii_lowercase().as_str() {
                ".subckt" => {
                    if let Some(outer) = &open {
                        return Err(at(
                            line,
                            format!(
                                ".subckt inside {} (opened at line {})",
                                outer.name, outer.line
                            ),
                        ));
                    }
                    let fields: Vec<Field> = fields
                        .into_iter()
                        .filter(
                            |f| !matches!(f, Field::Word(w) if w.eq_ignore_ascii_case("params:")),
                        )
                        .collect();
                    let (words, params) = words_then_params(&fields).map_err(|e| at(line, e))?;
                    let Some((name, ports)) = words.split_first() else {
                        return Err(at(line, ".subckt without a name".into()));
                    };
                    if let Some(earlier) =
                        subckts.iter().find(|s| s.name.eq_ignore_ascii_case(name))
                    {
                        return Err(at(
                            line,
                            format!("subcircuit {name} already defined at line {}", earlier.line),
                        ));
                    }
                    for (index, port) in ports.iter().enumerate() {
                        if ports[..index].iter().any(|p| p.eq_ignore_ascii_case(port)) {
                            return Err(at(line, format!("port {port} of {name} is listed twice")));
                        }
                    }
                    open = Some(Subckt {
                        name: name.to_string(),
                        ports: ports.iter().map(|p| p.to_string()).collect(),
                        params,
                        line,
                        end_line: 0,
                        elements: Vec::new(),
                        source: Vec::new(),
                    });
                }
                ".ends" => {
                    let Some(mut subckt) = open.take() else {
                        return Err(at(line, ".ends without a .subckt".into()));
                    };
                    match fields[..] {
                        [] => {}
                        [Field::Word(name)] if name.eq_ignore_ascii_case(&subckt.name) => {}
                        [Field::Word(name)] => {
                            return Err(at(
                                line,
                                format!(
                                    ".ends {name} closes {} (opened at line {})",
                                    subckt.name, subckt.line
                                ),
                            ));
                        }
                        _ => return Err(at(line, format!("cannot parse `{text}`"))),
                    }
                    subckt.end_line = statement.last;
                    subckt.source = lines[subckt.line - 1..statement.last]
                        .iter()
                        .map(|l| l.to_string())
                        .collect();
                    subckts.push(subckt);
                }
                ".end" => {
                    if let Some(subckt) = &open {
                        return Err(at(line, format!(".end inside subcircuit {}", subckt.name)));
                    }
                    if !fields.is_empty() {
                        return Err(at(line, format!("cannot parse `{text}`")));
                    }
                }
                _ => return Err(at(line, format!("control line {keyword} is not handled"))),
            }
            continue;
        }

        if !text.starts_with(|c: char| c.is_ascii_alphabetic()) {
            return Err(at(line, format!("cannot parse `{text}`")));
        }
        let (name, kind) = parse_element(text).map_err(|e| at(line, e))?;
        let Some(subckt) = open.as_mut() else {
            return Err(at(line, format!("element {name} outside any .subckt")));
        };
        if let Some(earlier) = subckt.element(&name) {
            return Err(at(
                line,
                format!("element {name} already defined at line {}", earlier.line),
            ));
        }
        subckt.elements.push(Element {
            name,
            line,
            last_line: statement.last,
            text: text.to_string(),
            kind,
        });
    }

    if let Some(subckt) = open {
        return Err(at(
            subckt.line,
            format!(
                "subcircuit {} has no .ends before the end of the file",
                subckt.name
            ),
        ));
    }
    Ok(Netlist {
        path: path.to_path_buf(),
        subckts,
        lines: lines.len(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spice::case_path;

    const NAND2: &str = "sky130_fd_sc_hd__nand2_1";

    fn error_of(text: &str) -> String {
        format!("{:#}", parse_str(text, "deck.spice").unwrap_err())
    }

    #[test]
    fn reads_nand2() {
        let netlist = parse_file(case_path("sky130_fd_sc_hd__nand2_1.spice")).unwrap();
        assert_eq!(netlist.lines, 30);
        let cell = netlist.subckt(NAND2).unwrap();
        assert_eq!(cell.ports, ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!((cell.line, cell.end_line), (2, 30));
        assert_eq!(cell.elements.len(), 27);

        let x0 = cell.element("x0").unwrap();
        assert_eq!(x0.line, 3);
        assert!(x0.is_pmos());
        let ElementKind::Mosfet {
            drain,
            gate,
            source,
            body,
            model,
            ..
        } = &x0.kind
        else {
            panic!("X0 is not a mosfet");
        };
        assert_eq!(
            [drain, gate, source, body, model],
            ["VPWR", "A", "Y", "VPB", "sky130_fd_pr__pfet_01v8_hvt"]
        );
        assert_eq!(x0.param_f64("w").unwrap(), 1.0);
        assert_eq!(x0.param_f64("L").unwrap(), 0.15);

        let x1 = cell.element("X1").unwrap();
        assert_eq!(x1.polarity(), Some(Polarity::N));
        assert_eq!(x1.nodes(), ["Y", "A", "a_113_47", "VNB"]);
        assert_eq!(x1.param_f64("w").unwrap(), 0.65);
        assert!(
            x1.param_f64("nf")
                .unwrap_err()
                .to_string()
                .contains("no parameter nf")
        );

        let cw22 = cell.element("Cw22").unwrap();
        assert_eq!(
            cw22.kind,
            ElementKind::Capacitor {
                a: "Y".into(),
                b: "a_113_47".into(),
                value: 9.37e-18,
                params: vec![],
            }
        );
        assert!(cell.has_net("A_113_47"));
        assert!(!cell.has_net("a_113"));
    }

    #[test]
    fn reads_inv1() {
        let netlist = parse_file(case_path("sky130_fd_sc_hd__inv_1.spice")).unwrap();
        let cell = netlist.subckt("SKY130_FD_SC_HD__INV_1").unwrap();
        let mosfets: Vec<(&str, Polarity)> = cell
            .elements
            .iter()
            .filter_map(|e| Some((e.name.as_str(), e.polarity()?)))
            .collect();
        assert_eq!(mosfets, [("X0", Polarity::N), ("X1", Polarity::P)]);
        assert_eq!(cell.elements.len(), 17);
    }

    #[test]
    fn writes_back_unchanged() {
        let path = case_path("sky130_fd_sc_hd__nand2_1.spice");
        let text = std::fs::read_to_string(&path).unwrap();
        let netlist = parse_str(&text, &path).unwrap();
        let body = text.split_once('\n').unwrap().1;
        assert_eq!(netlist.subckt(NAND2).unwrap().to_spice(), body);
    }

    #[test]
    fn garbled_file_names_file_and_line() {
        let path = case_path("garbled_line.spice");
        let message = parse_file(&path).unwrap_err().to_string();
        assert!(
            message.starts_with(&format!("{}:4: cannot parse", path.display())),
            "{message}"
        );
    }

    #[test]
    fn refuses_what_it_does_not_know() {
        let head = ".subckt c A Y\n";
        let cases = [
            ("X0 A\n.ends\n", 2, "needs at least one net and a cell name"),
            ("X0 A Y A A pfet w=\n.ends\n", 2, "parameter w has no value"),
            (
                "X0 A Y A A pfet w=1 l\n.ends\n",
                2,
                "parameter l has no value",
            ),
            ("C0 A Y\n.ends\n", 2, "needs two nets and a value"),
            ("C0 A Y 1x2\n.ends\n", 2, "value 1x2 of C0 is not a number"),
            ("M0 A Y A A pmos\n.ends\n", 2, "does not handle"),
            ("* note\n+ w=1\n.ends\n", 3, "continuation line"),
            (
                "X0 A Y cell\n.include x.spice\n.ends\n",
                3,
                "control line .include",
            ),
            (
                "X0 A Y cell\nx0 A Y cell\n.ends\n",
                3,
                "already defined at line 2",
            ),
            ("X0 A Y cell\n.ends other\n", 3, ".ends other closes c"),
            ("V0 A\n.ends\n", 2, "cannot parse voltage source"),
            ("X0 A Y cell\n", 1, "has no .ends"),
        ];
        for (body, line, expected) in cases {
            let message = error_of(&format!("{head}{body}"));
            assert!(
                message.starts_with(&format!("deck.spice:{line}: ")) && message.contains(expected),
                "{body:?} gave {message}"
            );
        }

        let message = error_of("* cells\n\n.subckt\n.ends\n");
        assert_eq!(message, "deck.spice:3: .subckt without a name");
        let message = error_of("* cells\nX0 A Y cell\n");
        assert_eq!(message, "deck.spice:2: element X0 outside any .subckt");
        let message = error_of(".subckt a x\n.subckt b y\n.ends\n.ends\n");
        assert!(
            message.starts_with("deck.spice:2: .subckt inside a"),
            "{message}"
        );
        let message = error_of(".subckt c A\nC0 A 0 1f 2\n.ends\n");
        assert_eq!(message, "deck.spice:2: C0 needs two nets and a value");
        let message = error_of(".subckt c A\nX0\n.ends\n");
        assert_eq!(
            message,
            "deck.spice:2: X0 needs at least one net and a cell name"
        );
        let message = error_of(".ends\n");
        assert_eq!(message, "deck.spice:1: .ends without a .subckt");
    }

    #[test]
    fn missing_subckt_names_file() {
        let path = case_path("sky130_fd_sc_hd__inv_1.spice");
        let netlist = parse_file(&path).unwrap();
        let message = netlist
            .subckt("sky130_fd_sc_hd__nand2_1")
            .unwrap_err()
            .to_string();
        assert_eq!(
            message,
            format!(
                "{}:20: no subcircuit sky130_fd_sc_hd__nand2_1 in the 20 lines read \
                 (found: sky130_fd_sc_hd__inv_1)",
                path.display()
            )
        );
        assert!(
            parse_file(case_path("absent.spice"))
                .unwrap_err()
                .to_string()
                .contains("absent.spice")
        );
    }

    #[test]
    fn mosfet_needs_four_nets() {
        let text = ".subckt c A B Y P\nX3 A B Y pfet_01v8\nX4 A B Y P pfet_01v8\n\
                    X5 A B Y P P pfet_01v8\nX6 A B Y P nfet\nX7 A B Y P cell\nX8 A tap\n.ends\n";
        let netlist = parse_str(text, "deck.spice").unwrap();
        let cell = netlist.subckt("c").unwrap();
        let kinds: Vec<(&str, Option<Polarity>)> = cell
            .elements
            .iter()
            .map(|e| (e.name.as_str(), e.polarity()))
            .collect();
        assert_eq!(
            kinds,
            [
                ("X3", None),
                ("X4", Some(Polarity::P)),
                ("X5", None),
                ("X6", Some(Polarity::N)),
                ("X7", None),
                ("X8", None),
            ]
        );
        assert_eq!(cell.element("X8").unwrap().nodes(), ["A"]);
        let message = cell
            .element("X4")
            .unwrap()
            .param_f64("w")
            .unwrap_err()
            .to_string();
        assert_eq!(message, "X4 has no parameter w");
    }

    #[test]
    fn joins_continuation_lines() {
        let text = "* cell\n.subckt c A Y VPWR\n+ VPB\nX7 Y A VPWR VPB\n+ sky130_fd_pr__pfet_01v8_hvt\n+ w=1 l = 0.15\n\
                    V1 Y 0 DC 0.5\n.ends c\n.end\n";
        let netlist = parse_str(text, "deck.spice").unwrap();
        let cell = netlist.subckt("C").unwrap();
        assert_eq!(cell.ports, ["A", "Y", "VPWR", "VPB"]);
        let x7 = cell.element("X7").unwrap();
        assert_eq!((x7.line, x7.last_line), (4, 6));
        assert_eq!(
            x7.text,
            "X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l = 0.15"
        );
        assert_eq!(x7.param_f64("l").unwrap(), 0.15);
        assert_eq!(cell.element_source(x7).len(), 3);
        let v1 = cell.element("v1").unwrap();
        assert_eq!(
            v1.kind,
            ElementKind::Vsource {
                plus: "Y".into(),
                minus: "0".into(),
                value: "DC 0.5".into(),
            }
        );
        assert_eq!(
            cell.to_spice(),
            text["* cell\n".len()..text.len() - ".end\n".len()]
        );
    }

    #[test]
    fn reads_spice_numbers() {
        let cases = [
            ("0.65", 0.65),
            ("5.096e-17", 5.096e-17),
            ("1u", 1e-6),
            ("2MEG", 2e6),
            ("3m", 3e-3),
            ("1pF", 1e-12),
            ("1.8V", 1.8),
        ];
        for (text, value) in cases {
            let got = parse_number(text).unwrap();
            assert!((got - value).abs() <= value * 1e-12, "{text} gave {got}");
        }
        for text in ["", "u", "1.2.3", "1e999", "nan"] {
            assert_eq!(parse_number(text), None, "{text}");
        }
    }
}
