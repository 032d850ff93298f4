//! Least-squares fits and their tables

pub mod eq4;
pub mod eq6;
pub mod lm;
pub mod table;

pub use eq4::{Eq4, fit_eq4, rd_pct, ring_points};
pub use eq6::{Eq6, fit_eq6};
