// AC stress of the running ring, and the ring under body bias

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::bench::measure::{frequency, rising_crossings};
use crate::bench::ring::{Enable, FIRST_CROSSING, LAST_CROSSING, OUTPUT, Point, Ring, STEP_S, StressedPmos};
use crate::fit::rd_pct;
use crate::ngspice::{Pool, Simulator};
use crate::spice::{Polarity, flatten_mos};

/// A PMOS counts as AC-stressed above this alpha.
pub const STRESSED_ALPHA: f64 = 0.1;

/// Net of the NAND's loop input, the gate of the loop PMOS.
const LOOP_NET: &str = "n4";

/// Span from rising crossing `first` to `last` (1-based) of the reference
/// node, which must hold at least two periods.
pub fn window(crossings: &[f64], first: usize, last: usize) -> Result<(f64, f64)> {
    if last < first + 2 {
        bail!("crossings {first} to {last} hold fewer than two periods");
    }
    if crossings.len() < last {
        bail!("the waveform crossed mid-rail {} times, fewer than the {last} needed for its window", crossings.len());
    }
    Ok((crossings[first - 1], crossings[last - 1]))
}

/// Share of `window` in which a PMOS is under stress: its gate below VDD/2
/// while its source, the higher of its two channel terminals, is above VDD/2.
pub fn stress_share(time: &[f64], gate: &[f64], drain: &[f64], source: &[f64], vdd: f64, window: (f64, f64)) -> Result<f64> {
    let count = time.len();
    if [gate.len(), drain.len(), source.len()].iter().any(|n| *n != count) {
        bail!("waveforms of unequal length");
    }
    let (start, end) = window;
    if !(end > start) || count < 2 || time[0] > start || time[count - 1] < end {
        bail!("the window {start:e} s to {end:e} s is not inside the waveform");
    }
    if let Some(bad) = gate.iter().chain(drain).chain(source).position(|v| !v.is_finite()) {
        bail!("waveform holds a non-finite value at index {}", bad % count);
    }

    let half = vdd / 2.0;
    let mut stressed = 0.0;
    for i in 1..count {
        let (t0, t1) = (time[i - 1].max(start), time[i].min(end));
        if t1 <= t0 {
            continue;
        }

        // judged at the middle of each piece of a segment
        let middle = 0.5 * (t0 + t1);
        let share = (middle - time[i - 1]) / (time[i] - time[i - 1]);
        let at = |v: &[f64]| v[i - 1] + share * (v[i] - v[i - 1]);
        if at(gate) < half && at(drain).max(at(source)) > half {
            stressed += t1 - t0;
        }
    }
    Ok(stressed / (end - start))
}

/// Reads the value of a `meas` result line such as `low_share = 4.99e-01 from= ...`.
pub fn meas_value(output: &[String], name: &str) -> Result<f64> {
    for line in output {
        let text = line.strip_prefix("stdout ").unwrap_or(line).trim();
        if let Some(rest) = text.strip_prefix(name) {
            let rest = rest.trim_start();
            if let Some(value) = rest.strip_prefix('=') {
                let number = value.split_whitespace().next().unwrap_or("");
                return number.parse::<f64>().with_context(|| format!("meas {name}: '{number}' is not a number"));
            }
        }
    }
    bail!("ngspice printed no result for meas {name}")
}

#[derive(Debug, Clone)]
pub struct AcFigures {
    /// Every PMOS of the ring with its alpha from the transient.
    pub alphas: Vec<StressedPmos>,
    pub loop_device: String,
    pub loop_alpha: f64,
    pub loop_low_share: f64,
    pub rd_ac_pct: f64,
    pub rd_dc_pct: f64,
}

impl AcFigures {
    pub fn stressed(&self) -> usize {
        self.alphas.iter().filter(|d| d.alpha > STRESSED_ALPHA).count()
    }

    pub fn lines(&self) -> Vec<String> {
        let mut lines = vec![
            format!("stressed = {}", self.stressed()),
            format!("alpha_error = {:.6}", (self.loop_alpha - self.loop_low_share).abs()),
            format!("rd_ratio = {:.6}", self.rd_ac_pct / self.rd_dc_pct),
            format!("loop_alpha = {:.6}", self.loop_alpha),
            format!("loop_low_share = {:.6}", self.loop_low_share),
            format!("rd_ac_1000s_pct = {:.6}", self.rd_ac_pct),
            format!("rd_dc_1000s_pct = {:.6}", self.rd_dc_pct),
        ];
        for device in &self.alphas {
            lines.push(format!("alpha_{}_{} = {:.6}", device.instance.to_ascii_lowercase(), device.device.to_ascii_lowercase(), device.alpha));
        }
        lines
    }
}

impl Ring {
    /// Every PMOS of the ring with its alpha, from a transient of the running
    /// ring over 20 periods after start-up. The same run measures the low
    /// share of the loop PMOS's gate with a behavioural flag and `meas`.
    pub fn ac_stress(&self, sim: &mut Simulator) -> Result<(Vec<StressedPmos>, String, f64)> {
        let all = self.pmos_operating_point(sim)?;
        let names = BTreeMap::new();
        let devices: Vec<_> = flatten_mos(&self.cells, &self.top(&names)?)?
            .into_iter()
            .filter(|m| m.polarity == Polarity::P)
            .collect();

        let vdd = self.corner.vdd;
        let mut nets: Vec<String> = devices.iter().flat_map(|d| [d.gate.clone(), d.drain.clone(), d.source.clone()]).collect();
        nets.push(OUTPUT.into());
        nets.sort();
        nets.dedup();
        let saves: Vec<String> = nets.iter().filter(|n| *n != "0").map(|n| format!("v({n})")).collect();

        let mut deck = self.deck("pufade ring, running, AC stress", &[], &names, Enable::Rising)?;
        deck.retain(|line| !line.starts_with(".save") && line != ".end");
        deck.push(format!("Bflag flag 0 V = u({} - v({LOOP_NET}))", vdd / 2.0));
        deck.push(format!(".save {} v(flag)", saves.join(" ")));
        deck.push(".end".into());
        sim.load(&deck)?;
        sim.run(&format!("tran {STEP_S:e} {:e} 0 {STEP_S:e}", crate::bench::ring::STOP_TIME_S), (4.0 * crate::bench::ring::STOP_TIME_S / STEP_S) as usize)?;

        let time = sim.vector("time")?;
        let reference = sim.vector(&format!("v({OUTPUT})"))?;
        let crossings = rising_crossings(&time, &reference, vdd / 2.0)?;
        frequency(&crossings, FIRST_CROSSING, LAST_CROSSING)?;
        let span = window(&crossings, FIRST_CROSSING, LAST_CROSSING)?;

        let mut waves: BTreeMap<String, Vec<f64>> = BTreeMap::new();
        for net in &nets {
            let wave = if net == "0" { vec![0.0; time.len()] } else { sim.vector(&format!("v({net})"))? };
            waves.insert(net.clone(), wave);
        }

        let mut alphas = Vec::new();
        let mut loop_device = None;
        for device in &devices {
            let mut entry = all
                .iter()
                .find(|(d, _)| d.instance == device.instance && d.device == device.device)
                .map(|(d, _)| d.clone())
                .with_context(|| format!("{} is missing from the operating point", device.path))?;
            entry.alpha = stress_share(&time, &waves[&device.gate], &waves[&device.drain], &waves[&device.source], vdd, span)?;
            if device.gate == LOOP_NET {
                loop_device = Some(entry.clone());
            }
            alphas.push(entry);
        }
        let loop_device = loop_device.context("no PMOS of the ring has its gate on the loop net")?;

        sim.take_output();
        sim.command(&format!("meas tran loop_low avg v(flag) from={:e} to={:e}", span.0, span.1))?;
        let low_share = meas_value(&sim.take_output(), "loop_low")?;
        let name = format!("{}.{}", loop_device.instance, loop_device.device);
        Ok((alphas, name, low_share))
    }

    /// The AC bench: alphas, the independent measure, and R_D at 1,000 s of
    /// AC stress over R_D at 1,000 s of DC stress.
    pub fn ac_bench(&self, pool: &Pool) -> Result<AcFigures> {
        let (alphas, loop_device, loop_low_share) = pool.run(&[()], |sim, _| self.ac_stress(sim)).remove(0)?;
        let dc = self.dc_stress_pool(pool)?;
        let ac: Vec<StressedPmos> = alphas.iter().filter(|d| d.alpha > 0.0).cloned().collect();

        let fresh = [Point { stress_s: 0.0, step_s: STEP_S }];
        let aged = [Point { stress_s: 1e3, step_s: STEP_S }];
        let mut runs = self.frequencies_sets(pool, &[(&[], &fresh), (&dc, &aged), (&ac, &aged)]).into_iter();
        let mut next = || -> Result<f64> { runs.next().context("missing run")?.remove(0) };
        let (f0, f_dc, f_ac) = (next()?, next()?, next()?);

        let loop_alpha = alphas
            .iter()
            .find(|d| format!("{}.{}", d.instance, d.device) == loop_device)
            .map(|d| d.alpha)
            .context("loop PMOS lost")?;
        Ok(AcFigures {
            alphas,
            loop_device,
            loop_alpha,
            loop_low_share,
            rd_ac_pct: rd_pct(f0, f_ac)?,
            rd_dc_pct: rd_pct(f0, f_dc)?,
        })
    }

    /// R_D at 1,000 s of DC stress at this ring's body bias, with its fresh frequency.
    pub fn rd_1000s_at_bias(&self, pool: &Pool) -> Result<(f64, f64)> {
        let dc = self.dc_stress_pool(pool)?;
        let fresh = [Point { stress_s: 0.0, step_s: STEP_S }];
        let aged = [Point { stress_s: 1e3, step_s: STEP_S }];
        let mut runs = self.frequencies_sets(pool, &[(&[], &fresh), (&dc, &aged)]).into_iter();
        let f0 = runs.next().context("missing run")?.remove(0)?;
        let f = runs.next().context("missing run")?.remove(0)?;
        Ok((f0, rd_pct(f0, f)?))
    }

    pub fn with_body_bias(&self, bias_v: f64) -> Ring {
        Ring {
            header: self.header.clone(),
            cells: self.cells.clone(),
            corner: self.corner.clone(),
            card: self.card.clone(),
            body_bias_v: bias_v,
        }
    }
}

/// f0 and R_D at 1,000 s at each body bias, each bias in a thread of its own
/// so that the pool's workers all stay busy.
pub fn bias_sweep(ring: &Ring, pool: &Pool, biases: &[f64]) -> Result<Vec<(f64, f64, f64)>> {
    let results: Vec<Result<(f64, f64)>> = std::thread::scope(|scope| {
        let handles: Vec<_> = biases
            .iter()
            .map(|bias| {
                let biased = ring.with_body_bias(*bias);
                scope.spawn(move || biased.rd_1000s_at_bias(pool))
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| bail!("a bias thread panicked"))).collect()
    });
    biases
        .iter()
        .zip(results)
        .map(|(bias, result)| result.map(|(f0, rd)| (*bias, f0, rd)).with_context(|| format!("at body bias {bias} V")))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    // square wave of the given duty (share of each period low), 1 ns period
    fn square(duty: f64, periods: usize) -> (Vec<f64>, Vec<f64>) {
        let mut time = Vec::new();
        let mut v = Vec::new();
        for p in 0..periods {
            let t = p as f64 * 1e-9;
            for (offset, value) in [(0.0, 0.0), (duty * 1e-9 - 1e-13, 0.0), (duty * 1e-9, 1.8), (1e-9 - 1e-13, 1.8)] {
                time.push(t + offset);
                v.push(value);
            }
        }
        (time, v)
    }

    #[test]
    fn alpha_of_a_square_wave() {
        let (time, gate) = square(0.3, 12);
        let high = vec![1.8; time.len()];
        let alpha = stress_share(&time, &gate, &high, &high, 1.8, (1e-9, 11e-9)).unwrap();
        assert!((alpha - 0.3).abs() < 1e-3, "{alpha}");
    }

    #[test]
    fn no_stress_while_the_source_is_low() {
        // 1 ps grid over 12 periods: the gate is low for the first 60% of each
        // period, the source high for the first half only
        let time: Vec<f64> = (0..=12_000).map(|i| i as f64 * 1e-12).collect();
        let phase = |t: f64| (t * 1e9).fract();
        let gate: Vec<f64> = time.iter().map(|t| if phase(*t) < 0.6 { 0.0 } else { 1.8 }).collect();
        let source: Vec<f64> = time.iter().map(|t| if phase(*t) < 0.5 { 1.8 } else { 0.0 }).collect();
        let low = vec![0.0; time.len()];
        let alpha = stress_share(&time, &gate, &low, &source, 1.8, (1e-9, 11e-9)).unwrap();
        assert!((alpha - 0.5).abs() < 2e-3, "{alpha}");

        // drain and source swapped give the same share
        let swapped = stress_share(&time, &gate, &source, &low, 1.8, (1e-9, 11e-9)).unwrap();
        assert_eq!(alpha, swapped);
    }

    #[test]
    fn fewer_than_two_periods_fail() {
        assert!(window(&[1.0, 2.0, 3.0], 1, 2).is_err());
        let error = window(&[1.0, 2.0], 1, 3).unwrap_err().to_string();
        assert!(error.contains("fewer"), "{error}");
        assert_eq!(window(&[1.0, 2.0, 3.0], 1, 3).unwrap(), (1.0, 3.0));
    }

    #[test]
    fn garbled_waveforms_fail() {
        let (time, gate) = square(0.5, 4);
        let high = vec![1.8; time.len()];
        assert!(stress_share(&time, &gate[1..], &high, &high, 1.8, (1e-9, 2e-9)).is_err());
        assert!(stress_share(&time, &gate, &high, &high, 1.8, (1e-9, 9e-9)).is_err());
        let mut bad = gate.clone();
        bad[3] = f64::NAN;
        assert!(stress_share(&time, &bad, &high, &high, 1.8, (1e-9, 2e-9)).is_err());
    }

    #[test]
    fn meas_lines() {
        let output = vec!["stdout loop_low            =  4.994512e-01 from=  4.1e-09 to=  1.2e-08".to_string()];
        assert_eq!(meas_value(&output, "loop_low").unwrap(), 0.4994512);
        assert!(meas_value(&output, "other").is_err());
        assert!(meas_value(&["stdout loop_low = failed".to_string()], "loop_low").is_err());
    }
}
