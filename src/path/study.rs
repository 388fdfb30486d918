use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;
use std::sync::Mutex;

use super::chain::{self, Chain};
use super::gate::{measured, Measured};
use super::sigma::{chain_sigma, read_library, ChainSigma};
use super::timed::{self, KitNetlist, Point};
use crate::char::arcs::Kind;
use crate::char::bench::{Context, Stats, RAMP_START};
use crate::char::corner::{self, Corner};
use crate::char::driver::{self, SHARES, TAIL};
use crate::char::measure::{Edge, Thresholds};
use crate::liberty::waveform::Waveform;
use crate::sigma::csv::{local_path, read_local_file};
use crate::sigma::kit::KitViews;
use crate::sigma::mc::{self, Change, SamplePoint, Setup};
use crate::spice::{self, Job, Simulator};

// candidates of the library's waveform: the driver's output edge at each measurement slew
pub const STUDY_SLEWS: [f64; 2] = [0.0966e-9, 0.3294e-9];
const STEP: f64 = 1e-12;

pub struct Options {
    pub library: PathBuf,
    pub chain: PathBuf,
    pub corner: String,
    pub slew: f64,
    pub samples: usize,
    pub seed: u64,
    pub build: PathBuf,
    pub workers: Option<usize>,
}

#[derive(Clone, Debug)]
pub struct Drive {
    pub name: String,
    // the candidate's output edge of the driver, None for the ramp and the replay
    pub shape_edge: Option<Edge>,
    pub slew: Option<f64>,
    pub waveform: Option<Waveform>,
}

pub struct StageRun {
    pub chain_edge: Edge,
    pub instance: String,
    pub cell: String,
    pub input_edge: Edge,
    pub slew: f64,
    pub load: f64,
    // by drive name
    pub figures: BTreeMap<String, Measured>,
}

pub struct Study {
    pub drives: Vec<Drive>,
    pub stages: Vec<StageRun>,
    pub transients: usize,
}

pub const RAMP: &str = "ramp";
pub const REPLAY: &str = "replay";

// The nominal chain with the first crossing of every share of every inner net, from which each
// stage's real input edge is replayed.
fn replays(
    chain: &Chain,
    library: &crate::liberty::view::Library,
    simulator: &Simulator,
    corner: &Corner,
    analysis: &ChainSigma,
    workers: usize,
) -> Result<Vec<Waveform>, String> {
    let netlist = KitNetlist::read(simulator, corner)?;
    let circuit = timed::circuit(chain, library, &netlist)?;
    let thresholds = &library.thresholds;
    let nets: Vec<String> = chain::nets(chain)
        .into_iter()
        .skip(1)
        .map(|net| net.name)
        .collect();
    let mut lines = Vec::new();
    for (position, stage) in analysis.stages.iter().enumerate() {
        lines.extend(driver::share_crossings(
            &format!("p0_n{position}"),
            &nets[position],
            stage.output_edge,
            corner.vdd,
        ));
    }
    let input_edge = analysis.input_edge;
    let output_edge = analysis
        .stages
        .last()
        .expect("a chain has stages")
        .output_edge;
    let ramp = thresholds.ramp_time(input_edge, analysis.input_slew);
    let block = timed::point(&Point {
        name: "p0",
        ramp,
        step: STEP,
        stop: RAMP_START + ramp + 1.5 * analysis.mean().max(0.0) + 200e-12,
        vdd: corner.vdd,
        thresholds,
        input_edge,
        output_edge,
        stage_measures: &lines.join("\n"),
        reltol: None,
    })?;
    let deck = timed::deck(
        chain, corner, None, input_edge, thresholds, &circuit, &block,
    )?;
    let outcome = spice::run_all(
        simulator,
        vec![Job {
            label: format!("{} nominal, input {}", chain.name, input_edge.word()),
            deck,
        }],
        workers,
        "kelt driver-study",
        "nominal chain",
    )
    .remove(0)?;
    let mut found = Vec::new();
    for position in 0..analysis.stages.len() {
        let times: Vec<f64> = (0..SHARES.len())
            .map(|index| {
                let name = format!("p0_n{position}_v{index}");
                outcome
                    .values
                    .get(&name)
                    .copied()
                    .ok_or_else(|| format!("{}: {name} was not measured", chain.file))
            })
            .collect::<Result<_, _>>()?;
        let first = times[0];
        let shape = Waveform {
            slew: 0.0,
            shares: SHARES.to_vec(),
            times: times.iter().map(|time| time - first).collect(),
            line: 0,
        };
        let edge = analysis.stages[position].output_edge;
        let slew = thresholds.threshold_time(&shape, edge) / thresholds.slew_derate;
        found.push(Waveform { slew, ..shape });
    }
    Ok(found)
}

fn candidates(
    simulator: &Simulator,
    corner: &Corner,
    kit: &KitViews,
    thresholds: &Thresholds,
    workers: usize,
) -> Result<Vec<Drive>, String> {
    let cell = kit.cell(driver::DRIVER_CELL)?;
    let context = Context {
        simulator,
        corner,
        vdd: corner.vdd,
        temperature: corner.temperature,
        thresholds: Thresholds {
            waveform: None,
            ..thresholds.clone()
        },
        template_loads: Vec::new(),
        workers,
        stats: Mutex::new(Stats::default()),
    };
    let mut drives = vec![Drive {
        name: RAMP.to_string(),
        shape_edge: None,
        slew: None,
        waveform: None,
    }];
    for slew in STUDY_SLEWS {
        for found in driver::measure(&context, &cell, slew, 2e-12)? {
            drives.push(Drive {
                name: format!(
                    "{} {} at {:.4} ns",
                    driver::DRIVER_CELL,
                    found.output_edge.word(),
                    slew * 1e9
                ),
                shape_edge: Some(found.output_edge),
                slew: Some(slew),
                waveform: Some(found.waveform),
            });
        }
    }
    Ok(drives)
}

pub fn run(options: &Options) -> Result<Study, String> {
    let corner = corner::find(&options.corner)?;
    let simulator = Simulator::new(&options.build)?;
    let workers = options.workers.unwrap_or_else(spice::pool::default_workers);
    let (library, file) = read_library(&options.library)?;
    let local = read_local_file(&local_path(&options.library))?;
    let chain = chain::read(&options.chain)?;
    let thresholds = library.thresholds.clone();
    let kit = KitViews::read(&simulator, corner)?;
    let drives = candidates(&simulator, corner, &kit, &thresholds, workers)?;

    let mut stages = Vec::new();
    let mut transients = 0;
    for input_edge in [Edge::Rise, Edge::Fall] {
        let analysis = chain_sigma(&library, &file, &local, &chain, input_edge, options.slew)?;
        let replays = replays(&chain, &library, &simulator, corner, &analysis, workers)?;
        for position in 1..analysis.stages.len() {
            let stage = &analysis.stages[position];
            let line = chain
                .stages
                .iter()
                .find(|line| line.instance == stage.instance)
                .expect("a stage of the chain");
            let cell = kit.cell(&stage.cell)?;
            let replay = &replays[position - 1];
            let mut figures = BTreeMap::new();
            let mut all: Vec<Drive> = drives.clone();
            all.push(Drive {
                name: REPLAY.to_string(),
                shape_edge: None,
                slew: None,
                waveform: Some(replay.clone()),
            });
            for drive in &all {
                let drive_thresholds = Thresholds {
                    waveform: drive.waveform.clone(),
                    ..thresholds.clone()
                };
                let state: Vec<(String, bool)> = cell
                    .inputs
                    .iter()
                    .filter(|pin| **pin != stage.input)
                    .map(|pin| (pin.clone(), line.side(pin)))
                    .collect();
                let point = SamplePoint {
                    kind: Kind::Combinational,
                    input: stage.input.clone(),
                    output: stage.output.clone(),
                    state,
                    input_edge: stage.input_edge,
                    output_edge: stage.output_edge,
                    slew: replay.slew,
                    load: stage.load,
                    step: STEP,
                    stop: RAMP_START
                        + drive_thresholds.ramp_time(stage.input_edge, replay.slew)
                        + 3.0 * (stage.lookup.delay + stage.lookup.transition)
                        + 200e-12,
                    change: Change::default(),
                };
                let setup = Setup::new(&simulator, corner, drive_thresholds, workers);
                let timings =
                    mc::run_samples(&setup, &cell, &[point], options.samples, options.seed)?;
                transients += options.samples;
                let delays: Vec<f64> = timings[0].iter().map(|timing| timing.delay).collect();
                figures.insert(drive.name.clone(), measured(&delays)?);
            }
            stages.push(StageRun {
                chain_edge: input_edge,
                instance: stage.instance.clone(),
                cell: stage.cell.clone(),
                input_edge: stage.input_edge,
                slew: replay.slew,
                load: stage.load,
                figures,
            });
        }
    }
    Ok(Study {
        drives,
        stages,
        transients,
    })
}

// The errors of one way of driving against the replay, over the stages of one chain input edge:
// of the summed stage delays and of the root sum of squares of the stage sigmas.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Errors {
    pub delay: f64,
    pub delay_share: f64,
    pub sigma_share: f64,
}

pub fn errors(stages: &[(&Measured, &Measured)]) -> Errors {
    let delay: f64 = stages.iter().map(|(drive, _)| drive.mean).sum();
    let replay: f64 = stages.iter().map(|(_, replay)| replay.mean).sum();
    let rss = |pick: &dyn Fn(&(&Measured, &Measured)) -> f64| {
        stages
            .iter()
            .map(|stage| pick(stage).powi(2))
            .sum::<f64>()
            .sqrt()
    };
    let sigma = rss(&|(drive, _)| drive.sigma);
    let replay_sigma = rss(&|(_, replay)| replay.sigma);
    Errors {
        delay: delay - replay,
        delay_share: (delay - replay) / replay,
        sigma_share: (sigma - replay_sigma) / replay_sigma,
    }
}

// the largest of the shares over both chain input edges, which the choice makes least
pub fn worst(errors: &[Errors]) -> f64 {
    errors
        .iter()
        .flat_map(|found| [found.delay_share.abs(), found.sigma_share.abs()])
        .fold(0.0, f64::max)
}

// the drive's name for a stage's input edge
type Pick = Box<dyn Fn(Edge) -> String>;

// A candidate drives every stage, or, as a pair of named waveforms would, each stage by the
// driver's output edge that matches the stage's input edge.
pub fn choices(study: &Study) -> Vec<(String, Vec<Errors>)> {
    let mut found = Vec::new();
    let mut named: Vec<(String, Pick)> = Vec::new();
    for drive in &study.drives {
        let name = drive.name.clone();
        named.push((name.clone(), Box::new(move |_| name.clone())));
    }
    for slew in STUDY_SLEWS {
        let pick = move |edge: Edge| {
            format!(
                "{} {} at {:.4} ns",
                driver::DRIVER_CELL,
                edge.word(),
                slew * 1e9
            )
        };
        named.push((
            format!(
                "{} each edge its own at {:.4} ns",
                driver::DRIVER_CELL,
                slew * 1e9
            ),
            Box::new(pick),
        ));
    }
    for (name, pick) in named {
        let mut per_edge = Vec::new();
        for input_edge in [Edge::Rise, Edge::Fall] {
            let pairs: Vec<(&Measured, &Measured)> = study
                .stages
                .iter()
                .filter(|stage| stage.chain_edge == input_edge)
                .map(|stage| {
                    (
                        &stage.figures[&pick(stage.input_edge)],
                        &stage.figures[REPLAY],
                    )
                })
                .collect();
            per_edge.push(errors(&pairs));
        }
        found.push((name, per_edge));
    }
    found
}

// the candidate of the least worst error, the first of equal ones, never the ramp
pub fn chosen(choices: &[(String, Vec<Errors>)]) -> Option<&(String, Vec<Errors>)> {
    choices
        .iter()
        .filter(|(name, _)| name != RAMP)
        .min_by(|a, b| worst(&a.1).total_cmp(&worst(&b.1)))
}

pub fn report(study: &Study, options: &Options, command: &str) -> String {
    let mut text = String::new();
    let _ = writeln!(text, "command        {command}");
    let _ = writeln!(
        text,
        "runs           {} transients, {} samples from seed {} a stage and drive, mismatch on the stage alone",
        study.transients, options.samples, options.seed
    );
    let _ = writeln!(
        text,
        "replay         each stage's input edge from the nominal chain, first crossings of {} shares of the swing, the ends within {}% of each rail",
        SHARES.len(),
        TAIL * 100.0
    );
    let _ = writeln!(text);
    let names: Vec<String> = study
        .drives
        .iter()
        .map(|drive| drive.name.clone())
        .chain([REPLAY.to_string()])
        .collect();
    for input_edge in [Edge::Rise, Edge::Fall] {
        let _ = writeln!(text, "chain input {}", input_edge.word());
        for stage in study
            .stages
            .iter()
            .filter(|stage| stage.chain_edge == input_edge)
        {
            let replay = &stage.figures[REPLAY];
            let _ = writeln!(
                text,
                "  {} {} input {} at {:.1} ps into {:.3} fF",
                stage.instance,
                stage.cell,
                stage.input_edge.word(),
                stage.slew * 1e12,
                stage.load * 1e15
            );
            for name in &names {
                let found = &stage.figures[name];
                let _ = writeln!(
                    text,
                    "    {:<34} delay {:>8.2} ps {:>+7.2}%   sigma {:>6.3} ± {:.3} ps {:>+7.2}%",
                    name,
                    found.mean * 1e12,
                    (found.mean / replay.mean - 1.0) * 100.0,
                    found.sigma * 1e12,
                    found.standard_error * 1e12,
                    (found.sigma / replay.sigma - 1.0) * 100.0
                );
            }
        }
        let _ = writeln!(text);
    }
    let choices = choices(study);
    let _ = writeln!(
        text,
        "against the replay, over the stages after the first\n  {:<44} {:>22} {:>22} {:>22} {:>22}",
        "drive", "rise: summed delay", "rise: rss sigma", "fall: summed delay", "fall: rss sigma"
    );
    for (name, per_edge) in &choices {
        let _ = write!(text, "  {name:<44}");
        for found in per_edge {
            let _ = write!(
                text,
                " {:>+10.2} ps {:>+7.2}% {:>+21.2}%",
                found.delay * 1e12,
                found.delay_share * 100.0,
                found.sigma_share * 100.0
            );
        }
        let _ = writeln!(text);
    }
    if let Some((name, per_edge)) = chosen(&choices) {
        let _ = writeln!(
            text,
            "\nchosen         {name}, whose largest error of the four is {:.2}%",
            worst(per_edge) * 100.0
        );
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn figure(mean: f64, sigma: f64) -> Measured {
        Measured {
            mean,
            sigma,
            standard_error: 0.0,
        }
    }

    #[test]
    fn errors_sum_delays_and_root_sum_square_sigmas() {
        let drive = [figure(100.0, 3.0), figure(50.0, 4.0)];
        let replay = [figure(110.0, 6.0), figure(60.0, 8.0)];
        let pairs: Vec<(&Measured, &Measured)> = drive.iter().zip(&replay).collect();
        let found = errors(&pairs);
        assert!((found.delay + 20.0).abs() < 1e-12);
        assert!((found.delay_share + 20.0 / 170.0).abs() < 1e-12);
        assert!((found.sigma_share + 0.5).abs() < 1e-12);
    }

    fn only(share: f64) -> Vec<Errors> {
        vec![Errors {
            delay: 0.0,
            delay_share: share,
            sigma_share: 0.0,
        }]
    }

    #[test]
    fn the_least_worst_candidate_is_chosen_in_either_order() {
        let a = ("a".to_string(), only(0.03));
        let b = ("b".to_string(), only(-0.02));
        let ramp = (RAMP.to_string(), only(0.0));
        let name = |found: &[(String, Vec<Errors>)]| chosen(found).map(|pick| pick.0.clone());
        assert_eq!(name(&[a.clone(), b.clone()]).as_deref(), Some("b"));
        assert_eq!(name(&[b.clone(), a.clone()]).as_deref(), Some("b"));
        assert_eq!(name(&[ramp.clone(), a.clone()]).as_deref(), Some("a"));
        assert_eq!(name(&[ramp]), None);
    }

    #[test]
    fn worst_takes_the_largest_share_in_either_order() {
        let small = Errors {
            delay: 0.0,
            delay_share: 0.01,
            sigma_share: -0.03,
        };
        let large = Errors {
            delay: 0.0,
            delay_share: -0.05,
            sigma_share: 0.02,
        };
        assert_eq!(worst(&[small, large]), 0.05);
        assert_eq!(worst(&[large, small]), 0.05);
    }
}
