use std::collections::BTreeSet;
use std::path::Path;

use crate::error::{Result, error};
use crate::fail;

pub const PROJECT: &str = "fatgate";
pub const MATRIX: &str = "matrix";
pub const GATES: [&str; 6] = ["verify", "arcs", "reference", "goals", "rebuilt", "faults"];

// the fitted steps and the ladder are accuracy gates of their own
pub const FITTED_CHECKS: [&str; 3] = ["equivalence", "fits", "ladder"];
pub const FITTED_TARGETS: [&str; 2] = ["nfet_01v8_lvt", "pfet_01v8_hvt"];
pub const FITTED_WORD: &str = "fitted";

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

pub fn parse(text: &str, origin: &str) -> Result<Vec<Row>> {
    let mut rows: Vec<Row> = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let (key, reason) = trimmed.split_once(char::is_whitespace).unwrap_or((trimmed, ""));
        let reason = reason.trim();
        if reason.is_empty() {
            fail!("{origin}:{}: row {key} gives no reason", number + 1);
        }
        let parts: Vec<&str> = key.split(':').collect();
        if parts.len() < 2 || parts.len() > 3 || parts.iter().any(|part| part.is_empty()) {
            fail!("{origin}:{}: key '{key}' is not NAME:CHECK or NAME:CHECK:ITEM", number + 1);
        }
        if let Some(first) = rows.iter().find(|row| row.key == key) {
            fail!("{origin}:{}: row {key} repeats line {}", number + 1, first.line);
        }
        rows.push(Row { key: key.to_string(), reason: reason.to_string(), line: number + 1 });
    }
    Ok(rows)
}

pub fn read(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).map_err(|cause| error(format!("{}: {cause}", path.display())))?;
    parse(&text, &path.display().to_string())
}

fn check_of(key: &str) -> &str {
    key.split(':').nth(1).unwrap_or("")
}

// a device name counts where no letter, digit or underscore continues it
fn names_device(key: &str, device: &str) -> bool {
    let lower = key.to_ascii_lowercase();
    lower.match_indices(device).any(|(at, _)| {
        !lower[at + device.len()..]
            .chars()
            .next()
            .is_some_and(|next| next.is_ascii_alphanumeric() || next == '_')
    })
}

pub fn fitted_reason(key: &str) -> Option<String> {
    let check = check_of(key);
    if FITTED_CHECKS.iter().any(|fitted| check.eq_ignore_ascii_case(fitted)) {
        return Some(format!("the check {check}"));
    }
    if let Some(device) = FITTED_TARGETS.iter().find(|device| names_device(key, device)) {
        return Some(format!("the fitted pair's target {device}"));
    }
    key.split(|c: char| !c.is_ascii_alphanumeric())
        .any(|word| word.eq_ignore_ascii_case(FITTED_WORD))
        .then(|| format!("the word {FITTED_WORD}"))
}

// only the rows of the sample's project are compared, so the CI run and the matrix run each pass by the other's rows
pub fn judge(pending: &[Row], excluded: &[Row], project: &str, corners: &[&str]) -> Vec<String> {
    let mut faults = Vec::new();

    for row in pending {
        if GATES.contains(&check_of(&row.key)) {
            faults.push(format!("line {}: {} names an accuracy gate, which may not stand on the pending list", row.line, row.key));
        } else if let Some(reason) = fitted_reason(&row.key) {
            faults.push(format!(
                "line {}: {} names a fitted step or pair by {reason}, an accuracy gate, which may not stand on the pending list",
                row.line, row.key
            ));
        }
    }

    let built = |key: &str| -> bool {
        key.strip_prefix(&format!("{project}:liberty:"))
            .and_then(|item| item.strip_suffix("/present"))
            .and_then(|item| item.rsplit_once('/'))
            .is_some_and(|(_, corner)| corners.contains(&corner))
    };
    let listed: BTreeSet<&str> = pending.iter().map(|row| row.key.as_str()).filter(|key| built(key)).collect();
    let left_out: BTreeSet<&str> = excluded.iter().map(|row| row.key.as_str()).collect();
    for key in left_out.difference(&listed) {
        faults.push(format!("{key} was left out of the library but is not on the pending list"));
    }
    for key in listed.difference(&left_out) {
        faults.push(format!("{key} is on the pending list but the build wrote it, so the row must be removed"));
    }
    faults
}

pub fn check(root: &Path, project: &str, corners: &[&str]) -> Result<()> {
    let pending = read(&root.join("signoff").join("pending"))?;
    let excluded = read(&root.join("build").join("excluded.txt")).or_else(|cause| {
        if root.join("build").join("excluded.txt").is_file() { Err(cause) } else { fail!("build/excluded.txt is missing: run fatgate build first") }
    })?;
    let faults = judge(&pending, &excluded, project, corners);
    if faults.is_empty() {
        println!("pending: {} rows, none names an accuracy gate; {} left out, all listed", pending.len(), excluded.len());
        Ok(())
    } else {
        fail!("pending list disagrees with the build\n{}", faults.join("\n"))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rows(text: &str) -> Vec<Row> {
        parse(text, "pending").unwrap()
    }

    #[test]
    fn parses_keys_and_reasons() {
        let list = rows("# comment\nproject:unbuilt:tables   not built yet\n\nfatgate:liberty:x/tt_svt_b00/present  12% off\n");
        assert_eq!(list.len(), 2);
        assert_eq!(list[0].reason, "not built yet");
        assert_eq!(list[1].line, 4);
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("project:unbuilt:tables\n", "p").is_err());
        assert!(parse("fatgate  no check\n", "p").is_err());
        assert!(parse("fatgate::x reason\n", "p").is_err());
        assert!(parse("a:b:c:d reason\n", "p").is_err());
    }

    #[test]
    fn repeated_rows_fail_with_both_lines() {
        let text = "fatgate:liberty:inv/tt_svt_b00/present  failed\n# note\nproject:unbuilt:tables  not built yet\nfatgate:liberty:inv/tt_svt_b00/present  failed again\n";
        let cause = parse(text, "signoff/pending").unwrap_err();
        assert_eq!(cause.0, "signoff/pending:4: row fatgate:liberty:inv/tt_svt_b00/present repeats line 1");
        assert_eq!(rows("project:unbuilt:tables  a\nproject:unbuilt:Tables  b\n").len(), 2);
        assert_eq!(rows("project:unbuilt:tables  a\nproject:unbuilt:table  b\n").len(), 2);
    }

    #[test]
    fn gate_rows_fail() {
        for key in ["fatgate:verify:fits", "fatgate:arcs:x", "fatgate:reference:tt_svt_b00", "fatgate:goals"] {
            let faults = judge(&rows(&format!("{key} because\n")), &[], PROJECT, &["tt_svt_b00"]);
            assert_eq!(faults.len(), 1, "{key}");
        }
    }

    #[test]
    fn fitted_rows_fail() {
        for (key, reason) in [
            ("project:equivalence:pfet_01v8_hvt", "by the check equivalence"),
            ("project:equivalence:lvt_inv_4", "by the check equivalence"),
            ("fatgate:fits:nfet_01v8", "by the check fits"),
            ("project:ladder", "by the check ladder"),
            ("project:Ladder:hsvt_p", "by the check Ladder"),
            ("project:unbuilt:nfet_01v8_lvt", "by the fitted pair's target nfet_01v8_lvt"),
            ("project:devices:sky130_fd_pr__pfet_01v8_hvt/1.00", "by the fitted pair's target pfet_01v8_hvt"),
            ("project:unbuilt:step_PFET_01V8_HVT", "by the fitted pair's target pfet_01v8_hvt"),
            ("project:unbuilt:fitted_p_step", "by the word fitted"),
            ("project:Fitted:x", "by the word fitted"),
        ] {
            let faults = judge(&rows(&format!("{key}  Ion -11.3%\n")), &[], PROJECT, &["tt_svt_b00"]);
            assert_eq!(faults.len(), 1, "{key}: {faults:?}");
            assert!(faults[0].starts_with(&format!("line 1: {key} names a fitted step or pair {reason}")), "{faults:?}");
        }
    }

    #[test]
    fn rows_that_name_cells_or_other_devices_pass() {
        for key in [
            "fatgate:liberty:sky130_fd_sc_hd__inv_4/tt_hsvt_b10/present",
            "project:unbuilt:cell_sky130_fd_sc_hd__nand3_2",
            "project:unbuilt:ladder_table",
            "project:unbuilt:pfet_01v8_hvt_tables",
            "project:unbuilt:nfet_01v8",
            "project:unbuilt:refitted",
            "project:budget:corner_time",
        ] {
            let faults = judge(&rows(&format!("{key}  not built yet, fitted\n")), &[], PROJECT, &["tt_svt_b00"]);
            assert!(faults.is_empty(), "{key}: {faults:?}");
        }
    }

    #[test]
    fn exclusions_must_match_both_ways() {
        let corners = ["tt_svt_b00", "tt_lvt_b00"];
        let left_out = rows("fatgate:liberty:inv/tt_lvt_b00/present  failed\n");
        let listed = rows("fatgate:liberty:inv/tt_lvt_b00/present  failed\n");
        assert!(judge(&listed, &left_out, PROJECT, &corners).is_empty());
        assert_eq!(judge(&[], &left_out, PROJECT, &corners).len(), 1);
        assert_eq!(judge(&listed, &[], PROJECT, &corners).len(), 1);
        let other_corner = rows("fatgate:liberty:inv/tt_hvt_b10/present  not built yet\n");
        assert!(judge(&other_corner, &[], PROJECT, &corners).is_empty());
    }

    #[test]
    fn matrix_rows_are_judged_by_the_matrix_sample_alone() {
        let corners = ["tt_svt_b00", "tt_lvt_b00"];
        let matrix_row = rows("matrix:liberty:inv/tt_lvt_b00/present  signoff arcs: +6.2%\n");
        let fatgate_row = rows("fatgate:liberty:inv/tt_lvt_b00/present  signoff arcs: +6.2%\n");
        assert!(judge(&matrix_row, &matrix_row, MATRIX, &corners).is_empty());
        assert!(judge(&matrix_row, &[], PROJECT, &corners).is_empty());
        let faults = judge(&matrix_row, &[], MATRIX, &corners);
        assert_eq!(faults, ["matrix:liberty:inv/tt_lvt_b00/present is on the pending list but the build wrote it, so the row must be removed"]);
        let faults = judge(&fatgate_row, &matrix_row, MATRIX, &corners);
        assert_eq!(faults, ["matrix:liberty:inv/tt_lvt_b00/present was left out of the library but is not on the pending list"]);
        assert!(judge(&fatgate_row, &fatgate_row, PROJECT, &corners).is_empty());
    }
}
