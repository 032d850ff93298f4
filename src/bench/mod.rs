pub mod eq6;
pub mod idvg;
pub mod measure;
pub mod ring;
pub mod ring_ac;
pub mod session;
pub mod study;
pub mod report;
