pub mod decks;
pub mod fits;
pub mod liberty;
pub mod netlist;
pub mod ngspice;
pub mod pending;

use std::path::Path;

use crate::error::Result;
use crate::fail;

pub fn run(root: &Path, what: &str) -> Result<()> {
    match what {
        "fits" => fits::run(root),
        "all" => {
            let fits = fits::run(root);
            let liberty = liberty::run(root);
            match (fits, liberty) {
                (Ok(()), Ok(())) => {
                    println!("verify all: PASS");
                    Ok(())
                }
                (fits, liberty) => {
                    let failed: Vec<String> = [fits.err(), liberty.err()]
                        .into_iter()
                        .flatten()
                        .map(|error| error.0)
                        .collect();
                    println!("verify all: FAIL");
                    fail!("{}", failed.join("; "))
                }
            }
        }
        _ => fail!("verify {what}: unknown check, fits or all was expected"),
    }
}
