use std::fmt;

#[derive(Debug, Clone)]
pub struct Document {
    pub items: Vec<Statement>,
}

#[derive(Debug, Clone)]
pub enum Statement {
    Group(Group),
    Simple(Simple),
    Complex(Complex),
    Comment(Comment),
}

#[derive(Debug, Clone)]
pub struct Group {
    pub name: String,
    pub args: Vec<String>,
    pub body: Vec<Statement>,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct Simple {
    pub name: String,
    pub value: String,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct Complex {
    pub name: String,
    pub args: Vec<String>,
    pub line: usize,
}

#[derive(Debug, Clone)]
pub struct Comment {
    pub text: String,
    pub line: usize,
}

// line numbers are where a node was read, so they take no part in equality
impl PartialEq for Group {
    fn eq(&self, other: &Self) -> bool {
        self.name == other.name && self.args == other.args && self.body == other.body
    }
}

impl PartialEq for Simple {
    fn eq(&self, other: &Self) -> bool {
        self.name == other.name && self.value == other.value
    }
}

impl PartialEq for Complex {
    fn eq(&self, other: &Self) -> bool {
        self.name == other.name && self.args == other.args
    }
}

impl PartialEq for Comment {
    fn eq(&self, other: &Self) -> bool {
        self.text == other.text
    }
}

impl PartialEq for Statement {
    fn eq(&self, other: &Self) -> bool {
        match (self, other) {
            (Statement::Group(a), Statement::Group(b)) => a == b,
            (Statement::Simple(a), Statement::Simple(b)) => a == b,
            (Statement::Complex(a), Statement::Complex(b)) => a == b,
            (Statement::Comment(a), Statement::Comment(b)) => a == b,
            _ => false,
        }
    }
}

impl PartialEq for Document {
    fn eq(&self, other: &Self) -> bool {
        self.items == other.items
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct ParseError {
    pub file: String,
    pub line: usize,
    pub message: String,
}

impl fmt::Display for ParseError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}:{}: {}", self.file, self.line, self.message)
    }
}

impl std::error::Error for ParseError {}

impl Statement {
    // statements made by a command carry no source line
    pub fn new_simple(name: &str, value: impl Into<String>) -> Statement {
        Statement::Simple(Simple {
            name: name.to_string(),
            value: value.into(),
            line: 0,
        })
    }

    pub fn new_complex(name: &str, args: Vec<String>) -> Statement {
        Statement::Complex(Complex {
            name: name.to_string(),
            args,
            line: 0,
        })
    }
}

impl Group {
    pub fn simple(&self, name: &str) -> Option<&Simple> {
        self.body.iter().find_map(|statement| match statement {
            Statement::Simple(simple) if simple.name == name => Some(simple),
            _ => None,
        })
    }

    pub fn complex(&self, name: &str) -> Option<&Complex> {
        self.body.iter().find_map(|statement| match statement {
            Statement::Complex(complex) if complex.name == name => Some(complex),
            _ => None,
        })
    }

    pub fn groups<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.body
            .iter()
            .filter_map(move |statement| match statement {
                Statement::Group(group) if group.name == name => Some(group),
                _ => None,
            })
    }
}

impl Document {
    pub fn library(&self) -> Option<&Group> {
        self.items.iter().find_map(|statement| match statement {
            Statement::Group(group) => Some(group),
            _ => None,
        })
    }
}
