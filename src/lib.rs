//! Ages sky130_fd_sc_hd cells with a PMOS NBTI model and measures them in ngspice.

pub mod bench;
pub mod characterize;
pub mod fit;
pub mod histogram;
pub mod kit;
pub mod liberty;
pub mod map;
pub mod models;
pub mod nbti;
pub mod paths;
pub mod ngspice;
pub mod report;
pub mod spice;
