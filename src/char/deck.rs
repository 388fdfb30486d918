pub const ARC: &str = include_str!("../../decks/arc.sp");
pub const ARC_POINT: &str = include_str!("../../decks/arc_point.sp");
pub const DISABLE: &str = include_str!("../../decks/disable.sp");
pub const DISABLE_POINT: &str = include_str!("../../decks/disable_point.sp");
pub const CAPACITANCE: &str = include_str!("../../decks/capacitance.sp");
pub const OUTPUT_CAPACITANCE: &str = include_str!("../../decks/output_capacitance.sp");
pub const TRUTH: &str = include_str!("../../decks/truth.sp");
pub const TRUTH_STATE: &str = include_str!("../../decks/truth_state.sp");
pub const DRIVER: &str = include_str!("../../decks/driver.sp");
pub const DRIVER_POINT: &str = include_str!("../../decks/driver_point.sp");

pub fn render(template: &str, values: &[(&str, String)]) -> Result<String, String> {
    let mut text = String::with_capacity(template.len() + 256);
    let mut used = vec![false; values.len()];
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        text.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after.find("}}").ok_or("a placeholder is not closed")?;
        let name = &after[..end];
        let position = values
            .iter()
            .position(|(key, _)| *key == name)
            .ok_or_else(|| format!("no value for placeholder {name}"))?;
        used[position] = true;
        text.push_str(&values[position].1);
        rest = &after[end + 2..];
    }
    text.push_str(rest);
    if let Some(position) = used.iter().position(|&was_used| !was_used) {
        return Err(format!("value {} has no placeholder", values[position].0));
    }
    Ok(text)
}

pub fn number(value: f64) -> String {
    format!("{value:e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_every_placeholder() {
        let text = render(
            "a {{x}} b {{y}} {{x}}",
            &[("x", "1".into()), ("y", "2".into())],
        )
        .unwrap();
        assert_eq!(text, "a 1 b 2 1");
    }

    #[test]
    fn refuses_missing_and_unused_values() {
        assert!(render("a {{x}}", &[]).is_err());
        assert!(render("a", &[("x", "1".into())]).is_err());
        assert!(render("a {{x", &[("x", "1".into())]).is_err());
    }

    #[test]
    fn arc_point_frees_its_plots() {
        assert!(ARC_POINT.lines().any(|line| line.trim() == "destroy all"));
        assert!(ARC_POINT.contains("reset"));
    }

    #[test]
    fn numbers_read_back() {
        assert_eq!(number(1.86e-11), "1.86e-11");
        assert_eq!(number(1.86e-11).parse::<f64>().unwrap(), 1.86e-11);
    }
}
