// Cells and run folders shared by the integration tests
#![allow(dead_code)]

use std::path::{Path, PathBuf};

use pufade::characterize::measure::Thresholds;
use pufade::characterize::run::CellJob;
use pufade::kit::{Corner, model_header};

pub const CORNER: &str = "tt_025C_1v80";

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn netlist(cell: &str) -> PathBuf {
    let fixture = root().join("tests/fixtures/spice").join(format!("{cell}.spice"));
    if fixture.is_file() { fixture } else { root().join("tests/cases/spice").join(format!("{cell}.spice")) }
}

pub fn job(cell: &str) -> CellJob {
    let corner = Corner::parse(CORNER).unwrap();
    let header = pufade::liberty::kit::kit_header().unwrap();
    CellJob {
        cell: cell.into(),
        header: model_header(&corner).unwrap(),
        corner,
        netlist: netlist(cell),
        template: root().join("decks/cell.sp"),
        grid: None,
        max_transition_ns: header.default_max_transition,
        thresholds: Thresholds::from_header(&header).unwrap(),
    }
}

pub fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    folder
}


pub fn empty_folder(name: &str) -> PathBuf {
    let folder = folder(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}
