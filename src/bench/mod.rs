pub mod measure;
pub mod ring;
