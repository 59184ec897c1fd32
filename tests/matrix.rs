mod common;

use std::path::{Path, PathBuf};
use std::process::Command;

use fatgate::flavour::ladder::matrix;
use fatgate::liberty::reader::{Extent, read};
use fatgate::report::matrix::{Entry, MARKDOWN, cell_figures, extremes, gather, library_path, units, write};

use common::folder;

const CELL: &str = "matrix_mux";
const LEAKY_STATE: &str = "value : 0.0128;";

fn small() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/matrix/small.lib")
}

// bilinear between the four points around the bench's slew and load, both off the grid
fn by_hand(values: [[f64; 2]; 2]) -> f64 {
    let u = (0.0531329 - 0.04) / (0.07 - 0.04);
    let v = (0.005 - 0.002) / (0.008 - 0.002);
    (1.0 - u) * (1.0 - v) * values[0][0] + u * (1.0 - v) * values[1][0] + (1.0 - u) * v * values[0][1] + u * v * values[1][1]
}

#[test]
fn one_row_recomputed_from_a_written_liberty() {
    let library = read(&small(), Extent::Whole).unwrap();
    let cell = library.find("cell", Some(CELL)).unwrap();
    let found = cell_figures(&library, cell, &units(&library).unwrap()).unwrap();

    // the default arc of A and both conditional arcs of S; A's conditional repeat is left out
    let tables = [
        [[0.031, 0.052], [0.043, 0.067]],
        [[0.024, 0.041], [0.036, 0.058]],
        [[0.045, 0.071], [0.058, 0.089]],
        [[0.039, 0.062], [0.051, 0.077]],
        [[0.049, 0.076], [0.061, 0.094]],
        [[0.033, 0.055], [0.047, 0.072]],
    ];
    let delay_ps = tables.iter().map(|values| by_hand(*values)).sum::<f64>() / 6.0 * 1e3;
    assert!((delay_ps - 54.550715).abs() < 1e-5, "{delay_ps}");
    assert!((found.delay_ps - delay_ps).abs() < 1e-9, "{} against {delay_ps}", found.delay_ps);
    assert_eq!(found.arcs, 3);

    assert!((found.mean_leakage_pw - (4.1 + 12.8 + 2.7 + 9.3) / 4.0).abs() < 1e-9, "{found:?}");
    assert!((found.worst_leakage_pw - 12.8).abs() < 1e-9);
    assert_eq!(found.worst_state, "!A&S");
    assert!((found.capacitance_ff - 3.4).abs() < 1e-9);
    assert_eq!(found.capacitance_pin, "S");
}

#[test]
fn a_table_on_other_axes_fails() {
    let text = std::fs::read_to_string(small()).unwrap().replace("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;");
    let library = fatgate::liberty::reader::parse(&text, "axes.lib").unwrap();
    let cell = library.find("cell", Some(CELL)).unwrap();
    let cause = cell_figures(&library, cell, &units(&library).unwrap()).unwrap_err();
    assert!(cause.0.contains("variable_1 is total_output_net_capacitance, where input_net_transition was expected"), "{cause}");
}

// a copy of the small library at every corner, with the leaky state scaled by the corner's place
fn project(name: &str, corners: usize) -> PathBuf {
    let root = folder(&format!("matrix-{name}"));
    let text = std::fs::read_to_string(small()).unwrap();
    for (index, corner) in matrix().iter().take(corners).enumerate() {
        let corner = corner.name();
        let named = text.replace("fatgate_hd_tt_025C_1v80_svt_b00", &fatgate::liberty::writer::library_name(&corner).unwrap());
        let value = if corner == "tt_hvt_b10" { 0.001 } else { 0.0128 + 0.0001 * (35 - index) as f64 };
        let path = library_path(&root, &corner);
        std::fs::create_dir_all(path.parent().unwrap()).unwrap();
        std::fs::write(path, named.replace(LEAKY_STATE, &format!("value : {value};"))).unwrap();
    }
    root
}

#[test]
fn a_missing_library_fails() {
    let root = project("missing", 34);
    let cause = gather(&root, &[CELL]).unwrap_err();
    assert!(cause.0.contains("tt_hhvt_b10.lib: cannot read"), "{cause}");
    std::fs::remove_dir_all(root).unwrap();

    let empty = folder("matrix-empty");
    assert!(gather(&empty, &[CELL]).unwrap_err().0.contains("build/lib/tt_llvt_b00.lib: cannot read"));
    std::fs::remove_dir_all(empty).unwrap();
}

#[test]
fn a_library_of_another_corner_fails() {
    let root = project("misnamed", 35);
    let path = library_path(&root, "tt_lvt_b06");
    let text = std::fs::read_to_string(&path).unwrap().replace("_lvt_b06", "_lvt_b08");
    std::fs::write(&path, text).unwrap();
    let cause = gather(&root, &[CELL]).unwrap_err();
    assert!(cause.0.contains("the library is named fatgate_hd_tt_025C_1v80_lvt_b08, where corner tt_lvt_b06 gives fatgate_hd_tt_025C_1v80_lvt_b06"), "{cause}");
    std::fs::remove_dir_all(root).unwrap();
}

#[test]
fn a_cell_absent_without_its_row_fails_and_with_it_is_left_out() {
    let root = project("absent", 35);
    let path = library_path(&root, "tt_slvt_b04");
    let text = std::fs::read_to_string(&path).unwrap().replace("cell (\"matrix_mux\")", "cell (\"other\")");
    std::fs::write(&path, text).unwrap();
    assert!(gather(&root, &[CELL]).unwrap_err().0.contains("build/excluded.txt is missing"));

    std::fs::write(root.join("build/excluded.txt"), "fatgate:liberty:matrix_mux/tt_slvt_b04/present  characterisation failed\n").unwrap();
    let cause = gather(&root, &[CELL]).unwrap_err();
    assert!(cause.0.contains("no cell matrix_mux, and build/excluded.txt holds no row matrix:liberty:matrix_mux/tt_slvt_b04/present"), "{cause}");

    std::fs::write(root.join("build/excluded.txt"), "matrix:liberty:matrix_mux/tt_slvt_b04/present  signoff arcs on the candidate library: +6.1%\n").unwrap();
    let matrices = gather(&root, &[CELL]).unwrap();
    let (_, entry) = matrices[0].entries.iter().find(|(corner, _)| corner.name() == "tt_slvt_b04").unwrap();
    assert_eq!(entry, &Entry::LeftOut("signoff arcs on the candidate library: +6.1%".to_string()));
    write(&root, &matrices, "Made by `fatgate matrix report` at a test.").unwrap();
    let report = std::fs::read_to_string(root.join(MARKDOWN)).unwrap();
    assert!(report.contains("| tt_slvt_b04 | left out: signoff arcs on the candidate library: +6.1% |"), "{report}");
    assert!(report.contains("| slvt to svt | no delay added (+0.00 ps, 0.125 pW saved) | left out | no delay added (+0.00 ps, 0.125 pW saved) |"), "{report}");
    std::fs::remove_dir_all(root).unwrap();
}

#[test]
fn whole_matrix_gives_every_row_step_and_picture() {
    let root = project("whole", 35);
    let matrices = gather(&root, &[CELL]).unwrap();
    assert_eq!(matrices[0].entries.len(), 35);
    let found = extremes(&matrices[0]);
    assert!(found.slower.is_empty());
    assert_eq!(found.leaner.len(), 1);
    assert_eq!(found.leaner[0].0, "tt_hvt_b10");

    let written = write(&root, &matrices, "Made by `fatgate matrix report` at a test.").unwrap();
    assert_eq!(written.len(), 2);
    let report = std::fs::read_to_string(root.join(MARKDOWN)).unwrap();
    assert!(report.starts_with("# Matrix of flavours and biases\n\nMade by `fatgate matrix report` at a test.\n"), "{report}");
    assert!(report.contains("at the bench's straight ramp of 53.1 ps (20 to 80%, 0.0531329 ns) and a load of 5 fF."), "{report}");
    assert_eq!(report.lines().filter(|line| line.starts_with("| tt_")).count(), 35, "{report}");
    assert!(report.contains("| tt_svt_b00 | 3 | 54.55 | +0.0 | 7.725 | +0.0 | 14.80 | +0.0 | !A&S | 3.400 | +0.0 | S |"), "{report}");
    assert!(report.contains("| tt_hsvt_b00 | 3 | 54.55 | +0.0 | 7.600 | -1.6 | 14.30 | -3.4 | !A&S | 3.400 | +0.0 | S |"), "{report}");
    assert!(report.contains("| matrix_mux | tt_llvt_b00 | 54.55 | tt_hvt_b10 | 4.275 | no |"), "{report}");
    assert!(report.contains("At matrix_mux, tt_hhvt_b10 is not the lowest-leakage, since tt_hvt_b10 (4.275 pW) leaks less than its 7.250 pW."), "{report}");
    assert!(report.contains("| llvt to lvt | no delay added (+0.00 ps, 0.125 pW saved) |"), "{report}");
    let picture = std::fs::read_to_string(root.join("build/reports/matrix/matrix_mux.svg")).unwrap();
    assert!(picture.starts_with("<svg xmlns=\"http://www.w3.org/2000/svg\""));
    assert_eq!(picture.matches("<circle ").count(), 35);
    assert_eq!(picture.matches("<polyline ").count(), 5);
    std::fs::remove_dir_all(root).unwrap();
}

fn fatgate(folder: &Path, arguments: &[&str]) -> std::process::Output {
    Command::new(env!("CARGO_BIN_EXE_fatgate")).current_dir(folder).args(arguments).env_remove("PDK_ROOT").output().unwrap()
}

fn root(name: &str) -> PathBuf {
    let root = folder(&format!("matrix-cli-{name}"));
    std::fs::create_dir_all(root.join("signoff")).unwrap();
    std::fs::write(root.join("Cargo.toml"), "").unwrap();
    let ci = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/fatgate.toml")).unwrap();
    std::fs::write(root.join("signoff/fatgate.toml"), ci).unwrap();
    root
}

#[test]
fn report_without_the_libraries_fails_before_writing() {
    let root = root("report");
    let output = fatgate(&root, &["matrix", "report"]);
    assert!(!output.status.success());
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert!(stderr.starts_with("fatgate: ./build/lib/tt_llvt_b00.lib: cannot read"), "{stderr}");
    assert!(!root.join("build").exists());
    std::fs::remove_dir_all(root).unwrap();
}

const LADDER: &str = "flavour,channel,device,width_um,length_um,dvt_v,target_vth_v,reached_vth_v
llvt,n,sky130_fd_pr__nfet_01v8_lvt,0.65,0.15,-0.0461000,0.36,0.36
llvt,p,sky130_fd_pr__pfet_01v8,1,0.15,0.1320000,0.33,0.33
lvt,n,sky130_fd_pr__nfet_01v8_lvt,0.65,0.15,0.0000000,0.40,0.40
lvt,p,sky130_fd_pr__pfet_01v8,1,0.15,0.0000000,0.45,0.45
slvt,n,sky130_fd_pr__nfet_01v8,0.65,0.15,-0.0432000,0.45,0.45
slvt,p,sky130_fd_pr__pfet_01v8_hvt,1,0.15,0.1290000,0.58,0.58
svt,n,sky130_fd_pr__nfet_01v8,0.65,0.15,0.0000000,0.49,0.49
svt,p,sky130_fd_pr__pfet_01v8_hvt,1,0.15,0.0000000,0.70,0.70
hsvt,n,sky130_fd_pr__nfet_01v8,0.65,0.15,0.0428000,0.53,0.53
hsvt,p,sky130_fd_pr__pfet_01v8_hvt,1,0.15,-0.1351000,0.83,0.83
hvt,n,sky130_fd_pr__nfet_01v8,0.65,0.15,0.0851000,0.58,0.58
hvt,p,sky130_fd_pr__pfet_01v8_hvt,1,0.15,-0.2713000,0.95,0.95
hhvt,n,sky130_fd_pr__nfet_01v8,0.65,0.15,0.1270000,0.62,0.62
hhvt,p,sky130_fd_pr__pfet_01v8_hvt,1,0.15,-0.4081000,1.08,1.08
";

#[test]
fn config_is_written_from_the_ladder() {
    let root = root("config");
    let output = fatgate(&root, &["matrix", "config"]);
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("build/ladder.csv: cannot read"));
    assert!(!root.join("signoff/matrix.toml").exists());

    std::fs::create_dir_all(root.join("build")).unwrap();
    std::fs::write(root.join("build/ladder.csv"), LADDER).unwrap();
    let output = fatgate(&root, &["matrix", "config"]);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    assert_eq!(String::from_utf8_lossy(&output.stdout), "matrix config: wrote signoff/matrix.toml with 35 corners, 34 of them unlike the kit\n");
    let text = std::fs::read_to_string(root.join("signoff/matrix.toml")).unwrap();
    let ci = std::fs::read_to_string(root.join("signoff/fatgate.toml")).unwrap();
    let reason = ci.lines().find(|line| line.starts_with("unlike_kit = \"HSVT")).unwrap();
    assert!(text.contains(&format!("lib = [\"build/lib/tt_hsvt_b10.lib\"]\n{reason}\n")), "{text}");
    assert!(text.contains("every n-channel device is fatgate_nfet_01v8 with dvt +127.0 mV and every p-channel device fatgate_pfet_01v8_hvt with dvt -408.1 mV"));
    std::fs::remove_dir_all(root).unwrap();
}
