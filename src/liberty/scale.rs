use super::tree::{Document, Statement};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Scaled {
    pub groups: usize,
    pub tables: usize,
    pub entries: usize,
}

pub fn scale(doc: &mut Document, file: &str, name: &str, factor: f64) -> Result<Scaled, String> {
    if !factor.is_finite() || factor <= 0.0 {
        return Err(format!("factor {factor} must be a positive number"));
    }
    let mut scaled = Scaled {
        groups: 0,
        tables: 0,
        entries: 0,
    };
    walk(&mut doc.items, false, name, factor, file, &mut scaled)?;
    if scaled.groups == 0 {
        return Err(format!("{file}: no group named {name}"));
    }
    Ok(scaled)
}

fn walk(
    items: &mut [Statement],
    inside: bool,
    name: &str,
    factor: f64,
    file: &str,
    scaled: &mut Scaled,
) -> Result<(), String> {
    for item in items {
        match item {
            Statement::Group(group) => {
                let matched = group.name == name;
                if matched {
                    scaled.groups += 1;
                }
                // A driver waveform is scaled only where it is named itself, because its times
                // shape the input edge and give no delay.
                let waveform = group.name == "normalized_driver_waveform";
                walk(
                    &mut group.body,
                    (inside && !waveform) || matched,
                    name,
                    factor,
                    file,
                    scaled,
                )?;
            }
            Statement::Complex(complex) if inside && complex.name == "values" => {
                for arg in &mut complex.args {
                    let (text, count) = scale_numbers(arg, factor)
                        .map_err(|message| format!("{file}:{}: values: {message}", complex.line))?;
                    *arg = text;
                    scaled.entries += count;
                }
                scaled.tables += 1;
            }
            _ => {}
        }
    }
    Ok(())
}

// Numbers are replaced in place, so quotes, separators and line continuations keep their layout.
pub fn scale_numbers(raw: &str, factor: f64) -> Result<(String, usize), String> {
    let mut out = String::with_capacity(raw.len() + raw.len() / 2);
    let mut count = 0;
    let mut rest = raw;
    while let Some(start) = rest.find(|c: char| !is_separator(c)) {
        out.push_str(&rest[..start]);
        let token_length = rest[start..]
            .find(is_separator)
            .unwrap_or(rest.len() - start);
        let token = &rest[start..start + token_length];
        let value: f64 = token
            .parse()
            .ok()
            .filter(|value: &f64| value.is_finite())
            .ok_or_else(|| format!("{token} is not a number"))?;
        out.push_str(&format_number(value * factor, digits_for(token)));
        count += 1;
        rest = &rest[start + token_length..];
    }
    out.push_str(rest);
    if count == 0 {
        return Err(format!("{raw} holds no number"));
    }
    Ok((out, count))
}

fn is_separator(c: char) -> bool {
    c == '"' || c == ',' || c == '\\' || c.is_whitespace()
}

fn significant_digits(token: &str) -> usize {
    let mantissa = token.split(['e', 'E']).next().unwrap_or(token);
    mantissa
        .chars()
        .filter(char::is_ascii_digit)
        .skip_while(|digit| *digit == '0')
        .count()
}

// Fifteen significant digits bring back any decimal of up to fifteen digits exactly, so a factor
// of 1.0 keeps every value. A source with more digits than that is written with the seventeen
// that reproduce any double.
fn digits_for(token: &str) -> usize {
    if significant_digits(token) > 15 {
        17
    } else {
        15
    }
}

pub fn format_number(value: f64, digits: usize) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{:.*e}", digits - 1, value);
    let (mantissa, exponent) = scientific.split_once('e').expect("exponent form has an e");
    let exponent: i32 = exponent.parse().expect("exponent is an integer");
    if exponent < -4 || exponent >= digits as i32 {
        let sign = if exponent < 0 { '-' } else { '+' };
        return format!(
            "{}e{sign}{:02}",
            trim_zeros(mantissa),
            exponent.unsigned_abs()
        );
    }
    let decimals = (digits as i32 - 1 - exponent).max(0) as usize;
    trim_zeros(&format!("{value:.decimals$}")).to_string()
}

fn trim_zeros(text: &str) -> &str {
    if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{parse, write};

    #[test]
    fn numbers_keep_their_layout() {
        let (text, count) = scale_numbers("\"0.5, 1.25, \\\n  -2\"", 2.0).unwrap();
        assert_eq!(text, "\"1, 2.5, \\\n  -4\"");
        assert_eq!(count, 3);
    }

    #[test]
    fn garbled_numbers_fail() {
        assert_eq!(
            scale_numbers("\"0.5, x1\"", 2.0).unwrap_err(),
            "x1 is not a number"
        );
        assert!(scale_numbers("\"\"", 2.0).is_err());
        assert!(scale_numbers("\"1, inf\"", 2.0).is_err());
    }

    #[test]
    fn formatting() {
        assert_eq!(format_number(0.0392374 * 1.1, 15), "0.04316114");
        assert_eq!(format_number(0.1 * 1.1, 15), "0.11");
        assert_eq!(format_number(1.27008e6, 15), "1270080");
        assert_eq!(format_number(1.5e-5, 15), "1.5e-05");
        assert_eq!(format_number(-2.5e20, 15), "-2.5e+20");
        assert_eq!(format_number(0.0001, 15), "0.0001");
        assert_eq!(format_number(999_999_999_999_999.9, 15), "1e+15");
    }

    #[test]
    fn factor_one_keeps_every_value() {
        let tokens = [
            "0.0392374",
            "1.27008e+06",
            "-0.000123456789012345",
            "0.1000000000000000055511151231257827",
            "123456789.987654321",
            "5e-324",
            "1.7976931348623157e308",
        ];
        for token in tokens {
            let (text, _) = scale_numbers(token, 1.0).unwrap();
            assert_eq!(
                text.parse::<f64>().unwrap().to_bits(),
                token.parse::<f64>().unwrap().to_bits(),
                "{token} came back as {text}"
            );
        }
    }

    #[test]
    fn only_values_inside_the_named_group() {
        let text = "library (x) {\n  cell (a) {\n    cell_rise (t) {\n      index_1 (\"1, 2\");\n      \
                    values (\"1, 2\", \"3, 4\");\n    }\n    rise_power (t) {\n      values (\"5, 6\");\n    }\n  \
                    }\n}\n";
        let mut doc = parse(text, "x.lib").unwrap();
        let scaled = scale(&mut doc, "x.lib", "cell_rise", 3.0).unwrap();
        assert_eq!(
            scaled,
            Scaled {
                groups: 1,
                tables: 1,
                entries: 4
            }
        );
        let before = parse(text, "x.lib").unwrap();
        let after = write(&doc);
        assert_eq!(
            after,
            write(&before).replace(
                "\"1, 2\", \\\n        \"3, 4\"",
                "\"3, 6\", \\\n        \"9, 12\""
            )
        );
        assert!(after.contains("index_1 (\"1, 2\")") && after.contains("values (\"5, 6\")"));
    }

    #[test]
    fn a_driver_waveform_is_scaled_only_where_named() {
        let text = include_str!("../../tests/cases/waveform/nanosecond.lib");
        assert!(text.contains("values (\"0, 0.021, 0.036, 0.083, 0.136, 0.162, 0.21\")"));
        let mut doc = parse(text, "nanosecond.lib").unwrap();
        let scaled = scale(&mut doc, "nanosecond.lib", "library", 2.0).unwrap();
        assert_eq!((scaled.groups, scaled.tables), (1, 0));
        assert_eq!(write(&doc), write(&parse(text, "nanosecond.lib").unwrap()));

        let named = "normalized_driver_waveform";
        let scaled = scale(&mut doc, "nanosecond.lib", named, 2.0).unwrap();
        assert_eq!((scaled.groups, scaled.tables, scaled.entries), (1, 1, 7));
        assert!(write(&doc).contains("values (\"0, 0.042, 0.072, 0.166, 0.272, 0.324, 0.42\")"));
    }

    #[test]
    fn refusals() {
        let text = "library (x) {\n  cell (a) {\n    area : 1;\n  }\n}\n";
        let mut doc = parse(text, "x.lib").unwrap();
        assert_eq!(
            scale(&mut doc, "x.lib", "cell_fall", 1.1).unwrap_err(),
            "x.lib: no group named cell_fall"
        );
        for factor in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(scale(&mut doc, "x.lib", "cell", factor).is_err());
        }
    }
}
