use super::tree::{Document, Statement};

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
