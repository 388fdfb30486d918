use crate::char::arcs::{Kind, State};
use crate::char::bench::{disable_hold_share, DISABLE_END_SHARE, RAMP_START};
use crate::char::cell::{Cell, Transistor};
use crate::char::corner::Corner;
use crate::char::deck::{self, number};
use crate::char::measure::{self, Crossings, Edge, Thresholds, Timing};
use std::sync::Mutex;

use crate::spice::{self, Job, Simulator};

pub const SAMPLE: &str = include_str!("../../decks/sample.sp");
pub const SAMPLE_POINT: &str = include_str!("../../decks/sample_point.sp");
pub const SAMPLE_DISABLE: &str = include_str!("../../decks/sample_disable.sp");
pub const SAMPLE_DISABLE_POINT: &str = include_str!("../../decks/sample_disable_point.sp");

pub const DRAWN_PARAMETERS: [&str; 4] = ["delvto", "factuo", "l", "w"];

// each point's timing for every sample, and each sample's draws
pub type Sampled = (Vec<Vec<Timing>>, Vec<Vec<f64>>);

pub const FEWEST_SAMPLES: usize = 50;
pub const MOST_SAMPLES: usize = 200;

// The corner's section that a seed draws from: local variation from _mismatch, global from _stat.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub enum Variation {
    #[default]
    Local,
    Global,
}

impl Variation {
    pub fn section(self, corner_section: &str) -> String {
        match self {
            Variation::Local => format!("{corner_section}_mismatch"),
            Variation::Global => format!("{corner_section}_stat"),
        }
    }
}

pub fn check_samples(samples: usize) -> Result<(), String> {
    if (FEWEST_SAMPLES..=MOST_SAMPLES).contains(&samples) {
        Ok(())
    } else {
        Err(format!(
            "{samples} samples asked for; the count must lie from {FEWEST_SAMPLES} to {MOST_SAMPLES}"
        ))
    }
}

pub struct Setup<'a> {
    pub simulator: &'a Simulator,
    pub corner: &'a Corner,
    pub thresholds: Thresholds,
    pub workers: usize,
    pub usage: Mutex<Usage>,
    // the section a seed draws from, and the global multipliers a seeded deck prints
    pub variation: Variation,
    pub multipliers: Vec<String>,
}

// decks run and read from the cache, and the largest resident size of one ngspice run
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Usage {
    pub decks_run: usize,
    pub decks_cached: usize,
    pub cpu_seconds: f64,
    pub peak_megabytes: f64,
}

impl<'a> Setup<'a> {
    pub fn new(
        simulator: &'a Simulator,
        corner: &'a Corner,
        thresholds: Thresholds,
        workers: usize,
    ) -> Setup<'a> {
        Setup {
            simulator,
            corner,
            thresholds,
            workers,
            usage: Mutex::new(Usage::default()),
            variation: Variation::Local,
            multipliers: Vec::new(),
        }
    }

    // Seeds draw from the corner's _stat section, and each seeded deck prints the drawn value
    // of every multiplier named.
    pub fn global(mut self, multipliers: &[String]) -> Setup<'a> {
        self.variation = Variation::Global;
        self.multipliers = multipliers.to_vec();
        self
    }

    pub fn usage(&self) -> Usage {
        *self.usage.lock().expect("usage lock")
    }
}

// one transient of one arc, side state and edge at one slew and load
#[derive(Clone, Debug, PartialEq)]
pub struct SamplePoint {
    pub kind: Kind,
    pub input: String,
    pub output: String,
    pub state: State,
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub step: f64,
    pub stop: f64,
    pub change: Change,
}

// A parameter step of the sensitivity method: a threshold shift through the gate-series source
// of one transistor, or an instance parameter set by alter after reset.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Change {
    pub shift: Option<(String, f64)>,
    pub alter: Option<Alter>,
    pub multiplier: Option<Multiplied>,
}

// A global multiplier of the corner's nominal section set through alterparam, which holds
// until it is set again, so the deck sets it back to nominal at the next point.
#[derive(Clone, Debug, PartialEq)]
pub struct Multiplied {
    pub name: String,
    pub value: f64,
    pub nominal: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Alter {
    pub device: String,
    pub parameter: String,
    pub value: f64,
}

// The devices of a deck: the kit's cell netlist, or a copy of the cell's subckt with a
// threshold source in series with every gate, named by the shift parameters it holds.
#[derive(Clone, Copy, Debug)]
pub enum Devices<'a> {
    Kit,
    Copy {
        subckt: &'a str,
        shifts: &'a [String],
    },
}

pub fn shift_name(transistor: &str) -> String {
    format!("shift_{transistor}")
}

fn level_name(pin: &str, end: &str) -> String {
    format!("{end}_{}", pin.to_lowercase())
}

// A seed draws a sample from the section of the setup's variation, and no seed is the
// nominal corner.
fn section(setup: &Setup, seed: Option<u64>) -> String {
    match seed {
        Some(_) => setup.variation.section(setup.corner.section),
        None => setup.corner.section.to_string(),
    }
}

pub fn multiplier_name(position: usize) -> String {
    format!("global_{position}")
}

// a source at each multiplier's value, so an operating point can print it
pub(super) fn multiplier_sources(multipliers: &[String]) -> Vec<String> {
    multipliers
        .iter()
        .enumerate()
        .map(|(position, name)| {
            let node = multiplier_name(position);
            format!("v{node} {node} 0 {{{name}}}")
        })
        .collect()
}

pub fn read_multipliers(
    values: &std::collections::BTreeMap<String, f64>,
    count: usize,
) -> Result<Vec<f64>, String> {
    (0..count)
        .map(|position| {
            let name = format!("draw_{}", multiplier_name(position));
            values
                .get(&name)
                .copied()
                .ok_or_else(|| format!("ngspice printed no {name}"))
        })
        .collect()
}

// ngspice prints 7 digits unless told, and the smallest sigma of the kit's _stat section is
// 1e-9 of its nominal value.
pub(super) fn multiplier_lines(multipliers: &[String]) -> String {
    if multipliers.is_empty() {
        return String::new();
    }
    let mut lines = "op\nset numdgt=15\n".to_string();
    for position in 0..multipliers.len() {
        let node = multiplier_name(position);
        lines.push_str(&format!("let draw_{node} = v({node})\nprint draw_{node}\n"));
    }
    lines
}

fn seed_option(seed: Option<u64>) -> String {
    seed.map(|seed| format!(".option seed={seed}"))
        .unwrap_or_default()
}

fn level_parameters(cell: &Cell) -> Vec<String> {
    cell.inputs
        .iter()
        .flat_map(|pin| {
            [
                format!("{}=0", level_name(pin, "start")),
                format!("{}=0", level_name(pin, "end")),
            ]
        })
        .collect()
}

fn input_sources(cell: &Cell, thresholds: &Thresholds) -> Vec<String> {
    cell.inputs
        .iter()
        .map(|pin| {
            let (start, end) = (level_name(pin, "start"), level_name(pin, "end"));
            format!(
                "vin_{} {pin} 0 pwl(0 {{{start}}} {})",
                pin.to_lowercase(),
                thresholds.pwl(&number(RAMP_START), "tfull", &start, &end)
            )
        })
        .collect()
}

pub fn draw_name(transistor: &Transistor, parameter: &str) -> String {
    format!("draw_{}_{parameter}", transistor.name)
}

// The kit's model subckt holds the device as n followed by the model's name.
fn draw_lines(transistors: &[Transistor]) -> String {
    let mut lines = String::new();
    for transistor in transistors {
        for parameter in DRAWN_PARAMETERS {
            let name = draw_name(transistor, parameter);
            lines.push_str(&format!(
                "let {name} = @n.xdut.{}.n{}[{parameter}]\nprint {name}\n",
                transistor.name, transistor.model
            ));
        }
    }
    lines
}

// Every input has a ramp source whose start and end levels are parameters, so one deck can
// drive any arc and side state of the cell from point to point. A seed gives a mismatch
// sample, and no seed the nominal corner.
pub fn sample_deck(
    setup: &Setup,
    cell: &Cell,
    points: &[SamplePoint],
    seed: Option<u64>,
    draws: &[Transistor],
) -> Result<String, String> {
    sample_deck_with(setup, cell, points, seed, draws, Devices::Kit)
}

pub fn sample_deck_with(
    setup: &Setup,
    cell: &Cell,
    points: &[SamplePoint],
    seed: Option<u64>,
    draws: &[Transistor],
    devices: Devices,
) -> Result<String, String> {
    let shifts: &[String] = match devices {
        Devices::Kit => &[],
        Devices::Copy { shifts, .. } => shifts,
    };
    if seed.is_some() && !shifts.is_empty() {
        return Err(format!(
            "{}: a sample deck of drawn devices takes no parameter steps",
            cell.name
        ));
    }
    let [output] = &cell.outputs[..] else {
        return Err(format!(
            "{}: sigma decks take cells with one output",
            cell.name
        ));
    };
    let vdd = setup.corner.vdd;
    let thresholds = &setup.thresholds;
    // Enable points start from Z precharged by .ic and disable points hold Z with a source,
    // so each kind has decks of its own.
    let Some(kind) = points.first().map(|point| point.kind) else {
        return Err(format!("{}: a sample deck without points", cell.name));
    };
    if points.iter().any(|point| point.kind != kind) {
        return Err(format!(
            "{}: a sample deck holds points of one kind of arc",
            cell.name
        ));
    }
    if seed.is_some() && points.iter().any(|point| point.change.multiplier.is_some()) {
        return Err(format!(
            "{}: a sample deck of drawn devices takes no multiplier steps",
            cell.name
        ));
    }
    let mut blocks = String::new();
    let mut previous: Option<&Multiplied> = None;
    for (k, point) in points.iter().enumerate() {
        if point.output != output.name || !cell.inputs.contains(&point.input) {
            return Err(format!(
                "{}: no arc from {} to {}",
                cell.name, point.input, point.output
            ));
        }
        let mut levels = Vec::new();
        for pin in &cell.inputs {
            let (start, end) = if *pin == point.input {
                match point.input_edge {
                    Edge::Rise => (0.0, vdd),
                    Edge::Fall => (vdd, 0.0),
                }
            } else {
                let high = point
                    .state
                    .iter()
                    .find(|(name, _)| name == pin)
                    .map(|(_, high)| *high)
                    .ok_or_else(|| format!("{}: side input {pin} has no value", cell.name))?;
                let level = if high { vdd } else { 0.0 };
                (level, level)
            };
            levels.push(format!(
                "alterparam {}={}",
                level_name(pin, "start"),
                number(start)
            ));
            levels.push(format!(
                "alterparam {}={}",
                level_name(pin, "end"),
                number(end)
            ));
        }
        let (lower, upper) = thresholds.slew_levels(point.output_edge);
        if kind == Kind::Disable {
            levels.push(format!(
                "alterparam hold={}",
                number(vdd * disable_hold_share(point.output_edge))
            ));
        }
        if kind == Kind::Enable {
            let start = match point.output_edge {
                Edge::Rise => 0.0,
                Edge::Fall => vdd,
            };
            levels.push(format!("alterparam precharge={}", number(start)));
        }
        if let Some((name, _)) = &point.change.shift {
            if !shifts.contains(name) {
                return Err(format!("{}: no threshold source {name}", cell.name));
            }
        }
        if point.change.alter.is_some() && matches!(devices, Devices::Kit) {
            return Err(format!(
                "{}: parameter steps need the copy of the cell's subckt",
                cell.name
            ));
        }
        let multiplier = point.change.multiplier.as_ref();
        if let Some(before) = previous {
            if multiplier.is_none_or(|now| now.name != before.name) {
                levels.push(format!(
                    "alterparam {}={}",
                    before.name,
                    number(before.nominal)
                ));
            }
        }
        if let Some(now) = multiplier {
            levels.push(format!("alterparam {}={}", now.name, number(now.value)));
        }
        previous = multiplier;
        for name in shifts {
            let value = match &point.change.shift {
                Some((shifted, value)) if shifted == name => *value,
                _ => 0.0,
            };
            levels.push(format!("alterparam {name}={}", number(value)));
        }
        // reset builds the instances afresh and drops an alter made before it
        let mut reset = "reset".to_string();
        if let Some(alter) = &point.change.alter {
            reset.push_str(&format!(
                "\nalter {}[{}] = {}",
                alter.device,
                alter.parameter,
                number(alter.value)
            ));
        }
        let mut values = vec![
            (
                "ramp",
                number(thresholds.ramp_time(point.input_edge, point.slew)),
            ),
            ("levels", levels.join("\n")),
            ("step", number(point.step)),
            ("stop", number(point.stop)),
            ("name", format!("p{k}")),
            ("input", point.input.clone()),
            (
                "input_level",
                number(vdd * thresholds.delay_level(point.input_edge, true)),
            ),
            ("input_edge", point.input_edge.word().to_string()),
            ("reset", reset),
        ];
        let template = if kind == Kind::Disable {
            values.extend([
                ("ramp_start", number(RAMP_START)),
                ("end_share", number(DISABLE_END_SHARE)),
                ("lower_share", number(lower)),
                ("upper_share", number(upper)),
            ]);
            SAMPLE_DISABLE_POINT
        } else {
            values.extend([
                ("load", number(point.load)),
                ("output", point.output.clone()),
                (
                    "output_level",
                    number(vdd * thresholds.delay_level(point.output_edge, false)),
                ),
                ("lower_level", number(vdd * lower)),
                ("upper_level", number(vdd * upper)),
                ("output_edge", point.output_edge.word().to_string()),
            ]);
            SAMPLE_POINT
        };
        blocks.push_str(&deck::render(template, &values)?);
    }
    let mut sources = input_sources(cell, thresholds);
    if seed.is_some() {
        blocks.push_str(&draw_lines(draws));
        sources.extend(multiplier_sources(&setup.multipliers));
        blocks.push_str(&multiplier_lines(&setup.multipliers));
    }
    let mut parameters = level_parameters(cell);
    parameters.extend(shifts.iter().map(|name| format!("{name}=0")));
    if kind == Kind::Enable {
        parameters.push("precharge=0".to_string());
        sources.push(format!(".ic v({})={{precharge}}", output.name));
    }
    deck::render(
        if kind == Kind::Disable {
            SAMPLE_DISABLE
        } else {
            SAMPLE
        },
        &[
            ("cell", cell.name.clone()),
            (
                "netlist",
                match devices {
                    Devices::Kit => ".include sg13g2_stdcell.spice".to_string(),
                    Devices::Copy { subckt, .. } => subckt.trim_end().to_string(),
                },
            ),
            (
                "sample",
                match (seed, devices) {
                    (Some(seed), _) => format!("sample seed {seed}"),
                    (None, Devices::Kit) => "nominal".to_string(),
                    (None, Devices::Copy { .. }) => "parameter steps".to_string(),
                },
            ),
            ("section", section(setup, seed)),
            ("seed_option", seed_option(seed)),
            ("temperature", number(setup.corner.temperature)),
            ("vdd", number(vdd)),
            ("levels", parameters.join(" ")),
            ("sources", sources.join("\n")),
            ("ports", cell.ports.join(" ")),
            ("output", output.name.clone()),
            ("points", blocks.trim_end().to_string()),
        ],
    )
}

// Runs one deck a sample, with seeds seed, seed + 1 and so on, and returns each point's timing
// for every sample in order. A sample whose measurement fails fails the run.
pub fn run_samples(
    setup: &Setup,
    cell: &Cell,
    points: &[SamplePoint],
    samples: usize,
    seed: u64,
) -> Result<Vec<Vec<Timing>>, String> {
    let seeds: Vec<Option<u64>> = (0..samples).map(|k| Some(seed + k as u64)).collect();
    Ok(run_decks(setup, cell, points, &seeds, &[])?.0)
}

// As run_samples, and also returns each sample's drawn parameters of every transistor, in the
// order of the transistors and of DRAWN_PARAMETERS.
pub fn run_direct(
    setup: &Setup,
    cell: &Cell,
    points: &[SamplePoint],
    samples: usize,
    seed: u64,
    transistors: &[Transistor],
) -> Result<Sampled, String> {
    if transistors.is_empty() {
        return Err(format!("{}: no transistor to print draws of", cell.name));
    }
    let seeds: Vec<Option<u64>> = (0..samples).map(|k| Some(seed + k as u64)).collect();
    run_decks(setup, cell, points, &seeds, transistors)
}

// As run_samples from the setup's _stat section, and also returns each sample's drawn value of
// every multiplier of the setup.
pub fn run_global(
    setup: &Setup,
    cell: &Cell,
    points: &[SamplePoint],
    seeds: &[u64],
) -> Result<Sampled, String> {
    if setup.variation != Variation::Global || setup.multipliers.is_empty() {
        return Err(format!(
            "{}: a global run needs the _stat section and multipliers to print",
            cell.name
        ));
    }
    let seeds: Vec<Option<u64>> = seeds.iter().map(|seed| Some(*seed)).collect();
    run_decks(setup, cell, points, &seeds, &[])
}

// each point's timing at the nominal corner, in decks of at most NOMINAL_POINTS points that
// run side by side
pub fn run_nominal(
    setup: &Setup,
    cell: &Cell,
    points: &[SamplePoint],
) -> Result<Vec<Timing>, String> {
    let decks: Vec<(&[SamplePoint], Option<u64>)> = points
        .chunks(NOMINAL_POINTS)
        .map(|chunk| (chunk, None))
        .collect();
    Ok(run_jobs(setup, cell, &decks, &[], Devices::Kit, "nominal")?
        .into_iter()
        .flat_map(|(timings, _)| timings)
        .collect())
}

pub const NOMINAL_POINTS: usize = 16;

fn run_decks(
    setup: &Setup,
    cell: &Cell,
    points: &[SamplePoint],
    seeds: &[Option<u64>],
    transistors: &[Transistor],
) -> Result<Sampled, String> {
    let decks: Vec<(&[SamplePoint], Option<u64>)> =
        seeds.iter().map(|seed| (points, *seed)).collect();
    let results = run_jobs(setup, cell, &decks, transistors, Devices::Kit, "samples")?;
    let mut timings = vec![Vec::with_capacity(seeds.len()); points.len()];
    let mut draws = Vec::new();
    for (seed, (found, drawn)) in seeds.iter().zip(results) {
        for (j, timing) in found.into_iter().enumerate() {
            timings[j].push(timing);
        }
        if seed.is_some() && !(transistors.is_empty() && setup.multipliers.is_empty()) {
            draws.push(drawn);
        }
    }
    Ok((timings, draws))
}

// Runs one deck of parameter steps for each set of points, every deck in one pool, and returns
// each set's timings in order.
pub fn run_steps(
    setup: &Setup,
    cell: &Cell,
    decks: &[Vec<SamplePoint>],
    devices: Devices,
) -> Result<Vec<Vec<Timing>>, String> {
    if matches!(devices, Devices::Kit) {
        return Err(format!(
            "{}: parameter steps need the copy of the cell's subckt",
            cell.name
        ));
    }
    let jobs: Vec<(&[SamplePoint], Option<u64>)> =
        decks.iter().map(|points| (&points[..], None)).collect();
    Ok(
        run_jobs(setup, cell, &jobs, &[], devices, "parameter steps")?
            .into_iter()
            .map(|(timings, _)| timings)
            .collect(),
    )
}

// An operating point of a sample deck prints the sample's drawn parameters, the same draws as a
// transient deck of that seed, since only the netlist decides them.
pub fn draws_deck(
    setup: &Setup,
    cell: &Cell,
    seed: Option<u64>,
    transistors: &[Transistor],
) -> Result<String, String> {
    let [output] = &cell.outputs[..] else {
        return Err(format!(
            "{}: sigma decks take cells with one output",
            cell.name
        ));
    };
    let levels = level_parameters(cell);
    deck::render(
        SAMPLE,
        &[
            ("cell", cell.name.clone()),
            ("netlist", ".include sg13g2_stdcell.spice".to_string()),
            (
                "sample",
                match seed {
                    Some(seed) => format!("draws of seed {seed}"),
                    None => "nominal parameters".to_string(),
                },
            ),
            ("section", section(setup, seed)),
            ("seed_option", seed_option(seed)),
            ("temperature", number(setup.corner.temperature)),
            ("vdd", number(setup.corner.vdd)),
            ("levels", levels.join(" ")),
            ("sources", input_sources(cell, &setup.thresholds).join("\n")),
            ("ports", cell.ports.join(" ")),
            ("output", output.name.clone()),
            (
                "points",
                format!("op\n{}", draw_lines(transistors).trim_end()),
            ),
        ],
    )
}

// The parameters of every transistor for each seed, in the order of the transistors and of
// DRAWN_PARAMETERS. No seed gives the nominal values.
pub fn run_draws(
    setup: &Setup,
    cell: &Cell,
    seeds: &[Option<u64>],
    transistors: &[Transistor],
) -> Result<Vec<Vec<f64>>, String> {
    if transistors.is_empty() {
        return Err(format!("{}: no transistor to print draws of", cell.name));
    }
    let mut jobs = Vec::with_capacity(seeds.len());
    for seed in seeds {
        jobs.push(Job {
            label: format!("{} {}", cell.name, describe_seed(seed)),
            deck: draws_deck(setup, cell, *seed, transistors)?,
        });
    }
    let outcomes = spice::run_all(setup.simulator, jobs, setup.workers, "kelt sigma", "draws");
    count_usage(setup, &outcomes);
    let mut draws = Vec::with_capacity(seeds.len());
    for (seed, outcome) in seeds.iter().zip(outcomes) {
        let outcome =
            outcome.map_err(|error| format!("{} {}: {error}", cell.name, describe_seed(seed)))?;
        draws.push(read_draws(cell, seed, &outcome.values, transistors)?);
    }
    Ok(draws)
}

fn describe_seed(seed: &Option<u64>) -> String {
    match seed {
        Some(seed) => format!("sample seed {seed}"),
        None => "nominal run".to_string(),
    }
}

pub(super) fn count_usage(setup: &Setup, outcomes: &[Result<spice::Outcome, String>]) {
    let mut usage = setup.usage.lock().expect("usage lock");
    for outcome in outcomes.iter().flatten() {
        if outcome.cached {
            usage.decks_cached += 1;
        } else {
            usage.decks_run += 1;
            usage.cpu_seconds += outcome.cpu_seconds;
            usage.peak_megabytes = usage.peak_megabytes.max(outcome.peak_megabytes);
        }
    }
}

fn read_draws(
    cell: &Cell,
    seed: &Option<u64>,
    values: &std::collections::BTreeMap<String, f64>,
    transistors: &[Transistor],
) -> Result<Vec<f64>, String> {
    let mut drawn = Vec::new();
    for transistor in transistors {
        for parameter in DRAWN_PARAMETERS {
            let name = draw_name(transistor, parameter);
            let value = values
                .get(&name)
                .copied()
                .ok_or_else(|| format!("{} {}: no {name}", cell.name, describe_seed(seed)))?;
            drawn.push(value);
        }
    }
    Ok(drawn)
}

// one job a deck; each result holds the deck's timing of every point and, for a seed, its draws
fn run_jobs(
    setup: &Setup,
    cell: &Cell,
    decks: &[(&[SamplePoint], Option<u64>)],
    transistors: &[Transistor],
    devices: Devices,
    stage: &str,
) -> Result<Vec<(Vec<Timing>, Vec<f64>)>, String> {
    for point in decks.iter().flat_map(|(points, _)| points.iter()) {
        if point.step <= 0.0 || point.stop <= RAMP_START {
            return Err(format!(
                "{}: a point has no usable step or stop time",
                cell.name
            ));
        }
    }
    let mut jobs = Vec::with_capacity(decks.len());
    for (points, seed) in decks {
        jobs.push(Job {
            label: format!("{} {}", cell.name, describe_seed(seed)),
            deck: sample_deck_with(setup, cell, points, *seed, transistors, devices)?,
        });
    }
    let outcomes = spice::run_all(setup.simulator, jobs, setup.workers, "kelt sigma", stage);
    count_usage(setup, &outcomes);
    let mut results = Vec::with_capacity(decks.len());
    for ((points, seed), outcome) in decks.iter().zip(outcomes) {
        let describe = describe_seed(seed);
        let outcome = outcome.map_err(|error| format!("{} {describe}: {error}", cell.name))?;
        let mut drawn = if seed.is_some() && !transistors.is_empty() {
            read_draws(cell, seed, &outcome.values, transistors)?
        } else {
            Vec::new()
        };
        if seed.is_some() {
            drawn.extend(
                read_multipliers(&outcome.values, setup.multipliers.len())
                    .map_err(|error| format!("{} {describe}: {error}", cell.name))?,
            );
        }
        let timings = read_timings(&setup.thresholds, &cell.name, points, seed, &outcome.values)?;
        results.push((timings, drawn));
    }
    Ok(results)
}

// Every point's timing from one deck's printed values. A crossing that was not found fails,
// naming the cell, the point and the seed.
pub fn read_timings(
    thresholds: &Thresholds,
    cell: &str,
    points: &[SamplePoint],
    seed: &Option<u64>,
    values: &std::collections::BTreeMap<String, f64>,
) -> Result<Vec<Timing>, String> {
    let describe = describe_seed(seed);
    let mut timings = Vec::with_capacity(points.len());
    for (j, point) in points.iter().enumerate() {
        let get = |suffix: &str| {
            values
                .get(&format!("p{j}_{suffix}"))
                .copied()
                .ok_or_else(|| {
                    format!(
                        "{cell} {} to {} at {:e} s and {:e} F, {describe}: no {suffix}",
                        point.input, point.output, point.slew, point.load,
                    )
                })
        };
        let crossings = Crossings {
            input: get("tin")?,
            output: get("tout")?,
            lower: get("tlower")?,
            upper: get("tupper")?,
        };
        // the driver current of a disable falls, whichever edge its table describes
        let edge = match point.kind {
            Kind::Disable => Edge::Fall,
            _ => point.output_edge,
        };
        let timing = measure::timing(thresholds, edge, &crossings)
            .map_err(|message| format!("{cell} {describe}: {message}"))?;
        timings.push(timing);
    }
    Ok(timings)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point() -> SamplePoint {
        SamplePoint {
            kind: Kind::Combinational,
            input: "A".to_string(),
            output: "Y".to_string(),
            state: State::default(),
            input_edge: Edge::Rise,
            output_edge: Edge::Fall,
            slew: 1e-10,
            load: 1e-14,
            step: 1e-12,
            stop: 1e-9,
            change: Change::default(),
        }
    }

    // A sample whose output never crossed its threshold, and one whose crossings give a
    // negative transition, fail the run with their seed.
    #[test]
    fn a_missing_or_failed_sample_names_its_seed() {
        let thresholds = crate::char::measure::tests::kit_like();
        let mut values: std::collections::BTreeMap<String, f64> = [
            ("p0_tin", 100e-12),
            ("p0_tout", 130e-12),
            ("p0_tlower", 140e-12),
            ("p0_tupper", 120e-12),
        ]
        .into_iter()
        .map(|(name, value)| (name.to_string(), value))
        .collect();
        let found =
            read_timings(&thresholds, "sg13g2_inv_1", &[point()], &Some(7), &values).unwrap();
        assert!((found[0].delay - 30e-12).abs() < 1e-18);
        assert!((found[0].transition - 20e-12).abs() < 1e-18);

        values.remove("p0_tout");
        let missing =
            read_timings(&thresholds, "sg13g2_inv_1", &[point()], &Some(7), &values).unwrap_err();
        assert!(missing.contains("sample seed 7: no tout"), "{missing}");

        values.insert("p0_tout".to_string(), 130e-12);
        values.insert("p0_tlower".to_string(), 110e-12);
        let failed =
            read_timings(&thresholds, "sg13g2_inv_1", &[point()], &Some(12), &values).unwrap_err();
        assert!(failed.contains("sg13g2_inv_1 sample seed 12"), "{failed}");
    }

    #[test]
    fn sample_count_limits() {
        assert!(check_samples(49).is_err());
        assert!(check_samples(50).is_ok());
        assert!(check_samples(200).is_ok());
        assert!(check_samples(201).unwrap_err().contains("from 50 to 200"));
    }
}
