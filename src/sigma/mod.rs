pub mod lvf;
pub mod stats;
