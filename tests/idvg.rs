use std::path::{Path, PathBuf};

use pufade::bench::idvg::{CHECK_GATE_V, Idvg, REQUESTED_SHIFT_V, current_at};
use pufade::kit::{Corner, model_header};
use pufade::ngspice::Pool;

const CORNER: &str = "tt_125C_1v80";

fn run_folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}

#[test]
fn aged_current_is_the_fresh_current_at_the_moved_gate() {
    let corner = Corner::parse(CORNER).unwrap();
    let netlist = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/spice/sky130_fd_sc_hd__inv_1.spice");
    let bench = Idvg::new(model_header(&corner).unwrap(), &netlist, corner.clone()).unwrap();
    let pool = Pool::new(&run_folder("idvg"), 2).unwrap();
    let (fresh, aged) = bench.sweeps(&pool).unwrap();

    let vgs = CHECK_GATE_V - corner.vdd;
    let aged_current = current_at(&aged.pmos, vgs).unwrap();
    let fresh_moved = current_at(&fresh.pmos, vgs + REQUESTED_SHIFT_V).unwrap();
    let error_pct = (aged_current / fresh_moved - 1.0).abs() * 100.0;
    assert!(
        error_pct < 1.0,
        "aged {aged_current:e} A at Vgs = {vgs} V against fresh {fresh_moved:e} A at the moved gate: {error_pct}%"
    );

    // at the same gate the shift must cost current, or the check above proves nothing
    let fresh_same = current_at(&fresh.pmos, vgs).unwrap();
    assert!(aged_current < 0.95 * fresh_same, "aged {aged_current:e} A against fresh {fresh_same:e} A");
}
