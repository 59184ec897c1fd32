pub mod bias;
pub mod capacitance;
pub mod decks;
pub mod devices;
pub mod fits;
pub mod liberty;
pub mod netlist;
pub mod ngspice;
pub mod pending;
pub mod variant;

use std::path::Path;

use crate::error::Result;
use crate::fail;

pub const CHECKS: [&str; 4] = ["fits", "liberty", "bias", "capacitance"];

fn check(root: &Path, what: &str) -> Result<()> {
    match what {
        "fits" => fits::run(root),
        "liberty" => liberty::run(root),
        "bias" => bias::run(root),
        "capacitance" => capacitance::run(root),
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
