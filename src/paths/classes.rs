// Arc classes: a cell, its related pin, its output, the output's edge and the sense, and a conditional group's state

use anyhow::{Context, Result, bail, ensure};

use super::case::Stage;
use crate::liberty::parser::Group;
use crate::liberty::tables::{ArcKey, bilinear, timing_tables};

#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcClass {
    /// without the library prefix, e.g. a2bb2oi_1
    pub cell: String,
    pub related_pin: String,
    pub output: String,
    pub output_rises: bool,
    pub sense: String,
    /// the group's `when`
    pub state: Option<String>,
}

impl ArcClass {
    pub fn label(&self) -> String {
        let edge = if self.output_rises { "rise" } else { "fall" };
        let state = self.state.as_ref().map(|when| format!(" when {when}")).unwrap_or_default();
        format!("{} {} to {} {edge} {}{state}", self.cell, self.related_pin, self.output, self.sense)
    }

    pub fn of_stage(stage: &Stage, output_rises: bool) -> ArcClass {
        ArcClass {
            cell: short(&stage.cell),
            related_pin: stage.from.clone(),
            output: stage.to.clone(),
            output_rises,
            sense: stage.sense.liberty().to_string(),
            state: stage.condition.as_ref().map(|condition| condition.when()),
        }
    }

    pub fn of_key(key: &ArcKey, output_rises: bool) -> ArcClass {
        ArcClass {
            cell: short(&key.cell),
            related_pin: key.related_pin.clone(),
            output: key.pin.clone(),
            output_rises,
            sense: key.sense.clone(),
            state: (!key.when.is_empty()).then(|| key.when.clone()),
        }
    }
}

fn short(cell: &str) -> String {
    cell.trim_start_matches("sky130_fd_sc_hd__").to_string()
}

/// One delay or slew entry of sign-off's arcs check, named as
/// CELL/CORNER/KIND/PIN-OUTPUT[@WHEN]/EDGE[/between]
#[derive(Debug, Clone, PartialEq)]
pub struct SignoffItem {
    pub corner: String,
    /// delay or slew
    pub kind: String,
    pub class: ArcClass,
    pub between: bool,
}

impl SignoffItem {
    /// The item's sense comes from the library's timing group of that pin
    /// pair and condition, which must be exactly one.
    pub fn read(name: &str, keys: &[&ArcKey]) -> Result<SignoffItem> {
        let parts: Vec<&str> = name.split('/').collect();
        let (cell, corner, kind, arc, edge, between) = match parts.as_slice() {
            [cell, corner, kind, arc, edge] => (*cell, *corner, *kind, *arc, *edge, false),
            [cell, corner, kind, arc, edge, "between"] => (*cell, *corner, *kind, *arc, *edge, true),
            _ => bail!("sign-off item `{name}` is not CELL/CORNER/KIND/ARC/EDGE"),
        };
        ensure!(kind == "delay" || kind == "slew", "sign-off item `{name}` is of kind {kind}, not delay or slew");
        let output_rises = match edge {
            "rise" => true,
            "fall" => false,
            other => bail!("sign-off item `{name}` has the edge {other}"),
        };
        let (pins, when) = arc.split_once('@').map_or((arc, ""), |(pins, when)| (pins, when));
        let (related_pin, output) = pins.split_once('-').with_context(|| format!("sign-off item `{name}` names no PIN-OUTPUT"))?;

        let found: Vec<&&ArcKey> =
            keys.iter().filter(|key| key.cell == cell && key.related_pin == related_pin && key.pin == output && key.when == when).collect();
        let key = match found.as_slice() {
            [key] => *key,
            [] => bail!("sign-off item `{name}` matches no timing group of the library"),
            _ => bail!("sign-off item `{name}` matches {} timing groups of the library", found.len()),
        };
        Ok(SignoffItem { corner: corner.to_string(), kind: kind.to_string(), class: ArcClass::of_key(key, output_rises), between })
    }
}

/// The corner a library states in its operating_conditions
pub fn library_corner(library: &Group) -> Result<String> {
    let conditions = library.groups_of("operating_conditions").next().context("the library has no operating_conditions")?;
    conditions.args.first().cloned().context("operating_conditions names no corner")
}

/// Entry ratios of two libraries, and the entries that give none
#[derive(Debug, Clone, Default)]
pub struct Ratios {
    pub values: Vec<(ArcClass, f64)>,
    /// entries where either delay is at or below zero, which happens at the
    /// slowest input ramps into the lightest loads
    pub not_positive: usize,
}

/// Every cell_rise and cell_fall entry of `numerator` over the same entry of
/// `denominator`, read at the numerator's slews and loads
pub fn entry_ratios(numerator: &Group, denominator: &Group) -> Result<Ratios> {
    let top = timing_tables(numerator)?;
    let bottom = timing_tables(denominator)?;
    let mut ratios = Ratios::default();
    for (key, tables) in &top {
        let other = bottom.get(key).with_context(|| format!("{} is in one library only", key.label()))?;
        for (kind, output_rises) in [("cell_rise", true), ("cell_fall", false)] {
            let (Some(upper), Some(lower)) = (tables.get(kind), other.get(kind)) else {
                bail!("{} lacks {kind} in one library", key.label());
            };
            let class = ArcClass::of_key(key, output_rises);
            for (i, slew) in upper.slews_ns.iter().enumerate() {
                for (j, load) in upper.loads_pf.iter().enumerate() {
                    let below = bilinear(lower, *slew, *load).with_context(|| format!("{} {kind}", key.label()))?;
                    let above = upper.values[i][j];
                    if above <= 0.0 || below <= 0.0 {
                        ratios.not_positive += 1;
                        continue;
                    }
                    ratios.values.push((class.clone(), above / below));
                }
            }
        }
    }
    Ok(ratios)
}

/// Aged over fresh, refused unless the first library is an aged corner and
/// the second its fresh twin
pub fn ageing_ratios(aged: &Group, fresh: &Group) -> Result<Ratios> {
    let (aged_corner, fresh_corner) = (library_corner(aged)?, library_corner(fresh)?);
    let corner = crate::kit::Corner::parse(&aged_corner)?;
    ensure!(corner.aged_years.is_some(), "the first library is at {aged_corner}, not an aged corner, so this is no ratio of aged over fresh");
    ensure!(
        corner.fresh_name() == fresh_corner,
        "the second library is at {fresh_corner}, not {}, the fresh corner of {aged_corner}",
        corner.fresh_name()
    );
    entry_ratios(aged, fresh)
}


#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parser::read;
    use std::path::Path;

    fn sample(corner: &str) -> Group {
        read(&Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("liberty/pufade_{corner}.lib"))).unwrap()
    }

    #[test]
    fn the_class_of_a_stage() {
        let case = crate::paths::PathCase::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/paths/mixed1.toml")).unwrap();
        // a2bb2oi_1 A1_N is positive, so a rising input gives a rising Y
        assert_eq!(ArcClass::of_stage(&case.stages[0], true).label(), "a2bb2oi_1 A1_N to Y rise positive_unate when !A2_N&!B1&!B2");
        assert_eq!(ArcClass::of_stage(&case.stages[4], false).label(), "clkbuf_8 A to X fall positive_unate");
    }

    #[test]
    fn the_class_of_a_signoff_item_of_each_kind() {
        let library = sample("tt_025C_1v80");
        let tables = timing_tables(&library).unwrap();
        let keys: Vec<&ArcKey> = tables.keys().collect();
        let delay = SignoffItem::read("sky130_fd_sc_hd__fa_1/tt_025C_1v80/delay/CIN-SUM@A&!B/rise", &keys).unwrap();
        assert_eq!((delay.corner.as_str(), delay.kind.as_str(), delay.between), ("tt_025C_1v80", "delay", false));
        assert_eq!(delay.class.label(), "fa_1 CIN to SUM rise negative_unate when A&!B");
        let slew = SignoffItem::read("sky130_fd_sc_hd__inv_1/tt_025C_1v80/slew/A-Y/fall/between", &keys).unwrap();
        assert_eq!((slew.kind.as_str(), slew.between), ("slew", true));
        assert_eq!(slew.class.label(), "inv_1 A to Y fall negative_unate");

        for bad in [
            "sky130_fd_sc_hd__inv_1/tt_025C_1v80/energy/Y",
            "sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/up",
            "sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/AY/rise",
            "sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/B-Y/rise",
            "sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/delay/A-Y/rise",
            "sky130_fd_sc_hd__inv_1/tt_025C_1v80/delay/A-Y/rise/around",
        ] {
            assert!(SignoffItem::read(bad, &keys).is_err(), "{bad}");
        }
    }

    // inv_1's first cell_rise entry read from both tables by the test
    #[test]
    fn an_entry_ratio_against_the_two_tables_in_either_order() {
        let (aged, fresh) = (sample("tt_150C_1v80_aged10y"), sample("tt_150C_1v80"));
        let first = |library: &Group| {
            let tables = timing_tables(library).unwrap();
            let (_, inv) = tables.iter().find(|(key, _)| key.cell == "sky130_fd_sc_hd__inv_1").unwrap();
            inv["cell_rise"].values[0][0]
        };
        let expected = first(&aged) / first(&fresh);
        assert!(expected > 1.2, "{expected}");

        let pick = |ratios: Ratios| ratios.values.iter().find(|(class, _)| class.label() == "inv_1 A to Y rise negative_unate").unwrap().1;
        assert!((pick(ageing_ratios(&aged, &fresh).unwrap()) - expected).abs() < 1e-12);
        assert!((pick(entry_ratios(&fresh, &aged).unwrap()) - 1.0 / expected).abs() < 1e-12);

        let error = ageing_ratios(&fresh, &aged).unwrap_err().to_string();
        assert!(error.contains("not an aged corner"), "{error}");
        let error = ageing_ratios(&aged, &sample("tt_025C_1v80")).unwrap_err().to_string();
        assert!(error.contains("not tt_150C_1v80"), "{error}");
    }
}
