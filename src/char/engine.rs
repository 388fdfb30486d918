use std::collections::{BTreeMap, HashMap, HashSet};

use super::arcs::{Arc, Kind, State};
use super::bench::{Context, Point, Series, RAMP_START};
use super::cell::Cell;
use super::conditions::{describe, difference, Difference, Sample};
use super::gate::{self, Check, StepCheck, StepVerdict, Verdict};
use super::grid;
use super::measure::{kinds_of, Edge, TableKind, Thresholds, Timing, TABLE_KINDS};
use crate::liberty::interp::lookup;

// The pilot only gives the first estimates of delay and transition, so the lightest load is
// run at 2 ps for 1 ns after the input threshold and the heaviest at 10 ps for 5 ns. A window
// that proves too short is tripled like any other.
const PILOT_WINDOWS: [(f64, f64); 2] = [(2e-12, 1e-9), (10e-12, 5e-9)];
const STOP_TRIES: usize = 3;
const STEP_TRIES: usize = 2;
const STEP_SLACK: f64 = 1.25;

// A group without `when` carries at each point the largest value over its side states, taken
// for each table on its own. Of equal values the first state is kept.
pub fn slowest(values: &[f64]) -> Option<(usize, f64)> {
    let mut best: Option<(usize, f64)> = None;
    for (index, &value) in values.iter().enumerate() {
        if best.is_none_or(|(_, known)| value > known) {
            best = Some((index, value));
        }
    }
    best
}

pub fn policy_step(transition: f64) -> f64 {
    (transition / 50.0).clamp(0.05e-12, 20e-12)
}

// The output has settled well before a slow ramp ends, so the window runs from the input's
// delay threshold rather than from the end of the ramp.
pub fn policy_stop(
    thresholds: &Thresholds,
    input_edge: Edge,
    slew: f64,
    delay: f64,
    transition: f64,
) -> f64 {
    RAMP_START
        + thresholds.input_crossing(input_edge, slew)
        + 2.0 * (delay.max(0.0) + transition)
        + 20e-12
}

type Key = (u64, u64);
type Candidates = Vec<(f64, f64)>;
type Table = Vec<Vec<f64>>;

fn key(slew: f64, load: f64) -> Key {
    (slew.to_bits(), load.to_bits())
}

// the states that are slowest in at least one of the sets of values, one value a state each
pub fn slowest_somewhere(sets: &[Vec<f64>], states: usize) -> Vec<bool> {
    let mut kept = vec![false; states];
    for values in sets {
        if let Some((index, _)) = slowest(values) {
            kept[index] = true;
        }
    }
    kept
}

// the grid values that enclose a value, one where it lies on the axis
fn bracket(axis: &[f64], value: f64) -> Option<Vec<f64>> {
    if axis.contains(&value) {
        return Some(vec![value]);
    }
    let above = axis.partition_point(|&known| known < value);
    if above == 0 || above == axis.len() {
        return None;
    }
    Some(vec![axis[above - 1], axis[above]])
}

#[derive(Clone, Copy, Debug)]
pub struct Measured {
    pub timing: Timing,
    pub step: f64,
    pub stop: f64,
}

pub struct Group {
    pub cell: String,
    pub arc: Arc,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub state_slews: Vec<f64>,
    pub state_loads: Vec<f64>,
    checked: HashSet<([u64; 4], Edge)>,
    simulated: HashSet<([u64; 4], Edge)>,
    pub limit_reached: bool,
}

impl Group {
    // a group on the first grid, its state grid every other point of each axis
    fn new(cell: &str, arc: Arc, slews: &[f64], loads: Vec<f64>) -> Group {
        Group {
            cell: cell.to_string(),
            arc,
            slews: slews.to_vec(),
            state_slews: grid::every_other(slews),
            state_loads: grid::every_other(&loads),
            loads,
            checked: HashSet::new(),
            simulated: HashSet::new(),
            limit_reached: false,
        }
    }

    pub fn series(&self, edge: Edge) -> Vec<Series> {
        let input_edge = self.arc.input_edge(edge);
        self.arc
            .states(edge)
            .iter()
            .map(|state| Series {
                cell: self.cell.clone(),
                input: self.arc.input.clone(),
                output: self.arc.output.clone(),
                kind: self.arc.kind,
                state: state.clone(),
                input_edge,
                output_edge: edge,
            })
            .collect()
    }

    pub fn all_series(&self) -> Vec<Series> {
        let mut all = self.series(Edge::Rise);
        all.extend(self.series(Edge::Fall));
        all
    }

    pub fn label(&self) -> String {
        let when = self
            .arc
            .when
            .as_ref()
            .map(|when| format!(" when {when}"))
            .unwrap_or_default();
        let kind = match self.arc.kind {
            Kind::Combinational => String::new(),
            kind => format!(" {}", kind.liberty()),
        };
        format!(
            "{} {} to {} {}{}{}",
            self.cell,
            self.arc.input,
            self.arc.output,
            self.arc.sense.liberty(),
            kind,
            when
        )
    }
}

#[derive(Clone, Debug)]
pub struct TableReport {
    pub kind: TableKind,
    pub values: Vec<Vec<f64>>,
    pub centres: Verdict,
    pub unseen: Verdict,
    pub step: StepVerdict,
}

// Each centre holds the two tables of its edge in the order of kinds_of.
#[derive(Clone, Debug)]
pub struct CentreAudit {
    pub cell: String,
    pub label: String,
    pub centres: Vec<(Edge, Vec<Check>)>,
    pub unmeasured: Vec<(f64, f64, Edge)>,
}

#[derive(Clone, Debug)]
pub struct GroupReport {
    pub label: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub limit_reached: bool,
    pub centres_simulated: usize,
    pub centres_skipped: usize,
    pub tables: Vec<TableReport>,
}

struct Attempt {
    series: Series,
    slew: f64,
    load: f64,
    step: f64,
    stop: f64,
    stop_tries: usize,
    step_tries: usize,
}

pub struct Engine<'a> {
    pub context: &'a Context<'a>,
    pub cells: BTreeMap<String, Cell>,
    pub groups: Vec<Group>,
    points: HashMap<(Series, Key), Measured>,
    pilot: HashMap<(Series, Key), Timing>,
    halved: HashMap<(Series, Key), Timing>,
    pub failed: BTreeMap<String, String>,
}

impl<'a> Engine<'a> {
    pub fn new(
        context: &'a Context<'a>,
        cells: BTreeMap<String, Cell>,
        slews: &[f64],
    ) -> Result<Engine<'a>, String> {
        let mut groups = Vec::new();
        for cell in cells.values() {
            for output in &cell.outputs {
                let loads = grid::load_axis(&context.template_loads, output.max_capacitance)
                    .map_err(|error| format!("{}: {error}", cell.name))?;
                for arc in super::arcs::arcs(
                    &output.name,
                    &output.function,
                    output
                        .three_state
                        .as_ref()
                        .map(|(_, expression)| expression),
                ) {
                    // A disable is timed into a held output, so its tables do not depend on the
                    // load and two load points carry them.
                    let loads = match arc.kind {
                        Kind::Disable => vec![loads[0], loads[loads.len() - 1]],
                        _ => loads.clone(),
                    };
                    groups.push(Group::new(&cell.name, arc, slews, loads));
                }
            }
        }
        Ok(Engine {
            context,
            cells,
            groups,
            points: HashMap::new(),
            pilot: HashMap::new(),
            halved: HashMap::new(),
            failed: BTreeMap::new(),
        })
    }

    pub fn live_cells(&self) -> impl Iterator<Item = &Cell> {
        self.cells
            .values()
            .filter(|cell| !self.failed.contains_key(&cell.name))
    }

    fn live(&self, group: &Group) -> bool {
        !self.failed.contains_key(&group.cell)
    }

    fn fail(&mut self, cell: &str, reason: String) {
        self.failed.entry(cell.to_string()).or_insert(reason);
    }

    fn stop_time(&self, series: &Series, slew: f64, delay: f64, transition: f64) -> f64 {
        policy_stop(
            &self.context.thresholds,
            series.input_edge,
            slew,
            delay,
            transition,
        )
    }

    fn estimate(&self, group: &Group, series: &Series, slew: f64, load: f64) -> Timing {
        let from_grid = self.grid_values(series, &group.slews, &group.loads);
        let (slews, loads, delays, transitions) = match from_grid {
            Some((delays, transitions)) => (
                group.slews.clone(),
                group.loads.clone(),
                delays,
                transitions,
            ),
            None => {
                let slews = vec![group.slews[0], *group.slews.last().unwrap()];
                let loads = vec![group.loads[0], *group.loads.last().unwrap()];
                let mut delays = vec![vec![0.0; 2]; 2];
                let mut transitions = vec![vec![0.0; 2]; 2];
                for (i, &s) in slews.iter().enumerate() {
                    for (j, &l) in loads.iter().enumerate() {
                        let timing = self.pilot[&(series.clone(), key(s, l))];
                        delays[i][j] = timing.delay;
                        transitions[i][j] = timing.transition;
                    }
                }
                (slews, loads, delays, transitions)
            }
        };
        Timing {
            delay: lookup(&slews, &loads, &delays, slew, load),
            transition: lookup(&slews, &loads, &transitions, slew, load).max(1e-12),
        }
    }

    fn grid_values(&self, series: &Series, slews: &[f64], loads: &[f64]) -> Option<(Table, Table)> {
        let mut delays = Vec::new();
        let mut transitions = Vec::new();
        for &s in slews {
            let mut delay_row = Vec::new();
            let mut transition_row = Vec::new();
            for &l in loads {
                let measured = self.points.get(&(series.clone(), key(s, l)))?;
                delay_row.push(measured.timing.delay);
                transition_row.push(measured.timing.transition);
            }
            delays.push(delay_row);
            transitions.push(transition_row);
        }
        Some((delays, transitions))
    }

    pub fn pilot(&mut self) {
        let mut attempts = Vec::new();
        for group in self.groups.iter().filter(|group| self.live(group)) {
            let slews = [group.slews[0], *group.slews.last().unwrap()];
            let loads = [group.loads[0], *group.loads.last().unwrap()];
            for series in group.all_series() {
                for &slew in &slews {
                    for (&load, (step, settle)) in loads.iter().zip(PILOT_WINDOWS) {
                        if self.pilot.contains_key(&(series.clone(), key(slew, load))) {
                            continue;
                        }
                        let stop = RAMP_START
                            + self.context.input_crossing(series.input_edge, slew)
                            + settle;
                        attempts.push(Attempt {
                            series: series.clone(),
                            slew,
                            load,
                            step,
                            stop,
                            stop_tries: 0,
                            step_tries: STEP_TRIES,
                        });
                    }
                }
            }
        }
        attempts.sort_by(|a, b| a.series.cmp(&b.series));
        attempts.dedup_by(|a, b| a.series == b.series && a.slew == b.slew && a.load == b.load);
        let results = self.attempt(attempts, "pilot", false);
        for (point, measured) in self.keep(results, "pilot") {
            self.pilot.insert(point, measured.timing);
        }
    }

    fn keep(
        &mut self,
        results: Vec<(Attempt, Result<Measured, String>)>,
        stage: &str,
    ) -> Vec<((Series, Key), Measured)> {
        let mut kept = Vec::new();
        for (attempt, result) in results {
            match result {
                Ok(measured) => kept.push((
                    (attempt.series.clone(), key(attempt.slew, attempt.load)),
                    measured,
                )),
                Err(error) => {
                    let reason = format!(
                        "{stage} of {} to {} {}: {error}",
                        attempt.series.input,
                        attempt.series.output,
                        attempt.series.output_edge.word()
                    );
                    self.fail(&attempt.series.cell, reason);
                }
            }
        }
        kept
    }

    fn attempt(
        &self,
        mut pending: Vec<Attempt>,
        stage: &str,
        check_step: bool,
    ) -> Vec<(Attempt, Result<Measured, String>)> {
        let mut done = Vec::new();
        let mut round = 0;
        while !pending.is_empty() {
            round += 1;
            let requests: Vec<(Series, Point)> = pending
                .iter()
                .map(|attempt| {
                    (
                        attempt.series.clone(),
                        Point {
                            slew: attempt.slew,
                            load: attempt.load,
                            step: attempt.step,
                            stop: attempt.stop,
                        },
                    )
                })
                .collect();
            let label = if round == 1 {
                stage.to_string()
            } else {
                format!("{stage}, retry {}", round - 1)
            };
            let results = self.context.measure(&self.cells, &requests, &label);
            let mut next = Vec::new();
            for (mut attempt, result) in pending.into_iter().zip(results) {
                match result {
                    Ok(timing) => {
                        let required = policy_step(timing.transition);
                        if check_step && attempt.step > STEP_SLACK * required {
                            if attempt.step_tries >= STEP_TRIES {
                                let error = format!(
                                    "step {:e} s is still above one fiftieth of the {:e} s transition after {STEP_TRIES} reruns",
                                    attempt.step, timing.transition
                                );
                                done.push((attempt, Err(error)));
                            } else {
                                attempt.step_tries += 1;
                                attempt.step = required;
                                attempt.stop = attempt.stop.max(self.stop_time(
                                    &attempt.series,
                                    attempt.slew,
                                    timing.delay,
                                    timing.transition,
                                ));
                                next.push(attempt);
                            }
                        } else {
                            let stop = attempt.stop;
                            let step = attempt.step;
                            done.push((attempt, Ok(Measured { timing, step, stop })));
                        }
                    }
                    Err(error)
                        if error.starts_with("measurement failed")
                            && attempt.stop_tries + 1 < STOP_TRIES =>
                    {
                        attempt.stop_tries += 1;
                        attempt.stop = RAMP_START + (attempt.stop - RAMP_START) * 3.0;
                        next.push(attempt);
                    }
                    Err(error) => {
                        let error = format!(
                            "at slew {:e} s and load {:e} F: {error}",
                            attempt.slew, attempt.load
                        );
                        done.push((attempt, Err(error)));
                    }
                }
            }
            pending = next;
        }
        done
    }

    pub fn ensure(&mut self, wanted: Vec<(usize, f64, f64)>, stage: &str) {
        let both = wanted
            .into_iter()
            .flat_map(|(index, slew, load)| {
                [Edge::Rise, Edge::Fall].map(|edge| (index, slew, load, edge))
            })
            .collect();
        self.ensure_edges(both, stage);
    }

    pub fn ensure_edges(&mut self, wanted: Vec<(usize, f64, f64, Edge)>, stage: &str) {
        let results = self.request(wanted, stage);
        for (point, measured) in self.keep(results, stage) {
            self.points.insert(point, measured);
        }
    }

    fn request(
        &self,
        wanted: Vec<(usize, f64, f64, Edge)>,
        stage: &str,
    ) -> Vec<(Attempt, Result<Measured, String>)> {
        let mut seen = HashSet::new();
        let mut attempts = Vec::new();
        for (index, slew, load, edge) in wanted {
            let group = &self.groups[index];
            if !self.live(group) {
                continue;
            }
            for series in self.states_at(group, edge, slew, load) {
                let point_key = (series.clone(), key(slew, load));
                if self.points.contains_key(&point_key) || !seen.insert(point_key) {
                    continue;
                }
                let estimate = self.estimate(group, &series, slew, load);
                attempts.push(Attempt {
                    stop: self.stop_time(&series, slew, estimate.delay, estimate.transition),
                    step: policy_step(estimate.transition),
                    series,
                    slew,
                    load,
                    stop_tries: 0,
                    step_tries: 0,
                });
            }
        }
        self.attempt(attempts, stage, true)
    }

    // Every centre of the final grids that the rule skipped is simulated once and compared with
    // the written tables. A failed run here is reported with the centre and fails no cell, so the
    // library is the one that the run writes without the audit.
    pub fn audit_centres(&mut self) -> (Vec<CentreAudit>, BTreeMap<String, Vec<String>>) {
        let mut wanted = Vec::new();
        for (index, group) in self.groups.iter().enumerate() {
            for (i, j, id) in Self::cells_of(group) {
                for edge in [Edge::Rise, Edge::Fall] {
                    if !group.simulated.contains(&(id, edge)) {
                        wanted.push((
                            index,
                            grid::midpoint(group.slews[i], group.slews[i + 1]),
                            grid::midpoint(group.loads[j], group.loads[j + 1]),
                            edge,
                        ));
                    }
                }
            }
        }
        let mut failures: BTreeMap<String, Vec<String>> = BTreeMap::new();
        let results = self.request(wanted.clone(), "skipped centres");
        for (attempt, result) in results {
            match result {
                Ok(measured) => {
                    self.points
                        .insert((attempt.series, key(attempt.slew, attempt.load)), measured);
                }
                Err(error) => {
                    failures
                        .entry(attempt.series.cell.clone())
                        .or_default()
                        .push(format!(
                            "{} to {} {}: {error}",
                            attempt.series.input,
                            attempt.series.output,
                            attempt.series.output_edge.word()
                        ));
                }
            }
        }

        let mut audits = Vec::new();
        for (index, group) in self.groups.iter().enumerate() {
            if !self.live(group) {
                continue;
            }
            let mut centres = Vec::new();
            let mut unmeasured = Vec::new();
            for &(_, slew, load, edge) in wanted.iter().filter(|(at, _, _, _)| *at == index) {
                let checks: Option<Vec<Check>> = kinds_of(edge)
                    .iter()
                    .map(|&kind| {
                        let values = self.table(group, kind)?;
                        let (measured, _) = self.value(group, kind, slew, load)?;
                        Some(Check {
                            slew,
                            load,
                            model: lookup(&group.slews, &group.loads, &values, slew, load),
                            measured,
                        })
                    })
                    .collect();
                match checks {
                    Some(checks) => centres.push((edge, checks)),
                    None => unmeasured.push((slew, load, edge)),
                }
            }
            audits.push(CentreAudit {
                cell: group.cell.clone(),
                label: group.label(),
                centres,
                unmeasured,
            });
        }
        (audits, failures)
    }

    pub fn value(
        &self,
        group: &Group,
        kind: TableKind,
        slew: f64,
        load: f64,
    ) -> Option<(f64, Series)> {
        let all = self.states_at(group, kind.edge(), slew, load);
        let mut values = Vec::new();
        for series in &all {
            let measured = self.points.get(&(series.clone(), key(slew, load)))?;
            values.push(kind.pick(&measured.timing));
        }
        let (index, value) = slowest(&values)?;
        Some((value, all[index].clone()))
    }

    // Every state is simulated on the state grid, every other point of the first grid's axes.
    // Elsewhere only the states that are slowest, for either table of the edge, at a corner of
    // the enclosing interval of the state grid are simulated, since a state slowest at none of
    // the corners would have to cross another state's curve twice within one interval. Where a
    // corner lacks a value every state is taken.
    pub fn states_at(&self, group: &Group, edge: Edge, slew: f64, load: f64) -> Vec<Series> {
        let all = group.series(edge);
        let (Some(slews), Some(loads)) = (
            bracket(&group.state_slews, slew),
            bracket(&group.state_loads, load),
        ) else {
            return all;
        };
        if slews.len() == 1 && loads.len() == 1 {
            return all;
        }
        let mut tables = Vec::new();
        for &s in &slews {
            for &l in &loads {
                for kind in TABLE_KINDS.iter().filter(|kind| kind.edge() == edge) {
                    let mut values = Vec::new();
                    for series in &all {
                        match self.points.get(&(series.clone(), key(s, l))) {
                            Some(measured) => values.push(kind.pick(&measured.timing)),
                            None => return all,
                        }
                    }
                    tables.push(values);
                }
            }
        }
        let kept = slowest_somewhere(&tables, all.len());
        all.into_iter()
            .zip(kept)
            .filter_map(|(series, kept)| kept.then_some(series))
            .collect()
    }

    pub fn table(&self, group: &Group, kind: TableKind) -> Option<Vec<Vec<f64>>> {
        group
            .slews
            .iter()
            .map(|&s| {
                group
                    .loads
                    .iter()
                    .map(|&l| self.value(group, kind, s, l).map(|(value, _)| value))
                    .collect()
            })
            .collect()
    }

    fn grid_wanted(&self, state_grid: bool) -> Vec<(usize, f64, f64)> {
        let mut wanted = Vec::new();
        for (index, group) in self.groups.iter().enumerate() {
            let (slews, loads) = if state_grid {
                (&group.state_slews, &group.state_loads)
            } else {
                (&group.slews, &group.loads)
            };
            for &s in slews {
                for &l in loads {
                    wanted.push((index, s, l));
                }
            }
        }
        wanted
    }

    fn cells_of(group: &Group) -> Vec<(usize, usize, [u64; 4])> {
        let mut cells = Vec::new();
        for i in 0..group.slews.len() - 1 {
            for j in 0..group.loads.len() - 1 {
                let id = [
                    group.slews[i].to_bits(),
                    group.slews[i + 1].to_bits(),
                    group.loads[j].to_bits(),
                    group.loads[j + 1].to_bits(),
                ];
                cells.push((i, j, id));
            }
        }
        cells
    }

    fn misses_at(
        &self,
        group: &Group,
        kind: TableKind,
        corners: (f64, f64, f64, f64),
        slew: f64,
        load: f64,
        bound: fn(f64) -> f64,
    ) -> Option<f64> {
        let (s0, s1, l0, l1) = corners;
        let mut values = vec![vec![0.0; 2]; 2];
        for (i, &s) in [s0, s1].iter().enumerate() {
            for (j, &l) in [l0, l1].iter().enumerate() {
                values[i][j] = self.value(group, kind, s, l)?.0;
            }
        }
        let model = lookup(&[s0, s1], &[l0, l1], &values, slew, load);
        let measured = self.value(group, kind, slew, load)?.0;
        Some((model - measured).abs() / bound(measured))
    }

    // worst share of the refinement bound over the tables that have values
    fn miss_ratio(
        &self,
        group: &Group,
        kinds: &[TableKind],
        corners: (f64, f64, f64, f64),
        slew: f64,
        load: f64,
    ) -> f64 {
        kinds
            .iter()
            .filter_map(|&kind| {
                self.misses_at(group, kind, corners, slew, load, grid::refinement_bound)
            })
            .fold(0.0, f64::max)
    }

    pub fn refine(&mut self) {
        self.ensure(self.grid_wanted(true), "state grid");
        let mut pass = 0;
        let mut every_flagged = false;
        loop {
            pass += 1;
            self.ensure(self.grid_wanted(false), &format!("grid, pass {pass}"));

            // each edge's centre is judged on its own two tables
            let mut fresh: Vec<(usize, usize, usize, [u64; 4], Edge)> = Vec::new();
            let mut later = Vec::new();
            for (index, group) in self.groups.iter().enumerate() {
                if !self.live(group) {
                    continue;
                }
                for edge in [Edge::Rise, Edge::Fall] {
                    let tables: Option<Vec<Table>> = kinds_of(edge)
                        .iter()
                        .map(|&kind| self.table(group, kind))
                        .collect();
                    for (i, j, id) in Self::cells_of(group) {
                        if group.checked.contains(&(id, edge)) {
                            continue;
                        }
                        let need = match &tables {
                            Some(tables) => {
                                let tables: Vec<&Table> = tables.iter().collect();
                                grid::centre_need(&group.slews, &group.loads, &tables, i, j)
                            }
                            None => grid::CentreNeed::Now,
                        };
                        match need {
                            grid::CentreNeed::Skip => {}
                            grid::CentreNeed::Later => later.push((index, i, j, id, edge)),
                            grid::CentreNeed::Now => fresh.push((index, i, j, id, edge)),
                        }
                    }
                }
            }
            if fresh.is_empty() || every_flagged {
                fresh.extend(later);
                every_flagged = true;
            }
            if fresh.is_empty() {
                break;
            }
            let centres = fresh
                .iter()
                .map(|&(index, i, j, _, edge)| {
                    let group = &self.groups[index];
                    (
                        index,
                        grid::midpoint(group.slews[i], group.slews[i + 1]),
                        grid::midpoint(group.loads[j], group.loads[j + 1]),
                        edge,
                    )
                })
                .collect();
            self.ensure_edges(centres, &format!("centres, pass {pass}"));

            let mut missed_edges: BTreeMap<(usize, [u64; 4]), (f64, Vec<Edge>)> = BTreeMap::new();
            for &(index, i, j, id, edge) in &fresh {
                let group = &self.groups[index];
                if !self.live(group) {
                    continue;
                }
                let corners = (
                    group.slews[i],
                    group.slews[i + 1],
                    group.loads[j],
                    group.loads[j + 1],
                );
                let centre = (
                    grid::midpoint(corners.0, corners.1),
                    grid::midpoint(corners.2, corners.3),
                );
                let ratio = self.miss_ratio(group, &kinds_of(edge), corners, centre.0, centre.1);
                if ratio > 1.0 {
                    let entry = missed_edges.entry((index, id)).or_insert((0.0, Vec::new()));
                    entry.0 = entry.0.max(ratio);
                    entry.1.push(edge);
                }
                let group = &mut self.groups[index];
                group.checked.insert((id, edge));
                group.simulated.insert((id, edge));
            }
            let missed: Vec<(usize, (f64, f64, f64, f64), f64, Vec<Edge>)> = missed_edges
                .into_iter()
                .map(|((index, id), (ratio, edges))| {
                    let corners = (
                        f64::from_bits(id[0]),
                        f64::from_bits(id[1]),
                        f64::from_bits(id[2]),
                        f64::from_bits(id[3]),
                    );
                    (index, corners, ratio, edges)
                })
                .collect();
            if missed.is_empty() {
                if every_flagged {
                    break;
                }
                every_flagged = true;
                continue;
            }

            // edge midpoints only for the output edges whose centre missed
            let mut edges = Vec::new();
            for (index, (s0, s1, l0, l1), _, missed_edges) in &missed {
                let mid_slew = grid::midpoint(*s0, *s1);
                let mid_load = grid::midpoint(*l0, *l1);
                for &edge in missed_edges {
                    edges.extend([
                        (*index, mid_slew, *l0, edge),
                        (*index, mid_slew, *l1, edge),
                        (*index, *s0, mid_load, edge),
                        (*index, *s1, mid_load, edge),
                    ]);
                }
            }
            self.ensure_edges(edges, &format!("edges, pass {pass}"));

            let mut additions: BTreeMap<usize, (Candidates, Candidates)> = BTreeMap::new();
            for (index, corners, ratio, missed_edges) in &missed {
                let (index, corners, ratio) = (*index, *corners, *ratio);
                let group = &self.groups[index];
                if !self.live(group) {
                    continue;
                }
                let kinds: Vec<TableKind> = missed_edges
                    .iter()
                    .flat_map(|&edge| kinds_of(edge))
                    .collect();
                let (s0, s1, l0, l1) = corners;
                let mid_slew = grid::midpoint(s0, s1);
                let mid_load = grid::midpoint(l0, l1);
                // an edge is a cell of zero width in the other axis
                let edge_miss = |slew: f64, load: f64, along_slew: bool| {
                    let edge_corners = if along_slew {
                        (s0, s1, load, load)
                    } else {
                        (slew, slew, l0, l1)
                    };
                    self.miss_ratio(group, &kinds, edge_corners, slew, load) > 1.0
                };
                let slew_miss = edge_miss(mid_slew, l0, true) || edge_miss(mid_slew, l1, true);
                let load_miss = edge_miss(s0, mid_load, false) || edge_miss(s1, mid_load, false);
                let choice = grid::choose_axes(slew_miss, load_miss);
                let entry = additions.entry(index).or_default();
                if choice.slew {
                    entry.0.push((mid_slew, ratio));
                }
                if choice.load {
                    entry.1.push((mid_load, ratio));
                }
            }

            let mut changed = false;
            for (index, (slews, loads)) in additions {
                let group = &mut self.groups[index];
                for (axis, candidates) in [(&mut group.slews, slews), (&mut group.loads, loads)] {
                    let worst = candidates
                        .iter()
                        .map(|(_, ratio)| *ratio)
                        .fold(0.0, f64::max);
                    let wanted = !candidates.is_empty();
                    for value in grid::by_priority(candidates, axis.len()) {
                        changed |= grid::insert(axis, value);
                    }
                    if wanted && grid::axis_full(axis.len(), worst) {
                        group.limit_reached = true;
                    }
                }
            }

            // an interval whose split waits for a later pass is checked again there
            for &(index, (s0, s1, l0, l1), ratio, _) in &missed {
                let group = &mut self.groups[index];
                let split = group.slews.contains(&grid::midpoint(s0, s1))
                    || group.loads.contains(&grid::midpoint(l0, l1));
                let full = grid::axis_full(group.slews.len(), ratio)
                    && grid::axis_full(group.loads.len(), ratio);
                if !split && !full {
                    let id = [s0.to_bits(), s1.to_bits(), l0.to_bits(), l1.to_bits()];
                    for edge in [Edge::Rise, Edge::Fall] {
                        group.checked.remove(&(id, edge));
                    }
                }
            }
            if !changed {
                if every_flagged {
                    break;
                }
                every_flagged = true;
            } else {
                every_flagged = false;
            }
        }
    }

    pub fn verify(&mut self) -> Vec<GroupReport> {
        let mut unseen_wanted = Vec::new();
        for (index, group) in self.groups.iter().enumerate() {
            for (slew, load) in grid::unseen_points(&group.slews, &group.loads) {
                unseen_wanted.push((index, slew, load));
            }
        }
        self.ensure(unseen_wanted, "unseen points");

        let mut halved_attempts = Vec::new();
        for group in self.groups.iter().filter(|group| self.live(group)) {
            for kind in TABLE_KINDS {
                let Some(values) = self.table(group, kind) else {
                    continue;
                };
                let Ok((low, high)) = gate::extremes(&values) else {
                    continue;
                };
                for (i, j) in [low, high] {
                    let (slew, load) = (group.slews[i], group.loads[j]);
                    let (_, series) = self
                        .value(group, kind, slew, load)
                        .expect("table entry exists");
                    let measured = self.points[&(series.clone(), key(slew, load))];
                    halved_attempts.push(Attempt {
                        series,
                        slew,
                        load,
                        step: measured.step / 2.0,
                        stop: measured.stop,
                        stop_tries: STOP_TRIES,
                        step_tries: STEP_TRIES,
                    });
                }
            }
        }
        halved_attempts.sort_by(|a, b| {
            a.series
                .cmp(&b.series)
                .then(a.slew.total_cmp(&b.slew))
                .then(a.load.total_cmp(&b.load))
        });
        halved_attempts
            .dedup_by(|a, b| a.series == b.series && a.slew == b.slew && a.load == b.load);
        let results = self.attempt(halved_attempts, "step test", false);
        for (point, measured) in self.keep(results, "step test") {
            self.halved.insert(point, measured.timing);
        }

        let mut reports = Vec::new();
        for index in 0..self.groups.len() {
            let group = &self.groups[index];
            if !self.live(group) {
                continue;
            }
            match self.judge(group) {
                Ok(report) => {
                    let misses: Vec<String> = report
                        .tables
                        .iter()
                        .filter(|table| !table.unseen.passed || !table.centres.passed || !table.step.passed)
                        .map(|table| {
                            format!(
                                "{} misses (unseen worst {:.2} ps, {:.0}% of bound; centre worst {:.2} ps, {:.0}% of bound; step change {:.3} ps)",
                                table.kind.liberty(),
                                table.unseen.worst_error * 1e12,
                                table.unseen.worst_ratio * 100.0,
                                table.centres.worst_error * 1e12,
                                table.centres.worst_ratio * 100.0,
                                table.step.worst_change * 1e12
                            )
                        })
                        .collect();
                    if !misses.is_empty() {
                        let cell = group.cell.clone();
                        let reason = format!("{}: {}", group.label(), misses.join("; "));
                        self.fail(&cell, reason);
                    }
                    reports.push(report);
                }
                Err(error) => {
                    let cell = group.cell.clone();
                    let reason = format!("{}: {error}", group.label());
                    self.fail(&cell, reason);
                }
            }
        }
        reports
    }

    fn judge(&self, group: &Group) -> Result<GroupReport, String> {
        let mut tables = Vec::new();
        for kind in TABLE_KINDS {
            let values = self
                .table(group, kind)
                .ok_or_else(|| format!("{} has missing entries", kind.liberty()))?;

            let mut centre_checks = Vec::new();
            for (i, j, _) in Self::cells_of(group)
                .into_iter()
                .filter(|(_, _, id)| group.simulated.contains(&(*id, kind.edge())))
            {
                let slew = grid::midpoint(group.slews[i], group.slews[i + 1]);
                let load = grid::midpoint(group.loads[j], group.loads[j + 1]);
                let Some((measured, _)) = self.value(group, kind, slew, load) else {
                    return Err(format!(
                        "{} centre at slew {slew:e} s and load {load:e} F was not simulated",
                        kind.liberty()
                    ));
                };
                centre_checks.push(Check {
                    slew,
                    load,
                    model: lookup(&group.slews, &group.loads, &values, slew, load),
                    measured,
                });
            }
            let centres = gate::centres(&centre_checks)
                .map_err(|error| format!("{} centres: {error}", kind.liberty()))?;

            let mut unseen_checks = Vec::new();
            for (slew, load) in grid::unseen_points(&group.slews, &group.loads) {
                let (measured, _) = self.value(group, kind, slew, load).ok_or_else(|| {
                    format!(
                        "{} unseen point at slew {slew:e} s and load {load:e} F has no value",
                        kind.liberty()
                    )
                })?;
                unseen_checks.push(Check {
                    slew,
                    load,
                    model: lookup(&group.slews, &group.loads, &values, slew, load),
                    measured,
                });
            }
            let unseen = gate::unseen(&group.slews, &group.loads, &unseen_checks)
                .map_err(|error| format!("{} unseen points: {error}", kind.liberty()))?;

            let (low, high) = gate::extremes(&values)?;
            let mut step_checks = Vec::new();
            for (i, j) in [low, high] {
                let (slew, load) = (group.slews[i], group.loads[j]);
                let (normal, series) = self
                    .value(group, kind, slew, load)
                    .expect("table entry exists");
                let halved = self.halved.get(&(series, key(slew, load))).ok_or_else(|| {
                    format!("{} step test at ({i}, {j}) was not run", kind.liberty())
                })?;
                step_checks.push(StepCheck {
                    at: (i, j),
                    normal,
                    halved: kind.pick(halved),
                });
            }
            let step = gate::step(&step_checks)?;
            tables.push(TableReport {
                kind,
                values,
                centres,
                unseen,
                step,
            });
        }
        let intervals = Self::cells_of(group);
        let centres_simulated = intervals
            .iter()
            .flat_map(|(_, _, id)| [(*id, Edge::Rise), (*id, Edge::Fall)])
            .filter(|centre| group.simulated.contains(centre))
            .count();
        Ok(GroupReport {
            label: group.label(),
            slews: group.slews.clone(),
            loads: group.loads.clone(),
            limit_reached: group.limit_reached,
            centres_simulated,
            centres_skipped: 2 * intervals.len() - centres_simulated,
            tables,
        })
    }

    // Every side state of a combinational group without `when` that lies past the unseen-point
    // bound somewhere on the state grid gets a group of its own on the first grid. The
    // differences of every state are returned for the report.
    pub fn add_conditional_groups(
        &mut self,
        slews: &[f64],
    ) -> Result<Vec<(String, Difference)>, String> {
        let mut found = Vec::new();
        let mut added = Vec::new();
        for group in &self.groups {
            if !self.live(group)
                || group.arc.when.is_some()
                || group.arc.kind != Kind::Combinational
            {
                continue;
            }
            let output = self.cells[&group.cell]
                .outputs
                .iter()
                .find(|output| output.name == group.arc.output)
                .expect("a group's output is a cell output");
            let loads = grid::load_axis(&self.context.template_loads, output.max_capacitance)
                .map_err(|error| format!("{}: {error}", group.cell))?;
            for difference in self.state_differences(group)? {
                if !difference.covered() {
                    let arc = super::arcs::conditional(&group.arc, &difference.state).ok_or_else(
                        || {
                            format!(
                                "{}: state {} is not held by both edges",
                                group.label(),
                                describe(&difference.state)
                            )
                        },
                    )?;
                    added.push(Group::new(&group.cell, arc, slews, loads.clone()));
                }
                found.push((group.label(), difference));
            }
        }
        self.groups.extend(added);
        Ok(found)
    }

    // Each side state of an edge with more than one, against the group's slowest value, on the
    // points of the state grid where every state was simulated.
    pub fn state_differences(&self, group: &Group) -> Result<Vec<Difference>, String> {
        // an edge with one state has nothing to differ from
        let edges: Vec<Edge> = [Edge::Rise, Edge::Fall]
            .into_iter()
            .filter(|&edge| group.arc.states(edge).len() > 1)
            .collect();
        let mut states: Vec<State> = Vec::new();
        for &edge in &edges {
            for state in group.arc.states(edge) {
                if !states.contains(state) {
                    states.push(state.clone());
                }
            }
        }
        let mut found = Vec::new();
        for state in &states {
            let mut samples = Vec::new();
            for kind in TABLE_KINDS
                .into_iter()
                .filter(|kind| edges.contains(&kind.edge()))
            {
                let Some(series) = group
                    .series(kind.edge())
                    .into_iter()
                    .find(|series| &series.state == state)
                else {
                    continue;
                };
                for &slew in &group.state_slews {
                    for &load in &group.state_loads {
                        let (Some((slowest, _)), Some(own)) = (
                            self.value(group, kind, slew, load),
                            self.measured(&series, slew, load),
                        ) else {
                            return Err(format!(
                                "{}: state {} was not simulated at {:e} s and {:e} F",
                                group.label(),
                                describe(state),
                                slew,
                                load
                            ));
                        };
                        samples.push(Sample {
                            kind,
                            slew,
                            load,
                            slowest,
                            own: kind.pick(&own.timing),
                        });
                    }
                }
            }
            found.push(difference(state, &samples)?);
        }
        Ok(found)
    }

    pub fn measured(&self, series: &Series, slew: f64, load: f64) -> Option<Measured> {
        self.points.get(&(series.clone(), key(slew, load))).copied()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn step_is_a_fiftieth_of_the_transition_and_at_most_twenty_picoseconds() {
        assert!((policy_step(11.41e-12) - 0.2282e-12).abs() < 1e-18);
        assert_eq!(policy_step(999.0e-12), 19.98e-12);
        assert_eq!(policy_step(1001.0e-12), 20e-12);
        assert_eq!(policy_step(0.0), 0.05e-12);
    }

    #[test]
    fn table_kinds_take_their_edge_and_figure() {
        let timing = Timing {
            delay: 1.0,
            transition: 2.0,
        };
        assert_eq!(TableKind::CellRise.pick(&timing), 1.0);
        assert_eq!(TableKind::FallTransition.pick(&timing), 2.0);
        assert_eq!(TableKind::CellFall.edge(), Edge::Fall);
        assert_eq!(TableKind::RiseTransition.edge(), Edge::Rise);
    }

    #[test]
    fn slowest_state_changes_between_grid_points() {
        // two side states whose delays cross between the first and the second point
        let first_state = [40e-12, 90e-12];
        let second_state = [55e-12, 70e-12];
        for (a, b, first_index) in [
            (&first_state, &second_state, 0),
            (&second_state, &first_state, 1),
        ] {
            let at_first = slowest(&[a[0], b[0]]).unwrap();
            let at_second = slowest(&[a[1], b[1]]).unwrap();
            assert_eq!(at_first.1, 55e-12);
            assert_eq!(at_second.1, 90e-12);
            assert_eq!(at_first.0, 1 - first_index);
            assert_eq!(at_second.0, first_index);
        }
        assert_eq!(slowest(&[-3e-12, -1e-12, -2e-12]), Some((1, -1e-12)));
        assert_eq!(slowest(&[]), None);
    }

    #[test]
    fn states_slowest_at_any_corner_are_kept() {
        let low_corner = vec![40e-12, 55e-12, 30e-12];
        let high_corner = vec![90e-12, 70e-12, 80e-12];
        assert_eq!(
            slowest_somewhere(&[low_corner.clone(), high_corner.clone()], 3),
            [true, true, false]
        );
        assert_eq!(
            slowest_somewhere(&[high_corner, low_corner], 3),
            [true, true, false]
        );
        let reversed = vec![30e-12, 55e-12, 40e-12];
        assert_eq!(slowest_somewhere(&[reversed], 3), [false, true, false]);
        assert_eq!(slowest_somewhere(&[], 2), [false, false]);
    }

    #[test]
    fn bracket_of_a_value() {
        let axis = [1.0, 2.0, 4.0];
        assert_eq!(bracket(&axis, 2.0), Some(vec![2.0]));
        assert_eq!(bracket(&axis, 3.0), Some(vec![2.0, 4.0]));
        assert_eq!(bracket(&axis, 1.5), Some(vec![1.0, 2.0]));
        assert_eq!(bracket(&axis, 0.5), None);
        assert_eq!(bracket(&axis, 5.0), None);
    }
}
