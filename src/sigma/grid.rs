use std::collections::BTreeMap;

use super::stats::Spread;
use crate::char::grid::{choose_axes, midpoint};
use crate::char::measure::Edge;
use crate::liberty::interp::lookup;

// A midpoint joins the sigma grid where interpolation misses it by more than this.
pub const REFINE_BOUND: f64 = 1e-12;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub delay: Spread,
    pub transition: Spread,
    pub correlation: f64,
}

// a point of one group and output edge, in seconds and farads
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct PointKey {
    pub group: usize,
    pub edge: Edge,
    slew: u64,
    load: u64,
}

impl PointKey {
    pub(super) fn new(group: usize, edge: Edge, slew: f64, load: f64) -> PointKey {
        PointKey {
            group,
            edge,
            slew: slew.to_bits(),
            load: load.to_bits(),
        }
    }

    pub fn slew(&self) -> f64 {
        f64::from_bits(self.slew)
    }

    pub fn load(&self) -> f64 {
        f64::from_bits(self.load)
    }
}

// every point of a sigma grid, both edges
pub(super) fn grid_keys(group: usize, slews: &[f64], loads: &[f64]) -> Vec<PointKey> {
    let mut keys = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        for &slew in slews {
            for &load in loads {
                keys.push(PointKey::new(group, edge, slew, load));
            }
        }
    }
    keys
}

pub(super) fn centre_key(
    group: usize,
    edge: Edge,
    slews: &[f64],
    loads: &[f64],
    i: usize,
    j: usize,
) -> PointKey {
    PointKey::new(
        group,
        edge,
        midpoint(slews[i], slews[i + 1]),
        midpoint(loads[j], loads[j + 1]),
    )
}

// an interval's corners: its slews and then its loads
pub(super) type Corners = (f64, f64, f64, f64);

type Sides = [(PointKey, PointKey, PointKey); 2];

// The midpoint of each side of an interval with the two corners it lies between, the sides
// along slew first and then those along load.
fn side_keys(key: &PointKey, (s0, s1, l0, l1): Corners) -> (Sides, Sides) {
    let (mid_slew, mid_load) = (midpoint(s0, s1), midpoint(l0, l1));
    let at = |slew, load| PointKey::new(key.group, key.edge, slew, load);
    (
        [
            (at(mid_slew, l0), at(s0, l0), at(s1, l0)),
            (at(mid_slew, l1), at(s0, l1), at(s1, l1)),
        ],
        [
            (at(s0, mid_load), at(s0, l0), at(s0, l1)),
            (at(s1, mid_load), at(s1, l0), at(s1, l1)),
        ],
    )
}

pub(super) fn side_midpoints(missed: &[(PointKey, Corners)]) -> Vec<PointKey> {
    let mut keys = Vec::new();
    for (key, corners) in missed {
        let (slew_sides, load_sides) = side_keys(key, *corners);
        keys.extend(slew_sides.iter().chain(&load_sides).map(|side| side.0));
    }
    keys
}

// Splits each missed interval along the axis whose side midpoints miss their straight line by
// more than REFINE_BOUND, or along both where both or neither do, while the axis holds fewer
// than most points. Returns whether an axis grew.
pub(super) fn split(
    axes: &mut [(Vec<f64>, Vec<f64>)],
    entries: &BTreeMap<PointKey, Measured>,
    missed: &[(PointKey, Corners)],
    most: usize,
) -> bool {
    let side_misses = |sides: &Sides| {
        sides.iter().any(|(middle, low, high)| {
            let (low, high) = (entries_of(&entries[low]), entries_of(&entries[high]));
            let model: Vec<f64> = (0..4).map(|k| (low[k] + high[k]) / 2.0).collect();
            misses(&model, &entries_of(&entries[middle]))
        })
    };
    let mut grown = false;
    for (key, corners) in missed {
        let (slew_sides, load_sides) = side_keys(key, *corners);
        let choice = choose_axes(side_misses(&slew_sides), side_misses(&load_sides));
        let (s0, s1, l0, l1) = *corners;
        let (slews, loads) = &mut axes[key.group];
        for (axis, value) in [
            (slews, choice.slew.then(|| midpoint(s0, s1))),
            (loads, choice.load.then(|| midpoint(l0, l1))),
        ] {
            if let Some(value) = value {
                if axis.len() < most && !axis.contains(&value) {
                    axis.push(value);
                    axis.sort_by(f64::total_cmp);
                    grown = true;
                }
            }
        }
    }
    grown
}

// the four sigma entries of a point: delay and transition, early and late
pub fn entries_of(measured: &Measured) -> [f64; 4] {
    [
        measured.delay.early,
        measured.delay.late,
        measured.transition.early,
        measured.transition.late,
    ]
}

// a point misses where any of its four sigma entries lies further than the refinement bound
// from the model
pub fn misses(model: &[f64], measured: &[f64; 4]) -> bool {
    model
        .iter()
        .zip(measured)
        .any(|(a, b)| (a - b).abs() > REFINE_BOUND)
}

pub(super) fn interpolate(
    entries: &BTreeMap<PointKey, Measured>,
    group: usize,
    edge: Edge,
    slews: &[f64],
    loads: &[f64],
    slew: f64,
    load: f64,
) -> Result<[f64; 4], String> {
    let mut result = [0.0; 4];
    for (entry, value) in result.iter_mut().enumerate() {
        let values = entry_table(entries, group, edge, slews, loads, entry)?;
        *value = lookup(slews, loads, &values, slew, load);
    }
    Ok(result)
}

// one of the four entries of a group and edge on a sigma grid
pub(super) fn entry_table(
    entries: &BTreeMap<PointKey, Measured>,
    group: usize,
    edge: Edge,
    slews: &[f64],
    loads: &[f64],
    entry: usize,
) -> Result<Vec<Vec<f64>>, String> {
    let mut values = Vec::with_capacity(slews.len());
    for &s in slews {
        let mut row = Vec::with_capacity(loads.len());
        for &l in loads {
            let measured = entries
                .get(&PointKey::new(group, edge, s, l))
                .ok_or_else(|| format!("no sigma at {s:e} s and {l:e} F"))?;
            row.push(entries_of(measured)[entry]);
        }
        values.push(row);
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    // A table whose corners all differ, read off its grid in both axes and in its last interval.
    #[test]
    fn sigma_entries_interpolate_off_the_grid() {
        let slews = [0.1e-9, 0.3e-9, 0.7e-9];
        let loads = [0.01e-12, 0.05e-12, 0.2e-12];
        let value = |s: f64, l: f64| 1e-12 + 3.0 * s * 1e-3 + 20.0 * l + 4e10 * s * l;
        let mut entries = BTreeMap::new();
        for &s in &slews {
            for &l in &loads {
                let spread = |scale: f64| Spread {
                    mean: 0.0,
                    sigma: value(s, l) * scale,
                    early: value(s, l) * scale,
                    late: value(s, l) * scale * 1.5,
                    sigma_error: 0.0,
                    early_error: 0.0,
                    late_error: 0.0,
                };
                entries.insert(
                    PointKey::new(0, Edge::Rise, s, l),
                    Measured {
                        delay: spread(1.0),
                        transition: spread(2.0),
                        correlation: 0.5,
                    },
                );
            }
        }
        // bilinear on each interval is exact for this surface
        for (slew, load) in [(0.2e-9, 0.03e-12), (0.5e-9, 0.1e-12), (0.6e-9, 0.15e-12)] {
            let found = interpolate(&entries, 0, Edge::Rise, &slews, &loads, slew, load).unwrap();
            let expected = value(slew, load);
            for (found, scale) in found.iter().zip([1.0, 1.5, 2.0, 3.0]) {
                assert!(
                    (found - expected * scale).abs() < 1e-6 * expected,
                    "{found:e} at {slew:e} s, {load:e} F"
                );
            }
        }
        assert!(
            interpolate(&entries, 0, Edge::Fall, &slews, &loads, 0.2e-9, 0.03e-12)
                .unwrap_err()
                .contains("no sigma")
        );
    }

    #[test]
    fn refinement_bound_of_one_picosecond() {
        let measured = [5e-12, 5e-12, 2e-12, 2e-12];
        let near = [5.99e-12, 5e-12, 2e-12, 2e-12];
        let far = [5e-12, 5e-12, 2e-12, 0.99e-12];
        assert!(!misses(&near, &measured));
        assert!(misses(&far, &measured));
        assert!(misses(&[6.01e-12, 5e-12, 2e-12, 2e-12], &measured));
        assert!(misses(&[3.99e-12, 5e-12, 2e-12, 2e-12], &measured));
    }
}
