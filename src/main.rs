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
        /// The cells and corners to build: ci is every catalogued cell at tt_svt_b00 and tt_hsvt_b10, full is every catalogued cell at the 35 corners of the matrix with the full device sweep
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
        /// The cells whose netlists are written: ci and full are both every catalogued cell
        #[arg(long, default_value = "ci", value_parser = SAMPLES)]
        sample: String,
    },
    /// Run every ring of a sample at transistor level and time its chain in OpenSTA, from the libraries that build wrote
    Rings {
        /// The rings and corners to run: ci is inv_4 and mux2i_1 at tt_svt_b00 and tt_hsvt_b10, full is every cell with a ring at the 35 corners of the matrix
        #[arg(long, default_value = "ci", value_parser = SAMPLES)]
        sample: String,
        /// Stages of each ring, an odd count of at least 3
        #[arg(long, value_name = "N", default_value_t = fatgate::osc::ring::STAGES, value_parser = count)]
        stages: usize,
        /// Worker processes, each running one ngspice simulation at a time [default: the cores the machine reports]
        #[arg(long, value_name = "N", value_parser = count)]
        jobs: Option<usize>,
        /// Run every simulation afresh, neither reading nor writing build/cache
        #[arg(long)]
        no_cache: bool,
    },
    /// Write rings at known threshold shifts as a measurement CSV, or fit the threshold shift of each flavour to such a CSV
    Osc {
        #[command(subcommand)]
        what: OscAction,
    },
    /// Run the project's own checks on what build wrote: fits, ladder, devices, liberty, bias, capacitance, mapping, leakage, rings, power, or all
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
        /// The sample whose corners' libraries are read: ci is tt_svt_b00 and tt_hsvt_b10, full is the 35 corners of the matrix, whose rows are matrix:liberty:CELL/CORNER/present
        #[arg(long, default_value = "ci", value_parser = SAMPLES)]
        sample: String,
        /// signoff's verbose output of the arcs check on the candidate library (build/candidate.txt in .ci/run)
        #[arg(long, value_name = "FILE")]
        from: PathBuf,
    },
    /// Compare signoff/pending with what the build left out
    Pending {
        /// The sample whose corners are compared: ci is tt_svt_b00 and tt_hsvt_b10 with the rows fatgate:liberty:CELL/CORNER/present, full is the 35 corners of the matrix with the rows matrix:liberty:CELL/CORNER/present
        #[arg(long, default_value = "ci", value_parser = SAMPLES)]
        sample: String,
    },
    /// Draw the errors of every cell and corner against the kit and against signoff's direct runs, from build/signoff/fatgate
    Histograms,
    /// Write the signoff configuration or the report of the 35-corner matrix
    Matrix {
        #[command(subcommand)]
        what: MatrixAction,
    },
    /// One libngspice server, started by the build's worker pool and fed over a pipe
    #[command(hide = true)]
    Worker {
        /// The worker's run folder, where ngspice runs and its log is written
        #[arg(long, value_name = "DIR")]
        folder: PathBuf,
    },
}

#[derive(Subcommand)]
enum OscAction {
    /// Run rings at known shifts off the model grid and write them to build/osc/synth.csv, with the shifts in build/osc/synth_shifts.csv
    Synth {
        /// The rings to write: ci is inv_4 at tt_svt_b00 shifted by +17 mV at 25 C, full is inv_4 at every flavour and more at several biases, supplies and temperatures
        #[arg(long, default_value = "ci", value_parser = fatgate::osc::shift::SAMPLES)]
        sample: String,
        /// Worker processes, each running one ngspice simulation at a time [default: the cores the machine reports]
        #[arg(long, value_name = "N", value_parser = count)]
        jobs: Option<usize>,
        /// Run every simulation afresh, neither reading nor writing build/cache
        #[arg(long)]
        no_cache: bool,
    },
    /// Fit one threshold shift a flavour to the frequency and current of measured rings
    Fit {
        /// The measurement CSV, with the columns oscillator, cell, flavour, bias_pct, stages, vdd_v, temp_c, freq_hz and idd_a
        file: PathBuf,
        /// The shifts of the model's rings: ci is -40 to +40 mV in steps of 20, full is -60 to +60 mV in steps of 10
        #[arg(long, default_value = "full", value_parser = fatgate::osc::fit::GRIDS)]
        grid: String,
        /// The shifts that synth applied (build/osc/synth_shifts.csv); each fitted shift must then lie within 1 mV of its flavour's
        #[arg(long, value_name = "FILE")]
        known: Option<PathBuf>,
        /// Worker processes, each running one ngspice simulation at a time [default: the cores the machine reports]
        #[arg(long, value_name = "N", value_parser = count)]
        jobs: Option<usize>,
        /// Run every simulation afresh, neither reading nor writing build/cache
        #[arg(long)]
        no_cache: bool,
    },
}

#[derive(Subcommand)]
enum MatrixAction {
    /// Write signoff/matrix.toml from build/ladder.csv and the [library] and [spice] tables of signoff/fatgate.toml
    Config,
    /// Write build/reports/matrix.md and one picture a cell under build/reports/matrix/ from the libraries of all 35 corners under build/lib
    Report,
}

const SAMPLES: [&str; 2] = fatgate::build::SAMPLES;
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

fn corners(sample: &str) -> fatgate::Result<(&'static str, Vec<String>)> {
    let sample = fatgate::build::sample(sample)?;
    Ok((sample.project, sample.corners.iter().map(|corner| corner.name()).collect()))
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

// the release build's figures stand beside those of the CI sample
fn throughput_report(sample_name: &str) -> &'static str {
    if sample_name == "full" { "throughput_full" } else { "throughput" }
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
        reports.push(throughput_report(sample_name));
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
    if matches!(command, Action::Build { .. } | Action::Fits { .. } | Action::Devices { .. } | Action::Bench { .. } | Action::Rings { .. } | Action::Osc { what: OscAction::Synth { .. } }) {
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
                    let path = root.join("build").join("reports").join(format!("{}.md", throughput_report(&sample)));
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
        Action::Rings { sample, stages, jobs: requested, no_cache } => {
            let jobs = jobs(requested);
            let mut command = format!("fatgate rings --sample {sample} --stages {stages} --jobs {jobs}");
            if no_cache {
                command.push_str(" --no-cache");
            }
            let outcome = fatgate::osc::rings(&PathBuf::from("."), &sample, stages, jobs, !no_cache, &command)?;
            for row in &outcome.rows {
                println!(
                    "rings: {} at {}: {:.4} GHz, {:.2} uA, ring period {:.4} ns, STA period {:.4} ns ({:+.2}%), {}",
                    row.cell(),
                    row.corner,
                    row.figures.frequency * 1e-9,
                    row.figures.current * 1e6,
                    row.figures.period() * 1e9,
                    row.timed.period() * 1e9,
                    row.error() * 100.0,
                    fatgate::osc::report::arc_text(row)
                );
            }
            let usage = &outcome.usage;
            println!(
                "rings: {} rings, {} left out with their cell, {} simulations run and {} from the cache, {:.0} s of worker time in {:.0} s on {jobs} workers",
                outcome.rows.len() + outcome.missed.iter().filter(|missed| !outcome.rows.iter().any(|row| row.cell() == missed.cell && row.corner == missed.corner)).count(),
                outcome.left_out.len(),
                usage.simulations,
                usage.cached,
                usage.session_time.as_secs_f64(),
                outcome.wall_seconds
            );
            for left in &outcome.left_out {
                println!("rings: not run: {} at {}: {}", left.cell, left.corner, left.reason);
            }
            let pictures = if sample == "ci" { "" } else { " a picture a cell under build/reports/rings/," };
            println!("rings: wrote build/rings.csv, build/rings_missed.txt, build/reports/rings.md,{pictures} and the chains and OpenSTA logs under build/rings/");
            let failures = outcome.failures();
            if failures.is_empty() {
                println!("rings: PASS");
                Ok(())
            } else {
                for failure in &failures {
                    println!("missed: {failure}");
                }
                println!("rings: FAIL");
                Err(fatgate::Error(format!("rings failed: {}", failures.join("; "))))
            }
        }
        Action::Osc { what: OscAction::Synth { sample, jobs: requested, no_cache } } => {
            let jobs = jobs(requested);
            let made = fatgate::osc::shift::synth(&PathBuf::from("."), &sample, jobs, !no_cache)?;
            for row in &made.rows {
                let shift = fatgate::osc::shift::known_shift(&made.plan.shifts, row.flavour)?;
                println!(
                    "osc synth: {}: {} at {} shifted by {}, {} stages, {} V, {} C: {:.5} GHz, {:.3} uA",
                    row.oscillator,
                    row.cell,
                    row.corner().name(),
                    fatgate::osc::shift::shift_text(shift),
                    row.stages,
                    row.vdd,
                    row.temp,
                    row.frequency * 1e-9,
                    row.current * 1e6
                );
            }
            let mut temperatures: Vec<f64> = Vec::new();
            for row in &made.rows {
                if !temperatures.contains(&row.temp) {
                    temperatures.push(row.temp);
                }
            }
            println!("osc synth: temperatures {}", temperatures.iter().map(|temp| format!("{temp} C")).collect::<Vec<_>>().join(", "));
            println!(
                "osc synth: {} rings, {} simulations run and {} from the cache, {:.0} s of worker time in {:.0} s on {jobs} workers",
                made.rows.len(),
                made.usage.simulations,
                made.usage.cached,
                made.usage.session_time.as_secs_f64(),
                made.wall_seconds
            );
            println!("osc synth: wrote build/osc/synth.csv and build/osc/synth_shifts.csv");
            Ok(())
        }
        Action::Osc { what: OscAction::Fit { file, grid, known, jobs: requested, no_cache } } => {
            let jobs = jobs(requested);
            let mut command = format!("fatgate osc fit {} --grid {grid}", file.display());
            if let Some(known) = &known {
                command.push_str(&format!(" --known {}", known.display()));
            }
            command.push_str(&format!(" --jobs {jobs}"));
            if no_cache {
                command.push_str(" --no-cache");
            }
            let run = fatgate::osc::shift::fit(&PathBuf::from("."), &file, &grid, known.as_deref(), jobs, !no_cache, &command)?;
            let fitted = &run.fitted;
            for flavour in &fitted.flavours {
                let names: Vec<&str> = flavour.rows.iter().map(|index| fitted.rows[*index].oscillator.as_str()).collect();
                let Ok(solution) = &flavour.solution else { continue };
                let mut line = format!("osc fit: {}: {}", flavour.flavour.name(), fatgate::osc::shift::shift_text(solution.shift));
                if let Some(error) = solution.standard_error {
                    line.push_str(&format!(" (standard error {error:.4} mV)"));
                }
                line.push_str(&format!(" from {}", names.join(", ")));
                if let Some(Ok(check)) = &flavour.check {
                    let (frequency, current) = check.errors();
                    line.push_str(&format!(
                        "; the direct run lies {:+.5}% in f and {:+.5}% in I from the model, against {:.3}% and {:.3}%",
                        frequency * 100.0,
                        current * 100.0,
                        check.bound.0 * 100.0,
                        check.bound.1 * 100.0
                    ));
                }
                if let Some(known) = flavour.known {
                    line.push_str(&format!("; known {}, known - fitted {:+.4} mV", fatgate::osc::shift::shift_text(known), known - solution.shift));
                }
                println!("{line}");
                for (index, (frequency, current)) in flavour.rows.iter().zip(&solution.residuals) {
                    println!("osc fit: {}: residual {:+.5}% in f and {:+.5}% in I", fitted.rows[*index].oscillator, frequency * 100.0, current * 100.0);
                }
            }
            let temperatures: Vec<String> =
                fitted.temperatures().into_iter().map(|temp| if fatgate::osc::measured::extrapolated(temp) { format!("{temp} C (extrapolated)") } else { format!("{temp} C") }).collect();
            println!("osc fit: temperatures {}", temperatures.join(", "));
            println!(
                "osc fit: {} rings on the grid and {} direct, {} simulations run and {} from the cache, {:.0} s of worker time in {:.0} s on {jobs} workers",
                fitted.models.len() * fitted.grid.len(),
                fitted.flavours.iter().filter(|flavour| flavour.check.is_some()).count(),
                run.usage.simulations,
                run.usage.cached,
                run.usage.session_time.as_secs_f64(),
                run.wall_seconds
            );
            println!("osc fit: wrote build/osc/curves.csv, build/osc/fit.csv and build/reports/oscfit.md");
            let failures = fitted.failures();
            if failures.is_empty() {
                println!("osc fit: PASS");
                Ok(())
            } else {
                for failure in &failures {
                    println!("failed: {failure}");
                }
                println!("osc fit: FAIL");
                Err(fatgate::Error(format!("osc fit failed: {}", failures.join("; "))))
            }
        }
        Action::Verify { what, cells, corners } => {
            fatgate::verify::Scope::new(cells, corners).and_then(|scope| fatgate::verify::run(&PathBuf::from("."), &what, &scope))
        }
        Action::Exclude { sample, from } => corners(&sample).and_then(|(project, corners)| {
            let names: Vec<&str> = corners.iter().map(String::as_str).collect();
            let rows = fatgate::exclude::apply(&PathBuf::from("."), &from, project, &names)?;
            println!("exclude: {} cells left out after signoff's arcs check", rows.len());
            for row in rows {
                println!("left out: {} {}", row.key, row.reason);
            }
            Ok(())
        }),
        Action::Pending { sample } => corners(&sample).and_then(|(project, corners)| {
            let names: Vec<&str> = corners.iter().map(String::as_str).collect();
            fatgate::pending::check(&PathBuf::from("."), project, &names)
        }),
        Action::Histograms => fatgate::report::histograms::run(&PathBuf::from(".")),
        Action::Matrix { what: MatrixAction::Config } => fatgate::matrix::write_config(&PathBuf::from(".")).map(|text| {
            println!(
                "matrix config: wrote {} with {} corners, {} of them unlike the kit",
                fatgate::matrix::CONFIG,
                text.matches("[[corner]]").count(),
                text.matches("\nunlike_kit = ").count()
            );
        }),
        Action::Matrix { what: MatrixAction::Report } => fatgate::build::sample("full").and_then(|sample| {
            let cells: Vec<&str> = sample.cells.iter().map(|cell| cell.name).collect();
            fatgate::report::matrix::run(&PathBuf::from("."), &cells)
        }),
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
        let nested = command.get_subcommands().flat_map(|subcommand| std::iter::once(subcommand).chain(subcommand.get_subcommands()));
        for subcommand in nested {
            for argument in subcommand.get_arguments() {
                options += 1;
                let help = argument.get_help().map(|help| help.to_string()).unwrap_or_default();
                assert!(!help.trim().is_empty(), "{} {} has no help", subcommand.get_name(), argument.get_id());
            }
        }
        assert_eq!(options, 31);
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
        assert!(written("full", true).unwrap().ends_with(", build/reports/throughput_full.md"));
        assert!(written("all", false).is_err());
    }
}
