use super::text::{same_args, same_value, unquote};
use super::tree::{Complex, Group, Simple, Statement};

pub const KINDS: [&str; 4] = [
    "lu_table_template",
    "power_lut_template",
    "output_current_template",
    "ocv_table_template",
];

// A table names a template among those of one kind, which follows from the table's group name,
// so a power table and a delay table may name two templates of one name.
pub fn kind_of(table: &str) -> &'static str {
    match table {
        "rise_power" | "fall_power" | "power" => "power_lut_template",
        "vector" => "output_current_template",
        "ocv_derate_factors" => "ocv_table_template",
        _ => "lu_table_template",
    }
}

pub fn is_template(group: &Group) -> bool {
    KINDS.contains(&group.name.as_str())
}

pub fn name_of(group: &Group) -> String {
    group
        .args
        .first()
        .map(|name| unquote(name).trim().to_string())
        .unwrap_or_default()
}

fn names(table: &Group, kind: &str, name: &str) -> bool {
    table.complex("values").is_some()
        && kind_of(&table.name) == kind
        && table.args.len() == 1
        && same_value(&table.args[0], name)
}

// the group itself and every table below it that names the template
pub fn tables_naming<'a>(group: &'a Group, kind: &str, name: &str) -> Vec<&'a Group> {
    let mut found = Vec::new();
    if names(group, kind, name) {
        found.push(group);
    }
    for statement in &group.body {
        if let Statement::Group(inner) = statement {
            found.extend(tables_naming(inner, kind, name));
        }
    }
    found
}

// Renames the template's definition and every table that names it, and counts the tables.
pub fn rename(statements: &mut [Statement], kind: &str, from: &str, to: &str) -> usize {
    let mut count = 0;
    for statement in statements {
        if let Statement::Group(group) = statement {
            let defines = group.name == kind && same_args(&group.args, &[from.to_string()]);
            if defines || names(group, kind, from) {
                group.args = vec![to.to_string()];
                count += usize::from(!defines);
            }
            count += rename(&mut group.body, kind, from, to);
        }
    }
    count
}

pub struct Axis<'a> {
    pub variable: Option<&'a Simple>,
    pub index: Option<&'a Complex>,
}

// Each axis of a table takes its variable from the template, and its index from the table
// where the table has one.
pub fn axes<'a>(table: &'a Group, template: &'a Group) -> Vec<Axis<'a>> {
    (1..=3)
        .map(|axis| {
            let index = format!("index_{axis}");
            Axis {
                variable: template.simple(&format!("variable_{axis}")),
                index: table.complex(&index).or_else(|| template.complex(&index)),
            }
        })
        .collect()
}

// the first axis that a table reads differently under two templates, with its attribute's name
pub fn first_other_axis<'a>(
    table: &'a Group,
    first: &'a Group,
    second: &'a Group,
) -> Option<(String, Axis<'a>, Axis<'a>)> {
    let pairs = axes(table, first).into_iter().zip(axes(table, second));
    for (number, (x, y)) in (1..).zip(pairs) {
        if !agree(x.variable, y.variable, |p, q| {
            same_value(&p.value, &q.value)
        }) {
            return Some((format!("variable_{number}"), x, y));
        }
        if !agree(x.index, y.index, |p, q| same_args(&p.args, &q.args)) {
            return Some((format!("index_{number}"), x, y));
        }
    }
    None
}

fn agree<T>(x: Option<T>, y: Option<T>, same: impl Fn(T, T) -> bool) -> bool {
    match (x, y) {
        (Some(p), Some(q)) => same(p, q),
        (None, None) => true,
        _ => false,
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse;

    fn body(text: &str) -> Vec<Statement> {
        library(text).body
    }

    fn library(text: &str) -> Group {
        parse(text, "test.lib").unwrap().library().unwrap().clone()
    }

    const CELL: &str = "library (x) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n    \
        index_1 (\"1, 2\");\n  }\n  cell (a) {\n    pin (t) {\n      timing () {\n        cell_rise (t) {\n          \
        values (\"1, 2\");\n        }\n        rise_transition (u) {\n          values (\"3, 4\");\n        }\n      }\n      \
        internal_power () {\n        rise_power (t) {\n          values (\"5, 6\");\n        }\n      }\n    }\n  }\n}\n";

    #[test]
    fn tables_take_their_template_kind_from_their_name() {
        assert_eq!(kind_of("cell_rise"), "lu_table_template");
        assert_eq!(kind_of("ocv_sigma_cell_rise"), "lu_table_template");
        assert_eq!(kind_of("normalized_driver_waveform"), "lu_table_template");
        assert_eq!(kind_of("rise_power"), "power_lut_template");
        assert_eq!(kind_of("power"), "power_lut_template");
        assert_eq!(kind_of("vector"), "output_current_template");
        assert_eq!(kind_of("ocv_derate_factors"), "ocv_table_template");
    }

    #[test]
    fn a_rename_reaches_definitions_and_tables_of_its_kind_only() {
        let mut statements = body(CELL);
        assert_eq!(
            tables_naming(&library(CELL), "lu_table_template", "t").len(),
            1
        );
        assert_eq!(rename(&mut statements, "lu_table_template", "t", "t_2"), 1);
        let renamed = parse(
            &CELL
                .replacen("lu_table_template (t)", "lu_table_template (t_2)", 1)
                .replacen("cell_rise (t)", "cell_rise (t_2)", 1),
            "test.lib",
        )
        .unwrap();
        assert_eq!(statements, renamed.library().unwrap().body);

        let mut power = library(CELL);
        assert_eq!(rename(&mut power.body, "power_lut_template", "t", "t_2"), 1);
        assert_eq!(tables_naming(&power, "power_lut_template", "t_2").len(), 1);
        assert_eq!(tables_naming(&power, "lu_table_template", "t").len(), 1);
        assert_eq!(rename(&mut power.body, "lu_table_template", "v", "v_2"), 0);
    }

    #[test]
    fn an_own_index_hides_the_template_index() {
        let templates = body(
            "library (x) {\n  lu_table_template (t) {\n    variable_1 : input_net_transition;\n    \
             variable_2 : total_output_net_capacitance;\n    index_1 (\"1, 2\");\n    index_2 (\"3, 4\");\n  }\n  \
             lu_table_template (t) {\n    variable_1 : input_net_transition;\n    \
             variable_2 : total_output_net_capacitance;\n    index_1 (\"1, 5\");\n    index_2 (\"3, 4\");\n  }\n  \
             lu_table_template (t) {\n    variable_1 : input_net_transition;\n    \
             variable_2 : related_pin_transition;\n    index_1 (\"1, 2\");\n    index_2 (\"3, 4\");\n  }\n}\n",
        );
        let template = |number: usize| match &templates[number] {
            Statement::Group(group) => group,
            _ => unreachable!(),
        };
        let tables = body(
            "library (x) {\n  cell_rise (t) {\n    values (\"1, 2\", \"3, 4\");\n  }\n  cell_rise (t) {\n    \
             index_1 (\"1, 2\");\n    values (\"1, 2\", \"3, 4\");\n  }\n}\n",
        );
        let table = |number: usize| match &tables[number] {
            Statement::Group(group) => group,
            _ => unreachable!(),
        };

        let (name, first, second) = first_other_axis(table(0), template(0), template(1)).unwrap();
        assert_eq!(name, "index_1");
        assert_eq!(
            (first.index.unwrap().line, second.index.unwrap().line),
            (5, 11)
        );
        let (name, _, _) = first_other_axis(table(0), template(1), template(0)).unwrap();
        assert_eq!(name, "index_1");
        assert!(first_other_axis(table(1), template(0), template(1)).is_none());
        assert_eq!(axes(table(1), template(1))[0].index.unwrap().line, 6);

        let (name, first, second) = first_other_axis(table(1), template(0), template(2)).unwrap();
        assert_eq!(name, "variable_2");
        assert_eq!(
            first.variable.unwrap().value,
            "total_output_net_capacitance"
        );
        assert_eq!(second.variable.unwrap().value, "related_pin_transition");
    }
}
