mod common;

use std::path::{Path, PathBuf};

use fatgate::cell::measure::Edge;
use fatgate::liberty::reader::{Extent, Group, read};
use fatgate::osc::chain::{self, Inputs};
use fatgate::osc::hand::{self, Units};
use fatgate::osc::ring::{self, Stage, TIES, Tie};
use fatgate::osc::run::{self, Levels};
use fatgate::spice::pool::Session;

use common::{INV_4, VDD, deck, fixture, folder, inverter, pool, preamble};

const LEVELS: Levels = Levels { low: 0.36, middle: 0.9, high: 1.44 };
const UNITS: Units = Units { time: 1e-9, capacitance: 1e-12 };

fn sample(corner: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty").join(format!("{corner}.lib"))
}

fn library(corner: &str) -> Group {
    read(&sample(corner), Extent::Whole).unwrap()
}

// the extracted inv_4 of the fixtures with the kit's own devices
fn inverter_ring(stages: usize) -> String {
    let tie = ring::tie(INV_4).unwrap();
    let body = ring::body(&tie, &inverter().ports, "Y", stages, VDD).unwrap();
    let text = format!(".include \"{}\"\n.option klu reltol=1e-4 method=gear\n{body}", fixture().display());
    deck("inv_4 ring", &preamble(), &text)
}

#[test]
fn a_ring_of_three_inverters_oscillates_steadily() {
    let build = folder("rings-three");
    let pool = pool(&build, 1);
    let deck = inverter_ring(3);
    let figures = pool
        .run(vec![("ring of three".to_string(), move |session: &mut Session| run::oscillate(session, deck, 3, LEVELS, VDD))])
        .pop()
        .unwrap()
        .unwrap();
    assert_eq!(figures.periods.len(), run::MEASURED);
    assert!(figures.spread < run::SPREAD, "{figures:?}");

    // three stages of about 36 ps each way, from the 11-stage ring's 797 ps at the same load
    let period = figures.period();
    assert!(period > 150e-12 && period < 300e-12, "{period:e}");
    assert!(figures.current > 100e-6 && figures.current < 2e-3, "{:e}", figures.current);
    assert!(figures.step <= run::LARGEST_STEP);
    std::fs::remove_dir_all(build).unwrap();
}

// parity is checked before a run, so this ring of two is built past it on purpose
#[test]
fn a_ring_that_latches_fails_with_its_waveform() {
    let build = folder("rings-latch");
    let pool = pool(&build, 1);
    let deck = inverter_ring(2);
    let cause = pool
        .run(vec![("ring of two".to_string(), move |session: &mut Session| run::oscillate(session, deck, 2, LEVELS, VDD))])
        .pop()
        .unwrap()
        .unwrap_err();
    assert!(cause.0.contains("probe: no oscillation: v(n0) rose 0 times in 64.0 ns, ranging from "), "{cause}");
    std::fs::remove_dir_all(build).unwrap();
}

#[test]
fn every_tie_passes_the_parity_check_of_both_samples() {
    for corner in ["tt_svt_b00", "tt_hsvt_b10"] {
        let library = library(corner);
        for tie in TIES {
            let stage = ring::stage(&library, &tie, ring::STAGES).unwrap();
            assert!(stage.rise_capacitance > 0.0);
        }
        let cause = ring::stage(&library, &ring::tie(INV_4).unwrap(), 10).unwrap_err();
        assert!(cause.0.contains("a ring of 10 inverting stages would latch"), "{cause}");
        let follower = Tie { cell: "sky130_fd_sc_hd__xor2_1", driven: "A", side: &[("B", false)] };
        assert!(ring::stage(&library, &follower, ring::STAGES).unwrap_err().0.contains("follows A, so a ring of these stages would latch"));
    }
}

fn time_chain(name: &str, corner: &str, stage: &Stage, spef: Option<&str>) -> fatgate::Result<chain::Timed> {
    let folder = folder(&format!("rings-sta-{name}"));
    let verilog = folder.join("chain.v");
    let parasitics = folder.join("chain.spef");
    std::fs::write(&verilog, ring::verilog(&stage.tie, &stage.output, ring::STAGES)).unwrap();
    if let Some(text) = spef {
        std::fs::write(&parasitics, text).unwrap();
    }
    let inputs = Inputs { liberty: sample(corner), verilog, spef: parasitics, rise_load_ff: stage.rise_capacitance * 1e3, fall_load_ff: stage.fall_capacitance * 1e3 };
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join(chain::SCRIPT);
    let timed = chain::time(&folder.join("chain.tcl"), &inputs, &script, ring::STAGES, &stage.output);
    std::fs::remove_dir_all(folder).unwrap();
    timed
}

// OpenSTA reads every chain with no warning and times each stage with the tied state's arc
#[test]
fn every_chain_is_timed_with_its_tied_arc() {
    for corner in ["tt_svt_b00", "tt_hsvt_b10"] {
        let library = library(corner);
        for tie in TIES {
            let stage = ring::stage(&library, &tie, ring::STAGES).unwrap();
            let spef = ring::spef(&tie, &stage.output, ring::STAGES);
            let timed = time_chain(&format!("{corner}-{}", tie.cell), corner, &stage, Some(&spef)).unwrap();
            assert!(timed.passes >= 2 && timed.passes < chain::PASSES, "{}: {} passes", tie.cell, timed.passes);
            let cell = library.find("cell", Some(tie.cell)).unwrap();
            let arcs = hand::arcs(cell, tie.driven).unwrap();
            let tied = hand::tied(&arcs, &tie).unwrap();
            for (edge, names) in hand::used(&arcs, &timed, UNITS).unwrap() {
                assert!(names.contains(&tied.name), "{corner} {} {edge:?}: {names:?} lacks {}", tie.cell, tied.name);
            }

            // the wire of every net is in the load that OpenSTA reports
            let load = timed.rising.hops[0].load;
            let pin = if timed.rising.hops[0].output == Edge::Rise { stage.rise_capacitance } else { stage.fall_capacitance };
            assert!((load - (pin * 1e3 + 1.0)).abs() < 1e-5, "{}: {load} fF", tie.cell);
        }
    }
}

#[test]
fn a_missing_or_garbled_spef_fails_the_chain() {
    let library = library("tt_svt_b00");
    let stage = ring::stage(&library, &ring::tie(INV_4).unwrap(), ring::STAGES).unwrap();
    let cause = time_chain("missing", "tt_svt_b00", &stage, None).unwrap_err();
    assert!(cause.0.contains("exited with") && cause.0.contains("chain: cannot read the spef"), "{cause}");

    let garbled = ring::spef(&stage.tie, &stage.output, ring::STAGES).replace("*CONN\n*I x3:Y O", "*CONN\n*I x3:Y O\n*I x3:Y");
    let cause = time_chain("garbled", "tt_svt_b00", &stage, Some(&garbled)).unwrap_err();
    assert!(cause.0.contains("exited with") && cause.0.contains("syntax error"), "{cause}");

    // a net without its resistor leaves the SPEF partly unread, which is refused
    let open = ring::spef(&stage.tie, &stage.output, ring::STAGES).replace("*RES\n1 x3:Y x4:A 0\n", "");
    let cause = time_chain("open", "tt_svt_b00", &stage, Some(&open)).unwrap_err();
    assert!(cause.0.contains("was not read whole"), "{cause}");
}

fn power_chain(name: &str, corner: &str, stage: &Stage, power_script: &str) -> (fatgate::Result<chain::Timed>, fatgate::Result<chain::ChainPower>) {
    let folder = folder(&format!("rings-power-{name}"));
    let verilog = folder.join("chain.v");
    let spef = folder.join("chain.spef");
    std::fs::write(&verilog, ring::verilog(&stage.tie, &stage.output, ring::STAGES)).unwrap();
    std::fs::write(&spef, ring::spef(&stage.tie, &stage.output, ring::STAGES)).unwrap();
    let inputs = Inputs { liberty: sample(corner), verilog, spef, rise_load_ff: stage.rise_capacitance * 1e3, fall_load_ff: stage.fall_capacitance * 1e3 };
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let script = root.join(chain::SCRIPT);
    let timed = chain::time(&folder.join("chain.tcl"), &inputs, &script, ring::STAGES, &stage.output);
    let power = match &timed {
        Ok(timed) => {
            let activity = chain::Activity {
                period_ps: timed.period() * 1e12,
                driven: stage.tie.driven.to_string(),
                output: stage.output.clone(),
                ties: stage.tie.side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
                instance: fatgate::osc::middle(ring::STAGES),
            };
            chain::power(&folder.join("power.tcl"), &inputs, &script, &root.join(power_script), &activity)
        }
        Err(cause) => Err(fatgate::Error(cause.0.clone())),
    };
    std::fs::remove_dir_all(folder).unwrap();
    (timed, power)
}

// inv_4's pin holds one energy group, so the hand sum must meet report_power's stage
#[test]
fn report_power_meets_the_hand_sum_of_an_inverter_stage() {
    for corner in ["tt_svt_b00", "tt_hsvt_b10"] {
        let library = library(corner);
        let tie = ring::tie(INV_4).unwrap();
        let stage = ring::stage(&library, &tie, ring::STAGES).unwrap();
        let (timed, power) = power_chain(&format!("inv-{corner}"), corner, &stage, chain::POWER_SCRIPT);
        let (timed, power) = (timed.unwrap(), power.unwrap());
        let cell = library.find("cell", Some(INV_4)).unwrap();
        let group = hand::energy_group(cell, "A", None).unwrap();
        let leakage = (hand::leakage(cell, &tie, false, 1e-9).unwrap(), hand::leakage(cell, &tie, true, 1e-9).unwrap());
        let summed = hand::stage_power(group, &timed, power.instance, UNITS, 1e-12, VDD, timed.period(), leakage).unwrap();
        assert!(hand::stage_passes(summed.power, power.stage.total), "{corner}: {summed:?} against {:?}", power.stage);

        // every stage draws alike, and the open end's load counts as the ring's last net
        let ratio = power.design.total / (ring::STAGES as f64 * power.stage.total);
        assert!((ratio - 1.0).abs() < 1e-5, "{corner}: {ratio}");
    }
}

// OpenSTA 3.1.0 gives every energy group of A0 the same weight, default and conditional, even
// the one whose state cannot hold with A1 tied low
#[test]
fn report_power_weights_every_group_of_the_mux_alike() {
    let library = library("tt_svt_b00");
    let tie = ring::tie("sky130_fd_sc_hd__mux2i_1").unwrap();
    let stage = ring::stage(&library, &tie, ring::STAGES).unwrap();
    let (timed, power) = power_chain("mux", "tt_svt_b00", &stage, chain::POWER_SCRIPT);
    let (timed, power) = (timed.unwrap(), power.unwrap());
    let cell = library.find("cell", Some("sky130_fd_sc_hd__mux2i_1")).unwrap();
    let leakage = (hand::leakage(cell, &tie, false, 1e-9).unwrap(), hand::leakage(cell, &tie, true, 1e-9).unwrap());
    let mut internal = Vec::new();
    for when in [None, Some("!A1&!S"), Some("A1&!S")] {
        let group = hand::energy_group(cell, "A0", when).unwrap();
        let summed = hand::stage_power(group, &timed, power.instance, UNITS, 1e-12, VDD, timed.period(), leakage).unwrap();
        internal.push((summed.rise_energy + summed.fall_energy) / timed.period());
    }
    let mean = internal.iter().sum::<f64>() / 3.0;
    assert!((power.stage.internal / mean - 1.0).abs() < 1e-4, "{:e} against {internal:?}", power.stage.internal);
    assert!((power.stage.internal / internal[1] - 1.0).abs() > 0.02, "{:e} against {internal:?}", power.stage.internal);
}

#[test]
fn a_missing_power_script_fails() {
    let library = library("tt_svt_b00");
    let stage = ring::stage(&library, &ring::tie(INV_4).unwrap(), ring::STAGES).unwrap();
    let (timed, power) = power_chain("missing", "tt_svt_b00", &stage, "sta/absent.tcl");
    assert!(timed.is_ok());
    let cause = power.unwrap_err();
    assert!(cause.0.contains("exited with"), "{cause}");
}
