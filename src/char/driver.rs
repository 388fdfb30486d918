use super::bench::{Context, RAMP_START};
use super::cell::Cell;
use super::deck::{self, number};
use super::measure::Edge;
use crate::liberty::waveform::Waveform;
use crate::spice::Job;

pub const DRIVER_CELL: &str = "sg13g2_inv_1";
pub const MEASUREMENT_SLEW: f64 = 0.0966e-9;
// the driver's output edge whose shape the library carries for both input edges
pub const SHAPE_EDGE: Edge = Edge::Rise;

// The shares of the swing written to the table. The edge approaches the rail exponentially and
// never reaches it, so 0 and 1 are written where it comes within TAIL of each rail.
pub const SHARES: [f64; 27] = [
    0.0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7,
    0.75, 0.8, 0.85, 0.9, 0.93, 0.95, 0.97, 0.98, 0.99, 1.0,
];
pub const TAIL: f64 = 0.005;
// the output's slew must lie within this share of the measurement slew
pub const SLEW_TOLERANCE: f64 = 1e-4;
const FIRST_LOADS: usize = 10;
const MOST_ROUNDS: usize = 8;

#[derive(Clone, Debug, PartialEq)]
pub struct Driven {
    pub output_edge: Edge,
    pub load: f64,
    pub transition: f64,
    pub waveform: Waveform,
    pub rounds: usize,
}

#[derive(Clone, Copy, Debug)]
struct Trial {
    load: f64,
    transition: f64,
}

fn measured_share(share: f64) -> f64 {
    share.clamp(TAIL, 1.0 - TAIL)
}

fn output_edge(cell: &Cell, input: &str) -> Result<Edge, String> {
    let [output] = &cell.outputs[..] else {
        return Err(format!("driver {} has more than one output", cell.name));
    };
    if cell.inputs.len() != 1 {
        return Err(format!("driver {} has more than one input", cell.name));
    }
    let high = output.function.eval(&|name| name == input);
    let low = output.function.eval(&|_| false);
    match (low, high) {
        (true, false) => Ok(Edge::Fall),
        (false, true) => Ok(Edge::Rise),
        _ => Err(format!(
            "driver {} does not follow or invert its input",
            cell.name
        )),
    }
}

// The first crossing of each share of the swing on one net, named PREFIX_vK for the Kth share.
pub fn share_crossings(prefix: &str, net: &str, edge: Edge, vdd: f64) -> Vec<String> {
    SHARES
        .iter()
        .enumerate()
        .map(|(index, share)| {
            let share = measured_share(*share);
            let volts = match edge {
                Edge::Rise => vdd * share,
                Edge::Fall => vdd * (1.0 - share),
            };
            format!(
                "meas tran {prefix}_v{index} when v({net})={} {}=1",
                number(volts),
                edge.word()
            )
        })
        .collect()
}

fn deck_text(
    context: &Context,
    cell: &Cell,
    slew: f64,
    points: &[(Edge, f64)],
    sense_edge: &dyn Fn(Edge) -> Edge,
) -> Result<String, String> {
    let vdd = context.vdd;
    let thresholds = &context.thresholds;
    let input = &cell.inputs[0];
    let output = &cell.outputs[0].name;
    let mut blocks = String::new();
    for (k, &(input_edge, load)) in points.iter().enumerate() {
        let edge = sense_edge(input_edge);
        let (lower, upper) = thresholds.slew_levels(input_edge);
        let ramp = slew * thresholds.slew_derate / (upper - lower);
        let (slew_lower, slew_upper) = thresholds.slew_levels(edge);
        let mut crossings = vec![
            format!(
                "meas tran p{k}_tlower when v({output})={} {}=1",
                number(vdd * slew_lower),
                edge.word()
            ),
            format!(
                "meas tran p{k}_tupper when v({output})={} {}=1",
                number(vdd * slew_upper),
                edge.word()
            ),
        ];
        crossings.extend(share_crossings(&format!("p{k}"), output, edge, vdd));
        let (start, end) = match input_edge {
            Edge::Rise => ("0".to_string(), number(vdd)),
            Edge::Fall => (number(vdd), "0".to_string()),
        };
        let step = slew / 200.0;
        blocks.push_str(&deck::render(
            deck::DRIVER_POINT,
            &[
                ("input_start", start),
                ("input_end", end),
                ("ramp", number(ramp)),
                ("load", number(load)),
                ("step", number(step)),
                ("stop", number(RAMP_START + ramp + 10.0 * slew)),
                ("crossings", crossings.join("\n")),
            ],
        )?);
    }
    let mut values = context.header();
    values.extend([
        ("cell", cell.name.clone()),
        ("input", input.clone()),
        ("output", output.clone()),
        ("ramp_start", number(RAMP_START)),
        ("ports", cell.ports.join(" ")),
        ("points", blocks.trim_end().to_string()),
    ]);
    deck::render(deck::DRIVER, &values)
}

// The first falling crossing of a level is where the running minimum of a falling edge first
// reaches it, and likewise for a rising edge, so the coupling bump beyond the rail drops out.
// A load too heavy for the window gives no slew, and is counted as slower than any target.
fn waveform(
    values: &std::collections::BTreeMap<String, f64>,
    k: usize,
    slew: f64,
) -> Result<(Trial, Option<Waveform>), String> {
    let get = |name: String| values.get(&name).copied();
    let (Some(lower), Some(upper)) = (get(format!("p{k}_tlower")), get(format!("p{k}_tupper")))
    else {
        return Ok((
            Trial {
                load: 0.0,
                transition: f64::INFINITY,
            },
            None,
        ));
    };
    let trial = Trial {
        load: 0.0,
        transition: (upper - lower).abs(),
    };
    let times: Option<Vec<f64>> = (0..SHARES.len())
        .map(|index| get(format!("p{k}_v{index}")))
        .collect();
    let Some(times) = times else {
        return Ok((trial, None));
    };
    if times.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(
            "driver waveform: the crossings do not rise with the share of the swing".into(),
        );
    }
    let first = times[0];
    Ok((
        trial,
        Some(Waveform {
            slew,
            shares: SHARES.to_vec(),
            times: times.iter().map(|time| time - first).collect(),
            line: 0,
        }),
    ))
}

// the next load by straight lines between the bracketing trials
fn next_load(below: Trial, above: Trial, target: f64) -> f64 {
    if !above.transition.is_finite() {
        return (below.load * above.load).sqrt();
    }
    below.load
        + (above.load - below.load) * (target - below.transition)
            / (above.transition - below.transition)
}

// a trial nearer the target slew than the one known, the known one where both are as near
fn closer(trial: &Trial, known: &Trial, target: f64) -> bool {
    (trial.transition - target).abs() < (known.transition - target).abs()
}

fn settled(transition: f64, target: f64) -> bool {
    (transition / target - 1.0).abs() <= SLEW_TOLERANCE
}

// Each output edge of the driver is loaded until its slew equals the measurement slew, by
// straight-line steps inside a bracket of loads, at most MOST_ROUNDS decks.
pub fn measure(
    context: &Context,
    cell: &Cell,
    slew: f64,
    most_load: f64,
) -> Result<Vec<Driven>, String> {
    let input = cell
        .inputs
        .first()
        .ok_or_else(|| format!("driver {} has no input", cell.name))?
        .clone();
    let inverting = output_edge(cell, &input)? == Edge::Fall;
    let sense_edge = |input_edge: Edge| {
        if inverting {
            input_edge.opposite()
        } else {
            input_edge
        }
    };
    let target = slew * context.thresholds.slew_derate;
    let least_load = 1e-15;
    let first_loads: Vec<f64> = (0..FIRST_LOADS)
        .map(|index| {
            least_load * (most_load / least_load).powf(index as f64 / (FIRST_LOADS - 1) as f64)
        })
        .collect();

    let mut found = Vec::new();
    let input_edges = [Edge::Fall, Edge::Rise];
    let mut brackets: Vec<Option<(Trial, Trial)>> = vec![None; 2];
    let mut best: Vec<Option<(Trial, Waveform)>> = vec![None; 2];
    let mut rounds = [0; 2];
    for round in 0..MOST_ROUNDS {
        let mut points = Vec::new();
        for (side, input_edge) in input_edges.iter().enumerate() {
            if best[side]
                .as_ref()
                .is_some_and(|(trial, _)| settled(trial.transition, target))
            {
                continue;
            }
            match brackets[side] {
                None => points.extend(first_loads.iter().map(|load| (side, *input_edge, *load))),
                Some((below, above)) => {
                    points.push((side, *input_edge, next_load(below, above, target)))
                }
            }
        }
        if points.is_empty() {
            break;
        }
        let plain: Vec<(Edge, f64)> = points.iter().map(|&(_, edge, load)| (edge, load)).collect();
        let text = deck_text(context, cell, slew, &plain, &sense_edge)?;
        let outcome = context
            .run(
                vec![Job {
                    label: format!("{} driver waveform, round {}", cell.name, round + 1),
                    deck: text,
                }],
                "driver waveform",
                &[(cell.name.clone(), points.len())],
            )
            .remove(0)?;
        let mut trials: Vec<Vec<(Trial, Option<Waveform>)>> = vec![Vec::new(); 2];
        for (k, &(side, _, load)) in points.iter().enumerate() {
            let (mut trial, shape) = waveform(&outcome.values, k, slew)?;
            trial.load = load;
            trials[side].push((trial, shape));
        }
        for side in 0..2 {
            if !trials[side].is_empty() {
                rounds[side] = round + 1;
            }
            for (trial, shape) in &trials[side] {
                let Some(shape) = shape else { continue };
                if best[side]
                    .as_ref()
                    .is_none_or(|(known, _)| closer(trial, known, target))
                {
                    best[side] = Some((*trial, shape.clone()));
                }
            }
            let mut known: Vec<Trial> = trials[side].iter().map(|(trial, _)| *trial).collect();
            if let Some((below, above)) = brackets[side] {
                known.extend([below, above]);
            }
            known.sort_by(|a, b| a.load.total_cmp(&b.load));
            let below = known.iter().rev().find(|trial| trial.transition <= target);
            let above = known.iter().find(|trial| trial.transition >= target);
            if let (Some(below), Some(above)) = (below, above) {
                brackets[side] = Some((*below, *above));
            } else if !trials[side].is_empty() && brackets[side].is_none() {
                return Err(format!(
                    "driver {}: no load from {:e} to {:e} F gives an output slew of {:e} s",
                    cell.name, least_load, most_load, target
                ));
            }
        }
    }

    for (side, input_edge) in input_edges.iter().enumerate() {
        let Some((trial, shape)) = best[side].take() else {
            return Err(format!("driver {}: no waveform measured", cell.name));
        };
        if !settled(trial.transition, target) {
            return Err(format!(
                "driver {}: the output slew is {:e} s after {MOST_ROUNDS} rounds, not within {} of {:e} s",
                cell.name, trial.transition, SLEW_TOLERANCE, target
            ));
        }
        found.push(Driven {
            output_edge: sense_edge(*input_edge),
            load: trial.load,
            transition: trial.transition / context.thresholds.slew_derate,
            waveform: shape,
            rounds: rounds[side],
        });
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    #[test]
    fn next_load_lies_on_the_line_between_the_bracket() {
        let below = Trial {
            load: 10e-15,
            transition: 100e-12,
        };
        let above = Trial {
            load: 30e-15,
            transition: 300e-12,
        };
        assert!((next_load(below, above, 150e-12) - 15e-15).abs() < 1e-24);
    }

    #[test]
    fn settles_just_inside_the_tolerance() {
        assert!(settled(100e-12 * (1.0 + 0.99e-4), 100e-12));
        assert!(!settled(100e-12 * (1.0 + 1.01e-4), 100e-12));
        assert!(!settled(100e-12 * (1.0 - 1.01e-4), 100e-12));
    }

    #[test]
    fn the_nearer_trial_wins_in_either_order() {
        let trial = |transition: f64| Trial {
            load: 0.0,
            transition,
        };
        let (low, high) = (trial(95.0), trial(98.0));
        assert!(closer(&high, &low, 100.0));
        assert!(!closer(&low, &high, 100.0));
        assert!(!closer(&trial(102.0), &high, 100.0));
    }

    fn crossings(k: usize, lower: f64, upper: f64, step: f64) -> BTreeMap<String, f64> {
        let mut values = BTreeMap::new();
        values.insert(format!("p{k}_tlower"), lower);
        values.insert(format!("p{k}_tupper"), upper);
        for index in 0..SHARES.len() {
            values.insert(format!("p{k}_v{index}"), 1e-9 + step * index as f64);
        }
        values
    }

    #[test]
    fn crossings_give_the_slew_and_the_shape_from_the_first() {
        let values = crossings(1, 2e-10, 1e-10, 1e-12);
        let (trial, shape) = waveform(&values, 1, 0.1e-9).unwrap();
        assert!((trial.transition - 1e-10).abs() < 1e-22);
        let shape = shape.unwrap();
        assert_eq!(shape.times[0], 0.0);
        assert!((shape.times[26] - 26e-12).abs() < 1e-22);
    }

    #[test]
    fn a_missing_crossing_leaves_the_shape_or_the_slew_out() {
        let mut values = crossings(0, 1e-10, 2e-10, 1e-12);
        values.remove("p0_v26");
        let (trial, shape) = waveform(&values, 0, 0.1e-9).unwrap();
        assert!(shape.is_none() && trial.transition.is_finite());
        values.remove("p0_tupper");
        let (trial, shape) = waveform(&values, 0, 0.1e-9).unwrap();
        assert!(shape.is_none() && trial.transition.is_infinite());
    }

    #[test]
    fn crossings_out_of_order_are_refused() {
        let mut values = crossings(0, 1e-10, 2e-10, 1e-12);
        values.insert("p0_v5".to_string(), 0.5e-9);
        assert!(waveform(&values, 0, 0.1e-9)
            .unwrap_err()
            .contains("do not rise"));
    }

    #[test]
    fn a_heavy_load_without_a_slew_gives_the_geometric_midpoint() {
        let below = Trial {
            load: 1e-15,
            transition: 50e-12,
        };
        let above = Trial {
            load: 100e-15,
            transition: f64::INFINITY,
        };
        assert!((next_load(below, above, 100e-12) - 10e-15).abs() < 1e-24);
    }

    #[test]
    fn the_table_ends_within_the_tail_of_each_rail() {
        assert_eq!(measured_share(0.0), TAIL);
        assert_eq!(measured_share(1.0), 1.0 - TAIL);
        assert_eq!(measured_share(0.5), 0.5);
    }
}
