use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "kelt", version, about = "Liberty toolkit for IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Parse a Liberty file and print its counts
    Check { lib: PathBuf },
    /// Keep the header and the named cells of a library
    Subset {
        lib: PathBuf,
        /// Comma-separated cell names
        #[arg(long, value_delimiter = ',', required = true)]
        cells: Vec<String>,
        /// Liberty file to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Multiply every values table inside every group of one name
    Scale {
        lib: PathBuf,
        /// Group name, for example cell_rise
        #[arg(long)]
        group: String,
        /// Positive factor
        #[arg(long)]
        factor: f64,
        /// Liberty file to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Join the cells of two libraries that share units, thresholds and operating conditions
    Merge {
        first: PathBuf,
        second: PathBuf,
        /// Liberty file to write
        #[arg(short, long)]
        output: PathBuf,
    },
    /// Time chains of cells with OpenSTA and ngspice and compare the path delays
    Paths(PathsArgs),
    /// Add early and late LVF sigma to a library written by kelt char
    Sigma {
        lib: PathBuf,
        /// sensitivity (the linear model on the kit's own draws) or mc (Monte Carlo)
        #[arg(long)]
        method: String,
        /// Samples a point, from 50 to 200
        #[arg(long)]
        samples: usize,
        /// Seed of the first sample
        #[arg(long)]
        seed: u64,
        /// Liberty file to write
        #[arg(short, long)]
        output: PathBuf,
        /// Only the timing groups from this input pin, as PIN or CELL/PIN (repeatable)
        #[arg(long)]
        related_pin: Vec<String>,
        /// Screen every group's parameters and write only the report (sensitivity method)
        #[arg(long)]
        screen_only: bool,
        /// Folder for the cache and run folders
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Number of ngspice workers (default: bounded by cores and memory)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Path mean and sigma from cell sigmas, on plain numbers, on copies of one arc, or on a chain
    Pathsigma(PathsigmaArgs),
    /// Drive each stage of a chain by a ramp, by candidate driver waveforms and by a replay of its real input edge
    DriverStudy {
        /// LVF library of the chain's cells, with its .local.csv beside it
        lib: PathBuf,
        /// Chain description in the format of kelt paths
        #[arg(long)]
        chain: PathBuf,
        /// Input slew of the chain in ns
        #[arg(long)]
        slew: f64,
        /// Samples a stage and drive
        #[arg(long, default_value_t = 200)]
        samples: usize,
        /// Seed of the first sample
        #[arg(long, default_value_t = 1)]
        seed: u64,
        #[arg(long, default_value = "mos_tt")]
        corner: String,
        /// Report to write
        #[arg(short, long)]
        output: PathBuf,
        /// Folder for the cache and run folders
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Number of ngspice workers (default: bounded by cores and memory)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Compare one point's stored delay-transition correlation, or with --global its canonical
    /// form of global variation, with a run of other seeds
    Playback {
        /// Library written by kelt sigma, with its .local.csv or .global.csv beside it
        lib: PathBuf,
        /// Play back LIB.global.csv against the corner's _stat samples
        #[arg(long)]
        global: bool,
        /// Samples of the global playback, 50 to 200
        #[arg(long)]
        samples: Option<usize>,
        #[arg(long)]
        cell: String,
        #[arg(long)]
        related_pin: String,
        /// timing_type of the group
        #[arg(long, default_value = "combinational")]
        timing_type: String,
        /// Condition of the timing group, where it has one
        #[arg(long)]
        when: Option<String>,
        /// Output edge, rise or fall
        #[arg(long)]
        edge: String,
        /// Input slew in ns, a point of the sigma grid
        #[arg(long)]
        slew: f64,
        /// Load in pF, a point of the sigma grid
        #[arg(long)]
        load: f64,
        /// Seed of the first sample, outside the table's seeds
        #[arg(long)]
        seed: u64,
        /// Report to write (default: beside the library, ending .playback.txt)
        #[arg(short, long)]
        output: Option<PathBuf>,
        /// Folder for the cache and run folders
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Number of ngspice workers (default: bounded by cores and memory)
        #[arg(long)]
        jobs: Option<usize>,
    },
    /// Characterise kit cells with ngspice and write an NLDM library
    Char {
        /// Comma-separated cell names
        #[arg(long, value_delimiter = ',', required = true)]
        cells: Vec<String>,
        /// Corner of the kit's cornerMOSlv.lib
        #[arg(long)]
        corner: String,
        /// Liberty file to write
        #[arg(short, long)]
        output: PathBuf,
        /// Folder for the cache and run folders
        #[arg(long, default_value = "build")]
        build: PathBuf,
        /// Number of ngspice workers (default: bounded by cores and memory)
        #[arg(long)]
        jobs: Option<usize>,
        /// Also simulate every centre that the rule skipped and report its error
        #[arg(long)]
        all_centres: bool,
        /// Last load of every output's load index, in the kit library's capacitive_load_unit
        /// (default: the output's max_capacitance in the kit library)
        #[arg(long)]
        max_load: Option<f64>,
        /// Also write one copy of the library for each slew of the kit template and each
        /// capacitance window into this folder
        #[arg(long)]
        window_copies: Option<PathBuf>,
    },
    /// Time every chain with the library's copies of each slew and capacitance window and
    /// choose one
    CapacitanceStudy(ChainsArgs),
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Check { lib } => check(&lib),
        Command::Subset { lib, cells, output } => subset(&lib, &cells, &output),
        Command::Scale {
            lib,
            group,
            factor,
            output,
        } => scale(&lib, &group, factor, &output),
        Command::Merge {
            first,
            second,
            output,
        } => merge(&first, &second, &output),
        Command::Paths(args) => paths(args.options()),
        Command::Sigma {
            lib,
            method,
            samples,
            seed,
            output,
            related_pin,
            screen_only,
            build,
            jobs,
        } => sigma(kelt::sigma::run::Options {
            library: lib,
            method,
            samples,
            seed,
            output,
            related_pin,
            screen_only,
            build,
            workers: jobs,
        }),
        Command::Pathsigma(args) => pathsigma(args),
        Command::DriverStudy {
            lib,
            chain,
            slew,
            samples,
            seed,
            corner,
            output,
            build,
            jobs,
        } => {
            let command = format!(
                "kelt driver-study {} --chain {} --slew {slew} --samples {samples} --seed {seed} --corner {corner}",
                lib.display(),
                chain.display()
            );
            let options = kelt::path::study::Options {
                library: lib,
                chain,
                corner,
                slew: slew * 1e-9,
                samples,
                seed,
                build,
                workers: jobs,
            };
            let written = kelt::path::study::run(&options).and_then(|study| {
                let text = kelt::path::study::report(&study, &options, &command);
                print!("{text}");
                kelt::files::write_atomically(&output, &text)
            });
            match written {
                Ok(()) => ExitCode::SUCCESS,
                Err(error) => {
                    eprintln!("kelt driver-study: {error}");
                    ExitCode::from(1)
                }
            }
        }
        Command::Playback {
            lib,
            global,
            samples,
            cell,
            related_pin,
            timing_type,
            when,
            edge,
            slew,
            load,
            seed,
            output,
            build,
            jobs,
        } => {
            let edge = match edge.as_str() {
                "rise" => kelt::char::measure::Edge::Rise,
                "fall" => kelt::char::measure::Edge::Fall,
                other => {
                    eprintln!("kelt playback: edge '{other}' is not rise or fall");
                    return ExitCode::from(2);
                }
            };
            let point = kelt::sigma::playback::Point {
                cell,
                related_pin,
                timing_type,
                when,
                edge,
                slew: slew * 1e-9,
                load: load * 1e-12,
            };
            if global {
                let options = kelt::sigma::global_playback::Options {
                    output: output
                        .unwrap_or_else(|| kelt::sigma::csv::sibling(&lib, ".global_playback.txt")),
                    library: lib,
                    point,
                    seed,
                    samples: samples.unwrap_or(kelt::sigma::global_playback::FEWEST_GLOBAL_SAMPLES),
                    build,
                    workers: jobs,
                };
                return playback(
                    &options.output,
                    kelt::sigma::global_playback::run(&options)
                        .map(|outcome| (outcome.report, outcome.passed)),
                );
            }
            if samples.is_some() {
                eprintln!("kelt playback: --samples is for --global; the playback of the local file runs {} samples", kelt::sigma::playback::PLAYBACK_SAMPLES);
                return ExitCode::from(2);
            }
            let options = kelt::sigma::playback::Options {
                output: output.unwrap_or_else(|| kelt::sigma::playback::default_report(&lib)),
                library: lib,
                point,
                seed,
                build,
                workers: jobs,
            };
            playback(
                &options.output,
                kelt::sigma::playback::run(&options)
                    .map(|outcome| (outcome.report, outcome.passed)),
            )
        }
        Command::Char {
            cells,
            corner,
            output,
            build,
            jobs,
            all_centres,
            max_load,
            window_copies,
        } => {
            let command_line = char_command_line(&cells, &corner, max_load);
            characterise(kelt::char::Options {
                cells,
                corner,
                output,
                build,
                workers: jobs,
                command_line,
                all_centres,
                max_load,
                window_copies,
            })
        }
        Command::CapacitanceStudy(args) => capacitance_study(args.options()),
    }
}

fn check(path: &Path) -> ExitCode {
    let checked = kelt::liberty::read(path).and_then(|doc| {
        let file = path.display().to_string();
        kelt::liberty::check::waveform(&doc, &file)?;
        kelt::liberty::check::conditions(&doc, &file).map(|()| doc)
    });
    let doc = match checked {
        Ok(doc) => doc,
        Err(error) => {
            eprintln!("kelt check: {error}");
            return ExitCode::from(1);
        }
    };
    let counts = kelt::liberty::check::count(&doc);
    println!("cells {}", counts.cells);
    println!("pins {}", counts.pins);
    println!("timing {}", counts.timing);
    println!("tables {}", counts.tables);
    ExitCode::SUCCESS
}

fn read(command: &str, path: &Path) -> Option<kelt::liberty::Document> {
    let file = path.display().to_string();
    let read = kelt::liberty::read(path)
        .and_then(|doc| kelt::liberty::check::conditions(&doc, &file).map(|()| doc));
    match read {
        Ok(doc) => Some(doc),
        Err(error) => {
            eprintln!("kelt {command}: {error}");
            None
        }
    }
}

fn finish(command: &str, output: &Path, doc: &kelt::liberty::Document) -> bool {
    match kelt::files::write_atomically(output, &kelt::liberty::write(doc)) {
        Ok(()) => true,
        Err(error) => {
            eprintln!("kelt {command}: cannot write {error}");
            false
        }
    }
}

fn subset(path: &Path, cells: &[String], output: &Path) -> ExitCode {
    let Some(doc) = read("subset", path) else {
        return ExitCode::from(1);
    };
    let result = match kelt::liberty::subset::subset(&doc, &path.display().to_string(), cells) {
        Ok(result) => result,
        Err(error) => {
            eprintln!("kelt subset: {error}");
            return ExitCode::from(1);
        }
    };
    if !finish("subset", output, &result) {
        return ExitCode::from(1);
    }
    let count = kelt::liberty::check::count(&result).cells;
    eprintln!("kelt subset: wrote {} with {count} cells", output.display());
    ExitCode::SUCCESS
}

fn scale(path: &Path, group: &str, factor: f64, output: &Path) -> ExitCode {
    let Some(mut doc) = read("scale", path) else {
        return ExitCode::from(1);
    };
    let file = path.display().to_string();
    let scaled = match kelt::liberty::scale::scale(&mut doc, &file, group, factor) {
        Ok(scaled) => scaled,
        Err(error) => {
            eprintln!("kelt scale: {error}");
            return ExitCode::from(1);
        }
    };
    if !finish("scale", output, &doc) {
        return ExitCode::from(1);
    }
    eprintln!(
        "kelt scale: wrote {} with {} entries of {} tables in {} {group} groups multiplied by {factor}",
        output.display(),
        scaled.entries,
        scaled.tables,
        scaled.groups
    );
    ExitCode::SUCCESS
}

fn merge(first: &Path, second: &Path, output: &Path) -> ExitCode {
    let (Some(a), Some(b)) = (read("merge", first), read("merge", second)) else {
        return ExitCode::from(1);
    };
    let (a_file, b_file) = (first.display().to_string(), second.display().to_string());
    let merged = match kelt::liberty::merge::merge(
        &kelt::liberty::merge::Source {
            doc: &a,
            file: &a_file,
        },
        &kelt::liberty::merge::Source {
            doc: &b,
            file: &b_file,
        },
    ) {
        Ok(merged) => merged,
        Err(refusals) => {
            for refusal in refusals {
                eprintln!("kelt merge: {refusal}");
            }
            eprintln!("kelt merge: nothing written");
            return ExitCode::from(1);
        }
    };
    for note in &merged.notes {
        eprintln!("kelt merge: note: {note}");
    }
    for cell in &merged.shared_cells {
        eprintln!("kelt merge: note: cell {cell} is the same in both and is written once");
    }
    if !finish("merge", output, &merged.document) {
        return ExitCode::from(1);
    }
    eprintln!(
        "kelt merge: wrote {} with {} cells, {} of them from {b_file}",
        output.display(),
        kelt::liberty::check::count(&merged.document).cells,
        merged.added_cells.len()
    );
    ExitCode::SUCCESS
}

fn paths(options: kelt::path::timed::Options) -> ExitCode {
    match kelt::path::timed::run(&options) {
        Ok(summary) => {
            let worst = &summary.rows[summary.verdict.worst];
            eprintln!(
                "kelt paths: {} delays, worst {:.2}% ({} {} input at {:.4} ns); report in {}",
                summary.rows.len(),
                worst.error() * 100.0,
                worst.chain,
                worst.input_edge.word(),
                worst.slew * 1e9,
                options.report.display()
            );
            if summary.verdict.passed {
                ExitCode::SUCCESS
            } else {
                eprintln!("kelt paths: a path misses its bound");
                ExitCode::from(1)
            }
        }
        Err(error) => {
            eprintln!("kelt paths: {error}");
            ExitCode::from(1)
        }
    }
}

fn capacitance_study(options: kelt::path::timed::Options) -> ExitCode {
    match kelt::path::capacitance_study::run(&options) {
        Ok(summary) => {
            let written = kelt::char::pins::Point::WRITTEN;
            let chosen = summary.choice.point;
            eprintln!(
                "kelt capacitance-study: chosen {} at {:.4} ns; report in {}",
                chosen.window.tag(),
                chosen.slew * 1e9,
                options.report.display()
            );
            if chosen.matches(&written) {
                ExitCode::SUCCESS
            } else {
                eprintln!(
                    "kelt capacitance-study: kelt char writes {} at {:.4} ns, not the chosen copy",
                    written.window.tag(),
                    written.slew * 1e9
                );
                ExitCode::from(1)
            }
        }
        Err(error) => {
            eprintln!("kelt capacitance-study: {error}");
            ExitCode::from(1)
        }
    }
}

// a playback's report and verdict, printed with the report's file
fn playback(output: &Path, outcome: Result<(String, bool), String>) -> ExitCode {
    match outcome {
        Ok((report, passed)) => {
            eprint!("{report}");
            eprintln!("kelt playback: report in {}", output.display());
            if passed {
                ExitCode::SUCCESS
            } else {
                ExitCode::from(1)
            }
        }
        Err(error) => {
            eprintln!("kelt playback: {error}");
            ExitCode::from(1)
        }
    }
}

fn sigma(options: kelt::sigma::run::Options) -> ExitCode {
    match kelt::sigma::run::run(&options) {
        Ok(summary) => {
            for (group, reason) in &summary.left_out {
                eprintln!("kelt sigma: left out {group}: {reason}");
            }
            for item in &summary.not_built {
                eprintln!("kelt sigma: not built: {item}");
            }
            if options.screen_only {
                eprintln!(
                    "kelt sigma: screened, {} transients; report in {}",
                    summary.transients,
                    summary.report.display()
                );
            } else {
                eprintln!(
                    "kelt sigma: wrote {} with sigma for {} groups, {} transients; report in {}",
                    options.output.display(),
                    summary.groups.len() - summary.left_out.len(),
                    summary.transients,
                    summary.report.display()
                );
            }
            if let Some(failure) = &summary.histogram_failure {
                eprintln!("kelt sigma: histogram not drawn: {failure}");
            }
            // a group that misses the gate fails the command, after the rest is written
            if summary.left_out.is_empty() && summary.histogram_failure.is_none() {
                ExitCode::SUCCESS
            } else {
                ExitCode::from(1)
            }
        }
        Err(error) => {
            eprintln!("kelt sigma: {error}");
            ExitCode::from(1)
        }
    }
}

fn char_command_line(cells: &[String], corner: &str, max_load: Option<f64>) -> String {
    let mut command_line = format!("kelt char --cells {} --corner {corner}", cells.join(","));
    if let Some(load) = max_load {
        command_line.push_str(&format!(" --max-load {load}"));
    }
    command_line
}

fn characterise(options: kelt::char::Options) -> ExitCode {
    let output = options.output.clone();
    match kelt::char::run(&options) {
        Ok(summary) => {
            for (cell, reason) in &summary.left_out {
                eprintln!("kelt char: left out {cell}: {reason}");
            }
            eprintln!(
                "kelt char: wrote {} with {} ({}); report in {}",
                output.display(),
                summary.written.len(),
                summary.written.join(", "),
                summary.report.display()
            );
            ExitCode::SUCCESS
        }
        Err(error) => {
            eprintln!("kelt char: {error}");
            ExitCode::from(1)
        }
    }
}

#[derive(clap::Args)]
struct ChainsArgs {
    /// Liberty file to time with; for the capacitance study, the library written by kelt char
    /// --window-copies, with its copies beside it
    #[arg(long)]
    lib: PathBuf,
    /// Corner of the kit's cornerMOSlv.lib
    #[arg(long)]
    corner: String,
    /// Chain descriptions
    #[arg(required = true)]
    chains: Vec<PathBuf>,
    /// Report to write
    #[arg(short, long)]
    output: PathBuf,
    /// Folder for the cache and run folders
    #[arg(long, default_value = "build")]
    build: PathBuf,
    /// Number of ngspice workers (default: bounded by cores and memory)
    #[arg(long)]
    jobs: Option<usize>,
}

impl ChainsArgs {
    fn options(self) -> kelt::path::timed::Options {
        kelt::path::timed::Options {
            library: self.lib,
            corner: self.corner,
            chains: self.chains,
            report: self.output,
            build: self.build,
            workers: self.jobs,
            kit_library: None,
        }
    }
}

#[derive(clap::Args)]
struct PathsArgs {
    #[command(flatten)]
    chains: ChainsArgs,
    /// The kit's Liberty file, timed by OpenSTA on the same paths and slews and reported beside
    /// the library, not judged
    #[arg(long)]
    kit_lib: Option<PathBuf>,
}

impl PathsArgs {
    fn options(self) -> kelt::path::timed::Options {
        kelt::path::timed::Options {
            kit_library: self.kit_lib,
            ..self.chains.options()
        }
    }
}

#[derive(clap::Args)]
struct PathsigmaArgs {
    /// LVF library written by kelt sigma, with its .local.csv or .global.csv beside it for --chain
    lib: Option<PathBuf>,
    /// Number of equal stages
    #[arg(long)]
    stages: Option<usize>,
    /// Correlation between every pair of equal stages
    #[arg(long)]
    rho: Option<f64>,
    /// Mean of one stage, plain number
    #[arg(long)]
    mean: Option<f64>,
    /// Sigma of one stage, plain number
    #[arg(long)]
    sigma: Option<f64>,
    /// Cell of the arc to copy
    #[arg(long)]
    cell: Option<String>,
    /// Input pin of the arc to copy
    #[arg(long)]
    related_pin: Option<String>,
    /// Condition of the arc's timing group, where the pin has more than one
    #[arg(long)]
    when: Option<String>,
    /// Output edge of the copied arc, or the input edge of the chain
    #[arg(long)]
    edge: Option<String>,
    /// Input slew in ns
    #[arg(long)]
    slew: Option<f64>,
    /// Load of the copied arc in pF
    #[arg(long)]
    load: Option<f64>,
    /// Chain description in the format of kelt paths
    #[arg(long)]
    chain: Option<PathBuf>,
    /// Global variation of the chain from LIB.global.csv, in place of local
    #[arg(long)]
    global: bool,
    /// Chain samples of the Monte Carlo gate
    #[arg(long)]
    samples: Option<usize>,
    /// Seed of the gate's first sample
    #[arg(long, default_value_t = 1)]
    seed: u64,
    /// Corner of the kit's cornerMOSlv.lib for the gate
    #[arg(long, default_value = "mos_tt")]
    corner: String,
    /// Maximum transient step of the gate in ps
    #[arg(long, default_value_t = 2.0)]
    step: f64,
    /// A second step in ps at which every gate sample is also run, for the step test
    #[arg(long)]
    step_test: Option<f64>,
    /// Report to write as well as print
    #[arg(short, long)]
    output: Option<PathBuf>,
    /// Folder for the cache and run folders
    #[arg(long, default_value = "build")]
    build: PathBuf,
    /// Number of ngspice workers (default: bounded by cores and memory)
    #[arg(long)]
    jobs: Option<usize>,
}

fn pathsigma(args: PathsigmaArgs) -> ExitCode {
    let gate = args.samples.map(|samples| kelt::path::gate::Options {
        corner: args.corner.clone(),
        samples,
        seed: args.seed,
        step: args.step * 1e-12,
        step_test: args.step_test.map(|step| step * 1e-12),
        build: args.build.clone(),
        workers: args.jobs,
    });
    match pathsigma_report(&args, gate.as_ref()) {
        Ok((text, passed)) => {
            print!("{text}");
            if let Some(output) = &args.output {
                if let Err(error) = kelt::files::write_atomically(output, &text) {
                    eprintln!("kelt pathsigma: cannot write {error}");
                    return ExitCode::from(1);
                }
            }
            if passed {
                ExitCode::SUCCESS
            } else {
                eprintln!("kelt pathsigma: the path sigma misses the gate");
                ExitCode::from(1)
            }
        }
        Err(error) => {
            eprintln!("kelt pathsigma: {error}");
            ExitCode::from(1)
        }
    }
}

fn edge_of(word: Option<&str>) -> Result<kelt::char::measure::Edge, String> {
    match word {
        Some("rise") => Ok(kelt::char::measure::Edge::Rise),
        Some("fall") => Ok(kelt::char::measure::Edge::Fall),
        Some(other) => Err(format!("edge '{other}' is not rise or fall")),
        None => Err("--edge rise or --edge fall is needed".to_string()),
    }
}

fn needed<T: Copy>(value: Option<T>, name: &str, mode: &str) -> Result<T, String> {
    value.ok_or_else(|| format!("{mode} needs --{name}"))
}

fn refuse_given(given: &[(bool, &str)], mode: &str) -> Result<(), String> {
    match given.iter().find(|(present, _)| *present) {
        Some((_, name)) => Err(format!("{mode} does not take --{name}")),
        None => Ok(()),
    }
}

// the chain's report with the gate's where one was run, and whether it passed
fn with_gate(
    mut text: String,
    chain: &kelt::path::chain::Chain,
    library: &kelt::liberty::view::Library,
    analysis: kelt::path::gate::Analysis,
    gate: Option<&kelt::path::gate::Options>,
) -> Result<(String, bool), String> {
    let Some(options) = gate else {
        return Ok((text, true));
    };
    let gate = kelt::path::gate::run(chain, library, analysis, options)?;
    text.push_str(&kelt::path::gate::report(analysis, &gate, options));
    Ok((text, gate.passed))
}

// the report, and whether the gate passed where one was run
fn pathsigma_report(
    args: &PathsigmaArgs,
    gate: Option<&kelt::path::gate::Options>,
) -> Result<(String, bool), String> {
    use kelt::path::gate::Analysis;
    use kelt::path::sigma;

    let Some(lib) = &args.lib else {
        if args.cell.is_some() || args.chain.is_some() {
            return Err("--cell and --chain read an LVF library, named before them".to_string());
        }
        let mode = "pathsigma on plain numbers";
        refuse_given(
            &[
                (args.related_pin.is_some(), "related-pin"),
                (args.when.is_some(), "when"),
                (args.edge.is_some(), "edge"),
                (args.slew.is_some(), "slew"),
                (args.load.is_some(), "load"),
                (gate.is_some(), "samples"),
                (args.global, "global"),
            ],
            mode,
        )?;
        let stages = needed(args.stages, "stages", mode)?;
        let rho = needed(args.rho, "rho", mode)?;
        let mean = needed(args.mean, "mean", mode)?;
        let stage_sigma = needed(args.sigma, "sigma", mode)?;
        let path = sigma::plain(stages, rho, mean, stage_sigma)?;
        return Ok((
            sigma::plain_report(stages, rho, mean, stage_sigma, &path),
            true,
        ));
    };

    if let Some(chain_path) = &args.chain {
        let mode = "pathsigma on a chain";
        refuse_given(
            &[
                (args.stages.is_some(), "stages"),
                (args.rho.is_some(), "rho"),
                (args.mean.is_some(), "mean"),
                (args.sigma.is_some(), "sigma"),
                (args.cell.is_some(), "cell"),
                (args.related_pin.is_some(), "related-pin"),
                (args.when.is_some(), "when"),
                (args.load.is_some(), "load"),
            ],
            mode,
        )?;
        let edge = edge_of(args.edge.as_deref())?;
        let slew = needed(args.slew, "slew", mode)? * 1e-9;
        let (library, file) = sigma::read_library(lib)?;
        if args.global {
            let global = kelt::path::global::read_beside(lib)?;
            let chain = kelt::path::chain::read(chain_path)?;
            let analysis =
                kelt::path::global::global_sigma(&library, &file, &global, &chain, edge, slew)?;
            let text = kelt::path::global::report(&analysis);
            return with_gate(text, &chain, &library, Analysis::Global(&analysis), gate);
        }
        let local = kelt::sigma::csv::read_local_file(&kelt::sigma::csv::local_path(lib))?;
        let chain = kelt::path::chain::read(chain_path)?;
        let analysis = sigma::chain_sigma(&library, &file, &local, &chain, edge, slew)?;
        let text = sigma::chain_report(&analysis);
        return with_gate(text, &chain, &library, Analysis::Local(&analysis), gate);
    }

    if args.edge.is_none() {
        let mode = "pathsigma on every arc";
        refuse_given(
            &[
                (args.mean.is_some(), "mean"),
                (args.sigma.is_some(), "sigma"),
                (gate.is_some(), "samples"),
                (args.global, "global"),
                (args.when.is_some(), "when"),
            ],
            mode,
        )?;
        let stages = needed(args.stages, "stages", mode)?;
        let rho = needed(args.rho, "rho", mode)?;
        let place = match (args.slew, args.load) {
            (None, None) => kelt::path::stages::Place::FixedPoint,
            (Some(slew), Some(load)) => kelt::path::stages::Place::Given {
                slew: slew * 1e-9,
                load: load * 1e-12,
            },
            _ => return Err(format!("{mode} takes --slew and --load together")),
        };
        sigma::check_plain(stages, rho, 0.0)?;
        let (library, file) = sigma::read_library(lib)?;
        let lines = kelt::path::stages::every_arc(
            &library,
            &file,
            stages,
            rho,
            args.cell.as_deref(),
            args.related_pin.as_deref(),
            place,
        )?;
        let text = kelt::path::stages::report(&file, stages, rho, place, &lines);
        return Ok((text, true));
    }

    let mode = "pathsigma on copies of one arc";
    refuse_given(
        &[
            (args.mean.is_some(), "mean"),
            (args.sigma.is_some(), "sigma"),
            (gate.is_some(), "samples"),
            (args.global, "global"),
        ],
        mode,
    )?;
    let stages = needed(args.stages, "stages", mode)?;
    let rho = needed(args.rho, "rho", mode)?;
    let cell = args
        .cell
        .as_deref()
        .ok_or_else(|| format!("{mode} needs --cell, or --chain for a chain"))?;
    let related_pin = args
        .related_pin
        .as_deref()
        .ok_or_else(|| format!("{mode} needs --related-pin"))?;
    let edge = edge_of(args.edge.as_deref())?;
    let slew = needed(args.slew, "slew", mode)? * 1e-9;
    let load = needed(args.load, "load", mode)? * 1e-12;
    sigma::check_plain(stages, rho, 0.0)?;
    let (library, file) = sigma::read_library(lib)?;
    let arc = sigma::named_arc(
        &library,
        &file,
        cell,
        related_pin,
        args.when.as_deref(),
        edge,
    )?;
    let lookup = arc.lookup(&library, &file, slew, load)?;
    let text = sigma::copies_report(&file, &arc, &lookup, stages, rho, slew, load)?;
    Ok((text, true))
}
