use std::collections::BTreeMap;
use std::path::Path;

use crate::error::{Result, error};
use crate::fail;
use crate::files::write_whole;
use crate::liberty::reader::{Group, parse};
use crate::pending::{self, Row};

pub const CHECKS: [&str; 1] = ["arcs"];

#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub cell: String,
    pub corner: String,
    pub message: String,
}

pub fn misses(output: &str, origin: &str, corners: &[&str]) -> Result<Vec<Miss>> {
    let mut seen = Vec::new();
    let mut current: Option<&str> = None;
    let mut misses = Vec::new();
    for (number, line) in output.lines().enumerate() {
        if !line.starts_with(' ') {
            let mut words = line.split_whitespace();
            let verdict = words.next().unwrap_or("");
            let check = words.next().unwrap_or("");
            current = match verdict {
                "PASS" | "FAIL" | "OPEN" | "N/A" if CHECKS.contains(&check) => {
                    seen.push(check.to_string());
                    Some(check)
                }
                _ => None,
            };
            continue;
        }
        if current.is_none() {
            continue;
        }
        let trimmed = line.trim_start();
        let Some(item) = trimmed.strip_prefix("fail ") else {
            continue;
        };
        let Some((path, message)) = item.split_once(": ") else {
            fail!("{origin}:{}: a failed item without a message: {trimmed}", number + 1);
        };
        let mut parts = path.split('/');
        let (Some(cell), Some(corner)) = (parts.next(), parts.next()) else {
            fail!("{origin}:{}: a failed item that names no cell and corner: {trimmed}", number + 1);
        };
        if !corners.contains(&corner) {
            fail!("{origin}:{}: a failed item at corner {corner}, which the sample does not build", number + 1);
        }
        misses.push(Miss { cell: cell.to_string(), corner: corner.to_string(), message: format!("{path}: {message}") });
    }
    for check in CHECKS {
        if !seen.iter().any(|name| name == check) {
            fail!("{origin}: signoff printed no {check} section, so no miss can be read from it");
        }
    }
    Ok(misses)
}

// the cell's group is found by the Liberty reader, and its lines are removed whole, so the
// opening and the closing brace must each stand on a line without another group's text
pub fn remove_cell(library: &str, origin: &str, cell: &str) -> Result<String> {
    let parsed = parse(library, origin)?;
    let found: Vec<&Group> = parsed.find_all("cell").filter(|group| group.arguments == [cell]).collect();
    let group = match found[..] {
        [one] => one,
        [] => fail!("{origin}: no cell {cell} to leave out"),
        [first, second, ..] => fail!("{origin}:{}: cell {cell} is written twice (first at line {})", second.line, first.line),
    };
    let lines: Vec<&str> = library.split_inclusive('\n').collect();
    let (first, last) = (group.line, group.closing);
    let opening = lines.get(first - 1).map_or("", |line| line.trim());
    let closing = lines.get(last - 1).map_or("", |line| line.trim());
    if !(opening.starts_with("cell") && opening.ends_with('{') && closing == "}") {
        fail!("{origin}:{first}: cell {cell} does not stand on lines of its own, from \"{opening}\" to \"{closing}\" at line {last}");
    }
    Ok(lines[..first - 1].iter().chain(&lines[last..]).copied().collect())
}

pub fn apply(root: &Path, output_path: &Path, project: &str, corners: &[&str]) -> Result<Vec<Row>> {
    let output = std::fs::read_to_string(output_path).map_err(|cause| error(format!("{}: {cause}", output_path.display())))?;
    let found = misses(&output, &output_path.display().to_string(), corners)?;

    let mut first: BTreeMap<(String, String), String> = BTreeMap::new();
    for miss in found {
        first.entry((miss.cell, miss.corner)).or_insert(miss.message);
    }

    let excluded_path = root.join("build").join("excluded.txt");
    let mut excluded = std::fs::read_to_string(&excluded_path).map_err(|cause| error(format!("{}: {cause}", excluded_path.display())))?;
    let mut rows = Vec::new();
    for ((cell, corner), message) in first {
        let library_path = root.join("build").join("lib").join(format!("{corner}.lib"));
        let text = std::fs::read_to_string(&library_path).map_err(|cause| error(format!("{}: {cause}", library_path.display())))?;
        let kept = remove_cell(&text, &library_path.display().to_string(), &cell)?;
        write_whole(&library_path, &kept)?;
        let line = format!("{project}:liberty:{cell}/{corner}/present  signoff arcs on the candidate library: {message}\n");
        excluded.push_str(&line);
        rows.extend(pending::parse(&line, "excluded")?);
    }
    write_whole(&excluded_path, &excluded)?;
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;

    const OUTPUT: &str = "signoff 1.6c: fatgate (models, sky130hd); logs in build/signoff/fatgate\n\
        PASS  liberty      14 of 14 items passed, 2 s\n\
        \x20       fail x/tt_svt_b00/pins: not an arcs item\n\
        FAIL  arcs         22 of 24 items passed, 4 s\n\
        \x20       pass inv/tt_svt_b00/delay/A-Y/fall: the table gives 89.15 ps\n\
        \x20       fail inv/tt_lvt_b00/delay/A-Y/rise: the table gives 50 ps; ngspice 38.14 ps (+31.1%, allowed 2 ps)\n\
        \x20       fail inv/tt_lvt_b00/slew/A-Y/rise: the table gives 50 ps; ngspice 37.2 ps (+34.4%, allowed 2 ps)\n\
        \x20       note: compared only roughly\n\
        SIGNOFF PARTIAL fatgate\n";

    #[test]
    fn reads_arcs_misses_only() {
        let found = misses(OUTPUT, "out", &["tt_svt_b00", "tt_lvt_b00"]).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(found[0].cell, "inv");
        assert_eq!(found[0].corner, "tt_lvt_b00");
        assert!(found[0].message.contains("+31.1%"));
    }

    #[test]
    fn missing_section_or_garbled_item_fails() {
        assert!(misses("SIGNOFF ERROR: no configuration\n", "out", &["tt_svt_b00"]).is_err());
        let garbled = "FAIL  arcs  0 of 1\n        fail inv-without-message\n";
        assert!(misses(garbled, "out", &["tt_svt_b00"]).is_err());
        let unknown = "FAIL  arcs  0 of 1\n        fail inv/tt_hvt_b10/delay: off\n";
        assert!(misses(unknown, "out", &["tt_svt_b00"]).is_err());
        let clean = "PASS  arcs  1 of 1\n        pass inv/tt_svt_b00/delay: fine\n";
        assert!(misses(clean, "out", &["tt_svt_b00"]).unwrap().is_empty());
    }

    const LIBRARY: &str = "library (\"l\") {\n    time_unit : \"1ns\";\n    cell (\"a\") {\n        area : 1;\n        pin (\"Y\") { direction : output; }\n    }\n    cell (\"b\") {\n        area : 2;\n    }\n}\n";

    #[test]
    fn removes_one_whole_cell() {
        let kept = remove_cell(LIBRARY, "l.lib", "a").unwrap();
        assert!(!kept.contains("cell (\"a\")"));
        assert!(!kept.contains("area : 1;"));
        assert!(kept.contains("cell (\"b\")"));
        assert!(kept.ends_with("    }\n}\n"));
        let kept = remove_cell(LIBRARY, "l.lib", "b").unwrap();
        assert!(kept.contains("cell (\"a\")") && !kept.contains("area : 2;"));
        assert!(crate::liberty::reader::parse(&kept, "kept").is_ok());
    }

    #[test]
    fn removes_a_cell_from_a_written_library() {
        let path = concat!(env!("CARGO_MANIFEST_DIR"), "/liberty/tt_svt_b00.lib");
        let text = std::fs::read_to_string(path).unwrap();
        let kept = remove_cell(&text, path, "sky130_fd_sc_hd__inv_4").unwrap();
        let library = crate::liberty::reader::parse(&kept, "kept").unwrap();
        assert!(library.find("cell", Some("sky130_fd_sc_hd__inv_4")).is_none());
        assert!(library.find("lu_table_template", None).is_some());
        let before = crate::liberty::reader::parse(&text, path).unwrap().find_all("cell").count();
        assert_eq!(library.find_all("cell").count(), before - 1);
        assert!(kept.len() < text.len());
    }

    #[test]
    fn absent_or_unclosed_cell_fails() {
        assert!(remove_cell(LIBRARY, "l.lib", "c").unwrap_err().0.contains("no cell c to leave out"));
        assert!(remove_cell("library (\"l\") {\n    cell (\"a\") {\n", "l.lib", "a").unwrap_err().0.contains("file ends inside group"));
    }

    #[test]
    fn braces_and_names_in_comments_and_strings_do_not_cut_the_cell() {
        let text = LIBRARY.replacen("area : 1;", "area : 1; /* cell (\"b\") { */\n        comment : \"}\";", 1);
        let kept = remove_cell(&text, "l.lib", "a").unwrap();
        let library = crate::liberty::reader::parse(&kept, "kept").unwrap();
        assert!(library.find("cell", Some("a")).is_none());
        assert!(library.find("cell", Some("b")).is_some());
        let shared = LIBRARY.replacen("    }\n    cell (\"b\")", "    } cell (\"b\")", 1);
        assert!(remove_cell(&shared, "l.lib", "a").unwrap_err().0.contains("does not stand on lines of its own"));
        let twice = LIBRARY.replacen("cell (\"b\")", "cell (\"a\")", 1);
        assert!(remove_cell(&twice, "l.lib", "a").unwrap_err().0.contains("cell a is written twice"));
    }
}
