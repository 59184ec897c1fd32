use std::fmt::Write as _;
use std::path::Path;

use crate::error::{Result, error};
use crate::fail;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Flavour {
    Llvt,
    Lvt,
    Slvt,
    Svt,
    Hsvt,
    Hvt,
    Hhvt,
}

pub const LADDER: [Flavour; 7] =
    [Flavour::Llvt, Flavour::Lvt, Flavour::Slvt, Flavour::Svt, Flavour::Hsvt, Flavour::Hvt, Flavour::Hhvt];

impl Flavour {
    pub fn name(self) -> &'static str {
        match self {
            Flavour::Llvt => "llvt",
            Flavour::Lvt => "lvt",
            Flavour::Slvt => "slvt",
            Flavour::Svt => "svt",
            Flavour::Hsvt => "hsvt",
            Flavour::Hvt => "hvt",
            Flavour::Hhvt => "hhvt",
        }
    }

    pub fn parse(text: &str) -> Result<Flavour> {
        match LADDER.iter().find(|flavour| flavour.name() == text) {
            Some(flavour) => Ok(*flavour),
            None => fail!("unknown flavour '{text}'"),
        }
    }

    // the foundry rungs call kit devices, every other rung shifts one
    pub fn is_foundry(self) -> bool {
        matches!(self, Flavour::Lvt | Flavour::Svt)
    }

    // the target of abs(Vth) in half steps of D = V_S - V_L, after the study's Table 2
    pub fn target(self, svt_v: f64, lvt_v: f64) -> f64 {
        let step = svt_v - lvt_v;
        match self {
            Flavour::Llvt => lvt_v - step / 2.0,
            Flavour::Lvt => lvt_v,
            Flavour::Slvt => svt_v - step / 2.0,
            Flavour::Svt => svt_v,
            Flavour::Hsvt => svt_v + step / 2.0,
            Flavour::Hvt => svt_v + step,
            Flavour::Hhvt => svt_v + 1.5 * step,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Channel {
    N,
    P,
}

pub const CHANNELS: [Channel; 2] = [Channel::N, Channel::P];

impl Channel {
    pub fn name(self) -> &'static str {
        match self {
            Channel::N => "n",
            Channel::P => "p",
        }
    }

    pub fn parse(text: &str) -> Result<Channel> {
        match text {
            "n" => Ok(Channel::N),
            "p" => Ok(Channel::P),
            _ => fail!("unknown channel '{text}', n or p was expected"),
        }
    }

    pub fn of_device(device: &str) -> Result<Channel> {
        let short = device.rsplit("__").next().unwrap_or(device);
        let short = short.strip_prefix("fatgate_").unwrap_or(short);
        if short.starts_with("nfet") {
            Ok(Channel::N)
        } else if short.starts_with("pfet") {
            Ok(Channel::P)
        } else {
            fail!("{device} is neither an nfet nor a pfet")
        }
    }

    // the shipped hd cells use nfet_01v8 with pfet_01v8_hvt
    pub fn svt_device(self) -> &'static str {
        match self {
            Channel::N => "sky130_fd_pr__nfet_01v8",
            Channel::P => "sky130_fd_pr__pfet_01v8_hvt",
        }
    }

    pub fn lvt_device(self) -> &'static str {
        match self {
            Channel::N => "sky130_fd_pr__nfet_01v8_lvt",
            Channel::P => "sky130_fd_pr__pfet_01v8",
        }
    }

    // the nearest foundry device, which a synthetic rung shifts
    pub fn device(self, flavour: Flavour) -> &'static str {
        match flavour {
            Flavour::Llvt | Flavour::Lvt => self.lvt_device(),
            _ => self.svt_device(),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Rung {
    pub flavour: Flavour,
    pub channel: Channel,
    pub device: String,
    pub width_um: f64,
    pub length_um: f64,
    pub dvt: f64,
    pub target_v: f64,
    pub reached_v: f64,
}

impl Rung {
    // the model a netlist calls: the kit name at a foundry rung, else the fatgate_ copy
    pub fn model(&self) -> Result<String> {
        if self.flavour.is_foundry() {
            return Ok(self.device.clone());
        }
        match self.device.strip_prefix("sky130_fd_pr__") {
            Some(base) if !base.is_empty() => Ok(format!("fatgate_{base}")),
            _ => fail!("rung {} {}: {} is not a sky130_fd_pr__ device", self.flavour.name(), self.channel.name(), self.device),
        }
    }
}

pub const COLUMNS: [&str; 8] = ["flavour", "channel", "device", "width_um", "length_um", "dvt_v", "target_vth_v", "reached_vth_v"];

#[derive(Debug, Clone, PartialEq)]
pub struct Ladder {
    pub rungs: Vec<Rung>,
}

impl Ladder {
    pub fn new(rungs: Vec<Rung>) -> Result<Ladder> {
        for flavour in LADDER {
            for channel in CHANNELS {
                let found: Vec<&Rung> = rungs.iter().filter(|rung| rung.flavour == flavour && rung.channel == channel).collect();
                let [rung] = found.as_slice() else {
                    fail!("the ladder holds {} rungs {} {}, one was expected", found.len(), flavour.name(), channel.name());
                };
                let wanted = channel.device(flavour);
                if rung.device != wanted {
                    fail!("rung {} {} is built on {}, the rule gives {wanted}", flavour.name(), channel.name(), rung.device);
                }
                if flavour.is_foundry() && rung.dvt != 0.0 {
                    fail!("foundry rung {} {} carries dvt {} V", flavour.name(), channel.name(), rung.dvt);
                }
                let values = [rung.width_um, rung.length_um, rung.dvt, rung.target_v, rung.reached_v];
                if values.iter().any(|value| !value.is_finite()) || rung.width_um <= 0.0 || rung.length_um <= 0.0 {
                    fail!("rung {} {} has a value that is not finite or a size that is not positive", flavour.name(), channel.name());
                }
            }
        }
        if rungs.len() != LADDER.len() * CHANNELS.len() {
            fail!("the ladder holds {} rungs, {} were expected", rungs.len(), LADDER.len() * CHANNELS.len());
        }
        Ok(Ladder { rungs })
    }

    pub fn rung(&self, flavour: Flavour, channel: Channel) -> &Rung {
        self.rungs.iter().find(|rung| rung.flavour == flavour && rung.channel == channel).expect("a whole ladder")
    }

    pub fn csv(&self) -> String {
        let mut text = COLUMNS.join(",");
        text.push('\n');
        for flavour in LADDER {
            for channel in CHANNELS {
                let rung = self.rung(flavour, channel);
                writeln!(
                    text,
                    "{},{},{},{},{},{:.7},{:.7},{:.7}",
                    flavour.name(),
                    channel.name(),
                    rung.device,
                    rung.width_um,
                    rung.length_um,
                    rung.dvt + 0.0,
                    rung.target_v,
                    rung.reached_v
                )
                .expect("string");
            }
        }
        text
    }

    pub fn parse(text: &str, origin: &str) -> Result<Ladder> {
        let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty());
        let Some((_, header)) = lines.next() else {
            fail!("{origin}: empty, no rung");
        };
        let columns: Vec<&str> = header.split(',').map(str::trim).collect();
        let mut at = [0usize; COLUMNS.len()];
        for (slot, name) in at.iter_mut().zip(COLUMNS) {
            match columns.iter().position(|column| *column == name) {
                Some(index) => *slot = index,
                None => fail!("{origin}:1: no column {name}"),
            }
        }
        let mut rungs = Vec::new();
        for (index, line) in lines {
            let number = index + 1;
            let fields: Vec<&str> = line.split(',').map(str::trim).collect();
            if fields.len() != columns.len() {
                fail!("{origin}:{number}: {} fields for {} columns", fields.len(), columns.len());
            }
            let number_at = |slot: usize| -> Result<f64> {
                match fields[at[slot]].parse::<f64>() {
                    Ok(value) if value.is_finite() => Ok(value),
                    _ => fail!("{origin}:{number}: {} is \"{}\", not a finite number", COLUMNS[slot], fields[at[slot]]),
                }
            };
            let flavour = Flavour::parse(fields[at[0]]).map_err(|cause| error(format!("{origin}:{number}: {cause}")))?;
            let channel = Channel::parse(fields[at[1]]).map_err(|cause| error(format!("{origin}:{number}: {cause}")))?;
            rungs.push(Rung {
                flavour,
                channel,
                device: fields[at[2]].to_string(),
                width_um: number_at(3)?,
                length_um: number_at(4)?,
                dvt: number_at(5)?,
                target_v: number_at(6)?,
                reached_v: number_at(7)?,
            });
        }
        Ladder::new(rungs).map_err(|cause| error(format!("{origin}: {cause}")))
    }

    pub fn read(path: &Path) -> Result<Ladder> {
        let text = std::fs::read_to_string(path).map_err(|cause| error(format!("{}: cannot read: {cause}", path.display())))?;
        Ladder::parse(&text, &path.display().to_string())
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Corner {
    pub flavour: Flavour,
    pub bias_pct: u32,
}

pub const BIASES: [u32; 5] = [0, 4, 6, 8, 10];

pub fn matrix() -> Vec<Corner> {
    LADDER.iter().flat_map(|flavour| BIASES.iter().map(|bias_pct| Corner { flavour: *flavour, bias_pct: *bias_pct })).collect()
}

impl Corner {
    pub fn name(&self) -> String {
        format!("tt_{}_b{:02}", self.flavour.name(), self.bias_pct)
    }

    pub fn parse(text: &str) -> Result<Corner> {
        let Some(rest) = text.strip_prefix("tt_") else {
            fail!("corner '{text}' does not start with tt_");
        };
        let Some((flavour, bias)) = rest.rsplit_once("_b") else {
            fail!("corner '{text}' has no _bBIAS");
        };
        let flavour = Flavour::parse(flavour)?;
        let bias_pct: u32 = match bias.parse() {
            Ok(value) if bias.len() == 2 => value,
            _ => fail!("corner '{text}' has a bad bias '{bias}'"),
        };
        if !BIASES.contains(&bias_pct) {
            fail!("corner '{text}' has bias {bias_pct}%, not one of {BIASES:?}");
        }
        Ok(Corner { flavour, bias_pct })
    }
}

#[cfg(test)]
pub mod tests {
    use super::*;

    // thresholds of a made-up ladder, with every rung off its neighbours' spacing
    pub fn sample() -> Ladder {
        let mut rungs = Vec::new();
        for (channel, svt, lvt, width) in [(Channel::N, 0.48, 0.39, 0.65), (Channel::P, 0.62, 0.37, 1.0)] {
            for (index, flavour) in LADDER.into_iter().enumerate() {
                let target = flavour.target(svt, lvt);
                let dvt = if flavour.is_foundry() { 0.0 } else { 0.01 * (index as f64 + 1.0) * if channel == Channel::N { 1.0 } else { -1.0 } };
                rungs.push(Rung {
                    flavour,
                    channel,
                    device: channel.device(flavour).to_string(),
                    width_um: width,
                    length_um: 0.15,
                    dvt,
                    target_v: target,
                    reached_v: target + 2e-5,
                });
            }
        }
        Ladder::new(rungs).unwrap()
    }

    #[test]
    fn targets_are_half_steps_of_the_foundry_interval() {
        let (svt, lvt) = (0.50, 0.40);
        let targets: Vec<f64> = LADDER.iter().map(|flavour| flavour.target(svt, lvt)).collect();
        let expected = [0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65];
        for (target, wanted) in targets.iter().zip(expected) {
            assert!((target - wanted).abs() < 1e-12, "{targets:?}");
        }
    }

    #[test]
    fn rungs_use_the_nearest_foundry_device() {
        assert_eq!(Channel::N.device(Flavour::Llvt), "sky130_fd_pr__nfet_01v8_lvt");
        assert_eq!(Channel::N.device(Flavour::Slvt), "sky130_fd_pr__nfet_01v8");
        assert_eq!(Channel::P.device(Flavour::Lvt), "sky130_fd_pr__pfet_01v8");
        assert_eq!(Channel::P.device(Flavour::Hhvt), "sky130_fd_pr__pfet_01v8_hvt");
        let ladder = sample();
        assert_eq!(ladder.rung(Flavour::Lvt, Channel::P).model().unwrap(), "sky130_fd_pr__pfet_01v8");
        assert_eq!(ladder.rung(Flavour::Llvt, Channel::P).model().unwrap(), "fatgate_pfet_01v8");
        assert_eq!(ladder.rung(Flavour::Hsvt, Channel::N).model().unwrap(), "fatgate_nfet_01v8");
        assert_eq!(Channel::of_device("fatgate_pfet_01v8_hvt").unwrap(), Channel::P);
        assert!(Channel::of_device("sky130_fd_pr__res_generic_po").is_err());
    }

    #[test]
    fn ladder_file_reads_back() {
        let ladder = sample();
        let text = ladder.csv();
        assert!(text.starts_with("flavour,channel,device,width_um,length_um,dvt_v,target_vth_v,reached_vth_v\nllvt,n,sky130_fd_pr__nfet_01v8_lvt,0.65,0.15,0.0100000,"), "{text}");
        assert_eq!(text.lines().count(), 15);
        let back = Ladder::parse(&text, "build/ladder.csv").unwrap();
        for written in &ladder.rungs {
            let read = back.rung(written.flavour, written.channel);
            assert_eq!(read.device, written.device);
            assert!((read.dvt - written.dvt).abs() < 1e-7 && (read.target_v - written.target_v).abs() < 1e-7);
        }
    }

    #[test]
    fn garbled_or_truncated_ladder_fails() {
        let text = sample().csv();
        let last = text.trim_end().rfind('\n').unwrap();
        for (case, reason) in [
            (String::new(), "build/ladder.csv: empty"),
            (text.replace("dvt_v", "shift"), "build/ladder.csv:1: no column dvt_v"),
            (text[..last + 1].to_string(), "holds 0 rungs hhvt p"),
            (format!("{text}{}\n", &text[last + 1..]), "holds 2 rungs hhvt p"),
            (text.replacen(",0.0100000,", ",x,", 1), "build/ladder.csv:2: dvt_v is \"x\""),
            (text.replacen("llvt,n,", "llvt,q,", 1), "build/ladder.csv:2: unknown channel 'q'"),
            (text.replacen(",0.15,", ",", 1), "build/ladder.csv:2: 7 fields for 8 columns"),
            (text.replacen("llvt,n,sky130_fd_pr__nfet_01v8_lvt", "llvt,n,sky130_fd_pr__nfet_01v8", 1), "rung llvt n is built on sky130_fd_pr__nfet_01v8"),
            (text.replacen("lvt,n,sky130_fd_pr__nfet_01v8_lvt,0.65,0.15,0.0000000", "lvt,n,sky130_fd_pr__nfet_01v8_lvt,0.65,0.15,0.0010000", 1), "foundry rung lvt n carries dvt"),
        ] {
            let outcome = Ladder::parse(&case, "build/ladder.csv");
            let cause = outcome.unwrap_err();
            assert!(cause.0.contains(reason), "{reason}: {cause}");
        }
        assert!(Ladder::read(Path::new("/nonexistent/ladder.csv")).unwrap_err().0.contains("cannot read"));
    }

    #[test]
    fn corner_names() {
        let corner = Corner::parse("tt_hsvt_b10").unwrap();
        assert_eq!(corner, Corner { flavour: Flavour::Hsvt, bias_pct: 10 });
        assert_eq!(corner.name(), "tt_hsvt_b10");
        assert_eq!(Corner::parse("tt_svt_b00").unwrap().name(), "tt_svt_b00");
        let names: Vec<String> = matrix().iter().map(Corner::name).collect();
        assert_eq!(names.len(), 35);
        assert_eq!(names[0], "tt_llvt_b00");
        assert_eq!(names[34], "tt_hhvt_b10");
        assert!(names.iter().all(|name| Corner::parse(name).is_ok()));
        for bad in ["ss_svt_b00", "tt_xvt_b00", "tt_svt_b5", "tt_svt_b05", "tt_svt", "tt_svt_bxx"] {
            assert!(Corner::parse(bad).is_err(), "{bad}");
        }
    }
}
