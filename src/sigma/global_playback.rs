use std::path::PathBuf;

use super::csv::{global_path, read_global_file, GlobalChange};
use super::global::{Parameters, GLOBAL_DRAWS_COMPARED};
use super::grid::PointKey;
use super::groups::groups_of;
use super::kit::{corner_of, KitViews};
use super::mc::{self, Setup};
use super::playback::{find_row, group_position, seeds_overlap, table_seeds, Point};
use super::runner::Runner;
use super::screening::SCREEN_SUM;
use super::stats::spread;
use crate::liberty;
use crate::spice::Simulator;

pub const FEWEST_GLOBAL_SAMPLES: usize = 50;
pub const MOST_GLOBAL_SAMPLES: usize = 200;

// The largest linearisation part of a gate entry of the committed sg13g2_inv_1 sensitivity
// sample, as a share of its direct value: rise transition late at 2.0926 ns and 0.0015 pF,
// -0.077 ps of 1.435 ps.
pub const LINEARISATION_SHARE: f64 = 0.054;

pub struct Options {
    pub library: PathBuf,
    pub point: Point,
    pub seed: u64,
    pub samples: usize,
    pub output: PathBuf,
    pub build: PathBuf,
    pub workers: Option<usize>,
}

// The canonical form's residual, the root mean square of the simulated less the predicted
// values over the samples, is judged as a share of the simulated standard deviation. It may
// hold the variance that screening leaves out (its square root), the linearisation that the
// sensitivity gate measured, and two standard errors of a sample standard deviation.
pub fn residual_bound(samples: usize) -> f64 {
    SCREEN_SUM.sqrt() + LINEARISATION_SHARE + 2.0 / (2.0 * (samples as f64 - 1.0)).sqrt()
}

pub fn check_samples(samples: usize) -> Result<(), String> {
    if (FEWEST_GLOBAL_SAMPLES..=MOST_GLOBAL_SAMPLES).contains(&samples) {
        Ok(())
    } else {
        Err(format!(
            "{samples} samples asked for; the global playback takes from {FEWEST_GLOBAL_SAMPLES} to {MOST_GLOBAL_SAMPLES}"
        ))
    }
}

// A deviation of x sigma moves the value by x times the plus step's change above nominal and
// by -x times the minus step's change below it.
pub fn predicted(nominal: f64, changes: &[(f64, f64)], deviations: &[f64]) -> Result<f64, String> {
    if changes.len() != deviations.len() {
        return Err(format!(
            "{} deviations for {} multipliers",
            deviations.len(),
            changes.len()
        ));
    }
    let mut value = nominal;
    for ((plus, minus), deviation) in changes.iter().zip(deviations) {
        if !deviation.is_finite() {
            return Err(format!("deviation {deviation} is not a number"));
        }
        value += if *deviation > 0.0 {
            deviation * plus
        } else {
            -deviation * minus
        };
    }
    Ok(value)
}

// the residual's root mean square over the simulated standard deviation
pub fn residual_share(simulated: &[f64], predicted: &[f64]) -> Result<(f64, f64), String> {
    if simulated.len() != predicted.len() {
        return Err(format!(
            "{} simulated values and {} predicted",
            simulated.len(),
            predicted.len()
        ));
    }
    let sigma = spread(simulated)?.sigma;
    if sigma <= 0.0 {
        return Err("the simulated values do not vary".to_string());
    }
    let square: f64 = simulated
        .iter()
        .zip(predicted)
        .map(|(a, b)| (a - b).powi(2))
        .sum::<f64>()
        / simulated.len() as f64;
    Ok((square.sqrt() / sigma, sigma))
}

pub struct Figure {
    pub simulated_sigma: f64,
    pub predicted_sigma: f64,
    pub residual: f64,
    pub passed: bool,
}

pub struct Outcome {
    pub delay: Figure,
    pub transition: Figure,
    pub bound: f64,
    pub passed: bool,
    pub report: String,
}

// the playback passes where every figure does
pub fn verdict(figures: &[&Figure]) -> bool {
    figures.iter().all(|figure| figure.passed)
}

fn figure(simulated: &[f64], predicted: &[f64], bound: f64) -> Result<Figure, String> {
    let (residual, simulated_sigma) = residual_share(simulated, predicted)?;
    Ok(Figure {
        simulated_sigma,
        predicted_sigma: spread(predicted)?.sigma,
        residual,
        passed: residual <= bound,
    })
}

pub fn run(options: &Options) -> Result<Outcome, String> {
    check_samples(options.samples)?;
    let file = options.library.display().to_string();
    let doc = liberty::read(&options.library).map_err(|error| error.to_string())?;
    let corner = corner_of(&doc, &file)?;
    let (stored_samples, stored_seed) = table_seeds(&doc, &file)?;
    let used = stored_samples.max(GLOBAL_DRAWS_COMPARED);
    if seeds_overlap((stored_seed, used), (options.seed, options.samples)) {
        return Err(format!(
            "seeds {} to {} overlap the table's {} to {}, whose draws the table's sigmas were checked on",
            options.seed,
            options.seed + options.samples as u64 - 1,
            stored_seed,
            stored_seed + used as u64 - 1
        ));
    }
    let global = read_global_file(&global_path(&options.library))?;
    let row = find_row(&global.rows, &options.point)
        .map_err(|error| format!("{}: {error}", global.file))?;

    let library = liberty::library(&doc, &file).map_err(|error| error.to_string())?;
    let simulator = Simulator::new(&options.build)?;
    let kit = KitViews::read(&simulator, corner)?;
    let cell = kit.cell(&row.cell)?;
    let (groups, _) = groups_of(&cell, &library)?;
    let position = group_position(
        &groups,
        &row.pin,
        &row.related_pin,
        &row.when,
        &row.timing_type,
    )
    .ok_or_else(|| {
        format!(
            "{file}: no timing group for {} line {}",
            global.file, row.line
        )
    })?;
    let workers = options
        .workers
        .unwrap_or_else(crate::spice::pool::default_workers);

    // the multipliers' nominal values and sigmas, as kelt sigma read and checked them
    let draws_setup = Setup::new(&simulator, corner, library.thresholds.clone(), workers);
    let parameters = Parameters::read(&draws_setup, stored_seed)?;
    let steps = parameters.steps();
    let mut columns = Vec::with_capacity(global.multipliers.len());
    for name in &global.multipliers {
        let step = steps
            .iter()
            .position(|step| step.name == *name)
            .ok_or_else(|| {
                format!(
                    "{}: multiplier {name} is not a varied multiplier of {}",
                    global.file, parameters.section
                )
            })?;
        columns.push(step);
    }
    let names: Vec<String> = steps.iter().map(|step| step.name.clone()).collect();

    let setup = Setup::new(&simulator, corner, library.thresholds.clone(), workers).global(&names);
    let mut runner = Runner::new(setup, &cell, &groups, options.samples, options.seed);
    let key = PointKey::new(position, row.edge, row.slew, row.load);
    let sides = runner.states(&[key])?[0];
    let delay_point = runner.sample_point(&key, runner.state(&key, sides.delay))?;
    let mut points = vec![delay_point];
    if sides.differ() {
        points.push(runner.sample_point(&key, runner.state(&key, sides.transition))?);
    }
    let seeds: Vec<u64> = (0..options.samples as u64)
        .map(|k| options.seed + k)
        .collect();
    let (timings, draws) = mc::run_global(&runner.setup, &cell, &points, &seeds)?;
    if draws.len() != seeds.len() {
        return Err(format!(
            "{}: {} samples printed their multipliers, not {}",
            cell.name,
            draws.len(),
            seeds.len()
        ));
    }
    let simulated_delays: Vec<f64> = timings[0].iter().map(|timing| timing.delay).collect();
    let simulated_transitions: Vec<f64> = timings[points.len() - 1]
        .iter()
        .map(|timing| timing.transition)
        .collect();

    let kept: Vec<(usize, GlobalChange)> = row
        .changes
        .iter()
        .zip(&columns)
        .filter_map(|(change, step)| change.map(|change| (*step, change)))
        .collect();
    let delay_changes: Vec<(f64, f64)> = kept
        .iter()
        .map(|(_, change)| (change.delay_plus, change.delay_minus))
        .collect();
    let transition_changes: Vec<(f64, f64)> = kept
        .iter()
        .map(|(_, change)| (change.transition_plus, change.transition_minus))
        .collect();
    let mut predicted_delays = Vec::with_capacity(seeds.len());
    let mut predicted_transitions = Vec::with_capacity(seeds.len());
    for drawn in &draws {
        let deviations: Vec<f64> = kept
            .iter()
            .map(|(step, _)| (drawn[*step] - steps[*step].nominal) / steps[*step].sigma)
            .collect();
        predicted_delays.push(predicted(row.delay, &delay_changes, &deviations)?);
        predicted_transitions.push(predicted(row.transition, &transition_changes, &deviations)?);
    }

    let bound = residual_bound(options.samples);
    let delay = figure(&simulated_delays, &predicted_delays, bound)?;
    let transition = figure(&simulated_transitions, &predicted_transitions, bound)?;
    let passed = verdict(&[&delay, &transition]);
    let line = |name: &str, figure: &Figure| {
        format!(
            "{name:<15}simulated sigma {:.4} ps, canonical form {:.4} ps, residual {:.4} of the simulated sigma, {}\n",
            figure.simulated_sigma * 1e12,
            figure.predicted_sigma * 1e12,
            figure.residual,
            if figure.passed { "pass" } else { "fail" }
        )
    };
    let mut report = format!(
        "command        kelt playback {} --global {} --seed {} --samples {}\n\
         row            {} line {}\n\
         multipliers    {} kept of {} varied in {}\n\
         replayed       {} samples of {} from seed {}, {} transients\n\
         bound          residual at most {:.4} of the simulated sigma (square root of {SCREEN_SUM} for screening, {LINEARISATION_SHARE} linearisation, 2 standard errors of a sigma at {} samples)\n",
        options.library.display(),
        options.point.arguments(),
        options.seed,
        options.samples,
        global.file,
        row.line,
        kept.len(),
        steps.len(),
        parameters.section,
        options.samples,
        parameters.section,
        options.seed,
        options.samples * points.len(),
        bound,
        options.samples,
    );
    report.push_str(&line("delay", &delay));
    report.push_str(&line("transition", &transition));
    report.push_str(&format!(
        "verdict        {}\n",
        if passed { "pass" } else { "fail" }
    ));
    crate::files::write_atomically(&options.output, &report)?;
    Ok(Outcome {
        delay,
        transition,
        bound,
        passed,
        report,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1.0)
    }

    #[test]
    fn bound_at_fifty_samples() {
        let bound = residual_bound(50);
        assert!(close(bound, 0.1 + 0.054 + 2.0 / 98f64.sqrt()), "{bound}");
        assert!((bound - 0.356).abs() < 5e-4, "{bound}");
    }

    // simulated 1 to 5 has a sample sigma of sqrt(2.5); a residual of r sigma in every sample
    #[test]
    fn residual_just_inside_and_past_the_bound() {
        let simulated = [1.0, 2.0, 3.0, 4.0, 5.0];
        let sigma = 2.5f64.sqrt();
        let bound = residual_bound(50);
        for (share, passes) in [(0.999, true), (1.001, false)] {
            for sign in [1.0, -1.0] {
                let predicted: Vec<f64> = simulated
                    .iter()
                    .map(|value| value + sign * share * bound * sigma)
                    .collect();
                let (residual, found) = residual_share(&simulated, &predicted).unwrap();
                assert!(close(found, sigma));
                assert_eq!(residual <= bound, passes, "{share} {sign}");
            }
        }
    }

    #[test]
    fn a_miss_of_either_figure_fails_in_both_orders() {
        let simulated = [1.0, 2.0, 3.0, 4.0, 5.0];
        let bound = residual_bound(50);
        let offset = |share: f64| -> Vec<f64> {
            simulated
                .iter()
                .map(|value| value + share * bound * 2.5f64.sqrt())
                .collect()
        };
        let inside = figure(&simulated, &offset(0.5), bound).unwrap();
        let outside = figure(&simulated, &offset(1.5), bound).unwrap();
        assert!(verdict(&[&inside, &inside]));
        assert!(!verdict(&[&inside, &outside]));
        assert!(!verdict(&[&outside, &inside]));
    }

    #[test]
    fn residual_needs_matching_varied_values() {
        assert!(residual_share(&[1.0, 2.0], &[1.0]).is_err());
        assert!(residual_share(&[1.0, 1.0, 1.0], &[1.0, 1.0, 1.0])
            .unwrap_err()
            .contains("do not vary"));
        assert!(residual_share(&[1.0, f64::NAN, 2.0], &[1.0, 1.0, 1.0]).is_err());
    }

    // plus change 3 and minus change -1: +2 sigma gives 10 + 6, -2 sigma gives 10 - 2
    #[test]
    fn predicted_takes_the_change_of_its_side() {
        let changes = [(3.0, -1.0)];
        assert!(close(predicted(10.0, &changes, &[2.0]).unwrap(), 16.0));
        assert!(close(predicted(10.0, &changes, &[-2.0]).unwrap(), 8.0));
        let swapped = [(-1.0, 3.0)];
        assert!(close(predicted(10.0, &swapped, &[2.0]).unwrap(), 8.0));
        assert!(close(predicted(10.0, &swapped, &[-2.0]).unwrap(), 16.0));
        let two = [(3.0, -1.0), (0.5, -0.25)];
        assert!(close(predicted(10.0, &two, &[1.0, -4.0]).unwrap(), 12.0));
        assert!(predicted(10.0, &two, &[1.0]).is_err());
        assert!(predicted(10.0, &changes, &[f64::NAN]).is_err());
    }

    #[test]
    fn sample_counts() {
        assert!(check_samples(49).is_err());
        assert!(check_samples(50).is_ok());
        assert!(check_samples(200).is_ok());
        assert!(check_samples(201).is_err());
    }
}
