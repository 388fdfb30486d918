pub mod char;
pub mod files;
pub mod liberty;
pub mod path;
pub mod sigma;
pub mod spice;
