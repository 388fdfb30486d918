use std::collections::BTreeMap;

use super::grid::{Measured, PointKey};
use super::groups::{kinds, table, Group};
use super::mc::{self, Change, SamplePoint, Setup};
use super::stats::{correlation, slowest, spread};
use crate::char::arcs::{Kind, State};
use crate::char::cell::{Cell, Transistor};
use crate::char::engine::{policy_step, policy_stop};
use crate::char::measure::{self, Edge};
use crate::liberty::interp::lookup;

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
    fn first_pair<'a>(
        delay: &'a Raw,
        transition: &'a Raw,
        samples: usize,
    ) -> Result<(&'a [f64], &'a [f64]), String> {
        let kept = delay.delays.len().min(transition.transitions.len());
        if kept < samples {
            return Err(format!("{kept} samples kept where {samples} are asked for"));
        }
        Ok((&delay.delays[..samples], &transition.transitions[..samples]))
    }

    pub fn first(&self, samples: usize) -> Result<Measured, String> {
        Raw::pair(self, self, samples)
    }

    // The delays of one side state and the transitions of another, over the same seeds. A seed
    // draws the same devices in every state, so the correlation is that of the two values that
    // the delay and transition tables hold.
    pub fn pair(delay: &Raw, transition: &Raw, samples: usize) -> Result<Measured, String> {
        let (delays, transitions) = Raw::first_pair(delay, transition, samples)?;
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

impl<'a> Runner<'a> {
    pub(super) fn new(
        setup: Setup<'a>,
        cell: &'a Cell,
        groups: &'a [Group],
        samples: usize,
        seed: u64,
    ) -> Runner<'a> {
        Runner {
            setup,
            cell,
            groups,
            samples,
            seed,
            measured: BTreeMap::new(),
            transients: 0,
            draws: Vec::new(),
            raw: BTreeMap::new(),
            states: BTreeMap::new(),
        }
    }

    pub(super) fn sample_point(
        &self,
        key: &PointKey,
        state: Vec<(String, bool)>,
    ) -> Result<SamplePoint, String> {
        let group = &self.groups[key.group];
        let (slew, load) = (key.slew(), key.load());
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

    // each of the first samples' delay from the key's delay state and transition from its
    // transition state
    pub(super) fn paired_samples(
        &self,
        key: &PointKey,
        samples: usize,
    ) -> Result<(Vec<f64>, Vec<f64>), String> {
        let (delay, transition) = self.paired_raw(key)?;
        let (delays, transitions) = Raw::first_pair(delay, transition, samples)?;
        Ok((delays.to_vec(), transitions.to_vec()))
    }

    // a key's delay from its delay state and transition from its transition state
    pub(super) fn paired(&self, key: &PointKey, samples: usize) -> Result<Measured, String> {
        let (delay, transition) = self.paired_raw(key)?;
        Raw::pair(delay, transition, samples)
    }

    fn paired_raw(&self, key: &PointKey) -> Result<(&Raw, &Raw), String> {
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
        Ok((raw(sides.delay)?, raw(sides.transition)?))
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

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;
    use crate::char::corner;
    use crate::liberty;
    use crate::sigma::groups::groups_of;
    use crate::sigma::kit::KitViews;
    use crate::spice::Simulator;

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
        let runner = Runner::new(
            Setup::new(&simulator, corner, library.thresholds.clone(), 1),
            &cell,
            &groups,
            200,
            1,
        );
        let (slew, load) = (groups[0].index_1[0], groups[0].index_2[0]);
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
}
