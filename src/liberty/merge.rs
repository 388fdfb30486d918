use super::subset::library_of;
use super::text::{number, numbers, unquote};
use super::tree::{Complex, Document, Group, Simple, Statement};
use super::units::{capacitive_scale, scale};

const UNITS: [(&str, &str); 5] = [
    ("time_unit", "s"),
    ("voltage_unit", "V"),
    ("current_unit", "A"),
    ("pulling_resistance_unit", "ohm"),
    ("leakage_power_unit", "W"),
];

pub struct Source<'a> {
    pub doc: &'a Document,
    pub file: &'a str,
}

#[derive(Debug)]
pub struct Merged {
    pub document: Document,
    pub added_cells: Vec<String>,
    pub shared_cells: Vec<String>,
    pub notes: Vec<String>,
}

pub fn merge(first: &Source, second: &Source) -> Result<Merged, Vec<String>> {
    let a = library_of(first.doc, first.file).map_err(|error| vec![error])?;
    let b = library_of(second.doc, second.file).map_err(|error| vec![error])?;
    let sides = Sides {
        a,
        b,
        a_file: first.file,
        b_file: second.file,
    };
    let mut refusals = Vec::new();
    let mut notes = Vec::new();

    // units
    for (name, base) in UNITS {
        sides.unit(name, base, &mut refusals);
    }
    sides.capacitive_unit(&mut refusals);

    // thresholds, derate, nominal point
    let mut pinned: Vec<&str> = Vec::new();
    for group in [a, b] {
        for simple in simples(group) {
            if is_pinned(&simple.name) && !pinned.contains(&simple.name.as_str()) {
                pinned.push(&simple.name);
            }
        }
    }
    for name in pinned {
        sides.simple(name, &mut refusals);
    }

    // library groups and cells
    let mut header_additions = Vec::new();
    let mut cell_additions = Vec::new();
    let mut added_cells = Vec::new();
    let mut shared_cells = Vec::new();
    for statement in &b.body {
        match statement {
            Statement::Group(group) => {
                let counterpart =
                    a.body.iter().filter_map(as_group).find(|other| {
                        other.name == group.name && same_args(&other.args, &group.args)
                    });
                let label = format!("{} ({})", group.name, group.args.join(", "));
                match counterpart {
                    Some(other) => {
                        if let Some(difference) =
                            difference(&other.body, &group.body, first.file, second.file)
                        {
                            refusals.push(format!(
                                "{label} differs between {}:{} and {}:{}: {difference}",
                                first.file, other.line, second.file, group.line
                            ));
                        } else if group.name == "cell" {
                            shared_cells.push(group.args.join(", "));
                        }
                    }
                    None if group.name == "operating_conditions" => refusals.push(format!(
                        "{label} of {}:{} is absent from {}",
                        second.file, group.line, first.file
                    )),
                    None if group.name == "cell" => {
                        added_cells.push(group.args.join(", "));
                        cell_additions.push(statement.clone());
                    }
                    None => header_additions.push(statement.clone()),
                }
            }
            Statement::Simple(simple) if !is_pinned(&simple.name) && !is_unit(&simple.name) => {
                match a.simple(&simple.name) {
                    Some(other) if !same_value(&other.value, &simple.value) => notes.push(format!(
                        "{} is {} at {}:{} and {} at {}:{}, and the first is kept",
                        simple.name,
                        other.value,
                        first.file,
                        other.line,
                        simple.value,
                        second.file,
                        simple.line
                    )),
                    Some(_) => {}
                    None => header_additions.push(statement.clone()),
                }
            }
            Statement::Complex(complex) if complex.name != "capacitive_load_unit" => {
                let counterpart = complexes(a)
                    .find(|other| other.name == complex.name && same_key(other, complex));
                match counterpart {
                    Some(other) if !same_args(&other.args, &complex.args) => notes.push(format!(
                        "{} ({}) at {}:{} and ({}) at {}:{}, and the first is kept",
                        complex.name,
                        other.args.join(", "),
                        first.file,
                        other.line,
                        complex.args.join(", "),
                        second.file,
                        complex.line
                    )),
                    Some(_) => {}
                    None => header_additions.push(statement.clone()),
                }
            }
            _ => {}
        }
    }
    for group in a.body.iter().filter_map(as_group) {
        let in_second = b
            .body
            .iter()
            .filter_map(as_group)
            .any(|other| other.name == group.name && same_args(&other.args, &group.args));
        if group.name == "operating_conditions" && !in_second {
            refusals.push(format!(
                "operating_conditions ({}) of {}:{} is absent from {}",
                group.args.join(", "),
                first.file,
                group.line,
                second.file
            ));
        }
    }
    if !refusals.is_empty() {
        return Err(refusals);
    }

    let first_cell = a
        .body
        .iter()
        .position(|statement| as_group(statement).is_some_and(|group| group.name == "cell"))
        .unwrap_or(a.body.len());
    let after_last_cell = a
        .body
        .iter()
        .rposition(|statement| as_group(statement).is_some_and(|group| group.name == "cell"))
        .map_or(a.body.len(), |position| position + 1);
    let mut body = Vec::with_capacity(a.body.len() + header_additions.len() + cell_additions.len());
    for (position, statement) in a.body.iter().enumerate() {
        if position == first_cell {
            body.append(&mut header_additions);
        }
        if position == after_last_cell {
            body.append(&mut cell_additions);
        }
        body.push(statement.clone());
    }
    body.append(&mut header_additions);
    body.append(&mut cell_additions);

    let mut document = first.doc.clone();
    for item in &mut document.items {
        if let Statement::Group(group) = item {
            group.body = body;
            break;
        }
    }
    Ok(Merged {
        document,
        added_cells,
        shared_cells,
        notes,
    })
}

struct Sides<'a> {
    a: &'a Group,
    b: &'a Group,
    a_file: &'a str,
    b_file: &'a str,
}

impl Sides<'_> {
    fn describe_simple(&self, simple: Option<&Simple>, file: &str) -> String {
        match simple {
            Some(simple) => format!("{} at {file}:{}", simple.value, simple.line),
            None => format!("absent from {file}"),
        }
    }

    fn refuse(&self, name: &str, first: String, second: String, refusals: &mut Vec<String>) {
        refusals.push(format!("{name} differs: {first}, {second}"));
    }

    // A simple attribute must be absent from both or present in both with values that agree.
    fn compare(
        &self,
        name: &str,
        agree: &dyn Fn(&Simple, &Simple) -> bool,
        refusals: &mut Vec<String>,
    ) {
        let first = self.a.simple(name);
        let second = self.b.simple(name);
        let same = match (first, second) {
            (Some(x), Some(y)) => agree(x, y),
            (None, None) => true,
            _ => false,
        };
        if !same {
            self.refuse(
                name,
                self.describe_simple(first, self.a_file),
                self.describe_simple(second, self.b_file),
                refusals,
            );
        }
    }

    fn simple(&self, name: &str, refusals: &mut Vec<String>) {
        self.compare(name, &|x, y| same_value(&x.value, &y.value), refusals);
    }

    fn unit(&self, name: &str, base: &str, refusals: &mut Vec<String>) {
        let size = |simple: &Simple| scale(unquote(&simple.value).trim(), base);
        let agree = |x: &Simple, y: &Simple| match (size(x), size(y)) {
            (Some(p), Some(q)) => close(p, q),
            _ => same_value(&x.value, &y.value),
        };
        self.compare(name, &agree, refusals);
    }

    fn capacitive_unit(&self, refusals: &mut Vec<String>) {
        let name = "capacitive_load_unit";
        let first = self.a.complex(name);
        let second = self.b.complex(name);
        let same = match (first, second) {
            (Some(x), Some(y)) => match (capacitive_size(&x.args), capacitive_size(&y.args)) {
                (Some(p), Some(q)) => close(p, q),
                _ => same_args(&x.args, &y.args),
            },
            (None, None) => true,
            _ => false,
        };
        if !same {
            let describe = |complex: Option<&Complex>, file: &str| match complex {
                Some(complex) => {
                    format!("({}) at {file}:{}", complex.args.join(", "), complex.line)
                }
                None => format!("absent from {file}"),
            };
            self.refuse(
                name,
                describe(first, self.a_file),
                describe(second, self.b_file),
                refusals,
            );
        }
    }
}

// Liberty allows any count before the unit, as in (1000, ff), where the typed view takes 1, 10 or 100.
fn capacitive_size(args: &[String]) -> Option<f64> {
    let [count, unit] = args else {
        return None;
    };
    let count = number(count).ok().filter(|count| *count > 0.0)?;
    let unit = capacitive_scale(&["1".to_string(), unit.clone()])?;
    Some(count * unit)
}

fn is_unit(name: &str) -> bool {
    UNITS.iter().any(|(unit, _)| *unit == name)
}

fn is_pinned(name: &str) -> bool {
    name.contains("_threshold_pct_")
        || name.starts_with("nom_")
        || name == "slew_derate_from_library"
        || name == "default_operating_conditions"
        || name == "delay_model"
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
}

fn as_group(statement: &Statement) -> Option<&Group> {
    match statement {
        Statement::Group(group) => Some(group),
        _ => None,
    }
}

fn simples(group: &Group) -> impl Iterator<Item = &Simple> {
    group.body.iter().filter_map(|statement| match statement {
        Statement::Simple(simple) => Some(simple),
        _ => None,
    })
}

fn complexes(group: &Group) -> impl Iterator<Item = &Complex> {
    group.body.iter().filter_map(|statement| match statement {
        Statement::Complex(complex) => Some(complex),
        _ => None,
    })
}

// voltage_map (VDD, 1.2) is keyed by its first argument and define (name, group, type) by two
fn same_key(a: &Complex, b: &Complex) -> bool {
    let width = if a.name == "define" { 2 } else { 1 };
    let key = |complex: &Complex| -> Vec<String> {
        complex
            .args
            .iter()
            .take(width)
            .map(|arg| unquote(arg).trim().to_string())
            .collect()
    };
    key(a) == key(b)
}

// Numbers compare by value, so 1.2 equals 1.20 and 1.2e0, and text compares without its quotes.
pub fn same_value(a: &str, b: &str) -> bool {
    if a == b {
        return true;
    }
    match (numbers(a), numbers(b)) {
        (Ok(x), Ok(y)) => x == y,
        _ => unquote(a).trim() == unquote(b).trim(),
    }
}

fn same_args(a: &[String], b: &[String]) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| same_value(x, y))
}

// first difference of two bodies, comments left aside
pub fn difference(a: &[Statement], b: &[Statement], a_file: &str, b_file: &str) -> Option<String> {
    let kept = |items: &[Statement]| -> Vec<Statement> {
        items
            .iter()
            .filter(|statement| !matches!(statement, Statement::Comment(_)))
            .cloned()
            .collect()
    };
    let (a, b) = (kept(a), kept(b));
    for (x, y) in a.iter().zip(&b) {
        let found = match (x, y) {
            (Statement::Simple(p), Statement::Simple(q)) => {
                (p.name != q.name || !same_value(&p.value, &q.value)).then(|| {
                    format!(
                        "{} : {} at {a_file}:{} against {} : {} at {b_file}:{}",
                        p.name, p.value, p.line, q.name, q.value, q.line
                    )
                })
            }
            (Statement::Complex(p), Statement::Complex(q)) => {
                (p.name != q.name || !same_args(&p.args, &q.args)).then(|| {
                    format!(
                        "{} at {a_file}:{} against {} at {b_file}:{}",
                        p.name, p.line, q.name, q.line
                    )
                })
            }
            (Statement::Group(p), Statement::Group(q)) => {
                if p.name != q.name || !same_args(&p.args, &q.args) {
                    Some(format!(
                        "{} ({}) at {a_file}:{} against {} ({}) at {b_file}:{}",
                        p.name,
                        p.args.join(", "),
                        p.line,
                        q.name,
                        q.args.join(", "),
                        q.line
                    ))
                } else {
                    difference(&p.body, &q.body, a_file, b_file)
                }
            }
            _ => Some(format!(
                "{} at {a_file}:{} against {} at {b_file}:{}",
                label(x),
                line(x),
                label(y),
                line(y)
            )),
        };
        if found.is_some() {
            return found;
        }
    }
    match a.len().cmp(&b.len()) {
        std::cmp::Ordering::Greater => Some(format!(
            "{} at {a_file}:{} has no counterpart",
            label(&a[b.len()]),
            line(&a[b.len()])
        )),
        std::cmp::Ordering::Less => Some(format!(
            "{} at {b_file}:{} has no counterpart",
            label(&b[a.len()]),
            line(&b[a.len()])
        )),
        std::cmp::Ordering::Equal => None,
    }
}

fn label(statement: &Statement) -> String {
    match statement {
        Statement::Group(group) => format!("group {}", group.name),
        Statement::Simple(simple) => simple.name.clone(),
        Statement::Complex(complex) => complex.name.clone(),
        Statement::Comment(_) => "comment".to_string(),
    }
}

fn line(statement: &Statement) -> usize {
    match statement {
        Statement::Group(group) => group.line,
        Statement::Simple(simple) => simple.line,
        Statement::Complex(complex) => complex.line,
        Statement::Comment(comment) => comment.line,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse;

    #[test]
    fn values_compare_by_number_and_text() {
        assert!(same_value("1.2", "1.20"));
        assert!(same_value("1.2", "1.2e0"));
        assert!(same_value("\"0.5, 1\"", "\"0.50, 1.0\""));
        assert!(same_value("\"1ns\"", "1ns"));
        assert!(!same_value("1.2", "1.21"));
        assert!(!same_value("\"0.5, 1\"", "\"0.5, 1, 2\""));
        assert!(!same_value("\"1ns\"", "\"1ps\""));
    }

    #[test]
    fn capacitive_units_by_size() {
        let units =
            |count: &str, unit: &str| capacitive_size(&[count.to_string(), unit.to_string()]);
        assert_eq!(units("1", "pf"), units("1000", "ff"));
        assert_ne!(units("1", "pf"), units("1", "ff"));
        assert_eq!(units("0", "pf"), None);
        assert_eq!(units("1", "farad"), None);
    }

    #[test]
    fn difference_names_each_side_in_order() {
        let a = parse(
            "library (x) {\n  area : 1;\n  pin (A) {\n    capacitance : 0.002;\n  }\n}\n",
            "a.lib",
        )
        .unwrap();
        let b = parse(
            "library (x) {\n  area : 1.0;\n  pin (A) {\n    capacitance : 0.003;\n  }\n}\n",
            "b.lib",
        )
        .unwrap();
        let body = |doc: &Document| doc.library().unwrap().body.clone();
        assert_eq!(
            difference(&body(&a), &body(&b), "a.lib", "b.lib").unwrap(),
            "capacitance : 0.002 at a.lib:4 against capacitance : 0.003 at b.lib:4"
        );
        assert_eq!(
            difference(&body(&b), &body(&a), "b.lib", "a.lib").unwrap(),
            "capacitance : 0.003 at b.lib:4 against capacitance : 0.002 at a.lib:4"
        );
        assert_eq!(difference(&body(&a), &body(&a), "a.lib", "a.lib"), None);

        let longer = parse("library (x) {\n  area : 1;\n  pin (A) {\n    capacitance : 0.002;\n  }\n  pin (B) {\n  }\n}\n", "c.lib").unwrap();
        assert_eq!(
            difference(&body(&a), &body(&longer), "a.lib", "c.lib").unwrap(),
            "group pin at c.lib:6 has no counterpart"
        );
        assert_eq!(
            difference(&body(&longer), &body(&a), "c.lib", "a.lib").unwrap(),
            "group pin at c.lib:6 has no counterpart"
        );
    }

    #[test]
    fn comments_take_no_part() {
        let a = parse("library (x) {\n  /* one */\n  area : 1;\n}\n", "a.lib").unwrap();
        let b = parse("library (x) {\n  area : 1;\n  // two\n}\n", "b.lib").unwrap();
        let body = |doc: &Document| doc.library().unwrap().body.clone();
        assert_eq!(difference(&body(&a), &body(&b), "a.lib", "b.lib"), None);
    }

    #[test]
    fn second_library_must_be_a_library() {
        let a = parse("library (x) {\n  area : 1;\n}\n", "a.lib").unwrap();
        let b = parse("cell (y) {\n  area : 1;\n}\n", "b.lib").unwrap();
        let refusals = merge(
            &Source {
                doc: &a,
                file: "a.lib",
            },
            &Source {
                doc: &b,
                file: "b.lib",
            },
        )
        .unwrap_err();
        assert_eq!(refusals, ["b.lib: no library group"]);
    }
}
