pub mod measure;
pub mod ring;
pub mod session;
