use std::path::{Path, PathBuf};

use crate::liberty::function::{parse_function, Expr};
use crate::liberty::view;

pub const KIT_LIBERTY_FOLDER: &str = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib";
pub const KIT_LIBERTY_FILES: [&str; 6] = [
    "sg13g2_stdcell_typ_1p20V_25C.lib",
    "sg13g2_stdcell_typ_1p50V_25C.lib",
    "sg13g2_stdcell_slow_1p08V_125C.lib",
    "sg13g2_stdcell_slow_1p35V_125C.lib",
    "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "sg13g2_stdcell_fast_1p65V_m40C.lib",
];

pub struct KitFiles {
    pub liberty: PathBuf,
    pub lef: PathBuf,
    pub netlist: PathBuf,
}

impl KitFiles {
    pub fn new(kit: &Path, liberty_name: &str) -> KitFiles {
        let cells = kit.join("libs.ref/sg13g2_stdcell");
        KitFiles {
            liberty: cells.join("lib").join(liberty_name),
            lef: cells.join("lef/sg13g2_stdcell.lef"),
            netlist: cells.join("spice/sg13g2_stdcell.spice"),
        }
    }
}

#[derive(Clone, Debug)]
pub struct Output {
    pub name: String,
    pub function_text: String,
    pub function: Expr,
    pub three_state: Option<(String, Expr)>,
    pub max_capacitance: f64,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<Output>,
}

pub fn lef_area(text: &str, file: &str, cell: &str) -> Result<f64, String> {
    let mut inside = false;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["END", name, ..] if inside && *name == cell => break,
            ["SIZE", width, "BY", height, ..] if inside => {
                let width: f64 = width
                    .parse()
                    .map_err(|_| format!("{file}:{}: bad SIZE", number + 1))?;
                let height: f64 = height
                    .parse()
                    .map_err(|_| format!("{file}:{}: bad SIZE", number + 1))?;
                return Ok(width * height);
            }
            _ => {}
        }
    }
    Err(format!("{file}: no SIZE for MACRO {cell}"))
}

pub fn subckt_ports(text: &str, file: &str, cell: &str) -> Result<Vec<String>, String> {
    let mut lines = text.lines();
    while let Some(line) = lines.next() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell {
            let mut ports: Vec<String> = words[2..].iter().map(|word| word.to_string()).collect();
            for next in lines.by_ref() {
                let Some(rest) = next.trim_start().strip_prefix('+') else {
                    break;
                };
                ports.extend(rest.split_whitespace().map(|word| word.to_string()));
            }
            return Ok(ports);
        }
    }
    Err(format!("{file}: no .subckt {cell}"))
}

// a transistor of a cell netlist: its instance name and the kit model it calls
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Transistor {
    pub name: String,
    pub model: String,
}

// Only the kit's low-voltage devices are read, because their mismatch draws are the ones
// whose parameters kelt prints.
pub const TRANSISTOR_MODELS: [&str; 2] = ["sg13_lv_nmos", "sg13_lv_pmos"];

// The lines of a cell's subckt from its .subckt line to its .ends, with their line numbers.
pub fn subckt_lines<'a>(
    text: &'a str,
    file: &str,
    cell: &str,
) -> Result<Vec<(usize, &'a str)>, String> {
    let mut lines = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().copied().unwrap_or_default();
        if lines.is_empty() {
            if first.eq_ignore_ascii_case(".subckt") && words.get(1) == Some(&cell) {
                lines.push((number + 1, line));
            }
            continue;
        }
        lines.push((number + 1, line));
        if first.eq_ignore_ascii_case(".ends") {
            return Ok(lines);
        }
    }
    if lines.is_empty() {
        Err(format!("{file}: no .subckt {cell}"))
    } else {
        Err(format!("{file}: .subckt {cell} has no .ends"))
    }
}

pub fn subckt_transistors(text: &str, file: &str, cell: &str) -> Result<Vec<Transistor>, String> {
    let mut transistors = Vec::new();
    for (number, line) in subckt_lines(text, file, cell)? {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else {
            continue;
        };
        if !first.starts_with(['X', 'x']) {
            continue;
        }
        let model = words
            .iter()
            .skip(1)
            .take_while(|word| !word.contains('='))
            .last()
            .ok_or_else(|| format!("{file}:{number}: instance without a model"))?;
        if !TRANSISTOR_MODELS.contains(model) {
            return Err(format!(
                "{file}:{number}: {cell} calls {model}, which is not a transistor model kelt reads"
            ));
        }
        transistors.push(Transistor {
            name: first.to_lowercase(),
            model: model.to_string(),
        });
    }
    if transistors.is_empty() {
        return Err(format!("{file}: {cell} has no transistor"));
    }
    Ok(transistors)
}

pub fn describe(
    library: &view::Library,
    liberty_file: &str,
    lef: (&str, &str),
    netlist: (&str, &str),
    name: &str,
) -> Result<Cell, String> {
    let kit_cell = library.cell(name).ok_or_else(|| {
        format!("unknown cell '{name}': it is not in the kit Liberty {liberty_file}")
    })?;
    let area = lef_area(lef.0, lef.1, name)?;
    let ports = subckt_ports(netlist.0, netlist.1, name)?;
    for supply in ["VDD", "VSS"] {
        if !ports.iter().any(|port| port == supply) {
            return Err(format!(
                "{}: .subckt {name} has no {supply} port",
                netlist.1
            ));
        }
    }

    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in &kit_cell.pins {
        if !ports.contains(&pin.name) {
            return Err(format!(
                "{}: .subckt {name} has no port {}",
                netlist.1, pin.name
            ));
        }
        match pin.direction.as_deref() {
            Some("input") => inputs.push(pin.name.clone()),
            Some("output") => {
                let function_text = pin.function.clone().ok_or_else(|| {
                    format!(
                        "{liberty_file}:{}: output {} has no function",
                        pin.line, pin.name
                    )
                })?;
                let function = parse_function(&function_text)
                    .map_err(|error| format!("{liberty_file}:{}: {error}", pin.line))?;
                let max_capacitance = pin.max_capacitance.ok_or_else(|| {
                    format!(
                        "{liberty_file}:{}: output {} has no max_capacitance",
                        pin.line, pin.name
                    )
                })?;
                let three_state = match &pin.three_state {
                    Some(text) => Some((
                        text.clone(),
                        parse_function(text)
                            .map_err(|error| format!("{liberty_file}:{}: {error}", pin.line))?,
                    )),
                    None => None,
                };
                outputs.push(Output {
                    name: pin.name.clone(),
                    function_text,
                    function,
                    three_state,
                    max_capacitance,
                });
            }
            other => {
                return Err(format!(
                "{liberty_file}:{}: pin {} has direction {:?}, which kelt char does not handle yet",
                pin.line, pin.name, other
            ))
            }
        }
    }
    for output in &outputs {
        let mut named = vec![("function", output.function.variables())];
        if let Some((_, expression)) = &output.three_state {
            named.push(("three_state", expression.variables()));
        }
        for (attribute, variables) in named {
            for variable in variables {
                if !inputs.contains(&variable) {
                    return Err(format!(
                        "{liberty_file}: {attribute} of {}.{} names {variable}, not an input",
                        name, output.name
                    ));
                }
            }
        }
    }
    Ok(Cell {
        name: name.to_string(),
        area,
        ports,
        inputs,
        outputs,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "MACRO sg13g2_buf_1\n  SIZE 2.88 BY 3.78 ;\nEND sg13g2_buf_1\nMACRO sg13g2_buf_8\n  CLASS CORE ;\n  SIZE 6.24 BY 3.78 ;\nEND sg13g2_buf_8\n";

    #[test]
    fn area_of_the_named_macro() {
        assert!((lef_area(LEF, "x.lef", "sg13g2_buf_8").unwrap() - 23.5872).abs() < 1e-9);
        assert!(lef_area(LEF, "x.lef", "nokit_buf").is_err());
    }

    #[test]
    fn ports_with_continuation() {
        let text = ".subckt other A\n.ends\n.subckt sg13g2_buf_8 X A\n+ VDD VSS\nXN0 net1 A VSS VSS sg13_lv_nmos\n";
        assert_eq!(
            subckt_ports(text, "x.spice", "sg13g2_buf_8").unwrap(),
            vec!["X", "A", "VDD", "VSS"]
        );
        assert!(subckt_ports(text, "x.spice", "sg13g2_inv_1").is_err());
    }

    #[test]
    fn transistors_of_one_subckt() {
        let text = ".subckt other A\nXN9 a b c d sg13_lv_nmos w=1u\n.ends\n.subckt sg13g2_buf_8 X A VDD VSS\nXN0 net1 A VSS VSS sg13_lv_nmos w=2.22u l=130.00n\nXP0 net1 A VDD VDD sg13_lv_pmos w=3.36u\n.ends\n";
        let transistors = subckt_transistors(text, "x.spice", "sg13g2_buf_8").unwrap();
        assert_eq!(
            transistors,
            vec![
                Transistor {
                    name: "xn0".to_string(),
                    model: "sg13_lv_nmos".to_string()
                },
                Transistor {
                    name: "xp0".to_string(),
                    model: "sg13_lv_pmos".to_string()
                },
            ]
        );
        assert!(subckt_transistors(text, "x.spice", "sg13g2_inv_1")
            .unwrap_err()
            .contains("no .subckt sg13g2_inv_1"));
        let foreign =
            ".subckt sg13g2_buf_8 X A VDD VSS\nXN0 net1 A VSS VSS sg13_hv_nmos w=1u\n.ends\n";
        assert!(subckt_transistors(foreign, "x.spice", "sg13g2_buf_8")
            .unwrap_err()
            .contains("x.spice:2: sg13g2_buf_8 calls sg13_hv_nmos"));
        let empty = ".subckt sg13g2_buf_8 X A VDD VSS\n.ends\n";
        assert!(subckt_transistors(empty, "x.spice", "sg13g2_buf_8").is_err());
    }
}
