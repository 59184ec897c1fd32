use std::path::Path;

use crate::error::Result;
use crate::fail;

pub const PREFIX: &str = "project:equivalence:";

pub use crate::pending::Row;

#[derive(Debug, Clone, PartialEq)]
pub struct Pending {
    pub origin: String,
    pub rows: Vec<Row>,
}

pub fn parse(text: &str, origin: &str) -> Result<Pending> {
    Ok(Pending {
        origin: origin.to_string(),
        rows: crate::pending::parse(text, origin)?,
    })
}

// a missing list counts as an empty one
pub fn read(path: &Path) -> Result<Pending> {
    let origin = path.display().to_string();
    match std::fs::read_to_string(path) {
        Ok(text) => parse(&text, &origin),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => Ok(Pending {
            origin,
            rows: Vec::new(),
        }),
        Err(error) => fail!("{origin}: cannot read: {error}"),
    }
}

pub fn key(target: &str) -> String {
    format!("{PREFIX}{target}")
}

#[derive(Debug, Clone, PartialEq)]
pub struct Judged {
    pub target: String,
    pub gate: bool,
    pub passes: bool,
    pub errors: String,
}

impl Pending {
    fn rows_of(&self, key: &str) -> Vec<&Row> {
        self.rows.iter().filter(|row| row.key == key).collect()
    }

    // every project:equivalence row must stand under a listable pair that misses, with its errors
    pub fn check(&self, judged: &[Judged]) -> Vec<String> {
        let origin = &self.origin;
        let mut problems = Vec::new();
        for pair in judged {
            let key = key(&pair.target);
            let rows = self.rows_of(&key);
            if let [first, second, ..] = rows.as_slice() {
                problems.push(format!(
                    "{origin}:{}: {key} is listed again, first at line {}",
                    second.line, first.line
                ));
                continue;
            }
            match (rows.first(), pair.gate, pair.passes) {
                (Some(row), true, _) => problems.push(format!(
                    "{origin}:{}: {key} names an accuracy gate, which may never stand in the pending list",
                    row.line
                )),
                (None, false, false) => problems.push(format!("{key} misses ({}) and has no row in {origin}", pair.errors)),
                (Some(row), false, true) => problems.push(format!(
                    "{origin}:{}: {key} passes ({}), so its row must be removed",
                    row.line, pair.errors
                )),
                (Some(row), false, false) => {
                    let absent: Vec<&str> = pair.errors.split(", ").filter(|item| !row.reason.contains(item)).collect();
                    if !absent.is_empty() {
                        problems.push(format!(
                            "{origin}:{}: {key} must carry the measured errors \"{}\", it lacks \"{}\"",
                            row.line,
                            pair.errors,
                            absent.join(", ")
                        ));
                    }
                }
                _ => {}
            }
        }
        for row in &self.rows {
            if let Some(target) = row.key.strip_prefix(PREFIX)
                && !judged.iter().any(|pair| pair.target == target)
            {
                problems.push(format!(
                    "{origin}:{}: {} names no fitted pair, so nothing fails under it",
                    row.line, row.key
                ));
            }
        }
        problems
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const ERRORS: &str = "Ion -11.3%, Ioff +12.8%, rise +1.0%, fall -2.0%";

    fn judged(target: &str, gate: bool, passes: bool) -> Judged {
        Judged {
            target: target.to_string(),
            gate,
            passes,
            errors: ERRORS.to_string(),
        }
    }

    fn list(text: &str) -> Pending {
        parse(text, "signoff/pending").unwrap()
    }

    const ROW: &str = "# equivalence\n\nfatgate:liberty:tt_lvt_b10/present not built yet\nproject:equivalence:pfet_01v8_hvt  the fitted shift misses: Ion -11.3%, Ioff +12.8%, rise +1.0%, fall -2.0%\n";

    #[test]
    fn rows_are_read() {
        let pending = list(ROW);
        assert_eq!(pending.rows.len(), 2);
        assert_eq!(pending.rows[1].key, "project:equivalence:pfet_01v8_hvt");
        assert_eq!(pending.rows[1].line, 4);
        assert!(
            pending.rows[1]
                .reason
                .starts_with("the fitted shift misses")
        );
    }

    #[test]
    fn missing_list_is_empty() {
        let pending = read(Path::new("/nonexistent/signoff/pending")).unwrap();
        assert!(pending.rows.is_empty());
    }

    #[test]
    fn listed_miss_with_its_row_passes() {
        let problems = list(ROW).check(&[
            judged("nfet_01v8_lvt", true, true),
            judged("pfet_01v8_hvt", false, false),
        ]);
        assert!(problems.is_empty(), "{problems:?}");
    }

    #[test]
    fn miss_without_its_row_fails() {
        let problems = list("").check(&[judged("pfet_01v8_hvt", false, false)]);
        assert_eq!(
            problems,
            vec![format!(
                "project:equivalence:pfet_01v8_hvt misses ({ERRORS}) and has no row in signoff/pending"
            )]
        );
        let problems = list("project:equivalence:pfet_01v8_hvt_extra x\n").check(&[judged(
            "pfet_01v8_hvt",
            false,
            false,
        )]);
        assert_eq!(problems.len(), 2, "{problems:?}");
    }

    #[test]
    fn pass_with_its_row_fails() {
        let problems = list(ROW).check(&[judged("pfet_01v8_hvt", false, true)]);
        assert_eq!(problems.len(), 1);
        assert!(
            problems[0].starts_with("signoff/pending:4: project:equivalence:pfet_01v8_hvt passes"),
            "{problems:?}"
        );
    }

    #[test]
    fn gate_row_fails() {
        let text = "project:equivalence:nfet_01v8_lvt waiting\n";
        for passes in [true, false] {
            let problems = list(text).check(&[judged("nfet_01v8_lvt", true, passes)]);
            assert_eq!(problems.len(), 1);
            assert!(
                problems[0].contains(
                    "signoff/pending:1: project:equivalence:nfet_01v8_lvt names an accuracy gate"
                ),
                "{problems:?}"
            );
        }

        // a gate's miss is judged by the check itself, not by the list
        assert!(
            list("")
                .check(&[judged("nfet_01v8_lvt", true, false)])
                .is_empty()
        );
    }

    #[test]
    fn stale_or_repeated_rows_fail() {
        let stale =
            "project:equivalence:pfet_01v8_hvt Ion -11.5%, Ioff +12.8%, rise +1.0%, fall -2.0%\n";
        let problems = list(stale).check(&[judged("pfet_01v8_hvt", false, false)]);
        assert!(problems[0].ends_with("must carry the measured errors \"Ion -11.3%, Ioff +12.8%, rise +1.0%, fall -2.0%\", it lacks \"Ion -11.3%\""), "{problems:?}");

        let reworded = "project:equivalence:pfet_01v8_hvt misses: Ion -11.3% and Ioff +12.8% (edges: rise +1.0%, fall -2.0%)\n";
        assert!(
            list(reworded)
                .check(&[judged("pfet_01v8_hvt", false, false)])
                .is_empty()
        );

        let twice = format!("{ROW}{ROW}");
        let problems = list(&twice).check(&[judged("pfet_01v8_hvt", false, false)]);
        assert_eq!(
            problems,
            vec![
                "signoff/pending:8: project:equivalence:pfet_01v8_hvt is listed again, first at line 4"
            ]
        );

        let orphan = "project:equivalence:pfet_01v8_lvt not fitted\n";
        let problems = list(orphan).check(&[]);
        assert_eq!(
            problems,
            vec![
                "signoff/pending:1: project:equivalence:pfet_01v8_lvt names no fitted pair, so nothing fails under it"
            ]
        );
    }
}
