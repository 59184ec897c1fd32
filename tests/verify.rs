mod common;

use std::path::Path;

use fatgate::cell::catalogue;
use fatgate::verify::bias::{self, Outcome};
use fatgate::verify::capacitance;
use fatgate::verify::variant::Setting;

use common::{INV_4, fixture, folder};

const FITS: &str = "reference,target,width_um,length_um,dvt_v\n\
    sky130_fd_pr__nfet_01v8,sky130_fd_pr__nfet_01v8_lvt,0.65,0.15,-0.103369\n\
    sky130_fd_pr__pfet_01v8,sky130_fd_pr__pfet_01v8_hvt,1,0.15,-0.298877\n";

// the shipped flavour needs no fatgate_ device, so an empty device file serves
fn root(name: &str) -> std::path::PathBuf {
    let root = folder(name);
    let build = root.join("build");
    for folder in ["models", "extracted"] {
        std::fs::create_dir_all(build.join(folder)).unwrap();
    }
    std::fs::write(build.join("fits.csv"), FITS).unwrap();
    std::fs::write(
        build.join("models/fatgate_devices.spice"),
        "* no shifted device\n",
    )
    .unwrap();
    std::fs::copy(fixture(), build.join(format!("extracted/{INV_4}.spice"))).unwrap();
    root
}

fn write(root: &Path, path: &str, text: &str) {
    let path = root.join(path);
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::write(path, text).unwrap();
}

#[test]
fn p_only_bias_is_found_by_length_and_the_delays_still_run() {
    let root = root("verify-bias");
    let drawn = std::fs::read_to_string(fixture()).unwrap();
    let p_only: String = drawn
        .lines()
        .map(|line| {
            if line.contains("pfet") {
                line.replace("l=0.15", "l=0.165")
            } else {
                line.to_string()
            }
        })
        .map(|line| line + "\n")
        .collect();
    write(
        &root,
        &format!("build/netlists/tt_svt_b10/{INV_4}.spice"),
        &p_only,
    );

    let setting = Setting::open(&root).unwrap();
    let cell = catalogue::find(INV_4).unwrap();
    let folder = root.join(bias::FOLDER);
    let mut outcome = Outcome::default();
    bias::target(&setting, &folder, &cell, "tt_svt_b10", &mut outcome).unwrap();
    assert_eq!(
        outcome.mismatches.lengths.len(),
        4,
        "{:?}",
        outcome.mismatches
    );
    assert!(outcome.mismatches.lengths[0].ends_with(": X2 has l=0.15 where 0.165 was expected"));
    assert!(outcome.mismatches.shifts.is_empty());
    assert!(outcome.delays.is_empty(), "{:?}", outcome.delays);
    assert_eq!(outcome.points.len(), 18);
    assert!(
        outcome
            .points
            .iter()
            .all(|point| point.product != point.rewrite)
    );

    let missing = bias::target(&setting, &folder, &cell, "tt_svt_b04", &mut outcome).unwrap_err();
    assert!(
        missing.0.contains(&format!(
            "build/netlists/tt_svt_b04/{INV_4}.spice: cannot read"
        )),
        "{missing}"
    );
    std::fs::remove_dir_all(root).unwrap();
}

fn library(rise: f64, fall: &str) -> String {
    format!(
        "library (\"case\") {{\n  capacitive_load_unit (1, \"pf\");\n  cell (\"{INV_4}\") {{\n    \
         pin (\"A\") {{\n      direction : input;\n      rise_capacitance : {rise};\n      {fall}\n    }}\n    \
         pin (\"Y\") {{\n      direction : output;\n    }}\n  }}\n}}\n"
    )
}

#[test]
fn written_capacitance_is_held_to_a_direct_run() {
    let root = root("verify-capacitance");
    let setting = Setting::open(&root).unwrap();
    let folder = root.join(capacitance::FOLDER);
    let ramp = setting
        .ramp(capacitance::middle_slew(&setting).unwrap())
        .unwrap();

    // 0.0096 pF is the characterised value, 0.0105 pF lies 9% above it
    write(
        &root,
        "build/lib/tt_svt_b00.lib",
        &library(0.0096, "fall_capacitance : 0.0105;"),
    );
    let mut problems = Vec::new();
    let points =
        capacitance::library_points(&setting, &folder, "tt_svt_b00", &ramp, &mut problems).unwrap();
    assert!(problems.is_empty(), "{problems:?}");
    assert_eq!(points.len(), 2);
    assert!(points[0].passes(), "{}", points[0].line());
    assert!(!points[1].passes(), "{}", points[1].line());
    assert!(
        (points[1].error_pct() - 9.4).abs() < 1.0,
        "{}",
        points[1].line()
    );

    write(&root, "build/lib/tt_svt_b00.lib", &library(0.0096, ""));
    let points =
        capacitance::library_points(&setting, &folder, "tt_svt_b00", &ramp, &mut problems).unwrap();
    assert_eq!(points.len(), 1);
    assert_eq!(problems.len(), 1);
    assert!(
        problems[0].contains("tt_svt_b00.lib:4: pin (A): no attribute fall_capacitance"),
        "{problems:?}"
    );

    write(
        &root,
        "build/lib/tt_svt_b00.lib",
        "library (\"case\") {\n  cell (\"x\") {\n",
    );
    let error = capacitance::library_points(&setting, &folder, "tt_svt_b00", &ramp, &mut problems)
        .unwrap_err();
    assert!(error.0.contains("tt_svt_b00.lib"), "{error}");
    std::fs::remove_dir_all(root).unwrap();
}
