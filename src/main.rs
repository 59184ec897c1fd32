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
    #[command(hide = true)]
    Worker {
        #[arg(long)]
        folder: PathBuf,
    },
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let outcome = match arguments.command {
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
