// Transient and operating-point measurements of one cell in one libngspice session

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail, ensure};

use crate::kit::Corner;
use crate::liberty::kit::KitHeader;
use crate::ngspice::{RunEnd, Simulator};
use crate::spice::Subckt;
use crate::spice::template::render;

// One step rule for characterisation and grid refinement: ngspice's own
// truncation-error control under a 10 ps ceiling. Its default chgtol of 1e-14 C
// is several times the charge on a cell's internal node, so the error control
// would not act there, and the deck sets chgtol and trtol tighter.
pub const MAX_STEP_S: f64 = 10e-12;
pub const FIRST_STEP_S: f64 = 1e-12;
// Edges faster than 10 ps take a 5 ps ceiling. Under 10 ps the small net
// energies of xnor2_1 at the smallest slew moved by up to 0.23% from a 1 ps
// run, and under 5 ps by 0.19% at most.
pub const FAST_SLEW_NS: f64 = 0.01;
pub const FAST_STEP_S: f64 = 5e-12;

pub fn step_ceiling(max_step_s: f64, slew_ns: f64) -> f64 {
    if slew_ns < FAST_SLEW_NS { max_step_s.min(FAST_STEP_S) } else { max_step_s }
}
pub const CHGTOL_C: f64 = 1e-16;
pub const TRTOL: f64 = 1.0;
pub const RELTOL: f64 = 1e-4;

pub const RAMP_START_S: f64 = 50e-12;

// Settled: the ramp has ended, the output is within 1% of its rail, and the
// supply draw less the load's charging current is within 0.1 uA of the final
// state's operating point.
pub const SETTLED_RAIL_SHARE: f64 = 0.01;
pub const SETTLED_DRAW_A: f64 = 1e-7;

// limits by count, and a stop time that only a run that never settles reaches,
// even at the fast edges' ceiling
pub const POINT_BUDGET: usize = 50_000;
pub const STOP_CEILING_S: f64 = 200e-9;

// shares of the swing, from the header that the writer copies
#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
}

impl Thresholds {
    // times in ns, loads in pF, energy in pJ and leakage in nW only
    pub fn from_header(header: &KitHeader) -> Result<Thresholds> {
        let units = [
            ("time_unit", header.time_unit.as_str(), "1ns"),
            ("voltage_unit", header.voltage_unit.as_str(), "1V"),
            ("leakage_power_unit", header.leakage_power_unit.as_str(), "1nW"),
        ];
        for (key, unit, wanted) in units {
            ensure!(unit == wanted, "header {key} is \"{unit}\"; the measurement writes {wanted}");
        }
        let (scale, unit) = &header.capacitive_load_unit;
        ensure!(
            *scale == 1.0 && unit.eq_ignore_ascii_case("pf"),
            "header capacitive_load_unit is ({scale}, {unit}); the measurement writes (1, pf)"
        );
        ensure!(
            header.slew_derate_from_library == 1.0,
            "header slew_derate_from_library is {}; the measurement takes the index slew as measured, a derate of 1",
            header.slew_derate_from_library
        );

        let share = |key: &str, pct: f64| -> Result<f64> {
            ensure!(pct.is_finite() && 0.0 < pct && pct < 100.0, "header {key} is {pct}, not a percentage inside the swing");
            Ok(pct / 100.0)
        };
        let thresholds = Thresholds {
            input_rise: share("input_threshold_pct_rise", header.input_threshold_pct_rise)?,
            input_fall: share("input_threshold_pct_fall", header.input_threshold_pct_fall)?,
            output_rise: share("output_threshold_pct_rise", header.output_threshold_pct_rise)?,
            output_fall: share("output_threshold_pct_fall", header.output_threshold_pct_fall)?,
            slew_lower_rise: share("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise)?,
            slew_upper_rise: share("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise)?,
            slew_lower_fall: share("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall)?,
            slew_upper_fall: share("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall)?,
        };
        for rising in [true, false] {
            let (lower, upper) = thresholds.slew(rising);
            ensure!(lower < upper, "header slew thresholds of the {} edge are {lower} and {upper}", edge_name(rising));
        }
        Ok(thresholds)
    }

    pub fn input(&self, rising: bool) -> f64 {
        if rising { self.input_rise } else { self.input_fall }
    }

    pub fn output(&self, rising: bool) -> f64 {
        if rising { self.output_rise } else { self.output_fall }
    }

    pub fn slew(&self, rising: bool) -> (f64, f64) {
        if rising { (self.slew_lower_rise, self.slew_upper_rise) } else { (self.slew_lower_fall, self.slew_upper_fall) }
    }

    // whole ramp of a slew taken between the edge's thresholds
    pub fn ramp_s(&self, rising: bool, slew_s: f64) -> f64 {
        let (lower, upper) = self.slew(rising);
        slew_s / (upper - lower)
    }
}

fn edge_name(rising: bool) -> &'static str {
    if rising { "rising" } else { "falling" }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub delay_ns: f64,
    pub transition_ns: f64,
    /// internal energy, pJ
    pub energy_pj: f64,
    pub output_rises: bool,
    /// where the run stopped
    pub settled_ns: f64,
}

/// A transient point of one arc
#[derive(Debug, Clone, Copy)]
pub struct Edge<'a> {
    pub pin: &'a str,
    pub rising: bool,
    pub output: &'a str,
    /// the output's direction that the arc's sense gives
    pub output_rises: bool,
    pub slew_ns: f64,
    pub load_pf: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SupplyLeakage {
    pub vpwr_nw: f64,
    pub vpb_nw: f64,
}

// one source per input and one load per output, moved by alter
pub struct CellBench<'a> {
    pub subckt: &'a Subckt,
    pub corner: &'a Corner,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub thresholds: Thresholds,
    /// ceiling of the step, MAX_STEP_S unless a test asks for a finer one
    pub max_step_s: f64,
    pub point_budget: usize,
}

fn net(port: &str) -> String {
    port.to_ascii_lowercase()
}

impl<'a> CellBench<'a> {
    pub fn new(subckt: &'a Subckt, corner: &'a Corner, inputs: &[String], outputs: &[String], thresholds: Thresholds) -> Result<CellBench<'a>> {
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
        Ok(CellBench {
            subckt,
            corner,
            inputs: inputs.to_vec(),
            outputs: outputs.to_vec(),
            thresholds,
            max_step_s: MAX_STEP_S,
            point_budget: POINT_BUDGET,
        })
    }

    /// The step ceiling of an edge of this slew (20% to 80%)
    pub fn ceiling(&self, slew_ns: f64) -> f64 {
        step_ceiling(self.max_step_s, slew_ns)
    }

    pub fn deck(&self, template: &str, header: &[String]) -> Result<Vec<String>> {
        let vdd = self.corner.vdd;
        let inputs: Vec<String> = self.inputs.iter().map(|p| format!("Vin_{p} {} 0 pwl(0 0 1n 0)", net(p))).collect();
        // a zero-volt source in series with each load, so that the draw of the
        // cell itself (supply less charging current) can stop a run. The source
        // sits on the ground side: on the output side it left a node that only
        // the source held at DC, and with the draw reading its current no
        // leakage operating point converged (dlymetal6s6s_1 aged at 150 C).
        let loads: Vec<String> = self
            .outputs
            .iter()
            .flat_map(|p| {
                let out = net(p);
                [
                    format!("Vload_{out} {out}_load 0 0"),
                    format!("Cload_{out} {out} {out}_load 1f"),
                    format!("Bdraw_{out} draw_{out} 0 V = -i(vpwr) - max(i(vload_{out}), 0)"),
                ]
            })
            .collect();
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
                ("reltol", format!("{RELTOL:e}")),
                ("chgtol", format!("{CHGTOL_C:e}")),
                ("trtol", format!("{TRTOL}")),
            ],
        )?;
        Ok(text.lines().map(str::to_string).collect())
    }

    fn level(&self, high: bool) -> f64 {
        if high { self.corner.vdd } else { 0.0 }
    }

    // returns the end of the ramp
    fn set_inputs(&self, sim: &mut Simulator, pin: Option<(&str, bool, f64)>, state: &BTreeMap<String, bool>) -> Result<f64> {
        let mut ramp_end = RAMP_START_S;
        for input in &self.inputs {
            let command = match pin {
                Some((name, rising, slew_s)) if name == input => {
                    let (from, to) = (self.level(!rising), self.level(rising));
                    ramp_end = RAMP_START_S + self.thresholds.ramp_s(rising, slew_s);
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

    /// Current drawn from VPWR at the operating point of `state`, at the
    /// transient's own gmin; a settled run ends near it
    pub fn settled_draw(&self, sim: &mut Simulator, state: &BTreeMap<String, bool>) -> Result<f64> {
        self.set_inputs(sim, None, state)?;
        sim.run("op", 1000)?;
        Ok(-sim.scalar("i(vpwr)")?)
    }

    // `final_draw_a` is settled_draw of the state after the edge
    pub fn transient(&self, sim: &mut Simulator, edge: &Edge, state: &BTreeMap<String, bool>, final_draw_a: f64) -> Result<Sample> {
        let vdd = self.corner.vdd;
        let Edge { pin, rising, output, slew_ns, load_pf, .. } = *edge;
        let ramp_end = self.set_inputs(sim, Some((pin, rising, slew_ns * 1e-9)), state)?;
        self.set_loads(sim, output, load_pf * 1e-12, 0.5e-15)?;
        let point = format!("{} {pin} {} at {slew_ns} ns and {load_pf} pF", self.subckt.name, edge_name(rising));

        let out_net = net(output);
        let rail = settled_rail(&out_net, edge.output_rises, 1.0, vdd);
        let conditions = settled_conditions(ramp_end, &[rail], &format!("draw_{out_net}"), final_draw_a);
        run_settled(sim, ramp_end, self.ceiling(slew_ns), self.point_budget, &conditions, &point)?;

        let time = sim.vector("time")?;
        let input = sim.vector(&format!("v({})", net(pin)))?;
        let out = sim.vector(&format!("v({out_net})"))?;
        let supply = sim.vector("i(vpwr)")?;
        sim.command("destroy all")?;

        let out_rises = out[out.len() - 1] > out[0];
        if (out[out.len() - 1] - out[0]).abs() < 0.8 * vdd {
            bail!("{point}: the output does not switch ({:.3} V to {:.3} V)", out[0], out[out.len() - 1]);
        }
        let t = &self.thresholds;
        let t_in = crossing(&time, &input, t.input(rising) * vdd, rising).with_context(|| format!("{point}: input"))?;
        let t_out = crossing(&time, &out, t.output(out_rises) * vdd, out_rises).with_context(|| format!("{point}: output"))?;
        let (lower, upper) = t.slew(out_rises);
        let (first, second) = if out_rises { (lower, upper) } else { (upper, lower) };
        let t_first = crossing(&time, &out, first * vdd, out_rises).with_context(|| format!("{point}: output slew"))?;
        let t_second = crossing(&time, &out, second * vdd, out_rises).with_context(|| format!("{point}: output slew"))?;

        // Charge from VPWR less the leakage of the states before and after the
        // output's switch. Where VPWR charges the load, the charge now on it is
        // taken off, which is C V^2 once the output sits at its rail.
        let (start, end) = (time[0], time[time.len() - 1]);
        let drawn: Vec<f64> = supply.iter().map(|i| -i).collect();
        let leakage = drawn[0] * (t_out - start) + final_draw_a * (end - t_out);
        let charge = integral(&time, &drawn, start, end)? - leakage;
        let mut energy = charge * vdd;
        if out_rises {
            energy -= load_pf * 1e-12 * vdd * (out[out.len() - 1] - out[0]);
        }

        Ok(Sample {
            delay_ns: (t_out - t_in) * 1e9,
            transition_ns: (t_second - t_first) * 1e9,
            energy_pj: energy * 1e12,
            output_rises: out_rises,
            settled_ns: end * 1e9,
        })
    }

    // Charge over the input's ramp only, because that is what its driver sees
    // on the edge. The charge while the output settles is left out, so the two
    // edges differ by the Miller charge.
    pub fn input_capacitance(&self, sim: &mut Simulator, pin: &str, state: &BTreeMap<String, bool>, output: &str) -> Result<(f64, f64)> {
        let vdd = self.corner.vdd;
        let mut values = [0.0; 2];
        for (slot, rising) in [true, false].into_iter().enumerate() {
            let ramp_end = self.set_inputs(sim, Some((pin, rising, CAPACITANCE_SLEW_S)), state)?;
            self.set_loads(sim, output, 0.5e-15, 0.5e-15)?;
            let stop = ramp_end + CAPACITANCE_TAIL_S;
            sim.run(&format!("tran {FIRST_STEP_S:e} {stop:e} 0 {:e}", self.max_step_s), self.point_budget)?;
            let time = sim.vector("time")?;
            let current = sim.vector(&format!("i(vin_{})", pin.to_ascii_lowercase()))?;
            sim.command("destroy all")?;

            // the source's current flows out of its + node into the pin
            let baseline = -current[0];
            let inflow: Vec<f64> = current.iter().map(|i| -i - baseline).collect();
            let charge = integral(&time, &inflow, RAMP_START_S, ramp_end)
                .with_context(|| format!("{} {pin} {} capacitance", self.subckt.name, edge_name(rising)))?;
            values[slot] = (charge / vdd).abs() * 1e12;
        }
        Ok((values[0], values[1]))
    }

    pub fn leakage(&self, sim: &mut Simulator, state: &BTreeMap<String, bool>) -> Result<SupplyLeakage> {
        self.set_inputs(sim, None, state)?;
        quiet_op(sim)?;
        let mut currents = Vec::new();
        for source in ["vpwr", "vpb", "vgnd", "vnb"].into_iter().map(String::from).chain(self.inputs.iter().map(|p| format!("vin_{}", p.to_ascii_lowercase()))) {
            let amps = sim.scalar(&format!("i({source})"))?;
            currents.push((source, amps));
        }
        balanced(&currents).with_context(|| format!("{} leakage at {}", self.subckt.name, crate::characterize::arcs::when(state)))?;
        let to_nw = self.corner.vdd * 1e9;
        Ok(SupplyLeakage { vpwr_nw: -currents[0].1 * to_nw, vpb_nw: -currents[1].1 * to_nw })
    }

    /// Operating point of `state` with the PMOS bodies (VPB) at `vpb_v`, at the
    /// leakage run's gmin; node voltages are read from the plot it leaves
    pub fn operating_point(&self, sim: &mut Simulator, state: &BTreeMap<String, bool>, vpb_v: f64) -> Result<()> {
        self.set_inputs(sim, None, state)?;
        sim.command(&format!("alter vpb dc = {vpb_v:e}"))?;
        let run = quiet_op(sim);
        sim.command(&format!("alter vpb dc = {:e}", self.corner.vdd))?;
        run
    }
}

// ngspice's default gmin of 1e-12 S on every node would carry more current
// than the devices leak, and would pull a floating stack node toward ground,
// so the operating point runs at 1e-15. Its default abstol and vntol would
// stop Newton with the smaller supply currents still at the solver's noise,
// so both are tightened. reltol goes back to ngspice's 1e-3: at -40 C the
// devices' pA currents carry more rounding noise than 1e-4 of themselves, so
// Newton, gmin and source stepping all failed there, and the fallback left a
// point whose supplies did not balance by 56 nA (clkbuf_8 at ff_n40C_1v95).
fn quiet_op(sim: &mut Simulator) -> Result<()> {
    sim.command(&format!(
        "option gmin={LEAKAGE_GMIN:e} abstol={LEAKAGE_ABSTOL_A:e} vntol={LEAKAGE_VNTOL_V:e} reltol={LEAKAGE_RELTOL:e}"
    ))?;
    let run = sim.run("op", 1000);
    sim.command(&format!("option gmin={DEFAULT_GMIN:e} abstol={DEFAULT_ABSTOL_A:e} vntol={DEFAULT_VNTOL_V:e} reltol={RELTOL:e}"))?;
    run
}

/// The currents of every source to ground at an operating point must sum to
/// nothing within the larger of BALANCE_SHARE of the supplies' draw and
/// BALANCE_FLOOR_A, or the point did not converge
pub fn balanced(currents: &[(String, f64)]) -> Result<()> {
    ensure!(currents.len() >= 2 && currents.iter().all(|(_, amps)| amps.is_finite()), "no supply currents to balance: {currents:?}");
    let residual: f64 = currents.iter().map(|(_, amps)| amps).sum();
    let drawn = (currents[0].1 + currents[1].1).abs();
    let bound = (BALANCE_SHARE * drawn).max(BALANCE_FLOOR_A);
    if residual.abs() > bound {
        let listed: Vec<String> = currents.iter().map(|(name, amps)| format!("i({name}) = {amps:.6e} A")).collect();
        bail!(
            "the operating point did not converge: its source currents sum to {residual:.3e} A, more than {bound:.3e} A ({})",
            listed.join(", ")
        );
    }
    Ok(())
}

pub const LEAKAGE_RELTOL: f64 = 1e-3;
pub const BALANCE_SHARE: f64 = 0.01;
pub const BALANCE_FLOOR_A: f64 = 1e-13;

pub const LEAKAGE_GMIN: f64 = 1e-15;
pub const LEAKAGE_ABSTOL_A: f64 = 1e-18;
pub const LEAKAGE_VNTOL_V: f64 = 1e-12;
pub const DEFAULT_GMIN: f64 = 1e-12;

/// The solver settings of a deck that runs a transient of several cells, as
/// template variables: the characteriser's step rule at ngspice's default gmin
/// A node's settled condition: within SETTLED_RAIL_SHARE of VDD of the rail
/// it moves to. `nodes` counts the outputs that the node sums (one for a net).
pub fn settled_rail(node: &str, rises: bool, nodes: f64, vdd: f64) -> String {
    if rises { format!("{node} > {:e}", (nodes - SETTLED_RAIL_SHARE) * vdd) } else { format!("{node} < {:e}", SETTLED_RAIL_SHARE * vdd) }
}

/// The settled stop for ngspice's `stop when`: the ramp has ended, every
/// rail condition holds, and the draw named is within SETTLED_DRAW_A of its
/// final operating point
pub fn settled_conditions(ramp_end_s: f64, rails: &[String], draw: &str, final_draw_a: f64) -> String {
    let mut conditions = format!("time > {ramp_end_s:e}");
    for rail in rails {
        conditions += &format!(" when {rail}");
    }
    conditions += &format!(" when {draw} < {:e} when {draw} > {:e}", final_draw_a + SETTLED_DRAW_A, final_draw_a - SETTLED_DRAW_A);
    conditions
}

/// Runs the transient to the settled stop; reaching the stop ceiling first fails
pub fn run_settled(sim: &mut Simulator, ramp_end_s: f64, max_step_s: f64, point_budget: usize, conditions: &str, what: &str) -> Result<()> {
    let stop = ramp_end_s + STOP_CEILING_S;
    let ended = sim
        .run_until(&format!("tran {FIRST_STEP_S:e} {stop:e} 0 {max_step_s:e}"), conditions, point_budget)
        .with_context(|| what.to_string())?;
    ensure!(ended == RunEnd::Stopped, "{what}: has not settled by {stop:e} s");
    Ok(())
}

pub fn transient_settings() -> [(&'static str, String); 4] {
    [("reltol", format!("{RELTOL:e}")), ("chgtol", format!("{CHGTOL_C:e}")), ("trtol", format!("{TRTOL}")), ("gmin", format!("{DEFAULT_GMIN:e}"))]
}
const DEFAULT_ABSTOL_A: f64 = 1e-12;
const DEFAULT_VNTOL_V: f64 = 1e-6;

pub const CAPACITANCE_SLEW_S: f64 = 50e-12;

// The charge is counted over the ramp only, so the run ends just past it
// rather than when the cell settles.
const CAPACITANCE_TAIL_S: f64 = 20e-12;

// trapezoids, ends interpolated
pub fn integral(time: &[f64], v: &[f64], start: f64, end: f64) -> Result<f64> {
    if time.len() != v.len() || time.len() < 2 {
        bail!("waveform of {} times and {} values", time.len(), v.len());
    }
    if !(start < end) || start < time[0] || end > time[time.len() - 1] {
        bail!("the window {start:e} s to {end:e} s is not inside the waveform");
    }
    let at = |t: f64| -> f64 {
        let i = time.partition_point(|&x| x < t).clamp(1, time.len() - 1);
        let share = (t - time[i - 1]) / (time[i] - time[i - 1]);
        v[i - 1] + share * (v[i] - v[i - 1])
    };
    let mut points: Vec<(f64, f64)> = vec![(start, at(start))];
    points.extend(time.iter().zip(v).filter(|(t, _)| start < **t && **t < end).map(|(t, x)| (*t, *x)));
    points.push((end, at(end)));
    Ok(points.windows(2).map(|pair| 0.5 * (pair[0].1 + pair[1].1) * (pair[1].0 - pair[0].0)).sum())
}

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
    fn fast_edges_take_the_finer_ceiling() {
        let ceiling = step_ceiling;
        assert_eq!(ceiling(MAX_STEP_S, 0.005), 5e-12);
        assert_eq!(ceiling(MAX_STEP_S, 0.0099), 5e-12);
        assert_eq!(ceiling(MAX_STEP_S, 0.01), 10e-12);
        assert_eq!(ceiling(MAX_STEP_S, 1.5), 10e-12);
        assert_eq!(ceiling(1e-12, 0.005), 1e-12);
        // the stop ceiling stays within the point budget at the finer step
        assert!(STOP_CEILING_S / FAST_STEP_S < POINT_BUDGET as f64);
    }

    fn currents(values: &[f64]) -> Vec<(String, f64)> {
        ["vpwr", "vpb", "vgnd", "vnb", "vin_a"].iter().zip(values).map(|(name, amps)| (name.to_string(), *amps)).collect()
    }

    #[test]
    fn an_operating_point_must_balance_its_sources() {
        // clkbuf_8 at ff_n40C_1v95 with A high: converged, and the fallback's point
        balanced(&currents(&[-2.59584e-14, -9.68985e-12, 9.700077e-12, 1.560005e-14, 0.0])).unwrap();
        let error = balanced(&currents(&[2.30356e-8, 8.623615e-8, -2.11215e-8, -3.23437e-8, 0.0])).unwrap_err().to_string();
        assert!(error.contains("did not converge") && error.contains("i(vpb) = 8.623615e-8 A"), "{error}");

        // 1% of a 1 nA draw, either way round, and the 0.1 pA floor under a small draw
        balanced(&currents(&[-0.5e-9, -0.5e-9, 1.0e-9, 0.0, 0.0099e-9])).unwrap();
        assert!(balanced(&currents(&[-0.5e-9, -0.5e-9, 1.0e-9, 0.0, 0.0102e-9])).is_err());
        assert!(balanced(&currents(&[-0.5e-9, -0.5e-9, 0.9898e-9, 0.0, 0.0])).is_err());
        balanced(&currents(&[-1e-12, 0.0, 1e-12, 0.0, 0.99e-13])).unwrap();
        assert!(balanced(&currents(&[-1e-12, 0.0, 1e-12, 0.0, 1.01e-13])).is_err());

        assert!(balanced(&currents(&[f64::NAN, 0.0, 0.0])).is_err());
        assert!(balanced(&[]).is_err());
    }

    #[test]
    fn settled_conditions_name_every_rail_and_the_draw_band() {
        let rails = [settled_rail("n1", true, 1.0, 1.0), settled_rail("n2", false, 1.0, 1.0)];
        assert_eq!(
            settled_conditions(1e-10, &rails, "draw", 2e-6),
            "time > 1e-10 when n1 > 9.9e-1 when n2 < 1e-2 when draw < 2.1e-6 when draw > 1.9e-6"
        );

        // fifty rising outputs summed: every one within 1% of VDD
        assert_eq!(settled_rail("outputs", true, 50.0, 1.0), "outputs > 4.999e1");
        assert_eq!(settled_rail("outputs", false, 50.0, 1.0), "outputs < 1e-2");
    }

    #[test]
    fn crossings_in_both_directions() {
        let time = [0.0, 1.0, 2.0, 3.0];
        let v = [0.0, 1.0, 0.0, 1.0];
        assert_eq!(crossing(&time, &v, 0.25, true).unwrap(), 0.25);
        assert_eq!(crossing(&time, &v, 0.25, false).unwrap(), 1.75);
        assert!(crossing(&time, &v, 2.0, true).is_err());
        assert!(crossing(&time[..1], &v[..1], 0.5, true).is_err());
    }

    #[test]
    fn integral_with_ends_between_samples() {
        // v = t on [0, 4]: the integral from 0.5 to 3.5 is (3.5^2 - 0.5^2) / 2 = 6
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        let v = [0.0, 1.0, 2.0, 3.0, 4.0];
        assert!((integral(&time, &v, 0.5, 3.5).unwrap() - 6.0).abs() < 1e-12);
        assert!((integral(&time, &v, 1.0, 2.0).unwrap() - 1.5).abs() < 1e-12);
        assert!((integral(&time, &v, 3.25, 3.75).unwrap() - 1.75).abs() < 1e-12);
        assert!(integral(&time, &v, 3.5, 4.5).is_err());
        assert!(integral(&time, &v, 2.0, 1.0).is_err());
        assert!(integral(&time, &v[1..], 0.5, 1.5).is_err());
    }

    fn header() -> KitHeader {
        crate::liberty::kit::kit_header().unwrap()
    }

    #[test]
    fn thresholds_of_the_kit_header() {
        let thresholds = Thresholds::from_header(&header()).unwrap();
        assert_eq!((thresholds.input(true), thresholds.output(false)), (0.5, 0.5));
        assert_eq!(thresholds.slew(true), (0.2, 0.8));
        assert_eq!(thresholds.slew(false), (0.2, 0.8));
        assert!((thresholds.ramp_s(true, 60e-12) - 100e-12).abs() < 1e-24);
    }

    #[test]
    fn thresholds_follow_the_header() {
        let mut unequal = header();
        unequal.slew_lower_threshold_pct_fall = 10.0;
        unequal.slew_upper_threshold_pct_fall = 90.0;
        unequal.input_threshold_pct_fall = 40.0;
        let thresholds = Thresholds::from_header(&unequal).unwrap();
        assert_eq!(thresholds.slew(false), (0.1, 0.9));
        assert_eq!(thresholds.slew(true), (0.2, 0.8));
        assert_eq!((thresholds.input(false), thresholds.input(true)), (0.4, 0.5));
        assert!((thresholds.ramp_s(false, 80e-12) - 100e-12).abs() < 1e-24);
    }

    #[test]
    fn unsupported_headers_are_refused() {
        let cases: [(&str, fn(&mut KitHeader)); 7] = [
            ("time_unit", |h| h.time_unit = "1ps".into()),
            ("voltage_unit", |h| h.voltage_unit = "1mV".into()),
            ("leakage_power_unit", |h| h.leakage_power_unit = "1pW".into()),
            ("capacitive_load_unit", |h| h.capacitive_load_unit = (1.0, "ff".into())),
            ("slew_derate_from_library", |h| h.slew_derate_from_library = 0.5),
            ("slew_upper_threshold_pct_rise", |h| h.slew_upper_threshold_pct_rise = 100.0),
            ("rising edge", |h| h.slew_lower_threshold_pct_rise = 85.0),
        ];
        for (key, change) in cases {
            let mut garbled = header();
            change(&mut garbled);
            let error = Thresholds::from_header(&garbled).unwrap_err().to_string();
            assert!(error.contains(key), "{key}: {error}");
        }
    }
}
