#![allow(dead_code)]

use std::path::{Path, PathBuf};

use fatgate::cell::catalogue;
use fatgate::cell::logic::{self, TruthTable};
use fatgate::cell::characterise::{Setup, Thresholds, geometric_index};
use fatgate::kit::Kit;
use fatgate::kit::models::{Section, read_section};
use fatgate::kit::netlist::{Netlist, read_subckt};
use fatgate::spice::pool::Pool;

pub const INV_4: &str = "sky130_fd_sc_hd__inv_4";
pub const VDD: f64 = 1.8;
pub const DRIVER_SLEWS_NS: [f64; 8] = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5];

pub fn folder(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("fatgate-{name}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

pub fn cores() -> usize {
    std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1)
}

pub fn pool(folder: &Path, jobs: usize) -> Pool {
    Pool::new(PathBuf::from(env!("CARGO_BIN_EXE_fatgate")), folder, jobs, false).unwrap()
}

pub fn kit() -> Kit {
    Kit::open("sky130A").unwrap()
}

pub fn section() -> Section {
    read_section(&kit().combined_lib(), "tt").unwrap()
}

pub fn preamble() -> String {
    section().preamble()
}

pub fn deck(title: &str, models: &str, body: &str) -> String {
    format!("* {title}\n{models}.temp 25\n.option gmin=1e-15\n{body}.end\n")
}

pub fn fixture() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/fixtures/{INV_4}.extracted.spice"))
}

pub fn inverter() -> Netlist {
    read_subckt(&fixture(), INV_4).unwrap()
}

pub fn relative(value: f64, reference: f64) -> f64 {
    (value / reference - 1.0).abs()
}

pub fn setup(netlist: &Path) -> Setup {
    Setup {
        cell: logic::resolve(&catalogue::find(INV_4).unwrap(), &TruthTable::new(vec!["A"], vec![true, false]).unwrap()).unwrap(),
        corner: "tt_svt_b00".into(),
        preamble: preamble(),
        devices: None,
        netlist: netlist.to_path_buf(),
        ports: inverter().ports,
        vdd: VDD,
        temp: 25.0,
        thresholds: Thresholds {
            input_rise: 50.0,
            input_fall: 50.0,
            output_rise: 50.0,
            output_fall: 50.0,
            lower_rise: 20.0,
            lower_fall: 20.0,
            upper_rise: 80.0,
            upper_fall: 80.0,
        },
        max_transition: 1.5e-9,
        slews: geometric_index(&DRIVER_SLEWS_NS).unwrap().into_iter().map(|slew| slew * 1e-9).collect(),
    }
}

pub const COPIED: [&str; 5] = [
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__pfet_01v8_lvt",
];

pub fn devices(folder: &Path) -> PathBuf {
    let path = folder.join("models/fatgate_devices.spice");
    fatgate::flavour::devices::write_shifted_devices(&section(), &COPIED, &path).unwrap();
    path
}

// the extracted inv_4 at 5 fF with its input ramp left to an alter
pub fn bench_deck() -> String {
    let mut instance = String::from("x1");
    for port in inverter().ports {
        instance.push(' ');
        instance.push_str(&port.to_ascii_lowercase());
    }
    let body = format!(
        ".include \"{}\"\n.option klu reltol=1e-4 method=gear\n\
         vvpwr vpwr 0 {VDD}\nvvpb vpb 0 {VDD}\nvvgnd vgnd 0 0\nvvnb vnb 0 0\n\
         va a 0 pwl(0 0 1 0)\n{instance} {INV_4}\ncload y 0 5f\n",
        fixture().display()
    );
    deck("inv_4 at 5 fF, input ramp moved by alter", &preamble(), &body)
}
