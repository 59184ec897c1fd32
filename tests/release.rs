use std::path::Path;

use fatgate::pending;

fn read(file: &str) -> String {
    std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join(file)).unwrap()
}

// every literal of the note that is written as a pending row's key
fn named_rows(note: &str) -> Vec<String> {
    let literals = note.split("``").skip(1).step_by(2);
    literals
        .filter(|literal| {
            let parts: Vec<&str> = literal.split(':').collect();
            (2..=3).contains(&parts.len()) && ["project", pending::PROJECT, pending::MATRIX].contains(&parts[0]) && !literal.contains(' ')
        })
        .map(str::to_string)
        .collect()
}

// the rows of the list that the note leaves out, and the rows that the note names but the list does not hold
fn unmatched(note: &str, list: &str) -> (Vec<String>, Vec<String>) {
    let keys: Vec<String> = pending::parse(list, "pending").unwrap().into_iter().map(|row| row.key).collect();
    let named = named_rows(note);
    let missing = keys.iter().filter(|key| !named.contains(key)).cloned().collect();
    let stale = named.iter().filter(|key| !keys.contains(key)).cloned().collect();
    (missing, stale)
}

#[test]
fn the_release_note_names_every_pending_row_and_no_other() {
    let (missing, stale) = unmatched(&read("doc/release-0.3.rst"), &read("signoff/pending"));
    assert!(missing.is_empty(), "signoff/pending holds rows that doc/release-0.3.rst does not name: {missing:?}");
    assert!(stale.is_empty(), "doc/release-0.3.rst names rows that signoff/pending does not hold: {stale:?}");
}

#[test]
fn a_row_left_out_or_gone_is_found() {
    let list = "project:unbuilt:later  not built yet: later work\nproject:unbuilt:osc_fit  not built yet: the fit\n";
    let note = "Rows ``project:unbuilt:later`` and ``project:unbuilt:osc_fit`` stand, and ``fatgate osc fit`` runs.";
    assert_eq!(unmatched(note, list), (vec![], vec![]));

    // a row named after it has left the list
    assert_eq!(unmatched(note, "project:unbuilt:later  not built yet: later work\n"), (vec![], vec!["project:unbuilt:osc_fit".to_string()]));
    let gone = "Rows ``project:unbuilt:later`` and ``project:unbuilt:internal_power`` stand.";
    assert_eq!(unmatched(gone, list), (vec!["project:unbuilt:osc_fit".to_string()], vec!["project:unbuilt:internal_power".to_string()]));

    // a row of the list that the note leaves out, of any project
    let longer = format!("{list}fatgate:liberty:sky130_fd_sc_hd__inv_4/tt_svt_b00/present  error 12%\n");
    assert_eq!(unmatched(note, &longer), (vec!["fatgate:liberty:sky130_fd_sc_hd__inv_4/tt_svt_b00/present".to_string()], vec![]));
    assert_eq!(named_rows("``matrix:rings:sky130_fd_sc_hd__xor2_1/tt_hvt_b04`` and ``fatgate rings`` and ``a:b``"), vec!["matrix:rings:sky130_fd_sc_hd__xor2_1/tt_hvt_b04"]);
}
