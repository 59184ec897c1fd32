mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use fatgate::liberty::reader::{Group, Table, parse, table};

use common::folder;

const MUX: &str = "sky130_fd_sc_hd__mux2i_1";
const SLEW_NS: f64 = 0.0531329;
const LOAD_PF: f64 = 0.005;

fn sample(corner: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("liberty").join(format!("{corner}.lib"))
}

fn arc<'a>(cell: &'a Group, related: &str, when: Option<&str>) -> &'a Group {
    let output = cell.find("pin", Some("Y")).unwrap();
    let found: Vec<&Group> = output
        .find_all("timing")
        .filter(|timing| timing.text("related_pin").unwrap() == related && timing.text("when").ok() == when)
        .collect();
    assert_eq!(found.len(), 1, "{related} when {when:?}");
    found[0]
}

fn delay(timing: &Group, kind: &str) -> f64 {
    let table: Table = table(timing.find(kind, None).unwrap()).unwrap();
    table.at(SLEW_NS, LOAD_PF).unwrap()
}

// the delay of the mux stage on the path that starts with the given edge at port a
fn timed(library: &Path, tie: bool, folder: &Path) -> (f64, f64) {
    let level = if tie { 1 } else { 0 };
    let verilog = folder.join(format!("tied_{level}.v"));
    std::fs::write(
        &verilog,
        format!("module top (a, y);\n  input a;\n  output y;\n  {MUX} stage (.A0(a), .A1(1'b{level}), .S(1'b0), .Y(y));\nendmodule\n"),
    )
    .unwrap();
    let script = folder.join(format!("tied_{level}.tcl"));
    std::fs::write(
        &script,
        format!(
            "read_liberty {}\nread_verilog {}\nlink_design top\n\
             set_input_transition {SLEW_NS} [get_ports a]\nset_load {LOAD_PF} [get_ports y]\n\
             report_checks -rise_from [get_ports a] -to [get_ports y] -unconstrained -digits 6\n\
             report_checks -fall_from [get_ports a] -to [get_ports y] -unconstrained -digits 6\nexit\n",
            library.display(),
            verilog.display()
        ),
    )
    .unwrap();
    let output = Command::new("sta").args(["-no_init", "-exit"]).arg(&script).output().expect("sta is on PATH");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "{text}");
    assert!(!text.contains("Warning") && !text.contains("Error"), "{text}");
    let stages: Vec<f64> = text
        .lines()
        .filter(|line| line.trim_end().ends_with(&format!("stage/Y ({MUX})")))
        .map(|line| line.split_whitespace().next().unwrap().parse().unwrap())
        .collect();
    let [rising_input, falling_input] = stages[..] else {
        panic!("expected two timed stages in:\n{text}");
    };
    (rising_input, falling_input)
}

// OpenSTA takes the conditional arc of the tied state and drops the default arc there
#[test]
fn tied_side_input_takes_its_conditional_arc_each_way() {
    for corner in ["tt_svt_b00", "tt_hsvt_b10"] {
        let folder = folder(&format!("sta-tied-{corner}"));
        let library = sample(corner);
        let text = std::fs::read_to_string(&library).unwrap();
        let parsed = parse(&text, &library.display().to_string()).unwrap();
        let cell = parsed.find("cell", Some(MUX)).unwrap();
        let default = arc(cell, "A0", None);

        let mut tables = Vec::new();
        for (tie, when) in [(false, "!A1&!S"), (true, "A1&!S")] {
            let conditional = arc(cell, "A0", Some(when));
            // a rising A0 gives a falling Y
            let expected = (delay(conditional, "cell_fall"), delay(conditional, "cell_rise"));
            let (rising_input, falling_input) = timed(&library, tie, &folder);
            assert!((rising_input - expected.0).abs() <= 2e-6, "{corner} {when}: {rising_input} ns against {} ns", expected.0);
            assert!((falling_input - expected.1).abs() <= 2e-6, "{corner} {when}: {falling_input} ns against {} ns", expected.1);
            tables.push(expected);
        }

        // the two states differ, and the default arc holds the slower of each
        let (low, high) = (tables[0], tables[1]);
        assert!((low.0 / high.0 - 1.0).abs() > 0.01 || (low.1 / high.1 - 1.0).abs() > 0.01, "{corner}: {low:?} {high:?}");
        for (kind, pick) in [("cell_fall", 0), ("cell_rise", 1)] {
            let states = [low, high].map(|pair| if pick == 0 { pair.0 } else { pair.1 });
            let envelope = delay(default, kind);
            assert!(envelope >= states[0].max(states[1]) - 2e-6, "{corner} {kind}: default {envelope} ns under {states:?}");
        }
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
