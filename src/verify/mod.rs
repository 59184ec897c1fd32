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
pub mod tables;
pub mod variant;

use std::path::Path;

use crate::error::Result;
use crate::fail;

pub const CHECKS: [&str; 8] = [
    "fits",
    "ladder",
    "devices",
    "liberty",
    "bias",
    "capacitance",
    "mapping",
    "leakage",
];

fn check(root: &Path, what: &str) -> Result<()> {
    match what {
        "fits" => fits::run(root),
        "ladder" => ladder::run(root),
        "devices" => tables::run(root),
        "liberty" => liberty::run(root),
        "bias" => bias::run(root),
        "capacitance" => capacitance::run(root),
        "mapping" => mapping::run(root),
        "leakage" => leakage::run(root),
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
pub fn run(root: &Path, what: &str) -> Result<()> {
    if what != "all" {
        return check(root, what);
    }
    let failed: Vec<String> = CHECKS
        .iter()
        .filter_map(|what| check(root, what).err())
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
                "leakage"
            ]
        );
        let error = run(std::path::Path::new("/nonexistent"), "pairs").unwrap_err();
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
