mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use common::{folder, netlist, root};
use pufade::characterize::measure::Thresholds;
use pufade::kit::{Corner, model_header};
use pufade::nbti::age::{AgeJob, CellAge, age_cell, aged_netlist, aged_profile, check_aged_netlist};
use pufade::nbti::{Card, Profile};
use pufade::ngspice::Simulator;
use pufade::spice::netlist::{ElementKind, Polarity, parse_str};

const NOR4: &str = "sky130_fd_sc_hd__nor4_2";
const INV: &str = "sky130_fd_sc_hd__inv_1";
const AGED: &str = "tt_150C_1v80_aged10y";

struct Setting {
    corner: Corner,
    card: Card,
    header: Vec<String>,
    template: PathBuf,
    thresholds: Thresholds,
}

fn setting() -> Setting {
    let corner = Corner::parse(AGED).unwrap();
    Setting {
        header: model_header(&corner).unwrap(),
        corner,
        card: Card::load(root().join("models/nbti_sky130.toml")).unwrap(),
        template: root().join("decks/cell.sp"),
        thresholds: Thresholds::from_header(&pufade::liberty::kit::kit_header().unwrap()).unwrap(),
    }
}

fn profile(extra: &str) -> Profile {
    let text = format!(
        "years = 10\ntemperature_c = 150\nduty = 1.0\nvdd_v = 1.8\nbody_bias_v = 0.0\n[signal_probability]\ndefault = 0.5\n{extra}"
    );
    Profile::parse(&text, "probe", Path::new("probe.toml")).unwrap()
}

fn age(name: &str, cell: &str, extracted: &Path, profile: &Profile) -> anyhow::Result<(CellAge, String)> {
    let setting = setting();
    let job = AgeJob {
        cell: cell.into(),
        corner: &setting.corner,
        profile,
        card: &setting.card,
        extracted: extracted.to_path_buf(),
        header: &setting.header,
        template: &setting.template,
        thresholds: &setting.thresholds,
    };
    let mut sim = Simulator::open(&folder(name))?;
    let age = age_cell(&mut sim, &job)?;
    let text = aged_netlist(&job, &age)?;
    Ok((age, text))
}

/// Vnbti value of each aged device, and the polarity of every device whose gate moved
fn sources(text: &str, cell: &str) -> (BTreeMap<String, f64>, Vec<Polarity>) {
    let netlist = parse_str(text, "aged.sp").unwrap();
    let sub = netlist.subckt(cell).unwrap();
    let mut shifts = BTreeMap::new();
    let mut moved = Vec::new();
    for element in &sub.elements {
        match &element.kind {
            ElementKind::Vsource { .. } => {
                let value: f64 = element.text.split_whitespace().nth(3).unwrap().parse().unwrap();
                shifts.insert(format!("X{}", &element.name["Vnbti".len()..]), value);
            }
            ElementKind::Mosfet { gate, polarity, .. } if gate.contains("_nbti") => moved.push(*polarity),
            _ => {}
        }
    }
    (shifts, moved)
}

// nor4_2's pull-up is the stack VPWR, A, B, C, D, Y, with two PMOS in
// parallel at each level (A: X2 X11, B: X0 X14, C: X12 X13, D: X3 X5). A
// PMOS with its gate low is stressed unless its channel sits at the weak low,
// near the PMOS threshold, that the on devices below pass from Y = 0. A stack
// node cut off between two off devices floats up toward VDD through leakage,
// so a device there is stressed too. Device k (inputs in stack order) is
// therefore stressed when its input is low, except when every input from k
// down is low and one above it is high:
//   alpha_k = (1 - p_k) - prod_{j >= k} (1 - p_j) * (1 - prod_{j < k} (1 - p_j))
// dVth = A exp(-Ea/k_B (1/T - 1/Tref)) (alpha duty t / t0)^(1/6) at zero body bias.
#[test]
fn every_dvth_of_an_aged_nor4_2_matches_a_hand_calculation() {
    let profile = Profile::load(root().join("tests/cases/profiles/nor4_unequal.toml")).unwrap();
    let (_, text) = age("age-nor4-hand", NOR4, &netlist(NOR4), &profile).unwrap();
    let (shifts, moved) = sources(&text, NOR4);

    let p = [0.1, 0.3, 0.7, 0.9];
    let low: Vec<f64> = p.iter().map(|p| 1.0 - p).collect();
    let product = |range: std::ops::Range<usize>| low[range].iter().product::<f64>();
    let alpha: Vec<f64> = (0..4).map(|k| low[k] - product(k..4) * (1.0 - product(0..k))).collect();
    assert!((alpha[0] - 0.9).abs() < 1e-12 && (alpha[3] - 0.0189).abs() < 1e-12);

    let card = Card::load(root().join("models/nbti_sky130.toml")).unwrap();
    let temperature = (card.ea_ev / 8.617333262e-5 * (1.0 / card.tref_k - 1.0 / 423.15)).exp();
    assert!((temperature - 1.2295).abs() < 1e-3, "{temperature}");
    let t_s = 10.0 * 365.25 * 86400.0;
    let hand = |alpha: f64| card.a_mv * 1e-3 * temperature * (alpha * 0.6 * t_s / card.t0_s).powf(1.0 / 6.0);

    let devices = [("X2", 0), ("X11", 0), ("X0", 1), ("X14", 1), ("X12", 2), ("X13", 2), ("X3", 3), ("X5", 3)];
    assert_eq!(shifts.len(), devices.len(), "{shifts:?}");
    for (device, level) in devices {
        let expected = hand(alpha[level]);
        let written = shifts[device];
        eprintln!("{device}: alpha {:.4}, {:.2} mV written, {:.2} mV expected", alpha[level], written * 1e3, expected * 1e3);
        assert!((written / expected - 1.0).abs() < 0.01, "{device}: {written} V against {expected} V");
    }
    assert!(moved.iter().all(|polarity| *polarity == Polarity::P));
}

#[test]
fn an_unstressed_device_gets_no_source_and_an_nmos_never_does() {
    // D always high: the bottom of the stack never sees a low gate
    let d_high = profile(&format!("[signal_probability.{NOR4}]\nD = 1.0\n"));
    let (nor4, text) = age("age-nor4-d-high", NOR4, &netlist(NOR4), &d_high).unwrap();
    let (shifts, moved) = sources(&text, NOR4);
    for device in ["X3", "X5"] {
        let unstressed = nor4.devices.iter().find(|d| d.device == device).unwrap();
        assert_eq!((unstressed.alpha, unstressed.stressed_vectors), (0.0, 0));
        assert!(!shifts.contains_key(device), "{shifts:?}");
    }
    assert_eq!(shifts.len(), 6);
    assert_eq!(moved.len(), 6);
    assert!(moved.iter().all(|polarity| *polarity == Polarity::P));
    assert!(nor4.devices.iter().all(|d| !["X1", "X4", "X6", "X7", "X8", "X9", "X10", "X15"].contains(&d.device.as_str())));

    // an inverter whose input is always high keeps its netlist
    let a_high = profile(&format!("[signal_probability.{INV}]\nA = 1\n"));
    let (inv, text) = age("age-inv-high", INV, &netlist(INV), &a_high).unwrap();
    assert_eq!(inv.devices.len(), 1);
    assert_eq!(inv.devices[0].alpha, 0.0);
    assert!(sources(&text, INV).0.is_empty());
}

#[test]
fn an_aged_netlist_is_refused() {
    let folder = folder("age-twice");
    std::fs::create_dir_all(&folder).unwrap();
    let (_, text) = age("age-twice-first", INV, &netlist(INV), &profile("")).unwrap();
    let aged = folder.join(format!("{INV}.spice"));
    std::fs::write(&aged, &text).unwrap();
    let error = format!("{:#}", age("age-twice-again", INV, &aged, &profile("")).unwrap_err());
    assert!(error.contains("already holds NBTI sources"), "{error}");
}

#[test]
fn the_characteriser_takes_only_an_aged_netlist_of_this_extraction() {
    let folder = folder("age-provenance");
    std::fs::create_dir_all(&folder).unwrap();
    let extracted = folder.join(format!("{INV}.spice"));
    std::fs::copy(netlist(INV), &extracted).unwrap();

    // aged from the extraction there now
    let setting = setting();
    let profile = profile("");
    let job = AgeJob {
        cell: INV.into(),
        corner: &setting.corner,
        profile: &profile,
        card: &setting.card,
        extracted: extracted.clone(),
        header: &setting.header,
        template: &setting.template,
        thresholds: &setting.thresholds,
    };
    let mut sim = Simulator::open(&folder.join("run")).unwrap();
    let text = aged_netlist(&job, &age_cell(&mut sim, &job).unwrap()).unwrap();
    let aged = folder.join("aged.sp");
    std::fs::write(&aged, &text).unwrap();
    check_aged_netlist(&aged, &extracted).unwrap();
    let profile = aged_profile(&aged).unwrap();
    assert!(profile.starts_with("mission profile probe (probe.toml): 10 years at 150 C, duty 1"), "{profile}");
    assert!(aged_profile(&netlist(INV)).is_err());

    // another extraction, a netlist not written by pufade age, and no file
    std::fs::write(&extracted, std::fs::read_to_string(netlist(INV)).unwrap() + "* changed\n").unwrap();
    let error = check_aged_netlist(&aged, &extracted).unwrap_err().to_string();
    assert!(error.contains("another extraction"), "{error}");
    let error = check_aged_netlist(&netlist(INV), &extracted).unwrap_err().to_string();
    assert!(error.contains("not written by pufade age"), "{error}");
    assert!(check_aged_netlist(&folder.join("missing.sp"), &extracted).is_err());
}
