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
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Check { lib } => check(&lib),
        Command::Char {
            cells,
            corner,
            output,
            build,
            jobs,
        } => characterise(cells, corner, output, build, jobs),
    }
}

fn check(path: &Path) -> ExitCode {
    let doc = match kelt::liberty::read(path) {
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

fn characterise(
    cells: Vec<String>,
    corner: String,
    output: PathBuf,
    build: PathBuf,
    jobs: Option<usize>,
) -> ExitCode {
    let command_line = format!("kelt char --cells {} --corner {corner}", cells.join(","));
    let options = kelt::char::Options {
        cells,
        corner,
        output: output.clone(),
        build,
        workers: jobs,
        command_line,
    };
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
