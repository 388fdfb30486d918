pub mod lvf;
pub mod mc;
pub mod stats;
