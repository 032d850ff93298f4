//! SPICE netlists of standard cells

pub mod aged;
pub mod flat;
pub mod netlist;
pub mod template;

pub use aged::{Provenance, Source, check_aged_netlist, has_nbti_sources, write_aged};
pub use flat::{FlatMos, TopInstance, ensure_fresh, flatten_mos};
pub use netlist::{
    Element, ElementKind, Netlist, Polarity, Subckt, parse_file, parse_number, parse_str,
};
pub use template::render;

#[cfg(test)]
pub(crate) fn case_path(file: &str) -> std::path::PathBuf {
    std::path::Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/spice")
        .join(file)
}
