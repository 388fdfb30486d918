pub mod cache;
pub mod expression;
pub mod kit;
pub mod output;
pub mod pool;
mod process;
pub mod statements;

pub use kit::Simulator;
pub use pool::{run_all, Job, Outcome};
