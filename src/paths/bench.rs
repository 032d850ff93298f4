// The paths bench: every case at one corner, OpenSTA against ngspice, and the report over corners

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, ensure};

use super::case::PathCase;
use super::figures::{Compared, shift_margin, shift_pct, worse_margin, worst_errors};
use super::spice::{CaseRuns, CellNetlists, PathSetup, SpicePath, run_cases};
use super::timing::{StaPath, time_path};
use crate::kit::Corner;
use crate::liberty::parser::Group;
use crate::ngspice::Pool;

/// The committed cases, in report order
pub const CASES: [&str; 3] = ["chain11", "mixed1", "mixed2"];
pub const CASE_FOLDER: &str = "tests/cases/paths";

/// The path whose ngspice shift the aged corner's margin is taken from
pub const SHIFT_PATH: &str = "chain11";

/// Every corner of signoff/full.toml, whose committed samples bound each net's load
pub const LOAD_CORNERS: [&str; 6] =
    ["tt_025C_1v80", "tt_100C_1v80", "tt_125C_1v80", "tt_125C_1v80_aged10y", "tt_150C_1v80", "tt_150C_1v80_aged10y"];

/// One path at one edge with both views, stage by stage
#[derive(Debug, Clone)]
pub struct EdgeRun {
    pub sta: StaPath,
    pub spice: SpicePath,
    /// the same path on the fresh netlists of the same temperature, at an aged corner
    pub fresh: Option<SpicePath>,
}

impl EdgeRun {
    pub fn compared(&self, case: &str) -> Compared {
        Compared {
            path: case.to_string(),
            input_rises: self.spice.input_rises,
            sta_ns: self.sta.delay_ns,
            spice_ns: self.spice.delay_ns,
            sta_stages_ns: self.sta.stages.iter().map(|stage| stage.delay_ns).collect(),
            spice_stages_ns: self.spice.stages.iter().map(|stage| stage.delay_ns).collect(),
        }
    }
}

#[derive(Debug, Clone)]
pub struct CaseRun {
    pub case: PathCase,
    /// rising input first
    pub edges: Vec<EdgeRun>,
}

#[derive(Debug, Clone)]
pub struct CornerRun {
    pub corner: Corner,
    pub library: PathBuf,
    pub cases: Vec<CaseRun>,
}

/// Where one corner's inputs come from
pub struct CornerInputs {
    pub corner: Corner,
    /// build/lib/CORNER/pufade_CORNER.lib
    pub library: PathBuf,
    pub header: Vec<String>,
    pub netlists: CellNetlists,
    /// the fresh netlists of the same temperature, at an aged corner
    pub fresh: Option<CellNetlists>,
    /// build/paths/CORNER
    pub folder: PathBuf,
}

pub fn load_cases(root: &Path) -> Result<Vec<PathCase>> {
    CASES.iter().map(|name| PathCase::load(&root.join(CASE_FOLDER).join(format!("{name}.toml")))).collect()
}

/// Every net's load against its driver's max_capacitance in each committed sample
pub fn check_loads(cases: &[PathCase], root: &Path) -> Result<()> {
    let mut libraries: Vec<(String, Group)> = Vec::new();
    for corner in LOAD_CORNERS {
        let path = root.join("liberty").join(format!("pufade_{corner}.lib"));
        libraries.push((corner.to_string(), crate::liberty::parser::read(&path)?));
    }
    let named: Vec<(String, &Group)> = libraries.iter().map(|(corner, library)| (corner.clone(), library)).collect();
    for case in cases {
        case.check_loads(&named)?;
    }
    Ok(())
}

/// Both views of every case at one corner
pub fn run_corner(pool: &Pool, cases: &[PathCase], inputs: CornerInputs, template: &Path) -> Result<CornerRun> {
    let corner = &inputs.corner;
    let mut timed = Vec::new();
    for case in cases {
        let paths = time_path(case, &inputs.library, &inputs.folder.join(&case.name)).with_context(|| format!("{} at {}", case.name, corner.name))?;
        timed.push(paths);
    }

    let setup = PathSetup::new(corner, inputs.header, template, inputs.netlists)?;
    let simulated = run_cases(pool, cases, &setup)?;
    let fresh = match inputs.fresh {
        Some(netlists) => Some(run_cases(pool, cases, &setup.with_netlists(&corner.fresh_name(), netlists))?),
        None => None,
    };

    let mut runs = Vec::new();
    for (index, (case, sta)) in cases.iter().zip(timed).enumerate() {
        let mut edges = Vec::new();
        for input_rises in [true, false] {
            let sta = sta.iter().find(|path| path.input_rises == input_rises).with_context(|| format!("{}: OpenSTA gave no {} edge", case.name, edge_name(input_rises)))?;
            let spice = edge_of(&simulated[index], &case.name, input_rises)?;
            ensure!(
                sta.stages.len() == spice.stages.len() && sta.stages.len() == case.stages.len(),
                "{} at {}: {} stages in the case, {} from OpenSTA and {} from ngspice",
                case.name,
                corner.name,
                case.stages.len(),
                sta.stages.len(),
                spice.stages.len()
            );
            let fresh = match &fresh {
                Some(runs) => Some(edge_of(&runs[index], &case.name, input_rises)?.clone()),
                None => None,
            };
            edges.push(EdgeRun { sta: sta.clone(), spice: spice.clone(), fresh });
        }
        runs.push(CaseRun { case: case.clone(), edges });
    }
    Ok(CornerRun { corner: corner.clone(), library: inputs.library, cases: runs })
}

fn edge_of<'a>(runs: &'a CaseRuns, case: &str, input_rises: bool) -> Result<&'a SpicePath> {
    ensure!(runs.case == case, "ngspice ran {} where {case} was due", runs.case);
    runs.edge(input_rises)
}

pub fn edge_name(input_rises: bool) -> &'static str {
    if input_rises { "rise" } else { "fall" }
}

/// The bench's figures at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub error_pct: f64,
    pub stage_error_pct: f64,
    /// at an aged corner: chain11's margin, the worse edge, and every path's shift by edge
    pub shift_margin: Option<f64>,
    pub shift_pct: Vec<(String, bool, f64)>,
    /// what the worst figures name
    pub worst_path: String,
    pub worst_stage: String,
}

impl CornerRun {
    pub fn figures(&self) -> Result<Figures> {
        let compared: Vec<Compared> = self.cases.iter().flat_map(|run| run.edges.iter().map(|edge| edge.compared(&run.case.name))).collect();
        let ((error_pct, path), (stage_error_pct, stage_path, stage)) = worst_errors(&compared)?;
        let case = &self.cases.iter().find(|run| run.case.name == stage_path.path).context("no case of the worst stage")?.case;
        let worst_stage = format!(
            "{} {} stage {} ({} {} to {})",
            stage_path.path,
            stage_path.edge(),
            stage + 1,
            case.stages[stage].cell.trim_start_matches("sky130_fd_sc_hd__"),
            case.stages[stage].from,
            case.stages[stage].to
        );

        let mut shifts = Vec::new();
        let mut margins = Vec::new();
        for run in &self.cases {
            for edge in &run.edges {
                let Some(fresh) = &edge.fresh else { continue };
                shifts.push((run.case.name.clone(), edge.spice.input_rises, shift_pct(fresh.delay_ns, edge.spice.delay_ns)?));
                if run.case.name == SHIFT_PATH {
                    let stages: Vec<f64> = fresh.stages.iter().map(|stage| stage.delay_ns).collect();
                    margins.push((edge.spice.input_rises, shift_margin(fresh.delay_ns, &stages, edge.spice.delay_ns)?));
                }
            }
        }
        let aged = self.corner.aged_years.is_some();
        ensure!(aged == !shifts.is_empty(), "{}: the fresh runs of an aged corner are missing, or a fresh corner has them", self.corner.name);
        let shift_margin = if aged { Some(worse_margin(&margins).with_context(|| format!("{} at {}", SHIFT_PATH, self.corner.name))?) } else { None };

        Ok(Figures {
            error_pct,
            stage_error_pct,
            shift_margin,
            shift_pct: shifts,
            worst_path: format!("{} {}", path.path, path.edge()),
            worst_stage,
        })
    }
}

impl Figures {
    /// `name = value` lines for sign-off
    pub fn lines(&self) -> Vec<String> {
        let mut lines = vec![format!("error_pct = {:.6}", self.error_pct), format!("stage_error_pct = {:.6}", self.stage_error_pct)];
        if let Some(margin) = self.shift_margin {
            lines.push(format!("shift_margin = {margin:.6}"));
        }
        for (path, input_rises, shift) in &self.shift_pct {
            lines.push(format!("shift_pct_{path}_{} = {shift:.6}", edge_name(*input_rises)));
        }
        lines
    }
}

/// reports/paths.md over the corners run
pub fn render_report(runs: &[CornerRun], commit: &str) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Paths\n")?;
    writeln!(
        text,
        "Generated by `pufade paths --report` at commit {commit}. Each path of `{CASE_FOLDER}` is timed by OpenSTA from the corner's library with its SPEF and SDC, and simulated whole in ngspice on the corner's cell netlists. Delays run from the input's 50% crossing to the output's, and slews from 20% to 80%. The error is abs(OpenSTA - ngspice) / ngspice, and the shift is the ngspice delay aged over fresh at the same temperature.\n"
    )?;
    writeln!(text, "| Corner | Path | Input edge | OpenSTA (ps) | ngspice (ps) | Error | Shift |")?;
    writeln!(text, "|---|---|---|---:|---:|---:|---:|")?;
    for run in runs {
        for case in &run.cases {
            for edge in &case.edges {
                let compared = edge.compared(&case.case.name);
                let shift = match &edge.fresh {
                    Some(fresh) => format!("{:+.2}%", shift_pct(fresh.delay_ns, edge.spice.delay_ns)?),
                    None => String::new(),
                };
                writeln!(
                    text,
                    "| {} | {} | {} | {:.2} | {:.2} | {:.2}% | {shift} |",
                    run.corner.name,
                    case.case.name,
                    edge_name(edge.spice.input_rises),
                    edge.sta.delay_ns * 1e3,
                    edge.spice.delay_ns * 1e3,
                    compared.error_pct()?
                )?;
            }
        }
    }

    writeln!(text, "\n## Figures\n")?;
    writeln!(text, "| Corner | error_pct | worst path | stage_error_pct | worst stage | shift_margin |")?;
    writeln!(text, "|---|---:|---|---:|---|---:|")?;
    for run in runs {
        let figures = run.figures()?;
        let margin = figures.shift_margin.map(|m| format!("{m:.3}")).unwrap_or_default();
        writeln!(
            text,
            "| {} | {:.2} | {} | {:.2} | {} | {margin} |",
            run.corner.name, figures.error_pct, figures.worst_path, figures.stage_error_pct, figures.worst_stage
        )?;
    }

    writeln!(text, "\n## Stages\n")?;
    writeln!(
        text,
        "OpenSTA's stage delay runs from the arrival at the cell's input pin to the arrival at its output pin. The group is the `when` of the timing group that OpenSTA used. OpenSTA keeps one slew a pin and edge, the greatest over every arc into the pin, disabled ones included, so the input slew of a stage after a multi-state or non-unate cell can exceed ngspice's.\n"
    )?;
    for run in runs {
        for case in &run.cases {
            for edge in &case.edges {
                writeln!(text, "### {} at {}, input {}\n", case.case.name, run.corner.name, edge_name(edge.spice.input_rises))?;
                writeln!(text, "| Stage | Cell | Arc | Group | Output | Delay OpenSTA (ps) | Delay ngspice (ps) | Error | Input slew OpenSTA (ps) | Input slew ngspice (ps) | Output slew OpenSTA (ps) | Output slew ngspice (ps) |")?;
                writeln!(text, "|---:|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|")?;
                for (index, ((stage, sta), spice)) in case.case.stages.iter().zip(&edge.sta.stages).zip(&edge.spice.stages).enumerate() {
                    writeln!(
                        text,
                        "| {} | {} | {} to {} | {} | {} | {:.2} | {:.2} | {:.2}% | {:.2} | {:.2} | {:.2} | {:.2} |",
                        index + 1,
                        stage.cell.trim_start_matches("sky130_fd_sc_hd__"),
                        stage.from,
                        stage.to,
                        sta.when.as_deref().unwrap_or("none"),
                        if spice.output_rises { "rise" } else { "fall" },
                        sta.delay_ns * 1e3,
                        spice.delay_ns * 1e3,
                        super::figures::error_pct(sta.delay_ns, spice.delay_ns)?,
                        sta.input_slew_ns * 1e3,
                        spice.input_slew_ns * 1e3,
                        sta.output_slew_ns * 1e3,
                        spice.output_slew_ns * 1e3
                    )?;
                }
                writeln!(text)?;
            }
        }
    }
    Ok(text)
}

/// Every path's delay in both views, for pufade worst
pub fn delays_csv(runs: &[CornerRun], generator: &str) -> String {
    let mut text = format!("# {generator}\ncorner,path,edge,opensta_ps,ngspice_ps\n");
    for run in runs {
        for case in &run.cases {
            for edge in &case.edges {
                text += &format!(
                    "{},{},{},{:.3},{:.3}\n",
                    run.corner.name,
                    case.case.name,
                    edge_name(edge.spice.input_rises),
                    edge.sta.delay_ns * 1e3,
                    edge.spice.delay_ns * 1e3
                );
            }
        }
    }
    text
}
