pub mod lvf;
pub mod mc;
pub mod playback;
pub mod run;
pub mod stats;
