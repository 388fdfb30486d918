pub mod chain;
pub mod timed;
