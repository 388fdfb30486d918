use super::grid::PointKey;
use crate::char::measure::Edge;

// A parameter is left out where its share of every screened entry's variance is below this,
// as long as the shares left out add up to at most SCREEN_SUM of any entry's variance.
pub const SCREEN_SHARE: f64 = 0.002;
pub const SCREEN_SUM: f64 = 0.01;

// the parameters kept and left out, and each one's largest share of an entry's variance
#[derive(Clone, Debug, PartialEq)]
pub struct Screening {
    pub kept: Vec<usize>,
    pub left_out: Vec<usize>,
    pub largest: Vec<f64>,
}

// variances[p][e] is parameter p's variance of entry e
pub fn screen(variances: &[Vec<f64>]) -> Result<Screening, String> {
    let Some(entries) = variances.first().map(Vec::len) else {
        return Err("screening has no parameter".to_string());
    };
    if entries == 0 || variances.iter().any(|row| row.len() != entries) {
        return Err("screening needs every parameter's variance of every entry".to_string());
    }
    if variances
        .iter()
        .flatten()
        .any(|value| !value.is_finite() || *value < 0.0)
    {
        return Err("a screened variance is not a number".to_string());
    }
    let totals: Vec<f64> = (0..entries)
        .map(|e| variances.iter().map(|row| row[e]).sum())
        .collect();
    if let Some(e) = totals.iter().position(|total| *total <= 0.0) {
        return Err(format!("screened entry {e} has no variance"));
    }
    let shares: Vec<Vec<f64>> = variances
        .iter()
        .map(|row| row.iter().zip(&totals).map(|(v, t)| v / t).collect())
        .collect();
    let largest: Vec<f64> = shares
        .iter()
        .map(|row| row.iter().copied().fold(0.0, f64::max))
        .collect();

    let mut order: Vec<usize> = (0..variances.len()).collect();
    order.sort_by(|a, b| largest[*a].total_cmp(&largest[*b]).then(a.cmp(b)));
    let mut left_out = Vec::new();
    let mut sums = vec![0.0; entries];
    for p in order {
        if largest[p] >= SCREEN_SHARE {
            break;
        }
        if (0..entries).all(|e| sums[e] + shares[p][e] <= SCREEN_SUM) {
            for (sum, share) in sums.iter_mut().zip(&shares[p]) {
                *sum += share;
            }
            left_out.push(p);
        }
    }
    left_out.sort();
    let kept = (0..variances.len())
        .filter(|p| !left_out.contains(p))
        .collect();
    Ok(Screening {
        kept,
        left_out,
        largest,
    })
}

// the five screening points of a grid: its four corners and its middle point, both edges
pub fn screening_keys(group: usize, slews: &[f64], loads: &[f64]) -> Vec<PointKey> {
    let (last_slew, last_load) = (slews.len() - 1, loads.len() - 1);
    let mut points = vec![
        (0, 0),
        (0, last_load),
        (last_slew, 0),
        (last_slew, last_load),
        (last_slew / 2, last_load / 2),
    ];
    points.dedup();
    let mut keys = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        for &(i, j) in &points {
            keys.push(PointKey::new(group, edge, slews[i], loads[j]));
        }
    }
    keys
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1.0)
    }

    fn shares(rows: &[&[f64]]) -> Vec<Vec<f64>> {
        rows.iter().map(|row| row.to_vec()).collect()
    }

    #[test]
    fn screening_share_just_below_and_above_the_limit() {
        // entry totals are 1: the small parameter takes 0.199% or 0.201%
        let below = shares(&[&[0.00199, 0.00199], &[0.99801, 0.99801]]);
        assert_eq!(screen(&below).unwrap().left_out, [0]);
        let above = shares(&[&[0.00201, 0.0], &[0.99799, 1.0]]);
        assert_eq!(screen(&above).unwrap().left_out, Vec::<usize>::new());
    }

    #[test]
    fn screening_sum_just_inside_and_outside() {
        // five parameters of 0.199% add up to 0.995%, six to 1.194%
        let mut inside: Vec<Vec<f64>> = vec![vec![0.00199]; 5];
        inside.push(vec![1.0 - 5.0 * 0.00199]);
        let found = screen(&inside).unwrap();
        assert_eq!(found.left_out, [0, 1, 2, 3, 4]);
        assert_eq!(found.kept, [5]);

        let mut outside: Vec<Vec<f64>> = vec![vec![0.00199]; 6];
        outside.push(vec![1.0 - 6.0 * 0.00199]);
        let found = screen(&outside).unwrap();
        assert_eq!(found.left_out.len(), 5);
        assert_eq!(found.kept, [5, 6]);
    }

    #[test]
    fn screening_leaves_out_the_smallest_first_in_both_orders() {
        // 0.6%, 0.15% and 0.19% of one entry: the two smallest fit in 1%
        let one = shares(&[&[0.0019], &[0.0015], &[0.9966]]);
        assert_eq!(screen(&one).unwrap().left_out, [0, 1]);
        let two = shares(&[&[0.0015], &[0.0019], &[0.9966]]);
        assert_eq!(screen(&two).unwrap().left_out, [0, 1]);
        // 0.19% of one entry and 0.15% of another: the largest share decides
        let spread_out = shares(&[&[0.0019, 0.0], &[0.0, 0.0015], &[0.9981, 0.9985]]);
        let found = screen(&spread_out).unwrap();
        assert!(close(found.largest[0], 0.0019));
        assert!(close(found.largest[1], 0.0015));
    }

    #[test]
    fn screening_refuses_garbled_variances() {
        assert!(screen(&[]).is_err());
        assert!(screen(&shares(&[&[1.0, 2.0], &[1.0]])).is_err());
        assert!(screen(&shares(&[&[f64::NAN], &[1.0]])).is_err());
        assert!(screen(&shares(&[&[0.0, 1.0], &[0.0, 1.0]]))
            .unwrap_err()
            .contains("no variance"));
    }
}
