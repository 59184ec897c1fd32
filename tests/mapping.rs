mod common;

use std::path::{Path, PathBuf};

use fatgate::liberty::reader::parse;
use fatgate::verify::mapping::{self, DESIGN, FOLDER, LIBRARIES, LOG, NETLIST};

use common::folder;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/mapping")
        .join(name)
}

fn design() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(DESIGN)
}

fn areas(library: &Path) -> Vec<(String, f64)> {
    let text = std::fs::read_to_string(library).unwrap();
    let library = parse(&text, "cells.lib").unwrap();
    library
        .find_all("cell")
        .map(|cell| (cell.name.clone().unwrap(), cell.number("area").unwrap()))
        .collect()
}

fn has(reasons: &[String], wanted: &str) -> bool {
    reasons.iter().any(|reason| reason.contains(wanted))
}

#[test]
fn small_maps_onto_an_inverter_a_buffer_and_a_nand() {
    let folder = folder("mapping-cells");
    let library = case("cells.lib");
    let outcome = mapping::map(&design(), &library, &folder);
    assert_eq!(outcome.reasons, Vec::<String>::new());
    assert!(folder.join(LOG).is_file());
    assert!(folder.join(NETLIST).is_file());

    // the chip area is the library's areas times the counts
    let areas = areas(&library);
    let statistics = outcome.statistics.unwrap();
    let mut summed = 0.0;
    for count in &statistics.cells {
        let (_, area) = areas.iter().find(|(cell, _)| *cell == count.cell).unwrap();
        summed += area * count.count as f64;
    }
    let area: f64 = statistics.area.parse().unwrap();
    assert!((area - summed).abs() < 1e-6, "{area} against {summed}");
    assert!(
        statistics
            .cells
            .iter()
            .any(|count| count.cell == "test_nand2")
    );
    assert!(statistics.total >= 24, "{statistics:?}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn an_inverter_alone_cannot_be_mapped() {
    let folder = folder("mapping-inverter");
    let outcome = mapping::map(&design(), &case("inverter.lib"), &folder);
    let reasons = &outcome.reasons;
    assert!(
        has(reasons, "ABC: Error: Current library is not available."),
        "{reasons:?}"
    );
    assert!(
        has(reasons, "inverter: yosys exited with code 1"),
        "{reasons:?}"
    );
    assert!(has(reasons, "inverter: small.v: no netlist"), "{reasons:?}");
    assert_eq!(outcome.statistics, None);
    assert!(folder.join(LOG).is_file());
    std::fs::remove_dir_all(&folder).unwrap();
}

// a netlist left by an earlier run must not be judged
#[test]
fn check_maps_every_library_in_order() {
    let root = folder("mapping-root");
    std::fs::create_dir_all(root.join("synth")).unwrap();
    std::fs::copy(design(), root.join(DESIGN)).unwrap();
    std::fs::create_dir_all(root.join(LIBRARIES)).unwrap();
    for name in ["inverter.lib", "cells.lib"] {
        std::fs::copy(case(name), root.join(LIBRARIES).join(name)).unwrap();
    }
    let stale = root.join(FOLDER).join("inverter");
    std::fs::create_dir_all(&stale).unwrap();
    std::fs::copy(case("mapped.v"), stale.join(NETLIST)).unwrap();

    let outcomes = mapping::check(&root).unwrap();
    let names: Vec<&str> = outcomes
        .iter()
        .map(|outcome| outcome.library.as_str())
        .collect();
    assert_eq!(names, ["cells", "inverter"]);
    assert!(outcomes[0].reasons.is_empty(), "{:?}", outcomes[0].reasons);
    assert!(
        has(&outcomes[1].reasons, "inverter: small.v: no netlist"),
        "{:?}",
        outcomes[1].reasons
    );

    let csv = std::fs::read_to_string(root.join(mapping::CSV)).unwrap();
    let lines: Vec<&str> = csv.lines().collect();
    assert_eq!(lines[0], "library,cell,count,area");
    assert!(lines[1].starts_with("cells,test_"), "{csv}");
    assert_eq!(lines[lines.len() - 1], "inverter,chip,,");
    assert!(
        lines.iter().any(|line| line.starts_with("cells,chip,")),
        "{csv}"
    );

    let error = mapping::run(&root).unwrap_err();
    assert!(
        error.0.starts_with("verify mapping failed: inverter: "),
        "{error}"
    );
    assert!(
        error.0.contains("Current library is not available"),
        "{error}"
    );

    std::fs::remove_file(root.join(LIBRARIES).join("inverter.lib")).unwrap();
    mapping::run(&root).unwrap();
    std::fs::remove_dir_all(&root).unwrap();
}
