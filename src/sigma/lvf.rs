use crate::liberty::scale::format_number;
use crate::liberty::tree::{Document, Group, Statement};
use crate::liberty::units::units;
use crate::liberty::unquote;

pub const KINDS: [&str; 4] = [
    "cell_rise",
    "rise_transition",
    "cell_fall",
    "fall_transition",
];
const DIGITS: usize = 6;

#[derive(Clone, Debug, PartialEq)]
pub struct TimingKey {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: Option<String>,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
}

// in seconds and farads
#[derive(Clone, Debug, PartialEq)]
pub struct SigmaTable {
    pub kind: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub early: Vec<Vec<f64>>,
    pub late: Vec<Vec<f64>>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct GroupSigma {
    pub key: TimingKey,
    pub tables: Vec<SigmaTable>,
}

fn text_of(group: &Group, name: &str) -> Option<String> {
    group
        .simple(name)
        .map(|simple| unquote(&simple.value).trim().to_string())
}

fn matches(timing: &Group, key: &TimingKey) -> bool {
    text_of(timing, "related_pin").as_deref() == Some(key.related_pin.as_str())
        && text_of(timing, "timing_type") == key.timing_type
        && text_of(timing, "timing_sense") == key.timing_sense
        && text_of(timing, "when") == key.when
}

fn numbers_text(values: &[f64], unit: f64) -> String {
    let words: Vec<String> = values
        .iter()
        .map(|value| format_number(value / unit, DIGITS))
        .collect();
    format!("\"{}\"", words.join(", "))
}

fn check_table(table: &SigmaTable, key: &TimingKey) -> Result<(), String> {
    let label = format!(
        "{}/{} from {} {}",
        key.cell, key.pin, key.related_pin, table.kind
    );
    if !KINDS.contains(&table.kind.as_str()) {
        return Err(format!("{label}: no sigma table of this kind"));
    }
    for (side, values) in [("early", &table.early), ("late", &table.late)] {
        let shape = values.len() == table.index_1.len()
            && values.iter().all(|row| row.len() == table.index_2.len());
        if !shape {
            return Err(format!(
                "{label}: {side} values do not match {} by {} indices",
                table.index_1.len(),
                table.index_2.len()
            ));
        }
        if let Some(bad) = values
            .iter()
            .flatten()
            .find(|value| !value.is_finite() || **value < 0.0)
        {
            return Err(format!(
                "{label}: {side} sigma {bad} is not a number at or above zero"
            ));
        }
    }
    Ok(())
}

// Each sigma table gets a template of its own indices. Tables with the same indices share one.
fn template_name(
    templates: &mut Vec<(String, Vec<f64>, Vec<f64>)>,
    taken: &[String],
    table: &SigmaTable,
) -> String {
    if let Some((name, _, _)) = templates
        .iter()
        .find(|(_, first, second)| *first == table.index_1 && *second == table.index_2)
    {
        return name.clone();
    }
    let base = format!(
        "sigma_template_{}x{}",
        table.index_1.len(),
        table.index_2.len()
    );
    let mut name = base.clone();
    let mut count = 1;
    while taken.contains(&name) || templates.iter().any(|(other, _, _)| *other == name) {
        count += 1;
        name = format!("{base}_{count}");
    }
    templates.push((name.clone(), table.index_1.clone(), table.index_2.clone()));
    name
}

pub fn write(doc: &mut Document, file: &str, groups: &[GroupSigma]) -> Result<(), String> {
    let library = doc
        .items
        .iter_mut()
        .find_map(|item| match item {
            Statement::Group(group) if group.name == "library" => Some(group),
            _ => None,
        })
        .ok_or_else(|| format!("{file}: no library group"))?;
    let units = units(library, file).map_err(|error| error.to_string())?;
    let taken: Vec<String> = library
        .groups("lu_table_template")
        .map(|group| group.args.join(","))
        .collect();

    let mut templates: Vec<(String, Vec<f64>, Vec<f64>)> = Vec::new();
    for sigma in groups {
        let key = &sigma.key;
        for table in &sigma.tables {
            check_table(table, key)?;
        }
        let cell = library
            .body
            .iter_mut()
            .find_map(|item| match item {
                Statement::Group(group)
                    if group.name == "cell" && group.args.first() == Some(&key.cell) =>
                {
                    Some(group)
                }
                _ => None,
            })
            .ok_or_else(|| format!("{file}: no cell {}", key.cell))?;
        let pin = cell
            .body
            .iter_mut()
            .find_map(|item| match item {
                Statement::Group(group)
                    if group.name == "pin" && group.args.first() == Some(&key.pin) =>
                {
                    Some(group)
                }
                _ => None,
            })
            .ok_or_else(|| format!("{file}: no pin {}/{}", key.cell, key.pin))?;
        let mut found: Vec<&mut Group> = pin
            .body
            .iter_mut()
            .filter_map(|item| match item {
                Statement::Group(group) if group.name == "timing" && matches(group, key) => {
                    Some(group)
                }
                _ => None,
            })
            .collect();
        if found.len() != 1 {
            return Err(format!(
                "{file}: {} timing groups of {}/{} from {} match, where one must",
                found.len(),
                key.cell,
                key.pin,
                key.related_pin
            ));
        }
        let timing = found.remove(0);
        if timing.body.iter().any(
            |item| matches!(item, Statement::Group(group) if group.name.starts_with("ocv_sigma_")),
        ) {
            return Err(format!(
                "{file}:{}: the timing group of {}/{} from {} already holds ocv_sigma tables",
                timing.line, key.cell, key.pin, key.related_pin
            ));
        }

        let mut added = Vec::new();
        for kind in KINDS {
            let Some(table) = sigma.tables.iter().find(|table| table.kind == kind) else {
                continue;
            };
            let name = template_name(&mut templates, &taken, table);
            for (side, values) in [("early", &table.early), ("late", &table.late)] {
                let mut body = vec![
                    Statement::new_simple("sigma_type", side),
                    Statement::new_complex(
                        "index_1",
                        vec![numbers_text(&table.index_1, units.time)],
                    ),
                    Statement::new_complex(
                        "index_2",
                        vec![numbers_text(&table.index_2, units.capacitance)],
                    ),
                ];
                let rows = values
                    .iter()
                    .map(|row| numbers_text(row, units.time))
                    .collect();
                body.push(Statement::new_complex("values", rows));
                added.push(Statement::Group(Group {
                    name: format!("ocv_sigma_{kind}"),
                    args: vec![name.clone()],
                    body,
                    line: 0,
                }));
            }
        }
        timing.body.extend(added);
    }

    // templates after the last template of the library
    let position = library
        .body
        .iter()
        .rposition(
            |item| matches!(item, Statement::Group(group) if group.name == "lu_table_template"),
        )
        .map(|position| position + 1)
        .or_else(|| {
            library
                .body
                .iter()
                .position(|item| matches!(item, Statement::Group(group) if group.name == "cell"))
        })
        .unwrap_or(library.body.len());
    let new_templates: Vec<Statement> = templates
        .into_iter()
        .map(|(name, index_1, index_2)| {
            Statement::Group(Group {
                name: "lu_table_template".to_string(),
                args: vec![name],
                body: vec![
                    Statement::new_simple("variable_1", "input_net_transition"),
                    Statement::new_simple("variable_2", "total_output_net_capacitance"),
                    Statement::new_complex("index_1", vec![numbers_text(&index_1, units.time)]),
                    Statement::new_complex(
                        "index_2",
                        vec![numbers_text(&index_2, units.capacitance)],
                    ),
                ],
                line: 0,
            })
        })
        .collect();
    library.body.splice(position..position, new_templates);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{library, parse, write as write_text};

    fn library_text(time_unit: &str) -> String {
        format!(
            "/* Generated by kelt char */\nlibrary (x) {{\n  time_unit : \"{time_unit}\";\n  capacitive_load_unit (1, pf);\n  \
             input_threshold_pct_rise : 50;\n  input_threshold_pct_fall : 50;\n  output_threshold_pct_rise : 50;\n  \
             output_threshold_pct_fall : 50;\n  slew_lower_threshold_pct_rise : 20;\n  slew_upper_threshold_pct_rise : 80;\n  \
             slew_lower_threshold_pct_fall : 20;\n  slew_upper_threshold_pct_fall : 80;\n  \
             lu_table_template (delay_template_2x2) {{\n    variable_1 : input_net_transition;\n    \
             variable_2 : total_output_net_capacitance;\n    index_1 (\"0.02, 1\");\n    index_2 (\"0.001, 0.1\");\n  }}\n  \
             cell (buf) {{\n    pin (A) {{\n      direction : input;\n    }}\n    pin (X) {{\n      direction : output;\n      \
             function : \"A\";\n      timing () {{\n        related_pin : \"A\";\n        timing_sense : positive_unate;\n        \
             timing_type : combinational;\n        cell_rise (delay_template_2x2) {{\n          values (\"1, 2\", \"3, 4\");\n        }}\n      \
             }}\n    }}\n  }}\n}}\n"
        )
    }

    fn key() -> TimingKey {
        TimingKey {
            cell: "buf".to_string(),
            pin: "X".to_string(),
            related_pin: "A".to_string(),
            timing_type: Some("combinational".to_string()),
            timing_sense: Some("positive_unate".to_string()),
            when: None,
        }
    }

    fn sigma() -> GroupSigma {
        GroupSigma {
            key: key(),
            tables: vec![SigmaTable {
                kind: "cell_rise".to_string(),
                index_1: vec![0.02e-9, 1e-9],
                index_2: vec![1e-15, 100e-15],
                early: vec![vec![2.6e-12, 3.1e-12], vec![4.4e-12, 5.2e-12]],
                late: vec![vec![5.2e-12, 6.2e-12], vec![8.8e-12, 10.4e-12]],
            }],
        }
    }

    fn written(time_unit: &str) -> String {
        let mut doc = parse(&library_text(time_unit), "x.lib").unwrap();
        write(&mut doc, "x.lib", &[sigma()]).unwrap();
        write_text(&doc)
    }

    #[test]
    fn sigma_in_the_library_time_unit() {
        let nanoseconds = written("1ns");
        assert!(nanoseconds.contains("\"0.0044, 0.0052\""), "{nanoseconds}");
        assert!(nanoseconds.contains("\"0.0088, 0.0104\""));
        let picoseconds = written("1ps");
        assert!(picoseconds.contains("\"4.4, 5.2\""), "{picoseconds}");
        assert!(picoseconds.contains("index_1 (\"20, 1000\")"));
    }

    #[test]
    fn read_back_by_sigma_type() {
        let text = written("1ns");
        let doc = parse(&text, "x.lib").unwrap();
        let view = library(&doc, "x.lib").unwrap();
        let timing = &view.cell("buf").unwrap().pin("X").unwrap().timings[0];
        let table = |side: &str| {
            timing
                .tables
                .iter()
                .find(|table| {
                    table.kind == "ocv_sigma_cell_rise" && table.sigma_type.as_deref() == Some(side)
                })
                .unwrap()
                .clone()
        };
        let (early, late) = (table("early"), table("late"));
        assert!((early.values[1][1] - 5.2e-12).abs() < 1e-18);
        assert!((late.values[1][1] - 10.4e-12).abs() < 1e-18);
        assert_eq!(early.template, "sigma_template_2x2");
        assert!((early.index_2[1] - 100e-15).abs() < 1e-21);
        assert!(text.contains("lu_table_template (sigma_template_2x2)"));
        assert_eq!(timing.tables[0].kind, "cell_rise");
    }

    #[test]
    fn refusals() {
        let mut doc = parse(&library_text("1ns"), "x.lib").unwrap();
        let mut other = sigma();
        other.key.related_pin = "B".to_string();
        assert!(write(&mut doc, "x.lib", &[other])
            .unwrap_err()
            .contains("0 timing groups"));

        let mut bad = sigma();
        bad.tables[0].late[0][0] = -1e-12;
        assert!(write(&mut doc, "x.lib", &[bad])
            .unwrap_err()
            .contains("not a number at or above zero"));

        let mut short = sigma();
        short.tables[0].early.pop();
        assert!(write(&mut doc, "x.lib", &[short])
            .unwrap_err()
            .contains("do not match"));

        write(&mut doc, "x.lib", &[sigma()]).unwrap();
        assert!(write(&mut doc, "x.lib", &[sigma()])
            .unwrap_err()
            .contains("already holds ocv_sigma"));
    }

    // a 3 x 3 sigma table whose corners all differ, read back and interpolated off the grid
    #[test]
    fn sigma_table_interpolates_off_its_grid() {
        let mut doc = parse(&library_text("1ns"), "x.lib").unwrap();
        let early = vec![
            vec![1e-12, 2e-12, 4e-12],
            vec![3e-12, 5e-12, 8e-12],
            vec![6e-12, 9e-12, 15e-12],
        ];
        let table = SigmaTable {
            kind: "cell_rise".to_string(),
            index_1: vec![0.02e-9, 0.5e-9, 1e-9],
            index_2: vec![1e-15, 10e-15, 100e-15],
            early: early.clone(),
            late: early,
        };
        write(
            &mut doc,
            "x.lib",
            &[GroupSigma {
                key: key(),
                tables: vec![table],
            }],
        )
        .unwrap();
        let text = write_text(&doc);
        let doc = parse(&text, "x.lib").unwrap();
        let view = library(&doc, "x.lib").unwrap();
        let timing = &view.cell("buf").unwrap().pin("X").unwrap().timings[0];
        let read = timing
            .tables
            .iter()
            .find(|table| {
                table.kind == "ocv_sigma_cell_rise" && table.sigma_type.as_deref() == Some("early")
            })
            .unwrap();
        let at = |slew: f64, load: f64| {
            crate::liberty::interp::lookup(&read.index_1, &read.index_2, &read.values, slew, load)
        };
        // first interval of both axes: a quarter along slew, a third along load
        let hand = 0.75 * (1e-12 + (2e-12 - 1e-12) / 3.0) + 0.25 * (3e-12 + (5e-12 - 3e-12) / 3.0);
        assert!((at(0.14e-9, 4e-15) - hand).abs() < 1e-18);
        // last interval of both axes: half along slew, a fifth along load
        let hand = 0.5 * (5e-12 + 0.2 * (8e-12 - 5e-12)) + 0.5 * (9e-12 + 0.2 * (15e-12 - 9e-12));
        assert!((at(0.75e-9, 28e-15) - hand).abs() < 1e-18);
    }
}
