// One libngspice simulator, loaded from a private copy of the library

use std::ffi::{CStr, CString};
use std::fs;
use std::os::raw::{c_char, c_int, c_void};
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicBool, AtomicU64, AtomicUsize, Ordering};
use std::sync::{Condvar, Mutex};
use std::time::{SystemTime, UNIX_EPOCH};

use anyhow::{Context, Result, anyhow, bail};
use libloading::Library;

use super::ffi::*;

// Sent before anything is loaded. ngspice runs two threads by default whatever
// OMP_NUM_THREADS says, and two such instances on two cores ran a 3 s job in minutes.
pub const INIT_COMMANDS: [&str; 5] = [
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set noaskquit",
    "set nomoremode",
];

// callback state, shared with ngspice's threads
struct Shared {
    output: Mutex<Vec<String>>,
    dead: AtomicBool,
    exit_status: AtomicUsize,
    finished_runs: Mutex<u64>,
    finished: Condvar,
    points: AtomicUsize,
    budget: AtomicUsize,
    over_budget: AtomicBool,
}

struct Api {
    command: NgSpiceCommand,
    circ: NgSpiceCirc,
    vec_info: NgGetVecInfo,
    cur_plot: NgSpiceCurPlot,
    all_vecs: NgSpiceAllVecs,
}

pub struct Simulator {
    dir: PathBuf,
    library_path: PathBuf,
    library: Option<Library>,
    api: Api,
    shared: Box<Shared>,
    deck: Vec<String>,
    // the deck loaded, so that a worker can keep it between jobs
    loaded: Option<String>,
    loads: usize,
    // a failed command voids every run until the next load
    failed: Option<String>,
}

/// How a run with stop conditions ended
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RunEnd {
    /// every condition held at one accepted point
    Stopped,
    /// the analysis reached its stop time first
    Finished,
}

// $NGSPICE_LIBRARY, the linker cache, or the lib folder beside ngspice on PATH
pub fn installed_library() -> Result<PathBuf> {
    if let Ok(path) = std::env::var("NGSPICE_LIBRARY") {
        let path = PathBuf::from(path);
        if path.is_file() {
            return Ok(path);
        }
        bail!("NGSPICE_LIBRARY names {}, which is not a file", path.display());
    }

    if let Ok(out) = Command::new("ldconfig").arg("-p").output() {
        let text = String::from_utf8_lossy(&out.stdout);
        for line in text.lines() {
            if line.trim_start().starts_with("libngspice.so ")
                && let Some(path) = line.split("=>").nth(1)
            {
                let path = PathBuf::from(path.trim());
                if path.is_file() {
                    return Ok(path);
                }
            }
        }
    }

    if let Some(paths) = std::env::var_os("PATH") {
        for folder in std::env::split_paths(&paths) {
            if folder.join("ngspice").is_file()
                && let Some(prefix) = folder.parent()
            {
                let path = prefix.join("lib").join("libngspice.so");
                if path.is_file() {
                    return Ok(path);
                }
            }
        }
    }
    bail!("libngspice.so not found: install ngspice with its shared library or set NGSPICE_LIBRARY")
}

unsafe extern "C" fn on_char(text: *mut c_char, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &*(user as *const Shared) };
    if !text.is_null() {
        let line = unsafe { CStr::from_ptr(text) }.to_string_lossy().into_owned();
        if let Ok(mut output) = shared.output.lock() {
            output.push(line);
        }
    }
    0
}

unsafe extern "C" fn on_stat(_text: *mut c_char, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

unsafe extern "C" fn on_exit(
    status: c_int,
    _unload: bool,
    _quit: bool,
    _id: c_int,
    user: *mut c_void,
) -> c_int {
    let shared = unsafe { &*(user as *const Shared) };
    shared.exit_status.store(status as usize, Ordering::SeqCst);
    shared.dead.store(true, Ordering::SeqCst);

    // wake a waiting run, which would otherwise wait for a thread that is gone
    if let Ok(mut runs) = shared.finished_runs.lock() {
        *runs += 1;
    }
    shared.finished.notify_all();
    0
}

unsafe extern "C" fn on_data(
    _values: *mut VecValuesAll,
    _count: c_int,
    _id: c_int,
    user: *mut c_void,
) -> c_int {
    let shared = unsafe { &*(user as *const Shared) };
    let points = shared.points.fetch_add(1, Ordering::SeqCst) + 1;
    if points > shared.budget.load(Ordering::SeqCst) && !shared.over_budget.swap(true, Ordering::SeqCst) {
        shared.finished.notify_all();
    }
    0
}

unsafe extern "C" fn on_init_data(_info: *mut c_void, _id: c_int, _user: *mut c_void) -> c_int {
    0
}

// ngspice passes true when its background thread has stopped
unsafe extern "C" fn on_thread(stopped: bool, _id: c_int, user: *mut c_void) -> c_int {
    let shared = unsafe { &*(user as *const Shared) };
    if stopped {
        if let Ok(mut runs) = shared.finished_runs.lock() {
            *runs += 1;
        }
        shared.finished.notify_all();
    }
    0
}

static COPIES: AtomicU64 = AtomicU64::new(0);

// points past a `stop after` budget before this thread halts the run itself
const HALT_MARGIN: usize = 100;

impl Simulator {
    // libngspice keeps global state, so every simulator runs its own copy of the library
    pub fn open(dir: &Path) -> Result<Simulator> {
        fs::create_dir_all(dir).with_context(|| format!("cannot create {}", dir.display()))?;
        let source = installed_library()?;

        // a fresh name for each copy, because dlopen returns the old handle for a path it has open
        let stamp = SystemTime::now().duration_since(UNIX_EPOCH).map(|d| d.as_nanos()).unwrap_or(0);
        let serial = COPIES.fetch_add(1, Ordering::SeqCst);
        let library_path = dir.join(format!("libngspice-{}-{serial}-{stamp}.so", std::process::id()));
        fs::copy(&source, &library_path)
            .with_context(|| format!("cannot copy {} to {}", source.display(), library_path.display()))?;

        let library = unsafe { Library::new(&library_path) }
            .with_context(|| format!("cannot open {}", library_path.display()))?;
        let api = unsafe {
            Api {
                command: *library.get::<NgSpiceCommand>(b"ngSpice_Command\0")?,
                circ: *library.get::<NgSpiceCirc>(b"ngSpice_Circ\0")?,
                vec_info: *library.get::<NgGetVecInfo>(b"ngGet_Vec_Info\0")?,
                cur_plot: *library.get::<NgSpiceCurPlot>(b"ngSpice_CurPlot\0")?,
                all_vecs: *library.get::<NgSpiceAllVecs>(b"ngSpice_AllVecs\0")?,
            }
        };
        let init = unsafe { *library.get::<NgSpiceInit>(b"ngSpice_Init\0")? };

        let shared = Box::new(Shared {
            output: Mutex::new(Vec::new()),
            dead: AtomicBool::new(false),
            exit_status: AtomicUsize::new(0),
            finished_runs: Mutex::new(0),
            finished: Condvar::new(),
            points: AtomicUsize::new(0),
            budget: AtomicUsize::new(usize::MAX),
            over_budget: AtomicBool::new(false),
        });
        let user = &*shared as *const Shared as *mut c_void;
        let status = unsafe {
            init(
                Some(on_char),
                Some(on_stat),
                Some(on_exit),
                Some(on_data),
                Some(on_init_data),
                Some(on_thread),
                user,
            )
        };

        let mut simulator = Simulator {
            dir: dir.to_path_buf(),
            library_path,
            library: Some(library),
            api,
            shared,
            deck: Vec::new(),
            loaded: None,
            loads: 0,
            failed: None,
        };
        if status != 0 {
            bail!("ngSpice_Init returned {status} for {}", simulator.library_path.display());
        }
        for command in INIT_COMMANDS {
            simulator.command(command)?;
        }
        Ok(simulator)
    }

    pub fn dir(&self) -> &Path {
        &self.dir
    }

    pub fn is_dead(&self) -> bool {
        self.shared.dead.load(Ordering::SeqCst)
    }

    fn ensure_alive(&self) -> Result<()> {
        if self.is_dead() {
            bail!(
                "ngspice in {} exited (status {}); the worker must load a fresh copy",
                self.dir.display(),
                self.shared.exit_status.load(Ordering::SeqCst)
            );
        }
        Ok(())
    }

    pub fn take_output(&self) -> Vec<String> {
        self.shared.output.lock().map(|mut o| std::mem::take(&mut *o)).unwrap_or_default()
    }

    // ngspice returns 0 from an alter of a device that does not exist, so the
    // command fails on any error line it prints
    pub fn command(&mut self, command: &str) -> Result<()> {
        let before = self.output_len();
        let status = self.send(command)?;

        let printed: Vec<String> = self.shared.output.lock().map(|o| o.get(before..).unwrap_or_default().to_vec()).unwrap_or_default();
        if let Some(line) = printed.iter().find(|l| is_error_line(l)) {
            let what = format!("'{command}' ({})", strip_stream(line).trim());
            self.failed = Some(what.clone());
            return Err(self.fail(&what, &printed, status));
        }
        Ok(())
    }

    // the command alone, with no look at what it printed
    fn send(&mut self, command: &str) -> Result<c_int> {
        self.ensure_alive()?;
        let text = CString::new(command).context("command holds a NUL byte")?;
        let status = unsafe { (self.api.command)(text.as_ptr() as *mut c_char) };
        if status != 0 {
            self.mark_dead(status);
        }
        self.ensure_alive()?;
        Ok(status)
    }

    fn output_len(&self) -> usize {
        self.shared.output.lock().map(|o| o.len()).unwrap_or(0)
    }

    // A status of 1 means ngspice took its exit path ("cannot recover and awaits
    // to be reset or detached"), which does not always reach ControlledExit.
    fn mark_dead(&self, status: c_int) {
        self.shared.exit_status.store(status as usize, Ordering::SeqCst);
        self.shared.dead.store(true, Ordering::SeqCst);
    }

    pub fn variable(&mut self, name: &str) -> Result<String> {
        self.take_output();
        self.command(&format!("echo ${name}"))?;
        let output = self.take_output();
        output
            .iter()
            .map(|line| strip_stream(line).trim().to_string())
            .find(|line| !line.is_empty())
            .ok_or_else(|| anyhow!("ngspice printed nothing for ${name}"))
    }

    /// Loads `deck` unless the deck named `key` is loaded and nothing has failed on it
    pub fn load_once(&mut self, key: &str, deck: &[String]) -> Result<()> {
        if self.failed.is_none() && self.loaded.as_deref() == Some(key) {
            return Ok(());
        }
        self.load(deck)?;
        self.loaded = Some(key.to_string());
        Ok(())
    }

    /// The next load_once loads its deck whatever its key
    pub fn forget_deck(&mut self) {
        self.loaded = None;
    }

    /// Decks loaded since the simulator was opened
    pub fn loads(&self) -> usize {
        self.loads
    }

    pub fn load(&mut self, deck: &[String]) -> Result<()> {
        self.ensure_alive()?;

        // ngspice keeps every circuit it has loaded, models included, so
        // the one before goes first
        if self.loads > 0 {
            self.command("remcirc")?;
        }
        self.loads += 1;
        self.deck = deck.to_vec();
        self.loaded = None;
        self.failed = None;
        fs::write(self.dir.join("deck.sp"), deck.join("\n") + "\n")
            .with_context(|| format!("cannot write the deck in {}", self.dir.display()))?;
        self.command("destroy all")?;
        self.take_output();

        let lines: Vec<CString> = deck
            .iter()
            .map(|line| CString::new(line.as_str()))
            .collect::<Result<_, _>>()
            .context("deck holds a NUL byte")?;
        let mut pointers: Vec<*mut c_char> = lines.iter().map(|l| l.as_ptr() as *mut c_char).collect();
        pointers.push(std::ptr::null_mut());
        let status = unsafe { (self.api.circ)(pointers.as_mut_ptr()) };

        let output = self.take_output();
        if status != 0 {
            self.mark_dead(status);
        }
        if self.is_dead() {
            return Err(self.fail("loading the deck: ngspice exited", &output, status));
        }
        if let Some(line) = output.iter().find(|l| is_error_line(l)) {
            let what = format!("loading the deck ({})", strip_stream(line).trim());
            self.failed = Some(what.clone());
            return Err(self.fail(&what, &output, status));
        }
        Ok(())
    }

    // one analysis in ngspice's background thread, limited by accepted points
    pub fn run(&mut self, analysis: &str, point_budget: usize) -> Result<()> {
        self.clear_for(analysis)?;
        self.take_output();
        let output = self.background(analysis, point_budget)?;
        if let Some(line) = output.iter().find(|l| is_error_line(l)) {
            let line = strip_stream(line).trim().to_string();
            return Err(self.fail(&format!("'{analysis}': {line}"), &output, 0));
        }
        Ok(())
    }

    // One analysis that ngspice pauses in its own thread as soon as every
    // condition holds, given as `stop when` clauses. The point budget is a
    // `stop after` breakpoint too, because a halt from the data callback blocks
    // and one from this thread costs about 18 ms a run.
    pub fn run_until(&mut self, analysis: &str, conditions: &str, point_budget: usize) -> Result<RunEnd> {
        self.clear_for(analysis)?;
        self.command(&format!("stop after {point_budget}"))?;
        self.command(&format!("stop when {conditions}"))?;
        self.take_output();

        // the halt from this thread stays as a second limit
        let output = self.background(analysis, point_budget + HALT_MARGIN)?;
        let met: Vec<&String> = output.iter().filter(|line| line.contains("condition met: stop")).collect();
        if met.iter().any(|line| line.contains("stop  after") || line.contains("stop after")) {
            return Err(self.fail(
                &format!("'{analysis}' reached its budget of {point_budget} accepted points before '{conditions}' held"),
                &output,
                0,
            ));
        }

        // ngspice reports its own pause as an interrupted simulation
        let paused = |line: &str| met.len() == 1 && (line.contains("simulation interrupted") || line.contains("pause requested"));
        if let Some(line) = output.iter().find(|l| is_error_line(l) && !paused(l)) {
            let line = strip_stream(line).trim().to_string();
            return Err(self.fail(&format!("'{analysis}': {line}"), &output, 0));
        }
        Ok(if met.is_empty() { RunEnd::Finished } else { RunEnd::Stopped })
    }

    // plots and breakpoints of the run before go, and a voided circuit refuses
    fn clear_for(&mut self, analysis: &str) -> Result<()> {
        self.ensure_alive()?;
        if let Some(command) = &self.failed {
            bail!("'{analysis}' not run, because {command} failed on this circuit; load the deck again");
        }
        self.command("destroy all")?;
        self.command("delete all")?;
        Ok(())
    }

    // a background analysis, halted from this thread past `halt_after` points
    fn background(&mut self, analysis: &str, halt_after: usize) -> Result<Vec<String>> {
        self.shared.points.store(0, Ordering::SeqCst);
        self.shared.budget.store(halt_after, Ordering::SeqCst);
        self.shared.over_budget.store(false, Ordering::SeqCst);

        // A short run can end, and print how it ended, before bg_ returns, so
        // the caller judges every line of the run at its end rather than
        // failing the command on them.
        let before = *self.shared.finished_runs.lock().map_err(|_| anyhow!("poisoned lock"))?;
        self.send(&format!("bg_{analysis}"))?;

        let mut halted = false;
        {
            let mut runs = self.shared.finished_runs.lock().map_err(|_| anyhow!("poisoned lock"))?;
            while *runs == before {
                if self.shared.over_budget.load(Ordering::SeqCst) && !halted {
                    drop(runs);
                    let text = CString::new("bg_halt").unwrap();
                    unsafe { (self.api.command)(text.as_ptr() as *mut c_char) };
                    halted = true;
                    runs = self.shared.finished_runs.lock().map_err(|_| anyhow!("poisoned lock"))?;
                    continue;
                }
                runs = self.shared.finished.wait(runs).map_err(|_| anyhow!("poisoned lock"))?;
            }
        }

        let output = self.take_output();
        if self.is_dead() {
            return Err(self.fail(&format!("'{analysis}': ngspice exited"), &output, 0));
        }
        if halted || self.shared.over_budget.load(Ordering::SeqCst) {
            return Err(self.fail(
                &format!("'{analysis}' passed its budget of {halt_after} accepted points and was halted"),
                &output,
                0,
            ));
        }
        Ok(output)
    }

    /// ngspice's analysis time summed since the deck was loaded. `rusage
    /// totanalysis` prints nothing in ngspice-45, so we ask `rusage time`.
    pub fn analysis_total(&mut self) -> Result<f64> {
        self.take_output();
        self.command("rusage time")?;
        let output = self.take_output();
        total_analysis_time(output.iter().map(String::as_str))
    }

    pub fn analysis_seconds(&mut self) -> Result<f64> {
        let seconds = self.analysis_total()?;
        if seconds <= 0.0 {
            bail!("ngspice gave an analysis time of {seconds} s");
        }
        Ok(seconds)
    }

    // meas tran NAME ... on the current plot
    pub fn measure(&mut self, statement: &str) -> Result<f64> {
        let name = statement
            .split_whitespace()
            .nth(2)
            .with_context(|| format!("'{statement}' is not 'meas ANALYSIS NAME ...'"))?
            .to_ascii_lowercase();
        self.take_output();
        self.command(statement)?;
        measured_value(&self.take_output(), &name)
    }

    pub fn points(&self) -> usize {
        self.shared.points.load(Ordering::SeqCst)
    }

    pub fn vector(&mut self, name: &str) -> Result<Vec<f64>> {
        self.ensure_alive()?;
        let text = CString::new(name).context("vector name holds a NUL byte")?;
        let info = unsafe { (self.api.vec_info)(text.as_ptr() as *mut c_char) };
        if info.is_null() {
            bail!("ngspice has no vector '{name}' in plot {}", self.current_plot().unwrap_or_default());
        }
        let info = unsafe { &*info };
        let length = usize::try_from(info.v_length).unwrap_or(0);
        if info.v_realdata.is_null() || length == 0 {
            bail!("vector '{name}' is empty or complex");
        }
        let data = unsafe { std::slice::from_raw_parts(info.v_realdata, length) }.to_vec();
        if let Some(bad) = data.iter().position(|v| !v.is_finite()) {
            bail!("vector '{name}' holds a non-finite value at index {bad}");
        }
        Ok(data)
    }

    pub fn scalar(&mut self, name: &str) -> Result<f64> {
        let data = self.vector(name)?;
        match data.as_slice() {
            [value] => Ok(*value),
            _ => bail!("vector '{name}' holds {} values where one was expected", data.len()),
        }
    }

    /// v(net) of the last operating point; node 0 reads as 0
    pub fn node_voltage(&mut self, net: &str) -> Result<f64> {
        if net == "0" {
            return Ok(0.0);
        }
        self.scalar(&format!("v({net})"))
    }

    pub fn current_plot(&self) -> Result<String> {
        let name = unsafe { (self.api.cur_plot)() };
        if name.is_null() {
            bail!("ngspice has no current plot");
        }
        Ok(unsafe { CStr::from_ptr(name) }.to_string_lossy().into_owned())
    }

    pub fn vector_names(&self) -> Result<Vec<String>> {
        let plot = CString::new(self.current_plot()?)?;
        let list = unsafe { (self.api.all_vecs)(plot.as_ptr() as *mut c_char) };
        if list.is_null() {
            bail!("ngspice lists no vectors");
        }
        let mut names = Vec::new();
        let mut index = 0;
        loop {
            let entry = unsafe { *list.add(index) };
            if entry.is_null() {
                break;
            }
            names.push(unsafe { CStr::from_ptr(entry) }.to_string_lossy().into_owned());
            index += 1;
        }
        Ok(names)
    }

    // keeps the deck and what ngspice printed in the worker's folder, and builds the error
    fn fail(&self, what: &str, output: &[String], status: c_int) -> anyhow::Error {
        let deck = self.dir.join("failed.sp");
        let log = self.dir.join("failed.log");
        let _ = fs::write(&deck, self.deck.join("\n") + "\n");
        let _ = fs::write(&log, output.join("\n") + "\n");
        anyhow!(
            "ngspice failed {what} (status {status}); deck {} and output {} kept",
            deck.display(),
            log.display()
        )
    }
}

impl Drop for Simulator {
    fn drop(&mut self) {
        // The copy stays mapped until the process ends, because ngspice leaves
        // exit handlers and may still hold its thread; the file itself can go.
        if let Some(library) = self.library.take() {
            std::mem::forget(library);
        }
        let _ = fs::remove_file(&self.library_path);
    }
}

pub fn analysis_time<'a>(lines: impl IntoIterator<Item = &'a str>) -> Result<f64> {
    let seconds = total_analysis_time(lines)?;
    if seconds <= 0.0 {
        bail!("ngspice gave an analysis time of {seconds} s");
    }
    Ok(seconds)
}

// zero before the first analysis of a deck
pub fn total_analysis_time<'a>(lines: impl IntoIterator<Item = &'a str>) -> Result<f64> {
    let line = lines
        .into_iter()
        .find(|line| line.contains("Total analysis time"))
        .context("ngspice printed no Total analysis time")?;
    let value = line.rsplit('=').next().unwrap_or_default().trim();
    let seconds: f64 = value.parse().with_context(|| format!("cannot read the analysis time in '{}'", line.trim()))?;
    if !seconds.is_finite() || seconds < 0.0 {
        bail!("ngspice gave an analysis time of {seconds} s");
    }
    Ok(seconds)
}

// delay = 4.99e-11 targ= ...
pub fn measured_value(output: &[String], name: &str) -> Result<f64> {
    for line in output {
        let text = strip_stream(line).trim();
        let Some(rest) = text.strip_prefix(name) else { continue };
        let Some(value) = rest.trim_start().strip_prefix('=') else { continue };
        let number = value.split_whitespace().next().unwrap_or("");
        return number.parse::<f64>().ok().filter(|v| v.is_finite()).with_context(|| format!("meas {name}: '{number}' is not a number"));
    }
    bail!("ngspice printed no result for meas {name}")
}

fn strip_stream(line: &str) -> &str {
    line.strip_prefix("stdout ").or_else(|| line.strip_prefix("stderr ")).unwrap_or(line)
}

pub fn is_error_line(line: &str) -> bool {
    let text = strip_stream(line).to_ascii_lowercase();
    text.contains("error")
        || text.contains("timestep too small")
        || text.contains("simulation(s) aborted")
        || text.contains("simulation interrupted")
        || text.contains("no convergence")
        || text.contains("singular matrix")
        || text.contains("could not find")
        || text.contains("unknown subckt")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn measured_values() {
        let output = vec!["stdout delay              =  4.994512e-11 targ=  1.2e-10 trig=  7.0e-11".to_string()];
        assert_eq!(measured_value(&output, "delay").unwrap(), 4.994512e-11);
        assert!(measured_value(&output, "slew").is_err());
        assert!(measured_value(&["stdout delay = failed".to_string()], "delay").is_err());
        assert!(measured_value(&["stdout delay = nan".to_string()], "delay").is_err());
    }

    #[test]
    fn error_lines() {
        assert!(is_error_line("stderr Error: no such vector v(x)"));
        assert!(is_error_line("stderr doAnalyses: TRAN:  Timestep too small; time = 1e-10"));
        assert!(!is_error_line("stdout Circuit: * inv_1"));
    }
}
