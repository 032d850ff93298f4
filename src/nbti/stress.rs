//! PMOS DC stress from terminal voltages

use anyhow::{Result, ensure};

use super::model::Card;
use crate::ngspice::Simulator;
use crate::spice::FlatMos;

/// Operating point of one PMOS in volts, drain and source as written
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceBias {
    pub name: String,
    pub vg: f64,
    pub vd: f64,
    pub vs: f64,
    pub vb: f64,
}

impl DeviceBias {
    /// Terminal voltages of a flattened device at the last operating point
    pub fn read(sim: &mut Simulator, device: &FlatMos, name: &str) -> Result<DeviceBias> {
        Ok(DeviceBias {
            name: name.to_string(),
            vg: sim.node_voltage(&device.gate)?,
            vd: sim.node_voltage(&device.drain)?,
            vs: sim.node_voltage(&device.source)?,
            vb: sim.node_voltage(&device.body)?,
        })
    }

    /// Extracted netlists write drain and source in either order, so we take the
    /// higher of the two as the source of a PMOS.
    pub fn source_v(&self) -> f64 {
        self.vd.max(self.vs)
    }

    pub fn vgs(&self) -> f64 {
        pmos_vgs(self.vg, self.vd, self.vs)
    }

    /// Vsource - Vbody, positive for forward bias
    pub fn vfwd(&self) -> f64 {
        self.source_v() - self.vb
    }

    fn check(&self) -> Result<()> {
        let terminals = [
            ("gate", self.vg),
            ("drain", self.vd),
            ("source", self.vs),
            ("body", self.vb),
        ];
        for (terminal, volts) in terminals {
            ensure!(
                volts.is_finite(),
                "device {}: {terminal} voltage is {volts}",
                self.name
            );
        }
        Ok(())
    }
}

/// Vgs with the higher channel terminal as the source
pub fn pmos_vgs(vg: f64, vd: f64, vs: f64) -> f64 {
    vg - vd.max(vs)
}

impl Card {
    pub fn is_stressed(&self, vgs: f64, vdd: f64) -> bool {
        vgs <= -self.stress_vgs_fraction * vdd
    }
}

/// (name, Vgs, stressed) in input order
pub fn classify(card: &Card, devices: &[DeviceBias], vdd: f64) -> Result<Vec<(String, f64, bool)>> {
    ensure!(
        vdd.is_finite() && vdd > 0.0,
        "supply must be positive and finite, got {vdd}"
    );
    devices
        .iter()
        .map(|device| {
            device.check()?;
            let vgs = device.vgs();
            Ok((device.name.clone(), vgs, card.is_stressed(vgs, vdd)))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    fn card() -> Card {
        Card::parse(include_str!("../../models/nbti_sky130.toml")).unwrap()
    }

    fn pmos(name: &str, vg: f64, vd: f64, vs: f64) -> DeviceBias {
        DeviceBias {
            name: name.into(),
            vg,
            vd,
            vs,
            vb: VDD,
        }
    }

    #[test]
    fn threshold_of_the_rule() {
        let card = card();
        assert!(card.is_stressed(-0.9 * VDD - 1e-3, VDD));
        assert!(!card.is_stressed(-0.9 * VDD + 1e-3, VDD));

        let devices = [
            pmos("X1", VDD - 0.9 * VDD - 1e-3, 0.0, VDD),
            pmos("X2", VDD - 0.9 * VDD + 1e-3, 0.0, VDD),
        ];
        let rows = classify(&card, &devices, VDD).unwrap();
        assert_eq!(rows[0].0, "X1");
        assert!(rows[0].2);
        assert!(!rows[1].2);
        assert!((rows[0].1 - (-0.9 * VDD - 1e-3)).abs() < 1e-12);
    }

    #[test]
    fn source_is_the_higher_terminal() {
        let card = card();

        // drain and source swapped in the netlist
        let swapped = pmos("X3", 0.0, VDD, 0.02);
        assert_eq!(swapped.source_v(), VDD);
        assert_eq!(swapped.vgs(), -VDD);
        assert_eq!(swapped.vfwd(), 0.0);

        let rows = classify(&card, &[swapped, pmos("X4", VDD, VDD, 0.02)], VDD).unwrap();
        assert_eq!(rows[0], ("X3".to_string(), -VDD, true));
        assert_eq!(rows[1], ("X4".to_string(), 0.0, false));
    }

    #[test]
    fn non_finite_voltage_names_the_device() {
        let card = card();
        let devices = [pmos("X1", 0.0, 0.0, VDD), pmos("X7", f64::NAN, 0.0, VDD)];
        let err = classify(&card, &devices, VDD).unwrap_err();
        assert!(err.to_string().contains("X7"), "{err}");

        let body = DeviceBias {
            vb: f64::INFINITY,
            ..pmos("X8", 0.0, 0.0, VDD)
        };
        assert!(
            classify(&card, &[body], VDD)
                .unwrap_err()
                .to_string()
                .contains("X8")
        );
        assert!(classify(&card, &devices[..1], f64::NAN).is_err());
    }
}
