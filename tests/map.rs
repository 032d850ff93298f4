// Yosys maps the adder onto the committed libraries and proves it equal to its RTL

mod common;

use std::fs;
use std::path::PathBuf;

use common::{empty_folder, root};

use pufade::map::{MIN_KINDS, check_library, library_cells, map_and_prove, map_and_prove_against};

const TOP: &str = "adder_compare";

fn rtl() -> PathBuf {
    root().join("tests/cases/mapping/adder_compare.v")
}

fn library(corner: &str) -> PathBuf {
    root().join("liberty").join(format!("pufade_{corner}.lib"))
}

fn maps_and_proves(corner: &str) {
    let library = library(corner);
    let folder = empty_folder(&format!("map-{corner}"));
    let mapping = check_library(&library, &rtl(), TOP, &folder).unwrap();

    let cells = library_cells(&library).unwrap();
    assert!(mapping.kinds() >= MIN_KINDS, "{:?}", mapping.lines());
    assert!(mapping.cells.keys().all(|cell| cells.contains(cell)), "{:?}", mapping.lines());
    let log = fs::read_to_string(folder.join("yosys.log")).unwrap();
    assert!(log.contains("Equivalence successfully proven!"), "{log}");
}

#[test]
fn adder_maps_onto_the_25c_library() {
    maps_and_proves("tt_025C_1v80");
}

#[test]
fn adder_maps_onto_the_150c_library() {
    maps_and_proves("tt_150C_1v80");
}

#[test]
fn a_garbled_library_fails() {
    let garbled = root().join("tests/cases/liberty/open_group.lib");
    let folder = empty_folder("map-garbled");
    assert!(check_library(&garbled, &rtl(), TOP, &folder).is_err());

    // Yosys must refuse it too when the parser is not asked first
    let error = format!("{:#}", map_and_prove(&garbled, &rtl(), TOP, &folder).unwrap_err());
    assert!(error.contains("yosys"), "{error}");
}

#[test]
fn a_gold_that_differs_fails_the_proof() {
    let text = fs::read_to_string(rtl()).unwrap();
    let variants = [
        ("assign equal = &match;", "assign equal = &match[2:0];"),
        ("assign out = sel ? c : sum;", "assign out = sel ? sum : c;"),
    ];
    for (index, (right, wrong)) in variants.iter().enumerate() {
        assert!(text.contains(right), "{right}");
        let folder = empty_folder(&format!("map-wrong-gold-{index}"));
        let gold = folder.join("gold.v");
        fs::write(&gold, text.replace(right, wrong)).unwrap();

        let error = format!("{:#}", map_and_prove_against(&library("tt_025C_1v80"), &rtl(), &gold, TOP, &folder).unwrap_err());
        assert!(error.contains("unproven"), "{error}");
    }
}

#[test]
fn an_unknown_top_fails() {
    let folder = empty_folder("map-unknown-top");
    let error = format!("{:#}", map_and_prove(&library("tt_025C_1v80"), &rtl(), "adder", &folder).unwrap_err());
    assert!(error.contains("ERROR:"), "{error}");
}
