use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};

use crate::liberty::scale::format_number;

pub struct Histogram {
    pub title: String,
    pub values: Vec<f64>,
    pub bin: f64,
    pub bound: f64,
    pub unit: String,
}

const WIDTH: u32 = 640;
const HEIGHT: u32 = 400;
const MARGIN: u32 = 10;
const X_LABELS: u32 = 50;
const MOST_BINS: usize = 100_000;

// The plot spans this many pixel columns, at most one bin to a column, with an empty bin on
// either side so that a bound at the last bin's edge is not drawn over the axis.
const COLUMNS: u32 = 560;
// Widen the plot area one pixel past the columns, since plotters maps the x range from its
// first pixel to its last.
const Y_LABELS: u32 = WIDTH - 2 * MARGIN - COLUMNS - 1;

const BAR: RGBColor = RGBColor(160, 160, 160);

pub fn draw(histogram: &Histogram) -> Result<String, String> {
    let (bin, bound) = (histogram.bin, histogram.bound);
    refuse(&histogram.values, bin, bound)?;
    let half = (COLUMNS / 2) as i64 - 1;
    let outside = |what: &str, value: f64| {
        format!(
            "{what} {} lies outside the drawable range from {} to below {}, since at most {} bins of {} fit the plot at one pixel column each",
            format_number(value, 6),
            format_number(-half as f64 * bin, 6),
            format_number(half as f64 * bin, 6),
            2 * half,
            format_number(bin, 6)
        )
    };
    for value in &histogram.values {
        if !(-half..half).contains(&index(*value, bin)) {
            return Err(outside(&histogram.unit, *value));
        }
    }
    if index(bound, bin) >= half {
        return Err(outside("bound", bound));
    }

    let bins = bins(&histogram.values, bin, bound)?;
    let tallest = tallest(&bins)?;
    let most = bins[tallest].1;
    let low = bins[0].0;
    let high = bins[bins.len() - 1].0 + bin;
    let edge = |position: usize| bins.get(position).map_or(high, |(low, _)| *low);
    // room above the tallest bar for its count
    let top = most + most / 8 + 1;

    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, (WIDTH, HEIGHT)).into_drawing_area();
        root.fill(&WHITE).map_err(failed)?;
        let mut chart = ChartBuilder::on(&root)
            .caption(&histogram.title, ("sans-serif", 18))
            .margin(MARGIN)
            .x_label_area_size(X_LABELS)
            .y_label_area_size(Y_LABELS)
            .build_cartesian_2d(low - bin..high + bin, 0..top)
            .map_err(failed)?;
        chart
            .configure_mesh()
            .disable_mesh()
            .label_style(("sans-serif", 15))
            .axis_desc_style(("sans-serif", 16))
            .x_desc(histogram.unit.as_str())
            .y_desc("count")
            .draw()
            .map_err(failed)?;

        // bars
        chart
            .draw_series(
                bins.iter()
                    .enumerate()
                    .filter(|(_, (_, count))| *count > 0)
                    .map(|(position, (low, count))| {
                        Rectangle::new([(*low, 0), (edge(position + 1), *count)], BAR.filled())
                    }),
            )
            .map_err(failed)?;

        // bound lines
        chart
            .draw_series(
                [-bound, bound].map(|line| PathElement::new([(line, 0), (line, top)], RED)),
            )
            .map_err(failed)?;

        // tallest count
        let centre = (edge(tallest) + edge(tallest + 1)) / 2.0;
        let style = ("sans-serif", 15)
            .into_font()
            .color(&BLACK)
            .pos(Pos::new(HPos::Center, VPos::Bottom));
        chart
            .draw_series([
                EmptyElement::at((centre, most)) + Text::new(most.to_string(), (0, -4), style)
            ])
            .map_err(failed)?;

        root.present().map_err(failed)?;
    }
    Ok(svg)
}

fn failed(error: impl std::fmt::Display) -> String {
    format!("cannot draw the histogram: {error}")
}

fn refuse(values: &[f64], bin: f64, bound: f64) -> Result<(), String> {
    if values.is_empty() {
        return Err("no values to draw".to_string());
    }
    if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
        return Err(format!("value {bad} is not a finite number"));
    }
    if !(bin.is_finite() && bin > 0.0) {
        return Err(format!("bin width {bin} is not a positive number"));
    }
    if !(bound.is_finite() && bound > 0.0) {
        return Err(format!("bound {bound} is not a positive number"));
    }
    Ok(())
}

pub fn bins(values: &[f64], bin: f64, bound: f64) -> Result<Vec<(f64, usize)>, String> {
    refuse(values, bin, bound)?;
    let low = values.iter().fold(-bound, |low, value| low.min(*value));
    let high = values.iter().fold(bound, |high, value| high.max(*value));
    if (high - low) / bin >= MOST_BINS as f64 {
        return Err(format!(
            "values from {low} to {high} need more than {MOST_BINS} bins of {bin}"
        ));
    }

    let first = index(low, bin);
    let last = index(high, bin);
    let mut counts = vec![0; (last - first + 1) as usize];
    for value in values {
        counts[(index(*value, bin) - first) as usize] += 1;
    }
    Ok(counts
        .into_iter()
        .enumerate()
        .map(|(position, count)| ((first + position as i64) as f64 * bin, count))
        .collect())
}

// position of the bin with the highest count, the first of equal ones
pub fn tallest(bins: &[(f64, usize)]) -> Result<usize, String> {
    if bins.is_empty() {
        return Err("no bin to pick the tallest from".to_string());
    }
    let mut best = 0;
    for (position, (_, count)) in bins.iter().enumerate() {
        if *count > bins[best].1 {
            best = position;
        }
    }
    Ok(best)
}

// Correct the quotient against the edges as reported, since the division can round a value
// on an edge into the bin below it.
fn index(value: f64, bin: f64) -> i64 {
    let mut index = (value / bin).floor() as i64;
    if (index + 1) as f64 * bin <= value {
        index += 1;
    }
    if index as f64 * bin > value {
        index -= 1;
    }
    index
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Histogram {
        Histogram {
            title: "sg13g2_inv_1 A to Y: table less direct".to_string(),
            values: vec![-0.6, -0.1, 0.1, 0.1, 0.2, 1.3, -2.7, 0.4],
            bin: 0.25,
            bound: 2.0,
            unit: "error (ps)".to_string(),
        }
    }

    // elements of the drawing as tag and text up to the next tag
    fn elements(svg: &str) -> Vec<(&str, &str)> {
        svg.split('<')
            .skip(1)
            .map(|piece| {
                let end = piece.find('>').unwrap();
                (&piece[..end], piece[end + 1..].trim())
            })
            .collect()
    }

    fn attribute<'a>(tag: &'a str, name: &str) -> &'a str {
        let key = format!(" {name}=\"");
        let start = tag.find(&key).unwrap_or_else(|| panic!("{name} in {tag}")) + key.len();
        let length = tag[start..].find('"').unwrap();
        &tag[start..start + length]
    }

    fn number(tag: &str, name: &str) -> i32 {
        attribute(tag, name).parse().unwrap()
    }

    // x, top, width and height of each bar, left to right
    fn bars(svg: &str) -> Vec<(i32, i32, i32, i32)> {
        let fill = format!("\"#{:02X}{:02X}{:02X}\"", BAR.0, BAR.1, BAR.2);
        let mut bars: Vec<_> = elements(svg)
            .into_iter()
            .filter(|(tag, _)| tag.starts_with("rect ") && tag.contains(&format!("fill={fill}")))
            .map(|(tag, _)| {
                (
                    number(tag, "x"),
                    number(tag, "y"),
                    number(tag, "width"),
                    number(tag, "height"),
                )
            })
            .collect();
        bars.sort();
        bars
    }

    // x of each red vertical line, left to right
    fn bound_lines(svg: &str) -> Vec<i32> {
        let mut lines: Vec<i32> = elements(svg)
            .into_iter()
            .filter(|(tag, _)| tag.contains("stroke=\"#FF0000\""))
            .map(|(tag, _)| {
                let points: Vec<i32> = if tag.starts_with("polyline ") {
                    attribute(tag, "points")
                        .split([' ', ','])
                        .filter(|field| !field.is_empty())
                        .map(|field| field.parse().unwrap())
                        .collect()
                } else {
                    ["x1", "y1", "x2", "y2"]
                        .iter()
                        .map(|name| number(tag, name))
                        .collect()
                };
                assert_eq!(points.len(), 4, "{tag}");
                assert_eq!(points[0], points[2], "{tag}");
                points[0]
            })
            .collect();
        lines.sort();
        lines
    }

    fn errors(values: Vec<f64>) -> Histogram {
        Histogram {
            title: "sg13g2_inv_1 A to Y: table less direct".to_string(),
            values,
            bin: 0.1,
            bound: 2.0,
            unit: "error (ps)".to_string(),
        }
    }

    // the text drawn above the given bar
    fn label_above(svg: &str, bar: (i32, i32, i32, i32)) -> String {
        let (tag, text) = elements(svg)
            .into_iter()
            .find(|(tag, _)| {
                tag.starts_with("text ")
                    && (bar.0..=bar.0 + bar.2).contains(&number(tag, "x"))
                    && (bar.1 - 30..bar.1).contains(&number(tag, "y"))
            })
            .unwrap_or_else(|| panic!("no text above the bar at {}", bar.0));
        assert_eq!(attribute(tag, "text-anchor"), "middle");
        text.to_string()
    }

    #[test]
    fn svg_holds_the_bars_bounds_and_labels() {
        let histogram = errors(vec![
            0.02, 0.04, 0.05, 0.06, 0.08, -0.25, -0.22, -0.28, 0.55, 0.55, 0.55, 0.85, 0.85, 0.85,
            0.85, 1.95, 2.05, 2.07, -1.95, -2.05, -2.08,
        ]);
        let svg = draw(&histogram).unwrap();
        assert!(svg.contains(&format!("width=\"{WIDTH}\" height=\"{HEIGHT}\"")));

        let bins = bins(&histogram.values, histogram.bin, histogram.bound).unwrap();
        let filled: Vec<(f64, usize)> = bins.iter().copied().filter(|bin| bin.1 > 0).collect();
        let counts: Vec<usize> = filled.iter().map(|bin| bin.1).collect();
        assert_eq!(counts, [2, 1, 3, 5, 3, 4, 1, 2]);
        let bars = bars(&svg);
        assert_eq!(bars.len(), filled.len());
        let bottom = bars[0].1 + bars[0].3;
        assert!(bars.iter().all(|bar| bar.1 + bar.3 == bottom && bar.3 > 0));
        for (first, first_bar) in counts.iter().zip(&bars) {
            for (second, second_bar) in counts.iter().zip(&bars) {
                assert_eq!(first.cmp(second), first_bar.3.cmp(&second_bar.3));
            }
        }
        let tallest = filled.iter().position(|bin| bin.0 == 0.0).unwrap();
        assert!(bars.iter().all(|bar| bar.3 <= bars[tallest].3));
        assert_eq!(label_above(&svg, bars[tallest]), "5");

        // the bars' own scale places each bound
        let (first, last) = (bars[0], bars[bars.len() - 1]);
        let span = filled[filled.len() - 1].0 + histogram.bin - filled[0].0;
        let per_unit = (last.0 + last.2 - first.0) as f64 / span;
        let lines = bound_lines(&svg);
        assert_eq!(lines.len(), 2);
        for (line, bound) in lines.into_iter().zip([-2.0, 2.0]) {
            let below = filled.iter().rposition(|bin| bin.0 < bound).unwrap();
            let (lower, upper) = (bars[below], bars[below + 1]);
            assert_eq!(filled[below + 1].0, bound);
            assert!(
                lower.0 + lower.2 <= line && line <= upper.0,
                "bound {bound}"
            );
            let expected = first.0 as f64 + (bound - filled[0].0) * per_unit;
            assert!((line as f64 - expected).abs() <= 1.0, "bound {bound}");
        }

        let texts: Vec<&str> = elements(&svg)
            .into_iter()
            .filter(|(tag, _)| tag.starts_with("text "))
            .map(|(_, text)| text)
            .collect();
        assert!(texts.contains(&"error (ps)"));
        assert!(texts.contains(&"count"));
        assert!(texts.contains(&histogram.title.as_str()));
    }

    #[test]
    fn count_over_the_tallest_bar_in_both_orders() {
        for (values, tallest) in [
            (vec![-0.15, -0.15, 0.05, 0.05, 0.05], 1),
            (vec![-0.15, -0.15, -0.15, 0.05, 0.05], 0),
        ] {
            let svg = draw(&errors(values)).unwrap();
            let bars = bars(&svg);
            assert_eq!(bars.len(), 2);
            assert!(bars[tallest].3 > bars[1 - tallest].3);
            assert_eq!(label_above(&svg, bars[tallest]), "3");
        }
    }

    #[test]
    fn drawable_range_edges() {
        // bins -279 to 278 of 0.1 ps are drawable
        let svg = draw(&errors(vec![-27.9, 27.85])).unwrap();
        let bars = bars(&svg);
        assert_eq!(bars.len(), 2);
        assert_eq!(bars[1].0 + bars[1].2 - bars[0].0, COLUMNS as i32 - 2);
        assert!(bars.iter().all(|bar| bar.2 >= 1));

        let message = draw(&errors(vec![0.0, 27.95])).unwrap_err();
        assert_eq!(
            message,
            "error (ps) 27.95 lies outside the drawable range from -27.9 to below 27.9, since at most 558 bins of 0.1 fit the plot at one pixel column each"
        );
        assert!(draw(&errors(vec![-27.95]))
            .unwrap_err()
            .contains("-27.95 lies outside"));
        let mut wide = errors(vec![0.0]);
        wide.bound = 27.95;
        assert!(draw(&wide)
            .unwrap_err()
            .starts_with("bound 27.95 lies outside"));
    }

    #[test]
    fn same_input_same_bytes() {
        assert_eq!(draw(&sample()).unwrap(), draw(&sample()).unwrap());
    }

    #[test]
    fn bins_by_hand() {
        // -0.25 and 0.25 sit on edges and belong to the bins that start there
        let values = [-0.6, -0.25, 0.0, 0.1, 0.25, 0.3, 1.9];
        let bins = bins(&values, 0.25, 2.0).unwrap();
        assert_eq!(bins.len(), 17);
        assert_eq!(bins[0].0, -2.0);
        assert_eq!(bins[16].0, 2.0);
        let count = |edge: f64| bins.iter().find(|(low, _)| *low == edge).unwrap().1;
        assert_eq!(count(-0.75), 1);
        assert_eq!(count(-0.5), 0);
        assert_eq!(count(-0.25), 1);
        assert_eq!(count(0.0), 2);
        assert_eq!(count(0.25), 2);
        assert_eq!(count(1.75), 1);
        assert_eq!(bins.iter().map(|(_, count)| count).sum::<usize>(), 7);
        for (position, (low, _)) in bins.iter().enumerate() {
            assert_eq!(*low, (position as f64 - 8.0) * 0.25);
        }
    }

    #[test]
    fn bins_reach_values_past_the_bound() {
        let bins = bins(&[-3.1, 2.6, 0.0], 0.5, 2.0).unwrap();
        assert_eq!(bins[0], (-3.5, 1));
        assert_eq!(bins[bins.len() - 1], (2.5, 1));
        assert_eq!(bins.iter().map(|(_, count)| count).sum::<usize>(), 3);

        let inside = super::bins(&[0.1], 0.5, 2.0).unwrap();
        assert!(inside[0].0 <= -2.0);
        assert!(inside[inside.len() - 1].0 + 0.5 > 2.0);
    }

    #[test]
    fn bins_place_edges_against_rounding() {
        // 0.3 / 0.1 rounds to just below 3, and 3 x 0.1 to just above 0.3
        let values = [0.3, 3.0 * 0.1, 0.7, 7.0 * 0.1];
        let bins = bins(&values, 0.1, 1.0).unwrap();
        let edges: Vec<f64> = bins.iter().map(|(low, _)| *low).collect();
        for (position, (low, count)) in bins.iter().enumerate() {
            let high = edges.get(position + 1).copied().unwrap_or(f64::INFINITY);
            let inside = values
                .iter()
                .filter(|value| *low <= **value && **value < high)
                .count();
            assert_eq!(*count, inside, "bin from {low}");
        }
        assert!(edges.contains(&(3.0 * 0.1)));
    }

    #[test]
    fn tallest_bar_in_both_orders() {
        assert_eq!(tallest(&[(0.0, 2), (0.25, 5)]).unwrap(), 1);
        assert_eq!(tallest(&[(0.0, 5), (0.25, 2)]).unwrap(), 0);
        assert_eq!(tallest(&[(0.0, 1), (0.25, 3), (0.5, 3)]).unwrap(), 1);
        assert!(tallest(&[]).is_err());
    }

    #[test]
    fn bad_input_fails() {
        let failing = |change: &dyn Fn(&mut Histogram)| {
            let mut histogram = sample();
            change(&mut histogram);
            draw(&histogram).unwrap_err()
        };
        assert!(failing(&|histogram| histogram.values.clear()).contains("no values"));
        assert!(failing(&|histogram| histogram.values[2] = f64::NAN).contains("NaN"));
        assert!(failing(&|histogram| histogram.values[0] = f64::INFINITY).contains("finite"));
        assert!(failing(&|histogram| histogram.bin = 0.0).contains("bin width"));
        assert!(failing(&|histogram| histogram.bin = -0.25).contains("bin width"));
        assert!(failing(&|histogram| histogram.bound = 0.0).contains("bound"));
        assert!(failing(&|histogram| histogram.bound = f64::NAN).contains("bound"));
    }
}
