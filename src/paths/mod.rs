//! Paths timed by OpenSTA from our libraries against whole-path ngspice runs

pub mod case;
pub mod figures;
pub mod spice;

pub use case::{Net, PathCase, Stage};
