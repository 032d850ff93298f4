pub mod ffi;
pub mod instance;
pub mod pool;

pub use instance::{RunEnd, Simulator};
pub use pool::Pool;
