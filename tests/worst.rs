use std::path::PathBuf;

use pufade::liberty::worst::{CornerLibrary, rank};

fn sample(corner: &str) -> CornerLibrary {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join(format!("liberty/pufade_{corner}.lib"));
    CornerLibrary::load(&path).unwrap()
}

// the committed samples of the four hot corners, forwards and backwards
#[test]
fn the_hot_samples_name_the_150_c_aged_corner_in_either_order() {
    let corners = ["tt_150C_1v80", "tt_150C_1v80_aged10y", "tt_125C_1v80", "tt_125C_1v80_aged10y"];
    let forwards: Vec<CornerLibrary> = corners.iter().map(|c| sample(c)).collect();
    let backwards: Vec<CornerLibrary> = corners.iter().rev().map(|c| sample(c)).collect();
    let first = rank(&forwards).unwrap();
    let second = rank(&backwards).unwrap();
    assert_eq!(first, second);
    assert_eq!(first.worst().corner, "tt_150C_1v80_aged10y");
    assert_eq!(first.corners[1].corner, "tt_125C_1v80_aged10y");
    assert!(first.left_out.is_empty(), "{:?}", first.left_out);
    assert_eq!(first.arcs, 48);
}
