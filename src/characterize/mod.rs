pub mod arcs;
pub mod grid;
pub mod measure;
pub mod run;
pub mod library;
pub mod refine;
pub mod report;
