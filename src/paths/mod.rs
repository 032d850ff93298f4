//! Paths timed by OpenSTA from our libraries against whole-path ngspice runs

pub mod bench;
pub mod case;
pub mod classes;
pub mod figures;
pub mod histograms;
pub mod netlist;
pub mod spice;
pub mod sta;
pub mod timing;

pub use case::{Net, PathCase, Stage};
pub use timing::{PathFiles, StaPath, StaStage, time_files, time_path, write_files};
