// Liberty pin functions such as "(!A&B) | (A&!B)"

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{Result, bail};
use nom::branch::alt;
use nom::bytes::complete::take_while1;
use nom::character::complete::{char, multispace0, one_of};
use nom::combinator::{map, opt};
use nom::multi::many0;
use nom::sequence::{delimited, preceded, terminated};
use nom::{IResult, Parser};

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Expr {
    Constant(bool),
    Pin(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    pub fn parse(text: &str) -> Result<Expr> {
        match terminated(or, multispace0).parse(text) {
            Ok(("", expr)) => Ok(expr),
            Ok((rest, _)) => bail!("cannot read function \"{text}\" from column {}", column(text, rest)),
            Err(nom::Err::Error(error) | nom::Err::Failure(error)) => {
                bail!("cannot read function \"{text}\" from column {}", column(text, error.input))
            }
            Err(nom::Err::Incomplete(_)) => bail!("function \"{text}\" ends early"),
        }
    }

    pub fn eval(&self, values: &BTreeMap<String, bool>) -> Result<bool> {
        Ok(match self {
            Expr::Constant(value) => *value,
            Expr::Pin(pin) => match values.get(pin) {
                Some(value) => *value,
                None => bail!("pin {pin} of the function has no value"),
            },
            Expr::Not(inner) => !inner.eval(values)?,
            Expr::And(left, right) => left.eval(values)? & right.eval(values)?,
            Expr::Xor(left, right) => left.eval(values)? ^ right.eval(values)?,
            Expr::Or(left, right) => left.eval(values)? | right.eval(values)?,
        })
    }

    pub fn pins(&self) -> BTreeSet<String> {
        let mut pins = BTreeSet::new();
        self.collect_pins(&mut pins);
        pins
    }

    fn collect_pins(&self, pins: &mut BTreeSet<String>) {
        match self {
            Expr::Constant(_) => {}
            Expr::Pin(pin) => {
                pins.insert(pin.clone());
            }
            Expr::Not(inner) => inner.collect_pins(pins),
            Expr::And(left, right) | Expr::Xor(left, right) | Expr::Or(left, right) => {
                left.collect_pins(pins);
                right.collect_pins(pins);
            }
        }
    }
}

fn column(text: &str, rest: &str) -> usize {
    let rest = rest.trim_start();
    text[..text.len() - rest.len()].chars().count() + 1
}

type Parsed<'a, T> = IResult<&'a str, T>;

fn token<'a, O>(
    parser: impl Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>>,
) -> impl Parser<&'a str, Output = O, Error = nom::error::Error<&'a str>> {
    preceded(multispace0, parser)
}

// Binding from tightest to loosest: NOT, AND, XOR, OR
fn or(input: &str) -> Parsed<'_, Expr> {
    let (rest, (first, others)) = (xor, many0(preceded(token(one_of("|+")), xor))).parse(input)?;
    Ok((rest, others.into_iter().fold(first, |left, right| Expr::Or(Box::new(left), Box::new(right)))))
}

fn xor(input: &str) -> Parsed<'_, Expr> {
    let (rest, (first, others)) = (and, many0(preceded(token(char('^')), and))).parse(input)?;
    Ok((rest, others.into_iter().fold(first, |left, right| Expr::Xor(Box::new(left), Box::new(right)))))
}

// Two terms side by side ("A B") are ANDed like "A&B"
fn and(input: &str) -> Parsed<'_, Expr> {
    let (rest, (first, others)) = (not, many0(preceded(opt(token(one_of("&*"))), not))).parse(input)?;
    Ok((rest, others.into_iter().fold(first, |left, right| Expr::And(Box::new(left), Box::new(right)))))
}

fn not(input: &str) -> Parsed<'_, Expr> {
    alt((
        map(preceded(token(char('!')), not), |inner| Expr::Not(Box::new(inner))),
        map((primary, many0(token(char('\'')))), |(inner, primes)| {
            primes.into_iter().fold(inner, |inner, _| Expr::Not(Box::new(inner)))
        }),
    ))
    .parse(input)
}

fn primary(input: &str) -> Parsed<'_, Expr> {
    alt((delimited(token(char('(')), or, token(char(')'))), token(word))).parse(input)
}

fn word(input: &str) -> Parsed<'_, Expr> {
    let (rest, text) = take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_').parse(input)?;
    match text {
        "0" => Ok((rest, Expr::Constant(false))),
        "1" => Ok((rest, Expr::Constant(true))),
        _ if text.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_') => Ok((rest, Expr::Pin(text.to_string()))),
        _ => Err(nom::Err::Error(nom::error::Error::new(input, nom::error::ErrorKind::Alpha))),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::kit::kit_cell;

    fn state(pins: &[&str], bits: usize) -> BTreeMap<String, bool> {
        pins.iter().enumerate().map(|(i, pin)| (pin.to_string(), bits >> (pins.len() - 1 - i) & 1 == 1)).collect()
    }

    fn truth_table(text: &str, pins: &[&str]) -> Vec<bool> {
        let expr = Expr::parse(text).unwrap();
        (0..1 << pins.len()).map(|bits| expr.eval(&state(pins, bits)).unwrap()).collect()
    }

    #[test]
    fn operators_and_precedence() {
        let pins = ["A", "B", "C"];
        let table = |f: fn(bool, bool, bool) -> bool| -> Vec<bool> {
            (0..8).map(|bits: usize| f(bits & 4 != 0, bits & 2 != 0, bits & 1 != 0)).collect()
        };
        assert_eq!(truth_table("A | B & C", &pins), table(|a, b, c| a | (b & c)));
        assert_eq!(truth_table("A + B * C", &pins), table(|a, b, c| a | (b & c)));
        assert_eq!(truth_table("A B + C", &pins), table(|a, b, c| (a & b) | c));
        assert_eq!(truth_table("A ^ B | C", &pins), table(|a, b, c| (a ^ b) | c));
        assert_eq!(truth_table("A ^ B C", &pins), table(|a, b, c| a ^ (b & c)));
        assert_eq!(truth_table("!A B", &pins), table(|a, b, _| !a & b));
        assert_eq!(truth_table("(A B)'", &pins), table(|a, b, _| !(a & b)));
        assert_eq!(truth_table("A'' & !!C", &pins), table(|a, _, c| a & c));
        assert_eq!(truth_table("!(A | 0) & 1", &pins), table(|a, _, _| !a));
        assert_eq!(Expr::parse(" (A1_N&B) ").unwrap().pins(), BTreeSet::from(["A1_N".to_string(), "B".to_string()]));
        assert!(Expr::parse("0").unwrap().pins().is_empty());
    }

    #[test]
    fn garbled_functions_are_named() {
        for text in ["(A &", "A && B", "!(", "A % B", "", "2A", "A | | B", "(A))"] {
            let error = Expr::parse(text).unwrap_err().to_string();
            assert!(error.contains(&format!("\"{text}\"")), "{text}: {error}");
        }
        let error = Expr::parse("A % B").unwrap_err().to_string();
        assert!(error.ends_with("column 3"), "{error}");
    }

    #[test]
    fn unknown_pin_is_named() {
        let expr = Expr::parse("A & CIN").unwrap();
        let error = expr.eval(&state(&["A"], 1)).unwrap_err().to_string();
        assert!(error.contains("CIN"), "{error}");
    }

    fn kit_function(cell: &str, output: &str) -> String {
        let kit = kit_cell(cell).unwrap();
        kit.pins.into_iter().find(|pin| pin.name == output).unwrap().function.unwrap()
    }

    #[test]
    fn kit_functions_match_their_cells() {
        type Truth = fn(&[bool]) -> bool;
        let cells: [(&str, &str, &[&str], Truth); 9] = [
            ("inv_1", "Y", &["A"], |v| !v[0]),
            ("nand2_1", "Y", &["A", "B"], |v| !(v[0] & v[1])),
            ("a2bb2oi_1", "Y", &["A1_N", "A2_N", "B1", "B2"], |v| !((!v[0] & !v[1]) | (v[2] & v[3]))),
            ("mux2_2", "X", &["A0", "A1", "S"], |v| if v[2] { v[1] } else { v[0] }),
            ("fa_1", "COUT", &["A", "B", "CIN"], |v| (v[0] & v[1]) | (v[2] & (v[0] | v[1]))),
            ("fa_1", "SUM", &["A", "B", "CIN"], |v| v[0] ^ v[1] ^ v[2]),
            ("nor4_2", "Y", &["A", "B", "C", "D"], |v| !v.iter().any(|&x| x)),
            ("clkbuf_8", "X", &["A"], |v| v[0]),
            ("xnor2_1", "Y", &["A", "B"], |v| v[0] == v[1]),
        ];
        for (cell, output, pins, truth) in cells {
            let function = kit_function(cell, output);
            let expected: Vec<bool> = (0..1usize << pins.len())
                .map(|bits| truth(&(0..pins.len()).map(|i| bits >> (pins.len() - 1 - i) & 1 == 1).collect::<Vec<_>>()))
                .collect();
            assert_eq!(truth_table(&function, pins), expected, "{cell} {output} = {function}");
        }

        // A few rows spelled out
        let nand = Expr::parse(&kit_function("nand2_1", "Y")).unwrap();
        assert!(!nand.eval(&state(&["A", "B"], 0b11)).unwrap());
        assert!(nand.eval(&state(&["A", "B"], 0b01)).unwrap());
        let mux = Expr::parse(&kit_function("mux2_2", "X")).unwrap();
        assert!(mux.eval(&state(&["A0", "A1", "S"], 0b011)).unwrap());
        assert!(!mux.eval(&state(&["A0", "A1", "S"], 0b101)).unwrap());
        let carry = Expr::parse(&kit_function("fa_1", "COUT")).unwrap();
        assert!(carry.eval(&state(&["A", "B", "CIN"], 0b101)).unwrap());
        assert!(!carry.eval(&state(&["A", "B", "CIN"], 0b100)).unwrap());
    }
}
