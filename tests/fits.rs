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
    let fits: Vec<_> = pool.run(tasks).into_iter().map(Result::unwrap).collect();
    for fit in &fits {
        println!("{} dvt {:.4} V: Ion {:+.2}%, Ioff {:+.2}%", fit.name(), fit.shift, fit.on_error_pct(), fit.off_error_pct());
    }

    // the n-channel step meets 5% on both currents
    let n = &fits[0];
    assert!(n.shift < -0.09 && n.shift > -0.12, "{}", n.shift);
    assert!(n.on_error_pct().abs() < 5.0 && n.off_error_pct().abs() < 5.0);
    assert!(n.on_error_pct() < 0.0 && n.off_error_pct() > 0.0);

    // the p-channel step cannot, as the design review's R1 found
    let p = &fits[1];
    assert!(p.shift < -0.25 && p.shift > -0.35, "{}", p.shift);
    assert!(p.on_error_pct() < -5.0 && p.off_error_pct() > 5.0);
    assert!((p.shift_on + 0.228).abs() < 0.01, "{}", p.shift_on);
    assert!(p.at_shift_on.off / p.target.off > 2.0);
    std::fs::remove_dir_all(build).unwrap();
}
