use super::text::{number, numbers, unquote};
use super::tree::{Document, Group, ParseError, Statement};
use super::units::{thresholds, units};
use super::waveform;

pub use super::units::{Thresholds, Units};

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: Option<f64>,
    pub temperature: Option<f64>,
    pub voltage: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    pub name: String,
    pub variable_1: Option<String>,
    pub variable_2: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub kind: String,
    pub template: String,
    // early or late on an ocv_sigma table
    pub sigma_type: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: Option<String>,
    pub timing_sense: Option<String>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub tables: Vec<Table>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Option<String>,
    pub function: Option<String>,
    pub three_state: Option<String>,
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub max_transition: Option<f64>,
    pub timings: Vec<Timing>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: Option<f64>,
    pub pins: Vec<Pin>,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub units: Units,
    pub thresholds: Thresholds,
    pub nom_process: Option<f64>,
    pub nom_temperature: Option<f64>,
    pub nom_voltage: Option<f64>,
    pub operating_conditions: Vec<OperatingConditions>,
    pub templates: Vec<Template>,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }
}

impl Cell {
    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|pin| pin.name == name)
    }
}

pub fn library(doc: &Document, file: &str) -> Result<Library, ParseError> {
    let error = |line: usize, message: String| ParseError {
        file: file.to_string(),
        line,
        message,
    };
    let group = doc
        .library()
        .ok_or_else(|| error(1, "no library group".to_string()))?;
    if group.name != "library" {
        return Err(error(
            group.line,
            format!("the first group is {}, not library", group.name),
        ));
    }

    let reader = Reader {
        file,
        units: units(group, file)?,
    };
    let voltage = reader.units.voltage;

    let mut templates = Vec::new();
    let mut operating_conditions = Vec::new();
    let mut cells = Vec::new();
    for item in &group.body {
        let Statement::Group(child) = item else {
            continue;
        };
        match child.name.as_str() {
            "lu_table_template" | "power_lut_template" => templates.push(reader.template(child)?),
            "operating_conditions" => operating_conditions.push(OperatingConditions {
                name: reader.name(child)?,
                process: reader.number(child, "process", 1.0)?,
                temperature: reader.number(child, "temperature", 1.0)?,
                voltage: reader.number(child, "voltage", voltage)?,
            }),
            "cell" => cells.push(reader.cell(child, &templates)?),
            _ => {}
        }
    }

    Ok(Library {
        name: reader.name(group)?,
        thresholds: Thresholds {
            waveform: waveform::read(group, reader.units.time, file)?,
            ..thresholds(group, file)?
        },
        nom_process: reader.number(group, "nom_process", 1.0)?,
        nom_temperature: reader.number(group, "nom_temperature", 1.0)?,
        nom_voltage: reader.number(group, "nom_voltage", voltage)?,
        operating_conditions,
        templates,
        cells,
        units: reader.units,
    })
}

pub fn is_timing_table(kind: &str) -> bool {
    kind.starts_with("cell_")
        || kind.ends_with("_transition")
        || kind == "rise_constraint"
        || kind == "fall_constraint"
        || kind.starts_with("ocv_sigma_")
}

struct Reader<'a> {
    file: &'a str,
    units: Units,
}

impl Reader<'_> {
    fn error(&self, line: usize, message: String) -> ParseError {
        ParseError {
            file: self.file.to_string(),
            line,
            message,
        }
    }

    fn name(&self, group: &Group) -> Result<String, ParseError> {
        match group.args.first() {
            Some(name) => Ok(unquote(name)),
            None => Err(self.error(group.line, format!("{} group without a name", group.name))),
        }
    }

    fn text(&self, group: &Group, name: &str) -> Option<String> {
        group.simple(name).map(|simple| unquote(&simple.value))
    }

    fn number(&self, group: &Group, name: &str, scale: f64) -> Result<Option<f64>, ParseError> {
        let Some(simple) = group.simple(name) else {
            return Ok(None);
        };
        number(&simple.value)
            .map(|value| Some(value * scale))
            .map_err(|message| self.error(simple.line, format!("{name}: {message}")))
    }

    fn axis_scale(&self, variable: Option<&str>) -> f64 {
        match variable {
            Some(
                "input_net_transition"
                | "constrained_pin_transition"
                | "related_pin_transition"
                | "input_transition_time",
            ) => self.units.time,
            Some("total_output_net_capacitance" | "related_out_total_output_net_capacitance") => {
                self.units.capacitance
            }
            _ => 1.0,
        }
    }

    fn index(&self, group: &Group, name: &str, scale: f64) -> Result<Option<Vec<f64>>, ParseError> {
        let Some(complex) = group.complex(name) else {
            return Ok(None);
        };
        let [list] = complex.args.as_slice() else {
            return Err(self.error(complex.line, format!("{name} needs one quoted list")));
        };
        let values = numbers(list).map_err(|message| self.error(complex.line, message))?;
        Ok(Some(
            values.into_iter().map(|value| value * scale).collect(),
        ))
    }

    fn template(&self, group: &Group) -> Result<Template, ParseError> {
        let variable_1 = self.text(group, "variable_1");
        let variable_2 = self.text(group, "variable_2");
        let scale_1 = self.axis_scale(variable_1.as_deref());
        let scale_2 = self.axis_scale(variable_2.as_deref());
        Ok(Template {
            name: self.name(group)?,
            index_1: self.index(group, "index_1", scale_1)?.unwrap_or_default(),
            index_2: self.index(group, "index_2", scale_2)?.unwrap_or_default(),
            variable_1,
            variable_2,
            line: group.line,
        })
    }

    fn table(&self, group: &Group, templates: &[Template]) -> Result<Table, ParseError> {
        let template_name = self.name(group)?;
        // built-in scalar template
        let scalar = Template {
            name: template_name.clone(),
            variable_1: None,
            variable_2: None,
            index_1: Vec::new(),
            index_2: Vec::new(),
            line: group.line,
        };
        let template = match templates
            .iter()
            .find(|template| template.name == template_name)
        {
            Some(template) => template,
            None if template_name == "scalar" => &scalar,
            None => {
                return Err(self.error(group.line, format!("unknown template {template_name}")));
            }
        };

        let scale_1 = self.axis_scale(template.variable_1.as_deref());
        let scale_2 = self.axis_scale(template.variable_2.as_deref());
        let index_1 = match self.index(group, "index_1", scale_1)? {
            Some(index) => index,
            None => template.index_1.clone(),
        };
        let index_2 = match self.index(group, "index_2", scale_2)? {
            Some(index) => index,
            None => template.index_2.clone(),
        };

        let Some(complex) = group.complex("values") else {
            return Err(self.error(group.line, format!("{} without values", group.name)));
        };
        let scale = if is_timing_table(&group.name) {
            self.units.time
        } else {
            1.0
        };
        let mut rows = Vec::with_capacity(complex.args.len());
        for arg in &complex.args {
            let row = numbers(arg).map_err(|message| self.error(complex.line, message))?;
            rows.push(
                row.into_iter()
                    .map(|value| value * scale)
                    .collect::<Vec<f64>>(),
            );
        }

        let mismatch = |expected: String| {
            let found: Vec<String> = rows.iter().map(|row| row.len().to_string()).collect();
            self.error(
                complex.line,
                format!(
                    "values of {} do not match its indices: expected {expected}, found rows of {}",
                    group.name,
                    found.join(", ")
                ),
            )
        };
        // Store a one-dimensional table as a column so that rows follow index_1 in every table.
        let values = match (index_1.len(), index_2.len()) {
            (0, 0) if rows.len() == 1 && rows[0].len() == 1 => rows,
            (0, 0) => return Err(mismatch("a single value".to_string())),
            (0, _) => {
                return Err(self.error(
                    group.line,
                    format!("{} has index_2 without index_1", group.name),
                ))
            }
            (length, 0) if rows.len() == 1 && rows[0].len() == length => {
                rows[0].iter().map(|value| vec![*value]).collect()
            }
            (length, 0) => return Err(mismatch(format!("one row of {length}"))),
            (length_1, length_2)
                if rows.len() == length_1 && rows.iter().all(|row| row.len() == length_2) =>
            {
                rows
            }
            (length_1, length_2) => return Err(mismatch(format!("{length_1} rows of {length_2}"))),
        };

        Ok(Table {
            kind: group.name.clone(),
            template: template_name,
            sigma_type: self.text(group, "sigma_type"),
            index_1,
            index_2,
            values,
            line: group.line,
        })
    }

    fn timing(&self, group: &Group, templates: &[Template]) -> Result<Timing, ParseError> {
        let related_pin = self
            .text(group, "related_pin")
            .ok_or_else(|| self.error(group.line, "timing without related_pin".to_string()))?;
        let mut tables = Vec::new();
        for item in &group.body {
            if let Statement::Group(child) = item {
                if child.complex("values").is_some() {
                    tables.push(self.table(child, templates)?);
                }
            }
        }
        if let Some(simple) = group.simple("when") {
            super::function::parse_function(&unquote(&simple.value)).map_err(|message| {
                self.error(simple.line, format!("when {}: {message}", simple.value))
            })?;
        }
        Ok(Timing {
            related_pin,
            timing_type: self.text(group, "timing_type"),
            timing_sense: self.text(group, "timing_sense"),
            when: self.text(group, "when"),
            sdf_cond: self.text(group, "sdf_cond"),
            tables,
            line: group.line,
        })
    }

    fn pins(&self, group: &Group, templates: &[Template]) -> Result<Vec<Pin>, ParseError> {
        let capacitance = self.units.capacitance;
        let time = self.units.time;
        let timings = group
            .groups("timing")
            .map(|timing| self.timing(timing, templates))
            .collect::<Result<Vec<_>, _>>()?;
        let pin = Pin {
            name: self.name(group)?,
            direction: self.text(group, "direction"),
            function: self.text(group, "function"),
            three_state: self.text(group, "three_state"),
            capacitance: self.number(group, "capacitance", capacitance)?,
            rise_capacitance: self.number(group, "rise_capacitance", capacitance)?,
            fall_capacitance: self.number(group, "fall_capacitance", capacitance)?,
            max_capacitance: self.number(group, "max_capacitance", capacitance)?,
            max_transition: self.number(group, "max_transition", time)?,
            timings,
            line: group.line,
        };

        // pin (A, B) shares one description
        Ok(group
            .args
            .iter()
            .map(|name| Pin {
                name: unquote(name),
                ..pin.clone()
            })
            .collect())
    }

    fn cell(&self, group: &Group, templates: &[Template]) -> Result<Cell, ParseError> {
        let mut pins = Vec::new();
        for pin in group.groups("pin") {
            pins.extend(self.pins(pin, templates)?);
        }
        Ok(Cell {
            name: self.name(group)?,
            area: self.number(group, "area", 1.0)?,
            pins,
            line: group.line,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse;

    const LIBRARY: &str = r#"library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.2;
  operating_conditions (typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.01, 0.02");
  }
  lu_table_template (width_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.1, 0.5");
  }
  cell (inv) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_transition : 2.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_2 ("0.05, 0.1");
          values ("1, 2", "3, 4");
        }
        rise_power (delay_2x2) {
          values ("5, 6", "7, 8");
        }
        fall_constraint (width_2) {
          values ("0.3, 0.4");
        }
        cell_fall (scalar) {
          values ("0.7");
        }
      }
    }
  }
}
"#;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs()
    }

    #[test]
    fn typed_view_in_si() {
        let doc = parse(LIBRARY, "small.lib").unwrap();
        let library = library(&doc, "small.lib").unwrap();
        assert_eq!(library.name, "small");
        assert!(close(library.nom_voltage.unwrap(), 1.2));
        assert_eq!(library.operating_conditions[0].temperature, Some(25.0));
        assert_eq!(library.thresholds.slew_upper_rise, 0.8);
        assert!(close(library.templates[0].index_2[1], 0.02e-12));

        let cell = library.cell("inv").unwrap();
        assert_eq!(cell.area, Some(5.4432));
        assert!(close(cell.pin("A").unwrap().capacitance.unwrap(), 2e-15));
        let pin = cell.pin("Y").unwrap();
        assert_eq!(pin.function.as_deref(), Some("!A"));
        assert!(close(pin.max_transition.unwrap(), 2.5e-9));

        let timing = &pin.timings[0];
        assert_eq!(timing.related_pin, "A");
        assert_eq!(timing.timing_sense.as_deref(), Some("negative_unate"));
        let kinds: Vec<&str> = timing
            .tables
            .iter()
            .map(|table| table.kind.as_str())
            .collect();
        assert_eq!(
            kinds,
            ["cell_rise", "rise_power", "fall_constraint", "cell_fall"]
        );

        let rise = &timing.tables[0];
        assert!(close(rise.index_1[1], 0.2e-9));
        assert!(close(rise.index_2[1], 0.1e-12));
        assert!(close(rise.values[1][0], 3e-9));
        assert_eq!(
            timing.tables[1].values,
            vec![vec![5.0, 6.0], vec![7.0, 8.0]]
        );
        let constraint = &timing.tables[2];
        assert!(close(constraint.values[1][0], 0.4e-9));
        assert_eq!(constraint.values.len(), 2);
        assert!(close(timing.tables[3].values[0][0], 0.7e-9));
    }

    #[test]
    fn table_shape_mismatch() {
        let text = LIBRARY.replace("values (\"1, 2\", \"3, 4\");", "values (\"1, 2\", \"3\");");
        let error = library(&parse(&text, "small.lib").unwrap(), "small.lib").unwrap_err();
        assert_eq!(error.line, 44);
        assert!(error.message.contains("cell_rise"), "{}", error.message);
    }

    #[test]
    fn unknown_template() {
        let text = LIBRARY.replace("rise_power (delay_2x2)", "rise_power (delay_3x3)");
        let error = library(&parse(&text, "small.lib").unwrap(), "small.lib").unwrap_err();
        assert_eq!(
            (error.line, error.message.as_str()),
            (46, "unknown template delay_3x3")
        );
    }
}
