// reports/library.md: the written libraries with the figures that sign-off reported on them

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};
use serde_json::Value;

use crate::liberty::tables::bilinear;
use crate::kit::Corner;
use crate::liberty::parser::Group;
use crate::liberty::tables::{ArcKey, axis_centre, timing_tables};
use crate::report::sha256;

/// One delay or slew entry that sign-off compared with its own ngspice run
#[derive(Debug, Clone, PartialEq)]
pub struct ArcError {
    pub item: String,
    pub table_ps: f64,
    /// the slowest side state that the group's `when` allows
    pub ngspice_ps: f64,
}

/// Sign-off's allowance on a delay or slew entry: 5% of ngspice or 2 ps, the larger
pub const ALLOWANCE_SHARE: f64 = 0.05;
pub const ALLOWANCE_FLOOR_PS: f64 = 2.0;

impl ArcError {
    pub fn percent(&self) -> f64 {
        100.0 * (self.table_ps - self.ngspice_ps).abs() / self.ngspice_ps.abs()
    }

    /// The share of sign-off's allowance that the entry uses, 1 at the bound
    pub fn used(&self) -> f64 {
        (self.table_ps - self.ngspice_ps).abs() / (ALLOWANCE_SHARE * self.ngspice_ps.abs()).max(ALLOWANCE_FLOOR_PS)
    }

    /// e.g. "2.82% (2.31 ps, 0.56 of the allowance)"
    pub fn describe(&self) -> String {
        format!("{:.2}% ({:.2} ps, {:.2} of the allowance)", self.percent(), (self.table_ps - self.ngspice_ps).abs(), self.used())
    }
}

/// The entry that uses most of sign-off's allowance, among those kept; ties go to the earlier
pub fn closest_to_bound<'a>(arcs: impl Iterator<Item = &'a ArcError>) -> Option<&'a ArcError> {
    let mut worst: Option<&ArcError> = None;
    for arc in arcs {
        if worst.is_none_or(|w| arc.used() > w.used()) {
            worst = Some(arc);
        }
    }
    worst
}

/// What the report takes from sign-off's report.json
#[derive(Debug, Clone)]
pub struct SignoffFigures {
    pub version: String,
    pub verdict: String,
    /// input path as sign-off names it, and its SHA-256
    pub inputs: BTreeMap<String, String>,
    pub figures: BTreeMap<String, f64>,
    pub arcs: Vec<ArcError>,
}

fn text<'a>(value: &'a Value, key: &str) -> Result<&'a str> {
    value.get(key).and_then(Value::as_str).with_context(|| format!("report.json has no text '{key}'"))
}

// sign-off lists the side states' values from fastest to slowest
fn slowest(value: &Value) -> Option<f64> {
    match value {
        Value::Array(values) => values.last().and_then(Value::as_f64),
        other => other.as_f64(),
    }
}

impl SignoffFigures {
    pub fn parse(json: &str) -> Result<SignoffFigures> {
        let report: Value = serde_json::from_str(json).context("report.json is not JSON")?;
        let inputs = report
            .get("inputs")
            .and_then(Value::as_object)
            .context("report.json has no inputs")?
            .iter()
            .map(|(path, hash)| Ok((path.clone(), hash.as_str().with_context(|| format!("input {path} has no hash"))?.to_string())))
            .collect::<Result<BTreeMap<_, _>>>()?;
        let figures = report
            .get("figures")
            .and_then(Value::as_object)
            .context("report.json has no figures")?
            .iter()
            .map(|(name, value)| Ok((name.clone(), value.as_f64().with_context(|| format!("figure {name} is not a number"))?)))
            .collect::<Result<BTreeMap<_, _>>>()?;

        let items = report
            .pointer("/checks/arcs/items")
            .and_then(Value::as_array)
            .context("report.json has no arcs items")?;
        let mut arcs = Vec::new();
        for item in items {
            let Some(table) = item.get("table_ps") else { continue };
            let name = text(item, "name")?;
            let table_ps = table.as_f64().with_context(|| format!("{name}: table_ps is not a number"))?;
            let ngspice_ps = item
                .get("ngspice_ps")
                .and_then(slowest)
                .with_context(|| format!("{name}: no ngspice_ps"))?;
            arcs.push(ArcError { item: name.to_string(), table_ps, ngspice_ps });
        }
        if arcs.is_empty() {
            bail!("report.json holds no delay or slew entry");
        }

        Ok(SignoffFigures { version: text(&report, "version")?.into(), verdict: text(&report, "verdict")?.into(), inputs, figures, arcs })
    }

    /// The entry of the corner with the largest relative error
    pub fn worst(&self, corner: &str) -> Option<&ArcError> {
        let mut worst: Option<&ArcError> = None;
        for arc in self.arcs.iter().filter(|a| a.item.split('/').nth(1) == Some(corner)) {
            if worst.is_none_or(|w| arc.percent() > w.percent()) {
                worst = Some(arc);
            }
        }
        worst
    }

    /// The figures must be of exactly this library, by SHA-256
    pub fn check_judged(&self, library: &Path, report_json: &Path) -> Result<()> {
        let hash = sha256(library)?;
        if self.inputs.get(&library.display().to_string()) != Some(&hash) {
            bail!("{} is not the library that {} judged; run sign-off on it again", library.display(), report_json.display());
        }
        Ok(())
    }

    pub fn kit_median_pct(&self, corner: &str) -> Option<f64> {
        self.figures.get(&format!("kit_median_error_{corner}_extracted_pct")).copied()
    }
}

/// One written library, read back
pub struct Written {
    pub corner: Corner,
    pub path: PathBuf,
    pub library: Group,
    /// whether the kit ships Liberty at the corner, so that sign-off has a median to report
    pub kit_ships: bool,
    /// the opening comments, the mission profile of an aged corner among them
    pub notes: Vec<String>,
}

/// The comments before the library group, one a line
pub fn opening_notes(text: &str) -> Vec<String> {
    text.lines()
        .take_while(|line| !line.trim_start().starts_with("library"))
        .filter_map(|line| line.trim().strip_prefix("/*").and_then(|rest| rest.strip_suffix("*/")))
        .map(|note| note.trim().to_string())
        .collect()
}

/// One timing group's aged over fresh delays at the geometric centre of the
/// fresh table's axes, or None where the aged library lacks the group
pub struct CentreRatio {
    pub key: ArcKey,
    pub slew_ns: f64,
    pub load_pf: f64,
    /// cell_rise and cell_fall, aged over fresh
    pub ratios: Option<(f64, f64)>,
}

pub fn centre_ratios(aged: &Group, fresh: &Group) -> Result<Vec<CentreRatio>> {
    let aged_arcs = timing_tables(aged)?;
    let fresh_arcs = timing_tables(fresh)?;
    let mut found = Vec::new();
    for (key, fresh_tables) in fresh_arcs {
        let rise = fresh_tables.get("cell_rise").with_context(|| format!("{} has no cell_rise in the fresh library", key.label()))?;
        let (slew_ns, load_pf) = (axis_centre(&rise.slews_ns), axis_centre(&rise.loads_pf));
        let ratios = match aged_arcs.get(&key) {
            None => None,
            Some(aged_tables) => {
                let mut pair = [0.0; 2];
                for (slot, kind) in ["cell_rise", "cell_fall"].into_iter().enumerate() {
                    let (Some(old), Some(new)) = (fresh_tables.get(kind), aged_tables.get(kind)) else {
                        bail!("{} lacks {kind} in the fresh or the aged library", key.label());
                    };
                    pair[slot] = bilinear(new, slew_ns, load_pf)? / bilinear(old, slew_ns, load_pf)?;
                }
                Some((pair[0], pair[1]))
            }
        };
        found.push(CentreRatio { key, slew_ns, load_pf, ratios });
    }
    Ok(found)
}

fn ageing_rows(aged: &Written, fresh: &Written) -> Result<Vec<String>> {
    let ratios = centre_ratios(&aged.library, &fresh.library)
        .with_context(|| format!("{} over {}", aged.path.display(), fresh.path.display()))?;
    Ok(ratios
        .iter()
        .map(|found| match found.ratios {
            None => format!("| {} | {} | not in the aged library | | | |", aged.corner.name, found.key.label()),
            Some((rise, fall)) => format!(
                "| {} | {} | {:.4} | {:.5} | {rise:.3} | {fall:.3} |",
                aged.corner.name,
                found.key.label(),
                found.slew_ns,
                found.load_pf
            ),
        })
        .collect())
}

pub fn timing_groups(cell: &Group) -> usize {
    cell.groups_of("pin").map(|pin| pin.groups_of("timing").count()).sum()
}

pub fn grid(cell: &Group) -> Option<(usize, usize)> {
    let table = cell.groups_of("pin").flat_map(|pin| pin.groups_of("timing")).flat_map(|timing| timing.groups_of("cell_rise")).next()?;
    let length = |key: &str| table.complex(key).map(|args| args[0].split(',').count());
    Some((length("index_1")?, length("index_2")?))
}

fn max_capacitances(cell: &Group) -> Vec<String> {
    cell.groups_of("pin").filter_map(|pin| pin.simple("max_capacitance").map(|value| format!("{}: {value}", pin.args[0]))).collect()
}

/// What the report says of the run beside the figures
pub struct Heading<'a> {
    pub title: &'a str,
    /// sign-off's last line, where its output was kept
    pub verdict_line: Option<&'a str>,
    pub commit: &'a str,
}

/// The last line of sign-off's output, which must be its verdict
pub fn verdict_line(log: &str) -> Result<String> {
    let line = log.lines().rev().find(|line| !line.trim().is_empty()).context("sign-off's output is empty")?;
    if !line.starts_with("SIGNOFF ") {
        bail!("sign-off's output does not end in its verdict but in `{line}`");
    }
    Ok(line.trim().to_string())
}

pub fn render(written: &[Written], signoff: &SignoffFigures, report_json: &Path, heading: &Heading) -> Result<String> {
    let commit = heading.commit;
    for library in written {
        signoff.check_judged(&library.path, report_json)?;
    }

    let mut text = String::new();
    let _ = writeln!(text, "# {}\n", heading.title);
    let _ = writeln!(
        text,
        "Generated by `pufade library-report` at commit {commit} from the libraries below and sign-off's report `{}` (signoff {}, verdict {}). The SHA-256 of each library matches the input that sign-off read. The errors and medians are sign-off's own: the largest relative error of a delay or slew entry against its ngspice run of the slowest side state that its group's `when` allows, and the median error against the kit's tables where the kit ships Liberty at the corner.\n",
        report_json.display(),
        signoff.version,
        signoff.verdict
    );
    if let Some(line) = heading.verdict_line {
        let _ = writeln!(text, "Sign-off's verdict line: `{line}`\n");
    }

    let _ = writeln!(text, "| Corner | Library | Device models | Ageing | Cells | Timing groups | Worst entry | Kit median error |");
    let _ = writeln!(text, "|---|---|---|---|---:|---:|---|---|");
    for library in written {
        let corner = &library.corner;
        let cells: Vec<&Group> = library.library.groups_of("cell").collect();
        let groups: usize = cells.iter().map(|cell| timing_groups(cell)).sum();
        let models = if corner.extrapolated() {
            format!("extrapolated: the kit's models are qualified up to {} C", crate::kit::QUALIFIED_MAX_TEMP_C)
        } else {
            "the kit's, within their qualified range".to_string()
        };
        let worst = signoff.worst(&corner.name).with_context(|| format!("sign-off compared no entry at {}", corner.name))?;
        let median = match (signoff.kit_median_pct(&corner.name), library.kit_ships) {
            (Some(value), _) => format!("{value:.2}%"),
            (None, false) => "none: the kit ships no Liberty at this corner".to_string(),
            (None, true) => bail!("report.json has no kit median for {}, where the kit ships Liberty", corner.name),
        };
        let ageing = match corner.aged_years {
            Some(_) => library
                .notes
                .iter()
                .find_map(|note| note.find("mission profile").map(|at| note[at..].trim_end_matches('.').to_string()))
                .with_context(|| format!("{} names no mission profile", library.path.display()))?,
            None => "fresh".to_string(),
        };
        let _ = writeln!(
            text,
            "| {} | `{}` | {models} | {ageing} | {} | {groups} | {:.2}% ({}, {:.2} ps against {:.2} ps) | {median} |",
            corner.name,
            library.path.display(),
            cells.len(),
            worst.percent(),
            worst.item,
            worst.table_ps,
            worst.ngspice_ps
        );
    }

    let _ = writeln!(text, "\n## Cells\n");
    let _ = writeln!(text, "| Cell | Grid (slews by loads) | Timing groups | max_capacitance (pF) |");
    let _ = writeln!(text, "|---|---|---:|---|");
    let first = written.first().context("no library to report")?;
    for cell in first.library.groups_of("cell") {
        let name = &cell.args[0];
        let (slews, loads) = grid(cell).with_context(|| format!("{name} has no cell_rise table"))?;
        let mut limits = Vec::new();
        for library in written {
            let found = library.library.find("cell", name).with_context(|| format!("{name} is missing at {}", library.corner.name))?;
            limits.push(format!("{} at {}", max_capacitances(found).join(", "), library.corner.name));
        }
        let _ = writeln!(text, "| {name} | {slews} by {loads} | {} | {} |", timing_groups(cell), limits.join("; "));
    }

    let pairs: Vec<(&Written, &Written)> = written
        .iter()
        .filter(|aged| aged.corner.aged_years.is_some())
        .filter_map(|aged| written.iter().find(|fresh| fresh.corner.name == aged.corner.fresh_name()).map(|fresh| (aged, fresh)))
        .collect();
    if !pairs.is_empty() {
        let _ = writeln!(text, "\n## Ageing\n");
        let _ = writeln!(
            text,
            "Each timing group's cell_rise and cell_fall in the aged library over the same entry in the fresh library of the same temperature, both read by bilinear interpolation at the geometric centre of the fresh table's axes.\n"
        );
        let _ = writeln!(text, "| Corner | Timing group | Slew (ns) | Load (pF) | cell_rise aged/fresh | cell_fall aged/fresh |");
        let _ = writeln!(text, "|---|---|---:|---:|---:|---:|");
        for (aged, fresh) in pairs {
            for row in ageing_rows(aged, fresh)? {
                let _ = writeln!(text, "{row}");
            }
        }
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn report(items: &str, figures: &str) -> String {
        format!(
            r#"{{"version": "1.6c", "verdict": "OPEN", "inputs": {{"build/lib/x.lib": "ab"}}, "figures": {{{figures}}},
               "checks": {{"arcs": {{"items": [{items}]}}}}}}"#
        )
    }

    const SLOW: &str = r#"{"name": "c/tt_025C_1v80/slew/A-Y/rise", "table_ps": 71.4, "ngspice_ps": [42.61, 71.31]}"#;
    const FAST: &str = r#"{"name": "c/tt_025C_1v80/delay/A-Y/fall", "table_ps": 20.5, "ngspice_ps": 20.4}"#;
    const HOT: &str = r#"{"name": "c/tt_150C_1v80/delay/A-Y/fall", "table_ps": 30.0, "ngspice_ps": [29.0]}"#;

    #[test]
    fn the_entry_closest_to_its_allowance_in_either_order() {
        let entry = |table_ps: f64, ngspice_ps: f64| ArcError { item: format!("{table_ps}/{ngspice_ps}"), table_ps, ngspice_ps };
        // 0.7 ps on -1.35 ps is 52% but a third of the 2 ps floor; 4.9 ps on 100 ps is 0.98 of 5%
        let small = entry(-2.05, -1.35);
        let large = entry(104.9, 100.0);
        for order in [[&small, &large], [&large, &small]] {
            assert_eq!(closest_to_bound(order.into_iter()).unwrap().item, large.item);
        }
        assert!((small.used() - 0.35).abs() < 1e-9 && (large.used() - 0.98).abs() < 1e-9);
        // just past the 2 ps floor and just past 5%
        assert!(entry(12.01, 10.0).used() > 1.0 && entry(11.99, 10.0).used() < 1.0);
        assert!(entry(210.1, 200.0).used() > 1.0 && entry(209.9, 200.0).used() < 1.0);
        assert_eq!(large.describe(), "4.90% (4.90 ps, 0.98 of the allowance)");
        assert!(closest_to_bound([].into_iter()).is_none());
    }

    #[test]
    fn error_against_the_slowest_state() {
        // 71.4 against 71.31: 0.126%, where the fastest state would give 67.6%
        let figures = SignoffFigures::parse(&report(SLOW, "")).unwrap();
        assert!((figures.arcs[0].percent() - 100.0 * 0.09 / 71.31).abs() < 1e-9);
    }

    #[test]
    fn worst_entry_of_each_corner_in_either_order() {
        for items in [format!("{SLOW}, {FAST}, {HOT}"), format!("{HOT}, {FAST}, {SLOW}")] {
            let figures = SignoffFigures::parse(&report(&items, "")).unwrap();
            // 0.1 / 20.4 = 0.49% beats 0.126%
            assert_eq!(figures.worst("tt_025C_1v80").unwrap().item, "c/tt_025C_1v80/delay/A-Y/fall");
            assert_eq!(figures.worst("tt_150C_1v80").unwrap().item, "c/tt_150C_1v80/delay/A-Y/fall");
            assert!(figures.worst("tt_100C_1v80").is_none());
        }
    }

    #[test]
    fn kit_median_is_read_not_recomputed() {
        let figures = SignoffFigures::parse(&report(SLOW, r#""kit_median_error_tt_025C_1v80_extracted_pct": 3.83"#)).unwrap();
        assert_eq!(figures.kit_median_pct("tt_025C_1v80"), Some(3.83));
        assert_eq!(figures.kit_median_pct("tt_150C_1v80"), None);
    }

    #[test]
    fn garbled_or_partial_reports_fail() {
        assert!(SignoffFigures::parse("{").is_err());
        assert!(SignoffFigures::parse(&report("", "")).is_err());
        let no_value = r#"{"name": "c/tt_025C_1v80/delay/A-Y/fall", "table_ps": 20.5}"#;
        assert!(SignoffFigures::parse(&report(no_value, "")).is_err());
        assert!(SignoffFigures::parse(&report(SLOW, r#""kit_median_error_tt_025C_1v80_extracted_pct": "x""#)).is_err());
        let no_inputs = report(SLOW, "").replace(r#""inputs": {"build/lib/x.lib": "ab"}, "#, "");
        assert!(SignoffFigures::parse(&no_inputs).is_err());
    }

    fn sample(kit_ships: bool) -> Written {
        let path = PathBuf::from("liberty/pufade_tt_025C_1v80.lib");
        Written {
            corner: Corner::parse("tt_025C_1v80").unwrap(),
            library: crate::liberty::parser::read(&path).unwrap(),
            path,
            kit_ships,
            notes: Vec::new(),
        }
    }

    // the probe library of the table reader, opened as an aged library is
    fn ageing_text() -> String {
        format!(
            "/* Generated for a test */\n/* PMOS thresholds aged by NBTI in pufade age, mission profile hot150 (profiles/hot150.toml): 10 years at 150 C. */\n{}",
            crate::liberty::tables::tests::LIBRARY
        )
    }

    fn probe(corner: &str, text: &str) -> Written {
        Written {
            corner: Corner::parse(corner).unwrap(),
            path: PathBuf::from(format!("{corner}.lib")),
            library: crate::liberty::parser::parse(text, "probe.lib").unwrap(),
            kit_ships: false,
            notes: opening_notes(text),
        }
    }

    #[test]
    fn ageing_is_read_at_the_centre_of_the_fresh_axes() {
        let fresh = probe("tt_150C_1v80", &ageing_text());
        // cell_rise 5 ps slower everywhere, cell_fall unchanged
        let aged_text = ageing_text().replace("\"0.011, 0.012, 0.013\", \"0.021, 0.022, 0.023\"", "\"0.016, 0.017, 0.018\", \"0.026, 0.027, 0.028\"");
        let aged = probe("tt_150C_1v80_aged10y", &aged_text);
        assert_eq!(aged.notes.len(), 2);

        // slew sqrt(0.01 x 0.1) = 0.031623 lies 0.24025 of the way up; load 0.01 is on the grid
        // fresh cell_rise 0.012 + 0.24025 x 0.010 = 0.0144025 ns, aged 0.0194025 ns, ratio 1.3472
        let rows = ageing_rows(&aged, &fresh).unwrap();
        assert_eq!(rows, ["| tt_150C_1v80_aged10y | inv A to Y negative_unate | 0.0316 | 0.01000 | 1.347 | 1.000 |"]);

        let without = probe("tt_150C_1v80_aged10y", &ageing_text().replace("cell (inv)", "cell (buf)"));
        assert!(ageing_rows(&without, &fresh).unwrap()[0].contains("not in the aged library"));
    }

    // a2bb2oi_1's B1 in three side states, every entry of a state at its value
    fn a2bb2oi_text(values: [(&str, f64); 3]) -> String {
        let mut text = String::from("library (probe) {\n  cell (sky130_fd_sc_hd__a2bb2oi_1) {\n    pin (Y) {\n");
        for (when, value) in values {
            let table = |kind: &str| {
                format!("        {kind} (scalar) {{ index_1 (\"0.01, 1.0\"); index_2 (\"0.001, 0.1\"); values (\"{value}, {value}\", \"{value}, {value}\"); }}\n")
            };
            text += &format!(
                "      timing () {{\n        related_pin : \"B1\";\n        timing_sense : \"negative_unate\";\n        when : \"{when}\";\n{}{}      }}\n",
                table("cell_rise"),
                table("cell_fall")
            );
        }
        text + "    }\n  }\n}\n"
    }

    #[test]
    fn ageing_of_a2bb2oi_1_is_read_under_each_condition() {
        let fresh = probe("tt_150C_1v80", &a2bb2oi_text([("!A1_N&A2_N&B2", 0.1), ("A1_N&!A2_N&B2", 0.2), ("A1_N&A2_N&B2", 0.4)]));
        let expected = [
            "| tt_150C_1v80_aged10y | a2bb2oi_1 B1 to Y negative_unate when !A1_N&A2_N&B2 | 0.1000 | 0.01000 | 1.500 | 1.500 |",
            "| tt_150C_1v80_aged10y | a2bb2oi_1 B1 to Y negative_unate when A1_N&!A2_N&B2 | 0.1000 | 0.01000 | 1.100 | 1.100 |",
            "| tt_150C_1v80_aged10y | a2bb2oi_1 B1 to Y negative_unate when A1_N&A2_N&B2 | 0.1000 | 0.01000 | 1.250 | 1.250 |",
        ];
        let forward = [("!A1_N&A2_N&B2", 0.15), ("A1_N&!A2_N&B2", 0.22), ("A1_N&A2_N&B2", 0.5)];
        let mut backward = forward;
        backward.reverse();
        for states in [forward, backward] {
            let aged = probe("tt_150C_1v80_aged10y", &a2bb2oi_text(states));
            assert_eq!(ageing_rows(&aged, &fresh).unwrap(), expected);
        }
    }

    #[test]
    fn a_report_of_other_libraries_is_refused() {
        let library = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty/pufade_tt_025C_1v80.lib");
        let hash = sha256(&library).unwrap();
        let named = |hash: &str| {
            let text = report(SLOW, "").replace(r#""build/lib/x.lib": "ab""#, &format!(r#""{}": "{hash}""#, library.display()));
            SignoffFigures::parse(&text).unwrap()
        };
        named(&hash).check_judged(&library, Path::new("report.json")).unwrap();
        let other = hash.replacen(&hash[..1], if hash.starts_with('0') { "1" } else { "0" }, 1);
        let error = named(&other).check_judged(&library, Path::new("report.json")).unwrap_err().to_string();
        assert!(error.contains("is not the library that report.json judged"), "{error}");
        let error = named(&hash).check_judged(&library.with_file_name("pufade_tt_150C_1v80.lib"), Path::new("report.json")).unwrap_err().to_string();
        assert!(error.contains("pufade_tt_150C_1v80.lib is not the library"), "{error}");
    }

    fn judged(hash: &str, figures: &str) -> SignoffFigures {
        let text = report(SLOW, figures).replace(r#""build/lib/x.lib": "ab""#, &format!(r#""liberty/pufade_tt_025C_1v80.lib": "{hash}""#));
        SignoffFigures::parse(&text).unwrap()
    }

    fn heading() -> Heading<'static> {
        Heading { title: "Liberty of the sample", verdict_line: Some("SIGNOFF OPEN pufade (not signed off)"), commit: "abc1234" }
    }

    #[test]
    fn the_verdict_is_the_last_line() {
        assert_eq!(verdict_line("PASS  arcs\nSIGNOFF PASS full\n\n").unwrap(), "SIGNOFF PASS full");
        assert!(verdict_line("SIGNOFF PASS full\nPASS  arcs\n").is_err());
        assert!(verdict_line("").is_err());
    }

    #[test]
    fn the_report_needs_the_judged_libraries_and_their_medians() {
        let written = [sample(true)];
        let hash = sha256(&written[0].path).unwrap();
        let json = Path::new("build/signoff/pufade/report.json");
        let median = r#""kit_median_error_tt_025C_1v80_extracted_pct": 3.83"#;

        let text = render(&written, &judged(&hash, median), json, &heading()).unwrap();
        assert!(text.contains("| tt_025C_1v80 |") && text.contains("3.83%") && text.contains("0.13% (c/tt_025C_1v80/slew/A-Y/rise"), "{text}");
        assert!(text.contains("sky130_fd_sc_hd__inv_1 |"), "{text}");
        assert!(text.starts_with("# Liberty of the sample") && text.contains("`SIGNOFF OPEN pufade (not signed off)`"), "{text}");

        // the same hash with its last digit changed
        let other = format!("{}{}", &hash[..63], if hash.ends_with('0') { '1' } else { '0' });
        let error = render(&written, &judged(&other, median), json, &heading()).unwrap_err().to_string();
        assert!(error.contains("is not the library"), "{error}");
        let error = render(&written, &judged(&hash, ""), json, &heading()).unwrap_err().to_string();
        assert!(error.contains("no kit median"), "{error}");
        assert!(render(&[sample(false)], &judged(&hash, ""), json, &heading()).unwrap().contains("the kit ships no Liberty"));
    }
}
