// Mapping a design onto a written library with Yosys, proved equal to its RTL

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;
use std::process::Command;

use anyhow::{Context, Result, anyhow, bail, ensure};

use crate::liberty::parser;
use crate::spice::template::render;

pub const MIN_KINDS: usize = 4;

const SCRIPT: &str = include_str!("../scripts/map_and_prove.ys");

#[derive(Debug, Clone, PartialEq)]
pub struct Mapping {
    pub cells: BTreeMap<String, usize>,
}

impl Mapping {
    pub fn kinds(&self) -> usize {
        self.cells.len()
    }

    pub fn instances(&self) -> usize {
        self.cells.values().sum()
    }

    /// `name = value` lines for sign-off
    pub fn lines(&self) -> Vec<String> {
        let mut lines = vec![
            format!("cell_kinds = {}", self.kinds()),
            format!("cell_instances = {}", self.instances()),
        ];
        lines.extend(self.cells.iter().map(|(cell, count)| format!("{cell} = {count}")));
        lines
    }
}

/// Maps `rtl` onto the library, proves the netlist equal to `rtl` and judges the cells used.
pub fn check_library(library: &Path, rtl: &Path, top: &str, folder: &Path) -> Result<Mapping> {
    let cells = library_cells(library)?;
    let mapping = map_and_prove(library, rtl, top, folder)?;
    judge(&mapping, &cells).with_context(|| format!("{top} mapped onto {}", library.display()))?;
    Ok(mapping)
}

pub fn map_and_prove(library: &Path, rtl: &Path, top: &str, folder: &Path) -> Result<Mapping> {
    map_and_prove_against(library, rtl, rtl, top, folder)
}

/// Maps `source` but proves the netlist against `gold`, which is the same file
/// in normal use. Tests give a different gold to show that the proof can fail.
pub fn map_and_prove_against(library: &Path, source: &Path, gold: &Path, top: &str, folder: &Path) -> Result<Mapping> {
    ensure!(
        !top.is_empty()
            && top.starts_with(|c: char| c.is_ascii_alphabetic() || c == '_')
            && top.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$'),
        "top module `{top}` is not a plain Verilog name"
    );
    fs::create_dir_all(folder).with_context(|| format!("cannot create {}", folder.display()))?;

    let mapped = folder.join("mapped.v");
    let log = folder.join("yosys.log");
    let script = folder.join("map_and_prove.ys");
    for stale in [&mapped, &log] {
        if stale.exists() {
            fs::remove_file(stale).with_context(|| format!("cannot remove {}", stale.display()))?;
        }
    }

    let text = render(
        SCRIPT,
        &[
            ("lib", script_path(library)?),
            ("rtl", script_path(source)?),
            ("gold", script_path(gold)?),
            ("top", top.to_string()),
            ("mapped", script_path(&mapped)?),
        ],
    )?;
    fs::write(&script, text).with_context(|| format!("cannot write {}", script.display()))?;

    let output = Command::new("yosys")
        .arg("-q")
        .arg("-l")
        .arg(&log)
        .arg("-s")
        .arg(&script)
        .output()
        .map_err(|err| anyhow!("cannot run yosys, which must be on PATH: {err}"))?;
    let logged = fs::read_to_string(&log).unwrap_or_default();
    let error = logged
        .lines()
        .chain(String::from_utf8_lossy(&output.stderr).lines())
        .find_map(first_error);
    if !output.status.success() {
        bail!(
            "yosys failed ({}) on {top}, see {}: {}",
            output.status,
            log.display(),
            error.as_deref().unwrap_or("no ERROR line")
        );
    }
    if let Some(error) = error {
        bail!("yosys logged an error on {top}, see {}: {error}", log.display());
    }

    let netlist = fs::read_to_string(&mapped).with_context(|| format!("cannot read {}", mapped.display()))?;
    let cells = cell_instances(&netlist).with_context(|| format!("in {}", mapped.display()))?;
    Ok(Mapping { cells })
}

/// Yosys can write an error twice on one log line, so only the first copy is kept.
fn first_error(line: &str) -> Option<String> {
    let from = &line[line.find("ERROR:")?..];
    let end = from[1..].find("ERROR:").map_or(from.len(), |end| end + 1);
    Some(from[..end].trim().to_string())
}

/// Yosys splits script arguments at whitespace and ends a command at a trailing
/// `;`, so paths holding either are refused rather than misread.
fn script_path(path: &Path) -> Result<String> {
    let text = path.to_str().ok_or_else(|| anyhow!("{} is not UTF-8", path.display()))?;
    ensure!(
        !text.is_empty() && !text.chars().any(|c| c.is_whitespace() || c == ';'),
        "path `{text}` cannot be given to a Yosys script"
    );
    Ok(text.to_string())
}

pub fn library_cells(library: &Path) -> Result<Vec<String>> {
    let group = parser::read(library)?;
    let cells: Vec<String> = group.groups_of("cell").filter_map(|cell| cell.args.first().cloned()).collect();
    ensure!(!cells.is_empty(), "{} holds no cell", library.display());
    Ok(cells)
}

pub fn judge(mapping: &Mapping, library_cells: &[String]) -> Result<()> {
    if let Some(foreign) = mapping.cells.keys().find(|cell| !library_cells.contains(cell)) {
        bail!("the netlist uses {foreign}, which is no cell of the library");
    }
    ensure!(
        mapping.kinds() >= MIN_KINDS,
        "the netlist uses {} cell kinds, fewer than {MIN_KINDS}",
        mapping.kinds()
    );
    Ok(())
}

// instance counting

const KEYWORDS: &[&str] = &[
    "module", "endmodule", "input", "output", "inout", "wire", "reg", "assign", "always", "initial", "if", "else",
    "case", "begin", "end", "parameter", "localparam", "defparam", "function", "task", "generate", "genvar",
    "integer", "supply0", "supply1", "tri", "specify",
];

#[derive(Debug, Clone, Copy, PartialEq)]
enum Token<'a> {
    Word(&'a str),
    Symbol(char),
    Other,
}

fn tokens(text: &str) -> Result<Vec<Token<'_>>> {
    let mut tokens = Vec::new();
    let mut at = 0;
    while at < text.len() {
        let rest = &text[at..];
        let c = rest.chars().next().unwrap_or(' ');
        if c.is_whitespace() {
            at += c.len_utf8();
        } else if rest.starts_with("//") {
            at += rest.find('\n').unwrap_or(rest.len());
        } else if let Some(body) = rest.strip_prefix("/*") {
            let end = body.find("*/").ok_or_else(|| anyhow!("comment is never closed"))?;
            at += end + 4;
        } else if c == '"' {
            let end = rest[1..].find('"').ok_or_else(|| anyhow!("string is never closed"))?;
            tokens.push(Token::Other);
            at += end + 2;
        } else if c == '\\' {
            // escaped names run to the next whitespace and drop the backslash
            let end = rest.find(char::is_whitespace).unwrap_or(rest.len());
            ensure!(end > 1, "empty escaped name");
            tokens.push(Token::Word(&rest[1..end]));
            at += end;
        } else if c.is_ascii_alphabetic() || c == '_' {
            let end = rest.find(|c: char| !(c.is_ascii_alphanumeric() || c == '_' || c == '$')).unwrap_or(rest.len());
            tokens.push(Token::Word(&rest[..end]));
            at += end;
        } else if c.is_ascii_digit() || c == '\'' {
            let end = rest
                .find(|c: char| !(c.is_ascii_alphanumeric() || c == '\'' || c == '_' || c == '?'))
                .unwrap_or(rest.len());
            tokens.push(Token::Other);
            at += end.max(1);
        } else {
            tokens.push(Token::Symbol(c));
            at += c.len_utf8();
        }
    }
    Ok(tokens)
}

/// The cell type of a statement shaped `type [#(...)] name (...)`, if it is one.
fn instance_type<'a>(statement: &[Token<'a>]) -> Option<&'a str> {
    let Some(Token::Word(kind)) = statement.first() else { return None };
    if KEYWORDS.contains(kind) {
        return None;
    }
    let mut at = 1;
    if statement.get(at) == Some(&Token::Symbol('#')) {
        at += 1;
        let mut depth = 0;
        loop {
            match statement.get(at)? {
                Token::Symbol('(') => depth += 1,
                Token::Symbol(')') => depth -= 1,
                _ => {}
            }
            at += 1;
            if depth == 0 {
                break;
            }
        }
    }
    match (statement.get(at), statement.get(at + 1)) {
        (Some(Token::Word(_)), Some(Token::Symbol('('))) => Some(kind),
        _ => None,
    }
}

/// Counts the instances of each cell type in a mapped netlist as Yosys writes it.
pub fn cell_instances(text: &str) -> Result<BTreeMap<String, usize>> {
    let tokens = tokens(text)?;
    let modules = tokens.iter().filter(|token| **token == Token::Word("module")).count();
    let ends = tokens.iter().filter(|token| **token == Token::Word("endmodule")).count();
    ensure!(modules > 0, "netlist holds no module");
    ensure!(modules == ends, "netlist has {modules} module and {ends} endmodule lines");

    let mut cells = BTreeMap::new();
    let mut depth = 0i32;
    let mut start = 0;
    for (index, token) in tokens.iter().enumerate() {
        match token {
            Token::Symbol('(' | '[' | '{') => depth += 1,
            Token::Symbol(')' | ']' | '}') => {
                depth -= 1;
                ensure!(depth >= 0, "netlist closes a bracket it never opened");
            }
            Token::Symbol(';') | Token::Word("endmodule") if depth == 0 => {
                if let Some(kind) = instance_type(&tokens[start..index]) {
                    *cells.entry(kind.to_string()).or_insert(0) += 1;
                }
                start = index + 1;
            }
            _ => {}
        }
    }
    ensure!(depth == 0, "netlist leaves a bracket open");
    ensure!(!cells.is_empty(), "netlist holds no cell instance");
    Ok(cells)
}

#[cfg(test)]
mod tests {
    use super::*;

    const INV: &str = "sky130_fd_sc_hd__inv_1";
    const NAND: &str = "sky130_fd_sc_hd__nand2_1";
    const NOR: &str = "sky130_fd_sc_hd__nor4_2";
    const XNOR: &str = "sky130_fd_sc_hd__xnor2_1";
    const BUF: &str = "sky130_fd_sc_hd__clkbuf_8";

    const NETLIST: &str = "/* Generated by Yosys */

module pair(a, b, c, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input [1:0] c;
  wire [1:0] c;
  output y;
  wire y;
  output z;
  wire z;
  wire _0_;
  sky130_fd_sc_hd__nand2_1 _1_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
  sky130_fd_sc_hd__nand2_1 _3_ (
    .A(c[0]),
    .B(c[1]),
    .Y(z)
  );
  assign _0_ = 1'h0;
endmodule
";

    fn mapping(cells: &[(&str, usize)]) -> Mapping {
        Mapping { cells: cells.iter().map(|(cell, count)| (cell.to_string(), *count)).collect() }
    }

    fn library(cells: &[&str]) -> Vec<String> {
        cells.iter().map(|cell| cell.to_string()).collect()
    }

    #[test]
    fn counts_instances_by_type() {
        let cells = cell_instances(NETLIST).unwrap();
        assert_eq!(cells, BTreeMap::from([(INV.to_string(), 1), (NAND.to_string(), 2)]));
    }

    #[test]
    fn counts_escaped_and_parameterised_instances() {
        let text = "module m(a, y);\n  input a;\n  output y;\n  \\$_NOT_  _1_ (\n    .A(a),\n    .Y(y)\n  );\n  \\$lut  #(\n    .LUT(2'h1),\n    .WIDTH(1)\n  ) _2_ (\n    .A(a),\n    .Y(y)\n  );\nendmodule\n";
        let cells = cell_instances(text).unwrap();
        assert_eq!(cells, BTreeMap::from([("$_NOT_".to_string(), 1), ("$lut".to_string(), 1)]));
    }

    #[test]
    fn refuses_garbled_netlists() {
        let message = |text: &str| cell_instances(text).unwrap_err().to_string();
        assert_eq!(message(""), "netlist holds no module");
        assert_eq!(message("sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(y));"), "netlist holds no module");
        assert!(message(&NETLIST[..NETLIST.len() / 2]).contains("endmodule"));
        assert!(message(&NETLIST.replace(".B(b),", ".B(b,")).contains("bracket"));
        assert!(message(&NETLIST.replace("  );\n  sky130_fd_sc_hd__inv_1", "  ));\n  sky130_fd_sc_hd__inv_1")).contains("bracket"));
        assert_eq!(message("module empty(a, y);\n  input a;\n  output y;\n  assign y = a;\nendmodule\n"), "netlist holds no cell instance");
        assert!(message("module m; /* open\nendmodule\n").contains("never closed"));
    }

    #[test]
    fn refuses_a_foreign_cell_by_name() {
        let cells = library(&[INV, NAND, NOR, XNOR]);
        let used = mapping(&[(INV, 3), (NAND, 2), (NOR, 1), (XNOR, 4), ("sky130_fd_sc_hd__mux2_1", 1)]);
        let error = judge(&used, &cells).unwrap_err().to_string();
        assert!(error.contains("sky130_fd_sc_hd__mux2_1"), "{error}");
    }

    #[test]
    fn needs_four_cell_kinds() {
        let cells = library(&[INV, NAND, NOR, XNOR, BUF]);
        let three = mapping(&[(INV, 5), (NAND, 9), (XNOR, 2)]);
        let error = judge(&three, &cells).unwrap_err().to_string();
        assert!(error.contains("3 cell kinds"), "{error}");
        judge(&mapping(&[(INV, 5), (NAND, 9), (XNOR, 2), (NOR, 1)]), &cells).unwrap();
    }

    #[test]
    fn library_and_netlist_need_not_match_exactly() {
        // more library cells than used is normal, the reverse is refused
        let used = mapping(&[(INV, 1), (NAND, 1), (NOR, 1), (XNOR, 1)]);
        judge(&used, &library(&[BUF, INV, NAND, NOR, XNOR])).unwrap();
        let error = judge(&used, &library(&[INV, NAND, XNOR])).unwrap_err().to_string();
        assert!(error.contains(NOR), "{error}");
        assert!(judge(&used, &[]).is_err());
    }

    #[test]
    fn lines_name_every_cell() {
        let used = mapping(&[(NAND, 2), (INV, 1)]);
        assert_eq!(
            used.lines(),
            vec![
                "cell_kinds = 2".to_string(),
                "cell_instances = 3".to_string(),
                format!("{INV} = 1"),
                format!("{NAND} = 2"),
            ]
        );
    }

    #[test]
    fn keeps_one_copy_of_a_doubled_error() {
        let line = "ERROR: Found 1 unproven $equiv cells in 'equiv_status -assert'.ERROR: Found 1 unproven $equiv cells in 'equiv_status -assert'.";
        assert_eq!(
            first_error(line).unwrap(),
            "ERROR: Found 1 unproven $equiv cells in 'equiv_status -assert'."
        );
        assert_eq!(first_error("  ERROR: no top").unwrap(), "ERROR: no top");
        assert_eq!(first_error("Equivalence successfully proven!"), None);
    }

    #[test]
    fn refuses_paths_yosys_would_split() {
        assert!(script_path(Path::new("lib/a b.lib")).is_err());
        assert!(script_path(Path::new("lib/a;b.lib")).is_err());
        assert_eq!(script_path(Path::new("lib/a_b.lib")).unwrap(), "lib/a_b.lib");
    }
}
