use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::histogram::{self, Histogram};
use super::lvf::{self, GroupSigma, SigmaTable, TimingKey};
use super::mc::{self, Change, SamplePoint, Setup, Usage, DRAWN_PARAMETERS};
use super::mismatch::Mismatch;
use super::sensitivity::Model;
use super::stats::{correlation, slowest, spread, Spread};
use crate::char::arcs::{arcs, Arc, Kind, Sense, State};
use crate::char::cell::{describe, subckt_transistors, Cell, KitFiles, Transistor};
use crate::char::corner::{self, Corner};
use crate::char::engine::{policy_step, policy_stop};
use crate::char::grid::{choose_axes, midpoint, unseen_points};
use crate::char::measure::{self, Edge, Thresholds};
use crate::liberty::interp::lookup;
use crate::liberty::scale::format_number;
use crate::liberty::view::{Library, Table, Timing};
use crate::liberty::{self, unquote, Document, Statement};
use crate::spice::Simulator;

// A sigma entry must lie within this of a direct run at the gate's points.
pub const GATE_BOUND: f64 = 2e-12;
// A midpoint joins the sigma grid where interpolation misses it by more than this.
pub const REFINE_BOUND: f64 = 1e-12;
// histogram bins in ps
pub const HISTOGRAM_BIN: f64 = 0.1;
pub const FIRST_POINTS: usize = 4;
pub const MOST_POINTS: usize = 8;
// The gate's direct runs take this many samples from the table's first seed.
pub const DIRECT_SAMPLES: usize = 200;

pub struct Options {
    pub library: PathBuf,
    pub method: String,
    pub samples: usize,
    pub seed: u64,
    pub output: PathBuf,
    // PIN or CELL/PIN, every group when empty
    pub related_pin: Vec<String>,
    pub screen_only: bool,
    pub build: PathBuf,
    pub workers: Option<usize>,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub delay: Spread,
    pub transition: Spread,
    pub correlation: f64,
}

// a point of one group and output edge, in seconds and farads
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct PointKey {
    pub group: usize,
    pub edge: Edge,
    slew: u64,
    load: u64,
}

impl PointKey {
    pub(super) fn new(group: usize, edge: Edge, slew: f64, load: f64) -> PointKey {
        PointKey {
            group,
            edge,
            slew: slew.to_bits(),
            load: load.to_bits(),
        }
    }

    pub fn slew(&self) -> f64 {
        f64::from_bits(self.slew)
    }

    pub fn load(&self) -> f64 {
        f64::from_bits(self.load)
    }
}

pub(super) struct Group {
    pub(super) key: TimingKey,
    pub(super) arc: Arc,
    timing: Timing,
    pub(super) slews: Vec<f64>,
    pub(super) loads: Vec<f64>,
    // the nominal tables' indices, where the sensitivity method's sigma tables start
    pub(super) index_1: Vec<f64>,
    pub(super) index_2: Vec<f64>,
    // the output pin's own capacitance for rise and fall, which the load index includes
    own: [f64; 2],
}

pub struct GroupResult {
    pub label: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    // points simulated, and those at which delay and transition take other side states
    pub points: usize,
    pub states_differ: usize,
    pub gate: Vec<GateEntry>,
    pub verdict: GateVerdict,
}

// One entry of the gate: the table interpolated at the point against the direct run of
// DIRECT_SAMPLES samples, with the parts of their difference.
#[derive(Clone, Debug, PartialEq)]
pub struct GateEntry {
    pub label: String,
    pub table: f64,
    pub direct: f64,
    pub standard_error: f64,
    // the table less the method's own value at the point
    pub interpolation: f64,
    // the linear model on the direct run's first samples less their Monte Carlo value
    pub linearisation: Option<f64>,
    // the direct run's first samples less all of them
    pub sampling: f64,
    pub closed_form: Option<f64>,
}

impl GateEntry {
    pub fn error(&self) -> f64 {
        self.table - self.direct
    }
}

// The parts add up to the table less the direct run: interpolation from the table to the
// method's own value, linearisation from the linear model to Monte Carlo on the same draws,
// and sampling from the first samples to all of them.
#[allow(clippy::too_many_arguments)]
pub fn gate_entry(
    label: String,
    table: f64,
    first: f64,
    direct: f64,
    linearised: Option<f64>,
    closed_form: Option<f64>,
    standard_error: f64,
) -> GateEntry {
    let linearisation = linearised.map(|linear| linear - first);
    let interpolation = table - linearised.unwrap_or(first);
    GateEntry {
        label,
        table,
        direct,
        standard_error,
        interpolation,
        linearisation,
        sampling: first - direct,
        closed_form,
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct GateVerdict {
    pub worst: usize,
    pub passed: bool,
}

// Every sample count is judged against the direct run, so a table of fewer samples carries its
// sampling error into the figure.
pub fn gate(entries: &[GateEntry]) -> Result<GateVerdict, String> {
    if entries.is_empty() {
        return Err("the gate has no entry".to_string());
    }
    if let Some(bad) = entries.iter().find(|entry| {
        !entry.table.is_finite()
            || !entry.direct.is_finite()
            || !entry.sampling.is_finite()
            || !entry.interpolation.is_finite()
            || entry.linearisation.is_some_and(|value| !value.is_finite())
    }) {
        return Err(format!("{} has no value", bad.label));
    }
    let worst = (0..entries.len())
        .max_by(|a, b| {
            entries[*a]
                .error()
                .abs()
                .total_cmp(&entries[*b].error().abs())
        })
        .expect("entries are not empty");
    Ok(GateVerdict {
        worst,
        passed: entries[worst].error().abs() <= GATE_BOUND,
    })
}

// a subset of the nominal index with both ends
pub fn sigma_axis(nominal: &[f64]) -> Vec<f64> {
    if nominal.len() <= FIRST_POINTS {
        return nominal.to_vec();
    }
    let last = nominal.len() - 1;
    let mut axis: Vec<f64> = (0..FIRST_POINTS)
        .map(|k| nominal[(k * last + (FIRST_POINTS - 1) / 2) / (FIRST_POINTS - 1)])
        .collect();
    axis.dedup();
    axis
}

pub(super) fn corner_of(doc: &Document, file: &str) -> Result<&'static Corner, String> {
    let comment = doc
        .items
        .iter()
        .find_map(|item| match item {
            Statement::Comment(comment) => Some(comment.text.as_str()),
            _ => None,
        })
        .filter(|text| text.contains("Generated by kelt char"))
        .ok_or_else(|| {
            format!("{file}: not a library written by kelt char (no opening comment from it)")
        })?;
    let corner = comment
        .split_whitespace()
        .skip_while(|word| *word != "--corner")
        .nth(1)
        .ok_or_else(|| format!("{file}: the opening comment names no corner"))?;
    corner::find(corner)
}

fn table<'a>(timing: &'a Timing, kind: &str) -> Result<&'a Table, String> {
    timing
        .tables
        .iter()
        .find(|table| table.kind == kind && table.sigma_type.is_none())
        .ok_or_else(|| format!("timing group at line {} has no {kind}", timing.line))
}

fn kinds(edge: Edge) -> (&'static str, &'static str) {
    match edge {
        Edge::Rise => ("cell_rise", "rise_transition"),
        Edge::Fall => ("cell_fall", "fall_transition"),
    }
}

// The groups of a cell that kelt sigma builds, and a label for each group that it does not.
pub(super) fn groups_of(
    cell: &Cell,
    library: &Library,
) -> Result<(Vec<Group>, Vec<String>), String> {
    let written = library
        .cell(&cell.name)
        .ok_or_else(|| format!("no cell {}", cell.name))?;
    let mut groups = Vec::new();
    let mut not_built = Vec::new();
    for output in &cell.outputs {
        let pin = written
            .pin(&output.name)
            .ok_or_else(|| format!("{}: no pin {}", cell.name, output.name))?;
        let three_state = output
            .three_state
            .as_ref()
            .map(|(_, expression)| expression);
        let cell_arcs = arcs(&output.name, &output.function, three_state);
        let own = if three_state.is_some() {
            let get = |value: Option<f64>, name: &str| {
                value.ok_or_else(|| {
                    format!(
                        "{}/{}: a three-state output without {name}",
                        cell.name, output.name
                    )
                })
            };
            [
                get(pin.rise_capacitance, "rise_capacitance")?,
                get(pin.fall_capacitance, "fall_capacitance")?,
            ]
        } else {
            [0.0, 0.0]
        };
        for timing in &pin.timings {
            let related = unquote(&timing.related_pin);
            let kind = match timing.timing_type.as_deref().map(unquote).as_deref() {
                None | Some("combinational") => Kind::Combinational,
                Some("three_state_enable") => Kind::Enable,
                Some("three_state_disable") => Kind::Disable,
                Some(other) => {
                    not_built.push(format!(
                        "{}/{} from {related}: sigma of {other} groups",
                        cell.name, output.name
                    ));
                    continue;
                }
            };
            let sense = match timing.timing_sense.as_deref() {
                Some("positive_unate") => Sense::Positive,
                Some("negative_unate") => Sense::Negative,
                other => {
                    return Err(format!(
                        "{}/{} from {related}: timing_sense {other:?} is not unate",
                        cell.name, output.name
                    ))
                }
            };
            let when = timing.when.as_ref().map(|when| unquote(when));
            let arc = cell_arcs
                .iter()
                .find(|arc| {
                    arc.kind == kind
                        && arc.input == related
                        && arc.sense == sense
                        && arc.when == when
                })
                .ok_or_else(|| {
                    format!(
                        "{}/{} from {related}: no arc of the function matches the group",
                        cell.name, output.name
                    )
                })?
                .clone();
            let nominal = table(timing, "cell_rise")?;
            groups.push(Group {
                key: TimingKey {
                    cell: cell.name.clone(),
                    pin: output.name.clone(),
                    related_pin: related,
                    timing_type: timing.timing_type.clone(),
                    timing_sense: timing.timing_sense.clone(),
                    when,
                },
                arc,
                timing: timing.clone(),
                slews: sigma_axis(&nominal.index_1),
                loads: sigma_axis(&nominal.index_2),
                index_1: nominal.index_1.clone(),
                index_2: nominal.index_2.clone(),
                own,
            });
        }
    }
    Ok((groups, not_built))
}

pub(super) fn selects(wanted: &str, cell: &str, related_pin: &str) -> bool {
    match wanted.split_once('/') {
        Some((name, pin)) => name == cell && pin == related_pin,
        None => wanted == related_pin,
    }
}

pub(super) fn group_label(group: &Group) -> String {
    format!(
        "{}/{} from {}{}{}",
        group.key.cell,
        group.key.pin,
        group.key.related_pin,
        match group.arc.kind {
            Kind::Combinational => String::new(),
            kind => format!(" {}", kind.liberty()),
        },
        group
            .key
            .when
            .as_ref()
            .map(|when| format!(" when {when}"))
            .unwrap_or_default()
    )
}

// Runs the points of each kind of arc apart, since each kind has decks of its own, and returns
// the results in the order of the points.
fn by_kind<T>(
    points: &[SamplePoint],
    mut run: impl FnMut(&[SamplePoint]) -> Result<Vec<T>, String>,
) -> Result<Vec<T>, String> {
    let mut results: Vec<Option<T>> = points.iter().map(|_| None).collect();
    for kind in [Kind::Combinational, Kind::Enable, Kind::Disable] {
        let positions: Vec<usize> = (0..points.len())
            .filter(|&k| points[k].kind == kind)
            .collect();
        if positions.is_empty() {
            continue;
        }
        let subset: Vec<SamplePoint> = positions.iter().map(|&k| points[k].clone()).collect();
        let found = run(&subset)?;
        if found.len() != subset.len() {
            return Err(format!(
                "{} results for {} points of one kind",
                found.len(),
                subset.len()
            ));
        }
        for (position, result) in positions.into_iter().zip(found) {
            results[position] = Some(result);
        }
    }
    Ok(results
        .into_iter()
        .map(|result| result.expect("every point has a kind"))
        .collect())
}

// every sample's delay and transition at one point in one side state
#[derive(Clone, Debug, PartialEq)]
pub struct Raw {
    pub delays: Vec<f64>,
    pub transitions: Vec<f64>,
}

impl Raw {
    pub fn first(&self, samples: usize) -> Result<Measured, String> {
        Raw::pair(self, self, samples)
    }

    // The delays of one side state and the transitions of another, over the same seeds. A seed
    // draws the same devices in every state, so the correlation is that of the two values that
    // the delay and transition tables hold.
    pub fn pair(delay: &Raw, transition: &Raw, samples: usize) -> Result<Measured, String> {
        let kept = delay.delays.len().min(transition.transitions.len());
        if kept < samples {
            return Err(format!("{kept} samples kept where {samples} are asked for"));
        }
        let (delays, transitions) = (&delay.delays[..samples], &transition.transitions[..samples]);
        Ok(Measured {
            delay: spread(delays)?,
            transition: spread(transitions)?,
            correlation: correlation(delays, transitions)?,
        })
    }
}

// the side states of a point as positions in its arc's states, one for the delay tables and one
// for the transition tables
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct SideStates {
    pub delay: usize,
    pub transition: usize,
}

impl SideStates {
    pub fn differ(&self) -> bool {
        self.delay != self.transition
    }

    // each state to simulate once
    pub fn distinct(&self) -> Vec<usize> {
        if self.differ() {
            vec![self.delay, self.transition]
        } else {
            vec![self.delay]
        }
    }
}

// Each table takes the state of its own largest nominal value, the first of equal ones.
pub fn side_states(nominal: &[measure::Timing]) -> Result<SideStates, String> {
    let delays: Vec<f64> = nominal.iter().map(|timing| timing.delay).collect();
    let transitions: Vec<f64> = nominal.iter().map(|timing| timing.transition).collect();
    Ok(SideStates {
        delay: slowest(&delays)?,
        transition: slowest(&transitions)?,
    })
}

pub(super) struct Runner<'a> {
    pub(super) setup: Setup<'a>,
    pub(super) cell: &'a Cell,
    pub(super) groups: &'a [Group],
    pub(super) samples: usize,
    pub(super) seed: u64,
    pub(super) measured: BTreeMap<PointKey, Measured>,
    pub(super) transients: usize,
    pub(super) draws: Vec<Vec<f64>>,
    pub(super) raw: BTreeMap<(PointKey, usize), Raw>,
    pub(super) states: BTreeMap<PointKey, SideStates>,
}

impl Runner<'_> {
    pub(super) fn sample_point(
        &self,
        key: &PointKey,
        state: Vec<(String, bool)>,
    ) -> Result<SamplePoint, String> {
        let group = &self.groups[key.group];
        let (slew, load) = (f64::from_bits(key.slew), f64::from_bits(key.load));
        let (delay_kind, transition_kind) = kinds(key.edge);
        let look = |kind: &str| -> Result<f64, String> {
            let table = table(&group.timing, kind)?;
            Ok(lookup(
                &table.index_1,
                &table.index_2,
                &table.values,
                slew,
                load,
            ))
        };
        let (delay, transition) = (look(delay_kind)?, look(transition_kind)?.max(1e-12));
        let input_edge = group.arc.input_edge(key.edge);
        let own = match key.edge {
            Edge::Rise => group.own[0],
            Edge::Fall => group.own[1],
        };
        let external = load - own;
        if external <= 0.0 {
            return Err(format!(
                "{}/{}: load {load:e} F does not exceed the pin's own {own:e} F",
                group.key.cell, group.key.pin
            ));
        }
        Ok(SamplePoint {
            kind: group.arc.kind,
            input: group.arc.input.clone(),
            output: group.arc.output.clone(),
            state,
            input_edge,
            output_edge: key.edge,
            slew,
            load: external,
            step: policy_step(transition),
            stop: policy_stop(&self.setup.thresholds, input_edge, slew, delay, transition),
            change: Change::default(),
        })
    }

    // The side states of the delay and the transition tables for each key, from nominal runs of
    // every state where a group has more than one.
    pub(super) fn states(&mut self, keys: &[PointKey]) -> Result<Vec<SideStates>, String> {
        let mut wanted: Vec<PointKey> = keys
            .iter()
            .filter(|key| !self.states.contains_key(key))
            .copied()
            .collect();
        wanted.sort();
        wanted.dedup();
        let mut nominal_points = Vec::new();
        let mut owners = Vec::new();
        for (position, key) in wanted.iter().enumerate() {
            let states = self.groups[key.group].arc.states(key.edge);
            if states.len() > 1 {
                for state in states {
                    nominal_points.push(self.sample_point(key, state.clone())?);
                    owners.push(position);
                }
            }
        }
        let nominal = by_kind(&nominal_points, |subset| {
            mc::run_nominal(&self.setup, self.cell, subset)
        })?;
        self.transients += nominal_points.len();
        for (position, key) in wanted.iter().enumerate() {
            let runs: Vec<measure::Timing> = owners
                .iter()
                .zip(&nominal)
                .filter(|(owner, _)| **owner == position)
                .map(|(_, timing)| *timing)
                .collect();
            let sides = if runs.is_empty() {
                SideStates {
                    delay: 0,
                    transition: 0,
                }
            } else {
                side_states(&runs)?
            };
            self.states.insert(*key, sides);
        }
        Ok(keys.iter().map(|key| self.states[key]).collect())
    }

    // a state of the key's edge by position, the empty state where the arc lists none
    pub(super) fn state(&self, key: &PointKey, position: usize) -> State {
        self.groups[key.group]
            .arc
            .states(key.edge)
            .get(position)
            .cloned()
            .unwrap_or_default()
    }

    // a key's delay from its delay state and transition from its transition state
    pub(super) fn paired(&self, key: &PointKey, samples: usize) -> Result<Measured, String> {
        let sides = self
            .states
            .get(key)
            .ok_or_else(|| format!("no side state at {:e} s and {:e} F", key.slew(), key.load()))?;
        let raw = |state: usize| {
            self.raw.get(&(*key, state)).ok_or_else(|| {
                format!(
                    "no samples of side state {state} at {:e} s and {:e} F",
                    key.slew(),
                    key.load()
                )
            })
        };
        Raw::pair(raw(sides.delay)?, raw(sides.transition)?, samples)
    }

    // Simulates every key not yet measured with the table's sample count.
    pub(super) fn measure(
        &mut self,
        keys: &[PointKey],
        transistors: &[Transistor],
    ) -> Result<(), String> {
        self.measure_with(keys, transistors, self.samples)
    }

    // Simulates every key not yet measured with this many samples, in the side state of each of
    // its tables, and keeps each sample. A state that both tables take is simulated once. Direct
    // runs also print the drawn parameters of the given transistors. The measured entries take
    // the table's first samples.
    pub(super) fn measure_with(
        &mut self,
        keys: &[PointKey],
        transistors: &[Transistor],
        samples: usize,
    ) -> Result<(), String> {
        if samples < self.samples {
            return Err(format!(
                "{} samples asked for a table of {}",
                samples, self.samples
            ));
        }
        let sides = self.states(keys)?;
        let mut wanted: Vec<(PointKey, usize)> = keys
            .iter()
            .zip(sides)
            .flat_map(|(key, sides)| sides.distinct().into_iter().map(|state| (*key, state)))
            .filter(|pair| {
                self.raw
                    .get(pair)
                    .is_none_or(|raw| raw.delays.len() < samples)
            })
            .collect();
        wanted.sort();
        wanted.dedup();
        if wanted.is_empty() {
            return Ok(());
        }
        let mut points = Vec::with_capacity(wanted.len());
        for (key, state) in &wanted {
            points.push(self.sample_point(key, self.state(key, *state))?);
        }

        // the draws are printed by the first kind's decks and are the same in every deck of a seed
        let mut draws = None;
        let timings = by_kind(&points, |subset| {
            if transistors.is_empty() || draws.is_some() {
                return mc::run_samples(&self.setup, self.cell, subset, samples, self.seed);
            }
            let (timings, drawn) = mc::run_direct(
                &self.setup,
                self.cell,
                subset,
                samples,
                self.seed,
                transistors,
            )?;
            draws = Some(drawn);
            Ok(timings)
        })?;
        if let Some(draws) = draws {
            self.draws = draws;
        }
        self.transients += points.len() * samples;
        for (pair, timings) in wanted.iter().zip(timings) {
            let raw = Raw {
                delays: timings.iter().map(|timing| timing.delay).collect(),
                transitions: timings.iter().map(|timing| timing.transition).collect(),
            };
            self.raw.insert(*pair, raw);
        }
        let mut measured: Vec<PointKey> = wanted.iter().map(|(key, _)| *key).collect();
        measured.dedup();
        for key in measured {
            let entries = self.paired(&key, self.samples)?;
            self.measured.insert(key, entries);
        }
        Ok(())
    }
}

// every point of a sigma grid, both edges
pub(super) fn grid_keys(group: usize, slews: &[f64], loads: &[f64]) -> Vec<PointKey> {
    let mut keys = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        for &slew in slews {
            for &load in loads {
                keys.push(PointKey::new(group, edge, slew, load));
            }
        }
    }
    keys
}

pub(super) fn centre_key(
    group: usize,
    edge: Edge,
    slews: &[f64],
    loads: &[f64],
    i: usize,
    j: usize,
) -> PointKey {
    PointKey::new(
        group,
        edge,
        midpoint(slews[i], slews[i + 1]),
        midpoint(loads[j], loads[j + 1]),
    )
}

// an interval's corners: its slews and then its loads
pub(super) type Corners = (f64, f64, f64, f64);
type Sides = [(PointKey, PointKey, PointKey); 2];

// The midpoint of each side of an interval with the two corners it lies between, the sides
// along slew first and then those along load.
fn side_keys(key: &PointKey, (s0, s1, l0, l1): Corners) -> (Sides, Sides) {
    let (mid_slew, mid_load) = (midpoint(s0, s1), midpoint(l0, l1));
    let at = |slew, load| PointKey::new(key.group, key.edge, slew, load);
    (
        [
            (at(mid_slew, l0), at(s0, l0), at(s1, l0)),
            (at(mid_slew, l1), at(s0, l1), at(s1, l1)),
        ],
        [
            (at(s0, mid_load), at(s0, l0), at(s0, l1)),
            (at(s1, mid_load), at(s1, l0), at(s1, l1)),
        ],
    )
}

pub(super) fn side_midpoints(missed: &[(PointKey, Corners)]) -> Vec<PointKey> {
    let mut keys = Vec::new();
    for (key, corners) in missed {
        let (slew_sides, load_sides) = side_keys(key, *corners);
        keys.extend(slew_sides.iter().chain(&load_sides).map(|side| side.0));
    }
    keys
}

// Splits each missed interval along the axis whose side midpoints miss their straight line by
// more than REFINE_BOUND, or along both where both or neither do, while the axis holds fewer
// than most points. Returns whether an axis grew.
pub(super) fn split(
    axes: &mut [(Vec<f64>, Vec<f64>)],
    entries: &BTreeMap<PointKey, Measured>,
    missed: &[(PointKey, Corners)],
    most: usize,
) -> bool {
    let side_misses = |sides: &Sides| {
        sides.iter().any(|(middle, low, high)| {
            let (low, high) = (entries_of(&entries[low]), entries_of(&entries[high]));
            let model: Vec<f64> = (0..4).map(|k| (low[k] + high[k]) / 2.0).collect();
            misses(&model, &entries_of(&entries[middle]))
        })
    };
    let mut grown = false;
    for (key, corners) in missed {
        let (slew_sides, load_sides) = side_keys(key, *corners);
        let choice = choose_axes(side_misses(&slew_sides), side_misses(&load_sides));
        let (s0, s1, l0, l1) = *corners;
        let (slews, loads) = &mut axes[key.group];
        for (axis, value) in [
            (slews, choice.slew.then(|| midpoint(s0, s1))),
            (loads, choice.load.then(|| midpoint(l0, l1))),
        ] {
            if let Some(value) = value {
                if axis.len() < most && !axis.contains(&value) {
                    axis.push(value);
                    axis.sort_by(f64::total_cmp);
                    grown = true;
                }
            }
        }
    }
    grown
}

// the four sigma entries of a point: delay and transition, early and late
pub fn entries_of(measured: &Measured) -> [f64; 4] {
    [
        measured.delay.early,
        measured.delay.late,
        measured.transition.early,
        measured.transition.late,
    ]
}

pub(super) fn interpolate(
    entries: &BTreeMap<PointKey, Measured>,
    group: usize,
    edge: Edge,
    slews: &[f64],
    loads: &[f64],
    slew: f64,
    load: f64,
) -> Result<[f64; 4], String> {
    let mut result = [0.0; 4];
    for (entry, value) in result.iter_mut().enumerate() {
        let values = entry_table(entries, group, edge, slews, loads, entry)?;
        *value = lookup(slews, loads, &values, slew, load);
    }
    Ok(result)
}

// one of the four entries of a group and edge on a sigma grid
pub(super) fn entry_table(
    entries: &BTreeMap<PointKey, Measured>,
    group: usize,
    edge: Edge,
    slews: &[f64],
    loads: &[f64],
    entry: usize,
) -> Result<Vec<Vec<f64>>, String> {
    let mut values = Vec::with_capacity(slews.len());
    for &s in slews {
        let mut row = Vec::with_capacity(loads.len());
        for &l in loads {
            let measured = entries
                .get(&PointKey::new(group, edge, s, l))
                .ok_or_else(|| format!("no sigma at {s:e} s and {l:e} F"))?;
            row.push(entries_of(measured)[entry]);
        }
        values.push(row);
    }
    Ok(values)
}

const ENTRY_NAMES: [&str; 4] = [
    "delay early",
    "delay late",
    "transition early",
    "transition late",
];

pub struct Summary {
    pub usage: Usage,
    pub groups: Vec<GroupResult>,
    pub left_out: Vec<(String, String)>,
    pub not_built: Vec<String>,
    pub transients: usize,
    pub report: PathBuf,
    pub histogram: PathBuf,
    // the sensitivity method's parameters, screening and cost, as report text
    pub sensitivity: String,
}

impl Summary {
    fn add(&mut self, runner: &Runner) {
        self.transients += runner.transients;
        let usage = runner.setup.usage();
        self.usage.decks_run += usage.decks_run;
        self.usage.decks_cached += usage.decks_cached;
        self.usage.cpu_seconds += usage.cpu_seconds;
        self.usage.peak_megabytes = self.usage.peak_megabytes.max(usage.peak_megabytes);
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Method {
    Mc,
    Sensitivity,
}

// the kit's models folder and the file that holds its MOS corner sections
pub const MODELS: &str = "libs.tech/ngspice/models";
pub const CORNER_FILE: &str = "cornerMOSlv.lib";

// the kit's Liberty, LEF and netlist of the corner, as kelt char reads them
pub struct KitViews {
    library: Library,
    library_name: String,
    lef: (String, String),
    pub(super) netlist: (String, String),
}

impl KitViews {
    pub fn read(simulator: &Simulator, corner: &Corner) -> Result<KitViews, String> {
        let files = KitFiles::new(&simulator.kit, corner.kit_liberty);
        let library_name = files.liberty.display().to_string();
        let doc = liberty::read(&files.liberty).map_err(|error| error.to_string())?;
        let library = liberty::library(&doc, &library_name).map_err(|error| error.to_string())?;
        let read = |path: &Path| {
            std::fs::read_to_string(path)
                .map(|text| (text, path.display().to_string()))
                .map_err(|error| format!("{}: {error}", path.display()))
        };
        Ok(KitViews {
            library,
            library_name,
            lef: read(&files.lef)?,
            netlist: read(&files.netlist)?,
        })
    }

    pub fn cell(&self, name: &str) -> Result<Cell, String> {
        describe(
            &self.library,
            &self.library_name,
            (&self.lef.0, &self.lef.1),
            (&self.netlist.0, &self.netlist.1),
            name,
        )
    }

    pub(super) fn transistors(&self, name: &str) -> Result<Vec<Transistor>, String> {
        subckt_transistors(&self.netlist.0, &self.netlist.1, name)
    }
}

// a point misses where any of its four sigma entries lies further than the refinement bound
// from the model
pub fn misses(model: &[f64], measured: &[f64; 4]) -> bool {
    model
        .iter()
        .zip(measured)
        .any(|(a, b)| (a - b).abs() > REFINE_BOUND)
}

pub(super) fn sibling(output: &Path, suffix: &str) -> PathBuf {
    let stem = output
        .file_stem()
        .map(|stem| stem.to_string_lossy().to_string())
        .unwrap_or_default();
    output.with_file_name(format!("{stem}{suffix}"))
}

pub fn run(options: &Options) -> Result<Summary, String> {
    let method = match options.method.as_str() {
        "mc" => Method::Mc,
        "sensitivity" => Method::Sensitivity,
        other => {
            return Err(format!(
                "unknown method {other}; the methods are mc and sensitivity"
            ))
        }
    };
    mc::check_samples(options.samples)?;
    if options.screen_only && method != Method::Sensitivity {
        return Err("--screen-only screens the sensitivity method's parameters".to_string());
    }
    let file = options.library.display().to_string();
    let mut doc = liberty::read(&options.library).map_err(|error| error.to_string())?;
    let corner = corner_of(&doc, &file)?;
    let library = liberty::library(&doc, &file).map_err(|error| error.to_string())?;

    let simulator = Simulator::new(&options.build)?;
    let kit = KitViews::read(&simulator, corner)?;
    let mismatch = match method {
        Method::Mc => None,
        Method::Sensitivity => Some(Mismatch::read(
            &simulator.kit.join(MODELS),
            CORNER_FILE,
            &format!("{}_mismatch", corner.section),
        )?),
    };
    let thresholds: Thresholds = library.thresholds.clone();
    let workers = options
        .workers
        .unwrap_or_else(crate::spice::pool::default_workers);

    let mut summary = Summary {
        usage: Usage::default(),
        groups: Vec::new(),
        left_out: Vec::new(),
        not_built: Vec::new(),
        transients: 0,
        report: sibling(&options.output, ".sigma.txt"),
        histogram: sibling(&options.output, ".gate.png"),
        sensitivity: String::new(),
    };
    let mut written = Vec::new();
    let mut draws = format!(
        "cell,seed,transistor,model,{}\n",
        DRAWN_PARAMETERS.join(",")
    );
    let mut local = format!("{}\n", super::playback::LOCAL_HEADER);

    for wanted in &options.related_pin {
        let found = library.cells.iter().any(|cell| {
            cell.pins.iter().any(|pin| {
                pin.timings
                    .iter()
                    .any(|timing| selects(wanted, &cell.name, &unquote(&timing.related_pin)))
            })
        });
        if !found {
            return Err(format!("{file}: no timing group from pin {wanted}"));
        }
    }

    let mut selected = 0;
    for written_cell in &library.cells {
        let cell = kit.cell(&written_cell.name)?;
        let (mut groups, not_built) = groups_of(&cell, &library)?;
        summary.not_built.extend(not_built);
        if !options.related_pin.is_empty() {
            groups.retain(|group| {
                options
                    .related_pin
                    .iter()
                    .any(|wanted| selects(wanted, &cell.name, &group.key.related_pin))
            });
        }
        if groups.is_empty() {
            continue;
        }
        selected += groups.len();
        let transistors = kit.transistors(&cell.name)?;
        let mut runner = Runner {
            setup: Setup::new(&simulator, corner, thresholds.clone(), workers),
            cell: &cell,
            groups: &groups,
            samples: options.samples,
            seed: options.seed,
            measured: BTreeMap::new(),
            transients: 0,
            draws: Vec::new(),
            raw: BTreeMap::new(),
            states: BTreeMap::new(),
        };

        let mut model = match method {
            Method::Mc => None,
            Method::Sensitivity => Some(Model::new(
                &mut runner,
                &kit.netlist,
                mismatch
                    .as_ref()
                    .expect("the sensitivity method reads the mismatch"),
            )?),
        };
        if let Some(model) = &model {
            let names = |list: &[Transistor]| -> Vec<String> {
                list.iter()
                    .map(|transistor| transistor.name.clone())
                    .collect()
            };
            if names(model.transistors()) != names(&transistors) {
                return Err(format!(
                    "{}: the copy of the subckt and the kit netlist list other transistors",
                    cell.name
                ));
            }
        }
        if options.screen_only {
            if let Some(model) = &mut model {
                model.screen(&mut runner)?;
                summary
                    .sensitivity
                    .push_str(&model.screening_report(&cell.name, &groups));
                runner.transients += model.steps.transients;
            }
            summary.add(&runner);
            continue;
        }
        let axes = match &mut model {
            None => mc_axes(&mut runner)?,
            Some(model) => model.refine(&mut runner)?,
        };

        // gate at one-third points with the table's first seed
        let mut gate_keys = Vec::new();
        for (position, (slews, loads)) in axes.iter().enumerate() {
            for (slew, load) in unseen_points(slews, loads) {
                for edge in [Edge::Rise, Edge::Fall] {
                    gate_keys.push(PointKey::new(position, edge, slew, load));
                }
            }
        }
        runner.measure_with(&gate_keys, &transistors, DIRECT_SAMPLES)?;
        if runner.draws.len() != DIRECT_SAMPLES {
            return Err(format!(
                "{}: the direct runs gave draws of {} samples, not {DIRECT_SAMPLES}",
                cell.name,
                runner.draws.len(),
            ));
        }
        for (k, drawn) in runner.draws.iter().enumerate() {
            for (transistor, values) in transistors.iter().zip(drawn.chunks(DRAWN_PARAMETERS.len()))
            {
                draws.push_str(&format!(
                    "{},{},{},{},{:e},{:e},{:e},{:e}\n",
                    cell.name,
                    options.seed + k as u64,
                    transistor.name,
                    transistor.model,
                    values[0],
                    values[1],
                    values[2],
                    values[3]
                ));
            }
        }
        if let Some(model) = &mut model {
            model.gate(&mut runner, &gate_keys)?;
        }
        let table_entries: &BTreeMap<PointKey, Measured> = match &model {
            None => &runner.measured,
            Some(model) => &model.entries,
        };

        for (position, group) in groups.iter().enumerate() {
            let (slews, loads) = &axes[position];
            let label = group_label(group);
            let mut entries = Vec::new();
            for key in gate_keys.iter().filter(|key| key.group == position) {
                let (slew, load) = (key.slew(), key.load());
                let table =
                    interpolate(table_entries, position, key.edge, slews, loads, slew, load)?;
                let direct = runner.paired(key, DIRECT_SAMPLES)?;
                let first = runner.paired(key, options.samples)?;
                let (linearised, closed) = match &model {
                    None => (None, None),
                    Some(model) => (Some(model.linearised[key]), Some(model.closed[key])),
                };
                let errors = [
                    direct.delay.early_error,
                    direct.delay.late_error,
                    direct.transition.early_error,
                    direct.transition.late_error,
                ];
                for entry in 0..4 {
                    entries.push(gate_entry(
                        format!(
                            "{} {} at {:.4} ns, {:.4} pF",
                            key.edge.word(),
                            ENTRY_NAMES[entry],
                            slew * 1e9,
                            load * 1e12
                        ),
                        table[entry],
                        entries_of(&first)[entry],
                        entries_of(&direct)[entry],
                        linearised.map(|measured| entries_of(&measured)[entry]),
                        closed.map(|sigmas| sigmas[entry / 2]),
                        errors[entry],
                    ));
                }
            }
            let verdict = gate(&entries)?;
            if verdict.passed {
                let mut tables = Vec::new();
                for edge in [Edge::Rise, Edge::Fall] {
                    let (delay_kind, transition_kind) = kinds(edge);
                    for (kind, pick) in [(delay_kind, 0usize), (transition_kind, 2usize)] {
                        let grid = |side: usize| {
                            entry_table(table_entries, position, edge, slews, loads, pick + side)
                        };
                        tables.push(SigmaTable {
                            kind: kind.to_string(),
                            index_1: slews.clone(),
                            index_2: loads.clone(),
                            early: grid(0)?,
                            late: grid(1)?,
                        });
                    }
                    for &s in slews {
                        for &l in loads {
                            let measured = table_entries[&PointKey::new(position, edge, s, l)];
                            local.push_str(&format!(
                                "{},{},{},{},{},{},{},{},{:.6},{:.6},{:.6}\n",
                                cell.name,
                                group.key.pin,
                                group.key.related_pin,
                                group.arc.kind.liberty(),
                                group.key.when.clone().unwrap_or_default(),
                                edge.word(),
                                format_number(s * 1e9, 6),
                                format_number(l * 1e12, 6),
                                measured.delay.sigma * 1e12,
                                measured.transition.sigma * 1e12,
                                measured.correlation
                            ));
                        }
                    }
                }
                written.push(GroupSigma {
                    key: group.key.clone(),
                    tables,
                });
            } else {
                let worst = &entries[verdict.worst];
                summary.left_out.push((
                    label.clone(),
                    format!(
                        "{} is {:.3} ps in the table and {:.3} ps in the direct run",
                        worst.label,
                        worst.table * 1e12,
                        worst.direct * 1e12
                    ),
                ));
            }
            let sides: Vec<&SideStates> = runner
                .states
                .iter()
                .filter(|(key, _)| key.group == position)
                .map(|(_, sides)| sides)
                .collect();
            summary.groups.push(GroupResult {
                label,
                slews: slews.clone(),
                loads: loads.clone(),
                points: sides.len(),
                states_differ: sides.iter().filter(|sides| sides.differ()).count(),
                gate: entries,
                verdict,
            });
        }
        if let Some(model) = &model {
            summary
                .sensitivity
                .push_str(&model.report(&cell.name, &groups, &axes));
            runner.transients += model.steps.transients;
        }
        summary.add(&runner);
    }

    if selected == 0 {
        return Err(format!(
            "{file}: no timing group{} for kelt sigma",
            if options.related_pin.is_empty() {
                String::new()
            } else {
                format!(" from pin {}", options.related_pin.join(", "))
            }
        ));
    }
    if options.screen_only {
        crate::files::write_atomically(&summary.report, &report(&summary, options))?;
        return Ok(summary);
    }
    lvf::write(&mut doc, &file, &written)?;
    doc.items.insert(
        1,
        Statement::Comment(crate::liberty::Comment {
            text: format!(
                "/* Sigma added by kelt sigma --method {} --samples {} --seed {} */",
                options.method, options.samples, options.seed
            ),
            line: 0,
        }),
    );
    crate::files::write_atomically(&sibling(&options.output, ".local.csv"), &local)?;
    crate::files::write_atomically(&sibling(&options.output, ".draws.csv"), &draws)?;
    let figures: Vec<f64> = summary
        .groups
        .iter()
        .flat_map(|group| group.gate.iter().map(|entry| entry.error() * 1e12))
        .collect();
    let picture = histogram::draw(&Histogram {
        title: format!(
            "kelt sigma --method {} --samples {} --seed {}: table less direct run",
            options.method, options.samples, options.seed
        ),
        values: figures,
        bin: HISTOGRAM_BIN,
        bound: GATE_BOUND * 1e12,
        unit: "error (ps)".to_string(),
    })?;
    crate::files::write_bytes_atomically(&summary.histogram, &picture)?;
    crate::files::write_atomically(&summary.report, &report(&summary, options))?;
    crate::files::write_atomically(&options.output, &liberty::write(&doc))?;
    Ok(summary)
}

// The Monte Carlo method's own sigma grid: a subset of the nominal index, refined where a
// centre misses by more than REFINE_BOUND.
fn mc_axes(runner: &mut Runner) -> Result<Vec<(Vec<f64>, Vec<f64>)>, String> {
    let mut axes: Vec<(Vec<f64>, Vec<f64>)> = runner
        .groups
        .iter()
        .map(|group| (group.slews.clone(), group.loads.clone()))
        .collect();
    let mut checked: Vec<PointKey> = Vec::new();
    loop {
        let mut keys = Vec::new();
        for (position, (slews, loads)) in axes.iter().enumerate() {
            keys.extend(grid_keys(position, slews, loads));
        }
        runner.measure(&keys, &[])?;

        // centre of every interval not checked yet
        let mut centres = Vec::new();
        for (position, (slews, loads)) in axes.iter().enumerate() {
            for i in 0..slews.len() - 1 {
                for j in 0..loads.len() - 1 {
                    for edge in [Edge::Rise, Edge::Fall] {
                        let key = centre_key(position, edge, slews, loads, i, j);
                        if !checked.contains(&key) {
                            centres.push(key);
                        }
                    }
                }
            }
        }
        if centres.is_empty() {
            break;
        }
        runner.measure(&centres, &[])?;
        checked.extend(&centres);

        // judge every centre on the axes it was taken from
        let mut missed = Vec::new();
        for key in &centres {
            let (slews, loads) = &axes[key.group];
            let (slew, load) = (f64::from_bits(key.slew), f64::from_bits(key.load));
            let model = interpolate(
                &runner.measured,
                key.group,
                key.edge,
                slews,
                loads,
                slew,
                load,
            )?;
            if misses(&model, &entries_of(&runner.measured[key])) {
                let i = slews.partition_point(|&known| known < slew);
                let j = loads.partition_point(|&known| known < load);
                let corners = (slews[i - 1], slews[i], loads[j - 1], loads[j]);
                missed.push((*key, corners));
            }
        }

        // a group whose axes are both full cannot grow, so its sides are not simulated
        missed.retain(|(key, _)| {
            let (slews, loads) = &axes[key.group];
            slews.len() < MOST_POINTS || loads.len() < MOST_POINTS
        });
        runner.measure(&side_midpoints(&missed), &[])?;
        let grown = split(&mut axes, &runner.measured, &missed, MOST_POINTS);
        if !grown {
            break;
        }
    }

    Ok(axes)
}

fn report(summary: &Summary, options: &Options) -> String {
    let usage = &summary.usage;
    let mut text = format!(
        "command        kelt sigma {} --method {} --samples {} --seed {}{}{}\ntransients     {}\ndecks          {} run, {} from the cache\ncpu a deck     {:.2} s (ngspice CPU time over decks run)\npeak memory    {:.1} MB (largest resident size of one ngspice run)\n{}\n",
        options.library.display(),
        options.method,
        options.samples,
        options.seed,
        options
            .related_pin
            .iter()
            .map(|pin| format!(" --related-pin {pin}"))
            .collect::<String>(),
        if options.screen_only { " --screen-only" } else { "" },
        summary.transients,
        usage.decks_run,
        usage.decks_cached,
        if usage.decks_run > 0 {
            usage.cpu_seconds / usage.decks_run as f64
        } else {
            0.0
        },
        usage.peak_megabytes,
        if options.screen_only {
            String::new()
        } else {
            format!(
                "gate           {} ps at one-third points against {DIRECT_SAMPLES} samples from seed {}\nhistogram      {}\n",
                GATE_BOUND * 1e12,
                options.seed,
                summary
                    .histogram
                    .file_name()
                    .map(|name| name.to_string_lossy().to_string())
                    .unwrap_or_default(),
            )
        },
    );
    text.push_str(&summary.sensitivity);
    if summary.groups.is_empty() {
        return text;
    }
    text.push_str(
        "Gate entries in ps: the table interpolated at the point, the direct run, their error and its parts.\n\
         interpolation is the table less the method's own value at the point, linearisation the linear model\n\
         on the direct run's first samples less their Monte Carlo value, sampling the first samples less all\n\
         of them, and closed the tutorial's closed form with the kit's sigmas.\n\n",
    );
    for group in &summary.groups {
        let worst = &group.gate[group.verdict.worst];
        text.push_str(&format!(
            "{}: sigma grid {}x{}, delay and transition side states differ at {} of {} points simulated, worst {} table {:.3} ps, direct {:.3} ps, error {:.3} ps (interpolation {:.3}, linearisation {}, sampling {:.3}), standard error {:.3} ps, {}\n",
            group.label,
            group.slews.len(),
            group.loads.len(),
            group.states_differ,
            group.points,
            worst.label,
            worst.table * 1e12,
            worst.direct * 1e12,
            worst.error() * 1e12,
            worst.interpolation * 1e12,
            worst
                .linearisation
                .map(|value| format!("{:.3}", value * 1e12))
                .unwrap_or_else(|| "none".to_string()),
            worst.sampling * 1e12,
            worst.standard_error * 1e12,
            if group.verdict.passed { "pass" } else { "left out" }
        ));
        for entry in &group.gate {
            text.push_str(&format!(
                "  {:<44} table {:>8.3}  direct {:>8.3}  error {:>7.3}  interpolation {:>7.3}  linearisation {:>7}  sampling {:>7.3}  standard error {:>6.3}  closed {:>7}\n",
                entry.label,
                entry.table * 1e12,
                entry.direct * 1e12,
                entry.error() * 1e12,
                entry.interpolation * 1e12,
                entry
                    .linearisation
                    .map(|value| format!("{:.3}", value * 1e12))
                    .unwrap_or_else(|| "none".to_string()),
                entry.sampling * 1e12,
                entry.standard_error * 1e12,
                entry
                    .closed_form
                    .map(|value| format!("{:.3}", value * 1e12))
                    .unwrap_or_else(|| "none".to_string()),
            ));
        }
    }
    for item in &summary.not_built {
        text.push_str(&format!("not built: {item}\n"));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn entry(table: f64, direct: f64) -> GateEntry {
        gate_entry("x".to_string(), table, direct, direct, None, None, 0.1e-12)
    }

    // 200 samples whose first 100 have a larger spread than all of them
    fn direct_samples() -> Raw {
        let delays: Vec<f64> = (0..200)
            .map(|k| {
                let offset = ((k * 37) % 200) as f64 - 99.5;
                let scale = if k < 100 { 0.3e-12 } else { 0.2e-12 };
                100e-12 + offset * scale / 57.7
            })
            .collect();
        let transitions = delays.iter().map(|delay| delay * 0.5 + 1e-12).collect();
        Raw {
            delays,
            transitions,
        }
    }

    fn nominal(values: &[(f64, f64)]) -> Vec<measure::Timing> {
        values
            .iter()
            .map(|&(delay, transition)| measure::Timing { delay, transition })
            .collect()
    }

    #[test]
    fn each_table_takes_the_state_of_its_largest_nominal_value() {
        let apart = side_states(&nominal(&[(117e-12, 26e-12), (108e-12, 30e-12)])).unwrap();
        assert_eq!(
            apart,
            SideStates {
                delay: 0,
                transition: 1
            }
        );
        assert!(apart.differ());
        assert_eq!(apart.distinct(), [0, 1]);

        let reversed = side_states(&nominal(&[(108e-12, 30e-12), (117e-12, 26e-12)])).unwrap();
        assert_eq!(
            reversed,
            SideStates {
                delay: 1,
                transition: 0
            }
        );
        assert_eq!(reversed.distinct(), [1, 0]);

        // the first of equal ones
        let tied = nominal(&[(90e-12, 20e-12), (100e-12, 30e-12), (100e-12, 30e-12)]);
        let found = side_states(&tied).unwrap();
        assert_eq!(
            found,
            SideStates {
                delay: 1,
                transition: 1
            }
        );
        assert!(!found.differ());
        assert_eq!(found.distinct(), [1]);

        assert!(side_states(&[]).is_err());
        assert!(side_states(&nominal(&[(1e-12, f64::NAN)])).is_err());
    }

    // Delays 1 to 5 ps in one state and transitions 2, 1, 4, 3, 5 ps in the other correlate by
    // 0.8, while the first state's own transitions, twice its delays, correlate by 1.
    #[test]
    fn pairs_take_the_delay_and_the_transition_of_their_own_states() {
        let delay_state = Raw {
            delays: vec![1e-12, 2e-12, 3e-12, 4e-12, 5e-12],
            transitions: vec![2e-12, 4e-12, 6e-12, 8e-12, 10e-12],
        };
        let transition_state = Raw {
            delays: vec![9e-12; 5],
            transitions: vec![2e-12, 1e-12, 4e-12, 3e-12, 5e-12],
        };
        let paired = Raw::pair(&delay_state, &transition_state, 5).unwrap();
        let own = delay_state.first(5).unwrap();
        assert_eq!(paired.delay, own.delay);
        assert_eq!(
            paired.transition,
            spread(&transition_state.transitions).unwrap()
        );
        assert!((paired.correlation - 0.8).abs() < 1e-12);
        assert!((own.correlation - 1.0).abs() < 1e-12);
        assert!(Raw::pair(&delay_state, &transition_state, 6)
            .unwrap_err()
            .contains("5 samples kept"));
    }

    #[test]
    fn related_pin_alone_or_with_its_cell() {
        assert!(selects("A", "sg13g2_inv_1", "A"));
        assert!(selects("A", "sg13g2_xnor2_1", "A"));
        assert!(!selects("B", "sg13g2_inv_1", "A"));
        assert!(selects("sg13g2_inv_1/A", "sg13g2_inv_1", "A"));
        assert!(!selects("sg13g2_inv_1/A", "sg13g2_xnor2_1", "A"));
        assert!(!selects("sg13g2_inv_1/B", "sg13g2_inv_1", "A"));
    }

    #[test]
    fn gate_bound_of_two_picoseconds() {
        assert!(gate(&[entry(11.99e-12, 10e-12)]).unwrap().passed);
        assert!(!gate(&[entry(12.01e-12, 10e-12)]).unwrap().passed);
        assert!(!gate(&[entry(7.99e-12, 10e-12)]).unwrap().passed);
    }

    // At N = 100 the table is built on the first 100 seeds, so the sampling part joins the
    // figure and the same table error against all 200 seeds decides.
    #[test]
    fn gate_at_two_hundred_and_one_hundred_samples() {
        let raw = direct_samples();
        let all = raw.first(200).unwrap().delay.late;
        for samples in [200, 100] {
            let first = raw.first(samples).unwrap().delay.late;
            for (table, passes) in [
                (all + 1.99e-12, true),
                (all + 2.01e-12, false),
                (all - 2.01e-12, false),
            ] {
                let judged = gate_entry("late".to_string(), table, first, all, None, None, 0.1e-12);
                assert!((judged.sampling - (first - all)).abs() < 1e-18);
                assert!(
                    (judged.interpolation + judged.sampling - judged.error()).abs() < 1e-18,
                    "parts of {judged:?}"
                );
                assert_eq!(gate(&[judged]).unwrap().passed, passes, "{samples} samples");
            }
            if samples == 100 {
                assert!(
                    (first - all).abs() > 0.01e-12,
                    "the first 100 differ from all 200"
                );
            }
        }
    }

    #[test]
    fn linearisation_is_a_part_of_the_error() {
        let judged = gate_entry(
            "x".to_string(),
            10e-12,
            9e-12,
            8.5e-12,
            Some(9.4e-12),
            Some(9.2e-12),
            0.1e-12,
        );
        assert!((judged.linearisation.unwrap() - 0.4e-12).abs() < 1e-18);
        assert!((judged.interpolation - 0.6e-12).abs() < 1e-18);
        assert!((judged.sampling - 0.5e-12).abs() < 1e-18);
        assert!(
            (judged.interpolation + judged.linearisation.unwrap() + judged.sampling
                - judged.error())
            .abs()
                < 1e-18
        );
    }

    #[test]
    fn gate_worst_in_both_orders() {
        let small = entry(10.5e-12, 10e-12);
        let large = entry(8.5e-12, 10e-12);
        assert_eq!(gate(&[small.clone(), large.clone()]).unwrap().worst, 1);
        assert_eq!(gate(&[large, small]).unwrap().worst, 0);
    }

    #[test]
    fn gate_needs_values() {
        assert!(gate(&[]).is_err());
        assert!(gate(&[entry(f64::NAN, 10e-12)]).is_err());
        let no_linear = gate_entry(
            "x".to_string(),
            1e-12,
            1e-12,
            1e-12,
            Some(f64::NAN),
            None,
            0.0,
        );
        assert!(gate(&[no_linear]).is_err());
        let short = Raw {
            delays: vec![1.0; 100],
            transitions: vec![1.0; 100],
        };
        assert!(short.first(200).unwrap_err().contains("100 samples kept"));
    }

    // A table whose corners all differ, read off its grid in both axes and in its last interval.
    #[test]
    fn sigma_entries_interpolate_off_the_grid() {
        let slews = [0.1e-9, 0.3e-9, 0.7e-9];
        let loads = [0.01e-12, 0.05e-12, 0.2e-12];
        let value = |s: f64, l: f64| 1e-12 + 3.0 * s * 1e-3 + 20.0 * l + 4e10 * s * l;
        let mut entries = BTreeMap::new();
        for &s in &slews {
            for &l in &loads {
                let spread = |scale: f64| Spread {
                    mean: 0.0,
                    sigma: value(s, l) * scale,
                    early: value(s, l) * scale,
                    late: value(s, l) * scale * 1.5,
                    sigma_error: 0.0,
                    early_error: 0.0,
                    late_error: 0.0,
                };
                entries.insert(
                    PointKey::new(0, Edge::Rise, s, l),
                    Measured {
                        delay: spread(1.0),
                        transition: spread(2.0),
                        correlation: 0.5,
                    },
                );
            }
        }
        // bilinear on each interval is exact for this surface
        for (slew, load) in [(0.2e-9, 0.03e-12), (0.5e-9, 0.1e-12), (0.6e-9, 0.15e-12)] {
            let found = interpolate(&entries, 0, Edge::Rise, &slews, &loads, slew, load).unwrap();
            let expected = value(slew, load);
            for (found, scale) in found.iter().zip([1.0, 1.5, 2.0, 3.0]) {
                assert!(
                    (found - expected * scale).abs() < 1e-6 * expected,
                    "{found:e} at {slew:e} s, {load:e} F"
                );
            }
        }
        assert!(
            interpolate(&entries, 0, Edge::Fall, &slews, &loads, 0.2e-9, 0.03e-12)
                .unwrap_err()
                .contains("no sigma")
        );
    }

    #[test]
    fn refinement_bound_of_one_picosecond() {
        let measured = [5e-12, 5e-12, 2e-12, 2e-12];
        let near = [5.99e-12, 5e-12, 2e-12, 2e-12];
        let far = [5e-12, 5e-12, 2e-12, 0.99e-12];
        assert!(!misses(&near, &measured));
        assert!(misses(&far, &measured));
        assert!(misses(&[6.01e-12, 5e-12, 2e-12, 2e-12], &measured));
        assert!(misses(&[3.99e-12, 5e-12, 2e-12, 2e-12], &measured));
    }

    // The sample deck's capacitor is the load index less Z's own capacitance of that edge,
    // 6.72258 - 5.72258 fF for rise and 6.72258 - 5.12814 fF for fall in the committed sample.
    #[test]
    fn three_state_points_take_the_load_less_the_pin_capacitance() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("samples/kelt_mos_tt.lib");
        let doc = liberty::read(&path).unwrap();
        let library = liberty::library(&doc, "sample").unwrap();
        let build = std::env::temp_dir().join(format!("kelt-sigma-own-{}", std::process::id()));
        let simulator = Simulator::new(&build).unwrap();
        let corner = corner::find("mos_tt").unwrap();
        let kit = KitViews::read(&simulator, corner).unwrap();
        let cell = kit.cell("sg13g2_ebufn_2").unwrap();
        let (groups, not_built) = groups_of(&cell, &library).unwrap();
        let kinds: Vec<(&str, Kind)> = groups
            .iter()
            .map(|group| (group.key.related_pin.as_str(), group.arc.kind))
            .collect();
        assert_eq!(
            kinds,
            [
                ("A", Kind::Combinational),
                ("TE_B", Kind::Enable),
                ("TE_B", Kind::Disable)
            ]
        );
        assert!(not_built.is_empty());
        assert_eq!(
            groups[0].arc.rise_states,
            vec![vec![("TE_B".to_string(), false)]]
        );
        let runner = Runner {
            setup: Setup::new(&simulator, corner, library.thresholds.clone(), 1),
            cell: &cell,
            groups: &groups,
            samples: 200,
            seed: 1,
            measured: BTreeMap::new(),
            transients: 0,
            draws: Vec::new(),
            raw: BTreeMap::new(),
            states: BTreeMap::new(),
        };
        let (slew, load) = (groups[0].slews[0], groups[0].loads[0]);
        assert!((load - 6.72254e-15).abs() < 1e-20);
        let rise = runner
            .sample_point(&PointKey::new(0, Edge::Rise, slew, load), Vec::new())
            .unwrap();
        let fall = runner
            .sample_point(&PointKey::new(0, Edge::Fall, slew, load), Vec::new())
            .unwrap();
        assert!(
            (rise.load - 1.0e-15).abs() < 1e-20,
            "rise load {}",
            rise.load
        );
        assert!(
            (fall.load - 1.53208e-15).abs() < 1e-20,
            "fall load {}",
            fall.load
        );
        let too_light =
            runner.sample_point(&PointKey::new(0, Edge::Rise, slew, 5.0e-15), Vec::new());
        assert!(too_light
            .unwrap_err()
            .contains("does not exceed the pin's own"));
        let _ = std::fs::remove_dir_all(&build);
    }

    #[test]
    fn sigma_axis_keeps_both_ends() {
        let nominal = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0];
        assert_eq!(sigma_axis(&nominal), [1.0, 4.0, 7.0, 10.0]);
        let seven = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0];
        assert_eq!(sigma_axis(&seven), [1.0, 3.0, 5.0, 7.0]);
        assert_eq!(sigma_axis(&[1.0, 2.0, 3.0]), [1.0, 2.0, 3.0]);
    }
}
