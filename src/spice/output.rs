use std::collections::BTreeMap;

pub fn parse_values(text: &str) -> BTreeMap<String, f64> {
    let mut values = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once('=') else {
            continue;
        };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        // an integral prints its window after the value: "q = -3.4e-15 from= 2e-11 to= 3.9e-09"
        let mut words = value.split_whitespace();
        let Some(value) = words.next() else { continue };
        if words.next().is_some_and(|word| !word.ends_with('=')) {
            continue;
        }
        if let Ok(number) = value.parse::<f64>() {
            if number.is_finite() {
                values.insert(name.to_string(), number);
            }
        }
    }
    values
}

pub fn missing<'a>(values: &BTreeMap<String, f64>, expected: &'a [String]) -> Vec<&'a str> {
    expected
        .iter()
        .filter(|name| !values.contains_key(name.as_str()))
        .map(|name| name.as_str())
        .collect()
}

pub fn render_values(values: &BTreeMap<String, f64>) -> String {
    let mut text = String::new();
    for (name, value) in values {
        text.push_str(&format!("{name} = {value:e}\n"));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_measure_and_print_lines() {
        let text = "p0_tin              =  2.550000e-11\np0_tin = 2.550000e-11\nDoing analysis at TEMP = 25.000000 and TNOM = 27.000000\nTotal elapsed time (seconds) = 0.691 \np1_tout = 6.979634e-11\nq_rise              =  -3.35838e-15 from=  2.00000e-11 to=  3.85271e-09\n";
        let values = parse_values(text);
        assert_eq!(values.len(), 3);
        assert_eq!(values["q_rise"], -3.35838e-15);
        assert_eq!(values["p0_tin"], 2.55e-11);
        assert_eq!(values["p1_tout"], 6.979634e-11);
    }

    #[test]
    fn garbled_value_is_not_read() {
        let values =
            parse_values("p0_tin = 2.5e-11x\np0_tout = nan\np0_thi =\np0_tlow = 1e-12 and more\n");
        assert!(values.is_empty());
    }

    #[test]
    fn missing_names_are_listed() {
        let values = parse_values("a = 1\n");
        let expected = vec!["a".to_string(), "b".to_string()];
        assert_eq!(missing(&values, &expected), vec!["b"]);
    }

    #[test]
    fn rendered_values_read_back_exactly() {
        let mut values = BTreeMap::new();
        values.insert("p3_tout".to_string(), 3.319235e-09);
        values.insert("q".to_string(), -1.0 / 3.0);
        assert_eq!(parse_values(&render_values(&values)), values);
    }
}
