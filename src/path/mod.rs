pub mod capacitance_study;
pub mod chain;
pub mod gate;
pub mod global;
pub mod sigma;
pub mod stages;
pub mod study;
pub mod timed;
