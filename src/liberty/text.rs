pub fn unquote(raw: &str) -> String {
    let inner = match raw
        .strip_prefix('"')
        .and_then(|rest| rest.strip_suffix('"'))
    {
        Some(inner) => inner,
        None => raw,
    };
    inner.replace("\\\r\n", "").replace("\\\n", "")
}

pub fn numbers(raw: &str) -> Result<Vec<f64>, String> {
    let text = unquote(raw);
    text.split(',')
        .map(|item| {
            let item = item.trim();
            if item.is_empty() {
                return Err(format!("empty item in number list {raw}"));
            }
            parse_number(item).ok_or_else(|| format!("{item} is not a number in {raw}"))
        })
        .collect()
}

pub fn number(raw: &str) -> Result<f64, String> {
    let text = unquote(raw);
    parse_number(text.trim()).ok_or_else(|| format!("{raw} is not a number"))
}

fn parse_number(text: &str) -> Option<f64> {
    text.parse::<f64>().ok().filter(|value| value.is_finite())
}

// Numbers compare by value, so 1.2 equals 1.20 and 1.2e0, and text compares without its quotes.
pub fn same_value(a: &str, b: &str) -> bool {
    if a == b {
        return true;
    }
    match (numbers(a), numbers(b)) {
        (Ok(x), Ok(y)) => x == y,
        _ => unquote(a).trim() == unquote(b).trim(),
    }
}

pub fn same_args(a: &[String], b: &[String]) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| same_value(x, y))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn unquote_strips_quotes_and_continuations() {
        assert_eq!(unquote("\"A1\""), "A1");
        assert_eq!(unquote("table_lookup"), "table_lookup");
        assert_eq!(
            unquote("\"L L : - : L,\\\n  H - : - : N\""),
            "L L : - : L,  H - : - : N"
        );
    }

    #[test]
    fn values_compare_by_number_and_text() {
        assert!(same_value("1.2", "1.20"));
        assert!(same_value("1.2", "1.2e0"));
        assert!(same_value("\"0.5, 1\"", "\"0.50, 1.0\""));
        assert!(same_value("\"1ns\"", "1ns"));
        assert!(!same_value("1.2", "1.21"));
        assert!(!same_value("\"0.5, 1\"", "\"0.5, 1, 2\""));
        assert!(!same_value("\"1ns\"", "\"1ps\""));
    }

    #[test]
    fn number_lists() {
        assert_eq!(
            numbers("\"0.0186, 0.51636, 1.263\"").unwrap(),
            vec![0.0186, 0.51636, 1.263]
        );
        assert_eq!(numbers("1.27008e+06").unwrap(), vec![1.27008e6]);
        assert_eq!(numbers("\"-0.5,\\\n 2\"").unwrap(), vec![-0.5, 2.0]);
        assert!(numbers("\"1, , 2\"").unwrap_err().contains("1, , 2"));
        assert!(numbers("\"1, x\"")
            .unwrap_err()
            .contains("x is not a number"));
        assert!(numbers("\"inf\"").is_err());
        assert_eq!(number("\"25\"").unwrap(), 25.0);
    }
}
