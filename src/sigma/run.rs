use std::collections::BTreeMap;
use std::path::PathBuf;

use super::csv::{self, GlobalRow, LocalRow};
use super::gate::{self, Linear, DIRECT_SAMPLES};
use super::global::{self, Parameters};
use super::grid::{entry_table, Measured, PointKey};
use super::groups::{group_label, groups_of, kinds, selects, Group};
use super::kit::{corner_of, KitViews, CORNER_FILE, MODELS};
use super::lvf::{self, GroupSigma, SigmaTable};
use super::mc::{self, Setup, Usage, DRAWN_PARAMETERS};
use super::mismatch::Mismatch;
use super::rebase::{self, Rebase};
use super::report::{self, GroupResult, Summary};
use super::runner::{Runner, SideStates};
use super::sensitivity::Model;
use crate::char::cell::Transistor;
use crate::char::corner::Corner;
use crate::char::measure::{Edge, Thresholds};
use crate::liberty::view::Library;
use crate::liberty::{self, unquote, Statement};
use crate::spice::Simulator;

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

impl Options {
    fn command(&self) -> String {
        format!(
            "kelt sigma {} --method {} --samples {} --seed {}{}{}",
            self.library.display(),
            self.method,
            self.samples,
            self.seed,
            self.related_pin
                .iter()
                .map(|pin| format!(" --related-pin {pin}"))
                .collect::<String>(),
            if self.screen_only {
                " --screen-only"
            } else {
                ""
            },
        )
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Method {
    Mc,
    Sensitivity,
}

// what one run writes beside the library, gathered cell by cell
struct Written {
    groups: Vec<GroupSigma>,
    local: Vec<LocalRow>,
    global: Vec<GlobalRow>,
    draws: String,
}

// the setup that every cell of one run shares
struct Context<'a> {
    options: &'a Options,
    method: Method,
    simulator: Simulator,
    corner: &'static Corner,
    kit: KitViews,
    mismatch: Mismatch,
    global: Option<Parameters>,
    thresholds: Thresholds,
    workers: usize,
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
    check_related_pins(&library, &file, &options.related_pin)?;

    let simulator = Simulator::new(&options.build)?;
    let kit = KitViews::read(&simulator, corner)?;
    let mismatch = Mismatch::read(
        &simulator.kit.join(MODELS),
        CORNER_FILE,
        &format!("{}_mismatch", corner.section),
    )?;
    let workers = options
        .workers
        .unwrap_or_else(crate::spice::pool::default_workers);
    let draws_setup = Setup::new(&simulator, corner, library.thresholds.clone(), workers);
    let global = match method {
        Method::Mc => None,
        Method::Sensitivity => Some(Parameters::read(&draws_setup, options.seed)?),
    };
    let draws_usage = draws_setup.usage();
    let context = Context {
        options,
        method,
        simulator,
        corner,
        kit,
        mismatch,
        global,
        thresholds: library.thresholds.clone(),
        workers,
    };

    let mut summary = Summary {
        usage: Usage::default(),
        groups: Vec::new(),
        left_out: Vec::new(),
        not_built: Vec::new(),
        transients: 0,
        report: csv::sibling(&options.output, ".sigma.txt"),
        histogram: csv::sibling(&options.output, ".gate.svg"),
        histogram_failure: None,
        global_file: None,
        sensitivity: context
            .global
            .as_ref()
            .map(Parameters::report)
            .unwrap_or_default(),
    };
    summary.usage = draws_usage;
    if context.global.is_some() {
        summary.global_file = Some(csv::global_path(&options.output));
    }
    let mut written = Written {
        groups: Vec::new(),
        local: Vec::new(),
        global: Vec::new(),
        draws: csv::draws_header(&DRAWN_PARAMETERS),
    };
    let mut selected = 0;
    for cell in &library.cells {
        selected += context.cell(&cell.name, &library, &mut summary, &mut written)?;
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
        let text = report::text(&summary, &options.command(), options.seed, true);
        crate::files::write_atomically(&summary.report, &text)?;
        return Ok(summary);
    }
    let picture = report::histogram(
        &summary,
        format!(
            "kelt sigma --method {} --samples {} --seed {}: table less direct run",
            options.method, options.samples, options.seed
        ),
    );
    summary.histogram_failure = picture.as_ref().err().cloned();
    // a run whose groups all missed the gate writes no global file
    let global_text = match &context.global {
        Some(parameters) if !written.global.is_empty() => {
            let names: Vec<String> = parameters
                .steps()
                .into_iter()
                .map(|step| step.name)
                .collect();
            let columns = global::file_columns(&names, &mut written.global);
            Some(
                csv::write_global(&columns, &written.global).map_err(|error| {
                    format!("{}: {error}", csv::global_path(&options.output).display())
                })?,
            )
        }
        _ => {
            summary.global_file = None;
            None
        }
    };
    let text = report::text(&summary, &options.command(), options.seed, false);
    lvf::write(&mut doc, &file, &written.groups)?;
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
    crate::files::write_atomically(
        &csv::local_path(&options.output),
        &csv::write_local(&written.local),
    )?;
    crate::files::write_atomically(&csv::sibling(&options.output, ".draws.csv"), &written.draws)?;
    let global_path = csv::global_path(&options.output);
    match &global_text {
        Some(text) => crate::files::write_atomically(&global_path, text)?,
        // an earlier sensitivity run's file would not match this library
        None => {
            if global_path.exists() {
                std::fs::remove_file(&global_path)
                    .map_err(|error| format!("{}: {error}", global_path.display()))?;
            }
        }
    }
    match &picture {
        Ok(picture) => crate::files::write_atomically(&summary.histogram, picture)?,
        // an earlier run's picture would not match the report
        Err(_) => {
            if summary.histogram.exists() {
                std::fs::remove_file(&summary.histogram)
                    .map_err(|error| format!("{}: {error}", summary.histogram.display()))?;
            }
        }
    }
    crate::files::write_atomically(&summary.report, &text)?;
    crate::files::write_atomically(&options.output, &liberty::write(&doc))?;
    Ok(summary)
}

fn check_related_pins(library: &Library, file: &str, wanted: &[String]) -> Result<(), String> {
    for wanted in wanted {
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
    Ok(())
}

impl Context<'_> {
    // The sigma grid, gate and tables of one cell's selected groups. Returns how many groups
    // were selected.
    fn cell(
        &self,
        name: &str,
        library: &Library,
        summary: &mut Summary,
        written: &mut Written,
    ) -> Result<usize, String> {
        let options = self.options;
        let cell = self.kit.cell(name)?;
        let (mut groups, not_built) = groups_of(&cell, library)?;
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
            return Ok(0);
        }
        let transistors = self.kit.transistors(&cell.name)?;
        let mut runner = Runner::new(
            Setup::new(
                &self.simulator,
                self.corner,
                self.thresholds.clone(),
                self.workers,
            ),
            &cell,
            &groups,
            options.samples,
            options.seed,
        );

        let mut model = Model::new(&mut runner, &self.kit.netlist, &self.mismatch)?;
        if let Some(parameters) = &self.global {
            model.steps.globals = parameters.steps();
        }
        let mut global_model = global::Model::default();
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
        if options.screen_only {
            model.screen(&mut runner)?;
            global_model.screen(&mut model.steps, &mut runner)?;
            summary
                .sensitivity
                .push_str(&model.screening_report(&cell.name, &groups));
            summary
                .sensitivity
                .push_str(&global_model.report(&cell.name, &groups, &model.steps));
            runner.transients += model.steps.transients;
            summary.add(&runner);
            return Ok(groups.len());
        }
        let axes = model.refine(&mut runner)?;

        // gate at one-third points with the table's first seed
        let gate_keys = gate::keys(&axes);
        runner.measure_with(&gate_keys, &transistors, DIRECT_SAMPLES)?;
        if runner.draws.len() != DIRECT_SAMPLES {
            return Err(format!(
                "{}: the direct runs gave draws of {} samples, not {DIRECT_SAMPLES}",
                cell.name,
                runner.draws.len(),
            ));
        }
        written.draws.push_str(&csv::draws_lines(
            &cell.name,
            options.seed,
            &transistors,
            &runner.draws,
            DRAWN_PARAMETERS.len(),
        ));
        model.gate(&mut runner, &gate_keys)?;
        if self.method == Method::Sensitivity {
            global_model.screen(&mut model.steps, &mut runner)?;
            global_model.measure(&mut model.steps, &mut runner, &axes)?;
        }

        // Monte Carlo scales the sensitivity method's tables point by point
        let shape_cost = runner.transients + model.steps.transients;
        let mut rebases = Vec::new();
        let mut rebased_table = BTreeMap::new();
        let mut rebased_gate = BTreeMap::new();
        if self.method == Method::Mc {
            for (position, (slews, loads)) in axes.iter().enumerate() {
                let (rebase, table) = rebase::run(&mut runner, &model, position, (slews, loads))?;
                rebased_table.extend(table);
                for key in gate_keys.iter().filter(|key| key.group == position) {
                    let ratio = rebase.ratio_at(key, (slews, loads));
                    rebased_gate.insert(*key, rebase::scaled(&model.linearised[key], &ratio));
                }
                rebases.push(rebase);
            }
        }
        let table = match self.method {
            Method::Mc => &rebased_table,
            Method::Sensitivity => &model.entries,
        };
        let linear = Linear {
            linearised: &model.linearised,
            closed: &model.closed,
            rebased: (self.method == Method::Mc).then_some(&rebased_gate),
        };
        for (position, group) in groups.iter().enumerate() {
            let (slews, loads) = &axes[position];
            let keys: Vec<PointKey> = gate_keys
                .iter()
                .filter(|key| key.group == position)
                .copied()
                .collect();
            let entries = gate::entries(
                &runner,
                table,
                Some(&linear),
                (slews.as_slice(), loads.as_slice()),
                &keys,
                options.samples,
            )?;
            let verdict = gate::gate(&entries)?;
            let label = group_label(group);
            let unresolved = rebases
                .get(position)
                .and_then(|rebase: &Rebase| rebase.unresolved.as_ref());
            if let Some(check) = unresolved {
                summary.left_out.push((
                    label.clone(),
                    format!(
                        "a check point that misses by more than {} ps has no room on the coarse grid of at most {} points an axis: {}",
                        rebase::CHECK_BOUND * 1e12,
                        rebase::MOST_COARSE_POINTS,
                        check.describe()
                    ),
                ));
            } else if verdict.passed {
                written.groups.push(GroupSigma {
                    key: group.key.clone(),
                    tables: sigma_tables(table, position, slews, loads)?,
                });
                written
                    .local
                    .extend(local_rows(group, position, table, slews, loads));
                if self.method == Method::Sensitivity {
                    written.global.extend(global_model.rows(
                        &model.steps,
                        group,
                        position,
                        slews,
                        loads,
                    )?);
                }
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
                rebase_missed: unresolved.is_some(),
            });
        }
        summary
            .sensitivity
            .push_str(&model.report(&cell.name, &groups, &axes));
        if self.method == Method::Sensitivity {
            summary
                .sensitivity
                .push_str(&global_model.report(&cell.name, &groups, &model.steps));
        }
        runner.transients += model.steps.transients;
        if self.method == Method::Mc {
            for (position, rebase) in rebases.iter().enumerate() {
                let (slews, loads) = &axes[position];
                summary
                    .sensitivity
                    .push_str(&rebase.report(&group_label(&groups[position]), (slews, loads)));
            }
            summary.sensitivity.push_str(&format!(
                "{} cost: the sensitivity method {shape_cost} transients without its global stage, Monte Carlo at coarse points {} and at check points {}, {} in all\n\n",
                cell.name,
                rebases.iter().map(|rebase| rebase.coarse_transients).sum::<usize>(),
                rebases.iter().map(|rebase| rebase.check_transients).sum::<usize>(),
                runner.transients,
            ));
        }
        summary.add(&runner);
        Ok(groups.len())
    }
}

// the delay and transition tables of both edges, early and late
fn sigma_tables(
    entries: &BTreeMap<PointKey, Measured>,
    group: usize,
    slews: &[f64],
    loads: &[f64],
) -> Result<Vec<SigmaTable>, String> {
    let mut tables = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let (delay_kind, transition_kind) = kinds(edge);
        for (kind, pick) in [(delay_kind, 0usize), (transition_kind, 2usize)] {
            let grid = |side: usize| entry_table(entries, group, edge, slews, loads, pick + side);
            tables.push(SigmaTable {
                kind: kind.to_string(),
                index_1: slews.to_vec(),
                index_2: loads.to_vec(),
                early: grid(0)?,
                late: grid(1)?,
            });
        }
    }
    Ok(tables)
}

fn local_rows(
    group: &Group,
    position: usize,
    entries: &BTreeMap<PointKey, Measured>,
    slews: &[f64],
    loads: &[f64],
) -> Vec<LocalRow> {
    let mut rows = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        for &slew in slews {
            for &load in loads {
                rows.push(LocalRow::new(
                    &group.key,
                    group.arc.kind.liberty(),
                    edge,
                    slew,
                    load,
                    &entries[&PointKey::new(position, edge, slew, load)],
                ));
            }
        }
    }
    rows
}
