// The worst-aged corner among libraries, at slews and loads that all of them cover

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};

use super::model::Table;
use super::parser::{Group, parse};
use super::tables::{ArcKey, bilinear, geometric, timing_tables};

/// Points a side of the square of slews and loads on which each table is read
pub const POINTS: usize = 5;

const DELAYS: [&str; 2] = ["cell_rise", "cell_fall"];

#[derive(Debug)]
pub struct CornerLibrary {
    pub path: PathBuf,
    pub corner: String,
    pub arcs: BTreeMap<ArcKey, BTreeMap<String, Table>>,
}

impl CornerLibrary {
    pub fn load(path: &Path) -> Result<CornerLibrary> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
        ensure!(!text.trim().is_empty(), "{} is empty", path.display());
        let library = parse(&text, &path.display().to_string())?;
        CornerLibrary::from_group(path, &library).with_context(|| path.display().to_string())
    }

    pub fn from_group(path: &Path, library: &Group) -> Result<CornerLibrary> {
        ensure!(library.kind == "library", "the file holds a {} group, not a library", library.kind);
        let corner = library
            .simple("default_operating_conditions")
            .map(str::to_string)
            .or_else(|| library.groups_of("operating_conditions").next().and_then(|g| g.args.first().cloned()))
            .or_else(|| library.args.first().cloned())
            .context("the library names no operating conditions")?;
        let arcs = timing_tables(library)?;
        ensure!(library.groups_of("cell").next().is_some(), "the library holds no cell");
        Ok(CornerLibrary { path: path.to_path_buf(), corner, arcs })
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CornerScore {
    pub corner: String,
    pub path: PathBuf,
    /// over every shared entry, in ns
    pub mean_delay_ns: f64,
    /// entries at which this corner is the slowest
    pub slowest_at: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Ranking {
    /// slowest first
    pub corners: Vec<CornerScore>,
    pub arcs: usize,
    pub entries: usize,
    /// what some library lacks, with the corners that lack it
    pub left_out: Vec<String>,
}

impl Ranking {
    pub fn worst(&self) -> &CornerScore {
        &self.corners[0]
    }

    /// Worst over the next, in ns and as a share of the next
    pub fn margin(&self) -> (f64, f64) {
        let (worst, next) = (self.corners[0].mean_delay_ns, self.corners[1].mean_delay_ns);
        (worst - next, (worst - next) / next.abs())
    }

    pub fn render(&self) -> String {
        let mut text = String::new();
        let worst = self.worst();
        let (margin_ns, margin_share) = self.margin();
        let _ = writeln!(text, "worst-aged corner: {} ({})", worst.corner, worst.path.display());
        let _ = writeln!(
            text,
            "margin: {:.2} ps ({:.2}%) of mean delay over {}",
            margin_ns * 1e3,
            margin_share * 100.0,
            self.corners[1].corner
        );
        let _ = writeln!(
            text,
            "compared: {} timing groups present in every library, cell_rise and cell_fall at {POINTS} by {POINTS} slews and loads that every table covers, {} entries",
            self.arcs,
            self.entries
        );
        for (rank, corner) in self.corners.iter().enumerate() {
            let _ = writeln!(
                text,
                "{}. {}: mean delay {:.2} ps, slowest at {} of {} entries ({})",
                rank + 1,
                corner.corner,
                corner.mean_delay_ns * 1e3,
                corner.slowest_at,
                self.entries,
                corner.path.display()
            );
        }
        if self.left_out.is_empty() {
            let _ = writeln!(text, "left out: nothing");
        }
        for item in &self.left_out {
            let _ = writeln!(text, "left out: {item}");
        }
        text
    }
}

/// Every library is read at the same absolute slews and loads, over the arcs
/// that all of them hold, so neither the order of the files nor a cell left
/// out of one library changes the answer.
pub fn rank(libraries: &[CornerLibrary]) -> Result<Ranking> {
    ensure!(libraries.len() >= 2, "naming a worst corner takes two or more libraries, got {}", libraries.len());
    for (index, library) in libraries.iter().enumerate() {
        if let Some(other) = libraries[..index].iter().find(|other| other.corner == library.corner) {
            bail!("{} and {} are both corner {}", other.path.display(), library.path.display(), library.corner);
        }
    }

    // what every library holds
    let mut left_out = Vec::new();
    let cells: BTreeSet<&String> = libraries.iter().flat_map(|l| l.arcs.keys().map(|k| &k.cell)).collect();
    let mut shared_cells = BTreeSet::new();
    for cell in cells {
        let lacking: Vec<&str> =
            libraries.iter().filter(|l| !l.arcs.keys().any(|k| &k.cell == cell)).map(|l| l.corner.as_str()).collect();
        if lacking.is_empty() {
            shared_cells.insert(cell.clone());
        } else {
            left_out.push(format!("cell {cell}, missing at {}", lacking.join(", ")));
        }
    }
    let keys: BTreeSet<&ArcKey> = libraries.iter().flat_map(|l| l.arcs.keys()).filter(|k| shared_cells.contains(&k.cell)).collect();

    let mut sums = vec![0.0; libraries.len()];
    let mut slowest = vec![0usize; libraries.len()];
    let mut arcs = 0;
    let mut entries = 0;
    for key in keys {
        let lacking: Vec<&str> = libraries
            .iter()
            .filter(|l| l.arcs.get(key).is_none_or(|tables| DELAYS.iter().any(|kind| !tables.contains_key(*kind))))
            .map(|l| l.corner.as_str())
            .collect();
        if !lacking.is_empty() {
            left_out.push(format!("timing group {}, missing or without cell_rise and cell_fall at {}", key.label(), lacking.join(", ")));
            continue;
        }
        let mut values: Vec<Vec<f64>> = vec![Vec::new(); libraries.len()];
        let mut covered = true;
        for kind in DELAYS {
            let tables: Vec<&Table> = libraries.iter().map(|l| &l.arcs[key][kind]).collect();
            let Some((slews, loads)) = common_points(&tables) else {
                covered = false;
                break;
            };
            for &slew in &slews {
                for &load in &loads {
                    for (library, table) in tables.iter().enumerate() {
                        values[library].push(bilinear(table, slew, load).with_context(|| format!("{} {kind}", key.label()))?);
                    }
                }
            }
        }
        if !covered {
            left_out.push(format!("timing group {}, whose tables share no slew and load", key.label()));
            continue;
        }
        arcs += 1;
        entries += values[0].len();
        for entry in 0..values[0].len() {
            let column: Vec<f64> = values.iter().map(|v| v[entry]).collect();
            let greatest = column.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            for (library, value) in column.iter().enumerate() {
                sums[library] += value;
                if *value == greatest {
                    slowest[library] += 1;
                }
            }
        }
    }
    ensure!(
        entries > 0,
        "the libraries share no timing group ({})",
        libraries.iter().map(|l| l.path.display().to_string()).collect::<Vec<_>>().join(", ")
    );

    let mut corners: Vec<CornerScore> = libraries
        .iter()
        .zip(sums.iter().zip(&slowest))
        .map(|(library, (sum, slowest_at))| CornerScore {
            corner: library.corner.clone(),
            path: library.path.clone(),
            mean_delay_ns: sum / entries as f64,
            slowest_at: *slowest_at,
        })
        .collect();
    corners.sort_by(|a, b| b.mean_delay_ns.total_cmp(&a.mean_delay_ns).then_with(|| a.corner.cmp(&b.corner)));
    if corners[0].mean_delay_ns == corners[1].mean_delay_ns {
        bail!("{} and {} tie at a mean delay of {} ns", corners[0].corner, corners[1].corner, corners[0].mean_delay_ns);
    }
    Ok(Ranking { corners, arcs, entries, left_out })
}

/// The corners by the mean ngspice delay of the paths, slowest first, from the
/// CSV that `pufade paths --report` writes (corner,path,edge,opensta_ps,ngspice_ps).
/// Every corner must hold the same paths and edges.
pub fn rank_by_paths(csv: &str, source: &str, corners: &[String]) -> Result<Vec<(String, f64)>> {
    let mut rows: BTreeMap<String, BTreeMap<(String, String), f64>> = BTreeMap::new();
    let mut header = false;
    for (number, line) in csv.lines().enumerate().map(|(index, line)| (index + 1, line.trim())) {
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        let fields: Vec<&str> = line.split(',').collect();
        if !header {
            ensure!(fields == ["corner", "path", "edge", "opensta_ps", "ngspice_ps"], "{source}:{number}: `{line}` is not the header of a paths CSV");
            header = true;
            continue;
        }
        let [corner, path, edge, _, ngspice] = fields.as_slice() else { bail!("{source}:{number}: `{line}` does not have five fields") };
        let delay: f64 = ngspice.parse().ok().filter(|value: &f64| value.is_finite() && *value > 0.0).with_context(|| format!("{source}:{number}: `{ngspice}` is no delay"))?;
        ensure!(
            rows.entry(corner.to_string()).or_default().insert((path.to_string(), edge.to_string()), delay).is_none(),
            "{source}:{number}: {corner} {path} {edge} comes twice"
        );
    }

    let mut ranked = Vec::new();
    let mut first: Option<(&String, Vec<&(String, String)>)> = None;
    for corner in corners {
        let delays = rows.get(corner).with_context(|| format!("{source} holds no path of {corner}"))?;
        let keys: Vec<&(String, String)> = delays.keys().collect();
        match &first {
            Some((name, expected)) => ensure!(keys == *expected, "{source} holds other paths at {corner} than at {name}"),
            None => first = Some((corner, keys)),
        }
        ranked.push((corner.clone(), delays.values().sum::<f64>() / delays.len() as f64));
    }
    ensure!(ranked.len() >= 2, "ranking corners by path delay takes two or more, got {}", ranked.len());
    ranked.sort_by(|a, b| b.1.total_cmp(&a.1).then_with(|| a.0.cmp(&b.0)));
    ensure!(ranked[0].1 != ranked[1].1, "{} and {} tie at a mean path delay of {} ps", ranked[0].0, ranked[1].0, ranked[0].1);
    Ok(ranked)
}

/// Both rankings side by side, and which corners they name
pub fn render_both(tables: &Ranking, paths: &[(String, f64)]) -> String {
    let mut text = String::from("| Rank | By library entries | Mean entry (ps) | By path delay, ngspice | Mean path (ps) |\n|---:|---|---:|---|---:|\n");
    for (rank, (entry, path)) in tables.corners.iter().zip(paths).enumerate() {
        let _ = writeln!(text, "| {} | {} | {:.2} | {} | {:.2} |", rank + 1, entry.corner, entry.mean_delay_ns * 1e3, path.0, path.1);
    }
    let (by_tables, by_paths) = (&tables.worst().corner, &paths[0].0);
    if by_tables == by_paths {
        let _ = writeln!(text, "\nBoth name {by_tables}.");
    } else {
        let _ = writeln!(
            text,
            "\nThe library entries name {by_tables} and the paths name {by_paths}. The entries weigh every timing group at the same slews and loads alike, while a path weighs only the arcs it passes through, at the slews and loads it gives them."
        );
    }
    text
}

/// POINTS geometric slews and loads over the range that every table covers
fn common_points(tables: &[&Table]) -> Option<(Vec<f64>, Vec<f64>)> {
    let span = |axis: fn(&Table) -> &Vec<f64>| -> Option<Vec<f64>> {
        let first = tables.iter().map(|t| axis(t)[0]).fold(f64::NEG_INFINITY, f64::max);
        let last = tables.iter().map(|t| axis(t)[axis(t).len() - 1]).fold(f64::INFINITY, f64::min);
        if !(first > 0.0 && first <= last) {
            return None;
        }
        if first == last { Some(vec![first]) } else { Some(geometric(first, last, POINTS)) }
    };
    Some((span(|t| &t.slews_ns)?, span(|t| &t.loads_pf)?))
}

#[cfg(test)]
mod tests {
    use super::*;

    // delay = base + slew_factor * slew + load_factor * load, on the given axes
    fn library(corner: &str, cells: &[(&str, f64)], slews: &[f64], loads: &[f64]) -> CornerLibrary {
        let mut text = format!("library (pufade_{corner}) {{\n  default_operating_conditions : \"{corner}\";\n");
        let join = |axis: &[f64]| axis.iter().map(|v| v.to_string()).collect::<Vec<_>>().join(", ");
        for (cell, base) in cells {
            let rows: Vec<String> = slews
                .iter()
                .map(|slew| {
                    let row: Vec<String> = loads.iter().map(|load| (base + 0.3 * slew + 2.0 * load + 0.5 * slew * load).to_string()).collect();
                    format!("\"{}\"", row.join(", "))
                })
                .collect();
            let table = |kind: &str, offset: f64| {
                let shifted: Vec<String> = rows
                    .iter()
                    .map(|row| {
                        let values: Vec<String> = row
                            .trim_matches('"')
                            .split(", ")
                            .map(|v| (v.parse::<f64>().unwrap() + offset).to_string())
                            .collect();
                        format!("\"{}\"", values.join(", "))
                    })
                    .collect();
                format!(
                    "      {kind} (scalar) {{ index_1 (\"{}\"); index_2 (\"{}\"); values ({}); }}\n",
                    join(slews),
                    join(loads),
                    shifted.join(", ")
                )
            };
            let _ = write!(
                text,
                "  cell ({cell}) {{\n    pin (Y) {{\n      timing () {{\n      related_pin : \"A\";\n      timing_sense : \"negative_unate\";\n{}{}      }}\n    }}\n  }}\n",
                table("cell_rise", 0.0),
                table("cell_fall", 0.002)
            );
        }
        text.push_str("}\n");
        let path = PathBuf::from(format!("{corner}.lib"));
        CornerLibrary::from_group(&path, &parse(&text, &format!("{corner}.lib")).unwrap()).unwrap()
    }

    const SLEWS: [f64; 3] = [0.01, 0.1, 1.0];
    const LOADS: [f64; 3] = [0.001, 0.01, 0.1];

    fn named(libraries: Vec<CornerLibrary>) -> String {
        rank(&libraries).unwrap().worst().corner.clone()
    }

    #[test]
    fn two_libraries_in_both_orders() {
        let fresh = || library("tt_150C_1v80", &[("inv", 0.020)], &SLEWS, &LOADS);
        let aged = || library("tt_150C_1v80_aged10y", &[("inv", 0.025)], &SLEWS, &LOADS);
        assert_eq!(named(vec![fresh(), aged()]), "tt_150C_1v80_aged10y");
        assert_eq!(named(vec![aged(), fresh()]), "tt_150C_1v80_aged10y");

        // every entry is 5 ps slower, so the margin is 5 ps
        let ranking = rank(&[fresh(), aged()]).unwrap();
        assert!((ranking.margin().0 - 0.005).abs() < 1e-12, "{:?}", ranking.margin());
        assert_eq!((ranking.arcs, ranking.entries), (1, 2 * POINTS * POINTS));
        assert_eq!(ranking.worst().slowest_at, 2 * POINTS * POINTS);
    }

    #[test]
    fn three_libraries_in_all_six_orders() {
        let make = |index: usize| match index {
            0 => library("tt_125C_1v80", &[("inv", 0.020)], &SLEWS, &LOADS),
            1 => library("tt_150C_1v80", &[("inv", 0.022)], &SLEWS, &LOADS),
            _ => library("tt_125C_1v80_aged10y", &[("inv", 0.021)], &SLEWS, &LOADS),
        };
        for order in [[0, 1, 2], [0, 2, 1], [1, 0, 2], [1, 2, 0], [2, 0, 1], [2, 1, 0]] {
            let ranking = rank(&order.map(make)).unwrap();
            let names: Vec<&str> = ranking.corners.iter().map(|c| c.corner.as_str()).collect();
            assert_eq!(names, ["tt_150C_1v80", "tt_125C_1v80_aged10y", "tt_125C_1v80"], "{order:?}");
            assert!((ranking.margin().0 - 0.001).abs() < 1e-12);
        }
    }

    #[test]
    fn differing_grids_are_read_at_common_points() {
        // The first library's loads run to 0.4 pF, so its table centre sits at a
        // greater load than the second's, and the centres would name it, though
        // it is 1 ps faster at every common slew and load.
        let wide = || library("tt_150C_1v80", &[("inv", 0.020)], &SLEWS, &[0.001, 0.01, 0.1, 0.4]);
        let narrow = || library("tt_150C_1v80_aged10y", &[("inv", 0.021)], &SLEWS, &[0.001, 0.01, 0.05]);
        let centre = |l: &CornerLibrary| {
            let table = &l.arcs.values().next().unwrap()["cell_rise"];
            let axis = |a: &[f64]| (a[0] * a[a.len() - 1]).sqrt();
            bilinear(table, axis(&table.slews_ns), axis(&table.loads_pf)).unwrap()
        };
        assert!(centre(&wide()) > centre(&narrow()));
        assert_eq!(named(vec![wide(), narrow()]), "tt_150C_1v80_aged10y");
        assert_eq!(named(vec![narrow(), wide()]), "tt_150C_1v80_aged10y");
    }

    #[test]
    fn a_cell_left_out_of_one_library_changes_nothing() {
        // the fresh library's slow buf is not in the aged one
        let fresh = || library("tt_150C_1v80", &[("inv", 0.020), ("buf", 0.500)], &SLEWS, &LOADS);
        let aged = || library("tt_150C_1v80_aged10y", &[("inv", 0.025)], &SLEWS, &LOADS);
        for libraries in [vec![fresh(), aged()], vec![aged(), fresh()]] {
            let ranking = rank(&libraries).unwrap();
            assert_eq!(ranking.worst().corner, "tt_150C_1v80_aged10y");
            assert_eq!(ranking.left_out, ["cell buf, missing at tt_150C_1v80_aged10y"]);
            assert!(ranking.render().contains("left out: cell buf, missing at tt_150C_1v80_aged10y"));
        }
    }

    // a2bb2oi_1's B1 in three side states, each state's delay flat at its base
    fn a2bb2oi(corner: &str, bases: [f64; 3]) -> CornerLibrary {
        let whens = ["!A1_N&A2_N&B2", "A1_N&!A2_N&B2", "A1_N&A2_N&B2"];
        let mut text = format!("library (pufade_{corner}) {{\n  default_operating_conditions : \"{corner}\";\n  cell (a2bb2oi_1) {{\n    pin (Y) {{\n");
        for (when, base) in whens.iter().zip(bases) {
            let table = |kind: &str| {
                format!("      {kind} (scalar) {{ index_1 (\"0.01, 1.0\"); index_2 (\"0.001, 0.1\"); values (\"{base}, {base}\", \"{base}, {base}\"); }}\n")
            };
            let _ = write!(
                text,
                "      timing () {{\n      related_pin : \"B1\";\n      timing_sense : \"negative_unate\";\n      when : \"{when}\";\n{}{}      }}\n",
                table("cell_rise"),
                table("cell_fall")
            );
        }
        text.push_str("    }\n  }\n}\n");
        CornerLibrary::from_group(&PathBuf::from(format!("{corner}.lib")), &parse(&text, "a2bb2oi.lib").unwrap()).unwrap()
    }

    // The first corner is slower in its slowest state and faster on the mean
    // over the states, so only a reading of each group under its own condition
    // names the second.
    #[test]
    fn every_side_state_of_a2bb2oi_1_counts_under_its_own_condition() {
        let fresh = || a2bb2oi("tt_150C_1v80", [0.1, 0.1, 0.3]);
        let aged = || a2bb2oi("tt_150C_1v80_aged10y", [0.25, 0.25, 0.05]);
        for libraries in [vec![fresh(), aged()], vec![aged(), fresh()]] {
            let ranking = rank(&libraries).unwrap();
            assert_eq!(ranking.worst().corner, "tt_150C_1v80_aged10y");
            assert_eq!((ranking.arcs, ranking.entries), (3, 3 * 2 * POINTS * POINTS));
            assert!((ranking.worst().mean_delay_ns - 0.55 / 3.0).abs() < 1e-12);
            assert!(ranking.left_out.is_empty(), "{:?}", ranking.left_out);
        }
    }

    const PATHS: &str = "# made in a test\ncorner,path,edge,opensta_ps,ngspice_ps\n\
        hot,chain11,rise,700,734\nhot,chain11,fall,760,790\n\
        hot_aged,chain11,rise,690,720\nhot_aged,chain11,fall,780,810\n";

    #[test]
    fn corners_rank_by_mean_path_delay_in_either_order() {
        // hot: (734 + 790) / 2 = 762 ps, hot_aged: (720 + 810) / 2 = 765 ps
        for corners in [["hot", "hot_aged"], ["hot_aged", "hot"]] {
            let corners: Vec<String> = corners.iter().map(|c| c.to_string()).collect();
            let ranked = rank_by_paths(PATHS, "paths.csv", &corners).unwrap();
            assert_eq!(ranked, [("hot_aged".to_string(), 765.0), ("hot".to_string(), 762.0)]);
        }
    }

    #[test]
    fn a_garbled_or_partial_paths_csv_fails() {
        let corners = ["hot".to_string(), "hot_aged".to_string()];
        let missing = PATHS.replace("hot_aged,chain11,fall,780,810\n", "");
        assert!(rank_by_paths(&missing, "paths.csv", &corners).unwrap_err().to_string().contains("other paths at hot_aged"));
        let garbled = PATHS.replace("734", "x");
        assert!(rank_by_paths(&garbled, "paths.csv", &corners).unwrap_err().to_string().contains("`x` is no delay"));
        assert!(rank_by_paths(PATHS, "paths.csv", &["hot".to_string(), "cold".to_string()]).is_err());
        assert!(rank_by_paths(&PATHS.replace("corner,path", "corner;path"), "paths.csv", &corners).is_err());
        let tie = PATHS.replace("hot_aged,chain11,rise,690,720", "hot_aged,chain11,rise,690,734").replace("hot_aged,chain11,fall,780,810", "hot_aged,chain11,fall,780,790");
        assert!(rank_by_paths(&tie, "paths.csv", &corners).unwrap_err().to_string().contains("tie"));
    }

    #[test]
    fn nothing_shared_fails() {
        let first = library("tt_150C_1v80", &[("inv", 0.020)], &SLEWS, &LOADS);
        let second = library("tt_150C_1v80_aged10y", &[("buf", 0.025)], &SLEWS, &LOADS);
        let error = rank(&[first, second]).unwrap_err().to_string();
        assert!(error.contains("share no timing group"), "{error}");

        // tables whose loads do not overlap
        let low = library("tt_150C_1v80", &[("inv", 0.020)], &SLEWS, &[0.001, 0.002]);
        let high = library("tt_150C_1v80_aged10y", &[("inv", 0.025)], &SLEWS, &[0.01, 0.1]);
        assert!(rank(&[low, high]).is_err());
    }

    #[test]
    fn one_library_a_repeated_corner_or_a_tie_fails() {
        let one = || library("tt_150C_1v80", &[("inv", 0.020)], &SLEWS, &LOADS);
        assert!(rank(&[one()]).is_err());
        assert!(rank(&[one(), one()]).unwrap_err().to_string().contains("both corner tt_150C_1v80"));
        let twin = library("tt_150C_1v80_aged10y", &[("inv", 0.020)], &SLEWS, &LOADS);
        assert!(rank(&[one(), twin]).unwrap_err().to_string().contains("tie"));
    }

    #[test]
    fn garbled_or_empty_files_fail_naming_the_file() {
        let folder = std::env::temp_dir().join(format!("pufade-worst-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let cases = [("garbled.lib", "library (x) { cell (inv) { pin (Y) { timing ( "), ("empty.lib", ""), ("cellless.lib", "library (x) { }\n")];
        for (name, text) in cases {
            let path = folder.join(name);
            std::fs::write(&path, text).unwrap();
            let error = format!("{:#}", CornerLibrary::load(&path).unwrap_err());
            assert!(error.contains(name), "{name}: {error}");
        }
        let error = format!("{:#}", CornerLibrary::load(&folder.join("missing.lib")).unwrap_err());
        assert!(error.contains("missing.lib"), "{error}");
    }
}
