use std::io::Write;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::{Arc, Mutex};

use fatgate::spice::pool::{Pool, Progress, Session};

const ROOT_FILES: [&str; 2] = ["signoff/fatgate.toml", "Cargo.toml"];

fn folder(name: &str, files: &[(&str, &str)]) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("fatgate-cli-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    for (file, text) in files {
        let path = folder.join(file);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, text).unwrap();
    }
    folder
}

fn root(name: &str) -> PathBuf {
    folder(name, &ROOT_FILES.map(|file| (file, "")))
}

// the kit is hidden, so that a check that let a command through would stop at once
fn fatgate(folder: &Path, arguments: &[&str]) -> Command {
    let mut command = Command::new(env!("CARGO_BIN_EXE_fatgate"));
    command.current_dir(folder).args(arguments).env_remove("PDK_ROOT").env_remove("FATGATE_NGSPICE");
    command
}

fn texts(output: &Output) -> (String, String) {
    (String::from_utf8_lossy(&output.stdout).into_owned(), String::from_utf8_lossy(&output.stderr).into_owned())
}

fn entries(folder: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(folder).unwrap().map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

const COMMANDS: [&[&str]; 13] = [
    &["build"],
    &["models"],
    &["fits"],
    &["netlists"],
    &["rings"],
    &["verify"],
    &["exclude", "--from", "candidate.txt"],
    &["pending"],
    &["histograms"],
    &["matrix", "config"],
    &["matrix", "report"],
    &["osc", "synth"],
    &["osc", "fit", "measured.csv"],
];

#[test]
fn every_command_outside_the_root_stops_before_writing() {
    let outside = folder("outside", &[]);
    for arguments in COMMANDS {
        let output = fatgate(&outside, arguments).output().unwrap();
        let (stdout, stderr) = texts(&output);
        assert!(!output.status.success(), "{arguments:?}");
        assert_eq!(
            stderr,
            format!(
                "fatgate: {} is not the project's root: it holds no signoff/fatgate.toml and no Cargo.toml; run fatgate from the folder of a fatgate clone\n",
                outside.display()
            ),
            "{arguments:?}"
        );
        assert_eq!(stdout, "", "{arguments:?}");
        assert!(entries(&outside).is_empty(), "{arguments:?} wrote {:?}", entries(&outside));
    }
    std::fs::remove_dir_all(outside).unwrap();
}

#[test]
fn a_run_from_the_source_folder_writes_no_build_folder() {
    let source = Path::new(env!("CARGO_MANIFEST_DIR")).join("src");
    let before = entries(&source);
    let output = fatgate(&source, &["models"]).output().unwrap();
    let (_, stderr) = texts(&output);
    assert!(!output.status.success());
    assert!(stderr.starts_with(&format!("fatgate: {} is not the project's root: it holds no signoff/fatgate.toml and no Cargo.toml;", source.display())), "{stderr}");
    assert_eq!(entries(&source), before);
}

#[test]
fn a_root_needs_both_files() {
    for (present, missing) in [(ROOT_FILES[0], ROOT_FILES[1]), (ROOT_FILES[1], ROOT_FILES[0])] {
        let half = folder("half", &[(present, "")]);
        let output = fatgate(&half, &["models"]).output().unwrap();
        let (_, stderr) = texts(&output);
        assert!(!output.status.success());
        assert!(stderr.contains(&format!("is not the project's root: it holds no {missing}; run fatgate from")), "{stderr}");
        assert_eq!(entries(&half).len(), 1, "{:?}", entries(&half));
        std::fs::remove_dir_all(half).unwrap();
    }

    // past the root check, models stops at the hidden kit
    let whole = root("whole");
    let output = fatgate(&whole, &["models"]).output().unwrap();
    let (_, stderr) = texts(&output);
    assert!(!output.status.success());
    assert_eq!(stderr, "fatgate: PDK_ROOT is not set, so kit sky130A cannot be found\n");
    std::fs::remove_dir_all(whole).unwrap();
}

// the parity check stops a ring that would latch before any worker starts
#[test]
fn rings_refuse_an_even_count_and_a_missing_library_before_running() {
    let project = root("rings-parity");
    let kit = std::env::var("PDK_ROOT").unwrap();
    let output = fatgate(&project, &["rings", "--stages", "10", "--jobs", "1"]).env("PDK_ROOT", &kit).output().unwrap();
    let (stdout, stderr) = texts(&output);
    assert!(!output.status.success());
    assert_eq!(stderr, format!("fatgate: {}: no library; run fatgate build --sample ci first\n", project.canonicalize().unwrap().join("build/lib/tt_svt_b00.lib").display()));
    assert_eq!(stdout, "");

    for corner in ["tt_svt_b00", "tt_hsvt_b10"] {
        let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty").join(format!("{corner}.lib"));
        std::fs::create_dir_all(project.join("build/lib")).unwrap();
        std::fs::copy(sample, project.join("build/lib").join(format!("{corner}.lib"))).unwrap();
    }
    let output = fatgate(&project, &["rings", "--stages", "10", "--jobs", "1"]).env("PDK_ROOT", &kit).output().unwrap();
    let (_, stderr) = texts(&output);
    assert!(!output.status.success());
    assert_eq!(stderr, "fatgate: sky130_fd_sc_hd__inv_4: a ring of 10 inverting stages would latch; the stage count must be odd\n");
    assert_eq!(entries(&project.join("build")), ["lib"]);
    std::fs::remove_dir_all(project).unwrap();
}

#[test]
fn an_empty_library_variable_fails_before_writing() {
    let project = root("empty-variable");
    for command in ["build", "fits", "rings"] {
        let output = fatgate(&project, &[command, "--jobs", "1"]).env("FATGATE_NGSPICE", "").output().unwrap();
        let (stdout, stderr) = texts(&output);
        assert!(!output.status.success(), "{command}");
        assert_eq!(stderr, "fatgate: FATGATE_NGSPICE is set but empty; unset it or name libngspice.so.0\n", "{command}");
        assert_eq!(stdout, "");
        assert_eq!(entries(&project), ["Cargo.toml", "signoff"], "{command}");
    }
    std::fs::remove_dir_all(project).unwrap();
}

#[test]
fn a_missing_library_path_fails_before_writing() {
    let project = root("missing-library");
    let missing = project.join("no-such-folder").join("libngspice.so.0");
    for command in ["build", "fits", "rings"] {
        let output = fatgate(&project, &[command]).env("FATGATE_NGSPICE", &missing).output().unwrap();
        let (_, stderr) = texts(&output);
        assert!(!output.status.success(), "{command}");
        assert_eq!(
            stderr,
            format!("fatgate: FATGATE_NGSPICE names {}, which does not exist; unset it or name libngspice.so.0\n", missing.display()),
            "{command}"
        );
        assert_eq!(entries(&project), ["Cargo.toml", "signoff"], "{command}");
    }
    std::fs::remove_dir_all(project).unwrap();
}

#[test]
fn version_prints_the_package_version() {
    let output = fatgate(&std::env::temp_dir(), &["--version"]).output().unwrap();
    assert!(output.status.success());
    assert_eq!(texts(&output).0, format!("fatgate {}\n", env!("CARGO_PKG_VERSION")));
}

fn help(command: &str) -> String {
    let output = fatgate(&std::env::temp_dir(), &[command, "--help"]).output().unwrap();
    assert!(output.status.success(), "{command}");
    texts(&output).0
}

// an option line is its flags, two spaces or more, then its help
fn option_lines(text: &str) -> Vec<(String, String)> {
    text.lines()
        .skip_while(|line| *line != "Options:")
        .skip(1)
        .take_while(|line| !line.is_empty())
        .map(|line| {
            let line = line.trim_start();
            let (flags, help) = line.split_once("  ").unwrap_or((line, ""));
            (flags.to_string(), help.trim().to_string())
        })
        .collect()
}

#[test]
fn help_has_a_line_for_every_option() {
    for (command, expected) in [
        ("build", vec!["--sample", "--jobs", "--no-cache", "--bench", "-h"]),
        ("models", vec!["-h"]),
        ("fits", vec!["--jobs", "--no-cache", "-h"]),
        ("netlists", vec!["--sample", "-h"]),
        ("rings", vec!["--sample", "--stages", "--jobs", "--no-cache", "-h"]),
        ("verify", vec!["--cell", "--corner", "-h"]),
        ("exclude", vec!["--sample", "--from", "-h"]),
        ("pending", vec!["--sample", "-h"]),
        ("histograms", vec!["-h"]),
        ("matrix", vec!["-h"]),
        ("worker", vec!["--folder", "-h"]),
    ] {
        let text = help(command);
        let lines = option_lines(&text);
        let flags: Vec<&str> = lines.iter().map(|(flags, _)| flags.split([' ', ',']).next().unwrap()).collect();
        assert_eq!(flags, expected, "{command}\n{text}");
        for (flags, help) in &lines {
            assert!(!help.is_empty(), "{command} {flags} has no help\n{text}");
        }
    }
}

#[test]
fn help_says_what_each_option_does() {
    let build = help("build");
    let line = |flag: &str| option_lines(&build).into_iter().find(|(flags, _)| flags.starts_with(flag)).map(|(_, help)| help).unwrap();
    assert!(line("--sample").ends_with("[default: ci] [possible values: ci, full]"), "{build}");
    assert!(line("--jobs").starts_with("Worker processes, each running one ngspice simulation at a time"), "{build}");
    assert!(line("--no-cache").starts_with("Run every simulation afresh"), "{build}");
    assert!(line("--bench").starts_with("Write build/reports/throughput.md"), "{build}");
    let exclude = help("exclude");
    assert!(exclude.contains("--from <FILE>      signoff's verbose output of the arcs check on the candidate library"), "{exclude}");
    assert!(help("verify").contains("[possible values: fits, ladder, devices, liberty, bias, capacitance, mapping, leakage, rings, power, all]"));
    for command in ["netlists", "rings", "exclude", "pending"] {
        assert!(help(command).contains("[default: ci] [possible values: ci, full]"), "{command}");
    }
}

#[test]
fn bad_arguments_fail_with_the_accepted_values() {
    let project = root("arguments");
    for (arguments, says) in [
        (&["build", "--sample", "all"][..], "invalid value 'all' for '--sample <SAMPLE>'\n  [possible values: ci, full]"),
        (&["pending", "--sample", "matrix"], "invalid value 'matrix' for '--sample <SAMPLE>'\n  [possible values: ci, full]"),
        (&["matrix"], "Usage: fatgate matrix <COMMAND>"),
        (&["build", "--jobs", "0"], "invalid value '0' for '--jobs <N>': 0 is not a count of at least 1"),
        (&["fits", "--jobs", "two"], "invalid value 'two' for '--jobs <N>': two is not a count of at least 1"),
        (&["verify", "everything"], "invalid value 'everything' for '[WHAT]'\n  [possible values: fits, ladder, devices, liberty, bias, capacitance, mapping, leakage, rings, power, all]"),
        (&["exclude"], "the following required arguments were not provided:\n  --from <FILE>"),
        (&["rings", "--stages", "0"], "invalid value '0' for '--stages <N>': 0 is not a count of at least 1"),
    ] {
        let output = fatgate(&project, arguments).output().unwrap();
        let (_, stderr) = texts(&output);
        assert_eq!(output.status.code(), Some(2), "{arguments:?}");
        assert!(stderr.contains(says), "{arguments:?}: {stderr}");
    }
    assert_eq!(entries(&project), ["Cargo.toml", "signoff"]);
    std::fs::remove_dir_all(project).unwrap();
}

#[test]
fn a_repeated_pending_row_fails_with_both_lines() {
    let project = folder(
        "pending",
        &[
            ("Cargo.toml", ""),
            ("signoff/fatgate.toml", ""),
            ("signoff/pending", "project:unbuilt:tables  not built yet\n# the sample only\nfatgate:budget:corner_time  over\nproject:unbuilt:tables  not built yet\n"),
            ("build/excluded.txt", ""),
        ],
    );
    let output = fatgate(&project, &["pending"]).output().unwrap();
    let (_, stderr) = texts(&output);
    assert!(!output.status.success());
    assert_eq!(stderr, "fatgate: ./signoff/pending:4: row project:unbuilt:tables repeats line 1\n");

    std::fs::write(project.join("signoff/pending"), "project:unbuilt:tables  not built yet\nfatgate:budget:corner_time  over\n").unwrap();
    let output = fatgate(&project, &["pending"]).output().unwrap();
    let (stdout, stderr) = texts(&output);
    assert!(output.status.success(), "{stderr}");
    assert_eq!(stdout, "pending: 2 rows, none names an accuracy gate; 0 left out, all listed\n");
    std::fs::remove_dir_all(project).unwrap();
}

fn git(folder: &Path, arguments: &[&str]) {
    let status = Command::new("git").current_dir(folder).args(["-c", "user.name=fatgate tests", "-c", "user.email=tests@fatgate.invalid"]).args(arguments).status().unwrap();
    assert!(status.success(), "git {arguments:?}");
}

fn copy_folder(from: &Path, to: &Path) {
    std::fs::create_dir_all(to).unwrap();
    for entry in std::fs::read_dir(from).unwrap() {
        let entry = entry.unwrap();
        if entry.file_type().unwrap().is_dir() {
            copy_folder(&entry.path(), &to.join(entry.file_name()));
        } else {
            std::fs::copy(entry.path(), to.join(entry.file_name())).unwrap();
        }
    }
}

#[test]
fn histograms_of_the_signoff_sample() {
    let project = root("histograms");
    let fixture = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/histograms");
    copy_folder(&fixture, &project.join("build/signoff/fatgate"));
    git(&project, &["init", "-q"]);
    git(&project, &["commit", "-q", "--allow-empty", "-m", "sample"]);

    let output = fatgate(&project, &["histograms"]).output().unwrap();
    let (stdout, stderr) = texts(&output);
    assert!(output.status.success(), "{stderr}");
    assert!(stdout.contains("histograms: sky130_fd_sc_hd__inv_4 at tt_svt_b00 against the kit: 28 entries, median "), "{stdout}");
    assert!(stdout.contains("histograms: tt_hsvt_b10 is not compared with the kit, since signoff leaves it out (unlike_kit)\n"), "{stdout}");
    assert!(stdout.lines().last().unwrap().starts_with("histograms: wrote build/reports/histograms.md and 6 pictures under build/reports/histograms/ in "), "{stdout}");
    assert_eq!(entries(&project.join("build/reports/histograms")).len(), 6);
    let report = std::fs::read_to_string(project.join("build/reports/histograms.md")).unwrap();
    assert!(report.starts_with("# Error histograms\n\nMade by `fatgate histograms` at commit "), "{report}");
    std::fs::remove_dir_all(project).unwrap();
}

#[test]
fn histograms_without_signoff_output_fail_before_writing() {
    let project = root("histograms-missing");
    let output = fatgate(&project, &["histograms"]).output().unwrap();
    let (stdout, stderr) = texts(&output);
    assert!(!output.status.success());
    assert!(stderr.starts_with("fatgate: ./build/signoff/fatgate/report.json: cannot read: "), "{stderr}");
    assert_eq!(stdout, "");
    assert_eq!(entries(&project), ["Cargo.toml", "signoff"]);
    std::fs::remove_dir_all(project).unwrap();
}

#[derive(Clone, Default)]
struct Shared(Arc<Mutex<Vec<u8>>>);

impl Write for Shared {
    fn write(&mut self, bytes: &[u8]) -> std::io::Result<usize> {
        self.0.lock().unwrap().extend_from_slice(bytes);
        Ok(bytes.len())
    }

    fn flush(&mut self) -> std::io::Result<()> {
        Ok(())
    }
}

impl Shared {
    fn text(&self) -> String {
        String::from_utf8(self.0.lock().unwrap().clone()).unwrap()
    }
}

fn pool(build: &Path, sink: &Shared, terminal: bool) -> Pool {
    Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), build, 2, false).unwrap().with_progress(Progress::writer(Box::new(sink.clone()), terminal))
}

fn tasks(count: usize) -> Vec<(String, impl FnOnce(&mut Session) -> fatgate::Result<usize> + Send)> {
    (0..count).map(|index| (format!("task {index}"), move |_: &mut Session| Ok(index))).collect()
}

#[test]
fn a_pool_run_gives_plain_lines_every_25_jobs() {
    let build = folder("progress-plain", &[]);
    let sink = Shared::default();
    let pool = pool(&build, &sink, false);
    let results: Vec<usize> = pool.run(tasks(60)).into_iter().map(Result::unwrap).collect();
    assert_eq!(results, (0..60).collect::<Vec<_>>());
    assert_eq!(sink.text(), "jobs: 25 of 60\njobs: 50 of 60\n");
    pool.note("inv/tt_svt_b00: 3 simulations");
    drop(pool);
    assert_eq!(sink.text(), "jobs: 25 of 60\njobs: 50 of 60\ninv/tt_svt_b00: 3 simulations\njobs: 60 of 60\n");

    let short = Shared::default();
    drop(self::pool(&build, &short, false).run(tasks(24)));
    assert_eq!(short.text(), "jobs: 24 of 24\n");
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn concurrent_pool_runs_share_one_count() {
    let build = folder("progress-shared", &[]);
    let sink = Shared::default();
    let pool = pool(&build, &sink, false);
    std::thread::scope(|scope| {
        let first = scope.spawn(|| pool.run(tasks(40)));
        let second = scope.spawn(|| pool.run(tasks(35)));
        assert!(first.join().unwrap().into_iter().all(|result| result.is_ok()));
        assert!(second.join().unwrap().into_iter().all(|result| result.is_ok()));
    });
    let tally = pool.tally();
    assert_eq!((tally.done, tally.queued), (75, 75));
    drop(pool);
    let text = sink.text();
    let lines: Vec<&str> = text.lines().collect();
    assert_eq!(lines.len(), 3, "{text}");
    for (line, done) in lines.iter().zip([25, 50, 75]) {
        assert!(line.starts_with(&format!("jobs: {done} of ")), "{text}");
    }
    assert_eq!(lines[2], "jobs: 75 of 75");
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn a_pool_on_a_terminal_rewrites_one_line() {
    let build = folder("progress-terminal", &[]);
    let sink = Shared::default();
    let pool = pool(&build, &sink, true);
    drop(pool.run(tasks(3)));
    assert_eq!(sink.text(), "\rjobs: 0 of 3\rjobs: 1 of 3\rjobs: 2 of 3\rjobs: 3 of 3\n");
    drop(pool);
    assert_eq!(sink.text().matches('\n').count(), 1);
    std::fs::remove_dir_all(build).unwrap();
}

// the committed file is build/osc/synth.csv as fatgate osc synth --sample ci --jobs 2 --no-cache wrote it at commit 513ddbd
fn measured() -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/osc/synth_ci.csv")).unwrap()
}

#[test]
fn osc_fit_refuses_a_garbled_file_by_its_line_before_anything_runs() {
    let good = measured();
    let header = good.lines().next().unwrap().to_string();
    let row = good.lines().nth(1).unwrap().to_string();
    let cases = [
        (header.replace(",idd_a", ""), "measured.csv:1: no column idd_a"),
        (format!("{header}\n{row}\n{}", row.replace(",svt,", ",xvt,").replace("25C_1.8V", "25C_1.8V_x")), "measured.csv:3: unknown flavour \"xvt\"; the flavours are llvt, lvt, slvt, svt, hsvt, hvt, hhvt"),
        (format!("{header}\n{row}\n{row}"), "measured.csv:3: oscillator inv_4_svt_b00_25C_1.8V is given again, after line 2"),
        (format!("{header}\n{}", row.replace(",25,", ",warm,")), "measured.csv:2: temp_c is \"warm\", not a finite number"),
        (String::new(), "measured.csv:1: the file is empty, where a header of oscillator,cell,flavour,bias_pct,stages,vdd_v,temp_c,freq_hz,idd_a was expected"),
    ];
    for (text, expected) in cases {
        let project = folder("osc-garbled", &[(ROOT_FILES[0], ""), (ROOT_FILES[1], ""), ("measured.csv", &text)]);
        let output = fatgate(&project, &["osc", "fit", "measured.csv", "--jobs", "1"]).output().unwrap();
        let (stdout, stderr) = texts(&output);
        assert!(!output.status.success(), "{expected}");
        assert_eq!(stderr, format!("fatgate: {expected}\n"));
        assert_eq!(stdout, "");
        assert_eq!(entries(&project), ["Cargo.toml", "measured.csv", "signoff"], "{expected}");
        std::fs::remove_dir_all(project).unwrap();
    }

    // a whole file passes to the library's check, which stops it before writing
    let project = folder("osc-library", &[(ROOT_FILES[0], ""), (ROOT_FILES[1], ""), ("measured.csv", &good)]);
    let output = fatgate(&project, &["osc", "fit", "measured.csv", "--grid", "ci"]).env("FATGATE_NGSPICE", "").output().unwrap();
    assert_eq!(texts(&output).1, "fatgate: FATGATE_NGSPICE is set but empty; unset it or name libngspice.so.0\n");
    assert_eq!(entries(&project), ["Cargo.toml", "measured.csv", "signoff"]);
    std::fs::remove_dir_all(project).unwrap();
}
