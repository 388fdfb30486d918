use super::function::parse_function;
use super::tree::{Document, ParseError, Statement};
use super::units::time_unit;
use super::unquote;
use super::waveform;

#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct Counts {
    pub cells: usize,
    pub pins: usize,
    pub timing: usize,
    pub tables: usize,
}

pub fn count(doc: &Document) -> Counts {
    let mut counts = Counts::default();
    tally(&doc.items, &mut counts);
    counts
}

// the library's driver waveform, read so that a garbled one is refused with its line
pub fn waveform(doc: &Document, file: &str) -> Result<(), ParseError> {
    match doc.library() {
        Some(library) if library.name == "library" => {
            waveform::read(library, time_unit(library), file).map(|_| ())
        }
        _ => Ok(()),
    }
}

// Every `when` of a timing group must read as a function, so that a tool that takes the group
// under case analysis meets the state it names.
pub fn conditions(doc: &Document, file: &str) -> Result<(), ParseError> {
    fn walk(items: &[Statement], file: &str) -> Result<(), ParseError> {
        for item in items {
            let Statement::Group(group) = item else {
                continue;
            };
            if group.name == "timing" {
                if let Some(simple) = group.simple("when") {
                    parse_function(&unquote(&simple.value)).map_err(|message| ParseError {
                        file: file.to_string(),
                        line: simple.line,
                        message: format!("when {}: {message}", simple.value),
                    })?;
                }
            }
            walk(&group.body, file)?;
        }
        Ok(())
    }
    walk(&doc.items, file)
}

fn tally(items: &[Statement], counts: &mut Counts) {
    for item in items {
        let Statement::Group(group) = item else {
            continue;
        };
        match group.name.as_str() {
            "cell" => counts.cells += 1,
            "pin" => counts.pins += 1,
            "timing" => counts.timing += 1,
            _ => {}
        }
        if group.complex("values").is_some() {
            counts.tables += 1;
        }
        tally(&group.body, counts);
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse;

    #[test]
    fn counts_at_any_depth() {
        let text = "library (x) {\n  cell (a) {\n    pin (A) {\n      timing () {\n        cell_rise (t) {\n          \
                    values (\"1\");\n        }\n      }\n      internal_power () {\n        rise_power (t) {\n          \
                    values (\"2\");\n        }\n      }\n    }\n    test_cell () {\n      pin (A) {\n      }\n    }\n  }\n}\n";
        let counts = count(&parse(text, "test.lib").unwrap());
        assert_eq!(
            counts,
            Counts {
                cells: 1,
                pins: 2,
                timing: 1,
                tables: 2
            }
        );
    }
}
