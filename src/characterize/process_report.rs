// reports/process_corners.md: the sample at the kit's slow and fast corners against the kit's own tables

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};

use crate::characterize::report::{SignoffFigures, closest_to_bound, opening_notes};
use crate::liberty::parser::{self, Group};
use crate::liberty::tables::{TABLE_KINDS, timing_tables};

/// Our median, recomputed from the rounded entries of sign-off's CSV, must land
/// this close to sign-off's own figure, in percentage points
pub const MEDIAN_AGREEMENT_PCT: f64 = 0.01;

/// One entry of sign-off's models/reference.CORNER.csv
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub cell: String,
    pub arc: String,
    pub table: String,
    /// position in the kit's table, "1 0"
    pub index: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl Entry {
    /// positive where our table is slower than the kit's
    pub fn signed_pct(&self) -> f64 {
        100.0 * (self.own_ps - self.kit_ps) / self.kit_ps.abs()
    }

    pub fn error_pct(&self) -> f64 {
        self.signed_pct().abs()
    }
}

const COLUMNS: [&str; 7] = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"];

pub fn read_reference(text: &str, source: &str) -> Result<Vec<Entry>> {
    let mut lines = text.lines().enumerate();
    let header: Vec<&str> = lines.next().map(|(_, line)| line.split(',').collect()).unwrap_or_default();
    ensure!(header == COLUMNS, "{source}:1: the columns are not {}", COLUMNS.join(","));
    let mut entries = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.split(',').collect();
        let number = |position: usize| -> Option<f64> { fields.get(position)?.trim().parse::<f64>().ok().filter(|v| v.is_finite()) };
        let (Some(own_ps), Some(kit_ps)) = (number(5), number(6)) else {
            bail!("{source}:{}: not an entry of {} fields with two numbers: {line}", index + 1, COLUMNS.len());
        };
        ensure!(fields.len() == COLUMNS.len(), "{source}:{}: {} fields, not {}", index + 1, fields.len(), COLUMNS.len());
        ensure!(kit_ps != 0.0, "{source}:{}: the kit's entry is 0 ps", index + 1);
        entries.push(Entry {
            cell: fields[0].to_string(),
            arc: fields[1].to_string(),
            table: fields[3].to_string(),
            index: fields[4].to_string(),
            own_ps,
            kit_ps,
        });
    }
    ensure!(!entries.is_empty(), "{source} holds no entry");
    Ok(entries)
}

/// The middle value, or the mean of the two middle values
pub fn median(values: &[f64]) -> Result<f64> {
    ensure!(!values.is_empty(), "no values to take the median of");
    ensure!(values.iter().all(|v| v.is_finite()), "a value to take the median of is not a number");
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { (sorted[middle - 1] + sorted[middle]) / 2.0 })
}

/// Median error and median signed error of some entries
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Medians {
    pub count: usize,
    pub error_pct: f64,
    pub signed_pct: f64,
}

impl Medians {
    pub fn of<'a>(entries: impl Iterator<Item = &'a Entry>) -> Result<Medians> {
        let (errors, signed): (Vec<f64>, Vec<f64>) = entries.map(|entry| (entry.error_pct(), entry.signed_pct())).unzip();
        Ok(Medians { count: errors.len(), error_pct: median(&errors)?, signed_pct: median(&signed)? })
    }

    fn side(&self) -> &'static str {
        if self.signed_pct < 0.0 { "ours faster" } else { "ours slower" }
    }
}

/// One sign-off run over the process corners, with the libraries it judged
pub struct Run {
    pub report_json: PathBuf,
    pub figures: SignoffFigures,
    /// reference entries by corner
    pub entries: BTreeMap<String, Vec<Entry>>,
    /// the judged library of each corner, parsed, with its opening notes
    pub libraries: BTreeMap<String, (PathBuf, Group, Vec<String>)>,
}

impl Run {
    /// report.json, the reference CSV of every corner beside it, and the libraries under `libs`
    pub fn load(report_json: &Path, libs: &Path, corners: &[String]) -> Result<Run> {
        let json = std::fs::read_to_string(report_json).with_context(|| format!("cannot read {}", report_json.display()))?;
        let figures = SignoffFigures::parse(&json).with_context(|| report_json.display().to_string())?;
        let folder = report_json.parent().unwrap_or(Path::new("."));
        let mut entries = BTreeMap::new();
        let mut libraries = BTreeMap::new();
        for corner in corners {
            let csv = folder.join("models").join(format!("reference.{corner}.csv"));
            let text = std::fs::read_to_string(&csv).with_context(|| format!("cannot read {}", csv.display()))?;
            entries.insert(corner.clone(), read_reference(&text, &csv.display().to_string())?);

            let library = crate::characterize::library::library_path(libs, corner);
            figures.check_judged(&library, report_json)?;
            let text = std::fs::read_to_string(&library).with_context(|| format!("cannot read {}", library.display()))?;
            let group = parser::parse(&text, &library.display().to_string())?;
            libraries.insert(corner.clone(), (library, group, opening_notes(&text)));
        }
        let run = Run { report_json: report_json.to_path_buf(), figures, entries, libraries };
        for corner in corners {
            run.check_median(corner)?;
        }
        Ok(run)
    }

    pub fn signoff_median(&self, corner: &str) -> Result<f64> {
        self.figures
            .kit_median_pct(corner)
            .with_context(|| format!("{} has no kit median at {corner}", self.report_json.display()))
    }

    /// The per-cell medians are ours, so the whole median must agree with sign-off's
    pub fn check_median(&self, corner: &str) -> Result<()> {
        let theirs = self.signoff_median(corner)?;
        let ours = Medians::of(self.entries[corner].iter())?.error_pct;
        ensure!(
            (ours - theirs).abs() <= MEDIAN_AGREEMENT_PCT,
            "{}: the median of the reference entries at {corner} is {ours:.4}%, and sign-off's is {theirs:.4}%",
            self.report_json.display()
        );
        Ok(())
    }

    fn medians(&self, corner: &str, keep: impl Fn(&Entry) -> bool) -> Result<Medians> {
        Medians::of(self.entries[corner].iter().filter(|entry| keep(entry)))
    }

    /// res and cap level that the library's opening note names
    pub fn rescap(&self, corner: &str) -> Result<String> {
        let (path, _, notes) = &self.libraries[corner];
        notes
            .iter()
            .find_map(|note| note.strip_prefix("Resistor and capacitor models of the kit at res "))
            .and_then(|rest| rest.split_whitespace().next())
            .map(str::to_string)
            .with_context(|| format!("{} names no res and cap level", path.display()))
    }
}

/// How far a corner lies from the typical one, in the kit's tables and in ours,
/// over the entries that both reference runs hold
#[derive(Debug, Clone, PartialEq)]
pub struct Spread {
    pub matched: usize,
    /// median of corner over typical, kit's and ours
    pub kit_ratio: f64,
    pub own_ratio: f64,
    /// median of our ratio over the kit's, less one, in percent: negative where
    /// our corner lies closer to typical on the slow side
    pub shortfall_pct: f64,
    /// the same for each table kind
    pub by_table: Vec<(String, f64)>,
}

pub fn spread(corner: &[Entry], typical: &[Entry]) -> Result<Spread> {
    let key = |entry: &Entry| (entry.cell.clone(), entry.arc.clone(), entry.table.clone(), entry.index.clone());
    let typical: BTreeMap<_, &Entry> = typical.iter().map(|entry| (key(entry), entry)).collect();
    let mut pairs = Vec::new();
    for entry in corner {
        if let Some(base) = typical.get(&key(entry)) {
            ensure!(base.own_ps != 0.0, "{} {} {} at the typical corner is 0 ps", entry.cell, entry.arc, entry.table);
            pairs.push((entry.table.as_str(), entry.kit_ps / base.kit_ps, entry.own_ps / base.own_ps));
        }
    }
    ensure!(!pairs.is_empty(), "no entry of the corner is at the typical corner too");
    let shortfall = |keep: &dyn Fn(&str) -> bool| -> Result<f64> {
        median(&pairs.iter().filter(|(table, ..)| keep(table)).map(|(_, kit, own)| 100.0 * (own / kit - 1.0)).collect::<Vec<_>>())
    };
    let by_table = TABLE_KINDS
        .iter()
        .filter(|kind| pairs.iter().any(|(table, ..)| table == *kind))
        .map(|kind| Ok((kind.to_string(), shortfall(&|table| table == *kind)?)))
        .collect::<Result<Vec<_>>>()?;
    Ok(Spread {
        matched: pairs.len(),
        kit_ratio: median(&pairs.iter().map(|(_, kit, _)| *kit).collect::<Vec<_>>())?,
        own_ratio: median(&pairs.iter().map(|(.., own)| *own).collect::<Vec<_>>())?,
        shortfall_pct: shortfall(&|_| true)?,
        by_table,
    })
}

/// The largest relative difference between the delay and slew entries of two
/// libraries, which must hold the same timing groups on the same indices
pub fn largest_difference_pct(one: &Group, other: &Group) -> Result<f64> {
    let (one, other) = (timing_tables(one)?, timing_tables(other)?);
    ensure!(one.keys().eq(other.keys()), "the two libraries hold different timing groups");
    let mut largest: f64 = 0.0;
    for (key, tables) in &one {
        for kind in TABLE_KINDS {
            let (Some(a), Some(b)) = (tables.get(kind), other[key].get(kind)) else {
                ensure!(tables.get(kind).is_none() && other[key].get(kind).is_none(), "{} {kind} is in one library only", key.label());
                continue;
            };
            ensure!(a.slews_ns == b.slews_ns && a.loads_pf == b.loads_pf, "{} {kind} has two indices", key.label());
            for (row_a, row_b) in a.values.iter().zip(&b.values) {
                for (x, y) in row_a.iter().zip(row_b) {
                    largest = largest.max(100.0 * (x - y).abs() / y.abs());
                }
            }
        }
    }
    Ok(largest)
}

pub struct Heading<'a> {
    pub commit: &'a str,
    /// the last line of sign-off's run of signoff/process.toml
    pub verdict_line: Option<&'a str>,
    pub bound_pct: f64,
}

pub fn render(corners: &[String], nominal: &Run, keyed: &Run, typical: (&Run, &str), heading: &Heading) -> Result<String> {
    let mut text = String::from("# Slow and fast corners of the sample\n\n");
    let _ = writeln!(
        text,
        "Generated by `pufade process-report` at commit {} from the sign-off runs of `make process`: `{}` (signoff/process_study.toml, signoff {}, verdict {}) and `{}` (signoff/process_rescap.toml, verdict {}), with the reference entries that each wrote beside it. The SHA-256 of each library matches the input that sign-off read.",
        heading.commit,
        nominal.report_json.display(),
        nominal.figures.version,
        nominal.figures.verdict,
        keyed.report_json.display(),
        keyed.figures.verdict,
    );
    if let Some(line) = heading.verdict_line {
        let _ = writeln!(text, "\nThe written configuration, signoff/process.toml, ended in `{line}`.");
    }
    let _ = writeln!(
        text,
        "\nThe error of an entry is our table against the kit's at the same slew and load, over the kit's value. The kit median is sign-off's figure over every delay and slew entry, and its bound is {}%. The signed median is negative where our tables are faster than the kit's. The per-cell and per-table medians are ours, from the same entries, and our whole median agrees with sign-off's to {MEDIAN_AGREEMENT_PCT} points. The worst entry is the delay or slew entry that uses most of sign-off's allowance against its own ngspice run (5% or 2 ps, the larger).\n",
        heading.bound_pct
    );

    let _ = writeln!(text, "| Corner | Entries | Kit median | Signed median | Kit median at the res and cap keys | Tables moved by the keys | Worst entry against sign-off's ngspice | Written |");
    let _ = writeln!(text, "|---|---:|---:|---:|---|---:|---|---|");
    for corner in corners {
        let whole = nominal.medians(corner, |_| true)?;
        let median = nominal.signoff_median(corner)?;
        let level = keyed.rescap(corner)?;
        let moved = largest_difference_pct(&nominal.libraries[corner].1, &keyed.libraries[corner].1)
            .with_context(|| format!("{corner}: the libraries at res and cap nominal and {level}"))?;
        let worst = closest_to_bound(nominal.figures.arcs.iter().filter(|arc| arc.item.split('/').nth(1) == Some(corner.as_str())))
            .with_context(|| format!("{} has no arcs entry at {corner}", nominal.report_json.display()))?;
        let written = if median <= heading.bound_pct { "yes" } else { "no, the median is above the bound" };
        let _ = writeln!(
            text,
            "| {corner} | {} | {median:.2}% | {:+.2}% ({}) | {:.2}% (res and cap {level}) | {moved:.4}% | {}, {} | {written} |",
            whole.count,
            whole.signed_pct,
            whole.side(),
            keyed.signoff_median(corner)?,
            worst.describe(),
            worst.item,
        );
    }

    let (base, base_corner) = typical;
    let _ = writeln!(
        text,
        "\n## Against the typical corner\n\nEach entry at the corner over the same entry at {base_corner}, in the kit's tables and in ours, from the reference entries of `{}` (signoff/process.toml). Where our ratio falls short of the kit's, the kit's shipped tables lie further from typical than the kit's present models do. At {base_corner} itself our median error is {:.2}% ({:+.2}% signed).\n",
        base.report_json.display(),
        base.signoff_median(base_corner)?,
        base.medians(base_corner, |_| true)?.signed_pct,
    );
    let _ = writeln!(text, "| Corner | Entries | Kit's ratio | Our ratio | Ours over the kit's | cell_rise | cell_fall | rise_transition | fall_transition |");
    let _ = writeln!(text, "|---|---:|---:|---:|---:|---:|---:|---:|---:|");
    for corner in corners {
        let found = spread(&nominal.entries[corner], &base.entries[base_corner])?;
        let tables: Vec<String> = TABLE_KINDS
            .iter()
            .map(|kind| match found.by_table.iter().find(|(table, _)| table == kind) {
                Some((_, pct)) => format!("{pct:+.2}%"),
                None => "none".into(),
            })
            .collect();
        let _ = writeln!(
            text,
            "| {corner} | {} | {:.3} | {:.3} | {:+.2}% | {} |",
            found.matched,
            found.kit_ratio,
            found.own_ratio,
            found.shortfall_pct,
            tables.join(" | ")
        );
    }

    for corner in corners {
        let _ = writeln!(text, "\n## {corner}\n");
        let _ = writeln!(text, "| Cell | Entries | Kit median | Signed median | Worst entry against sign-off's ngspice |");
        let _ = writeln!(text, "|---|---:|---:|---:|---|");
        let mut cells: Vec<&str> = nominal.entries[corner].iter().map(|entry| entry.cell.as_str()).collect();
        cells.sort();
        cells.dedup();
        for cell in cells {
            let medians = nominal.medians(corner, |entry| entry.cell == cell)?;
            let worst = closest_to_bound(nominal.figures.arcs.iter().filter(|arc| arc.item.split('/').take(2).eq([cell, corner.as_str()])))
                .with_context(|| format!("{} has no arcs entry of {cell} at {corner}", nominal.report_json.display()))?;
            let _ = writeln!(
                text,
                "| {} | {} | {:.2}% | {:+.2}% | {}, {} |",
                cell.trim_start_matches(crate::liberty::kit::CELL_PREFIX),
                medians.count,
                medians.error_pct,
                medians.signed_pct,
                worst.describe(),
                worst.item.splitn(3, '/').nth(2).unwrap_or(&worst.item),
            );
        }
        let _ = writeln!(text, "\n| Table | Entries | Kit median | Signed median |");
        let _ = writeln!(text, "|---|---:|---:|---:|");
        for kind in TABLE_KINDS {
            let medians = nominal.medians(corner, |entry| entry.table == kind)?;
            let _ = writeln!(text, "| {kind} | {} | {:.2}% | {:+.2}% |", medians.count, medians.error_pct, medians.signed_pct);
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CSV: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\n\
        sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_rise,1 0,90.0,100.0\n\
        sky130_fd_sc_hd__inv_1,A-Y,combinational,cell_fall,1 0,110.0,100.0\n\
        sky130_fd_sc_hd__nand2_1,A-Y,combinational,cell_rise,1 0,80.0,100.0\n";

    #[test]
    fn entries_and_their_medians() {
        let entries = read_reference(CSV, "ref.csv").unwrap();
        assert_eq!(entries.len(), 3);
        // errors 10, 10, 20 and signed -10, +10, -20
        let whole = Medians::of(entries.iter()).unwrap();
        assert_eq!((whole.count, whole.error_pct, whole.signed_pct), (3, 10.0, -10.0));
        let inv = Medians::of(entries.iter().filter(|e| e.cell.ends_with("inv_1"))).unwrap();
        assert_eq!((inv.error_pct, inv.signed_pct), (10.0, 0.0));
        assert_eq!(whole.side(), "ours faster");
        assert_eq!(Medians::of(entries[1..2].iter()).unwrap().side(), "ours slower");
    }

    #[test]
    fn the_median_of_an_even_count_is_the_mean_of_the_middle_two() {
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert_eq!(median(&[2.0, 1.0, 3.0]).unwrap(), 2.0);
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn garbled_or_empty_references_fail() {
        let error = read_reference("cell,arc\n", "ref.csv").unwrap_err().to_string();
        assert!(error.starts_with("ref.csv:1: the columns"), "{error}");
        let error = read_reference(&CSV.replace("80.0,100.0", "80.0,x"), "ref.csv").unwrap_err().to_string();
        assert!(error.starts_with("ref.csv:4: not an entry"), "{error}");
        let error = read_reference(&CSV.replace("80.0,100.0", "80.0,0"), "ref.csv").unwrap_err().to_string();
        assert!(error.contains("ref.csv:4: the kit's entry is 0 ps"), "{error}");
        let error = read_reference(&CSV.replace(",1 0,90.0", ",1 0,x,90.0"), "ref.csv").unwrap_err().to_string();
        assert!(error.starts_with("ref.csv:2:"), "{error}");
        assert!(read_reference(&CSV[..CSV.find('\n').unwrap() + 1], "ref.csv").is_err());
    }

    fn run(median_pct: f64) -> Run {
        let json = format!(
            r#"{{"version": "1", "verdict": "FAIL", "inputs": {{}}, "figures": {{"kit_median_error_ss_100C_1v60_extracted_pct": {median_pct}}},
            "checks": {{"arcs": {{"items": [{{"name": "sky130_fd_sc_hd__inv_1/ss_100C_1v60/cell_rise", "table_ps": 101.0, "ngspice_ps": 100.0}}]}}}}}}"#
        );
        Run {
            report_json: PathBuf::from("report.json"),
            figures: SignoffFigures::parse(&json).unwrap(),
            entries: BTreeMap::from([("ss_100C_1v60".to_string(), read_reference(CSV, "ref.csv").unwrap())]),
            libraries: BTreeMap::new(),
        }
    }

    #[test]
    fn the_spread_is_each_ratio_to_the_typical_entry() {
        let typical = read_reference(CSV, "tt.csv").unwrap();
        // the kit's slow entries at 2, 1.5 and 1.25 times typical, ours at 1.8, 1.5 and 1.5
        let slow = read_reference(
            &CSV.replace("90.0,100.0", "162.0,200.0").replace("110.0,100.0", "165.0,150.0").replace("80.0,100.0", "120.0,125.0"),
            "ss.csv",
        )
        .unwrap();
        let found = spread(&slow, &typical).unwrap();
        assert_eq!(found.matched, 3);
        assert!((found.kit_ratio - 1.5).abs() < 1e-12 && (found.own_ratio - 1.5).abs() < 1e-12);
        // ours over the kit's: 0.9, 1.0 and 1.2
        assert!((found.shortfall_pct - 0.0).abs() < 1e-9, "{found:?}");
        let rise = &found.by_table[0];
        assert_eq!(rise.0, "cell_rise");
        assert!((rise.1 - 5.0).abs() < 1e-9, "{found:?}");
        assert!((found.by_table[1].1 - 0.0).abs() < 1e-9);
        assert_eq!(found.by_table.len(), 2);

        // an entry missing at the typical corner is left out; none shared fails
        assert_eq!(spread(&slow, &typical[..2]).unwrap().matched, 2);
        let other = read_reference(&CSV.replace("1 0", "2 2"), "other.csv").unwrap();
        assert!(spread(&slow, &other).unwrap_err().to_string().contains("no entry of the corner"));
    }

    #[test]
    fn our_median_must_agree_with_sign_off() {
        run(10.0).check_median("ss_100C_1v60").unwrap();
        run(10.009).check_median("ss_100C_1v60").unwrap();
        run(9.991).check_median("ss_100C_1v60").unwrap();
        for off in [10.011, 9.989] {
            let error = run(off).check_median("ss_100C_1v60").unwrap_err().to_string();
            assert!(error.contains("is 10.0000%, and sign-off's is"), "{error}");
        }
        assert!(run(10.0).check_median("ff_n40C_1v95").is_err());
    }

    fn library(values: &str) -> Group {
        let text = format!(
            "library (l) {{ lu_table_template (t) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; \
             index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); }} cell (c) {{ pin (Y) {{ timing () {{ related_pin : A; \
             cell_rise (t) {{ values ({values}); }} }} }} }} }}"
        );
        parser::parse(&text, "l.lib").unwrap()
    }

    #[test]
    fn the_keys_move_tables_by_their_largest_difference() {
        let one = library("\"0.1, 0.2\", \"0.3, 0.4\"");
        assert_eq!(largest_difference_pct(&one, &one).unwrap(), 0.0);
        let other = library("\"0.1, 0.2\", \"0.3, 0.5\"");
        assert!((largest_difference_pct(&one, &other).unwrap() - 20.0).abs() < 1e-9);
        assert!((largest_difference_pct(&other, &one).unwrap() - 25.0).abs() < 1e-9);
        let none = parser::parse("library (l) { }", "l.lib").unwrap();
        assert!(largest_difference_pct(&one, &none).is_err());
    }
}
