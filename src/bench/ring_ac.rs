// AC stress of the running ring, and the ring under body bias

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::bench::measure::rising_crossings;
use crate::bench::ring::{Enable, FIRST_CROSSING, LAST_CROSSING, OUTPUT, Point, Ring, STEP_S, STOP_TIME_S, StressedPmos};
use crate::fit::rd_pct;
use crate::nbti::{Card, pmos_vgs};
use crate::ngspice::{Pool, Simulator};
use crate::spice::{FlatMos, Polarity, flatten_mos};

/// Alpha above which a PMOS counts as AC-stressed
pub const STRESSED_ALPHA: f64 = 0.1;

// gate and source nets of the NAND's loop PMOS
const LOOP_NET: &str = "n4";
const SUPPLY_NET: &str = "vpwr";

/// Span of rising crossings `first` to `last` (1-based), at least two periods
pub fn window(crossings: &[f64], first: usize, last: usize) -> Result<(f64, f64)> {
    if last < first + 2 {
        bail!("crossings {first} to {last} hold fewer than two periods");
    }
    if crossings.len() < last {
        bail!("the waveform crossed mid-rail {} times, fewer than the {last} needed for its window", crossings.len());
    }
    Ok((crossings[first - 1], crossings[last - 1]))
}

/// Share of `window` under stress by the card's rule
pub fn stress_share(card: &Card, vdd: f64, time: &[f64], gate: &[f64], drain: &[f64], source: &[f64], window: (f64, f64)) -> Result<f64> {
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

    let vgs: Vec<f64> = (0..count).map(|i| pmos_vgs(gate[i], drain[i], source[i])).collect();
    let limit = -card.stress_vgs_fraction * vdd;

    let mut stressed = 0.0;
    for i in 1..count {
        let (t0, t1) = (time[i - 1].max(start), time[i].min(end));
        if t1 <= t0 {
            continue;
        }
        let at = |t: f64| vgs[i - 1] + (t - time[i - 1]) / (time[i] - time[i - 1]) * (vgs[i] - vgs[i - 1]);
        let (v0, v1) = (at(t0), at(t1));

        // The rule judges both ends. A piece that changes state is split where Vgs meets the limit.
        stressed += match (card.is_stressed(v0, vdd), card.is_stressed(v1, vdd)) {
            (true, true) => t1 - t0,
            (false, false) => 0.0,
            (true, false) => (t1 - t0) * (limit - v0) / (v1 - v0),
            (false, true) => (t1 - t0) * (v1 - limit) / (v1 - v0),
        };
    }
    Ok(stressed / (end - start))
}

/// Low intervals of a gate, one per period between falls
pub fn low_intervals(falls: &[f64], rises: &[f64]) -> Result<Vec<(f64, f64)>> {
    if falls.len() < 2 {
        bail!("{} falling crossings hold no whole period", falls.len());
    }
    if let Some(bad) = falls.iter().chain(rises).find(|t| !t.is_finite()) {
        bail!("a crossing time is {bad}");
    }
    for (edge, times) in [("falling", falls), ("rising", rises)] {
        if let Some(k) = times.windows(2).position(|pair| pair[1] <= pair[0]) {
            bail!("{edge} crossings {} and {} are out of order", k + 1, k + 2);
        }
    }

    falls
        .windows(2)
        .enumerate()
        .map(|(k, period)| {
            let inside: Vec<f64> = rises.iter().copied().filter(|t| *t > period[0] && *t < period[1]).collect();
            match inside.as_slice() {
                [rise] => Ok((period[0], *rise)),
                _ => bail!("the gate rose {} times between falls {} and {}, where once was expected", inside.len(), k + 1, k + 2),
            }
        })
        .collect()
}

/// Low share of a gate over whole periods, first fall to last
pub fn low_share(falls: &[f64], rises: &[f64]) -> Result<f64> {
    let low: f64 = low_intervals(falls, rises)?.iter().map(|(fall, rise)| rise - fall).sum();
    Ok(low / (falls[falls.len() - 1] - falls[0]))
}

// one crossing of the loop PMOS's Vgs, measured by ngspice
fn crossing(sim: &mut Simulator, edge: &str, k: usize, level: f64, after: f64) -> Result<f64> {
    sim.measure(&format!("meas tran loop_{edge}_{k} when loop_vgs={level:e} {edge}={k} td={after:e}"))
}

#[derive(Debug, Clone)]
pub struct AcFigures {
    /// Every PMOS of the ring with its transient alpha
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
    /// Alphas over 20 periods of the running ring, and the loop PMOS with its
    /// gate's low share
    pub fn ac_stress(&self, sim: &mut Simulator) -> Result<(Vec<StressedPmos>, String, f64)> {
        let all = self.pmos_operating_point(sim)?;
        let names = BTreeMap::new();
        let devices: Vec<FlatMos> = flatten_mos(&self.cells, &self.top(&names)?)?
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
        deck.push(format!(".save {}", saves.join(" ")));
        deck.push(".end".into());
        sim.load(&deck)?;
        sim.run(&format!("tran {STEP_S:e} {STOP_TIME_S:e} 0 {STEP_S:e}"), (4.0 * STOP_TIME_S / STEP_S) as usize)?;

        let time = sim.vector("time")?;
        let reference = sim.vector(&format!("v({OUTPUT})"))?;
        let crossings = rising_crossings(&time, &reference, vdd / 2.0)?;
        let span = window(&crossings, FIRST_CROSSING, LAST_CROSSING)?;

        let mut waves: BTreeMap<String, Vec<f64>> = BTreeMap::new();
        for net in &nets {
            let wave = if net == "0" { vec![0.0; time.len()] } else { sim.vector(&format!("v({net})"))? };
            waves.insert(net.clone(), wave);
        }

        // alphas from the saved waveforms
        let mut alphas = Vec::new();
        let mut loop_device = None;
        for device in &devices {
            let mut entry = all
                .iter()
                .find(|(d, _)| d.instance == device.instance && d.device == device.device)
                .map(|(d, _)| d.clone())
                .with_context(|| format!("{} is missing from the operating point", device.path))?;
            entry.alpha = stress_share(&self.card, vdd, &time, &waves[&device.gate], &waves[&device.drain], &waves[&device.source], span)?;
            if device.gate == LOOP_NET {
                loop_device = Some((device, format!("{}.{}", entry.instance, entry.device)));
            }
            alphas.push(entry);
        }
        let (loop_device, loop_name) = loop_device.context("no PMOS of the ring has its gate on the loop net")?;

        // loop gate's low share from ngspice's own crossings, whole periods from the window start
        if ![&loop_device.drain, &loop_device.source].iter().any(|net| *net == SUPPLY_NET) {
            bail!("the loop PMOS {} has no channel terminal on {SUPPLY_NET}", loop_device.path);
        }
        sim.command(&format!("let loop_vgs = v({LOOP_NET}) - v({SUPPLY_NET})"))?;
        let level = -self.card.stress_vgs_fraction * vdd;
        let periods = LAST_CROSSING - FIRST_CROSSING;
        let mut falls = Vec::new();
        let mut rises = Vec::new();
        for k in 1..=periods + 1 {
            falls.push(crossing(sim, "fall", k, level, span.0)?);
            rises.push(crossing(sim, "rise", k, level, span.0)?);
        }
        let share = low_share(&falls, &rises)?;
        Ok((alphas, loop_name, share))
    }

    /// The AC bench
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

    /// Fresh frequency and R_D at 1,000 s of DC stress at this body bias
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

/// f0 and R_D at 1,000 s at each body bias. Each bias runs in a thread of its
/// own to keep every worker of the pool busy.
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

    const VDD: f64 = 1.8;

    fn card() -> Card {
        Card::parse(include_str!("../../models/nbti_sky130.toml")).unwrap()
    }

    // square wave of the given duty (share of each period low), 1 ns period
    fn square(duty: f64, periods: usize, low: f64, high: f64) -> (Vec<f64>, Vec<f64>) {
        let mut time = Vec::new();
        let mut v = Vec::new();
        for p in 0..periods {
            let t = p as f64 * 1e-9;
            for (offset, value) in [(0.0, low), (duty * 1e-9 - 1e-13, low), (duty * 1e-9, high), (1e-9 - 1e-13, high)] {
                time.push(t + offset);
                v.push(value);
            }
        }
        (time, v)
    }

    // share of a gate and source held at fixed voltages over 10 ns, the drain grounded
    fn held(gate: f64, source: f64) -> f64 {
        let time: Vec<f64> = (0..=100).map(|i| i as f64 * 1e-10).collect();
        let n = time.len();
        stress_share(&card(), VDD, &time, &vec![gate; n], &vec![0.0; n], &vec![source; n], (1e-9, 9e-9)).unwrap()
    }

    #[test]
    fn alpha_of_a_square_wave() {
        let (time, gate) = square(0.3, 12, 0.0, VDD);
        let high = vec![VDD; time.len()];
        let alpha = stress_share(&card(), VDD, &time, &gate, &high, &high, (1e-9, 11e-9)).unwrap();
        assert!((alpha - 0.3).abs() < 1e-3, "{alpha}");
    }

    #[test]
    fn gate_near_mid_rail_is_not_stressed() {
        assert_eq!(held(0.85, 0.95), 0.0);
    }

    #[test]
    fn stress_starts_at_the_card_threshold() {
        assert_eq!(held(VDD - 0.91 * VDD, VDD), 1.0);
        assert_eq!(held(VDD - 0.89 * VDD, VDD), 0.0);

        // the gate steps between the two, 40% of each period at -0.91 VDD
        let (time, gate) = square(0.4, 12, VDD - 0.91 * VDD, VDD - 0.89 * VDD);
        let supply = vec![VDD; time.len()];
        let alpha = stress_share(&card(), VDD, &time, &gate, &supply, &supply, (1e-9, 11e-9)).unwrap();
        assert!((alpha - 0.4).abs() < 1e-3, "{alpha}");
    }

    #[test]
    fn no_stress_while_the_source_is_low() {
        // 1 ps grid over 12 periods, the gate low for the first 60% of each
        // period and the source high for the first half only
        let time: Vec<f64> = (0..=12_000).map(|i| i as f64 * 1e-12).collect();
        let phase = |t: f64| (t * 1e9).fract();
        let gate: Vec<f64> = time.iter().map(|t| if phase(*t) < 0.6 { 0.0 } else { VDD }).collect();
        let source: Vec<f64> = time.iter().map(|t| if phase(*t) < 0.5 { VDD } else { 0.0 }).collect();
        let low = vec![0.0; time.len()];
        let alpha = stress_share(&card(), VDD, &time, &gate, &low, &source, (1e-9, 11e-9)).unwrap();
        assert!((alpha - 0.5).abs() < 2e-3, "{alpha}");

        // drain and source swapped give the same share
        let swapped = stress_share(&card(), VDD, &time, &gate, &source, &low, (1e-9, 11e-9)).unwrap();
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
        let (time, gate) = square(0.5, 4, 0.0, VDD);
        let high = vec![VDD; time.len()];
        let card = card();
        assert!(stress_share(&card, VDD, &time, &gate[1..], &high, &high, (1e-9, 2e-9)).is_err());
        assert!(stress_share(&card, VDD, &time, &gate, &high, &high, (1e-9, 9e-9)).is_err());
        let mut bad = gate.clone();
        bad[3] = f64::NAN;
        assert!(stress_share(&card, VDD, &time, &bad, &high, &high, (1e-9, 2e-9)).is_err());
    }

    #[test]
    fn crossings_pair_into_low_intervals() {
        // the gate was low at the start, so its first rise comes before its first fall
        let falls = [1.0, 3.0, 5.0];
        let rises = [0.5, 1.8, 3.6];
        assert_eq!(low_intervals(&falls, &rises).unwrap(), vec![(1.0, 1.8), (3.0, 3.6)]);
        assert!((low_share(&falls, &rises).unwrap() - 0.35).abs() < 1e-12);

        // or high, so the last rise comes after the last fall
        assert_eq!(low_intervals(&falls, &[1.5, 3.5, 5.5]).unwrap(), vec![(1.0, 1.5), (3.0, 3.5)]);
    }

    #[test]
    fn garbled_or_missing_crossings_fail() {
        let falls = [1.0, 3.0, 5.0];

        // a rise missing from the second period, or two in one period
        let error = low_intervals(&falls, &[0.5, 1.8]).unwrap_err().to_string();
        assert!(error.contains("between falls 2 and 3"), "{error}");
        assert!(low_intervals(&falls, &[1.2, 1.8, 3.6]).is_err());

        // out of order, not finite, or too few falls for a period
        assert!(low_intervals(&[1.0, 5.0, 3.0], &[1.8, 3.6]).is_err());
        assert!(low_intervals(&falls, &[1.8, 1.6, 3.6]).is_err());
        assert!(low_intervals(&falls, &[1.8, f64::NAN]).is_err());
        assert!(low_share(&[1.0], &[1.8]).is_err());
        assert!(low_share(&[], &[]).is_err());
    }
}
