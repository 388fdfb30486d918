use super::text::{number, unquote};
use super::tree::{Group, ParseError};
use super::waveform::Waveform;

#[derive(Debug, Clone, PartialEq)]
pub struct Units {
    pub time: f64,
    pub capacitance: f64,
    pub voltage: f64,
    pub current: Option<f64>,
    pub resistance: Option<f64>,
    pub leakage_power: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_fall: f64,
    pub slew_derate: f64,
    // None drives every input by a straight ramp
    pub waveform: Option<Waveform>,
}

const PREFIXES: [(&str, f64); 7] = [
    ("f", 1e-15),
    ("p", 1e-12),
    ("n", 1e-9),
    ("u", 1e-6),
    ("m", 1e-3),
    ("k", 1e3),
    ("", 1.0),
];

// SI value of a unit string
pub fn scale(text: &str, base: &str) -> Option<f64> {
    let digits = text.bytes().take_while(u8::is_ascii_digit).count();
    let multiplier = multiplier(&text[..digits])?;
    let prefixed = text[digits..].trim_start().strip_suffix(base)?;
    let (_, factor) = PREFIXES.iter().find(|(prefix, _)| *prefix == prefixed)?;
    Some(multiplier * factor)
}

fn multiplier(text: &str) -> Option<f64> {
    match text {
        "1" => Some(1.0),
        "10" => Some(10.0),
        "100" => Some(100.0),
        _ => None,
    }
}

pub fn capacitive_scale(args: &[String]) -> Option<f64> {
    let [count, unit] = args else {
        return None;
    };
    let count = number(count).ok()?;
    let multiplier = [1.0, 10.0, 100.0]
        .into_iter()
        .find(|allowed| *allowed == count)?;
    let unit = unquote(unit).trim().to_lowercase();
    scale(&format!("1{unit}"), "f").map(|factor| multiplier * factor)
}

// The library's time unit in seconds, or 1 where it is absent or unknown, so that a table is read
// in the library's own numbers.
pub fn time_unit(library: &Group) -> f64 {
    library
        .simple("time_unit")
        .and_then(|simple| scale(unquote(&simple.value).trim(), "s"))
        .unwrap_or(1.0)
}

pub fn units(library: &Group, file: &str) -> Result<Units, ParseError> {
    let error = |line: usize, message: String| ParseError {
        file: file.to_string(),
        line,
        message,
    };
    let unit = |name: &str, base: &str| -> Result<Option<f64>, ParseError> {
        let Some(simple) = library.simple(name) else {
            return Ok(None);
        };
        let text = unquote(&simple.value);
        scale(text.trim(), base)
            .map(Some)
            .ok_or_else(|| error(simple.line, format!("unknown {name} {}", simple.value)))
    };
    let required = |name: &str, value: Option<f64>| {
        value.ok_or_else(|| error(library.line, format!("missing {name}")))
    };

    let capacitance = match library.complex("capacitive_load_unit") {
        Some(complex) => Some(capacitive_scale(&complex.args).ok_or_else(|| {
            error(
                complex.line,
                format!("unknown capacitive_load_unit ({})", complex.args.join(",")),
            )
        })?),
        None => None,
    };

    Ok(Units {
        time: required("time_unit", unit("time_unit", "s")?)?,
        capacitance: required("capacitive_load_unit", capacitance)?,
        voltage: unit("voltage_unit", "V")?.unwrap_or(1.0),
        current: unit("current_unit", "A")?,
        resistance: unit("pulling_resistance_unit", "ohm")?,
        leakage_power: unit("leakage_power_unit", "W")?,
    })
}

pub fn thresholds(library: &Group, file: &str) -> Result<Thresholds, ParseError> {
    let error = |line: usize, message: String| ParseError {
        file: file.to_string(),
        line,
        message,
    };
    let value = |name: &str| -> Result<Option<f64>, ParseError> {
        match library.simple(name) {
            Some(simple) => number(&simple.value)
                .map(Some)
                .map_err(|message| error(simple.line, format!("{name}: {message}"))),
            None => Ok(None),
        }
    };
    let fraction = |name: &str| -> Result<f64, ParseError> {
        let percent = value(name)?.ok_or_else(|| error(library.line, format!("missing {name}")))?;
        Ok(percent / 100.0)
    };

    Ok(Thresholds {
        input_rise: fraction("input_threshold_pct_rise")?,
        input_fall: fraction("input_threshold_pct_fall")?,
        output_rise: fraction("output_threshold_pct_rise")?,
        output_fall: fraction("output_threshold_pct_fall")?,
        slew_lower_rise: fraction("slew_lower_threshold_pct_rise")?,
        slew_upper_rise: fraction("slew_upper_threshold_pct_rise")?,
        slew_lower_fall: fraction("slew_lower_threshold_pct_fall")?,
        slew_upper_fall: fraction("slew_upper_threshold_pct_fall")?,
        slew_derate: value("slew_derate_from_library")?.unwrap_or(1.0),
        waveform: None,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs()
    }

    fn library(body: &str) -> Group {
        let doc = parse(&format!("library (x) {{\n{body}}}\n"), "test.lib").unwrap();
        doc.library().unwrap().clone()
    }

    #[test]
    fn unit_strings() {
        assert!(close(scale("1ns", "s").unwrap(), 1e-9));
        assert!(close(scale("1ps", "s").unwrap(), 1e-12));
        assert!(close(scale("100ps", "s").unwrap(), 1e-10));
        assert!(close(scale("1kohm", "ohm").unwrap(), 1e3));
        assert!(close(scale("1V", "V").unwrap(), 1.0));
        assert!(close(scale("10mV", "V").unwrap(), 1e-2));
        assert_eq!(scale("1xs", "s"), None);
        assert_eq!(scale("2ns", "s"), None);
        assert_eq!(scale("1ns", "V"), None);
    }

    #[test]
    fn capacitive_units() {
        let args = |count: &str, unit: &str| vec![count.to_string(), unit.to_string()];
        assert!(close(capacitive_scale(&args("1", "pf")).unwrap(), 1e-12));
        assert!(close(capacitive_scale(&args("1", "ff")).unwrap(), 1e-15));
        assert!(close(capacitive_scale(&args("10", "ff")).unwrap(), 1e-14));
        assert_eq!(capacitive_scale(&args("3", "pf")), None);
        assert_eq!(capacitive_scale(&args("1", "pv")), None);
    }

    #[test]
    fn library_units() {
        let group = library(
            "  capacitive_load_unit (1,ff);\n  time_unit : \"1ps\";\n  current_unit : \"1uA\";\n  \
             pulling_resistance_unit : \"1kohm\";\n  leakage_power_unit : \"1pW\";\n  voltage_unit : \"1V\";\n",
        );
        let units = units(&group, "test.lib").unwrap();
        assert!(close(units.time, 1e-12));
        assert!(close(units.capacitance, 1e-15));
        assert!(close(units.current.unwrap(), 1e-6));
        assert!(close(units.resistance.unwrap(), 1e3));
        assert!(close(units.leakage_power.unwrap(), 1e-12));
        assert!(close(units.voltage, 1.0));
    }

    #[test]
    fn refused_unit() {
        let group = library(
            "  capacitive_load_unit (1,pf);\n  time_unit : \"1ms\";\n  voltage_unit : \"1Mv\";\n",
        );
        let error = units(&group, "test.lib").unwrap_err();
        assert_eq!(error.line, 4);
        assert!(error.message.contains("voltage_unit"), "{}", error.message);

        let error = units(&library("  time_unit : \"1ns\";\n"), "test.lib").unwrap_err();
        assert_eq!(
            (error.line, error.message.as_str()),
            (1, "missing capacitive_load_unit")
        );
    }

    #[test]
    fn thresholds_are_fractions() {
        let names = [
            ("input_threshold_pct_rise", 50.0),
            ("input_threshold_pct_fall", 45.0),
            ("output_threshold_pct_rise", 55.0),
            ("output_threshold_pct_fall", 50.0),
            ("slew_lower_threshold_pct_rise", 20.0),
            ("slew_upper_threshold_pct_rise", 80.0),
            ("slew_lower_threshold_pct_fall", 10.0),
            ("slew_upper_threshold_pct_fall", 90.0),
        ];
        let body: String = names
            .iter()
            .map(|(name, value)| format!("  {name} : {value};\n"))
            .collect();
        let found = thresholds(&library(&body), "test.lib").unwrap();
        assert_eq!(found.input_rise, 0.5);
        assert_eq!(found.input_fall, 0.45);
        assert_eq!(found.output_rise, 0.55);
        assert_eq!(found.slew_lower_fall, 0.1);
        assert_eq!(found.slew_upper_fall, 0.9);
        assert_eq!(found.slew_derate, 1.0);

        let error =
            thresholds(&library(&body[body.find('\n').unwrap() + 1..]), "test.lib").unwrap_err();
        assert_eq!(error.message, "missing input_threshold_pct_rise");
    }
}
