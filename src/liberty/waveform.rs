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

    // time from the first point to the last
    pub fn span(&self) -> f64 {
        self.times[self.times.len() - 1] - self.times[0]
    }

    // Each point as (share of the whole edge time, share of the swing). The shape does not
    // depend on the slew, which only sets the edge's length.
    pub fn shape(&self) -> Vec<(f64, f64)> {
        let first = self.times[0];
        let span = self.span();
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::scale::format_number;
    use crate::liberty::{library, parse};

    const NANOSECOND: &str = include_str!("../../tests/cases/waveform/nanosecond.lib");
    const PICOSECOND: &str = include_str!("../../tests/cases/waveform/picosecond.lib");
    const WITHOUT: &str = include_str!("../../tests/cases/commands/base.lib");
    const TABLE_INDEX_1: &str = "(driver_waveform_template) {\n    index_1 (\"0.1\");";
    const TABLE_INDEX_2: &str = "    index_2 (\"0, 0.1, 0.2, 0.5, 0.8, 0.9, 1\");\n    values";

    fn read_text(text: &str, unit: f64) -> Result<Option<Waveform>, ParseError> {
        let doc = parse(text, "wave.lib").unwrap();
        read(doc.library().unwrap(), unit, "wave.lib")
    }

    fn refused(text: &str, line: usize, message: &str) {
        let error = read_text(text, 1e-9).unwrap_err();
        assert_eq!(
            (error.file.as_str(), error.line),
            ("wave.lib", line),
            "{error}"
        );
        assert!(error.message.contains(message), "{error}");
    }

    fn close(x: &[f64], y: &[f64]) -> bool {
        x.len() == y.len()
            && x.iter()
                .zip(y)
                .all(|(p, q)| (p - q).abs() <= 1e-12 * p.abs().max(q.abs()))
    }

    fn variant(from: &str, to: &str) -> String {
        assert_eq!(NANOSECOND.matches(from).count(), 1, "{from}");
        NANOSECOND.replacen(from, to, 1)
    }

    #[test]
    fn reads_in_seconds_in_either_unit() {
        let times = [0.0, 21e-12, 36e-12, 83e-12, 136e-12, 162e-12, 210e-12];
        for (text, unit) in [(NANOSECOND, 1e-9), (PICOSECOND, 1e-12)] {
            let waveform = read_text(text, unit).unwrap().unwrap();
            assert!(close(&[waveform.slew], &[100e-12]), "{waveform:?}");
            assert_eq!(waveform.shares, [0.0, 0.1, 0.2, 0.5, 0.8, 0.9, 1.0]);
            assert!(close(&waveform.times, &times), "{waveform:?}");
            assert_eq!(waveform.line, 21);

            let doc = parse(text, "wave.lib").unwrap();
            let view = library(&doc, "wave.lib").unwrap();
            assert_eq!(view.thresholds.waveform, Some(waveform));
        }
        assert_eq!(read_text(WITHOUT, 1e-9).unwrap(), None);
        let doc = parse(WITHOUT, "base.lib").unwrap();
        assert_eq!(library(&doc, "base.lib").unwrap().thresholds.waveform, None);
    }

    #[test]
    fn statements_read_back() {
        let waveform = read_text(NANOSECOND, 1e-9).unwrap().unwrap();
        let format = |value: f64| format_number(value, 15);
        let mut doc = parse(WITHOUT, "base.lib").unwrap();
        let Some(Statement::Group(group)) = doc.items.get_mut(1) else {
            panic!("base.lib holds its comment and then its library");
        };
        group.body.extend(statements(&waveform, 1e-12, &format));
        let again = read(doc.library().unwrap(), 1e-12, "base.lib")
            .unwrap()
            .unwrap();
        assert!(close(&[again.slew], &[waveform.slew]));
        assert_eq!(again.shares, waveform.shares);
        assert!(close(&again.times, &waveform.times));
    }

    #[test]
    fn accepts_times_that_barely_rise() {
        let text = variant("0.036, 0.083", "0.036, 0.0360001");
        let waveform = read_text(&text, 1e-9).unwrap().unwrap();
        assert!(close(&waveform.times[2..4], &[36e-12, 36.0001e-12]));
    }

    #[test]
    fn refuses_garbled_tables_with_their_line() {
        refused(
            &variant("0.036, 0.083", "0.03x6, 0.083"),
            24,
            "0.03x6 is not a number",
        );
        refused(
            &variant("0.036, 0.083", "0.036, 0.036"),
            24,
            "do not rise with voltage",
        );
        refused(
            &variant("0.136, 0.162", "0.162, 0.136"),
            24,
            "do not rise with voltage",
        );
        refused(
            &variant(", 0.21\")", "\")"),
            24,
            "has 6 times for 7 voltages",
        );
        refused(
            &variant(", 0.21\")", ", 0.21, 0.25\")"),
            24,
            "has 8 times for 7 voltages",
        );
        refused(
            &variant(", 0.21\")", ", 0.21\", \"0, 0.1, 0.2, 0.5, 0.8, 0.9, 1\")"),
            24,
            "has 2 rows of values for one slew",
        );
        refused(
            &variant(
                "    values (\"0, 0.021, 0.036, 0.083, 0.136, 0.162, 0.21\");\n",
                "",
            ),
            21,
            "without values",
        );
        for voltages in [
            "0, 0.1, 0.2, 0.5, 0.8, 0.9, 0.999",
            "0.001, 0.1, 0.2, 0.5, 0.8, 0.9, 1",
            "0, 0.1, 0.2, 0.5, 0.5, 0.9, 1",
            "0, 0.1, 0.2, 0.5, 0.8, 0.9, 1.001",
        ] {
            refused(
                &variant(
                    TABLE_INDEX_2,
                    &TABLE_INDEX_2.replace("0, 0.1, 0.2, 0.5, 0.8, 0.9, 1", voltages),
                ),
                23,
                "normalized_voltage must rise from 0 to 1",
            );
        }
        for (slews, message) in [
            ("0.1, 0.2", "has 2 slews in index_1"),
            ("0", "waveform slew 0 is not above zero"),
            ("-0.1", "waveform slew -0.1 is not above zero"),
        ] {
            refused(
                &variant(TABLE_INDEX_1, &TABLE_INDEX_1.replace("0.1", slews)),
                22,
                message,
            );
        }
    }

    #[test]
    fn refuses_a_second_named_or_unknown_table() {
        let table = &NANOSECOND[NANOSECOND.find("  normalized_driver_waveform").unwrap()
            ..NANOSECOND.rfind('}').unwrap()];
        refused(
            &NANOSECOND.replacen(table, &format!("{table}{table}"), 1),
            26,
            "this is the second",
        );
        refused(
            &variant(
                "normalized_driver_waveform (driver_waveform_template) {\n",
                "normalized_driver_waveform (driver_waveform_template) {\n    driver_waveform_name : slow;\n",
            ),
            22,
            "names itself slow",
        );
        refused(
            &variant(
                "normalized_driver_waveform (driver_waveform_template)",
                "normalized_driver_waveform (driver_waveform_templat)",
            ),
            21,
            "unknown template driver_waveform_templat",
        );
        refused(
            &variant(
                "variable_2 : normalized_voltage",
                "variable_2 : total_output_net_capacitance",
            ),
            15,
            "does not index input_net_transition and then normalized_voltage",
        );
    }
}
