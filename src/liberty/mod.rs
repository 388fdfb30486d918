pub mod check;
pub mod function;
pub mod interp;
pub mod lexer;
pub mod merge;
pub mod parser;
pub mod scale;
pub mod subset;
pub mod text;
pub mod tree;
pub mod units;
pub mod view;
pub mod writer;

pub use parser::{parse, read};
pub use text::{number, numbers, unquote};
pub use tree::*;
pub use view::library;
pub use writer::write;
