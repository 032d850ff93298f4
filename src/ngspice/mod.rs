pub mod ffi;
pub mod instance;
pub mod pool;

pub use instance::Simulator;
pub use pool::Pool;
