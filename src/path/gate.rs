use std::path::PathBuf;
use std::time::Instant;

use super::chain::{self, Chain};
use super::global::GlobalSigma;
use super::sigma::ChainSigma;
use super::timed::{self, KitNetlist, Point};
use crate::char::bench::RAMP_START;
use crate::char::corner::{self, Corner};
use crate::char::deck::number;
use crate::char::measure::{Edge, Thresholds};
use crate::liberty::view::Library;
use crate::sigma::mc::Variation;
use crate::sigma::stats;
use crate::spice::{self, Job, Simulator};

// kelt's path sigma must lie within this share of the Monte Carlo standard deviation.
pub const SIGMA_BOUND: f64 = 0.10;
// The sigma at the chain's step must lie within this share of the sigma at the test step.
pub const STEP_BOUND: f64 = 0.02;
pub const FEWEST_SAMPLES: usize = 50;
pub const MOST_SAMPLES: usize = 1000;

pub struct Options {
    pub corner: String,
    pub samples: usize,
    pub seed: u64,
    pub step: f64,
    pub step_test: Option<f64>,
    pub build: PathBuf,
    pub workers: Option<usize>,
}

pub fn check_options(options: &Options) -> Result<(), String> {
    if !(FEWEST_SAMPLES..=MOST_SAMPLES).contains(&options.samples) {
        return Err(format!(
            "{} samples asked for; the gate takes from {FEWEST_SAMPLES} to {MOST_SAMPLES}",
            options.samples
        ));
    }
    let steps = std::iter::once(options.step).chain(options.step_test);
    for step in steps {
        if !(step.is_finite() && step > 0.0 && step <= 10e-12) {
            return Err(format!(
                "step {} ps is not above zero and at most 10 ps",
                step * 1e12
            ));
        }
    }
    if options.step_test == Some(options.step) {
        return Err("the step test needs a step other than the chain's".to_string());
    }
    Ok(())
}

#[derive(Clone, Debug, PartialEq)]
pub struct Measured {
    pub mean: f64,
    pub sigma: f64,
    pub standard_error: f64,
}

pub fn measured(delays: &[f64]) -> Result<Measured, String> {
    let spread = stats::spread(delays)?;
    Ok(Measured {
        mean: spread.mean,
        sigma: spread.sigma,
        standard_error: spread.sigma_error,
    })
}

// the signed error of kelt's sigma against the Monte Carlo sigma, as a share of the latter
pub fn error(kelt: f64, monte_carlo: f64) -> f64 {
    (kelt - monte_carlo) / monte_carlo
}

pub fn passes(kelt: f64, monte_carlo: f64) -> bool {
    error(kelt, monte_carlo).abs() <= SIGMA_BOUND
}

pub fn step_change(sigma: f64, test_sigma: f64) -> f64 {
    ((sigma - test_sigma) / test_sigma).abs()
}

// kelt's path sigma that the gate judges, under local or global variation
#[derive(Clone, Copy, Debug)]
pub enum Analysis<'a> {
    Local(&'a ChainSigma),
    Global(&'a GlobalSigma),
}

// kelt's figures of one stage, set beside the chain's in the report
#[derive(Clone, Debug, PartialEq)]
pub struct StageKelt {
    pub instance: String,
    pub delay_sigma: f64,
    pub slew_term: f64,
    pub sigma: f64,
}

impl Analysis<'_> {
    pub fn variation(self) -> Variation {
        match self {
            Analysis::Local(_) => Variation::Local,
            Analysis::Global(_) => Variation::Global,
        }
    }

    pub fn input_edge(self) -> Edge {
        match self {
            Analysis::Local(analysis) => analysis.input_edge,
            Analysis::Global(analysis) => analysis.input_edge,
        }
    }

    pub fn input_slew(self) -> f64 {
        match self {
            Analysis::Local(analysis) => analysis.input_slew,
            Analysis::Global(analysis) => analysis.input_slew,
        }
    }

    pub fn output_edges(self) -> Vec<Edge> {
        match self {
            Analysis::Local(analysis) => analysis
                .stages
                .iter()
                .map(|stage| stage.output_edge)
                .collect(),
            Analysis::Global(analysis) => analysis
                .stages
                .iter()
                .map(|stage| stage.output_edge)
                .collect(),
        }
    }

    pub fn mean(self) -> f64 {
        match self {
            Analysis::Local(analysis) => analysis.mean(),
            Analysis::Global(analysis) => analysis.mean(),
        }
    }

    pub fn sigma(self) -> f64 {
        match self {
            Analysis::Local(analysis) => analysis.sigma(),
            Analysis::Global(analysis) => analysis.sigma(),
        }
    }

    pub fn sigma_without_slew(self) -> f64 {
        match self {
            Analysis::Local(analysis) => analysis.sigma_without_slew(),
            Analysis::Global(analysis) => analysis.sigma_without_slew(),
        }
    }

    pub fn stages(self) -> Vec<StageKelt> {
        match self {
            Analysis::Local(analysis) => analysis
                .stages
                .iter()
                .map(|stage| StageKelt {
                    instance: stage.instance.clone(),
                    delay_sigma: stage.lookup.delay_sigma,
                    slew_term: stage.slew_term(),
                    sigma: stage.sigma(),
                })
                .collect(),
            Analysis::Global(analysis) => analysis
                .stages
                .iter()
                .map(|stage| StageKelt {
                    instance: stage.instance.clone(),
                    delay_sigma: stage.delay_sigma(),
                    slew_term: stage.slew_term(),
                    sigma: stage.sigma(),
                })
                .collect(),
        }
    }
}

// one deck a sample, each drawing from the corner's section of the analysis's variation
pub fn sample_decks(
    chain: &Chain,
    corner: &Corner,
    analysis: Analysis,
    options: &Options,
    thresholds: &Thresholds,
    circuit: &timed::Circuit,
    blocks: &str,
) -> Result<Vec<Job>, String> {
    let mut jobs = Vec::new();
    for sample in 0..options.samples as u64 {
        let seed = options.seed + sample;
        jobs.push(Job {
            label: format!("{} seed {seed}", chain.name),
            deck: timed::deck(
                chain,
                corner,
                Some((seed, analysis.variation())),
                analysis.input_edge(),
                thresholds,
                circuit,
                blocks,
            )?,
        });
    }
    Ok(jobs)
}

pub struct Gate {
    pub measured: Measured,
    // each stage in the chain at the gate's step
    pub stages: Vec<StageMeasured>,
    pub step_test: Option<(f64, Measured)>,
    pub passed: bool,
    pub transients: usize,
    pub decks_run: usize,
    pub cpu_seconds: f64,
    pub wall_seconds: f64,
}

pub fn run(
    chain: &Chain,
    library: &Library,
    analysis: Analysis,
    options: &Options,
) -> Result<Gate, String> {
    check_options(options)?;
    let started = Instant::now();
    let corner = corner::find(&options.corner)?;
    let simulator = Simulator::new(&options.build)?;
    let netlist = KitNetlist::read(&simulator, corner)?;
    let circuit = timed::circuit(chain, library, &netlist)?;
    let thresholds = &library.thresholds;
    let input_edge = analysis.input_edge();
    let edges = analysis.output_edges();
    let output_edge = edges
        .last()
        .copied()
        .ok_or_else(|| format!("{}: no stage on the path", chain.file))?;
    let ramp = thresholds.ramp_time(input_edge, analysis.input_slew());
    let stop = RAMP_START + ramp + 1.5 * analysis.mean().max(0.0) + 200e-12;

    let steps: Vec<f64> = std::iter::once(options.step)
        .chain(options.step_test)
        .collect();
    let nets: Vec<String> = chain::nets(chain)
        .into_iter()
        .skip(1)
        .map(|net| net.name)
        .collect();
    let mut blocks = String::new();
    for (index, step) in steps.iter().enumerate() {
        let name = format!("p{index}");
        let measures = stage_measures(&name, &nets, &edges, corner.vdd, thresholds);
        blocks.push_str(&timed::point(&Point {
            name: &name,
            ramp,
            step: *step,
            stop,
            vdd: corner.vdd,
            thresholds,
            input_edge,
            output_edge,
            stage_measures: &measures,
            reltol: None,
        })?);
    }
    let jobs = sample_decks(
        chain, corner, analysis, options, thresholds, &circuit, &blocks,
    )?;

    let workers = options.workers.unwrap_or_else(spice::pool::default_workers);
    let outcomes = spice::run_all(&simulator, jobs, workers, "kelt pathsigma", "chain samples");
    let collected = collect(
        outcomes,
        steps.len(),
        edges.len(),
        options.seed,
        &chain.file,
    )?;
    let delays = &collected.delays;
    let (decks_run, cpu_seconds) = (collected.decks_run, collected.cpu_seconds);
    let measured_at = |index: usize| measured(&delays[index]);
    let chain_measured = measured_at(0)?;
    let step_test = match options.step_test {
        Some(step) => Some((step, measured_at(1)?)),
        None => None,
    };
    let step_passed = step_test
        .as_ref()
        .is_none_or(|(_, test)| step_change(chain_measured.sigma, test.sigma) < STEP_BOUND);
    let stages = stage_figures(&collected, thresholds)?;
    Ok(Gate {
        passed: passes(analysis.sigma(), chain_measured.sigma) && step_passed,
        measured: chain_measured,
        stages,
        step_test,
        transients: decks_run * steps.len(),
        decks_run,
        cpu_seconds,
        wall_seconds: started.elapsed().as_secs_f64(),
    })
}

// The crossings of every stage's output net, each at its delay level and its two slew levels,
// all the last crossing as for the path's output.
pub fn stage_measures(
    name: &str,
    nets: &[String],
    edges: &[Edge],
    vdd: f64,
    thresholds: &Thresholds,
) -> String {
    let mut lines = Vec::new();
    for (position, (net, edge)) in nets.iter().zip(edges).enumerate() {
        let (lower, upper) = thresholds.slew_levels(*edge);
        let levels = [
            ("", thresholds.delay_level(*edge, false)),
            ("_lower", lower),
            ("_upper", upper),
        ];
        for (suffix, level) in levels {
            lines.push(format!(
                "meas tran {name}_s{}{suffix} when v({net})={} {}=LAST",
                position + 1,
                number(vdd * level),
                edge.word()
            ));
        }
    }
    lines.join("\n")
}

// one sample's times at the gate's step: the input's crossing, and each stage output's
// crossing and slew crossings
#[derive(Clone, Debug, PartialEq)]
pub struct Crossings {
    pub input: f64,
    pub stages: Vec<(f64, f64, f64)>,
}

#[derive(Debug)]
pub struct Collected {
    // path delays by step, then by sample
    pub delays: Vec<Vec<f64>>,
    pub crossings: Vec<Crossings>,
    pub decks_run: usize,
    pub cpu_seconds: f64,
}

// Every sample must give a path delay at every step and every stage's crossings, or the run
// fails naming its seed.
pub fn collect(
    outcomes: Vec<Result<spice::Outcome, String>>,
    steps: usize,
    stages: usize,
    first_seed: u64,
    file: &str,
) -> Result<Collected, String> {
    let mut collected = Collected {
        delays: vec![Vec::new(); steps],
        crossings: Vec::new(),
        decks_run: 0,
        cpu_seconds: 0.0,
    };
    for (sample, outcome) in outcomes.into_iter().enumerate() {
        let seed = first_seed + sample as u64;
        let fail = |message: String| format!("{file} seed {seed}: {message}");
        let outcome = outcome.map_err(fail)?;
        if !outcome.cached {
            collected.decks_run += 1;
            collected.cpu_seconds += outcome.cpu_seconds;
        }
        for (index, delays) in collected.delays.iter_mut().enumerate() {
            let delay = timed::path_delay(&outcome.values, &format!("p{index}")).map_err(fail)?;
            delays.push(delay);
        }
        let value = |name: String| {
            outcome
                .values
                .get(&name)
                .copied()
                .filter(|value| value.is_finite())
                .ok_or_else(|| fail(format!("ngspice gave no {name}")))
        };
        let mut times = Crossings {
            input: value("p0_tin".to_string())?,
            stages: Vec::new(),
        };
        for position in 1..=stages {
            times.stages.push((
                value(format!("p0_s{position}"))?,
                value(format!("p0_s{position}_lower"))?,
                value(format!("p0_s{position}_upper"))?,
            ));
        }
        collected.crossings.push(times);
    }
    Ok(collected)
}

#[derive(Clone, Debug, PartialEq)]
pub struct StageMeasured {
    pub delay: Measured,
    pub transition_sigma: f64,
    // with the next stage's delay, none for the last stage
    pub next_correlation: Option<f64>,
}

pub fn stage_figures(
    collected: &Collected,
    thresholds: &Thresholds,
) -> Result<Vec<StageMeasured>, String> {
    let count = collected
        .crossings
        .first()
        .map(|times| times.stages.len())
        .unwrap_or(0);
    let delays: Vec<Vec<f64>> = (0..count)
        .map(|position| {
            collected
                .crossings
                .iter()
                .map(|times| {
                    let start = match position {
                        0 => times.input,
                        _ => times.stages[position - 1].0,
                    };
                    times.stages[position].0 - start
                })
                .collect()
        })
        .collect();
    let mut figures = Vec::new();
    for position in 0..count {
        let transitions: Vec<f64> = collected
            .crossings
            .iter()
            .map(|times| {
                let (_, lower, upper) = times.stages[position];
                thresholds.transition(lower, upper)
            })
            .collect();
        figures.push(StageMeasured {
            delay: measured(&delays[position])?,
            transition_sigma: stats::spread(&transitions)?.sigma,
            next_correlation: match delays.get(position + 1) {
                Some(next) => Some(stats::correlation(&delays[position], next)?),
                None => None,
            },
        });
    }
    Ok(figures)
}

pub fn report(analysis: Analysis, gate: &Gate, options: &Options) -> String {
    let kelt = analysis.sigma();
    let measured = &gate.measured;
    let mut text = format!(
        "\nMonte Carlo       {} samples of the chain from seed {} to {}, corner {}, step {} ps\n",
        options.samples,
        options.seed,
        options.seed + options.samples as u64 - 1,
        analysis.variation().section(&options.corner),
        options.step * 1e12
    );
    text.push_str(&format!(
        "ngspice mean      {:.3} ps\nngspice sigma     {:.4} ps, standard error {:.4} ps\nkelt sigma        {:.4} ps, {:+.2}% of ngspice\nwithout slew term {:.4} ps, {:+.2}% of ngspice\nbound             {:.0}%\n",
        measured.mean * 1e12,
        measured.sigma * 1e12,
        measured.standard_error * 1e12,
        kelt * 1e12,
        error(kelt, measured.sigma) * 100.0,
        analysis.sigma_without_slew() * 1e12,
        error(analysis.sigma_without_slew(), measured.sigma) * 100.0,
        SIGMA_BOUND * 100.0
    ));
    text.push_str(
        "\nstage  kelt: delay sigma  slew term  stage sigma   ngspice: delay mean  delay sigma  trans sigma  correlation with next\n",
    );
    for (stage, figures) in analysis.stages().iter().zip(&gate.stages) {
        text.push_str(&format!(
            "{:<6} {:>18.4} {:>10.4} {:>12.4} {:>21.3} {:>12.4} {:>12.4} {:>22}\n",
            stage.instance,
            stage.delay_sigma * 1e12,
            stage.slew_term * 1e12,
            stage.sigma * 1e12,
            figures.delay.mean * 1e12,
            figures.delay.sigma * 1e12,
            figures.transition_sigma * 1e12,
            figures
                .next_correlation
                .map(|value| format!("{value:.3}"))
                .unwrap_or_else(|| "-".to_string())
        ));
    }
    let stage_sum = gate
        .stages
        .iter()
        .map(|figures| figures.delay.sigma.powi(2))
        .sum::<f64>()
        .sqrt();
    text.push_str(&format!(
        "root sum of squares of the ngspice stage sigmas {:.4} ps against its path sigma {:.4} ps\n\n",
        stage_sum * 1e12,
        measured.sigma * 1e12
    ));
    if let Some((step, test)) = &gate.step_test {
        text.push_str(&format!(
            "step test         sigma {:.4} ps at {} ps against {:.4} ps at {} ps, {:.2}% apart where under {:.0}% is allowed\n",
            measured.sigma * 1e12,
            options.step * 1e12,
            test.sigma * 1e12,
            step * 1e12,
            step_change(measured.sigma, test.sigma) * 100.0,
            STEP_BOUND * 100.0
        ));
    }
    text.push_str(&format!(
        "transients        {} in {} decks run, {:.0} s of ngspice CPU time, {:.0} s of wall time\nverdict           {}\n",
        gate.transients,
        gate.decks_run,
        gate.cpu_seconds,
        gate.wall_seconds,
        if gate.passed { "pass" } else { "fail" }
    ));
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::char::measure::tests::kit_like;

    fn options(samples: usize, step: f64, step_test: Option<f64>) -> Options {
        Options {
            corner: "mos_tt".to_string(),
            samples,
            seed: 1,
            step,
            step_test,
            build: PathBuf::from("build"),
            workers: Some(1),
        }
    }

    #[test]
    fn bound_of_ten_percent_on_both_sides() {
        assert!(passes(10.99, 10.0));
        assert!(!passes(11.01, 10.0));
        assert!(passes(9.01, 10.0));
        assert!(!passes(8.99, 10.0));
        assert!((error(11.0, 10.0) - 0.1).abs() < 1e-12);
        assert!((error(10.0, 11.0) + 1.0 / 11.0).abs() < 1e-12);
    }

    #[test]
    fn step_change_of_two_percent() {
        assert!(step_change(10.19, 10.0) < STEP_BOUND);
        assert!(step_change(10.21, 10.0) >= STEP_BOUND);
        assert!(step_change(9.79, 10.0) >= STEP_BOUND);
    }

    #[test]
    fn standard_error_of_the_sigma() {
        let delays: Vec<f64> = (0..400)
            .map(|k| if k % 2 == 0 { 1.0 } else { 3.0 })
            .collect();
        let result = measured(&delays).unwrap();
        assert!((result.mean - 2.0).abs() < 1e-12);
        let sigma = (400.0f64 / 399.0).sqrt();
        assert!((result.sigma - sigma).abs() < 1e-12);
        assert!((result.standard_error - sigma / 798f64.sqrt()).abs() < 1e-12);
        assert!(measured(&[]).is_err());
        assert!(measured(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn sample_counts_and_steps() {
        assert!(check_options(&options(400, 2e-12, Some(1e-12))).is_ok());
        assert!(check_options(&options(50, 2e-12, None)).is_ok());
        assert!(check_options(&options(49, 2e-12, None)).is_err());
        assert!(check_options(&options(1001, 2e-12, None)).is_err());
        assert!(check_options(&options(400, 0.0, None)).is_err());
        assert!(check_options(&options(400, 11e-12, None)).is_err());
        assert!(check_options(&options(400, 2e-12, Some(2e-12))).is_err());
        assert!(check_options(&options(400, 2e-12, Some(-1e-12))).is_err());
    }

    fn outcome(pairs: &[(&str, f64)]) -> Result<spice::Outcome, String> {
        Ok(spice::Outcome {
            values: pairs
                .iter()
                .map(|(name, value)| (name.to_string(), *value))
                .collect(),
            cached: false,
            crashes: 0,
            wall_seconds: 1.0,
            cpu_seconds: 1.0,
            peak_megabytes: 20.0,
        })
    }

    #[test]
    fn a_sample_without_its_measurement_fails_the_run() {
        let values = [
            ("p0_tin", 1e-10),
            ("p0_tout", 6e-10),
            ("p0_s1", 6e-10),
            ("p0_s1_lower", 5.5e-10),
            ("p0_s1_upper", 6.4e-10),
        ];
        let good = || outcome(&values);
        let collected = collect(vec![good(), good()], 1, 1, 7, "five.chain").unwrap();
        assert_eq!(collected.delays, vec![vec![5e-10, 5e-10]]);
        assert_eq!(
            collected.crossings[1].stages,
            vec![(6e-10, 5.5e-10, 6.4e-10)]
        );
        assert_eq!(collected.decks_run, 2);
        let missing = outcome(&values[..1]);
        let error = collect(vec![good(), missing], 1, 1, 7, "five.chain").unwrap_err();
        assert!(
            error.contains("five.chain seed 8: ngspice gave no p0_tout"),
            "{error}"
        );
        let failed = Err("ngspice exited with 1".to_string());
        let error = collect(vec![failed, good()], 1, 1, 7, "five.chain").unwrap_err();
        assert!(error.contains("seed 7: ngspice exited with 1"), "{error}");
        let error = collect(vec![good()], 2, 1, 7, "five.chain").unwrap_err();
        assert!(error.contains("no p1_tin"), "{error}");
        let error = collect(vec![outcome(&values[..4])], 1, 1, 7, "five.chain").unwrap_err();
        assert!(
            error.contains("seed 7: ngspice gave no p0_s1_upper"),
            "{error}"
        );
    }

    #[test]
    fn stage_delays_between_neighbouring_nets() {
        let crossings = |input: f64, first: f64, second: f64, slew: f64| Crossings {
            input,
            stages: vec![
                (first, first - slew / 2.0, first + slew / 2.0),
                (second, second + 1.0, second - 1.0),
            ],
        };
        let collected = Collected {
            delays: Vec::new(),
            crossings: vec![
                crossings(0.0, 10.0, 30.0, 4.0),
                crossings(1.0, 13.0, 31.0, 6.0),
                crossings(0.0, 14.0, 36.0, 8.0),
            ],
            decks_run: 0,
            cpu_seconds: 0.0,
        };
        let figures = stage_figures(&collected, &kit_like()).unwrap();
        // first stage 10, 12, 14 and second 20, 18, 22
        assert!((figures[0].delay.mean - 12.0).abs() < 1e-12);
        assert!((figures[0].delay.sigma - 2.0).abs() < 1e-12);
        assert!((figures[1].delay.mean - 20.0).abs() < 1e-12);
        assert!((figures[1].delay.sigma - 2.0).abs() < 1e-12);
        assert!((figures[0].transition_sigma - 2.0).abs() < 1e-12);
        assert!((figures[1].transition_sigma).abs() < 1e-12);
        // deviations -2, 0, 2 against 0, -2, 2
        assert!((figures[0].next_correlation.unwrap() - 0.5).abs() < 1e-12);
        assert_eq!(figures[1].next_correlation, None);
    }

    #[test]
    fn each_variation_draws_from_its_section() {
        let chain = chain::parse("u1 sg13g2_inv_1 A Y - 2\n", "one.chain", "one").unwrap();
        let corner = corner::find("mos_tt").unwrap();
        let circuit = timed::Circuit {
            instances: "xu1 in out VDD VSS sg13g2_inv_1".to_string(),
            wires: "cwire_out out 0 2e-15".to_string(),
        };
        let local = ChainSigma {
            chain_file: "one.chain".to_string(),
            library: "x.lib".to_string(),
            local: "x.local.csv".to_string(),
            input_edge: Edge::Rise,
            input_slew: 1e-10,
            stages: Vec::new(),
            waveform_line: None,
        };
        let global = GlobalSigma {
            chain_file: "one.chain".to_string(),
            library: "x.lib".to_string(),
            global: "x.global.csv".to_string(),
            multipliers: Vec::new(),
            input_edge: Edge::Rise,
            input_slew: 1e-10,
            stages: Vec::new(),
            waveform_line: None,
        };
        let options = Options {
            seed: 7,
            ..options(50, 2e-12, None)
        };
        let thresholds = kit_like();
        let decks = |analysis: Analysis| {
            sample_decks(
                &chain,
                corner,
                analysis,
                &options,
                &thresholds,
                &circuit,
                "",
            )
            .unwrap()
        };
        let global_decks = decks(Analysis::Global(&global));
        let local_decks = decks(Analysis::Local(&local));
        assert_eq!(global_decks.len(), 50);
        assert_eq!(local_decks.len(), 50);
        for (jobs, section) in [
            (&global_decks, "mos_tt_stat"),
            (&local_decks, "mos_tt_mismatch"),
        ] {
            let deck = &jobs[1].deck;
            assert!(
                deck.contains(&format!("\n.lib cornerMOSlv.lib {section}\n")),
                "{deck}"
            );
            assert!(deck.contains("\n.option seed=8\n"), "{deck}");
        }
        assert_eq!(global_decks[49].label, "one seed 56");
    }

    #[test]
    fn stage_measures_at_each_edge_and_level() {
        let text = stage_measures(
            "p0",
            &["n1".to_string(), "out".to_string()],
            &[Edge::Fall, Edge::Rise],
            1.2,
            &kit_like(),
        );
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines.len(), 6);
        assert_eq!(lines[0], "meas tran p0_s1 when v(n1)=6e-1 fall=LAST");
        assert_eq!(
            lines[1],
            "meas tran p0_s1_lower when v(n1)=2.4e-1 fall=LAST"
        );
        assert_eq!(
            lines[5],
            "meas tran p0_s2_upper when v(out)=9.6e-1 rise=LAST"
        );
    }
}
