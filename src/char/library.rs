use std::collections::BTreeMap;

use super::cell::Cell;
use super::engine::GroupReport;
use super::measure::Edge;
use super::pins::Capacitance;
use crate::liberty::view::Units;
use crate::liberty::waveform::{self, Waveform};
use crate::liberty::{Comment, Document, Group, Statement};

const HEADER: &[&str] = &[
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "operating_conditions",
    "default_operating_conditions",
];

pub struct CellResult<'a> {
    pub cell: &'a Cell,
    pub capacitance: BTreeMap<String, Capacitance>,
    pub groups: Vec<(&'a GroupReport, TimingInfo)>,
}

#[derive(Clone)]
pub struct TimingInfo {
    pub related_pin: String,
    pub output: String,
    pub timing_type: &'static str,
    pub sense: &'static str,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
}

pub fn format_number(value: f64) -> String {
    let rounded: f64 = format!("{value:.5e}")
        .parse()
        .expect("formatted number reads back");
    let text = format!("{rounded}");
    if text == "-0" {
        "0".to_string()
    } else {
        text
    }
}

fn list(values: &[f64], scale: f64) -> String {
    let items: Vec<String> = values
        .iter()
        .map(|value| format_number(value / scale))
        .collect();
    format!("\"{}\"", items.join(", "))
}

fn group(name: &str, args: Vec<String>, body: Vec<Statement>) -> Statement {
    Statement::Group(Group {
        name: name.to_string(),
        args,
        body,
        line: 0,
    })
}

fn quoted(text: &str) -> String {
    format!("\"{text}\"")
}

fn template_name(slews: usize, loads: usize) -> String {
    format!("delay_template_{slews}x{loads}")
}

pub struct Header<'a> {
    pub kit_library: &'a Group,
    pub units: &'a Units,
    pub name: &'a str,
    pub generator: &'a str,
    pub vdd: f64,
    pub waveform: Option<&'a Waveform>,
}

pub fn write_library(header: &Header, cells: &[CellResult]) -> Document {
    let units = header.units;
    let mut body = Vec::new();
    for statement in &header.kit_library.body {
        let name = match statement {
            Statement::Simple(item) => &item.name,
            Statement::Complex(item) => &item.name,
            Statement::Group(item) => &item.name,
            Statement::Comment(_) => continue,
        };
        if HEADER.contains(&name.as_str()) {
            body.push(statement.clone());
        }
    }
    body.push(Statement::new_complex(
        "voltage_map",
        vec!["VDD".into(), format_number(header.vdd / units.voltage)],
    ));
    body.push(Statement::new_complex(
        "voltage_map",
        vec!["VSS".into(), "0".into()],
    ));
    if let Some(waveform) = header.waveform {
        body.extend(waveform::statements(waveform, units.time, &format_number));
    }

    let mut templates: BTreeMap<(usize, usize), (&[f64], &[f64])> = BTreeMap::new();
    for result in cells {
        for (report, _) in &result.groups {
            templates
                .entry((report.slews.len(), report.loads.len()))
                .or_insert((&report.slews, &report.loads));
        }
    }
    for ((slew_count, load_count), (slews, loads)) in &templates {
        body.push(group(
            "lu_table_template",
            vec![template_name(*slew_count, *load_count)],
            vec![
                Statement::new_simple("variable_1", "input_net_transition"),
                Statement::new_simple("variable_2", "total_output_net_capacitance"),
                Statement::new_complex("index_1", vec![list(slews, units.time)]),
                Statement::new_complex("index_2", vec![list(loads, units.capacitance)]),
            ],
        ));
    }

    for result in cells {
        body.push(cell_group(result, units));
    }

    let library = group("library", vec![header.name.to_string()], body);
    Document {
        items: vec![
            Statement::Comment(Comment {
                text: format!("/* {} */", header.generator),
                line: 0,
            }),
            library,
        ],
    }
}

fn power_pins() -> Vec<Statement> {
    [("VDD", "primary_power"), ("VSS", "primary_ground")]
        .iter()
        .map(|(name, kind)| {
            group(
                "pg_pin",
                vec![name.to_string()],
                vec![
                    Statement::new_simple("voltage_name", *name),
                    Statement::new_simple("pg_type", *kind),
                ],
            )
        })
        .collect()
}

fn cell_group(result: &CellResult, units: &Units) -> Statement {
    let cell = result.cell;
    let mut body = vec![Statement::new_simple("area", format_number(cell.area))];
    body.extend(power_pins());

    for input in &cell.inputs {
        let mut pin = vec![
            Statement::new_simple("direction", "input"),
            Statement::new_simple("related_power_pin", "VDD"),
            Statement::new_simple("related_ground_pin", "VSS"),
        ];
        if let Some(capacitance) = result.capacitance.get(input) {
            pin.extend(capacitances(capacitance, units));
        }
        let slowest = result
            .groups
            .iter()
            .filter(|(_, info)| &info.related_pin == input)
            .filter_map(|(report, _)| report.slews.last().copied())
            .fold(None, |known: Option<f64>, value| {
                Some(known.map_or(value, |k| k.max(value)))
            });
        if let Some(slew) = slowest {
            pin.push(Statement::new_simple(
                "max_transition",
                format_number(slew / units.time),
            ));
        }
        body.push(group("pin", vec![input.clone()], pin));
    }

    for output in &cell.outputs {
        let mut pin = vec![
            Statement::new_simple("direction", "output"),
            Statement::new_simple("function", quoted(&output.function_text)),
        ];
        let own = match &output.three_state {
            Some((text, _)) => {
                pin.push(Statement::new_simple("three_state", quoted(text)));
                result.capacitance.get(&output.name).copied()
            }
            None => None,
        };
        if let Some(capacitance) = &own {
            pin.extend(capacitances(capacitance, units));
        }
        pin.push(Statement::new_simple("related_power_pin", "VDD"));
        pin.push(Statement::new_simple("related_ground_pin", "VSS"));
        let heaviest = result
            .groups
            .iter()
            .filter(|(_, info)| info.output == output.name)
            .flat_map(|(report, _)| {
                let last = report.loads.last().copied().unwrap_or(0.0);
                [Edge::Rise, Edge::Fall].map(|edge| last + load_offset(own.as_ref(), edge))
            })
            .fold(None, |known: Option<f64>, value| {
                Some(known.map_or(value, |k| k.min(value)))
            });
        if let Some(load) = heaviest {
            pin.push(Statement::new_simple(
                "max_capacitance",
                format_number(load / units.capacitance),
            ));
        }
        for (report, info) in result
            .groups
            .iter()
            .filter(|(_, info)| info.output == output.name)
        {
            pin.push(timing_group(report, info, units, own.as_ref()));
        }
        body.push(group("pin", vec![output.name.clone()], pin));
    }
    group("cell", vec![cell.name.clone()], body)
}

fn capacitances(capacitance: &Capacitance, units: &Units) -> Vec<Statement> {
    vec![
        Statement::new_simple(
            "capacitance",
            format_number(capacitance.mean() / units.capacitance),
        ),
        Statement::new_simple(
            "rise_capacitance",
            format_number(capacitance.rise / units.capacitance),
        ),
        Statement::new_simple(
            "fall_capacitance",
            format_number(capacitance.fall / units.capacitance),
        ),
    ]
}

// OpenSTA indexes an output's tables by the whole net, the pin's own capacitance of that edge
// included, while the decks load the output with the external capacitor alone.
pub fn load_offset(own: Option<&Capacitance>, edge: Edge) -> f64 {
    match (own, edge) {
        (None, _) => 0.0,
        (Some(capacitance), Edge::Rise) => capacitance.rise,
        (Some(capacitance), Edge::Fall) => capacitance.fall,
    }
}

fn timing_group(
    report: &GroupReport,
    info: &TimingInfo,
    units: &Units,
    own: Option<&Capacitance>,
) -> Statement {
    let mut body = vec![Statement::new_simple(
        "related_pin",
        quoted(&info.related_pin),
    )];
    if let Some(when) = &info.when {
        body.push(Statement::new_simple("when", quoted(when)));
    }
    if let Some(sdf_cond) = &info.sdf_cond {
        body.push(Statement::new_simple("sdf_cond", quoted(sdf_cond)));
    }
    body.push(Statement::new_simple("timing_sense", info.sense));
    body.push(Statement::new_simple("timing_type", info.timing_type));
    let template = template_name(report.slews.len(), report.loads.len());
    for table in &report.tables {
        let rows: Vec<String> = table
            .values
            .iter()
            .map(|row| list(row, units.time))
            .collect();
        let offset = load_offset(own, table.kind.edge());
        let loads: Vec<f64> = report.loads.iter().map(|load| load + offset).collect();
        body.push(group(
            table.kind.liberty(),
            vec![template.clone()],
            vec![
                Statement::new_complex("index_1", vec![list(&report.slews, units.time)]),
                Statement::new_complex("index_2", vec![list(&loads, units.capacitance)]),
                Statement::new_complex("values", rows),
            ],
        ));
    }
    group("timing", Vec::new(), body)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_keep_six_significant_digits() {
        assert_eq!(format_number(0.0558704123), "0.0558704");
        assert_eq!(format_number(1.2), "1.2");
        assert_eq!(format_number(2.5074), "2.5074");
        assert_eq!(format_number(-0.0000001), "-0.0000001");
        assert_eq!(format_number(-0.0), "0");
        assert_eq!(format_number(123456789.0), "123457000");
    }

    #[test]
    fn lists_convert_to_library_units() {
        assert_eq!(list(&[18.6e-12, 2.5074e-9], 1e-9), "\"0.0186, 2.5074\"");
    }
}
