use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::cell::catalogue::{self, CellSpec, when};
use crate::error::{Error, Result};
use crate::fail;
use crate::files::write_whole;
use crate::liberty::reader::{Group, Table, Value, parse, table};
use crate::verify::bias::{Subcircuit, first_line, logic_body};
use crate::verify::capacitance::unit_farads;
use crate::verify::decks::{self, GRID_MARGIN, GRID_TRIES, TIME_STEPS_PER_SECOND, VDD, grid_distance};
use crate::verify::fits::aligned;
use crate::verify::liberty::{self, libraries};
use crate::verify::ngspice;
use crate::verify::variant::{self, CORNERS, Edge, Setting};
use crate::verify::{Scope, verdict};

pub const FOLDER: &str = "build/verify/power";
pub const RESULT: &str = "build/verify/power.csv";

pub const RELATIVE: f64 = 0.05;

// the floor lies above the integral's own noise, the difference between the runs at the two
// steps, which every entry must also keep under it
pub const FLOOR_FJ: f64 = 0.05;
pub const FLOOR: f64 = FLOOR_FJ * 1e-15;

// a transition ends where its output last enters the band within 0.1% of the supply from its
// rail, or at the end of the input ramp if that is later. An input's energy with the output held
// is taken to 1 ns after its ramp. Internal nodes go on charging slowly after both, so the product
// and verify take the same windows.
pub const SETTLED: f64 = 1e-3;
pub const HOLD_SPAN: f64 = 1e-9;
pub const HOLD_MARGIN: f64 = 0.2e-9;
pub const SETTLE_FLOOR: f64 = 1e-9;
pub const SETTLE_SPANS: f64 = 6.0;

// the coarse step resolves the input ramp in forty steps, and the fine run halves it
pub const RAMP_STEPS: f64 = 40.0;
pub const MAX_STEP: f64 = 1e-12;
pub const STEPS: usize = 2;
pub const START: f64 = 50e-12;

// a point sits at the geometric middle of one interval of each index
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Interval {
    At(usize),
    Last,
}

pub const OUTPUT_POINTS: [(Interval, Interval); 3] = [
    (Interval::At(1), Interval::At(2)),
    (Interval::At(7), Interval::At(8)),
    (Interval::Last, Interval::Last),
];
pub const INPUT_POINTS: [Interval; 2] = [Interval::At(3), Interval::Last];

pub fn allowed(direct: f64) -> f64 {
    (RELATIVE * direct.abs()).max(FLOOR)
}

pub fn bound_text() -> String {
    format!("{}% or {FLOOR_FJ} fJ", RELATIVE * 100.0)
}

pub fn middle(index: &[f64], interval: Interval) -> Result<f64> {
    if index.len() < 2 {
        fail!("an index of {} points has no interval", index.len());
    }
    let at = match interval {
        Interval::At(at) if at + 1 < index.len() => at,
        Interval::At(at) => fail!("an index of {} points has no interval {at}", index.len()),
        Interval::Last => index.len() - 2,
    };
    let (low, high) = (index[at], index[at + 1]);
    if !(low > 0.0 && high > low) {
        fail!("index points {low} and {high} are not positive and rising");
    }
    Ok((low * high).sqrt())
}

// a one-dimensional table, linear between its points
pub fn along(index: &[f64], values: &[f64], at: f64) -> Result<f64> {
    if index.len() != values.len() || index.is_empty() {
        fail!("{} values for {} index points", values.len(), index.len());
    }
    if !(at >= index[0] && at <= index[index.len() - 1]) {
        fail!("{at} lies outside the index ({} to {})", index[0], index[index.len() - 1]);
    }
    let high = index.partition_point(|point| *point < at).max(1).min(index.len() - 1);
    let low = high - 1;
    let share = (at - index[low]) / (index[high] - index[low]);
    Ok(values[low] + share * (values[high] - values[low]))
}

fn scaled_unit(text: &str, units: &[(&str, f64)], place: &str, key: &str) -> Result<f64> {
    let split = text
        .find(|c: char| !c.is_ascii_digit() && c != '.')
        .unwrap_or(text.len());
    let (count, unit) = text.split_at(split);
    let Some((_, scale)) = units.iter().find(|(name, _)| *name == unit) else {
        let names: Vec<&str> = units.iter().map(|(name, _)| *name).collect();
        fail!("{place}: {key} {text} is not a count of {}", names.join(", "));
    };
    match count.parse::<f64>() {
        Ok(count) if count.is_finite() && count > 0.0 => Ok(count * scale),
        _ => fail!("{place}: {key} {text} has no positive count"),
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub seconds: f64,
    pub farads: f64,
    pub joules: f64,
}

// Liberty takes an energy in the capacitive load unit times the voltage unit squared
pub fn units(library: &Group) -> Result<Units> {
    let place = library.place();
    let seconds = scaled_unit(
        library.text("time_unit")?,
        &[("ns", 1e-9), ("ps", 1e-12), ("us", 1e-6)],
        &place,
        "time_unit",
    )?;
    let volts = scaled_unit(
        library.text("voltage_unit")?,
        &[("V", 1.0), ("mV", 1e-3)],
        &place,
        "voltage_unit",
    )?;
    let farads = unit_farads(library)?;
    Ok(Units {
        seconds,
        farads,
        joules: farads * volts * volts,
    })
}

#[derive(Debug, Clone, PartialEq)]
pub struct OutputPower {
    pub pin: String,
    pub when: Option<String>,
    pub place: String,
    pub rise: Table,
    pub fall: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct InputPower {
    pub pin: String,
    pub when: String,
    pub place: String,
    pub slews: Vec<f64>,
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Written {
    pub cell: String,
    pub units: Units,
    pub outputs: Vec<OutputPower>,
    pub inputs: Vec<InputPower>,
    pub problems: Vec<String>,
}

fn list(group: &Group, key: &str) -> Result<Vec<f64>> {
    let place = group.place();
    let Some(attribute) = group.once(key)? else {
        fail!("{place}: no {key}");
    };
    let Value::Complex(rows) = &attribute.value else {
        fail!("{place}: {key} is a simple attribute, a list was expected");
    };
    let [row] = rows.as_slice() else {
        fail!("{place}: {key} has {} strings, one was expected", rows.len());
    };
    row.split(',')
        .map(|item| match item.trim().parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => fail!("{place}: {key} holds \"{}\", not a finite number", item.trim()),
        })
        .collect()
}

fn optional_when(group: &Group) -> Result<Option<String>> {
    match group.once("when")? {
        None => Ok(None),
        Some(_) => Ok(Some(group.text("when")?.to_string())),
    }
}

fn output_power(pin: &str, group: &Group) -> Result<OutputPower> {
    let related = group.text("related_pin")?.to_string();
    let when = optional_when(group)?;
    let rise = table(group.find_one("rise_power", None)?)?;
    let fall = table(group.find_one("fall_power", None)?)?;
    if rise.index_1 != fall.index_1 || rise.index_2 != fall.index_2 {
        fail!("{}: rise_power and fall_power of {pin} have different indices", group.place());
    }
    Ok(OutputPower {
        pin: related,
        when,
        place: group.place(),
        rise,
        fall,
    })
}

fn input_power(pin: &str, group: &Group) -> Result<InputPower> {
    let when = group.text("when")?.to_string();
    let rise = group.find_one("rise_power", None)?;
    let fall = group.find_one("fall_power", None)?;
    let slews = list(rise, "index_1")?;
    if slews.windows(2).any(|pair| !(pair[1] > pair[0])) || slews.first().is_none_or(|first| !(*first > 0.0)) {
        fail!("{}: index_1 is not positive and rising", rise.place());
    }
    if list(fall, "index_1")? != slews {
        fail!("{}: rise_power and fall_power of {pin} have different indices", group.place());
    }
    let (rise, fall) = (list(rise, "values")?, list(fall, "values")?);
    if rise.len() != slews.len() || fall.len() != slews.len() {
        fail!(
            "{}: {} and {} values for {} slews",
            group.place(),
            rise.len(),
            fall.len(),
            slews.len()
        );
    }
    Ok(InputPower {
        pin: pin.to_string(),
        when,
        place: group.place(),
        slews,
        rise,
        fall,
    })
}

// a group that cannot be read is a problem and leaves the others to be judged
pub fn written(cell: &Group, units: Units) -> Result<Written> {
    let place = cell.place();
    let Some(name) = cell.name.clone() else {
        fail!("{place}: a cell without a name");
    };
    let mut found = Written {
        cell: name,
        units,
        outputs: Vec::new(),
        inputs: Vec::new(),
        problems: Vec::new(),
    };
    for pin in cell.find_all("pin") {
        let Some(pin_name) = pin.name.clone() else {
            fail!("{}: a pin without a name", pin.place());
        };
        let direction = pin.text("direction")?;
        for group in pin.find_all("internal_power") {
            let read = match direction {
                "output" => output_power(&pin_name, group).map(|power| found.outputs.push(power)),
                "input" => input_power(&pin_name, group).map(|power| found.inputs.push(power)),
                other => Err(Error(format!("{}: direction {other} is neither input nor output", pin.place()))),
            };
            if let Err(error) = read {
                found.problems.push(error.0);
            }
        }
    }
    Ok(found)
}

pub fn read_library(text: &str, origin: &str) -> Result<Vec<Result<Written>>> {
    let library = parse(text, origin)?;
    if library.kind != "library" {
        fail!("{}: a library group was expected", library.place());
    }
    let units = units(&library)?;
    let cells: Vec<Result<Written>> = library
        .find_all("cell")
        .map(|cell| written(cell, units))
        .collect();
    if cells.is_empty() {
        fail!("{}: no cell", library.place());
    }
    Ok(cells)
}

// the output level of every input vector, the first input the most significant bit
#[derive(Debug, Clone, PartialEq)]
pub struct Logic {
    pub inputs: Vec<&'static str>,
    pub outputs: Vec<bool>,
}

pub type Side = Vec<(&'static str, bool)>;

impl Logic {
    fn vector(&self, pin: &str, side: &[(&'static str, bool)], level: bool) -> Result<usize> {
        let mut vector = 0;
        for input in &self.inputs {
            let high = if *input == pin {
                level
            } else {
                match side.iter().find(|(name, _)| name == input) {
                    Some((_, high)) => *high,
                    None => fail!("side state {} leaves {input} open", when(side)),
                }
            };
            vector = vector << 1 | usize::from(high);
        }
        Ok(vector)
    }

    pub fn output(&self, pin: &str, side: &[(&'static str, bool)], level: bool) -> Result<bool> {
        let vector = self.vector(pin, side, level)?;
        match self.outputs.get(vector) {
            Some(high) => Ok(*high),
            None => fail!("no output level for vector {vector}"),
        }
    }

    // every side state of the pin, with the output at the pin low and high
    pub fn sides(&self, pin: &str) -> Vec<(Side, bool, bool)> {
        let others: Vec<&'static str> = self.inputs.iter().copied().filter(|other| *other != pin).collect();
        (0..1usize << others.len())
            .filter_map(|bits| {
                let side: Side = others
                    .iter()
                    .enumerate()
                    .map(|(at, other)| (*other, bits >> (others.len() - 1 - at) & 1 == 1))
                    .collect();
                let low = self.output(pin, &side, false).ok()?;
                let high = self.output(pin, &side, true).ok()?;
                Some((side, low, high))
            })
            .collect()
    }

    pub fn moving(&self, pin: &str) -> Vec<(Side, bool)> {
        self.sides(pin)
            .into_iter()
            .filter(|(_, low, high)| low != high)
            .map(|(side, _, high)| (side, high))
            .collect()
    }

    pub fn holding(&self, pin: &str) -> Vec<Side> {
        self.sides(pin)
            .into_iter()
            .filter(|(_, low, high)| low == high)
            .map(|(side, _, _)| side)
            .collect()
    }
}

// the side state a when names, every other input once
pub fn side_of(text: &str, inputs: &[&'static str], pin: &str) -> std::result::Result<Side, String> {
    let mut side: Side = Vec::new();
    for term in text.split('&') {
        let (name, high) = match term.strip_prefix('!') {
            Some(name) => (name, false),
            None => (term, true),
        };
        let Some(input) = inputs.iter().copied().find(|input| *input == name && *input != pin) else {
            return Err(format!("names \"{name}\", which is no side input of {pin}"));
        };
        if side.iter().any(|(known, _)| *known == input) {
            return Err(format!("names {input} twice"));
        }
        side.push((input, high));
    }
    if side.len() + 1 != inputs.len() {
        return Err(format!("leaves side inputs of {pin} open"));
    }
    side.sort_by_key(|(name, _)| inputs.iter().position(|input| input == name));
    Ok(side)
}

// what the direct runs must give each written group, with the states it stands for
#[derive(Debug, Clone, PartialEq)]
pub struct Expected {
    pub pin: &'static str,
    pub when: Option<String>,
    pub states: Vec<Side>,
    pub input: bool,
}

// each input's output groups (a default over its states where they share a sense, a conditional
// group per state where there are several or their senses differ) and its held-output groups
pub fn expected(logic: &Logic, spec: &CellSpec) -> Vec<Expected> {
    let mut wanted = Vec::new();
    for pin in &spec.inputs {
        let moving = logic.moving(pin);
        let senses: Vec<bool> = moving.iter().map(|(_, high)| *high).collect();
        let split = senses.iter().any(|sense| *sense != senses[0]);
        if !moving.is_empty() && !split {
            wanted.push(Expected {
                pin,
                when: None,
                states: moving.iter().map(|(side, _)| side.clone()).collect(),
                input: false,
            });
        }
        if split || moving.len() > 1 {
            for (side, _) in &moving {
                wanted.push(Expected {
                    pin,
                    when: Some(when(side)),
                    states: vec![side.clone()],
                    input: false,
                });
            }
        }
        for side in logic.holding(pin) {
            wanted.push(Expected {
                pin,
                when: Some(when(&side)),
                states: vec![side],
                input: true,
            });
        }
    }
    wanted
}

fn same_side(text: &str, side: &Side, inputs: &[&'static str], pin: &str) -> bool {
    side_of(text, inputs, pin).is_ok_and(|found| &found == side)
}

// every expected group found once, and no other
pub fn matched(written: &Written, wanted: &[Expected], spec: &CellSpec) -> (Vec<Option<usize>>, Vec<String>) {
    let mut problems = Vec::new();
    let mut used_outputs = vec![false; written.outputs.len()];
    let mut used_inputs = vec![false; written.inputs.len()];
    let mut found = Vec::new();
    for expected in wanted {
        let describe = match &expected.when {
            Some(when) => format!("when {when}"),
            None => "without when".to_string(),
        };
        let hits: Vec<usize> = if expected.input {
            written
                .inputs
                .iter()
                .enumerate()
                .filter(|(_, power)| power.pin == expected.pin && same_side(&power.when, &expected.states[0], &spec.inputs, expected.pin))
                .map(|(at, _)| at)
                .collect()
        } else {
            written
                .outputs
                .iter()
                .enumerate()
                .filter(|(_, power)| {
                    power.pin == expected.pin
                        && match (&power.when, &expected.when) {
                            (None, None) => true,
                            (Some(text), Some(_)) => same_side(text, &expected.states[0], &spec.inputs, expected.pin),
                            _ => false,
                        }
                })
                .map(|(at, _)| at)
                .collect()
        };
        let kind = if expected.input { format!("pin {}", expected.pin) } else { format!("pin {} related to {}", spec.output, expected.pin) };
        match hits.as_slice() {
            [] => {
                problems.push(format!("{}: no internal_power of {kind} {describe}", written.cell));
                found.push(None);
            }
            [at] => {
                if expected.input { used_inputs[*at] = true } else { used_outputs[*at] = true }
                found.push(Some(*at));
            }
            [first, ..] => {
                problems.push(format!("{}: {} internal_power groups of {kind} {describe}", written.cell, hits.len()));
                found.push(Some(*first));
                for at in &hits {
                    if expected.input { used_inputs[*at] = true } else { used_outputs[*at] = true }
                }
            }
        }
    }
    for (power, used) in written.outputs.iter().zip(&used_outputs) {
        if !used {
            problems.push(format!(
                "{}: internal_power related to {} {} stands for no arc of the cell's own logic",
                power.place,
                power.pin,
                power.when.as_deref().map_or("without when".to_string(), |when| format!("when \"{when}\""))
            ));
        }
    }
    for (power, used) in written.inputs.iter().zip(&used_inputs) {
        if !used {
            problems.push(format!(
                "{}: internal_power of {} when \"{}\" is no side state in which {} holds the output",
                power.place, power.pin, power.when, power.pin
            ));
        }
    }
    (found, problems)
}

// starts are moved later by fortieths of the finer step until every corner lies clear of both grids
pub fn placed(earliest: f64, durations: &[f64], steps: &[f64]) -> Result<f64> {
    let finest = steps.iter().copied().fold(f64::INFINITY, f64::min);
    if !(finest > 0.0 && finest.is_finite() && !durations.is_empty() && durations.iter().all(|duration| *duration > 0.0) && earliest >= 0.0) {
        fail!("ramps of {durations:?} s from {earliest:e} s on steps {steps:?} cannot be placed");
    }
    for tried in 0..=4 * GRID_TRIES {
        let start = earliest + tried as f64 * finest / GRID_TRIES as f64;
        let start = (start * TIME_STEPS_PER_SECOND).round() / TIME_STEPS_PER_SECOND;
        let corners: Vec<f64> = std::iter::once(start).chain(durations.iter().map(|duration| start + duration)).collect();
        if steps.iter().all(|step| corners.iter().all(|corner| grid_distance(*corner, *step) >= GRID_MARGIN)) {
            return Ok(start);
        }
    }
    fail!("no start after {earliest:e} s keeps ramps of {durations:?} s off the grids of {steps:?}")
}

// one rising and one falling input, both from the same start, each on copies of its own, so
// that each edge starts from the operating point of its state as the product's runs do
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Schedule {
    pub rise: f64,
    pub fall: f64,
    pub start: f64,
    pub stop: f64,
    pub step: f64,
}

impl Schedule {
    pub fn new(setting: &Setting, slew: f64, settle: f64, fine: bool) -> Result<Schedule> {
        let header = &setting.header;
        let span = |lower: f64, upper: f64| -> Result<f64> {
            if !(upper > lower && lower >= 0.0 && upper <= 100.0) {
                fail!("slew thresholds {lower}% and {upper}% do not make a span");
            }
            Ok(slew / ((upper - lower) / 100.0))
        };
        let rise = span(header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise)?;
        let fall = span(header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall)?;
        let coarse = (rise.min(fall) / RAMP_STEPS).min(MAX_STEP);
        let steps = [coarse, coarse / STEPS as f64];
        let start = placed(START, &[rise, fall], &steps)?;
        Ok(Schedule {
            rise,
            fall,
            start,
            stop: start + rise.max(fall) + settle,
            step: if fine { steps[1] } else { steps[0] },
        })
    }

    pub fn ramp_end(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.start + self.rise,
            Edge::Fall => self.start + self.fall,
        }
    }

    pub fn source(&self, edge: Edge) -> String {
        let (from, to) = match edge {
            Edge::Rise => (0.0, VDD),
            Edge::Fall => (VDD, 0.0),
        };
        format!("pwl(0 {from} {:e} {from} {:e} {to})", self.start, self.ramp_end(edge))
    }

    pub fn crossing(&self, edge: Edge, threshold_pct: f64) -> f64 {
        match edge {
            Edge::Rise => self.start + self.rise * threshold_pct / 100.0,
            Edge::Fall => self.start + self.fall * (1.0 - threshold_pct / 100.0),
        }
    }
}

// the output of each state with the pin low and with it high
pub type Outputs = Vec<(bool, bool)>;

pub struct Deck<'a> {
    pub spec: &'a CellSpec,
    pub pin: &'a str,
    pub states: &'a [Side],
    pub outputs: &'a Outputs,
    pub subcircuit: Subcircuit<'a>,
    pub load: f64,
    pub schedule: Schedule,
}

pub const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

fn copy_name(edge: Edge, copy: usize) -> String {
    format!("{}_{copy}", edge.name())
}

pub const VALUES: [&str; 6] = ["e_p", "e_te", "e_q", "e_ye", "e_yz", "e_yb"];

fn names(edge: Edge, copy: usize) -> [String; 6] {
    let name = copy_name(edge, copy);
    VALUES.map(|kind| format!("{kind}_{name}"))
}

fn rail_volts(high: bool) -> f64 {
    if high { VDD } else { 0.0 }
}

impl Deck<'_> {
    // every state a rising and a falling copy, each on a supply of its own
    pub fn body(&self) -> Result<String> {
        let spec = self.spec;
        let schedule = &self.schedule;
        if self.outputs.len() != self.states.len() {
            fail!("{}: {} output levels for {} states", spec.name, self.outputs.len(), self.states.len());
        }
        let mut text = String::from("vgnd vgnd 0 0\n");
        for edge in EDGES {
            text.push_str(&format!("vin_{0} in_{0} 0 {1}\n", edge.name(), schedule.source(edge)));
        }
        for (copy, side) in self.states.iter().enumerate() {
            for edge in EDGES {
                let name = copy_name(edge, copy);
                text.push_str(&format!("vvpwr_{name} vpwr_{name} 0 {VDD}\n"));
                let mut nodes = Vec::new();
                for port in self.subcircuit.ports {
                    let node = match variant::rail(port) {
                        Some("vpwr") => format!("vpwr_{name}"),
                        Some(_) => "vgnd".to_string(),
                        None if port.eq_ignore_ascii_case(self.pin) => format!("in_{}", edge.name()),
                        None if spec.output.eq_ignore_ascii_case(port) => format!("y_{name}"),
                        None => match side.iter().find(|(input, _)| input.eq_ignore_ascii_case(port)) {
                            Some((input, level)) => {
                                let node = format!("s_{}_{name}", input.to_ascii_lowercase());
                                text.push_str(&format!("v{node} {node} 0 {}\n", rail_volts(*level)));
                                node
                            }
                            None => fail!("{}: port {port} is neither a rail, {}, a side input of {} nor the output", spec.name, self.pin, when(side)),
                        },
                    };
                    nodes.push(node);
                }
                text.push_str(&format!("x_{name} {} {}\n", nodes.join(" "), self.subcircuit.name));
                if self.load > 0.0 {
                    text.push_str(&format!("c_{name} y_{name} 0 {:e}\n", self.load));
                }
            }
        }

        text.push_str(".control\n");
        text.push_str(&decks::tran(schedule.step, schedule.stop + schedule.step)?);
        let mut printed = Vec::new();
        for (copy, (low, high)) in self.outputs.iter().enumerate() {
            for edge in EDGES {
                let name = copy_name(edge, copy);
                let ramp_end = schedule.ramp_end(edge);
                text.push_str(&format!("meas tran p_{name} avg i(vvpwr_{name}) from=0 to={:e}\n", schedule.start));
                let after = if edge == Edge::Rise { *high } else { *low };
                if low == high {
                    text.push_str(&format!("let te_{name} = {:e}\n", ramp_end + HOLD_SPAN));
                } else {
                    let level = if after { VDD * (1.0 - SETTLED) } else { VDD * SETTLED };
                    text.push_str(&format!(
                        "meas tran ts_{name} when v(y_{name})={level:.6e} cross=LAST\nlet te_{name} = ts_{name}\nif te_{name} < {ramp_end:e}\n  let te_{name} = {ramp_end:e}\nend\n"
                    ));
                }
                text.push_str(&format!(
                    "meas tran q_{name} integ i(vvpwr_{name}) from=0 to=$&te_{name}\n\
                     meas tran ye_{name} find v(y_{name}) at=$&te_{name}\n\
                     meas tran yz_{name} find v(y_{name}) at={:e}\n\
                     meas tran yb_{name} find v(y_{name}) at={:e}\n",
                    schedule.stop, schedule.start
                ));
                for (kind, label) in ["p", "te", "q", "ye", "yz", "yb"].iter().zip(names(edge, copy)) {
                    text.push_str(&format!("let {label} = {kind}_{name}\n"));
                    printed.push(label);
                }
            }
        }
        text.push_str(&format!("print {}\n.endc\n.end\n", printed.join(" ")));
        Ok(text)
    }

    pub fn names(&self) -> Vec<String> {
        (0..self.states.len()).flat_map(|copy| EDGES.into_iter().flat_map(move |edge| names(edge, copy))).collect()
    }
}

// energy of each state with the input rising and falling, each from its own operating point
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drawn {
    pub rise: f64,
    pub fall: f64,
}

pub struct Levels {
    pub threshold_rise: f64,
    pub threshold_fall: f64,
}

pub struct Copies<'a> {
    pub outputs: &'a Outputs,
    pub states: &'a [Side],
    pub load: f64,
    pub schedule: &'a Schedule,
}

// a source's current is positive into its upper terminal, so the supply delivers -VDD I
pub fn energies(copies: &Copies, levels: &Levels, values: &[f64], origin: &Path) -> Result<Vec<Drawn>> {
    let count = VALUES.len();
    if copies.outputs.len() != copies.states.len() || values.len() != 2 * count * copies.states.len() {
        fail!("{}: {} values read, {} expected", origin.display(), values.len(), 2 * count * copies.states.len());
    }
    let schedule = copies.schedule;
    let mut drawn = Vec::new();
    for (copy, (side, (low, high))) in copies.states.iter().zip(copies.outputs).enumerate() {
        let at = |edge: Edge| -> [f64; 6] {
            let offset = (2 * copy + usize::from(edge == Edge::Fall)) * count;
            values[offset..offset + count].try_into().expect("six values")
        };
        let (rising, falling) = (at(Edge::Rise), at(Edge::Fall));
        let (quiet_low, quiet_high) = (-VDD * rising[0], -VDD * falling[0]);
        let mut found = [0.0; 2];
        for (slot, edge) in EDGES.into_iter().enumerate() {
            let [_, end, charge, at_end, at_stop, at_start] = if edge == Edge::Rise { rising } else { falling };
            let (before, after) = if edge == Edge::Rise { (*low, *high) } else { (*high, *low) };
            for (level, wanted, moment) in [(at_start, before, "before the ramp"), (at_stop, after, "at the end of the run")] {
                let rail = rail_volts(wanted);
                if !((level - rail).abs() <= SETTLED * VDD) {
                    fail!(
                        "{}: the {} copy of state {} stands at {level:.6} V {moment}, not within {}% of the supply from {rail} V",
                        origin.display(),
                        edge.name(),
                        when(side),
                        SETTLED * 100.0
                    );
                }
            }
            let crossing = schedule.crossing(edge, if edge == Edge::Rise { levels.threshold_rise } else { levels.threshold_fall });
            if !(end >= schedule.ramp_end(edge) && end <= schedule.stop) {
                fail!("{}: the {} window of state {} ends at {end:e} s, outside its ramp's end and the run", origin.display(), edge.name(), when(side));
            }
            let (leak_before, leak_after) = if edge == Edge::Rise { (quiet_low, quiet_high) } else { (quiet_high, quiet_low) };
            let load = if after && !before { copies.load * VDD * (at_end - at_start) } else { 0.0 };
            found[slot] = -VDD * charge - leak_before * crossing - leak_after * (end - crossing) - load;
        }
        drawn.push(Drawn { rise: found[0], fall: found[1] });
    }
    Ok(drawn)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub corner: String,
    pub cell: String,
    pub group: String,
    pub table: &'static str,
    pub slew: f64,
    pub load: Option<f64>,
    pub written: f64,
    pub direct: f64,
    pub coarse: f64,
}

impl Entry {
    pub fn error(&self) -> f64 {
        self.written - self.direct
    }

    pub fn error_pct(&self) -> f64 {
        (self.written / self.direct - 1.0) * 100.0
    }

    pub fn ratio(&self) -> f64 {
        self.error().abs() / allowed(self.direct)
    }

    pub fn passes(&self) -> bool {
        self.ratio() <= 1.0
    }

    // the two steps agree within the floor, so that the floor covers the integral's noise
    pub fn steps_agree(&self) -> bool {
        (self.direct - self.coarse).abs() <= FLOOR
    }

    pub fn place(&self) -> String {
        let load = match self.load {
            Some(load) => format!(" {:.4} fF", load * 1e15),
            None => String::new(),
        };
        format!(
            "{} {} {} {} at {:.4} ns{load}",
            self.corner,
            self.cell,
            self.group,
            self.table,
            self.slew * 1e9
        )
    }

    pub fn line(&self) -> String {
        format!(
            "{}: written {:.4} fJ, direct {:.4} fJ ({:.4} fJ at the coarse step), error {:+.2}% ({:+.4} fJ), {}",
            self.place(),
            self.written * 1e15,
            self.direct * 1e15,
            self.coarse * 1e15,
            self.error_pct(),
            self.error() * 1e15,
            match (self.passes(), self.steps_agree()) {
                (true, true) => "pass",
                (false, _) => "FAIL",
                (true, false) => "FAIL step",
            }
        )
    }
}

// the first of equal entries is kept
pub fn worst<'a>(entries: impl IntoIterator<Item = &'a Entry>) -> Option<&'a Entry> {
    let mut found: Option<&Entry> = None;
    for entry in entries {
        if found.is_none_or(|worst| entry.ratio() > worst.ratio()) {
            found = Some(entry);
        }
    }
    found
}

// the largest of several states, as the default arc holds it
pub fn largest(values: &[f64]) -> Result<f64> {
    let Some(first) = values.first() else {
        fail!("no state to take the largest energy of");
    };
    let mut best = *first;
    for value in values {
        if !value.is_finite() {
            fail!("an energy of {value} leaves no largest");
        }
        best = best.max(*value);
    }
    Ok(best)
}

pub fn truth(setting: &Setting, folder: &Path, spec: &CellSpec, corner: &str, own: &Subcircuit, path: &Path) -> Result<Logic> {
    let deck = folder.join(corner).join(format!("{}_logic.sp", spec.name));
    let text = setting.head(&format!("verify power: logic of {} at {corner}", spec.name), &[path]) + &logic_body(spec, own)?;
    let count = spec.vectors().len();
    let names: Vec<String> = (0..count).map(|index| format!("v(y_{index})")).collect();
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    let values = ngspice::values(&ngspice::run(&deck, &text)?, &refs)?;
    let outputs = values
        .iter()
        .enumerate()
        .map(|(index, volts)| {
            if (volts - VDD).abs() <= 0.1 * VDD {
                Ok(true)
            } else if volts.abs() <= 0.1 * VDD {
                Ok(false)
            } else {
                fail!("{} at {corner}: vector {index} leaves the output at {volts} V", spec.name)
            }
        })
        .collect::<Result<Vec<bool>>>()?;
    Ok(Logic {
        inputs: spec.inputs.clone(),
        outputs,
    })
}

pub struct Run {
    pub deck: PathBuf,
    pub text: String,
    pub names: Vec<String>,
}

// one pin's decks at one point, at the coarse and the fine step
pub struct Point {
    pub pin: &'static str,
    pub slew: f64,
    pub load: Option<f64>,
    pub states: Vec<Side>,
    pub outputs: Outputs,
    pub schedules: [Schedule; STEPS],
    pub runs: [Run; STEPS],
}

fn settle(setting: &Setting, load: f64, largest_load: f64) -> f64 {
    let spans = if largest_load > 0.0 { load / largest_load } else { 0.0 };
    SETTLE_FLOOR + SETTLE_SPANS * setting.header.default_max_transition * setting.time_unit * spans
}

pub struct Cell<'a> {
    pub setting: &'a Setting,
    pub folder: PathBuf,
    pub corner: String,
    pub spec: CellSpec,
    pub ports: Vec<String>,
    pub subcircuit: String,
    pub path: PathBuf,
}

impl Cell<'_> {
    pub fn point(&self, logic: &Logic, pin: &'static str, states: Vec<Side>, slew: f64, load: Option<f64>, largest_load: f64, label: &str) -> Result<Point> {
        let length = match load {
            Some(load) => settle(self.setting, load, largest_load),
            None => HOLD_SPAN + HOLD_MARGIN,
        };
        let schedules = [
            Schedule::new(self.setting, slew, length, false)?,
            Schedule::new(self.setting, slew, length, true)?,
        ];
        let outputs = outputs(logic, pin, &states)?;
        let mut runs = Vec::new();
        for (schedule, step) in schedules.iter().zip(["coarse", "fine"]) {
            let deck = Deck {
                spec: &self.spec,
                pin,
                states: &states,
                outputs: &outputs,
                subcircuit: Subcircuit { name: &self.subcircuit, ports: &self.ports },
                load: load.unwrap_or(0.0),
                schedule: *schedule,
            };
            let title = format!("verify power: {} at {}, {pin} {label}, {step} step", self.spec.name, self.corner);
            let file = format!("{}_{pin}_{label}_{step}.sp", self.spec.name);
            runs.push(Run {
                deck: self.folder.join(&self.corner).join(file),
                text: self.setting.head(&title, &[&self.path]) + &deck.body()?,
                names: deck.names(),
            });
        }
        let runs: [Run; STEPS] = runs.try_into().map_err(|_| Error("two runs".to_string()))?;
        Ok(Point { pin, slew, load, states, outputs, schedules, runs })
    }
}

pub fn levels(setting: &Setting) -> Levels {
    Levels {
        threshold_rise: setting.header.input_threshold_pct_rise,
        threshold_fall: setting.header.input_threshold_pct_fall,
    }
}

// each run's energies per state, coarse then fine
pub fn outputs(logic: &Logic, pin: &str, states: &[Side]) -> Result<Outputs> {
    states.iter().map(|side| Ok((logic.output(pin, side, false)?, logic.output(pin, side, true)?))).collect()
}

pub fn direct(point: &Point, levels: &Levels) -> Result<[Vec<Drawn>; STEPS]> {
    let mut found = Vec::new();
    for (run, schedule) in point.runs.iter().zip(&point.schedules) {
        let refs: Vec<&str> = run.names.iter().map(String::as_str).collect();
        let values = ngspice::values(&ngspice::run(&run.deck, &run.text)?, &refs)?;
        let copies = Copies {
            outputs: &point.outputs,
            states: &point.states,
            load: point.load.unwrap_or(0.0),
            schedule,
        };
        found.push(energies(&copies, levels, &values, &run.deck)?);
    }
    found.try_into().map_err(|_| Error("two runs".to_string()))
}

fn table_of(power: &OutputPower, output_rises: bool) -> (&'static str, &Table) {
    if output_rises { ("rise_power", &power.rise) } else { ("fall_power", &power.fall) }
}

#[derive(Debug, Default)]
pub struct Outcome {
    pub entries: Vec<Entry>,
    pub problems: Vec<String>,
}

// the written groups of one cell against the direct runs at their points
pub struct Placed {
    pub point: Point,
    pub slew: f64,
    pub load: Option<f64>,
}

// each pin's points, from the index of its first group, in the library's units beside the run's
pub fn plan(cell: &Cell, written: &Written, logic: &Logic, problems: &mut Vec<String>) -> Result<Vec<Placed>> {
    let spec = &cell.spec;
    let units = written.units;
    let mut points = Vec::new();
    for pin in &spec.inputs {
        let outputs: Vec<&OutputPower> = written.outputs.iter().filter(|power| power.pin == *pin).collect();
        if let Some(first) = outputs.first() {
            if let Some(other) = outputs.iter().find(|power| power.rise.index_1 != first.rise.index_1 || power.rise.index_2 != first.rise.index_2) {
                problems.push(format!("{}: the index differs from that of {}", other.place, first.place));
            }
            let states: Vec<Side> = logic.moving(pin).into_iter().map(|(side, _)| side).collect();
            let largest_load = first.rise.index_2.last().copied().unwrap_or(0.0) * units.farads;
            for (number, (slew_at, load_at)) in OUTPUT_POINTS.iter().enumerate() {
                let slew = middle(&first.rise.index_1, *slew_at)?;
                let load = middle(&first.rise.index_2, *load_at)?;
                let point = cell.point(logic, pin, states.clone(), slew * units.seconds, Some(load * units.farads), largest_load, &format!("output_{number}"))?;
                points.push(Placed { point, slew, load: Some(load) });
            }
        }
        let inputs: Vec<&InputPower> = written.inputs.iter().filter(|power| power.pin == *pin).collect();
        if let Some(first) = inputs.first() {
            if let Some(other) = inputs.iter().find(|power| power.slews != first.slews) {
                problems.push(format!("{}: the index differs from that of {}", other.place, first.place));
            }
            for (number, slew_at) in INPUT_POINTS.iter().enumerate() {
                let slew = middle(&first.slews, *slew_at)?;
                let point = cell.point(logic, pin, logic.holding(pin), slew * units.seconds, None, 0.0, &format!("input_{number}"))?;
                points.push(Placed { point, slew, load: None });
            }
        }
    }
    Ok(points)
}

// decks run side by side, one ngspice process each
pub fn run_points(setting: &Setting, points: &[Placed]) -> Vec<Result<[Vec<Drawn>; STEPS]>> {
    let levels = levels(setting);
    points.par_iter().map(|placed| direct(&placed.point, &levels)).collect()
}

// every written group at each of its pin's points against the largest of its states' runs
pub fn compare(corner: &str, spec: &CellSpec, written: &Written, logic: &Logic, points: &[Placed], results: Vec<Result<[Vec<Drawn>; STEPS]>>, outcome: &mut Outcome) {
    let wanted = expected(logic, spec);
    let (found, problems) = matched(written, &wanted, spec);
    outcome.problems.extend(problems);
    let units = written.units;
    for (Placed { point, slew, load }, result) in points.iter().zip(results) {
        let runs = match result {
            Ok(runs) => runs,
            Err(error) => {
                println!("{error}");
                outcome.problems.push(error.0);
                continue;
            }
        };
        for (expected, at) in wanted.iter().zip(&found) {
            let Some(at) = at else { continue };
            if expected.pin != point.pin || expected.input != point.load.is_none() {
                continue;
            }
            let copies: Vec<usize> = expected
                .states
                .iter()
                .filter_map(|state| point.states.iter().position(|side| side == state))
                .collect();
            if copies.len() != expected.states.len() {
                outcome.problems.push(format!("{corner} {}: a state of {} was not run", spec.name, point.pin));
                continue;
            }
            let group = match &expected.when {
                Some(when) => format!("{} when {when}", expected.pin),
                None => expected.pin.to_string(),
            };
            let mut add = |table: &'static str, written_value: Result<f64>, pick: &dyn Fn(usize, &[Drawn]) -> Result<f64>| {
                let values: Result<[f64; STEPS]> = (|| {
                    let mut both = [0.0; STEPS];
                    for (slot, drawn) in both.iter_mut().zip(&runs) {
                        let each = copies.iter().map(|copy| pick(*copy, drawn)).collect::<Result<Vec<f64>>>()?;
                        *slot = largest(&each)?;
                    }
                    Ok(both)
                })();
                match (written_value, values) {
                    (Ok(written_value), Ok([coarse, fine])) => {
                        let entry = Entry {
                            corner: corner.to_string(),
                            cell: spec.name.to_string(),
                            group: group.clone(),
                            table,
                            slew: slew * units.seconds,
                            load: load.map(|load| load * units.farads),
                            written: written_value * units.joules,
                            direct: fine,
                            coarse,
                        };
                        println!("{}", entry.line());
                        outcome.entries.push(entry);
                    }
                    (Err(error), _) | (_, Err(error)) => outcome.problems.push(error.0),
                }
            };
            if expected.input {
                let power = &written.inputs[*at];
                add("rise_power", along(&power.slews, &power.rise, *slew), &|copy, drawn| Ok(drawn[copy].rise));
                add("fall_power", along(&power.slews, &power.fall, *slew), &|copy, drawn| Ok(drawn[copy].fall));
            } else {
                let power = &written.outputs[*at];
                let load = load.unwrap_or(0.0);
                for output_rises in [true, false] {
                    let (table, values) = table_of(power, output_rises);
                    let pin = point.pin;
                    let states = &point.states;
                    add(table, values.at(*slew, load), &|copy, drawn| {
                        let high = logic.output(pin, &states[copy], true)?;
                        Ok(if high == output_rises { drawn[copy].rise } else { drawn[copy].fall })
                    });
                }
            }
        }
    }
}

pub fn measure(root: &Path, scope: &Scope) -> Result<Outcome> {
    let setting = Setting::open(root)?;
    let folder: PathBuf = root.join(FOLDER);
    let wanted: Vec<&str> = if scope.corners.is_empty() { CORNERS.to_vec() } else { scope.corners.iter().map(String::as_str).collect() };
    let paths: Vec<PathBuf> = libraries(root)?
        .into_iter()
        .filter(|path| path.file_stem().and_then(|stem| stem.to_str()).is_some_and(|corner| wanted.contains(&corner)))
        .collect();
    let mut outcome = Outcome::default();
    for corner in &wanted {
        if !paths.iter().any(|path| path.file_stem().is_some_and(|stem| stem == *corner)) {
            outcome.problems.push(format!("{}: no library of {corner}", root.join(liberty::FOLDER).display()));
        }
    }

    for path in &paths {
        let origin = path.display().to_string();
        let corner = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or_default().to_string();
        let cells = match variant::read(path).and_then(|text| read_library(&text, &origin)) {
            Ok(cells) => cells,
            Err(error) => {
                outcome.problems.push(error.0);
                continue;
            }
        };
        let mut seen = Vec::new();
        for written in cells {
            let written = match written {
                Ok(written) => written,
                Err(error) => {
                    outcome.problems.push(error.0);
                    continue;
                }
            };
            if !scope.holds(&written.cell, &corner) {
                continue;
            }
            seen.push(written.cell.clone());
            outcome.problems.extend(written.problems.iter().cloned());
            if let Err(error) = judge(&setting, &folder, &corner, &written, &mut outcome) {
                println!("{error}");
                outcome.problems.push(format!("{corner} {}: {error}", written.cell));
            }
        }
        for cell in &scope.cells {
            if !seen.contains(cell) {
                outcome.problems.push(format!("{origin}: no cell {cell}"));
            }
        }
    }
    write_whole(&root.join(RESULT), &csv(&outcome.entries))?;
    Ok(outcome)
}

// the cell's own netlist rewritten for the corner, and the logic of that netlist
pub fn prepare<'a>(setting: &'a Setting, folder: &Path, corner: &str, name: &str) -> Result<(Cell<'a>, Logic)> {
    let spec = catalogue::find(name)?;
    let rewrite = variant::rewrite(setting, corner, spec.name, &folder.join(corner).join(format!("{}.spice", spec.name)))?;
    let own = Subcircuit { name: &rewrite.name, ports: &rewrite.ports };
    let logic = truth(setting, folder, &spec, corner, &own, &rewrite.path)?;
    let cell = Cell {
        setting,
        folder: folder.to_path_buf(),
        corner: corner.to_string(),
        spec,
        ports: rewrite.ports.clone(),
        subcircuit: rewrite.name.clone(),
        path: rewrite.path.clone(),
    };
    Ok((cell, logic))
}

pub fn judge(setting: &Setting, folder: &Path, corner: &str, written: &Written, outcome: &mut Outcome) -> Result<()> {
    let (cell, logic) = prepare(setting, folder, corner, &written.cell)?;
    let points = plan(&cell, written, &logic, &mut outcome.problems)?;
    let results = run_points(setting, &points);
    compare(corner, &cell.spec, written, &logic, &points, results, outcome);
    Ok(())
}

pub fn csv(entries: &[Entry]) -> String {
    let mut text = String::from("corner,cell,group,table,slew_s,load_f,written_j,direct_j,coarse_j,error_pct,verdict\n");
    for entry in entries {
        text.push_str(&format!(
            "{},{},{},{},{:e},{},{:.6e},{:.6e},{:.6e},{:.3},{}\n",
            entry.corner,
            entry.cell,
            entry.group,
            entry.table,
            entry.slew,
            entry.load.map_or(String::new(), |load| format!("{load:e}")),
            entry.written,
            entry.direct,
            entry.coarse,
            entry.error_pct(),
            match (entry.passes(), entry.steps_agree()) {
                (true, true) => "pass",
                (false, true) => "fail energy",
                (true, false) => "fail step",
                (false, false) => "fail energy step",
            }
        ));
    }
    text
}

// cells in the order first met, per corner
fn groups(entries: &[Entry]) -> Vec<Vec<&Entry>> {
    let mut groups: Vec<Vec<&Entry>> = Vec::new();
    for entry in entries {
        match groups.iter_mut().find(|group| group[0].corner == entry.corner && group[0].cell == entry.cell) {
            Some(group) => group.push(entry),
            None => groups.push(vec![entry]),
        }
    }
    groups
}

pub fn summary(entries: &[Entry]) -> String {
    let header = ["corner", "cell", "entries", "worst", "written fJ", "direct fJ", "error %", "verdict"];
    let lines: Vec<[String; 8]> = groups(entries)
        .iter()
        .filter_map(|group| {
            let worst = worst(group.iter().copied())?;
            let passed = group.iter().all(|entry| entry.passes() && entry.steps_agree());
            Some([
                worst.corner.clone(),
                worst.cell.clone(),
                group.len().to_string(),
                format!("{} {} at {:.4} ns", worst.group, worst.table, worst.slew * 1e9),
                format!("{:.4}", worst.written * 1e15),
                format!("{:.4}", worst.direct * 1e15),
                format!("{:+.2}", worst.error_pct()),
                if passed { "pass" } else { "fail" }.to_string(),
            ])
        })
        .collect();
    let borrowed: Vec<[&str; 8]> = lines.iter().map(|line| line.each_ref().map(String::as_str)).collect();
    aligned(&header, &borrowed)
}

pub fn reasons(outcome: &Outcome) -> Vec<String> {
    let mut reasons = Vec::new();

    // energy misses first, one a cell and corner
    for group in groups(&outcome.entries) {
        let missed: Vec<&Entry> = group.iter().copied().filter(|entry| !entry.passes()).collect();
        if let Some(worst) = worst(missed.iter().copied()) {
            reasons.push(format!(
                "energy at {} {}: {} of {} entries beyond {}, worst {} written {:.4} fJ against {:.4} fJ direct ({:+.1}%)",
                worst.corner,
                worst.cell,
                missed.len(),
                group.len(),
                bound_text(),
                worst.place(),
                worst.written * 1e15,
                worst.direct * 1e15,
                worst.error_pct()
            ));
        }
    }

    // runs at two steps that differ by more than the floor
    for entry in outcome.entries.iter().filter(|entry| !entry.steps_agree()) {
        reasons.push(format!(
            "step at {}: {:.4} fJ at the fine step and {:.4} fJ at the coarse step differ by more than {FLOOR_FJ} fJ",
            entry.place(),
            entry.direct * 1e15,
            entry.coarse * 1e15
        ));
    }
    reasons.extend(outcome.problems.iter().map(|problem| first_line(problem).to_string()));
    if outcome.entries.is_empty() {
        reasons.push("no energy was compared".to_string());
    }
    reasons
}

pub fn run(root: &Path, scope: &Scope) -> Result<()> {
    let outcome = match measure(root, scope) {
        Ok(outcome) => outcome,
        Err(error) => {
            println!("verify power: FAIL ({error})");
            return Err(error);
        }
    };
    for problem in &outcome.problems {
        println!("{problem}");
    }
    print!("{}", summary(&outcome.entries));
    verdict("power", &reasons(&outcome))
}

#[cfg(test)]
mod tests {
    use super::*;

    const NAND2: &str = "sky130_fd_sc_hd__nand2_1";

    fn entry(written: f64, direct: f64) -> Entry {
        Entry {
            corner: "tt_svt_b00".to_string(),
            cell: NAND2.to_string(),
            group: "A".to_string(),
            table: "rise_power",
            slew: 0.1e-9,
            load: Some(5e-15),
            written,
            direct,
            coarse: direct,
        }
    }

    #[test]
    fn five_percent_of_a_large_energy() {
        let direct = 21.7e-15;
        assert!(entry(direct * 1.0499, direct).passes());
        assert!(!entry(direct * 1.0501, direct).passes());
        assert!(entry(direct * 0.9501, direct).passes());
        assert!(!entry(direct * 0.9499, direct).passes());
    }

    // 5% of a third of a femtojoule would allow less than the integral's own noise
    #[test]
    fn the_floor_at_a_small_or_negative_energy() {
        for direct in [0.3e-15, -0.2e-15, 0.0] {
            assert!(entry(direct + 0.999 * FLOOR, direct).passes(), "{direct:e}");
            assert!(!entry(direct + 1.001 * FLOOR, direct).passes(), "{direct:e}");
            assert!(entry(direct - 0.999 * FLOOR, direct).passes(), "{direct:e}");
            assert!(!entry(direct - 1.001 * FLOOR, direct).passes(), "{direct:e}");
        }
        let coarse = |coarse: f64| Entry { coarse, ..entry(1e-15, 1e-15) };
        assert!(coarse(1e-15 + 0.999 * FLOOR).steps_agree());
        assert!(!coarse(1e-15 + 1.001 * FLOOR).steps_agree());
        assert!(!coarse(1e-15 - 1.001 * FLOOR).steps_agree());
    }

    // the small entry misses by less energy but by more of its bound
    #[test]
    fn worst_entry_in_both_orders() {
        let large = entry(20e-15 * 1.04, 20e-15);
        let small = entry(0.1e-15 + 0.9 * FLOOR, 0.1e-15);
        assert!(large.error() > small.error());
        assert_eq!(worst([&large, &small]), Some(&small));
        assert_eq!(worst([&small, &large]), Some(&small));
        assert_eq!(worst(Vec::<&Entry>::new()), None);
        let first = Entry { group: "A when B".to_string(), ..entry(10e-15 * 1.02, 10e-15) };
        let second = entry(20e-15 * 1.02, 20e-15);
        assert_eq!(worst([&first, &second]).unwrap().group, "A when B");
        assert_eq!(worst([&second, &first]).unwrap().group, "A");
    }

    #[test]
    fn largest_state_in_both_orders() {
        assert_eq!(largest(&[-1e-15, 2e-15]).unwrap(), 2e-15);
        assert_eq!(largest(&[2e-15, -1e-15]).unwrap(), 2e-15);
        assert_eq!(largest(&[-3e-15, -1e-15]).unwrap(), -1e-15);
        assert!(largest(&[]).is_err());
        assert!(largest(&[1e-15, f64::NAN]).is_err());
        assert!(largest(&[f64::NAN, 1e-15]).is_err());
    }

    #[test]
    fn points_sit_in_the_middle_of_their_interval() {
        let index = [1.0, 4.0, 16.0, 64.0];
        assert_eq!(middle(&index, Interval::At(0)).unwrap(), 2.0);
        assert_eq!(middle(&index, Interval::At(1)).unwrap(), 8.0);
        assert_eq!(middle(&index, Interval::Last).unwrap(), 32.0);
        assert!(middle(&index, Interval::At(3)).is_err());
        assert!(middle(&[1.0], Interval::Last).is_err());
        assert!(middle(&[2.0, 1.0], Interval::Last).is_err());
        assert_eq!(along(&index, &[0.0, 3.0, 6.0, 9.0], 10.0).unwrap(), 4.5);
        assert_eq!(along(&index, &[0.0, 3.0, 6.0, 9.0], 64.0).unwrap(), 9.0);
        assert_eq!(along(&index, &[0.0, 3.0, 6.0, 9.0], 1.0).unwrap(), 0.0);
        assert!(along(&index, &[0.0, 3.0, 6.0, 9.0], 65.0).is_err());
        assert!(along(&index, &[0.0, 3.0], 2.0).is_err());
    }

    fn nand2_logic() -> Logic {
        Logic { inputs: vec!["A", "B"], outputs: vec![true, true, true, false] }
    }

    #[test]
    fn logic_gives_the_moving_and_the_holding_states() {
        let logic = nand2_logic();
        assert_eq!(logic.moving("A"), vec![(vec![("B", true)], false)]);
        assert_eq!(logic.holding("A"), vec![vec![("B", false)]]);
        let spec = catalogue::find(NAND2).unwrap();
        let wanted = expected(&logic, &spec);
        let described: Vec<(&str, Option<&str>, bool)> = wanted.iter().map(|expected| (expected.pin, expected.when.as_deref(), expected.input)).collect();
        assert_eq!(described, [("A", None, false), ("A", Some("!B"), true), ("B", None, false), ("B", Some("!A"), true)]);

        // an exclusive or has one conditional group per state and no default, and never holds
        let xor = Logic { inputs: vec!["A", "B"], outputs: vec![false, true, true, false] };
        let spec = catalogue::find("sky130_fd_sc_hd__xor2_1").unwrap();
        let described: Vec<(&str, Option<String>, bool)> = expected(&xor, &spec).into_iter().map(|expected| (expected.pin, expected.when, expected.input)).collect();
        assert_eq!(described[..2], [("A", Some("!B".to_string()), false), ("A", Some("B".to_string()), false)]);
        assert_eq!(described.len(), 4);

        // a multiplexer's data input moves the output in two states of one sense
        let mux = Logic { inputs: vec!["A0", "A1", "S"], outputs: (0..8).map(|vector: usize| if vector & 1 == 1 { vector & 2 == 0 } else { vector & 4 == 0 }).collect() };
        let spec = catalogue::find("sky130_fd_sc_hd__mux2i_1").unwrap();
        let a0: Vec<Expected> = expected(&mux, &spec).into_iter().filter(|expected| expected.pin == "A0").collect();
        assert_eq!(a0.len(), 5, "{a0:?}");
        assert_eq!(a0[0].when, None);
        assert_eq!(a0[0].states.len(), 2);
        assert!(a0[3].input && a0[4].input);
    }

    #[test]
    fn when_names_every_side_input_once() {
        let inputs = ["A1", "A2", "B1"];
        assert_eq!(side_of("!B1&A2", &inputs, "A1"), Ok(vec![("A2", true), ("B1", false)]));
        for (text, reason) in [
            ("A2", "leaves side inputs of A1 open"),
            ("A2&!A2", "names A2 twice"),
            ("A1&A2", "names \"A1\", which is no side input of A1"),
            ("A2&C", "names \"C\""),
            ("", "names \"\""),
        ] {
            let error = side_of(text, &inputs, "A1").unwrap_err();
            assert!(error.contains(reason), "{text}: {error}");
        }
    }

    const UNITS: &str = "time_unit : \"1ns\";\nvoltage_unit : \"1V\";\ncapacitive_load_unit (1, \"pf\");\n";

    fn output_group(related: &str, when: &str, rise: &str) -> String {
        let table = |name: &str, values: &str| {
            format!("{name} (\"p\") {{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); values (\"{values}\", \"{values}\"); }}\n")
        };
        format!("internal_power () {{ related_pin : \"{related}\"; {when}\n{}{}}}\n", table("rise_power", rise), table("fall_power", "0.001, 0.002"))
    }

    fn input_group(when: &str) -> String {
        format!(
            "internal_power () {{ when : \"{when}\";\nrise_power (\"q\") {{ index_1 (\"0.01, 0.1\"); values (\"-0.004, -0.003\"); }}\nfall_power (\"q\") {{ index_1 (\"0.01, 0.1\"); values (\"0.005, 0.006\"); }}\n}}\n"
        )
    }

    fn library(units: &str, a: &str, y: &str) -> String {
        format!(
            "library (\"case\") {{\n{units}cell (\"{NAND2}\") {{\n\
             pin (\"A\") {{ direction : input;\n{a}}}\n\
             pin (\"B\") {{ direction : input;\n{}}}\n\
             pin (\"Y\") {{ direction : output;\n{y}{}}}\n}}\n}}\n",
            input_group("!A"),
            output_group("B", "", "0.01, 0.02")
        )
    }

    fn good() -> String {
        library(UNITS, &input_group("!B"), &output_group("A", "", "0.01, 0.02"))
    }

    fn read(text: &str) -> Written {
        let mut cells = read_library(text, "case.lib").unwrap();
        assert_eq!(cells.len(), 1);
        cells.pop().unwrap().unwrap()
    }

    #[test]
    fn good_library_gives_every_group_in_its_units() {
        let cell = read(&good());
        assert_eq!(cell.problems, Vec::<String>::new());
        assert_eq!(cell.units, Units { seconds: 1e-9, farads: 1e-12, joules: 1e-12 });
        assert_eq!(cell.outputs.len(), 2);
        assert_eq!(cell.inputs.len(), 2);
        assert_eq!(cell.outputs[0].pin, "A");
        assert_eq!(cell.outputs[0].rise.values[1], vec![0.01, 0.02]);
        assert_eq!(cell.inputs[0].when, "!B");
        assert_eq!(cell.inputs[0].rise, vec![-0.004, -0.003]);
        let (found, problems) = matched(&cell, &expected(&nand2_logic(), &catalogue::find(NAND2).unwrap()), &catalogue::find(NAND2).unwrap());
        assert_eq!(problems, Vec::<String>::new());
        assert!(found.iter().all(Option::is_some));

        let femto = good().replace("capacitive_load_unit (1, \"pf\");", "capacitive_load_unit (1, \"ff\");").replace("voltage_unit : \"1V\";", "voltage_unit : \"1mV\";");
        assert_eq!(read(&femto).units.joules, 1e-15 * 1e-6);
    }

    #[test]
    fn garbled_groups_fail() {
        let problems = |a: &str, y: &str| read(&library(UNITS, a, y)).problems;
        let found = problems(&input_group("!B"), &output_group("A", "", "0.01, x"));
        assert!(found[0].contains("values holds \"x\", not a finite number"), "{found:?}");
        let found = problems(&input_group("!B"), &output_group("A", "", "0.01"));
        assert!(found[0].contains("row 1 has 1 values for 2 points of index_2"), "{found:?}");
        let found = problems(&input_group("!B"), &output_group("A", "", "0.01, 0.02").replace("rise_power", "rise_energy"));
        assert!(found[0].contains("no rise_power group"), "{found:?}");
        let found = problems(&input_group("!B"), &output_group("A", "", "0.01, 0.02").replace("related_pin : \"A\";", ""));
        assert!(found[0].contains("no attribute related_pin"), "{found:?}");
        let found = problems(&input_group("!B").replace("when : \"!B\";", ""), &output_group("A", "", "0.01, 0.02"));
        assert!(found[0].contains("no attribute when"), "{found:?}");
        let found = problems(&input_group("!B").replace("values (\"-0.004, -0.003\")", "values (\"-0.004\")"), &output_group("A", "", "0.01, 0.02"));
        assert!(found[0].contains("1 and 2 values for 2 slews"), "{found:?}");

        for (units, reason) in [
            ("voltage_unit : \"1V\";\ncapacitive_load_unit (1, \"pf\");\n", "no attribute time_unit"),
            ("time_unit : \"1ns\";\ncapacitive_load_unit (1, \"pf\");\n", "no attribute voltage_unit"),
            ("time_unit : \"1ns\";\nvoltage_unit : \"1kV\";\ncapacitive_load_unit (1, \"pf\");\n", "voltage_unit 1kV is not a count of V, mV"),
            ("time_unit : \"1ns\";\nvoltage_unit : \"1V\";\n", "no capacitive_load_unit"),
        ] {
            let error = read_library(&library(units, "", ""), "case.lib").unwrap_err();
            assert!(error.0.contains(reason), "{units}: {error}");
        }
        assert!(read_library("library (\"case\") {\n", "case.lib").is_err());
    }

    #[test]
    fn missing_and_unexpected_groups_fail() {
        let spec = catalogue::find(NAND2).unwrap();
        let wanted = expected(&nand2_logic(), &spec);
        let check = |a: &str, y: &str| matched(&read(&library(UNITS, a, y)), &wanted, &spec).1;

        let found = check("", &output_group("A", "", "0.01, 0.02"));
        assert_eq!(found, [format!("{NAND2}: no internal_power of pin A when !B")]);
        let found = check(&input_group("!B"), "");
        assert_eq!(found, [format!("{NAND2}: no internal_power of pin Y related to A without when")]);
        let found = check(&input_group("B"), &output_group("A", "", "0.01, 0.02"));
        assert_eq!(found.len(), 2, "{found:?}");
        assert!(found[1].contains("internal_power of A when \"B\" is no side state in which A holds the output"), "{found:?}");
        let found = check(&input_group("!B"), &(output_group("A", "", "0.01, 0.02") + &output_group("A", "when : \"B\";", "0.01, 0.02")));
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains("internal_power related to A when \"B\" stands for no arc"), "{found:?}");
        let found = check(&(input_group("!B") + &input_group("!B")), &output_group("A", "", "0.01, 0.02"));
        assert_eq!(found, [format!("{NAND2}: 2 internal_power groups of pin A when !B")]);
    }

    #[test]
    fn ramp_corners_lie_off_both_grids() {
        for (earliest, durations, step) in [(50e-12, [16.7e-12, 16.7e-12], 0.42e-12), (50e-12, [2.5e-9, 2.4e-9], 1e-12), (1.35e-9, [0.1e-9, 0.1e-9], 1e-12)] {
            let steps = [step, step / 2.0];
            let start = placed(earliest, &durations, &steps).unwrap();
            assert!(start >= earliest && start < earliest + 4.0 * step, "{start:e}");
            for grid in steps {
                for corner in [start, start + durations[0], start + durations[1]] {
                    assert!(grid_distance(corner, grid) >= GRID_MARGIN - 1e-9, "{corner:e} on {grid:e}");
                }
            }
        }
        assert!(placed(50e-12, &[0.0], &[1e-12]).is_err());
        assert!(placed(50e-12, &[], &[1e-12]).is_err());
        assert!(placed(50e-12, &[1e-12], &[]).is_err());
    }

    fn schedule() -> Schedule {
        Schedule { rise: 1e-10, fall: 1e-10, start: 5e-11, stop: 2e-9, step: 1e-12 }
    }

    #[test]
    fn deck_gives_every_state_a_rising_and_a_falling_copy() {
        let spec = catalogue::find(NAND2).unwrap();
        let ports: Vec<String> = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec();
        let states = vec![vec![("B", true)], vec![("B", false)]];
        let outputs = vec![(true, false), (true, true)];
        let deck = Deck { spec: &spec, pin: "A", states: &states, outputs: &outputs, subcircuit: Subcircuit { name: "verify_nand2", ports: &ports }, load: 5e-15, schedule: schedule() };
        let text = deck.body().unwrap();
        assert!(text.contains("\nvin_rise in_rise 0 pwl(0 0 5e-11 0 1.5e-10 1.8)\nvin_fall in_fall 0 pwl(0 1.8 5e-11 1.8 1.5e-10 0)\n"), "{text}");
        assert!(text.contains("\nx_rise_0 in_rise s_b_rise_0 vgnd vgnd vpwr_rise_0 vpwr_rise_0 y_rise_0 verify_nand2\nc_rise_0 y_rise_0 0 5e-15\n"), "{text}");
        assert!(text.contains("\nx_fall_1 in_fall s_b_fall_1 vgnd vgnd vpwr_fall_1 vpwr_fall_1 y_fall_1 verify_nand2\n"), "{text}");
        assert!(text.contains("\nvvpwr_fall_0 vpwr_fall_0 0 1.8\n") && text.contains("\nvs_b_rise_0 s_b_rise_0 0 1.8\n") && text.contains("\nvs_b_fall_1 s_b_fall_1 0 0\n"), "{text}");

        // the moving state ends where its output settles, the holding one 1 ns after its ramp
        assert!(text.contains("meas tran ts_rise_0 when v(y_rise_0)=1.800000e-3 cross=LAST\nlet te_rise_0 = ts_rise_0\nif te_rise_0 < 1.5e-10\n  let te_rise_0 = 1.5e-10\nend\n"), "{text}");
        assert!(text.contains("meas tran ts_fall_0 when v(y_fall_0)=1.798200e0 cross=LAST\n"), "{text}");
        assert!(text.contains("let te_rise_1 = 1.15e-9\n") && !text.contains("ts_rise_1"), "{text}");
        assert!(text.contains("meas tran q_rise_0 integ i(vvpwr_rise_0) from=0 to=$&te_rise_0\n"), "{text}");
        assert!(text.contains("meas tran p_fall_1 avg i(vvpwr_fall_1) from=0 to=5e-11\n"), "{text}");
        assert!(text.contains("\nprint e_p_rise_0 e_te_rise_0 e_q_rise_0 e_ye_rise_0 e_yz_rise_0 e_yb_rise_0 e_p_fall_0 "), "{text}");
        assert!(text.contains("\ntran 1e-12 2.001"), "{text}");
        assert_eq!(deck.names().len(), 24);
        assert_eq!(deck.names()[6], "e_p_fall_0");

        let odd: Vec<String> = ["A", "C", "VGND", "VPWR", "Y"].map(String::from).to_vec();
        let garbled = Deck { subcircuit: Subcircuit { name: "x", ports: &odd }, ..deck };
        assert!(garbled.body().unwrap_err().0.contains("port C is neither a rail"));
        let short = vec![(true, false)];
        let garbled = Deck { outputs: &short, subcircuit: Subcircuit { name: "x", ports: &ports }, ..garbled };
        assert!(garbled.body().unwrap_err().0.contains("1 output levels for 2 states"));
    }

    // 1 pC drawn at 1.8 V is 1.8 pJ; the rising output also charges 10 fF to 1.8 V
    #[test]
    fn energies_take_leakage_and_the_rising_load_out() {
        let states = vec![vec![]];
        let outputs = vec![(true, false)];
        let schedule = schedule();
        let copies = Copies { outputs: &outputs, states: &states, load: 10e-15, schedule: &schedule };
        let levels = Levels { threshold_rise: 50.0, threshold_fall: 50.0 };
        let origin = Path::new("case.sp");
        // p, te, q, ye, yz, yb for the rising copy, then the falling one
        let values = [-1e-9, 0.4e-9, -1e-12, 0.0, 0.0, VDD, -2e-9, 0.6e-9, -2e-12, VDD * 0.999, VDD, 0.0];
        let found = energies(&copies, &levels, &values, origin).unwrap();
        let (low, high) = (VDD * 1e-9, VDD * 2e-9);
        let rise = VDD * 1e-12 - low * 1e-10 - high * (0.4e-9 - 1e-10);
        let fall = VDD * 2e-12 - high * 1e-10 - low * (0.6e-9 - 1e-10) - 10e-15 * VDD * VDD * 0.999;
        assert!((found[0].rise - rise).abs() < 1e-24, "{found:?} {rise:e}");
        assert!((found[0].fall - fall).abs() < 1e-24, "{found:?} {fall:e}");

        let mut unsettled = values;
        unsettled[10] = VDD - 2e-3;
        let error = energies(&copies, &levels, &unsettled, origin).unwrap_err();
        assert!(error.0.contains("the fall copy of state  stands at 1.798000 V at the end of the run"), "{error}");
        let mut early = values;
        early[1] = 0.1e-9;
        assert!(energies(&copies, &levels, &early, origin).unwrap_err().0.contains("window of state  ends at"));
        assert!(energies(&copies, &levels, &values[..11], origin).is_err());
    }

    #[test]
    fn reasons_begin_with_the_energy_misses() {
        let outcome = Outcome {
            entries: vec![
                entry(10e-15 * 1.2, 10e-15),
                entry(10e-15 * 1.1, 10e-15),
                Entry { coarse: 1e-15 + 2.0 * FLOOR, ..entry(1e-15, 1e-15) },
            ],
            problems: vec!["case.lib:3: cell (x): no internal_power\nsecond line".to_string()],
        };
        let reasons = reasons(&outcome);
        assert_eq!(reasons.len(), 3, "{reasons:?}");
        assert!(reasons[0].starts_with(&format!("energy at tt_svt_b00 {NAND2}: 2 of 3 entries beyond 5% or 0.05 fJ, worst tt_svt_b00 {NAND2} A rise_power at 0.1000 ns 5.0000 fF")), "{reasons:?}");
        assert!(reasons[1].starts_with("step at "), "{reasons:?}");
        assert_eq!(reasons[2], "case.lib:3: cell (x): no internal_power");
        assert_eq!(self::reasons(&Outcome::default()), ["no energy was compared"]);
        let table = summary(&outcome.entries);
        assert_eq!(table.lines().count(), 2, "{table}");
        assert!(table.lines().nth(1).unwrap().ends_with("fail"), "{table}");
    }
}
