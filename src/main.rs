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
        /// Write build/reports/throughput.md with the run's loads, solve time, worker time and wall time
        #[arg(long)]
        bench: bool,
    },
    /// Write the shifted-device model file alone
    Models,
    /// Write the shifted-device model file, both fits and the flavour ladder, without the bench or any cell
    Fits {
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long)]
        no_cache: bool,
    },
    /// Write the variant netlists of every corner from the ladder that build wrote
    Netlists {
        #[arg(long, default_value = "ci")]
        sample: String,
    },
    /// Run the project's own checks on what build wrote: fits, ladder, liberty, bias, capacitance, or all
    Verify {
        #[arg(default_value = "all")]
        what: String,
    },
    /// Leave out of the written libraries each cell that signoff's arcs check failed on the candidate library
    Exclude {
        #[arg(long, default_value = "ci")]
        sample: String,
        #[arg(long)]
        from: PathBuf,
    },
    /// Compare signoff/pending with what the build left out
    Pending {
        #[arg(long, default_value = "ci")]
        sample: String,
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

fn corners(sample: &str) -> fatgate::Result<Vec<String>> {
    Ok(fatgate::build::sample(sample)?.corners.iter().map(|corner| corner.name()).collect())
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let outcome = match arguments.command {
        Action::Build { sample, jobs: requested, no_cache, bench } => {
            let jobs = jobs(requested);
            fatgate::build::build(&PathBuf::from("."), &sample, jobs, !no_cache).and_then(|built| {
                for row in &built.excluded {
                    println!("left out: {row}");
                }
                for model in &built.models {
                    println!(
                        "build: {} at {}: {} table transients in {:.1} s of worker time, {:.2} s each, steps {} ps, loads to {:.1} fF",
                        model.cell.name,
                        model.corner,
                        model.transients,
                        model.table_seconds,
                        model.table_seconds / model.transients.max(1) as f64,
                        model.groups.iter().map(|group| format!("{:.2}", group.step * 1e12)).collect::<Vec<_>>().join(", "),
                        model.limit.load * 1e15
                    );
                }
                let usage = &built.usage;
                println!(
                    "build: {} simulations run, {} circuit loads and {} kept circuits, {:.0} s of solve time and {:.0} s of worker time in {:.0} s on {jobs} workers",
                    usage.simulations,
                    usage.loads,
                    usage.kept,
                    usage.command_time.as_secs_f64(),
                    usage.session_time.as_secs_f64(),
                    built.wall_seconds
                );
                if bench {
                    let mut command = format!("fatgate build --sample {sample} --jobs {jobs}");
                    if no_cache {
                        command.push_str(" --no-cache");
                    }
                    command.push_str(" --bench");
                    let root = PathBuf::from(".");
                    let run = fatgate::report::run_line(&root, &command)?;
                    let cores = std::thread::available_parallelism().map(usize::from).unwrap_or(1);
                    let figures = fatgate::report::Throughput { usage, finished: &built.finished, models: &built.models, wall_seconds: built.wall_seconds, jobs, cores };
                    let path = root.join("build").join("reports").join("throughput.md");
                    fatgate::build::write(&path, &fatgate::report::throughput(&run, &figures)?)?;
                    println!("build: {} written", path.display());
                }
                Ok(())
            })
        }
        Action::Models => fatgate::build::models(&PathBuf::from(".")),
        Action::Fits { jobs: requested, no_cache } => fatgate::build::fits_and_ladder(&PathBuf::from("."), jobs(requested), !no_cache).map(|devices| {
            for fit in &devices.fits {
                println!(
                    "fits: {} to {}: dvt {:.1} mV, mu {:.4} after {} iterations; one-parameter dvt {:.1} mV",
                    fit.pair.reference,
                    fit.pair.target,
                    fit.proof.dvt * 1e3,
                    fit.proof.mu,
                    fit.iterations,
                    fit.study * 1e3
                );
            }
            for rung in devices.ladder.rungs.iter().filter(|rung| !rung.flavour.is_foundry()) {
                println!(
                    "ladder: {} {} on {}: dvt {:.1} mV, abs(Vth) {:.2} mV against a target of {:.2} mV",
                    rung.flavour.name(),
                    rung.channel.name(),
                    rung.device,
                    rung.dvt * 1e3,
                    rung.reached_v * 1e3,
                    rung.target_v * 1e3
                );
            }
            println!("fits: build/models/fatgate_devices.spice, build/fits.csv and build/ladder.csv written");
        }),
        Action::Netlists { sample } => fatgate::build::write_netlists(&PathBuf::from("."), &sample).map(|written| {
            println!("netlists: {written} variant netlists written to build/netlists");
        }),
        Action::Verify { what } => fatgate::verify::run(&PathBuf::from("."), &what),
        Action::Exclude { sample, from } => corners(&sample).and_then(|corners| {
            let names: Vec<&str> = corners.iter().map(String::as_str).collect();
            let rows = fatgate::exclude::apply(&PathBuf::from("."), &from, &names)?;
            println!("exclude: {} cells left out after signoff's arcs check", rows.len());
            for row in rows {
                println!("left out: {} {}", row.key, row.reason);
            }
            Ok(())
        }),
        Action::Pending { sample } => corners(&sample).and_then(|corners| {
            let names: Vec<&str> = corners.iter().map(String::as_str).collect();
            fatgate::pending::check(&PathBuf::from("."), &names)
        }),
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
