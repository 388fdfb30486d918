use super::tree::{Document, Group, Statement};

pub fn subset(doc: &Document, file: &str, cells: &[String]) -> Result<Document, String> {
    let library = library_of(doc, file)?;
    let present: Vec<&str> = library
        .groups("cell")
        .filter_map(|cell| cell.args.first().map(String::as_str))
        .collect();
    let unknown: Vec<&str> = cells
        .iter()
        .map(String::as_str)
        .filter(|name| !present.contains(name))
        .collect();
    if !unknown.is_empty() {
        return Err(format!(
            "{file}: no cell named {} in library {}",
            unknown.join(", "),
            library.args.join(", ")
        ));
    }

    let body = library
        .body
        .iter()
        .filter(|statement| match statement {
            Statement::Group(group) if group.name == "cell" => group
                .args
                .first()
                .is_some_and(|name| cells.iter().any(|wanted| wanted == name)),
            _ => true,
        })
        .cloned()
        .collect();
    let mut result = doc.clone();
    for item in &mut result.items {
        if let Statement::Group(group) = item {
            group.body = body;
            break;
        }
    }
    Ok(result)
}

pub fn library_of<'a>(doc: &'a Document, file: &str) -> Result<&'a Group, String> {
    doc.library()
        .filter(|group| group.name == "library")
        .ok_or_else(|| format!("{file}: no library group"))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{parse, write};

    const TEXT: &str = "/* head */\nlibrary (x) {\n  time_unit : \"1ns\";\n  lu_table_template (t) {\n    \
                        index_1 (\"1, 2\");\n  }\n  cell (a) {\n    area : 1;\n  }\n  cell (b) {\n    area : 2;\n  }\n  \
                        cell (c) {\n    area : 3;\n  }\n  define (x, cell, float);\n}\n";

    #[test]
    fn keeps_header_and_named_cells_in_file_order() {
        let doc = parse(TEXT, "x.lib").unwrap();
        let cells = ["c".to_string(), "a".to_string()];
        let written = write(&subset(&doc, "x.lib", &cells).unwrap());
        assert_eq!(
            written,
            "/* head */\nlibrary (x) {\n  time_unit : \"1ns\";\n  lu_table_template (t) {\n    \
             index_1 (\"1, 2\");\n  }\n  cell (a) {\n    area : 1;\n  }\n  cell (c) {\n    area : 3;\n  }\n  \
             define (x, cell, float);\n}\n"
        );
    }

    #[test]
    fn names_every_unknown_cell() {
        let doc = parse(TEXT, "x.lib").unwrap();
        let cells = ["a".to_string(), "nocell".to_string(), "other".to_string()];
        assert_eq!(
            subset(&doc, "x.lib", &cells).unwrap_err(),
            "x.lib: no cell named nocell, other in library x"
        );
    }
}
