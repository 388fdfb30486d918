use std::collections::BTreeMap;

use super::arcs::State;
use super::bench::{side_sources, Context, RAMP_START};
use super::cell::Cell;
use super::deck::{self, number};
use super::measure::{Edge, Thresholds};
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
    for window in [Window::SlewEnd, Window::DelayThreshold] {
        for edge in [Edge::Rise, Edge::Fall] {
            let level = window.level(&context.thresholds, edge) * context.vdd;
            values.push((window.level_name(edge), number(level)));
        }
    }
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

// The part of an input edge whose charge gives the pin capacitance, from the edge's start to the
// crossing that ends it, or a weighted mean of the two crossings' capacitances. The capacitance
// study chose the written one together with the slew of the written point.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Window {
    WholeEdge,
    SlewEnd,
    DelayThreshold,
    // the delay window's weight in percent, the slew window taking the rest
    DelayAndSlew(u8),
}

pub const WRITTEN_WINDOW: Window = Window::DelayAndSlew(65);
pub const WRITTEN_SLEW: f64 = 0.3294e-9;

// a slew of the kit template and a window, one library copy of the capacitance study
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub window: Window,
}

impl Point {
    pub const WRITTEN: Point = Point {
        slew: WRITTEN_SLEW,
        window: WRITTEN_WINDOW,
    };

    pub fn matches(&self, other: &Point) -> bool {
        self.window == other.window && super::grid::same_slew(self.slew, other.slew)
    }

    pub fn describe(&self, thresholds: &Thresholds) -> String {
        format!(
            "{} at {:.4} ns",
            self.window.describe(thresholds),
            self.slew * 1e9
        )
    }
}

impl Window {
    pub const ALL: [Window; 8] = [
        Window::WholeEdge,
        Window::SlewEnd,
        Window::DelayThreshold,
        Window::DelayAndSlew(50),
        Window::DelayAndSlew(55),
        Window::DelayAndSlew(60),
        Window::DelayAndSlew(65),
        Window::DelayAndSlew(70),
    ];

    pub fn tag(self) -> String {
        match self {
            Window::WholeEdge => "whole_edge".to_string(),
            Window::SlewEnd => "slew_end".to_string(),
            Window::DelayThreshold => "delay_threshold".to_string(),
            Window::DelayAndSlew(weight) => format!("delay_and_slew_{weight}"),
        }
    }

    // share of the swing made at the window's end
    pub fn share(self, thresholds: &Thresholds, edge: Edge) -> f64 {
        match (self, edge) {
            (Window::WholeEdge, _) => 1.0,
            (Window::DelayAndSlew(_), _) => {
                unreachable!("the mean of two windows has no one end")
            }
            (Window::SlewEnd, Edge::Rise) => thresholds.slew_upper_rise,
            (Window::SlewEnd, Edge::Fall) => 1.0 - thresholds.slew_lower_fall,
            (Window::DelayThreshold, Edge::Rise) => thresholds.input_rise,
            (Window::DelayThreshold, Edge::Fall) => 1.0 - thresholds.input_fall,
        }
    }

    // the pin's voltage at the window's end, as a share of the supply
    pub fn level(self, thresholds: &Thresholds, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.share(thresholds, edge),
            Edge::Fall => 1.0 - self.share(thresholds, edge),
        }
    }

    pub fn describe(self, thresholds: &Thresholds) -> String {
        match self {
            Window::WholeEdge => "whole edge".to_string(),
            Window::DelayAndSlew(weight) => {
                let (delay, slew) = (Window::DelayThreshold, Window::SlewEnd);
                let mean = match (delay.percent(thresholds), slew.percent(thresholds)) {
                    (Some(delay), Some(slew)) => {
                        format!("mean of start to {delay:.0}% and to {slew:.0}% crossings")
                    }
                    _ => format!(
                        "mean of {} and {}",
                        delay.describe(thresholds),
                        slew.describe(thresholds)
                    ),
                };
                if weight == 50 {
                    mean
                } else {
                    format!("{mean} weighted {weight} to {}", 100 - weight)
                }
            }
            _ => match self.percent(thresholds) {
                Some(percent) => format!("start to {percent:.0}% crossing"),
                None => format!(
                    "start to {:.0}% crossing rising, {:.0}% falling",
                    self.share(thresholds, Edge::Rise) * 100.0,
                    self.share(thresholds, Edge::Fall) * 100.0
                ),
            },
        }
    }

    // the share of the swing in percent where both edges end at the same one
    fn percent(self, thresholds: &Thresholds) -> Option<f64> {
        let rise = self.share(thresholds, Edge::Rise) * 100.0;
        let fall = self.share(thresholds, Edge::Fall) * 100.0;
        ((rise - fall).abs() < 1e-9).then_some(rise)
    }

    fn suffix(self) -> &'static str {
        match self {
            Window::WholeEdge => "",
            Window::SlewEnd => "_slew",
            Window::DelayThreshold => "_delay",
            Window::DelayAndSlew(_) => unreachable!("the mean of two windows is not measured"),
        }
    }

    fn level_name(self, edge: Edge) -> &'static str {
        match (self, edge) {
            (Window::SlewEnd, Edge::Rise) => "rise_slew_level",
            (Window::SlewEnd, Edge::Fall) => "fall_slew_level",
            (Window::DelayThreshold, Edge::Rise) => "rise_delay_level",
            (Window::DelayThreshold, Edge::Fall) => "fall_delay_level",
            (Window::WholeEdge, _) => unreachable!("the whole edge ends at the rail"),
            (Window::DelayAndSlew(_), _) => {
                unreachable!("the mean of two windows has no one end")
            }
        }
    }
}

// An input pin's capacitance in every window, or an output's over the whole edge alone.
#[derive(Clone, Debug, PartialEq)]
pub struct Windows(pub BTreeMap<Window, Capacitance>);

impl Windows {
    pub fn whole(value: Capacitance) -> Windows {
        Windows(BTreeMap::from([(Window::WholeEdge, value)]))
    }

    pub fn get(&self, window: Window) -> Capacitance {
        self.0
            .get(&window)
            .or_else(|| self.0.get(&Window::WholeEdge))
            .copied()
            .expect("every measured pin has its whole edge")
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
    positive(rise, fall)
}

fn positive(rise: f64, fall: f64) -> Result<Capacitance, String> {
    for (edge, value) in [("rise", rise), ("fall", fall)] {
        if !(value > 0.0 && value.is_finite()) {
            return Err(format!(
                "capacitance: {edge} charge gives {value:e} F, which is not a positive capacitance"
            ));
        }
    }
    Ok(Capacitance { rise, fall })
}

// Each window's charge is divided by the voltage swept in it. ngspice finds the window's end on
// the pin's own voltage, so an edge that never reaches the crossing leaves it unmeasured.
fn window(
    thresholds: &Thresholds,
    vdd: f64,
    pin: &str,
    window: Window,
    values: &BTreeMap<String, f64>,
) -> Result<Capacitance, String> {
    let mut found = [0.0; 2];
    for (k, (edge, moving, sign)) in [(Edge::Rise, "rising", -1.0), (Edge::Fall, "falling", 1.0)]
        .into_iter()
        .enumerate()
    {
        let word = edge.word();
        let share = window.share(thresholds, edge);
        if !values.contains_key(&format!("{word}{}_end", window.suffix())) {
            return Err(format!(
                "capacitance {pin}: the {moving} input never reaches its {:.0}% crossing",
                share * 100.0
            ));
        }
        let charge = measured(values, &format!("q_{word}{}", window.suffix()))?;
        found[k] = sign * charge / (share * vdd);
    }
    positive(found[0], found[1])
}

pub fn capacitance(
    thresholds: &Thresholds,
    vdd: f64,
    pin: &str,
    values: &BTreeMap<String, f64>,
) -> Result<Windows, String> {
    let whole = charge_over_swing(vdd, values)?;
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
    let mut found = Windows::whole(whole);
    for kind in [Window::SlewEnd, Window::DelayThreshold] {
        found
            .0
            .insert(kind, window(thresholds, vdd, pin, kind, values)?);
    }
    let (delay, slew) = (found.0[&Window::DelayThreshold], found.0[&Window::SlewEnd]);
    for window in Window::ALL {
        if let Window::DelayAndSlew(weight) = window {
            found.0.insert(window, delay_and_slew(delay, slew, weight));
        }
    }
    Ok(found)
}

pub fn delay_and_slew(delay: Capacitance, slew: Capacitance, weight: u8) -> Capacitance {
    let share = f64::from(weight) / 100.0;
    Capacitance {
        rise: share * delay.rise + (1.0 - share) * slew.rise,
        fall: share * delay.fall + (1.0 - share) * slew.fall,
    }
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

    fn thresholds() -> Thresholds {
        crate::char::measure::tests::kit_like()
    }

    // charges that give 10 and 8 fF over the whole edge, 9 and 7.5 fF from the start to the
    // 80% crossing and 6 and 5 fF from the start to the 50% crossing
    fn three_windows() -> BTreeMap<String, f64> {
        values(&[
            ("q_rise", -12e-15),
            ("q_fall", 9.6e-15),
            ("v_after_rise", 1.2),
            ("v_after_fall", 0.0),
            ("rise_slew_end", 60e-12),
            ("fall_slew_end", 420e-12),
            ("rise_delay_end", 45e-12),
            ("fall_delay_end", 405e-12),
            ("q_rise_slew", -0.96 * 9e-15),
            ("q_fall_slew", 0.96 * 7.5e-15),
            ("q_rise_delay", -0.6 * 6e-15),
            ("q_fall_delay", 0.6 * 5e-15),
        ])
    }

    fn close(found: Capacitance, rise: f64, fall: f64) -> bool {
        (found.rise - rise).abs() < 1e-21 && (found.fall - fall).abs() < 1e-21
    }

    #[test]
    fn charge_over_the_voltage_swept_in_each_window() {
        let found = capacitance(&thresholds(), 1.2, "A", &three_windows()).unwrap();
        assert!(close(found.get(Window::WholeEdge), 10e-15, 8e-15));
        assert!(close(found.get(Window::SlewEnd), 9e-15, 7.5e-15));
        assert!(close(found.get(Window::DelayThreshold), 6e-15, 5e-15));
        assert!((found.get(Window::WholeEdge).mean() - 9e-15).abs() < 1e-21);
        assert!(close(
            found.get(Window::DelayAndSlew(50)),
            7.5e-15,
            6.25e-15
        ));
        assert!(close(
            found.get(Window::DelayAndSlew(55)),
            7.35e-15,
            6.125e-15
        ));
        assert!(close(
            found.get(Window::DelayAndSlew(65)),
            7.05e-15,
            5.875e-15
        ));
    }

    // The falling edge's slew window ends at the lower threshold, where 80% of the swing is made,
    // so lowering that threshold alone moves the falling window's swing and not the rising one's.
    #[test]
    fn a_falling_window_ends_where_its_share_of_the_swing_is_made() {
        let mut shifted = thresholds();
        shifted.slew_lower_fall = 0.1;
        shifted.slew_upper_fall = 0.7;
        assert_eq!(Window::SlewEnd.share(&shifted, Edge::Rise), 0.8);
        assert!((Window::SlewEnd.share(&shifted, Edge::Fall) - 0.9).abs() < 1e-12);
        assert_eq!(Window::SlewEnd.level(&shifted, Edge::Rise), 0.8);
        assert!((Window::SlewEnd.level(&shifted, Edge::Fall) - 0.1).abs() < 1e-12);
        assert!((Window::SlewEnd.level(&thresholds(), Edge::Fall) - 0.2).abs() < 1e-12);
        assert_eq!(Window::DelayThreshold.level(&thresholds(), Edge::Fall), 0.5);
        let found = capacitance(&shifted, 1.2, "A", &three_windows()).unwrap();
        assert!(close(
            found.get(Window::SlewEnd),
            9e-15,
            0.96 * 7.5e-15 / (0.9 * 1.2)
        ));
        assert_eq!(
            Window::SlewEnd.describe(&shifted),
            "start to 80% crossing rising, 90% falling"
        );
        assert_eq!(
            Window::DelayThreshold.describe(&thresholds()),
            "start to 50% crossing"
        );
        assert_eq!(
            Window::DelayAndSlew(50).describe(&thresholds()),
            "mean of start to 50% and to 80% crossings"
        );
        assert_eq!(
            Window::DelayAndSlew(55).describe(&thresholds()),
            "mean of start to 50% and to 80% crossings weighted 55 to 45"
        );
        assert_eq!(
            Window::DelayAndSlew(50).describe(&shifted),
            "mean of start to 50% crossing and start to 80% crossing rising, 90% falling"
        );
        assert!(close(
            found.get(Window::DelayAndSlew(50)),
            (6e-15 + 9e-15) / 2.0,
            (5e-15 + 0.96 * 7.5e-15 / (0.9 * 1.2)) / 2.0
        ));
    }

    #[test]
    fn an_edge_that_never_reaches_the_crossing_is_refused_with_its_pin() {
        for (end, words) in [
            (
                "fall_slew_end",
                "the falling input never reaches its 80% crossing",
            ),
            (
                "rise_delay_end",
                "the rising input never reaches its 50% crossing",
            ),
        ] {
            let mut partial = three_windows();
            partial.remove(end);
            let error = capacitance(&thresholds(), 1.2, "B1", &partial).unwrap_err();
            assert!(
                error.contains("capacitance B1:") && error.contains(words),
                "{error}"
            );
        }
        let mut no_charge = three_windows();
        no_charge.remove("q_fall_delay");
        assert!(capacitance(&thresholds(), 1.2, "A", &no_charge).is_err());
    }

    #[test]
    fn wrong_sign_missing_value_and_unsettled_output_fail() {
        let with = |name: &str, value: f64| {
            let mut changed = three_windows();
            changed.insert(name.to_string(), value);
            capacitance(&thresholds(), 1.2, "A", &changed)
        };
        assert!(with("q_rise", 12e-15).is_err());
        assert!(with("q_rise_slew", 1e-15).is_err());
        assert!(with("v_after_rise", 0.6).is_err());
        let mut missing = three_windows();
        missing.remove("q_fall");
        assert!(capacitance(&thresholds(), 1.2, "A", &missing).is_err());
    }

    #[test]
    fn an_output_has_its_whole_edge_in_every_window() {
        let value = Capacitance {
            rise: 5.72e-15,
            fall: 5.19e-15,
        };
        let whole = Windows::whole(value);
        for window in Window::ALL {
            assert_eq!(whole.get(window), value);
        }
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
