// Liberty shards of one corner joined into one library

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};

use crate::liberty::Group;
use crate::liberty::families::Families;
use crate::liberty::parser;

const TEMPLATE_KINDS: [&str; 2] = ["lu_table_template", "power_lut_template"];

/// A top-level group as its lines stand in the shard, blank lines after it dropped
#[derive(Debug, Clone)]
struct Piece {
    name: String,
    line: usize,
    text: String,
}

#[derive(Debug, Clone)]
struct ShardCell {
    group: Piece,
    templates: Vec<Piece>,
}

/// One shard cut into its header and its cells, each cell with its templates
#[derive(Debug, Clone)]
pub struct Shard {
    pub source: String,
    /// every line before the first template or cell
    header: String,
    /// default_operating_conditions
    pub corner: String,
    cells: Vec<ShardCell>,
}

impl Shard {
    pub fn read(path: &Path) -> Result<Shard> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read shard {}", path.display()))?;
        Shard::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, source: &str) -> Result<Shard> {
        let library = parser::parse(text, source)?;
        ensure!(library.kind == "library", "{source}:{}: the top group is {}, not library", library.line, library.kind);
        let corner = library
            .simple("default_operating_conditions")
            .with_context(|| format!("{source}:{}: the library names no default_operating_conditions", library.line))?
            .to_string();

        let is_body = |group: &Group| group.kind == "cell" || TEMPLATE_KINDS.contains(&group.kind.as_str());
        let first = library.groups.iter().position(is_body).with_context(|| format!("{source}: the library holds no cell"))?;
        let body = &library.groups[first..];
        let body_line = body[0].line;

        // nothing but templates and cells after the header
        if let Some(attribute) = library.attributes.iter().find(|attribute| attribute.line >= body_line) {
            bail!("{source}:{}: {} stands among the templates and cells, where a merge cannot keep it", attribute.line, attribute.name);
        }
        if let Some(group) = body.iter().find(|group| !is_body(group)) {
            bail!("{source}:{}: {} stands among the templates and cells, where a merge cannot keep it", group.line, group.kind);
        }

        let lines: Vec<&str> = text.split_inclusive('\n').collect();
        let close = lines.iter().rposition(|line| !line.trim().is_empty()).context("a parsed library has lines")?;
        ensure!(lines[close].trim() == "}", "{source}:{}: the library does not close on a line of its own", close + 1);

        // cut each group from its first line to the next group's
        let mut templates = Vec::new();
        let mut cells: Vec<ShardCell> = Vec::new();
        for (index, group) in body.iter().enumerate() {
            let end = body.get(index + 1).map_or(close, |next| next.line - 1);
            let piece = cut(&lines[group.line - 1..end.max(group.line - 1)], group, source)?;
            if group.kind == "cell" {
                if let Some(other) = cells.iter().find(|cell| cell.group.name == piece.name) {
                    bail!("{source}:{}: cell {} is written twice, first at line {}", piece.line, piece.name, other.group.line);
                }
                cells.push(ShardCell { group: piece, templates: Vec::new() });
            } else {
                templates.push(piece);
            }
        }

        for template in templates {
            let owners: Vec<usize> = (0..cells.len()).filter(|&cell| owns(&cells[cell].group.name, &template.name)).collect();
            match owners.as_slice() {
                [owner] => cells[*owner].templates.push(template),
                [] => bail!("{source}:{}: template {} belongs to no cell of the shard", template.line, template.name),
                [first, second, ..] => bail!(
                    "{source}:{}: template {} could belong to {} or {}",
                    template.line,
                    template.name,
                    cells[*first].group.name,
                    cells[*second].group.name
                ),
            }
        }

        let header = lines[..body_line - 1].concat();
        Ok(Shard { source: source.to_string(), header, corner, cells })
    }
}

// We read the lines back on their own, which proves that no other statement shares them.
fn cut(lines: &[&str], group: &Group, source: &str) -> Result<Piece> {
    let name = group.args.first().with_context(|| format!("{source}:{}: {} has no name", group.line, group.kind))?;
    let kept = lines.iter().rposition(|line| !line.trim().is_empty()).map_or(0, |last| last + 1);
    let text = lines[..kept].concat();
    let alone = parser::parse(&text, source).is_ok_and(|read| read.kind == group.kind && read.args == group.args);
    ensure!(alone, "{source}:{}: {} {name} shares its lines with other statements, so it cannot be cut out", group.line, group.kind);
    Ok(Piece { name: name.clone(), line: group.line, text })
}

/// The writer names templates del_CELL_SLEWS_LOADS and pow_CELL_SLEWS_LOADS,
/// with a third number on a second index of the same size.
fn owns(cell: &str, template: &str) -> bool {
    let size = template
        .strip_prefix("del_")
        .or_else(|| template.strip_prefix("pow_"))
        .and_then(|rest| rest.strip_prefix(cell))
        .and_then(|rest| rest.strip_prefix('_'));
    size.is_some_and(|size| {
        let numbers: Vec<&str> = size.split('_').collect();
        (2..=3).contains(&numbers.len()) && numbers.iter().all(|number| !number.is_empty() && number.bytes().all(|byte| byte.is_ascii_digit()))
    })
}

#[derive(Debug, Clone, PartialEq)]
pub struct LeftOut {
    pub cell: String,
    /// the pending row without its key
    pub reason: String,
}

#[derive(Debug, Clone)]
pub struct Merged {
    pub text: String,
    /// in the order of the library
    pub cells: Vec<String>,
    pub left_out: Vec<LeftOut>,
}

/// Every cell of the named families, then the named cells, each once
pub fn required_cells(families: &Families, names: &[String], cells: &[String]) -> Result<Vec<String>> {
    let mut required: Vec<String> = Vec::new();
    for family in names {
        required.extend(families.cells(family)?.iter().cloned());
    }
    required.extend(cells.iter().cloned());
    let mut seen = BTreeSet::new();
    required.retain(|cell| seen.insert(cell.clone()));
    Ok(required)
}

pub fn merge(shards: &[Shard], families: &Families, required: &[String], pending: &Path) -> Result<Merged> {
    let (first, others) = shards.split_first().context("no shard to merge")?;
    for shard in others {
        same_header(first, shard)?;
    }

    // each cell from one shard only
    let mut holders: BTreeMap<&str, (&Shard, &ShardCell)> = BTreeMap::new();
    for shard in shards {
        for cell in &shard.cells {
            if let Some((other, _)) = holders.insert(&cell.group.name, (shard, cell)) {
                bail!("cell {} is in two shards, {} and {}", cell.group.name, other.source, shard.source);
            }
        }
    }

    // a template name must mean one index wherever it stands
    let mut templates: BTreeMap<&str, (&Shard, &Piece)> = BTreeMap::new();
    for shard in shards {
        for template in shard.cells.iter().flat_map(|cell| &cell.templates) {
            if let Some((other, earlier)) = templates.insert(&template.name, (shard, template)) {
                ensure!(
                    earlier.text == template.text,
                    "template {} differs between {}:{} and {}:{}",
                    template.name,
                    other.source,
                    earlier.line,
                    shard.source,
                    template.line
                );
            }
        }
    }

    let missing: Vec<&str> = required.iter().map(String::as_str).filter(|cell| !holders.contains_key(cell)).collect();
    let mut left_out = excused(&missing, &first.corner, pending)?;

    // a cell whose tables missed stays out even where a shard holds it
    if pending.is_file() {
        let text = fs::read_to_string(pending).with_context(|| format!("cannot read {}", pending.display()))?;
        for (cell, reason) in listed_out(&text, &first.corner) {
            if holders.remove(cell.as_str()).is_some() {
                left_out.push(LeftOut { cell, reason });
            }
        }
    }

    let mut names: Vec<&str> = holders.keys().copied().collect();
    families.sort(&mut names, |name| name);

    let mut text = first.header.clone();
    let mut written = BTreeSet::new();
    for name in &names {
        for template in &holders[name].1.templates {
            if written.insert(template.name.as_str()) {
                text += &template.text;
            }
        }
    }
    for name in &names {
        text.push('\n');
        text += &holders[name].1.group.text;
    }
    text += "}\n";

    let cells = names.iter().map(|name| name.to_string()).collect();
    Ok(Merged { text, cells, left_out })
}

fn same_header(first: &Shard, other: &Shard) -> Result<()> {
    if first.header == other.header {
        return Ok(());
    }
    let ours: Vec<&str> = first.header.split_inclusive('\n').collect();
    let theirs: Vec<&str> = other.header.split_inclusive('\n').collect();
    let line = (0..ours.len().max(theirs.len())).find(|&line| ours.get(line) != theirs.get(line)).unwrap_or(0);
    let shown = |lines: &[&str]| match lines.get(line) {
        Some(text) => format!("`{}`", text.trim_end_matches(['\n', '\r'])),
        None => "the end of the header".to_string(),
    };
    bail!(
        "the shards' headers differ: {}:{} has {} and {}:{} has {}",
        first.source,
        line + 1,
        shown(&ours),
        other.source,
        line + 1,
        shown(&theirs)
    )
}

/// Cells of the rows NAME:liberty:CELL/CORNER/present at `corner`, with their reasons
fn listed_out(pending: &str, corner: &str) -> Vec<(String, String)> {
    let suffix = format!("/{corner}/present");
    pending
        .lines()
        .filter_map(|row| {
            let row = row.trim();
            let (key, reason) = row.split_once(char::is_whitespace).unwrap_or((row, ""));
            let (name, item) = key.split_once(":liberty:")?;
            let cell = item.strip_suffix(&suffix).filter(|cell| !name.is_empty() && !cell.is_empty() && !cell.contains('/'))?;
            Some((cell.to_string(), reason.trim().to_string()))
        })
        .collect()
}

/// A required cell that no shard holds is left out only on a pending row
/// NAME:liberty:CELL/CORNER/present, with its reason.
fn excused(missing: &[&str], corner: &str, pending: &Path) -> Result<Vec<LeftOut>> {
    if missing.is_empty() {
        return Ok(Vec::new());
    }
    let text = fs::read_to_string(pending)
        .with_context(|| format!("no shard holds {}, and the pending file {} cannot be read", missing.join(", "), pending.display()))?;

    let listed = listed_out(&text, corner);
    let mut left_out = Vec::new();
    let mut unexcused = Vec::new();
    for cell in missing {
        let reason = listed.iter().find(|(listed, _)| listed == cell).map(|(_, reason)| reason.clone());
        match reason {
            Some(reason) => left_out.push(LeftOut { cell: cell.to_string(), reason }),
            None => unexcused.push(*cell),
        }
    }
    ensure!(
        unexcused.is_empty(),
        "required cells in no shard and with no row NAME:liberty:CELL/{corner}/present in {}: {}",
        pending.display(),
        unexcused.join(", ")
    );
    Ok(left_out)
}

/// Reads every shard before anything is compared, and writes the library only
/// when the whole merge holds.
pub fn merge_files(paths: &[PathBuf], out: &Path, families: &Families, required: &[String], pending: &Path) -> Result<Merged> {
    let shards = paths.iter().map(|path| Shard::read(path)).collect::<Result<Vec<_>>>()?;
    let merged = merge(&shards, families, required, pending).with_context(|| format!("{} not written", out.display()))?;
    crate::report::write_atomic(out, &merged.text)?;
    Ok(merged)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::kit::KitHeader;
    use crate::liberty::model::{CellModel, InputPin, Leakage, OutputPin, Sense, Table, TimingGroup};
    use crate::liberty::writer::{LibraryDoc, write_library};

    const HEADER: &str = include_str!("../../tests/cases/liberty/merge_header.lib");

    fn table(slews_ns: &[f64], base: f64) -> Table {
        let loads_pf = vec![0.001, 0.05];
        let values = slews_ns.iter().map(|slew| loads_pf.iter().map(|load| base + 0.2 * slew + 4.0 * load).collect()).collect();
        Table { slews_ns: slews_ns.to_vec(), loads_pf, values }
    }

    fn group(pin: &str, sense: Sense, slews_ns: &[f64]) -> TimingGroup {
        TimingGroup {
            related_pin: pin.into(),
            sense,
            condition: None,
            cell_rise: table(slews_ns, 0.02),
            cell_fall: table(slews_ns, 0.015),
            rise_transition: table(slews_ns, 0.014),
            fall_transition: table(slews_ns, 0.008),
            rise_power: table(slews_ns, 0.0077),
            fall_power: table(slews_ns, 0.002),
        }
    }

    fn cell(kind: &str, function: &str, timing: Vec<TimingGroup>) -> CellModel {
        let mut inputs: Vec<InputPin> = Vec::new();
        for group in &timing {
            if !inputs.iter().any(|pin| pin.name == group.related_pin) {
                inputs.push(InputPin { name: group.related_pin.clone(), rise_capacitance: 0.0024, fall_capacitance: 0.0023 });
            }
        }
        CellModel {
            name: format!("sky130_fd_sc_hd__{kind}"),
            area: 3.7536,
            inputs,
            outputs: vec![OutputPin { name: "Y".into(), function: function.into(), max_capacitance: 0.05, timing }],
            leakage: vec![Leakage { when: "!A".into(), supplies: vec![("VPWR".into(), 0.002), ("VPB".into(), 0.0001)] }],
        }
    }

    fn inv() -> CellModel {
        cell("inv_1", "(!A)", vec![group("A", Sense::NegativeUnate, &[0.01, 0.5])])
    }

    fn buf() -> CellModel {
        cell("buf_1", "(A)", vec![group("A", Sense::PositiveUnate, &[0.01, 0.5])])
    }

    // B on a grid of its own, so nand2_1 has two templates of each kind
    fn nand2() -> CellModel {
        let timing = vec![group("A", Sense::NegativeUnate, &[0.01, 0.5]), group("B", Sense::NegativeUnate, &[0.01, 0.8])];
        cell("nand2_1", "(!A) | (!B)", timing)
    }

    fn library(cells: Vec<CellModel>) -> LibraryDoc {
        let read = parser::parse(HEADER, "merge_header.lib").unwrap();
        LibraryDoc {
            name: "pufade_tt_025C_1v80".into(),
            process: 1.0,
            voltage: 1.8,
            temperature: 25.0,
            operating_conditions: "tt_025C_1v80".into(),
            header: KitHeader::read(&read, "merge_header.lib").unwrap(),
            cells,
            notes: vec!["Aged by mission profile hot150".into()],
        }
    }

    fn families() -> Families {
        let names = |kinds: &[&str]| kinds.iter().map(|kind| format!("sky130_fd_sc_hd__{kind}")).collect();
        Families { lists: vec![("inverters".into(), names(&["inv_1", "buf_1"])), ("gates".into(), names(&["nand2_1"]))] }
    }

    fn scratch(name: &str) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("pufade-merge-{}-{name}", std::process::id()));
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        folder
    }

    fn shard(folder: &Path, file: &str, doc: &LibraryDoc) -> PathBuf {
        let path = folder.join(file);
        fs::write(&path, write_library(doc).unwrap()).unwrap();
        path
    }

    fn refused(shards: &[PathBuf], out: &Path, required: &[String], pending: &Path) -> String {
        format!("{:#}", merge_files(shards, out, &families(), required, pending).unwrap_err())
    }

    #[test]
    fn two_shards_in_either_order_give_the_library_of_all_cells() {
        let folder = scratch("orders");
        let first = shard(&folder, "first.lib", &library(vec![nand2(), inv()]));
        let second = shard(&folder, "second.lib", &library(vec![buf()]));
        let whole = write_library(&library(vec![inv(), buf(), nand2()])).unwrap();
        assert!(whole.contains("del_sky130_fd_sc_hd__nand2_1_2_2_2"));

        for (name, shards) in [("forward.lib", [&first, &second]), ("backward.lib", [&second, &first])] {
            let out = folder.join(name);
            let merged = merge_files(&shards.map(PathBuf::clone), &out, &families(), &[], &folder.join("pending")).unwrap();
            assert_eq!(fs::read_to_string(&out).unwrap(), whole, "{name}");
            assert_eq!(merged.cells.len(), 3);
        }
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_header_differing_in_one_threshold_is_refused_at_that_line() {
        let folder = scratch("header");
        let first = shard(&folder, "first.lib", &library(vec![inv()]));
        let mut doc = library(vec![buf()]);
        doc.header.slew_upper_threshold_pct_rise = 70.0;
        let second = shard(&folder, "second.lib", &doc);

        let text = fs::read_to_string(&first).unwrap();
        let line = 1 + text.lines().position(|line| line.contains("slew_upper_threshold_pct_rise")).unwrap();
        let error = refused(&[first.clone(), second.clone()], &folder.join("out.lib"), &[], &folder.join("pending"));
        assert!(error.contains(&format!("{}:{line} has `    slew_upper_threshold_pct_rise : 80.", first.display())), "{error}");
        assert!(error.contains(&format!("{}:{line} has `    slew_upper_threshold_pct_rise : 70.", second.display())), "{error}");
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_cell_in_two_shards_is_refused() {
        let folder = scratch("twice");
        let first = shard(&folder, "first.lib", &library(vec![inv(), nand2()]));
        let second = shard(&folder, "second.lib", &library(vec![inv(), buf()]));
        let error = refused(&[first.clone(), second.clone()], &folder.join("out.lib"), &[], &folder.join("pending"));
        let expected = format!("cell sky130_fd_sc_hd__inv_1 is in two shards, {} and {}", first.display(), second.display());
        assert!(error.contains(&expected), "{error}");
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_missing_required_cell_is_refused_unless_pending() {
        let folder = scratch("pending");
        let shards = [shard(&folder, "shard.lib", &library(vec![nand2(), inv()]))];
        let required = required_cells(&families(), &["inverters".into()], &["sky130_fd_sc_hd__nand2_1".into()]).unwrap();
        let (out, pending) = (folder.join("out.lib"), folder.join("pending"));

        let error = refused(&shards, &out, &required, &pending);
        assert!(error.contains("no shard holds sky130_fd_sc_hd__buf_1") && error.contains("cannot be read"), "{error}");
        fs::write(&pending, "x:liberty:sky130_fd_sc_hd__buf_1/tt_150C_1v80/present  left out at another corner\n").unwrap();
        let error = refused(&shards, &out, &required, &pending);
        let expected = format!("with no row NAME:liberty:CELL/tt_025C_1v80/present in {}: sky130_fd_sc_hd__buf_1", pending.display());
        assert!(error.ends_with(&expected), "{error}");

        fs::write(&pending, "x:liberty:sky130_fd_sc_hd__buf_1/tt_025C_1v80/present  left out: its rise misses\n").unwrap();
        let merged = merge_files(&shards, &out, &families(), &required, &pending).unwrap();
        assert_eq!(merged.left_out, [LeftOut { cell: "sky130_fd_sc_hd__buf_1".into(), reason: "left out: its rise misses".into() }]);
        assert_eq!(fs::read_to_string(&out).unwrap(), write_library(&library(vec![inv(), nand2()])).unwrap());

        // a held cell listed at this corner is not written
        fs::write(&pending, "x:liberty:sky130_fd_sc_hd__buf_1/tt_025C_1v80/present  left out: its rise misses
y:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  6.1% against 5%
").unwrap();
        let merged = merge_files(&shards, &out, &families(), &required, &pending).unwrap();
        assert_eq!(merged.cells, ["sky130_fd_sc_hd__nand2_1"]);
        assert_eq!(merged.left_out.len(), 2);
        assert_eq!(fs::read_to_string(&out).unwrap(), write_library(&library(vec![nand2()])).unwrap());
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_garbled_or_missing_shard_fails_naming_it() {
        let folder = scratch("garbled");
        let good = shard(&folder, "good.lib", &library(vec![inv()]));
        let text = write_library(&library(vec![buf()])).unwrap();
        let garbled = folder.join("garbled.lib");
        fs::write(&garbled, &text[..text.len() / 2]).unwrap();
        let error = refused(&[good.clone(), garbled.clone()], &folder.join("out.lib"), &[], &folder.join("pending"));
        let line = error.strip_prefix(&format!("{}:", garbled.display())).and_then(|rest| rest.split_once(':'));
        assert!(line.is_some_and(|(line, _)| line.parse::<usize>().is_ok()), "{error}");

        let missing = folder.join("missing.lib");
        let error = refused(&[good, missing.clone()], &folder.join("out.lib"), &[], &folder.join("pending"));
        assert!(error.starts_with(&format!("cannot read shard {}", missing.display())), "{error}");
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_template_of_no_cell_is_refused() {
        let text = write_library(&library(vec![buf()])).unwrap();
        let renamed = text.replace("cell (\"sky130_fd_sc_hd__buf_1\")", "cell (\"sky130_fd_sc_hd__buf_2\")");
        let error = format!("{:#}", Shard::parse(&renamed, "renamed.lib").unwrap_err());
        assert!(error.contains("template del_sky130_fd_sc_hd__buf_1_2_2 belongs to no cell"), "{error}");
    }

    #[test]
    fn a_refused_merge_leaves_no_file() {
        let folder = scratch("refused");
        let shards = [shard(&folder, "first.lib", &library(vec![inv()])), shard(&folder, "second.lib", &library(vec![inv()]))];
        let out = folder.join("merged").join("out.lib");
        refused(&shards, &out, &[], &folder.join("pending"));
        assert!(!out.exists());
        assert!(!out.parent().unwrap().exists() || fs::read_dir(out.parent().unwrap()).unwrap().count() == 0);
        fs::remove_dir_all(&folder).unwrap();
    }
}
