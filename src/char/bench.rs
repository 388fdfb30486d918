use std::collections::BTreeMap;
use std::sync::Mutex;

use super::arcs::{Kind, State};
use super::cell::Cell;
use super::corner::Corner;
use super::deck::{self, number};
use super::measure::{self, Crossings, Edge, Thresholds, Timing};
use crate::spice::{self, Job, Outcome, Simulator};

pub const RAMP_START: f64 = 20e-12;
const POINTS_PER_DECK: usize = 16;
// A straight ramp on TE_B feeds about 8% of the starting current of sg13g2_ebufn_2 into Z until
// it ends, so the current of 1 to Z crosses 10% more than once at slews from 0.08 to 0.13 ns and
// the crossing time jumps between neighbouring slews. The disable delay ends at 20% instead,
// which the driver waveform crosses once as well.
pub const DISABLE_END_SHARE: f64 = 0.2;

// A disable rise leaves 0 for high impedance, so the output is held near ground.
pub fn disable_hold_share(output_edge: Edge) -> f64 {
    match output_edge {
        Edge::Rise => 0.1,
        Edge::Fall => 0.9,
    }
}

pub struct Context<'a> {
    pub simulator: &'a Simulator,
    pub corner: &'a Corner,
    pub vdd: f64,
    pub temperature: f64,
    pub thresholds: Thresholds,
    pub template_loads: Vec<f64>,
    pub workers: usize,
    pub stats: Mutex<Stats>,
}

#[derive(Default, Clone, Debug)]
pub struct Stats {
    pub decks_run: usize,
    pub decks_cached: usize,
    pub transients_run: usize,
    pub transients_cached: usize,
    pub cpu_seconds: f64,
    pub wall_seconds: f64,
    pub peak_megabytes: f64,
    pub crash_reruns: usize,
    pub by_cell: BTreeMap<String, Share>,
    pub by_stage: BTreeMap<String, Share>,
}

#[derive(Default, Clone, Debug)]
pub struct Share {
    pub transients_run: usize,
    pub transients_cached: usize,
    pub wall_seconds: f64,
}

impl Share {
    fn add(&mut self, outcome: &Outcome, transients: usize) {
        if outcome.cached {
            self.transients_cached += transients;
        } else {
            self.transients_run += transients;
            self.wall_seconds += outcome.wall_seconds;
        }
    }
}

// "grid, pass 2, retry 1" is counted as "grid"
fn stage_name(stage: &str) -> &str {
    stage.split(',').next().unwrap_or(stage).trim()
}

#[derive(Clone, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Series {
    pub cell: String,
    pub input: String,
    pub output: String,
    pub kind: Kind,
    pub state: State,
    pub input_edge: Edge,
    pub output_edge: Edge,
}

#[derive(Clone, Copy, Debug)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    pub step: f64,
    pub stop: f64,
}

// Points of one arc share a deck, except that a disable deck takes one series.
fn shares_deck(first: &Series, next: &Series) -> bool {
    if first.kind == Kind::Disable || next.kind == Kind::Disable {
        return first == next;
    }
    first.cell == next.cell
        && first.input == next.input
        && first.output == next.output
        && first.kind == next.kind
}

pub(super) fn side_sources(state: &State, vdd: f64) -> String {
    state
        .iter()
        .map(|(name, high)| {
            format!(
                "vside_{} {name} 0 {}",
                name.to_lowercase(),
                if *high { number(vdd) } else { "0".into() }
            )
        })
        .collect::<Vec<_>>()
        .join("\n")
}

impl<'a> Context<'a> {
    pub(super) fn header(&self) -> Vec<(&'static str, String)> {
        vec![
            ("section", self.corner.section.to_string()),
            ("temperature", number(self.temperature)),
            ("vdd", number(self.vdd)),
        ]
    }

    pub fn ramp(&self, edge: Edge, slew: f64) -> f64 {
        self.thresholds.ramp_time(edge, slew)
    }

    pub fn input_crossing(&self, edge: Edge, slew: f64) -> f64 {
        self.thresholds.input_crossing(edge, slew)
    }

    pub fn arc_deck(
        &self,
        cell: &Cell,
        series: &Series,
        points: &[Point],
    ) -> Result<String, String> {
        let mixed: Vec<(&Series, Point)> = points.iter().map(|&point| (series, point)).collect();
        self.mixed_deck(cell, &mixed)
    }

    // Points of one arc may come from several side states and output edges, which each point
    // sets through alterparam, so one deck start-up serves them all. A disable holds its output
    // at a level that depends on the edge, so its deck takes one series.
    pub fn mixed_deck(&self, cell: &Cell, points: &[(&Series, Point)]) -> Result<String, String> {
        let Some(&(first, _)) = points.first() else {
            return Err("a deck needs a point".to_string());
        };
        if points.iter().any(|(series, _)| !shares_deck(first, series)) {
            return Err(
                "a deck takes the points of one arc, and a disable deck those of one series"
                    .to_string(),
            );
        }
        if first.kind == Kind::Disable {
            let plain: Vec<Point> = points.iter().map(|&(_, point)| point).collect();
            return self.disable_deck(cell, first, &plain);
        }

        let t = &self.thresholds;
        let level = |high: bool| {
            if high {
                number(self.vdd)
            } else {
                "0".to_string()
            }
        };
        let enable = first.kind == Kind::Enable;
        let mut blocks = String::new();
        for (k, &(series, point)) in points.iter().enumerate() {
            let (lower, upper) = t.slew_levels(series.output_edge);
            let mut levels: Vec<String> = series
                .state
                .iter()
                .map(|(name, high)| {
                    format!("alterparam side_{}={}", name.to_lowercase(), level(*high))
                })
                .collect();
            if enable {
                levels.push(format!(
                    "alterparam precharge={}",
                    level(series.output_edge == Edge::Fall)
                ));
            }
            let values = vec![
                ("input_start", level(series.input_edge == Edge::Fall)),
                ("input_end", level(series.input_edge == Edge::Rise)),
                ("side_levels", levels.join("\n")),
                ("ramp", number(self.ramp(series.input_edge, point.slew))),
                ("load", number(point.load)),
                ("step", number(point.step)),
                ("stop", number(point.stop)),
                ("name", format!("p{k}")),
                ("input", series.input.clone()),
                (
                    "input_level",
                    number(self.vdd * t.delay_level(series.input_edge, true)),
                ),
                ("input_edge", series.input_edge.word().into()),
                ("output", series.output.clone()),
                (
                    "output_level",
                    number(self.vdd * t.delay_level(series.output_edge, false)),
                ),
                ("lower_level", number(self.vdd * lower)),
                ("upper_level", number(self.vdd * upper)),
                ("output_edge", series.output_edge.word().into()),
            ];
            blocks.push_str(&deck::render(deck::ARC_POINT, &values)?);
        }

        let side_parameters: String = first
            .state
            .iter()
            .map(|(name, _)| format!(" side_{}=0", name.to_lowercase()))
            .collect();
        let side_sources: Vec<String> = first
            .state
            .iter()
            .map(|(name, _)| {
                let lower = name.to_lowercase();
                format!("vside_{lower} {name} 0 {{side_{lower}}}")
            })
            .collect();
        let (precharge_parameter, precharge) = if enable {
            (
                " precharge=0".to_string(),
                format!(".ic v({})={{precharge}}", first.output),
            )
        } else {
            (String::new(), String::new())
        };
        let mut values = self.header();
        values.extend([
            ("cell", cell.name.clone()),
            ("input", first.input.clone()),
            ("output", first.output.clone()),
            ("side_parameters", side_parameters),
            ("precharge_parameter", precharge_parameter),
            ("side_sources", side_sources.join("\n")),
            (
                "waveform",
                t.pwl(&number(RAMP_START), "tfull", "input_start", "input_end"),
            ),
            ("ports", cell.ports.join(" ")),
            ("precharge", precharge),
            ("points", blocks.trim_end().to_string()),
        ]);
        deck::render(deck::ARC, &values)
    }

    fn disable_deck(
        &self,
        cell: &Cell,
        series: &Series,
        points: &[Point],
    ) -> Result<String, String> {
        let t = &self.thresholds;
        let (input_start, input_end) = match series.input_edge {
            Edge::Rise => ("0".to_string(), number(self.vdd)),
            Edge::Fall => (number(self.vdd), "0".to_string()),
        };
        let (lower, upper) = t.slew_levels(series.output_edge);
        let input_level = number(self.vdd * t.delay_level(series.input_edge, true));
        let mut blocks = String::new();
        for (k, point) in points.iter().enumerate() {
            let values = vec![
                ("ramp", number(self.ramp(series.input_edge, point.slew))),
                ("step", number(point.step)),
                ("stop", number(point.stop)),
                ("name", format!("p{k}")),
                ("input", series.input.clone()),
                ("input_level", input_level.clone()),
                ("input_edge", series.input_edge.word().into()),
                ("ramp_start", number(RAMP_START)),
                ("end_share", number(DISABLE_END_SHARE)),
                ("lower_share", number(lower)),
                ("upper_share", number(upper)),
            ];
            blocks.push_str(&deck::render(deck::DISABLE_POINT, &values)?);
        }
        let mut values = self.header();
        values.extend([
            ("cell", cell.name.clone()),
            ("input", series.input.clone()),
            ("output", series.output.clone()),
            ("edge", series.output_edge.word().to_string()),
            ("side_sources", side_sources(&series.state, self.vdd)),
            (
                "waveform",
                t.pwl(&number(RAMP_START), "tfull", &input_start, &input_end),
            ),
            ("input_start", input_start),
            ("ports", cell.ports.join(" ")),
            ("points", blocks.trim_end().to_string()),
            (
                "hold",
                number(self.vdd * disable_hold_share(series.output_edge)),
            ),
        ]);
        deck::render(deck::DISABLE, &values)
    }

    // Each job is counted against its cell with the number of transients that it holds.
    pub fn run(
        &self,
        jobs: Vec<Job>,
        stage: &str,
        counts: &[(String, usize)],
    ) -> Vec<Result<Outcome, String>> {
        let outcomes = spice::run_all(self.simulator, jobs, self.workers, "kelt char", stage);
        let mut stats = self.stats.lock().unwrap();
        for (outcome, (cell, count)) in outcomes.iter().zip(counts) {
            let Ok(outcome) = outcome else { continue };
            let count = *count;
            stats.crash_reruns += outcome.crashes;
            stats
                .by_cell
                .entry(cell.clone())
                .or_default()
                .add(outcome, count);
            stats
                .by_stage
                .entry(stage_name(stage).to_string())
                .or_default()
                .add(outcome, count);
            if outcome.cached {
                stats.decks_cached += 1;
                stats.transients_cached += count;
            } else {
                stats.decks_run += 1;
                stats.transients_run += count;
                stats.cpu_seconds += outcome.cpu_seconds;
                stats.wall_seconds += outcome.wall_seconds;
                stats.peak_megabytes = stats.peak_megabytes.max(outcome.peak_megabytes);
            }
        }
        outcomes
    }

    // Each request is measured once at the step and stop time it carries; a missing
    // measurement is returned as an error for that point alone.
    pub fn measure(
        &self,
        cells: &BTreeMap<String, Cell>,
        requests: &[(Series, Point)],
        stage: &str,
    ) -> Vec<Result<Timing, String>> {
        let mut order: Vec<usize> = (0..requests.len()).collect();
        order.sort_by(|&a, &b| {
            let (series_a, point_a) = &requests[a];
            let (series_b, point_b) = &requests[b];
            series_a
                .cmp(series_b)
                .then(point_a.slew.total_cmp(&point_b.slew))
                .then(point_a.load.total_cmp(&point_b.load))
        });

        let mut chunks: Vec<Vec<usize>> = Vec::new();
        for index in order {
            match chunks.last_mut() {
                Some(chunk)
                    if chunk.len() < POINTS_PER_DECK
                        && shares_deck(&requests[chunk[0]].0, &requests[index].0) =>
                {
                    chunk.push(index)
                }
                _ => chunks.push(vec![index]),
            }
        }

        let mut results: Vec<Result<Timing, String>> =
            (0..requests.len()).map(|_| Err(String::new())).collect();
        let mut jobs = Vec::new();
        let mut job_chunks = Vec::new();
        for chunk in chunks {
            let series = &requests[chunk[0]].0;
            let points: Vec<(&Series, Point)> = chunk
                .iter()
                .map(|&index| (&requests[index].0, requests[index].1))
                .collect();
            let cell = &cells[&series.cell];
            match self.mixed_deck(cell, &points) {
                Ok(text) => {
                    jobs.push(Job {
                        label: format!("{} {} to {}", series.cell, series.input, series.output),
                        deck: text,
                    });
                    job_chunks.push(chunk);
                }
                Err(error) => {
                    for &index in &chunk {
                        results[index] = Err(format!("deck: {error}"));
                    }
                }
            }
        }

        let counts: Vec<(String, usize)> = job_chunks
            .iter()
            .map(|chunk| (requests[chunk[0]].0.cell.clone(), chunk.len()))
            .collect();
        let outcomes = self.run(jobs, stage, &counts);
        for (chunk, outcome) in job_chunks.iter().zip(outcomes) {
            for (k, &index) in chunk.iter().enumerate() {
                let series = &requests[index].0;
                results[index] = match &outcome {
                    Err(error) => Err(error.clone()),
                    Ok(outcome) => self.timing(outcome, k, series),
                };
            }
        }
        results
    }

    fn timing(&self, outcome: &Outcome, k: usize, series: &Series) -> Result<Timing, String> {
        let get = |suffix: &str| {
            let name = format!("p{k}_{suffix}");
            outcome.values.get(&name).copied().ok_or(name)
        };
        let found = (get("tin"), get("tout"), get("tlower"), get("tupper"));
        match found {
            // the driver current of a disable falls, whichever edge its table describes
            (Ok(input), Ok(output), Ok(lower), Ok(upper)) => measure::timing(
                &self.thresholds,
                match series.kind {
                    Kind::Disable => Edge::Fall,
                    _ => series.output_edge,
                },
                &Crossings {
                    input,
                    output,
                    lower,
                    upper,
                },
            ),
            (a, b, c, d) => {
                let missing: Vec<String> = [a, b, c, d]
                    .into_iter()
                    .filter_map(|value| value.err())
                    .collect();
                Err(format!(
                    "measurement failed: {} missing",
                    missing.join(", ")
                ))
            }
        }
    }
}
