use std::fmt;
use std::path::Path;
use std::process::Command;

use sha2::{Digest, Sha256};

use crate::error::{Result, error};
use crate::fail;
use crate::kit::header::Header;

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub header: Header,
    pub commit: Commit,
    pub cells: Vec<Cell>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Commit {
    Known { hash: String, changed: bool },
    Unknown,
}

impl Commit {
    // a missing git or repository gives an unknown commit and never stops the build
    pub fn of(root: &Path) -> Commit {
        let ask = |arguments: &[&str]| -> Option<String> {
            let output = Command::new("git").args(arguments).current_dir(root).output().ok()?;
            output.status.success().then(|| String::from_utf8_lossy(&output.stdout).trim().to_string())
        };
        Commit::from_git(ask(&["rev-parse", "--short=12", "HEAD"]), ask(&["status", "--porcelain", "--untracked-files=no"]))
    }

    pub fn from_git(hash: Option<String>, status: Option<String>) -> Commit {
        match (hash, status) {
            (Some(hash), Some(status)) if hash.len() >= 12 && hash.bytes().all(|byte| byte.is_ascii_hexdigit()) => {
                Commit::Known { hash, changed: !status.is_empty() }
            }
            _ => Commit::Unknown,
        }
    }
}

impl fmt::Display for Commit {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Commit::Known { hash, changed: false } => write!(f, "commit {hash}"),
            Commit::Known { hash, changed: true } => write!(f, "commit {hash} with uncommitted changes"),
            Commit::Unknown => f.write_str("commit unknown"),
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub pg_pins: Vec<PgPin>,
    pub pins: Vec<Pin>,
    pub leakage: Vec<Leakage>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PgPin {
    pub name: String,
    pub pg_type: String,
    pub voltage_name: String,
    pub physical_connection: Option<String>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Leakage {
    pub when: String,
    pub value: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    pub capacitance: Option<Capacitance>,
    pub related_power_pin: String,
    pub related_ground_pin: String,
    pub max_transition: Option<f64>,
    pub max_capacitance: Option<f64>,
    pub timing: Vec<Timing>,
    pub power: Vec<InputPower>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Capacitance {
    pub rise: f64,
    pub fall: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Timing {
    pub related_pin: String,
    pub sense: Sense,
    pub when: Option<String>,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    // internal energy of the output's rise and fall, on the delay tables' indices
    pub rise_power: Vec<Vec<f64>>,
    pub fall_power: Vec<Vec<f64>>,
}

// the energy an input draws when it switches in the side state of `when` and the output holds,
// rise for the input rising, one value per slew
#[derive(Debug, Clone, PartialEq)]
pub struct InputPower {
    pub when: String,
    pub slews: Vec<f64>,
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

impl Direction {
    fn keyword(self) -> &'static str {
        match self {
            Direction::Input => "input",
            Direction::Output => "output",
        }
    }
}

impl Sense {
    fn keyword(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

const FLAVOURS: [&str; 7] = ["llvt", "lvt", "slvt", "svt", "hsvt", "hvt", "hhvt"];
const LARGEST_BIAS_PCT: u32 = 10;

pub fn library_name(corner: &str) -> Result<String> {
    let parts: Vec<&str> = corner.split('_').collect();
    let [process, flavour, bias] = parts[..] else {
        fail!("corner {} is not named tt_FLAVOUR_bBIAS", corner);
    };
    if process != "tt" {
        fail!("corner {} is not a tt corner", corner);
    }
    if !FLAVOURS.contains(&flavour) {
        fail!("corner {} names flavour {}, not one of {}", corner, flavour, FLAVOURS.join(", "));
    }
    let digits = bias.strip_prefix('b').unwrap_or("");
    let percent = match digits.parse::<u32>() {
        Ok(percent) if digits.len() == 2 && digits.bytes().all(|b| b.is_ascii_digit()) => percent,
        _ => fail!("corner {} gives bias {}, not b and two digits", corner, bias),
    };
    if percent > LARGEST_BIAS_PCT {
        fail!("corner {} lengthens gates by {}%, more than {}%", corner, percent, LARGEST_BIAS_PCT);
    }
    Ok(format!("fatgate_hd_tt_025C_1v80_{}_b{}", flavour, digits))
}

pub const SIGNIFICANT_DIGITS: usize = 7;
pub const PLAIN_WIDTH: usize = 12;

// seven significant digits as in the kit's own files, with an exponent only where the plain
// decimal, without its sign, would be longer than twelve characters, so that every value
// from 1e-4 up is written plain
pub fn format_number(value: f64) -> String {
    if !value.is_finite() {
        return format!("{value}");
    }
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{:.*e}", SIGNIFICANT_DIGITS - 1, value.abs());
    let (mantissa, exponent) = scientific.split_once('e').expect("an exponent");
    let exponent: i32 = exponent.parse().expect("a whole exponent");
    let digits = mantissa.replace('.', "");
    let digits = digits.trim_end_matches('0');
    let sign = if value < 0.0 { "-" } else { "" };

    let plain = plain_decimal(digits, exponent);
    if plain.len() <= PLAIN_WIDTH {
        return format!("{sign}{plain}");
    }
    let (first, rest) = digits.split_at(1);
    let point = if rest.is_empty() { "" } else { "." };
    format!("{sign}{first}{point}{rest}e{exponent}")
}

fn plain_decimal(digits: &str, exponent: i32) -> String {
    if exponent < 0 {
        return format!("0.{}{digits}", "0".repeat((-exponent - 1) as usize));
    }
    let whole = exponent as usize + 1;
    if digits.len() <= whole {
        format!("{digits}{}", "0".repeat(whole - digits.len()))
    } else {
        format!("{}.{}", &digits[..whole], &digits[whole..])
    }
}

// the value as a reader of the written text gets it
pub fn rounded(value: f64) -> f64 {
    format_number(value).parse().expect("a written number reads back")
}

fn finite(value: f64, what: impl FnOnce() -> String) -> Result<String> {
    if !value.is_finite() {
        fail!("{} is {}", what(), value);
    }
    Ok(format_number(value))
}

fn list(values: &[f64]) -> String {
    values.iter().map(|&value| format_number(value)).collect::<Vec<_>>().join(", ")
}

fn quote(text: &str, what: &str) -> Result<String> {
    if text.contains(['"', '\n', '\r', '\\']) {
        fail!("{} \"{}\" holds a character that Liberty cannot quote", what, text);
    }
    Ok(format!("\"{}\"", text))
}

struct Output {
    text: String,
    depth: usize,
}

impl Output {
    fn line(&mut self, text: &str) {
        for _ in 0..self.depth {
            self.text.push_str("    ");
        }
        self.text.push_str(text);
        self.text.push('\n');
    }

    fn open(&mut self, kind: &str, name: Option<&str>) -> Result<()> {
        match name {
            Some(name) => {
                let name = quote(name, kind)?;
                self.line(&format!("{} ({}) {{", kind, name));
            }
            None => self.line(&format!("{} () {{", kind)),
        }
        self.depth += 1;
        Ok(())
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn simple(&mut self, key: &str, value: &str) {
        self.line(&format!("{} : {};", key, value));
    }

    fn text(&mut self, key: &str, value: &str) -> Result<()> {
        let value = quote(value, key)?;
        self.simple(key, &value);
        Ok(())
    }

    fn number(&mut self, key: &str, value: f64) -> Result<()> {
        let value = finite(value, || format!("library attribute {}", key))?;
        self.simple(key, &value);
        Ok(())
    }

    fn index(&mut self, key: &str, values: &[f64]) {
        self.listed(key, &list(values));
    }

    fn listed(&mut self, key: &str, text: &str) {
        self.line(&format!("{} (\"{}\");", key, text));
    }

    fn values(&mut self, rows: &[Vec<f64>]) {
        if rows.len() == 1 {
            self.line(&format!("values (\"{}\");", list(&rows[0])));
            return;
        }
        self.line("values ( \\");
        self.depth += 1;
        for (number, row) in rows.iter().enumerate() {
            let end = if number + 1 == rows.len() { ");" } else { ", \\" };
            self.line(&format!("\"{}\"{}", list(row), end));
        }
        self.depth -= 1;
    }
}

// indices that are written alike share a template
struct Template {
    slews: String,
    loads: String,
    name: String,
}

impl Template {
    fn serves(&self, slews: &[f64], loads: &[f64]) -> bool {
        self.slews == list(slews) && self.loads == list(loads)
    }
}

fn template_name(kind: &str, slews: &[f64], loads: &[f64]) -> String {
    let digest = Sha256::digest(format!("{}\n{}", list(slews), list(loads)).as_bytes());
    let short: String = digest.iter().take(4).map(|byte| format!("{:02x}", byte)).collect();
    if loads.is_empty() {
        format!("{kind}_{}_{}", slews.len(), short)
    } else {
        format!("{kind}_{}x{}_{}", slews.len(), loads.len(), short)
    }
}

fn collect_templates<'a>(kind: &str, indices: impl Iterator<Item = (&'a [f64], &'a [f64])>) -> Result<Vec<Template>> {
    let mut templates: Vec<Template> = Vec::new();
    for (slews, loads) in indices {
        if templates.iter().any(|known| known.serves(slews, loads)) {
            continue;
        }
        let name = template_name(kind, slews, loads);
        if templates.iter().any(|known| known.name == name) {
            fail!("two different indices share the template name {}", name);
        }
        templates.push(Template { slews: list(slews), loads: list(loads), name });
    }
    Ok(templates)
}

struct Templates {
    delay: Vec<Template>,
    power: Vec<Template>,
    input_power: Vec<Template>,
}

fn templates(library: &Library) -> Result<Templates> {
    let pins = || library.cells.iter().flat_map(|cell| &cell.pins);
    let timings = || pins().flat_map(|pin| &pin.timing).map(|timing| (timing.slews.as_slice(), timing.loads.as_slice()));
    Ok(Templates {
        delay: collect_templates("delay", timings())?,
        power: collect_templates("power", timings())?,
        input_power: collect_templates("power", pins().flat_map(|pin| &pin.power).map(|power| (power.slews.as_slice(), &[][..])))?,
    })
}

fn find_template<'a>(templates: &'a [Template], slews: &[f64], loads: &[f64], place: &str) -> Result<&'a str> {
    match templates.iter().find(|known| known.serves(slews, loads)) {
        Some(template) => Ok(&template.name),
        None => fail!("{} has no template", place),
    }
}

fn check_units(header: &Header) -> Result<()> {
    if header.time_unit != "1ns" {
        fail!("time unit {} differs from the ns that the tables hold", header.time_unit);
    }
    if header.leakage_power_unit != "1nW" {
        fail!("leakage power unit {} differs from the nW that the cells hold", header.leakage_power_unit);
    }

    // Liberty takes energy in the capacitive load unit times the voltage unit squared, pJ here
    if header.voltage_unit != "1V" {
        fail!("voltage unit {} differs from the V in which the energies are written as pJ", header.voltage_unit);
    }
    let (scale, unit) = &header.capacitive_load_unit;
    if *scale != 1.0 || !unit.eq_ignore_ascii_case("pf") {
        fail!("capacitive load unit {} {} differs from the pF that the pins hold", scale, unit);
    }
    Ok(())
}

fn write_header(output: &mut Output, header: &Header) -> Result<()> {
    output.line("technology (\"cmos\");");
    output.text("delay_model", &header.delay_model)?;
    output.text("time_unit", &header.time_unit)?;
    output.text("voltage_unit", &header.voltage_unit)?;
    output.text("current_unit", &header.current_unit)?;
    output.text("pulling_resistance_unit", &header.pulling_resistance_unit)?;
    output.text("leakage_power_unit", &header.leakage_power_unit)?;
    let (scale, unit) = &header.capacitive_load_unit;
    let scale = finite(*scale, || "capacitive_load_unit".to_string())?;
    output.line(&format!("capacitive_load_unit ({}, {});", scale, quote(unit, "capacitive_load_unit")?));
    output.text("revision", &revision())?;

    output.number("input_threshold_pct_rise", header.input_threshold_pct_rise)?;
    output.number("input_threshold_pct_fall", header.input_threshold_pct_fall)?;
    output.number("output_threshold_pct_rise", header.output_threshold_pct_rise)?;
    output.number("output_threshold_pct_fall", header.output_threshold_pct_fall)?;
    output.number("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise)?;
    output.number("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall)?;
    output.number("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise)?;
    output.number("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall)?;
    output.number("slew_derate_from_library", header.slew_derate_from_library)?;

    let conditions = &header.operating_conditions;
    if header.default_operating_conditions != conditions.name {
        fail!(
            "default operating conditions {} name no operating_conditions group (only {})",
            header.default_operating_conditions,
            conditions.name
        );
    }
    output.open("operating_conditions", Some(&conditions.name))?;
    output.number("process", conditions.process)?;
    output.number("voltage", conditions.voltage)?;
    output.number("temperature", conditions.temperature)?;
    output.text("tree_type", &conditions.tree_type)?;
    output.close();
    output.text("default_operating_conditions", &header.default_operating_conditions)?;
    output.number("nom_process", header.nom_process)?;
    output.number("nom_voltage", header.nom_voltage)?;
    output.number("nom_temperature", header.nom_temperature)?;

    for (name, volts) in &header.voltage_map {
        let volts = finite(*volts, || format!("voltage_map {}", name))?;
        output.line(&format!("voltage_map ({}, {});", quote(name, "voltage_map")?, volts));
    }
    output.number("default_max_transition", header.default_max_transition)?;
    Ok(())
}

fn write_driver_waveform(output: &mut Output, header: &Header) -> Result<()> {
    let lower = header.slew_lower_threshold_pct_rise;
    let upper = header.slew_upper_threshold_pct_rise;
    if lower != header.slew_lower_threshold_pct_fall || upper != header.slew_upper_threshold_pct_fall {
        fail!("one ramp cannot serve slew thresholds that differ between rise and fall");
    }
    if !(lower >= 0.0 && lower < upper && upper <= 100.0) {
        fail!("slew thresholds {}% and {}% do not define a ramp", lower, upper);
    }
    let slews = &header.driver_waveform_slews;
    check_index(slews, "driver waveform slews")?;

    // time to reach each normalized voltage on a straight ramp of full swing
    let voltages = [0.0, 0.5, 1.0];
    let span = (upper - lower) / 100.0;
    let rows: Vec<Vec<f64>> = slews.iter().map(|slew| voltages.iter().map(|v| slew / span * v).collect()).collect();

    let template = "driver_waveform";
    output.open("lu_table_template", Some(template))?;
    output.simple("variable_1", "input_net_transition");
    output.simple("variable_2", "normalized_voltage");
    output.index("index_1", slews);
    output.index("index_2", &voltages);
    output.close();

    output.open("normalized_driver_waveform", Some(template))?;
    output.text("driver_waveform_name", &header.driver_waveform_name)?;
    output.index("index_1", slews);
    output.index("index_2", &voltages);
    output.values(&rows);
    output.close();
    Ok(())
}

fn check_index(values: &[f64], what: &str) -> Result<()> {
    if values.is_empty() {
        fail!("{} are empty", what);
    }
    for (number, &value) in values.iter().enumerate() {
        if !(value.is_finite() && value > 0.0) {
            fail!("{} point {} is {}, not a positive number", what, number + 1, value);
        }
    }
    if values.windows(2).any(|pair| pair[1] <= pair[0]) {
        fail!("{} do not increase", what);
    }
    for (number, pair) in values.windows(2).enumerate() {
        if rounded(pair[1]) <= rounded(pair[0]) {
            fail!("{} points {} and {} are both written as {}", what, number + 1, number + 2, format_number(pair[0]));
        }
    }
    Ok(())
}

fn check_table(rows: &[Vec<f64>], timing: &Timing, place: &str, table: &str, positive: bool) -> Result<()> {
    if rows.len() != timing.slews.len() {
        fail!("{} {} has {} rows for {} slews", place, table, rows.len(), timing.slews.len());
    }
    for (slew, row) in rows.iter().enumerate() {
        if row.len() != timing.loads.len() {
            fail!("{} {} row {} has {} values for {} loads", place, table, slew + 1, row.len(), timing.loads.len());
        }
        for (load, &value) in row.iter().enumerate() {
            if !value.is_finite() || (positive && value < 0.0) {
                fail!("{} {} holds {} at slew {} and load {}", place, table, value, slew + 1, load + 1);
            }
        }
    }
    Ok(())
}

fn check_timing(timing: &Timing, place: &str) -> Result<()> {
    check_index(&timing.slews, &format!("{} slews", place))?;
    check_index(&timing.loads, &format!("{} loads", place))?;
    let tables = [
        ("cell_rise", &timing.cell_rise, false),
        ("cell_fall", &timing.cell_fall, false),
        ("rise_transition", &timing.rise_transition, true),
        ("fall_transition", &timing.fall_transition, true),
        ("rise_power", &timing.rise_power, false),
        ("fall_power", &timing.fall_power, false),
    ];
    for (name, rows, positive) in tables {
        check_table(rows, timing, place, name, positive)?;
    }
    Ok(())
}

fn write_when(output: &mut Output, when: &str, place: &str) -> Result<()> {
    output.text("when", when)?;
    output.text("sdf_cond", &sdf_condition(when).map_err(|cause| error(format!("{place}: {cause}")))?)
}

fn write_timing(output: &mut Output, timing: &Timing, template: &str, place: &str) -> Result<()> {
    output.open("timing", None)?;
    output.text("related_pin", &timing.related_pin)?;
    output.simple("timing_sense", timing.sense.keyword());
    output.simple("timing_type", "combinational");
    if let Some(when) = &timing.when {
        write_when(output, when, place)?;
    }
    for (name, rows) in [
        ("cell_rise", &timing.cell_rise),
        ("cell_fall", &timing.cell_fall),
        ("rise_transition", &timing.rise_transition),
        ("fall_transition", &timing.fall_transition),
    ] {
        output.open(name, Some(template))?;
        output.index("index_1", &timing.slews);
        output.index("index_2", &timing.loads);
        output.values(rows);
        output.close();
    }
    output.close();
    Ok(())
}

// the output's energy of one arc, with the arc's related pin and when
fn write_output_power(output: &mut Output, timing: &Timing, template: &str, place: &str) -> Result<()> {
    output.open("internal_power", None)?;
    output.text("related_pin", &timing.related_pin)?;
    if let Some(when) = &timing.when {
        output.text("when", when)?;
        sdf_condition(when).map_err(|cause| error(format!("{place}: {cause}")))?;
    }
    for (name, rows) in [("rise_power", &timing.rise_power), ("fall_power", &timing.fall_power)] {
        output.open(name, Some(template))?;
        output.index("index_1", &timing.slews);
        output.index("index_2", &timing.loads);
        output.values(rows);
        output.close();
    }
    output.close();
    Ok(())
}

fn write_input_power(output: &mut Output, power: &InputPower, template: &str, place: &str) -> Result<()> {
    check_index(&power.slews, &format!("{place} slews"))?;
    sdf_condition(&power.when).map_err(|cause| error(format!("{place}: {cause}")))?;
    for (name, values) in [("rise_power", &power.rise), ("fall_power", &power.fall)] {
        if values.len() != power.slews.len() {
            fail!("{} {} has {} values for {} slews", place, name, values.len(), power.slews.len());
        }
        if let Some(at) = values.iter().position(|value| !value.is_finite()) {
            fail!("{} {} holds {} at slew {}", place, name, values[at], at + 1);
        }
    }
    output.open("internal_power", None)?;
    output.text("when", &power.when)?;
    for (name, values) in [("rise_power", &power.rise), ("fall_power", &power.fall)] {
        output.open(name, Some(template))?;
        output.index("index_1", &power.slews);
        output.values(std::slice::from_ref(values));
        output.close();
    }
    output.close();
    Ok(())
}

// a when of single literals joined by & becomes the SDF condition A1 == 1'b1 && S == 1'b0
pub fn sdf_condition(when: &str) -> Result<String> {
    let mut terms = Vec::new();
    for literal in when.split('&').map(str::trim) {
        let (name, level) = match literal.strip_prefix('!') {
            Some(name) => (name.trim(), '0'),
            None => (literal, '1'),
        };
        if name.is_empty() || !name.chars().all(|character| character.is_ascii_alphanumeric() || character == '_') {
            fail!("when \"{when}\" is not a conjunction of pins, so it has no SDF condition");
        }
        terms.push(format!("{name} == 1'b{level}"));
    }
    Ok(terms.join(" && "))
}

fn write_pin(output: &mut Output, cell: &Cell, pin: &Pin, templates: &Templates) -> Result<()> {
    let place = format!("cell {} pin {}", cell.name, pin.name);
    for (key, related) in [("related_power_pin", &pin.related_power_pin), ("related_ground_pin", &pin.related_ground_pin)] {
        if !cell.pg_pins.iter().any(|pg_pin| &pg_pin.name == related) {
            fail!("{} gives {} {}, which is not a pg_pin of the cell", place, key, related);
        }
    }
    if pin.direction == Direction::Input && pin.capacitance.is_none() {
        fail!("{} is an input without a capacitance", place);
    }
    if pin.direction == Direction::Input && !pin.timing.is_empty() {
        fail!("{} is an input with timing arcs", place);
    }
    if pin.direction == Direction::Output && !pin.power.is_empty() {
        fail!("{} is an output with the energy of a switching input", place);
    }
    for (number, power) in pin.power.iter().enumerate() {
        if pin.power[..number].iter().any(|earlier| earlier.when == power.when) {
            fail!("{} gives its energy when {} twice", place, power.when);
        }
    }

    output.open("pin", Some(&pin.name))?;
    output.simple("direction", pin.direction.keyword());
    output.text("related_power_pin", &pin.related_power_pin)?;
    output.text("related_ground_pin", &pin.related_ground_pin)?;
    if let Some(capacitance) = pin.capacitance {
        for (edge, value) in [("rise", capacitance.rise), ("fall", capacitance.fall)] {
            if !(value.is_finite() && value >= 0.0) {
                fail!("{} {} capacitance is {} pF", place, edge, value);
            }
        }
        output.number("capacitance", capacitance.rise.max(capacitance.fall))?;
        output.number("rise_capacitance", capacitance.rise)?;
        output.number("fall_capacitance", capacitance.fall)?;
    }
    if let Some(max_transition) = pin.max_transition {
        if !(max_transition.is_finite() && max_transition > 0.0) {
            fail!("{} max_transition is {} ns", place, max_transition);
        }
        output.number("max_transition", max_transition)?;
    }
    if let Some(max_capacitance) = pin.max_capacitance {
        if pin.direction != Direction::Output || !(max_capacitance.is_finite() && max_capacitance > 0.0) {
            fail!("{} max_capacitance is {} pF", place, max_capacitance);
        }
        output.number("max_capacitance", max_capacitance)?;
    }
    if let Some(function) = &pin.function {
        output.text("function", function)?;
    }

    for power in &pin.power {
        let group = format!("{} internal_power when {}", place, power.when);
        let template = find_template(&templates.input_power, &power.slews, &[], &group)?;
        write_input_power(output, power, template, &group)?;
    }
    let mut arcs = Vec::new();
    for timing in &pin.timing {
        let arc = format!("{} timing from {}", place, timing.related_pin);
        let related = cell.pins.iter().find(|other| other.name == timing.related_pin);
        if !related.is_some_and(|other| other.direction == Direction::Input) {
            fail!("{} names no input pin of the cell", arc);
        }
        check_timing(timing, &arc)?;
        let delay = find_template(&templates.delay, &timing.slews, &timing.loads, &arc)?;
        let power = find_template(&templates.power, &timing.slews, &timing.loads, &arc)?;
        arcs.push((timing, arc, delay, power));
    }
    for (timing, arc, _, power) in &arcs {
        write_output_power(output, timing, power, arc)?;
    }
    for (timing, arc, delay, _) in &arcs {
        write_timing(output, timing, delay, arc)?;
    }
    output.close();
    Ok(())
}

fn write_cell(output: &mut Output, cell: &Cell, header: &Header, templates: &Templates) -> Result<()> {
    if !(cell.area.is_finite() && cell.area > 0.0) {
        fail!("cell {} area is {}", cell.name, cell.area);
    }
    if cell.leakage.is_empty() {
        fail!("cell {} has no leakage states", cell.name);
    }
    for (number, state) in cell.leakage.iter().enumerate() {
        if state.when.trim().is_empty() {
            fail!("cell {} leakage state {} has no when", cell.name, number + 1);
        }
        if !(state.value.is_finite() && state.value >= 0.0) {
            fail!("cell {} leakage when {} is {} nW", cell.name, state.when, state.value);
        }
        if cell.leakage[..number].iter().any(|earlier| earlier.when == state.when) {
            fail!("cell {} gives leakage when {} twice", cell.name, state.when);
        }
    }
    for pg_pin in &cell.pg_pins {
        if !header.voltage_map.iter().any(|(name, _)| name == &pg_pin.voltage_name) {
            fail!("cell {} pg_pin {} names voltage {}, which the voltage map lacks", cell.name, pg_pin.name, pg_pin.voltage_name);
        }
    }
    // the mean of the states as written, so that a reader of the file finds the same mean
    let mean = cell.leakage.iter().map(|state| rounded(state.value)).sum::<f64>() / cell.leakage.len() as f64;

    output.open("cell", Some(&cell.name))?;
    output.number("area", cell.area)?;
    output.number("cell_leakage_power", mean)?;
    output.text("driver_waveform_rise", &header.driver_waveform_name)?;
    output.text("driver_waveform_fall", &header.driver_waveform_name)?;
    for state in &cell.leakage {
        output.open("leakage_power", None)?;
        output.text("when", &state.when)?;
        output.number("value", state.value)?;
        output.close();
    }
    for pg_pin in &cell.pg_pins {
        output.open("pg_pin", Some(&pg_pin.name))?;
        output.text("pg_type", &pg_pin.pg_type)?;
        output.text("voltage_name", &pg_pin.voltage_name)?;
        if let Some(connection) = &pg_pin.physical_connection {
            output.text("physical_connection", connection)?;
        }
        output.close();
    }
    for pin in &cell.pins {
        write_pin(output, cell, pin, templates)?;
    }
    output.close();
    Ok(())
}

pub const VERSION: &str = env!("CARGO_PKG_VERSION");

// the commit stays out of the revision, which signoff compares with the committed sample
pub fn revision() -> String {
    format!("fatgate {VERSION}")
}

pub fn comment(commit: &Commit) -> String {
    format!("/* generated by fatgate {VERSION} ({commit}) from its own ngspice runs */\n")
}

pub fn write(library: &Library) -> Result<String> {
    let header = &library.header;
    check_units(header)?;
    let templates = templates(library)?;

    let mut output = Output { text: comment(&library.commit), depth: 0 };
    output.open("library", Some(&library.name))?;
    write_header(&mut output, header)?;
    write_driver_waveform(&mut output, header)?;
    for template in &templates.delay {
        output.open("lu_table_template", Some(&template.name))?;
        output.simple("variable_1", "input_net_transition");
        output.simple("variable_2", "total_output_net_capacitance");
        output.listed("index_1", &template.slews);
        output.listed("index_2", &template.loads);
        output.close();
    }
    for template in &templates.power {
        output.open("power_lut_template", Some(&template.name))?;
        output.simple("variable_1", "input_transition_time");
        output.simple("variable_2", "total_output_net_capacitance");
        output.listed("index_1", &template.slews);
        output.listed("index_2", &template.loads);
        output.close();
    }
    for template in &templates.input_power {
        output.open("power_lut_template", Some(&template.name))?;
        output.simple("variable_1", "input_transition_time");
        output.listed("index_1", &template.slews);
        output.close();
    }
    for cell in &library.cells {
        if library.cells.iter().filter(|other| other.name == cell.name).count() > 1 {
            fail!("cell {} appears twice in library {}", cell.name, library.name);
        }
        write_cell(&mut output, cell, header, &templates)?;
    }
    output.close();
    Ok(output.text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::header::OperatingConditions;
    use crate::liberty::reader::{Group, Value, parse, table};

    fn header() -> Header {
        Header {
            delay_model: "table_lookup".to_string(),
            time_unit: "1ns".to_string(),
            voltage_unit: "1V".to_string(),
            leakage_power_unit: "1nW".to_string(),
            current_unit: "1mA".to_string(),
            pulling_resistance_unit: "1kohm".to_string(),
            capacitive_load_unit: (1.0, "pf".to_string()),
            default_max_transition: 1.5,
            default_operating_conditions: "tt_025C_1v80".to_string(),
            operating_conditions: OperatingConditions {
                name: "tt_025C_1v80".to_string(),
                process: 1.0,
                voltage: 1.8,
                temperature: 25.0,
                tree_type: "balanced_tree".to_string(),
            },
            nom_process: 1.0,
            nom_voltage: 1.8,
            nom_temperature: 25.0,
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
            voltage_map: vec![
                ("VPWR".to_string(), 1.8),
                ("VGND".to_string(), 0.0),
                ("VPB".to_string(), 1.8),
                ("VNB".to_string(), 0.0),
            ],
            driver_waveform_name: "ramp".to_string(),
            driver_waveform_slews: vec![0.02, 0.2, 1.2],
        }
    }

    // made-up values, all different, with more digits than the writer keeps
    fn grid(base: f64, step: f64) -> Vec<Vec<f64>> {
        (0..3)
            .map(|slew| (0..3).map(|load| base * (1.0 + step * (slew as f64 + 1.0) * (load as f64 * 2.7 + 1.3)) / 3.0).collect())
            .collect()
    }

    fn pg_pin(name: &str, pg_type: &str, physical: bool) -> PgPin {
        PgPin {
            name: name.to_string(),
            pg_type: pg_type.to_string(),
            voltage_name: name.to_string(),
            physical_connection: physical.then(|| "device_layer".to_string()),
        }
    }

    fn library() -> Library {
        let timing = Timing {
            related_pin: "A".to_string(),
            sense: Sense::NegativeUnate,
            when: None,
            slews: vec![0.03, 0.17, 0.9],
            loads: vec![0.0007, 0.0041, 0.033],
            cell_rise: grid(0.031, 0.71),
            cell_fall: grid(0.022, 0.53),
            rise_transition: grid(0.047, 0.89),
            fall_transition: grid(0.029, 0.67),
            rise_power: grid(0.0061, 0.43),
            fall_power: grid(-0.0007, 0.37),
        };
        Library {
            name: "fatgate_hd_tt_025C_1v80_svt_b00".to_string(),
            header: header(),
            commit: Commit::Known { hash: "0123456789ab".to_string(), changed: false },
            cells: vec![Cell {
                name: "fatgate_test_inv".to_string(),
                area: 3.7537,
                pg_pins: vec![
                    pg_pin("VPWR", "primary_power", false),
                    pg_pin("VGND", "primary_ground", false),
                    pg_pin("VPB", "nwell", true),
                    pg_pin("VNB", "pwell", true),
                ],
                pins: vec![
                    Pin {
                        name: "A".to_string(),
                        direction: Direction::Input,
                        function: None,
                        capacitance: Some(Capacitance { rise: 0.0023456789, fall: 0.0021987654 }),
                        related_power_pin: "VPWR".to_string(),
                        related_ground_pin: "VGND".to_string(),
                        max_transition: Some(1.5),
                        max_capacitance: None,
                        timing: Vec::new(),
                        power: Vec::new(),
                    },
                    Pin {
                        name: "Y".to_string(),
                        direction: Direction::Output,
                        function: Some("(!A)".to_string()),
                        capacitance: None,
                        related_power_pin: "VPWR".to_string(),
                        related_ground_pin: "VGND".to_string(),
                        max_transition: None,
                        max_capacitance: Some(0.5690123),
                        timing: vec![timing],
                        power: Vec::new(),
                    },
                ],
                leakage: vec![
                    Leakage { when: "A".to_string(), value: 0.0031234 },
                    Leakage { when: "!A".to_string(), value: 2.3e-5 },
                ],
            }],
        }
    }

    fn timing_of(library: &Library) -> &Timing {
        &library.cells[0].pins[1].timing[0]
    }

    fn read_back(text: &str) -> Group {
        parse(text, "written.lib").unwrap()
    }

    fn rounded_rows(rows: &[Vec<f64>]) -> Vec<Vec<f64>> {
        rows.iter().map(|row| row.iter().map(|&value| rounded(value)).collect()).collect()
    }

    #[test]
    fn tables_read_back_at_seven_digits() {
        let library = library();
        let text = write(&library).unwrap();
        let read = read_back(&text);
        assert_eq!(read.name.as_deref(), Some("fatgate_hd_tt_025C_1v80_svt_b00"));
        let cell = read.find("cell", Some("fatgate_test_inv")).unwrap();
        let timing = cell.find("pin", Some("Y")).unwrap().find("timing", None).unwrap();
        assert_eq!(timing.text("related_pin").unwrap(), "A");
        assert_eq!(timing.text("timing_sense").unwrap(), "negative_unate");
        assert_eq!(timing.text("timing_type").unwrap(), "combinational");

        let expected = timing_of(&library);
        let tables = [
            ("cell_rise", &expected.cell_rise),
            ("cell_fall", &expected.cell_fall),
            ("rise_transition", &expected.rise_transition),
            ("fall_transition", &expected.fall_transition),
        ];
        for (name, values) in tables {
            let group = timing.find(name, None).unwrap();
            let parsed = table(group).unwrap();
            assert_eq!(parsed.index_1, expected.slews, "{}", name);
            assert_eq!(parsed.index_2, expected.loads, "{}", name);
            assert_eq!(parsed.values, rounded_rows(values), "{}", name);
            assert!(parsed.values != *values, "{}", name);
            let template = group.name.as_deref().unwrap();
            assert!(template.starts_with("delay_3x3_"), "{}", template);
            let template = read.find("lu_table_template", Some(template)).unwrap();
            assert_eq!(table_index(template, "index_1"), expected.slews);
            assert_eq!(table_index(template, "index_2"), expected.loads);
        }
    }

    fn table_index(group: &Group, key: &str) -> Vec<f64> {
        match group.attribute(key) {
            Some(Value::Complex(items)) => items[0].split(',').map(|item| item.trim().parse().unwrap()).collect(),
            other => panic!("{:?}", other),
        }
    }

    #[test]
    fn cell_attributes_read_back() {
        let library = library();
        let read = read_back(&write(&library).unwrap());
        let cell = read.find("cell", Some("fatgate_test_inv")).unwrap();
        assert_eq!(cell.number("area").unwrap(), 3.7537);
        assert_eq!(cell.number("cell_leakage_power").unwrap(), 0.0015732);
        let states: Vec<(&str, f64)> = cell
            .find_all("leakage_power")
            .map(|group| (group.text("when").unwrap(), group.number("value").unwrap()))
            .collect();
        assert_eq!(states, vec![("A", 0.0031234), ("!A", 2.3e-5)]);

        let input = cell.find("pin", Some("A")).unwrap();
        assert_eq!(input.text("direction").unwrap(), "input");
        assert_eq!(input.number("capacitance").unwrap(), 0.002345679);
        assert_eq!(input.number("rise_capacitance").unwrap(), 0.002345679);
        assert_eq!(input.number("fall_capacitance").unwrap(), 0.002198765);
        assert_eq!(input.text("related_power_pin").unwrap(), "VPWR");
        assert_eq!(input.text("related_ground_pin").unwrap(), "VGND");
        let output = cell.find("pin", Some("Y")).unwrap();
        assert_eq!(output.text("function").unwrap(), "(!A)");
        let nwell = cell.find("pg_pin", Some("VPB")).unwrap();
        assert_eq!(nwell.text("pg_type").unwrap(), "nwell");
        assert_eq!(nwell.text("physical_connection").unwrap(), "device_layer");
    }

    #[test]
    fn capacitance_is_the_greater_edge() {
        for (rise, fall) in [(0.0023456789, 0.0021987654), (0.0021987654, 0.0023456789)] {
            let mut library = library();
            library.cells[0].pins[0].capacitance = Some(Capacitance { rise, fall });
            let read = read_back(&write(&library).unwrap());
            let input = read.find("cell", None).unwrap().find("pin", Some("A")).unwrap();
            assert_eq!(input.number("capacitance").unwrap(), 0.002345679, "{rise} {fall}");
            assert_eq!(input.number("rise_capacitance").unwrap(), rounded(rise));
            assert_eq!(input.number("fall_capacitance").unwrap(), rounded(fall));
        }
    }

    #[test]
    fn max_capacitance_stands_on_the_output_alone() {
        let read = read_back(&write(&library()).unwrap());
        let cell = read.find("cell", None).unwrap();
        assert_eq!(cell.find("pin", Some("Y")).unwrap().number("max_capacitance").unwrap(), 0.5690123);
        assert!(cell.find("pin", Some("A")).unwrap().attribute("max_capacitance").is_none());

        let mut on_input = library();
        on_input.cells[0].pins[0].max_capacitance = Some(0.1);
        assert!(write(&on_input).unwrap_err().0.contains("pin A max_capacitance is 0.1 pF"));
        let mut negative = library();
        negative.cells[0].pins[1].max_capacitance = Some(-0.1);
        assert!(write(&negative).unwrap_err().0.contains("pin Y max_capacitance is -0.1 pF"));
    }

    #[test]
    fn header_and_driver_waveform() {
        let read = read_back(&write(&library()).unwrap());
        assert_eq!(read.text("time_unit").unwrap(), "1ns");
        assert_eq!(read.number("slew_lower_threshold_pct_rise").unwrap(), 20.0);
        assert_eq!(read.number("nom_voltage").unwrap(), 1.8);
        assert_eq!(read.find("operating_conditions", Some("tt_025C_1v80")).unwrap().number("temperature").unwrap(), 25.0);
        let waveform = read.find("normalized_driver_waveform", None).unwrap();
        assert_eq!(waveform.text("driver_waveform_name").unwrap(), "ramp");
        let ramp = table(waveform).unwrap();
        assert_eq!(ramp.index_1, vec![0.02, 0.2, 1.2]);
        for (slew, row) in ramp.index_1.iter().zip(&ramp.values) {
            let full = slew / 0.6;
            assert_eq!(*row, [0.0, rounded(full * 0.5), rounded(full)]);
        }
        assert_eq!(ramp.values[0], [0.0, 0.01666667, 0.03333333]);
    }

    #[test]
    fn when_is_written_where_given() {
        let mut library = library();
        library.cells[0].pins[1].timing[0].when = Some("!B".to_string());
        library.cells[0].pins[1].timing[0].sense = Sense::PositiveUnate;
        let read = read_back(&write(&library).unwrap());
        let timing = read.find("cell", None).unwrap().find("pin", Some("Y")).unwrap().find("timing", None).unwrap();
        assert_eq!(timing.text("when").unwrap(), "!B");
        assert_eq!(timing.text("sdf_cond").unwrap(), "B == 1'b0");
        assert_eq!(timing.text("timing_sense").unwrap(), "positive_unate");
    }

    #[test]
    fn sdf_condition_of_a_conjunction() {
        assert_eq!(sdf_condition("A1&!S").unwrap(), "A1 == 1'b1 && S == 1'b0");
        assert_eq!(sdf_condition("!A2_N&B1&!B2").unwrap(), "A2_N == 1'b0 && B1 == 1'b1 && B2 == 1'b0");
        for garbled in ["", "A|B", "A&", "!(A)", "A & !"] {
            assert!(sdf_condition(garbled).is_err(), "{garbled:?}");
        }
        let mut library = library();
        library.cells[0].pins[1].timing[0].when = Some("A|B".to_string());
        assert!(write(&library).unwrap_err().0.contains("timing from A: when \"A|B\" is not a conjunction"));
    }

    #[test]
    fn one_template_per_index_pair() {
        let mut library = library();
        let mut second = library.cells[0].clone();
        second.name = "fatgate_test_inv_2".to_string();
        library.cells.push(second.clone());
        second.name = "fatgate_test_inv_3".to_string();
        second.pins[1].timing[0].loads[2] = 0.034;
        library.cells.push(second);
        let read = read_back(&write(&library).unwrap());
        let names: Vec<&str> = read.find_all("lu_table_template").filter_map(|group| group.name.as_deref()).collect();
        assert_eq!(names.len(), 3, "{:?}", names);
        assert!(names[1] != names[2]);
    }

    #[test]
    fn numbers_have_seven_significant_digits() {
        let cases: [(f64, &str); 33] = [
            (0.02, "0.02"),
            (1.8, "1.8"),
            (0.125, "0.125"),
            (25.75, "25.75"),
            (3.7537, "3.7537"),
            (123.456, "123.456"),
            (0.015182424048879678, "0.01518242"),
            (1.23456751, "1.234568"),
            (1.23456749, "1.234567"),
            (0.1 + 0.2, "0.3"),
            (25.0, "25"),
            (1500.0, "1500"),
            (123456789.123, "123456800"),
            (0.0002575736499088599, "0.0002575736"),
            (2.3e-5, "0.000023"),
            (1e-9, "0.000000001"),
            (1.2345678e-6, "1.234568e-6"),
            (1.2e-6, "0.0000012"),
            (0.00001234567, "1.234567e-5"),
            (1.1e-11, "1.1e-11"),
            (1e-11, "1e-11"),
            (123456789012.0, "123456800000"),
            (1234567890123.0, "1.234568e12"),
            (-0.0123456789, "-0.01234568"),
            (-0.0001234567, "-0.0001234567"),
            (-0.00001234567, "-1.234567e-5"),
            (-2.5, "-2.5"),
            (0.0, "0"),
            (-0.0, "0"),
            (9.9999999, "10"),
            (9.9999994, "9.999999"),
            (0.099999996, "0.1"),
            (-999999.96, "-1000000"),
        ];
        for (value, text) in cases {
            assert_eq!(format_number(value), text, "{value:e}");
            assert_eq!(rounded(value), text.parse::<f64>().unwrap(), "{value:e}");
        }
        assert_eq!(format_number(9.99999999e-6), "0.00001");
        assert_eq!(format_number(f64::NAN), "NaN");
    }

    #[test]
    fn written_numbers_carry_no_more_digits() {
        let text = write(&library()).unwrap();
        for word in text.split(|character: char| !(character.is_ascii_alphanumeric() || "_-+.".contains(character))) {
            if !word.starts_with(|character: char| character.is_ascii_digit() || character == '-') || word.parse::<f64>().is_err() {
                continue;
            }
            let digits = word.split('e').next().unwrap().trim_start_matches(['-', '0', '.']).replace('.', "");
            assert!(digits.trim_end_matches('0').len() <= SIGNIFICANT_DIGITS, "{word}");
        }
        assert!(text.contains("\"0.02940867, 0.06902667, 0.1086447\", \\"), "{text}");
    }

    #[test]
    fn first_comment_names_version_and_commit() {
        let mut library = library();
        let text = write(&library).unwrap();
        let first = text.lines().next().unwrap();
        assert_eq!(first, format!("/* generated by fatgate {VERSION} (commit 0123456789ab) from its own ngspice runs */"));
        let read = read_back(&text);
        assert_eq!(read.text("revision").unwrap(), format!("fatgate {VERSION}"));
        assert_eq!(read.text("revision").unwrap(), "fatgate 0.1.0");

        library.commit = Commit::Known { hash: "0123456789ab".to_string(), changed: true };
        let text = write(&library).unwrap();
        assert!(text.starts_with(&format!("/* generated by fatgate {VERSION} (commit 0123456789ab with uncommitted changes) from")), "{text}");
        assert_eq!(read_back(&text).text("revision").unwrap(), "fatgate 0.1.0");
        library.commit = Commit::Unknown;
        let text = write(&library).unwrap();
        assert!(text.starts_with(&format!("/* generated by fatgate {VERSION} (commit unknown) from")), "{text}");
    }

    #[test]
    fn commit_from_git_answers() {
        let hash = || Some("0123456789ab".to_string());
        assert_eq!(Commit::from_git(hash(), Some(String::new())), Commit::Known { hash: "0123456789ab".to_string(), changed: false });
        assert_eq!(Commit::from_git(hash(), Some("M src/build.rs".to_string())), Commit::Known { hash: "0123456789ab".to_string(), changed: true });
        assert_eq!(Commit::from_git(None, Some(String::new())), Commit::Unknown);
        assert_eq!(Commit::from_git(hash(), None), Commit::Unknown);
        assert_eq!(Commit::from_git(Some("0123456789a".to_string()), Some(String::new())), Commit::Unknown);
        assert_eq!(Commit::from_git(Some("fatal: not a git repository".to_string()), Some(String::new())), Commit::Unknown);
        assert_eq!(Commit::of(Path::new("/nonexistent/fatgate")), Commit::Unknown);
    }

    // each state rounds down by almost half a unit, which moves the mean of the unrounded
    // states a whole unit above the mean of the written ones
    #[test]
    fn leakage_mean_is_of_the_written_states() {
        let mut library = library();
        library.cells[0].leakage = ["!A&!B", "!A&B", "A&!B", "A&B"]
            .iter()
            .zip([2.00000049, 2.00000049, 2.00000049, 2.00000149])
            .map(|(when, value)| Leakage { when: when.to_string(), value })
            .collect();
        let text = write(&library).unwrap();
        assert!(text.contains("cell_leakage_power : 2;"), "{text}");
        assert_eq!(format_number((2.00000049 * 3.0 + 2.00000149) / 4.0), "2.000001");
        let cell = read_back(&text);
        let cell = cell.find("cell", None).unwrap();
        let states: Vec<f64> = cell.find_all("leakage_power").map(|group| group.number("value").unwrap()).collect();
        assert_eq!(states, [2.0, 2.0, 2.0, 2.000001]);
    }

    #[test]
    fn indices_that_round_alike_fail() {
        let mut library = library();
        library.cells[0].pins[1].timing[0].loads = vec![0.0041, 0.0041000001, 0.033];
        let error = write(&library).unwrap_err();
        assert!(error.0.contains("loads points 1 and 2 are both written as 0.0041"), "{}", error);
        let mut library = self::library();
        library.cells[0].pins[1].timing[0].loads = vec![0.0041, 0.004100001, 0.033];
        assert!(write(&library).is_ok());
    }

    #[test]
    fn indices_written_alike_share_a_template() {
        let mut library = library();
        let mut second = library.cells[0].clone();
        second.name = "fatgate_test_inv_2".to_string();
        second.pins[1].timing[0].loads[2] = 0.033000000001;
        library.cells.push(second);
        let read = read_back(&write(&library).unwrap());
        assert_eq!(read.find_all("lu_table_template").count(), 2);
    }

    #[test]
    fn refuses_a_nan_in_a_table() {
        let mut library = library();
        library.cells[0].pins[1].timing[0].cell_fall[2][1] = f64::NAN;
        let error = write(&library).unwrap_err();
        assert!(error.0.contains("cell_fall holds NaN at slew 3 and load 2"), "{}", error);
    }

    #[test]
    fn refuses_a_table_of_the_wrong_size() {
        let mut library = library();
        library.cells[0].pins[1].timing[0].rise_transition[1].pop();
        let error = write(&library).unwrap_err();
        assert!(error.0.contains("rise_transition row 2 has 2 values for 3 loads"), "{}", error);
        let mut library = self::library();
        library.cells[0].pins[1].timing[0].cell_rise.pop();
        assert!(write(&library).is_err());
    }

    #[test]
    fn refuses_bad_numbers_elsewhere() {
        let mut library = library();
        library.cells[0].pins[0].capacitance = Some(Capacitance { rise: 0.002, fall: -1e-6 });
        assert!(write(&library).unwrap_err().0.contains("fall capacitance"));
        let mut library = self::library();
        library.cells[0].leakage[1].value = f64::INFINITY;
        assert!(write(&library).is_err());
        let mut library = self::library();
        library.cells[0].leakage.clear();
        assert!(write(&library).is_err());
        let mut library = self::library();
        library.cells[0].pins[1].timing[0].slews[1] = 0.02;
        assert!(write(&library).is_err());
        let mut library = self::library();
        library.cells[0].pins[1].timing[0].related_pin = "B".to_string();
        assert!(write(&library).is_err());
        let mut library = self::library();
        library.header.time_unit = "1ps".to_string();
        assert!(write(&library).is_err());
        let mut library = self::library();
        library.header.default_operating_conditions = "ff_n40C_1v95".to_string();
        assert!(write(&library).is_err());
        let mut library = self::library();
        library.cells[0].pg_pins[2].voltage_name = "KAPWR".to_string();
        assert!(write(&library).is_err());
    }

    #[test]
    fn output_energy_reads_back_beside_its_arc() {
        let library = library();
        let read = read_back(&write(&library).unwrap());
        let pin = read.find("cell", None).unwrap().find("pin", Some("Y")).unwrap();
        let power = pin.find("internal_power", None).unwrap();
        assert_eq!(power.text("related_pin").unwrap(), "A");
        assert!(power.attribute("when").is_none());
        let expected = timing_of(&library);
        for (name, values) in [("rise_power", &expected.rise_power), ("fall_power", &expected.fall_power)] {
            let group = power.find(name, None).unwrap();
            let parsed = table(group).unwrap();
            assert_eq!(parsed.index_1, expected.slews, "{name}");
            assert_eq!(parsed.index_2, expected.loads, "{name}");
            assert_eq!(parsed.values, rounded_rows(values), "{name}");
            let template = group.name.as_deref().unwrap();
            assert!(template.starts_with("power_3x3_"), "{template}");
            let template = read.find("power_lut_template", Some(template)).unwrap();
            assert_eq!(template.text("variable_1").unwrap(), "input_transition_time");
            assert_eq!(template.text("variable_2").unwrap(), "total_output_net_capacitance");
            assert_eq!(table_index(template, "index_2"), expected.loads);
        }
        assert!(table(power.find("fall_power", None).unwrap()).unwrap().values[0][0] < 0.0);
    }

    #[test]
    fn output_energy_carries_the_arc_when_without_sdf_cond() {
        let mut library = library();
        library.cells[0].pins[1].timing[0].when = Some("!B".to_string());
        let read = read_back(&write(&library).unwrap());
        let power = read.find("cell", None).unwrap().find("pin", Some("Y")).unwrap().find("internal_power", None).unwrap();
        assert_eq!(power.text("when").unwrap(), "!B");
        assert!(power.attribute("sdf_cond").is_none());
    }

    fn with_input_power(rise: Vec<f64>, fall: Vec<f64>) -> Library {
        let mut library = library();
        let mut other = library.cells[0].pins[0].clone();
        other.name = "B".to_string();
        library.cells[0].pins.insert(1, other);
        library.cells[0].pins[0].power = vec![InputPower { when: "!B".to_string(), slews: vec![0.03, 0.17, 0.9], rise, fall }];
        library
    }

    #[test]
    fn input_energy_reads_back_by_its_slew() {
        let library = with_input_power(vec![-0.0038912345, -0.0038, -0.0037], vec![0.0048, 0.0049, 0.005]);
        let read = read_back(&write(&library).unwrap());
        let pin = read.find("cell", None).unwrap().find("pin", Some("A")).unwrap();
        let power = pin.find("internal_power", None).unwrap();
        assert_eq!(power.text("when").unwrap(), "!B");
        assert!(power.attribute("related_pin").is_none());
        let rise = power.find("rise_power", None).unwrap();
        let template = rise.name.as_deref().unwrap();
        assert!(template.starts_with("power_3_"), "{template}");
        assert_eq!(table_index(rise, "index_1"), vec![0.03, 0.17, 0.9]);
        assert_eq!(table_index(rise, "values"), vec![-0.003891235, -0.0038, -0.0037]);
        let template = read.find("power_lut_template", Some(template)).unwrap();
        assert_eq!(template.text("variable_1").unwrap(), "input_transition_time");
        assert!(template.attribute("variable_2").is_none());
        assert!(read.find("cell", None).unwrap().find("pin", Some("B")).unwrap().find("internal_power", None).is_none());
    }

    #[test]
    fn refuses_garbled_energies() {
        let short = with_input_power(vec![0.1, 0.2], vec![0.1, 0.2, 0.3]);
        assert!(write(&short).unwrap_err().0.contains("rise_power has 2 values for 3 slews"));
        let broken = with_input_power(vec![0.1, 0.2, 0.3], vec![0.1, f64::NAN, 0.3]);
        assert!(write(&broken).unwrap_err().0.contains("fall_power holds NaN at slew 2"));
        let mut twice = with_input_power(vec![0.1, 0.2, 0.3], vec![0.1, 0.2, 0.3]);
        let first = twice.cells[0].pins[0].power[0].clone();
        twice.cells[0].pins[0].power.push(first);
        assert!(write(&twice).unwrap_err().0.contains("gives its energy when !B twice"));
        let mut garbled = with_input_power(vec![0.1, 0.2, 0.3], vec![0.1, 0.2, 0.3]);
        garbled.cells[0].pins[0].power[0].when = "B|C".to_string();
        assert!(write(&garbled).unwrap_err().0.contains("is not a conjunction"));
        let mut on_output = with_input_power(vec![0.1, 0.2, 0.3], vec![0.1, 0.2, 0.3]);
        let power = on_output.cells[0].pins[0].power.clone();
        on_output.cells[0].pins[2].power = power;
        assert!(write(&on_output).unwrap_err().0.contains("pin Y is an output with the energy of a switching input"));

        let mut nan = library();
        nan.cells[0].pins[1].timing[0].rise_power[1][2] = f64::NAN;
        assert!(write(&nan).unwrap_err().0.contains("rise_power holds NaN at slew 2 and load 3"));
        let mut short = library();
        short.cells[0].pins[1].timing[0].fall_power.pop();
        assert!(write(&short).unwrap_err().0.contains("fall_power has 2 rows for 3 slews"));
        let mut millivolts = library();
        millivolts.header.voltage_unit = "1mV".to_string();
        assert!(write(&millivolts).unwrap_err().0.contains("voltage unit 1mV differs"));
    }

    #[test]
    fn library_names() {
        assert_eq!(library_name("tt_svt_b00").unwrap(), "fatgate_hd_tt_025C_1v80_svt_b00");
        assert_eq!(library_name("tt_lvt_b10").unwrap(), "fatgate_hd_tt_025C_1v80_lvt_b10");
        for corner in ["tt_svt_b0", "tt_svt_b11", "ss_svt_b00", "tt_xvt_b00", "tt_svt_00", "tt_svt_b00_x", "tt_svt_b+1", ""] {
            assert!(library_name(corner).is_err(), "{}", corner);
        }
    }
}
