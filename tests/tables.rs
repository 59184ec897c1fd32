mod common;

use std::collections::HashMap;
use std::path::Path;

use fatgate::device::table::Table;
use fatgate::kit::bins;
use fatgate::verify::ngspice;
use fatgate::verify::tables::{
    self, Figure, Key, Measured, PLAYBACK_BOUND, Setting, TABLES, decimal, playback_comparisons,
    worst,
};

use common::{folder, section};

const BIAS_PCT: u32 = 8;

// the n-channel length crosses the 0.18 um bin edge at this bias
fn keys() -> Vec<Key> {
    vec![
        Key::new("sky130_fd_pr__nfet_01v8", 1.0, 0.17, BIAS_PCT).unwrap(),
        Key::new("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, BIAS_PCT).unwrap(),
    ]
}

// both tables as the product lays them out, Vds the outer and Vgs the inner loop, each
// current taken through a zero source in series with the drain
fn swept(root: &Path, keys: &[Key]) -> Vec<Vec<f64>> {
    let mut body = String::from("vg g 0 0\nvd d 0 0\neg gp 0 g 0 -1\ned dp 0 d 0 -1\n");
    let mut currents = Vec::new();
    for (index, key) in keys.iter().enumerate() {
        let (drain, gate) = if key.sense() > 0.0 {
            ("d", "g")
        } else {
            ("dp", "gp")
        };
        body.push_str(&format!(
            "v{index} {drain} s{index} 0\nx{index} s{index} {gate} 0 0 {} w={} l={}\n",
            key.device,
            decimal(key.width_um),
            decimal(key.biased_length_um())
        ));
        currents.push(format!("i(v{index})"));
    }
    body.push_str(&format!(
        ".control\ndc vg 0 1.8 0.01 vd 0 1.8 0.01\nset wr_singlescale\nset wr_vecnames\n\
         option numdgt=12\nwrdata sweep.data {}\n.endc\n",
        currents.join(" ")
    ));
    let deck = root.join("sweep/sweep.sp");
    let text = common::deck(
        "tables: the sweep of a product table",
        &section().preamble(),
        &body,
    );
    let output = ngspice::run(&deck, &text).unwrap();
    ngspice::values(&output, &[]).unwrap();

    let data = std::fs::read_to_string(root.join("sweep/sweep.data")).unwrap();
    let mut columns = vec![Vec::new(); keys.len()];
    for line in data.lines().skip(1) {
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse().unwrap())
            .collect();
        for (column, value) in columns.iter_mut().zip(&values[1..]) {
            column.push(*value);
        }
    }
    for column in &columns {
        assert_eq!(column.len(), 181 * 181);
    }
    columns
}

fn write_tables(root: &Path, keys: &[Key], currents: &[Vec<f64>], transposed: bool) -> Vec<Table> {
    let points = 181;
    keys.iter()
        .zip(currents)
        .map(|(key, currents)| {
            let into_drain: Vec<f64> = (0..points * points)
                .map(|index| {
                    let (vds, vgs) = (index / points, index % points);
                    let at = match transposed {
                        true => vgs * points + vds,
                        false => index,
                    };
                    currents[at]
                })
                .collect();
            let table = Table::new(1.8, key.sense() < 0.0, into_drain).unwrap();
            let path = root.join(TABLES).join(key.table());
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(&path, table.csv()).unwrap();
            table
        })
        .collect()
}

fn figure(key: &Key, table: &Table, line: usize) -> Figure {
    Figure {
        key: key.clone(),
        table: key.table(),
        ion_a: table.ion(),
        ioff_a: table.ioff(),
        ioff_fine_a: table.ioff(),
        vth_v: table.vth(key.width_um, key.biased_length_um()).unwrap(),
        vth_bsim_v: 0.0,
        line,
    }
}

fn run(root: &Path, figures: &[Figure]) -> Vec<Measured> {
    let files = section().all_files().unwrap();
    let mut transistors = HashMap::new();
    for figure in figures {
        transistors.insert(
            figure.key.device,
            tables::transistor(&files, figure.key.device).unwrap(),
        );
    }
    let setting = Setting {
        root: root.to_path_buf(),
        preamble: section().preamble(),
        transistors,
    };
    let refs: Vec<&Figure> = figures.iter().collect();
    tables::measure_group(&setting, 1.8, BIAS_PCT, &refs).unwrap()
}

#[test]
fn own_runs_agree_with_a_swept_table_and_catch_it_transposed() {
    let root = folder("verify-tables");
    let keys = keys();
    let currents = swept(&root, &keys);
    let written = write_tables(&root, &keys, &currents, false);
    let figures: Vec<Figure> = keys
        .iter()
        .zip(&written)
        .enumerate()
        .map(|(index, (key, table))| figure(key, table, index + 2))
        .collect();

    let files = section().all_files().unwrap();
    let measured = run(&root, &figures);
    assert_eq!(measured.len(), 2);
    for (one, figure) in measured.iter().zip(&figures) {
        let key = &figure.key;
        let direct = &one.direct;
        assert!(
            (direct.ion_a / figure.ion_a - 1.0).abs() < 1e-3,
            "{key:?}: {direct:?}"
        );
        assert!(
            (direct.ioff_a / figure.ioff_a - 1.0).abs() < 1e-2,
            "{key:?}: {direct:?}"
        );
        assert!(
            (direct.vth_v - figure.vth_v).abs() < 0.2e-3,
            "{key:?}: {direct:?}"
        );
        assert!(
            direct.vth_bsim_v > 0.3 && direct.vth_bsim_v < 1.2,
            "{direct:?}"
        );

        // the kit's own bin at the biased length
        let kit = bins::read(&files, key.device).unwrap();
        let bin = kit.choose(key.biased_length_um(), key.width_um).unwrap();
        assert_eq!(direct.chosen.model, kit.model);
        assert_eq!(direct.chosen.bin, bin.index, "{key:?}");
        let limits = [bin.lmin, bin.lmax, bin.wmin, bin.wmax].map(|limit| limit * 1e6);
        for (found, wanted) in direct.chosen.limits_um.iter().zip(limits) {
            assert!((found - wanted).abs() < 1e-9, "{found} {wanted}");
        }

        let played = playback_comparisons(one);
        assert_eq!(played.len(), 6, "{one:?}");
        let worst = worst(&played).unwrap();
        println!(
            "{}: worst playback {} at {}",
            figure.table,
            worst.error_text(),
            worst.name
        );
        assert!(worst.error().abs() < PLAYBACK_BOUND, "{worst:?}");
        assert!(one.source.as_ref().unwrap().len() == 64);
    }
    assert_eq!(measured[0].direct.chosen.bin, 39);

    // Vgs and Vds exchanged in the written currents
    write_tables(&root, &keys[..1], &currents[..1], true);
    let measured = run(&root, &figures);
    let played = playback_comparisons(&measured[0]);
    let worst = worst(&played).unwrap();
    println!(
        "transposed: worst playback {} at {}",
        worst.error_text(),
        worst.name
    );
    assert!(worst.error().abs() > PLAYBACK_BOUND, "{worst:?}");
    let reasons = tables::reasons(&tables::Outcome {
        measured,
        bins: Vec::new(),
        figures_origin: "figures.csv".to_string(),
        bins_origin: "bins.csv".to_string(),
    });
    assert!(reasons[0].starts_with("playback: "), "{reasons:?}");
    assert!(
        reasons[0].contains("nfet_01v8_w1.00_l0.17_b08.csv"),
        "{reasons:?}"
    );
    std::fs::remove_dir_all(&root).unwrap();
}
