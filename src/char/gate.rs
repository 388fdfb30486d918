use super::grid;

pub const STEP_LIMIT: f64 = 0.2e-12;
pub const UNSEEN_MINIMUM: usize = 3;

#[derive(Clone, Debug)]
pub struct Check {
    pub slew: f64,
    pub load: f64,
    pub model: f64,
    pub measured: f64,
}

impl Check {
    pub fn error(&self) -> f64 {
        (self.model - self.measured).abs()
    }

    // error as a share of the sign-off bound
    pub fn share(&self) -> f64 {
        self.error() / grid::bound(self.measured)
    }
}

pub const HALF_OF_BOUND: f64 = 0.5;

#[derive(Clone, Debug)]
pub struct Verdict {
    pub worst_error: f64,
    pub worst_ratio: f64,
    pub worst_at: (f64, f64),
    pub worst_measured: f64,
    pub points: usize,
    pub passed: bool,
}

fn strictly_inside(axis: &[f64], value: f64) -> bool {
    value > axis[0] && value < axis[axis.len() - 1] && !axis.contains(&value)
}

fn in_last_interval(axis: &[f64], value: f64) -> bool {
    value > axis[axis.len() - 2] && value < axis[axis.len() - 1]
}

fn worst(checks: &[Check], bound: fn(f64) -> f64) -> Result<Verdict, String> {
    let mut verdict: Option<Verdict> = None;
    for check in checks {
        if !check.model.is_finite() || !check.measured.is_finite() {
            return Err(format!(
                "point at slew {:e} s and load {:e} F has no finite value",
                check.slew, check.load
            ));
        }
        let error = check.error();
        let ratio = error / bound(check.measured);
        if verdict
            .as_ref()
            .is_none_or(|known| ratio > known.worst_ratio)
        {
            verdict = Some(Verdict {
                worst_error: error,
                worst_ratio: ratio,
                worst_at: (check.slew, check.load),
                worst_measured: check.measured,
                points: checks.len(),
                passed: false,
            });
        }
    }
    let mut verdict = verdict.ok_or("no points to judge")?;
    verdict.passed = verdict.worst_ratio <= 1.0;
    Ok(verdict)
}

// Unseen-point gate: at least three points a table, each off the grid in both axes and one in
// the last interval of both, each within 5% or 2 ps of ngspice, whichever is larger.
pub fn unseen(slews: &[f64], loads: &[f64], checks: &[Check]) -> Result<Verdict, String> {
    if slews.len() < 2 || loads.len() < 2 {
        return Err("the table needs two points on each axis".to_string());
    }
    if checks.len() < UNSEEN_MINIMUM {
        return Err(format!(
            "{} unseen points, at least {UNSEEN_MINIMUM} are needed",
            checks.len()
        ));
    }
    for check in checks {
        if !strictly_inside(slews, check.slew) || !strictly_inside(loads, check.load) {
            return Err(format!(
                "point at slew {:e} s and load {:e} F is not off the grid in both axes",
                check.slew, check.load
            ));
        }
    }
    if !checks
        .iter()
        .any(|check| in_last_interval(slews, check.slew) && in_last_interval(loads, check.load))
    {
        return Err("no unseen point lies in the last interval of both axes".to_string());
    }
    worst(checks, grid::bound)
}

pub fn centres(checks: &[Check]) -> Result<Verdict, String> {
    worst(checks, grid::bound)
}

#[derive(Clone, Debug, PartialEq)]
pub struct SkippedWorst {
    pub centre: usize,
    pub table: usize,
    pub error: f64,
    pub ratio: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SkippedSummary {
    pub centres: usize,
    pub above_half: usize,
    pub above_whole: usize,
    pub worst: Option<SkippedWorst>,
}

// Each centre holds one check a table. A centre counts above half of the sign-off bound, or
// above the whole bound, where any of its tables does.
pub fn skipped_centres(centres: &[Vec<Check>]) -> Result<SkippedSummary, String> {
    let mut summary = SkippedSummary {
        centres: centres.len(),
        above_half: 0,
        above_whole: 0,
        worst: None,
    };
    for (centre, checks) in centres.iter().enumerate() {
        if checks.is_empty() {
            return Err(format!("skipped centre {centre} has no table values"));
        }
        let mut centre_ratio: f64 = 0.0;
        for (table, check) in checks.iter().enumerate() {
            if !check.model.is_finite() || !check.measured.is_finite() {
                return Err(format!(
                    "skipped centre at slew {:e} s and load {:e} F has no finite value",
                    check.slew, check.load
                ));
            }
            let (error, ratio) = (check.error(), check.share());
            centre_ratio = centre_ratio.max(ratio);
            if summary
                .worst
                .as_ref()
                .is_none_or(|known| ratio > known.ratio)
            {
                summary.worst = Some(SkippedWorst {
                    centre,
                    table,
                    error,
                    ratio,
                });
            }
        }
        if centre_ratio > HALF_OF_BOUND {
            summary.above_half += 1;
        }
        if centre_ratio > 1.0 {
            summary.above_whole += 1;
        }
    }
    Ok(summary)
}

#[derive(Clone, Debug)]
pub struct StepCheck {
    pub at: (usize, usize),
    pub normal: f64,
    pub halved: f64,
}

#[derive(Clone, Debug)]
pub struct StepVerdict {
    pub worst_change: f64,
    pub passed: bool,
}

pub fn step(checks: &[StepCheck]) -> Result<StepVerdict, String> {
    if checks.is_empty() {
        return Err("no step checks".to_string());
    }
    let mut worst_change: f64 = 0.0;
    for check in checks {
        if !check.normal.is_finite() || !check.halved.is_finite() {
            return Err(format!("step check at {:?} has no finite value", check.at));
        }
        worst_change = worst_change.max((check.normal - check.halved).abs());
    }
    Ok(StepVerdict {
        worst_change,
        passed: worst_change < STEP_LIMIT,
    })
}

pub fn extremes(values: &[Vec<f64>]) -> Result<((usize, usize), (usize, usize)), String> {
    let mut smallest: Option<((usize, usize), f64)> = None;
    let mut largest: Option<((usize, usize), f64)> = None;
    for (i, row) in values.iter().enumerate() {
        for (j, &value) in row.iter().enumerate() {
            if !value.is_finite() {
                return Err(format!("entry ({i}, {j}) is not a number"));
            }
            if smallest.is_none_or(|(_, known)| value < known) {
                smallest = Some(((i, j), value));
            }
            if largest.is_none_or(|(_, known)| value > known) {
                largest = Some(((i, j), value));
            }
        }
    }
    match (smallest, largest) {
        (Some((low, _)), Some((high, _))) => Ok((low, high)),
        _ => Err("empty table".to_string()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 3] = [10e-12, 100e-12, 1000e-12];
    const LOADS: [f64; 3] = [1e-15, 10e-15, 100e-15];

    fn check(slew: f64, load: f64, model: f64, measured: f64) -> Check {
        Check {
            slew,
            load,
            model,
            measured,
        }
    }

    fn three(last_model: f64, last_measured: f64) -> Vec<Check> {
        vec![
            check(40e-12, 4e-15, 50e-12, 50e-12),
            check(50e-12, 40e-15, 80e-12, 80e-12),
            check(400e-12, 40e-15, last_model, last_measured),
        ]
    }

    #[test]
    fn passes_just_inside_five_percent() {
        let verdict = unseen(&SLEWS, &LOADS, &three(104.99e-12, 100e-12)).unwrap();
        assert!(verdict.passed);
    }

    #[test]
    fn fails_just_past_five_percent() {
        let verdict = unseen(&SLEWS, &LOADS, &three(105.01e-12, 100e-12)).unwrap();
        assert!(!verdict.passed);
        assert_eq!(verdict.worst_at, (400e-12, 40e-15));
    }

    #[test]
    fn two_picoseconds_rule_below_forty() {
        assert!(
            unseen(&SLEWS, &LOADS, &three(21.99e-12, 20e-12))
                .unwrap()
                .passed
        );
        assert!(
            !unseen(&SLEWS, &LOADS, &three(22.01e-12, 20e-12))
                .unwrap()
                .passed
        );
        assert!(
            !unseen(&SLEWS, &LOADS, &three(17.99e-12, 20e-12))
                .unwrap()
                .passed
        );
    }

    #[test]
    fn worst_is_found_in_either_order() {
        let small = check(40e-12, 4e-15, 101e-12, 100e-12);
        let large = check(400e-12, 40e-15, 103e-12, 100e-12);
        let middle = check(50e-12, 40e-15, 80e-12, 80e-12);
        let forward = unseen(
            &SLEWS,
            &LOADS,
            &[small.clone(), middle.clone(), large.clone()],
        )
        .unwrap();
        let backward = unseen(&SLEWS, &LOADS, &[large, middle, small]).unwrap();
        assert_eq!(forward.worst_at, (400e-12, 40e-15));
        assert_eq!(backward.worst_at, (400e-12, 40e-15));
        assert!((forward.worst_error - 3e-12).abs() < 1e-18);
    }

    #[test]
    fn refuses_too_few_points_grid_points_and_no_last_interval() {
        let mut checks = three(100e-12, 100e-12);
        checks.pop();
        assert!(unseen(&SLEWS, &LOADS, &checks).is_err());

        let on_grid = vec![
            check(100e-12, 4e-15, 1.0, 1.0),
            check(50e-12, 40e-15, 1.0, 1.0),
            check(400e-12, 40e-15, 1.0, 1.0),
        ];
        assert!(unseen(&SLEWS, &LOADS, &on_grid).is_err());

        let early = vec![
            check(40e-12, 4e-15, 1.0, 1.0),
            check(50e-12, 5e-15, 1.0, 1.0),
            check(400e-12, 4e-15, 1.0, 1.0),
        ];
        assert!(unseen(&SLEWS, &LOADS, &early).is_err());
    }

    #[test]
    fn refuses_garbled_values() {
        assert!(unseen(&SLEWS, &LOADS, &three(f64::NAN, 100e-12)).is_err());
        assert!(unseen(&SLEWS, &LOADS, &three(100e-12, f64::INFINITY)).is_err());
        assert!(centres(&[]).is_err());
    }

    #[test]
    fn step_limit() {
        let inside = StepCheck {
            at: (0, 0),
            normal: 11.41e-12,
            halved: 11.2101e-12,
        };
        let outside = StepCheck {
            at: (6, 6),
            normal: 1.2e-9,
            halved: 1.2e-9 + 0.2001e-12,
        };
        assert!(step(&[inside.clone()]).unwrap().passed);
        assert!(!step(&[outside.clone()]).unwrap().passed);
        let both = step(&[outside.clone(), inside.clone()]).unwrap();
        let reversed = step(&[inside, outside]).unwrap();
        assert!((both.worst_change - reversed.worst_change).abs() < 1e-24);
        assert!(both.worst_change > 0.2e-12);
        assert!(step(&[]).is_err());
        assert!(step(&[StepCheck {
            at: (0, 0),
            normal: f64::NAN,
            halved: 1.0
        }])
        .is_err());
    }

    #[test]
    fn extremes_in_both_orders() {
        assert_eq!(
            extremes(&[vec![1.0, 5.0], vec![3.0, 2.0]]).unwrap(),
            ((0, 0), (0, 1))
        );
        assert_eq!(
            extremes(&[vec![5.0, 1.0], vec![2.0, 3.0]]).unwrap(),
            ((0, 1), (0, 0))
        );
        assert!(extremes(&[]).is_err());
        assert!(extremes(&[vec![1.0, f64::NAN]]).is_err());
    }

    fn at_centre(pairs: &[(f64, f64)]) -> Vec<Check> {
        pairs
            .iter()
            .map(|&(model, measured)| check(50e-12, 5e-15, model, measured))
            .collect()
    }

    #[test]
    fn skipped_centres_counted_just_past_half_and_the_whole_bound() {
        // 20 ps measured, so the bound is 2 ps
        let summary = skipped_centres(&[
            at_centre(&[(20.999e-12, 20e-12), (20e-12, 20e-12)]),
            at_centre(&[(20e-12, 20e-12), (21.001e-12, 20e-12)]),
            at_centre(&[(21.999e-12, 20e-12), (20e-12, 20e-12)]),
            at_centre(&[(20e-12, 20e-12), (22.001e-12, 20e-12)]),
        ])
        .unwrap();
        assert_eq!(summary.centres, 4);
        assert_eq!(summary.above_half, 3);
        assert_eq!(summary.above_whole, 1);
        let worst = summary.worst.unwrap();
        assert_eq!((worst.centre, worst.table), (3, 1));
        assert!((worst.error - 2.001e-12).abs() < 1e-18);
    }

    #[test]
    fn worst_skipped_centre_in_either_order() {
        // 1.5 ps on 20 ps is 75% of the bound and 6 ps on 200 ps is 60%, so the smaller error
        // is the worse share
        let small = at_centre(&[(21.5e-12, 20e-12), (20e-12, 20e-12)]);
        let large = at_centre(&[(200e-12, 200e-12), (206e-12, 200e-12)]);
        let forward = skipped_centres(&[small.clone(), large.clone()]).unwrap();
        let backward = skipped_centres(&[large, small]).unwrap();
        let (forward, backward) = (forward.worst.unwrap(), backward.worst.unwrap());
        assert_eq!((forward.centre, forward.table), (0, 0));
        assert_eq!((backward.centre, backward.table), (1, 0));
        assert!((forward.ratio - 0.75).abs() < 1e-9 && (backward.ratio - 0.75).abs() < 1e-9);
    }

    #[test]
    fn skipped_centres_refuse_garbled_values() {
        assert!(skipped_centres(&[at_centre(&[(f64::NAN, 20e-12)])]).is_err());
        assert!(skipped_centres(&[at_centre(&[(20e-12, f64::INFINITY)])]).is_err());
        assert!(skipped_centres(&[vec![]]).is_err());
        let none = skipped_centres(&[]).unwrap();
        assert_eq!((none.centres, none.above_half, none.worst), (0, 0, None));
    }
}
