// lower grid point and fraction
fn locate(index: &[f64], x: f64) -> (usize, f64) {
    if index.len() < 2 {
        return (0, 0.0);
    }
    // extrapolate from the end intervals, as OpenSTA does
    let lower = index[1..index.len() - 1]
        .iter()
        .take_while(|point| x >= **point)
        .count();
    let span = index[lower + 1] - index[lower];
    let fraction = if span == 0.0 {
        0.0
    } else {
        (x - index[lower]) / span
    };
    (lower, fraction)
}

pub fn lookup(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x1: f64, x2: f64) -> f64 {
    let (row, fraction_1) = locate(index_1, x1);
    let (column, fraction_2) = locate(index_2, x2);
    let next_row = if index_1.len() < 2 { row } else { row + 1 };
    let next_column = if index_2.len() < 2 {
        column
    } else {
        column + 1
    };

    let low = values[row][column] * (1.0 - fraction_2) + values[row][next_column] * fraction_2;
    let high =
        values[next_row][column] * (1.0 - fraction_2) + values[next_row][next_column] * fraction_2;
    low * (1.0 - fraction_1) + high * fraction_1
}

pub fn lookup_1d(index: &[f64], values: &[f64], x: f64) -> f64 {
    let (lower, fraction) = locate(index, x);
    let upper = if index.len() < 2 { lower } else { lower + 1 };
    values[lower] * (1.0 - fraction) + values[upper] * fraction
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * b.abs().max(1.0)
    }

    const INDEX_1: [f64; 2] = [1.0, 3.0];
    const INDEX_2: [f64; 2] = [10.0, 20.0];

    fn square() -> Vec<Vec<f64>> {
        vec![vec![2.0, 5.0], vec![7.0, 13.0]]
    }

    fn grid() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        (
            vec![0.0, 1.0, 3.0],
            vec![0.0, 2.0, 6.0],
            vec![
                vec![1.0, 2.0, 4.0],
                vec![3.0, 5.0, 8.0],
                vec![6.0, 9.0, 15.0],
            ],
        )
    }

    #[test]
    fn square_corners_and_inside() {
        let values = square();
        assert_eq!(lookup(&INDEX_1, &INDEX_2, &values, 1.0, 10.0), 2.0);
        assert_eq!(lookup(&INDEX_1, &INDEX_2, &values, 3.0, 20.0), 13.0);
        // fractions 0.25 and 0.5, rows 3.5 and 10
        assert!(close(lookup(&INDEX_1, &INDEX_2, &values, 1.5, 15.0), 5.125));
    }

    #[test]
    fn square_outside() {
        let values = square();
        // fractions 1.5 and 1.2, rows 5.6 and 14.2
        assert!(close(lookup(&INDEX_1, &INDEX_2, &values, 4.0, 22.0), 18.5));
        // fractions -0.5 and -0.5, rows 0.5 and 4
        assert!(close(lookup(&INDEX_1, &INDEX_2, &values, 0.0, 5.0), -1.25));
    }

    #[test]
    fn grid_last_interval() {
        let (index_1, index_2, values) = grid();
        // fractions 0.5 and 0.25, rows 5.75 and 10.5
        assert!(close(lookup(&index_1, &index_2, &values, 2.0, 3.0), 8.125));
        assert!(close(lookup(&index_1, &index_2, &values, 0.5, 1.0), 2.75));
    }

    #[test]
    fn grid_beyond() {
        let (index_1, index_2, values) = grid();
        // fractions 1.5 and 1.25, rows 8.75 and 16.5
        assert!(close(lookup(&index_1, &index_2, &values, 4.0, 7.0), 20.375));
        // fractions -1 and -0.5, rows 0.5 and 2
        assert!(close(lookup(&index_1, &index_2, &values, -1.0, -1.0), -1.0));
        // fractions 2 and 0.5, rows 4 and 7.5
        assert!(close(lookup(&index_1, &index_2, &values, 5.0, 1.0), 11.0));
    }

    #[test]
    fn single_point_axes() {
        let values = vec![vec![1.0, 3.0, 7.0]];
        assert_eq!(lookup(&[0.5], &[0.0, 1.0, 2.0], &values, 9.0, 1.5), 5.0);
        assert_eq!(lookup(&[], &[], &[vec![4.0]], 1.0, 2.0), 4.0);
        assert_eq!(lookup_1d(&[0.0, 1.0, 2.0], &[1.0, 3.0, 7.0], 3.0), 11.0);
        assert_eq!(lookup_1d(&[0.0, 1.0, 2.0], &[1.0, 3.0, 7.0], -0.5), 0.0);
        assert_eq!(lookup_1d(&[2.0], &[6.0], 0.0), 6.0);
    }
}
