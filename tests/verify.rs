mod common;

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use fatgate::cell::catalogue;
use fatgate::liberty::writer::{format_number, rounded};
use fatgate::verify::bias::{self, Outcome};
use fatgate::verify::decks::{self, Channel, Device};
use fatgate::verify::devices::{self, DEVICES, Models};
use fatgate::verify::ladder::{self, FLAVOURS, Probe};
use fatgate::verify::netlist;
use fatgate::verify::ngspice;
use fatgate::verify::variant::{Edge, Setting, Variant};
use fatgate::verify::{capacitance, fits, leakage, power};

use common::{INV_4, fixture, folder};

// the design's probe values, where the solving starts
const N_START: (f64, f64) = (-0.0986, 1.102);
const P_START: (f64, f64) = (-0.3432, 1.377);

const FIT_TOLERANCE: f64 = 1e-4;
const FIT_TRIES: usize = 10;
const RUNG_TOLERANCE_V: f64 = 0.05e-3;
const RUNG_TRIES: usize = 12;

struct Geometry {
    channel: Channel,
    width_um: f64,
    length_um: f64,
}

const GEOMETRIES: [Geometry; 2] = [
    Geometry {
        channel: Channel::N,
        width_um: 0.65,
        length_um: 0.15,
    },
    Geometry {
        channel: Channel::P,
        width_um: 1.0,
        length_um: 0.15,
    },
];

struct Pair {
    reference: &'static str,
    target: &'static str,
    width_um: f64,
    length_um: f64,
    dvt: f64,
    mu: f64,
}

struct Rung {
    flavour: &'static str,
    channel: Channel,
    width_um: f64,
    length_um: f64,
    dvt: f64,
    target_v: f64,
    reached_v: f64,
}

struct Good {
    pairs: Vec<Pair>,
    rungs: Vec<Rung>,
}

// ln of fitted over real, for Ion and Ioff
fn log_errors(models: &Models, deck: &Path, pair: &Pair, dvt: f64, mu: f64) -> [f64; 2] {
    let device = Device {
        fitted: pair.reference,
        real: pair.target,
        width_um: pair.width_um,
        length_um: pair.length_um,
        dvt,
        mu,
    };
    let text = decks::device_deck(&models.preamble, &models.devices, &device).unwrap();
    let output = ngspice::run(deck, &text).unwrap();
    let values = ngspice::values(&output, &decks::DEVICE_VALUES).unwrap();
    [(values[0] / values[2]).ln(), (values[1] / values[3]).ln()]
}

// Newton steps on both logarithmic errors, the slopes taken by forward differences
fn solve_pair(models: &Models, folder: &Path, mut pair: Pair) -> Pair {
    let deck = folder.join(format!("{}.sp", pair.target));
    let (step_dvt, step_mu) = (1e-3, 1e-3);
    for tried in 0..FIT_TRIES {
        let errors = log_errors(models, &deck, &pair, pair.dvt, pair.mu);
        println!(
            "fit {} step {tried}: dvt {:.4} mV, mu {:.5}, Ion {:+.4}%, Ioff {:+.4}%",
            pair.target,
            pair.dvt * 1e3,
            pair.mu,
            errors[0].exp_m1() * 1e2,
            errors[1].exp_m1() * 1e2
        );
        if errors.iter().all(|error| error.abs() < FIT_TOLERANCE) {
            return pair;
        }
        let by_dvt = log_errors(models, &deck, &pair, pair.dvt + step_dvt, pair.mu);
        let by_mu = log_errors(models, &deck, &pair, pair.dvt, pair.mu + step_mu);
        let slope =
            |shifted: [f64; 2], index: usize, step: f64| (shifted[index] - errors[index]) / step;
        let (a, b) = (slope(by_dvt, 0, step_dvt), slope(by_mu, 0, step_mu));
        let (c, d) = (slope(by_dvt, 1, step_dvt), slope(by_mu, 1, step_mu));
        let determinant = a * d - b * c;
        pair.dvt -= (d * errors[0] - b * errors[1]) / determinant;
        pair.mu -= (a * errors[1] - c * errors[0]) / determinant;
    }
    panic!("{}: no fit within {FIT_TRIES} Newton steps", pair.target);
}

// secant steps on each synthetic rung of a channel, all rungs in one sweep a step
fn solve_channel(models: &Models, folder: &Path, geometry: &Geometry) -> Vec<Rung> {
    let channel = geometry.channel;
    let name = ladder::channel_name(channel);
    let sweep = |label: &str, probes: &[Probe]| -> Vec<f64> {
        let deck = folder.join(format!("{name}_{label}.sp"));
        ladder::thresholds(
            models,
            &deck,
            channel,
            geometry.width_um,
            geometry.length_um,
            probes,
        )
        .unwrap()
    };
    let foundry = sweep(
        "foundry",
        &[
            Probe {
                model: ladder::svt_device(channel).to_string(),
                dvt: None,
            },
            Probe {
                model: ladder::lvt_device(channel).to_string(),
                dvt: None,
            },
        ],
    );
    let (svt_v, lvt_v) = (foundry[0], foundry[1]);
    println!(
        "ladder {name}: V_S {:.4} mV, V_L {:.4} mV, D {:.4} mV",
        svt_v * 1e3,
        lvt_v * 1e3,
        (svt_v - lvt_v) * 1e3
    );

    // dvt adds to VTH0, which is negative on the p channel
    let sign = match channel {
        Channel::N => 1.0,
        Channel::P => -1.0,
    };
    let synthetic: Vec<&str> = FLAVOURS
        .into_iter()
        .filter(|flavour| !ladder::is_foundry(flavour))
        .collect();
    let targets: Vec<f64> = synthetic
        .iter()
        .map(|flavour| ladder::target(flavour, svt_v, lvt_v).unwrap())
        .collect();
    let bases: Vec<f64> = synthetic
        .iter()
        .map(|flavour| {
            if ladder::rule_device(flavour, channel) == ladder::svt_device(channel) {
                svt_v
            } else {
                lvt_v
            }
        })
        .collect();
    let models_of: Vec<String> = synthetic
        .iter()
        .map(|flavour| decks::product_name(ladder::rule_device(flavour, channel)).unwrap())
        .collect();
    let measure = |label: &str, shifts: &[f64]| -> Vec<f64> {
        let probes: Vec<Probe> = models_of
            .iter()
            .zip(shifts)
            .map(|(model, dvt)| Probe {
                model: model.clone(),
                dvt: Some(*dvt),
            })
            .collect();
        sweep(label, &probes)
    };

    let mut previous: Vec<f64> = targets
        .iter()
        .zip(&bases)
        .map(|(target, base)| sign * (target - base))
        .collect();
    let mut previous_reached = measure("start", &previous);
    let mut shifts: Vec<f64> = previous.iter().map(|dvt| dvt * 1.1).collect();
    for tried in 0..RUNG_TRIES {
        let reached = measure(&format!("step{tried}"), &shifts);
        let errors: Vec<f64> = reached
            .iter()
            .zip(&targets)
            .map(|(reached, target)| reached - target)
            .collect();
        if errors.iter().all(|error| error.abs() < RUNG_TOLERANCE_V) {
            return synthetic
                .iter()
                .enumerate()
                .map(|(at, flavour)| {
                    println!(
                        "ladder {flavour} {name}: dvt {:+.4} mV, target {:.4} mV, reached {:.4} mV after {} sweeps",
                        shifts[at] * 1e3,
                        targets[at] * 1e3,
                        reached[at] * 1e3,
                        tried + 2
                    );
                    Rung {
                        flavour,
                        channel,
                        width_um: geometry.width_um,
                        length_um: geometry.length_um,
                        dvt: shifts[at],
                        target_v: targets[at],
                        reached_v: reached[at],
                    }
                })
                .chain(
                    [("svt", svt_v), ("lvt", lvt_v)].map(|(flavour, threshold)| Rung {
                        flavour,
                        channel,
                        width_um: geometry.width_um,
                        length_um: geometry.length_um,
                        dvt: 0.0,
                        target_v: threshold,
                        reached_v: threshold,
                    }),
                )
                .collect();
        }
        let next: Vec<f64> = (0..shifts.len())
            .map(|at| {
                let slope = (reached[at] - previous_reached[at]) / (shifts[at] - previous[at]);
                if errors[at].abs() < RUNG_TOLERANCE_V || slope == 0.0 {
                    shifts[at]
                } else {
                    shifts[at] - errors[at] / slope
                }
            })
            .collect();
        previous = shifts;
        previous_reached = reached;
        shifts = next;
    }
    panic!("ladder {name}: no rung within {RUNG_TOLERANCE_V} V after {RUNG_TRIES} sweeps");
}

// solved once, from verify's own decks, for every test here
fn good() -> &'static Good {
    static GOOD: OnceLock<Good> = OnceLock::new();
    GOOD.get_or_init(|| {
        let root = folder("verify-solve");
        let models = devices::prepare(&root).unwrap();
        let solving = root.join("build/verify/solve");
        let pairs = vec![
            solve_pair(
                &models,
                &solving,
                Pair {
                    reference: "sky130_fd_pr__nfet_01v8",
                    target: "sky130_fd_pr__nfet_01v8_lvt",
                    width_um: 0.65,
                    length_um: 0.15,
                    dvt: N_START.0,
                    mu: N_START.1,
                },
            ),
            solve_pair(
                &models,
                &solving,
                Pair {
                    reference: "sky130_fd_pr__pfet_01v8",
                    target: "sky130_fd_pr__pfet_01v8_hvt",
                    width_um: 1.0,
                    length_um: 0.15,
                    dvt: P_START.0,
                    mu: P_START.1,
                },
            ),
        ];
        let rungs = GEOMETRIES
            .iter()
            .flat_map(|geometry| solve_channel(&models, &solving, geometry))
            .collect();
        std::fs::remove_dir_all(root).unwrap();
        Good { pairs, rungs }
    })
}

fn fits_csv(pairs: &[Pair], n_sign: f64) -> String {
    let mut text = String::from("reference,target,study_dvt_v,width_um,length_um,dvt_v,mu\n");
    for pair in pairs {
        let sign = if pair.reference.contains("nfet") {
            n_sign
        } else {
            1.0
        };
        text.push_str(&format!(
            "{},{},-0.1,{},{},{:.7},{:.7}\n",
            pair.reference,
            pair.target,
            pair.width_um,
            pair.length_um,
            sign * pair.dvt,
            pair.mu
        ));
    }
    text
}

fn ladder_csv(rungs: &[Rung], sign: f64) -> String {
    let mut text = ladder::COLUMNS.join(",");
    text.push('\n');
    for rung in rungs {
        text.push_str(&format!(
            "{},{},{},{},{},{:.7},{:.7},{:.7}\n",
            rung.flavour,
            ladder::channel_name(rung.channel),
            ladder::rule_device(rung.flavour, rung.channel),
            rung.width_um,
            rung.length_um,
            sign * rung.dvt + 0.0,
            rung.target_v,
            rung.reached_v
        ));
    }
    text
}

fn root(name: &str) -> PathBuf {
    let good = good();
    let root = folder(name);
    let build = root.join("build");
    std::fs::create_dir_all(build.join("extracted")).unwrap();
    std::fs::write(build.join("fits.csv"), fits_csv(&good.pairs, 1.0)).unwrap();
    std::fs::write(build.join("ladder.csv"), ladder_csv(&good.rungs, 1.0)).unwrap();
    std::fs::copy(fixture(), build.join(format!("extracted/{INV_4}.spice"))).unwrap();
    root
}

fn write(root: &Path, path: &str, text: &str) {
    let path = root.join(path);
    std::fs::create_dir_all(path.parent().unwrap()).unwrap();
    std::fs::write(path, text).unwrap();
}

#[test]
fn unshifted_copy_carries_the_kit_device_current() {
    let root = folder("verify-copy");
    let models = devices::prepare(&root).unwrap();
    let mut text = decks::head(
        "verify copy: kit against copy",
        &models.preamble,
        &models.devices,
    );
    text.push_str("vrail rail 0 1.8\nvhalf half 0 0.7\n");
    let mut names = Vec::new();
    for (index, device) in DEVICES.iter().enumerate() {
        let base = device.strip_prefix("sky130_fd_pr__").unwrap();
        let (drain, gate, source) = match decks::channel(device).unwrap() {
            Channel::N => ("rail", "half", "0"),
            Channel::P => ("0", "half", "rail"),
        };
        for (role, model, extra) in [
            ("kit", device.to_string(), ""),
            ("copy", format!("fatgate_{base}"), ""),
            ("named", format!("fatgate_{base}"), " dvt=0 mu=1"),
        ] {
            text.push_str(&format!(
                "v{role}_{index} {drain} d_{role}_{index} 0\nx{role}_{index} d_{role}_{index} {gate} {source} {source} {model} w=1 l=0.5{extra}\n"
            ));
            names.push(format!("i_{role}_{index}"));
        }
    }
    text.push_str(".control\nop\n");
    for index in 0..DEVICES.len() {
        for role in ["kit", "copy", "named"] {
            text.push_str(&format!("let i_{role}_{index} = abs(i(v{role}_{index}))\n"));
        }
        for role in ["copy", "named"] {
            text.push_str(&format!(
                "let d_{role}_{index} = abs(i(v{role}_{index}) - i(vkit_{index}))\n"
            ));
            names.push(format!("d_{role}_{index}"));
        }
    }
    text.push_str(&format!("print {}\n.endc\n.end\n", names.join(" ")));
    let output = ngspice::run(&root.join("build/verify/copy/copy.sp"), &text).unwrap();
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let values = ngspice::values(&output, &refs).unwrap();
    let value = |name: String| values[names.iter().position(|found| *found == name).unwrap()];
    for (index, device) in DEVICES.iter().enumerate() {
        let kit = value(format!("i_kit_{index}"));
        let copy = value(format!("i_copy_{index}"));
        let differences = [
            value(format!("d_copy_{index}")),
            value(format!("d_named_{index}")),
        ];
        println!(
            "{device}: kit {kit:e} A, copy {copy:e} A, differences {:e} and {:e} A",
            differences[0], differences[1]
        );
        assert!(kit > 1e-9, "{device}: {kit:e}");

        // the two circuits differ in the solver's rounding only
        for difference in differences {
            assert!(difference <= 1e-9 * kit, "{device}: {difference:e} A");
        }
    }
    std::fs::remove_dir_all(root).unwrap();
}

#[test]
fn fits_pass_with_the_solved_steps_and_fail_with_the_mirrored_n_step() {
    let root = root("verify-fits");
    let outcomes = fits::measure(&root).unwrap();
    print!("{}", fits::table(&fits::rows(&outcomes)));
    assert_eq!(outcomes.len(), 2);
    for outcome in &outcomes {
        assert!(outcome.passes(), "{}: {}", outcome.label, outcome.errors());
    }
    assert!(fits::run(&root).is_ok());

    // the reversed-sign fault's case, with the n-channel step applied the wrong way
    write(&root, "build/fits.csv", &fits_csv(&good().pairs, -1.0));
    let outcomes = fits::measure(&root).unwrap();
    print!("{}", fits::table(&fits::rows(&outcomes)));
    assert!(!outcomes[0].passes(), "{}", outcomes[0].errors());
    assert!(outcomes[1].passes(), "{}", outcomes[1].errors());
    let error = fits::run(&root).unwrap_err();
    assert!(
        error
            .0
            .starts_with("verify fits failed: nfet_01v8 to nfet_01v8_lvt misses: Ion "),
        "{error}"
    );

    write(
        &root,
        "build/fits.csv",
        "reference,target,width_um,length_um,dvt_v\n",
    );
    let error = fits::run(&root).unwrap_err();
    assert!(
        error.0.ends_with("build/fits.csv:1: no column mu"),
        "{error}"
    );
    std::fs::remove_dir_all(root).unwrap();
}

#[test]
fn ladder_passes_with_the_solved_shifts_and_fails_with_every_sign_reversed() {
    let root = root("verify-ladder");
    let readings = ladder::measure(&root).unwrap();
    print!("{}", ladder::table(&readings));
    assert_eq!(readings.len(), 14);
    assert!(
        ladder::reasons(&readings).is_empty(),
        "{:?}",
        ladder::reasons(&readings)
    );
    assert!(ladder::run(&root).is_ok());
    let written = std::fs::read_to_string(root.join("build/verify/ladder/ladder.csv")).unwrap();
    assert_eq!(written.lines().count(), 15);

    write(&root, "build/ladder.csv", &ladder_csv(&good().rungs, -1.0));
    let readings = ladder::measure(&root).unwrap();
    print!("{}", ladder::table(&readings));
    for reading in &readings {
        assert_eq!(
            reading.passes(),
            reading.rung.is_foundry(),
            "{}",
            reading.rung.name()
        );
    }
    let error = ladder::run(&root).unwrap_err();
    assert!(
        error
            .0
            .starts_with("verify ladder failed: 10 of 10 synthetic rungs beyond 1 mV, worst "),
        "{error}"
    );
    std::fs::remove_dir_all(root).unwrap();
}

// the product writes dvt with six decimals
fn as_product(text: &str) -> String {
    text.split('\n')
        .map(|line| match line.find(" dvt=") {
            Some(at) => {
                let value: f64 = line[at + 5..].parse().unwrap();
                format!("{} dvt={value:.6}", &line[..at])
            }
            None => line.to_string(),
        })
        .collect::<Vec<String>>()
        .join("\n")
}

fn product(setting: &Setting, corner: &str) -> String {
    let drawn = std::fs::read_to_string(fixture()).unwrap();
    let variant = Variant::of(corner, &setting.rungs).unwrap();
    as_product(&variant.netlist(&drawn, "fixture", INV_4, INV_4).unwrap())
}

#[test]
fn synthetic_corner_passes_and_p_only_bias_is_found_by_length() {
    let root = root("verify-bias");
    let setting = Setting::open(&root).unwrap();
    let cell = catalogue::find(INV_4).unwrap();
    let folder = root.join(bias::FOLDER);

    // a product netlist that follows the rule
    write(
        &root,
        &format!("build/netlists/tt_hsvt_b10/{INV_4}.spice"),
        &product(&setting, "tt_hsvt_b10"),
    );
    let mut outcome = Outcome::default();
    bias::target(&setting, &folder, &cell, "tt_hsvt_b10", &mut outcome).unwrap();
    assert_eq!(outcome.mismatches, bias::Mismatches::default());
    assert!(outcome.delays.is_empty(), "{:?}", outcome.delays);
    assert_eq!(outcome.points.len(), 18);
    assert!(outcome.reasons().is_empty(), "{:?}", outcome.reasons());

    // the p-only bias fault at the rung it was shown on
    let p_only: String = product(&setting, "tt_hhvt_b10")
        .lines()
        .map(|line| {
            if line.contains("nfet") {
                line.replace("l=0.165", "l=0.15")
            } else {
                line.to_string()
            }
        })
        .map(|line| line + "\n")
        .collect();
    let transistors = netlist::transistors(&p_only, "p_only").unwrap();
    assert_eq!(
        transistors
            .iter()
            .filter(|transistor| transistor.length_um == 0.15)
            .count(),
        4
    );
    write(
        &root,
        &format!("build/netlists/tt_hhvt_b10/{INV_4}.spice"),
        &p_only,
    );
    let mut outcome = Outcome::default();
    bias::target(&setting, &folder, &cell, "tt_hhvt_b10", &mut outcome).unwrap();
    assert_eq!(
        outcome.mismatches.lengths.len(),
        4,
        "{:?}",
        outcome.mismatches
    );
    assert!(outcome.mismatches.lengths[0].ends_with(": X2 has l=0.15 where 0.165 was expected"));
    assert!(
        outcome.mismatches.shifts.is_empty(),
        "{:?}",
        outcome.mismatches
    );
    assert!(outcome.delays.is_empty(), "{:?}", outcome.delays);
    assert_eq!(outcome.points.len(), 18);
    for point in &outcome.points {
        println!("{}", point.line());
    }
    let worst = outcome.worst().unwrap();
    println!(
        "p-only bias at tt_hhvt_b10, worst delay point: {}",
        worst.line()
    );

    // the delay catch rests on the slowest input with the lightest load
    assert!(!worst.passes());
    assert_eq!(
        (worst.edge, worst.slew, worst.load),
        (Edge::Fall, 1.5e-9, 0.5e-15)
    );
    assert!(
        outcome.reasons()[0].starts_with("delay: "),
        "{:?}",
        outcome.reasons()
    );

    let missing = bias::target(&setting, &folder, &cell, "tt_hhvt_b04", &mut outcome).unwrap_err();
    assert!(
        missing.0.contains(&format!(
            "build/netlists/tt_hhvt_b04/{INV_4}.spice: cannot read"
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

fn inverter_library(states: [(&str, f64); 2]) -> String {
    let groups: String = states
        .iter()
        .map(|(when, value)| {
            format!(
                "    leakage_power () {{\n      when : \"{when}\";\n      value : {};\n    }}\n",
                format_number(*value)
            )
        })
        .collect();
    let mean = (rounded(states[0].1) + rounded(states[1].1)) / 2.0;
    format!(
        "library (\"case\") {{\n  leakage_power_unit : \"1nW\";\n  cell (\"{INV_4}\") {{\n    \
         cell_leakage_power : {};\n{groups}    \
         pin (\"A\") {{\n      direction : input;\n    }}\n    \
         pin (\"Y\") {{\n      direction : output;\n    }}\n  }}\n}}\n",
        format_number(mean)
    )
}

fn leakage_states(text: &str, direct: &[[f64; 2]]) -> Vec<leakage::State> {
    let written = leakage::read_library(text, "tt_svt_b00.lib")
        .unwrap()
        .pop()
        .unwrap()
        .unwrap();
    assert!(written.problems.is_empty(), "{:?}", written.problems);
    let (states, problems) = leakage::compare("tt_svt_b00", &written, direct);
    assert!(problems.is_empty(), "{problems:?}");
    states
}

#[test]
fn written_leakage_is_held_to_a_direct_run() {
    let root = root("verify-leakage");
    let setting = Setting::open(&root).unwrap();
    let folder = root.join(leakage::FOLDER);
    let placeholder = inverter_library([("!A", 1.0), ("A", 1.0)]);
    let written = leakage::read_library(&placeholder, "tt_svt_b00.lib")
        .unwrap()
        .pop()
        .unwrap()
        .unwrap();
    let direct = leakage::direct(&setting, &folder, "tt_svt_b00", &written).unwrap();
    assert_eq!(direct.len(), 2);
    let [low, high] = [direct[0][0] / 1e-9, direct[1][0] / 1e-9];

    // the direct values as written pass, exchanged they fail, and a doubled state fails alone
    let states = leakage_states(&inverter_library([("!A", low), ("A", high)]), &direct);
    assert!(
        states
            .iter()
            .all(|state| state.passes() && state.gmin_agrees()),
        "{states:?}"
    );
    let states = leakage_states(&inverter_library([("!A", high), ("A", low)]), &direct);
    assert!(states.iter().all(|state| !state.passes()), "{states:?}");
    let states = leakage_states(&inverter_library([("!A", low), ("A", 2.0 * high)]), &direct);
    assert!(states[0].passes() && !states[1].passes(), "{states:?}");

    // the whole check, with one library of the two CI corners missing
    let error = leakage::measure(&root, &fatgate::verify::Scope::default()).unwrap_err();
    assert!(error.0.contains("build/lib: cannot list"), "{error}");
    write(
        &root,
        "build/lib/tt_svt_b00.lib",
        &inverter_library([("!A", low), ("A", high)]),
    );
    let outcome = leakage::measure(&root, &fatgate::verify::Scope::default()).unwrap();
    assert_eq!(outcome.states.len(), 2);
    assert!(outcome.states.iter().all(leakage::State::passes));
    assert_eq!(outcome.problems.len(), 1, "{:?}", outcome.problems);
    assert!(
        outcome.problems[0].ends_with("build/lib: no library of tt_hsvt_b10"),
        "{:?}",
        outcome.problems
    );
    let csv = std::fs::read_to_string(root.join(leakage::RESULT)).unwrap();
    assert_eq!(csv.lines().count(), 3, "{csv}");
    assert!(
        csv.lines()
            .nth(2)
            .unwrap()
            .starts_with(&format!("tt_svt_b00,{INV_4},A,")),
        "{csv}"
    );

    // a missing netlist fails the run
    std::fs::remove_file(root.join(format!("build/extracted/{INV_4}.spice"))).unwrap();
    let error = leakage::direct(&setting, &folder, "tt_svt_b00", &written).unwrap_err();
    assert!(error.0.contains("cannot read"), "{error}");
    std::fs::remove_dir_all(root).unwrap();
}

fn geometric(first: f64, last: f64) -> Vec<f64> {
    let ratio = (last / first).powf(1.0 / 14.0);
    (0..15).map(|at| if at == 14 { last } else { first * ratio.powi(at) }).collect()
}

fn rows(values: &[Vec<f64>]) -> String {
    values
        .iter()
        .map(|row| format!("\"{}\"", row.iter().map(|value| format!("{value:.9e}")).collect::<Vec<_>>().join(", ")))
        .collect::<Vec<_>>()
        .join(", ")
}

fn joined(values: &[f64]) -> String {
    values.iter().map(|value| format!("{value:.9e}")).collect::<Vec<_>>().join(", ")
}

// an inv_4 whose energy tables hold, at the four corners around each point, the value given there
fn energy_library(slews: &[f64], loads: &[f64], rise: &[Vec<f64>], fall: &[Vec<f64>]) -> String {
    let table = |name: &str, values: &[Vec<f64>]| {
        format!("        {name} (\"p\") {{ index_1 (\"{}\"); index_2 (\"{}\"); values ({}); }}\n", joined(slews), joined(loads), rows(values))
    };
    format!(
        "library (\"case\") {{\n  time_unit : \"1ns\";\n  voltage_unit : \"1V\";\n  capacitive_load_unit (1, \"pf\");\n  cell (\"{INV_4}\") {{\n    \
         pin (\"A\") {{\n      direction : input;\n    }}\n    pin (\"Y\") {{\n      direction : output;\n      internal_power () {{\n        related_pin : \"A\";\n{}{}      }}\n    }}\n  }}\n}}\n",
        table("rise_power", rise),
        table("fall_power", fall)
    )
}

fn corners_around(values: &mut [Vec<f64>], slews: &[f64], loads: &[f64], slew: f64, load: f64, value: f64) {
    let row = slews.iter().rposition(|point| *point < slew).unwrap();
    let column = loads.iter().rposition(|point| *point < load).unwrap();
    for (r, c) in [(row, column), (row + 1, column), (row, column + 1), (row + 1, column + 1)] {
        values[r][c] = value;
    }
}

#[test]
fn written_energy_is_held_to_a_direct_run() {
    let root = root("verify-power");
    let setting = Setting::open(&root).unwrap();
    let folder = root.join(power::FOLDER);
    let slews = geometric(0.01, 1.5);
    let loads = geometric(0.0005, 0.4);
    let flat = vec![vec![0.01; 15]; 15];
    let placeholder = energy_library(&slews, &loads, &flat, &flat);
    let written = power::read_library(&placeholder, "tt_svt_b00.lib").unwrap().pop().unwrap().unwrap();
    let (cell, logic) = power::prepare(&setting, &folder, "tt_svt_b00", INV_4).unwrap();
    let mut problems = Vec::new();
    let points = power::plan(&cell, &written, &logic, &mut problems).unwrap();
    assert!(problems.is_empty(), "{problems:?}");
    assert_eq!(points.len(), 3);
    let results = power::run_points(&setting, &points);

    // the output rises with the input falling, the fine run's values in pJ
    let (mut rise, mut fall) = (flat.clone(), flat.clone());
    for (placed, result) in points.iter().zip(&results) {
        let drawn = result.as_ref().unwrap()[1][0];
        let load = placed.load.unwrap();
        println!("inv_4 at {:.4} ns and {:.4} fF: rising output {:.4} fJ, falling output {:.4} fJ", placed.slew, load * 1e3, drawn.fall * 1e15, drawn.rise * 1e15);
        corners_around(&mut rise, &slews, &loads, placed.slew, load, drawn.fall / 1e-12);
        corners_around(&mut fall, &slews, &loads, placed.slew, load, drawn.rise / 1e-12);
    }
    let judged = |text: &str| {
        let written = power::read_library(text, "tt_svt_b00.lib").unwrap().pop().unwrap().unwrap();
        let mut outcome = power::Outcome::default();
        power::compare("tt_svt_b00", &cell.spec, &written, &logic, &points, results.clone(), &mut outcome);
        for entry in &outcome.entries {
            println!("{}", entry.line());
        }
        outcome
    };

    // the direct values as written pass, exchanged they fail, and a doubled rise fails alone
    let outcome = judged(&energy_library(&slews, &loads, &rise, &fall));
    assert!(outcome.problems.is_empty(), "{:?}", outcome.problems);
    assert_eq!(outcome.entries.len(), 6);
    assert!(outcome.entries.iter().all(|entry| entry.passes() && entry.steps_agree()));
    let outcome = judged(&energy_library(&slews, &loads, &fall, &rise));
    assert!(outcome.entries.iter().all(|entry| !entry.passes()), "{:?}", outcome.entries);
    let doubled: Vec<Vec<f64>> = rise.iter().map(|row| row.iter().map(|value| 2.0 * value).collect()).collect();
    let outcome = judged(&energy_library(&slews, &loads, &doubled, &fall));
    for entry in &outcome.entries {
        assert_eq!(entry.passes(), entry.table == "fall_power", "{}", entry.line());
    }
    let missing = energy_library(&slews, &loads, &rise, &fall).replace("related_pin : \"A\";", "related_pin : \"A\"; when : \"A\";");
    let outcome = judged(&missing);
    assert!(outcome.entries.is_empty());
    assert_eq!(outcome.problems.len(), 2, "{:?}", outcome.problems);
    assert!(outcome.problems[0].contains("no internal_power of pin Y related to A without when"), "{:?}", outcome.problems);

    // the whole check, narrowed to the one library that stands
    write(&root, "build/lib/tt_svt_b00.lib", &energy_library(&slews, &loads, &rise, &fall));
    let narrow = fatgate::verify::Scope::new(vec![INV_4.to_string()], vec!["tt_svt_b00".to_string()]).unwrap();
    let outcome = power::measure(&root, &narrow).unwrap();
    assert!(outcome.problems.is_empty(), "{:?}", outcome.problems);
    assert_eq!(outcome.entries.len(), 6);
    assert!(outcome.entries.iter().all(|entry| entry.passes()));
    let csv = std::fs::read_to_string(root.join(power::RESULT)).unwrap();
    assert_eq!(csv.lines().count(), 7, "{csv}");
    let outcome = power::measure(&root, &fatgate::verify::Scope::default()).unwrap();
    assert!(outcome.problems.iter().any(|problem| problem.ends_with("build/lib: no library of tt_hsvt_b10")), "{:?}", outcome.problems);

    // a missing netlist fails the cell
    std::fs::remove_file(root.join(format!("build/extracted/{INV_4}.spice"))).unwrap();
    let error = power::prepare(&setting, &folder, "tt_svt_b00", INV_4).err().unwrap();
    assert!(error.0.contains("cannot read"), "{error}");
    std::fs::remove_dir_all(root).unwrap();
}
