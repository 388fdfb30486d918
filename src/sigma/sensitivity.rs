use std::collections::{BTreeMap, BTreeSet};

use super::gate::GATE_BOUND;
use super::grid::{
    centre_key, entries_of, entry_table, grid_keys, interpolate, misses, side_midpoints, split,
    Measured, PointKey,
};
use super::groups::{group_label, Group};
use super::mc;
use super::mismatch::{Form, Mismatch};
use super::runner::Runner;
use super::screening::{screen, screening_keys, Screening};
use super::steps::{deviations, parameters, same_draws, stepped_subckt, Steps};
use crate::char::cell::Transistor;
use crate::char::grid::centre_error_estimate;
use crate::char::measure::Edge;

// A sigma centre is simulated where the second differences do not put its error below this.
pub const CENTRE_ESTIMATE: f64 = 0.25 * GATE_BOUND;
pub const MOST_SIGMA_POINTS: usize = 16;

// Draws over this many seeds decide whether the kit's text was read right.
pub const DRAWS_COMPARED: usize = 200;

// A centre of the sigma table is simulated in the first interval of either axis, where an axis
// has two points, or where any entry's second differences put its error at CENTRE_ESTIMATE or
// above.
pub fn centre_wanted(
    slews: &[f64],
    loads: &[f64],
    tables: &[Vec<Vec<f64>>],
    i: usize,
    j: usize,
) -> bool {
    if i == 0 || j == 0 {
        return true;
    }
    tables.iter().any(|values| {
        centre_error_estimate(slews, loads, values, i, j)
            .is_none_or(|estimate| estimate >= CENTRE_ESTIMATE)
    })
}

// The sensitivity method for one cell: the parameters and their draws, each group's screening,
// the linear model's entries at every point it ran, and its values at the gate's points.
pub(super) struct Model {
    pub(super) steps: Steps,
    transistors: Vec<Transistor>,
    nominal: Vec<f64>,
    draws: Vec<Vec<f64>>,
    deviations: Vec<Vec<f64>>,
    screenings: Vec<Screening>,
    kept: Vec<Vec<usize>>,
    pub(super) entries: BTreeMap<PointKey, Measured>,
    pub(super) linearised: BTreeMap<PointKey, Measured>,
    pub(super) closed: BTreeMap<PointKey, [f64; 2]>,
    centres: Vec<(usize, usize)>,
    cost: Vec<(&'static str, usize)>,
}

impl Model {
    pub(super) fn new(
        runner: &mut Runner,
        netlist: &(String, String),
        mismatch: &Mismatch,
    ) -> Result<Model, String> {
        let cell = runner.cell;
        let stepped = stepped_subckt(&netlist.0, &netlist.1, &cell.name)?;
        let transistors: Vec<Transistor> = stepped
            .transistors
            .iter()
            .map(|(transistor, _)| transistor.clone())
            .collect();
        let nominal = mc::run_draws(&runner.setup, cell, &[None], &transistors)?
            .pop()
            .ok_or_else(|| format!("{}: no nominal parameters", cell.name))?;
        let seeds: Vec<Option<u64>> = (0..DRAWS_COMPARED)
            .map(|k| Some(runner.seed + k as u64))
            .collect();
        let draws = mc::run_draws(&runner.setup, cell, &seeds, &transistors)?;
        let parameters = parameters(mismatch, &stepped, &nominal, &draws)
            .map_err(|error| format!("{}: {error}", cell.name))?;
        if runner.samples > draws.len() {
            return Err(format!(
                "{}: {} samples asked for and {} drawn",
                cell.name,
                runner.samples,
                draws.len()
            ));
        }
        let deviations = deviations(&draws[..runner.samples], &nominal)?;
        Ok(Model {
            steps: Steps {
                stepped,
                parameters,
                globals: Vec::new(),
                timings: BTreeMap::new(),
                states: BTreeMap::new(),
                transients: 0,
            },
            transistors,
            nominal,
            draws,
            deviations,
            screenings: Vec::new(),
            kept: Vec::new(),
            entries: BTreeMap::new(),
            linearised: BTreeMap::new(),
            closed: BTreeMap::new(),
            centres: Vec::new(),
            cost: Vec::new(),
        })
    }

    pub(super) fn screen(&mut self, runner: &mut Runner) -> Result<(), String> {
        let start = self.steps.transients;
        let all: Vec<usize> = (0..self.steps.parameters.len()).collect();
        let groups = runner.groups;
        let mut keys = Vec::new();
        for (position, group) in groups.iter().enumerate() {
            keys.extend(screening_keys(position, &group.index_1, &group.index_2));
        }
        self.steps
            .measure(runner, &keys, &vec![all.clone(); groups.len()])?;
        for (position, group) in groups.iter().enumerate() {
            let keys = screening_keys(position, &group.index_1, &group.index_2);
            let mut variances = vec![Vec::new(); all.len()];
            for key in &keys {
                for &p in &all {
                    variances[p].extend(self.steps.variances(key, p)?);
                }
            }
            let screening = screen(&variances)
                .map_err(|error| format!("{}: screening: {error}", group_label(group)))?;
            self.kept.push(screening.kept.clone());
            self.screenings.push(screening);
        }
        self.cost.push(("screening", self.steps.transients - start));
        Ok(())
    }

    fn fill(&mut self, keys: &[PointKey]) -> Result<(), String> {
        for key in keys {
            if !self.entries.contains_key(key) {
                let measured = self
                    .steps
                    .linear(key, &self.kept[key.group], &self.deviations)?;
                self.entries.insert(*key, measured);
            }
        }
        Ok(())
    }

    fn measure(&mut self, runner: &mut Runner, keys: &[PointKey]) -> Result<(), String> {
        self.steps.measure(runner, keys, &self.kept)?;
        self.fill(keys)
    }

    fn tables(
        &self,
        group: usize,
        edge: Edge,
        slews: &[f64],
        loads: &[f64],
    ) -> Result<Vec<Vec<Vec<f64>>>, String> {
        (0..4)
            .map(|entry| entry_table(&self.entries, group, edge, slews, loads, entry))
            .collect()
    }

    // Sigma tables start from the nominal indices. A centre that misses bilinear interpolation by
    // more than REFINE_BOUND adds its midpoint on the axes whose edge midpoints miss.
    pub(super) fn refine(
        &mut self,
        runner: &mut Runner,
    ) -> Result<Vec<(Vec<f64>, Vec<f64>)>, String> {
        self.screen(runner)?;
        let start = self.steps.transients;
        let groups = runner.groups;
        let mut axes: Vec<(Vec<f64>, Vec<f64>)> = groups
            .iter()
            .map(|group| (group.index_1.clone(), group.index_2.clone()))
            .collect();
        let mut simulated: BTreeSet<PointKey> = BTreeSet::new();
        loop {
            let mut keys = Vec::new();
            for (position, (slews, loads)) in axes.iter().enumerate() {
                keys.extend(grid_keys(position, slews, loads));
            }
            self.measure(runner, &keys)?;

            let mut centres = Vec::new();
            for (position, (slews, loads)) in axes.iter().enumerate() {
                for edge in [Edge::Rise, Edge::Fall] {
                    let tables = self.tables(position, edge, slews, loads)?;
                    for i in 0..slews.len() - 1 {
                        for j in 0..loads.len() - 1 {
                            let key = centre_key(position, edge, slews, loads, i, j);
                            if !simulated.contains(&key)
                                && centre_wanted(slews, loads, &tables, i, j)
                            {
                                centres
                                    .push((key, (slews[i], slews[i + 1], loads[j], loads[j + 1])));
                            }
                        }
                    }
                }
            }
            if centres.is_empty() {
                break;
            }
            let centre_keys: Vec<PointKey> = centres.iter().map(|(key, _)| *key).collect();
            self.measure(runner, &centre_keys)?;
            simulated.extend(&centre_keys);

            let mut missed = Vec::new();
            for (key, corners) in &centres {
                let (slews, loads) = &axes[key.group];
                if slews.len() >= MOST_SIGMA_POINTS && loads.len() >= MOST_SIGMA_POINTS {
                    continue;
                }
                let model = interpolate(
                    &self.entries,
                    key.group,
                    key.edge,
                    slews,
                    loads,
                    key.slew(),
                    key.load(),
                )?;
                if misses(&model, &entries_of(&self.entries[key])) {
                    missed.push((*key, *corners));
                }
            }
            let wanted = side_midpoints(&missed);
            self.measure(runner, &wanted)?;
            let grown = split(&mut axes, &self.entries, &missed, MOST_SIGMA_POINTS);
            if !grown {
                break;
            }
        }

        for (position, (slews, loads)) in axes.iter().enumerate() {
            let mut counts = (0, 0);
            for edge in [Edge::Rise, Edge::Fall] {
                for i in 0..slews.len() - 1 {
                    for j in 0..loads.len() - 1 {
                        if simulated.contains(&centre_key(position, edge, slews, loads, i, j)) {
                            counts.0 += 1;
                        } else {
                            counts.1 += 1;
                        }
                    }
                }
            }
            self.centres.push(counts);
        }
        self.cost
            .push(("sigma grid and centres", self.steps.transients - start));
        Ok(axes)
    }

    // The linear model at the gate's points on the direct run's own draws, which must be the
    // draws that the table was built on.
    pub(super) fn gate(&mut self, runner: &mut Runner, keys: &[PointKey]) -> Result<(), String> {
        let start = self.steps.transients;
        let cell = &runner.cell.name;
        self.steps.measure(runner, keys, &self.kept)?;
        same_draws(&runner.draws, &self.draws, runner.seed)
            .map_err(|error| format!("{cell}: {error}"))?;
        let direct = deviations(&runner.draws[..self.deviations.len()], &self.nominal)?;
        for key in keys {
            let kept = &self.kept[key.group];
            self.linearised
                .insert(*key, self.steps.linear(key, kept, &direct)?);
            self.closed.insert(*key, self.steps.closed_form(key, kept)?);
        }
        self.cost
            .push(("gate points", self.steps.transients - start));
        Ok(())
    }

    // the linear model's delay and transition of each of the table's samples at a point
    pub(super) fn samples(&self, key: &PointKey) -> Result<(Vec<f64>, Vec<f64>), String> {
        let kept = self
            .kept
            .get(key.group)
            .ok_or_else(|| format!("group {} was not screened", key.group))?;
        self.steps.linear_values(key, kept, &self.deviations)
    }

    pub(super) fn transistors(&self) -> &[Transistor] {
        &self.transistors
    }

    pub(super) fn screening_report(&self, cell: &str, groups: &[Group]) -> String {
        self.report(cell, groups, &[])
    }

    pub(super) fn report(
        &self,
        cell: &str,
        groups: &[Group],
        axes: &[(Vec<f64>, Vec<f64>)],
    ) -> String {
        let mut text = format!(
            "{cell} parameters: sigma read from the kit, and the standard deviation of the draws of {} seeds from {} operating points\n",
            self.draws.len(),
            self.draws.len() + 1
        );
        for parameter in &self.steps.parameters {
            text.push_str(&format!(
                "  {:<14} sigma {:>11.4e} {:<9} {:<36} drawn {:>11.4e}  ratio {:.3}  bound {:.3}\n",
                parameter.label(),
                parameter.sigma.value,
                match parameter.sigma.form {
                    Form::Absolute => "absolute",
                    Form::Relative => "relative",
                },
                parameter.sigma.source,
                parameter.draws.drawn,
                parameter.draws.ratio,
                parameter.draws.bound,
            ));
        }
        for (position, group) in groups.iter().enumerate() {
            let screening = &self.screenings[position];
            let states = group.arc.rise_states.len().max(group.arc.fall_states.len());
            let name = |p: &usize| {
                format!(
                    "{} {:.3}%",
                    self.steps.parameters[*p].label(),
                    screening.largest[*p] * 100.0
                )
            };
            text.push_str(&format!(
                "{}: screening at the corners and middle of the {}x{} grid keeps {} of {} parameters, {} transients a point in each side state measured{}\n  kept      {}\n  left out  {}\n",
                group_label(group),
                group.index_1.len(),
                group.index_2.len(),
                screening.kept.len(),
                self.steps.parameters.len(),
                1 + 2 * screening.kept.len(),
                if states > 1 {
                    format!(", and {states} nominal runs of the side states")
                } else {
                    String::new()
                },
                screening.kept.iter().map(name).collect::<Vec<_>>().join(", "),
                if screening.left_out.is_empty() {
                    "none".to_string()
                } else {
                    screening.left_out.iter().map(name).collect::<Vec<_>>().join(", ")
                },
            ));
            if let Some((simulated, skipped)) = self.centres.get(position) {
                text.push_str(&format!(
                    "  sigma grid {}x{}, {} slew and {} load midpoints added, centres {simulated} simulated and {skipped} skipped, each edge counted apart\n",
                    axes[position].0.len(),
                    axes[position].1.len(),
                    axes[position].0.len() - group.index_1.len(),
                    axes[position].1.len() - group.index_2.len(),
                ));
            }
        }
        text.push_str(&format!("{cell} parameter steps:"));
        for (stage, transients) in &self.cost {
            text.push_str(&format!(" {stage} {transients},"));
        }
        text.pop();
        text.push_str(" transients\n\n");
        text
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn first_intervals_and_flat_tables() {
        let axis = [1.0, 2.0, 3.0, 4.0];
        let flat = vec![vec![5e-12; 4]; 4];
        assert!(centre_wanted(&axis, &axis, &[flat.clone()], 0, 2));
        assert!(centre_wanted(&axis, &axis, &[flat.clone()], 2, 0));
        assert!(!centre_wanted(&axis, &axis, &[flat.clone()], 2, 2));
        assert!(centre_wanted(
            &axis[..2],
            &axis,
            &[vec![vec![5e-12; 4]; 2]],
            0,
            0
        ));
    }

    // Along a quadratic c s^2 with h = 1 the estimate is h^2/8 times 2c, so c = 2 ps gives
    // 0.5 ps, a quarter of the gate's bound.
    #[test]
    fn sigma_centre_estimate_just_below_and_above_a_quarter_of_the_gate() {
        let axis = [1.0, 2.0, 3.0, 4.0];
        let table = |c: f64| -> Vec<Vec<f64>> {
            axis.iter().map(|s| vec![c * s * s; axis.len()]).collect()
        };
        assert!(!centre_wanted(&axis, &axis, &[table(1.99e-12)], 1, 1));
        assert!(centre_wanted(&axis, &axis, &[table(2.01e-12)], 1, 1));
        assert!(centre_wanted(
            &axis,
            &axis,
            &[table(0.0), table(2.01e-12)],
            1,
            1
        ));
        assert!(centre_wanted(
            &axis,
            &axis,
            &[table(2.01e-12), table(0.0)],
            1,
            1
        ));
    }
}
