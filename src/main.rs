use std::path::PathBuf;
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
    Check {
        lib: PathBuf,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Check { lib } => check(&lib),
    }
}

fn check(path: &PathBuf) -> ExitCode {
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
