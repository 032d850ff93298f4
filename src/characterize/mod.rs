pub mod arcs;
pub mod grid;
pub mod measure;
pub mod run;
pub mod library;
pub mod refine;
pub mod process_report;
pub mod report;
