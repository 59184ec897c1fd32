use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::device::table::{STEP, Table};
use crate::error::{Error, Result};
use crate::fail;
use crate::files::write_whole;
use crate::kit::Kit;
use crate::kit::bins::read_back;
use crate::kit::models::{find_subckt, keyword, read_section, statements};
use crate::spice::cache::digest;
use crate::verify::decks::{Channel, GMIN, GMIN_LOW, TEMP, base_name, channel};
use crate::verify::fits::aligned;
use crate::verify::ladder::{CURRENT_PER_SQUARE, SWEEP_STEP, crossing, parse_sweep};
use crate::verify::ngspice;
use crate::verify::verdict;

pub const FIGURES: &str = "build/devices/figures.csv";
pub const BINS: &str = "build/devices/bins.csv";
pub const TABLES: &str = "build/devices";
pub const FOLDER: &str = "build/verify/devices";
pub const RESULT: &str = "build/verify/devices.csv";

pub const FIGURE_COLUMNS: [&str; 12] = [
    "device",
    "width_um",
    "length_um",
    "bias_pct",
    "biased_length_um",
    "vdd_v",
    "table",
    "ion_a",
    "ioff_a",
    "ioff_fine_a",
    "vth_v",
    "vth_bsim_v",
];
pub const BIN_COLUMNS: [&str; 14] = [
    "device",
    "width_um",
    "length_um",
    "bias_pct",
    "biased_length_um",
    "model",
    "bin",
    "lmin_um",
    "lmax_um",
    "wmin_um",
    "wmax_um",
    "drawn_bin",
    "crossing",
    "read_back",
];

#[derive(Debug)]
pub struct Family {
    pub devices: &'static [&'static str],
    pub vdd: f64,
    pub lengths_um: [f64; 3],
}

pub const FAMILIES: [Family; 3] = [
    Family {
        devices: &[
            "sky130_fd_pr__nfet_01v8",
            "sky130_fd_pr__pfet_01v8",
            "sky130_fd_pr__pfet_01v8_hvt",
            "sky130_fd_pr__nfet_01v8_lvt",
        ],
        vdd: 1.8,
        lengths_um: [0.15, 0.17, 0.50],
    },
    Family {
        devices: &["sky130_fd_pr__pfet_01v8_lvt"],
        vdd: 1.8,
        lengths_um: [0.35, 0.47, 1.00],
    },
    Family {
        devices: &[
            "sky130_fd_pr__nfet_g5v0d10v5",
            "sky130_fd_pr__pfet_g5v0d10v5",
        ],
        vdd: 3.3,
        lengths_um: [0.50, 0.55, 1.00],
    },
];

pub const WIDTH_UM: f64 = 1.0;

// the full sample adds the cell widths, for the 1.8 V n-channel devices only
pub const CELL_WIDTHS_UM: [f64; 2] = [0.42, 0.65];
pub const CELL_WIDTH_DEVICES: [&str; 2] =
    ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"];

pub const BIASES_PCT: [u32; 5] = [0, 4, 6, 8, 10];

pub const PLAYBACK_BOUND: f64 = 0.05;
pub const CURRENT_BOUND: f64 = 0.01;
pub const THRESHOLD_BOUND_V: f64 = 1e-3;
pub const LENGTH_TOLERANCE_UM: f64 = 1e-6;
pub const VOLTAGE_TOLERANCE_V: f64 = 1e-9;
pub const METRES_PER_UM: f64 = 1e-6;

// playback voltages sit at these hundredths of a grid interval, different on the two axes
pub const GATE_FRACTION: u32 = 37;
pub const DRAIN_FRACTION: u32 = 62;
pub const SUBTHRESHOLD_V: f64 = 0.2;
pub const LOW_DRAIN_INTERVAL: usize = 2;
pub const POINTS: [&str; 6] = [
    "middle",
    "threshold",
    "threshold_last_drain",
    "last",
    "subthreshold",
    "low_drain",
];

// the listed name, which outlives the file it was read from
pub fn family(device: &str) -> Option<(&'static Family, &'static str)> {
    FAMILIES.iter().find_map(|family| {
        family
            .devices
            .iter()
            .find(|listed| **listed == device)
            .map(|listed| (family, *listed))
    })
}

pub fn widths_um(device: &str) -> Vec<f64> {
    let mut widths = vec![WIDTH_UM];
    if CELL_WIDTH_DEVICES.contains(&device) {
        widths.extend(CELL_WIDTHS_UM);
    }
    widths
}

// a length or voltage written into a deck without the rounding bits of a multiplication
pub fn decimal(value: f64) -> String {
    let rounded = (value * 1e6).round() / 1e6;
    if rounded == 0.0 {
        "0".to_string()
    } else {
        format!("{rounded}")
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Key {
    pub device: &'static str,
    pub channel: Channel,
    pub vdd: f64,
    pub width_um: f64,
    pub length_um: f64,
    pub bias_pct: u32,
}

impl Key {
    pub fn new(device: &str, width_um: f64, length_um: f64, bias_pct: u32) -> Result<Key> {
        let Some((family, device)) = family(device) else {
            fail!("device {device} is not in the device list");
        };
        Ok(Key {
            device,
            channel: channel(device)?,
            vdd: family.vdd,
            width_um,
            length_um,
            bias_pct,
        })
    }

    pub fn sense(&self) -> f64 {
        match self.channel {
            Channel::N => 1.0,
            Channel::P => -1.0,
        }
    }

    pub fn biased_length_um(&self) -> f64 {
        let length = self.length_um * (1.0 + f64::from(self.bias_pct) / 100.0);
        (length * 1e6).round() / 1e6
    }

    pub fn table(&self) -> String {
        let short = base_name(self.device).unwrap_or(self.device);
        format!(
            "{short}_w{:.2}_l{:.2}_b{:02}.csv",
            self.width_um, self.length_um, self.bias_pct
        )
    }

    pub fn drawn(&self) -> Key {
        Key {
            bias_pct: 0,
            ..self.clone()
        }
    }

    pub fn level(&self) -> f64 {
        CURRENT_PER_SQUARE * self.width_um / self.biased_length_um()
    }
}

pub fn keys() -> Result<Vec<Key>> {
    let mut keys = Vec::new();
    for family in &FAMILIES {
        for device in family.devices {
            for width_um in widths_um(device) {
                for length_um in family.lengths_um {
                    for bias_pct in BIASES_PCT {
                        keys.push(Key::new(device, width_um, length_um, bias_pct)?);
                    }
                }
            }
        }
    }
    Ok(keys)
}

struct Record<'a> {
    place: String,
    line: usize,
    columns: HashMap<&'a str, usize>,
    fields: Vec<&'a str>,
}

impl Record<'_> {
    fn text(&self, name: &str) -> &str {
        self.fields[self.columns[name]]
    }

    fn value(&self, name: &str) -> Result<f64> {
        let text = self.text(name);
        match text.parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => fail!("{}: {name} is \"{text}\", not a finite number", self.place),
        }
    }

    fn whole(&self, name: &str) -> Result<u32> {
        let text = self.text(name);
        match text.parse::<u32>() {
            Ok(value) => Ok(value),
            Err(_) => fail!("{}: {name} is \"{text}\", not a whole number", self.place),
        }
    }

    // one of the listed values, within the tolerance
    fn listed(&self, name: &str, allowed: &[f64], tolerance: f64, what: &str) -> Result<f64> {
        let value = self.value(name)?;
        match allowed
            .iter()
            .find(|wanted| (*wanted - value).abs() <= tolerance)
        {
            Some(wanted) => Ok(*wanted),
            None => fail!("{}: {name} {value} is not {what}", self.place),
        }
    }

    fn key(&self) -> Result<Key> {
        let device = self.text("device");
        let Some((family, device)) = family(device) else {
            fail!("{}: device {device} is not in the device list", self.place);
        };
        let width_um = self.listed(
            "width_um",
            &widths_um(device),
            LENGTH_TOLERANCE_UM,
            &format!("a swept width of {device}"),
        )?;
        let length_um = self.listed(
            "length_um",
            &family.lengths_um,
            LENGTH_TOLERANCE_UM,
            &format!("a drawn length of {device}"),
        )?;
        let bias = self.value("bias_pct")?;
        let Some(bias_pct) = BIASES_PCT
            .iter()
            .copied()
            .find(|wanted| f64::from(*wanted) == bias)
        else {
            fail!("{}: bias_pct {bias} is not a swept bias", self.place);
        };
        let key = Key::new(device, width_um, length_um, bias_pct)
            .map_err(|error| Error(format!("{}: {error}", self.place)))?;
        let biased = self.value("biased_length_um")?;
        if (biased - key.biased_length_um()).abs() > LENGTH_TOLERANCE_UM {
            fail!(
                "{}: biased_length_um is {biased} where {length_um} um x (1 + {bias_pct}%) is {} um",
                self.place,
                key.biased_length_um()
            );
        }
        Ok(key)
    }
}

fn records<'a>(text: &'a str, origin: &str, names: &[&'a str]) -> Result<Vec<Record<'a>>> {
    let mut lines = text
        .lines()
        .enumerate()
        .filter(|(_, line)| !line.trim().is_empty());
    let Some((_, header)) = lines.next() else {
        fail!("{origin}: empty, no row");
    };
    let found: Vec<&str> = header.split(',').map(str::trim).collect();
    let mut columns = HashMap::new();
    for name in names {
        match found.iter().position(|column| column == name) {
            Some(at) => {
                columns.insert(*name, at);
            }
            None => fail!("{origin}:1: no column {name}"),
        }
    }
    let mut records = Vec::new();
    for (index, line) in lines {
        let place = format!("{origin}:{}", index + 1);
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != found.len() {
            fail!(
                "{place}: {} fields for {} columns",
                fields.len(),
                found.len()
            );
        }
        records.push(Record {
            place,
            line: index + 1,
            columns: columns.clone(),
            fields,
        });
    }
    if records.is_empty() {
        fail!("{origin}: a header and no row");
    }
    Ok(records)
}

fn unique(seen: &mut HashMap<String, usize>, key: &Key, place: &str, line: usize) -> Result<()> {
    if let Some(first) = seen.insert(key.table(), line) {
        fail!(
            "{place}: {} W {} um L {} um bias {}% is given again, first at line {first}",
            key.device,
            key.width_um,
            key.length_um,
            key.bias_pct
        );
    }
    Ok(())
}

#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub key: Key,
    pub table: String,
    pub ion_a: f64,
    pub ioff_a: f64,
    pub ioff_fine_a: f64,
    pub vth_v: f64,
    pub vth_bsim_v: f64,
    pub line: usize,
}

pub fn parse_figures(text: &str, origin: &str) -> Result<Vec<Figure>> {
    let mut figures = Vec::new();
    let mut seen = HashMap::new();
    for record in records(text, origin, &FIGURE_COLUMNS)? {
        let key = record.key()?;
        let line = record.line;
        unique(&mut seen, &key, &record.place, line)?;
        let vdd = record.value("vdd_v")?;
        if (vdd - key.vdd).abs() > VOLTAGE_TOLERANCE_V {
            fail!(
                "{}: vdd_v is {vdd} where {} runs at {} V",
                record.place,
                key.device,
                key.vdd
            );
        }
        let table = record.text("table");
        if table != key.table() {
            fail!(
                "{}: table is \"{table}\" where the row names {}",
                record.place,
                key.table()
            );
        }
        figures.push(Figure {
            table: table.to_string(),
            ion_a: record.value("ion_a")?,
            ioff_a: record.value("ioff_a")?,
            ioff_fine_a: record.value("ioff_fine_a")?,
            vth_v: record.value("vth_v")?,
            vth_bsim_v: record.value("vth_bsim_v")?,
            key,
            line,
        });
    }
    Ok(figures)
}

#[derive(Debug, Clone, PartialEq)]
pub struct BinRow {
    pub key: Key,
    pub model: String,
    pub bin: u32,
    pub limits_um: [f64; 4],
    pub drawn_bin: u32,
    pub crossing: bool,
    pub read_back: u32,
    pub line: usize,
}

pub const LIMITS: [&str; 4] = ["lmin", "lmax", "wmin", "wmax"];

pub fn parse_bins(text: &str, origin: &str) -> Result<Vec<BinRow>> {
    let mut rows = Vec::new();
    let mut seen = HashMap::new();
    for record in records(text, origin, &BIN_COLUMNS)? {
        let key = record.key()?;
        let line = record.line;
        unique(&mut seen, &key, &record.place, line)?;
        let crossing = match record.text("crossing") {
            "yes" => true,
            "no" => false,
            other => fail!(
                "{}: crossing is \"{other}\", neither yes nor no",
                record.place
            ),
        };
        let mut limits_um = [0.0; 4];
        for (slot, name) in limits_um.iter_mut().zip(LIMITS) {
            *slot = record.value(&format!("{name}_um"))?;
        }
        let model = record.text("model");
        if model.is_empty() {
            fail!("{}: no model", record.place);
        }
        rows.push(BinRow {
            model: model.to_ascii_lowercase(),
            bin: record.whole("bin")?,
            drawn_bin: record.whole("drawn_bin")?,
            read_back: record.whole("read_back")?,
            crossing,
            limits_um,
            key,
            line,
        });
    }
    Ok(rows)
}

fn read_text(path: &Path) -> Result<String> {
    std::fs::read_to_string(path)
        .map_err(|error| Error(format!("{}: cannot read: {error}", path.display())))
}

pub fn read_figures(path: &Path) -> Result<Vec<Figure>> {
    parse_figures(&read_text(path)?, &path.display().to_string())
}

pub fn read_bins(path: &Path) -> Result<Vec<BinRow>> {
    parse_bins(&read_text(path)?, &path.display().to_string())
}

// the transistor inside the kit's subcircuit, lower case as ngspice names it
pub fn transistor(files: &[PathBuf], device: &str) -> Result<String> {
    let subckt = find_subckt(files, device)?;
    let origin = format!("{}:{}", subckt.file.display(), subckt.line);
    let found: Vec<String> = statements(&subckt.text, &origin)?
        .iter()
        .filter(|statement| keyword(&statement.text).starts_with('m'))
        .map(|statement| keyword(&statement.text))
        .collect();
    match &found[..] {
        [name] => Ok(name.clone()),
        _ => fail!(
            "{origin}: {device} holds {} transistors, one was expected",
            found.len()
        ),
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub key: Key,
    pub transistor: String,
}

impl Instance {
    pub fn line(&self, name: &str, drain: &str, gate: &str) -> String {
        format!(
            "{name} {drain} {gate} 0 0 {} w={} l={}\n",
            self.key.device,
            decimal(self.key.width_um),
            decimal(self.key.biased_length_um())
        )
    }

    pub fn path(&self, index: usize) -> String {
        format!("m.x_{index}.{}", self.transistor)
    }
}

pub fn head(title: &str, preamble: &str) -> String {
    format!("* {title}\n{preamble}.temp {TEMP}\n.option gmin={GMIN:e}\n")
}

pub fn group_name(vdd: f64, bias_pct: u32) -> String {
    format!("{}v_b{bias_pct:02}", decimal(vdd))
}

pub fn showmod_marker(index: usize) -> String {
    format!("showmod x_{index}")
}

pub const SHOWMOD_END: &str = "showmod end";

// p-channel copies keep source and body at 0 and take the negative of the shared gate
// and of the supply, so that their voltages carry the table's own signs
pub fn figures_deck(
    preamble: &str,
    vdd: f64,
    bias_pct: u32,
    copies: &[Instance],
    data: &str,
) -> Result<String> {
    if copies.is_empty() {
        fail!("no device to sweep at {vdd} V and {bias_pct}% bias");
    }
    let mut text = head(
        &format!("verify devices: figures and bins at {vdd} V and {bias_pct}% bias"),
        preamble,
    );
    text.push_str("vgate g 0 0\n");
    if copies.iter().any(|copy| copy.key.channel == Channel::P) {
        text.push_str("egate gp 0 g 0 -1\n");
    }
    for (index, copy) in copies.iter().enumerate() {
        if (copy.key.vdd - vdd).abs() > VOLTAGE_TOLERANCE_V || copy.key.bias_pct != bias_pct {
            fail!(
                "{} at {} V and {}% bias in the deck of {vdd} V and {bias_pct}%",
                copy.key.table(),
                copy.key.vdd,
                copy.key.bias_pct
            );
        }
        let gate = match copy.key.channel {
            Channel::N => "g",
            Channel::P => "gp",
        };
        text.push_str(&format!(
            "vd_{index} d_{index} 0 {}\n",
            decimal(copy.key.sense() * vdd)
        ));
        text.push_str(&copy.line(&format!("x_{index}"), &format!("d_{index}"), gate));
    }

    let count = copies.len();
    let currents: Vec<String> = (0..count).map(|index| format!("i(vd_{index})")).collect();
    text.push_str(&format!(
        ".control\n\
         dc vgate 0 {vdd} {SWEEP_STEP}\n\
         set wr_singlescale\n\
         set wr_vecnames\n\
         option numdgt=12\n\
         wrdata {data} {}\n",
        currents.join(" ")
    ));

    // on, then off with BSIM4's threshold, then off at the lower gmin
    text.push_str(&format!("alter vgate {vdd}\nop\n"));
    for index in 0..count {
        text.push_str(&format!(
            "let ion_{index} = -i(vd_{index})\nprint ion_{index}\n"
        ));
    }
    text.push_str("alter vgate 0\nop\n");
    for (index, copy) in copies.iter().enumerate() {
        text.push_str(&format!(
            "let ioff_{index} = -i(vd_{index})\nlet vth_bsim_{index} = @{}[vth]\nprint ioff_{index} vth_bsim_{index}\n",
            copy.path(index)
        ));
    }
    text.push_str(&format!("option gmin={GMIN_LOW:e}\nop\n"));
    for index in 0..count {
        text.push_str(&format!(
            "let ioff_fine_{index} = -i(vd_{index})\nprint ioff_fine_{index}\n"
        ));
    }
    for (index, copy) in copies.iter().enumerate() {
        text.push_str(&format!(
            "echo {}\nshowmod {} : {}\n",
            showmod_marker(index),
            copy.path(index),
            LIMITS.join(" ")
        ));
    }
    text.push_str(&format!("echo {SHOWMOD_END}\n.endc\n.end\n"));
    Ok(text)
}

pub fn figure_names(index: usize) -> [String; 4] {
    [
        format!("ion_{index}"),
        format!("ioff_{index}"),
        format!("vth_bsim_{index}"),
        format!("ioff_fine_{index}"),
    ]
}

#[derive(Debug, Clone, PartialEq)]
pub struct Chosen {
    pub model: String,
    pub bin: u32,
    pub limits_um: [f64; 4],
}

// the lines that showmod printed for one copy, between its marker and the next
pub fn chosen(stdout: &str, index: usize, origin: &str) -> Result<Chosen> {
    let marker = showmod_marker(index);
    let lines: Vec<&str> = stdout.lines().collect();
    let Some(start) = lines.iter().position(|line| line.trim() == marker) else {
        fail!("{origin}: no line \"{marker}\" in the output");
    };
    let Some(length) = lines[start + 1..]
        .iter()
        .position(|line| line.trim().starts_with("showmod "))
    else {
        fail!("{origin}: the showmod of x_{index} has no end in the output");
    };
    let part = lines[start + 1..start + 1 + length].join("\n");
    let instance = format!("x_{index}");
    let (model, bin) =
        read_back(&part, &instance).map_err(|error| Error(format!("{origin}: {error}")))?;
    let mut limits: [Option<f64>; 4] = [None; 4];
    for line in part.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let [name, value] = words[..] else {
            continue;
        };
        let Some(slot) = LIMITS.iter().position(|limit| *limit == name) else {
            continue;
        };
        match value.parse::<f64>() {
            Ok(metres) if metres.is_finite() && limits[slot].is_none() => {
                limits[slot] = Some(metres / METRES_PER_UM);
            }
            _ => fail!("{origin}: showmod of {instance} prints \"{}\"", line.trim()),
        }
    }
    let mut limits_um = [0.0; 4];
    for ((slot, value), name) in limits_um.iter_mut().zip(limits).zip(LIMITS) {
        let Some(value) = value else {
            fail!("{origin}: showmod of {instance} prints no {name}");
        };
        *slot = value;
    }
    Ok(Chosen {
        model,
        bin,
        limits_um,
    })
}

#[derive(Debug, Clone, PartialEq)]
pub struct Direct {
    pub ion_a: f64,
    pub ioff_a: f64,
    pub ioff_fine_a: f64,
    pub vth_v: f64,
    pub vth_bsim_v: f64,
    pub chosen: Chosen,
}

pub fn figures_run(
    folder: &Path,
    preamble: &str,
    vdd: f64,
    bias_pct: u32,
    copies: &[Instance],
) -> Result<Vec<Direct>> {
    let deck = folder.join("figures.sp");
    let data = deck.with_extension("data");
    match std::fs::remove_file(&data) {
        Ok(()) => {}
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {}
        Err(error) => fail!("{}: cannot remove: {error}", data.display()),
    }
    let Some(file) = data.file_name().and_then(|name| name.to_str()) else {
        fail!("{}: no data file name", deck.display());
    };
    let text = figures_deck(preamble, vdd, bias_pct, copies, file)?;
    let output = ngspice::run(&deck, &text)?;
    let names: Vec<String> = (0..copies.len()).flat_map(figure_names).collect();
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let values = ngspice::values(&output, &refs)?;
    let written = read_text(&data)?;
    let data_origin = data.display().to_string();
    let sweep = parse_sweep(&written, &data_origin, copies.len())?;
    let origin = deck.display().to_string();
    copies
        .iter()
        .enumerate()
        .map(|(index, copy)| {
            let vth_v = crossing(&sweep.volts, &sweep.currents[index], copy.key.level())
                .map_err(|error| Error(format!("{data_origin}: {}: {error}", copy.key.table())))?;
            let [ion_a, ioff_a, vth_bsim_v, ioff_fine_a] =
                [0, 1, 2, 3].map(|slot| values[4 * index + slot]);
            Ok(Direct {
                ion_a: ion_a.abs(),
                ioff_a: ioff_a.abs(),
                ioff_fine_a: ioff_fine_a.abs(),
                vth_v,
                vth_bsim_v: vth_bsim_v.abs(),
                chosen: chosen(&output.stdout, index, &origin)?,
            })
        })
        .collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub name: &'static str,
    pub vgs_v: f64,
    pub vds_v: f64,
}

// a voltage at a fixed fraction of the grid interval that holds the target
pub fn off_grid(target_v: f64, vdd: f64, fraction: u32) -> Result<f64> {
    let intervals = (vdd / STEP).round() as usize;
    if !(target_v >= 0.0) || intervals == 0 {
        fail!("{target_v} V lies outside a table from 0 to {vdd} V");
    }
    let interval = ((target_v / STEP + 1e-9).floor() as usize).min(intervals - 1);
    let hundredths_per_volt = (100.0 / STEP).round();
    Ok((interval * 100 + fraction as usize) as f64 / hundredths_per_volt)
}

// magnitudes, the device's sign is applied by the caller
pub fn points(vdd: f64, vth_v: f64) -> Result<Vec<Point>> {
    let gate = |target: f64, name: &str| {
        off_grid(target, vdd, GATE_FRACTION)
            .map_err(|error| Error(format!("playback point {name}: Vgs {error}")))
    };
    let drain = |target: f64, name: &str| {
        off_grid(target, vdd, DRAIN_FRACTION)
            .map_err(|error| Error(format!("playback point {name}: Vds {error}")))
    };
    let middle_drain = drain(vdd / 2.0, "middle")?;
    let last_drain = drain(vdd, "last")?;
    let values = [
        (gate(vdd * 2.0 / 3.0, POINTS[0])?, middle_drain),
        (gate(vth_v, POINTS[1])?, middle_drain),
        (gate(vth_v, POINTS[2])?, last_drain),
        (gate(vdd, POINTS[3])?, last_drain),
        (gate(vth_v - SUBTHRESHOLD_V, POINTS[4])?, middle_drain),
        (
            gate(vdd, POINTS[5])?,
            drain(LOW_DRAIN_INTERVAL as f64 * STEP, POINTS[5])?,
        ),
    ];
    Ok(POINTS
        .iter()
        .zip(values)
        .map(|(name, (vgs_v, vds_v))| Point { name, vgs_v, vds_v })
        .collect())
}

pub fn signed(point: &Point, sense: f64) -> Point {
    Point {
        name: point.name,
        vgs_v: sense * point.vgs_v,
        vds_v: sense * point.vds_v,
    }
}

pub fn playback_name(copy: usize, point: usize) -> String {
    format!("id_{copy}_{point}")
}

// one copy for every point, each with its own gate and drain, in one operating point
pub fn playback_deck(
    preamble: &str,
    vdd: f64,
    bias_pct: u32,
    probes: &[(Instance, Vec<Point>)],
) -> Result<String> {
    if probes.is_empty() {
        fail!("no point to play back at {vdd} V and {bias_pct}% bias");
    }
    let mut text = head(
        &format!("verify devices: playback at {vdd} V and {bias_pct}% bias"),
        preamble,
    );
    let mut names = Vec::new();
    for (copy_index, (copy, points)) in probes.iter().enumerate() {
        for (point_index, point) in points.iter().enumerate() {
            let label = format!("{copy_index}_{point_index}");
            text.push_str(&format!(
                "vg_{label} g_{label} 0 {}\nvd_{label} d_{label} 0 {}\n",
                decimal(point.vgs_v),
                decimal(point.vds_v)
            ));
            text.push_str(&copy.line(
                &format!("x_{label}"),
                &format!("d_{label}"),
                &format!("g_{label}"),
            ));
            names.push((playback_name(copy_index, point_index), label));
        }
    }
    text.push_str(".control\nop\n");
    for (name, label) in &names {
        text.push_str(&format!("let {name} = -i(vd_{label})\nprint {name}\n"));
    }
    text.push_str(".endc\n.end\n");
    Ok(text)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Played {
    pub point: Point,
    pub table_a: std::result::Result<f64, String>,
    pub direct_a: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub table: Table,
    pub sha256: String,
}

pub fn read_table(path: &Path, key: &Key) -> Result<Source> {
    let bytes = std::fs::read(path)
        .map_err(|error| Error(format!("{}: cannot read: {error}", path.display())))?;
    let table = Table::read(path)?;
    if (table.vdd() - key.vdd).abs() > VOLTAGE_TOLERANCE_V {
        fail!(
            "{}: the table spans 0 to {:.2} V, {} runs at {} V",
            path.display(),
            table.vdd(),
            key.device,
            key.vdd
        );
    }
    if table.sense != key.sense() {
        fail!(
            "{}: the table's voltages are {}, {} is {}-channel",
            path.display(),
            if table.sense < 0.0 {
                "negative"
            } else {
                "positive"
            },
            key.device,
            if key.sense() < 0.0 { "p" } else { "n" }
        );
    }
    Ok(Source {
        table,
        sha256: digest(&bytes),
    })
}

#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub figure: Figure,
    pub direct: Direct,
    pub source: std::result::Result<String, String>,
    pub played: Vec<Played>,
}

pub struct Setting {
    pub root: PathBuf,
    pub preamble: String,
    pub transistors: HashMap<&'static str, String>,
}

pub fn measure_group(
    setting: &Setting,
    vdd: f64,
    bias_pct: u32,
    figures: &[&Figure],
) -> Result<Vec<Measured>> {
    let folder = setting.root.join(FOLDER).join(group_name(vdd, bias_pct));
    let copies = figures
        .iter()
        .map(|figure| match setting.transistors.get(figure.key.device) {
            Some(transistor) => Ok(Instance {
                key: figure.key.clone(),
                transistor: transistor.clone(),
            }),
            None => fail!("no transistor name for {}", figure.key.device),
        })
        .collect::<Result<Vec<Instance>>>()?;
    let directs = figures_run(&folder, &setting.preamble, vdd, bias_pct, &copies)?;

    // tables that cannot be read are not played back, and are reported
    let sources: Vec<Result<Source>> = figures
        .iter()
        .map(|figure| read_table(&setting.root.join(TABLES).join(&figure.table), &figure.key))
        .collect();
    let mut probes = Vec::new();
    let mut readable = Vec::new();
    for (index, (copy, direct)) in copies.iter().zip(&directs).enumerate() {
        let Ok(source) = &sources[index] else {
            continue;
        };
        let signed_points: Vec<Point> = points(vdd, direct.vth_v)
            .map_err(|error| Error(format!("{}: {error}", copy.key.table())))?
            .iter()
            .map(|point| signed(point, copy.key.sense()))
            .collect();
        probes.push((copy.clone(), signed_points));
        readable.push((index, source));
    }
    let mut played: Vec<Vec<Played>> = vec![Vec::new(); copies.len()];
    if !probes.is_empty() {
        let deck = folder.join("playback.sp");
        let text = playback_deck(&setting.preamble, vdd, bias_pct, &probes)?;
        let output = ngspice::run(&deck, &text)?;
        let names: Vec<String> = probes
            .iter()
            .enumerate()
            .flat_map(|(copy, (_, points))| {
                (0..points.len()).map(move |point| playback_name(copy, point))
            })
            .collect();
        let refs: Vec<&str> = names.iter().map(String::as_str).collect();
        let values = ngspice::values(&output, &refs)?;
        let mut values = values.into_iter();
        for ((_, points), (index, source)) in probes.iter().zip(&readable) {
            for (point, direct_a) in points.iter().zip(values.by_ref()) {
                played[*index].push(Played {
                    point: point.clone(),
                    table_a: source
                        .table
                        .current(point.vgs_v, point.vds_v)
                        .map_err(|error| error.0),
                    direct_a,
                });
            }
        }
    }

    Ok(figures
        .iter()
        .zip(directs)
        .zip(sources)
        .zip(played)
        .map(|(((figure, direct), source), played)| Measured {
            figure: (*figure).clone(),
            direct,
            source: source.map(|source| source.sha256).map_err(|error| error.0),
            played,
        })
        .collect())
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub measured: Vec<Measured>,
    pub bins: Vec<BinRow>,
    pub figures_origin: String,
    pub bins_origin: String,
}

pub fn measure(root: &Path) -> Result<Outcome> {
    let figures_path = root.join(FIGURES);
    let bins_path = root.join(BINS);
    let figures = read_figures(&figures_path)?;
    let bins = read_bins(&bins_path)?;

    let kit = Kit::open("sky130A")?;
    let section = read_section(&kit.combined_lib(), "tt")?;
    let files = section.all_files()?;
    let mut transistors = HashMap::new();
    for figure in &figures {
        if !transistors.contains_key(figure.key.device) {
            transistors.insert(figure.key.device, transistor(&files, figure.key.device)?);
        }
    }
    let setting = Setting {
        root: root.to_path_buf(),
        preamble: section.preamble(),
        transistors,
    };

    // one group a supply and bias, in millivolts
    let mut groups: BTreeMap<(u32, u32), Vec<&Figure>> = BTreeMap::new();
    for figure in &figures {
        let supply = (figure.key.vdd * 1e3).round() as u32;
        groups
            .entry((supply, figure.key.bias_pct))
            .or_default()
            .push(figure);
    }
    let groups: Vec<((u32, u32), Vec<&Figure>)> = groups.into_iter().collect();
    let results: Vec<Result<Vec<Measured>>> = groups
        .par_iter()
        .map(|((supply, bias_pct), figures)| {
            measure_group(&setting, f64::from(*supply) / 1e3, *bias_pct, figures)
        })
        .collect();
    let mut measured = Vec::new();
    for result in results {
        measured.extend(result?);
    }
    measured.sort_by_key(|one| one.figure.line);
    Ok(Outcome {
        measured,
        bins,
        figures_origin: figures_path.display().to_string(),
        bins_origin: bins_path.display().to_string(),
    })
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Kind {
    Playback,
    Current,
    Threshold,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub table: String,
    pub device: &'static str,
    pub name: String,
    pub kind: Kind,
    pub point: Option<Point>,
    pub product: f64,
    pub direct: f64,
}

impl Comparison {
    // relative for currents, in volts for thresholds
    pub fn error(&self) -> f64 {
        match self.kind {
            Kind::Playback | Kind::Current => self.product / self.direct - 1.0,
            Kind::Threshold => self.product - self.direct,
        }
    }

    pub fn bound(&self) -> f64 {
        match self.kind {
            Kind::Playback => PLAYBACK_BOUND,
            Kind::Current => CURRENT_BOUND,
            Kind::Threshold => THRESHOLD_BOUND_V,
        }
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= self.bound()
    }

    pub fn error_text(&self) -> String {
        match self.kind {
            Kind::Playback | Kind::Current => format!("{:+.3}%", self.error() * 1e2),
            Kind::Threshold => format!("{:+.3} mV", self.error() * 1e3),
        }
    }

    pub fn values_text(&self) -> String {
        match self.kind {
            Kind::Playback | Kind::Current => {
                format!("{:.4e} A, direct {:.4e} A", self.product, self.direct)
            }
            Kind::Threshold => format!(
                "{:.3} mV, direct {:.3} mV",
                self.product * 1e3,
                self.direct * 1e3
            ),
        }
    }
}

pub fn figure_comparisons(measured: &Measured) -> Vec<Comparison> {
    let figure = &measured.figure;
    let direct = &measured.direct;
    [
        ("ion", Kind::Current, figure.ion_a, direct.ion_a),
        ("ioff", Kind::Current, figure.ioff_a, direct.ioff_a),
        (
            "ioff_fine",
            Kind::Current,
            figure.ioff_fine_a,
            direct.ioff_fine_a,
        ),
        ("vth", Kind::Threshold, figure.vth_v, direct.vth_v),
        (
            "vth_bsim",
            Kind::Threshold,
            figure.vth_bsim_v,
            direct.vth_bsim_v,
        ),
    ]
    .into_iter()
    .map(|(name, kind, product, direct)| Comparison {
        table: figure.table.clone(),
        device: figure.key.device,
        name: name.to_string(),
        kind,
        point: None,
        product,
        direct,
    })
    .collect()
}

pub fn playback_comparisons(measured: &Measured) -> Vec<Comparison> {
    measured
        .played
        .iter()
        .filter_map(|played| {
            let product = played.table_a.as_ref().ok()?;
            Some(Comparison {
                table: measured.figure.table.clone(),
                device: measured.figure.key.device,
                name: played.point.name.to_string(),
                kind: Kind::Playback,
                point: Some(played.point.clone()),
                product: *product,
                direct: played.direct_a,
            })
        })
        .collect()
}

// the largest error in magnitude, a NaN counted largest
pub fn worst<'a>(comparisons: impl IntoIterator<Item = &'a Comparison>) -> Option<&'a Comparison> {
    comparisons.into_iter().max_by(|first, second| {
        let size = |comparison: &Comparison| {
            let error = comparison.error().abs();
            if error.is_nan() { f64::INFINITY } else { error }
        };
        size(first).total_cmp(&size(second))
    })
}

#[derive(Debug, Clone, PartialEq)]
pub struct BinCheck {
    pub table: String,
    pub name: &'static str,
    pub product: String,
    pub direct: String,
    pub place: String,
}

impl BinCheck {
    pub fn passes(&self) -> bool {
        self.product == self.direct
    }
}

fn limits_text(limits_um: &[f64; 4]) -> String {
    limits_um
        .iter()
        .map(|limit| decimal(*limit))
        .collect::<Vec<String>>()
        .join("/")
}

pub fn bin_checks(outcome: &Outcome) -> (Vec<BinCheck>, Vec<String>) {
    let directs: HashMap<String, &Direct> = outcome
        .measured
        .iter()
        .map(|measured| (measured.figure.key.table(), &measured.direct))
        .collect();
    let mut checks = Vec::new();
    let mut problems = Vec::new();
    for row in &outcome.bins {
        let table = row.key.table();
        let place = format!("{}:{}", outcome.bins_origin, row.line);
        let Some(direct) = directs.get(&table) else {
            problems.push(format!(
                "{place}: {table} has no row in {}",
                outcome.figures_origin
            ));
            continue;
        };
        let chosen = &direct.chosen;
        let bin = |model: &str, index: u32| format!("{model}.{index}");
        let mut push = |name: &'static str, product: String, direct: String| {
            checks.push(BinCheck {
                table: table.clone(),
                name,
                product,
                direct,
                place: place.clone(),
            });
        };
        push(
            "bin",
            bin(&row.model, row.bin),
            bin(&chosen.model, chosen.bin),
        );
        push(
            "read_back",
            bin(&row.model, row.read_back),
            bin(&chosen.model, chosen.bin),
        );

        // the kit's limits to a picometre, as ngspice prints them
        let rounded = |limits: &[f64; 4]| limits.map(|limit| (limit * 1e6).round() / 1e6);
        push(
            "limits",
            limits_text(&rounded(&row.limits_um)),
            limits_text(&rounded(&chosen.limits_um)),
        );

        let Some(drawn) = directs.get(&row.key.drawn().table()) else {
            problems.push(format!(
                "{place}: {table} has no run at 0% bias to judge drawn_bin and crossing"
            ));
            continue;
        };
        push(
            "drawn_bin",
            bin(&row.model, row.drawn_bin),
            bin(&drawn.chosen.model, drawn.chosen.bin),
        );
        let crossed = drawn.chosen.bin != chosen.bin;
        let yes_no = |flag: bool| if flag { "yes" } else { "no" }.to_string();
        push("crossing", yes_no(row.crossing), yes_no(crossed));
    }
    (checks, problems)
}

// every row of the CI sample is there, and every figures row has its bins row and back
pub fn coverage(outcome: &Outcome) -> Vec<String> {
    let mut problems = Vec::new();
    let figures: HashMap<String, usize> = outcome
        .measured
        .iter()
        .map(|measured| (measured.figure.key.table(), measured.figure.line))
        .collect();
    let bins: HashMap<String, usize> = outcome
        .bins
        .iter()
        .map(|row| (row.key.table(), row.line))
        .collect();
    let keys = match keys() {
        Ok(keys) => keys,
        Err(error) => return vec![error.0],
    };
    for key in keys.iter().filter(|key| key.width_um == WIDTH_UM) {
        let table = key.table();
        if !figures.contains_key(&table) {
            problems.push(format!(
                "{}: no row for {} W {} um L {} um bias {}%",
                outcome.figures_origin, key.device, key.width_um, key.length_um, key.bias_pct
            ));
        }
    }
    for measured in &outcome.measured {
        let table = measured.figure.key.table();
        if !bins.contains_key(&table) {
            problems.push(format!(
                "{}:{}: {table} has no row in {}",
                outcome.figures_origin, measured.figure.line, outcome.bins_origin
            ));
        }
    }
    problems
}

pub fn reasons(outcome: &Outcome) -> Vec<String> {
    let mut reasons = Vec::new();

    // playback first
    let played: Vec<Comparison> = outcome
        .measured
        .iter()
        .flat_map(playback_comparisons)
        .collect();
    let missed = played
        .iter()
        .filter(|comparison| !comparison.passes())
        .count();
    if let Some(worst) = worst(&played).filter(|_| missed > 0) {
        reasons.push(format!(
            "playback: {}",
            playback_miss(worst, missed, played.len())
        ));
    }
    for measured in &outcome.measured {
        for one in &measured.played {
            if let Err(error) = &one.table_a {
                reasons.push(format!(
                    "playback: {} refuses point {}: {error}",
                    measured.figure.table, one.point.name
                ));
            }
        }
    }
    if played.is_empty() {
        reasons.push("playback: no point was played back".to_string());
    }

    // unreadable tables
    for measured in &outcome.measured {
        if let Err(error) = &measured.source {
            reasons.push(format!("table: {error}"));
        }
    }

    // figures, each quantity with every miss
    let figures: Vec<Comparison> = outcome
        .measured
        .iter()
        .flat_map(figure_comparisons)
        .collect();
    for name in ["ion", "ioff", "ioff_fine", "vth", "vth_bsim"] {
        let of_name: Vec<&Comparison> = figures
            .iter()
            .filter(|comparison| comparison.name == name)
            .collect();
        let misses: Vec<String> = of_name
            .iter()
            .filter(|comparison| !comparison.passes())
            .map(|comparison| {
                format!(
                    "{} {} ({})",
                    comparison.table,
                    comparison.error_text(),
                    comparison.values_text()
                )
            })
            .collect();
        if let Some(first) = of_name.first().filter(|_| !misses.is_empty()) {
            let bound = match first.kind {
                Kind::Threshold => format!("{} mV", first.bound() * 1e3),
                _ => format!("{}%", first.bound() * 1e2),
            };
            reasons.push(format!(
                "figure: {name} of {} of {} tables beyond {bound}: {}",
                misses.len(),
                of_name.len(),
                misses.join(", ")
            ));
        }
    }

    // bins, then rows
    let (checks, problems) = bin_checks(outcome);
    for check in checks.iter().filter(|check| !check.passes()) {
        reasons.push(format!(
            "bin: {}: {} {} is {} where ngspice chose {}",
            check.place, check.table, check.name, check.product, check.direct
        ));
    }
    reasons.extend(
        problems
            .into_iter()
            .map(|problem| format!("bin: {problem}")),
    );
    reasons.extend(
        coverage(outcome)
            .into_iter()
            .map(|problem| format!("rows: {problem}")),
    );
    reasons
}

pub fn playback_miss(worst: &Comparison, missed: usize, count: usize) -> String {
    let (vgs, vds) = worst
        .point
        .as_ref()
        .map_or((f64::NAN, f64::NAN), |point| (point.vgs_v, point.vds_v));
    format!(
        "{missed} of {count} points beyond {}%, worst {} at {} point {} (Vgs {} V, Vds {} V, table {})",
        PLAYBACK_BOUND * 1e2,
        worst.error_text(),
        worst.table,
        worst.name,
        decimal(vgs),
        decimal(vds),
        worst.values_text()
    )
}

// the worst playback error of each device
pub fn summary(outcome: &Outcome) -> String {
    let header = ["device", "tables", "points", "worst", "table", "point"];
    let mut devices: Vec<&'static str> = Vec::new();
    for measured in &outcome.measured {
        if !devices.contains(&measured.figure.key.device) {
            devices.push(measured.figure.key.device);
        }
    }
    let cells: Vec<[String; 6]> = devices
        .iter()
        .map(|device| {
            let of_device: Vec<&Measured> = outcome
                .measured
                .iter()
                .filter(|measured| measured.figure.key.device == *device)
                .collect();
            let played: Vec<Comparison> = of_device
                .iter()
                .flat_map(|measured| playback_comparisons(measured))
                .collect();
            let (error, table, point) = match worst(&played) {
                Some(worst) => (worst.error_text(), worst.table.clone(), worst.name.clone()),
                None => ("none".to_string(), String::new(), String::new()),
            };
            [
                device.to_string(),
                of_device.len().to_string(),
                played.len().to_string(),
                error,
                table,
                point,
            ]
        })
        .collect();
    let borrowed: Vec<[&str; 6]> = cells
        .iter()
        .map(|line| line.each_ref().map(String::as_str))
        .collect();
    aligned(&header, &borrowed)
}

pub const CSV_HEADER: &str = "device,width_um,length_um,bias_pct,table,table_sha256,name,vgs_v,vds_v,product,direct,error_pct,error_mv,verdict\n";

pub fn csv(outcome: &Outcome) -> String {
    let mut text = String::from(CSV_HEADER);
    let (checks, _) = bin_checks(outcome);
    for measured in &outcome.measured {
        let key = &measured.figure.key;
        let sha256 = measured.source.as_ref().map_or("", String::as_str);
        let start = format!(
            "{},{},{},{},{},{sha256}",
            key.device,
            decimal(key.width_um),
            decimal(key.length_um),
            key.bias_pct,
            measured.figure.table
        );
        let comparisons = playback_comparisons(measured)
            .into_iter()
            .chain(figure_comparisons(measured));
        for comparison in comparisons {
            let (vgs, vds) = comparison
                .point
                .as_ref()
                .map_or((String::new(), String::new()), |point| {
                    (decimal(point.vgs_v), decimal(point.vds_v))
                });
            let (percent, millivolts) = match comparison.kind {
                Kind::Threshold => (String::new(), format!("{:.4}", comparison.error() * 1e3)),
                _ => (format!("{:.4}", comparison.error() * 1e2), String::new()),
            };
            text.push_str(&format!(
                "{start},{},{vgs},{vds},{:e},{:e},{percent},{millivolts},{}\n",
                comparison.name,
                comparison.product,
                comparison.direct,
                if comparison.passes() { "pass" } else { "miss" }
            ));
        }
        for played in measured
            .played
            .iter()
            .filter(|played| played.table_a.is_err())
        {
            text.push_str(&format!(
                "{start},{},{},{},refused,{:e},,,miss\n",
                played.point.name,
                decimal(played.point.vgs_v),
                decimal(played.point.vds_v),
                played.direct_a
            ));
        }
        for check in checks
            .iter()
            .filter(|check| check.table == measured.figure.table)
        {
            text.push_str(&format!(
                "{start},{},,,{},{},,,{}\n",
                check.name,
                check.product,
                check.direct,
                if check.passes() { "pass" } else { "miss" }
            ));
        }
    }
    text
}

pub fn run(root: &Path) -> Result<()> {
    let outcome = match measure(root) {
        Ok(outcome) => outcome,
        Err(error) => {
            println!("verify devices: FAIL ({error})");
            return Err(error);
        }
    };
    print!("{}", summary(&outcome));
    write_whole(&root.join(RESULT), &csv(&outcome))?;
    verdict("devices", &reasons(&outcome))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn key(device: &str, length_um: f64, bias_pct: u32) -> Key {
        Key::new(device, 1.0, length_um, bias_pct).unwrap()
    }

    const FIGURES_TEXT: &str = "device,width_um,length_um,bias_pct,biased_length_um,vdd_v,table,ion_a,ioff_a,ioff_fine_a,vth_v,vth_bsim_v\n\
        sky130_fd_pr__nfet_01v8,1.00,0.17,10,0.187,1.8,nfet_01v8_w1.00_l0.17_b10.csv,4.0e-4,2.2e-14,2.0e-14,0.5912,0.7416\n\
        sky130_fd_pr__pfet_g5v0d10v5,1.00,0.55,4,0.572,3.3,pfet_g5v0d10v5_w1.00_l0.55_b04.csv,2.1e-4,1.1e-13,1.0e-13,0.8861,0.9021\n\
        sky130_fd_pr__nfet_01v8_lvt,0.42,0.5,0,0.5,1.8,nfet_01v8_lvt_w0.42_l0.50_b00.csv,1.0e-4,5.0e-12,5.0e-12,0.41,0.45\n";

    const BINS_TEXT: &str = "device,width_um,length_um,bias_pct,biased_length_um,model,bin,lmin_um,lmax_um,wmin_um,wmax_um,drawn_bin,crossing,read_back\n\
        sky130_fd_pr__nfet_01v8,1.00,0.17,10,0.187,nshort_model,39,0.18,0.25,0.55,1,40,yes,39\n\
        sky130_fd_pr__nfet_01v8,1.00,0.17,0,0.17,nshort_model,40,0.15,0.18,0.55,1,40,no,40\n";

    #[test]
    fn figures_are_read() {
        let figures = parse_figures(FIGURES_TEXT, "figures.csv").unwrap();
        assert_eq!(figures.len(), 3);
        let first = &figures[0];
        assert_eq!(first.key, key("sky130_fd_pr__nfet_01v8", 0.17, 10));
        assert_eq!(first.key.channel, Channel::N);
        assert_eq!(first.table, "nfet_01v8_w1.00_l0.17_b10.csv");
        assert_eq!(first.line, 2);
        assert_eq!(first.vth_bsim_v, 0.7416);
        let second = &figures[1];
        assert_eq!(second.key.vdd, 3.3);
        assert_eq!(second.key.channel, Channel::P);
        assert_eq!(second.key.sense(), -1.0);
        assert_eq!(figures[2].key.width_um, 0.42);

        let bins = parse_bins(BINS_TEXT, "bins.csv").unwrap();
        assert_eq!(bins[0].model, "nshort_model");
        assert_eq!(
            (bins[0].bin, bins[0].drawn_bin, bins[0].read_back),
            (39, 40, 39)
        );
        assert!(bins[0].crossing);
        assert!(!bins[1].crossing);
        assert_eq!(bins[0].limits_um, [0.18, 0.25, 0.55, 1.0]);
        assert_eq!(bins[1].line, 3);
    }

    #[test]
    fn garbled_figures_fail() {
        let text = FIGURES_TEXT;
        for (case, reason) in [
            (String::new(), "figures.csv: empty"),
            (
                text.lines().next().unwrap().to_string(),
                "figures.csv: a header and no row",
            ),
            (
                text.replace("vth_bsim_v", "vth_kit_v"),
                "figures.csv:1: no column vth_bsim_v",
            ),
            (
                text.replacen(",4.0e-4,", ",4.0e-4x,", 1),
                "figures.csv:2: ion_a is \"4.0e-4x\", not a finite number",
            ),
            (
                text.replacen(",2.2e-14,", ",NaN,", 1),
                "figures.csv:2: ioff_a is \"NaN\", not a finite number",
            ),
            (
                text.replacen(",0.5912,", ",", 1),
                "figures.csv:2: 11 fields for 12 columns",
            ),
            (
                text.replacen("sky130_fd_pr__nfet_01v8,", "sky130_fd_pr__nfet_01v9,", 1),
                "figures.csv:2: device sky130_fd_pr__nfet_01v9 is not in the device list",
            ),
            (
                text.replacen(",0.42,0.5,", ",0.52,0.5,", 1),
                "figures.csv:4: width_um 0.52 is not a swept width of sky130_fd_pr__nfet_01v8_lvt",
            ),
            (
                text.replacen(",1.00,0.55,", ",0.42,0.55,", 1),
                "figures.csv:3: width_um 0.42 is not a swept width of sky130_fd_pr__pfet_g5v0d10v5",
            ),
            (
                text.replacen(",1.00,0.17,10,", ",1.00,0.18,10,", 1),
                "figures.csv:2: length_um 0.18 is not a drawn length of sky130_fd_pr__nfet_01v8",
            ),
            (
                text.replacen(",0.17,10,", ",0.17,5,", 1),
                "figures.csv:2: bias_pct 5 is not a swept bias",
            ),
            (
                text.replacen(",0.187,", ",0.17,", 1),
                "figures.csv:2: biased_length_um is 0.17 where 0.17 um x (1 + 10%) is 0.187 um",
            ),
            (
                text.replacen(",0.572,3.3,", ",0.572,1.8,", 1),
                "figures.csv:3: vdd_v is 1.8 where sky130_fd_pr__pfet_g5v0d10v5 runs at 3.3 V",
            ),
            (
                text.replacen(
                    "nfet_01v8_w1.00_l0.17_b10.csv",
                    "nfet_01v8_w1.00_l0.17_b08.csv",
                    1,
                ),
                "figures.csv:2: table is \"nfet_01v8_w1.00_l0.17_b08.csv\" where the row names nfet_01v8_w1.00_l0.17_b10.csv",
            ),
            (
                format!("{text}{}\n", text.lines().nth(1).unwrap()),
                "figures.csv:5: sky130_fd_pr__nfet_01v8 W 1 um L 0.17 um bias 10% is given again, first at line 2",
            ),
        ] {
            let error = parse_figures(&case, "figures.csv").unwrap_err();
            assert!(error.0.contains(reason), "{reason}: {error}");
        }
        let error = read_figures(Path::new("/nonexistent/build/devices/figures.csv")).unwrap_err();
        assert!(
            error
                .0
                .starts_with("/nonexistent/build/devices/figures.csv: cannot read"),
            "{error}"
        );
    }

    #[test]
    fn garbled_bins_fail() {
        let text = BINS_TEXT;
        for (case, reason) in [
            (String::new(), "bins.csv: empty"),
            (
                text.replace(",read_back", ",readback"),
                "bins.csv:1: no column read_back",
            ),
            (
                text.replacen(",40,yes,", ",40,maybe,", 1),
                "bins.csv:2: crossing is \"maybe\", neither yes nor no",
            ),
            (
                text.replacen(",nshort_model,39,", ",nshort_model,39.5,", 1),
                "bins.csv:2: bin is \"39.5\", not a whole number",
            ),
            (
                text.replacen(",yes,39", ",yes,-1", 1),
                "bins.csv:2: read_back is \"-1\", not a whole number",
            ),
            (
                text.replacen(",0.18,0.25,", ",0.18,x,", 1),
                "bins.csv:2: lmax_um is \"x\", not a finite number",
            ),
            (
                text.replacen(",nshort_model,39,", ",,39,", 1),
                "bins.csv:2: no model",
            ),
            (
                text.replacen(",0.187,", ",0.1836,", 1),
                "bins.csv:2: biased_length_um is 0.1836",
            ),
            (
                format!("{text}{}\n", text.lines().nth(2).unwrap()),
                "bins.csv:4: sky130_fd_pr__nfet_01v8 W 1 um L 0.17 um bias 0% is given again, first at line 3",
            ),
        ] {
            let error = parse_bins(&case, "bins.csv").unwrap_err();
            assert!(error.0.contains(reason), "{reason}: {error}");
        }
        let error = read_bins(Path::new("/nonexistent/bins.csv")).unwrap_err();
        assert!(
            error.0.starts_with("/nonexistent/bins.csv: cannot read"),
            "{error}"
        );
    }

    #[test]
    fn missing_inputs_fail_the_check() {
        let root =
            std::env::temp_dir().join(format!("fatgate-tables-missing-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&root);
        let error = run(&root).unwrap_err();
        assert!(
            error.0.contains("build/devices/figures.csv: cannot read"),
            "{error}"
        );

        std::fs::create_dir_all(root.join(TABLES)).unwrap();
        std::fs::write(root.join(FIGURES), FIGURES_TEXT).unwrap();
        let error = run(&root).unwrap_err();
        assert!(
            error.0.contains("build/devices/bins.csv: cannot read"),
            "{error}"
        );

        std::fs::write(root.join(BINS), BINS_TEXT.replace(",no,40", ",no,")).unwrap();
        let error = run(&root).unwrap_err();
        assert!(error.0.contains("bins.csv:3: read_back is \"\""), "{error}");
        std::fs::remove_dir_all(&root).unwrap();
    }

    fn small_table(key: &Key) -> String {
        let table = Table::new(key.vdd, key.sense() < 0.0, vec![1e-9; 181 * 181]).unwrap();
        table.csv()
    }

    #[test]
    fn missing_and_garbled_tables_fail() {
        let folder =
            std::env::temp_dir().join(format!("fatgate-tables-read-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let n = key("sky130_fd_pr__nfet_01v8", 0.15, 0);
        let p = key("sky130_fd_pr__pfet_01v8", 0.15, 0);
        let path = folder.join(n.table());

        let error = read_table(&path, &n).unwrap_err();
        assert!(
            error
                .0
                .starts_with(&format!("{}: cannot read", path.display())),
            "{error}"
        );

        let good = small_table(&n);
        std::fs::write(&path, &good).unwrap();
        let source = read_table(&path, &n).unwrap();
        assert_eq!(source.sha256, digest(good.as_bytes()));
        assert_eq!(source.sha256.len(), 64);

        std::fs::write(&path, good.replacen("0.01,0.00,", "0.01,0.00,x", 1)).unwrap();
        let error = read_table(&path, &n).unwrap_err();
        assert!(
            error.0.starts_with(&format!("{}:3: ", path.display())),
            "{error}"
        );

        let error = read_table(&folder.join("p.csv"), &p).unwrap_err();
        assert!(error.0.contains("cannot read"), "{error}");
        std::fs::write(folder.join("p.csv"), &good).unwrap();
        let error = read_table(&folder.join("p.csv"), &p).unwrap_err();
        assert!(
            error.0.ends_with(
                "the table's voltages are positive, sky130_fd_pr__pfet_01v8 is p-channel"
            ),
            "{error}"
        );
        let high = key("sky130_fd_pr__nfet_g5v0d10v5", 0.5, 0);
        std::fs::write(&path, &good).unwrap();
        let error = read_table(&path, &high).unwrap_err();
        assert!(
            error.0.contains(
                "the table spans 0 to 1.80 V, sky130_fd_pr__nfet_g5v0d10v5 runs at 3.3 V"
            ),
            "{error}"
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn lengths_and_counts_of_the_sample() {
        let keys = keys().unwrap();
        assert_eq!(keys.len(), 165);
        assert_eq!(
            keys.iter().filter(|key| key.width_um == WIDTH_UM).count(),
            105
        );
        assert_eq!(decimal(0.17 * 1.1), "0.187");
        assert_eq!(decimal(0.15 * 1.06), "0.159");
        assert_eq!(decimal(-1.8), "-1.8");
        assert_eq!(decimal(0.0), "0");
        let lvt = key("sky130_fd_pr__pfet_01v8_lvt", 0.47, 6);
        assert_eq!(lvt.biased_length_um(), 0.4982);
        assert_eq!(lvt.table(), "pfet_01v8_lvt_w1.00_l0.47_b06.csv");
        assert_eq!(lvt.drawn().table(), "pfet_01v8_lvt_w1.00_l0.47_b00.csv");
        assert!((lvt.level() - 100e-9 / 0.4982).abs() < 1e-18);
        assert!(Key::new("sky130_fd_pr__nfet_05v0_nvt", 1.0, 0.9, 0).is_err());
    }

    fn copy(device: &str, length_um: f64, bias_pct: u32) -> Instance {
        Instance {
            key: key(device, length_um, bias_pct),
            transistor: format!("m{device}"),
        }
    }

    #[test]
    fn decks_carry_own_lengths_and_signs_of_both_channels() {
        let copies = [
            copy("sky130_fd_pr__nfet_01v8", 0.17, 10),
            copy("sky130_fd_pr__pfet_01v8_hvt", 0.15, 10),
        ];
        let deck = figures_deck(".param mismatch_factor=1\n", 1.8, 10, &copies, "f.data").unwrap();
        assert!(deck.starts_with("* verify devices: figures and bins at 1.8 V and 10% bias\n.param mismatch_factor=1\n.temp 25\n.option gmin=1e-15\n"), "{deck}");
        assert!(
            deck.contains("\nvgate g 0 0\negate gp 0 g 0 -1\n"),
            "{deck}"
        );
        assert!(
            deck.contains("\nvd_0 d_0 0 1.8\nx_0 d_0 g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.187\n"),
            "{deck}"
        );
        assert!(
            deck.contains(
                "\nvd_1 d_1 0 -1.8\nx_1 d_1 gp 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.165\n"
            ),
            "{deck}"
        );
        assert!(deck.contains("\ndc vgate 0 1.8 0.001\n"), "{deck}");
        assert!(deck.contains("\nwrdata f.data i(vd_0) i(vd_1)\n"), "{deck}");
        assert!(
            deck.contains("\nalter vgate 1.8\nop\nlet ion_0 = -i(vd_0)\n"),
            "{deck}"
        );
        assert!(
            deck.contains("\nlet vth_bsim_1 = @m.x_1.msky130_fd_pr__pfet_01v8_hvt[vth]\n"),
            "{deck}"
        );
        assert!(
            deck.contains("\noption gmin=1e-16\nop\nlet ioff_fine_0 = -i(vd_0)\n"),
            "{deck}"
        );
        assert!(deck.contains("\necho showmod x_1\nshowmod m.x_1.msky130_fd_pr__pfet_01v8_hvt : lmin lmax wmin wmax\necho showmod end\n"), "{deck}");
        assert!(!deck.contains(".include \"build"), "{deck}");

        // n-channel alone needs no negative gate
        let deck = figures_deck("", 3.3, 0, &copies[..0], "f.data");
        assert!(deck.is_err());
        let high = [copy("sky130_fd_pr__nfet_g5v0d10v5", 0.55, 6)];
        let deck = figures_deck("", 3.3, 6, &high, "f.data").unwrap();
        assert!(!deck.contains("egate"), "{deck}");
        assert!(
            deck.contains(
                "\nvd_0 d_0 0 3.3\nx_0 d_0 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.583\n"
            ),
            "{deck}"
        );
        let error = figures_deck("", 1.8, 6, &high, "f.data").unwrap_err();
        assert!(error.0.contains("in the deck of 1.8 V and 6%"), "{error}");
        let error = figures_deck("", 3.3, 8, &high, "f.data").unwrap_err();
        assert!(error.0.contains("at 3.3 V and 6% bias"), "{error}");

        let probes: Vec<(Instance, Vec<Point>)> = copies
            .iter()
            .map(|copy| {
                let points = points(1.8, 0.5).unwrap();
                (
                    copy.clone(),
                    points
                        .iter()
                        .map(|point| signed(point, copy.key.sense()))
                        .collect(),
                )
            })
            .collect();
        let deck = playback_deck("", 1.8, 10, &probes).unwrap();
        assert!(deck.contains("\nvg_0_0 g_0_0 0 1.2037\nvd_0_0 d_0_0 0 0.9062\nx_0_0 d_0_0 g_0_0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.187\n"), "{deck}");
        assert!(deck.contains("\nvg_1_5 g_1_5 0 -1.7937\nvd_1_5 d_1_5 0 -0.0262\nx_1_5 d_1_5 g_1_5 0 0 sky130_fd_pr__pfet_01v8_hvt w=1 l=0.165\n"), "{deck}");
        assert!(
            deck.contains("\n.control\nop\nlet id_0_0 = -i(vd_0_0)\nprint id_0_0\n"),
            "{deck}"
        );
        assert_eq!(deck.matches("\nprint id_").count(), 12);
        assert!(playback_deck("", 1.8, 10, &[]).is_err());
    }

    fn grid_distance(volts: f64) -> f64 {
        let steps = volts / STEP;
        (steps - steps.round()).abs()
    }

    #[test]
    fn playback_points_lie_off_the_grid_inside_the_table() {
        for (vdd, vth) in [
            (1.8, 0.4),
            (1.8, 0.6137),
            (1.8, 0.2),
            (3.3, 0.75),
            (3.3, 0.9),
        ] {
            let points = points(vdd, vth).unwrap();
            assert_eq!(
                points.iter().map(|point| point.name).collect::<Vec<_>>(),
                POINTS
            );
            for point in &points {
                for volts in [point.vgs_v, point.vds_v] {
                    assert!(volts > 0.0 && volts < vdd, "{point:?}");
                    assert!(grid_distance(volts) > 0.3, "{point:?}");
                }
                assert!(
                    grid_distance(point.vgs_v) != grid_distance(point.vds_v),
                    "{point:?}"
                );
            }
            let find = |name: &str| points.iter().find(|point| point.name == name).unwrap();
            assert!((find("threshold").vgs_v - vth).abs() < 0.01);
            assert!((find("threshold").vds_v - vdd / 2.0).abs() < 0.01);
            assert!(vdd - find("threshold_last_drain").vds_v < STEP);
            assert!(vdd - find("last").vgs_v < STEP && vdd - find("last").vds_v < STEP);
            assert!((find("subthreshold").vgs_v - (vth - 0.2)).abs() < 0.01);
            assert!(find("low_drain").vds_v < 3.0 * STEP && vdd - find("low_drain").vgs_v < STEP);
            assert!((find("middle").vgs_v - vdd * 2.0 / 3.0).abs() < 0.01);

            // every point is inside the table of either sign
            for sense in [1.0, -1.0] {
                let table = Table::new(
                    vdd,
                    sense < 0.0,
                    vec![sense * 1e-6; (points_count(vdd)).pow(2)],
                )
                .unwrap();
                for point in &points {
                    let point = signed(point, sense);
                    let current = table.current(point.vgs_v, point.vds_v).unwrap();
                    assert!((current - sense * 1e-6).abs() < 1e-15, "{point:?}");
                }
            }
        }
        let error = points(1.8, 0.19).unwrap_err();
        assert!(
            error.0.starts_with("playback point subthreshold: Vgs "),
            "{error}"
        );
        assert!(off_grid(1.8, 1.8, 37).unwrap() == 1.7937);
        assert!(off_grid(0.0, 1.8, 62).unwrap() == 0.0062);
    }

    fn points_count(vdd: f64) -> usize {
        crate::device::table::points_for(vdd).unwrap()
    }

    const SHOWMOD: &str = "No. of Data Rows : 1\nshowmod x_0\n BSIM4v5 models (Berkeley Short Channel IGFET Model-4)\n      model   x_0:nshort_model.39\n\n       lmin               1.8e-07\n       lmax               2.5e-07\n       wmin               5.5e-07\n       wmax                 1e-06\n\nshowmod x_1\n BSIM4v5 models (Berkeley Short Channel IGFET Model-4)\n      model  x_1:phighvt_model.40\n\n       lmin               1.5e-07\n       lmax               1.8e-07\n       wmin               5.5e-07\n       wmax                 1e-06\n\nshowmod end\n";

    #[test]
    fn chosen_bins_are_read_from_showmod() {
        let first = chosen(SHOWMOD, 0, "f.sp").unwrap();
        assert_eq!(first.model, "nshort_model");
        assert_eq!(first.bin, 39);
        for (found, wanted) in first.limits_um.iter().zip([0.18, 0.25, 0.55, 1.0]) {
            assert!((found - wanted).abs() < 1e-12, "{first:?}");
        }
        let second = chosen(SHOWMOD, 1, "f.sp").unwrap();
        assert_eq!((second.model.as_str(), second.bin), ("phighvt_model", 40));
        for (text, index, reason) in [
            (
                SHOWMOD.to_string(),
                2,
                "f.sp: no line \"showmod x_2\" in the output",
            ),
            (
                SHOWMOD.replace("showmod end\n", ""),
                1,
                "f.sp: the showmod of x_1 has no end",
            ),
            (
                SHOWMOD.replace("       lmax               2.5e-07\n", ""),
                0,
                "f.sp: showmod of x_0 prints no lmax",
            ),
            (
                SHOWMOD.replacen("1.8e-07", "1.8e-0x", 1),
                0,
                "f.sp: showmod of x_0 prints \"lmin               1.8e-0x\"",
            ),
            (
                SHOWMOD.replacen(
                    "       wmin               5.5e-07\n",
                    "       wmin               5.5e-07\n       wmin               5.5e-07\n",
                    1,
                ),
                0,
                "prints \"wmin",
            ),
            (
                SHOWMOD.replacen("x_0:nshort_model.39", "x_0:nshort_model", 1),
                0,
                "has no bin number",
            ),
            (
                SHOWMOD.replacen("      model   x_0:nshort_model.39\n", "", 1),
                0,
                "printed 0 model lines",
            ),
        ] {
            let error = chosen(&text, index, "f.sp").unwrap_err();
            assert!(error.0.contains(reason), "{reason}: {error}");
        }
    }

    fn limits_of(bin: u32) -> [f64; 4] {
        match bin {
            39 => [0.18, 0.25, 0.55, 1.0],
            _ => [0.15, 0.18, 0.55, 1.0],
        }
    }

    fn measured(device: &str, length_um: f64, bias_pct: u32, bin: u32, line: usize) -> Measured {
        let key = key(device, length_um, bias_pct);
        let vdd = key.vdd;
        let vth_v = 0.5;
        let played = points(vdd, vth_v)
            .unwrap()
            .iter()
            .map(|point| Played {
                point: signed(point, key.sense()),
                table_a: Ok(key.sense() * 1e-6),
                direct_a: key.sense() * 1e-6,
            })
            .collect();
        Measured {
            figure: Figure {
                table: key.table(),
                ion_a: 4e-4,
                ioff_a: 2e-14,
                ioff_fine_a: 1.9e-14,
                vth_v,
                vth_bsim_v: 0.74,
                key,
                line,
            },
            direct: Direct {
                ion_a: 4e-4,
                ioff_a: 2e-14,
                ioff_fine_a: 1.9e-14,
                vth_v,
                vth_bsim_v: 0.74,
                chosen: Chosen {
                    model: "nshort_model".to_string(),
                    bin,
                    limits_um: limits_of(bin),
                },
            },
            source: Ok("0".repeat(64)),
            played,
        }
    }

    fn bin_row(measured: &Measured, drawn_bin: u32, crossing: bool, line: usize) -> BinRow {
        BinRow {
            key: measured.figure.key.clone(),
            model: "nshort_model".to_string(),
            bin: measured.direct.chosen.bin,
            limits_um: measured.direct.chosen.limits_um,
            drawn_bin,
            crossing,
            read_back: measured.direct.chosen.bin,
            line,
        }
    }

    // every row of the CI sample, each at bin 40
    fn complete() -> Outcome {
        let mut measured_rows = Vec::new();
        let mut bins = Vec::new();
        for (index, key) in keys()
            .unwrap()
            .iter()
            .filter(|key| key.width_um == WIDTH_UM)
            .enumerate()
        {
            let one = measured(key.device, key.length_um, key.bias_pct, 40, index + 2);
            bins.push(bin_row(&one, 40, false, index + 2));
            measured_rows.push(one);
        }
        Outcome {
            measured: measured_rows,
            bins,
            figures_origin: "figures.csv".to_string(),
            bins_origin: "bins.csv".to_string(),
        }
    }

    fn at<'a>(outcome: &'a mut Outcome, table: &str) -> &'a mut Measured {
        outcome
            .measured
            .iter_mut()
            .find(|one| one.figure.table == table)
            .unwrap()
    }

    #[test]
    fn complete_sample_passes() {
        let outcome = complete();
        assert_eq!(reasons(&outcome), Vec::<String>::new());
        let csv = csv(&outcome);
        assert!(csv.starts_with(CSV_HEADER));
        assert_eq!(csv.lines().count(), 1 + 105 * (6 + 5 + 5));
        assert!(csv.contains(&format!("\nsky130_fd_pr__pfet_01v8,1,0.15,4,pfet_01v8_w1.00_l0.15_b04.csv,{},subthreshold,-0.3037,-0.9062,-1e-6,-1e-6,0.0000,,pass\n", "0".repeat(64))), "{csv}");
        assert!(csv.contains(",vth,,,5e-1,5e-1,,0.0000,pass\n"), "{csv}");
        assert!(csv.contains(",crossing,,,no,no,,,pass\n"), "{csv}");
        let summary = summary(&outcome);
        assert_eq!(summary.lines().count(), 8, "{summary}");
        assert!(summary.starts_with("device"), "{summary}");
    }

    fn with_playback(errors: &[(&str, f64)]) -> Outcome {
        let mut outcome = complete();
        for (table, error) in errors {
            let one = at(&mut outcome, table);
            let played = &mut one.played[1];
            played.table_a = Ok(played.direct_a * (1.0 + error));
        }
        outcome
    }

    #[test]
    fn playback_just_past_its_bound_fails() {
        let table = "nfet_01v8_w1.00_l0.15_b00.csv";
        for error in [0.0499, -0.0499] {
            assert!(
                reasons(&with_playback(&[(table, error)])).is_empty(),
                "{error}"
            );
        }
        for error in [0.0501, -0.0501] {
            let found = reasons(&with_playback(&[(table, error)]));
            assert_eq!(found.len(), 1, "{found:?}");
            assert!(found[0].starts_with(&format!("playback: 1 of 630 points beyond 5%, worst {:+.3}% at {table} point threshold (Vgs 0.5037 V, Vds 0.9062 V, table ", error * 1e2)), "{found:?}");
        }
    }

    #[test]
    fn worst_playback_in_both_orders() {
        let small = ("nfet_01v8_w1.00_l0.15_b00.csv", 0.06);
        let large = ("pfet_01v8_w1.00_l0.50_b10.csv", -0.08);
        let other = ("nfet_01v8_w1.00_l0.17_b04.csv", 0.07);
        for errors in [vec![small, large, other], vec![other, large, small]] {
            let outcome = with_playback(&errors);
            let found = reasons(&outcome);
            assert!(found[0].starts_with("playback: 3 of 630 points beyond 5%, worst -8.000% at pfet_01v8_w1.00_l0.50_b10.csv point threshold (Vgs -0.5037 V, Vds -0.9062 V"), "{found:?}");

            // worst of each device
            let summary = summary(&outcome);
            let line = |device: &str| {
                summary
                    .lines()
                    .find(|line| line.starts_with(&format!("{device} ")))
                    .unwrap()
                    .to_string()
            };
            assert!(
                line("sky130_fd_pr__nfet_01v8")
                    .split_whitespace()
                    .collect::<Vec<_>>()[3..]
                    == ["+7.000%", "nfet_01v8_w1.00_l0.17_b04.csv", "threshold"],
                "{summary}"
            );
            assert!(
                line("sky130_fd_pr__pfet_01v8")
                    .split_whitespace()
                    .collect::<Vec<_>>()[3..]
                    == ["-8.000%", "pfet_01v8_w1.00_l0.50_b10.csv", "threshold"],
                "{summary}"
            );
        }
        let first = Comparison {
            table: "a".to_string(),
            device: "sky130_fd_pr__nfet_01v8",
            name: "middle".to_string(),
            kind: Kind::Playback,
            point: None,
            product: 1.03,
            direct: 1.0,
        };
        let second = Comparison {
            product: 0.96,
            name: "last".to_string(),
            ..first.clone()
        };
        for pair in [
            [first.clone(), second.clone()],
            [second.clone(), first.clone()],
        ] {
            assert_eq!(worst(&pair).unwrap().name, "last");
        }
        let broken = Comparison {
            product: f64::NAN,
            name: "nan".to_string(),
            ..first.clone()
        };
        for pair in [
            [first.clone(), broken.clone()],
            [broken.clone(), first.clone()],
        ] {
            assert_eq!(worst(&pair).unwrap().name, "nan");
            assert!(!broken.passes());
        }
    }

    #[test]
    fn figures_just_past_their_bounds_fail() {
        let table = "pfet_g5v0d10v5_w1.00_l0.55_b04.csv";
        let change = |edit: &dyn Fn(&mut Figure)| {
            let mut outcome = complete();
            edit(&mut at(&mut outcome, table).figure);
            reasons(&outcome)
        };
        for (name, passing, failing) in [
            (
                "ion",
                change(&|figure| figure.ion_a *= 1.0099),
                change(&|figure| figure.ion_a *= 1.0101),
            ),
            (
                "ion",
                change(&|figure| figure.ion_a *= 0.9901),
                change(&|figure| figure.ion_a *= 0.9899),
            ),
            (
                "ioff",
                change(&|figure| figure.ioff_a *= 1.0099),
                change(&|figure| figure.ioff_a *= 1.0101),
            ),
            (
                "ioff",
                change(&|figure| figure.ioff_a *= 0.9901),
                change(&|figure| figure.ioff_a *= 0.9899),
            ),
            (
                "ioff_fine",
                change(&|figure| figure.ioff_fine_a *= 1.0099),
                change(&|figure| figure.ioff_fine_a *= 1.0101),
            ),
            (
                "vth",
                change(&|figure| figure.vth_v += 0.999e-3),
                change(&|figure| figure.vth_v += 1.001e-3),
            ),
            (
                "vth",
                change(&|figure| figure.vth_v -= 0.999e-3),
                change(&|figure| figure.vth_v -= 1.001e-3),
            ),
            (
                "vth_bsim",
                change(&|figure| figure.vth_bsim_v += 0.999e-3),
                change(&|figure| figure.vth_bsim_v += 1.001e-3),
            ),
            (
                "vth_bsim",
                change(&|figure| figure.vth_bsim_v -= 0.999e-3),
                change(&|figure| figure.vth_bsim_v -= 1.001e-3),
            ),
        ] {
            assert!(passing.is_empty(), "{name}: {passing:?}");
            assert_eq!(failing.len(), 1, "{name}: {failing:?}");
            assert!(
                failing[0].starts_with(&format!("figure: {name} of 1 of 105 tables beyond ")),
                "{failing:?}"
            );
            assert!(failing[0].contains(table), "{failing:?}");
        }
        let failing = change(&|figure| figure.vth_v += 1.001e-3);
        assert!(failing[0].starts_with("figure: vth of 1 of 105 tables beyond 1 mV: pfet_g5v0d10v5_w1.00_l0.55_b04.csv +1.001 mV (501.001 mV, direct 500.000 mV)"), "{failing:?}");
    }

    #[test]
    fn playback_comes_first_among_reasons() {
        let mut outcome = with_playback(&[("nfet_01v8_w1.00_l0.15_b00.csv", 0.2)]);
        at(&mut outcome, "nfet_01v8_w1.00_l0.50_b00.csv")
            .figure
            .ion_a *= 2.0;
        at(&mut outcome, "nfet_01v8_w1.00_l0.50_b06.csv").source =
            Err("build/devices/x.csv:7: \"x\" is not a finite number".to_string());
        at(&mut outcome, "nfet_01v8_w1.00_l0.50_b08.csv").played[2].table_a =
            Err("Vds 1.9 V lies outside the table".to_string());
        let found = reasons(&outcome);
        assert!(
            found[0].starts_with("playback: 1 of 629 points beyond 5%, worst +20.000%"),
            "{found:?}"
        );
        assert_eq!(
            found[1],
            "playback: nfet_01v8_w1.00_l0.50_b08.csv refuses point threshold_last_drain: Vds 1.9 V lies outside the table"
        );
        assert_eq!(
            found[2],
            "table: build/devices/x.csv:7: \"x\" is not a finite number"
        );
        assert!(
            found[3].starts_with(
                "figure: ion of 1 of 105 tables beyond 1%: nfet_01v8_w1.00_l0.50_b00.csv +100.000%"
            ),
            "{found:?}"
        );
        assert_eq!(found.len(), 4);
        let error = verdict("devices", &found).unwrap_err();
        assert!(
            error.0.starts_with("verify devices failed: playback: "),
            "{error}"
        );
        assert!(
            csv(&outcome).contains(",threshold_last_drain,0.5037,1.7962,refused,1e-6,,,miss\n")
        );

        let mut outcome = complete();
        for one in &mut outcome.measured {
            one.played.clear();
        }
        assert_eq!(reasons(&outcome), ["playback: no point was played back"]);
    }

    #[test]
    fn bins_and_crossings_are_held_to_the_own_read_back() {
        let crossed = "nfet_01v8_w1.00_l0.17_b08.csv";
        let mut outcome = complete();
        at(&mut outcome, crossed).direct.chosen.bin = 39;
        at(&mut outcome, crossed).direct.chosen.limits_um = limits_of(39);
        let line = outcome
            .bins
            .iter()
            .position(|row| row.key.table() == crossed)
            .unwrap();
        let row = &mut outcome.bins[line];
        row.bin = 39;
        row.read_back = 39;
        row.limits_um = limits_of(39);
        row.crossing = true;
        assert_eq!(reasons(&outcome), Vec::<String>::new());

        let place = format!("bins.csv:{}", outcome.bins[line].line);
        for (edit, reason) in [
            (
                Box::new(|row: &mut BinRow| row.crossing = false) as Box<dyn Fn(&mut BinRow)>,
                "crossing is no where ngspice chose yes",
            ),
            (
                Box::new(|row: &mut BinRow| row.bin = 40),
                "bin is nshort_model.40 where ngspice chose nshort_model.39",
            ),
            (
                Box::new(|row: &mut BinRow| row.read_back = 40),
                "read_back is nshort_model.40 where ngspice chose nshort_model.39",
            ),
            (
                Box::new(|row: &mut BinRow| row.drawn_bin = 39),
                "drawn_bin is nshort_model.39 where ngspice chose nshort_model.40",
            ),
            (
                Box::new(|row: &mut BinRow| row.model = "nlowvt_model".to_string()),
                "bin is nlowvt_model.39 where ngspice chose nshort_model.39",
            ),
            (
                Box::new(|row: &mut BinRow| row.limits_um[1] = 0.26),
                "limits is 0.18/0.26/0.55/1 where ngspice chose 0.18/0.25/0.55/1",
            ),
        ] {
            let mut changed = outcome.clone();
            edit(&mut changed.bins[line]);
            let found = reasons(&changed);
            assert!(
                found.contains(&format!("bin: {place}: {crossed} {reason}")),
                "{found:?}"
            );
        }

        // a crossing that the bias 0 run does not share
        let mut changed = outcome.clone();
        at(&mut changed, "nfet_01v8_w1.00_l0.17_b00.csv")
            .direct
            .chosen
            .bin = 39;
        let found = reasons(&changed);
        assert!(
            found.iter().any(|reason| reason
                .ends_with("nfet_01v8_w1.00_l0.17_b08.csv crossing is yes where ngspice chose no")),
            "{found:?}"
        );
        assert!(
            found.iter().any(|reason| reason
                .ends_with("nfet_01v8_w1.00_l0.17_b04.csv crossing is no where ngspice chose yes")),
            "{found:?}"
        );
    }

    #[test]
    fn rows_must_match_between_files_and_cover_the_sample() {
        let mut outcome = complete();
        let gone = outcome.measured.remove(7);
        let found = reasons(&outcome);
        assert!(
            found.contains(
                &"rows: figures.csv: no row for sky130_fd_pr__nfet_01v8 W 1 um L 0.17 um bias 6%"
                    .to_string()
            ),
            "{found:?}"
        );
        assert!(
            found.contains(&format!(
                "bin: bins.csv:9: {} has no row in figures.csv",
                gone.figure.table
            )),
            "{found:?}"
        );

        let mut outcome = complete();
        outcome.bins.remove(3);
        assert_eq!(
            reasons(&outcome),
            ["rows: figures.csv:5: nfet_01v8_w1.00_l0.15_b08.csv has no row in bins.csv"]
        );

        // a bias without its bias 0 run cannot be judged for crossing
        let mut outcome = complete();
        outcome.measured.remove(0);
        outcome.bins.remove(0);
        let found = reasons(&outcome);
        assert!(found.contains(&"bin: bins.csv:3: nfet_01v8_w1.00_l0.15_b04.csv has no run at 0% bias to judge drawn_bin and crossing".to_string()), "{found:?}");
        assert!(
            found.contains(
                &"rows: figures.csv: no row for sky130_fd_pr__nfet_01v8 W 1 um L 0.15 um bias 0%"
                    .to_string()
            ),
            "{found:?}"
        );

        // the cell widths of the full sample are welcome
        let mut outcome = complete();
        let wide = Key::new("sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.5, 0).unwrap();
        let mut one = measured(wide.device, 0.5, 0, 40, 200);
        one.figure.key = wide.clone();
        one.figure.table = wide.table();
        outcome.bins.push(bin_row(&one, 40, false, 200));
        outcome.measured.push(one);
        assert_eq!(reasons(&outcome), Vec::<String>::new());
    }

    #[test]
    fn transistor_of_the_kit_device() {
        let kit = Kit::open("sky130A").unwrap();
        let files = read_section(&kit.combined_lib(), "tt")
            .unwrap()
            .all_files()
            .unwrap();
        assert_eq!(
            transistor(&files, "sky130_fd_pr__pfet_g5v0d10v5").unwrap(),
            "msky130_fd_pr__pfet_g5v0d10v5"
        );
        assert!(transistor(&files, "sky130_fd_pr__pfet_01v9").is_err());
    }
}
