use std::collections::{BTreeMap, BTreeSet};

use super::grid::{Measured, PointKey};
use super::mc::{self, shift_name, Alter, Change, Devices, Multiplied, DRAWN_PARAMETERS};
use super::mismatch::{compare_draws, DrawCheck, Mismatch, Sigma};
use super::runner::{Runner, SideStates};
use super::stats::{correlation, spread};
use crate::char::cell::{subckt_lines, Transistor, TRANSISTOR_MODELS};
use crate::char::measure::Timing;
use crate::spice::statements::instance_parameters;

// one local parameter of one transistor, in the order of DRAWN_PARAMETERS
#[derive(Clone, Debug, PartialEq)]
pub struct Parameter {
    pub transistor: String,
    pub model: String,
    pub name: &'static str,
    pub nominal: f64,
    pub sigma: Sigma,
    pub draws: DrawCheck,
}

impl Parameter {
    pub fn label(&self) -> String {
        format!("{} {}", self.transistor, self.name)
    }

    // Threshold moves through the gate-series source, the rest through alter on the instance.
    pub fn change(&self, sign: f64) -> Change {
        let step = sign * self.sigma.value;
        if self.name == "delvto" {
            Change {
                shift: Some((shift_name(&self.transistor), step)),
                ..Change::default()
            }
        } else {
            Change {
                alter: Some(Alter {
                    device: format!("@n.xdut.{}.n{}", self.transistor, self.model),
                    parameter: self.name.to_string(),
                    value: self.nominal + step,
                }),
                ..Change::default()
            }
        }
    }
}

// one global multiplier of the corner, stepped through alterparam at its nominal section
#[derive(Clone, Debug, PartialEq)]
pub struct GlobalStep {
    pub name: String,
    pub nominal: f64,
    pub sigma: f64,
}

// A copy of the cell's subckt from the kit netlist with a source in series with every gate.
// The nmos source lowers the gate and the pmos source raises it, so that a positive shift moves
// both thresholds as a positive delvto does.
#[derive(Debug)]
pub struct Stepped {
    pub subckt: String,
    pub shifts: Vec<String>,
    pub transistors: Vec<(Transistor, BTreeMap<String, f64>)>,
}

pub fn stepped_subckt(text: &str, file: &str, cell: &str) -> Result<Stepped, String> {
    let mut subckt = String::new();
    let mut shifts = Vec::new();
    let mut transistors = Vec::new();
    let mut nets = BTreeSet::new();
    for (number, line) in subckt_lines(text, file, cell)? {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first().copied().unwrap_or_default();
        if first.starts_with('+') {
            return Err(format!(
                "{file}:{number}: {cell} has a continued line, which the copy does not take"
            ));
        }
        if first.eq_ignore_ascii_case(".subckt") {
            nets.extend(words.iter().skip(2).map(|word| word.to_lowercase()));
        }
        if !first.starts_with(['X', 'x']) {
            subckt.push_str(line.trim_end());
            subckt.push('\n');
            continue;
        }
        let model_position = words
            .iter()
            .position(|word| TRANSISTOR_MODELS.contains(word))
            .ok_or_else(|| {
                format!(
                    "{file}:{number}: {cell} calls a subckt that is not a transistor model kelt reads"
                )
            })?;
        if model_position != 5 {
            return Err(format!(
                "{file}:{number}: a transistor needs drain, gate, source and bulk before its model"
            ));
        }
        let name = first.to_lowercase();
        let model = words[5];
        let gate = words[2];
        nets.extend(words[1..5].iter().map(|word| word.to_lowercase()));
        let inner = format!("g_{name}");
        let shift = shift_name(&name);
        let mut copied: Vec<String> = words.iter().map(|word| word.to_string()).collect();
        copied[2] = inner.clone();
        subckt.push_str(&copied.join(" "));
        subckt.push('\n');
        let source = if model.contains("nmos") {
            format!("vshift_{name} {gate} {inner} {{{shift}}}")
        } else {
            format!("vshift_{name} {inner} {gate} {{{shift}}}")
        };
        subckt.push_str(&source);
        subckt.push('\n');
        let parameters =
            instance_parameters(line).map_err(|error| format!("{file}:{number}: {error}"))?;
        shifts.push(shift);
        transistors.push((
            Transistor {
                name,
                model: model.to_string(),
            },
            parameters,
        ));
    }
    if transistors.is_empty() {
        return Err(format!("{file}: {cell} has no transistor"));
    }
    if let Some((transistor, _)) = transistors
        .iter()
        .find(|(transistor, _)| nets.contains(&format!("g_{}", transistor.name)))
    {
        return Err(format!(
            "{file}: {cell} already has a net g_{}, the name of a threshold source's node",
            transistor.name
        ));
    }
    Ok(Stepped {
        subckt,
        shifts,
        transistors,
    })
}

// Reads each parameter's sigma from the kit and compares it with the standard deviation of
// ngspice's draws of it. A sigma that disagrees with its draws stops the run.
pub fn parameters(
    mismatch: &Mismatch,
    stepped: &Stepped,
    nominal: &[f64],
    draws: &[Vec<f64>],
) -> Result<Vec<Parameter>, String> {
    let count = stepped.transistors.len() * DRAWN_PARAMETERS.len();
    if nominal.len() != count {
        return Err(format!(
            "{} nominal values for {count} parameters",
            nominal.len()
        ));
    }
    if let Some(short) = draws.iter().find(|drawn| drawn.len() != count) {
        return Err(format!(
            "a sample has {} draws for {count} parameters",
            short.len()
        ));
    }
    let mut parameters = Vec::with_capacity(count);
    for (t, (transistor, instance)) in stepped.transistors.iter().enumerate() {
        for (q, name) in DRAWN_PARAMETERS.into_iter().enumerate() {
            let index = t * DRAWN_PARAMETERS.len() + q;
            let sigma = mismatch.sigma(&transistor.model, name, instance)?;
            let values: Vec<f64> = draws.iter().map(|drawn| drawn[index]).collect();
            let check = compare_draws(sigma.value, &values)
                .map_err(|error| format!("{} {name}: {error}", transistor.name))?;
            if !check.agrees {
                return Err(format!(
                    "{} {name}: the kit's {} gives sigma {:e}, while {} draws have {:e} ({:.3} times, bound {:.3})",
                    transistor.name,
                    sigma.source,
                    sigma.value,
                    values.len(),
                    check.drawn,
                    check.ratio,
                    check.bound
                ));
            }
            parameters.push(Parameter {
                transistor: transistor.name.clone(),
                model: transistor.model.clone(),
                name,
                nominal: nominal[index],
                sigma,
                draws: check,
            });
        }
    }
    Ok(parameters)
}

pub fn step_index(parameter: usize, sign: f64) -> usize {
    if sign > 0.0 {
        1 + 2 * parameter
    } else {
        2 + 2 * parameter
    }
}

// The nominal and stepped runs of every point and side state, with the parameters each was
// stepped for, and the side states of each point's delay and transition.
pub struct Steps {
    pub stepped: Stepped,
    pub parameters: Vec<Parameter>,
    // numbered after the local parameters
    pub globals: Vec<GlobalStep>,
    pub timings: BTreeMap<(PointKey, usize, usize), Timing>,
    pub states: BTreeMap<PointKey, SideStates>,
    pub transients: usize,
}

impl Steps {
    pub fn global_index(&self, global: usize) -> usize {
        self.parameters.len() + global
    }

    fn change(&self, parameter: usize, sign: f64) -> Result<Change, String> {
        if let Some(local) = self.parameters.get(parameter) {
            return Ok(local.change(sign));
        }
        let global = self
            .globals
            .get(parameter - self.parameters.len())
            .ok_or_else(|| format!("no parameter {parameter} to step"))?;
        Ok(Change {
            multiplier: Some(Multiplied {
                name: global.name.clone(),
                value: global.nominal + sign * global.sigma,
                nominal: global.nominal,
            }),
            ..Change::default()
        })
    }

    fn sigma(&self, parameter: usize) -> Result<f64, String> {
        match self.parameters.get(parameter) {
            Some(local) => Ok(local.sigma.value),
            None => self
                .globals
                .get(parameter - self.parameters.len())
                .map(|global| global.sigma)
                .ok_or_else(|| format!("no parameter {parameter} to step")),
        }
    }

    // Runs the nominal and both steps of each group's parameters at every key not yet run, in the
    // side state of each of its tables. A state that both tables take is run once.
    pub(super) fn measure(
        &mut self,
        runner: &mut Runner,
        keys: &[PointKey],
        parameters: &[Vec<usize>],
    ) -> Result<(), String> {
        let steps_of = |key: &PointKey| -> Vec<usize> {
            let mut steps = vec![0];
            for &p in &parameters[key.group] {
                steps.push(step_index(p, 1.0));
                steps.push(step_index(p, -1.0));
            }
            steps
        };
        let mut keys: Vec<PointKey> = keys.to_vec();
        keys.sort();
        keys.dedup();
        let sides = runner.states(&keys)?;
        let mut wanted = Vec::new();
        for (key, sides) in keys.iter().zip(sides) {
            self.states.insert(*key, sides);
            for state in sides.distinct() {
                if steps_of(key)
                    .iter()
                    .any(|step| !self.timings.contains_key(&(*key, state, *step)))
                {
                    wanted.push((*key, state));
                }
            }
        }
        if wanted.is_empty() {
            return Ok(());
        }
        let mut decks = Vec::with_capacity(wanted.len());
        let mut owners = Vec::with_capacity(wanted.len());
        for (key, state) in &wanted {
            let point = runner.sample_point(key, runner.state(key, *state))?;
            let mut deck = Vec::new();
            let mut owned = Vec::new();
            for step in steps_of(key) {
                if self.timings.contains_key(&(*key, *state, step)) {
                    continue;
                }
                let mut stepped = point.clone();
                if step > 0 {
                    let parameter = (step - 1) / 2;
                    let sign = if step % 2 == 1 { 1.0 } else { -1.0 };
                    stepped.change = self.change(parameter, sign)?;
                }
                deck.push(stepped);
                owned.push(step);
            }
            decks.push(deck);
            owners.push(owned);
        }
        let timings = mc::run_steps(
            &runner.setup,
            runner.cell,
            &decks,
            Devices::Copy {
                subckt: &self.stepped.subckt,
                shifts: &self.stepped.shifts,
            },
        )?;
        for (((key, state), owned), found) in wanted.iter().zip(owners).zip(timings) {
            self.transients += owned.len();
            for (step, timing) in owned.into_iter().zip(found) {
                self.timings.insert((*key, *state, step), timing);
            }
        }
        Ok(())
    }

    // a step's delay from the delay state's run and its transition from the transition state's
    pub fn timing(&self, key: &PointKey, step: usize) -> Result<Timing, String> {
        let sides = self
            .states
            .get(key)
            .ok_or_else(|| format!("no side state at {:e} s and {:e} F", key.slew(), key.load()))?;
        let run = |state: usize| {
            self.timings
                .get(&(*key, state, step))
                .copied()
                .ok_or_else(|| {
                    format!(
                        "no run of step {step} in side state {state} at {:e} s and {:e} F",
                        key.slew(),
                        key.load()
                    )
                })
        };
        Ok(Timing {
            delay: run(sides.delay)?.delay,
            transition: run(sides.transition)?.transition,
        })
    }

    // plus and minus slopes of delay and of transition for each parameter, per unit of it
    pub fn slopes(
        &self,
        key: &PointKey,
        parameters: &[usize],
    ) -> Result<(Timing, Vec<(usize, f64, f64)>, Vec<(usize, f64, f64)>), String> {
        let nominal = self.timing(key, 0)?;
        let mut delay = Vec::with_capacity(parameters.len());
        let mut transition = Vec::with_capacity(parameters.len());
        for &p in parameters {
            let sigma = self.sigma(p)?;
            let plus = self.timing(key, step_index(p, 1.0))?;
            let minus = self.timing(key, step_index(p, -1.0))?;
            delay.push((
                p,
                (plus.delay - nominal.delay) / sigma,
                (nominal.delay - minus.delay) / sigma,
            ));
            transition.push((
                p,
                (plus.transition - nominal.transition) / sigma,
                (nominal.transition - minus.transition) / sigma,
            ));
        }
        Ok((nominal, delay, transition))
    }

    // the linear model's delay and transition of each sample over the given deviations
    pub fn linear_values(
        &self,
        key: &PointKey,
        parameters: &[usize],
        deviations: &[Vec<f64>],
    ) -> Result<(Vec<f64>, Vec<f64>), String> {
        let (nominal, delay_slopes, transition_slopes) = self.slopes(key, parameters)?;
        Ok((
            linear_samples(nominal.delay, &delay_slopes, deviations)?,
            linear_samples(nominal.transition, &transition_slopes, deviations)?,
        ))
    }

    // the linear model's spread of delay and transition over the given deviations
    pub fn linear(
        &self,
        key: &PointKey,
        parameters: &[usize],
        deviations: &[Vec<f64>],
    ) -> Result<Measured, String> {
        let (delays, transitions) = self.linear_values(key, parameters, deviations)?;
        Ok(Measured {
            delay: spread(&delays)?,
            transition: spread(&transitions)?,
            correlation: correlation(&delays, &transitions)?,
        })
    }

    // The tutorial's closed form with the kit's sigmas: the root sum of squares of half the
    // change between the plus and minus steps, for delay and for transition.
    pub fn closed_form(&self, key: &PointKey, parameters: &[usize]) -> Result<[f64; 2], String> {
        let mut sums = [0.0; 2];
        for &p in parameters {
            let plus = self.timing(key, step_index(p, 1.0))?;
            let minus = self.timing(key, step_index(p, -1.0))?;
            sums[0] += ((plus.delay - minus.delay) / 2.0).powi(2);
            sums[1] += ((plus.transition - minus.transition) / 2.0).powi(2);
        }
        Ok([sums[0].sqrt(), sums[1].sqrt()])
    }

    // each parameter's variance of delay and of transition, the mean square of its two steps
    pub fn variances(&self, key: &PointKey, parameter: usize) -> Result<[f64; 2], String> {
        let nominal = self.timing(key, 0)?;
        let plus = self.timing(key, step_index(parameter, 1.0))?;
        let minus = self.timing(key, step_index(parameter, -1.0))?;
        let mean_square =
            |a: f64, b: f64, centre: f64| ((a - centre).powi(2) + (b - centre).powi(2)) / 2.0;
        Ok([
            mean_square(plus.delay, minus.delay, nominal.delay),
            mean_square(plus.transition, minus.transition, nominal.transition),
        ])
    }
}

// Each sample's value is the nominal plus each deviation times the slope on its side: the plus
// step's slope for a positive deviation and the minus step's for a negative one.
pub fn linear_samples(
    nominal: f64,
    slopes: &[(usize, f64, f64)],
    deviations: &[Vec<f64>],
) -> Result<Vec<f64>, String> {
    if !nominal.is_finite() {
        return Err("the nominal value is not a number".to_string());
    }
    if let Some((parameter, _, _)) = slopes
        .iter()
        .find(|(_, plus, minus)| !plus.is_finite() || !minus.is_finite())
    {
        return Err(format!("parameter {parameter} has no slope"));
    }
    let mut samples = Vec::with_capacity(deviations.len());
    for (k, sample) in deviations.iter().enumerate() {
        let mut value = nominal;
        for &(parameter, plus, minus) in slopes {
            let deviation = *sample
                .get(parameter)
                .ok_or_else(|| format!("sample {k} has no draw of parameter {parameter}"))?;
            if !deviation.is_finite() {
                return Err(format!(
                    "sample {k} has no usable draw of parameter {parameter}"
                ));
            }
            value += deviation * if deviation > 0.0 { plus } else { minus };
        }
        samples.push(value);
    }
    Ok(samples)
}

// The direct run must print the draws that the operating points gave for each seed, to the
// digits that ngspice prints.
pub fn same_draws(direct: &[Vec<f64>], operating: &[Vec<f64>], seed: u64) -> Result<(), String> {
    if direct.len() < operating.len() {
        return Err(format!(
            "the direct run printed {} samples' draws, not {}",
            direct.len(),
            operating.len()
        ));
    }
    for (k, (printed, drawn)) in direct.iter().zip(operating).enumerate() {
        let same = printed.len() == drawn.len()
            && printed
                .iter()
                .zip(drawn)
                .all(|(a, b)| (a - b).abs() <= 1e-6 * a.abs().max(b.abs()));
        if !same {
            return Err(format!(
                "the direct run's draws of seed {} differ from those of its operating point",
                seed + k as u64
            ));
        }
    }
    Ok(())
}

// deviations of each sample's draws from the nominal values
pub fn deviations(draws: &[Vec<f64>], nominal: &[f64]) -> Result<Vec<Vec<f64>>, String> {
    draws
        .iter()
        .enumerate()
        .map(|(k, drawn)| {
            if drawn.len() != nominal.len() {
                return Err(format!(
                    "sample {k} has {} draws for {} parameters",
                    drawn.len(),
                    nominal.len()
                ));
            }
            Ok(drawn.iter().zip(nominal).map(|(d, n)| d - n).collect())
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1.0)
    }

    // Deviations -2, -1, 0, 1, 2 of one parameter with slope 3 above and 1 below give samples
    // 8, 9, 10, 13, 16 about a nominal of 10: mean 11.2, offsets -3.2 -2.2 -1.2 1.8 4.8.
    #[test]
    fn linear_samples_take_the_slope_of_their_side() {
        let deviations: Vec<Vec<f64>> = [-2.0, -1.0, 0.0, 1.0, 2.0]
            .iter()
            .map(|d| vec![*d])
            .collect();
        let samples = linear_samples(10.0, &[(0, 3.0, 1.0)], &deviations).unwrap();
        assert_eq!(samples, [8.0, 9.0, 10.0, 13.0, 16.0]);
        let found = spread(&samples).unwrap();
        assert!(close(found.mean, 11.2));
        // squares 10.24 4.84 1.44 3.24 23.04, sum 42.8
        assert!(close(found.sigma, (42.8f64 / 4.0).sqrt()));
        // late 2 (3.24 + 23.04) / 4, early 2 (10.24 + 4.84 + 1.44) / 4
        assert!(close(found.late, (2.0 * 26.28f64 / 4.0).sqrt()));
        assert!(close(found.early, (2.0 * 16.52f64 / 4.0).sqrt()));

        // slopes the other way round mirror the samples
        let mirrored = linear_samples(10.0, &[(0, 1.0, 3.0)], &deviations).unwrap();
        assert_eq!(mirrored, [4.0, 7.0, 10.0, 11.0, 12.0]);
        let found = spread(&mirrored).unwrap();
        assert!(close(found.mean, 8.8));
        assert!(close(found.late, (2.0 * 16.52f64 / 4.0).sqrt()));
        assert!(close(found.early, (2.0 * 26.28f64 / 4.0).sqrt()));
    }

    #[test]
    fn linear_samples_add_parameters() {
        let deviations = vec![vec![1.0, -1.0], vec![-0.5, 2.0]];
        let samples = linear_samples(0.0, &[(0, 2.0, 4.0), (1, 10.0, 20.0)], &deviations).unwrap();
        assert!(close(samples[0], 2.0 - 20.0));
        assert!(close(samples[1], -2.0 + 20.0));
    }

    #[test]
    fn linear_samples_need_every_draw_and_slope() {
        let deviations = vec![vec![1.0], vec![-1.0]];
        assert!(linear_samples(0.0, &[(1, 1.0, 1.0)], &deviations)
            .unwrap_err()
            .contains("no draw of parameter 1"));
        assert!(linear_samples(0.0, &[(0, f64::NAN, 1.0)], &deviations)
            .unwrap_err()
            .contains("no slope"));
        assert!(linear_samples(0.0, &[(0, 1.0, 1.0)], &[vec![f64::NAN]]).is_err());
        assert!(deviations_mismatch());
    }

    fn deviations_mismatch() -> bool {
        deviations(&[vec![1.0, 2.0], vec![1.0]], &[0.0, 0.0]).is_err()
    }

    #[test]
    fn direct_draws_must_be_the_operating_points() {
        let operating = vec![vec![0.01, 1.3e-7], vec![-0.02, 1.29e-7]];
        assert!(same_draws(&operating, &operating, 1).is_ok());
        let mut moved = operating.clone();
        moved[1][1] = 1.2901e-7;
        assert!(same_draws(&moved, &operating, 1)
            .unwrap_err()
            .contains("seed 2"));
        assert!(same_draws(&operating[..1], &operating, 1)
            .unwrap_err()
            .contains("1 samples' draws, not 2"));
        let short = vec![vec![0.01], vec![-0.02, 1.29e-7]];
        assert!(same_draws(&short, &operating, 1).is_err());
    }

    #[test]
    fn steps_are_numbered_apart() {
        assert_eq!(step_index(0, 1.0), 1);
        assert_eq!(step_index(0, -1.0), 2);
        assert_eq!(step_index(3, 1.0), 7);
        assert_eq!(step_index(3, -1.0), 8);
    }

    #[test]
    fn the_copy_puts_a_source_in_series_with_every_gate() {
        let text = ".subckt sg13g2_inv_1 Y A VDD VSS\n\
            XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1\n\
            XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1\n\
            .ends\n";
        let stepped = stepped_subckt(text, "cells.spice", "sg13g2_inv_1").unwrap();
        assert_eq!(stepped.shifts, ["shift_xn0", "shift_xp0"]);
        assert!(stepped
            .subckt
            .contains("XN0 Y g_xn0 VSS VSS sg13_lv_nmos w=740.00n"));
        assert!(stepped.subckt.contains("vshift_xn0 A g_xn0 {shift_xn0}"));
        assert!(stepped.subckt.contains("vshift_xp0 g_xp0 A {shift_xp0}"));
        assert!(close(stepped.transistors[1].1["w"], 1.12e-6));
        assert!(stepped_subckt(text, "cells.spice", "sg13g2_inv_2")
            .unwrap_err()
            .contains("no .subckt sg13g2_inv_2"));
        let clash = text.replace("XN0 Y A", "XN0 Y g_xp0");
        assert!(stepped_subckt(&clash, "cells.spice", "sg13g2_inv_1")
            .unwrap_err()
            .contains("g_xp0"));
    }
}
