use std::path::{Path, PathBuf};

use crate::error::{Error, Result};
use crate::fail;
use crate::files::write_whole;
use crate::verify::decks::{self, Channel, VDD, product_name};
use crate::verify::devices::{self, Models};
use crate::verify::fits::aligned;
use crate::verify::ngspice;
use crate::verify::verdict;

pub const LADDER: &str = "build/ladder.csv";
pub const FOLDER: &str = "build/verify/ladder";
pub const COLUMNS: [&str; 8] = [
    "flavour",
    "channel",
    "device",
    "width_um",
    "length_um",
    "dvt_v",
    "target_vth_v",
    "reached_vth_v",
];
pub const FLAVOURS: [&str; 7] = ["llvt", "lvt", "slvt", "svt", "hsvt", "hvt", "hhvt"];
pub const CHANNELS: [Channel; 2] = [Channel::N, Channel::P];

// the inverter bench's transistors, width and length in um
pub const BENCH_N: (f64, f64) = (0.65, 0.15);
pub const BENCH_P: (f64, f64) = (1.0, 0.15);

pub const BOUND_V: f64 = 1e-3;
pub const CURRENT_PER_SQUARE: f64 = 100e-9;
pub const SWEEP_STEP: f64 = 1e-3;

pub fn channel_name(channel: Channel) -> &'static str {
    match channel {
        Channel::N => "n",
        Channel::P => "p",
    }
}

pub fn is_foundry(flavour: &str) -> bool {
    matches!(flavour, "lvt" | "svt")
}

// the shipped hd cells use nfet_01v8 with pfet_01v8_hvt
pub fn svt_device(channel: Channel) -> &'static str {
    match channel {
        Channel::N => "sky130_fd_pr__nfet_01v8",
        Channel::P => "sky130_fd_pr__pfet_01v8_hvt",
    }
}

pub fn lvt_device(channel: Channel) -> &'static str {
    match channel {
        Channel::N => "sky130_fd_pr__nfet_01v8_lvt",
        Channel::P => "sky130_fd_pr__pfet_01v8",
    }
}

// the nearest foundry device, which a synthetic rung shifts
pub fn rule_device(flavour: &str, channel: Channel) -> &'static str {
    match flavour {
        "llvt" | "lvt" => lvt_device(channel),
        _ => svt_device(channel),
    }
}

pub fn target(flavour: &str, svt_v: f64, lvt_v: f64) -> Result<f64> {
    let step = svt_v - lvt_v;
    Ok(match flavour {
        "llvt" => lvt_v - step / 2.0,
        "lvt" => lvt_v,
        "slvt" => svt_v - step / 2.0,
        "svt" => svt_v,
        "hsvt" => svt_v + step / 2.0,
        "hvt" => svt_v + step,
        "hhvt" => svt_v + 1.5 * step,
        _ => fail!("flavour {flavour} has no rule"),
    })
}

#[derive(Debug, Clone, PartialEq)]
pub struct Rung {
    pub flavour: &'static str,
    pub channel: Channel,
    pub device: String,
    pub width_um: f64,
    pub length_um: f64,
    pub dvt: f64,
    pub target_v: f64,
    pub reached_v: f64,
    pub line: usize,
}

impl Rung {
    pub fn name(&self) -> String {
        format!("{} {}", self.flavour, channel_name(self.channel))
    }

    pub fn is_foundry(&self) -> bool {
        is_foundry(self.flavour)
    }

    // the kit name at a foundry rung, else the shifted copy
    pub fn model(&self) -> Result<String> {
        if self.is_foundry() {
            Ok(self.device.clone())
        } else {
            product_name(&self.device)
        }
    }

    pub fn shift(&self) -> Option<f64> {
        (!self.is_foundry()).then_some(self.dvt)
    }
}

pub fn parse(text: &str, origin: &str) -> Result<Vec<Rung>> {
    let mut lines = text
        .lines()
        .enumerate()
        .filter(|(_, line)| !line.trim().is_empty());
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

    let mut rungs: Vec<Rung> = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != columns.len() {
            fail!(
                "{origin}:{number}: {} fields for {} columns",
                fields.len(),
                columns.len()
            );
        }
        let value = |slot: usize| -> Result<f64> {
            match fields[at[slot]].parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => fail!(
                    "{origin}:{number}: {} is \"{}\", not a finite number",
                    COLUMNS[slot],
                    fields[at[slot]]
                ),
            }
        };
        let Some(flavour) = FLAVOURS.iter().copied().find(|name| *name == fields[at[0]]) else {
            fail!(
                "{origin}:{number}: flavour \"{}\" is not on the ladder",
                fields[at[0]]
            );
        };
        let channel = match fields[at[1]] {
            "n" => Channel::N,
            "p" => Channel::P,
            other => fail!("{origin}:{number}: channel \"{other}\" is neither n nor p"),
        };
        let rung = Rung {
            flavour,
            channel,
            device: fields[at[2]].to_string(),
            width_um: value(3)?,
            length_um: value(4)?,
            dvt: value(5)?,
            target_v: value(6)?,
            reached_v: value(7)?,
            line: number,
        };
        let name = rung.name();
        if let Some(first) = rungs
            .iter()
            .find(|first| first.flavour == flavour && first.channel == channel)
        {
            fail!(
                "{origin}:{number}: rung {name} is given again, first at line {}",
                first.line
            );
        }
        let wanted = rule_device(flavour, channel);
        if rung.device != wanted {
            fail!(
                "{origin}:{number}: rung {name} is built on {}, the rule gives {wanted}",
                rung.device
            );
        }
        if rung.is_foundry() && rung.dvt != 0.0 {
            fail!(
                "{origin}:{number}: foundry rung {name} carries dvt {} V",
                rung.dvt
            );
        }
        if rung.width_um <= 0.0 || rung.length_um <= 0.0 {
            fail!(
                "{origin}:{number}: rung {name} has geometry {}/{} um, which is not positive",
                rung.width_um,
                rung.length_um
            );
        }

        // the rule holds at the bench geometry
        let (width_um, length_um) = match channel {
            Channel::N => BENCH_N,
            Channel::P => BENCH_P,
        };
        if rung.width_um != width_um || rung.length_um != length_um {
            fail!(
                "{origin}:{number}: rung {name} is at {}/{} um, the bench puts the {} channel at {width_um}/{length_um} um",
                rung.width_um,
                rung.length_um,
                channel_name(channel)
            );
        }
        rungs.push(rung);
    }

    for channel in CHANNELS {
        for flavour in FLAVOURS {
            if !rungs
                .iter()
                .any(|rung| rung.flavour == flavour && rung.channel == channel)
            {
                fail!("{origin}: no rung {flavour} {}", channel_name(channel));
            }
        }
    }
    Ok(rungs)
}

pub fn read(path: &Path) -> Result<Vec<Rung>> {
    let text = std::fs::read_to_string(path)
        .map_err(|error| Error(format!("{}: cannot read: {error}", path.display())))?;
    parse(&text, &path.display().to_string())
}

#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    pub model: String,
    pub dvt: Option<f64>,
}

pub fn level(width_um: f64, length_um: f64) -> f64 {
    CURRENT_PER_SQUARE * width_um / length_um
}

// the swept source sets abs(Vgs), and abs(Vds) stays at VDD
pub fn sweep_deck(
    models: &Models,
    channel: Channel,
    width_um: f64,
    length_um: f64,
    probes: &[Probe],
    data: &str,
) -> Result<String> {
    if probes.is_empty() {
        fail!("no device to sweep");
    }
    let mut text = decks::head(
        &format!(
            "verify ladder: {}-channel thresholds at {width_um}/{length_um} um",
            channel_name(channel)
        ),
        &models.preamble,
        &models.devices,
    );
    let (drain, source) = match channel {
        Channel::N => {
            text.push_str("vgate g 0 0\n");
            (format!("{VDD}"), "0")
        }
        Channel::P => {
            text.push_str(&format!("vrail rail 0 {VDD}\nvgate rail g 0\n"));
            ("0".to_string(), "rail")
        }
    };
    let mut currents = Vec::new();
    for (index, probe) in probes.iter().enumerate() {
        if decks::model_channel(&probe.model)? != channel {
            fail!(
                "{} does not belong to the {} channel",
                probe.model,
                channel_name(channel)
            );
        }
        let shift = probe.dvt.map_or(String::new(), |dvt| format!(" dvt={dvt}"));
        text.push_str(&format!(
            "vd_{index} d_{index} 0 {drain}\nx_{index} d_{index} g {source} {source} {} w={width_um} l={length_um}{shift}\n",
            probe.model
        ));
        currents.push(format!("i(vd_{index})"));
    }
    text.push_str(&format!(
        ".control\n\
         dc vgate 0 {VDD} {SWEEP_STEP}\n\
         set wr_singlescale\n\
         set wr_vecnames\n\
         option numdgt=12\n\
         wrdata {data} {}\n\
         .endc\n\
         .end\n",
        currents.join(" ")
    ));
    Ok(text)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Sweep {
    pub volts: Vec<f64>,
    pub currents: Vec<Vec<f64>>,
}

pub fn parse_sweep(text: &str, origin: &str, count: usize) -> Result<Sweep> {
    let mut lines = text
        .lines()
        .enumerate()
        .filter(|(_, line)| !line.trim().is_empty());
    let Some((_, header)) = lines.next() else {
        fail!("{origin}: empty, no sweep");
    };
    let names = header.split_whitespace().count();
    if names != count + 1 {
        fail!("{origin}:1: {names} columns, {} expected", count + 1);
    }
    let mut sweep = Sweep {
        volts: Vec::new(),
        currents: vec![Vec::new(); count],
    };
    for (index, line) in lines {
        let number = index + 1;
        let mut values = Vec::new();
        for word in line.split_whitespace() {
            match word.parse::<f64>() {
                Ok(value) if value.is_finite() => values.push(value),
                _ => fail!("{origin}:{number}: \"{word}\" is not a finite number"),
            }
        }
        if values.len() != count + 1 {
            fail!(
                "{origin}:{number}: {} values, {} expected",
                values.len(),
                count + 1
            );
        }
        if sweep.volts.last().is_some_and(|last| values[0] <= *last) {
            fail!("{origin}:{number}: the sweep does not rise");
        }
        sweep.volts.push(values[0]);
        for (column, value) in sweep.currents.iter_mut().zip(&values[1..]) {
            column.push(*value);
        }
    }
    if sweep.volts.len() < 2 {
        fail!(
            "{origin}: {} rows, a sweep needs two or more",
            sweep.volts.len()
        );
    }
    Ok(sweep)
}

// the first rise of abs(Id) through the level, linear in ln abs(Id) between two points
pub fn crossing(volts: &[f64], currents: &[f64], level: f64) -> Result<f64> {
    if volts.len() != currents.len() || volts.len() < 2 {
        fail!(
            "{} voltages and {} currents do not make a sweep",
            volts.len(),
            currents.len()
        );
    }
    if !(level > 0.0) {
        fail!("level {level:e} A is not positive");
    }
    if currents[0].abs() >= level {
        fail!(
            "abs(Id) is {:e} A at {} V, already at the level {level:e} A",
            currents[0].abs(),
            volts[0]
        );
    }
    for at in 1..volts.len() {
        let (low, high) = (currents[at - 1].abs(), currents[at].abs());
        if high < level {
            continue;
        }
        if !(low > 0.0) {
            fail!("abs(Id) is 0 A at {} V, below the crossing", volts[at - 1]);
        }
        let fraction = (level.ln() - low.ln()) / (high.ln() - low.ln());
        return Ok(volts[at - 1] + fraction * (volts[at] - volts[at - 1]));
    }
    fail!(
        "abs(Id) stays under {level:e} A up to {} V",
        volts[volts.len() - 1]
    )
}

pub fn thresholds(
    models: &Models,
    deck: &Path,
    channel: Channel,
    width_um: f64,
    length_um: f64,
    probes: &[Probe],
) -> Result<Vec<f64>> {
    let data = deck.with_extension("data");
    let Some(file) = data.file_name().and_then(|name| name.to_str()) else {
        fail!("{}: no data file name", deck.display());
    };
    match std::fs::remove_file(&data) {
        Ok(()) => {}
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
        Err(error) => fail!("{}: cannot remove: {error}", data.display()),
    }
    let text = sweep_deck(models, channel, width_um, length_um, probes, file)?;
    let output = ngspice::run(deck, &text)?;
    ngspice::values(&output, &[])?;
    let written = std::fs::read_to_string(&data)
        .map_err(|error| Error(format!("{}: cannot read: {error}", data.display())))?;
    let sweep = parse_sweep(&written, &data.display().to_string(), probes.len())?;
    let level = level(width_um, length_um);
    sweep
        .currents
        .iter()
        .zip(probes)
        .map(|(currents, probe)| {
            crossing(&sweep.volts, currents, level).map_err(|error| {
                Error(format!(
                    "{}: {}{}: {error}",
                    data.display(),
                    probe.model,
                    probe.dvt.map_or(String::new(), |dvt| format!(" dvt={dvt}"))
                ))
            })
        })
        .collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    pub rung: Rung,
    pub target_v: f64,
    pub reached_v: f64,
}

impl Reading {
    pub fn error_v(&self) -> f64 {
        self.reached_v - self.target_v
    }

    // the threshold that the ladder file reports, against the direct run
    pub fn written_error_v(&self) -> f64 {
        self.rung.reached_v - self.reached_v
    }

    pub fn written_passes(&self) -> bool {
        self.written_error_v().abs() <= BOUND_V
    }

    // a foundry rung sets its own target
    pub fn passes(&self) -> bool {
        self.written_passes() && (self.rung.is_foundry() || self.error_v().abs() <= BOUND_V)
    }

    pub fn verdict(&self) -> &'static str {
        if !self.passes() {
            "miss"
        } else if self.rung.is_foundry() {
            "foundry"
        } else {
            "pass"
        }
    }
}

pub fn step(channel: Channel, svt_v: f64, lvt_v: f64) -> Result<f64> {
    let step = svt_v - lvt_v;
    if !(step > 0.0) {
        fail!(
            "{}-channel V_S {:.3} mV is not above V_L {:.3} mV, so the ladder has no step",
            channel_name(channel),
            svt_v * 1e3,
            lvt_v * 1e3
        );
    }
    Ok(step)
}

pub fn channel_readings(
    models: &Models,
    folder: &Path,
    channel: Channel,
    rungs: &[Rung],
) -> Result<Vec<Reading>> {
    let rungs: Vec<&Rung> = rungs
        .iter()
        .filter(|rung| rung.channel == channel)
        .collect();
    let Some(first) = rungs.first() else {
        fail!("no {}-channel rung", channel_name(channel));
    };
    let probes = rungs
        .iter()
        .map(|rung| {
            Ok(Probe {
                model: rung.model()?,
                dvt: rung.shift(),
            })
        })
        .collect::<Result<Vec<Probe>>>()?;
    let deck = folder.join(format!("{}.sp", channel_name(channel)));
    let reached = thresholds(
        models,
        &deck,
        channel,
        first.width_um,
        first.length_um,
        &probes,
    )?;
    let of = |flavour: &str| -> Result<f64> {
        match rungs.iter().position(|rung| rung.flavour == flavour) {
            Some(at) => Ok(reached[at]),
            None => fail!("no rung {flavour} {}", channel_name(channel)),
        }
    };
    let (svt_v, lvt_v) = (of("svt")?, of("lvt")?);
    step(channel, svt_v, lvt_v)?;
    rungs
        .iter()
        .zip(&reached)
        .map(|(rung, reached)| {
            Ok(Reading {
                rung: (*rung).clone(),
                target_v: target(rung.flavour, svt_v, lvt_v)?,
                reached_v: *reached,
            })
        })
        .collect()
}

pub fn measure(root: &Path) -> Result<Vec<Reading>> {
    let rungs = read(&root.join(LADDER))?;
    let models = devices::prepare(root)?;
    let folder: PathBuf = root.join(FOLDER);
    let mut readings = Vec::new();
    for channel in CHANNELS {
        readings.extend(channel_readings(&models, &folder, channel, &rungs)?);
    }
    Ok(readings)
}

pub fn worst(readings: &[Reading]) -> Option<&Reading> {
    readings
        .iter()
        .filter(|reading| !reading.rung.is_foundry())
        .max_by(|first, second| first.error_v().abs().total_cmp(&second.error_v().abs()))
}

pub fn worst_written(readings: &[Reading]) -> Option<&Reading> {
    readings
        .iter()
        .max_by(|first, second| first.written_error_v().abs().total_cmp(&second.written_error_v().abs()))
}

pub fn reasons(readings: &[Reading]) -> Vec<String> {
    let synthetic = readings
        .iter()
        .filter(|reading| !reading.rung.is_foundry())
        .count();
    let missed = readings
        .iter()
        .filter(|reading| !reading.rung.is_foundry() && reading.error_v().abs() > BOUND_V)
        .count();
    let mut reasons = Vec::new();
    if synthetic == 0 {
        reasons.push("no synthetic rung was measured".to_string());
    }
    if let Some(worst) = worst(readings).filter(|_| missed > 0) {
        reasons.push(format!(
            "{missed} of {synthetic} synthetic rungs beyond {} mV, worst {} at {:+.3} mV (target {:.3} mV, reached {:.3} mV)",
            BOUND_V * 1e3,
            worst.rung.name(),
            worst.error_v() * 1e3,
            worst.target_v * 1e3,
            worst.reached_v * 1e3
        ));
    }
    let misreported = readings.iter().filter(|reading| !reading.written_passes()).count();
    if let Some(worst) = worst_written(readings).filter(|_| misreported > 0) {
        reasons.push(format!(
            "{misreported} of {} rungs report a threshold beyond {} mV of the direct run, worst {} at {:+.3} mV (reported {:.3} mV, direct {:.3} mV)",
            readings.len(),
            BOUND_V * 1e3,
            worst.rung.name(),
            worst.written_error_v() * 1e3,
            worst.rung.reached_v * 1e3,
            worst.reached_v * 1e3
        ));
    }
    reasons
}

pub fn table(readings: &[Reading]) -> String {
    let header = [
        "rung", "channel", "device", "dvt", "target", "reached", "error", "verdict",
    ];
    let cells: Vec<[String; 8]> = readings
        .iter()
        .map(|reading| {
            [
                reading.rung.flavour.to_string(),
                channel_name(reading.rung.channel).to_string(),
                reading
                    .rung
                    .model()
                    .unwrap_or_else(|_| reading.rung.device.clone()),
                format!("{:+.3} mV", reading.rung.dvt * 1e3),
                format!("{:.3} mV", reading.target_v * 1e3),
                format!("{:.3} mV", reading.reached_v * 1e3),
                format!("{:+.3} mV", reading.error_v() * 1e3),
                reading.verdict().to_string(),
            ]
        })
        .collect();
    let borrowed: Vec<[&str; 8]> = cells
        .iter()
        .map(|line| line.each_ref().map(String::as_str))
        .collect();
    aligned(&header, &borrowed)
}

pub fn csv(readings: &[Reading]) -> String {
    let mut text = String::from(
        "flavour,channel,device,width_um,length_um,dvt_v,target_v,reached_v,error_v,ladder_reached_v,verdict\n",
    );
    for reading in readings {
        let rung = &reading.rung;
        text.push_str(&format!(
            "{},{},{},{},{},{:.7},{:.7},{:.7},{:.7},{:.7},{}\n",
            rung.flavour,
            channel_name(rung.channel),
            rung.device,
            rung.width_um,
            rung.length_um,
            rung.dvt,
            reading.target_v,
            reading.reached_v,
            reading.error_v(),
            rung.reached_v,
            reading.verdict()
        ));
    }
    text
}

pub fn run(root: &Path) -> Result<()> {
    let readings = match measure(root) {
        Ok(readings) => readings,
        Err(error) => {
            println!("verify ladder: FAIL ({error})");
            return Err(error);
        }
    };
    print!("{}", table(&readings));
    write_whole(&root.join(FOLDER).join("ladder.csv"), &csv(&readings))?;
    verdict("ladder", &reasons(&readings))
}

#[cfg(test)]
mod tests {
    use super::*;

    // thresholds of a made-up ladder, dvt of either sign
    fn ladder_text() -> String {
        let mut text = String::from(
            "reached_vth_v,flavour,channel,device,width_um,length_um,dvt_v,target_vth_v,note\n",
        );
        for (channel, width) in [("n", "0.65"), ("p", "1")] {
            for (index, flavour) in FLAVOURS.iter().enumerate() {
                let kind = if channel == "n" {
                    Channel::N
                } else {
                    Channel::P
                };
                let dvt = if is_foundry(flavour) {
                    0.0
                } else {
                    0.01 * (index as f64 - 3.0)
                };
                text.push_str(&format!(
                    "0.5,{flavour},{channel},{},{width},0.15,{dvt:.7},0.5,x\n",
                    rule_device(flavour, kind)
                ));
            }
        }
        text
    }

    #[test]
    fn ladder_is_read() {
        let rungs = parse(&ladder_text(), "build/ladder.csv").unwrap();
        assert_eq!(rungs.len(), 14);
        let hhvt = &rungs[6];
        assert_eq!(hhvt.name(), "hhvt n");
        assert_eq!(hhvt.device, "sky130_fd_pr__nfet_01v8");
        assert_eq!(hhvt.model().unwrap(), "fatgate_nfet_01v8");
        assert_eq!(hhvt.shift(), Some(0.03));
        assert_eq!(hhvt.line, 8);
        let llvt = &rungs[7];
        assert_eq!(llvt.name(), "llvt p");
        assert_eq!(llvt.model().unwrap(), "fatgate_pfet_01v8");
        assert_eq!(llvt.width_um, 1.0);
        let lvt = &rungs[8];
        assert_eq!(lvt.model().unwrap(), "sky130_fd_pr__pfet_01v8");
        assert_eq!(lvt.shift(), None);
        assert_eq!(rungs[10].model().unwrap(), "sky130_fd_pr__pfet_01v8_hvt");
    }

    #[test]
    fn garbled_ladder_fails() {
        let text = ladder_text();
        let last = text.trim_end().rfind('\n').unwrap();
        for (case, reason) in [
            (String::new(), "build/ladder.csv: empty"),
            (
                text.replace("dvt_v", "shift"),
                "build/ladder.csv:1: no column dvt_v",
            ),
            (
                text.replace("target_vth_v", "target"),
                "build/ladder.csv:1: no column target_vth_v",
            ),
            (
                text.replacen(",-0.0300000,", ",-0.03x,", 1),
                "build/ladder.csv:2: dvt_v is \"-0.03x\", not a finite number",
            ),
            (
                text.replacen(",-0.0300000,", ",inf,", 1),
                "build/ladder.csv:2: dvt_v is \"inf\"",
            ),
            (
                text.replacen("0.5,llvt,n,", "0.5,xlvt,n,", 1),
                "build/ladder.csv:2: flavour \"xlvt\" is not on the ladder",
            ),
            (
                text.replacen("0.5,llvt,n,", "0.5,llvt,q,", 1),
                "build/ladder.csv:2: channel \"q\" is neither n nor p",
            ),
            (
                text.replacen(",0.15,", ",", 1),
                "build/ladder.csv:2: 8 fields for 9 columns",
            ),
            (
                text[..last + 1].to_string(),
                "build/ladder.csv: no rung hhvt p",
            ),
            (
                format!("{text}{}\n", &text[last + 1..].trim_end()),
                "build/ladder.csv:16: rung hhvt p is given again, first at line 15",
            ),
            (
                text.replacen(
                    "llvt,n,sky130_fd_pr__nfet_01v8_lvt",
                    "llvt,n,sky130_fd_pr__nfet_01v8",
                    1,
                ),
                "build/ladder.csv:2: rung llvt n is built on sky130_fd_pr__nfet_01v8, the rule gives sky130_fd_pr__nfet_01v8_lvt",
            ),
            (
                text.replacen(
                    "hsvt,p,sky130_fd_pr__pfet_01v8_hvt",
                    "hsvt,p,sky130_fd_pr__pfet_01v8",
                    1,
                ),
                "build/ladder.csv:13: rung hsvt p is built on sky130_fd_pr__pfet_01v8",
            ),
            (
                text.replacen(
                    "svt,n,sky130_fd_pr__nfet_01v8,0.65,0.15,0.0000000",
                    "svt,n,sky130_fd_pr__nfet_01v8,0.65,0.15,0.0000001",
                    1,
                ),
                "build/ladder.csv:5: foundry rung svt n carries dvt 0.0000001 V",
            ),
            (
                text.replacen(
                    "hvt,n,sky130_fd_pr__nfet_01v8,0.65,",
                    "hvt,n,sky130_fd_pr__nfet_01v8,0.42,",
                    1,
                ),
                "build/ladder.csv:7: rung hvt n is at 0.42/0.15 um, the bench puts the n channel at 0.65/0.15 um",
            ),
            (
                text.replacen(
                    "0.5,lvt,p,sky130_fd_pr__pfet_01v8,1,0.15,",
                    "0.5,lvt,p,sky130_fd_pr__pfet_01v8,1,0.17,",
                    1,
                ),
                "build/ladder.csv:10: rung lvt p is at 1/0.17 um, the bench puts the p channel at 1/0.15 um",
            ),
            (
                text.replacen(",0.65,0.15,", ",0.65,0,", 1),
                "build/ladder.csv:2: rung llvt n has geometry 0.65/0 um, which is not positive",
            ),
        ] {
            let error = parse(&case, "build/ladder.csv").unwrap_err();
            assert!(error.0.contains(reason), "{reason}: {error}");
        }
        let error = read(Path::new("/nonexistent/build/ladder.csv")).unwrap_err();
        assert!(
            error
                .0
                .starts_with("/nonexistent/build/ladder.csv: cannot read"),
            "{error}"
        );
    }

    #[test]
    fn targets_follow_the_rule() {
        let targets: Vec<f64> = FLAVOURS
            .iter()
            .map(|flavour| target(flavour, 0.50, 0.40).unwrap())
            .collect();
        let wanted = [0.35, 0.40, 0.45, 0.50, 0.55, 0.60, 0.65];
        for (target, wanted) in targets.iter().zip(wanted) {
            assert!((target - wanted).abs() < 1e-12, "{targets:?}");
        }
        assert!(target("xvt", 0.5, 0.4).is_err());
        assert_eq!(rule_device("llvt", Channel::P), "sky130_fd_pr__pfet_01v8");
        assert_eq!(
            rule_device("hhvt", Channel::P),
            "sky130_fd_pr__pfet_01v8_hvt"
        );
        assert_eq!(rule_device("slvt", Channel::N), "sky130_fd_pr__nfet_01v8");
    }

    #[test]
    fn foundry_thresholds_must_make_a_step() {
        assert!((step(Channel::N, 0.5, 0.4).unwrap() - 0.1).abs() < 1e-12);
        assert!(step(Channel::N, 0.40001, 0.4).is_ok());
        let error = step(Channel::P, 0.4, 0.4).unwrap_err();
        assert_eq!(
            error.0,
            "p-channel V_S 400.000 mV is not above V_L 400.000 mV, so the ladder has no step"
        );
        assert!(step(Channel::P, 0.39, 0.4).is_err());
        assert!(step(Channel::P, f64::NAN, 0.4).is_err());
    }

    fn exponential(volts: &[f64]) -> Vec<f64> {
        volts.iter().map(|v| -1e-12 * (v / 0.04).exp()).collect()
    }

    #[test]
    fn crossing_off_the_grid_and_in_the_last_interval() {
        let volts: Vec<f64> = (0..=18).map(|step| step as f64 * 0.1).collect();
        let currents = exponential(&volts);

        // ln abs(Id) is linear in V here, so the crossing is exact anywhere
        for wanted in [0.537, 0.5, 0.05, 1.763, 1.79] {
            let level = 1e-12 * (wanted / 0.04_f64).exp();
            let found = crossing(&volts, &currents, level).unwrap();
            assert!((found - wanted).abs() < 1e-9, "{wanted}: {found}");
        }

        // a bend within an interval is not followed
        let mut bent = currents.clone();
        bent[6] = -1e-12 * (0.65_f64 / 0.04).exp();
        let level = 1e-12 * (0.57_f64 / 0.04).exp();
        let found = crossing(&volts, &bent, level).unwrap();
        let fraction =
            (level.ln() - bent[5].abs().ln()) / (bent[6].abs().ln() - bent[5].abs().ln());
        assert!((found - (0.5 + 0.1 * fraction)).abs() < 1e-12, "{found}");
    }

    #[test]
    fn crossing_that_cannot_be_taken_fails() {
        let volts: Vec<f64> = (0..=18).map(|step| step as f64 * 0.1).collect();
        let currents = exponential(&volts);
        let top = currents[18].abs();
        assert!(
            crossing(&volts, &currents, top * 1.0001)
                .unwrap_err()
                .0
                .starts_with("abs(Id) stays under")
        );
        assert!(
            crossing(&volts, &currents, 0.5e-12)
                .unwrap_err()
                .0
                .contains("already at the level")
        );
        let mut zero = currents.clone();
        zero[4] = 0.0;
        let level = 1e-12 * (0.45_f64 / 0.04).exp();
        assert!(
            crossing(&volts, &zero, level)
                .unwrap_err()
                .0
                .contains("is 0 A at 0.4")
        );
        assert!(crossing(&volts[..5], &currents, 1e-9).is_err());
        assert!(crossing(&volts, &currents, 0.0).is_err());
        assert!(crossing(&volts, &currents, f64::NAN).is_err());
    }

    const SWEEP: &str = " v-sweep             i(vd_0)             i(vd_1)            \n         0.000000000000e+00 -1.249885611676e-13 -1.647845054853e-12 \n         1.000000000000e-03 -1.279306521829e-13 -1.690349249461e-12 \n";

    #[test]
    fn sweep_file_is_read() {
        let sweep = parse_sweep(SWEEP, "n.data", 2).unwrap();
        assert_eq!(sweep.volts, vec![0.0, 1e-3]);
        assert_eq!(
            sweep.currents[1],
            vec![-1.647845054853e-12, -1.690349249461e-12]
        );
        for (text, count, reason) in [
            ("", 2, "n.data: empty"),
            (SWEEP, 3, "n.data:1: 3 columns, 4 expected"),
            (
                &SWEEP.replace("-1.279306521829e-13", "nan"),
                2,
                "n.data:3: \"nan\" is not a finite number",
            ),
            (
                &SWEEP.replace(" -1.279306521829e-13", ""),
                2,
                "n.data:3: 2 values, 3 expected",
            ),
            (
                &SWEEP.replace("1.000000000000e-03", "0.000000000000e+00"),
                2,
                "n.data:3: the sweep does not rise",
            ),
            (
                &SWEEP[..SWEEP.rfind(" 1.0000").unwrap()],
                2,
                "n.data: 1 rows",
            ),
        ] {
            let error = parse_sweep(text, "n.data", count).unwrap_err();
            assert!(error.0.contains(reason), "{reason}: {error}");
        }
    }

    fn models() -> Models {
        Models {
            preamble: ".param mismatch_factor=1\n".to_string(),
            devices: PathBuf::from("/build/verify/devices.spice"),
        }
    }

    #[test]
    fn sweep_deck_sets_abs_vgs_on_either_channel() {
        let probes = [
            Probe {
                model: "sky130_fd_pr__pfet_01v8_hvt".to_string(),
                dvt: None,
            },
            Probe {
                model: "fatgate_pfet_01v8_hvt".to_string(),
                dvt: Some(-0.1234567),
            },
        ];
        let deck = sweep_deck(&models(), Channel::P, 1.0, 0.15, &probes, "p.data").unwrap();
        assert!(deck.starts_with("* verify ladder: p-channel thresholds at 1/0.15 um\n.param mismatch_factor=1\n.include \"/build/verify/devices.spice\"\n"), "{deck}");
        assert!(
            deck.contains("\nvrail rail 0 1.8\nvgate rail g 0\n"),
            "{deck}"
        );
        assert!(deck.contains("\nvd_1 d_1 0 0\nx_1 d_1 g rail rail fatgate_pfet_01v8_hvt w=1 l=0.15 dvt=-0.1234567\n"), "{deck}");
        assert!(
            deck.contains("\nx_0 d_0 g rail rail sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"),
            "{deck}"
        );
        assert!(deck.contains("\ndc vgate 0 1.8 0.001\n"), "{deck}");
        assert!(deck.contains("\nwrdata p.data i(vd_0) i(vd_1)\n"), "{deck}");

        let probes = [Probe {
            model: "fatgate_nfet_01v8".to_string(),
            dvt: Some(0.05),
        }];
        let deck = sweep_deck(&models(), Channel::N, 0.65, 0.15, &probes, "n.data").unwrap();
        assert!(deck.contains("\nvgate g 0 0\nvd_0 d_0 0 1.8\nx_0 d_0 g 0 0 fatgate_nfet_01v8 w=0.65 l=0.15 dvt=0.05\n"), "{deck}");

        let error = sweep_deck(
            &models(),
            Channel::N,
            0.65,
            0.15,
            &[Probe {
                model: "sky130_fd_pr__pfet_01v8".to_string(),
                dvt: None,
            }],
            "n.data",
        )
        .unwrap_err();
        assert_eq!(
            error.0,
            "sky130_fd_pr__pfet_01v8 does not belong to the n channel"
        );
        assert!(sweep_deck(&models(), Channel::N, 0.65, 0.15, &[], "n.data").is_err());
        assert!((level(0.65, 0.15) - 433.333e-9).abs() < 1e-12);
    }

    fn reading(flavour: &'static str, channel: Channel, error_mv: f64) -> Reading {
        Reading {
            rung: Rung {
                flavour,
                channel,
                device: rule_device(flavour, channel).to_string(),
                width_um: 1.0,
                length_um: 0.15,
                dvt: if is_foundry(flavour) { 0.0 } else { -0.1 },
                target_v: 0.6,
                reached_v: 0.6 + error_mv * 1e-3,
                line: 2,
            },
            target_v: 0.6,
            reached_v: 0.6 + error_mv * 1e-3,
        }
    }

    fn misreported(flavour: &'static str, channel: Channel, written_mv: f64) -> Reading {
        let mut reading = reading(flavour, channel, 0.0);
        reading.rung.reached_v += written_mv * 1e-3;
        reading
    }

    #[test]
    fn reported_threshold_is_held_to_the_direct_run() {
        assert!(misreported("hsvt", Channel::N, 0.999).passes());
        assert!(misreported("svt", Channel::P, -0.999).passes());
        assert!(!misreported("hsvt", Channel::N, 1.001).passes());
        assert!(!misreported("svt", Channel::P, -1.001).passes());
        assert_eq!(misreported("lvt", Channel::N, 1.001).verdict(), "miss");
        let small = misreported("lvt", Channel::P, 1.5);
        let large = misreported("hvt", Channel::N, -3.0);
        for readings in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            assert_eq!(
                reasons(&readings),
                vec!["2 of 2 rungs report a threshold beyond 1 mV of the direct run, worst hvt n at -3.000 mV (reported 597.000 mV, direct 600.000 mV)"]
            );
        }
    }

    #[test]
    fn bound_on_both_sides() {
        assert!(reading("hsvt", Channel::N, 0.999).passes());
        assert!(!reading("hsvt", Channel::N, 1.001).passes());
        assert!(reading("hsvt", Channel::N, -0.999).passes());
        assert!(!reading("hsvt", Channel::N, -1.001).passes());
        assert_eq!(reading("hsvt", Channel::N, -1.001).verdict(), "miss");
        assert_eq!(reading("svt", Channel::N, 5.0).verdict(), "foundry");
    }

    #[test]
    fn worst_rung_in_both_orders() {
        let small = reading("hsvt", Channel::P, 0.4);
        let large = reading("hhvt", Channel::N, -2.5);
        let foundry = reading("lvt", Channel::N, 9.0);
        for readings in [
            vec![small.clone(), large.clone(), foundry.clone()],
            vec![foundry.clone(), large.clone(), small.clone()],
        ] {
            assert_eq!(worst(&readings).unwrap().rung.name(), "hhvt n");
            assert_eq!(
                reasons(&readings),
                vec![
                    "1 of 2 synthetic rungs beyond 1 mV, worst hhvt n at -2.500 mV (target 600.000 mV, reached 597.500 mV)"
                ]
            );
        }
        let near = reading("slvt", Channel::P, 0.6);
        for readings in [
            vec![small.clone(), near.clone()],
            vec![near.clone(), small.clone()],
        ] {
            assert_eq!(worst(&readings).unwrap().rung.name(), "slvt p");
            assert!(reasons(&readings).is_empty());
        }
        assert_eq!(reasons(&[foundry]), vec!["no synthetic rung was measured"]);
    }

    #[test]
    fn table_and_csv_carry_every_rung() {
        let readings = [
            reading("svt", Channel::N, 0.0),
            reading("hsvt", Channel::N, 0.25),
        ];
        let table = table(&readings);
        assert!(table.starts_with("rung"), "{table}");
        assert_eq!(table.lines().count(), 3);
        assert!(table.contains("fatgate_nfet_01v8"), "{table}");
        assert!(table.contains("+0.250 mV"), "{table}");
        let csv = csv(&readings);
        assert_eq!(csv.lines().count(), 3);
        assert!(csv.contains("\nhsvt,n,sky130_fd_pr__nfet_01v8,1,0.15,-0.1000000,0.6000000,0.6002500,0.0002500,0.6002500,pass\n"), "{csv}");
    }
}
