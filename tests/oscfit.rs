mod common;

use std::path::Path;

use fatgate::build::SHIFTED_DEVICES;
use fatgate::flavour::devices::shifted_devices;
use fatgate::flavour::ladder::{CHANNELS, Channel, Corner, Flavour, LADDER, Ladder, Rung};
use fatgate::osc::fit::{CI_GRID, Curves};
use fatgate::osc::shift::{self, Plan, Rig, Ring};

use common::{INV_4, VDD, folder, inverter, pool, preamble, section};

// three stages keep the runs short; the product's rings have eleven
const STAGES: usize = 3;

// the foundry rungs call the kit's devices with no dvt, and only they run here; the synthetic
// rungs carry made-up shifts so that the ladder is whole
fn ladder() -> Ladder {
    let mut rungs = Vec::new();
    for channel in CHANNELS {
        for (index, flavour) in LADDER.into_iter().enumerate() {
            let dvt = if flavour.is_foundry() { 0.0 } else { 0.01 * (index as f64 + 1.0) * shift::sign(channel) };
            rungs.push(Rung {
                flavour,
                channel,
                device: channel.device(flavour).to_string(),
                width_um: if channel == Channel::N { 0.65 } else { 1.0 },
                length_um: 0.15,
                dvt,
                target_v: 0.5,
                reached_v: 0.5,
            });
        }
    }
    Ladder::new(rungs).unwrap()
}

fn rig(build: &Path) -> Rig {
    let devices = build.join("fatgate_devices.spice");
    std::fs::write(&devices, shifted_devices(&section(), &SHIFTED_DEVICES).unwrap()).unwrap();
    Rig { folder: build.join("osc"), preamble: preamble(), devices, ladder: ladder(), drawn: vec![inverter()], thresholds: [20.0, 50.0, 80.0] }
}

fn ring(corner: &str) -> Ring {
    Ring { cell: INV_4, corner: Corner::parse(corner).unwrap(), stages: STAGES, vdd: VDD, temp: 25.0 }
}

#[test]
fn known_shifts_are_recovered_and_a_doubled_or_reversed_shift_misses_the_direct_run() {
    let build = folder("oscfit-known");
    let (rig, pool) = (rig(&build), pool(&build, 2));
    let plan = Plan {
        rings: vec![("inv_4_svt".to_string(), ring("tt_svt_b00")), ("inv_4_lvt".to_string(), ring("tt_lvt_b00"))],
        shifts: vec![(Flavour::Svt, 17.0), (Flavour::Lvt, -23.0)],
    };
    let rows = shift::synthesise(&rig, &pool, &plan).unwrap();
    let fitted = shift::fit_rows(&rig, &pool, rows, &CI_GRID, Some(&plan.shifts)).unwrap();
    assert!(fitted.failures().is_empty(), "{:?}", fitted.failures());
    assert_eq!(fitted.flavours.len(), 2);
    for flavour in &fitted.flavours {
        let solution = flavour.solution.as_ref().unwrap();
        let known = flavour.known.unwrap();
        assert!((known - solution.shift).abs() < 1.0, "{}: {} against {known}", flavour.flavour.name(), solution.shift);
        let direct = flavour.check.as_ref().unwrap().as_ref().unwrap();
        assert!(direct.passes(), "{direct:?}");
        assert_eq!(direct.shift, solution.shift);

        // the same ring at twice the fitted shift and at its negative lies outside the check's bound
        let row = &fitted.rows[direct.row];
        let curves: &Curves = fitted.curves(&Ring::of(row));
        let points = [(Ring::of(row), 2.0 * solution.shift), (Ring::of(row), -solution.shift)];
        for (point, run) in points.iter().zip(rig.run(&pool, &points)) {
            let wrong = shift::check(curves, direct.row, solution.shift, &run.unwrap()).unwrap();
            assert!(!wrong.passes(), "{} at {} mV: {wrong:?}", flavour.flavour.name(), point.1);
        }
    }

    // the model falls as abs(Vth) rises, in both channels together
    for (ring, runs, _) in &fitted.models {
        for pair in runs.windows(2) {
            assert!(pair[1].1.frequency < pair[0].1.frequency && pair[1].1.current < pair[0].1.current, "{}", ring.describe());
        }
    }
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn a_shift_past_the_grid_is_refused() {
    let build = folder("oscfit-past");
    let (rig, pool) = (rig(&build), pool(&build, 2));
    let plan = Plan { rings: vec![("inv_4_svt_past".to_string(), ring("tt_svt_b00"))], shifts: vec![(Flavour::Svt, 47.0)] };
    let rows = shift::synthesise(&rig, &pool, &plan).unwrap();
    let fitted = shift::fit_rows(&rig, &pool, rows, &CI_GRID, None).unwrap();
    let failures = fitted.failures();
    assert_eq!(failures.len(), 1, "{failures:?}");
    assert!(failures[0].starts_with("the fit of svt failed: the fit runs to the end of the grid at +40 mV"), "{}", failures[0]);
    assert!(failures[0].ends_with("is not extrapolated"), "{}", failures[0]);
    assert!(fitted.flavours[0].check.is_none());
    std::fs::remove_dir_all(build).unwrap();
}
