use super::scale::format_number;
use super::subset::library_of;
use super::template;
use super::text::{number, same_args, same_value, unquote};
use super::tree::{Complex, Document, Group, Simple, Statement};
use super::units::{capacitive_scale, scale, time_unit};
use super::waveform::{self, Waveform};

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

    // driver waveform
    sides.waveform(&mut refusals);
    let left_out = waveform_groups(b);

    // templates of one name and other content
    let mut renames = renames(&sides, &left_out);

    // library groups and cells
    let mut header_additions = Vec::new();
    let mut cell_additions = Vec::new();
    let mut added_cells = Vec::new();
    let mut shared_cells = Vec::new();
    for statement in &b.body {
        match statement {
            Statement::Group(group) if left_out.iter().any(|left| std::ptr::eq(*left, group)) => {}
            Statement::Group(group)
                if renames
                    .iter()
                    .any(|rename| std::ptr::eq(rename.second, group)) =>
            {
                header_additions.push(renamed(statement, &mut renames));
            }
            Statement::Group(group) => {
                let counterpart = counterpart(a, group);
                let label = format!("{} ({})", group.name, group.args.join(", "));
                match counterpart {
                    Some(other) => {
                        if let Some(difference) =
                            difference(&other.body, &group.body, first.file, second.file)
                                .or_else(|| sides.template_reading(group, &renames))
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
                        cell_additions.push(renamed(statement, &mut renames));
                    }
                    None => header_additions.push(renamed(statement, &mut renames)),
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
        if group.name == "operating_conditions" && counterpart(b, group).is_none() {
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
    header_additions.retain(|statement| {
        !renames.iter().any(|rename| {
            rename.tables == 0
                && matches!(statement, Statement::Group(group)
                    if group.name == rename.second.name && group.args == [rename.to.clone()])
        })
    });
    let renamed_notes = renames.iter().map(|rename| {
        let outcome = if rename.tables == 0 {
            format!(
                "no table of {} that is written names it, so it is left out",
                second.file
            )
        } else {
            format!(
                "the second is written as {} with the {} tables of {} that name it",
                rename.to, rename.tables, second.file
            )
        };
        format!(
            "{} ({}) differs between {}:{} and {}:{}: {}, and {outcome}",
            rename.second.name,
            template::name_of(rename.second),
            first.file,
            rename.first.line,
            second.file,
            rename.second.line,
            rename.difference,
        )
    });
    notes.splice(0..0, renamed_notes);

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

struct Rename<'a> {
    first: &'a Group,
    second: &'a Group,
    to: String,
    difference: String,
    tables: usize,
}

// A template of the second library whose name the first holds with other content takes the
// first name NAME_2, NAME_3 and so on that no template of any kind holds in either library,
// because the typed view looks a table's template up by name alone.
fn renames<'a>(sides: &Sides<'a>, left_out: &[&Group]) -> Vec<Rename<'a>> {
    let mut renames: Vec<Rename> = Vec::new();
    for second in sides.b.body.iter().filter_map(as_group) {
        if !template::is_template(second) || left_out.iter().any(|left| std::ptr::eq(*left, second))
        {
            continue;
        }
        let Some(first) = counterpart(sides.a, second) else {
            continue;
        };
        let Some(difference) = difference(&first.body, &second.body, sides.a_file, sides.b_file)
        else {
            continue;
        };
        let base = template::name_of(second);
        let taken = |name: &str| {
            [sides.a, sides.b].iter().any(|library| {
                library.body.iter().filter_map(as_group).any(|group| {
                    template::is_template(group) && same_value(&template::name_of(group), name)
                })
            }) || renames.iter().any(|rename| rename.to == name)
        };
        let to = (2..)
            .map(|count| format!("{base}_{count}"))
            .find(|name| !taken(name))
            .expect("some name is free");
        renames.push(Rename {
            first,
            second,
            to,
            difference,
            tables: 0,
        });
    }
    renames
}

// The second library's waveform table, and its template where no other table names it. Merge
// goes on only where the first library's waveform equals it, and writes that one.
fn waveform_groups(library: &Group) -> Vec<&Group> {
    let tables: Vec<&Group> = library.groups("normalized_driver_waveform").collect();
    let others: Vec<&Group> = library
        .body
        .iter()
        .filter_map(as_group)
        .filter(|group| group.name != "normalized_driver_waveform")
        .collect();
    let templates: Vec<&Group> = library
        .groups("lu_table_template")
        .filter(|template| {
            let name = template::name_of(template);
            tables
                .iter()
                .any(|table| same_args(&table.args, std::slice::from_ref(&name)))
                && others.iter().all(|group| {
                    template::tables_naming(group, "lu_table_template", &name).is_empty()
                })
        })
        .collect();
    [tables, templates].concat()
}

fn renamed(statement: &Statement, renames: &mut [Rename]) -> Statement {
    let mut copy = statement.clone();
    for rename in renames {
        rename.tables += template::rename(
            std::slice::from_mut(&mut copy),
            &rename.second.name,
            &template::name_of(rename.second),
            &rename.to,
        );
    }
    copy
}

struct Sides<'a> {
    a: &'a Group,
    b: &'a Group,
    a_file: &'a str,
    b_file: &'a str,
}

impl Sides<'_> {
    // A group that both libraries hold with equal text still differs where one of its tables
    // reads an axis from a template that the two libraries hold with other content.
    fn template_reading(&self, group: &Group, renames: &[Rename]) -> Option<String> {
        renames.iter().find_map(|rename| {
            let kind = &rename.second.name;
            let name = template::name_of(rename.second);
            template::tables_naming(group, kind, &name)
                .into_iter()
                .find_map(|table| {
                    let (axis, x, y) =
                        template::first_other_axis(table, rename.first, rename.second)?;
                    Some(format!(
                        "{} at {}:{} takes {axis} from {kind} ({name}): {} against {}",
                        table.name,
                        self.b_file,
                        table.line,
                        describe_axis(&axis, &x, self.a_file),
                        describe_axis(&axis, &y, self.b_file)
                    ))
                })
        })
    }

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

    // A library without a waveform drives its inputs by a straight ramp, so it differs from one
    // with a waveform.
    fn waveform(&self, refusals: &mut Vec<String>) {
        let read = |library: &Group, file: &str| {
            waveform::read(library, time_unit(library), file).map_err(|error| error.to_string())
        };
        let (first, second) = match (read(self.a, self.a_file), read(self.b, self.b_file)) {
            (Ok(first), Ok(second)) => (first, second),
            (first, second) => {
                refusals.extend(first.err());
                refusals.extend(second.err());
                return;
            }
        };
        let place = |waveform: &Option<Waveform>, file: &str| match waveform {
            Some(waveform) => format!("{file}:{}", waveform.line),
            None => file.to_string(),
        };
        let difference = match (&first, &second) {
            (Some(x), Some(y)) => waveform_difference(x, y),
            (None, None) => None,
            (Some(_), None) => Some(ramp(self.b_file)),
            (None, Some(_)) => Some(ramp(self.a_file)),
        };
        if let Some(difference) = difference {
            refusals.push(format!(
                "normalized_driver_waveform differs between {} and {}: {difference}",
                place(&first, self.a_file),
                place(&second, self.b_file)
            ));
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

fn ramp(file: &str) -> String {
    format!("{file} has no normalized_driver_waveform, so its edges are straight ramps")
}

// first difference of two waveforms read in seconds
fn waveform_difference(x: &Waveform, y: &Waveform) -> Option<String> {
    let seconds = |time: f64| format!("{} s", format_number(time, 12));
    if !close(x.slew, y.slew) {
        return Some(format!(
            "slew {} against {}",
            seconds(x.slew),
            seconds(y.slew)
        ));
    }
    if x.shares.len() != y.shares.len() {
        return Some(format!(
            "{} voltages against {}",
            x.shares.len(),
            y.shares.len()
        ));
    }
    let points = x
        .shares
        .iter()
        .zip(&y.shares)
        .zip(x.times.iter().zip(&y.times));
    for (number, ((p, q), (s, t))) in (1..).zip(points) {
        if !close(*p, *q) {
            return Some(format!(
                "voltage {} against {} at point {number}",
                format_number(*p, 12),
                format_number(*q, 12)
            ));
        }
        if !close(*s, *t) {
            return Some(format!(
                "time at voltage {} is {} against {}",
                format_number(*p, 12),
                seconds(*s),
                seconds(*t)
            ));
        }
    }
    None
}

fn describe_axis(name: &str, axis: &template::Axis, file: &str) -> String {
    let found = if name.starts_with("variable") {
        axis.variable
            .map(|simple| (format!("{name} : {}", simple.value), simple.line))
    } else {
        axis.index.map(|complex| (name.to_string(), complex.line))
    };
    match found {
        Some((text, line)) => format!("{text} at {file}:{line}"),
        None => format!("no {name} in {file}"),
    }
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

// the library-level group of the same name and arguments
fn counterpart<'a>(library: &'a Group, group: &Group) -> Option<&'a Group> {
    library
        .body
        .iter()
        .filter_map(as_group)
        .find(|other| other.name == group.name && same_args(&other.args, &group.args))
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
    fn waveforms_differ_first_at_the_slew_then_point_by_point() {
        let waveform = Waveform {
            slew: 100e-12,
            shares: vec![0.0, 0.5, 1.0],
            times: vec![0.0, 80e-12, 170e-12],
            line: 1,
        };
        let other = |change: &dyn Fn(&mut Waveform)| {
            let mut other = waveform.clone();
            change(&mut other);
            waveform_difference(&waveform, &other)
        };
        assert_eq!(other(&|other| other.line = 9), None);
        assert_eq!(other(&|other| other.slew = 0.1e-9), None);
        assert_eq!(
            other(&|other| other.slew = 101e-12).unwrap(),
            "slew 1e-10 s against 1.01e-10 s"
        );
        assert_eq!(
            other(&|other| {
                other.shares.insert(1, 0.2);
                other.times.insert(1, 30e-12);
            })
            .unwrap(),
            "3 voltages against 4"
        );
        assert_eq!(
            other(&|other| other.shares[1] = 0.6).unwrap(),
            "voltage 0.5 against 0.6 at point 2"
        );
        assert_eq!(
            other(&|other| other.times[2] = 171e-12).unwrap(),
            "time at voltage 1 is 1.7e-10 s against 1.71e-10 s"
        );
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
