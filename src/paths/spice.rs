// Whole-path ngspice runs of the path cases, one deck a case and set of netlists

use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail, ensure};

use crate::characterize::measure::{
    MAX_STEP_S, POINT_BUDGET, RAMP_START_S, Thresholds, read_template, run_settled, settled_conditions, settled_rail,
    transient_settings,
};
use crate::kit::Corner;
use crate::liberty::kit::{Direction, kit_cell, kit_header};
use crate::ngspice::{Pool, Simulator};
use crate::paths::case::{OUTPUT, PathCase};
use crate::spice::{Netlist, Subckt, parse_file, render};

/// The deck template, from the repository root
pub const TEMPLATE: &str = "decks/path.sp";

const SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SpiceStage {
    pub delay_ns: f64,
    /// 20% to 80% time of the net into the stage
    pub input_slew_ns: f64,
    /// the same of the net it drives
    pub output_slew_ns: f64,
    pub output_rises: bool,
}

/// One input edge of one path
#[derive(Debug, Clone, PartialEq)]
pub struct SpicePath {
    pub input_rises: bool,
    pub stages: Vec<SpiceStage>,
    /// out's crossing less in's
    pub delay_ns: f64,
    /// where the run stopped
    pub settled_ns: f64,
}

/// Both edges of one case, rising input first
#[derive(Debug, Clone, PartialEq)]
pub struct CaseRuns {
    pub case: String,
    /// the corner, and the netlists where they are not the corner's own
    pub label: String,
    pub edges: Vec<SpicePath>,
}

impl CaseRuns {
    pub fn edge(&self, input_rises: bool) -> Result<&SpicePath> {
        self.edges
            .iter()
            .find(|path| path.input_rises == input_rises)
            .with_context(|| format!("{} at {} has no {} run", self.case, self.label, edge_name(input_rises)))
    }
}

fn edge_name(rising: bool) -> &'static str {
    if rising { "rising" } else { "falling" }
}

/// Cell netlists from one file or many, each cell defined once over all of them
#[derive(Debug, Clone)]
pub struct CellNetlists {
    netlists: Vec<Netlist>,
}

impl CellNetlists {
    pub fn read(files: &[PathBuf]) -> Result<CellNetlists> {
        ensure!(!files.is_empty(), "no netlist file was given");
        let mut expanded = Vec::new();
        for file in files {
            expanded.extend(included(file)?);
        }
        let netlists = expanded.iter().map(parse_file).collect::<Result<Vec<Netlist>>>()?;
        for (index, netlist) in netlists.iter().enumerate() {
            for subckt in &netlist.subckts {
                if let Some(other) = netlists[..index].iter().find(|other| other.subckt(&subckt.name).is_ok()) {
                    bail!("{} is defined in both {} and {}", subckt.name, other.path.display(), netlist.path.display());
                }
            }
        }
        Ok(CellNetlists { netlists })
    }

    /// FOLDER/CORNER/CELL.sp of each cell
    pub fn for_corner(folder: &Path, corner: &str, cells: &[String]) -> Result<CellNetlists> {
        CellNetlists::read(&corner_files(folder, corner, cells))
    }

    /// $SIGNOFF_NETLIST under sign-off, else the corner's own files. Sign-off
    /// gives only the corner's netlist, so the fresh cells run at an aged
    /// corner must come from `for_corner`.
    pub fn signoff_or(folder: &Path, corner: &str, cells: &[String]) -> Result<CellNetlists> {
        match std::env::var_os("SIGNOFF_NETLIST") {
            Some(path) if !path.is_empty() => CellNetlists::read(&[PathBuf::from(path)]),
            _ => CellNetlists::for_corner(folder, corner, cells),
        }
    }

    pub fn subckt(&self, cell: &str) -> Result<&Subckt> {
        self.netlists.iter().flat_map(|netlist| &netlist.subckts).find(|subckt| subckt.name.eq_ignore_ascii_case(cell)).with_context(|| {
            let files: Vec<String> = self.files().iter().map(|path| path.display().to_string()).collect();
            format!("no netlist holds {cell} (read {})", files.join(", "))
        })
    }

    pub fn files(&self) -> Vec<&Path> {
        self.netlists.iter().map(|netlist| netlist.path.as_path()).collect()
    }
}

/// A file of `.include` lines alone, as sign-off writes $SIGNOFF_NETLIST for
/// per-cell netlists, stands for the files it includes; any other file for itself.
fn included(file: &Path) -> Result<Vec<PathBuf>> {
    let text = std::fs::read_to_string(file).with_context(|| format!("cannot read {}", file.display()))?;
    let lines: Vec<(usize, &str)> =
        text.lines().enumerate().map(|(index, line)| (index + 1, line.trim())).filter(|(_, line)| !line.is_empty() && !line.starts_with('*')).collect();
    let is_include = |line: &str| line.split_whitespace().next().is_some_and(|word| word.eq_ignore_ascii_case(".include") || word.eq_ignore_ascii_case(".inc"));
    if !lines.iter().any(|(_, line)| is_include(line)) {
        return Ok(vec![file.to_path_buf()]);
    }
    let mut files = Vec::new();
    for (number, line) in lines {
        ensure!(is_include(line), "{}:{number}: `{line}` stands beside .include lines", file.display());
        let target = line.split_once(char::is_whitespace).map(|(_, rest)| rest.trim().trim_matches('"')).unwrap_or_default();
        ensure!(!target.is_empty(), "{}:{number}: .include names no file", file.display());
        files.push(PathBuf::from(target));
    }
    Ok(files)
}

pub fn corner_files(folder: &Path, corner: &str, cells: &[String]) -> Vec<PathBuf> {
    cells.iter().map(|cell| folder.join(corner).join(format!("{cell}.sp"))).collect()
}

/// Every cell the cases use, in the order of first use
pub fn cells(cases: &[PathCase]) -> Vec<String> {
    let mut found: Vec<String> = Vec::new();
    for stage in cases.iter().flat_map(|case| &case.stages) {
        if !found.contains(&stage.cell) {
            found.push(stage.cell.clone());
        }
    }
    found
}

/// What the runs of one corner share: its models, the cells' netlists and the deck
#[derive(Debug, Clone)]
pub struct PathSetup {
    pub corner: Corner,
    pub label: String,
    pub header: Vec<String>,
    pub template: String,
    pub netlists: CellNetlists,
    pub thresholds: Thresholds,
    pub max_step_s: f64,
    pub point_budget: usize,
}

impl PathSetup {
    pub fn new(corner: &Corner, header: Vec<String>, template: &Path, netlists: CellNetlists) -> Result<PathSetup> {
        let thresholds = Thresholds::from_header(&kit_header()?)?;

        // A net is one stage's output and the next one's input, so its one
        // crossing serves both only where the two thresholds agree.
        for (edge, input, output) in [("rise", thresholds.input_rise, thresholds.output_rise), ("fall", thresholds.input_fall, thresholds.output_fall)] {
            ensure!(
                input == output,
                "header input_threshold_pct_{edge} ({}) differs from output_threshold_pct_{edge} ({}); a path's stage delays would not add up to its delay",
                input * 100.0,
                output * 100.0
            );
        }

        Ok(PathSetup {
            corner: corner.clone(),
            label: corner.name.clone(),
            header,
            template: read_template(template)?,
            netlists,
            thresholds,
            max_step_s: MAX_STEP_S,
            point_budget: POINT_BUDGET,
        })
    }

    /// The same models over other netlists, such as the fresh cells at an
    /// aged corner; `source` names them in the label
    pub fn with_netlists(&self, source: &str, netlists: CellNetlists) -> PathSetup {
        PathSetup { label: format!("{} on {source} netlists", self.corner.name), netlists, ..self.clone() }
    }

    fn level(&self, high: bool) -> f64 {
        if high { self.corner.vdd } else { 0.0 }
    }

    fn key(&self, case: &PathCase) -> String {
        let files: Vec<String> = self.netlists.files().iter().map(|path| path.display().to_string()).collect();
        format!("path {} at {} from {}", case.name, self.label, files.join(" "))
    }

    pub fn deck(&self, case: &PathCase) -> Result<Vec<String>> {
        let mut cells: Vec<&Subckt> = Vec::new();
        let mut stages = Vec::new();
        for (index, stage) in case.stages.iter().enumerate() {
            let subckt = self.netlists.subckt(&stage.cell).with_context(|| format!("{} stage {}", case.name, index + 1))?;
            if !cells.iter().any(|cell| cell.name == subckt.name) {
                cells.push(subckt);
            }
            let nets = stage_nets(case, index, subckt)?;
            stages.push(format!("{} {} {}", case.instance(index), nets.join(" "), subckt.name));
        }

        let mut wires: Vec<String> = case.nets().iter().skip(1).map(|net| format!("Cwire_{0} {0} 0 {1}p", net.name, net.wire_pf)).collect();
        if case.output_load_pf > 0.0 {
            wires.push(format!("Cload_{OUTPUT} {OUTPUT} 0 {}p", case.output_load_pf));
        }

        let netlists: Vec<String> = cells.iter().map(|cell| cell.to_spice().trim_end().to_string()).collect();
        let mut vars = vec![
            ("path", case.name.clone()),
            ("corner", self.label.clone()),
            ("header", self.header.join("\n")),
            ("netlists", netlists.join("\n")),
            ("vdd", format!("{}", self.corner.vdd)),
            ("stages", stages.join("\n")),
            ("wires", wires.join("\n")),
        ];
        vars.extend(transient_settings());
        let text = render(&self.template, &vars)?;
        Ok(text.lines().map(str::to_string).collect())
    }

    /// Current drawn from VPWR at the operating point with the input held
    /// high or low, at the transient's own gmin
    pub fn settled_draw(&self, sim: &mut Simulator, input_high: bool) -> Result<f64> {
        let level = self.level(input_high);
        sim.command(&format!("alter @vin[pwl] = [ 0 {level} 1e-9 {level} ]"))?;
        sim.run("op", 1000)?;
        Ok(-sim.scalar("i(vpwr)")?)
    }

    /// One input edge in a loaded deck, run until every net sits at its rail
    /// and the supply draw at the final state's operating point
    pub fn edge(&self, sim: &mut Simulator, case: &PathCase, input_rises: bool) -> Result<SpicePath> {
        let vdd = self.corner.vdd;
        let run = format!("{} at {} with the input {}", case.name, self.label, edge_name(input_rises));
        let final_draw_a = self.settled_draw(sim, input_rises).with_context(|| format!("{run}: operating point"))?;

        let (from, to) = (self.level(!input_rises), self.level(input_rises));
        let ramp_end = RAMP_START_S + self.thresholds.ramp_s(input_rises, case.input_slew_ns * 1e-9);
        sim.command(&format!("alter @vin[pwl] = [ 0 {from} {RAMP_START_S:e} {from} {ramp_end:e} {to} ]"))?;

        // settled conditions
        let rails: Vec<String> = case
            .output_edges(input_rises)
            .into_iter()
            .enumerate()
            .map(|(index, rises)| settled_rail(&case.net_name(index), rises, 1.0, vdd))
            .collect();
        let conditions = settled_conditions(ramp_end, &rails, "draw", final_draw_a);
        run_settled(sim, ramp_end, self.max_step_s, self.point_budget, &conditions, &run)?;

        let time = sim.vector("time")?;
        let waves = case.nets().iter().map(|net| sim.vector(&format!("v({})", net.name))).collect::<Result<Vec<_>>>();
        sim.command("destroy all")?;
        let waves = waves.with_context(|| run.clone())?;

        measure(case, &self.thresholds, vdd, input_rises, &time, &waves).with_context(|| run.clone())
    }

    /// Both edges of one case in one loaded deck
    pub fn run_case(&self, sim: &mut Simulator, case: &PathCase) -> Result<CaseRuns> {
        sim.load_once(&self.key(case), &self.deck(case)?).with_context(|| format!("{} at {}", case.name, self.label))?;
        let mut edges = Vec::new();
        for input_rises in [true, false] {
            edges.push(self.edge(sim, case, input_rises)?);
        }
        Ok(CaseRuns { case: case.name.clone(), label: self.label.clone(), edges })
    }
}

// Ports by name: supplies to their rails, the path pins to their nets and side
// inputs to VPWR or VGND. An output off the path is left open.
fn stage_nets(case: &PathCase, index: usize, subckt: &Subckt) -> Result<Vec<String>> {
    let stage = &case.stages[index];
    let named = |pin: &str| subckt.ports.iter().any(|port| port.eq_ignore_ascii_case(pin));
    for pin in [&stage.from, &stage.to].into_iter().chain(stage.side.keys()) {
        ensure!(named(pin), "{} stage {}: the netlist of {} has no port {pin}", case.name, index + 1, subckt.name);
    }
    let outputs = kit_cell(&stage.cell)?.pin_names(Direction::Output);

    let mut nets = Vec::new();
    for port in &subckt.ports {
        let is = |pin: &str| port.eq_ignore_ascii_case(pin);
        let net = if SUPPLIES.iter().any(|supply| is(supply)) {
            port.to_ascii_lowercase()
        } else if is(&stage.from) {
            case.input_net(index)
        } else if is(&stage.to) {
            case.net_name(index)
        } else if let Some((_, high)) = stage.side.iter().find(|(pin, _)| is(pin)) {
            if *high { "vpwr".to_string() } else { "vgnd".to_string() }
        } else if outputs.iter().any(|pin| is(pin)) {
            format!("{}_{}", case.instance(index), port.to_ascii_lowercase())
        } else {
            bail!("{} stage {}: port {port} of {} is neither a supply nor a pin of the cell", case.name, index + 1, subckt.name);
        };
        nets.push(net);
    }
    Ok(nets)
}

/// Crossings of every net on one edge: stage delays between a stage's input
/// and output, and slews between the header's slew thresholds
pub fn measure(case: &PathCase, thresholds: &Thresholds, vdd: f64, input_rises: bool, time: &[f64], waves: &[Vec<f64>]) -> Result<SpicePath> {
    let nets = case.nets();
    ensure!(waves.len() == nets.len(), "{} waveforms for {} nets", waves.len(), nets.len());
    let directions: Vec<bool> = std::iter::once(input_rises).chain(case.output_edges(input_rises)).collect();

    let mut crossings = Vec::new();
    let mut slews = Vec::new();
    for ((net, wave), rises) in nets.iter().zip(waves).zip(&directions) {
        let middle = if *rises { thresholds.output_rise } else { thresholds.output_fall };
        crossings.push(single_crossing(&net.name, time, wave, middle * vdd, *rises)?);
        let (lower, upper) = thresholds.slew(*rises);
        let (first, second) = if *rises { (lower, upper) } else { (upper, lower) };
        let start = single_crossing(&net.name, time, wave, first * vdd, *rises)?;
        let end = single_crossing(&net.name, time, wave, second * vdd, *rises)?;
        slews.push(end - start);
    }

    let stages = (0..case.stages.len())
        .map(|index| SpiceStage {
            delay_ns: (crossings[index + 1] - crossings[index]) * 1e9,
            input_slew_ns: slews[index] * 1e9,
            output_slew_ns: slews[index + 1] * 1e9,
            output_rises: directions[index + 1],
        })
        .collect();
    Ok(SpicePath {
        input_rises,
        stages,
        delay_ns: (crossings[crossings.len() - 1] - crossings[0]) * 1e9,
        settled_ns: time[time.len() - 1] * 1e9,
    })
}

/// The one time the net passes `level` in the given direction. Unlike the
/// characteriser's `crossing`, a second pass (a glitch) fails rather than
/// being ignored.
pub fn single_crossing(net: &str, time: &[f64], v: &[f64], level: f64, rising: bool) -> Result<f64> {
    ensure!(time.len() == v.len() && time.len() >= 2, "net {net}: waveform of {} times and {} values", time.len(), v.len());
    let mut found = Vec::new();
    for i in 1..time.len() {
        let (a, b) = (v[i - 1], v[i]);
        let passes = if rising { a < level && b >= level } else { a > level && b <= level };
        if passes {
            found.push(time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1]));
        }
    }
    let verb = if rising { "rises" } else { "falls" };
    match found.as_slice() {
        [] => bail!("net {net} never {verb} through {level:.3} V"),
        [only] => Ok(*only),
        many => {
            let times: Vec<String> = many.iter().map(|t| format!("{:.4}", t * 1e9)).collect();
            bail!("net {net} {verb} through {level:.3} V {} times (at {} ns), so it glitches", many.len(), times.join(", "))
        }
    }
}

/// Every case at one setup's corner, one job a case; fails listing every case that failed
pub fn run_cases(pool: &Pool, cases: &[PathCase], setup: &PathSetup) -> Result<Vec<CaseRuns>> {
    let results = pool.run(cases, |sim, case| setup.run_case(sim, case));
    let mut runs = Vec::new();
    let mut failed = Vec::new();
    for result in results {
        match result {
            Ok(case) => runs.push(case),
            Err(error) => failed.push(format!("{error:#}")),
        }
    }
    if !failed.is_empty() {
        bail!("{} of {} path cases failed at {}:\n{}", failed.len(), cases.len(), setup.label, failed.join("\n"));
    }
    Ok(runs)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn one_crossing_interpolated_between_unequal_steps() {
        // rising through 0.9 V between 1.0 ns (0.5 V) and 1.5 ns (1.3 V):
        // 1.0 + (0.9 - 0.5) / (1.3 - 0.5) * 0.5 = 1.25 ns
        let time = [0.0, 1.0, 1.5, 3.5];
        let v = [0.1, 0.5, 1.3, 1.8];
        assert!((single_crossing("n1", &time, &v, 0.9, true).unwrap() - 1.25).abs() < 1e-12);

        // falling through 0.36 V between 2.0 ns (1.2 V) and 2.2 ns (0.3 V):
        // 2.0 + (0.36 - 1.2) / (0.3 - 1.2) * 0.2 = 2.186667 ns
        let time = [0.0, 2.0, 2.2, 2.9];
        let v = [1.8, 1.2, 0.3, 0.0];
        assert!((single_crossing("n2", &time, &v, 0.36, false).unwrap() - (2.0 + 0.84 / 0.9 * 0.2)).abs() < 1e-12);
    }

    #[test]
    fn a_net_that_never_crosses_fails_naming_it() {
        let time = [0.0, 1.0, 2.0];
        let error = single_crossing("n4", &time, &[0.0, 0.7, 0.85], 0.9, true).unwrap_err().to_string();
        assert!(error.contains("net n4 never rises"), "{error}");

        // the wrong direction does not count
        let error = single_crossing("out", &time, &[0.0, 1.0, 1.8], 0.9, false).unwrap_err().to_string();
        assert!(error.contains("net out never falls"), "{error}");
    }

    #[test]
    fn a_glitch_fails_naming_the_net() {
        // up through 0.9 V, back down to 0.4 V, and up again
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        let v = [0.0, 1.2, 0.4, 1.6, 1.8];
        let error = single_crossing("n7", &time, &v, 0.9, true).unwrap_err().to_string();
        assert!(error.contains("net n7") && error.contains("2 times"), "{error}");

        // the characteriser's crossing takes the first pass of the same waveform
        let first = crate::characterize::measure::crossing(&time, &v, 0.9, true).unwrap();
        assert!((first - 0.75).abs() < 1e-12);
    }

    fn case(name: &str) -> PathCase {
        PathCase::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/paths").join(format!("{name}.toml"))).unwrap()
    }

    #[test]
    fn stage_and_path_delays_from_made_up_waveforms() {
        // in rises and three inverters alternate, each net a straight 0.2 ns
        // ramp starting 0.1 ns after the one before
        let mut short = case("chain11");
        short.stages.truncate(3);
        let thresholds = Thresholds::from_header(&kit_header().unwrap()).unwrap();
        let time: Vec<f64> = (0..=100).map(|step| step as f64 * 0.01e-9).collect();
        let ramp = |start: f64, rises: bool| -> Vec<f64> {
            time.iter()
                .map(|t| {
                    let share = ((t - start) / 0.2e-9).clamp(0.0, 1.0);
                    1.8 * if rises { share } else { 1.0 - share }
                })
                .collect()
        };
        let waves = vec![ramp(0.1e-9, true), ramp(0.2e-9, false), ramp(0.3e-9, true), ramp(0.4e-9, false)];
        let path = measure(&short, &thresholds, 1.8, true, &time, &waves).unwrap();
        for stage in &path.stages {
            assert!((stage.delay_ns - 0.1).abs() < 1e-9);
            assert!((stage.output_slew_ns - 0.12).abs() < 1e-9);
        }
        assert_eq!(path.stages.iter().map(|stage| stage.output_rises).collect::<Vec<_>>(), [false, true, false]);
        assert!((path.delay_ns - 0.3).abs() < 1e-9);
    }

    #[test]
    fn a_file_of_includes_stands_for_the_files_it_names() {
        let folder = std::env::temp_dir().join(format!("pufade-includes-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let cell = folder.join("cell.sp");
        std::fs::write(&cell, ".subckt c A Y\n.ends\n").unwrap();
        let list = folder.join("cells.spice");
        std::fs::write(&list, format!("* cells\n.include \"{}\"\n", cell.display())).unwrap();
        assert_eq!(included(&list).unwrap(), [cell.clone()]);
        assert_eq!(included(&cell).unwrap(), [cell.clone()]);
        CellNetlists::read(&[list.clone()]).unwrap().subckt("c").unwrap();

        std::fs::write(&list, format!(".include \"{}\"\n.subckt d A\n.ends\n", cell.display())).unwrap();
        assert!(included(&list).unwrap_err().to_string().contains("stands beside .include lines"));
        std::fs::write(&list, ".include\n").unwrap();
        assert!(included(&list).is_err());
        assert!(included(&folder.join("missing.spice")).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
