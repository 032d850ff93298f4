//! PMOS NBTI model, stress analysis, mission profiles and ageing

pub mod age;
pub mod model;
pub mod profile;
pub mod stress;

pub use model::{Card, Stress};
pub use profile::Profile;
pub use stress::{DeviceBias, classify, pmos_vgs};
