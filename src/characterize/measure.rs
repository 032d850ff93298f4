// Transient and operating-point measurements of one cell in one libngspice session

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::kit::Corner;
use crate::ngspice::Simulator;
use crate::spice::Subckt;
use crate::spice::template::render;

/// Maximum transient step of every characterisation run, so that the grid
/// rule does not chase step-size noise.
pub const STEP_S: f64 = 2e-12;

/// The input ramp starts here.
const RAMP_START_S: f64 = 50e-12;

/// Share of the swing between the slew thresholds (20% to 80%).
const SLEW_SHARE: f64 = 0.6;

/// Settling allowance after the ramp: a floor, and a time per pF of load.
const SETTLE_FLOOR_S: f64 = 0.4e-9;
const SETTLE_PER_PF_S: f64 = 80e-9;

pub struct Thresholds {
    /// input and output delay threshold, share of the swing
    pub delay: f64,
    pub slew_lower: f64,
    pub slew_upper: f64,
}

impl Default for Thresholds {
    fn default() -> Self {
        Thresholds { delay: 0.5, slew_lower: 0.2, slew_upper: 0.8 }
    }
}

/// One transient of one arc at one point.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub delay_ns: f64,
    pub transition_ns: f64,
    /// internal energy, pJ
    pub energy_pj: f64,
    pub output_rises: bool,
}

/// The cell loaded into a simulator, with a source on every input and a
/// load on every output, run point by point with `alter`.
pub struct CellBench<'a> {
    pub subckt: &'a Subckt,
    pub corner: &'a Corner,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub thresholds: Thresholds,
}

fn net(port: &str) -> String {
    port.to_ascii_lowercase()
}

impl<'a> CellBench<'a> {
    pub fn new(subckt: &'a Subckt, corner: &'a Corner, inputs: &[String], outputs: &[String]) -> Result<CellBench<'a>> {
        for pin in inputs.iter().chain(outputs) {
            if subckt.port_index(pin).is_none() {
                bail!("{} has no port {pin}", subckt.name);
            }
        }
        for port in &subckt.ports {
            let known = inputs.iter().chain(outputs).any(|p| p.eq_ignore_ascii_case(port))
                || ["VPWR", "VGND", "VPB", "VNB"].iter().any(|p| p.eq_ignore_ascii_case(port));
            if !known {
                bail!("{} has a port {port} that is neither a pin of its function nor a supply", subckt.name);
            }
        }
        Ok(CellBench { subckt, corner, inputs: inputs.to_vec(), outputs: outputs.to_vec(), thresholds: Thresholds::default() })
    }

    /// The deck from decks/cell.sp: models, the cell, supplies, one source per input, one load per output.
    pub fn deck(&self, template: &str, header: &[String]) -> Result<Vec<String>> {
        let vdd = self.corner.vdd;
        let inputs: Vec<String> = self.inputs.iter().map(|p| format!("Vin_{p} {} 0 pwl(0 0 1n 0)", net(p))).collect();
        let loads: Vec<String> = self.outputs.iter().map(|p| format!("Cload_{p} {} 0 1f", net(p))).collect();
        let nets: Vec<String> = self.subckt.ports.iter().map(|p| net(p)).collect();
        let text = render(
            template,
            &[
                ("cell", self.subckt.name.clone()),
                ("corner", self.corner.name.clone()),
                ("header", header.join("\n")),
                ("netlist", self.subckt.to_spice().trim_end().to_string()),
                ("vdd", format!("{vdd}")),
                ("inputs", inputs.join("\n")),
                ("nets", nets.join(" ")),
                ("loads", loads.join("\n")),
                ("reltol", "1e-4".into()),
            ],
        )?;
        Ok(text.lines().map(str::to_string).collect())
    }

    fn level(&self, high: bool) -> f64 {
        if high { self.corner.vdd } else { 0.0 }
    }

    /// Sets every input: `pin` ramps (20% to 80% in `slew_s`), the others hold `state`.
    fn set_inputs(&self, sim: &mut Simulator, pin: Option<(&str, bool, f64)>, state: &BTreeMap<String, bool>) -> Result<f64> {
        let mut ramp_end = RAMP_START_S;
        for input in &self.inputs {
            let command = match pin {
                Some((name, rising, slew_s)) if name == input => {
                    let (from, to) = (self.level(!rising), self.level(rising));
                    ramp_end = RAMP_START_S + slew_s / SLEW_SHARE;
                    format!("alter @vin_{}[pwl] = [ 0 {from} {RAMP_START_S:e} {from} {ramp_end:e} {to} ]", input.to_ascii_lowercase())
                }
                _ => {
                    let high = *state.get(input).with_context(|| format!("no level for input {input}"))?;
                    let level = self.level(high);
                    format!("alter @vin_{}[pwl] = [ 0 {level} 1e-9 {level} ]", input.to_ascii_lowercase())
                }
            };
            sim.command(&command)?;
        }
        Ok(ramp_end)
    }

    fn set_loads(&self, sim: &mut Simulator, output: &str, load_f: f64, others_f: f64) -> Result<()> {
        for out in &self.outputs {
            let value = if out == output { load_f } else { others_f };
            sim.command(&format!("alter cload_{} = {value:e}", out.to_ascii_lowercase()))?;
        }
        Ok(())
    }

    /// One transient: `pin` switches with the side inputs at `state`, `output` drives `load_pf`.
    pub fn transient(&self, sim: &mut Simulator, pin: &str, rising: bool, state: &BTreeMap<String, bool>, output: &str, slew_ns: f64, load_pf: f64) -> Result<Sample> {
        let vdd = self.corner.vdd;
        let ramp_end = self.set_inputs(sim, Some((pin, rising, slew_ns * 1e-9)), state)?;
        self.set_loads(sim, output, load_pf * 1e-12, 0.5e-15)?;
        let stop = ramp_end + SETTLE_FLOOR_S + SETTLE_PER_PF_S * load_pf;
        sim.run(&format!("tran {STEP_S:e} {stop:e} 0 {STEP_S:e}"), (4.0 * stop / STEP_S) as usize + 10_000)?;

        let time = sim.vector("time")?;
        let input = sim.vector(&format!("v({})", net(pin)))?;
        let out = sim.vector(&format!("v({})", net(output)))?;
        let supply = sim.vector("i(vpwr)")?;
        let point = format!("{} {pin} {} at {slew_ns} ns and {load_pf} pF", self.subckt.name, if rising { "rising" } else { "falling" });

        let out_rises = out[out.len() - 1] > out[0];
        if (out[out.len() - 1] - out[0]).abs() < 0.8 * vdd {
            bail!("{point}: the output does not switch ({:.3} V to {:.3} V)", out[0], out[out.len() - 1]);
        }
        let t = &self.thresholds;
        let t_in = crossing(&time, &input, t.delay * vdd, rising).with_context(|| format!("{point}: input"))?;
        let t_out = crossing(&time, &out, t.delay * vdd, out_rises).with_context(|| format!("{point}: output"))?;
        let (first, second) = if out_rises { (t.slew_lower, t.slew_upper) } else { (t.slew_upper, t.slew_lower) };
        let t_first = crossing(&time, &out, first * vdd, out_rises).with_context(|| format!("{point}: output slew"))?;
        let t_second = crossing(&time, &out, second * vdd, out_rises)
            .with_context(|| format!("{point}: the output has not settled by {stop:e} s"))?;

        // charge from VPWR beyond the leakage before and after the output's switch
        let before = -supply[0];
        let after = -supply[supply.len() - 1];
        let mut charge = 0.0;
        for i in 1..time.len() {
            let middle = 0.5 * (time[i] + time[i - 1]);
            let base = if middle < t_out { before } else { after };
            charge += (0.5 * (-supply[i] - supply[i - 1]) - base) * (time[i] - time[i - 1]);
        }
        let mut energy = charge * vdd;
        if out_rises {
            energy -= load_pf * 1e-12 * vdd * vdd;
        }

        Ok(Sample {
            delay_ns: (t_out - t_in) * 1e9,
            transition_ns: (t_second - t_first) * 1e9,
            energy_pj: energy * 1e12,
            output_rises: out_rises,
        })
    }

    /// Input capacitance by charge over swing, rising and falling, in pF.
    pub fn input_capacitance(&self, sim: &mut Simulator, pin: &str, state: &BTreeMap<String, bool>, output: &str) -> Result<(f64, f64)> {
        let vdd = self.corner.vdd;
        let mut values = [0.0; 2];
        for (slot, rising) in [true, false].into_iter().enumerate() {
            let ramp_end = self.set_inputs(sim, Some((pin, rising, CAPACITANCE_SLEW_S)), state)?;
            self.set_loads(sim, output, 0.5e-15, 0.5e-15)?;
            let stop = ramp_end + SETTLE_FLOOR_S;
            sim.run(&format!("tran {STEP_S:e} {stop:e} 0 {STEP_S:e}"), (4.0 * stop / STEP_S) as usize + 10_000)?;
            let time = sim.vector("time")?;
            let current = sim.vector(&format!("i(vin_{})", pin.to_ascii_lowercase()))?;

            // the source's current flows out of its + node into the pin
            let baseline = -current[0];
            let mut charge = 0.0;
            for i in 1..time.len() {
                charge += (0.5 * (-current[i] - current[i - 1]) - baseline) * (time[i] - time[i - 1]);
            }
            values[slot] = (charge / vdd).abs() * 1e12;
        }
        Ok((values[0], values[1]))
    }

    /// Leakage power from the positive supplies at one input state, in nW.
    pub fn leakage(&self, sim: &mut Simulator, state: &BTreeMap<String, bool>) -> Result<f64> {
        self.set_inputs(sim, None, state)?;

        // ngspice's default gmin of 1e-12 S on every node would carry more
        // current than the devices leak, so the operating point runs at 1e-15
        sim.command(&format!("option gmin={LEAKAGE_GMIN:e}"))?;
        let run = sim.run("op", 1000);
        sim.command(&format!("option gmin={DEFAULT_GMIN:e}"))?;
        run?;
        let current = -sim.scalar("i(vpwr)")? - sim.scalar("i(vpb)")?;
        Ok(current * self.corner.vdd * 1e9)
    }
}

const LEAKAGE_GMIN: f64 = 1e-15;
const DEFAULT_GMIN: f64 = 1e-12;

/// Input slew of the capacitance runs.
pub const CAPACITANCE_SLEW_S: f64 = 50e-12;

/// The first time `v` passes `level` in the given direction, interpolated.
pub fn crossing(time: &[f64], v: &[f64], level: f64, rising: bool) -> Result<f64> {
    if time.len() != v.len() || time.len() < 2 {
        bail!("waveform of {} times and {} values", time.len(), v.len());
    }
    for i in 1..time.len() {
        let (a, b) = (v[i - 1], v[i]);
        let passes = if rising { a < level && b >= level } else { a > level && b <= level };
        if passes {
            return Ok(time[i - 1] + (level - a) / (b - a) * (time[i] - time[i - 1]));
        }
    }
    bail!("the waveform never {} through {level:.3} V", if rising { "rises" } else { "falls" })
}

pub fn read_template(path: &Path) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("cannot read deck template {}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn crossings_in_both_directions() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let v = [0.0, 1.0, 0.0, 1.0];
        assert_eq!(crossing(&time, &v, 0.25, true).unwrap(), 0.25);
        assert_eq!(crossing(&time, &v, 0.25, false).unwrap(), 1.75);
        assert!(crossing(&time, &v, 2.0, true).is_err());
        assert!(crossing(&time[..1], &v[..1], 0.5, true).is_err());
    }
}
