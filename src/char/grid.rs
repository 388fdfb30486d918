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
}
