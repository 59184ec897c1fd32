use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::fail;
use crate::flavour::ladder::Corner;
use crate::kit::Kit;
use crate::kit::header::{Header, read_header};
use crate::kit::models::read_section;
use crate::verify::decks::{self, Channel, GMIN, TEMP, VDD, product_name};
use crate::verify::fits::{self, Pair, parse_pairs};
use crate::verify::netlist::{self, Swap};

pub const EXTRACTED: &str = "build/extracted";
pub const NETLISTS: &str = "build/netlists";
pub const N_REFERENCE: &str = "sky130_fd_pr__nfet_01v8";
pub const P_REFERENCE: &str = "sky130_fd_pr__pfet_01v8";

// half steps below the shipped threshold
pub const RUNGS: [(&str, i32); 7] = [
    ("llvt", 3),
    ("lvt", 2),
    ("slvt", 1),
    ("svt", 0),
    ("hsvt", -1),
    ("hvt", -2),
    ("hhvt", -3),
];

pub const START: f64 = 50e-12;

// a twentieth of the 0.01 ns ramp (0.83 ps) moved no inv_4 delay by more than 0.06 ps
// against a 0.2 ps step, in about a quarter of the run time
pub const RAMP_STEPS: f64 = 20.0;
pub const MAX_STEP: f64 = 1e-12;

// settling after each ramp, in default maximum transitions
pub const SETTLE_SPANS: f64 = 3.0;

pub fn rung(flavour: &str) -> Result<i32> {
    match RUNGS.iter().find(|(name, _)| *name == flavour) {
        Some((_, rung)) => Ok(*rung),
        None => fail!("flavour {flavour} has no rung"),
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Shifts {
    pub n: f64,
    pub p: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Variant {
    pub corner: String,
    pub rung: i32,
    pub bias_pct: u32,
    pub shifts: Shifts,
}

impl Variant {
    pub fn of(corner: &str, pairs: &[Pair]) -> Result<Variant> {
        let parsed = Corner::parse(corner)?;
        let rung = rung(parsed.flavour.name())?;
        let step = |reference: &str| -> Result<f64> {
            match pairs.iter().find(|pair| pair.reference == reference) {
                Some(pair) => Ok(pair.dvt_v),
                None => fail!("no fitted pair from {reference}, so {corner} cannot be rewritten"),
            }
        };

        // both fitted steps are negative dvt, and a lower p-channel threshold is a positive dvt
        let half = rung as f64 / 2.0;
        Ok(Variant {
            corner: corner.to_string(),
            rung,
            bias_pct: parsed.bias_pct,
            shifts: Shifts {
                n: half * step(N_REFERENCE)?,
                p: -half * step(P_REFERENCE)?,
            },
        })
    }

    // the middle rung keeps the kit's devices, so its netlist carries no fatgate_ name and no dvt
    pub fn netlist(&self, extracted: &str, origin: &str, cell: &str, name: &str) -> Result<String> {
        let mut swaps: Vec<(String, String, f64)> = Vec::new();
        if self.rung != 0 {
            for transistor in netlist::transistors(extracted, origin)? {
                if swaps.iter().any(|(model, _, _)| *model == transistor.model) {
                    continue;
                }
                let shift = match decks::channel(&transistor.model)
                    .map_err(|error| Error(format!("{origin}:{}: {error}", transistor.line)))?
                {
                    Channel::N => self.shifts.n,
                    Channel::P => self.shifts.p,
                };
                let into = product_name(&transistor.model)?;
                swaps.push((transistor.model, into, shift));
            }
        }
        let swaps: Vec<Swap> = swaps
            .iter()
            .map(|(model, into, dvt)| Swap {
                model,
                into,
                dvt: Some(*dvt),
            })
            .collect();
        netlist::rewrite_biased(extracted, origin, cell, name, &swaps, self.bias_pct)
    }
}

pub fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path)
        .map_err(|error| Error(format!("{}: cannot read: {error}", path.display())))
}

pub fn write(path: &Path, text: &str) -> Result<()> {
    let failed =
        |error: std::io::Error| Error(format!("{}: cannot write: {error}", path.display()));
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(failed)?;
    }
    std::fs::write(path, text).map_err(failed)
}

pub fn absolute(path: &Path) -> Result<PathBuf> {
    path.canonicalize()
        .map_err(|error| Error(format!("{}: cannot find: {error}", path.display())))
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn end_level(self) -> f64 {
        match self {
            Edge::Rise => VDD,
            Edge::Fall => 0.0,
        }
    }
}

// input rise, then fall
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramp {
    pub rise: f64,
    pub fall: f64,
    pub settle: f64,
}

impl Ramp {
    pub fn fall_start(&self) -> f64 {
        START + self.rise + self.settle
    }

    pub fn stop(&self) -> f64 {
        self.fall_start() + self.fall + self.settle
    }

    // the run goes one step past the stop, so that a measure at the stop lies inside it
    pub fn end(&self) -> f64 {
        self.stop() + self.step()
    }

    pub fn step(&self) -> f64 {
        (self.rise.min(self.fall) / RAMP_STEPS).min(MAX_STEP)
    }

    pub fn source(&self) -> String {
        let fall_start = self.fall_start();
        format!(
            "pwl(0 0 {START:e} 0 {:e} {VDD} {fall_start:e} {VDD} {:e} 0)",
            START + self.rise,
            fall_start + self.fall
        )
    }

    pub fn tran(&self) -> String {
        format!("tran {0:e} {1:e} 0 {0:e}\n", self.step(), self.end())
    }
}

// delay thresholds in volts
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input: (f64, f64),
    pub output: (f64, f64),
}

impl Thresholds {
    pub fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input.0,
            Edge::Fall => self.input.1,
        }
    }

    pub fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output.0,
            Edge::Fall => self.output.1,
        }
    }
}

pub fn rail(port: &str) -> Option<&'static str> {
    match port.to_ascii_uppercase().as_str() {
        "VPWR" | "VPB" => Some("vpwr"),
        "VGND" | "VNB" => Some("vgnd"),
        _ => None,
    }
}

pub struct Setting {
    pub root: PathBuf,
    pub preamble: String,
    pub devices: PathBuf,
    pub header: Header,
    pub pairs: Vec<Pair>,
    pub time_unit: f64,
}

impl Setting {
    pub fn open(root: &Path) -> Result<Setting> {
        let fits_path = root.join(fits::FITS);
        let pairs = parse_pairs(&read(&fits_path)?, &fits_path.display().to_string())?;
        let devices = absolute(&root.join(fits::PRODUCT))?;
        let kit = Kit::open("sky130A")?;
        let preamble = read_section(&kit.combined_lib(), "tt")?.preamble();
        let header_path = kit.tt_liberty();
        let header = read_header(&header_path)?;
        if (header.nom_voltage - VDD).abs() > 1e-9 {
            fail!(
                "{}: nom_voltage {} V, the checks run at {VDD} V",
                header_path.display(),
                header.nom_voltage
            );
        }
        let time_unit = header.time_unit_seconds()?;
        Ok(Setting {
            root: root.to_path_buf(),
            preamble,
            devices,
            header,
            pairs,
            time_unit,
        })
    }

    pub fn extracted(&self, cell: &str) -> PathBuf {
        self.root.join(EXTRACTED).join(format!("{cell}.spice"))
    }

    pub fn product(&self, corner: &str, cell: &str) -> PathBuf {
        self.root
            .join(NETLISTS)
            .join(corner)
            .join(format!("{cell}.spice"))
    }

    pub fn head(&self, title: &str, netlists: &[&Path]) -> String {
        let mut text = format!(
            "* {title}\n{}.include \"{}\"\n",
            self.preamble,
            self.devices.display()
        );
        for path in netlists {
            text.push_str(&format!(".include \"{}\"\n", path.display()));
        }
        text.push_str(&format!(
            ".temp {TEMP}\n.option gmin={GMIN:e}\n.option klu reltol=1e-4 method=gear\n"
        ));
        text
    }

    pub fn thresholds(&self) -> Thresholds {
        let header = &self.header;
        let volts = |pct: f64| pct / 100.0 * VDD;
        Thresholds {
            input: (
                volts(header.input_threshold_pct_rise),
                volts(header.input_threshold_pct_fall),
            ),
            output: (
                volts(header.output_threshold_pct_rise),
                volts(header.output_threshold_pct_fall),
            ),
        }
    }

    pub fn ramp(&self, slew: f64) -> Result<Ramp> {
        let header = &self.header;
        let span = |lower: f64, upper: f64| -> Result<f64> {
            if !(upper > lower && lower >= 0.0 && upper <= 100.0) {
                fail!("slew thresholds {lower}% and {upper}% do not make a span");
            }
            Ok(slew / ((upper - lower) / 100.0))
        };
        Ok(Ramp {
            rise: span(
                header.slew_lower_threshold_pct_rise,
                header.slew_upper_threshold_pct_rise,
            )?,
            fall: span(
                header.slew_lower_threshold_pct_fall,
                header.slew_upper_threshold_pct_fall,
            )?,
            settle: SETTLE_SPANS * header.default_max_transition * self.time_unit,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const FITS_CSV: &str = "reference,target,width_um,length_um,dvt_v\n\
        sky130_fd_pr__nfet_01v8,sky130_fd_pr__nfet_01v8_lvt,0.65,0.15,-0.103369\n\
        sky130_fd_pr__pfet_01v8,sky130_fd_pr__pfet_01v8_hvt,1,0.15,-0.298877\n";
    const INV_4: &str = include_str!("../../tests/fixtures/sky130_fd_sc_hd__inv_4.extracted.spice");
    const CELL: &str = "sky130_fd_sc_hd__inv_4";

    fn pairs() -> Vec<Pair> {
        parse_pairs(FITS_CSV, "fits.csv").unwrap()
    }

    #[test]
    fn ladder_gives_the_product_shifts() {
        let hhvt = Variant::of("tt_hhvt_b10", &pairs()).unwrap();
        assert_eq!(hhvt.rung, -3);
        assert_eq!(hhvt.bias_pct, 10);
        assert!((hhvt.shifts.n - 0.155054).abs() < 1e-6, "{:?}", hhvt.shifts);
        assert!((hhvt.shifts.p + 0.448315).abs() < 1e-6, "{:?}", hhvt.shifts);

        let lvt = Variant::of("tt_lvt_b10", &pairs()).unwrap();
        assert!((lvt.shifts.n + 0.103369).abs() < 1e-12);
        assert!((lvt.shifts.p - 0.298877).abs() < 1e-12);

        for corner in ["tt_nokit_b10", "tt_svt_b05", "ss_svt_b00"] {
            assert!(Variant::of(corner, &pairs()).is_err(), "{corner}");
        }
        let error = Variant::of("tt_lvt_b10", &pairs()[..1]).unwrap_err();
        assert!(
            error
                .0
                .contains("no fitted pair from sky130_fd_pr__pfet_01v8"),
            "{error}"
        );
    }

    #[test]
    fn shipped_flavour_keeps_the_kit_devices() {
        let svt = Variant::of("tt_svt_b06", &pairs()).unwrap();
        let text = svt
            .netlist(INV_4, "inv_4.spice", CELL, "verify_inv_4")
            .unwrap();
        assert!(
            !text.contains("fatgate_") && !text.contains("dvt="),
            "{text}"
        );
        assert_eq!(text.matches(" l=0.159\n").count(), 8, "{text}");

        let hhvt = Variant::of("tt_hhvt_b10", &pairs()).unwrap();
        let text = hhvt
            .netlist(INV_4, "inv_4.spice", CELL, "verify_inv_4")
            .unwrap();
        assert_eq!(text.matches(" fatgate_pfet_01v8_hvt ").count(), 4);
        assert_eq!(text.matches(" fatgate_nfet_01v8 ").count(), 4);
        assert_eq!(text.matches(" l=0.165 dvt=").count(), 8, "{text}");
        assert!(
            text.starts_with("* sky130_fd_sc_hd__inv_4, extracted by Magic\n.subckt verify_inv_4 ")
        );
    }

    #[test]
    fn ramp_spans_the_slew() {
        let ramp = Ramp {
            rise: 0.01e-9 / 0.6,
            fall: 0.01e-9 / 0.6,
            settle: 4.5e-9,
        };
        assert!((ramp.step() - 0.01e-9 / 0.6 / 20.0).abs() < 1e-18);
        assert!((ramp.fall_start() - (50e-12 + 0.01e-9 / 0.6 + 4.5e-9)).abs() < 1e-18);
        let slow = Ramp {
            rise: 2.5e-9,
            fall: 2.5e-9,
            settle: 4.5e-9,
        };
        assert_eq!(slow.step(), 1e-12);
        assert_eq!(
            slow.source(),
            "pwl(0 0 5e-11 0 2.55e-9 1.8 7.05e-9 1.8 9.55e-9 0)"
        );
        assert_eq!(slow.tran(), "tran 1e-12 1.4051e-8 0 1e-12\n");
    }

    #[test]
    fn rails_and_rungs() {
        assert_eq!(rail("VPB"), Some("vpwr"));
        assert_eq!(rail("vgnd"), Some("vgnd"));
        assert_eq!(rail("A"), None);
        assert_eq!(rung("hsvt").unwrap(), -1);
        assert!(rung("nokit").is_err());
        assert_eq!(Edge::Fall.opposite(), Edge::Rise);
    }

    #[test]
    fn missing_file_is_named() {
        let error = read(Path::new("/nonexistent/build/fits.csv")).unwrap_err();
        assert!(
            error
                .0
                .starts_with("/nonexistent/build/fits.csv: cannot read"),
            "{error}"
        );
        let error = Setting::open(Path::new("/nonexistent")).err().unwrap();
        assert!(
            error
                .0
                .starts_with("/nonexistent/build/fits.csv: cannot read"),
            "{error}"
        );
    }
}
