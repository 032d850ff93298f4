// Reading and writing Liberty

pub mod families;
pub mod function;
pub mod kit;
pub mod merge;
pub mod model;
pub mod parser;
pub mod supplies;
pub mod tables;
pub mod worst;
pub mod writer;

pub use parser::{Attribute, Group, Value};
