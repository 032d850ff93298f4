// Id-Vg of the inv_1 transistors, fresh and aged

use std::path::Path;

use anyhow::{Context, Result, bail, ensure};

use crate::bench::ring::INV;
use crate::kit::Corner;
use crate::ngspice::{Pool, Simulator};
use crate::spice::{Element, Netlist, Polarity, write_aged};

/// Vnbti value on the PMOS
pub const REQUESTED_SHIFT_V: f64 = 0.05;

/// Small enough for the linear region
pub const VDS_V: f64 = 0.05;

pub const STEP_V: f64 = 0.001;

/// Constant-current criterion, scaled by W/L
pub const CURRENT_PER_SQUARE_A: f64 = 100e-9;

/// Current-check gate voltage, strong inversion for the PMOS
pub const CHECK_GATE_V: f64 = 0.6;

const AGED_CELL: &str = "sky130_fd_sc_hd__inv_1_aged";

/// Vgs and |Id| in sweep order, device off first
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub vgs: Vec<f64>,
    pub id: Vec<f64>,
    /// Signed, negative for a PMOS
    pub vds: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Threshold {
    pub max_gm_v: f64,
    pub constant_current_v: f64,
}

fn check_curve(curve: &Curve) -> Result<()> {
    let (vgs, id) = (&curve.vgs, &curve.id);
    ensure!(vgs.len() == id.len(), "the sweep has {} gate voltages and {} currents", vgs.len(), id.len());
    ensure!(vgs.len() >= 3, "a sweep of {} points is too short to extract a threshold", vgs.len());
    if let Some(bad) = vgs.iter().chain(id).position(|x| !x.is_finite()) {
        bail!("the sweep holds a non-finite value at point {}", bad % vgs.len());
    }
    let direction = (vgs[1] - vgs[0]).signum();
    ensure!(
        direction != 0.0 && vgs.windows(2).all(|pair| (pair[1] - pair[0]).signum() == direction),
        "the gate voltage of the sweep is not monotonic"
    );
    ensure!(
        id.iter().any(|i| *i != 0.0),
        "the sweep carries no current from Vgs = {} V to {} V",
        vgs[0],
        vgs[vgs.len() - 1]
    );
    Ok(())
}

/// Tangent at peak gm down to zero current, less Vds/2
pub fn vth_max_gm(curve: &Curve) -> Result<f64> {
    check_curve(curve)?;
    let (vgs, id) = (&curve.vgs, &curve.id);

    let mut best: Option<(usize, f64)> = None;
    for i in 1..vgs.len() - 1 {
        let gm = (id[i + 1] - id[i - 1]) / (vgs[i + 1] - vgs[i - 1]);
        if best.is_none_or(|(_, most)| gm.abs() > most.abs()) {
            best = Some((i, gm));
        }
    }
    let (i, gm) = best.context("the sweep has no inner point")?;
    ensure!(gm != 0.0, "the sweep has no transconductance anywhere");
    Ok(vgs[i] - id[i] / gm - curve.vds / 2.0)
}

/// First Vgs where |Id| reaches `level`, interpolated in log(Id)
pub fn vth_constant_current(curve: &Curve, level: f64) -> Result<f64> {
    check_curve(curve)?;
    ensure!(level > 0.0, "the constant-current level is {level} A");
    let (vgs, id) = (&curve.vgs, &curve.id);

    let Some(i) = id.iter().position(|i| *i >= level) else {
        let most = id.iter().cloned().fold(0.0, f64::max);
        bail!("the current never reaches the constant-current level of {level:e} A (at most {most:e} A)");
    };
    ensure!(i > 0, "the sweep starts at {:e} A, above the constant-current level of {level:e} A", id[0]);

    let (low, high) = (id[i - 1], id[i]);
    let share = if low > 0.0 {
        (level / low).ln() / (high / low).ln()
    } else {
        (level - low) / (high - low)
    };
    Ok(vgs[i - 1] + share * (vgs[i] - vgs[i - 1]))
}

pub fn extract(curve: &Curve, level: f64) -> Result<Threshold> {
    Ok(Threshold {
        max_gm_v: vth_max_gm(curve).context("maximum-gm extraction")?,
        constant_current_v: vth_constant_current(curve, level).context("constant-current extraction")?,
    })
}

/// Worse of the two methods against the expected change, in mV
pub fn worst_error_mv(fresh: &Threshold, aged: &Threshold, expected_shift_v: f64) -> f64 {
    let gm = (aged.max_gm_v - fresh.max_gm_v - expected_shift_v).abs();
    let cc = (aged.constant_current_v - fresh.constant_current_v - expected_shift_v).abs();
    gm.max(cc) * 1e3
}

/// Linear between sweep points
pub fn current_at(curve: &Curve, vgs: f64) -> Result<f64> {
    check_curve(curve)?;
    for (i, pair) in curve.vgs.windows(2).enumerate() {
        let (a, b) = (pair[0], pair[1]);
        if (a <= vgs && vgs <= b) || (b <= vgs && vgs <= a) {
            let share = if a == b { 0.0 } else { (vgs - a) / (b - a) };
            return Ok(curve.id[i] + share * (curve.id[i + 1] - curve.id[i]));
        }
    }
    bail!("Vgs = {vgs} V is outside the sweep from {} V to {} V", curve.vgs[0], curve.vgs[curve.vgs.len() - 1])
}

/// Aged current at `vgs` against fresh current at `vgs + shift_v`, in percent
pub fn current_error_pct(fresh: &Curve, aged: &Curve, vgs: f64, shift_v: f64) -> Result<f64> {
    let reference = current_at(fresh, vgs + shift_v)?;
    ensure!(reference > 0.0, "the fresh device carries no current at Vgs = {} V", vgs + shift_v);
    Ok((current_at(aged, vgs)? / reference - 1.0).abs() * 100.0)
}

/// Both sweeps of one deck
#[derive(Debug, Clone)]
pub struct Sweeps {
    pub pmos: Curve,
    pub nmos: Curve,
}

pub struct Idvg {
    pub header: Vec<String>,
    pub cells: Netlist,
    pub corner: Corner,
}

impl Idvg {
    pub fn new(header: Vec<String>, netlist: &Path, corner: Corner) -> Result<Idvg> {
        let cells = crate::spice::parse_file(netlist)?;
        cells.subckt(INV)?;
        Ok(Idvg { header, cells, corner })
    }

    /// The inverter's single device of `polarity`
    pub fn device(&self, polarity: Polarity) -> Result<&Element> {
        let cell = self.cells.subckt(INV)?;
        let devices: Vec<&Element> = cell.elements.iter().filter(|e| e.polarity() == Some(polarity)).collect();
        match devices.as_slice() {
            [device] => Ok(device),
            _ => bail!("{INV} has {} {polarity} devices where one was expected", devices.len()),
        }
    }

    /// 100 nA times W/L
    pub fn level(&self, polarity: Polarity) -> Result<f64> {
        let device = self.device(polarity)?;
        Ok(CURRENT_PER_SQUARE_A * device.param_f64("w")? / device.param_f64("l")?)
    }

    /// Inverter deck, fresh or with its PMOS aged
    pub fn deck(&self, aged: bool) -> Result<Vec<String>> {
        let vdd = self.corner.vdd;
        let cell = self.cells.subckt(INV)?;
        let (text, name) = if aged {
            let pmos = self.device(Polarity::P)?;
            (write_aged(cell, &[(pmos.name.clone(), REQUESTED_SHIFT_V)], AGED_CELL)?, AGED_CELL)
        } else {
            (cell.to_spice(), INV)
        };

        let mut deck = vec![format!("* pufade idvg, inv_1 {}", if aged { "aged" } else { "fresh" })];
        deck.extend(self.header.iter().cloned());
        deck.extend(text.lines().map(str::to_string));

        // gate and drain are swept and set per run
        deck.push(format!("Vg a 0 {vdd}"));
        deck.push(format!("Vd y 0 {}", vdd - VDS_V));
        deck.push(format!("Vpwr vpwr 0 {vdd}"));
        deck.push("Vgnd vgnd 0 0".into());
        deck.push(format!("Vpb vpb 0 {vdd}"));
        deck.push("Vnb vnb 0 0".into());

        let nets = cell
            .ports
            .iter()
            .map(|port| match port.to_ascii_uppercase().as_str() {
                "A" => Ok("a"),
                "Y" => Ok("y"),
                "VPWR" => Ok("vpwr"),
                "VGND" => Ok("vgnd"),
                "VPB" => Ok("vpb"),
                "VNB" => Ok("vnb"),
                other => bail!("{INV} has a port {other} that the Id-Vg bench does not connect"),
            })
            .collect::<Result<Vec<&str>>>()?;
        deck.push(format!("Xdut {} {name}", nets.join(" ")));
        deck.push(".end".into());
        Ok(deck)
    }

    /// The PMOS current is read at the VPWR source and the NMOS current at VGND,
    /// because the drain source carries both.
    pub fn sweep(&self, sim: &mut Simulator) -> Result<Sweeps> {
        let vdd = self.corner.vdd;
        let points = (vdd / STEP_V).round() as usize + 1;

        sim.command(&format!("alter vd dc = {}", vdd - VDS_V))?;
        sim.run(&format!("dc vg {vdd} 0 {}", -STEP_V), 2 * points)?;
        let pmos = Curve {
            vgs: sim.vector("v(a)")?.iter().map(|vg| vg - vdd).collect(),
            id: sim.vector("i(vpwr)")?.iter().map(|i| i.abs()).collect(),
            vds: -VDS_V,
        };

        sim.command(&format!("alter vd dc = {VDS_V}"))?;
        sim.run(&format!("dc vg 0 {vdd} {STEP_V}"), 2 * points)?;
        let nmos = Curve {
            vgs: sim.vector("v(a)")?,
            id: sim.vector("i(vgnd)")?.iter().map(|i| i.abs()).collect(),
            vds: VDS_V,
        };
        Ok(Sweeps { pmos, nmos })
    }

    /// Fresh and aged sweeps, one deck load each
    pub fn sweeps(&self, pool: &Pool) -> Result<(Sweeps, Sweeps)> {
        let decks = [self.deck(false)?, self.deck(true)?];
        let mut results = pool.run(&decks, |sim, deck| {
            sim.load(deck)?;
            self.sweep(sim)
        });
        let aged = results.pop().context("no aged sweep")?.context("aged inverter")?;
        let fresh = results.pop().context("no fresh sweep")?.context("fresh inverter")?;
        Ok((fresh, aged))
    }

    pub fn run(&self, pool: &Pool) -> Result<IdvgFigures> {
        let (fresh, aged) = self.sweeps(pool)?;
        let (pmos_level, nmos_level) = (self.level(Polarity::P)?, self.level(Polarity::N)?);
        let check_vgs = CHECK_GATE_V - self.corner.vdd;
        Ok(IdvgFigures {
            pmos_fresh: extract(&fresh.pmos, pmos_level).context("fresh PMOS")?,
            pmos_aged: extract(&aged.pmos, pmos_level).context("aged PMOS")?,
            nmos_fresh: extract(&fresh.nmos, nmos_level).context("fresh NMOS")?,
            nmos_aged: extract(&aged.nmos, nmos_level).context("NMOS of the aged inverter")?,
            current_error_pct: current_error_pct(&fresh.pmos, &aged.pmos, check_vgs, REQUESTED_SHIFT_V)?,
        })
    }
}

#[derive(Debug, Clone)]
pub struct IdvgFigures {
    pub pmos_fresh: Threshold,
    pub pmos_aged: Threshold,
    pub nmos_fresh: Threshold,
    pub nmos_aged: Threshold,
    pub current_error_pct: f64,
}

impl IdvgFigures {
    /// A PMOS shift of +dVth at the gate is a Vth change of -dVth.
    pub fn shift_error_mv(&self) -> f64 {
        worst_error_mv(&self.pmos_fresh, &self.pmos_aged, -REQUESTED_SHIFT_V)
    }

    pub fn nmos_shift_mv(&self) -> f64 {
        worst_error_mv(&self.nmos_fresh, &self.nmos_aged, 0.0)
    }

    pub fn lines(&self) -> Vec<String> {
        let mv = |v: f64| v * 1e3;
        vec![
            format!("shift_error_mv = {:.4}", self.shift_error_mv()),
            format!("nmos_shift_mv = {:.4}", self.nmos_shift_mv()),
            format!("current_error_pct = {:.4}", self.current_error_pct),
            format!("pmos_vth_fresh_gm_mv = {:.3}", mv(self.pmos_fresh.max_gm_v)),
            format!("pmos_vth_aged_gm_mv = {:.3}", mv(self.pmos_aged.max_gm_v)),
            format!("pmos_vth_fresh_cc_mv = {:.3}", mv(self.pmos_fresh.constant_current_v)),
            format!("pmos_vth_aged_cc_mv = {:.3}", mv(self.pmos_aged.constant_current_v)),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEVEL_A: f64 = 1e-6;

    /// Softplus of the overdrive, exponential below Vth and linear above, with
    /// mobility degradation so that gm peaks
    fn synthetic(vth: f64, polarity: Polarity) -> Curve {
        let (sign, vds) = match polarity {
            Polarity::N => (1.0, VDS_V),
            Polarity::P => (-1.0, -VDS_V),
        };
        let slope = 1.5 * 0.0343;
        let vgs: Vec<f64> = (0..=1800).map(|i| sign * i as f64 * STEP_V).collect();
        let id = vgs
            .iter()
            .map(|v| {
                let overdrive = sign * (v - vth);
                let charge = slope * (overdrive / slope).exp().ln_1p();
                2e-4 * charge * VDS_V / (1.0 + 0.8 * charge)
            })
            .collect();
        Curve { vgs, id, vds }
    }

    fn shifted(vth: f64, shift: f64, polarity: Polarity) -> (Threshold, Threshold) {
        let fresh = extract(&synthetic(vth, polarity), LEVEL_A).unwrap();
        let aged = extract(&synthetic(vth + shift, polarity), LEVEL_A).unwrap();
        (fresh, aged)
    }

    fn within_bound(error_mv: f64, bound_mv: f64) -> bool {
        error_mv <= bound_mv
    }

    #[test]
    fn both_methods_recover_a_pmos_shift() {
        let (fresh, aged) = shifted(-0.62, -0.05, Polarity::P);
        assert!((aged.max_gm_v - fresh.max_gm_v + 0.05).abs() < 1e-4, "{fresh:?} {aged:?}");
        assert!((aged.constant_current_v - fresh.constant_current_v + 0.05).abs() < 1e-4, "{fresh:?} {aged:?}");
        assert!(worst_error_mv(&fresh, &aged, -0.05) < 0.1);
        assert!(fresh.max_gm_v < 0.0 && fresh.constant_current_v < 0.0);
    }

    #[test]
    fn both_methods_recover_an_nmos_shift() {
        let (fresh, aged) = shifted(0.45, 0.05, Polarity::N);
        assert!(worst_error_mv(&fresh, &aged, 0.05) < 0.1, "{fresh:?} {aged:?}");
        assert!(worst_error_mv(&fresh, &fresh, 0.0) == 0.0);
    }

    #[test]
    fn max_gm_of_a_linear_curve_is_its_threshold() {
        // Id = k (Vgs - Vth - Vds/2) Vds above the kink, with mobility
        // degradation so that gm peaks just past it
        let vth = 0.4;
        let vgs: Vec<f64> = (0..=1800).map(|i| i as f64 * STEP_V).collect();
        let id = vgs
            .iter()
            .map(|v| {
                let overdrive = (v - vth - VDS_V / 2.0).max(0.0);
                1e-3 * overdrive * VDS_V / (1.0 + 0.5 * (v - vth))
            })
            .collect();
        let curve = Curve { vgs, id, vds: VDS_V };
        let extracted = vth_max_gm(&curve).unwrap();
        assert!((extracted - vth).abs() < 1e-4, "{extracted}");
    }

    #[test]
    fn constant_current_of_an_exponential_is_exact() {
        // Id = I0 exp((Vgs - Vth) / (n vt)), so Id reaches the level at Vth + n vt ln(level / I0)
        let (i0, n_vt, vth) = (1e-7, 0.045, 0.5);
        let vgs: Vec<f64> = (0..=1000).map(|i| i as f64 * STEP_V).collect();
        let id = vgs.iter().map(|v| i0 * ((v - vth) / n_vt).exp()).collect();
        let curve = Curve { vgs, id, vds: VDS_V };
        let expected = vth + n_vt * (LEVEL_A / i0).ln();
        let extracted = vth_constant_current(&curve, LEVEL_A).unwrap();
        assert!((extracted - expected).abs() < 1e-7, "{extracted} against {expected}");
    }

    #[test]
    fn error_just_past_the_bound_on_both_sides() {
        let fresh = Threshold { max_gm_v: -0.6, constant_current_v: -0.55 };
        let aged = |shift: f64| Threshold { max_gm_v: -0.6 + shift, constant_current_v: -0.55 - 0.05 };

        let error = worst_error_mv(&fresh, &aged(-0.0521), -0.05);
        assert!((error - 2.1).abs() < 1e-9, "{error}");
        assert!(!within_bound(error, 2.0));

        let error = worst_error_mv(&fresh, &aged(-0.0519), -0.05);
        assert!((error - 1.9).abs() < 1e-9, "{error}");
        assert!(within_bound(error, 2.0));
    }

    #[test]
    fn worst_error_takes_either_method() {
        let fresh = Threshold { max_gm_v: -0.60, constant_current_v: -0.55 };
        let gm_worse = Threshold { max_gm_v: -0.653, constant_current_v: -0.601 };
        let cc_worse = Threshold { max_gm_v: -0.651, constant_current_v: -0.603 };
        assert!((worst_error_mv(&fresh, &gm_worse, -0.05) - 3.0).abs() < 1e-9);
        assert!((worst_error_mv(&fresh, &cc_worse, -0.05) - 3.0).abs() < 1e-9);

        // NMOS, where the change should be zero
        let nmos = Threshold { max_gm_v: 0.45, constant_current_v: 0.40 };
        let gm_moved = Threshold { max_gm_v: 0.4507, constant_current_v: 0.4002 };
        let cc_moved = Threshold { max_gm_v: 0.4502, constant_current_v: 0.3993 };
        assert!((worst_error_mv(&nmos, &gm_moved, 0.0) - 0.7).abs() < 1e-9);
        assert!((worst_error_mv(&nmos, &cc_moved, 0.0) - 0.7).abs() < 1e-9);
    }

    #[test]
    fn a_sweep_without_current_fails() {
        let mut curve = synthetic(-0.6, Polarity::P);
        curve.id.iter_mut().for_each(|i| *i = 0.0);
        for error in [vth_max_gm(&curve).unwrap_err(), vth_constant_current(&curve, LEVEL_A).unwrap_err()] {
            assert!(error.to_string().contains("carries no current"), "{error}");
        }
    }

    #[test]
    fn a_sweep_below_the_level_fails() {
        let curve = synthetic(-0.6, Polarity::P);
        let most = curve.id.iter().cloned().fold(0.0, f64::max);
        let error = vth_constant_current(&curve, 2.0 * most).unwrap_err().to_string();
        assert!(error.contains("never reaches the constant-current level"), "{error}");
        vth_max_gm(&curve).unwrap();
    }

    #[test]
    fn a_sweep_that_starts_on_fails() {
        let mut curve = synthetic(-0.6, Polarity::P);
        curve.vgs.reverse();
        curve.id.reverse();
        let error = vth_constant_current(&curve, LEVEL_A).unwrap_err().to_string();
        assert!(error.contains("above the constant-current level"), "{error}");
    }

    #[test]
    fn current_check_on_a_shifted_curve() {
        let fresh = synthetic(-0.62, Polarity::P);
        let aged = synthetic(-0.67, Polarity::P);
        let error = current_error_pct(&fresh, &aged, -1.2, 0.05).unwrap();
        assert!(error < 1e-9, "{error}");
        let wrong = current_error_pct(&fresh, &fresh, -1.2, 0.05).unwrap();
        assert!(wrong > 1.0, "{wrong}");
        assert!(current_at(&fresh, -1.9).is_err());
    }
}
