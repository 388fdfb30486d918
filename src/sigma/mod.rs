pub mod histogram;
pub mod lvf;
pub mod mc;
pub mod mismatch;
pub mod playback;
pub mod run;
pub mod sensitivity;
pub mod stats;
