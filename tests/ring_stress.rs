use std::path::Path;
use std::process::Command;

use pufade::bench::ring::{INV, NAND, Ring};
use pufade::kit::Corner;
use pufade::nbti::Card;
use pufade::ngspice::Simulator;

fn cells_text() -> String {
    let folder = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spice");
    [INV, NAND]
        .iter()
        .map(|cell| std::fs::read_to_string(folder.join(format!("{cell}.spice"))).unwrap())
        .collect()
}

fn card() -> Card {
    Card::load(Path::new(env!("CARGO_MANIFEST_DIR")).join("models/nbti_sky130.toml")).unwrap()
}

#[test]
fn aged_netlist_is_refused_by_the_stress_analysis() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ring-stress");
    std::fs::create_dir_all(&folder).unwrap();

    // inv_1 aged by our own writer
    let fresh = pufade::spice::parse_str(&cells_text(), "cells.spice").unwrap();
    let aged_inv = pufade::spice::write_aged(fresh.subckt(INV).unwrap(), &[("X1".into(), 0.03)], INV).unwrap();
    let text = aged_inv + &fresh.subckt(NAND).unwrap().to_spice();
    let netlist = folder.join("aged_cells.spice");
    std::fs::write(&netlist, text).unwrap();

    let corner = Corner::parse("tt_125C_1v80").unwrap();
    let ring = Ring::new(vec!["* no models needed".into()], &netlist, corner, card()).unwrap();
    let mut sim = Simulator::open(&folder.join("worker")).unwrap();
    let error = format!("{:#}", ring.dc_stress(&mut sim).unwrap_err());
    assert!(error.contains("aged") && error.contains(INV), "{error}");
}

fn pufade() -> Command {
    Command::new(env!("CARGO_BIN_EXE_pufade"))
}

#[test]
fn wrong_kit_fails_with_a_clear_message() {
    let out = pufade().args(["--kit", "nokit", "ring"]).output().unwrap();
    let text = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success());
    assert!(text.contains("nokit") && text.contains("sky130hd"), "{text}");
    assert!(out.stdout.is_empty(), "no figure may be printed");
}

#[test]
fn missing_pdk_root_fails_with_a_clear_message() {
    let out = pufade().arg("ring").env_remove("PDK_ROOT").output().unwrap();
    let text = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success());
    assert!(text.contains("PDK_ROOT"), "{text}");
    assert!(out.stdout.is_empty(), "no figure may be printed");

    let out = pufade().arg("ring").env("PDK_ROOT", "nowhere").output().unwrap();
    let text = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && text.contains("nowhere"), "{text}");
}
