use std::path::Path;

use crate::char::grid::same_slew;
use crate::char::measure::Edge;
use crate::liberty::function::parse_function;
use crate::liberty::unquote;
use crate::liberty::view::{Cell, Library};

#[derive(Clone, Debug, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input: String,
    // None for a load on the output net of the nearest path stage above it
    pub output: Option<String>,
    pub sides: Vec<(String, bool)>,
    pub wire: f64,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Chain {
    pub name: String,
    pub file: String,
    pub stages: Vec<Stage>,
    // input slews in seconds that the chain is timed at beside the library's two, ascending
    pub slews: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Net {
    pub name: String,
    pub wire: f64,
}

impl Stage {
    pub fn on_path(&self) -> bool {
        self.output.is_some()
    }

    // the level of a tied side input, low for a pin that is not tied
    pub fn side(&self, pin: &str) -> bool {
        self.sides
            .iter()
            .find(|(name, _)| name == pin)
            .map(|(_, value)| *value)
            .unwrap_or(false)
    }
}

pub fn read(path: &Path) -> Result<Chain, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| format!("{file}: {error}"))?;
    let name = path
        .file_stem()
        .map(|stem| stem.to_string_lossy().to_string())
        .unwrap_or_default();
    parse(&text, &file, &name)
}

pub fn parse(text: &str, file: &str, name: &str) -> Result<Chain, String> {
    let mut stages: Vec<Stage> = Vec::new();
    let mut slews: Option<Vec<f64>> = None;
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let content = raw.split('#').next().unwrap_or("").trim();
        if content.is_empty() {
            continue;
        }
        let error = |message: String| format!("{file}:{line}: {message}");
        let words: Vec<&str> = content.split_whitespace().collect();
        if words[0] == SLEWS {
            if slews.is_some() {
                return Err(error(format!("a second {SLEWS} line")));
            }
            slews = Some(parse_slews(&words[1..]).map_err(error)?);
            continue;
        }
        let [instance, cell, input, output, sides, wire] = words[..] else {
            return Err(error(format!(
                "expected six fields (instance, cell, input, output, side inputs, wire fF), found {}",
                words.len()
            )));
        };
        if !is_name(instance) {
            return Err(error(format!("{instance} is not an instance name")));
        }
        if stages.iter().any(|stage| stage.instance == instance) {
            return Err(error(format!("instance {instance} is named twice")));
        }
        let output = (output != "-").then(|| output.to_string());
        if output.is_none() && stages.is_empty() {
            return Err(error(
                "the first line must be a stage of the path, not a load".to_string(),
            ));
        }
        let wire = match (wire, &output) {
            ("-", None) => 0.0,
            ("-", Some(_)) => {
                return Err(error(
                    "a stage of the path needs a wire capacitance".to_string(),
                ))
            }
            (_, None) => {
                return Err(error(
                    "a load has no output net, so its wire must be -".to_string(),
                ))
            }
            (text, Some(_)) => text
                .parse::<f64>()
                .ok()
                .filter(|value| value.is_finite() && *value >= 0.0)
                .map(|femtofarads| femtofarads / 1e15)
                .ok_or_else(|| {
                    error(format!(
                        "wire capacitance {text} is not a number of fF at or above zero"
                    ))
                })?,
        };
        let mut assigned = Vec::new();
        if sides != "-" {
            for item in sides.split(',') {
                let (pin, value) = item
                    .split_once('=')
                    .ok_or_else(|| error(format!("side input {item} is not PIN=0 or PIN=1")))?;
                let value = match value {
                    "0" => false,
                    "1" => true,
                    _ => {
                        return Err(error(format!(
                            "side input {pin} must be 0 or 1, not {value}"
                        )))
                    }
                };
                if assigned.iter().any(|(name, _)| name == pin) {
                    return Err(error(format!("side input {pin} is given twice")));
                }
                assigned.push((pin.to_string(), value));
            }
        }
        stages.push(Stage {
            instance: instance.to_string(),
            cell: cell.to_string(),
            input: input.to_string(),
            output,
            sides: assigned,
            wire,
            line,
        });
    }
    if stages.is_empty() {
        return Err(format!("{file}: no stage"));
    }
    Ok(Chain {
        name: name.to_string(),
        file: file.to_string(),
        stages,
        slews: slews.unwrap_or_default(),
    })
}

pub const SLEWS: &str = "slews";

fn parse_slews(words: &[&str]) -> Result<Vec<f64>, String> {
    if words.is_empty() {
        return Err(format!("{SLEWS} needs one input slew in ns or more"));
    }
    let mut slews: Vec<f64> = Vec::new();
    for word in words {
        let slew = word
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite() && *value > 0.0)
            .map(|nanoseconds| nanoseconds * 1e-9)
            .ok_or_else(|| format!("slew {word} is not a number of ns above zero"))?;
        if slews.iter().any(|other| same_slew(*other, slew)) {
            return Err(format!("slew {word} is given twice"));
        }
        slews.push(slew);
    }
    slews.sort_by(f64::total_cmp);
    Ok(slews)
}

fn is_name(text: &str) -> bool {
    let mut characters = text.chars();
    characters
        .next()
        .is_some_and(|first| first.is_ascii_alphabetic() || first == '_')
        && characters.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

fn direction(cell: &Cell, pin: &str) -> Option<String> {
    cell.pin(pin)
        .and_then(|pin| pin.direction.as_deref())
        .map(|direction| unquote(direction).trim().to_string())
}

// whether each stage of the path inverts, from the library's functions and the side inputs
pub fn check(chain: &Chain, library: &Library) -> Result<Vec<bool>, String> {
    let mut inverting = Vec::new();
    for stage in &chain.stages {
        let error = |message: String| format!("{}:{}: {message}", chain.file, stage.line);
        let cell = library.cell(&stage.cell).ok_or_else(|| {
            error(format!(
                "no cell {} in library {}",
                stage.cell, library.name
            ))
        })?;
        if direction(cell, &stage.input).as_deref() != Some("input") {
            return Err(error(format!(
                "{} has no input pin {}",
                stage.cell, stage.input
            )));
        }
        let inputs: Vec<&str> = cell
            .pins
            .iter()
            .filter(|pin| direction(cell, &pin.name).as_deref() == Some("input"))
            .map(|pin| pin.name.as_str())
            .collect();
        for (pin, _) in &stage.sides {
            if pin == &stage.input {
                return Err(error(format!(
                    "{pin} is the stage's input and cannot be tied"
                )));
            }
            if !inputs.contains(&pin.as_str()) {
                return Err(error(format!("{} has no input pin {pin}", stage.cell)));
            }
        }
        let open: Vec<&str> = inputs
            .iter()
            .copied()
            .filter(|pin| *pin != stage.input && !stage.sides.iter().any(|(name, _)| name == pin))
            .collect();
        if !open.is_empty() {
            return Err(error(format!(
                "side input {} of {} is left open",
                open.join(", "),
                stage.instance
            )));
        }

        let Some(output) = &stage.output else {
            continue;
        };
        if direction(cell, output).as_deref() != Some("output") {
            return Err(error(format!("{} has no output pin {output}", stage.cell)));
        }
        let pin = cell.pin(output).expect("direction was found");
        let function = pin
            .function
            .as_deref()
            .ok_or_else(|| error(format!("{}/{output} has no function", stage.cell)))?;
        let function = parse_function(&unquote(function)).map_err(&error)?;
        let value = |input: bool| {
            move |name: &str| {
                if name == stage.input {
                    input
                } else {
                    stage.side(name)
                }
            }
        };
        if let Some(three_state) = &pin.three_state {
            let off = parse_function(&unquote(three_state)).map_err(&error)?;
            if off.eval(&value(false)) || off.eval(&value(true)) {
                return Err(error(format!(
                    "{output} of {} is off under these side inputs",
                    stage.instance
                )));
            }
        }
        let low = function.eval(&value(false));
        let high = function.eval(&value(true));
        if low == high {
            return Err(error(format!(
                "{output} of {} does not follow {} under these side inputs",
                stage.instance, stage.input
            )));
        }
        inverting.push(low);
    }
    Ok(inverting)
}

pub fn output_edge(inverting: &[bool], input: Edge) -> Edge {
    let odd = inverting.iter().filter(|inverts| **inverts).count() % 2 == 1;
    if odd {
        input.opposite()
    } else {
        input
    }
}

// Net names: "in" drives the first stage, n1, n2 and so on follow, and "out" is the last output.
pub fn nets(chain: &Chain) -> Vec<Net> {
    let path: Vec<&Stage> = chain
        .stages
        .iter()
        .filter(|stage| stage.on_path())
        .collect();
    let mut nets = vec![Net {
        name: "in".to_string(),
        wire: 0.0,
    }];
    for (position, stage) in path.iter().enumerate() {
        let name = if position + 1 == path.len() {
            "out".to_string()
        } else {
            format!("n{}", position + 1)
        };
        nets.push(Net {
            name,
            wire: stage.wire,
        });
    }
    nets
}

// (input net, output net) of each line, a load's output net being its own dangling net
pub fn connections(chain: &Chain) -> Vec<(String, String)> {
    let nets = nets(chain);
    let mut current = 0;
    let mut result = Vec::new();
    for stage in &chain.stages {
        if stage.on_path() {
            result.push((nets[current].name.clone(), nets[current + 1].name.clone()));
            current += 1;
        } else {
            result.push((
                nets[current].name.clone(),
                format!("open_{}", stage.instance),
            ));
        }
    }
    result
}

pub fn tie_port(stage: &Stage, pin: &str) -> String {
    format!("tie_{}_{pin}", stage.instance)
}

pub fn verilog(chain: &Chain, library: &Library) -> Result<String, String> {
    let connections = connections(chain);
    let mut ties = Vec::new();
    for stage in &chain.stages {
        for (pin, _) in &stage.sides {
            ties.push(tie_port(stage, pin));
        }
    }
    let mut text = format!("module {} (in, out", chain.name);
    for tie in &ties {
        text.push_str(&format!(", {tie}"));
    }
    text.push_str(");\n  input in;\n  output out;\n");
    for tie in &ties {
        text.push_str(&format!("  input {tie};\n"));
    }
    let mut wires: Vec<&str> = Vec::new();
    for (input, output) in &connections {
        for net in [input, output] {
            if net != "in" && net != "out" && !wires.contains(&net.as_str()) {
                wires.push(net);
            }
        }
    }
    for wire in wires {
        text.push_str(&format!("  wire {wire};\n"));
    }
    for (stage, (input, output)) in chain.stages.iter().zip(&connections) {
        let cell = library
            .cell(&stage.cell)
            .ok_or_else(|| format!("{}:{}: no cell {}", chain.file, stage.line, stage.cell))?;
        let output_pin = match &stage.output {
            Some(pin) => pin.clone(),
            None => cell
                .pins
                .iter()
                .find(|pin| direction(cell, &pin.name).as_deref() == Some("output"))
                .map(|pin| pin.name.clone())
                .ok_or_else(|| {
                    format!(
                        "{}:{}: {} has no output",
                        chain.file, stage.line, stage.cell
                    )
                })?,
        };
        let mut ports = vec![format!(".{}({input})", stage.input)];
        for (pin, _) in &stage.sides {
            ports.push(format!(".{pin}({})", tie_port(stage, pin)));
        }
        ports.push(format!(".{output_pin}({output})"));
        text.push_str(&format!(
            "  {} {} ({});\n",
            stage.cell,
            stage.instance,
            ports.join(", ")
        ));
    }
    text.push_str("endmodule\n");
    Ok(text)
}

// One subcircuit call a line, with the ports in the kit's order and the side inputs on the rails.
pub fn spice_instances(
    chain: &Chain,
    library: &Library,
    ports_of: &dyn Fn(&str) -> Result<Vec<String>, String>,
) -> Result<String, String> {
    let connections = connections(chain);
    let mut text = String::new();
    for (stage, (input, output)) in chain.stages.iter().zip(&connections) {
        let cell = library
            .cell(&stage.cell)
            .ok_or_else(|| format!("{}:{}: no cell {}", chain.file, stage.line, stage.cell))?;
        let mut nodes = Vec::new();
        for port in ports_of(&stage.cell)? {
            let node = if port == stage.input {
                input.clone()
            } else if let Some((_, value)) = stage.sides.iter().find(|(pin, _)| *pin == port) {
                if *value { "VDD" } else { "VSS" }.to_string()
            } else if port == "VDD" || port == "VSS" {
                port.clone()
            } else if direction(cell, &port).as_deref() == Some("output") {
                output.clone()
            } else {
                return Err(format!(
                    "{}:{}: port {port} of {} is in the kit netlist but not placed",
                    chain.file, stage.line, stage.cell
                ));
            };
            nodes.push(node);
        }
        text.push_str(&format!(
            "x{} {} {}\n",
            stage.instance,
            nodes.join(" "),
            stage.cell
        ));
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    const TEXT: &str = "# fanout\nu1 inv A Y - 4.5\nu2 nand A Y B=1 2\nu3 nand A - B=1 -  # load\nu4 nand A Y B=0,C=1 0\n";

    #[test]
    fn reads_stages_and_loads() {
        let chain = parse(TEXT, "x.chain", "x").unwrap();
        assert_eq!(chain.stages.len(), 4);
        assert_eq!(chain.stages[0].wire, 4.5e-15);
        assert_eq!(chain.stages[2].output, None);
        assert_eq!(
            chain.stages[3].sides,
            [("B".to_string(), false), ("C".to_string(), true)]
        );
        assert_eq!(chain.stages[3].line, 5);
        let names: Vec<String> = nets(&chain).into_iter().map(|net| net.name).collect();
        assert_eq!(names, ["in", "n1", "n2", "out"]);
        assert_eq!(
            connections(&chain),
            [
                ("in".to_string(), "n1".to_string()),
                ("n1".to_string(), "n2".to_string()),
                ("n2".to_string(), "open_u3".to_string()),
                ("n2".to_string(), "out".to_string())
            ]
        );
    }

    #[test]
    fn refuses_bad_lines_by_number() {
        let cases = [
            ("u1 inv A Y -\n", "x.chain:1: expected six fields"),
            (
                "u1 inv A - - -\n",
                "x.chain:1: the first line must be a stage",
            ),
            (
                "u1 inv A Y - 1\nu1 inv A Y - 1\n",
                "x.chain:2: instance u1 is named twice",
            ),
            (
                "u1 inv A Y - -\n",
                "x.chain:1: a stage of the path needs a wire",
            ),
            ("u1 inv A Y - -1\n", "x.chain:1: wire capacitance -1 is not"),
            (
                "u1 inv A Y B=2 1\n",
                "x.chain:1: side input B must be 0 or 1",
            ),
            ("u1 inv A Y B 1\n", "x.chain:1: side input B is not PIN=0"),
            ("\n# nothing\n", "x.chain: no stage"),
            (
                "slews\nu1 inv A Y - 1\n",
                "x.chain:1: slews needs one input slew",
            ),
            (
                "u1 inv A Y - 1\nslews 0.1 x\n",
                "x.chain:2: slew x is not a number",
            ),
            (
                "slews 0\nu1 inv A Y - 1\n",
                "x.chain:1: slew 0 is not a number",
            ),
            (
                "slews -0.1\nu1 inv A Y - 1\n",
                "x.chain:1: slew -0.1 is not a number",
            ),
            (
                "slews 0.1 0.10\nu1 inv A Y - 1\n",
                "x.chain:1: slew 0.10 is given twice",
            ),
            (
                "slews 0.1\nu1 inv A Y - 1\nslews 0.2\n",
                "x.chain:3: a second slews line",
            ),
        ];
        for (text, message) in cases {
            let error = parse(text, "x.chain", "x").unwrap_err();
            assert!(error.starts_with(message), "{error}");
        }
    }

    #[test]
    fn a_slews_line_gives_further_slews_in_ascending_order() {
        let chain = parse(
            "slews 0.3294 0.174  # middle\nu1 inv A Y - 1\n",
            "x.chain",
            "x",
        )
        .unwrap();
        assert_eq!(chain.slews.len(), 2);
        assert!(same_slew(chain.slews[0], 0.174e-9) && same_slew(chain.slews[1], 0.3294e-9));
        assert_eq!(chain.stages.len(), 1);
        assert_eq!(chain.stages[0].line, 2);
        assert!(parse(TEXT, "x.chain", "x").unwrap().slews.is_empty());
    }

    #[test]
    fn output_edge_follows_inversions() {
        assert_eq!(output_edge(&[true, false, true], Edge::Rise), Edge::Rise);
        assert_eq!(output_edge(&[true, false], Edge::Rise), Edge::Fall);
        assert_eq!(output_edge(&[false], Edge::Fall), Edge::Fall);
    }
}
