// Histograms of the correlation by arc class: path stages and sign-off's entries against ngspice, and ageing ratios

use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, ensure};

use super::bench::CornerRun;
use super::classes::{ArcClass, SignoffItem, ageing_ratios};
use super::figures::error_pct;
use crate::characterize::report::SignoffFigures;
use crate::histogram::{Classed, steps};
use crate::liberty::parser::Group;
use crate::liberty::tables::{ArcKey, timing_tables};

// path stage delays in bins of 1% from -10% to +10%, their slews in bins of
// 3% from -30% to +30%, sign-off's entries in bins of 0.5% over its 5% bound,
// ratios in bins of 0.05 from 0.8 to 1.6
pub fn error_edges() -> Vec<f64> {
    steps(-10.0, 10.0, 1.0)
}

pub fn slew_edges() -> Vec<f64> {
    steps(-30.0, 30.0, 3.0)
}

pub fn signoff_edges() -> Vec<f64> {
    steps(-5.0, 5.0, 0.5)
}

pub fn ratio_edges() -> Vec<f64> {
    steps(0.8, 1.6, 0.05)
}

/// A class whose mean error lies further than this from zero, the cell bound
/// of sign-off, gets a line
pub const AWAY_PCT: f64 = 5.0;

pub struct Figure {
    /// file stem of the CSV and PNG
    pub stem: String,
    pub title: String,
    /// what is binned, with the bin edges stated
    pub what: String,
    pub bin_heading: &'static str,
    pub digits: usize,
    pub classed: Classed,
    /// whether the values are errors, which get a line where a class sits away from zero
    pub errors: bool,
    /// what a column is, e.g. corners
    pub column_noun: &'static str,
    pub notes: Vec<String>,
}

fn signed_pct(value: f64, reference: f64) -> Result<f64> {
    let size = error_pct(value, reference)?;
    Ok(if value < reference { -size } else { size })
}

/// Every stage of every path at every corner, OpenSTA against ngspice, delay and slew apart
pub fn stage_errors(runs: &[CornerRun]) -> Result<[Figure; 2]> {
    let mut delay = Classed::new(&error_edges())?;
    let mut slew = Classed::new(&slew_edges())?;
    for run in runs {
        for case in &run.cases {
            for edge in &case.edges {
                for ((stage, sta), spice) in case.case.stages.iter().zip(&edge.sta.stages).zip(&edge.spice.stages) {
                    let class = ArcClass::of_stage(stage, spice.output_rises).label();
                    delay.add(&run.corner.name, &class, Some(signed_pct(sta.delay_ns, spice.delay_ns)?))?;
                    slew.add(&run.corner.name, &class, Some(signed_pct(sta.output_slew_ns, spice.output_slew_ns)?))?;
                }
            }
        }
    }
    let what = |figure: &str, bins: &str| {
        format!("The {figure} of every stage of the three paths and both input edges, (OpenSTA - ngspice) / ngspice in percent, in bins of {bins}.")
    };
    Ok([
        Figure { stem: "paths_stage_delay_error".into(), title: "Stage delay, OpenSTA against ngspice".into(), what: what("delay", "1% from -10% to +10%"), bin_heading: "Error (%)", digits: 0, classed: delay, errors: true, column_noun: "corners", notes: Vec::new() },
        Figure { stem: "paths_stage_slew_error".into(), title: "Stage output slew, OpenSTA against ngspice".into(), what: what("output slew", "3% from -30% to +30%"), bin_heading: "Error (%)", digits: 0, classed: slew, errors: true, column_noun: "corners", notes: Vec::new() },
    ])
}

/// Sign-off's delay and slew entries, table against its own ngspice run, by
/// kind and by whether the entry lies on the grid or between its points
pub fn signoff_errors(figures: &SignoffFigures, report_json: &Path, runs: &[CornerRun]) -> Result<[Figure; 4]> {
    let mut keys_by_corner: Vec<(String, Vec<ArcKey>)> = Vec::new();
    for run in runs {
        figures.check_judged(&run.library, report_json)?;
        let library = crate::liberty::parser::read(&run.library)?;
        keys_by_corner.push((run.corner.name.clone(), timing_tables(&library)?.into_keys().collect()));
    }

    let mut figures_out: Vec<Classed> = (0..4).map(|_| Classed::new(&signoff_edges())).collect::<Result<_>>()?;
    for arc in &figures.arcs {
        let corner = arc.item.split('/').nth(1).with_context(|| format!("sign-off item `{}` names no corner", arc.item))?;
        let (_, keys) = keys_by_corner
            .iter()
            .find(|(name, _)| name == corner)
            .with_context(|| format!("{} judged {corner}, which the paths did not run", report_json.display()))?;
        let keys: Vec<&ArcKey> = keys.iter().collect();
        let item = SignoffItem::read(&arc.item, &keys)?;
        let slot = usize::from(item.kind == "slew") * 2 + usize::from(item.between);
        figures_out[slot].add(&item.corner, &item.class.label(), Some(signed_pct(arc.table_ps, arc.ngspice_ps)?))?;
    }
    let corners: Vec<&str> = keys_by_corner.iter().map(|(name, _)| name.as_str()).collect();
    for (slot, classed) in figures_out.iter().enumerate() {
        ensure!(
            classed.columns() == corners,
            "{} holds entries of slot {slot} at {:?}, not at every corner run ({corners:?})",
            report_json.display(),
            classed.columns()
        );
    }

    let mut figures_out = figures_out.into_iter();
    let mut figure = |stem: &str, kind: &str, place: &str| -> Result<Figure> {
        Ok(Figure {
            stem: stem.to_string(),
            title: format!("Sign-off's {kind} entries {place}, table against ngspice"),
            what: format!(
                "Every {kind} entry of sign-off's arcs check {place}, (table_ps - ngspice_ps) / ngspice_ps from `{}` in percent, in bins of 0.5% from -5% to +5%. Sign-off's bound is 5% or 2 ps.",
                report_json.display()
            ),
            bin_heading: "Error (%)",
            digits: 1,
            classed: figures_out.next().context("four sign-off figures")?,
            errors: true,
            column_noun: "corners",
            notes: Vec::new(),
        })
    };
    Ok([
        figure("signoff_delay_error_on_grid", "delay", "on grid points")?,
        figure("signoff_delay_error_between", "delay", "between grid points")?,
        figure("signoff_slew_error_on_grid", "slew", "on grid points")?,
        figure("signoff_slew_error_between", "slew", "between grid points")?,
    ])
}

/// Aged over fresh ngspice delay of every stage at the aged corner, by output edge
pub fn stage_ratios(run: &CornerRun) -> Result<Figure> {
    let mut classed = Classed::new(&ratio_edges())?;
    for case in &run.cases {
        for edge in &case.edges {
            let fresh = edge.fresh.as_ref().with_context(|| format!("{} at {} has no fresh run", case.case.name, run.corner.name))?;
            for ((stage, aged), young) in case.case.stages.iter().zip(&edge.spice.stages).zip(&fresh.stages) {
                ensure!(young.delay_ns > 0.0, "{} at {}: a fresh stage of {} ns", case.case.name, run.corner.name, young.delay_ns);
                let column = if aged.output_rises { "output rise" } else { "output fall" };
                classed.add(column, &ArcClass::of_stage(stage, aged.output_rises).label(), Some(aged.delay_ns / young.delay_ns))?;
            }
        }
    }
    Ok(Figure {
        stem: "paths_stage_ageing".into(),
        title: format!("Stage delay aged over fresh at {}, ngspice", run.corner.name),
        what: format!(
            "Every stage of the three paths and both input edges, its ngspice delay on the aged netlists over the same stage on the fresh netlists of {}, in bins of 0.05 from 0.8 to 1.6.",
            run.corner.fresh_name()
        ),
        bin_heading: "Ratio",
        digits: 2,
        classed,
        errors: false,
        column_noun: "edges",
        notes: Vec::new(),
    })
}

/// Aged over fresh of every cell_rise and cell_fall entry of the two libraries
pub fn library_ratios(aged: &Group, fresh: &Group, aged_corner: &str) -> Result<Figure> {
    let ratios = ageing_ratios(aged, fresh)?;
    let mut classed = Classed::new(&ratio_edges())?;
    for (class, ratio) in &ratios.values {
        let column = if class.output_rises { "cell_rise" } else { "cell_fall" };
        classed.add(column, &class.label(), Some(*ratio))?;
    }
    let mut notes = Vec::new();
    if ratios.not_positive > 0 {
        notes.push(format!(
            "{} entries are left out because one of the two delays is at or below zero, which happens where the slowest input ramps meet the lightest loads.",
            ratios.not_positive
        ));
    }
    Ok(Figure {
        stem: "library_ageing".into(),
        title: format!("Library entries aged over fresh at {aged_corner}"),
        what: "Every cell_rise and cell_fall entry of the aged library over the same entry of the fresh library at the same temperature, slew and load, in bins of 0.05 from 0.8 to 1.6.".into(),
        bin_heading: "Ratio",
        digits: 2,
        classed,
        errors: false,
        column_noun: "edges",
        notes,
    })
}

/// The report's section for one figure, under its PNG; the CSV is written beside the report
pub fn render(figure: &Figure, folder: &Path, generator: &str) -> Result<String> {
    crate::report::write_atomic(&folder.join(format!("{}.csv", figure.stem)), &figure.classed.csv(&format!("{}: {}", generator, figure.title)))?;
    let mut text = String::new();
    writeln!(text, "### {}\n", figure.title)?;
    writeln!(text, "![{}]({}.png)\n", figure.title, figure.stem)?;
    writeln!(text, "{} The counts by arc class are in `{}.csv`.\n", figure.what, figure.stem)?;
    text += &figure.classed.markdown(figure.bin_heading, figure.digits)?;
    for note in &figure.notes {
        writeln!(text, "\n{note}")?;
    }
    if figure.errors {
        let away = figure.classed.away_from(0.0, AWAY_PCT);
        if away.is_empty() {
            writeln!(text, "\nNo class sits further than {AWAY_PCT}% from zero on its mean.")?;
        } else {
            writeln!(text, "\nClasses whose mean sits further than {AWAY_PCT}% from zero, with the least and greatest of those means over the {}:\n", figure.column_noun)?;
            let mut classes: Vec<&str> = away.iter().map(|(_, class, _, _)| *class).collect();
            classes.sort_unstable();
            classes.dedup();
            let all = figure.classed.columns().len();
            for class in classes {
                let found: Vec<&(&str, &str, usize, f64)> = away.iter().filter(|(_, name, _, _)| *name == class).collect();
                let least = found.iter().map(|(.., mean)| *mean).fold(f64::INFINITY, f64::min);
                let greatest = found.iter().map(|(.., mean)| *mean).fold(f64::NEG_INFINITY, f64::max);
                let values: usize = found.iter().map(|(_, _, count, _)| count).sum();
                let span = if least == greatest { format!("{least:+.1}%") } else { format!("{least:+.1}% to {greatest:+.1}%") };
                writeln!(text, "- {class}: {span}, at {} of {all} {} ({values} values)", found.len(), figure.column_noun)?;
            }
        }
    }
    writeln!(text)?;
    Ok(text)
}

/// The aged corner whose ratios the report gives
pub const AGED_CORNER: &str = "tt_150C_1v80_aged10y";

/// Every histogram of the report, in its order, from the runs and sign-off's report
pub fn all(runs: &[CornerRun], signoff: &SignoffFigures, report_json: &Path, libraries: &Path) -> Result<(Vec<Figure>, Vec<String>)> {
    let mut figures: Vec<Figure> = stage_errors(runs)?.into_iter().collect();
    figures.extend(signoff_errors(signoff, report_json, runs)?);
    let mut notes = Vec::new();
    match runs.iter().find(|run| run.corner.name == AGED_CORNER) {
        Some(run) => {
            figures.push(stage_ratios(run)?);
            let fresh_path = crate::characterize::library::library_path(libraries, &run.corner.fresh_name());
            let fresh = crate::liberty::parser::read(&fresh_path)?;
            let aged = crate::liberty::parser::read(&run.library)?;
            figures.push(library_ratios(&aged, &fresh, AGED_CORNER)?);
        }
        None => notes.push(format!("The ageing ratios are left out, because {AGED_CORNER} was not among the corners run.")),
    }
    Ok((figures, notes))
}
