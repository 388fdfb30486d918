use std::collections::BTreeMap;

use super::grid::{entries_of, interpolate, Measured, PointKey};
use super::runner::Runner;
use crate::char::grid::unseen_points;
use crate::char::measure::Edge;

// A sigma entry must lie within this of a direct run at the gate's points.
pub const GATE_BOUND: f64 = 2e-12;

// The gate's direct runs take this many samples from the table's first seed.
pub const DIRECT_SAMPLES: usize = 200;

pub const ENTRY_NAMES: [&str; 4] = [
    "delay early",
    "delay late",
    "transition early",
    "transition late",
];

// One entry of the gate: the table interpolated at the point against the direct run of
// DIRECT_SAMPLES samples, with the parts of their difference.
#[derive(Clone, Debug, PartialEq)]
pub struct GateEntry {
    pub label: String,
    pub table: f64,
    pub direct: f64,
    pub standard_error: f64,
    // the table less the method's own value at the point
    pub interpolation: f64,
    // the rebased value at the point less the linear model's, the ratio's correction
    pub rebase: Option<f64>,
    // the linear model on the direct run's first samples less their Monte Carlo value
    pub linearisation: Option<f64>,
    // the direct run's first samples less all of them
    pub sampling: f64,
    pub closed_form: Option<f64>,
}

impl GateEntry {
    pub fn error(&self) -> f64 {
        self.table - self.direct
    }
}

// the sensitivity method's values at a gate point, and the rebased value where Monte Carlo
// scales them
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Shape {
    pub linearised: Option<f64>,
    pub rebased: Option<f64>,
    pub closed_form: Option<f64>,
}

// The parts add up to the table less the direct run: interpolation from the table to the
// method's own value, the rebase from that value to the linear model's, linearisation from the
// linear model to Monte Carlo on the same draws, and sampling from the first samples to all of
// them.
pub fn gate_entry(
    label: String,
    table: f64,
    first: f64,
    direct: f64,
    shape: Shape,
    standard_error: f64,
) -> GateEntry {
    let linearisation = shape.linearised.map(|linear| linear - first);
    let own = shape.rebased.or(shape.linearised).unwrap_or(first);
    let rebase = match (shape.rebased, shape.linearised) {
        (Some(rebased), Some(linear)) => Some(rebased - linear),
        _ => None,
    };
    GateEntry {
        label,
        table,
        direct,
        standard_error,
        interpolation: table - own,
        rebase,
        linearisation,
        sampling: first - direct,
        closed_form: shape.closed_form,
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct GateVerdict {
    pub worst: usize,
    pub passed: bool,
}

// Every sample count is judged against the direct run, so a table of fewer samples carries its
// sampling error into the figure.
pub fn gate(entries: &[GateEntry]) -> Result<GateVerdict, String> {
    if entries.is_empty() {
        return Err("the gate has no entry".to_string());
    }
    if let Some(bad) = entries.iter().find(|entry| {
        !entry.table.is_finite()
            || !entry.direct.is_finite()
            || !entry.sampling.is_finite()
            || !entry.interpolation.is_finite()
            || entry.linearisation.is_some_and(|value| !value.is_finite())
            || entry.rebase.is_some_and(|value| !value.is_finite())
    }) {
        return Err(format!("{} has no value", bad.label));
    }
    let worst = (0..entries.len())
        .max_by(|a, b| {
            entries[*a]
                .error()
                .abs()
                .total_cmp(&entries[*b].error().abs())
        })
        .expect("entries are not empty");
    Ok(GateVerdict {
        worst,
        passed: entries[worst].error().abs() <= GATE_BOUND,
    })
}

// the one-third points of every group's sigma grid, both edges
pub fn keys(axes: &[(Vec<f64>, Vec<f64>)]) -> Vec<PointKey> {
    let mut keys = Vec::new();
    for (position, (slews, loads)) in axes.iter().enumerate() {
        for (slew, load) in unseen_points(slews, loads) {
            for edge in [Edge::Rise, Edge::Fall] {
                keys.push(PointKey::new(position, edge, slew, load));
            }
        }
    }
    keys
}

// the sensitivity method's linear model and closed form at the gate's points, and the rebased
// values where Monte Carlo scales the linear model
pub(super) struct Linear<'a> {
    pub(super) linearised: &'a BTreeMap<PointKey, Measured>,
    pub(super) closed: &'a BTreeMap<PointKey, [f64; 2]>,
    pub(super) rebased: Option<&'a BTreeMap<PointKey, Measured>>,
}

// The four entries of each of one group's gate points: the table on its grid against the direct
// run, with the sensitivity method's linear model and closed form where it has them.
pub(super) fn entries(
    runner: &Runner,
    table: &BTreeMap<PointKey, Measured>,
    linear: Option<&Linear>,
    (slews, loads): (&[f64], &[f64]),
    keys: &[PointKey],
    samples: usize,
) -> Result<Vec<GateEntry>, String> {
    let mut entries = Vec::new();
    for key in keys {
        let (slew, load) = (key.slew(), key.load());
        let interpolated = interpolate(table, key.group, key.edge, slews, loads, slew, load)?;
        let direct = runner.paired(key, DIRECT_SAMPLES)?;
        let first = runner.paired(key, samples)?;
        let (linearised, closed, rebased) = match linear {
            None => (None, None, None),
            Some(linear) => (
                Some(linear.linearised[key]),
                Some(linear.closed[key]),
                linear.rebased.map(|rebased| rebased[key]),
            ),
        };
        let errors = [
            direct.delay.early_error,
            direct.delay.late_error,
            direct.transition.early_error,
            direct.transition.late_error,
        ];
        for entry in 0..4 {
            entries.push(gate_entry(
                format!(
                    "{} {} at {:.4} ns, {:.4} pF",
                    key.edge.word(),
                    ENTRY_NAMES[entry],
                    slew * 1e9,
                    load * 1e12
                ),
                interpolated[entry],
                entries_of(&first)[entry],
                entries_of(&direct)[entry],
                Shape {
                    linearised: linearised.map(|measured| entries_of(&measured)[entry]),
                    rebased: rebased.map(|measured| entries_of(&measured)[entry]),
                    closed_form: closed.map(|sigmas| sigmas[entry / 2]),
                },
                errors[entry],
            ));
        }
    }
    Ok(entries)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sigma::runner::Raw;

    fn entry(table: f64, direct: f64) -> GateEntry {
        gate_entry(
            "x".to_string(),
            table,
            direct,
            direct,
            Shape::default(),
            0.1e-12,
        )
    }

    // 200 samples whose first 100 have a larger spread than all of them
    fn direct_samples() -> Raw {
        let delays: Vec<f64> = (0..200)
            .map(|k| {
                let offset = ((k * 37) % 200) as f64 - 99.5;
                let scale = if k < 100 { 0.3e-12 } else { 0.2e-12 };
                100e-12 + offset * scale / 57.7
            })
            .collect();
        let transitions = delays.iter().map(|delay| delay * 0.5 + 1e-12).collect();
        Raw {
            delays,
            transitions,
        }
    }

    #[test]
    fn gate_bound_of_two_picoseconds() {
        assert!(gate(&[entry(11.99e-12, 10e-12)]).unwrap().passed);
        assert!(!gate(&[entry(12.01e-12, 10e-12)]).unwrap().passed);
        assert!(!gate(&[entry(7.99e-12, 10e-12)]).unwrap().passed);
    }

    // At N = 100 the table is built on the first 100 seeds, so the sampling part joins the
    // figure and the same table error against all 200 seeds decides.
    #[test]
    fn gate_at_two_hundred_and_one_hundred_samples() {
        let raw = direct_samples();
        let all = raw.first(200).unwrap().delay.late;
        for samples in [200, 100] {
            let first = raw.first(samples).unwrap().delay.late;
            for (table, passes) in [
                (all + 1.99e-12, true),
                (all + 2.01e-12, false),
                (all - 2.01e-12, false),
            ] {
                let judged = gate_entry(
                    "late".to_string(),
                    table,
                    first,
                    all,
                    Shape::default(),
                    0.1e-12,
                );
                assert!((judged.sampling - (first - all)).abs() < 1e-18);
                assert!(
                    (judged.interpolation + judged.sampling - judged.error()).abs() < 1e-18,
                    "parts of {judged:?}"
                );
                assert_eq!(gate(&[judged]).unwrap().passed, passes, "{samples} samples");
            }
            if samples == 100 {
                assert!(
                    (first - all).abs() > 0.01e-12,
                    "the first 100 differ from all 200"
                );
            }
        }
    }

    #[test]
    fn linearisation_is_a_part_of_the_error() {
        let judged = gate_entry(
            "x".to_string(),
            10e-12,
            9e-12,
            8.5e-12,
            Shape {
                linearised: Some(9.4e-12),
                rebased: None,
                closed_form: Some(9.2e-12),
            },
            0.1e-12,
        );
        assert!((judged.linearisation.unwrap() - 0.4e-12).abs() < 1e-18);
        assert!((judged.interpolation - 0.6e-12).abs() < 1e-18);
        assert!((judged.sampling - 0.5e-12).abs() < 1e-18);
        assert!(
            (judged.interpolation + judged.linearisation.unwrap() + judged.sampling
                - judged.error())
            .abs()
                < 1e-18
        );
    }

    // Table 10 ps, rebased 9.7 ps, linear model 9.4 ps, Monte Carlo on the table's samples
    // 9 ps and on all of the direct run's 8.5 ps.
    #[test]
    fn the_rebase_is_a_part_of_the_error() {
        let judged = gate_entry(
            "x".to_string(),
            10e-12,
            9e-12,
            8.5e-12,
            Shape {
                linearised: Some(9.4e-12),
                rebased: Some(9.7e-12),
                closed_form: None,
            },
            0.1e-12,
        );
        assert!((judged.interpolation - 0.3e-12).abs() < 1e-18);
        assert!((judged.rebase.unwrap() - 0.3e-12).abs() < 1e-18);
        assert!((judged.linearisation.unwrap() - 0.4e-12).abs() < 1e-18);
        assert!((judged.sampling - 0.5e-12).abs() < 1e-18);
        assert!((judged.error() - 1.5e-12).abs() < 1e-18);
    }

    #[test]
    fn gate_worst_in_both_orders() {
        let small = entry(10.5e-12, 10e-12);
        let large = entry(8.5e-12, 10e-12);
        assert_eq!(gate(&[small.clone(), large.clone()]).unwrap().worst, 1);
        assert_eq!(gate(&[large, small]).unwrap().worst, 0);
    }

    #[test]
    fn gate_needs_values() {
        assert!(gate(&[]).is_err());
        assert!(gate(&[entry(f64::NAN, 10e-12)]).is_err());
        let no_linear = gate_entry(
            "x".to_string(),
            1e-12,
            1e-12,
            1e-12,
            Shape {
                linearised: Some(f64::NAN),
                ..Shape::default()
            },
            0.0,
        );
        assert!(gate(&[no_linear]).is_err());
        let no_rebase = gate_entry(
            "x".to_string(),
            1e-12,
            1e-12,
            1e-12,
            Shape {
                linearised: Some(1e-12),
                rebased: Some(f64::NAN),
                closed_form: None,
            },
            0.0,
        );
        assert!(gate(&[no_rebase]).is_err());
        let short = Raw {
            delays: vec![1.0; 100],
            transitions: vec![1.0; 100],
        };
        assert!(short.first(200).unwrap_err().contains("100 samples kept"));
    }
}
