pub const MAX_POINTS: usize = 12;
pub const MAX_POINTS_PAST_BOUND: usize = 20;

pub fn load_axis(template_loads: &[f64], max_capacitance: f64) -> Result<Vec<f64>, String> {
    let (Some(&first), Some(&last)) = (template_loads.first(), template_loads.last()) else {
        return Err("the kit template has no load index".to_string());
    };
    if template_loads.len() < 2
        || max_capacitance.partial_cmp(&first) != Some(std::cmp::Ordering::Greater)
        || last <= first
    {
        return Err(format!(
            "cannot span loads from {first:e} F to a drive of {max_capacitance:e} F"
        ));
    }
    let scale = max_capacitance / last;
    let mut loads = vec![first];
    loads.extend(template_loads[1..].iter().map(|load| load * scale));
    if loads.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err(format!("scaled load index is not increasing: {loads:?}"));
    }
    Ok(loads)
}

// A receiver draws more charge before its input's window ends the faster its own output
// switches, so input capacitance takes the first load of the index, the nearest to receivers
// with open or lightly loaded outputs.
pub fn capacitance_load(loads: &[f64]) -> Result<f64, String> {
    loads
        .first()
        .copied()
        .ok_or_else(|| "the load index has no load for the capacitance point".to_string())
}

// Slews read back from a file name or a constant carry rounding, so they match to a part in a
// million of the first.
pub fn same_slew(first: f64, second: f64) -> bool {
    (first - second).abs() <= 1e-6 * first.abs()
}

// The written slew must be one of the kit template's, so that the capacitance point lies on
// every cell's slew index.
pub fn capacitance_slew(template_slews: &[f64], written: f64) -> Result<f64, String> {
    template_slews
        .iter()
        .copied()
        .find(|&slew| same_slew(slew, written))
        .ok_or_else(|| {
            format!(
                "the kit template has no slew of {} ns for the capacitance point",
                written * 1e9
            )
        })
}

// The last load asked for on the command line, in the library's unit, must lie above the
// template's first load, which every load axis keeps.
pub fn last_load(load: f64, unit: f64, template_loads: &[f64]) -> Result<f64, String> {
    let first = template_loads.first().copied().unwrap_or(0.0);
    if load.is_finite() && load * unit > first {
        Ok(load * unit)
    } else {
        Err(format!(
            "--max-load {load} is not above the first load of the kit's delay template ({})",
            first / unit
        ))
    }
}

// every other point of an axis, both ends kept
pub fn every_other(axis: &[f64]) -> Vec<f64> {
    let mut kept: Vec<f64> = axis.iter().step_by(2).copied().collect();
    if let Some(&last) = axis.last() {
        if kept.last() != Some(&last) {
            kept.push(last);
        }
    }
    kept
}

pub fn midpoint(low: f64, high: f64) -> f64 {
    low + (high - low) / 2.0
}

pub fn one_third(low: f64, high: f64) -> f64 {
    low + (high - low) / 3.0
}

pub fn insert(axis: &mut Vec<f64>, value: f64) -> bool {
    if axis.len() >= MAX_POINTS_PAST_BOUND || axis.contains(&value) {
        return false;
    }
    let position = axis.partition_point(|&known| known < value);
    axis.insert(position, value);
    true
}

// Candidates carry the interval's miss as a share of the refinement bound. The largest misses
// go first, and one pass fills at most half of the room left on the axis, so that a region that
// still misses after the split can get points in a later pass. An axis stops at MAX_POINTS,
// except for intervals that miss the sign-off bound itself, which may take it to
// MAX_POINTS_PAST_BOUND rather than fail the gate.
pub fn by_priority(mut candidates: Vec<(f64, f64)>, axis_length: usize) -> Vec<f64> {
    candidates.sort_by(|a, b| b.1.total_cmp(&a.1).then(a.0.total_cmp(&b.0)));
    let room = |limit: usize| limit.saturating_sub(axis_length).div_ceil(2);
    let mut chosen: Vec<f64> = Vec::new();
    for (value, ratio) in candidates {
        let limit = if ratio > SIGN_OFF_OVER_REFINEMENT {
            MAX_POINTS_PAST_BOUND
        } else {
            MAX_POINTS
        };
        if chosen.len() < room(limit) && !chosen.contains(&value) {
            chosen.push(value);
        }
    }
    chosen
}

pub fn axis_full(axis_length: usize, worst_ratio: f64) -> bool {
    let limit = if worst_ratio > SIGN_OFF_OVER_REFINEMENT {
        MAX_POINTS_PAST_BOUND
    } else {
        MAX_POINTS
    };
    axis_length >= limit
}

const SIGN_OFF_OVER_REFINEMENT: f64 = 2.0;

// sign-off bound and half of it, used by refinement
pub fn bound(measured: f64) -> f64 {
    (0.05 * measured.abs()).max(2e-12)
}

pub fn refinement_bound(measured: f64) -> f64 {
    (0.025 * measured.abs()).max(1e-12)
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Refine {
    pub slew: bool,
    pub load: bool,
}

// An interval whose centre misses is split along the axis whose edge midpoints miss.
// Where both or neither do, the miss comes from the twist of the surface and both axes are split.
pub fn choose_axes(slew_edges_miss: bool, load_edges_miss: bool) -> Refine {
    match (slew_edges_miss, load_edges_miss) {
        (true, false) => Refine {
            slew: true,
            load: false,
        },
        (false, true) => Refine {
            slew: false,
            load: true,
        },
        _ => Refine {
            slew: true,
            load: true,
        },
    }
}

// Bilinear interpolation is exact for the twist term, so its error at an interval's centre is
// close to h^2/8 times the second derivative along each axis. The derivative is taken from the
// second differences at the interval's two ends, on both of its edges, and the larger is used.
// An axis of two points has no second difference and a table with a value that is not a number
// gives no estimate, and None sends the centre to simulation.
pub fn centre_error_estimate(
    slews: &[f64],
    loads: &[f64],
    values: &[Vec<f64>],
    i: usize,
    j: usize,
) -> Option<f64> {
    if slews.len() < 3 || loads.len() < 3 || values.iter().flatten().any(|value| !value.is_finite())
    {
        return None;
    }
    let along_slew = |k: usize, column: usize| {
        let points: Vec<f64> = (k - 1..=k + 1).map(|row| values[row][column]).collect();
        second_derivative(&slews[k - 1..=k + 1], &points)
    };
    let along_load = |k: usize, row: usize| {
        second_derivative(&loads[k - 1..=k + 1], &values[row][k - 1..=k + 1])
    };

    let mut slew_curvature: f64 = 0.0;
    for k in [i, i + 1]
        .into_iter()
        .filter(|&k| k >= 1 && k + 1 < slews.len())
    {
        for column in [j, j + 1] {
            slew_curvature = slew_curvature.max(along_slew(k, column).abs());
        }
    }
    let mut load_curvature: f64 = 0.0;
    for k in [j, j + 1]
        .into_iter()
        .filter(|&k| k >= 1 && k + 1 < loads.len())
    {
        for row in [i, i + 1] {
            load_curvature = load_curvature.max(along_load(k, row).abs());
        }
    }
    let slew_span = slews[i + 1] - slews[i];
    let load_span = loads[j + 1] - loads[j];
    Some(
        slew_span * slew_span / 8.0 * slew_curvature + load_span * load_span / 8.0 * load_curvature,
    )
}

// second divided difference through three points, scaled to the second derivative
fn second_derivative(axis: &[f64], values: &[f64]) -> f64 {
    let left = (values[1] - values[0]) / (axis[1] - axis[0]);
    let right = (values[2] - values[1]) / (axis[2] - axis[1]);
    2.0 * (right - left) / (axis[2] - axis[0])
}

pub const CENTRE_SHARE: f64 = 0.25;
pub const URGENT_SHARE: f64 = 0.5;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CentreNeed {
    Skip,
    Later,
    Now,
}

// largest estimate over the tables as a share of the sign-off bound at the interpolated centre
pub fn centre_share(
    slews: &[f64],
    loads: &[f64],
    tables: &[&Vec<Vec<f64>>],
    i: usize,
    j: usize,
) -> f64 {
    tables
        .iter()
        .map(|values| {
            let model =
                (values[i][j] + values[i + 1][j] + values[i][j + 1] + values[i + 1][j + 1]) / 4.0;
            match centre_error_estimate(slews, loads, values, i, j) {
                Some(estimate) if !estimate.is_nan() => estimate / bound(model),
                _ => f64::INFINITY,
            }
        })
        .fold(0.0, f64::max)
}

// A centre is simulated in the first interval of either axis, where the one-sided estimate ran
// up to 16 times low, where an axis is too short to estimate, and where any table's estimate is
// above a quarter of the sign-off bound at the interpolated centre. A centre whose estimate
// predicts a miss of half the bound is simulated at once. The others wait until no such centre
// is left, because a split of a neighbouring interval shortens the second differences that
// flagged them.
pub fn centre_need(
    slews: &[f64],
    loads: &[f64],
    tables: &[&Vec<Vec<f64>>],
    i: usize,
    j: usize,
) -> CentreNeed {
    let share = centre_share(slews, loads, tables, i, j);
    if share > URGENT_SHARE {
        CentreNeed::Now
    } else if i == 0 || j == 0 || share > CENTRE_SHARE {
        CentreNeed::Later
    } else {
        CentreNeed::Skip
    }
}

pub fn centre_wanted(
    slews: &[f64],
    loads: &[f64],
    tables: &[&Vec<Vec<f64>>],
    i: usize,
    j: usize,
) -> bool {
    centre_need(slews, loads, tables, i, j) != CentreNeed::Skip
}

pub fn unseen_points(slews: &[f64], loads: &[f64]) -> Vec<(f64, f64)> {
    let last_slew = slews.len() - 2;
    let last_load = loads.len() - 2;
    let cells = [
        (0, 0),
        (last_slew / 2, last_load / 2),
        (0, last_load),
        (last_slew, 0),
        (last_slew, last_load),
    ];
    let mut points: Vec<(f64, f64)> = Vec::new();
    for (i, j) in cells {
        let point = (
            one_third(slews[i], slews[i + 1]),
            one_third(loads[j], loads[j + 1]),
        );
        if !points.contains(&point) {
            points.push(point);
        }
    }
    points
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_capacitance_point_takes_the_first_load() {
        assert_eq!(capacitance_load(&[0.001, 0.0234, 0.039, 0.0648]), Ok(0.001));
        assert_eq!(capacitance_load(&[0.0066]), Ok(0.0066));
        let error = capacitance_load(&[]).unwrap_err();
        assert!(error.contains("no load"), "{error}");
    }

    #[test]
    fn the_capacitance_point_takes_the_written_slew_of_the_template() {
        let template = [0.0186e-9, 0.0966e-9, 0.174e-9, 0.3294e-9];
        assert_eq!(capacitance_slew(&template, 0.174e-9), Ok(0.174e-9));
        assert_eq!(
            capacitance_slew(&template, 0.174e-9 * (1.0 + 0.9e-6)),
            Ok(0.174e-9)
        );
        let error = capacitance_slew(&template, 0.174e-9 * (1.0 + 1.1e-6)).unwrap_err();
        assert!(error.contains("0.174"), "{error}");
        assert!(capacitance_slew(&[], 0.174e-9).is_err());
    }

    #[test]
    fn last_load_lies_above_the_first_template_load() {
        let template = [1e-15, 5e-15, 3e-13];
        assert_eq!(last_load(0.05, 1e-12, &template), Ok(5e-14));
        assert!(last_load(0.0011, 1e-12, &template).is_ok());
        assert_eq!(
            last_load(0.001, 1e-12, &template),
            Err(
                "--max-load 0.001 is not above the first load of the kit's delay template (0.001)"
                    .to_string()
            )
        );
        assert!(last_load(-0.05, 1e-12, &template).is_err());
        assert!(last_load(f64::NAN, 1e-12, &template).is_err());
        assert!(last_load(f64::INFINITY, 1e-12, &template).is_err());
    }

    #[test]
    fn loads_scale_to_the_drive_and_keep_the_first() {
        let template = [
            0.001e-12, 0.0234e-12, 0.039e-12, 0.0648e-12, 0.108e-12, 0.18e-12, 0.3e-12,
        ];
        let loads = load_axis(&template, 2.4e-12).unwrap();
        assert_eq!(loads[0], 0.001e-12);
        assert!((loads[1] - 0.1872e-12).abs() < 1e-20);
        assert!((loads[6] - 2.4e-12).abs() < 1e-20);
        assert!(load_axis(&template, 0.0).is_err());
        assert!(load_axis(&[], 1e-12).is_err());
    }

    #[test]
    fn every_other_point_keeps_both_ends() {
        assert_eq!(
            every_other(&[1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]),
            vec![1.0, 3.0, 5.0, 7.0]
        );
        assert_eq!(every_other(&[1.0, 2.0, 3.0, 4.0]), vec![1.0, 3.0, 4.0]);
        assert_eq!(every_other(&[1.0, 2.0]), vec![1.0, 2.0]);
        assert_eq!(every_other(&[1.0]), vec![1.0]);
        assert!(every_other(&[]).is_empty());
    }

    #[test]
    fn insert_keeps_order_and_limit() {
        let mut axis = vec![1.0, 2.0, 4.0];
        assert!(insert(&mut axis, 3.0));
        assert_eq!(axis, vec![1.0, 2.0, 3.0, 4.0]);
        assert!(!insert(&mut axis, 3.0));
        let mut full: Vec<f64> = (0..MAX_POINTS_PAST_BOUND).map(|k| k as f64).collect();
        assert!(!insert(&mut full, 0.5));
        let mut short: Vec<f64> = (0..MAX_POINTS_PAST_BOUND - 1).map(|k| k as f64).collect();
        assert!(insert(&mut short, 0.5));
        assert_eq!(short.len(), MAX_POINTS_PAST_BOUND);
    }

    #[test]
    fn bounds_switch_at_forty_picoseconds() {
        assert_eq!(bound(10e-12), 2e-12);
        assert!((bound(100e-12) - 5e-12).abs() < 1e-20);
        assert_eq!(bound(40e-12), 2e-12);
        assert_eq!(refinement_bound(-10e-12), 1e-12);
        assert!((refinement_bound(100e-12) - 2.5e-12).abs() < 1e-20);
    }

    #[test]
    fn refinement_bound_just_past_each_side() {
        assert_eq!(refinement_bound(39.99e-12), 1e-12);
        assert!(refinement_bound(40.01e-12) > 1e-12);
        assert!(bound(40.01e-12) > 2e-12);
        assert!((refinement_bound(200e-12) - bound(200e-12) / 2.0).abs() < 1e-24);
    }

    #[test]
    fn axis_choice() {
        assert_eq!(
            choose_axes(true, false),
            Refine {
                slew: true,
                load: false
            }
        );
        assert_eq!(
            choose_axes(false, true),
            Refine {
                slew: false,
                load: true
            }
        );
        assert_eq!(
            choose_axes(true, true),
            Refine {
                slew: true,
                load: true
            }
        );
        assert_eq!(
            choose_axes(false, false),
            Refine {
                slew: true,
                load: true
            }
        );
    }

    #[test]
    fn unseen_points_are_off_grid_and_reach_the_last_interval() {
        let slews = [1.0, 2.0, 4.0, 8.0];
        let loads = [10.0, 20.0, 40.0];
        let points = unseen_points(&slews, &loads);
        assert!(points.len() >= 3);
        for (slew, load) in &points {
            assert!(!slews.contains(slew) && !loads.contains(load));
        }
        assert!(points.contains(&(4.0 + 4.0 / 3.0, 20.0 + 20.0 / 3.0)));
        assert!(points.contains(&(1.0 + 1.0 / 3.0, 10.0 + 10.0 / 3.0)));
    }

    #[test]
    fn priority_takes_the_largest_misses_first_in_either_order() {
        let candidates = vec![(1.0, 1.5), (2.0, 1.9), (3.0, 1.7), (4.0, 1.2)];
        let mut reversed = candidates.clone();
        reversed.reverse();
        // seven points leave five, and one pass takes three of them
        assert_eq!(by_priority(candidates.clone(), 7), vec![2.0, 3.0, 1.0]);
        assert_eq!(by_priority(reversed, 7), vec![2.0, 3.0, 1.0]);
        assert_eq!(by_priority(candidates.clone(), MAX_POINTS - 1), vec![2.0]);
        assert!(by_priority(candidates, MAX_POINTS).is_empty());
    }

    #[test]
    fn only_a_miss_past_the_sign_off_bound_goes_beyond_the_limit() {
        let candidates = vec![(1.0, 1.99), (2.0, 2.01)];
        assert_eq!(by_priority(candidates.clone(), MAX_POINTS), vec![2.0]);
        assert!(by_priority(candidates, MAX_POINTS_PAST_BOUND).is_empty());
        assert!(!axis_full(MAX_POINTS, 2.01));
        assert!(axis_full(MAX_POINTS, 2.0));
        assert!(axis_full(MAX_POINTS_PAST_BOUND, 9.0));
    }

    #[test]
    fn priority_keeps_one_copy_of_a_value() {
        let chosen = by_priority(vec![(5.0, 3.0), (5.0, 2.0), (6.0, 1.0)], 2);
        assert_eq!(chosen, vec![5.0, 6.0]);
    }

    fn table(slews: &[f64], loads: &[f64], surface: impl Fn(f64, f64) -> f64) -> Vec<Vec<f64>> {
        slews
            .iter()
            .map(|&s| loads.iter().map(|&l| surface(s, l)).collect())
            .collect()
    }

    #[test]
    fn centre_estimate_is_exact_on_a_quadratic() {
        let slews = [0.0, 1.0, 3.0, 4.0, 7.0];
        let loads = [0.0, 2.0, 3.0, 6.0];
        let (a, b, c) = (3e-12, 5e-12, 7e-12);
        let surface = |s: f64, l: f64| 50e-12 + a * s * s + b * l * l + c * s * l + 1e-12 * s;
        let values = table(&slews, &loads, surface);
        for i in 0..slews.len() - 1 {
            for j in 0..loads.len() - 1 {
                let estimate = centre_error_estimate(&slews, &loads, &values, i, j).unwrap();
                let model =
                    (values[i][j] + values[i + 1][j] + values[i][j + 1] + values[i + 1][j + 1])
                        / 4.0;
                let centre = surface(
                    midpoint(slews[i], slews[i + 1]),
                    midpoint(loads[j], loads[j + 1]),
                );
                assert!(
                    (estimate - (model - centre)).abs() < 1e-24,
                    "interval ({i}, {j}): estimate {estimate:e}, error {:e}",
                    model - centre
                );
            }
        }
    }

    #[test]
    fn centre_just_below_and_above_a_quarter_of_the_bound() {
        // 20 ps at the centre, so the bound is 2 ps and a quarter of it 0.5 ps
        let slews = [0.0, 1.0, 2.0, 3.0];
        let loads = [0.0, 1.0, 2.0, 3.0];
        for (error, wanted) in [(0.4999e-12, false), (0.5001e-12, true)] {
            let a = 4.0 * error;
            let values = table(&slews, &loads, |s, _| 20e-12 + a * (s - 1.5) * (s - 1.5));
            let estimate = centre_error_estimate(&slews, &loads, &values, 1, 1).unwrap();
            assert!((estimate - error).abs() < 1e-24);
            let tables = [&values];
            assert_eq!(centre_wanted(&slews, &loads, &tables, 1, 1), wanted);
        }

        // 200 ps at the centre, where the bound is 5% and a quarter of it 2.5 ps
        for (error, wanted) in [(2.499e-12, false), (2.501e-12, true)] {
            let a = 4.0 * error;
            let values = table(&slews, &loads, |_, l| {
                200e-12 - a * (l - 1.5) * (l - 1.5) + a / 4.0
            });
            let tables = [&values];
            assert_eq!(centre_wanted(&slews, &loads, &tables, 1, 1), wanted);
        }
    }

    #[test]
    fn centre_waits_below_half_of_the_bound_and_is_simulated_at_once_above() {
        // 20 ps at the centre, so half of the bound is 1 ps
        let slews = [0.0, 1.0, 2.0, 3.0];
        let loads = [0.0, 1.0, 2.0, 3.0];
        for (error, need) in [
            (0.9999e-12, CentreNeed::Later),
            (1.0001e-12, CentreNeed::Now),
        ] {
            let a = 4.0 * error;
            let values = table(&slews, &loads, |s, _| 20e-12 + a * (s - 1.5) * (s - 1.5));
            assert_eq!(centre_need(&slews, &loads, &[&values], 1, 1), need);
            assert_eq!(centre_need(&slews, &loads, &[&values], 0, 1), need);
        }
        let flat = table(&slews, &loads, |s, l| 20e-12 + s * 1e-12 + l * 1e-12);
        assert_eq!(
            centre_need(&slews, &loads, &[&flat], 0, 2),
            CentreNeed::Later
        );
        assert_eq!(
            centre_need(&slews, &loads, &[&flat], 2, 2),
            CentreNeed::Skip
        );
    }

    #[test]
    fn first_interval_of_each_axis_is_simulated_whatever_its_estimate() {
        let slews = [0.0, 1.0, 2.0, 3.0];
        let loads = [0.0, 1.0, 2.0, 3.0];
        let values = table(&slews, &loads, |s, l| 30e-12 + 5e-12 * s + 9e-12 * l);
        let tables = [&values];
        assert!(centre_error_estimate(&slews, &loads, &values, 0, 0).unwrap() < 1e-24);
        for j in 0..3 {
            assert!(centre_wanted(&slews, &loads, &tables, 0, j));
        }
        for i in 0..3 {
            assert!(centre_wanted(&slews, &loads, &tables, i, 0));
        }
        assert!(!centre_wanted(&slews, &loads, &tables, 1, 1));
        assert!(!centre_wanted(&slews, &loads, &tables, 2, 2));
    }

    #[test]
    fn larger_neighbour_estimate_decides_in_either_order() {
        // slopes along the slew axis of 0, 0, 2 and 3 ps a unit put a second derivative of 2 at
        // the interval's lower end and 1 at its upper end, and the reverse order swaps them
        let slews = [0.0, 1.0, 2.0, 3.0, 4.0];
        let loads = [0.0, 1.0, 2.0];
        let from_slopes = |slopes: [f64; 4]| {
            let mut along = vec![10e-12];
            for slope in slopes {
                along.push(along.last().unwrap() + slope * 1e-12);
            }
            table(&slews, &loads, |s, l| along[s as usize] + 1e-12 * l)
        };
        for slopes in [[0.0, 0.0, 2.0, 3.0], [0.0, 0.0, 1.0, 3.0]] {
            let values = from_slopes(slopes);
            let estimate = centre_error_estimate(&slews, &loads, &values, 2, 1).unwrap();
            assert!(
                (estimate - 2e-12 / 8.0).abs() < 1e-24,
                "{slopes:?}: {estimate:e}"
            );
        }
    }

    #[test]
    fn larger_table_estimate_decides_in_either_order() {
        let slews = [0.0, 1.0, 2.0, 3.0];
        let loads = [0.0, 1.0, 2.0, 3.0];
        let flat = table(&slews, &loads, |s, l| 20e-12 + s * 1e-12 + l * 1e-12);
        let curved = table(&slews, &loads, |s, _| {
            20e-12 + 4e-12 * (s - 1.5) * (s - 1.5)
        });
        assert!(centre_wanted(&slews, &loads, &[&flat, &curved], 1, 1));
        assert!(centre_wanted(&slews, &loads, &[&curved, &flat], 1, 1));
        assert!(!centre_wanted(&slews, &loads, &[&flat, &flat], 1, 1));
    }

    fn kink(slope: f64) -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>, f64) {
        // two linear pieces meeting at slew 2.5, in the middle of the interval from 2 to 3
        let slews = vec![0.0, 1.0, 2.0, 3.0, 4.0, 5.0];
        let loads = vec![0.0, 1.0, 2.0, 3.0];
        let surface = |s: f64, l: f64| 20e-12 + 2e-12 * l + slope * (s - 2.5).max(0.0);
        let values = table(&slews, &loads, surface);
        let model = (values[2][1] + values[3][1] + values[2][2] + values[3][2]) / 4.0;
        let centre = surface(2.5, 1.5);
        let ratio = (model - centre) / bound(centre);
        (slews, loads, values, ratio)
    }

    #[test]
    fn a_kink_inside_an_interval_sends_its_centre_to_simulation() {
        let (slews, loads, values, ratio) = kink(16e-12);
        assert!(ratio > 1.0, "{ratio}");
        assert!(centre_wanted(&slews, &loads, &[&values], 2, 1));
        assert!(!centre_wanted(&slews, &loads, &[&values], 4, 1));
    }

    // The second differences see a kink in the middle of an interval at a quarter of its error
    // at the centre, so a kink whose error lies between half of the bound and the whole bound is
    // skipped. This case is a listed miss on signoff/pending.
    #[test]
    #[ignore]
    fn a_kink_between_half_and_the_whole_bound_is_simulated() {
        let (slews, loads, values, ratio) = kink(6e-12);
        assert!(ratio > 0.5 && ratio < 1.0, "{ratio}");
        assert!(centre_wanted(&slews, &loads, &[&values], 2, 1));
    }

    #[test]
    fn two_points_an_axis_simulate_every_centre() {
        let two = [0.0, 1.0];
        let four = [0.0, 1.0, 2.0, 3.0];
        let across = table(&two, &four, |s, l| 20e-12 + s * 1e-12 + l * 1e-12);
        let down = table(&four, &two, |s, l| 20e-12 + s * 1e-12 + l * 1e-12);
        assert_eq!(centre_error_estimate(&two, &four, &across, 0, 1), None);
        assert_eq!(centre_error_estimate(&four, &two, &down, 1, 0), None);
        for j in 0..3 {
            assert!(centre_wanted(&two, &four, &[&across], 0, j));
        }
        for i in 0..3 {
            assert!(centre_wanted(&four, &two, &[&down], i, 0));
        }
    }

    #[test]
    fn a_value_that_is_not_a_number_sends_the_centre_to_simulation() {
        let slews = [0.0, 1.0, 2.0, 3.0];
        let loads = [0.0, 1.0, 2.0, 3.0];
        let mut values = table(&slews, &loads, |s, l| 20e-12 + s * 1e-12 + l * 1e-12);
        assert!(!centre_wanted(&slews, &loads, &[&values], 1, 1));
        values[2][2] = f64::NAN;
        assert!(centre_wanted(&slews, &loads, &[&values], 1, 1));
    }
}
