pub mod lvf;
pub mod mc;
pub mod run;
pub mod stats;
