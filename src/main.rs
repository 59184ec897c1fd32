use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::builder::PossibleValuesParser;
use clap::{Parser, Subcommand};

#[derive(Parser)]
#[command(name = "fatgate", version, about = "threshold-flavour and gate-length-bias characteriser for sky130")]
struct Arguments {
    #[command(subcommand)]
    command: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Fit the flavours and write the device file, netlists and Liberty of a sample
    Build {
        /// The cells and corners to build: ci is every catalogued cell at tt_svt_b00 and tt_hsvt_b10
        #[arg(long, default_value = "ci", value_parser = SAMPLES)]
        sample: String,
        /// Worker processes, each running one ngspice simulation at a time [default: the cores the machine reports]
        #[arg(long, value_name = "N", value_parser = count)]
        jobs: Option<usize>,
        /// Run every simulation afresh, neither reading nor writing build/cache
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
        /// Worker processes, each running one ngspice simulation at a time [default: the cores the machine reports]
        #[arg(long, value_name = "N", value_parser = count)]
        jobs: Option<usize>,
        /// Run every simulation afresh, neither reading nor writing build/cache
        #[arg(long)]
        no_cache: bool,
    },
    /// Sweep the kit's devices into Id tables with their Ion, Ioff, Vth and model bins under build/devices
    Devices {
        /// The widths to sweep: ci is W = 1 um, full adds the cell widths of the 1.8 V n-channel devices
        #[arg(long, default_value = "ci", value_parser = DEVICE_SAMPLES)]
        sample: String,
        /// Worker processes, each running one ngspice simulation at a time [default: the cores the machine reports]
        #[arg(long, value_name = "N", value_parser = count)]
        jobs: Option<usize>,
        /// Run every simulation afresh, neither reading nor writing build/cache
        #[arg(long)]
        no_cache: bool,
    },
    /// Time the full device sweep afresh and write build/reports/device_throughput.md
    Bench {
        /// The part of the flow to time
        #[arg(value_parser = ["devices"])]
        what: String,
        /// Worker processes, each running one ngspice simulation at a time [default: the cores the machine reports]
        #[arg(long, value_name = "N", value_parser = count)]
        jobs: Option<usize>,
    },
    /// Write the variant netlists of every corner from the ladder that build wrote
    Netlists {
        /// The cells whose netlists are written: ci is every catalogued cell
        #[arg(long, default_value = "ci", value_parser = SAMPLES)]
        sample: String,
    },
    /// Run the project's own checks on what build wrote: fits, ladder, devices, liberty, bias, capacitance, mapping, leakage, power, or all
    Verify {
        /// The check to run
        #[arg(default_value = "all", value_parser = checks())]
        what: String,
        /// Narrow bias, leakage or power to this catalogued cell, given once for each cell [default: every cell]
        #[arg(long = "cell", value_name = "CELL")]
        cells: Vec<String>,
        /// Narrow bias, leakage or power to this corner, given once for each corner [default: every corner of the check]
        #[arg(long = "corner", value_name = "CORNER")]
        corners: Vec<String>,
    },
    /// Leave out of the written libraries each cell that signoff's arcs check failed on the candidate library
    Exclude {
        /// The sample whose corners' libraries are read: ci is tt_svt_b00 and tt_hsvt_b10
        #[arg(long, default_value = "ci", value_parser = SAMPLES)]
        sample: String,
        /// signoff's verbose output of the arcs check on the candidate library (build/candidate.txt in .ci/run)
        #[arg(long, value_name = "FILE")]
        from: PathBuf,
    },
    /// Compare signoff/pending with what the build left out
    Pending {
        /// The sample whose corners are compared: ci is tt_svt_b00 and tt_hsvt_b10
        #[arg(long, default_value = "ci", value_parser = SAMPLES)]
        sample: String,
    },
    /// Draw the errors of every cell and corner against the kit and against signoff's direct runs, from build/signoff/fatgate
    Histograms,
    /// One libngspice server, started by the build's worker pool and fed over a pipe
    #[command(hide = true)]
    Worker {
        /// The worker's run folder, where ngspice runs and its log is written
        #[arg(long, value_name = "DIR")]
        folder: PathBuf,
    },
}

const SAMPLES: [&str; 1] = ["ci"];
const DEVICE_SAMPLES: [&str; 2] = fatgate::device::sweep::SAMPLES;

fn checks() -> PossibleValuesParser {
    PossibleValuesParser::new(fatgate::verify::CHECKS.into_iter().chain(["all"]))
}

fn count(text: &str) -> Result<usize, String> {
    match text.parse::<usize>() {
        Ok(value) if value >= 1 => Ok(value),
        _ => Err(format!("{text} is not a count of at least 1")),
    }
}

fn jobs(requested: Option<usize>) -> usize {
    requested.unwrap_or_else(|| std::thread::available_parallelism().map(usize::from).unwrap_or(1))
}

fn corners(sample: &str) -> fatgate::Result<Vec<String>> {
    Ok(fatgate::build::sample(sample)?.corners.iter().map(|corner| corner.name()).collect())
}

const ROOT_FILES: [&str; 2] = [fatgate::build::CONFIG, "Cargo.toml"];

// every path the commands read and write is relative to the project's root
fn check_root(folder: &Path) -> fatgate::Result<()> {
    let missing: Vec<&str> = ROOT_FILES.iter().copied().filter(|file| !folder.join(file).is_file()).collect();
    if missing.is_empty() {
        return Ok(());
    }
    Err(fatgate::Error(format!(
        "{} is not the project's root: it holds no {}; run fatgate from the folder of a fatgate clone",
        folder.display(),
        missing.join(" and no ")
    )))
}

fn written(sample_name: &str, bench: bool) -> fatgate::Result<String> {
    let sample = fatgate::build::sample(sample_name)?;
    let mut files: Vec<String> = ["fits.csv", "ladder.csv", "bench.csv", "bench/sky130_fd_sc_hd__inv_4.spice", "models/fatgate_devices.spice"]
        .iter()
        .map(|file| format!("build/{file}"))
        .collect();
    files.push(format!("{} netlists under build/netlists/", sample.cells.len() * fatgate::flavour::ladder::matrix().len()));
    files.extend(sample.corners.iter().map(|corner| format!("build/lib/{}.lib", corner.name())));
    files.push("build/devices/figures.csv".to_string());
    files.push("build/devices/bins.csv".to_string());
    files.push(format!("{} tables under build/devices/", fatgate::device::sweep::table_count(sample_name)?));
    files.push("build/excluded.txt".to_string());
    let mut reports = vec!["fits", "ladder", "bias", "devices", "leakage"];
    if bench {
        reports.push("throughput");
    }
    files.extend(reports.iter().map(|report| format!("build/reports/{report}.md")));
    Ok(format!("build: wrote {}", files.join(", ")))
}

fn main() -> ExitCode {
    let arguments = Arguments::parse();
    let outcome = start(&arguments.command).and_then(|()| act(arguments.command));
    match outcome {
        Ok(()) => ExitCode::SUCCESS,
        Err(cause) => {
            eprintln!("fatgate: {cause}");
            ExitCode::FAILURE
        }
    }
}

// both checks come before anything is written
fn start(command: &Action) -> fatgate::Result<()> {
    if matches!(command, Action::Worker { .. }) {
        return Ok(());
    }
    let folder = std::env::current_dir().map_err(|cause| fatgate::Error(format!("cannot read the current folder: {cause}")))?;
    check_root(&folder)?;
    if matches!(command, Action::Build { .. } | Action::Fits { .. } | Action::Devices { .. } | Action::Bench { .. }) {
        fatgate::spice::ffi::configured_library()?;
    }
    Ok(())
}

fn act(command: Action) -> fatgate::Result<()> {
    match command {
        Action::Build { sample, jobs: requested, no_cache, bench } => {
            let jobs = jobs(requested);
            fatgate::build::build(&PathBuf::from("."), &sample, jobs, !no_cache).and_then(|built| {
                for row in &built.excluded {
                    println!("left out: {row}");
                }
                for model in &built.models {
                    println!(
                        "build: {} at {}: {} table transients in {:.1} s of worker time, {:.2} s each, steps {} ps, loads to {:.1} fF set by {}",
                        model.cell.name,
                        model.corner,
                        model.transients,
                        model.table_seconds,
                        model.table_seconds / model.transients.max(1) as f64,
                        model.groups.iter().map(|group| format!("{:.2}", group.step * 1e12)).collect::<Vec<_>>().join(", "),
                        model.limit.load * 1e15,
                        model.limited_by
                    );
                }
                println!(
                    "build: {} device tables, {} of them in another bin than their drawn length, every bin read back",
                    built.tables.len(),
                    built.tables.iter().filter(|row| row.crossing()).count()
                );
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
                }
                println!("{}", written(&sample, bench)?);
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
        Action::Devices { sample, jobs: requested, no_cache } => {
            let jobs = jobs(requested);
            let mut command = format!("fatgate devices --sample {sample} --jobs {jobs}");
            if no_cache {
                command.push_str(" --no-cache");
            }
            fatgate::build::devices_alone(&PathBuf::from("."), &sample, jobs, !no_cache, &command).map(|run| {
                let points: usize = run.swept.iter().map(|row| row.table.points * row.table.points).sum();
                let crossings = run.swept.iter().filter(|row| row.crossing()).count();
                println!(
                    "devices: {} tables of {points} points in {:.0} s on {jobs} workers, {crossings} bin crossings, every bin read back",
                    run.swept.len(),
                    run.wall_seconds
                );
                println!("devices: wrote build/devices/figures.csv, build/devices/bins.csv, {} tables under build/devices/ and build/reports/devices.md", run.swept.len());
            })
        }
        Action::Bench { what, jobs: requested } => {
            let jobs = jobs(requested);
            let command = format!("fatgate bench {what} --jobs {jobs}");
            let root = PathBuf::from(".");
            fatgate::build::devices_alone(&root, "full", jobs, false, &command).and_then(|run| {
                let cores = std::thread::available_parallelism().map(usize::from).unwrap_or(1);
                let bench = fatgate::report::devices::Bench { swept: &run.swept, usage: &run.usage, wall_seconds: run.wall_seconds, jobs, cores };
                let text = fatgate::report::devices::throughput(&fatgate::report::run_line(&root, &command)?, &bench)?;
                fatgate::build::write(&root.join("build").join("reports").join("device_throughput.md"), &text)?;
                for line in text.lines().filter(|line| line.starts_with("| ") && !line.starts_with("| figure")) {
                    let cells: Vec<&str> = line.trim_matches('|').split('|').map(str::trim).collect();
                    println!("bench devices: {}: {}", cells[0], cells[1]);
                }
                println!("bench devices: wrote build/reports/device_throughput.md");
                Ok(())
            })
        }
        Action::Netlists { sample } => fatgate::build::write_netlists(&PathBuf::from("."), &sample).map(|written| {
            println!("netlists: {written} variant netlists written to build/netlists");
        }),
        Action::Verify { what, cells, corners } => {
            fatgate::verify::Scope::new(cells, corners).and_then(|scope| fatgate::verify::run(&PathBuf::from("."), &what, &scope))
        }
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
        Action::Histograms => fatgate::report::histograms::run(&PathBuf::from(".")),
        Action::Worker { folder } => fatgate::spice::worker::serve(&folder),
    }
}

#[cfg(test)]
mod tests {
    use clap::CommandFactory;

    use super::*;

    #[test]
    fn every_option_has_help() {
        let command = Arguments::command();
        command.clone().debug_assert();
        let mut options = 0;
        for subcommand in command.get_subcommands() {
            for argument in subcommand.get_arguments() {
                options += 1;
                let help = argument.get_help().map(|help| help.to_string()).unwrap_or_default();
                assert!(!help.trim().is_empty(), "{} {} has no help", subcommand.get_name(), argument.get_id());
            }
        }
        assert_eq!(options, 19);
    }

    #[test]
    fn every_listed_sample_builds() {
        for sample in SAMPLES {
            assert!(fatgate::build::sample(sample).is_ok(), "{sample}");
        }
        assert!(fatgate::build::sample("all").is_err());
    }

    #[test]
    fn counts() {
        assert_eq!(count("1"), Ok(1));
        assert_eq!(count("12"), Ok(12));
        assert!(count("0").is_err());
        assert!(count("-1").is_err());
        assert!(count("four").is_err());
        assert!(count("").is_err());
    }

    fn folder(name: &str, files: &[&str]) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("fatgate-main-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        for file in files {
            let path = folder.join(file);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(path, "").unwrap();
        }
        std::fs::create_dir_all(&folder).unwrap();
        folder
    }

    #[test]
    fn root_holds_both_files() {
        let both = folder("both", &["signoff/fatgate.toml", "Cargo.toml"]);
        assert!(check_root(&both).is_ok());

        let manifest = folder("manifest", &["Cargo.toml"]);
        let cause = check_root(&manifest).unwrap_err();
        assert_eq!(
            cause.0,
            format!("{} is not the project's root: it holds no signoff/fatgate.toml; run fatgate from the folder of a fatgate clone", manifest.display())
        );

        let config = folder("config", &["signoff/fatgate.toml"]);
        assert!(check_root(&config).unwrap_err().0.contains(": it holds no Cargo.toml;"));

        let empty = folder("empty", &[]);
        assert!(check_root(&empty).unwrap_err().0.contains(": it holds no signoff/fatgate.toml and no Cargo.toml;"));

        let folder_named = folder("folder", &["Cargo.toml", "signoff/fatgate.toml/x"]);
        assert!(check_root(&folder_named).unwrap_err().0.contains(": it holds no signoff/fatgate.toml;"));

        for made in [both, manifest, config, empty, folder_named] {
            std::fs::remove_dir_all(made).unwrap();
        }
    }

    #[test]
    fn written_names_every_file() {
        let line = written("ci", false).unwrap();
        assert!(line.starts_with("build: wrote build/fits.csv, build/ladder.csv, build/bench.csv,"), "{line}");
        for part in ["build/models/fatgate_devices.spice", "build/lib/tt_svt_b00.lib", "build/lib/tt_hsvt_b10.lib", "build/excluded.txt", "build/reports/bias.md"] {
            assert!(line.contains(part), "{part}: {line}");
        }
        let netlists = fatgate::build::sample("ci").unwrap().cells.len() * 35;
        assert!(line.contains(&format!(" {netlists} netlists under build/netlists/")), "{line}");
        assert!(!line.contains("throughput"));
        assert!(written("ci", true).unwrap().ends_with(", build/reports/throughput.md"));
        assert!(written("all", false).is_err());
    }
}
