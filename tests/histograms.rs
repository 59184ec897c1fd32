mod common;

use std::path::{Path, PathBuf};

use fatgate::report::histograms::{
    self, Comparison, Histogram, MODELS, REPORT, gather, reference_csv, reference_file,
};

use common::folder;

const CORNER: &str = "tt_svt_b00";
const INV_4: &str = "sky130_fd_sc_hd__inv_4";
const O21AI_1: &str = "sky130_fd_sc_hd__o21ai_1";

fn fixture() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/fixtures/histograms")
}

fn reference(signoff: &Path) -> PathBuf {
    signoff.join(MODELS).join(reference_file(CORNER))
}

// a copy of the fixture's signoff folder that a test may change
fn copy(name: &str) -> PathBuf {
    let signoff = folder(&format!("histograms-{name}"));
    std::fs::create_dir_all(signoff.join(MODELS)).unwrap();
    std::fs::copy(fixture().join(REPORT), signoff.join(REPORT)).unwrap();
    std::fs::copy(reference(&fixture()), reference(&signoff)).unwrap();
    signoff
}

fn find<'a>(
    histograms: &'a [Histogram],
    cell: &str,
    corner: &str,
    comparison: Comparison,
) -> &'a Histogram {
    histograms
        .iter()
        .find(|histogram| {
            histogram.cell == cell
                && histogram.corner == corner
                && histogram.comparison == comparison
        })
        .unwrap_or_else(|| panic!("no {cell} at {corner} {}", comparison.title()))
}

#[test]
fn signoff_sample_gives_both_comparisons() {
    let gathered = gather(&fixture()).unwrap();
    let names: Vec<String> = gathered
        .histograms
        .iter()
        .map(Histogram::file_name)
        .collect();
    assert_eq!(
        names,
        [
            "sky130_fd_sc_hd__inv_4_tt_hsvt_b10_direct.svg",
            "sky130_fd_sc_hd__inv_4_tt_svt_b00_kit.svg",
            "sky130_fd_sc_hd__inv_4_tt_svt_b00_direct.svg",
            "sky130_fd_sc_hd__o21ai_1_tt_hsvt_b10_direct.svg",
            "sky130_fd_sc_hd__o21ai_1_tt_svt_b00_kit.svg",
            "sky130_fd_sc_hd__o21ai_1_tt_svt_b00_direct.svg",
        ]
    );
    assert_eq!(gathered.not_compared.len(), 1);
    assert_eq!(gathered.not_compared[0].0, "tt_hsvt_b10");
    assert!(
        gathered.not_compared[0]
            .1
            .starts_with("HSVT rung of the flavour ladder with a 10% gate-length bias"),
        "{:?}",
        gathered.not_compared
    );

    let kit = find(&gathered.histograms, INV_4, CORNER, Comparison::Kit);
    assert_eq!(kit.summary.count, 28);
    let direct = find(&gathered.histograms, INV_4, CORNER, Comparison::Direct);
    assert_eq!(direct.summary.count, 8);

    // o21ai_1 B1-Y fall is held to the slower of its two side states, 128.9 ps against 90.9 ps
    let o21ai = find(&gathered.histograms, O21AI_1, CORNER, Comparison::Direct);
    let fall = o21ai
        .samples
        .iter()
        .find(|sample| sample.label == "delay/B1-Y/fall")
        .unwrap();
    assert!(fall.error_pct.abs() < 5.0, "{fall:?}");
}

// the second route splits the lines with plain string code and counts each bin between its edges
#[test]
fn kit_counts_match_a_count_by_hand() {
    let gathered = gather(&fixture()).unwrap();
    let text = std::fs::read_to_string(reference(&fixture())).unwrap();
    for cell in [INV_4, O21AI_1] {
        let errors: Vec<f64> = text
            .lines()
            .skip(1)
            .map(|line| {
                line.trim_end_matches('\r')
                    .split(',')
                    .collect::<Vec<&str>>()
            })
            .filter(|fields| fields[0] == cell)
            .map(|fields| {
                let own: f64 = fields[5].parse().unwrap();
                let kit: f64 = fields[6].parse().unwrap();
                100.0 * (own / kit - 1.0)
            })
            .collect();
        let bins = &find(&gathered.histograms, cell, CORNER, Comparison::Kit).bins;
        let by_hand: Vec<usize> = (0..bins.counts.len())
            .map(|bin| {
                errors
                    .iter()
                    .filter(|error| bins.edge(bin) <= **error && **error < bins.edge(bin + 1))
                    .count()
            })
            .collect();
        assert_eq!(bins.counts, by_hand, "{cell}");
        assert_eq!(by_hand.iter().sum::<usize>(), errors.len(), "{cell}");
        assert!(errors.len() >= 28, "{cell}");
    }
}

// nine entries of the real sample's inv_4 cell_fall at the two largest slews are negative in the kit
#[test]
fn negative_kit_delays_of_the_real_sample_are_read() {
    let path = fixture().join("negative_kit.csv");
    let text = std::fs::read_to_string(&path).unwrap();
    let entries = reference_csv(&text, "negative_kit.csv").unwrap();
    assert_eq!(entries[0].kit_ps, -18.4206);
    assert!(entries.iter().filter(|entry| entry.kit_ps <= 0.0).count() >= 3);
}

#[test]
fn files_are_written_and_old_pictures_removed() {
    let root = folder("histograms-written");
    let stale = root
        .join(histograms::FOLDER)
        .join("sky130_fd_sc_hd__buf_1_tt_svt_b00_kit.svg");
    std::fs::create_dir_all(stale.parent().unwrap()).unwrap();
    std::fs::write(&stale, "<svg/>").unwrap();
    let gathered = gather(&fixture()).unwrap();
    let written = histograms::write(&root, &gathered, "Made by a test.").unwrap();
    assert_eq!(written.len(), 7);
    assert!(!stale.exists());
    for path in &written {
        assert!(path.is_file(), "{}", path.display());
    }
    let report = std::fs::read_to_string(root.join(histograms::MARKDOWN)).unwrap();
    for histogram in &gathered.histograms {
        assert!(
            report.contains(&format!("(histograms/{})", histogram.file_name())),
            "{report}"
        );
    }
    assert!(
        report.contains("Corner tt_hsvt_b10 is not compared with the kit"),
        "{report}"
    );
    std::fs::remove_dir_all(root).unwrap();
}

#[test]
fn missing_reference_of_a_compared_corner_fails() {
    let signoff = copy("missing");
    std::fs::remove_file(reference(&signoff)).unwrap();
    let error = gather(&signoff).unwrap_err().0;
    assert_eq!(
        error,
        format!(
            "{}: missing, and signoff's reference check in {} does not say that corner tt_svt_b00 was left out",
            reference(&signoff).display(),
            signoff.join(REPORT).display()
        )
    );

    // without the reference check nothing tells why the file is missing
    let text = std::fs::read_to_string(signoff.join(REPORT))
        .unwrap()
        .replace("\"reference\": {", "\"renamed\": {");
    std::fs::write(signoff.join(REPORT), text).unwrap();
    let error = gather(&signoff).unwrap_err().0;
    assert!(
        error.ends_with("report.json holds no reference check to say why"),
        "{error}"
    );
    std::fs::remove_dir_all(signoff).unwrap();
}

#[test]
fn reference_of_a_corner_left_out_fails() {
    let signoff = copy("stale");
    std::fs::copy(
        reference(&fixture()),
        signoff.join(MODELS).join(reference_file("tt_hsvt_b10")),
    )
    .unwrap();
    let error = gather(&signoff).unwrap_err().0;
    assert!(
        error.contains("reference.tt_hsvt_b10.csv: present, but signoff's reference check in "),
        "{error}"
    );
    assert!(
        error.ends_with(
            "says that corner tt_hsvt_b10 was not compared, so the file is left from an earlier run"
        ),
        "{error}"
    );
    std::fs::remove_dir_all(signoff).unwrap();
}

#[test]
fn reference_of_an_unknown_corner_fails() {
    let signoff = copy("stray");
    std::fs::copy(
        reference(&fixture()),
        signoff.join(MODELS).join(reference_file("ff_svt_b00")),
    )
    .unwrap();
    let error = gather(&signoff).unwrap_err().0;
    assert!(error.contains("reference.ff_svt_b00.csv: a reference of corner ff_svt_b00, which no item of checks.arcs in "), "{error}");
    std::fs::remove_dir_all(signoff).unwrap();
}

#[test]
fn cell_without_kit_entries_fails() {
    let signoff = copy("no-entries");
    let text = std::fs::read_to_string(reference(&signoff)).unwrap();
    let kept: String = text
        .split_inclusive('\n')
        .filter(|line| !line.starts_with(O21AI_1))
        .collect();
    std::fs::write(reference(&signoff), kept).unwrap();
    let error = gather(&signoff).unwrap_err().0;
    assert!(
        error.starts_with("sky130_fd_sc_hd__o21ai_1 at tt_svt_b00: no entry in "),
        "{error}"
    );
    std::fs::remove_dir_all(signoff).unwrap();
}

#[test]
fn missing_report_fails() {
    let signoff = copy("no-report");
    std::fs::remove_file(signoff.join(REPORT)).unwrap();
    let error = gather(&signoff).unwrap_err().0;
    assert!(error.contains("report.json: cannot read: "), "{error}");
    std::fs::remove_dir_all(signoff).unwrap();
}

// a copy of the fixture whose report.json is replaced by a case
fn with_report(case: &str) -> PathBuf {
    let signoff = copy(case);
    let path = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/histograms")
        .join(format!("{case}.json"));
    std::fs::copy(path, signoff.join(REPORT)).unwrap();
    signoff
}

// the file stops inside the name of the first item at tt_hsvt_b10
#[test]
fn truncated_report_fails() {
    let signoff = with_report("truncated");
    let error = gather(&signoff).unwrap_err().0;
    assert_eq!(
        error,
        format!(
            "{}: EOF while parsing a string at line 217 column 51",
            signoff.join(REPORT).display()
        )
    );
    std::fs::remove_dir_all(signoff).unwrap();
}

// the comma after "gate": true of the first delay item is left out
#[test]
fn garbled_report_fails() {
    let signoff = with_report("garbled");
    let error = gather(&signoff).unwrap_err().0;
    assert_eq!(
        error,
        format!(
            "{}: expected `,` or `}}` at line 47 column 6",
            signoff.join(REPORT).display()
        )
    );
    std::fs::remove_dir_all(signoff).unwrap();
}

#[test]
fn report_without_direct_values_fails() {
    let signoff = with_report("no_ngspice");
    let error = gather(&signoff).unwrap_err().0;
    assert_eq!(
        error,
        format!(
            "{}: checks.arcs.items[4] {INV_4}/{CORNER}/delay/A-Y/fall: table_ps without ngspice_ps",
            signoff.join(REPORT).display()
        )
    );
    std::fs::remove_dir_all(signoff).unwrap();
}
