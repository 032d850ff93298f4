use std::path::{Path, PathBuf};

use pufade::bench::ring::{BenchEnv, Point, Ring, STEP_S};
use pufade::fit::rd_pct;
use pufade::nbti::Card;
use pufade::ngspice::Pool;

#[test]
fn ac_to_dc_ratio_against_single_device_sensitivities() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let run = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ring-ac-hand");
    let env = BenchEnv::from_env("tt_125C_1v80", &run).unwrap();
    let card = Card::load(root.join("models/nbti_sky130.toml")).unwrap();
    let ring = Ring::new(env.header.clone(), &env.netlist, env.corner.clone(), card.clone()).unwrap();
    let pool = Pool::new(&PathBuf::from(&run).join("workers"), 0).unwrap();

    let figures = ring.ac_bench(&pool).unwrap();
    let measured = figures.rd_ac_pct / figures.rd_dc_pct;

    // each PMOS alone at the full DC shift of 1,000 s
    let singles: Vec<Vec<_>> = figures
        .alphas
        .iter()
        .map(|d| vec![pufade::bench::ring::StressedPmos { alpha: 1.0, ..d.clone() }])
        .collect();
    let fresh = [Point { stress_s: 0.0, step_s: STEP_S }];
    let aged = [Point { stress_s: 1e3, step_s: STEP_S }];
    let mut sets: Vec<(&[_], &[Point])> = vec![(&[], &fresh)];
    sets.extend(singles.iter().map(|s| (s.as_slice(), &aged[..])));
    let runs = ring.frequencies_sets(&pool, &sets);
    let f0 = *runs[0][0].as_ref().unwrap();
    let single_rd: Vec<f64> = runs[1..].iter().map(|r| rd_pct(f0, *r[0].as_ref().unwrap()).unwrap()).collect();

    // R_D is close to linear in small shifts, so each device adds its own share,
    // scaled by alpha^n under AC stress
    let n = card.n();
    let dc: f64 = figures.alphas.iter().zip(&single_rd).filter(|(d, _)| card.is_stressed(d.vgs, env.corner.vdd)).map(|(_, r)| r).sum();
    let ac: f64 = figures.alphas.iter().zip(&single_rd).map(|(d, r)| r * d.alpha.powf(n)).sum();
    let predicted = ac / dc;
    eprintln!("single-device R_D (%): {single_rd:?}");
    eprintln!("AC/DC ratio: measured {measured:.4}, predicted {predicted:.4}");
    assert!((measured / predicted - 1.0).abs() < 0.15, "measured {measured}, predicted {predicted}");
}
