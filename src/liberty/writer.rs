use super::tree::{Complex, Document, Statement};

pub fn write(doc: &Document) -> String {
    let mut out = String::new();
    statements(&mut out, &doc.items, 0);
    out
}

fn statements(out: &mut String, items: &[Statement], depth: usize) {
    for item in items {
        let indent = "  ".repeat(depth);
        match item {
            Statement::Group(group) => {
                out.push_str(&format!(
                    "{indent}{} ({}) {{\n",
                    group.name,
                    group.args.join(", ")
                ));
                statements(out, &group.body, depth + 1);
                out.push_str(&format!("{indent}}}\n"));
            }
            Statement::Simple(simple) => {
                out.push_str(&format!("{indent}{} : {};\n", simple.name, simple.value));
            }
            Statement::Complex(complex) => complex_attribute(out, complex, &indent),
            Statement::Comment(comment) => {
                out.push_str(&format!("{indent}{}\n", comment.text));
            }
        }
    }
}

fn complex_attribute(out: &mut String, complex: &Complex, indent: &str) {
    let quoted = complex.args.iter().any(|arg| arg.starts_with('"'));
    if complex.args.len() < 2 || !quoted {
        out.push_str(&format!(
            "{indent}{} ({});\n",
            complex.name,
            complex.args.join(", ")
        ));
        return;
    }

    out.push_str(&format!("{indent}{} ( \\\n", complex.name));
    let last = complex.args.len() - 1;
    for (position, arg) in complex.args.iter().enumerate() {
        let separator = if position == last { " \\" } else { ", \\" };
        out.push_str(&format!("{indent}  {arg}{separator}\n"));
    }
    out.push_str(&format!("{indent});\n"));
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse;

    #[test]
    fn layout() {
        let text = "/* head */\nlibrary (x) {\n  time_unit : \"1ns\";\n  capacitive_load_unit (1, pf);\n  \
                    cell (a) {\n    index_1 (\"1, 2\");\n    values ( \\\n      \"1, 2\", \\\n      \"3, 4\" \\\n    );\n  \
                    }\n}\n";
        let doc = parse(text, "test.lib").unwrap();
        assert_eq!(write(&doc), text);
    }
}
