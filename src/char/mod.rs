pub mod arcs;
pub mod bench;
pub mod cell;
pub mod conditions;
pub mod corner;
pub mod deck;
pub mod driver;
pub mod engine;
pub mod gate;
pub mod grid;
pub mod library;
pub mod measure;
pub mod pins;

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::time::Instant;

use crate::liberty::{self, view};
use crate::spice::{Job, Simulator};
use bench::{Context, Stats};
use cell::KitFiles;
use conditions::Difference;
use engine::{CentreAudit, Engine, GroupReport};
use library::{CellResult, Header, TimingInfo};
use measure::Edge;
use pins::{Capacitance, CapacitanceSetup, OutputCapacitanceSetup, Point, Window, Windows};

type Audit = (Vec<CentreAudit>, BTreeMap<String, Vec<String>>);

const OUTPUT_CAPACITANCE_SETTLE: f64 = 200e-12;
const OUTPUT_CAPACITANCE_STEP: f64 = 1e-12;
// the heaviest load that the driver search tries
const DRIVER_MOST_LOAD: f64 = 2e-12;

pub struct Options {
    pub cells: Vec<String>,
    pub corner: String,
    pub output: PathBuf,
    pub build: PathBuf,
    pub workers: Option<usize>,
    pub command_line: String,
    pub all_centres: bool,
    pub max_load: Option<f64>,
    pub window_copies: Option<PathBuf>,
}

fn read_text(path: &Path) -> Result<String, String> {
    fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))
}

fn delay_template(library: &view::Library, file: &str) -> Result<(Vec<f64>, Vec<f64>), String> {
    library
        .templates
        .iter()
        .find(|template| {
            template.variable_1.as_deref() == Some("input_net_transition")
                && template.variable_2.as_deref() == Some("total_output_net_capacitance")
        })
        .map(|template| (template.index_1.clone(), template.index_2.clone()))
        .ok_or_else(|| format!("{file}: no lu_table_template over input_net_transition and total_output_net_capacitance"))
}

fn check_corner(
    library: &view::Library,
    corner: &corner::Corner,
    file: &str,
) -> Result<(), String> {
    let close = |a: Option<f64>, b: f64| a.is_some_and(|a| (a - b).abs() < 1e-9);
    if !close(
        library.nom_voltage.map(|v| v * library.units.voltage),
        corner.vdd,
    ) {
        return Err(format!(
            "{file}: nom_voltage {:?} differs from corner {} ({} V)",
            library.nom_voltage, corner.name, corner.vdd
        ));
    }
    if !close(library.nom_temperature, corner.temperature) {
        return Err(format!(
            "{file}: nom_temperature {:?} differs from corner {} ({} C)",
            library.nom_temperature, corner.name, corner.temperature
        ));
    }
    Ok(())
}

pub struct Summary {
    pub written: Vec<String>,
    pub left_out: BTreeMap<String, String>,
    pub report: PathBuf,
}

fn report_path(output: &Path) -> PathBuf {
    let stem = output
        .file_stem()
        .map(|stem| stem.to_string_lossy().to_string())
        .unwrap_or_default();
    output.with_file_name(format!("{stem}.char.txt"))
}

pub fn run(options: &Options) -> Result<Summary, String> {
    let started = Instant::now();
    let corner = corner::find(&options.corner)?;
    if options.cells.is_empty() {
        return Err("no cells named".to_string());
    }
    let simulator = Simulator::new(&options.build)?;
    let files = KitFiles::new(&simulator.kit, corner.kit_liberty);
    let liberty_name = files.liberty.display().to_string();
    let kit_document = liberty::read(&files.liberty).map_err(|error| error.to_string())?;
    let kit = liberty::library(&kit_document, &liberty_name).map_err(|error| error.to_string())?;
    check_corner(&kit, corner, &liberty_name)?;
    let (slews, template_loads) = delay_template(&kit, &liberty_name)?;
    let max_load = options
        .max_load
        .map(|load| grid::last_load(load, kit.units.capacitance, &template_loads))
        .transpose()?;

    let lef = read_text(&files.lef)?;
    let netlist = read_text(&files.netlist)?;
    let lef_name = files.lef.display().to_string();
    let netlist_name = files.netlist.display().to_string();
    let mut cells = BTreeMap::new();
    for name in &options.cells {
        let mut described = cell::describe(
            &kit,
            &liberty_name,
            (&lef, &lef_name),
            (&netlist, &netlist_name),
            name,
        )?;
        if let Some(load) = max_load {
            for output in &mut described.outputs {
                output.max_capacitance = load;
            }
        }
        cells.insert(name.clone(), described);
    }

    let mut context = Context {
        simulator: &simulator,
        corner,
        vdd: corner.vdd,
        temperature: corner.temperature,
        thresholds: kit.thresholds.clone(),
        template_loads,
        workers: options
            .workers
            .unwrap_or_else(crate::spice::pool::default_workers),
        stats: Mutex::new(Stats::default()),
    };

    let driver_cell = cell::describe(
        &kit,
        &liberty_name,
        (&lef, &lef_name),
        (&netlist, &netlist_name),
        driver::DRIVER_CELL,
    )?;
    let driven = driver::measure(
        &context,
        &driver_cell,
        driver::MEASUREMENT_SLEW,
        DRIVER_MOST_LOAD,
    )?;
    let shape = driven
        .iter()
        .find(|driven| driven.output_edge == driver::SHAPE_EDGE)
        .map(|driven| driven.waveform.clone())
        .ok_or("the driver gave no waveform of the chosen edge")?;
    context.thresholds.waveform = Some(shape);

    let mut truth_jobs = Vec::new();
    let mut truth_states = Vec::new();
    for cell in cells.values() {
        let (deck, states) = pins::truth_deck(&context, cell)?;
        truth_jobs.push(Job {
            label: format!("{} truth table", cell.name),
            deck,
        });
        truth_states.push((cell.name.clone(), states));
    }
    let counts: Vec<(String, usize)> = truth_states
        .iter()
        .map(|(name, _)| (name.clone(), 0))
        .collect();
    let outcomes = context.run(truth_jobs, "truth tables", &counts);
    let mut truth_failures = BTreeMap::new();
    for ((name, states), outcome) in truth_states.iter().zip(outcomes) {
        let verdict = outcome
            .and_then(|outcome| pins::judge_truth(&context, &cells[name], states, &outcome.values));
        if let Err(error) = verdict {
            truth_failures.insert(name.clone(), error);
        }
    }

    let mut engine = Engine::new(&context, cells.clone(), &slews)?;
    for (name, error) in truth_failures {
        engine.failed.insert(name, error);
    }
    engine.pilot();
    engine.refine();
    let differences = engine.add_conditional_groups(&slews)?;
    engine.pilot();
    engine.refine();
    let reports = engine.verify();
    let audit = options.all_centres.then(|| engine.audit_centres());

    let capacitance_slew = grid::capacitance_slew(&slews, pins::WRITTEN_SLEW)?;
    let outputs = output_capacitances(&engine, slews[slews.len() / 2]);
    let mut capacitances = input_capacitances(&engine, capacitance_slew)?;
    capacitances.extend(outputs.clone());
    for (name, result) in &capacitances {
        if let Err(error) = result {
            engine
                .failed
                .entry(name.0.clone())
                .or_insert_with(|| format!("{} capacitance: {error}", name.1));
        }
    }

    let mut results = Vec::new();
    let mut written = Vec::new();
    for cell in cells
        .values()
        .filter(|cell| !engine.failed.contains_key(&cell.name))
    {
        let capacitance = pin_capacitances(&capacitances, &cell.name, pins::WRITTEN_WINDOW);
        let groups: Vec<(&GroupReport, TimingInfo)> = engine
            .groups
            .iter()
            .zip(&reports_by_group(&engine, &reports))
            .filter(|(group, _)| group.cell == cell.name)
            .filter_map(|(group, report)| {
                report.map(|report| {
                    (
                        report,
                        TimingInfo {
                            related_pin: group.arc.input.clone(),
                            output: group.arc.output.clone(),
                            timing_type: group.arc.kind.liberty(),
                            sense: group.arc.sense.liberty(),
                            when: group.arc.when.clone(),
                            sdf_cond: group.arc.sdf_cond.clone(),
                        },
                    )
                })
            })
            .collect();
        results.push(CellResult {
            cell,
            capacitance,
            groups,
        });
        written.push(cell.name.clone());
    }

    let report = report_path(&options.output);
    let report_text = render_report(
        options,
        &context,
        &driven,
        &engine,
        &reports,
        audit.as_ref(),
        &capacitances,
        &differences,
        started.elapsed().as_secs_f64(),
    );
    crate::files::write_atomically(&report, &report_text)?;

    if results.is_empty() {
        let reasons: Vec<String> = engine
            .failed
            .iter()
            .map(|(cell, reason)| format!("{cell}: {reason}"))
            .collect();
        return Err(format!(
            "no cell passed, so no library was written\n{}",
            reasons.join("\n")
        ));
    }

    let name = options
        .output
        .file_stem()
        .map(|stem| stem.to_string_lossy().to_string())
        .unwrap_or_else(|| "kelt".to_string());
    let generator = format!(
        "Generated by {} from {} runs of the kit netlists at corner {}. Do not edit.",
        options.command_line, simulator.ngspice_version, corner.name
    );
    let header = Header {
        kit_library: kit_document.library().expect("kit has a library group"),
        units: &kit.units,
        name: &name,
        generator: &generator,
        vdd: corner.vdd,
        waveform: context.thresholds.waveform.as_ref(),
    };
    let document = library::write_library(&header, &results);
    crate::files::write_atomically(&options.output, &liberty::write(&document))?;

    // one copy for each slew of the template and window, told apart by input capacitances alone
    if let Some(folder) = &options.window_copies {
        for &slew in &slews {
            let mut found = if slew == capacitance_slew {
                capacitances.clone()
            } else {
                input_capacitances(&engine, slew)?
            };
            found.extend(outputs.clone());
            for window in Window::ALL {
                let copies: Vec<CellResult> = results
                    .iter()
                    .map(|result| CellResult {
                        cell: result.cell,
                        capacitance: pin_capacitances(&found, &result.cell.name, window),
                        groups: result.groups.clone(),
                    })
                    .collect();
                let document = library::write_library(&header, &copies);
                crate::files::write_atomically(
                    &window_copy(folder, &options.output, Point { slew, window }),
                    &liberty::write(&document),
                )?;
            }
        }
    }

    Ok(Summary {
        written,
        left_out: engine.failed.clone(),
        report,
    })
}

fn pin_capacitances(
    capacitances: &CapacitanceResults,
    cell: &str,
    window: Window,
) -> BTreeMap<String, Capacitance> {
    capacitances
        .iter()
        .filter(|((name, _), _)| name == cell)
        .filter_map(|((_, pin), result)| {
            result
                .as_ref()
                .ok()
                .map(|value| (pin.clone(), value.get(window)))
        })
        .collect()
}

fn copy_stem(output: &Path) -> String {
    output
        .file_stem()
        .map(|stem| stem.to_string_lossy().to_string())
        .unwrap_or_else(|| "kelt".to_string())
}

// the copy of a library whose input capacitances come from one window at one slew, named with
// the slew in picoseconds
pub fn window_copy(folder: &Path, output: &Path, point: Point) -> PathBuf {
    folder.join(format!(
        "{}.{}.{}ps.lib",
        copy_stem(output),
        point.window.tag(),
        (point.slew * 1e13).round() / 10.0
    ))
}

// every copy beside a library that kelt char --window-copies wrote, by slew and then window
pub fn window_copies(folder: &Path, output: &Path) -> Result<Vec<(Point, PathBuf)>, String> {
    let stem = copy_stem(output);
    let entries =
        std::fs::read_dir(folder).map_err(|error| format!("{}: {error}", folder.display()))?;
    let mut found = Vec::new();
    for entry in entries {
        let name = entry
            .map_err(|error| format!("{}: {error}", folder.display()))?
            .file_name()
            .to_string_lossy()
            .to_string();
        let Some(rest) = name
            .strip_prefix(&format!("{stem}."))
            .and_then(|rest| rest.strip_suffix("ps.lib"))
        else {
            continue;
        };
        let Some(window) = Window::ALL
            .into_iter()
            .find(|window| rest.starts_with(&format!("{}.", window.tag())))
        else {
            return Err(format!(
                "{}: no capacitance window in the name of {name}",
                folder.display()
            ));
        };
        let picoseconds: f64 = rest[window.tag().len() + 1..].parse().map_err(|_| {
            format!(
                "{}: no slew in picoseconds in the name of {name}",
                folder.display()
            )
        })?;
        let point = Point {
            slew: picoseconds * 1e-12,
            window,
        };
        found.push((point, folder.join(&name)));
    }
    if found.is_empty() {
        return Err(format!(
            "{}: no copy of {stem}.lib, which kelt char --window-copies writes",
            folder.display()
        ));
    }
    found.sort_by(|a, b| {
        a.0.slew
            .total_cmp(&b.0.slew)
            .then(a.0.window.cmp(&b.0.window))
    });
    for pair in found.windows(2) {
        if pair[0].0.matches(&pair[1].0) {
            return Err(format!(
                "{} and {} hold the same window at the same slew",
                pair[0].1.display(),
                pair[1].1.display()
            ));
        }
    }
    let mut slews: Vec<f64> = found.iter().map(|(point, _)| point.slew).collect();
    slews.dedup_by(|later, kept| grid::same_slew(*kept, *later));
    for slew in slews {
        for window in Window::ALL {
            let point = Point { slew, window };
            if !found.iter().any(|(other, _)| other.matches(&point)) {
                return Err(format!(
                    "{} is missing",
                    window_copy(folder, output, point).display()
                ));
            }
        }
    }
    Ok(found)
}

fn reports_by_group<'r>(
    engine: &Engine,
    reports: &'r [GroupReport],
) -> Vec<Option<&'r GroupReport>> {
    engine
        .groups
        .iter()
        .map(|group| reports.iter().find(|report| report.label == group.label()))
        .collect()
}

type CapacitanceResults = BTreeMap<(String, String), Result<Windows, String>>;

fn input_capacitances(engine: &Engine, slew: f64) -> Result<CapacitanceResults, String> {
    let context = engine.context;
    let mut setups = Vec::new();
    for cell in engine.live_cells() {
        for pin in &cell.inputs {
            let Some(group) = engine
                .groups
                .iter()
                .find(|group| group.cell == cell.name && &group.arc.input == pin)
            else {
                continue;
            };
            let output = cell
                .outputs
                .iter()
                .find(|output| output.name == group.arc.output)
                .expect("a group's output is a cell output");
            let initial = grid::load_axis(&context.template_loads, output.max_capacitance)?;
            let load = grid::capacitance_load(&initial)
                .map_err(|error| format!("{} {pin}: {error}", cell.name))?;
            // the states simulated at the point, which off the state grid are not all of them
            let mut settle: f64 = 0.0;
            let mut step: f64 = 20e-12;
            let mut found = 0;
            for edge in [Edge::Rise, Edge::Fall] {
                for series in group.series(edge) {
                    let Some(estimate) =
                        engine.measured(&series, nearest(&group.slews, slew), load)
                    else {
                        continue;
                    };
                    found += 1;
                    settle = settle.max(
                        3.0 * (estimate.timing.delay.max(0.0) + estimate.timing.transition)
                            + 50e-12,
                    );
                    step = step.min(estimate.step);
                }
            }
            if found == 0 {
                return Err(format!(
                    "{} {pin}: no timing at the capacitance point",
                    cell.name
                ));
            }
            setups.push((
                cell.name.clone(),
                CapacitanceSetup {
                    pin: pin.clone(),
                    output: group.arc.output.clone(),
                    state: group.arc.states(Edge::Rise)[0].clone(),
                    slew,
                    load,
                    settle,
                    step,
                },
            ));
        }
    }

    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    let mut results = BTreeMap::new();
    for (name, setup) in &setups {
        match pins::capacitance_job(context, &engine.cells[name], setup) {
            Ok(job) => {
                jobs.push(job);
                keys.push((name.clone(), setup.pin.clone()));
            }
            Err(error) => {
                results.insert((name.clone(), setup.pin.clone()), Err(error));
            }
        }
    }
    let counts: Vec<(String, usize)> = keys.iter().map(|(cell, _)| (cell.clone(), 1)).collect();
    let outcomes = context.run(jobs, "capacitance", &counts);
    for (key, outcome) in keys.into_iter().zip(outcomes) {
        let found = outcome.and_then(|outcome| {
            pins::capacitance(&context.thresholds, context.vdd, &key.1, &outcome.values)
        });
        results.insert(key, found);
    }
    Ok(results)
}

// a three-state output's capacitance with its driver off, the largest over its off states
fn output_capacitances(engine: &Engine, slew: f64) -> CapacitanceResults {
    let context = engine.context;
    let mut output_setups = Vec::new();
    for cell in engine.live_cells() {
        for output in &cell.outputs {
            let Some((_, three_state)) = &output.three_state else {
                continue;
            };
            for state in arcs::off_states(&output.function, three_state) {
                output_setups.push((
                    cell.name.clone(),
                    OutputCapacitanceSetup {
                        pin: output.name.clone(),
                        state,
                        slew,
                        settle: OUTPUT_CAPACITANCE_SETTLE,
                        step: OUTPUT_CAPACITANCE_STEP,
                    },
                ));
            }
        }
    }

    // every state of an off output, the first failure standing for the pin
    let mut by_pin: BTreeMap<(String, String), Result<Vec<Capacitance>, String>> = BTreeMap::new();
    let mut add = |key: (String, String), value: Result<Capacitance, String>| {
        let entry = by_pin.entry(key).or_insert_with(|| Ok(Vec::new()));
        match (entry.as_mut(), value) {
            (Ok(found), Ok(value)) => found.push(value),
            (Ok(_), Err(error)) => *entry = Err(error),
            (Err(_), _) => {}
        }
    };
    let mut jobs = Vec::new();
    let mut keys = Vec::new();
    for (name, setup) in &output_setups {
        let key = (name.clone(), setup.pin.clone());
        match pins::output_capacitance_job(context, &engine.cells[name], setup) {
            Ok(job) => {
                jobs.push(job);
                keys.push(key);
            }
            Err(error) => add(key, Err(error)),
        }
    }
    let counts: Vec<(String, usize)> = keys.iter().map(|(cell, _)| (cell.clone(), 1)).collect();
    let outcomes = context.run(jobs, "output capacitance", &counts);
    for (key, outcome) in keys.into_iter().zip(outcomes) {
        add(
            key,
            outcome.and_then(|outcome| pins::output_capacitance(context.vdd, &outcome.values)),
        );
    }
    by_pin
        .into_iter()
        .map(|(key, found)| {
            (
                key,
                found.and_then(|found| pins::largest(&found).map(Windows::whole)),
            )
        })
        .collect()
}

fn nearest(axis: &[f64], value: f64) -> f64 {
    *axis
        .iter()
        .min_by(|a, b| (*a - value).abs().total_cmp(&(*b - value).abs()))
        .expect("axis is not empty")
}

fn driver_report(driven: &[driver::Driven]) -> String {
    let mut text = format!(
        "driver waveform of {} at {:.4} ns, the {} output's shape written for both input edges\n",
        driver::DRIVER_CELL,
        driver::MEASUREMENT_SLEW * 1e9,
        driver::SHAPE_EDGE.word()
    );
    let _ = writeln!(
        text,
        "  {:<8} {:>10} {:>10} {:>7} {:>22}",
        "output", "load fF", "slew ns", "decks", "80% to 90% over slew"
    );
    for found in driven {
        let waveform = &found.waveform;
        let tail = (waveform.time_at(0.9) - waveform.time_at(0.8)) / found.transition;
        let _ = writeln!(
            text,
            "  {:<8} {:>10.3} {:>10.5} {:>7} {:>22.3}",
            found.output_edge.word(),
            found.load * 1e15,
            found.transition * 1e9,
            found.rounds,
            tail
        );
    }
    text
}

#[allow(clippy::too_many_arguments)]
fn render_report(
    options: &Options,
    context: &Context,
    driven: &[driver::Driven],
    engine: &Engine,
    reports: &[GroupReport],
    audit: Option<&Audit>,
    capacitances: &CapacitanceResults,
    differences: &[(String, Difference)],
    wall_seconds: f64,
) -> String {
    let stats = context.stats.lock().unwrap().clone();
    let mut text = String::new();
    let _ = writeln!(text, "command        {}", options.command_line);
    let _ = writeln!(text, "ngspice        {}", context.simulator.ngspice_version);
    let _ = writeln!(text, "corner         {}", context.corner.name);
    let _ = writeln!(text, "workers        {}", context.workers);
    let _ = writeln!(text, "wall time      {wall_seconds:.1} s");
    let _ = writeln!(
        text,
        "transients     {} run, {} from the cache",
        stats.transients_run, stats.transients_cached
    );
    let _ = writeln!(
        text,
        "decks          {} run, {} from the cache",
        stats.decks_run, stats.decks_cached
    );
    if stats.transients_run > 0 {
        let _ = writeln!(
            text,
            "cpu a transient {:.3} s (ngspice CPU time over transients run)",
            stats.cpu_seconds / stats.transients_run as f64
        );
    }
    if stats.wall_seconds > 0.0 {
        let _ = writeln!(
            text,
            "cpu over wall  {:.3} (summed over decks run)",
            stats.cpu_seconds / stats.wall_seconds
        );
    }
    let _ = writeln!(
        text,
        "peak memory    {:.1} MB (largest resident size of one ngspice run)",
        stats.peak_megabytes
    );
    let _ = writeln!(
        text,
        "crash reruns   {} (decks run again after ngspice failed, kept under failed/)",
        stats.crash_reruns
    );
    let _ = writeln!(text);
    text.push_str(&driver_report(driven));
    let _ = writeln!(text);

    let _ = writeln!(
        text,
        "{:<20} {:>10} {:>10} {:>14}",
        "cell", "transients", "cached", "ngspice s"
    );
    let shares = |map: &BTreeMap<String, bench::Share>| {
        let mut lines = String::new();
        for (name, share) in map {
            let _ = writeln!(
                lines,
                "{:<20} {:>10} {:>10} {:>14.1}",
                name, share.transients_run, share.transients_cached, share.wall_seconds
            );
        }
        lines
    };
    text.push_str(&shares(&stats.by_cell));
    let _ = writeln!(text);
    let _ = writeln!(
        text,
        "{:<20} {:>10} {:>10} {:>14}",
        "stage", "transients", "cached", "ngspice s"
    );
    text.push_str(&shares(&stats.by_stage));
    let _ = writeln!(text);

    for cell in engine.cells.keys() {
        match engine.failed.get(cell) {
            Some(reason) => {
                let _ = writeln!(text, "cell {cell}: left out: {reason}");
            }
            None => {
                let _ = writeln!(text, "cell {cell}: written");
            }
        }
    }
    let _ = writeln!(text);

    let axis = |values: &[f64], scale: f64| {
        values
            .iter()
            .map(|value| format!("{:.4}", value / scale))
            .collect::<Vec<_>>()
            .join(" ")
    };
    for report in reports {
        let _ = writeln!(
            text,
            "{}: grid {}x{}{}",
            report.label,
            report.slews.len(),
            report.loads.len(),
            if report.limit_reached {
                ", refinement stopped at the axis limit"
            } else {
                ""
            }
        );
        let _ = writeln!(text, "  slews ns  {}", axis(&report.slews, 1e-9));
        let _ = writeln!(text, "  loads pF  {}", axis(&report.loads, 1e-12));
        let _ = writeln!(
            text,
            "  centres   {} simulated, {} skipped, each edge counted apart",
            report.centres_simulated, report.centres_skipped
        );
        let _ = writeln!(
            text,
            "  {:<16} {:>10} {:>8} {:>20} {:>10} {:>8} {:>20} {:>9}",
            "table",
            "unseen ps",
            "of bound",
            "at ns, pF",
            "centre ps",
            "of bound",
            "at ns, pF",
            "step ps"
        );
        let at = |point: (f64, f64)| format!("{:.4}, {:.4}", point.0 * 1e9, point.1 * 1e12);
        for table in &report.tables {
            let _ = writeln!(
                text,
                "  {:<16} {:>10.3} {:>7.0}% {:>20} {:>10.3} {:>7.0}% {:>20} {:>9.4}",
                table.kind.liberty(),
                table.unseen.worst_error * 1e12,
                table.unseen.worst_ratio * 100.0,
                at(table.unseen.worst_at),
                table.centres.worst_error * 1e12,
                table.centres.worst_ratio * 100.0,
                at(table.centres.worst_at),
                table.step.worst_change * 1e12
            );
        }
    }
    let _ = writeln!(text);

    text.push_str(&render_states(differences));

    if let Some(audit) = audit {
        text.push_str(&render_audit(engine, audit));
        let _ = writeln!(text);
    }

    for ((cell, pin), result) in capacitances {
        match result {
            Ok(windows) => {
                for (window, value) in &windows.0 {
                    let written = if *window == pins::WRITTEN_WINDOW || windows.0.len() == 1 {
                        ", written"
                    } else {
                        ""
                    };
                    let _ = writeln!(
                        text,
                        "capacitance {cell} {pin}: rise {:.3} fF, fall {:.3} fF, {}{written}",
                        value.rise * 1e15,
                        value.fall * 1e15,
                        window.describe(&context.thresholds)
                    );
                }
            }
            Err(error) => {
                let _ = writeln!(text, "capacitance {cell} {pin}: {error}");
            }
        }
    }
    text
}

// Each side state against the slowest of its group on the state grid, with the group of its own
// that a state past the bound was given.
fn render_states(differences: &[(String, Difference)]) -> String {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "side states against the group without when on the state grid, largest difference against 5% or 2 ps"
    );
    for (label, difference) in differences {
        let _ = writeln!(
            text,
            "  {label} with {}: {:.3} ps, {:.0}% of the bound, {} at {:.4} ns and {:.4} pF, {}",
            conditions::describe(&difference.state),
            difference.seconds * 1e12,
            difference.share * 100.0,
            difference.kind.liberty(),
            difference.slew * 1e9,
            difference.load * 1e12,
            if difference.covered() {
                "covered by the group without when"
            } else {
                "a group of its own"
            }
        );
    }
    let _ = writeln!(text);
    text
}

fn render_audit(engine: &Engine, (audits, failures): &Audit) -> String {
    let mut text = String::new();
    let at = |slew: f64, load: f64| format!("{:.4} ns, {:.4} pF", slew * 1e9, load * 1e12);
    let _ = writeln!(
        text,
        "skipped centres, each simulated once and compared with the written tables against 5% or 2 ps"
    );
    let _ = writeln!(
        text,
        "{:<20} {:>8} {:>11} {:>12}  worst",
        "cell", "skipped", "above half", "above bound"
    );
    for cell in engine.cells.keys() {
        let groups: Vec<&CentreAudit> = audits.iter().filter(|audit| &audit.cell == cell).collect();
        if groups.is_empty() {
            continue;
        }
        let mut centres = Vec::new();
        let mut owners = Vec::new();
        for audit in &groups {
            for (edge, checks) in &audit.centres {
                centres.push(checks.clone());
                owners.push((*audit, *edge));
            }
        }
        match gate::skipped_centres(&centres) {
            Ok(summary) => {
                let worst = match &summary.worst {
                    Some(worst) => {
                        let check = &centres[worst.centre][worst.table];
                        format!(
                            "{:.3} ps ({:.0}% of bound), {} {} at {}",
                            worst.error * 1e12,
                            worst.ratio * 100.0,
                            owners[worst.centre].0.label,
                            measure::kinds_of(owners[worst.centre].1)[worst.table].liberty(),
                            at(check.slew, check.load)
                        )
                    }
                    None => "none skipped".to_string(),
                };
                let _ = writeln!(
                    text,
                    "{:<20} {:>8} {:>11} {:>12}  {worst}",
                    cell, summary.centres, summary.above_half, summary.above_whole
                );
            }
            Err(error) => {
                let _ = writeln!(text, "{cell:<20} {error}");
            }
        }
    }

    let _ = writeln!(text, "skipped centres above half of the bound");
    let mut any = false;
    for audit in audits {
        for (edge, checks) in &audit.centres {
            for (table, check) in checks.iter().enumerate() {
                let (error, ratio) = (check.error(), check.share());
                if ratio > gate::HALF_OF_BOUND {
                    any = true;
                    let _ = writeln!(
                        text,
                        "  {} {} at {}: table {:.3} ps, ngspice {:.3} ps, error {:.3} ps ({:.0}% of bound)",
                        audit.label,
                        measure::kinds_of(*edge)[table].liberty(),
                        at(check.slew, check.load),
                        check.model * 1e12,
                        check.measured * 1e12,
                        error * 1e12,
                        ratio * 100.0
                    );
                }
            }
        }
    }
    if !any {
        let _ = writeln!(text, "  none");
    }
    for audit in audits {
        for (slew, load, edge) in &audit.unmeasured {
            let _ = writeln!(
                text,
                "not measured: {} {} centre at {}",
                audit.label,
                edge.word(),
                at(*slew, *load)
            );
        }
    }
    for (cell, errors) in failures {
        for error in errors {
            let _ = writeln!(text, "failed run: {cell} {error}");
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    fn folder(label: &str) -> PathBuf {
        let folder =
            std::env::temp_dir().join(format!("kelt-copies-{label}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn copies_are_named_by_window_and_slew_and_read_back_in_order() {
        let folder = folder("order");
        let output = Path::new("build/kelt_mos_tt.lib");
        let slews = [1.263e-9, 0.0186e-9, 0.174e-9];
        for slew in slews {
            for window in Window::ALL {
                std::fs::write(window_copy(&folder, output, Point { slew, window }), "").unwrap();
            }
        }
        std::fs::write(folder.join("kelt_mos_tt.lib"), "").unwrap();
        std::fs::write(
            folder.join("kelt_mos_tt.delay_and_slew_55.174ps.paths.txt"),
            "",
        )
        .unwrap();
        assert!(folder.join("kelt_mos_tt.whole_edge.18.6ps.lib").exists());
        assert!(folder
            .join("kelt_mos_tt.delay_and_slew_60.1263ps.lib")
            .exists());

        let found = window_copies(&folder, output).unwrap();
        assert_eq!(found.len(), 3 * Window::ALL.len());
        let expected = [0.0186e-9, 0.174e-9, 1.263e-9]
            .into_iter()
            .flat_map(|slew| Window::ALL.map(|window| Point { slew, window }));
        for ((point, path), expected) in found.iter().zip(expected) {
            assert!(point.matches(&expected), "{point:?} against {expected:?}");
            assert_eq!(path, &window_copy(&folder, output, expected));
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn two_copies_of_one_window_and_slew_fail() {
        let folder = folder("twice");
        let output = Path::new("kelt_mos_tt.lib");
        for window in Window::ALL {
            std::fs::write(
                window_copy(
                    &folder,
                    output,
                    Point {
                        slew: 0.174e-9,
                        window,
                    },
                ),
                "",
            )
            .unwrap();
        }
        std::fs::write(folder.join("kelt_mos_tt.slew_end.174.0ps.lib"), "").unwrap();
        let error = window_copies(&folder, output).unwrap_err();
        assert!(
            error.contains("the same window at the same slew"),
            "{error}"
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
