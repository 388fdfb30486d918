use std::collections::BTreeMap;

use super::arcs::State;
use super::bench::{side_sources, Context, RAMP_START};
use super::cell::Cell;
use super::deck::{self, number};
use super::measure::Edge;
use crate::spice::Job;

pub fn truth_deck(context: &Context, cell: &Cell) -> Result<(String, Vec<Vec<bool>>), String> {
    let parameter = |pin: &str| format!("in_{}", pin.to_lowercase());
    let inputs = &cell.inputs;
    let states: Vec<Vec<bool>> = (0..1usize << inputs.len())
        .map(|bits| {
            (0..inputs.len())
                .map(|k| bits >> (inputs.len() - 1 - k) & 1 == 1)
                .collect()
        })
        .collect();
    let mut blocks = String::new();
    for (index, state) in states.iter().enumerate() {
        let alterations: Vec<String> = inputs
            .iter()
            .zip(state)
            .map(|(pin, &high)| {
                format!(
                    "alterparam {}={}",
                    parameter(pin),
                    if high {
                        number(context.vdd)
                    } else {
                        "0".into()
                    }
                )
            })
            .collect();
        let prints: Vec<String> = cell
            .outputs
            .iter()
            .enumerate()
            .map(|(k, output)| {
                format!(
                    "let s{index}_o{k} = v({})\nprint s{index}_o{k}",
                    output.name
                )
            })
            .collect();
        blocks.push_str(&deck::render(
            deck::TRUTH_STATE,
            &[
                ("alterations", alterations.join("\n")),
                ("prints", prints.join("\n")),
            ],
        )?);
    }
    let mut values = context.header();
    values.extend([
        ("cell", cell.name.clone()),
        (
            "input_parameters",
            inputs
                .iter()
                .map(|pin| format!("{}=0", parameter(pin)))
                .collect::<Vec<_>>()
                .join(" "),
        ),
        (
            "input_sources",
            inputs
                .iter()
                .map(|pin| format!("vin_{} {pin} 0 {{{}}}", pin.to_lowercase(), parameter(pin)))
                .collect::<Vec<_>>()
                .join("\n"),
        ),
        ("ports", cell.ports.join(" ")),
        ("float_probes", float_probes(cell)),
        ("states", blocks.trim_end().to_string()),
    ]);
    let deck = deck::render(deck::TRUTH, &values)?;
    Ok((deck, states))
}

// A three-state output is pulled towards mid-rail through a resistor that a driver
// overrides, so an output that is off settles in the middle and one that drives sits at a rail.
pub const FLOAT_PULL: f64 = 100e3;

fn float_probes(cell: &Cell) -> String {
    let pulled: Vec<String> = cell
        .outputs
        .iter()
        .filter(|output| output.three_state.is_some())
        .map(|output| {
            format!(
                "rfloat_{} {} mid {}",
                output.name.to_lowercase(),
                output.name,
                number(FLOAT_PULL)
            )
        })
        .collect();
    if pulled.is_empty() {
        return "* no three-state output".to_string();
    }
    format!("vmid mid 0 {{vdd/2}}\n{}", pulled.join("\n"))
}

// An output that is off must sit within 10% of the swing of mid-rail, where the probe pulls it,
// and a driven one within 10% of its rail.
pub fn settles(voltage: f64, vdd: f64, off: bool, expected: bool) -> bool {
    if off {
        (voltage - vdd / 2.0).abs() <= 0.1 * vdd
    } else if expected {
        voltage >= 0.9 * vdd
    } else {
        voltage <= 0.1 * vdd
    }
}

pub fn judge_truth(
    context: &Context,
    cell: &Cell,
    states: &[Vec<bool>],
    values: &BTreeMap<String, f64>,
) -> Result<(), String> {
    for (index, state) in states.iter().enumerate() {
        let level = |name: &str| {
            cell.inputs
                .iter()
                .position(|pin| pin == name)
                .map(|k| state[k])
                .unwrap_or(false)
        };
        for (k, output) in cell.outputs.iter().enumerate() {
            let name = format!("s{index}_o{k}");
            let voltage = *values
                .get(&name)
                .ok_or_else(|| format!("truth table: {name} was not printed"))?;
            let off = output
                .three_state
                .as_ref()
                .is_some_and(|(_, expression)| expression.eval(&level));
            let expected = output.function.eval(&level);
            if !settles(voltage, context.vdd, off, expected) {
                let inputs: Vec<String> = cell
                    .inputs
                    .iter()
                    .zip(state)
                    .map(|(pin, &high)| format!("{pin}={}", u8::from(high)))
                    .collect();
                let wanted = if off {
                    format!(
                        "{} turns it off",
                        output.three_state.as_ref().map_or("", |(text, _)| text)
                    )
                } else {
                    format!("{} gives {}", output.function_text, u8::from(expected))
                };
                return Err(format!(
                    "truth table: {} is {voltage:.3} V with {}, where {wanted}",
                    output.name,
                    inputs.join(" "),
                ));
            }
        }
    }
    Ok(())
}

pub struct CapacitanceSetup {
    pub pin: String,
    pub output: String,
    pub state: State,
    pub slew: f64,
    pub load: f64,
    pub settle: f64,
    pub step: f64,
}

// an edge up at RAMP_START and an edge down once the pin has settled
fn swing(
    context: &Context,
    cell: &Cell,
    pin: &str,
    state: &State,
    slew: f64,
    settle: f64,
) -> (Vec<(&'static str, String)>, f64, f64) {
    let rise_start = RAMP_START;
    let rise_end = rise_start + context.ramp(Edge::Rise, slew);
    let fall_start = rise_end + settle;
    let fall_end = fall_start + context.ramp(Edge::Fall, slew);
    let vdd = context.vdd;
    let thresholds = &context.thresholds;
    let mut points = thresholds.edge_points(Edge::Rise, slew, rise_start, 0.0, vdd);
    points.extend(thresholds.edge_points(Edge::Fall, slew, fall_start, vdd, 0.0));
    let edges: Vec<String> = points
        .iter()
        .map(|(time, volts)| format!("{} {}", number(*time), number(*volts)))
        .collect();
    let mut values = context.header();
    values.extend([
        ("cell", cell.name.clone()),
        ("pin", pin.to_string()),
        ("side_sources", side_sources(state, context.vdd)),
        ("edges", edges.join(" ")),
        ("rise_start", number(rise_start)),
        ("fall_start", number(fall_start)),
        ("ports", cell.ports.join(" ")),
    ]);
    (values, rise_end, fall_end)
}

pub fn capacitance_job(
    context: &Context,
    cell: &Cell,
    setup: &CapacitanceSetup,
) -> Result<Job, String> {
    let (mut values, rise_end, fall_end) = swing(
        context,
        cell,
        &setup.pin,
        &setup.state,
        setup.slew,
        setup.settle,
    );
    let fall_settled = fall_end + setup.settle;
    let stop = fall_settled + 10.0 * setup.step;
    values.extend([
        ("rise_end", number(rise_end)),
        ("fall_end", number(fall_end)),
        ("fall_settled", number(fall_settled)),
        ("output", setup.output.clone()),
        ("load", number(setup.load)),
        ("step", number(setup.step)),
        ("stop", number(stop)),
    ]);
    let text = deck::render(deck::CAPACITANCE, &values)?;
    Ok(Job {
        label: format!("{} {} capacitance", cell.name, setup.pin),
        deck: text,
    })
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Capacitance {
    pub rise: f64,
    pub fall: f64,
}

impl Capacitance {
    pub fn mean(&self) -> f64 {
        (self.rise + self.fall) / 2.0
    }
}

fn measured(values: &BTreeMap<String, f64>, name: &str) -> Result<f64, String> {
    values
        .get(name)
        .copied()
        .ok_or_else(|| format!("capacitance: {name} was not measured"))
}

// ngspice counts a source's current as flowing into its positive node from outside, so the
// charge that the rising ramp delivers to the pin is negative.
fn charge_over_swing(vdd: f64, values: &BTreeMap<String, f64>) -> Result<Capacitance, String> {
    let rise = -measured(values, "q_rise")? / vdd;
    let fall = measured(values, "q_fall")? / vdd;
    for (edge, value) in [("rise", rise), ("fall", fall)] {
        if !(value > 0.0 && value.is_finite()) {
            return Err(format!(
                "capacitance: {edge} charge gives {value:e} F, which is not a positive capacitance"
            ));
        }
    }
    Ok(Capacitance { rise, fall })
}

pub fn capacitance(vdd: f64, values: &BTreeMap<String, f64>) -> Result<Capacitance, String> {
    let Capacitance { rise, fall } = charge_over_swing(vdd, values)?;
    let get = |name: &str| measured(values, name);
    let after_rise = get("v_after_rise")?;
    let after_fall = get("v_after_fall")?;
    for (moment, voltage) in [("rising", after_rise), ("falling", after_fall)] {
        if voltage > 0.1 * vdd && voltage < 0.9 * vdd {
            return Err(format!(
                "capacitance: the output had not settled after the {moment} input ({voltage:.3} V)"
            ));
        }
    }
    Ok(Capacitance { rise, fall })
}

pub struct OutputCapacitanceSetup {
    pub pin: String,
    pub state: State,
    pub slew: f64,
    pub settle: f64,
    pub step: f64,
}

pub fn output_capacitance_job(
    context: &Context,
    cell: &Cell,
    setup: &OutputCapacitanceSetup,
) -> Result<Job, String> {
    let (mut values, _, fall_end) = swing(
        context,
        cell,
        &setup.pin,
        &setup.state,
        setup.slew,
        setup.settle,
    );
    let stop = fall_end + setup.settle;
    values.extend([("step", number(setup.step)), ("stop", number(stop))]);
    let text = deck::render(deck::OUTPUT_CAPACITANCE, &values)?;
    let state: Vec<String> = setup
        .state
        .iter()
        .map(|(name, high)| format!("{name}={}", u8::from(*high)))
        .collect();
    Ok(Job {
        label: format!(
            "{} {} capacitance with {}",
            cell.name,
            setup.pin,
            state.join(" ")
        ),
        deck: text,
    })
}

// The pin is driven by the ramp alone, so the charge is taken until the next ramp starts and
// includes inner nodes that follow it through a conducting channel.
pub fn output_capacitance(vdd: f64, values: &BTreeMap<String, f64>) -> Result<Capacitance, String> {
    charge_over_swing(vdd, values)
}

// The off output is described by the largest charge over the states that leave it off, for
// each edge on its own.
pub fn largest(found: &[Capacitance]) -> Result<Capacitance, String> {
    let mut result: Option<Capacitance> = None;
    for value in found {
        if !(value.rise.is_finite() && value.fall.is_finite()) {
            return Err("capacitance: a state gave no finite value".to_string());
        }
        result = Some(match result {
            None => *value,
            Some(known) => Capacitance {
                rise: known.rise.max(value.rise),
                fall: known.fall.max(value.fall),
            },
        });
    }
    result.ok_or_else(|| "capacitance: no state was measured".to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(pairs: &[(&str, f64)]) -> BTreeMap<String, f64> {
        pairs
            .iter()
            .map(|(name, value)| (name.to_string(), *value))
            .collect()
    }

    #[test]
    fn charge_over_swing() {
        let found = capacitance(
            1.2,
            &values(&[
                ("q_rise", -12e-15),
                ("q_fall", 9.6e-15),
                ("v_after_rise", 1.2),
                ("v_after_fall", 0.0),
            ]),
        )
        .unwrap();
        assert!((found.rise - 10e-15).abs() < 1e-21);
        assert!((found.fall - 8e-15).abs() < 1e-21);
        assert!((found.mean() - 9e-15).abs() < 1e-21);
    }

    #[test]
    fn wrong_sign_missing_value_and_unsettled_output_fail() {
        assert!(capacitance(
            1.2,
            &values(&[
                ("q_rise", 12e-15),
                ("q_fall", 9.6e-15),
                ("v_after_rise", 1.2),
                ("v_after_fall", 0.0)
            ])
        )
        .is_err());
        assert!(capacitance(
            1.2,
            &values(&[
                ("q_rise", -12e-15),
                ("v_after_rise", 1.2),
                ("v_after_fall", 0.0)
            ])
        )
        .is_err());
        assert!(capacitance(
            1.2,
            &values(&[
                ("q_rise", -12e-15),
                ("q_fall", 9.6e-15),
                ("v_after_rise", 0.6),
                ("v_after_fall", 0.0)
            ])
        )
        .is_err());
    }

    #[test]
    fn largest_takes_each_edge_on_its_own_in_either_order() {
        let first = Capacitance {
            rise: 4.5e-15,
            fall: 7.4e-15,
        };
        let second = Capacitance {
            rise: 5.1e-15,
            fall: 6.2e-15,
        };
        for order in [[first, second], [second, first]] {
            let found = largest(&order).unwrap();
            assert_eq!(found.rise, 5.1e-15);
            assert_eq!(found.fall, 7.4e-15);
        }
        assert!(largest(&[]).is_err());
        assert!(largest(&[Capacitance {
            rise: f64::NAN,
            fall: 1e-15
        }])
        .is_err());
    }

    #[test]
    fn output_charge_needs_both_edges() {
        let found = output_capacitance(1.2, &values(&[("q_rise", -5.4e-15), ("q_fall", 8.88e-15)]))
            .unwrap();
        assert!((found.rise - 4.5e-15).abs() < 1e-21);
        assert!((found.fall - 7.4e-15).abs() < 1e-21);
        assert!(output_capacitance(1.2, &values(&[("q_rise", -5.4e-15)])).is_err());
        assert!(
            output_capacitance(1.2, &values(&[("q_rise", 5.4e-15), ("q_fall", 8.88e-15)])).is_err()
        );
    }

    #[test]
    fn outputs_settle_within_a_tenth_of_the_swing() {
        assert!(settles(0.7199, 1.2, true, true));
        assert!(!settles(0.7201, 1.2, true, false));
        assert!(settles(0.4801, 1.2, true, false));
        assert!(!settles(0.4799, 1.2, true, true));
        // a driven output near mid-rail fails either way
        assert!(!settles(0.6, 1.2, false, true));
        assert!(!settles(0.6, 1.2, false, false));
        assert!(settles(1.0801, 1.2, false, true));
        assert!(!settles(1.0799, 1.2, false, true));
        assert!(settles(0.1199, 1.2, false, false));
        assert!(!settles(0.1201, 1.2, false, false));
        assert!(!settles(f64::NAN, 1.2, true, false));
    }
}
