use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::fail;
use crate::liberty::reader::{Group, parse, table};
use crate::liberty::writer::{format_number, rounded};

pub const FOLDER: &str = "build/lib";
pub const TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

fn direction(pin: &Group) -> Result<&str> {
    pin.text("direction")
}

fn check_cell(cell: &Group, problems: &mut Vec<String>) {
    let place = cell.place();
    let mut inputs = 0u32;
    let mut timings = 0;
    for pin in cell.find_all("pin") {
        match direction(pin) {
            Ok("input") => {
                inputs += 1;
                match pin.number("capacitance") {
                    Ok(capacitance) if capacitance > 0.0 => {}
                    Ok(capacitance) => problems.push(format!(
                        "{}: capacitance {capacitance} is not positive",
                        pin.place()
                    )),
                    Err(error) => problems.push(error.0),
                }
            }
            Ok("output") => {
                for timing in pin.find_all("timing") {
                    timings += 1;
                    for kind in TABLES {
                        match timing.find(kind, None) {
                            Some(group) => {
                                if let Err(error) = table(group) {
                                    problems.push(error.0);
                                }
                            }
                            None => problems.push(format!("{}: no {kind}", timing.place())),
                        }
                    }
                }
            }
            Ok(other) => problems.push(format!(
                "{}: direction {other} is not checked here",
                pin.place()
            )),
            Err(error) => problems.push(error.0),
        }
    }
    if timings == 0 {
        problems.push(format!("{place}: no timing group"));
    }

    // one leakage state per input vector, and their mean
    let states: Vec<&Group> = cell.find_all("leakage_power").collect();
    let expected = 1usize << inputs;
    if states.len() != expected {
        problems.push(format!(
            "{place}: {} leakage_power groups for {inputs} inputs, {expected} expected",
            states.len()
        ));
        return;
    }
    let mut whens: Vec<&str> = Vec::new();
    let mut sum = 0.0;
    for state in &states {
        match (state.text("when"), state.number("value")) {
            (Ok(when), Ok(value)) => {
                if whens.contains(&when) {
                    problems.push(format!("{}: when \"{when}\" is given twice", state.place()));
                }
                whens.push(when);
                sum += value;
            }
            (Err(error), _) | (_, Err(error)) => {
                problems.push(error.0);
                return;
            }
        }
    }

    // the states are read as written, so their mean rounded as the writer rounds must be
    // the written figure itself
    match cell.number("cell_leakage_power") {
        Ok(total) => {
            let mean = sum / expected as f64;
            if rounded(mean) != total {
                problems.push(format!(
                    "{place}: cell_leakage_power {total} is not the mean {} of its {expected} states",
                    format_number(mean)
                ));
            }
        }
        Err(error) => problems.push(error.0),
    }
}

pub fn check_library(text: &str, origin: &str) -> Result<Vec<String>> {
    let library = parse(text, origin)?;
    if library.kind != "library" {
        fail!("{}: a library group was expected", library.place());
    }
    let mut problems = Vec::new();
    let mut cells = 0;
    for cell in library.find_all("cell") {
        cells += 1;
        check_cell(cell, &mut problems);
    }
    if cells == 0 {
        problems.push(format!("{}: no cell", library.place()));
    }
    Ok(problems)
}

pub fn libraries(root: &Path) -> Result<Vec<PathBuf>> {
    let folder = root.join(FOLDER);
    let entries = std::fs::read_dir(&folder)
        .map_err(|error| Error(format!("{}: cannot list: {error}", folder.display())))?;
    let mut paths = Vec::new();
    for entry in entries {
        let path = entry
            .map_err(|error| Error(format!("{}: cannot list: {error}", folder.display())))?
            .path();
        if path.extension().is_some_and(|extension| extension == "lib") {
            paths.push(path);
        }
    }
    if paths.is_empty() {
        fail!("{}: holds no Liberty", folder.display());
    }
    paths.sort();
    Ok(paths)
}

fn check(root: &Path) -> Result<Vec<String>> {
    let mut problems = Vec::new();
    for path in libraries(root)? {
        let origin = path.display().to_string();
        let text = std::fs::read_to_string(&path)
            .map_err(|error| Error(format!("{origin}: cannot read: {error}")))?;
        match check_library(&text, &origin) {
            Ok(found) if found.is_empty() => println!("{origin}: pass"),
            Ok(found) => {
                for problem in &found {
                    println!("{problem}");
                }
                problems.extend(found);
            }
            Err(error) => {
                println!("{error}");
                problems.push(error.0);
            }
        }
    }
    Ok(problems)
}

pub fn run(root: &Path) -> Result<()> {
    match check(root) {
        Ok(problems) if problems.is_empty() => {
            println!("verify liberty: PASS");
            Ok(())
        }
        Ok(problems) => {
            println!("verify liberty: FAIL ({} problems)", problems.len());
            fail!("verify liberty failed: {}", problems.join("; "))
        }
        Err(error) => {
            println!("verify liberty: FAIL ({error})");
            Err(error)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const TABLE: &str =
        "index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); values (\"1, 2\", \"3, 4\");";

    fn library(leakage: &str, total: f64, capacitance: &str) -> String {
        let tables: String = TABLES
            .iter()
            .map(|kind| format!("{kind} (\"t\") {{ {TABLE} }}\n"))
            .collect();
        format!(
            "library (\"case\") {{\n\
             cell (\"sky130_fd_sc_hd__nand2_1\") {{\n\
             cell_leakage_power : {total};\n\
             {leakage}\
             pin (\"A\") {{ direction : input; {capacitance} }}\n\
             pin (\"B\") {{ direction : input; capacitance : 0.0023; }}\n\
             pin (\"Y\") {{ direction : output; function : \"!(A&B)\";\n\
             timing () {{ related_pin : \"A\";\n{tables}}}\n\
             }}\n}}\n}}\n"
        )
    }

    fn states(values: [f64; 4]) -> String {
        ["!A&!B", "!A&B", "A&!B", "A&B"]
            .iter()
            .zip(values)
            .map(|(when, value)| {
                format!("leakage_power () {{ when : \"{when}\"; value : {value}; }}\n")
            })
            .collect()
    }

    #[test]
    fn good_library_passes() {
        let text = library(&states([1.0, 2.0, 3.0, 6.0]), 3.0, "capacitance : 0.0024;");
        assert_eq!(
            check_library(&text, "case.lib").unwrap(),
            Vec::<String>::new()
        );
    }

    #[test]
    fn leakage_mean_rounded_to_seven_digits() {
        let leakage = states([1.0, 2.0, 3.0, 6.0]);
        let problems = |total: f64| {
            check_library(
                &library(&leakage, total, "capacitance : 0.0024;"),
                "case.lib",
            )
            .unwrap()
        };
        assert!(problems(3.0).is_empty());
        for total in [3.000001, 2.999999, 3.0000001] {
            let found = problems(total);
            assert_eq!(found.len(), 1, "{total}");
            assert!(
                found[0].contains(&format!(
                    "cell_leakage_power {total} is not the mean 3 of its 4 states"
                )),
                "{found:?}"
            );
        }
    }

    // the states' mean of 2.00000025 is written as 2, so the unrounded mean fails as well
    #[test]
    fn leakage_mean_bounded_by_the_rounding() {
        let leakage = states([2.0, 2.0, 2.0, 2.000001]);
        let problems = |total: f64| {
            check_library(
                &library(&leakage, total, "capacitance : 0.0024;"),
                "case.lib",
            )
            .unwrap()
        };
        assert!(problems(2.0).is_empty());
        for total in [2.00000025, 2.000001, 1.999999] {
            let found = problems(total);
            assert_eq!(found.len(), 1, "{total}");
            assert!(
                found[0].contains("is not the mean 2 of its 4 states"),
                "{found:?}"
            );
        }

        let leakage = states([0.001234567, 0.001234568, 0.001234568, 0.001234568]);
        let problems = |total: f64| {
            check_library(
                &library(&leakage, total, "capacitance : 0.0024;"),
                "case.lib",
            )
            .unwrap()
        };
        assert!(problems(0.001234568).is_empty());
        let found = problems(0.001234567);
        assert!(
            found[0].contains("is not the mean 0.001234568 of its 4 states"),
            "{found:?}"
        );
    }

    #[test]
    fn leakage_states_must_cover_every_vector() {
        let leakage = states([1.0, 2.0, 3.0, 6.0]);
        let three: String = leakage
            .lines()
            .take(3)
            .map(|line| format!("{line}\n"))
            .collect();
        let problems =
            check_library(&library(&three, 2.0, "capacitance : 0.0024;"), "case.lib").unwrap();
        assert!(
            problems[0].contains("3 leakage_power groups for 2 inputs, 4 expected"),
            "{problems:?}"
        );

        let repeated = leakage.replace("\"A&B\"", "\"!A&B\"");
        let problems = check_library(
            &library(&repeated, 3.0, "capacitance : 0.0024;"),
            "case.lib",
        )
        .unwrap();
        assert!(
            problems[0].contains("when \"!A&B\" is given twice"),
            "{problems:?}"
        );
    }

    #[test]
    fn input_needs_a_capacitance() {
        let leakage = states([1.0, 2.0, 3.0, 6.0]);
        let problems = check_library(&library(&leakage, 3.0, ""), "case.lib").unwrap();
        assert_eq!(problems.len(), 1);
        assert!(
            problems[0].starts_with("case.lib:8: pin (A): no attribute capacitance"),
            "{problems:?}"
        );
        let problems =
            check_library(&library(&leakage, 3.0, "capacitance : 0;"), "case.lib").unwrap();
        assert!(
            problems[0].contains("capacitance 0 is not positive"),
            "{problems:?}"
        );
    }

    #[test]
    fn tables_must_be_whole() {
        let leakage = states([1.0, 2.0, 3.0, 6.0]);
        let text = library(&leakage, 3.0, "capacitance : 0.0024;");
        let short = text.replacen("values (\"1, 2\", \"3, 4\")", "values (\"1, 2\")", 1);
        let problems = check_library(&short, "case.lib").unwrap();
        assert_eq!(problems.len(), 1);
        assert!(
            problems[0].contains("1 rows of values for 2 points of index_1"),
            "{problems:?}"
        );

        let missing = text.replace("fall_transition (\"t\")", "fall_power (\"t\")");
        let problems = check_library(&missing, "case.lib").unwrap();
        assert!(
            problems[0].contains("timing: no fall_transition"),
            "{problems:?}"
        );
    }

    #[test]
    fn unreadable_library_fails() {
        let text = library(&states([1.0, 2.0, 3.0, 6.0]), 3.0, "capacitance 0.0024;");
        let error = check_library(&text, "case.lib").unwrap_err();
        assert!(error.0.starts_with("case.lib:8:"), "{error}");
        assert!(check_library("", "empty.lib").is_err());
    }

    #[test]
    fn missing_folder_fails() {
        let error = libraries(Path::new("/nonexistent")).unwrap_err();
        assert!(
            error.0.contains("/nonexistent/build/lib: cannot list"),
            "{error}"
        );
    }
}
