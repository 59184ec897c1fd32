use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::fail;
use crate::files::write_whole;
use crate::kit::Kit;
use crate::kit::header::{Header, read_header};
use crate::verify::decks::{self, GMIN, TEMP, VDD, off_grid};
use crate::verify::devices;
use crate::verify::ladder::{self, FLAVOURS, Rung, svt_device};
use crate::verify::netlist::{self, Swap};

pub const EXTRACTED: &str = "build/extracted";
pub const NETLISTS: &str = "build/netlists";

// the CI sample of corners
pub const CORNERS: [&str; 2] = ["tt_svt_b00", "tt_hsvt_b10"];
pub const BIASES: [u32; 5] = [0, 4, 6, 8, 10];

pub const START: f64 = 50e-12;

// a twentieth of the 0.01 ns ramp (0.83 ps) moved no inv_4 delay by more than 0.06 ps
// against a 0.2 ps step, in about a quarter of the run time
pub const RAMP_STEPS: f64 = 20.0;
pub const MAX_STEP: f64 = 1e-12;

// settling after each ramp, in default maximum transitions
pub const SETTLE_SPANS: f64 = 3.0;

pub fn parse_corner(corner: &str) -> Result<(&'static str, u32)> {
    let Some((flavour, bias)) = corner
        .strip_prefix("tt_")
        .and_then(|rest| rest.rsplit_once("_b"))
    else {
        fail!("corner {corner} is not tt_FLAVOUR_bBIAS");
    };
    let Some(flavour) = FLAVOURS.iter().copied().find(|name| *name == flavour) else {
        fail!("corner {corner}: flavour {flavour} is not on the ladder");
    };
    match bias.parse::<u32>() {
        Ok(bias_pct) if bias.len() == 2 && BIASES.contains(&bias_pct) => Ok((flavour, bias_pct)),
        _ => fail!("corner {corner}: bias {bias} is none of {BIASES:?} in two digits"),
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Model {
    pub name: String,
    pub dvt: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Variant {
    pub corner: String,
    pub flavour: &'static str,
    pub bias_pct: u32,
    pub n: Model,
    pub p: Model,
}

impl Variant {
    pub fn of(corner: &str, rungs: &[Rung]) -> Result<Variant> {
        let (flavour, bias_pct) = parse_corner(corner)?;
        let model = |channel: decks::Channel| -> Result<Model> {
            match rungs
                .iter()
                .find(|rung| rung.flavour == flavour && rung.channel == channel)
            {
                Some(rung) => Ok(Model {
                    name: rung.model()?,
                    dvt: rung.shift(),
                }),
                None => fail!(
                    "no rung {flavour} {} in the ladder, so {corner} cannot be rewritten",
                    ladder::channel_name(channel)
                ),
            }
        };
        Ok(Variant {
            corner: corner.to_string(),
            flavour,
            bias_pct,
            n: model(decks::Channel::N)?,
            p: model(decks::Channel::P)?,
        })
    }

    // each channel's shipped device takes the rung's model, and no other device may stand in the cell
    pub fn netlist(&self, extracted: &str, origin: &str, cell: &str, name: &str) -> Result<String> {
        for transistor in netlist::transistors(extracted, origin)? {
            let channel = decks::model_channel(&transistor.model)
                .map_err(|error| Error(format!("{origin}:{}: {error}", transistor.line)))?;
            let shipped = svt_device(channel);
            if !transistor.model.eq_ignore_ascii_case(shipped) {
                fail!(
                    "{origin}:{}: {} is {}, not {shipped}, the shipped device of its channel",
                    transistor.line,
                    transistor.name,
                    transistor.model
                );
            }
        }
        let swaps: Vec<Swap> = [(decks::Channel::N, &self.n), (decks::Channel::P, &self.p)]
            .into_iter()
            .map(|(channel, model)| Swap {
                model: svt_device(channel),
                into: &model.name,
                dvt: model.dvt,
                mu: None,
            })
            .collect();
        netlist::rewrite_biased(extracted, origin, cell, name, &swaps, self.bias_pct)
    }
}

pub struct Rewrite {
    pub name: String,
    pub text: String,
    pub path: PathBuf,
    pub ports: Vec<String>,
}

// the cell's extracted netlist rewritten by verify's own rule for the corner and written to path,
// whose absolute form the rewrite keeps for decks that include it
pub fn rewrite(setting: &Setting, corner: &str, cell: &str, path: &Path) -> Result<Rewrite> {
    let variant = Variant::of(corner, &setting.rungs)?;
    let extracted_path = setting.extracted(cell);
    let extracted = read(&extracted_path)?;
    let name = format!("verify_{cell}");
    let text = variant.netlist(&extracted, &extracted_path.display().to_string(), cell, &name)?;
    write(path, &format!("* {cell} at {corner}, rewritten by verify\n{text}"))?;
    let ports = netlist::ports(&text, &path.display().to_string(), &name)?;
    Ok(Rewrite { name, text, path: absolute(path)?, ports })
}

pub fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path)
        .map_err(|error| Error(format!("{}: cannot read: {error}", path.display())))
}

pub fn write(path: &Path, text: &str) -> Result<()> {
    write_whole(path, text)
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

// input rise, then fall, each placed off the print grid
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramp {
    pub rise: f64,
    pub fall: f64,
    pub settle: f64,
    pub rise_start: f64,
    pub fall_start: f64,
}

impl Ramp {
    pub fn new(rise: f64, fall: f64, settle: f64) -> Result<Ramp> {
        let step = (rise.min(fall) / RAMP_STEPS).min(MAX_STEP);
        let rise_start = off_grid(START, rise, step)?;
        let fall_start = off_grid(rise_start + rise + settle, fall, step)?;
        Ok(Ramp {
            rise,
            fall,
            settle,
            rise_start,
            fall_start,
        })
    }

    pub fn stop(&self) -> f64 {
        self.fall_start + self.fall + self.settle
    }

    // the run goes one step past the stop, so that a measure at the stop lies inside it
    pub fn end(&self) -> f64 {
        self.stop() + self.step()
    }

    pub fn step(&self) -> f64 {
        (self.rise.min(self.fall) / RAMP_STEPS).min(MAX_STEP)
    }

    pub fn corners(&self) -> [f64; 4] {
        [
            self.rise_start,
            self.rise_start + self.rise,
            self.fall_start,
            self.fall_start + self.fall,
        ]
    }

    pub fn source(&self) -> String {
        let [rise_start, rise_end, fall_start, fall_end] = self.corners();
        format!("pwl(0 0 {rise_start:e} 0 {rise_end:e} {VDD} {fall_start:e} {VDD} {fall_end:e} 0)")
    }

    pub fn tran(&self) -> Result<String> {
        decks::tran(self.step(), self.end())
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
    pub rungs: Vec<Rung>,
    pub time_unit: f64,
}

impl Setting {
    pub fn open(root: &Path) -> Result<Setting> {
        let rungs = ladder::read(&root.join(ladder::LADDER))?;
        let models = devices::prepare(root)?;
        let kit = Kit::open("sky130A")?;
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
            preamble: models.preamble,
            devices: models.devices,
            header,
            rungs,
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
        Ramp::new(
            span(
                header.slew_lower_threshold_pct_rise,
                header.slew_upper_threshold_pct_rise,
            )?,
            span(
                header.slew_lower_threshold_pct_fall,
                header.slew_upper_threshold_pct_fall,
            )?,
            SETTLE_SPANS * header.default_max_transition * self.time_unit,
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const INV_4: &str = include_str!("../../tests/fixtures/sky130_fd_sc_hd__inv_4.extracted.spice");
    const CELL: &str = "sky130_fd_sc_hd__inv_4";

    pub fn rungs() -> Vec<Rung> {
        let mut text = String::from(
            "flavour,channel,device,width_um,length_um,dvt_v,target_vth_v,reached_vth_v\n",
        );
        for (channel, kind, width) in [
            ("n", decks::Channel::N, 0.65),
            ("p", decks::Channel::P, 1.0),
        ] {
            for (index, flavour) in FLAVOURS.iter().enumerate() {
                let dvt = if ladder::is_foundry(flavour) {
                    0.0
                } else {
                    0.0123 * (index as f64 - 3.0)
                };
                text.push_str(&format!(
                    "{flavour},{channel},{},{width},0.15,{dvt:.7},0.5,0.5\n",
                    ladder::rule_device(flavour, kind)
                ));
            }
        }
        ladder::parse(&text, "ladder.csv").unwrap()
    }

    #[test]
    fn rungs_give_each_channel_its_model() {
        let hhvt = Variant::of("tt_hhvt_b10", &rungs()).unwrap();
        assert_eq!(hhvt.bias_pct, 10);
        assert_eq!(
            hhvt.n,
            Model {
                name: "fatgate_nfet_01v8".to_string(),
                dvt: Some(0.0369)
            }
        );
        assert_eq!(
            hhvt.p,
            Model {
                name: "fatgate_pfet_01v8_hvt".to_string(),
                dvt: Some(0.0369)
            }
        );

        let lvt = Variant::of("tt_lvt_b04", &rungs()).unwrap();
        assert_eq!(
            lvt.n,
            Model {
                name: "sky130_fd_pr__nfet_01v8_lvt".to_string(),
                dvt: None
            }
        );
        assert_eq!(
            lvt.p,
            Model {
                name: "sky130_fd_pr__pfet_01v8".to_string(),
                dvt: None
            }
        );

        let llvt = Variant::of("tt_llvt_b00", &rungs()).unwrap();
        assert_eq!(
            llvt.p,
            Model {
                name: "fatgate_pfet_01v8".to_string(),
                dvt: Some(-0.0369)
            }
        );

        for (corner, reason) in [
            ("tt_nokit_b10", "flavour nokit is not on the ladder"),
            ("tt_svt_b05", "bias 05 is none of"),
            ("tt_svt_b4", "bias 4 is none of"),
            ("ss_svt_b00", "is not tt_FLAVOUR_bBIAS"),
            ("tt_svt", "is not tt_FLAVOUR_bBIAS"),
        ] {
            let error = Variant::of(corner, &rungs()).unwrap_err();
            assert!(error.0.contains(reason), "{corner}: {error}");
        }
        let n_only: Vec<Rung> = rungs()
            .into_iter()
            .filter(|rung| rung.channel == decks::Channel::N)
            .collect();
        let error = Variant::of("tt_hsvt_b10", &n_only).unwrap_err();
        assert_eq!(
            error.0,
            "no rung hsvt p in the ladder, so tt_hsvt_b10 cannot be rewritten"
        );
    }

    #[test]
    fn netlists_follow_the_rung() {
        let svt = Variant::of("tt_svt_b06", &rungs()).unwrap();
        let text = svt
            .netlist(INV_4, "inv_4.spice", CELL, "verify_inv_4")
            .unwrap();
        assert!(
            !text.contains("fatgate_") && !text.contains("dvt="),
            "{text}"
        );
        assert_eq!(text.matches(" l=0.159\n").count(), 8, "{text}");

        let hsvt = Variant::of("tt_hsvt_b10", &rungs()).unwrap();
        let text = hsvt
            .netlist(INV_4, "inv_4.spice", CELL, "verify_inv_4")
            .unwrap();
        assert_eq!(text.matches(" fatgate_pfet_01v8_hvt ").count(), 4);
        assert_eq!(text.matches(" fatgate_nfet_01v8 ").count(), 4);
        assert_eq!(text.matches(" l=0.165 dvt=0.0123\n").count(), 8, "{text}");
        assert!(
            text.starts_with("* sky130_fd_sc_hd__inv_4, extracted by Magic\n.subckt verify_inv_4 ")
        );

        let lvt = Variant::of("tt_lvt_b10", &rungs()).unwrap();
        let text = lvt
            .netlist(INV_4, "inv_4.spice", CELL, "verify_inv_4")
            .unwrap();
        assert_eq!(text.matches(" sky130_fd_pr__nfet_01v8_lvt ").count(), 4);
        assert_eq!(text.matches(" sky130_fd_pr__pfet_01v8 ").count(), 4);
        assert!(!text.contains("dvt=") && !text.contains("_hvt"), "{text}");

        let llvt = Variant::of("tt_llvt_b00", &rungs()).unwrap();
        let text = llvt
            .netlist(INV_4, "inv_4.spice", CELL, "verify_inv_4")
            .unwrap();
        assert_eq!(text.matches(" fatgate_nfet_01v8_lvt ").count(), 4);
        assert_eq!(text.matches(" fatgate_pfet_01v8 ").count(), 4);
        assert_eq!(text.matches(" l=0.15 dvt=-0.0369\n").count(), 8, "{text}");
    }

    #[test]
    fn other_devices_in_the_cell_fail() {
        let odd = INV_4.replacen(
            "sky130_fd_pr__pfet_01v8_hvt",
            "sky130_fd_pr__pfet_01v8_lvt",
            1,
        );
        let hsvt = Variant::of("tt_hsvt_b10", &rungs()).unwrap();
        let error = hsvt
            .netlist(&odd, "inv_4.spice", CELL, "verify_inv_4")
            .unwrap_err();
        assert!(
            error.0.contains("is sky130_fd_pr__pfet_01v8_lvt, not sky130_fd_pr__pfet_01v8_hvt, the shipped device of its channel"),
            "{error}"
        );
    }

    #[test]
    fn ramp_spans_the_slew_off_the_grid() {
        let rise = 0.01e-9 / 0.6;
        let ramp = Ramp::new(rise, rise, 4.5e-9).unwrap();
        assert!((ramp.step() - rise / 20.0).abs() < 1e-18);
        assert!(ramp.rise_start > START && ramp.rise_start < START + ramp.step());
        assert!(ramp.fall_start >= ramp.rise_start + rise + 4.5e-9);
        for corner in ramp.corners() {
            assert!(
                decks::grid_distance(corner, ramp.step()) >= decks::GRID_MARGIN - 1e-9,
                "{corner:e}"
            );
        }

        let slow = Ramp::new(2.5e-9, 2.5e-9, 4.5e-9).unwrap();
        assert_eq!(slow.step(), 1e-12);

        // a fortieth of a step at a time, to 0.2 steps clear of the grid
        for (start, earliest) in [(slow.rise_start, 50e-12), (slow.fall_start, 7050e-12)] {
            let moved = (start - earliest) / 1e-12;
            assert!((0.199..0.226).contains(&moved), "{start:e}");
        }
        assert!(
            slow.source().starts_with("pwl(0 0 5.02"),
            "{}",
            slow.source()
        );
        assert!(
            slow.source().ends_with(" 1.8 9.5502e-9 0)")
                || slow.source().ends_with(" 1.8 9.550225e-9 0)"),
            "{}",
            slow.source()
        );
        let tran = slow.tran().unwrap();
        assert!(
            tran.starts_with("stop after 56304\ntran 1e-12 1.4051"),
            "{tran}"
        );
    }

    #[test]
    fn rails() {
        assert_eq!(rail("VPB"), Some("vpwr"));
        assert_eq!(rail("vgnd"), Some("vgnd"));
        assert_eq!(rail("A"), None);
        assert_eq!(Edge::Fall.opposite(), Edge::Rise);
    }

    #[test]
    fn missing_file_is_named() {
        let error = read(Path::new("/nonexistent/build/ladder.csv")).unwrap_err();
        assert!(
            error
                .0
                .starts_with("/nonexistent/build/ladder.csv: cannot read"),
            "{error}"
        );
        let error = Setting::open(Path::new("/nonexistent")).err().unwrap();
        assert!(
            error
                .0
                .starts_with("/nonexistent/build/ladder.csv: cannot read"),
            "{error}"
        );
    }
}
