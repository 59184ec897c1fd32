use std::path::PathBuf;

use fatgate::device::pair::{Conditions, fit_pair, fitted_pairs};
use fatgate::kit::Kit;
use fatgate::kit::models::read_section;
use fatgate::spice::pool::Pool;

#[test]
fn both_pairs_fit() {
    let build = std::env::temp_dir().join(format!("fatgate-fits-{}", std::process::id()));
    let pool = Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), &build, 2, false).unwrap();
    let kit = Kit::open("sky130A").unwrap();
    let preamble = read_section(&kit.combined_lib(), "tt").unwrap().preamble();
    let conditions = Conditions { vdd: 1.8, temp: 25.0 };
    let tasks: Vec<_> = fitted_pairs()
        .into_iter()
        .map(|pair| {
            let preamble = preamble.clone();
            (pair.target.clone(), move |session: &mut fatgate::spice::pool::Session| fit_pair(session, &pair, &preamble, conditions))
        })
        .collect();
    for result in pool.run(tasks) {
        let fit = result.unwrap();
        println!("{fit:?} on {:.2}% off {:.2}%", fit.on_error_pct(), fit.off_error_pct());
    }
    std::fs::remove_dir_all(build).unwrap();
}
