mod common;

use std::path::Path;

use common::{folder, netlist, root};
use pufade::bench::burnin::{BurninFigures, BurninProfile, Chains, INV, chains_csv, check_same_draws, nominal_threshold, run_deck};
use pufade::kit::{Corner, mismatch_header, model_header};
use pufade::nbti::Card;
use pufade::ngspice::Simulator;
use pufade::paths::PathCase;

// three chains a deck keep the test to a few seconds
const PROFILE: &str = "temperature_c = 125\nvdd_v = 1.8\nhours = 4.5\ninput_high_share = 0.5\nseeds = [1, 2]\nchains_per_deck = 3\n";

#[test]
fn two_small_decks_repeat_their_draws_and_add_up() {
    let profile = BurninProfile::parse(PROFILE, Path::new("burnin.toml")).unwrap();
    let card = Card::load(root().join("models/nbti_sky130.toml")).unwrap();
    let case = PathCase::load(&root().join("tests/cases/paths/chain11.toml")).unwrap();
    let cells = pufade::spice::parse_file(netlist(INV)).unwrap();
    let fresh = cells.subckt(INV).unwrap();
    let corner = Corner::parse("tt_025C_1v80").unwrap();
    let hot = Corner { temp_c: 125.0, ..corner.clone() };
    let template = root().join("decks/burnin.sp");

    let mut sim = Simulator::open(&folder("burnin-small")).unwrap();
    let nominal = (
        nominal_threshold(&mut sim, &case, fresh, &corner, &model_header(&corner).unwrap(), &template).unwrap(),
        nominal_threshold(&mut sim, &case, fresh, &hot, &model_header(&hot).unwrap(), &template).unwrap(),
    );
    let header = mismatch_header(&corner).unwrap();
    let chains = Chains::new(&case, fresh, &corner, &header, &template, 3).unwrap();
    let first = run_deck(&mut sim, &chains, 1, &card, &profile, nominal).unwrap();
    let again = run_deck(&mut sim, &chains, 1, &card, &profile, nominal).unwrap();
    let other = run_deck(&mut sim, &chains, 2, &card, &profile, nominal).unwrap();

    // copies differ, a seed repeats its draws, and another seed draws anew
    assert_ne!(first.fresh_vth[0], first.fresh_vth[1]);
    assert_eq!(first.fresh_vth, again.fresh_vth);
    assert_eq!(first.fresh_ps, again.fresh_ps);
    assert_ne!(first.fresh_vth, other.fresh_vth);

    // the sources leave the draws and BSIM's vth as they were
    check_same_draws(&first).unwrap();
    let mut moved = first.clone();
    moved.vth_after_alter[2][5] += 1e-6;
    assert!(check_same_draws(&moved).is_err());

    // chain 0's delay is the sum of its stage delays, fresh and burned in
    for (delay, stages) in [(first.fresh_ps[0], &first.stages_fresh_ps), (first.after_ps[0], &first.stages_after_ps)] {
        let sum: f64 = stages.iter().sum();
        assert_eq!(stages.len(), 11);
        assert!((delay - sum).abs() < 1e-9, "{delay} ps against {sum} ps");
    }
    assert!(first.after_ps.iter().zip(&first.fresh_ps).all(|(after, fresh)| after > fresh));

    // the figures against a second calculation from the CSV of every chain
    let runs = [first, other];
    let figures = BurninFigures::of(&runs).unwrap();
    let csv = chains_csv(&runs, "made in a test");
    let rows: Vec<(f64, f64)> = csv
        .lines()
        .skip(2)
        .map(|line| {
            let fields: Vec<f64> = line.split(',').map(|field| field.parse().unwrap()).collect();
            (fields[2], fields[3])
        })
        .collect();
    assert_eq!(rows.len(), 6);
    let stats = |values: Vec<f64>| {
        let mean = values.iter().sum::<f64>() / values.len() as f64;
        let sigma = (values.iter().map(|v| (v - mean) * (v - mean)).sum::<f64>() / (values.len() - 1) as f64).sqrt();
        (mean, sigma)
    };
    let (mean, sigma) = stats(rows.iter().map(|row| row.0).collect());
    assert!((mean - figures.mean_fresh_ps).abs() < 1e-5 && (sigma - figures.sigma_fresh_ps).abs() < 1e-5, "{mean} {sigma} {figures:?}");
    let (mean, sigma) = stats(rows.iter().map(|row| row.1).collect());
    assert!((mean - figures.mean_after_ps).abs() < 1e-5 && (sigma - figures.sigma_after_ps).abs() < 1e-5, "{mean} {sigma} {figures:?}");
}
