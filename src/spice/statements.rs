use std::collections::BTreeMap;
use std::path::Path;

use super::expression;

pub struct Statement {
    pub lines: Vec<(usize, String)>,
}

impl Statement {
    pub fn first(&self) -> usize {
        self.lines[0].0
    }

    pub fn text(&self) -> String {
        self.lines
            .iter()
            .map(|(_, text)| text.as_str())
            .collect::<Vec<&str>>()
            .join(" ")
    }

    pub fn keyword(&self) -> String {
        self.lines[0]
            .1
            .split_whitespace()
            .next()
            .unwrap_or("")
            .to_ascii_lowercase()
    }
}

pub fn section_lines<'a>(
    text: &'a str,
    section: &str,
    path: &Path,
) -> Result<Vec<(usize, &'a str)>, String> {
    let mut lines = text
        .lines()
        .enumerate()
        .map(|(index, line)| (index + 1, line));
    let start = lines
        .by_ref()
        .find(|(_, line)| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() == 2 && words[0].eq_ignore_ascii_case(".lib") && words[1] == section
        })
        .ok_or_else(|| format!("{}: no section {section}", path.display()))?;
    let mut inside = Vec::new();
    for (number, line) in lines {
        let first = line.split_whitespace().next().unwrap_or("");
        if first.eq_ignore_ascii_case(".endl") {
            return Ok(inside);
        }
        inside.push((number, line));
    }
    Err(format!(
        "{}:{}: section {section} has no .ENDL",
        path.display(),
        start.0
    ))
}

// continuation lines kept apart
pub fn statements(lines: &[(usize, &str)]) -> Vec<Statement> {
    let mut statements: Vec<Statement> = Vec::new();
    for (number, line) in lines {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('*') {
            continue;
        }
        if let Some(rest) = trimmed.strip_prefix('+') {
            if let Some(last) = statements.last_mut() {
                last.lines.push((*number, rest.trim().to_string()));
                continue;
            }
        }
        statements.push(Statement {
            lines: vec![(*number, trimmed.to_string())],
        });
    }
    statements
}

pub fn unquote(text: &str) -> &str {
    let text = text.trim();
    for (open, close) in [('\'', '\''), ('"', '"'), ('{', '}')] {
        if text.len() >= 2 && text.starts_with(open) && text.ends_with(close) {
            return text[1..text.len() - 1].trim();
        }
    }
    text
}

// Take each value up to the next name, not the next space: the kit writes
// unquoted values with spaces around the equals sign.
pub fn assignments(text: &str) -> Result<(String, Vec<(String, String)>), String> {
    let bytes = text.as_bytes();
    let mut marks = Vec::new();
    let mut depth = 0;
    let mut quote = None;
    for (at, &byte) in bytes.iter().enumerate() {
        if let Some(open) = quote {
            if byte == open {
                quote = None;
            }
            continue;
        }
        match byte {
            b'\'' | b'"' => quote = Some(byte),
            b'(' | b'{' => depth += 1,
            b')' | b'}' => depth -= 1,
            b'=' if depth == 0 => {
                let before = at.checked_sub(1).map(|index| bytes[index]);
                let after = bytes.get(at + 1).copied();
                if matches!(before, Some(b'=' | b'!' | b'<' | b'>')) || after == Some(b'=') {
                    continue;
                }
                let mut end = at;
                while end > 0 && bytes[end - 1].is_ascii_whitespace() {
                    end -= 1;
                }
                let mut start = end;
                while start > 0
                    && (bytes[start - 1].is_ascii_alphanumeric() || bytes[start - 1] == b'_')
                {
                    start -= 1;
                }
                if start == end {
                    return Err(format!("'=' with no name before it in '{}'", text.trim()));
                }
                marks.push((start, end, at));
            }
            _ => {}
        }
    }
    if quote.is_some() {
        return Err(format!("unclosed quote in '{}'", text.trim()));
    }

    let head = text[..marks.first().map_or(text.len(), |mark| mark.0)]
        .trim()
        .to_string();
    let mut pairs = Vec::new();
    for (index, (start, end, equals)) in marks.iter().enumerate() {
        let name = &text[*start..*end];
        let stop = marks.get(index + 1).map_or(text.len(), |next| next.0);
        let value = unquote(&text[equals + 1..stop]);
        if value.is_empty() {
            return Err(format!("{name} has no value in '{}'", text.trim()));
        }
        pairs.push((name.to_ascii_lowercase(), value.to_string()));
    }
    Ok((head, pairs))
}

pub fn split_call(text: &str) -> Result<(String, Vec<String>), String> {
    let text = text.trim();
    let open = text
        .find('(')
        .ok_or_else(|| format!("'{text}' is not a function call"))?;
    let function = text[..open].trim().to_ascii_lowercase();
    let mut arguments = Vec::new();
    let mut depth = 0;
    let mut start = open + 1;
    for (at, character) in text.char_indices().skip_while(|(at, _)| *at <= open) {
        match character {
            '(' => depth += 1,
            ',' if depth == 0 => {
                arguments.push(text[start..at].trim().to_string());
                start = at + 1;
            }
            ')' if depth == 0 => {
                if at + 1 != text.len() {
                    return Err(format!("'{text}' is not a single function call"));
                }
                arguments.push(text[start..at].trim().to_string());
                return Ok((function, arguments));
            }
            ')' => depth -= 1,
            _ => {}
        }
    }
    Err(format!("'{text}' has no closing ')'"))
}

pub fn instance_parameters(line: &str) -> Result<BTreeMap<String, f64>, String> {
    let joined = line
        .lines()
        .map(|part| part.trim().trim_start_matches('+'))
        .collect::<Vec<&str>>()
        .join(" ");
    let (_, pairs) = assignments(&joined)?;
    let mut parameters = BTreeMap::new();
    for (name, value) in pairs {
        let value = expression::evaluate(&value, &BTreeMap::new())
            .map_err(|error| format!("{name} of '{}': {error}", joined.trim()))?;
        parameters.insert(name, value);
    }
    Ok(parameters)
}

#[cfg(test)]
mod tests {
    use super::*;

    const INVERTER_NMOS: &str = "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06 m=1";

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
    }

    #[test]
    fn instance_line_values() {
        let parameters = instance_parameters(INVERTER_NMOS).unwrap();
        assert!(close(parameters["w"], 740e-9));
        assert!(close(parameters["l"], 130e-9));
        assert!(close(parameters["ad"], 2.516e-13));
        assert_eq!(parameters["m"], 1.0);
        assert_eq!(parameters.len(), 8);

        let error = instance_parameters("XN0 Y A VSS VSS sg13_lv_nmos w=740q*").unwrap_err();
        assert!(error.contains("w of"), "{error}");
    }
}
