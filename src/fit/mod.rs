//! Least-squares fits of the paper's equations.

pub mod eq4;
pub mod lm;

pub use eq4::{Eq4, fit_eq4, rd_pct};
