use std::borrow::Cow;

pub use crate::liberty::units::Thresholds;
use crate::liberty::waveform::Waveform;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

impl Thresholds {
    pub fn delay_level(&self, edge: Edge, input: bool) -> f64 {
        match (edge, input) {
            (Edge::Rise, true) => self.input_rise,
            (Edge::Fall, true) => self.input_fall,
            (Edge::Rise, false) => self.output_rise,
            (Edge::Fall, false) => self.output_fall,
        }
    }

    pub fn slew_levels(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.slew_lower_rise, self.slew_upper_rise),
            Edge::Fall => (self.slew_lower_fall, self.slew_upper_fall),
        }
    }

    pub fn shape(&self) -> Cow<'_, Waveform> {
        match &self.waveform {
            Some(waveform) => Cow::Borrowed(waveform),
            None => Cow::Owned(Waveform::ramp()),
        }
    }

    // A falling edge is the mirror of the rising one, so its shares count the swing made.
    fn shares_made(&self, edge: Edge, levels: [f64; 2]) -> [f64; 2] {
        match edge {
            Edge::Rise => levels,
            Edge::Fall => levels.map(|level| 1.0 - level),
        }
    }

    // The whole edge, from rail to rail, lasts so long that the time between its slew
    // thresholds is the index times derate, as signoff and every tool scale the waveform.
    pub fn ramp_time(&self, edge: Edge, slew: f64) -> f64 {
        let shape = self.shape();
        slew * self.slew_derate / (self.threshold_time(&shape, edge) / shape.span())
    }

    // time that an edge of this shape takes between the slew thresholds, unscaled
    pub fn threshold_time(&self, shape: &Waveform, edge: Edge) -> f64 {
        let (lower, upper) = self.slew_levels(edge);
        let [first, second] = self.shares_made(edge, [lower, upper]);
        (shape.time_at(second) - shape.time_at(first)).abs()
    }

    // time from the start of the edge to the input's delay threshold
    pub fn input_crossing(&self, edge: Edge, slew: f64) -> f64 {
        let shape = self.shape();
        let level = self.delay_level(edge, true);
        let [share, _] = self.shares_made(edge, [level, level]);
        self.ramp_time(edge, slew) * (shape.time_at(share) - shape.times[0]) / shape.span()
    }

    // The PWL points of an edge that starts at `start` and lasts `duration`, from level `from`
    // to level `to`, as ngspice expressions so that parameters may set all four.
    pub fn pwl(&self, start: &str, duration: &str, from: &str, to: &str) -> String {
        self.shape()
            .shape()
            .iter()
            .map(|&(time, share)| {
                let at = if time == 0.0 {
                    start.to_string()
                } else {
                    format!("'{start}+{duration}*{time:e}'")
                };
                let level = if share == 0.0 {
                    from.to_string()
                } else if share == 1.0 {
                    to.to_string()
                } else {
                    format!("'{from}+({to}-{from})*{share:e}'")
                };
                format!("{at} {level}")
            })
            .collect::<Vec<_>>()
            .join(" ")
    }

    // the points of one edge in seconds and volts
    pub fn edge_points(
        &self,
        edge: Edge,
        slew: f64,
        start: f64,
        from: f64,
        to: f64,
    ) -> Vec<(f64, f64)> {
        let duration = self.ramp_time(edge, slew);
        self.shape()
            .shape()
            .iter()
            .map(|&(time, share)| (start + duration * time, from + (to - from) * share))
            .collect()
    }

    pub fn transition(&self, time_lower: f64, time_upper: f64) -> f64 {
        (time_upper - time_lower).abs() / self.slew_derate
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Crossings {
    pub input: f64,
    pub output: f64,
    pub lower: f64,
    pub upper: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Timing {
    pub delay: f64,
    pub transition: f64,
}

pub fn timing(
    thresholds: &Thresholds,
    output_edge: Edge,
    crossings: &Crossings,
) -> Result<Timing, String> {
    let ordered = match output_edge {
        Edge::Rise => crossings.upper > crossings.lower,
        Edge::Fall => crossings.lower > crossings.upper,
    };
    if !ordered {
        return Err(format!(
            "output {} crosses its slew thresholds in the wrong order (lower at {:e} s, upper at {:e} s)",
            output_edge.word(),
            crossings.lower,
            crossings.upper
        ));
    }
    Ok(Timing {
        delay: crossings.output - crossings.input,
        transition: thresholds.transition(crossings.lower, crossings.upper),
    })
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum TableKind {
    CellRise,
    RiseTransition,
    CellFall,
    FallTransition,
}

pub const TABLE_KINDS: [TableKind; 4] = [
    TableKind::CellRise,
    TableKind::RiseTransition,
    TableKind::CellFall,
    TableKind::FallTransition,
];

impl TableKind {
    pub fn edge(self) -> Edge {
        match self {
            TableKind::CellRise | TableKind::RiseTransition => Edge::Rise,
            TableKind::CellFall | TableKind::FallTransition => Edge::Fall,
        }
    }

    pub fn pick(self, timing: &Timing) -> f64 {
        match self {
            TableKind::CellRise | TableKind::CellFall => timing.delay,
            TableKind::RiseTransition | TableKind::FallTransition => timing.transition,
        }
    }

    pub fn liberty(self) -> &'static str {
        match self {
            TableKind::CellRise => "cell_rise",
            TableKind::RiseTransition => "rise_transition",
            TableKind::CellFall => "cell_fall",
            TableKind::FallTransition => "fall_transition",
        }
    }
}

pub fn kinds_of(edge: Edge) -> [TableKind; 2] {
    match edge {
        Edge::Rise => [TableKind::CellRise, TableKind::RiseTransition],
        Edge::Fall => [TableKind::CellFall, TableKind::FallTransition],
    }
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn kit_like() -> Thresholds {
        Thresholds {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
            waveform: None,
        }
    }

    #[test]
    fn ramp_spans_the_slew_over_the_threshold_share() {
        let thresholds = kit_like();
        let full = thresholds.ramp_time(Edge::Rise, 18.6e-12);
        assert!((full - 31.0e-12).abs() < 1e-18);
    }

    #[test]
    fn derate_scales_input_and_output_the_liberty_way() {
        let mut thresholds = kit_like();
        thresholds.slew_lower_rise = 0.1;
        thresholds.slew_upper_rise = 0.9;
        thresholds.slew_derate = 0.8;
        // an index of 100 ps means 80 ps between 10% and 90%, so 100 ps rail to rail
        assert!((thresholds.ramp_time(Edge::Rise, 100e-12) - 100e-12).abs() < 1e-18);
        // 80 ps between the thresholds is written back as 100 ps
        assert!((thresholds.transition(10e-12, 90e-12) - 100e-12).abs() < 1e-18);
    }

    #[test]
    fn rising_output() {
        let crossings = Crossings {
            input: 25.5e-12,
            output: 69.8e-12,
            lower: 61.7e-12,
            upper: 80.0e-12,
        };
        let result = timing(&kit_like(), Edge::Rise, &crossings).unwrap();
        assert!((result.delay - 44.3e-12).abs() < 1e-16);
        assert!((result.transition - 18.3e-12).abs() < 1e-16);
    }

    #[test]
    fn falling_output_crosses_upper_first() {
        let crossings = Crossings {
            input: 25.5e-12,
            output: 60.0e-12,
            lower: 66.0e-12,
            upper: 55.0e-12,
        };
        let result = timing(&kit_like(), Edge::Fall, &crossings).unwrap();
        assert!((result.transition - 11.0e-12).abs() < 1e-16);
        assert!(timing(&kit_like(), Edge::Rise, &crossings).is_err());
    }

    #[test]
    fn negative_delay_is_kept() {
        let crossings = Crossings {
            input: 1.0e-9,
            output: 0.99e-9,
            lower: 0.98e-9,
            upper: 1.0e-9,
        };
        let result = timing(&kit_like(), Edge::Rise, &crossings).unwrap();
        assert!(result.delay < 0.0);
    }

    #[test]
    fn input_crosses_its_threshold_from_the_side_it_starts() {
        let mut thresholds = kit_like();
        thresholds.input_rise = 0.4;
        thresholds.input_fall = 0.3;
        // a 0.6 ns slew between 20% and 80% is a 1 ns ramp
        assert!((thresholds.input_crossing(Edge::Rise, 0.6e-9) - 0.4e-9).abs() < 1e-18);
        assert!((thresholds.input_crossing(Edge::Fall, 0.6e-9) - 0.7e-9).abs() < 1e-18);
    }

    // a shape whose 20% to 80% time is 0.3 ns, with a slow lead-in and a long tail
    fn shaped() -> Thresholds {
        Thresholds {
            waveform: Some(Waveform {
                slew: 0.3e-9,
                shares: vec![0.0, 0.2, 0.5, 0.8, 1.0],
                times: vec![0.0, 0.1e-9, 0.25e-9, 0.4e-9, 0.7e-9],
                line: 0,
            }),
            ..kit_like()
        }
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-18
    }

    #[test]
    fn waveform_scales_to_a_slew_other_than_its_own() {
        let thresholds = shaped();
        // at 0.15 ns every time halves, so the edge lasts 0.35 ns and is at 50% after 0.125 ns
        let points = thresholds.edge_points(Edge::Rise, 0.15e-9, 20e-12, 0.0, 1.2);
        assert_eq!(points.len(), 5);
        assert!(close(points[2].0, 145e-12) && (points[2].1 - 0.6).abs() < 1e-12);
        assert!(close(points[4].0, 370e-12) && points[4].1 == 1.2);
        assert!(close(points[3].0 - points[1].0, 0.15e-9));
        assert!(close(thresholds.ramp_time(Edge::Rise, 0.15e-9), 0.35e-9));
        assert!(close(
            thresholds.input_crossing(Edge::Rise, 0.15e-9),
            0.125e-9
        ));
    }

    #[test]
    fn falling_edge_is_the_mirror() {
        let thresholds = shaped();
        let points = thresholds.edge_points(Edge::Fall, 0.6e-9, 0.0, 1.2, 0.0);
        assert!(close(points[1].0, 0.2e-9) && (points[1].1 - 0.96).abs() < 1e-12);
        assert!(close(points[4].0, 1.4e-9) && points[4].1 == 0.0);
        assert!(close(thresholds.input_crossing(Edge::Fall, 0.6e-9), 0.5e-9));
    }

    #[test]
    fn uneven_fall_thresholds_count_the_swing_made() {
        let mut thresholds = shaped();
        // 20% and 100% of the voltage are 80% and none of the swing made, 0.4 ns of the shape
        thresholds.slew_lower_fall = 0.2;
        thresholds.slew_upper_fall = 1.0;
        assert!(close(thresholds.ramp_time(Edge::Fall, 0.4e-9), 0.7e-9));
        // read without the mirror they would span 0.6 ns
        thresholds.slew_lower_rise = 0.2;
        thresholds.slew_upper_rise = 1.0;
        assert!(close(thresholds.ramp_time(Edge::Rise, 0.6e-9), 0.7e-9));
    }

    #[test]
    fn pwl_without_a_waveform_is_the_ramp() {
        let text = kit_like().pwl("2e-11", "tfull", "lo", "hi");
        assert_eq!(text, "2e-11 lo '2e-11+tfull*1e0' hi");
        let text = shaped().pwl("2e-11", "tfull", "lo", "hi");
        assert!(
            text.starts_with("2e-11 lo '2e-11+tfull*1.428571428571428"),
            "{text}"
        );
        assert!(text.contains("e-1' 'lo+(hi-lo)*2e-1' "), "{text}");
        assert!(text.ends_with("'2e-11+tfull*1e0' hi"), "{text}");
    }
}
