#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Spread {
    pub mean: f64,
    pub sigma: f64,
    pub early: f64,
    pub late: f64,
    pub sigma_error: f64,
    pub early_error: f64,
    pub late_error: f64,
}

// Sigma is the sample standard deviation. Late and early are the upper and lower
// semi-deviations about the mean, each scaled by two so that both equal sigma for a Gaussian.
// Their standard errors come from the spread of the squared terms by the delta method.
pub fn spread(samples: &[f64]) -> Result<Spread, String> {
    let count = samples.len();
    if count < 2 {
        return Err(format!("{count} samples, and sigma needs two or more"));
    }
    if let Some(bad) = samples.iter().find(|value| !value.is_finite()) {
        return Err(format!("sample {bad} is not a number"));
    }
    let n = count as f64;
    let mean = samples.iter().sum::<f64>() / n;
    let terms = |keep: &dyn Fn(f64) -> bool, scale: f64| -> Vec<f64> {
        samples
            .iter()
            .map(|value| value - mean)
            .map(|offset| {
                if keep(offset) {
                    scale * offset * offset
                } else {
                    0.0
                }
            })
            .collect()
    };
    let all = terms(&|_| true, 1.0);
    let upper = terms(&|offset| offset > 0.0, 2.0);
    let lower = terms(&|offset| offset < 0.0, 2.0);

    let deviation = |terms: &[f64]| (terms.iter().sum::<f64>() / (n - 1.0)).sqrt();
    let error = |terms: &[f64], deviation: f64| {
        if deviation == 0.0 {
            return 0.0;
        }
        let average = terms.iter().sum::<f64>() / n;
        let variance = terms
            .iter()
            .map(|term| (term - average).powi(2))
            .sum::<f64>()
            / (n - 1.0);
        (variance / n).sqrt() / (2.0 * deviation)
    };
    let sigma = deviation(&all);
    let early = deviation(&lower);
    let late = deviation(&upper);
    Ok(Spread {
        mean,
        sigma,
        early,
        late,
        sigma_error: sigma / (2.0 * (n - 1.0)).sqrt(),
        early_error: error(&lower, early),
        late_error: error(&upper, late),
    })
}

pub fn correlation(first: &[f64], second: &[f64]) -> Result<f64, String> {
    if first.len() != second.len() || first.len() < 3 {
        return Err(format!(
            "correlation needs two equal sets of three or more samples, not {} and {}",
            first.len(),
            second.len()
        ));
    }
    let n = first.len() as f64;
    let mean_first = first.iter().sum::<f64>() / n;
    let mean_second = second.iter().sum::<f64>() / n;
    let mut covariance = 0.0;
    let mut variance_first = 0.0;
    let mut variance_second = 0.0;
    for (x, y) in first.iter().zip(second) {
        covariance += (x - mean_first) * (y - mean_second);
        variance_first += (x - mean_first).powi(2);
        variance_second += (y - mean_second).powi(2);
    }
    if variance_first == 0.0 || variance_second == 0.0 {
        return Err("correlation of a set without spread".to_string());
    }
    Ok(covariance / (variance_first * variance_second).sqrt())
}

// position of the side state with the largest nominal value, the first of equal ones
pub fn slowest(nominal: &[f64]) -> Result<usize, String> {
    if nominal.is_empty() {
        return Err("no side state to pick from".to_string());
    }
    if let Some(bad) = nominal.iter().find(|value| !value.is_finite()) {
        return Err(format!("nominal value {bad} is not a number"));
    }
    let mut best = 0;
    for (position, value) in nominal.iter().enumerate() {
        if *value > nominal[best] {
            best = position;
        }
    }
    Ok(best)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1.0)
    }

    #[test]
    fn hand_calculated_set() {
        // mean 4, offsets -2 to 2
        let samples = [2.0, 3.0, 4.0, 5.0, 6.0];
        let spread = spread(&samples).unwrap();
        assert!(close(spread.mean, 4.0));
        // squares 4 1 0 1 4, sum 10, over n-1 = 2.5
        assert!(close(spread.sigma, 2.5f64.sqrt()));
        // upper: 2 (1 + 4) / 4 = 2.5, lower the same
        assert!(close(spread.late, 2.5f64.sqrt()));
        assert!(close(spread.early, 2.5f64.sqrt()));
        assert!(close(spread.sigma_error, 2.5f64.sqrt() / 8f64.sqrt()));
    }

    #[test]
    fn skewed_set_in_both_orders() {
        // mean 0: offsets 2, 2, -1, -1, -1, -1
        let late_heavy = [2.0, 2.0, -1.0, -1.0, -1.0, -1.0];
        let spread = spread(&late_heavy).unwrap();
        assert!(close(spread.mean, 0.0));
        // upper 2 (4 + 4) / 5 = 3.2, lower 2 (4 x 1) / 5 = 1.6
        assert!(close(spread.late, 3.2f64.sqrt()));
        assert!(close(spread.early, 1.6f64.sqrt()));
        assert!(spread.late > spread.early);

        let early_heavy: Vec<f64> = late_heavy.iter().map(|value| -value).collect();
        let mirrored = super::spread(&early_heavy).unwrap();
        assert!(close(mirrored.early, 3.2f64.sqrt()));
        assert!(close(mirrored.late, 1.6f64.sqrt()));
        assert!(close(mirrored.sigma, spread.sigma));
    }

    #[test]
    fn symmetric_set_gives_equal_sides() {
        let samples = [11.5, 8.5, 11.0, 9.0, 12.25, 7.75, 10.0];
        let spread = spread(&samples).unwrap();
        assert!(close(spread.early, spread.late));
        assert!(close(spread.early_error, spread.late_error));
    }

    #[test]
    fn sides_add_up_to_sigma() {
        let samples = [1.0, 4.0, 2.5, 7.0, 3.0, 3.5, 9.0];
        let spread = spread(&samples).unwrap();
        assert!(close(
            spread.early.powi(2) + spread.late.powi(2),
            2.0 * spread.sigma.powi(2)
        ));
    }

    #[test]
    fn bad_sets_fail() {
        assert!(spread(&[]).is_err());
        assert!(spread(&[1.0]).is_err());
        assert!(spread(&[1.0, f64::NAN, 2.0]).is_err());
        assert!(correlation(&[1.0, 2.0], &[1.0, 2.0]).is_err());
        assert!(correlation(&[1.0, 2.0, 3.0], &[1.0, 1.0, 1.0]).is_err());
        assert!(correlation(&[1.0, 2.0, 3.0], &[1.0, 2.0]).is_err());
    }

    #[test]
    fn correlation_by_hand() {
        assert!(close(
            correlation(&[1.0, 2.0, 3.0], &[2.0, 4.0, 6.0]).unwrap(),
            1.0
        ));
        assert!(close(
            correlation(&[1.0, 2.0, 3.0], &[3.0, 2.0, 1.0]).unwrap(),
            -1.0
        ));
        // x offsets -1 0 1, y offsets -1 2 -1: covariance 0
        assert!(close(
            correlation(&[1.0, 2.0, 3.0], &[1.0, 4.0, 1.0]).unwrap(),
            0.0
        ));
    }

    #[test]
    fn slowest_state_in_both_orders() {
        assert_eq!(slowest(&[3.0e-11, 4.0e-11]).unwrap(), 1);
        assert_eq!(slowest(&[4.0e-11, 3.0e-11]).unwrap(), 0);
        assert_eq!(slowest(&[2.0, 5.0, 5.0]).unwrap(), 1);
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[1.0, f64::NAN]).is_err());
    }
}
