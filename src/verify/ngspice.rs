use std::path::{Path, PathBuf};
use std::process::Command;

use crate::error::{Error, Result};
use crate::fail;

pub const BINARY: &str = "ngspice";

#[derive(Debug, Clone, PartialEq)]
pub struct Output {
    pub deck: PathBuf,
    pub stdout: String,
    pub stderr: String,
}

fn is_error_line(line: &str) -> bool {
    let lower = line.trim().to_ascii_lowercase();
    lower.starts_with("error")
        || lower.contains("error:")
        || lower.contains("timestep too small")
        || lower.contains("simulation interrupted")
        || lower.contains("simulation aborted")
}

// ngspice reports a run stopped by "stop after N" as "1 : condition met: stop  after N"
fn count_limit(line: &str) -> Option<&str> {
    let (_, condition) = line.split_once("condition met:")?;
    match condition
        .split_whitespace()
        .collect::<Vec<&str>>()
        .as_slice()
    {
        ["stop", "after", count] => Some(count),
        _ => None,
    }
}

fn quoted_lines<'a>(lines: impl Iterator<Item = &'a str>) -> String {
    lines
        .map(|line| format!("\n    {}", line.trim_end()))
        .collect()
}

pub fn run(deck: &Path, text: &str) -> Result<Output> {
    let failed = |what: &str, error: std::io::Error| {
        Error(format!("{}: cannot {what}: {error}", deck.display()))
    };
    let Some(folder) = deck
        .parent()
        .filter(|folder| !folder.as_os_str().is_empty())
    else {
        fail!("{}: a deck needs a folder of its own", deck.display());
    };
    let Some(file_name) = deck.file_name() else {
        fail!("{}: not a file name", deck.display());
    };
    std::fs::create_dir_all(folder).map_err(|error| failed("make its folder", error))?;
    std::fs::write(deck, text).map_err(|error| failed("write", error))?;

    // the binary runs its models on several threads unless told otherwise, and with decks
    // side by side on two cores that made each deck six times slower
    std::fs::write(folder.join(".spiceinit"), "set num_threads=1\n")
        .map_err(|error| failed("write its .spiceinit", error))?;
    let result = Command::new(BINARY)
        .arg("-b")
        .arg(file_name)
        .current_dir(folder)
        .output()
        .map_err(|error| failed(&format!("start {BINARY}"), error))?;
    let output = Output {
        deck: deck.to_path_buf(),
        stdout: String::from_utf8_lossy(&result.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&result.stderr).into_owned(),
    };

    // kept beside the deck for whoever reads a failure
    std::fs::write(deck.with_extension("out"), &output.stdout)
        .map_err(|error| failed("write its stdout", error))?;
    std::fs::write(deck.with_extension("err"), &output.stderr)
        .map_err(|error| failed("write its stderr", error))?;

    if !result.status.success() {
        let code = result
            .status
            .code()
            .map_or("a signal".to_string(), |code| format!("code {code}"));
        let tail: Vec<&str> = output
            .stderr
            .lines()
            .filter(|line| !line.trim().is_empty())
            .collect();
        fail!(
            "{}: {BINARY} exited with {code}{}",
            deck.display(),
            quoted_lines(tail[tail.len().saturating_sub(12)..].iter().copied())
        );
    }
    Ok(output)
}

pub fn values(output: &Output, names: &[&str]) -> Result<Vec<f64>> {
    let deck = output.deck.display();
    if let Some(count) = output
        .stdout
        .lines()
        .chain(output.stderr.lines())
        .find_map(count_limit)
    {
        fail!("{deck}: the transient reached its count limit of {count} points");
    }
    let errors: Vec<&str> = output
        .stdout
        .lines()
        .chain(output.stderr.lines())
        .filter(|line| is_error_line(line))
        .collect();
    if !errors.is_empty() {
        fail!(
            "{deck}: {BINARY} reported{}",
            quoted_lines(errors.into_iter())
        );
    }

    let mut found: Vec<Option<f64>> = vec![None; names.len()];
    for line in output.stdout.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, "=", text] = words.as_slice() else {
            continue;
        };
        let Some(slot) = names
            .iter()
            .position(|wanted| wanted.eq_ignore_ascii_case(name))
        else {
            continue;
        };
        let value: f64 = match text.parse() {
            Ok(value) => value,
            Err(_) => fail!(
                "{deck}: {name} is \"{text}\", not a number: {}",
                line.trim()
            ),
        };
        if !value.is_finite() {
            fail!("{deck}: {name} is {text}: {}", line.trim());
        }
        if found[slot].is_some() {
            fail!("{deck}: {name} is printed twice");
        }
        found[slot] = Some(value);
    }

    let missing: Vec<&str> = names
        .iter()
        .zip(&found)
        .filter(|(_, value)| value.is_none())
        .map(|(name, _)| *name)
        .collect();
    if !missing.is_empty() {
        let warnings: Vec<&str> = output
            .stderr
            .lines()
            .filter(|line| !line.trim().is_empty())
            .collect();
        fail!(
            "{deck}: no value for {} in the output{}",
            missing.join(", "),
            quoted_lines(warnings.into_iter())
        );
    }
    Ok(found.into_iter().flatten().collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = "\nNote: No compatibility mode selected!\n\n\nCircuit: * verify\n\n\
        Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n\n\
        No. of Data Rows : 1\n\
        fall_fitted         =  2.173843e-11 targ=  1.160158e-10 trig=  9.427740e-11\n\
        ion_fitted = 3.366631e-04\n\
        ioff_fitted = 1.698235e-12\n\
        Note: Simulation executed from .control section \n";

    fn output(stdout: &str, stderr: &str) -> Output {
        Output {
            deck: PathBuf::from("build/verify/case/devices.sp"),
            stdout: stdout.to_string(),
            stderr: stderr.to_string(),
        }
    }

    #[test]
    fn good_output_gives_every_value() {
        let values = values(&output(GOOD, ""), &["ioff_fitted", "ion_fitted"]).unwrap();
        assert_eq!(values, vec![1.698235e-12, 3.366631e-04]);
    }

    #[test]
    fn measure_lines_are_not_values() {
        let error = values(&output(GOOD, ""), &["fall_fitted"]).unwrap_err();
        assert!(error.0.contains("no value for fall_fitted"), "{error}");
    }

    #[test]
    fn missing_value_fails() {
        let stderr =
            "Warning from checkvalid: vector ion_real is not available or has zero length.\n";
        let error = values(&output(GOOD, stderr), &["ion_fitted", "ion_real"]).unwrap_err();
        assert!(
            error
                .0
                .starts_with("build/verify/case/devices.sp: no value for ion_real"),
            "{error}"
        );
        assert!(
            error.0.contains("vector ion_real is not available"),
            "{error}"
        );
    }

    #[test]
    fn error_line_fails() {
        for (stdout, stderr) in [
            (
                GOOD.to_string(),
                "Error: unknown subckt: xs d g s b fatgate_nfet_01v9\n".to_string(),
            ),
            (
                format!("{GOOD}Error: measure  fall_real  (TRIG) : out of interval\n"),
                String::new(),
            ),
            (
                GOOD.to_string(),
                "doAnalyses: TRAN:  Timestep too small; time = 1e-10\n".to_string(),
            ),
        ] {
            let error = values(&output(&stdout, &stderr), &["ion_fitted"]).unwrap_err();
            assert!(
                error
                    .0
                    .starts_with("build/verify/case/devices.sp: ngspice reported"),
                "{error}"
            );
        }
    }

    #[test]
    fn count_limit_names_its_count() {
        let stdout = format!(
            "{GOOD}1 : condition met: stop  after 50\ndoAnalyses: pause requested\ntran simulation interrupted\n"
        );
        let error = values(&output(&stdout, ""), &["ion_fitted"]).unwrap_err();
        assert_eq!(
            error.0,
            "build/verify/case/devices.sp: the transient reached its count limit of 50 points"
        );

        // any other stop is still an interrupted run
        let stdout = format!(
            "{GOOD}1 : condition met: stop  when time > 1e-10\ntran simulation interrupted\n"
        );
        let error = values(&output(&stdout, ""), &["ion_fitted"]).unwrap_err();
        assert!(error.0.contains("ngspice reported"), "{error}");
        assert!(error.0.contains("tran simulation interrupted"), "{error}");
    }

    #[test]
    fn count_limit_of_a_run_fails_the_deck() {
        let folder =
            std::env::temp_dir().join(format!("fatgate-verify-count-{}", std::process::id()));
        let deck = folder.join("count.sp");
        let text = |limit: usize| {
            format!(
                "* count\nv1 a 0 pwl(0 0 10.3p 0 60.3p 1.8)\nr1 a b 1k\nc1 b 0 5f\n\
                 .control\nstop after {limit}\ntran 1e-12 200e-12 0 1e-12\n\
                 meas tran late find v(b) at=190e-12\n.endc\n.end\n"
            )
        };
        let output = run(&deck, &text(900)).unwrap();
        let late = values(&output, &["late"]).unwrap()[0];
        assert!((late - 1.8).abs() < 1e-3, "{late}");

        let output = run(&deck, &text(20)).unwrap();
        let error = values(&output, &["late"]).unwrap_err();
        assert_eq!(
            error.0,
            format!(
                "{}: the transient reached its count limit of 20 points",
                deck.display()
            )
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn nan_value_fails() {
        for text in ["nan", "-nan", "inf"] {
            let stdout = GOOD.replace("3.366631e-04", text);
            let error = values(&output(&stdout, ""), &["ion_fitted"]).unwrap_err();
            assert!(
                error.0.contains(&format!("ion_fitted is {text}")),
                "{error}"
            );
        }
        let stdout = GOOD.replace("3.366631e-04", "3.3x");
        assert!(
            values(&output(&stdout, ""), &["ion_fitted"])
                .unwrap_err()
                .0
                .contains("not a number")
        );
    }

    #[test]
    fn value_printed_twice_fails() {
        let stdout = format!("{GOOD}ion_fitted = 3.4e-04\n");
        assert!(
            values(&output(&stdout, ""), &["ion_fitted"])
                .unwrap_err()
                .0
                .contains("printed twice")
        );
    }

    #[test]
    fn binary_runs_on_one_thread() {
        let folder =
            std::env::temp_dir().join(format!("fatgate-verify-threads-{}", std::process::id()));
        let deck = folder.join("threads.sp");
        let output = run(
            &deck,
            "* threads\nv1 a 0 1\nr1 a 0 1\n.control\nop\necho threads=$num_threads\n.endc\n.end\n",
        )
        .unwrap();
        assert!(output.stdout.contains("threads=1\n"), "{}", output.stdout);
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn failed_run_names_the_deck() {
        let folder =
            std::env::temp_dir().join(format!("fatgate-verify-run-{}", std::process::id()));
        let deck = folder.join("broken.sp");
        let error = run(&deck, "* broken\nx1 a b nokit_device\n.end\n").unwrap_err();
        assert!(error.0.contains("broken.sp"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
