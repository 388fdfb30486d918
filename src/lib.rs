pub mod char;
pub mod liberty;
pub mod spice;
