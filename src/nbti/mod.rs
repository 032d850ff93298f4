//! PMOS NBTI model and stress analysis

pub mod model;
pub mod stress;

pub use model::{Card, Stress};
pub use stress::{DeviceBias, classify, pmos_vgs};
