// Cell families of the kit, committed as cells/FAMILY.txt by pufade cells

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};

use super::function::Expr;
use super::kit::CELL_PREFIX;
use super::parser::Group;

pub const FAMILIES: [&str; 5] = ["inverters", "gates", "complex", "arithmetic", "three_state"];

const INVERTER_KINDS: [&str; 7] = ["inv", "buf", "clkbuf", "clkinv", "clkinvlp", "bufbuf", "bufinv"];
// delay buffers, whose kinds carry their delay: clkdlybuf4s15, dlygate4sd1, dlymetal6s2s
const DELAY_STEMS: [(&str, &str); 3] = [("clkdlybuf4s", ""), ("dlygate4sd", ""), ("dlymetal6s", "s")];
const ARITHMETIC_KINDS: [&str; 13] = ["xor2", "xor3", "xnor2", "xnor3", "mux2", "mux2i", "mux4", "maj3", "ha", "fa", "fah", "fahcin", "fahcon"];
const THREE_STATE_KINDS: [&str; 3] = ["ebufn", "einvn", "einvp"];

const SEQUENTIAL_GROUPS: [&str; 5] = ["ff", "latch", "ff_bank", "latch_bank", "statetable"];
const SUPPLIES: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];
// low-power flow cells: isolation, level shifters and keep-alive buffers
const LOW_POWER_ATTRIBUTES: [&str; 3] = ["is_isolation_cell", "is_level_shifter", "always_on"];

/// The kind of a cell: its name without the kit's prefix and drive strength
/// (clkdlybuf4s15_1 is clkdlybuf4s15)
pub fn kind(cell: &str) -> &str {
    let short = cell.strip_prefix(CELL_PREFIX).unwrap_or(cell);
    match short.rsplit_once('_') {
        Some((kind, drive)) if !drive.is_empty() && drive.chars().all(|c| c.is_ascii_digit()) => kind,
        _ => short,
    }
}

/// The family of a kind, or none for the cells that stay out
pub fn family_of_kind(kind: &str) -> Option<&'static str> {
    let delay = DELAY_STEMS.iter().any(|(stem, end)| {
        kind.strip_prefix(stem)
            .and_then(|rest| rest.strip_suffix(end))
            .is_some_and(|number| !number.is_empty() && number.chars().all(|c| c.is_ascii_digit()))
    });
    if INVERTER_KINDS.contains(&kind) || delay {
        return Some("inverters");
    }
    let gate = ["and", "nand", "or", "nor"].iter().any(|stem| {
        kind.strip_prefix(stem).is_some_and(|rest| {
            let (inputs, variant) = rest.split_at(rest.len().min(1));
            ["2", "3", "4"].contains(&inputs) && ["", "b", "bb"].contains(&variant)
        })
    });
    if gate {
        return Some("gates");
    }
    let and_or = |first: char, last: &[&str]| {
        kind.starts_with(first)
            && kind[1..].starts_with(|c: char| c.is_ascii_digit())
            && last.iter().any(|end| kind.ends_with(end))
            && kind[1..].chars().all(|c| c.is_ascii_digit() || "abio".contains(c))
    };
    if and_or('a', &["o", "oi"]) || and_or('o', &["a", "ai"]) {
        return Some("complex");
    }
    if ARITHMETIC_KINDS.contains(&kind) {
        return Some("arithmetic");
    }
    if THREE_STATE_KINDS.contains(&kind) {
        return Some("three_state");
    }
    None
}

/// One cell's pins as the kit's Liberty gives them
struct Shape {
    inputs: Vec<String>,
    /// output pin, its function, and the three_state condition if any
    outputs: Vec<(String, Expr, Option<String>)>,
}

fn shape(cell: &Group, source: &str) -> Result<Shape> {
    let name = cell.args.first().map(String::as_str).unwrap_or("");
    let at = |group: &Group| format!("{source}:{}: cell {name}", group.line);
    if let Some(group) = cell.groups.iter().find(|group| SEQUENTIAL_GROUPS.contains(&group.kind.as_str())) {
        bail!("{} is sequential (it has a {} group)", at(group), group.kind);
    }
    if let Some(key) = LOW_POWER_ATTRIBUTES.iter().find(|key| cell.attribute(key).is_some()) {
        bail!("{} is a low-power flow cell ({key})", at(cell));
    }
    let supplies: Vec<&str> = cell.groups_of("pg_pin").filter_map(|pin| pin.args.first().map(String::as_str)).collect();
    let mut sorted = supplies.clone();
    sorted.sort();
    ensure!(sorted == SUPPLIES, "{} has the supplies {supplies:?}, not VPWR, VGND, VPB and VNB", at(cell));

    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in cell.groups_of("pin") {
        let pin_name = pin.args.first().with_context(|| format!("{} has a pin with no name", at(pin)))?;
        match pin.simple("direction") {
            Some("input") => inputs.push(pin_name.clone()),
            Some("output") => {
                let text = pin.simple("function").with_context(|| format!("{} pin {pin_name} has no function", at(pin)))?;
                let function = Expr::parse(text).with_context(|| format!("{} pin {pin_name}", at(pin)))?;
                outputs.push((pin_name.clone(), function, pin.simple("three_state").map(str::to_string)));
            }
            other => bail!("{} pin {pin_name} is {}, not input or output", at(pin), other.unwrap_or("of no direction")),
        }
    }
    ensure!(!inputs.is_empty() && !outputs.is_empty(), "{} has no input or no output", at(cell));
    for (pin, function, _) in &outputs {
        if let Some(other) = function.pins().iter().find(|used| !inputs.contains(used)) {
            bail!("{} pin {pin}: its function reads {other}, which is not an input", at(cell));
        }
    }
    Ok(Shape { inputs, outputs })
}

impl Shape {
    /// how many of the input vectors set an output high
    fn highs(&self, output: usize) -> Result<usize> {
        let function = &self.outputs[output].1;
        let mut count = 0;
        for vector in 0..1usize << self.inputs.len() {
            let values: BTreeMap<String, bool> =
                self.inputs.iter().enumerate().map(|(bit, pin)| (pin.clone(), vector >> bit & 1 == 1)).collect();
            count += usize::from(function.eval(&values)?);
        }
        Ok(count)
    }

    /// The family's rule on directions and functions
    fn fits(&self, family: &str) -> Result<bool> {
        let single = self.outputs.len() == 1;
        let three_state = self.outputs.iter().any(|(_, _, condition)| condition.is_some());
        if family == "three_state" {
            return Ok(single && three_state);
        }
        if three_state {
            return Ok(false);
        }
        // true or false for exactly one vector: and, nand, or, nor with any inputs inverted
        let vectors = 1usize << self.inputs.len();
        let gate = |output: usize| -> Result<bool> { Ok([1, vectors - 1].contains(&self.highs(output)?)) };
        Ok(match family {
            "inverters" => single && self.inputs.len() == 1,
            "gates" => single && (2..=4).contains(&self.inputs.len()) && gate(0)?,
            "complex" => single && self.inputs.len() >= 3 && !gate(0)?,
            "arithmetic" => (0..self.outputs.len()).map(gate).collect::<Result<Vec<_>>>()?.contains(&false),
            _ => false,
        })
    }
}

/// Every family's cells, in the order of the kit's Liberty
#[derive(Debug, Clone, PartialEq)]
pub struct Families {
    pub lists: Vec<(String, Vec<String>)>,
}

impl Families {
    /// Families from the kit's Liberty: each cell goes by its kind, and must
    /// have the directions and function of its family
    pub fn derive(library: &Group, source: &str) -> Result<Families> {
        let mut lists: Vec<(String, Vec<String>)> = FAMILIES.iter().map(|family| (family.to_string(), Vec::new())).collect();
        let cells: Vec<&Group> = library.groups_of("cell").collect();
        ensure!(!cells.is_empty(), "{source}:{}: the library holds no cell", library.line);
        for cell in cells {
            let name = cell.args.first().with_context(|| format!("{source}:{}: a cell has no name", cell.line))?;
            let Some(family) = family_of_kind(kind(name)) else { continue };
            let found = shape(cell, source)?;
            ensure!(found.fits(family)?, "{source}:{}: cell {name} has not the pins or function of the {family} family", cell.line);
            lists.iter_mut().find(|(f, _)| f == family).unwrap().1.push(name.clone());
        }
        Ok(Families { lists })
    }

    pub fn path(folder: &Path, family: &str) -> PathBuf {
        folder.join(format!("{family}.txt"))
    }

    /// cells/FAMILY.txt, each opening with `generator` as a comment
    pub fn write(&self, folder: &Path, generator: &str) -> Result<()> {
        for (family, cells) in &self.lists {
            let mut text = format!("# {generator}\n");
            for cell in cells {
                text += cell;
                text.push('\n');
            }
            crate::report::write_atomic(&Families::path(folder, family), &text)?;
        }
        Ok(())
    }

    pub fn load(folder: &Path) -> Result<Families> {
        let mut lists = Vec::new();
        let mut seen: BTreeMap<String, String> = BTreeMap::new();
        for family in FAMILIES {
            let path = Families::path(folder, family);
            let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read {}", path.display()))?;
            let mut lines = text.lines().enumerate();
            ensure!(
                lines.next().is_some_and(|(_, first)| first.starts_with("# generated by")),
                "{}:1: the list does not open with the line that names its generator",
                path.display()
            );
            let mut cells = Vec::new();
            for (index, line) in lines {
                let cell = line.trim();
                ensure!(
                    cell.starts_with(CELL_PREFIX) && cell.len() > CELL_PREFIX.len() && !cell.contains(char::is_whitespace),
                    "{}:{}: `{line}` is not a cell of the kit",
                    path.display(),
                    index + 1
                );
                if let Some(other) = seen.insert(cell.to_string(), family.to_string()) {
                    bail!("{}:{}: {cell} is in the {other} list too", path.display(), index + 1);
                }
                cells.push(cell.to_string());
            }
            lists.push((family.to_string(), cells));
        }
        Ok(Families { lists })
    }

    pub fn cells(&self, family: &str) -> Result<&[String]> {
        self.lists
            .iter()
            .find(|(name, _)| name == family)
            .map(|(_, cells)| cells.as_slice())
            .with_context(|| format!("no family {family}: the families are {}", FAMILIES.join(", ")))
    }

    pub fn family_of(&self, cell: &str) -> Option<&str> {
        self.lists.iter().find(|(_, cells)| cells.iter().any(|c| c == cell)).map(|(family, _)| family.as_str())
    }

    /// The place of a cell in the family lists, read one after the other
    pub fn position(&self, cell: &str) -> Option<usize> {
        self.lists.iter().flat_map(|(_, cells)| cells).position(|c| c == cell)
    }

    /// Cells in the order of the family lists, then any others by name, as
    /// every library is written
    pub fn sort<T>(&self, items: &mut [T], name: impl Fn(&T) -> &str) {
        items.sort_by(|a, b| {
            let (a, b) = (name(a), name(b));
            (self.position(a).unwrap_or(usize::MAX), a).cmp(&(self.position(b).unwrap_or(usize::MAX), b))
        });
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser;

    fn kit() -> Families {
        let liberty = crate::liberty::kit::kit_liberty(crate::liberty::kit::HEADER_CORNER).unwrap();
        Families::derive(&liberty.library, &liberty.source()).unwrap()
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("pufade-families-{}-{name}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        folder
    }

    #[test]
    fn kinds_drop_prefix_and_drive() {
        assert_eq!(kind("sky130_fd_sc_hd__clkdlybuf4s15_1"), "clkdlybuf4s15");
        assert_eq!(kind("sky130_fd_sc_hd__a2111oi_0"), "a2111oi");
        assert_eq!(kind("sky130_fd_sc_hd__macro_sparecell"), "macro_sparecell");
        assert_eq!(kind("sky130_fd_sc_hd__lpflow_inputiso0n_1"), "lpflow_inputiso0n");
        for (kind, family) in [
            ("dlymetal6s2s", Some("inverters")),
            ("dlygate4sd3", Some("inverters")),
            ("clkdlybuf4s", None),
            ("nand4bb", Some("gates")),
            ("nor2b", Some("gates")),
            ("or5", None),
            ("a2bb2oi", Some("complex")),
            ("o21ba", Some("complex")),
            ("mux2i", Some("arithmetic")),
            ("einvp", Some("three_state")),
            ("conb", None),
            ("dlclkp", None),
            ("probe_p", None),
        ] {
            assert_eq!(family_of_kind(kind), family, "{kind}");
        }
    }

    #[test]
    fn the_kit_has_five_families_of_316_cells() {
        let families = kit();
        let counts: Vec<(&str, usize)> = families.lists.iter().map(|(family, cells)| (family.as_str(), cells.len())).collect();
        assert_eq!(counts, [("inverters", 44), ("gates", 88), ("complex", 137), ("arithmetic", 34), ("three_state", 13)]);
        for cell in ["inv_1", "clkdlybuf4s50_2", "nand4bb_1", "a2111oi_0", "o2bb2ai_1", "fahcon_1", "maj3_1", "einvn_1", "ebufn_8"] {
            assert!(families.family_of(&format!("{CELL_PREFIX}{cell}")).is_some(), "{cell}");
        }
    }

    #[test]
    fn cells_out_of_scope_are_in_no_list() {
        let families = kit();
        for cell in [
            "decap_4",
            "diode_2",
            "lpflow_inputiso0n_1",
            "lpflow_clkbufkapwr_1",
            "conb_1",
            "macro_sparecell",
            "dlclkp_1",
            "sdlclkp_1",
            "dfxtp_1",
            "dlxtp_1",
            "probe_p_8",
            "lpflow_bleeder_1",
        ] {
            assert_eq!(families.family_of(&format!("{CELL_PREFIX}{cell}")), None, "{cell}");
        }
    }

    const CELLS: &str = include_str!("../../tests/cases/liberty/family_cells.lib");

    #[test]
    fn a_cell_that_does_not_fit_its_family_fails() {
        let library = parser::parse(CELLS, "family_cells.lib").unwrap();
        let families = Families::derive(&library, "family_cells.lib").unwrap();
        assert_eq!(families.cells("gates").unwrap(), ["sky130_fd_sc_hd__nand2_1"]);
        assert_eq!(families.cells("inverters").unwrap(), ["sky130_fd_sc_hd__inv_1"]);

        let cases = [
            ("(!A) | (!B)", "(A&B) | (!A&!B)", "cell sky130_fd_sc_hd__nand2_1 has not the pins or function of the gates family"),
            ("(!A) | (!B)", "(!A) | (!C)", "its function reads C, which is not an input"),
            ("(!A) | (!B)", "(!A) | (!B", "cannot read function"),
        ];
        for (from, to, words) in cases {
            let text = CELLS.replace(from, to);
            let library = parser::parse(&text, "family_cells.lib").unwrap();
            let error = format!("{:#}", Families::derive(&library, "family_cells.lib").unwrap_err());
            assert!(error.starts_with("family_cells.lib:") && error.contains(words), "{error}");
        }
        let text = CELLS.replace("pg_pin (\"VPB\")", "pg_pin (\"KAPWR\")");
        let library = parser::parse(&text, "family_cells.lib").unwrap();
        assert!(format!("{:#}", Families::derive(&library, "family_cells.lib").unwrap_err()).contains("supplies"));
    }

    #[test]
    fn a_garbled_or_missing_liberty_fails_naming_file_and_line() {
        let text = CELLS.replace("            function : \"(!A)\";\n        }\n", "            function : \"(!A)\";\n");
        let error = format!("{:#}", parser::parse(&text, "family_cells.lib").unwrap_err());
        assert!(error.starts_with("family_cells.lib:"), "{error}");
        let missing = scratch("missing").join("none.lib");
        let error = format!("{:#}", parser::read(&missing).unwrap_err());
        assert!(error.contains("none.lib"), "{error}");
        let empty = parser::parse("library (x) {\n}\n", "empty.lib").unwrap();
        assert_eq!(format!("{:#}", Families::derive(&empty, "empty.lib").unwrap_err()), "empty.lib:1: the library holds no cell");
    }

    #[test]
    fn lists_read_back_and_order_cells() {
        let folder = scratch("lists");
        let families = Families {
            lists: FAMILIES
                .iter()
                .map(|family| {
                    let cells = match *family {
                        "inverters" => vec![format!("{CELL_PREFIX}clkbuf_8"), format!("{CELL_PREFIX}inv_1")],
                        "arithmetic" => vec![format!("{CELL_PREFIX}fa_1")],
                        _ => vec![],
                    };
                    (family.to_string(), cells)
                })
                .collect(),
        };
        families.write(&folder, "generated by `pufade cells` at commit test").unwrap();
        assert_eq!(Families::load(&folder).unwrap(), families);

        let mut cells = vec!["sky130_fd_sc_hd__zz_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__aa_1", "sky130_fd_sc_hd__clkbuf_8"];
        families.sort(&mut cells, |cell| cell);
        assert_eq!(cells, ["sky130_fd_sc_hd__clkbuf_8", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__aa_1", "sky130_fd_sc_hd__zz_1"]);

        // a cell twice, a garbled line, a list without its generator, a missing list
        let gates = Families::path(&folder, "gates");
        std::fs::write(&gates, format!("# generated by test\n{CELL_PREFIX}inv_1\n")).unwrap();
        assert!(format!("{:#}", Families::load(&folder).unwrap_err()).contains("is in the inverters list too"));
        std::fs::write(&gates, "# generated by test\nnand2 1\n").unwrap();
        assert!(format!("{:#}", Families::load(&folder).unwrap_err()).contains("gates.txt:2: `nand2 1` is not a cell"));
        std::fs::write(&gates, format!("{CELL_PREFIX}nand2_1\n")).unwrap();
        assert!(format!("{:#}", Families::load(&folder).unwrap_err()).contains("gates.txt:1: the list does not open"));
        std::fs::remove_file(&gates).unwrap();
        assert!(format!("{:#}", Families::load(&folder).unwrap_err()).contains("cannot read"));
        assert!(families.cells("memories").is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
