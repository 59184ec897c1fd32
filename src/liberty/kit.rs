use std::path::Path;

use crate::error::Result;
use crate::fail;
use crate::liberty::header::unit_scale;
use crate::liberty::reader::{Extent, read};

// each leakage_power group of one cell in file order, its when and its value in watts
pub fn kit_leakage(path: &Path, cell: &str) -> Result<Vec<(String, f64)>> {
    let library = read(path, Extent::Whole)?;
    let unit = library.one("leakage_power_unit")?;
    let watts = match unit_scale(library.text("leakage_power_unit")?, "w") {
        Ok(watts) => watts,
        Err(cause) => fail!(
            "{}:{}: leakage_power_unit: {cause}",
            library.origin,
            unit.line
        ),
    };
    let cell = library.find_one("cell", Some(cell))?;

    let mut states: Vec<(String, f64)> = Vec::new();
    let mut lines = Vec::new();
    for state in cell.find_all("leakage_power") {
        let when = state.text("when")?;
        let line = state.one("when")?.line;
        if let Some(first) = states.iter().position(|(known, _)| known == when) {
            fail!(
                "{}:{line}: when \"{when}\" given again (first at line {})",
                cell.origin,
                lines[first]
            );
        }
        states.push((when.to_string(), state.number("value")? * watts));
        lines.push(line);
    }
    if states.is_empty() {
        fail!("{}: no leakage_power group", cell.place());
    }
    Ok(states)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/liberty")
            .join(name)
    }

    fn case_error(cell: &str) -> String {
        kit_leakage(&case("leakage.lib"), cell).unwrap_err().0
    }

    // the kit gives 0.0074091 and 0.0015164 in its leakage_power_unit of 1nW
    #[test]
    fn kit_inv_4_states() {
        let kit = Kit::open("sky130A").unwrap();
        let states = kit_leakage(&kit.tt_liberty(), "sky130_fd_sc_hd__inv_4").unwrap();
        let whens: Vec<&str> = states.iter().map(|(when, _)| when.as_str()).collect();
        assert_eq!(whens, ["A", "!A"]);
        for ((_, watts), expected) in states.iter().zip([7.4091e-12, 1.5164e-12]) {
            assert!((watts / expected - 1.0).abs() < 1e-9, "{watts:e}");
        }
    }

    #[test]
    fn kit_cell_missing_fails() {
        let kit = Kit::open("sky130A").unwrap();
        let error = kit_leakage(&kit.tt_liberty(), "nokit_inv_1").unwrap_err();
        assert!(
            error
                .0
                .ends_with(": library (sky130_fd_sc_hd__tt_025C_1v80): no cell group nokit_inv_1"),
            "{error}"
        );
    }

    #[test]
    fn case_states_in_the_file_unit() {
        let states = kit_leakage(&case("leakage.lib"), "case_inv").unwrap();
        assert_eq!(states.len(), 2);
        assert_eq!(states[0].0, "!A");
        assert_eq!(states[1].0, "A");
        assert!((states[0].1 - 2.5e-12).abs() < 1e-24, "{:e}", states[0].1);
        assert!((states[1].1 - 0.75e-12).abs() < 1e-24, "{:e}", states[1].1);
    }

    #[test]
    fn repeated_when_fails() {
        let error = case_error("case_repeated");
        assert!(
            error.ends_with("leakage.lib:27: when \"A\" given again (first at line 19)"),
            "{error}"
        );
    }

    #[test]
    fn incomplete_states_fail() {
        let error = case_error("case_no_leakage");
        assert!(
            error.ends_with("leakage.lib:31: cell (case_no_leakage): no leakage_power group"),
            "{error}"
        );
        let error = case_error("case_no_value");
        assert!(
            error.ends_with("leakage.lib:35: leakage_power: no attribute value"),
            "{error}"
        );
        let error = case_error("case_no_when");
        assert!(
            error.ends_with("leakage.lib:40: leakage_power: no attribute when"),
            "{error}"
        );
        let error = case_error("case_word");
        assert!(
            error
                .ends_with("leakage.lib:45: leakage_power: value is \"high\", not a finite number"),
            "{error}"
        );
        let error = case_error("case_twice");
        assert!(
            error.ends_with("leakage.lib:56: cell group case_twice given again (first at line 50)"),
            "{error}"
        );
    }

    #[test]
    fn missing_file_or_unit_fails() {
        let error = kit_leakage(Path::new("/nonexistent/kit.lib"), "case_inv").unwrap_err();
        assert!(
            error.0.starts_with("/nonexistent/kit.lib: cannot read: "),
            "{error}"
        );
        let error = kit_leakage(&case("leakage_unit.lib"), "case_inv").unwrap_err();
        assert!(
            error
                .0
                .ends_with("leakage_unit.lib:3: leakage_power_unit: unit 1nV is not in w"),
            "{error}"
        );
    }
}
