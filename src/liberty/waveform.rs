use super::text::{numbers, unquote};
use super::tree::{Group, ParseError, Statement};

pub const TEMPLATE: &str = "driver_waveform_template";

// The library's normalized_driver_waveform: the time at which a rising edge of the measurement
// slew reaches each share of its swing. A falling edge is read as its mirror.
#[derive(Debug, Clone, PartialEq)]
pub struct Waveform {
    pub slew: f64,
    pub shares: Vec<f64>,
    pub times: Vec<f64>,
    pub line: usize,
}

impl Waveform {
    pub fn ramp() -> Waveform {
        Waveform {
            slew: 1.0,
            shares: vec![0.0, 1.0],
            times: vec![0.0, 1.0],
            line: 0,
        }
    }

    pub fn is_ramp(&self) -> bool {
        self.shares == [0.0, 1.0]
    }

    // time at which the edge makes this share of its swing, by straight lines between points
    pub fn time_at(&self, share: f64) -> f64 {
        let last = self.shares.len() - 1;
        let upper = self.shares[1..last]
            .iter()
            .position(|&value| value >= share)
            .map_or(last, |position| position + 1);
        let (s0, s1) = (self.shares[upper - 1], self.shares[upper]);
        let (t0, t1) = (self.times[upper - 1], self.times[upper]);
        t0 + (t1 - t0) * (share - s0) / (s1 - s0)
    }

    // Each point as (share of the whole edge time, share of the swing). The shape does not
    // depend on the slew, which only sets the edge's length.
    pub fn shape(&self) -> Vec<(f64, f64)> {
        let first = self.times[0];
        let span = self.times[self.times.len() - 1] - first;
        self.times
            .iter()
            .zip(&self.shares)
            .map(|(time, share)| ((time - first) / span, *share))
            .collect()
    }
}

fn error(file: &str, line: usize, message: String) -> ParseError {
    ParseError {
        file: file.to_string(),
        line,
        message,
    }
}

fn index(group: &Group, name: &str, file: &str) -> Result<Option<(Vec<f64>, usize)>, ParseError> {
    let Some(complex) = group.complex(name) else {
        return Ok(None);
    };
    let [list] = complex.args.as_slice() else {
        return Err(error(
            file,
            complex.line,
            format!("{name} needs one quoted list"),
        ));
    };
    let values = numbers(list).map_err(|message| error(file, complex.line, message))?;
    Ok(Some((values, complex.line)))
}

// The library's one normalized_driver_waveform, or None where it has none and its edges are
// straight ramps. Time values are scaled by the library's time unit.
pub fn read(library: &Group, time_unit: f64, file: &str) -> Result<Option<Waveform>, ParseError> {
    let groups: Vec<&Group> = library.groups("normalized_driver_waveform").collect();
    let group = match groups.as_slice() {
        [] => return Ok(None),
        [group] => *group,
        [_, second, ..] => {
            return Err(error(
                file,
                second.line,
                "kelt reads one normalized_driver_waveform a library, and this is the second"
                    .to_string(),
            ))
        }
    };
    if let Some(name) = group.simple("driver_waveform_name") {
        return Err(error(
            file,
            name.line,
            format!(
                "normalized_driver_waveform names itself {}, and kelt reads only the unnamed waveform that drives every pin",
                unquote(&name.value)
            ),
        ));
    }
    let template_name = group
        .args
        .first()
        .map(|name| unquote(name))
        .unwrap_or_default();
    let template = library
        .groups("lu_table_template")
        .find(|template| {
            template.args.first().map(|name| unquote(name)) == Some(template_name.clone())
        })
        .ok_or_else(|| {
            error(
                file,
                group.line,
                format!("normalized_driver_waveform names the unknown template {template_name}"),
            )
        })?;
    let variable = |name: &str| template.simple(name).map(|simple| unquote(&simple.value));
    if variable("variable_1").as_deref() != Some("input_net_transition")
        || variable("variable_2").as_deref() != Some("normalized_voltage")
    {
        return Err(error(
            file,
            template.line,
            format!("template {template_name} of normalized_driver_waveform does not index input_net_transition and then normalized_voltage"),
        ));
    }

    let axis = |name: &str| -> Result<(Vec<f64>, usize), ParseError> {
        match index(group, name, file)? {
            Some(found) => Ok(found),
            None => index(template, name, file)?.ok_or_else(|| {
                error(
                    file,
                    group.line,
                    format!("normalized_driver_waveform has no {name}"),
                )
            }),
        }
    };
    let (slews, slew_line) = axis("index_1")?;
    let (shares, share_line) = axis("index_2")?;
    let [slew] = slews[..] else {
        return Err(error(
            file,
            slew_line,
            format!(
                "normalized_driver_waveform has {} slews in index_1, and kelt reads one row that every tool scales",
                slews.len()
            ),
        ));
    };
    if !(slew.is_finite() && slew > 0.0) {
        return Err(error(
            file,
            slew_line,
            format!("waveform slew {slew} is not above zero"),
        ));
    }
    if shares.len() < 2
        || shares[0] != 0.0
        || shares[shares.len() - 1] != 1.0
        || shares.windows(2).any(|pair| pair[1] <= pair[0])
    {
        return Err(error(
            file,
            share_line,
            "normalized_voltage must rise from 0 to 1".to_string(),
        ));
    }

    let Some(values) = group.complex("values") else {
        return Err(error(
            file,
            group.line,
            "normalized_driver_waveform without values".to_string(),
        ));
    };
    let rows: Vec<Vec<f64>> = values
        .args
        .iter()
        .map(|row| numbers(row))
        .collect::<Result<_, _>>()
        .map_err(|message| error(file, values.line, message))?;
    let [row] = rows.as_slice() else {
        return Err(error(
            file,
            values.line,
            format!(
                "normalized_driver_waveform has {} rows of values for one slew",
                rows.len()
            ),
        ));
    };
    if row.len() != shares.len() {
        return Err(error(
            file,
            values.line,
            format!(
                "normalized_driver_waveform has {} times for {} voltages",
                row.len(),
                shares.len()
            ),
        ));
    }
    if row.iter().any(|time| !time.is_finite()) || row.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(error(
            file,
            values.line,
            "the times of normalized_driver_waveform do not rise with voltage".to_string(),
        ));
    }
    Ok(Some(Waveform {
        slew: slew * time_unit,
        shares,
        times: row.iter().map(|time| time * time_unit).collect(),
        line: group.line,
    }))
}

fn list(values: impl Iterator<Item = f64>, format: &dyn Fn(f64) -> String) -> String {
    let items: Vec<String> = values.map(format).collect();
    format!("\"{}\"", items.join(", "))
}

// the template and the table, to follow the library's units and thresholds
pub fn statements(
    waveform: &Waveform,
    time_unit: f64,
    format: &dyn Fn(f64) -> String,
) -> Vec<Statement> {
    let slew = list(std::iter::once(waveform.slew / time_unit), format);
    let shares = list(waveform.shares.iter().copied(), format);
    let times = list(waveform.times.iter().map(|time| time / time_unit), format);
    let group = |name: &str, args: Vec<String>, body: Vec<Statement>| {
        Statement::Group(Group {
            name: name.to_string(),
            args,
            body,
            line: 0,
        })
    };
    vec![
        group(
            "lu_table_template",
            vec![TEMPLATE.to_string()],
            vec![
                Statement::new_simple("variable_1", "input_net_transition"),
                Statement::new_simple("variable_2", "normalized_voltage"),
                Statement::new_complex("index_1", vec![slew.clone()]),
                Statement::new_complex("index_2", vec![shares.clone()]),
            ],
        ),
        group(
            "normalized_driver_waveform",
            vec![TEMPLATE.to_string()],
            vec![
                Statement::new_complex("index_1", vec![slew]),
                Statement::new_complex("index_2", vec![shares]),
                Statement::new_complex("values", vec![times]),
            ],
        ),
    ]
}
