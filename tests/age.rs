mod common;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use common::{folder, netlist, root};
use pufade::characterize::measure::Thresholds;
use pufade::kit::{Corner, model_header};
use pufade::characterize::library::{Options, characterize};
use pufade::nbti::age::{AgeJob, CellAge, age_cell, aged_netlist};
use pufade::nbti::{Card, Profile};
use pufade::ngspice::{Pool, Simulator};
use pufade::spice::netlist::{ElementKind, Polarity, parse_str};
use pufade::spice::{Provenance, check_aged_netlist};

const NOR4: &str = "sky130_fd_sc_hd__nor4_2";
const INV: &str = "sky130_fd_sc_hd__inv_1";
const AGED: &str = "tt_150C_1v80_aged10y";

struct Setting {
    corner: Corner,
    card: Card,
    card_path: PathBuf,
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
        card_path: root().join("models/nbti_sky130.toml"),
        template: root().join("decks/cell.sp"),
        thresholds: Thresholds::from_header(&pufade::liberty::kit::kit_header().unwrap()).unwrap(),
    }
}

// The aged netlist records the profile's file, so the profile is written out first.
fn profile(name: &str, extra: &str) -> Profile {
    let text = format!(
        "years = 10\ntemperature_c = 150\nduty = 1.0\nvdd_v = 1.8\nbody_bias_v = 0.0\n[signal_probability]\ndefault = 0.5\n{extra}"
    );
    let folder = folder(&format!("profile-{name}"));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("probe.toml");
    std::fs::write(&path, text).unwrap();
    Profile::load(&path).unwrap()
}

fn job<'a>(setting: &'a Setting, cell: &str, extracted: &Path, profile: &'a Profile) -> AgeJob<'a> {
    AgeJob {
        cell: cell.into(),
        corner: &setting.corner,
        profile,
        card: &setting.card,
        card_path: &setting.card_path,
        extracted: extracted.to_path_buf(),
        header: &setting.header,
        template: &setting.template,
        thresholds: &setting.thresholds,
    }
}

fn age(name: &str, cell: &str, extracted: &Path, profile: &Profile) -> anyhow::Result<(CellAge, String)> {
    let setting = setting();
    let job = job(&setting, cell, extracted, profile);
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
    let d_high = profile("d-high", &format!("[signal_probability.{NOR4}]\nD = 1.0\n"));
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
    let a_high = profile("a-high", &format!("[signal_probability.{INV}]\nA = 1\n"));
    let (inv, text) = age("age-inv-high", INV, &netlist(INV), &a_high).unwrap();
    assert_eq!(inv.devices.len(), 1);
    assert_eq!(inv.devices[0].alpha, 0.0);
    assert!(sources(&text, INV).0.is_empty());
}

#[test]
fn an_aged_netlist_is_refused() {
    let folder = folder("age-twice");
    std::fs::create_dir_all(&folder).unwrap();
    let plain = profile("twice", "");
    let (_, text) = age("age-twice-first", INV, &netlist(INV), &plain).unwrap();
    let aged = folder.join(format!("{INV}.spice"));
    std::fs::write(&aged, &text).unwrap();
    let error = format!("{:#}", age("age-twice-again", INV, &aged, &plain).unwrap_err());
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
    let profile = profile("provenance", "");
    let job = job(&setting, INV, &extracted, &profile);
    let mut sim = Simulator::open(&folder.join("run")).unwrap();
    let text = aged_netlist(&job, &age_cell(&mut sim, &job).unwrap()).unwrap();
    let aged = folder.join("aged.sp");
    std::fs::write(&aged, &text).unwrap();
    let record = check_aged_netlist(&aged, &extracted).unwrap();
    assert!(record.profile.starts_with("probe ("), "{}", record.profile);
    assert!(record.profile.ends_with("probe.toml): 10 years at 150 C, duty 1, VDD 1.8 V, body bias 0 V"), "{}", record.profile);
    assert_eq!(record.card.path, setting.card_path);
    assert_eq!(record.profile_file.path, profile.path);
    assert!(Provenance::read(&netlist(INV)).is_err());

    // another extraction, a netlist not written by pufade age, and no file
    std::fs::write(&extracted, std::fs::read_to_string(netlist(INV)).unwrap() + "* changed\n").unwrap();
    let error = check_aged_netlist(&aged, &extracted).unwrap_err().to_string();
    assert!(error.contains("another extraction"), "{error}");
    let error = check_aged_netlist(&netlist(INV), &extracted).unwrap_err().to_string();
    assert!(error.contains("not written by this pufade age"), "{error}");
    assert!(check_aged_netlist(&folder.join("missing.sp"), &extracted).is_err());
}

// The card is copied so that it can change after the cell was aged, as
// pufade calibrate or pufade eq6 --write-card would change it.
#[test]
fn a_card_changed_after_ageing_stops_the_characteriser() {
    let folder = folder("age-card-changed");
    let extracted = folder.join("extracted");
    std::fs::create_dir_all(&extracted).unwrap();
    std::fs::copy(netlist(INV), extracted.join(format!("{INV}.spice"))).unwrap();
    let mut setting = setting();
    setting.card_path = folder.join("card.toml");
    std::fs::copy(root().join("models/nbti_sky130.toml"), &setting.card_path).unwrap();

    let profile = profile("card-changed", "");
    let job = job(&setting, INV, &extracted.join(format!("{INV}.spice")), &profile);
    let mut sim = Simulator::open(&folder.join("run")).unwrap();
    let text = aged_netlist(&job, &age_cell(&mut sim, &job).unwrap()).unwrap();
    let netlists = folder.join("netlists");
    std::fs::create_dir_all(netlists.join(AGED)).unwrap();
    std::fs::write(netlists.join(AGED).join(format!("{INV}.sp")), &text).unwrap();

    let card = std::fs::read_to_string(&setting.card_path).unwrap();
    let changed = card.replacen("a_mv = ", "a_mv = 1", 1);
    assert_ne!(card, changed);
    std::fs::write(&setting.card_path, changed).unwrap();
    let options = Options { extracted, netlists, out: folder.join("lib"), ..Options::default() };
    let pool = Pool::new(&folder.join("pool"), 1).unwrap();
    let error = format!("{:#}", characterize(&pool, &[setting.corner.clone()], &[INV.to_string()], &options).unwrap_err());
    let card_path = setting.card_path.display().to_string();
    assert!(error.contains("another model card") && error.contains(&card_path), "{error}");
}

// Forward body bias: inv_1's PMOS is stressed whenever A is low, so alpha is
// P(A = 0) = 0.5, and its shift carries Eq. 6 at +0.3 V,
// B(0.3) = (k exp(0.3 l) + m) / (k + m), on top of the zero-bias shift.
#[test]
fn a_forward_biased_inv_1_matches_a_hand_calculation() {
    let profile = Profile::load(root().join("tests/cases/profiles/inv_forward_bias.toml")).unwrap();
    let setting = setting();
    let job = job(&setting, INV, &netlist(INV), &profile);
    let mut sim = Simulator::open(&folder("age-inv-forward")).unwrap();
    let age = age_cell(&mut sim, &job).unwrap();

    // the last operating point ran with VPB 0.3 V below VPWR
    let vpb = sim.node_voltage("vpb").unwrap();
    assert!((vpb - (1.8 - 0.3)).abs() < 1e-9, "VPB at {vpb} V");

    let card = &setting.card;
    let bias = (card.k_pct * (card.l_per_v * 0.3).exp() + card.m_pct) / (card.k_pct + card.m_pct);
    assert!((bias - 2.05).abs() < 0.01, "B(0.3) = {bias}");
    let temperature = (card.ea_ev / 8.617333262e-5 * (1.0 / card.tref_k - 1.0 / 423.15)).exp();
    let t_s = 10.0 * 365.25 * 86400.0;
    let expected = card.a_mv * 1e-3 * temperature * bias * (0.5 * t_s / card.t0_s).powf(1.0 / 6.0);

    let (shifts, moved) = sources(&aged_netlist(&job, &age).unwrap(), INV);
    assert_eq!(moved, [Polarity::P]);
    let written = shifts["X1"];
    eprintln!("X1: {:.2} mV written, {:.2} mV expected", written * 1e3, expected * 1e3);
    assert!((age.devices[0].alpha - 0.5).abs() < 1e-12, "alpha {}", age.devices[0].alpha);
    assert!((written / expected - 1.0).abs() < 0.01, "{written} V against {expected} V");
}
