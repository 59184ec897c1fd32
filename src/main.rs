use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "fatgate", about = "threshold-flavour and gate-length-bias characteriser for sky130")]
struct Arguments {
    #[command(subcommand)]
    command: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Fit the flavours and write the device file, netlists and Liberty of a sample
    Build {
        #[arg(long, default_value = "ci")]
        sample: String,
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long)]
        no_cache: bool,
    },
    /// Write the shifted-device model file alone
    Models,
    /// Run the project's own checks on what build wrote: fits, or all
    Verify {
        #[arg(default_value = "all")]
        what: String,
    },
    #[command(hide = true)]
    Worker {
        #[arg(long)]
        folder: PathBuf,
    },
}

fn jobs(requested: Option<usize>) -> usize {
    requested.unwrap_or_else(|| std::thread::available_parallelism().map(usize::from).unwrap_or(1))
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let outcome = match arguments.command {
        Action::Build { sample, jobs: requested, no_cache } => {
            fatgate::build::build(&PathBuf::from("."), &sample, jobs(requested), !no_cache).map(|built| {
                for row in &built.excluded {
                    println!("left out: {row}");
                }
            })
        }
        Action::Models => fatgate::build::models(&PathBuf::from(".")),
        Action::Verify { what } => fatgate::verify::run(&PathBuf::from("."), &what),
        Action::Worker { folder } => fatgate::spice::worker::serve(&folder),
    };
    match outcome {
        Ok(()) => ExitCode::SUCCESS,
        Err(cause) => {
            eprintln!("fatgate: {cause}");
            ExitCode::FAILURE
        }
    }
}
