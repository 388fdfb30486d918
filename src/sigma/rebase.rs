use std::collections::BTreeMap;

use super::gate::ENTRY_NAMES;
use super::grid::{entries_of, Measured, PointKey};
use super::groups::group_label;
use super::runner::Runner;
use super::sensitivity::Model;
use super::stats::{spread, Spread};
use crate::char::measure::Edge;
use crate::liberty::interp::lookup;

// A written entry that misses Monte Carlo by more than this at a check point adds the point to
// the coarse grid.
pub const CHECK_BOUND: f64 = 1e-12;
pub const MOST_COARSE_POINTS: usize = 6;

pub const VALUE_NAMES: [&str; 6] = [
    "delay sigma",
    "delay early",
    "delay late",
    "transition sigma",
    "transition early",
    "transition late",
];

// the values that the rebase scales: sigma, early and late of delay and then of transition
pub fn values_of(measured: &Measured) -> [f64; 6] {
    let (delay, transition) = (&measured.delay, &measured.transition);
    [
        delay.sigma,
        delay.early,
        delay.late,
        transition.sigma,
        transition.early,
        transition.late,
    ]
}

// both ends and the middle index of an axis of this many points
pub fn first_coarse(length: usize) -> Vec<usize> {
    let mut indices = vec![0, (length.saturating_sub(1)) / 2, length.saturating_sub(1)];
    indices.dedup();
    indices
}

// Monte Carlo over the sensitivity method at one point, value by value.
pub fn ratios(sensitivity: &Measured, monte_carlo: &Measured) -> Result<[f64; 6], String> {
    let (shape, level) = (values_of(sensitivity), values_of(monte_carlo));
    let mut ratios = [0.0; 6];
    for k in 0..6 {
        if !(shape[k].is_finite() && shape[k] > 0.0 && level[k].is_finite()) {
            return Err(format!(
                "{} is {:e} s by the sensitivity method and {:e} s by Monte Carlo, which gives no ratio",
                VALUE_NAMES[k], shape[k], level[k]
            ));
        }
        ratios[k] = level[k] / shape[k];
    }
    Ok(ratios)
}

// The jackknife standard error of each ratio over samples paired by seed, delays and then
// transitions.
pub fn ratio_errors(
    monte_carlo: (&[f64], &[f64]),
    linear: (&[f64], &[f64]),
) -> Result<[f64; 6], String> {
    let count = monte_carlo.0.len();
    if [monte_carlo.1.len(), linear.0.len(), linear.1.len()]
        .iter()
        .any(|&length| length != count)
    {
        return Err("the Monte Carlo and linear samples are not paired by seed".to_string());
    }
    let values = |delays: &[f64], transitions: &[f64]| -> Result<[f64; 6], String> {
        let (delay, transition): (Spread, Spread) = (spread(delays)?, spread(transitions)?);
        Ok(values_of(&Measured {
            delay,
            transition,
            correlation: 0.0,
        }))
    };
    let mut leave_one_out = Vec::with_capacity(count);
    for left in 0..count {
        let without = |samples: &[f64]| -> Vec<f64> {
            samples
                .iter()
                .enumerate()
                .filter(|(k, _)| *k != left)
                .map(|(_, value)| *value)
                .collect()
        };
        let level = values(&without(monte_carlo.0), &without(monte_carlo.1))?;
        let shape = values(&without(linear.0), &without(linear.1))?;
        let mut ratio = [0.0; 6];
        for k in 0..6 {
            ratio[k] = level[k] / shape[k];
        }
        leave_one_out.push(ratio);
    }
    let n = count as f64;
    let mut errors = [0.0; 6];
    for k in 0..6 {
        let mean = leave_one_out.iter().map(|ratio| ratio[k]).sum::<f64>() / n;
        let squares = leave_one_out
            .iter()
            .map(|ratio| (ratio[k] - mean).powi(2))
            .sum::<f64>();
        errors[k] = ((n - 1.0) / n * squares).sqrt();
    }
    Ok(errors)
}

// each ratio interpolated bilinearly on the coarse axes
pub fn ratio_at(
    slews: &[f64],
    loads: &[f64],
    table: &[Vec<[f64; 6]>],
    slew: f64,
    load: f64,
) -> [f64; 6] {
    let mut ratio = [0.0; 6];
    for (k, value) in ratio.iter_mut().enumerate() {
        let values: Vec<Vec<f64>> = table
            .iter()
            .map(|row| row.iter().map(|ratios| ratios[k]).collect())
            .collect();
        *value = lookup(slews, loads, &values, slew, load);
    }
    ratio
}

// The sensitivity method's point scaled value by value, with its standard errors, mean and
// correlation.
pub fn scaled(sensitivity: &Measured, ratio: &[f64; 6]) -> Measured {
    let scale = |spread: &Spread, ratios: &[f64]| Spread {
        mean: spread.mean,
        sigma: spread.sigma * ratios[0],
        early: spread.early * ratios[1],
        late: spread.late * ratios[2],
        sigma_error: spread.sigma_error * ratios[0],
        early_error: spread.early_error * ratios[1],
        late_error: spread.late_error * ratios[2],
    };
    Measured {
        delay: scale(&sensitivity.delay, &ratio[..3]),
        transition: scale(&sensitivity.transition, &ratio[3..]),
        correlation: sensitivity.correlation,
    }
}

// The index from low to high whose value lies nearest the middle of the two, the lower of two
// equally near.
pub fn check_index(axis: &[f64], low: usize, high: usize) -> usize {
    let middle = (axis[low] + axis[high]) / 2.0;
    (low..=high)
        .min_by(|a, b| {
            (axis[*a] - middle)
                .abs()
                .total_cmp(&(axis[*b] - middle).abs())
        })
        .unwrap_or(low)
}

// the entry furthest from Monte Carlo, the first of equally far ones
pub fn largest_difference(written: &Measured, monte_carlo: &Measured) -> (usize, f64) {
    let (written, direct) = (entries_of(written), entries_of(monte_carlo));
    let mut largest = (0, written[0] - direct[0]);
    for k in 1..4 {
        let difference = written[k] - direct[k];
        if difference.abs() > largest.1.abs() {
            largest = (k, difference);
        }
    }
    largest
}

// the entry that misses Monte Carlo most, where it misses by more than CHECK_BOUND
pub fn check_miss(written: &Measured, monte_carlo: &Measured) -> Option<(usize, f64)> {
    let largest = largest_difference(written, monte_carlo);
    (largest.1.abs() > CHECK_BOUND).then_some(largest)
}

// Adds an index to a coarse axis below its limit. Returns whether it was added.
pub fn grow(coarse: &mut Vec<usize>, index: usize) -> bool {
    if coarse.contains(&index) || coarse.len() >= MOST_COARSE_POINTS {
        return false;
    }
    coarse.push(index);
    coarse.sort_unstable();
    true
}

// a check point with the written entry furthest from Monte Carlo there
#[derive(Clone, Debug, PartialEq)]
pub struct Check {
    pub key: PointKey,
    pub entry: usize,
    pub written: f64,
    pub direct: f64,
    // the slew and load added to the coarse grid for it
    pub added: (Option<f64>, Option<f64>),
}

impl Check {
    pub fn describe(&self) -> String {
        format!(
            "{} {} at {:.4} ns, {:.4} pF is {:.3} ps written and {:.3} ps by Monte Carlo",
            self.key.edge.word(),
            ENTRY_NAMES[self.entry],
            self.key.slew() * 1e9,
            self.key.load() * 1e12,
            self.written * 1e12,
            self.direct * 1e12
        )
    }
}

// the check that misses by more, the one kept of two that miss alike
pub fn worse(kept: Option<Check>, check: Check) -> Check {
    match kept {
        Some(kept)
            if (kept.written - kept.direct).abs() >= (check.written - check.direct).abs() =>
        {
            kept
        }
        _ => check,
    }
}

// One group's rebase: its coarse axes as indices of the sigma axes, the ratio and its standard
// error at each coarse point, the check points that added to the grid, and a miss that the grid
// could not take.
pub struct Rebase {
    pub slews: Vec<usize>,
    pub loads: Vec<usize>,
    pub ratios: BTreeMap<PointKey, ([f64; 6], [f64; 6])>,
    // every check point of the last pass with its entry furthest from Monte Carlo
    pub checks: Vec<Check>,
    pub added: Vec<Check>,
    pub unresolved: Option<Check>,
    pub coarse_transients: usize,
    pub check_transients: usize,
}

// The written entries of one group at every point of its sigma grid: Monte Carlo at the coarse
// points, elsewhere the sensitivity entry times the ratio interpolated between coarse points.
fn written(
    rebase: &Rebase,
    shape: &BTreeMap<PointKey, Measured>,
    monte_carlo: &BTreeMap<PointKey, Measured>,
    position: usize,
    (slews, loads): (&[f64], &[f64]),
) -> Result<BTreeMap<PointKey, Measured>, String> {
    let mut table = BTreeMap::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let ratios = rebase.coarse_ratios(position, edge, (slews, loads));
        for (i, &slew) in slews.iter().enumerate() {
            for (j, &load) in loads.iter().enumerate() {
                let key = PointKey::new(position, edge, slew, load);
                let entry = if rebase.slews.contains(&i) && rebase.loads.contains(&j) {
                    monte_carlo[&key]
                } else {
                    let sensitivity = shape.get(&key).ok_or_else(|| {
                        format!("no sensitivity entry at {slew:e} s and {load:e} F")
                    })?;
                    scaled(sensitivity, &ratios.at(slew, load))
                };
                table.insert(key, entry);
            }
        }
    }
    Ok(table)
}

// the coarse axes in seconds and farads of one group and edge, with the ratios at each point
struct CoarseRatios {
    slews: Vec<f64>,
    loads: Vec<f64>,
    table: Vec<Vec<[f64; 6]>>,
}

impl CoarseRatios {
    fn at(&self, slew: f64, load: f64) -> [f64; 6] {
        ratio_at(&self.slews, &self.loads, &self.table, slew, load)
    }
}

// the check point of every interval of the coarse grid that is not itself a coarse point
fn check_keys(rebase: &Rebase, position: usize, (slews, loads): (&[f64], &[f64])) -> Vec<PointKey> {
    let mut keys = Vec::new();
    for pair_i in rebase.slews.windows(2) {
        for pair_j in rebase.loads.windows(2) {
            let i = check_index(slews, pair_i[0], pair_i[1]);
            let j = check_index(loads, pair_j[0], pair_j[1]);
            if rebase.slews.contains(&i) && rebase.loads.contains(&j) {
                continue;
            }
            for edge in [Edge::Rise, Edge::Fall] {
                keys.push(PointKey::new(position, edge, slews[i], loads[j]));
            }
        }
    }
    keys
}

impl Rebase {
    pub fn new(slews: Vec<usize>, loads: Vec<usize>) -> Rebase {
        Rebase {
            slews,
            loads,
            ratios: BTreeMap::new(),
            checks: Vec::new(),
            added: Vec::new(),
            unresolved: None,
            coarse_transients: 0,
            check_transients: 0,
        }
    }

    // Keeps the checks of a pass and places those that miss Monte Carlo by more than
    // CHECK_BOUND. Returns whether an axis grew.
    pub fn take(&mut self, checks: Vec<Check>, axes: (&[f64], &[f64])) -> bool {
        let missed = checks
            .iter()
            .filter(|check| (check.written - check.direct).abs() > CHECK_BOUND)
            .cloned()
            .collect();
        self.checks = checks;
        self.place(missed, axes)
    }

    // Adds each missed check point's slew and load to the coarse axes that have room. A miss
    // that adds neither is kept as unresolved, the worst of them. Returns whether an axis grew.
    pub fn place(&mut self, missed: Vec<Check>, (slews, loads): (&[f64], &[f64])) -> bool {
        let mut grown = false;
        self.unresolved = None;
        for mut check in missed {
            let i = slews.partition_point(|&slew| slew < check.key.slew());
            let j = loads.partition_point(|&load| load < check.key.load());
            if grow(&mut self.slews, i) {
                check.added.0 = Some(slews[i]);
            }
            if grow(&mut self.loads, j) {
                check.added.1 = Some(loads[j]);
            }
            if check.added == (None, None) {
                self.unresolved = Some(worse(self.unresolved.take(), check));
            } else {
                grown = true;
                self.added.push(check);
            }
        }
        grown
    }

    fn coarse_ratios(
        &self,
        group: usize,
        edge: Edge,
        (slews, loads): (&[f64], &[f64]),
    ) -> CoarseRatios {
        let coarse_slews: Vec<f64> = self.slews.iter().map(|&i| slews[i]).collect();
        let coarse_loads: Vec<f64> = self.loads.iter().map(|&j| loads[j]).collect();
        let table = coarse_slews
            .iter()
            .map(|&slew| {
                coarse_loads
                    .iter()
                    .map(|&load| self.ratios[&PointKey::new(group, edge, slew, load)].0)
                    .collect()
            })
            .collect();
        CoarseRatios {
            slews: coarse_slews,
            loads: coarse_loads,
            table,
        }
    }

    // the ratio at a point off the grid, as the written table has it
    pub fn ratio_at(&self, key: &PointKey, axes: (&[f64], &[f64])) -> [f64; 6] {
        self.coarse_ratios(key.group, key.edge, axes)
            .at(key.slew(), key.load())
    }

    pub fn report(&self, label: &str, (slews, loads): (&[f64], &[f64])) -> String {
        let axis = |indices: &[usize], values: &[f64], scale: f64| -> String {
            indices
                .iter()
                .map(|&k| format!("{:.4}", values[k] * scale))
                .collect::<Vec<_>>()
                .join(" ")
        };
        let mut text = format!(
            "{label}: rebase on a coarse grid of {}x{} points of the {}x{} sigma grid, {} check points on each edge, Monte Carlo at coarse points {} and at check points {} transients\n  coarse slews ns  {}\n  coarse loads pF  {}\n  The entries at the coarse points are direct Monte Carlo values, and LIB.local.csv holds their Monte Carlo\n  correlation. Every other entry is the sensitivity entry times the ratio interpolated between coarse\n  points, with the linear model's correlation.\n  ratio of Monte Carlo to the sensitivity method with its jackknife standard error at each coarse point, {}\n",
            self.slews.len(),
            self.loads.len(),
            slews.len(),
            loads.len(),
            self.checks.len() / 2,
            self.coarse_transients,
            self.check_transients,
            axis(&self.slews, slews, 1e9),
            axis(&self.loads, loads, 1e12),
            VALUE_NAMES.join(", "),
        );
        for (key, (ratio, error)) in &self.ratios {
            text.push_str(&format!(
                "    {:<4} {:.4} ns {:.4} pF",
                key.edge.word(),
                key.slew() * 1e9,
                key.load() * 1e12
            ));
            for k in 0..6 {
                text.push_str(&format!("  {:.3} ({:.3})", ratio[k], error[k]));
            }
            text.push('\n');
        }
        text.push_str(
            "  check points of the last pass, each with its entry furthest from Monte Carlo\n",
        );
        for check in &self.checks {
            text.push_str(&format!("    {}\n", check.describe()));
        }
        if self.added.is_empty() {
            text.push_str("  coarse points added  none\n");
        }
        for check in &self.added {
            let word = |value: Option<f64>, scale: f64, unit: &str| {
                value
                    .map(|value| format!("{:.4} {unit}", value * scale))
                    .unwrap_or_else(|| "none".to_string())
            };
            text.push_str(&format!(
                "  coarse point added, slew {} and load {}: {}\n",
                word(check.added.0, 1e9, "ns"),
                word(check.added.1, 1e12, "pF"),
                check.describe()
            ));
        }
        if let Some(check) = &self.unresolved {
            text.push_str(&format!(
                "  still missed by more than {} ps with no axis left to grow: {}\n",
                CHECK_BOUND * 1e12,
                check.describe()
            ));
        }
        text
    }
}

// The rebase of one group on its sigma axes: Monte Carlo with the table's seeds at the coarse
// points, then at the check point of each coarse interval, growing the coarse grid where a
// written entry misses. Returns the rebase and the written entries at every sigma point.
pub(super) fn run(
    runner: &mut Runner,
    model: &Model,
    position: usize,
    (slews, loads): (&[f64], &[f64]),
) -> Result<(Rebase, BTreeMap<PointKey, Measured>), String> {
    let label = group_label(&runner.groups[position]);
    let mut rebase = Rebase::new(first_coarse(slews.len()), first_coarse(loads.len()));
    loop {
        let mut coarse = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            for &i in &rebase.slews {
                for &j in &rebase.loads {
                    coarse.push(PointKey::new(position, edge, slews[i], loads[j]));
                }
            }
        }
        let start = runner.transients;
        runner.measure(&coarse, &[])?;
        rebase.coarse_transients += runner.transients - start;
        for key in &coarse {
            if rebase.ratios.contains_key(key) {
                continue;
            }
            let shape = model
                .entries
                .get(key)
                .ok_or_else(|| format!("{label}: no sensitivity entry at a coarse point"))?;
            let ratio = ratios(shape, &runner.measured[key]).map_err(|error| {
                format!(
                    "{label} {} at {:e} s and {:e} F: {error}",
                    key.edge.word(),
                    key.slew(),
                    key.load()
                )
            })?;
            let (delays, transitions) = runner.paired_samples(key, runner.samples)?;
            let (linear_delays, linear_transitions) = model.samples(key)?;
            let error = ratio_errors(
                (&delays, &transitions),
                (&linear_delays, &linear_transitions),
            )
            .map_err(|error| format!("{label}: {error}"))?;
            rebase.ratios.insert(*key, (ratio, error));
        }
        let table = written(
            &rebase,
            &model.entries,
            &runner.measured,
            position,
            (slews, loads),
        )?;

        let checks = check_keys(&rebase, position, (slews, loads));
        let start = runner.transients;
        runner.measure(&checks, &[])?;
        rebase.check_transients += runner.transients - start;
        let found = checks
            .iter()
            .map(|key| {
                let (entry, _) = largest_difference(&table[key], &runner.measured[key]);
                Check {
                    key: *key,
                    entry,
                    written: entries_of(&table[key])[entry],
                    direct: entries_of(&runner.measured[key])[entry],
                    added: (None, None),
                }
            })
            .collect();
        if !rebase.take(found, (slews, loads)) {
            return Ok((rebase, table));
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sigma::stats::Spread;

    fn spread(sigma: f64, early: f64, late: f64) -> Spread {
        Spread {
            mean: 50e-12,
            sigma,
            early,
            late,
            sigma_error: sigma / 20.0,
            early_error: early / 18.0,
            late_error: late / 18.0,
        }
    }

    fn measured(values: [f64; 6]) -> Measured {
        Measured {
            delay: spread(values[0], values[1], values[2]),
            transition: spread(values[3], values[4], values[5]),
            correlation: 0.5,
        }
    }

    #[test]
    fn coarse_axes_start_at_both_ends_and_the_middle() {
        assert_eq!(first_coarse(11), [0, 5, 10]);
        assert_eq!(first_coarse(12), [0, 5, 11]);
        assert_eq!(first_coarse(3), [0, 1, 2]);
        assert_eq!(first_coarse(2), [0, 1]);
        assert_eq!(first_coarse(1), [0]);
    }

    // Coarse slews 1 and 3 ns and loads 10 and 30 fF carry ratios 1.0, 1.2, 0.9 and 1.5 at the
    // corners (slew, load) = (1, 10), (1, 30), (3, 10), (3, 30). At 2.5 ns and 25 fF, in the
    // last interval of both axes, the slew fraction is 0.75 and the load fraction 0.75:
    // along load 1.0 + 0.75 (0.2) = 1.15 and 0.9 + 0.75 (0.6) = 1.35, along slew
    // 1.15 + 0.75 (0.2) = 1.30. A sensitivity entry of 4 ps there is written as 5.2 ps.
    #[test]
    fn ratio_off_the_coarse_grid_by_hand() {
        let slews = [1e-9, 3e-9];
        let loads = [10e-15, 30e-15];
        let corner = |r: f64| [r, r, r, r, r, r];
        let table = vec![
            vec![corner(1.0), corner(1.2)],
            vec![corner(0.9), corner(1.5)],
        ];
        let ratio = ratio_at(&slews, &loads, &table, 2.5e-9, 25e-15);
        for value in ratio {
            assert!((value - 1.30).abs() < 1e-12, "{ratio:?}");
        }
        let written = scaled(&measured([4e-12; 6]), &ratio);
        assert!((written.delay.late - 5.2e-12).abs() < 1e-18);
        assert!((written.transition.early - 5.2e-12).abs() < 1e-18);
        assert!((written.delay.mean - 50e-12).abs() < 1e-18);

        // Only the transition late ratio rises to 2.1 at (3, 30): along load at 3 ns
        // 0.9 + 0.75 (1.2) = 1.8, along slew 1.15 + 0.75 (0.65) = 1.6375.
        let mut late = table.clone();
        late[1][1][5] = 2.1;
        let ratio = ratio_at(&slews, &loads, &late, 2.5e-9, 25e-15);
        assert!((ratio[5] - 1.6375).abs() < 1e-12);
        assert!((ratio[4] - 1.30).abs() < 1e-12);
    }

    #[test]
    fn ratios_need_a_positive_shape() {
        let shape = measured([2e-12, 2e-12, 2e-12, 1e-12, 1e-12, 1e-12]);
        let level = measured([3e-12, 2e-12, 4e-12, 1e-12, 0.5e-12, 2e-12]);
        assert_eq!(
            ratios(&shape, &level).unwrap(),
            [1.5, 1.0, 2.0, 1.0, 0.5, 2.0]
        );
        let flat = measured([2e-12, 2e-12, 2e-12, 1e-12, 0.0, 1e-12]);
        assert!(ratios(&flat, &level)
            .unwrap_err()
            .contains("transition early is 0e0 s by the sensitivity method"));
        let broken = measured([2e-12, f64::NAN, 2e-12, 1e-12, 1e-12, 1e-12]);
        assert!(ratios(&shape, &broken).unwrap_err().contains("delay early"));
    }

    // Linear delays 0, 1, 2, 3 ps against Monte Carlo 0, 1, 2, 5 ps. Leaving out each sample in
    // turn, the sigmas are 1 and 2.0817, 1.5275 and 2.5166, 1.5275 and 2.6458, 1 and 1, so the
    // ratios are 2.0817, 1.6475, 1.7321 and 1.0000 about their mean 1.6153, and the standard
    // error is the square root of 3/4 of their summed squares 0.6108, 0.6768.
    #[test]
    fn ratio_error_of_four_samples_by_hand() {
        let linear = [0.0, 1e-12, 2e-12, 3e-12];
        let level = [0.0, 1e-12, 2e-12, 5e-12];
        let errors = ratio_errors((&level, &level), (&linear, &linear)).unwrap();
        assert!((errors[0] - 0.6768).abs() < 1e-4, "{errors:?}");
        assert!((errors[3] - 0.6768).abs() < 1e-4, "{errors:?}");
    }

    // Monte Carlo exactly 1.1 times the linear samples gives a ratio of 1.1 with no error.
    #[test]
    fn ratio_errors_of_a_fixed_ratio_and_of_noise() {
        let linear: Vec<f64> = (0..50)
            .map(|k| ((k * 37 % 50) as f64 - 24.5) * 1e-13)
            .collect();
        let scaled: Vec<f64> = linear.iter().map(|value| value * 1.1).collect();
        let errors = ratio_errors((&scaled, &scaled), (&linear, &linear)).unwrap();
        assert!(errors.iter().all(|error| *error < 1e-9), "{errors:?}");

        let noisy: Vec<f64> = linear
            .iter()
            .enumerate()
            .map(|(k, value)| value * 1.1 + ((k * 13 % 7) as f64 - 3.0) * 3e-14)
            .collect();
        let errors = ratio_errors((&noisy, &noisy), (&linear, &linear)).unwrap();
        assert!(errors.iter().all(|error| *error > 1e-4), "{errors:?}");
        assert!(ratio_errors((&noisy[..49], &noisy), (&linear, &linear))
            .unwrap_err()
            .contains("not paired"));
    }

    #[test]
    fn check_point_nearest_the_middle() {
        let axis = [0.0, 1.0, 2.0, 3.5, 4.0, 10.0];
        assert_eq!(check_index(&axis, 0, 4), 2);
        assert_eq!(check_index(&axis, 4, 5), 4);
        assert_eq!(check_index(&axis, 0, 2), 1);
        // 4.0 lies 1.0 from the middle 5.0 and 10.0 lies 5.0 from it
        assert_eq!(check_index(&axis, 0, 5), 4);
        // 4.0 lies 1.0 from the middle 5.0 and 9.0 lies 4.0 from it
        assert_eq!(check_index(&[0.0, 4.0, 9.0, 10.0], 0, 3), 1);
        // equally near: 1.0 and 2.0 both lie 0.5 from 1.5
        assert_eq!(check_index(&[1.0, 2.0], 0, 1), 0);
    }

    // An entry 1 ps from Monte Carlo stands at the bound; just over it misses, in both orders.
    #[test]
    fn a_check_just_past_the_bound_misses_in_both_orders() {
        let direct = measured([5e-12; 6]);
        let mut values = [5e-12; 6];
        for (written, misses) in [
            (6.01e-12, true),
            (3.99e-12, true),
            (5.99e-12, false),
            (4.01e-12, false),
        ] {
            values[2] = written;
            let found = check_miss(&measured(values), &direct);
            assert_eq!(found.is_some(), misses, "{written:e}");
            if misses {
                assert_eq!(found.unwrap().0, 1, "delay late is entry 1");
            }
            let reversed = check_miss(&direct, &measured(values));
            assert_eq!(reversed.is_some(), misses, "reversed {written:e}");
        }

        // the furthest of two entries under the bound, in both orders
        let mut near = [5e-12; 6];
        near[1] = 5.3e-12;
        near[4] = 4.5e-12;
        assert_eq!(largest_difference(&measured(near), &direct).0, 2);
        near[1] = 4.5e-12;
        near[4] = 5.3e-12;
        assert_eq!(largest_difference(&measured(near), &direct).0, 0);

        // the worst of two missing entries, in both orders
        let mut two = [5e-12; 6];
        two[1] = 6.5e-12;
        two[5] = 2.9e-12;
        assert_eq!(check_miss(&measured(two), &direct).unwrap().0, 3);
        two[1] = 2.9e-12;
        two[5] = 6.5e-12;
        assert_eq!(check_miss(&measured(two), &direct).unwrap().0, 0);
    }

    #[test]
    fn the_worse_of_two_unresolved_checks_in_both_orders() {
        let check = |written: f64| Check {
            key: PointKey::new(0, Edge::Rise, 1e-10, 1e-14),
            entry: 0,
            written,
            direct: 5e-12,
            added: (None, None),
        };
        let (small, large) = (check(6.5e-12), check(2.0e-12));
        assert_eq!(worse(Some(small.clone()), large.clone()), large);
        assert_eq!(worse(Some(large.clone()), small.clone()), large);
        assert_eq!(worse(None, small.clone()), small);
    }

    // A miss at slew index 3 and load index 4 joins a grid of 3 x 3, while on a grid already
    // at 6 points an axis it stays as the group's unresolved miss.
    #[test]
    fn a_full_coarse_grid_keeps_the_miss() {
        let axis: Vec<f64> = (1..=11).map(|k| k as f64 * 1e-10).collect();
        let loads: Vec<f64> = (1..=11).map(|k| k as f64 * 1e-14).collect();
        let missed = |written: f64| Check {
            key: PointKey::new(0, Edge::Fall, axis[3], loads[4]),
            entry: 1,
            written,
            direct: 5e-12,
            added: (None, None),
        };

        let mut open = Rebase::new(first_coarse(11), first_coarse(11));
        assert!(open.place(vec![missed(6.2e-12)], (&axis, &loads)));
        assert_eq!(open.slews, [0, 3, 5, 10]);
        assert_eq!(open.loads, [0, 4, 5, 10]);
        assert_eq!(open.added[0].added, (Some(axis[3]), Some(loads[4])));
        assert!(open.unresolved.is_none());

        let full = vec![0, 2, 5, 7, 8, 10];
        let mut closed = Rebase::new(full.clone(), full.clone());
        assert!(!closed.place(vec![missed(6.2e-12), missed(3.1e-12)], (&axis, &loads)));
        assert_eq!(closed.slews, full);
        assert!(closed.added.is_empty());
        let kept = closed.unresolved.as_ref().unwrap();
        assert_eq!(kept.written, 3.1e-12);
        assert!(kept.describe().contains("fall delay late at 0.4000 ns, 0.0500 pF is 3.100 ps written and 5.000 ps by Monte Carlo"), "{}", kept.describe());
    }

    // A check point 1.01 ps from Monte Carlo joins the coarse grid and one 0.99 ps from it does
    // not, with the written entry above or below.
    #[test]
    fn a_check_just_past_the_bound_gains_its_point() {
        let axis: Vec<f64> = (1..=11).map(|k| k as f64 * 1e-10).collect();
        let check = |written: f64| Check {
            key: PointKey::new(0, Edge::Rise, axis[2], axis[7] * 1e-4),
            entry: 3,
            written,
            direct: 5e-12,
            added: (None, None),
        };
        let loads: Vec<f64> = axis.iter().map(|value| value * 1e-4).collect();
        for (written, grows) in [
            (6.01e-12, true),
            (3.99e-12, true),
            (5.99e-12, false),
            (4.01e-12, false),
        ] {
            let mut pass = Rebase::new(first_coarse(11), first_coarse(11));
            assert_eq!(
                pass.take(vec![check(written)], (&axis, &loads)),
                grows,
                "{written:e}"
            );
            assert_eq!(pass.checks.len(), 1);
            if grows {
                assert_eq!(pass.slews, [0, 2, 5, 10]);
                assert_eq!(pass.loads, [0, 5, 7, 10]);
            } else {
                assert_eq!(pass.slews, first_coarse(11));
                assert!(pass.added.is_empty());
            }
        }
    }

    #[test]
    fn coarse_axes_grow_to_six_points() {
        let mut axis = vec![0, 5, 10];
        assert!(grow(&mut axis, 2));
        assert_eq!(axis, [0, 2, 5, 10]);
        assert!(!grow(&mut axis, 5));
        assert!(grow(&mut axis, 7));
        assert!(grow(&mut axis, 8));
        assert_eq!(axis.len(), MOST_COARSE_POINTS);
        assert!(!grow(&mut axis, 1));
        assert_eq!(axis, [0, 2, 5, 7, 8, 10]);
    }
}
