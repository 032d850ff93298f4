// Liberty text to a tree of groups and attributes

use std::borrow::Cow;
use std::fs;
use std::path::Path;

use anyhow::{Context, Result, anyhow};
use nom::branch::alt;
use nom::bytes::complete::{tag, take_until, take_while1};
use nom::character::complete::{char, multispace1, space0};
use nom::combinator::{opt, peek, recognize, value};
use nom::error::{ErrorKind, ParseError};
use nom::multi::many0_count;
use nom::{IResult, Parser};

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    pub value: Value,
    pub line: usize,
}

/// Quotes are dropped from both kinds, so `"1ns"` and `1ns` read alike.
#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    Simple(String),
    Complex(Vec<String>),
}

impl Group {
    /// The first group of this kind whose first argument is `arg`.
    pub fn find(&self, kind: &str, arg: &str) -> Option<&Group> {
        self.groups.iter().find(|group| group.kind == kind && group.args.first().is_some_and(|first| first == arg))
    }

    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> {
        self.groups.iter().filter(move |group| group.kind == kind)
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|attribute| attribute.name == name)
    }

    pub fn attributes_named<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Attribute> {
        self.attributes.iter().filter(move |attribute| attribute.name == name)
    }

    pub fn simple(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find_map(|attribute| match &attribute.value {
            Value::Simple(text) if attribute.name == name => Some(text.as_str()),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&[String]> {
        self.attributes.iter().find_map(|attribute| match &attribute.value {
            Value::Complex(args) if attribute.name == name => Some(args.as_slice()),
            _ => None,
        })
    }
}

pub fn read(path: &Path) -> Result<Group> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    parse(&text, &path.display().to_string())
}

/// Reads one top-level group. `source` names the text in errors, as `source:line: ...`.
pub fn parse(text: &str, source: &str) -> Result<Group> {
    let reader = Reader::new(text);
    let outcome = blank(text).and_then(|(rest, _)| {
        if rest.is_empty() {
            return Err(fail(rest, "holds no Liberty group"));
        }
        let (rest, statement) = reader.statement(rest)?;
        let (rest, _) = blank(rest)?;
        Ok((rest, statement))
    });
    let (rest, statement) = outcome.map_err(|error| reader.error(source, error))?;

    let group = match statement {
        Statement::Group(group) => group,
        Statement::Attribute(attribute) => {
            return Err(anyhow!(
                "{source}:{}: expected a group such as library (name) {{, found {}",
                attribute.line,
                attribute.name
            ));
        }
    };
    if !rest.is_empty() {
        return Err(reader.error(source, fail(rest, "text after the end of the top-level group")));
    }
    Ok(group)
}

#[derive(Debug)]
struct Failure<'a> {
    at: &'a str,
    what: Cow<'static, str>,
}

impl<'a> ParseError<&'a str> for Failure<'a> {
    fn from_error_kind(input: &'a str, _kind: ErrorKind) -> Self {
        Failure { at: input, what: Cow::Borrowed("cannot read this Liberty text") }
    }

    fn append(_input: &'a str, _kind: ErrorKind, other: Self) -> Self {
        other
    }
}

type Parsed<'a, T> = IResult<&'a str, T, Failure<'a>>;

enum Statement {
    Attribute(Attribute),
    Group(Group),
}

fn fail<'a>(at: &'a str, what: impl Into<Cow<'static, str>>) -> nom::Err<Failure<'a>> {
    nom::Err::Failure(Failure { at, what: what.into() })
}

// Whitespace, comments and line continuations
fn blank(input: &str) -> Parsed<'_, ()> {
    value((), many0_count(alt((multispace1, comment, continuation)))).parse(input)
}

fn inline_blank(input: &str) -> Parsed<'_, ()> {
    value((), many0_count(alt((take_while1(|c: char| c == ' ' || c == '\t'), comment, continuation)))).parse(input)
}

fn comment(input: &str) -> Parsed<'_, &str> {
    let (rest, _) = tag("/*").parse(input)?;
    let (rest, body) =
        take_until("*/").parse(rest).map_err(|_: nom::Err<Failure>| fail(input, "comment is never closed"))?;
    Ok((&rest[2..], body))
}

fn continuation(input: &str) -> Parsed<'_, &str> {
    recognize((char('\\'), space0, opt(char('\r')), char('\n'))).parse(input)
}

fn name(input: &str) -> Parsed<'_, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.' || c == '-').parse(input)
}

// A backslash before a newline continues the string, and one before a quote escapes it.
// Any other backslash is kept as it stands.
fn quoted(input: &str) -> Parsed<'_, String> {
    let (body, _) = char('"').parse(input)?;
    let Some(end) = body.find(['"', '\\']) else {
        return Err(fail(input, "string is never closed"));
    };
    if body.as_bytes()[end] == b'"' {
        return Ok((&body[end + 1..], body[..end].to_string()));
    }

    let mut text = String::new();
    let mut chars = body.char_indices();
    while let Some((index, c)) = chars.next() {
        match c {
            '"' => return Ok((&body[index + 1..], text)),
            '\\' => match chars.clone().next() {
                Some((_, '"')) => {
                    text.push('"');
                    chars.next();
                }
                Some((_, '\n')) => {
                    chars.next();
                }
                Some((_, '\r')) if body[index + 1..].starts_with("\r\n") => {
                    chars.next();
                    chars.next();
                }
                _ => text.push('\\'),
            },
            _ => text.push(c),
        }
    }
    Err(fail(input, "string is never closed"))
}

// An unquoted value is one word, ended by a blank, a semicolon, a brace or a comment
fn bare_value(input: &str) -> Parsed<'_, String> {
    let end = input.find(|c: char| c.is_whitespace() || matches!(c, ';' | '{' | '}' | '"')).unwrap_or(input.len());
    let end = input[..end].find("/*").unwrap_or(end);
    if end == 0 {
        return Err(nom::Err::Error(Failure::from_error_kind(input, ErrorKind::TakeWhile1)));
    }
    Ok((&input[end..], input[..end].to_string()))
}

fn bare_argument(input: &str) -> Parsed<'_, String> {
    let (rest, text) =
        take_while1(|c: char| !c.is_whitespace() && !matches!(c, ',' | '(' | ')' | '"' | '\\' | '{' | '}' | ';'))
            .parse(input)?;
    Ok((rest, text.to_string()))
}

fn argument(input: &str) -> Parsed<'_, String> {
    alt((quoted, bare_argument)).parse(input)
}

// Empty parentheses give no arguments
fn arguments(input: &str) -> Parsed<'_, Vec<String>> {
    let (mut rest, _) = (char('('), blank).parse(input)?;
    let mut args = Vec::new();
    if let Some(after) = rest.strip_prefix(')') {
        return Ok((after, args));
    }
    loop {
        let (after, arg) = argument(rest).map_err(|error| match error {
            nom::Err::Error(_) => fail(rest, "expected an argument"),
            other => other,
        })?;
        args.push(arg);
        let (after, _) = blank(after)?;
        let (after, separator) = alt((char(','), char(')')))
            .parse(after)
            .map_err(|_: nom::Err<Failure>| fail(after, "expected ',' or ')' after an argument"))?;
        if separator == ')' {
            return Ok((after, args));
        }
        (rest, _) = blank(after)?;
    }
}

struct Reader<'a> {
    text: &'a str,
    newlines: Vec<usize>,
}

impl<'a> Reader<'a> {
    fn new(text: &'a str) -> Reader<'a> {
        let newlines = text.bytes().enumerate().filter(|(_, byte)| *byte == b'\n').map(|(index, _)| index).collect();
        Reader { text, newlines }
    }

    fn line(&self, at: &str) -> usize {
        let offset = self.text.len() - at.len();
        self.newlines.partition_point(|&newline| newline < offset) + 1
    }

    fn error(&self, source: &str, error: nom::Err<Failure>) -> anyhow::Error {
        let failure = match error {
            nom::Err::Error(failure) | nom::Err::Failure(failure) => failure,
            nom::Err::Incomplete(_) => return anyhow!("{source}: Liberty text ends early"),
        };
        let line = self.line(failure.at);
        let near: String = failure.at.lines().next().unwrap_or("").trim().chars().take(40).collect();
        if near.is_empty() {
            anyhow!("{source}:{line}: {}", failure.what)
        } else {
            anyhow!("{source}:{line}: {} (at '{near}')", failure.what)
        }
    }

    fn statement(&self, input: &'a str) -> Parsed<'a, Statement> {
        let line = self.line(input);
        let (rest, word) = name(input)?;
        let (rest, _) = blank(rest)?;

        if let Ok((rest, _)) = char::<_, Failure>(':').parse(rest) {
            return self.simple_attribute(rest, word, line);
        }
        if !rest.starts_with('(') {
            return Err(fail(rest, format!("expected ':' or '(' after '{word}'")));
        }

        let (rest, args) = arguments(rest)?;
        let (rest, _) = blank(rest)?;
        if let Some(body) = rest.strip_prefix('{') {
            let (rest, group) = self.group_body(input, body, word, args, line)?;
            return Ok((rest, Statement::Group(group)));
        }
        let (rest, _) = opt(char(';')).parse(rest)?;
        let attribute = Attribute { name: word.to_string(), value: Value::Complex(args), line };
        Ok((rest, Statement::Attribute(attribute)))
    }

    fn simple_attribute(&self, input: &'a str, word: &str, line: usize) -> Parsed<'a, Statement> {
        let (rest, _) = blank(input)?;
        let (rest, text) = alt((quoted, bare_value)).parse(rest).map_err(|error| match error {
            nom::Err::Error(_) => fail(rest, format!("'{word}' has no value")),
            other => other,
        })?;

        // The semicolon can be left out before a newline or a closing brace
        let (rest, _) = inline_blank(rest)?;
        let ends: Parsed<()> =
            alt((value((), char(';')), value((), peek(alt((tag("\n"), tag("\r\n"), tag("}"))))))).parse(rest);
        let rest = match ends {
            Ok((after, _)) => after,
            Err(_) if rest.is_empty() => rest,
            Err(_) => return Err(fail(rest, format!("expected ';' after the value of '{word}'"))),
        };
        let attribute = Attribute { name: word.to_string(), value: Value::Simple(text), line };
        Ok((rest, Statement::Attribute(attribute)))
    }

    fn group_body(
        &self,
        start: &'a str,
        input: &'a str,
        kind: &str,
        args: Vec<String>,
        line: usize,
    ) -> Parsed<'a, Group> {
        let mut group = Group { kind: kind.to_string(), args, line, attributes: Vec::new(), groups: Vec::new() };
        let mut rest = input;
        loop {
            (rest, _) = blank(rest)?;
            if let Some(after) = rest.strip_prefix('}') {
                return Ok((after, group));
            }
            if rest.is_empty() {
                return Err(fail(start, format!("group {kind} is never closed")));
            }
            let (after, statement) = self.statement(rest).map_err(|error| match error {
                nom::Err::Error(_) => fail(rest, "expected an attribute, a group or '}'"),
                other => other,
            })?;
            match statement {
                Statement::Attribute(attribute) => group.attributes.push(attribute),
                Statement::Group(child) => group.groups.push(child),
            }
            rest = after;
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::time::Instant;

    fn case(name: &str) -> (String, String) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name);
        let text = fs::read_to_string(&path).unwrap();
        (text, format!("tests/cases/liberty/{name}"))
    }

    fn parse_case(name: &str) -> Result<Group> {
        let (text, source) = case(name);
        parse(&text, &source)
    }

    #[test]
    fn attributes_of_every_form() {
        let library = parse_case("forms.lib").unwrap();
        assert_eq!(
            (library.kind.as_str(), library.args.as_slice(), library.line),
            ("library", &["forms".to_string()][..], 2)
        );

        assert_eq!(library.simple("time_unit"), Some("1ns"));
        assert_eq!(library.simple("delay_model"), Some("table_lookup"));
        assert_eq!(library.simple("nom_voltage"), Some("1.80"));
        assert_eq!(library.simple("no_semicolon"), Some("plain"));
        assert_eq!(library.simple("quoted_no_semicolon"), Some("x y"));
        assert_eq!(library.simple("escaped"), Some("say \"hi\""));
        assert_eq!(library.simple("commented"), Some("5"));
        assert_eq!(library.complex("capacitive_load_unit").unwrap(), ["1.0", "pf"]);
        assert_eq!(library.complex("technology").unwrap(), ["cmos"]);
        assert_eq!(library.complex("library_features").unwrap(), ["report_delay_calculation"]);

        let defines: Vec<_> = library.attributes_named("define").collect();
        assert_eq!(defines.len(), 2);
        assert_eq!(defines[1].value, Value::Complex(vec!["sim_opt".into(), "timing".into(), "string".into()]));
        assert_eq!(defines[1].line, 4);

        let template = library.find("lu_table_template", "del_1_2_2").unwrap();
        assert_eq!(template.complex("index_1").unwrap(), ["1, 2"]);
        assert_eq!(template.simple("variable_1"), Some("input_net_transition"));

        let pin = library.find("cell", "buf").unwrap().find("pin", "X").unwrap();
        assert_eq!(pin.simple("function"), Some("(A)"));
        let values = pin.groups_of("timing").next().unwrap().groups[0].complex("values").unwrap();
        assert_eq!(values, ["0.1, 0.2", "0.3, 0.4"]);
        assert_eq!(library.find("cell", "buf").unwrap().groups_of("leakage_power").next().unwrap().args.len(), 0);
        assert!(library.find("cell", "none").is_none());
    }

    #[test]
    fn errors_name_file_and_line() {
        for (name, line, words) in [
            ("missing_semicolon.lib", 4, "expected ';' after the value of 'time_unit'"),
            ("open_comment.lib", 3, "comment is never closed"),
            ("open_string.lib", 3, "string is never closed"),
            ("open_group.lib", 2, "group library is never closed"),
            ("bad_statement.lib", 5, "expected ':' or '('"),
            ("no_value.lib", 3, "'voltage_unit' has no value"),
            ("two_words.lib", 3, "expected ';' after the value of 'default_wire_load_mode'"),
        ] {
            let error = parse_case(name).unwrap_err().to_string();
            let place = format!("tests/cases/liberty/{name}:{line}: ");
            assert!(error.starts_with(&place) && error.contains(words), "{name}: {error}");
        }
        let error = parse("library (x) { }\nextra : 1;\n", "tail.lib").unwrap_err().to_string();
        assert!(error.starts_with("tail.lib:2: text after the end"), "{error}");
        let error = parse("library (x) {\n  ;\n}\n", "stray.lib").unwrap_err().to_string();
        assert!(error.starts_with("stray.lib:2: expected an attribute, a group or '}'"), "{error}");
        let error = parse("library (x) {\n  define(a,,b);\n}\n", "comma.lib").unwrap_err().to_string();
        assert!(error.starts_with("comma.lib:2: expected an argument"), "{error}");
        let error = parse("\ntime_unit : 1ns;\n", "bare.lib").unwrap_err().to_string();
        assert!(error.starts_with("bare.lib:2: expected a group"), "{error}");
        let error = parse("  \n", "empty.lib").unwrap_err().to_string();
        assert_eq!(error, "empty.lib:2: holds no Liberty group");
    }

    #[test]
    fn kit_liberty_reads_quickly() {
        let path = crate::kit::pdk_root()
            .unwrap()
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        let text = fs::read_to_string(&path).unwrap();
        let started = Instant::now();
        let library = parse(&text, &path.display().to_string()).unwrap();
        let seconds = started.elapsed().as_secs_f64();

        // Debug builds are far slower, so only release builds are held to the 2 s budget
        let budget = if cfg!(debug_assertions) { 60.0 } else { 2.0 };
        assert!(seconds < budget, "{seconds:.2} s to parse {}", path.display());

        assert_eq!(library.args, ["sky130_fd_sc_hd__tt_025C_1v80"]);
        assert_eq!(library.groups_of("cell").count(), 428);
        let inv = library.find("cell", "sky130_fd_sc_hd__inv_1").unwrap();
        assert_eq!(inv.find("pin", "Y").unwrap().simple("function"), Some("(!A)"));
        let timing = inv.find("pin", "Y").unwrap().groups_of("timing").next().unwrap();
        assert_eq!(timing.find("cell_rise", "del_1_7_7").unwrap().complex("values").unwrap().len(), 7);
    }
}
