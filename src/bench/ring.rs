// The five-stage ring of the substrate-bias paper: four inv_1 and a nand2_1

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::bench::measure::{frequency, rising_crossings};
use crate::kit::Corner;
use crate::nbti::{Card, DeviceBias, Stress, classify};
use crate::ngspice::{Pool, Simulator};
use crate::spice::{FlatMos, Netlist, Polarity, TopInstance, ensure_fresh, flatten_mos, write_aged};

pub const INV: &str = "sky130_fd_sc_hd__inv_1";
pub const NAND: &str = "sky130_fd_sc_hd__nand2_1";

/// Rising crossings of the NAND output that bound the frequency window.
/// Start-up is over within 5 periods, so crossing 10 is well clear of it.
pub const FIRST_CROSSING: usize = 10;
pub const LAST_CROSSING: usize = 30;

/// Long enough for 30 periods of a ring aged to 1e8 s.
pub const STOP_TIME_S: f64 = 15e-9;

/// Points per job. The chunks are fixed so that the numbers do not depend on
/// which worker runs them.
const CHUNK: usize = 2;

// stage instance, cell, and nets by port name
const STAGES: [(&str, &str, [(&str, &str); 3]); 5] = [
    ("xnand", NAND, [("A", "en"), ("B", "n4"), ("Y", "n0")]),
    ("xinv1", INV, [("A", "n0"), ("Y", "n1"), ("", "")]),
    ("xinv2", INV, [("A", "n1"), ("Y", "n2"), ("", "")]),
    ("xinv3", INV, [("A", "n2"), ("Y", "n3"), ("", "")]),
    ("xinv4", INV, [("A", "n3"), ("Y", "n4"), ("", "")]),
];

/// Measured node
pub const OUTPUT: &str = "n0";

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Enable {
    Low,
    Rising,
}

pub struct Ring {
    pub header: Vec<String>,
    pub cells: Netlist,
    pub corner: Corner,
    pub card: Card,
    /// Well bias, forward positive (Fig. 1 of the paper)
    pub body_bias_v: f64,
}

/// One PMOS and its stress
#[derive(Debug, Clone)]
pub struct StressedPmos {
    pub instance: String,
    pub device: String,
    pub vgs: f64,
    pub vfwd: f64,
    /// Stress probability, 1 under DC stress
    pub alpha: f64,
}

#[derive(Debug, Clone, Copy)]
pub struct Point {
    /// Seconds of DC stress, 0 for the fresh ring
    pub stress_s: f64,
    pub step_s: f64,
}

impl Ring {
    pub fn new(header: Vec<String>, netlist: &Path, corner: Corner, card: Card) -> Result<Ring> {
        let cells = crate::spice::parse_file(netlist)?;
        cells.subckt(INV)?;
        cells.subckt(NAND)?;
        Ok(Ring { header, cells, corner, card, body_bias_v: 0.0 })
    }

    pub fn top(&self, cell_names: &BTreeMap<String, String>) -> Result<Vec<TopInstance>> {
        STAGES
            .iter()
            .map(|(name, cell, pins)| {
                let subckt = self.cells.subckt(cell)?;
                let nets = subckt
                    .ports
                    .iter()
                    .map(|port| {
                        let port = port.to_ascii_uppercase();
                        let signal = pins.iter().find(|(pin, _)| *pin == port).map(|(_, net)| net.to_string());
                        signal.map(Ok).unwrap_or_else(|| match port.as_str() {
                            "VPWR" => Ok("vpwr".into()),
                            "VGND" => Ok("vgnd".into()),
                            "VPB" => Ok("vpb".into()),
                            "VNB" => Ok("vnb".into()),
                            other => bail!("{cell} has a port {other} that the ring does not connect"),
                        })
                    })
                    .collect::<Result<Vec<String>>>()?;
                Ok(TopInstance {
                    name: name.to_string(),
                    cell: cell_names.get(*name).cloned().unwrap_or_else(|| cell.to_string()),
                    nets,
                })
            })
            .collect()
    }

    pub fn deck(&self, title: &str, aged: &[String], cell_names: &BTreeMap<String, String>, enable: Enable) -> Result<Vec<String>> {
        let vdd = self.corner.vdd;
        let mut deck = vec![format!("* {title}")];
        deck.extend(self.header.iter().cloned());
        for cell in [INV, NAND] {
            deck.extend(self.cells.subckt(cell)?.to_spice().lines().map(str::to_string));
        }
        for text in aged {
            deck.extend(text.lines().map(str::to_string));
        }

        // supplies, with the wells biased as in the paper's Fig. 1
        deck.push(format!("Vpwr vpwr 0 {vdd}"));
        deck.push("Vgnd vgnd 0 0".into());
        deck.push(format!("Vpb vpb 0 {}", vdd - self.body_bias_v));
        deck.push(format!("Vnb vnb 0 {}", self.body_bias_v));
        deck.push(match enable {
            Enable::Low => "Ven en 0 0".into(),
            Enable::Rising => format!("Ven en 0 pwl(0 0 10p 0 20p {vdd})"),
        });

        for instance in self.top(cell_names)? {
            deck.push(format!("{} {} {}", instance.name, instance.nets.join(" "), instance.cell));
        }
        deck.push(format!(".save v({OUTPUT})"));
        deck.push(".options reltol=1e-5 itl1=100 itl2=50 itl4=10".into());
        deck.push(".end".into());
        Ok(deck)
    }

    /// DC-stressed PMOS of the stopped ring (EN low)
    pub fn dc_stress(&self, sim: &mut Simulator) -> Result<Vec<StressedPmos>> {
        Ok(self.pmos_operating_point(sim)?.into_iter().filter(|(_, stressed)| *stressed).map(|(d, _)| d).collect())
    }

    pub fn dc_stress_pool(&self, pool: &Pool) -> Result<Vec<StressedPmos>> {
        pool.run(&[()], |sim, _| self.dc_stress(sim)).remove(0)
    }

    /// Every PMOS of the stopped ring with the card's verdict
    pub fn pmos_operating_point(&self, sim: &mut Simulator) -> Result<Vec<(StressedPmos, bool)>> {
        ensure_fresh(&self.cells, &[INV, NAND])?;
        let names = BTreeMap::new();
        let deck = self.deck("pufade ring, stopped, operating point", &[], &names, Enable::Low)?;
        let deck: Vec<String> = deck.into_iter().filter(|l| !l.starts_with(".save")).collect();
        sim.load(&deck)?;
        sim.run("op", 1000)?;

        let devices: Vec<FlatMos> = flatten_mos(&self.cells, &self.top(&names)?)?
            .into_iter()
            .filter(|m| m.polarity == Polarity::P)
            .collect();
        let biases = devices.iter().map(|device| DeviceBias::read(sim, device, &device.path)).collect::<Result<Vec<_>>>()?;

        let verdicts = classify(&self.card, &biases, self.corner.vdd)?;
        Ok(verdicts
            .into_iter()
            .zip(devices.iter().zip(&biases))
            .map(|((_, vgs, stressed), (device, bias))| {
                let pmos = StressedPmos {
                    instance: device.instance.clone(),
                    device: device.device.clone(),
                    vgs,
                    vfwd: bias.vfwd(),
                    alpha: if stressed { 1.0 } else { 0.0 },
                };
                (pmos, stressed)
            })
            .collect())
    }

    /// Aged copies of the stressed stages. Every NBTI source starts at 0 V and
    /// is set by `alter` for each point.
    pub fn aged_cells(&self, stressed: &[StressedPmos]) -> Result<(Vec<String>, BTreeMap<String, String>)> {
        let mut by_instance: BTreeMap<String, Vec<(String, f64)>> = BTreeMap::new();
        for device in stressed {
            by_instance.entry(device.instance.clone()).or_default().push((device.device.clone(), 0.0));
        }
        let mut texts = Vec::new();
        let mut names = BTreeMap::new();
        for (instance, shifts) in &by_instance {
            let cell = STAGES
                .iter()
                .find(|(name, _, _)| name.eq_ignore_ascii_case(instance))
                .map(|(_, cell, _)| *cell)
                .with_context(|| format!("no ring stage {instance}"))?;
            let name = format!("{cell}__{instance}");
            texts.push(write_aged(self.cells.subckt(cell)?, shifts, &name)?);
            names.insert(instance.clone(), name);
        }
        Ok((texts, names))
    }

    /// Shift after `t_s` of DC stress
    pub fn dvth(&self, device: &StressedPmos, t_s: f64) -> Result<f64> {
        self.card.dvth_v(&Stress { temp_k: self.corner.temp_k(), vfwd_v: device.vfwd, alpha: device.alpha, duty: 1.0, t_s })
    }

    /// Frequency at each point, in order
    pub fn frequencies(&self, pool: &Pool, stressed: &[StressedPmos], points: &[Point]) -> Result<Vec<f64>> {
        self.frequencies_sets(pool, &[(stressed, points)]).remove(0).into_iter().collect()
    }

    /// Frequencies of several aged rings in one pool call
    pub fn frequencies_sets(&self, pool: &Pool, sets: &[(&[StressedPmos], &[Point])]) -> Vec<Vec<Result<f64>>> {
        let decks: Vec<Result<Vec<String>>> = sets
            .iter()
            .map(|(stressed, _)| {
                let (aged, names) = self.aged_cells(stressed)?;
                self.deck("pufade ring, running, aged", &aged, &names, Enable::Rising)
            })
            .collect();
        let jobs: Vec<(usize, &[Point])> = sets
            .iter()
            .enumerate()
            .flat_map(|(set, (_, points))| points.chunks(CHUNK).map(move |chunk| (set, chunk)))
            .collect();

        let results = pool.run(&jobs, |sim, (set, chunk)| {
            let deck = decks[*set].as_ref().map_err(|error| anyhow::anyhow!("{error:#}"))?;
            let stressed = sets[*set].0;
            sim.load(deck)?;
            let mut values = Vec::new();
            for point in chunk.iter() {
                for device in stressed {
                    let value = if point.stress_s > 0.0 { self.dvth(device, point.stress_s)? } else { 0.0 };
                    sim.command(&format!("alter {} dc = {value:.9e}", source_name(device)))?;
                }
                values.push(self.run_frequency(sim, point.step_s)?);
            }
            Ok(values)
        });

        let mut out: Vec<Vec<Result<f64>>> = sets.iter().map(|_| Vec::new()).collect();
        for ((set, chunk), result) in jobs.iter().zip(results) {
            match result {
                Ok(values) => out[*set].extend(values.into_iter().map(Ok)),
                Err(error) => out[*set]
                    .extend(chunk.iter().map(|p| Err(anyhow::anyhow!("at {} s of stress: {error:#}", p.stress_s)))),
            }
        }
        out
    }

    pub fn run_frequency(&self, sim: &mut Simulator, step_s: f64) -> Result<f64> {
        let budget = (4.0 * STOP_TIME_S / step_s) as usize;
        sim.run(&format!("tran {step_s:e} {STOP_TIME_S:e} 0 {step_s:e}"), budget)?;
        let time = sim.vector("time")?;
        let v = sim.vector(&format!("v({OUTPUT})"))?;
        if *time.last().unwrap() < STOP_TIME_S * (1.0 - 1e-9) {
            bail!("the transient stopped at {:e} s of {STOP_TIME_S:e} s", time.last().unwrap());
        }
        let crossings = rising_crossings(&time, &v, self.corner.vdd / 2.0)?;
        frequency(&crossings, FIRST_CROSSING, LAST_CROSSING)
    }
}

/// ngspice's name of a device's NBTI source, e.g. v.xinv2.vnbti1.
pub fn source_name(device: &StressedPmos) -> String {
    let suffix = device.device.trim_start_matches(['X', 'x', 'M', 'm']);
    format!("v.{}.vnbti{}", device.instance.to_ascii_lowercase(), suffix.to_ascii_lowercase())
}

/// Bench inputs from sign-off, or their stand-ins outside it
pub struct BenchEnv {
    pub corner: Corner,
    pub header: Vec<String>,
    pub netlist: PathBuf,
    pub dir: PathBuf,
}

impl BenchEnv {
    /// Workers go in the bench's own folder under sign-off, because sign-off
    /// may run benches side by side.
    pub fn pool(&self, jobs: usize) -> Result<Pool> {
        let root = if std::env::var_os("SIGNOFF_DIR").is_some() { self.dir.join("run") } else { PathBuf::from("build/run") };
        Pool::new(&root, jobs)
    }

    pub fn from_env(default_corner: &str, default_dir: &Path) -> Result<BenchEnv> {
        let corner_name = std::env::var("SIGNOFF_CORNER").unwrap_or_else(|_| default_corner.to_string());
        let mut corner = Corner::parse(&corner_name)?;
        if let Ok(vdd) = std::env::var("SIGNOFF_VDD") {
            corner.vdd = vdd.parse().with_context(|| format!("SIGNOFF_VDD '{vdd}' is not a number"))?;
        }
        if let Ok(temp) = std::env::var("SIGNOFF_TEMP") {
            corner.temp_c = temp.parse().with_context(|| format!("SIGNOFF_TEMP '{temp}' is not a number"))?;
        }
        let header = crate::kit::header_for(&corner)?;
        let netlist = match std::env::var_os("SIGNOFF_NETLIST") {
            Some(path) => PathBuf::from(path),
            None => {
                // outside sign-off, the extracted cells joined into one file
                let dir = default_dir.to_path_buf();
                std::fs::create_dir_all(&dir)?;
                let mut text = String::new();
                for cell in [INV, NAND] {
                    let path = Path::new("build/extracted").join(format!("{cell}.spice"));
                    text += &std::fs::read_to_string(&path)
                        .with_context(|| format!("cannot read {}; run signoff extract signoff/bench.toml first", path.display()))?;
                }
                let path = dir.join("cells.spice");
                std::fs::write(&path, text)?;
                path
            }
        };
        let dir = std::env::var_os("SIGNOFF_DIR").map(PathBuf::from).unwrap_or_else(|| default_dir.to_path_buf());
        std::fs::create_dir_all(&dir)?;
        Ok(BenchEnv { corner, header, netlist, dir })
    }
}

/// Stress times of the gated fit and of the long range (s)
pub const STRESS_TIMES: [f64; 9] = [1.0, 3.0, 10.0, 30.0, 100.0, 300.0, 1e3, 3e3, 1e4];
pub const LONG_TIMES: [f64; 4] = [1e5, 1e6, 1e7, 1e8];

/// Maximum transient step, checked against half of it by `resolution_pct`
pub const STEP_S: f64 = 0.4e-12;

#[derive(Debug, Clone)]
pub struct RingFigures {
    pub dc_stressed: Vec<StressedPmos>,
    pub f0_hz: f64,
    pub f0_half_step_hz: f64,
    pub aged_hz: Vec<(f64, f64)>,
    pub b: crate::fit::Eq4,
    pub b_free: crate::fit::Eq4,
    pub rd_1000s_pct: f64,
    pub rd_1s_pct: f64,
    pub rd_1s_half_step_pct: f64,
}

impl RingFigures {
    pub fn resolution_pct(&self) -> f64 {
        (self.rd_1s_pct - self.rd_1s_half_step_pct).abs() / self.rd_1s_half_step_pct.abs() * 100.0
    }

    /// `name = value` lines for sign-off
    pub fn lines(&self) -> Vec<String> {
        vec![
            format!("dc_stressed = {}", self.dc_stressed.len()),
            format!("f0_mhz = {:.6}", self.f0_hz / 1e6),
            format!("b = {:.6}", self.b.b),
            format!("b_free = {:.6}", self.b_free.b),
            format!("rd_1000s_pct = {:.6}", self.rd_1000s_pct),
            format!("resolution_pct = {:.6}", self.resolution_pct()),
            format!("f0_step_difference_ppm = {:.3}", (self.f0_hz / self.f0_half_step_hz - 1.0) * 1e6),
        ]
    }
}

/// The ring_long bench: Eq. 4 over 1 s to 1e8 s
#[derive(Debug, Clone)]
pub struct LongFigures {
    pub f0_hz: f64,
    pub aged_hz: Vec<(f64, f64)>,
    pub b_long: crate::fit::Eq4,
}

impl LongFigures {
    pub fn lines(&self) -> Vec<String> {
        vec![format!("f0_mhz = {:.6}", self.f0_hz / 1e6), format!("b_long = {:.6}", self.b_long.b)]
    }
}

/// Stress time against frequency, for the second opinion
pub fn points_csv(f0_hz: f64, aged_hz: &[(f64, f64)]) -> String {
    let mut text = format!("stress_s,frequency_hz\n0,{f0_hz:.9e}\n");
    for (t, f) in aged_hz {
        text += &format!("{t:e},{f:.9e}\n");
    }
    text
}

impl Ring {
    /// Fresh frequency, then the frequency after each stress time, then the
    /// extra points, all in one pool call
    fn stress_series(&self, pool: &Pool, stressed: &[StressedPmos], times: &[f64], extra: &[Point]) -> Result<(f64, Vec<(f64, f64)>, Vec<f64>)> {
        let mut points = vec![Point { stress_s: 0.0, step_s: STEP_S }];
        points.extend(times.iter().map(|t| Point { stress_s: *t, step_s: STEP_S }));
        points.extend_from_slice(extra);
        let frequencies = self.frequencies(pool, stressed, &points).context("DC-stressed ring")?;
        let aged = times.iter().copied().zip(frequencies[1..=times.len()].iter().copied()).collect();
        Ok((frequencies[0], aged, frequencies[times.len() + 1..].to_vec()))
    }

    fn dc_stressed_or_fail(&self, pool: &Pool) -> Result<Vec<StressedPmos>> {
        let stressed = self.dc_stress_pool(pool)?;
        if stressed.is_empty() {
            bail!("no PMOS of the stopped ring is under DC stress, so there is nothing to age");
        }
        Ok(stressed)
    }

    /// The DC-stress bench over 1 s to 1e4 s, with the half-step check at 1 s
    pub fn dc_bench(&self, pool: &Pool) -> Result<RingFigures> {
        let stressed = self.dc_stressed_or_fail(pool)?;
        let half_step = [Point { stress_s: 0.0, step_s: STEP_S / 2.0 }, Point { stress_s: 1.0, step_s: STEP_S / 2.0 }];
        let (f0, aged, half) = self.stress_series(pool, &stressed, &STRESS_TIMES, &half_step)?;
        let (t, f): (Vec<f64>, Vec<f64>) = aged.iter().copied().unzip();
        let at = |time: f64| aged.iter().find(|(s, _)| *s == time).map(|(_, f)| *f).context("missing stress time");
        Ok(RingFigures {
            dc_stressed: stressed,
            f0_hz: f0,
            f0_half_step_hz: half[0],
            b: crate::fit::fit_eq4(&t, &f, Some(f0))?,
            b_free: crate::fit::fit_eq4(&t, &f, None)?,
            rd_1000s_pct: crate::fit::rd_pct(f0, at(1e3)?)?,
            rd_1s_pct: crate::fit::rd_pct(f0, at(1.0)?)?,
            rd_1s_half_step_pct: crate::fit::rd_pct(half[0], half[1])?,
            aged_hz: aged,
        })
    }

    /// Eq. 4 over 1 s to 1e8 s with f0 held. A shift that stops the ring in
    /// the long range fails this bench alone, so row b keeps its figure.
    pub fn long_bench(&self, pool: &Pool) -> Result<LongFigures> {
        let stressed = self.dc_stressed_or_fail(pool)?;
        let times: Vec<f64> = STRESS_TIMES.iter().chain(&LONG_TIMES).copied().collect();
        let (f0, aged, _) = self.stress_series(pool, &stressed, &times, &[])?;
        let (t, f): (Vec<f64>, Vec<f64>) = aged.iter().copied().unzip();
        let b_long = crate::fit::fit_eq4(&t, &f, Some(f0)).context("Eq. 4 over the long range")?;
        Ok(LongFigures { f0_hz: f0, aged_hz: aged, b_long })
    }
}

/// R_D at 1,000 s of DC stress, zero body bias, in Table II of the substrate-bias paper.
pub const TABLE_II_RD_1000S_PCT: f64 = 0.711;

/// Bisection steps of the calibration, which leave A within 0.01 mV.
const BISECTION_STEPS: usize = 14;

impl Ring {
    /// R_D at 1,000 s for each A of `a_mv`
    fn rd_1000s_for(&self, pool: &Pool, stressed: &[StressedPmos], a_mv: &[f64], f0: f64) -> Result<Vec<f64>> {
        let rings: Vec<Ring> = a_mv
            .iter()
            .map(|a| Ring {
                header: self.header.clone(),
                cells: self.cells.clone(),
                corner: self.corner.clone(),
                card: Card { a_mv: *a, ..self.card.clone() },
                body_bias_v: self.body_bias_v,
            })
            .collect();
        let mut out = Vec::new();
        for ring in &rings {
            let f = ring.frequencies(pool, stressed, &[Point { stress_s: 1e3, step_s: STEP_S }])?[0];
            out.push(crate::fit::rd_pct(f0, f)?);
        }
        Ok(out)
    }

    /// A (mV) that gives R_D = `target_pct` at 1,000 s, by bisection
    pub fn calibrate(&self, pool: &Pool, target_pct: f64, low: f64, high: f64) -> Result<(f64, f64)> {
        let stressed = self.dc_stress_pool(pool)?;
        let f0 = self.frequencies(pool, &stressed, &[Point { stress_s: 0.0, step_s: STEP_S }])?[0];

        let ends = self.rd_1000s_for(pool, &stressed, &[low, high], f0)?;
        if !(ends[0] < target_pct && target_pct < ends[1]) {
            bail!("R_D at 1,000 s is {:.4}% at A = {low} mV and {:.4}% at {high} mV, which do not bracket {target_pct}%", ends[0], ends[1]);
        }
        let (mut low, mut high) = (low, high);
        for _ in 0..BISECTION_STEPS {
            let middle = 0.5 * (low + high);
            let rd = self.rd_1000s_for(pool, &stressed, &[middle], f0)?[0];
            if rd < target_pct {
                low = middle;
            } else {
                high = middle;
            }
        }
        let a = 0.5 * (low + high);
        let rd = self.rd_1000s_for(pool, &stressed, &[a], f0)?[0];
        Ok((a, rd))
    }
}
