pub mod bias;
pub mod capacitance;
pub mod decks;
pub mod devices;
pub mod fits;
pub mod ladder;
pub mod leakage;
pub mod liberty;
pub mod mapping;
pub mod netlist;
pub mod ngspice;
pub mod rings;
pub mod power;
pub mod tables;
pub mod variant;

use std::path::Path;

use crate::cell::catalogue;
use crate::error::Result;
use crate::fail;
use crate::flavour::ladder::Corner;

pub const CHECKS: [&str; 10] = [
    "fits",
    "ladder",
    "devices",
    "liberty",
    "bias",
    "capacitance",
    "mapping",
    "leakage",
    "rings",
    "power",
];

// the checks that a run may narrow to some cells and corners
pub const SCOPED: [&str; 3] = ["bias", "leakage", "power"];

fn scoped_text() -> String {
    let (last, rest) = SCOPED.split_last().expect("scoped checks");
    format!("{} and {last}", rest.join(", "))
}

// a narrowed run serves a planted fault, and the whole check still runs on the clean build
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Scope {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
}

impl Scope {
    pub fn new(cells: Vec<String>, corners: Vec<String>) -> Result<Scope> {
        for cell in &cells {
            catalogue::find(cell)?;
        }
        for corner in &corners {
            Corner::parse(corner)?;
        }
        Ok(Scope { cells, corners })
    }

    pub fn is_whole(&self) -> bool {
        self.cells.is_empty() && self.corners.is_empty()
    }

    pub fn holds(&self, cell: &str, corner: &str) -> bool {
        (self.cells.is_empty() || self.cells.iter().any(|name| name == cell))
            && (self.corners.is_empty() || self.corners.iter().any(|name| name == corner))
    }

    pub fn describe(&self) -> String {
        let list = |names: &[String], every: &str| if names.is_empty() { every.to_string() } else { names.join(", ") };
        format!("{} at {}", list(&self.cells, "every cell"), list(&self.corners, "every corner"))
    }
}

fn check(root: &Path, what: &str, scope: &Scope) -> Result<()> {
    if !scope.is_whole() && !SCOPED.contains(&what) {
        fail!("verify {what} runs whole; only {} take --cell and --corner", scoped_text());
    }
    if !scope.is_whole() {
        println!("verify {what}: narrowed to {}", scope.describe());
    }
    match what {
        "fits" => fits::run(root),
        "ladder" => ladder::run(root),
        "devices" => tables::run(root),
        "liberty" => liberty::run(root),
        "bias" => bias::run(root, scope),
        "capacitance" => capacitance::run(root),
        "mapping" => mapping::run(root),
        "leakage" => leakage::run(root, scope),
        "rings" => rings::run(root),
        "power" => power::run(root, scope),
        _ => fail!(
            "verify {what}: unknown check, one of {} or all was expected",
            CHECKS.join(", ")
        ),
    }
}

pub fn verdict(check: &str, reasons: &[String]) -> Result<()> {
    if reasons.is_empty() {
        println!("verify {check}: PASS");
        Ok(())
    } else {
        let reason = reasons.join("; ");
        println!("verify {check}: FAIL ({reason})");
        fail!("verify {check} failed: {reason}")
    }
}

// every check runs even when an earlier one fails
pub fn run(root: &Path, what: &str, scope: &Scope) -> Result<()> {
    if what != "all" {
        return check(root, what, scope);
    }
    if !scope.is_whole() {
        fail!("verify all runs whole; only {} take --cell and --corner", scoped_text());
    }
    let failed: Vec<String> = CHECKS
        .iter()
        .filter_map(|what| check(root, what, scope).err())
        .map(|error| error.0)
        .collect();
    if failed.is_empty() {
        println!("verify all: PASS");
        Ok(())
    } else {
        println!("verify all: FAIL");
        fail!("{}", failed.join("; "))
    }
}

#[cfg(test)]
mod tests {
    use std::path::PathBuf;

    use super::*;

    #[test]
    fn scope_holds_its_cells_at_its_corners() {
        let whole = Scope::default();
        assert!(whole.is_whole() && whole.holds("sky130_fd_sc_hd__inv_4", "tt_svt_b00"));
        let narrow = Scope::new(vec!["sky130_fd_sc_hd__inv_4".into()], vec!["tt_hhvt_b10".into()]).unwrap();
        assert!(narrow.holds("sky130_fd_sc_hd__inv_4", "tt_hhvt_b10"));
        assert!(!narrow.holds("sky130_fd_sc_hd__inv_4", "tt_svt_b00"));
        assert!(!narrow.holds("sky130_fd_sc_hd__nand2_1", "tt_hhvt_b10"));
        assert_eq!(narrow.describe(), "sky130_fd_sc_hd__inv_4 at tt_hhvt_b10");
        let cells = Scope::new(vec!["sky130_fd_sc_hd__inv_4".into()], vec![]).unwrap();
        assert!(cells.holds("sky130_fd_sc_hd__inv_4", "tt_lvt_b04"));
        assert_eq!(cells.describe(), "sky130_fd_sc_hd__inv_4 at every corner");
    }

    #[test]
    fn scope_refuses_unknown_names_and_unscoped_checks() {
        assert!(Scope::new(vec!["nokit__inv_4".into()], vec![]).is_err());
        assert!(Scope::new(vec![], vec!["tt_svt_b03".into()]).is_err());
        assert!(Scope::new(vec![], vec!["ss_svt_b00".into()]).is_err());
        let narrow = Scope::new(vec![], vec!["tt_svt_b00".into()]).unwrap();
        let root = PathBuf::from("/nonexistent/fatgate");
        for what in ["fits", "ladder", "devices", "liberty", "capacitance", "mapping", "rings", "all"] {
            let error = run(&root, what, &narrow).unwrap_err();
            assert!(error.0.contains("runs whole; only bias, leakage and power take --cell and --corner"), "{what}: {error}");
        }
    }

    #[test]
    fn bias_refuses_a_scope_that_holds_none_of_its_targets() {
        let scope = Scope::new(vec!["sky130_fd_sc_hd__nand2_1".into()], vec!["tt_hhvt_b10".into()]).unwrap();
        let error = bias::measure(&PathBuf::from("/nonexistent/fatgate"), &scope).unwrap_err();
        assert_eq!(error.0, "no cell and corner of verify bias lies in sky130_fd_sc_hd__nand2_1 at tt_hhvt_b10");
    }
    use crate::cell::catalogue;
    use crate::kit::Kit;
    use crate::kit::header::read_header;
    use crate::verify::bias::{Bench, SLEWS, Subcircuit};
    use crate::verify::decks::{GRID_MARGIN, grid_distance};
    use crate::verify::variant::Setting;

    // every time of every pwl source but the first
    fn corners(deck: &str) -> Vec<f64> {
        let mut times = Vec::new();
        for line in deck.lines() {
            let Some(start) = line.find("pwl(") else {
                continue;
            };
            let inside = &line[start + 4..line.rfind(')').unwrap()];
            let values: Vec<f64> = inside
                .split_whitespace()
                .map(|word| word.parse().unwrap())
                .collect();
            assert_eq!(values.len() % 2, 0, "{line}");
            times.extend(values.iter().step_by(2).skip(1));
        }
        assert!(!times.is_empty(), "{deck}");
        times
    }

    // print step and maximum step
    fn steps(deck: &str) -> [f64; 2] {
        let line = deck.lines().find(|line| line.starts_with("tran ")).unwrap();
        let words: Vec<f64> = line
            .split_whitespace()
            .skip(1)
            .map(|word| word.parse().unwrap())
            .collect();
        [words[0], words[3]]
    }

    fn held_off_the_grid(deck: &str) {
        for step in steps(deck) {
            for corner in corners(deck) {
                assert!(
                    grid_distance(corner, step) >= GRID_MARGIN - 1e-9,
                    "{corner:e} on a step of {step:e}:\n{deck}"
                );
            }
        }
    }

    #[test]
    fn all_runs_every_check_in_order() {
        assert_eq!(
            CHECKS,
            [
                "fits",
                "ladder",
                "devices",
                "liberty",
                "bias",
                "capacitance",
                "mapping",
                "leakage",
                "rings",
                "power"
            ]
        );
        let error = run(std::path::Path::new("/nonexistent"), "pairs", &Scope::default()).unwrap_err();
        assert!(
            error
                .0
                .starts_with("verify pairs: unknown check, one of fits, ladder, devices, liberty"),
            "{error}"
        );
    }

    #[test]
    fn no_ramp_corner_lies_on_a_deck_step() {
        let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
            .map(String::from)
            .to_vec();
        let devices = PathBuf::from("/build/verify/devices.spice");
        held_off_the_grid(
            &decks::inverter_deck("", &devices, &ports, ("a", ""), ("b", "")).unwrap(),
        );

        let kit = Kit::open("sky130A").unwrap();
        let header = read_header(&kit.tt_liberty()).unwrap();
        let time_unit = header.time_unit_seconds().unwrap();
        let setting = Setting {
            root: PathBuf::from("/"),
            preamble: String::new(),
            devices,
            header,
            rungs: Vec::new(),
            time_unit,
        };
        let truth = crate::cell::logic::TruthTable::new(vec!["A"], vec![true, false]).unwrap();
        let cell = crate::cell::logic::resolve(&catalogue::find("sky130_fd_sc_hd__inv_4").unwrap(), &truth).unwrap();
        let mut slews = SLEWS.to_vec();
        slews.push(capacitance::middle_slew(&setting).unwrap());
        let index = capacitance::slew_index(&setting.header.driver_waveform_slews).unwrap();
        slews.extend(index.iter().map(|slew| slew * time_unit));
        for slew in slews {
            let ramp = setting.ramp(slew).unwrap();
            let bench = Bench {
                cell: &cell,
                arc: &cell.arcs[0],
                side: &[],
                ramp,
                product: Subcircuit {
                    name: "a",
                    ports: &ports,
                },
                rewrite: Subcircuit {
                    name: "b",
                    ports: &ports,
                },
            };
            held_off_the_grid(&bench.body(setting.thresholds()).unwrap());
            let sides = capacitance::side_states(&cell, "A");
            held_off_the_grid(&capacitance::body(&cell, "A", &ports, "b", &sides, &ramp).unwrap());
        }
    }
}
