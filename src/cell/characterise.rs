use std::path::PathBuf;

use rayon::prelude::*;

use crate::cell::catalogue::{Arc, CellSpec, POWER, Unate, when};
use crate::cell::logic::{self, TruthTable};
use crate::cell::measure::{self, Edge, Source, gmin_agree};
use crate::error::{Result, error};
use crate::fail;
use crate::kit::header::Header;
use crate::spice::deck;
use crate::spice::pool::{Pool, Session};
use crate::spice::worker::Vectors;

pub const TEMPLATE: &str = include_str!("../../decks/cell.sp");
pub const LIGHTEST_LOAD: f64 = 0.5e-15;
// a ramp corner on the print grid stopped runs with "Timestep too small", so the ramp starts 0.3 ps off it
pub const START: f64 = 20.3e-12;
pub const SLEWS_A_SESSION: usize = 5;
pub const SEARCH_STEPS: usize = 16;
pub const SEARCH_BISECTIONS: usize = 30;
pub const SEARCH_RATIO: f64 = 1.01;
pub const STEP_FRACTION: f64 = 0.2;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub lower_rise: f64,
    pub lower_fall: f64,
    pub upper_rise: f64,
    pub upper_fall: f64,
}

impl Thresholds {
    pub fn from_header(header: &Header) -> Thresholds {
        Thresholds {
            input_rise: header.input_threshold_pct_rise,
            input_fall: header.input_threshold_pct_fall,
            output_rise: header.output_threshold_pct_rise,
            output_fall: header.output_threshold_pct_fall,
            lower_rise: header.slew_lower_threshold_pct_rise,
            lower_fall: header.slew_lower_threshold_pct_fall,
            upper_rise: header.slew_upper_threshold_pct_rise,
            upper_fall: header.slew_upper_threshold_pct_fall,
        }
    }

    fn input(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.input_rise,
            Edge::Fall => self.input_fall,
        }
    }

    fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }

    fn slew(&self, edge: Edge) -> (f64, f64) {
        match edge {
            Edge::Rise => (self.lower_rise, self.upper_rise),
            Edge::Fall => (self.lower_fall, self.upper_fall),
        }
    }

    fn full_swing(&self, slew: f64, edge: Edge) -> f64 {
        let (lower, upper) = self.slew(edge);
        slew / ((upper - lower) / 100.0)
    }
}

#[derive(Debug, Clone)]
pub struct Setup {
    pub cell: CellSpec,
    pub corner: String,
    pub preamble: String,
    pub devices: Option<PathBuf>,
    pub netlist: PathBuf,
    pub ports: Vec<String>,
    pub vdd: f64,
    pub temp: f64,
    pub thresholds: Thresholds,
    pub max_transition: f64,
    pub slews: Vec<f64>,
}

pub fn geometric_index(points: &[f64]) -> Result<Vec<f64>> {
    if points.len() < 2 {
        fail!("an index needs at least two points, got {}", points.len());
    }
    let mut index = Vec::with_capacity(2 * points.len() - 1);
    for pair in points.windows(2) {
        if !(pair[0] > 0.0) || !(pair[1] > pair[0]) {
            fail!("index points {} and {} are not positive and rising", pair[0], pair[1]);
        }
        index.push(pair[0]);
        index.push((pair[0] * pair[1]).sqrt());
    }
    index.push(points[points.len() - 1]);
    Ok(index)
}

pub fn geometric_points(first: f64, last: f64, count: usize) -> Result<Vec<f64>> {
    if count < 2 || !(first > 0.0) || !(last > first) {
        fail!("cannot space {count} points from {first} to {last}");
    }
    let ratio = (last / first).powf(1.0 / (count - 1) as f64);
    Ok((0..count).map(|index| if index + 1 == count { last } else { first * ratio.powi(index as i32) }).collect())
}

fn node(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

impl Setup {
    fn deck(&self, purpose: &str, body: &str) -> Result<String> {
        let devices = match &self.devices {
            Some(path) => format!(".include \"{}\"", path.display()),
            None => String::new(),
        };
        deck::fill(
            TEMPLATE,
            "decks/cell.sp",
            &[
                ("cell", self.cell.name.to_string()),
                ("corner", self.corner.clone()),
                ("purpose", purpose.to_string()),
                ("preamble", self.preamble.trim_end().to_string()),
                ("devices", devices),
                ("netlist", self.netlist.display().to_string()),
                ("temp", self.temp.to_string()),
                ("body", body.trim_end().to_string()),
            ],
        )
    }

    fn rail(&self, pin: &str) -> Option<f64> {
        POWER.iter().find(|(name, _)| *name == pin).map(|(_, high)| if *high { self.vdd } else { 0.0 })
    }

    fn instance(&self, copy: &str, rails: &str, inputs: &str, output: &str) -> Result<String> {
        let mut line = format!("x{copy}");
        for port in &self.ports {
            let net = if self.rail(port).is_some() {
                format!("{}{rails}", node(port))
            } else if self.cell.inputs.contains(&port.as_str()) {
                format!("{}{inputs}", node(port))
            } else if port == self.cell.output {
                format!("{}{output}", node(port))
            } else {
                fail!("{}: port {port} is neither a rail, an input nor the output", self.cell.name);
            };
            line.push(' ');
            line.push_str(&net);
        }
        line.push(' ');
        line.push_str(self.cell.name);
        Ok(line)
    }

    fn rails(&self, suffix: &str) -> String {
        POWER
            .iter()
            .map(|(pin, high)| format!("v{0}{suffix} {0}{suffix} 0 {1}\n", node(pin), if *high { self.vdd } else { 0.0 }))
            .collect()
    }

    // the sources of the rails at VDD, whose currents carry every joule the copy draws
    pub fn supply_names(&self, copy: usize) -> Vec<String> {
        POWER.iter().filter(|(_, high)| *high).map(|(pin, _)| format!("i(v{}_{copy})", node(pin))).collect()
    }

    // every copy has rails of its own, so that its supply current is its alone
    fn timing_body(&self, arc: &Arc, side: &[(&str, bool)], loads: &[f64]) -> Result<String> {
        let mut body = String::new();
        for pin in &self.cell.inputs {
            if *pin == arc.input {
                body.push_str(&format!("v{0} {0} 0 pwl(0 0 1 0)\n", node(pin)));
            } else {
                let Some((_, level)) = side.iter().find(|(name, _)| name == pin) else {
                    fail!("{}: side state {side:?} leaves input {pin} undriven", self.cell.name);
                };
                body.push_str(&format!("v{0} {0} 0 {1}\n", node(pin), if *level { self.vdd } else { 0.0 }));
            }
        }
        for (copy, load) in loads.iter().enumerate() {
            let rails = format!("_{copy}");
            body.push_str(&self.rails(&rails));
            body.push_str(&self.instance(&copy.to_string(), &rails, "", &copy.to_string())?);
            body.push('\n');
            if *load > 0.0 {
                body.push_str(&format!("cload{copy} {}{copy} 0 {}\n", node(self.cell.output), number(*load)));
            }
        }
        Ok(body)
    }

    // the corners as written to the source, so that crossings taken from them match the run
    pub fn ramp(&self, slew: f64, edge: Edge) -> Result<(f64, f64)> {
        let full = self.thresholds.full_swing(slew, edge);
        Ok((written(START)?, written(START + full)?))
    }

    fn ramp_command(&self, pin: &str, slew: f64, edge: Edge) -> Result<String> {
        let (start, end) = self.ramp(slew, edge)?;
        let (from, to) = match edge {
            Edge::Rise => (0.0, self.vdd),
            Edge::Fall => (self.vdd, 0.0),
        };
        Ok(format!(
            "alter @v{}[pwl] = [ 0 {from} {} {from} {} {to} 1 {to} ]",
            node(pin),
            number(start),
            number(end)
        ))
    }
}

fn written(value: f64) -> Result<f64> {
    number(value).parse().map_err(|_| error(format!("{value:e} s does not survive its own formatting")))
}

// a run that takes this many points has cut its step far below the print step
pub const COUNT_MULTIPLE: usize = 4;
pub const COUNT_MARGIN: usize = 100;

pub fn count_limit(stop: f64, step: f64) -> Result<usize> {
    if !(stop.is_finite() && step.is_finite() && stop > 0.0 && step > 0.0) {
        fail!("no count limit for a run to {stop:e} s in steps of {step:e} s");
    }
    Ok(COUNT_MULTIPLE * (stop / step).round() as usize + COUNT_MARGIN)
}

pub fn stop_command(after: f64, vector: &str, edge: Edge, level: f64) -> String {
    let sense = match edge {
        Edge::Rise => '>',
        Edge::Fall => '<',
    };
    format!("stop when time > {} when {vector} {sense} {}", number(after), number(level))
}

#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub step: f64,
    pub stop: f64,
    pub limit: usize,
    pub condition: Option<String>,
}

impl Run {
    pub fn new(step: f64, stop: f64) -> Result<Run> {
        Ok(Run { step, stop, limit: count_limit(stop, step)?, condition: None })
    }

    pub fn commands(&self) -> Vec<String> {
        let mut commands = vec![format!("stop after {}", self.limit)];
        commands.extend(self.condition.clone());
        commands.push(format!("tran {0} {1} 0 {0}", number(self.step), number(self.stop)));
        commands
    }

    // a kept circuit still holds the stop conditions of earlier jobs, so they go first
    pub fn take(&self, session: &mut Session, names: &[&str]) -> Result<Vectors> {
        session.clear_stops();
        for command in self.commands() {
            session.command(command);
        }
        let vectors = session.take(names)?;
        self.check(vectors.get("time")?)?;
        Ok(vectors)
    }

    pub fn check(&self, time: &[f64]) -> Result<()> {
        let Some(last) = time.last() else {
            fail!("the run returned no time points");
        };
        if time.len() >= self.limit {
            fail!("the run reached its count limit of {} points at {last:e} s", self.limit);
        }
        if let Some(condition) = &self.condition {
            if !(*last < self.stop - 0.5 * self.step) {
                fail!("the run reached its stop time of {:e} s without meeting its condition ({condition})", self.stop);
            }
        }
        Ok(())
    }
}

fn output_edge(arc: &Arc, input: Edge) -> Edge {
    match (arc.unate, input) {
        (Unate::Positive, edge) => edge,
        (Unate::Negative, Edge::Rise) => Edge::Fall,
        (Unate::Negative, Edge::Fall) => Edge::Rise,
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub delay: f64,
    pub slew: f64,
    pub energy: Option<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Ending {
    LastCrossing,
    StopTime,
    Settled,
}

// the supply power of each copy with the switching input held low and held high
#[derive(Debug, Clone, PartialEq)]
pub struct Quiescent {
    pub low: Vec<f64>,
    pub high: Vec<f64>,
}

impl Quiescent {
    pub fn before_and_after(&self, copy: usize, input_edge: Edge) -> Result<[f64; 2]> {
        let (Some(low), Some(high)) = (self.low.get(copy), self.high.get(copy)) else {
            fail!("no quiescent power for copy {copy} of {} and {}", self.low.len(), self.high.len());
        };
        Ok(match input_edge {
            Edge::Rise => [*low, *high],
            Edge::Fall => [*high, *low],
        })
    }
}

#[derive(Debug, Clone, Copy)]
pub struct Energy<'a> {
    pub loads: &'a [f64],
    pub quiescent: &'a Quiescent,
}

pub struct Transient<'a> {
    pub setup: &'a Setup,
    pub arc: &'a Arc,
    pub input_edge: Edge,
    pub step: f64,
    pub settle: f64,
    pub scale: f64,
    pub ending: Ending,
    pub energy: Option<Energy<'a>>,
}

pub const SETTLE: f64 = 3.0;
pub const SEARCH_SETTLE: f64 = 8.0;
pub const GROUP_SIZE: usize = 5;
pub const PROBE_STEP: f64 = 0.2e-12;
pub const SETTLE_MARGIN: f64 = 100e-12;
pub const LARGEST_STEP: f64 = 5e-12;
pub const CAPACITANCE_STEP: f64 = 1e-12;

// a copy has settled when it stands within this share of the supply from its rail
pub const SETTLED_SHARE: f64 = 0.001;

// a settled run ends once its heaviest copy has settled, so its stop time is only a bound
pub const SETTLED_STRETCH: f64 = 3.0;

// the energy of an input switching with the output held is taken to this long after its ramp,
// by the product and by verify alike, because internal nodes go on charging slowly for far longer
pub const HOLD_SPAN: f64 = 1e-9;

// an input's energy with the output held is a small charge that its own ramp moves, so the run
// resolves the ramp in forty steps as well as keeping the group's step
pub const HOLD_RAMP_STEPS: f64 = 40.0;

fn rail_of(edge: Edge, vdd: f64) -> f64 {
    match edge {
        Edge::Rise => vdd,
        Edge::Fall => 0.0,
    }
}

pub fn settled(output: &[f64], rail: f64, vdd: f64, what: &str) -> Result<()> {
    let Some(last) = output.last() else {
        fail!("{what} has no samples");
    };
    if !((last - rail).abs() <= SETTLED_SHARE * vdd) {
        fail!("{what} stands at {last:.6} V at the end of the run, not within {}% of the supply from {rail} V, so it has not settled", SETTLED_SHARE * 100.0);
    }
    Ok(())
}

// the time the output last enters the band within the settled share of the supply from its rail,
// or the first sample where it never leaves it
pub fn settling_time(time: &[f64], output: &[f64], rail: f64, vdd: f64) -> Result<f64> {
    if time.len() != output.len() || time.is_empty() {
        fail!("{} output samples for {} time points", output.len(), time.len());
    }
    let band = SETTLED_SHARE * vdd;
    let outside = |value: f64| !((value - rail).abs() <= band);
    if outside(output[output.len() - 1]) {
        fail!("the output stands at {:.6} V at the end of the run, not within {}% of the supply from {rail} V, so it has not settled", output[output.len() - 1], SETTLED_SHARE * 100.0);
    }
    let Some(last) = (0..output.len()).rev().find(|at| outside(output[*at])) else {
        return Ok(time[0]);
    };
    let (before, after) = ((output[last] - rail).abs(), (output[last + 1] - rail).abs());
    let share = (before - band) / (before - after);
    Ok(time[last] + share * (time[last + 1] - time[last]))
}

pub fn value_at(time: &[f64], wave: &[f64], at: f64) -> Result<f64> {
    if time.len() != wave.len() || time.is_empty() || !(at >= time[0] && at <= time[time.len() - 1]) {
        fail!("no sample of a record of {} points from {:e} s covers {at:e} s", time.len(), time.first().copied().unwrap_or(f64::NAN));
    }
    let high = time.partition_point(|point| *point < at).clamp(1, time.len() - 1);
    let low = high - 1;
    if time[high] == time[low] {
        return Ok(wave[high]);
    }
    Ok(wave[low] + (wave[high] - wave[low]) * (at - time[low]) / (time[high] - time[low]))
}

// current out of the rail sources at VDD into the cell, summed at each sample
pub fn drawn_current(vectors: &Vectors, names: &[String]) -> Result<Vec<f64>> {
    let length = vectors.get("time")?.len();
    let mut drawn = vec![0.0; length];
    for name in names {
        let current = vectors.get(name)?;
        if current.len() != length {
            fail!("{name} has {} samples for {length} time points", current.len());
        }
        for (total, amps) in drawn.iter_mut().zip(current) {
            *total -= amps;
        }
    }
    Ok(drawn)
}

// the energy drawn from the supplies from the start of the record to its end, less the leakage
// of the state before and after the input's threshold crossing, less what the supply put on the load
pub fn internal_energy(time: &[f64], drawn: &[f64], vdd: f64, crossing: f64, end: f64, leakage: [f64; 2], load_charge: f64) -> Result<f64> {
    let Some(first) = time.first() else {
        fail!("an energy needs a record with time points");
    };
    if !(crossing > *first && crossing < end) {
        fail!("the input crosses its threshold at {crossing:e} s, outside the window from {first:e} to {end:e} s");
    }
    if !(leakage.iter().all(|power| power.is_finite()) && load_charge.is_finite()) {
        fail!("leakage {leakage:?} W or load charge {load_charge:e} C is not finite");
    }
    let supplied = vdd * measure::charge(time, drawn, *first, end)?;
    let leaked = leakage[0] * (crossing - first) + leakage[1] * (end - crossing);
    Ok(supplied - leaked - vdd * load_charge)
}

impl Transient<'_> {
    fn stop(&self, slew: f64) -> f64 {
        START + self.setup.thresholds.full_swing(slew, self.input_edge) + self.settle
    }

    // the stop waits for the ramp's end, because a light copy's output may move before
    // the input's threshold. Its time sets a breakpoint, so it is the end as written to
    // the source, which already has a breakpoint there.
    pub fn plan(&self, slew: f64, copies: usize) -> Result<Run> {
        if copies == 0 {
            fail!("a run needs at least one copy");
        }
        let setup = self.setup;
        let mut run = Run::new(self.step(slew), self.stop(slew))?;
        let edge = output_edge(self.arc, self.input_edge);
        let level = match self.ending {
            Ending::StopTime => return Ok(run),
            Ending::LastCrossing => {
                let (lower, upper) = setup.thresholds.slew(edge);
                let last = match edge {
                    Edge::Rise => upper,
                    Edge::Fall => lower,
                };
                setup.vdd * last / 100.0
            }
            Ending::Settled => match edge {
                Edge::Rise => setup.vdd * (1.0 - SETTLED_SHARE),
                Edge::Fall => setup.vdd * SETTLED_SHARE,
            },
        };
        let (_, ramp_end) = setup.ramp(slew, self.input_edge)?;
        let heaviest = format!("v({}{})", node(setup.cell.output), copies - 1);
        run.condition = Some(stop_command(ramp_end, &heaviest, edge, level));
        Ok(run)
    }

    // the step resolves the input ramp as well as the fastest output edge, because a
    // heavy load's slow output hides a coarse ramp only partly
    pub fn step(&self, slew: f64) -> f64 {
        self.scale * self.step.min(slew * STEP_FRACTION)
    }

    pub fn run(&self, session: &mut Session, slew: f64, copies: usize) -> Result<Vec<Point>> {
        let setup = self.setup;
        let energy = match (self.ending, self.energy) {
            (Ending::Settled, Some(energy)) if energy.loads.len() == copies => Some(energy),
            (Ending::Settled, Some(energy)) => fail!("{} loads were given for {copies} copies", energy.loads.len()),
            (Ending::Settled, None) => fail!("a settled run needs the loads and the quiescent power of its copies"),
            _ => None,
        };
        let run = self.plan(slew, copies)?;
        session.command(setup.ramp_command(self.arc.input, slew, self.input_edge)?);
        let outputs: Vec<String> = (0..copies).map(|copy| format!("v({}{copy})", node(setup.cell.output))).collect();
        let supplies: Vec<Vec<String>> = (0..copies).map(|copy| setup.supply_names(copy)).collect();
        let mut names: Vec<&str> = vec!["time"];
        names.extend(outputs.iter().map(String::as_str));
        if energy.is_some() {
            names.extend(supplies.iter().flatten().map(String::as_str));
        }
        let vectors = run.take(session, &names)?;
        self.measure(&vectors, slew, &outputs, &supplies, energy)
    }

    fn measure(&self, vectors: &Vectors, slew: f64, outputs: &[String], supplies: &[Vec<String>], energy: Option<Energy>) -> Result<Vec<Point>> {
        let setup = self.setup;
        let time = vectors.get("time")?;
        let ramp = setup.ramp(slew, self.input_edge)?;
        let edge = output_edge(self.arc, self.input_edge);
        let (lower, upper) = setup.thresholds.slew(edge);
        outputs
            .par_iter()
            .enumerate()
            .map(|(copy, name)| {
                let output = vectors.get(name)?;
                let delay = measure::ramp_delay(
                    time,
                    output,
                    setup.vdd,
                    ramp,
                    self.input_edge,
                    edge,
                    setup.thresholds.input(self.input_edge),
                    setup.thresholds.output(edge),
                )?;
                let slew = measure::slew(time, output, setup.vdd, edge, lower, upper, START)?;
                let energy = match energy {
                    Some(energy) => {
                        let rail = rail_of(edge, setup.vdd);
                        settled(output, rail, setup.vdd, &format!("copy {copy} ({name})"))?;
                        let end = settling_time(time, output, rail, setup.vdd)?.max(ramp.1);
                        let drawn = drawn_current(vectors, &supplies[copy])?;
                        let crossing = measure::ramp_crossing(ramp.0, ramp.1, self.input_edge, setup.thresholds.input(self.input_edge))?;
                        let load_charge = match edge {
                            Edge::Rise => energy.loads[copy] * (value_at(time, output, end)? - output[0]),
                            Edge::Fall => 0.0,
                        };
                        Some(internal_energy(time, &drawn, setup.vdd, crossing, end, energy.quiescent.before_and_after(copy, self.input_edge)?, load_charge)?)
                    }
                    None => None,
                };
                Ok(Point { delay, slew, energy })
            })
            .collect::<Result<Vec<Point>>>()
            .map_err(|cause| error(format!("{} {} edge: {cause}", self.arc.input, self.input_edge.name())))
    }
}

// operating points of every copy with the input held at each rail, on the loaded deck
pub fn quiescent(session: &mut Session, setup: &Setup, pin: &str, copies: usize) -> Result<Quiescent> {
    let names: Vec<Vec<String>> = (0..copies).map(|copy| setup.supply_names(copy)).collect();
    let refs: Vec<&str> = names.iter().flatten().map(String::as_str).collect();
    let mut levels = Vec::new();
    for volts in [0.0, setup.vdd] {
        session.command(format!("alter @v{}[pwl] = [ 0 {volts} 1 {volts} ]", node(pin)));
        session.command("op");
        let values = session.take(&refs)?;
        let powers = names
            .iter()
            .map(|list| {
                let mut power = 0.0;
                for name in list {
                    power -= setup.vdd * values.scalar(name)?;
                }
                if !power.is_finite() {
                    fail!("{}: the supply power with {pin} at {volts} V is {power}", setup.cell.name);
                }
                Ok(power)
            })
            .collect::<Result<Vec<f64>>>()?;
        levels.push(powers);
    }
    let high = levels.pop().expect("two levels");
    let low = levels.pop().expect("two levels");
    Ok(Quiescent { low, high })
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LoadLimit {
    pub load: f64,
    pub fastest_slew: f64,
}

// the load at which one arc and side state reaches the maximum transition at the smallest slew
pub fn load_limit(session: &mut Session, setup: &Setup, arc: &Arc, side: &[(&str, bool)]) -> Result<LoadLimit> {
    let body = setup.timing_body(arc, side, &[LIGHTEST_LOAD])?;
    session.load(setup.deck("load index search", &body)?);
    let slew = setup.slews[0];

    // the fastest output edge sets the step of every table run
    let fine = 0.2e-12;
    let mut fastest = f64::INFINITY;
    for edge in [Edge::Rise, Edge::Fall] {
        let transient = Transient { setup, arc, input_edge: edge, step: fine, settle: SETTLE * setup.max_transition, scale: 1.0, ending: Ending::LastCrossing, energy: None };
        fastest = fastest.min(transient.run(session, slew, 1)?[0].slew);
    }

    let coarse = fastest * STEP_FRACTION;
    let slowest_at = |session: &mut Session, load: f64| -> Result<f64> {
        session.command(format!("alter cload0 = {}", number(load)));
        let mut slowest: f64 = 0.0;
        for edge in [Edge::Rise, Edge::Fall] {
            let transient = Transient { setup, arc, input_edge: edge, step: coarse, settle: SEARCH_SETTLE * setup.max_transition, scale: 1.0, ending: Ending::LastCrossing, energy: None };
            slowest = slowest.max(transient.run(session, slew, 1)?[0].slew);
        }
        Ok(slowest)
    };

    let mut low = LIGHTEST_LOAD;
    let mut high = 16.0 * LIGHTEST_LOAD;
    let mut found = false;
    for _ in 0..SEARCH_STEPS {
        if slowest_at(session, high)? > setup.max_transition {
            found = true;
            break;
        }
        low = high;
        high *= 2.0;
    }
    if !found {
        fail!("{} {} side {}: output slew stays under {} s up to {high:e} F", setup.cell.name, arc.input, when(side), setup.max_transition);
    }
    for _ in 0..SEARCH_BISECTIONS {
        if high / low <= SEARCH_RATIO {
            return Ok(LoadLimit { load: (low * high).sqrt(), fastest_slew: fastest });
        }
        let middle = (low * high).sqrt();
        if slowest_at(session, middle)? > setup.max_transition {
            high = middle;
        } else {
            low = middle;
        }
    }
    fail!("{} {} side {}: load search did not converge", setup.cell.name, arc.input, when(side))
}

// the slowest pair reaches the maximum transition at the smallest load, and the fastest
// edge of any pair sets the finest step
pub fn tightest(limits: &[(String, LoadLimit)]) -> Result<(String, LoadLimit)> {
    let Some((first_name, first)) = limits.first() else {
        fail!("no load limit to choose from");
    };
    let mut chosen = (first_name.clone(), *first);
    for (name, limit) in &limits[1..] {
        if limit.load < chosen.1.load {
            chosen.0 = name.clone();
            chosen.1.load = limit.load;
        }
    }
    chosen.1.fastest_slew = limits.iter().map(|(_, limit)| limit.fastest_slew).fold(f64::INFINITY, f64::min);
    Ok(chosen)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub input_edge: Edge,
    pub output_edge: Edge,
    pub points: Vec<Vec<Point>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub first: usize,
    pub loads: Vec<f64>,
    pub step: f64,
    pub settle: f64,
}

// each group of loads gets a deck of its own, so that the step the lightest load needs
// and the settling time the heaviest load needs are never paid together
pub fn load_groups(session: &mut Session, setup: &Setup, arc: &Arc, side: &[(&str, bool)], loads: &[f64]) -> Result<Vec<Group>> {
    let body = setup.timing_body(arc, side, &[LIGHTEST_LOAD])?;
    session.load(setup.deck("step and settling probe", &body)?);
    let slew = setup.slews[0];

    let mut groups = Vec::new();
    for (index, chunk) in loads.chunks(GROUP_SIZE).enumerate() {
        let lightest = chunk[0];
        let heaviest = chunk[chunk.len() - 1];

        session.command(format!("alter cload0 = {}", number(lightest)));
        let mut fastest = f64::INFINITY;
        for edge in [Edge::Rise, Edge::Fall] {
            let transient = Transient { setup, arc, input_edge: edge, step: PROBE_STEP, settle: SETTLE * setup.max_transition, scale: 1.0, ending: Ending::LastCrossing, energy: None };
            fastest = fastest.min(transient.run(session, slew, 1)?[0].slew);
        }
        // a fifth of a heavy load's output slew still moved entries by 0.9 ps when halved
        let step = (fastest * STEP_FRACTION).min(LARGEST_STEP);

        session.command(format!("alter cload0 = {}", number(heaviest)));
        // a cell of two stages, such as a2bb2o_1, crosses long after its input, so the delay
        // counts in the settling as well as the output slew
        let mut slowest = Point { delay: 0.0, slew: 0.0, energy: None };
        for edge in [Edge::Rise, Edge::Fall] {
            let transient = Transient { setup, arc, input_edge: edge, step, settle: SEARCH_SETTLE * setup.max_transition, scale: 1.0, ending: Ending::LastCrossing, energy: None };
            let point = transient.run(session, slew, 1)?[0];
            slowest = Point { delay: slowest.delay.max(point.delay), slew: slowest.slew.max(point.slew), energy: None };
        }
        groups.push(Group { first: index * GROUP_SIZE, loads: chunk.to_vec(), step, settle: settling(slowest) });
    }
    Ok(groups)
}

pub fn settling(slowest: Point) -> f64 {
    SETTLE * slowest.slew + slowest.delay.max(0.0) + SETTLE_MARGIN
}

// every pair's groups share their loads, so each group takes the finest step and the longest settling of any pair
pub fn merged_groups(per_pair: &[Vec<Group>]) -> Result<Vec<Group>> {
    let Some(first) = per_pair.first() else {
        fail!("no load groups to merge");
    };
    let mut merged = first.clone();
    for groups in &per_pair[1..] {
        if groups.len() != merged.len() || groups.iter().zip(&merged).any(|(group, known)| group.first != known.first || group.loads != known.loads) {
            fail!("load groups of two side states hold different loads");
        }
        for (known, group) in merged.iter_mut().zip(groups) {
            known.step = known.step.min(group.step);
            known.settle = known.settle.max(group.settle);
        }
    }
    Ok(merged)
}

pub fn table_deck(setup: &Setup, arc: &Arc, side: &[(&str, bool)], loads: &[f64]) -> Result<String> {
    let Some(lightest) = loads.first() else {
        fail!("{}: a load group without loads", setup.cell.name);
    };
    if let Some(pair) = loads.windows(2).find(|pair| !(pair[1] > pair[0])) {
        fail!("{}: loads {:e} and {:e} F do not rise within their group, so the last copy is not the heaviest", setup.cell.name, pair[0], pair[1]);
    }
    let body = setup.timing_body(arc, side, loads)?;
    setup.deck(&format!("{} input, side {}, loads from {:.3e} F", arc.input, when(side), lightest), &body)
}

// the quiescent power of every copy of a group, on the deck that its table runs load
pub fn table_quiescent(session: &mut Session, setup: &Setup, arc: &Arc, side: &[(&str, bool)], group: &Group) -> Result<Quiescent> {
    session.load(table_deck(setup, arc, side, &group.loads)?);
    quiescent(session, setup, arc.input, group.loads.len())
}

pub fn table_rows(
    session: &mut Session,
    setup: &Setup,
    arc: &Arc,
    side: &[(&str, bool)],
    input_edge: Edge,
    slews: &[f64],
    group: &Group,
    scale: f64,
    ending: Ending,
    quiescent: Option<&Quiescent>,
) -> Result<Vec<Vec<Point>>> {
    // one deck for both edges, so that a worker keeps its circuit from one edge to the other
    session.load(table_deck(setup, arc, side, &group.loads)?);
    let settle = if ending == Ending::Settled { SETTLED_STRETCH * group.settle } else { group.settle };
    let energy = quiescent.map(|quiescent| Energy { loads: &group.loads, quiescent });
    let transient = Transient { setup, arc, input_edge, step: group.step, settle, scale, ending, energy };
    slews.iter().map(|slew| transient.run(session, *slew, group.loads.len())).collect()
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Capacitance {
    pub rise: f64,
    pub fall: f64,
}

pub fn input_capacitance(session: &mut Session, setup: &Setup, pin: &'static str, side: &[(&'static str, bool)]) -> Result<Capacitance> {
    let arc = Arc { input: pin, unate: Unate::Negative, sides: vec![side.to_vec()], split: false };
    let body = setup.timing_body(&arc, side, &[0.0])?;
    session.load(setup.deck(&format!("capacitance of {pin}, side {}", when(side)), &body)?);
    let slew = setup.slews[setup.slews.len() / 2];
    let mut values = [0.0; 2];
    for (slot, edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
        let stop = START + setup.thresholds.full_swing(slew, edge) + setup.max_transition;
        let run = Run::new(CAPACITANCE_STEP, stop)?;
        session.command(setup.ramp_command(pin, slew, edge)?);
        let current = format!("i(v{})", node(pin));
        let vectors = run.take(session, &["time", &current])?;
        let time = vectors.get("time")?;
        let drawn: Vec<f64> = vectors.get(&current)?.iter().map(|amps| -amps).collect();
        values[slot] = measure::capacitance(time, &drawn, time[0], time[time.len() - 1], setup.vdd)?;
    }
    Ok(Capacitance { rise: values[0], fall: values[1] })
}

// the side states in which the input leaves the output where it stands
pub fn holding_states(truth: &TruthTable, pin: &str) -> Result<Vec<Vec<(&'static str, bool)>>> {
    let count = truth.inputs.len();
    let Some(input) = truth.inputs.iter().position(|name| *name == pin) else {
        fail!("{pin} is not an input of {:?}", truth.inputs);
    };
    let bit = 1 << (count - 1 - input);
    let mut states = Vec::new();
    for vector in (0..truth.outputs.len()).filter(|vector| vector & bit == 0) {
        if truth.outputs[vector] != truth.outputs[vector | bit] {
            continue;
        }
        let side = (0..count).filter(|other| *other != input).map(|other| (truth.inputs[other], vector & (1 << (count - 1 - other)) != 0)).collect();
        states.push(side);
    }
    Ok(states)
}

#[derive(Debug, Clone, PartialEq)]
pub struct HoldingEnergy {
    pub pin: &'static str,
    pub side: Vec<(&'static str, bool)>,
    // one entry per slew, rise for the input rising
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

impl Setup {
    // one copy per side state, each with rails and side inputs of its own, all on one switching input
    fn holding_body(&self, pin: &str, states: &[Vec<(&'static str, bool)>]) -> Result<String> {
        let mut body = format!("v{0} {0} 0 pwl(0 0 1 0)\n", node(pin));
        for (copy, state) in states.iter().enumerate() {
            let suffix = format!("_{copy}");
            body.push_str(&self.rails(&suffix));
            let mut line = format!("x{copy}");
            for port in &self.ports {
                let net = if self.rail(port).is_some() {
                    format!("{}{suffix}", node(port))
                } else if port == pin {
                    node(pin)
                } else if let Some((_, level)) = state.iter().find(|(name, _)| name == port) {
                    let net = format!("{}{suffix}", node(port));
                    body.push_str(&format!("v{net} {net} 0 {}\n", if *level { self.vdd } else { 0.0 }));
                    net
                } else if port == self.cell.output {
                    format!("{}{suffix}", node(port))
                } else {
                    fail!("{}: port {port} is neither a rail, the switching input {pin}, a side input of {state:?} nor the output", self.cell.name);
                };
                line.push(' ');
                line.push_str(&net);
            }
            body.push_str(&format!("{line} {}\n", self.cell.name));
        }
        Ok(body)
    }
}

// the energy each side state draws while the pin switches and the output holds, at every
// slew of the index and both edges, over the ramp and the hold span after it
pub fn holding_energy(session: &mut Session, setup: &Setup, pin: &'static str, states: &[Vec<(&'static str, bool)>], group: &Group) -> Result<Vec<HoldingEnergy>> {
    if states.is_empty() {
        fail!("{}: {pin} holds the output in no side state", setup.cell.name);
    }
    let purpose = format!("{pin} switching with the output held");
    session.load(setup.deck(&purpose, &setup.holding_body(pin, states)?)?);
    let quiescent = quiescent(session, setup, pin, states.len())?;
    let outputs: Vec<String> = (0..states.len()).map(|copy| format!("v({}_{copy})", node(setup.cell.output))).collect();
    let supplies: Vec<Vec<String>> = (0..states.len()).map(|copy| setup.supply_names(copy)).collect();
    let mut names: Vec<&str> = vec!["time"];
    names.extend(outputs.iter().map(String::as_str));
    names.extend(supplies.iter().flatten().map(String::as_str));

    let mut energies: Vec<HoldingEnergy> = states.iter().map(|side| HoldingEnergy { pin, side: side.clone(), rise: Vec::new(), fall: Vec::new() }).collect();
    for edge in [Edge::Rise, Edge::Fall] {
        for slew in &setup.slews {
            let (start, end) = setup.ramp(*slew, edge)?;
            let step = group.step.min((end - start) / HOLD_RAMP_STEPS);
            let run = Run::new(step, end + HOLD_SPAN + step)?;
            session.command(setup.ramp_command(pin, *slew, edge)?);
            let vectors = run.take(session, &names)?;
            let time = vectors.get("time")?;
            let crossing = measure::ramp_crossing(start, end, edge, setup.thresholds.input(edge))?;
            for (copy, energy) in energies.iter_mut().enumerate() {
                let output = vectors.get(&outputs[copy])?;
                let place = format!("{pin} {} edge at {slew:e} s, side {}", edge.name(), when(&energy.side));
                let rail = if output[0] > 0.5 * setup.vdd { setup.vdd } else { 0.0 };
                settled(&output[..1], rail, setup.vdd, &format!("{place}: the output at the start"))?;
                settled(output, rail, setup.vdd, &format!("{place}: the held output"))?;
                let drawn = drawn_current(&vectors, &supplies[copy])?;
                let value = internal_energy(time, &drawn, setup.vdd, crossing, end + HOLD_SPAN, quiescent.before_and_after(copy, edge)?, 0.0)?;
                match edge {
                    Edge::Rise => energy.rise.push(value),
                    Edge::Fall => energy.fall.push(value),
                }
            }
        }
    }
    Ok(energies)
}

#[derive(Debug, Clone, PartialEq)]
pub struct LeakageState {
    pub vector: Vec<(&'static str, bool)>,
    pub power: f64,
}

// one copy of the cell per input vector, each with rails and inputs of its own
pub fn vector_deck(setup: &Setup) -> Result<(String, Vec<Vec<(String, f64)>>)> {
    let vectors = setup.cell.vectors();
    let mut body = String::new();
    let mut sources: Vec<Vec<(String, f64)>> = Vec::new();
    for (index, vector) in vectors.iter().enumerate() {
        let suffix = format!("_{index}");
        body.push_str(&setup.rails(&suffix));
        let mut list: Vec<(String, f64)> =
            POWER.iter().map(|(pin, high)| (format!("v{}{suffix}", node(pin)), if *high { setup.vdd } else { 0.0 })).collect();
        for (pin, level) in vector {
            let volts = if *level { setup.vdd } else { 0.0 };
            body.push_str(&format!("v{0}{suffix} {0}{suffix} 0 {volts}\n", node(pin)));
            list.push((format!("v{}{suffix}", node(pin)), volts));
        }
        body.push_str(&setup.instance(&suffix, &suffix, &suffix, &suffix)?);
        body.push('\n');
        sources.push(list);
    }
    Ok((setup.deck("every input vector", &body)?, sources))
}

pub fn truth_table(session: &mut Session, setup: &Setup) -> Result<TruthTable> {
    let (deck, _) = vector_deck(setup)?;
    session.load(deck);
    session.command("op");
    let vectors = setup.cell.vectors();
    let names: Vec<String> = (0..vectors.len()).map(|index| format!("v({}_{index})", node(setup.cell.output))).collect();
    let values = session.take(&names.iter().map(String::as_str).collect::<Vec<_>>())?;
    let outputs = names
        .iter()
        .zip(&vectors)
        .map(|(name, vector)| logic::level(values.scalar(name)?, setup.vdd, &format!("{} at {}", setup.cell.name, when(vector))))
        .collect::<Result<Vec<bool>>>()?;
    TruthTable::new(setup.cell.inputs.clone(), outputs).map_err(|cause| error(format!("{}: {cause}", setup.cell.name)))
}

pub fn leakage(session: &mut Session, setup: &Setup) -> Result<Vec<LeakageState>> {
    let vectors = setup.cell.vectors();
    let (deck, sources) = vector_deck(setup)?;
    session.load(deck);

    let names: Vec<String> = sources.iter().flatten().map(|(source, _)| format!("i({source})")).collect();
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();

    // these points are solved with Sparse 1.3, because KLU left node a_35_297 of the kit's plain
    // xor2_1 at !A&B at 18 pV where its solution is 2.1 nV, and the sources then missed balance
    // by the 1.5 pA of GIDL current that an off device drives into that node
    session.command("option sparse");
    session.command("op");
    let coarse = session.take(&refs)?;
    session.command("option gmin=1e-16");
    session.command("op");
    let fine = session.take(&refs)?;
    session.command("option gmin=1e-15");

    let power = |result: &Vectors, list: &[(String, f64)], state: &str| -> Result<f64> {
        let sources = list
            .iter()
            .map(|(source, volts)| Ok(Source { name: source.clone(), volts: *volts, amps: result.scalar(&format!("i({source})"))? }))
            .collect::<Result<Vec<Source>>>()?;
        measure::balance(state, &sources)?;
        measure::leakage_power(&sources)
    };
    let mut states = Vec::new();
    for (vector, list) in vectors.into_iter().zip(&sources) {
        let state = format!("{} leakage at {}", setup.cell.name, when(&vector));
        let first = power(&coarse, list, &format!("{state}, gmin 1e-15"))?;
        let second = power(&fine, list, &format!("{state}, gmin 1e-16"))?;
        if !gmin_agree(first / setup.vdd, second / setup.vdd) {
            fail!("{state}: {first:e} W at gmin 1e-15 and {second:e} W at 1e-16 disagree");
        }
        if !(first > 0.0) {
            fail!("{state} is {first:e} W");
        }
        states.push(LeakageState { vector, power: first });
    }
    Ok(states)
}

#[derive(Debug, Clone, PartialEq)]
pub struct ArcModel {
    pub arc: Arc,
    pub when: Option<String>,
    pub rise: Vec<Vec<Point>>,
    pub fall: Vec<Vec<Point>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellModel {
    pub cell: CellSpec,
    pub corner: String,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    pub limit: LoadLimit,
    pub limited_by: String,
    pub groups: Vec<Group>,
    pub arcs: Vec<ArcModel>,
    pub capacitance: Vec<(&'static str, Capacitance)>,
    pub leakage: Vec<LeakageState>,
    pub holding: Vec<HoldingEnergy>,
    pub transients: usize,
    pub table_seconds: f64,
}

struct Placed {
    arc: usize,
    side: usize,
    edge: Edge,
    first_slew: usize,
    first_load: usize,
    rows: Vec<Vec<Point>>,
    seconds: f64,
}

enum Part {
    Rows(Vec<Placed>),
    Capacitance(&'static str, Capacitance),
    Leakage(Vec<LeakageState>),
    Holding(Vec<HoldingEnergy>),
}

type Task<'a> = Box<dyn FnOnce(&mut Session) -> Result<Part> + Send + 'a>;

fn pairs(cell: &CellSpec) -> Vec<(&Arc, &Vec<(&'static str, bool)>)> {
    cell.arcs.iter().flat_map(|arc| arc.sides.iter().map(move |side| (arc, side))).collect()
}

pub fn characterise(pool: &Pool, setup: &Setup, step_scale: f64) -> Result<CellModel> {
    let name = format!("{}/{}", setup.cell.name, setup.corner);

    // logic from the cell's own operating points
    let truth = pool.run(vec![(format!("{name} logic"), |session: &mut Session| truth_table(session, setup))]).pop().expect("one result")?;
    let resolved = Setup { cell: logic::resolve(&setup.cell, &truth)?, ..setup.clone() };
    let setup = &resolved;

    // load index and groups over every arc and side state
    let tasks: Vec<_> = pairs(&setup.cell)
        .into_iter()
        .map(|(arc, side)| (format!("{name} load index {} side {}", arc.input, when(side)), move |session: &mut Session| load_limit(session, setup, arc, side)))
        .collect();
    let labels: Vec<String> = pairs(&setup.cell).iter().map(|(arc, side)| if side.is_empty() { arc.input.to_string() } else { format!("{} side {}", arc.input, when(side)) }).collect();
    let limits = pool.run(tasks).into_iter().zip(labels).map(|(limit, label)| Ok((label, limit?))).collect::<Result<Vec<_>>>()?;
    let (limited_by, limit) = tightest(&limits)?;
    let loads = geometric_index(&geometric_points(LIGHTEST_LOAD, limit.load, 8)?)?;
    let tasks: Vec<_> = pairs(&setup.cell)
        .into_iter()
        .map(|(arc, side)| {
            let loads = &loads;
            (format!("{name} load groups {} side {}", arc.input, when(side)), move |session: &mut Session| load_groups(session, setup, arc, side, loads))
        })
        .collect();
    let groups = merged_groups(&pool.run(tasks).into_iter().collect::<Result<Vec<_>>>()?)?;

    let mut tasks: Vec<(String, Task)> = Vec::new();

    // one job runs every edge and slew of one deck, so that its worker loads the circuit once
    // and keeps it between the sessions of five slews. The table runs go on until every copy
    // has settled, because their energy is a small difference of large terms.
    for (arc_index, arc) in setup.cell.arcs.iter().enumerate() {
        for (side_index, side) in arc.sides.iter().enumerate() {
            for group in &groups {
                let label = format!("{name} {} side {side_index} loads {}", arc.input, group.first);
                tasks.push((
                    label,
                    Box::new(move |session: &mut Session| {
                        let mut placed = Vec::new();
                        let quiescent = table_quiescent(session, setup, arc, side, group)?;
                        for edge in [Edge::Rise, Edge::Fall] {
                            for (chunk_index, chunk) in setup.slews.chunks(SLEWS_A_SESSION).enumerate() {
                                let began = std::time::Instant::now();
                                let rows = table_rows(session, setup, arc, side, edge, chunk, group, step_scale, Ending::Settled, Some(&quiescent))?;
                                let seconds = began.elapsed().as_secs_f64();
                                placed.push(Placed { arc: arc_index, side: side_index, edge, first_slew: chunk_index * SLEWS_A_SESSION, first_load: group.first, rows, seconds });
                            }
                        }
                        Ok(Part::Rows(placed))
                    }),
                ));
            }
        }
    }
    for pin in &setup.cell.inputs {
        let sides = side_states(setup, pin);
        for (side_index, side) in sides.into_iter().enumerate() {
            let pin: &'static str = pin;
            tasks.push((
                format!("{name} capacitance {pin} side {side_index}"),
                Box::new(move |session: &mut Session| {
                    Ok(Part::Capacitance(pin, input_capacitance(session, setup, pin, &side)?))
                }),
            ));
        }
    }
    tasks.push((format!("{name} leakage"), Box::new(|session: &mut Session| Ok(Part::Leakage(leakage(session, setup)?)))));

    // input energy with the output held, at the finest step of any group
    let finest = groups.first().ok_or_else(|| error(format!("{name}: no load group")))?;
    let mut holding_pins = Vec::new();
    for pin in &setup.cell.inputs {
        let states = holding_states(&truth, pin)?;
        if states.is_empty() {
            continue;
        }
        let pin: &'static str = pin;
        holding_pins.push(pin);
        tasks.push((
            format!("{name} energy of {pin} with the output held"),
            Box::new(move |session: &mut Session| Ok(Part::Holding(holding_energy(session, setup, pin, &states, finest)?))),
        ));
    }

    let mut parts = Vec::new();
    for result in pool.run(tasks) {
        parts.push(result?);
    }
    let mut model = assemble(setup, limit, loads, groups.clone(), parts, &holding_pins)?;
    model.limited_by = limited_by;
    Ok(model)
}

fn side_states(setup: &Setup, pin: &str) -> Vec<Vec<(&'static str, bool)>> {
    let others: Vec<&'static str> = setup.cell.inputs.iter().copied().filter(|other| *other != pin).collect();
    (0..1usize << others.len())
        .map(|bits| others.iter().enumerate().map(|(index, other)| (*other, bits >> index & 1 == 1)).collect())
        .collect()
}

fn assemble(setup: &Setup, limit: LoadLimit, loads: Vec<f64>, groups: Vec<Group>, parts: Vec<Part>, holding_pins: &[&str]) -> Result<CellModel> {
    let mut arcs = Vec::new();
    for (arc_index, arc) in setup.cell.arcs.iter().enumerate() {
        let mut per_side: Vec<(Vec<Vec<Point>>, Vec<Vec<Point>>)> = Vec::new();
        for side_index in 0..arc.sides.len() {
            let mut tables: [Vec<Vec<Option<Point>>>; 2] =
                std::array::from_fn(|_| vec![vec![None; loads.len()]; setup.slews.len()]);
            let placed_rows = parts.iter().flat_map(|part| match part {
                Part::Rows(list) => list.as_slice(),
                _ => &[],
            });
            for placed in placed_rows {
                if placed.arc != arc_index || placed.side != side_index {
                    continue;
                }
                let slot = if output_edge(arc, placed.edge) == Edge::Rise { 0 } else { 1 };
                for (row, points) in placed.rows.iter().enumerate() {
                    for (column, point) in points.iter().enumerate() {
                        let cell = &mut tables[slot][placed.first_slew + row][placed.first_load + column];
                        if cell.is_some() {
                            fail!("{}: arc {} side {side_index} has two entries at slew {} load {}", setup.cell.name, arc.input, placed.first_slew + row, placed.first_load + column);
                        }
                        *cell = Some(*point);
                    }
                }
            }
            let [rise, fall] = tables.map(|table| {
                table
                    .into_iter()
                    .map(|row| row.into_iter().collect::<Option<Vec<Point>>>())
                    .collect::<Option<Vec<Vec<Point>>>>()
            });
            let (Some(rise), Some(fall)) = (rise, fall) else {
                fail!("{}: entries of arc {} side {side_index} are missing", setup.cell.name, arc.input);
            };
            per_side.push((rise, fall));
        }
        arcs.extend(arc_models(arc, per_side)?);
    }

    let mut capacitance = Vec::new();
    for pin in &setup.cell.inputs {
        let values: Vec<Capacitance> = parts
            .iter()
            .filter_map(|part| match part {
                Part::Capacitance(name, value) if name == pin => Some(*value),
                _ => None,
            })
            .collect();
        if values.is_empty() {
            fail!("{}: capacitance of {pin} is missing", setup.cell.name);
        }
        let rise = measure::worst(&values.iter().map(|value| ((), value.rise)).collect::<Vec<_>>())?.1;
        let fall = measure::worst(&values.iter().map(|value| ((), value.fall)).collect::<Vec<_>>())?.1;
        capacitance.push((*pin, Capacitance { rise, fall }));
    }

    let mut transients = 0;
    let mut table_seconds = 0.0;
    for part in &parts {
        if let Part::Rows(list) = part {
            for placed in list {
                transients += placed.rows.len();
                table_seconds += placed.seconds;
            }
        }
    }

    let mut holding = Vec::new();
    for pin in holding_pins {
        let found: Vec<&HoldingEnergy> = parts
            .iter()
            .flat_map(|part| match part {
                Part::Holding(list) => list.as_slice(),
                _ => &[],
            })
            .filter(|energy| energy.pin == *pin)
            .collect();
        if found.is_empty() {
            fail!("{}: the energy of {pin} with the output held is missing", setup.cell.name);
        }
        holding.extend(found.into_iter().cloned());
    }

    let leakage = parts
        .into_iter()
        .find_map(|part| match part {
            Part::Leakage(states) => Some(states),
            _ => None,
        })
        .ok_or_else(|| error(format!("{}: leakage is missing", setup.cell.name)))?;

    Ok(CellModel {
        cell: setup.cell.clone(),
        corner: setup.corner.clone(),
        slews: setup.slews.clone(),
        loads,
        limit,
        limited_by: String::new(),
        groups,
        arcs,
        capacitance,
        leakage,
        holding,
        transients,
        table_seconds,
    })
}

type Tables = (Vec<Vec<Point>>, Vec<Vec<Point>>);

// a split arc has one arc per side state and no default, since its sense follows the side
// inputs. A unate arc with several side states gets a conditional arc per state, which
// OpenSTA takes wherever the side inputs are constant, and a default arc with their envelope.
pub fn arc_models(arc: &Arc, per_side: Vec<Tables>) -> Result<Vec<ArcModel>> {
    if per_side.len() != arc.sides.len() {
        fail!("arc {} has {} side states and {} tables", arc.input, arc.sides.len(), per_side.len());
    }
    let conditional = |per_side: Vec<Tables>| {
        arc.sides.iter().zip(per_side).map(|(side, (rise, fall))| ArcModel { arc: arc.clone(), when: Some(when(side)), rise, fall }).collect::<Vec<_>>()
    };
    if arc.split {
        return Ok(conditional(per_side));
    }
    let (rise, fall) = envelope(&per_side)?;
    let mut models = vec![ArcModel { arc: arc.clone(), when: None, rise, fall }];
    if per_side.len() > 1 {
        models.extend(conditional(per_side));
    }
    Ok(models)
}

// entry by entry, the slowest delay and the largest slew, each of its own side state
pub fn envelope(per_side: &[Tables]) -> Result<Tables> {
    let Some(first) = per_side.first() else {
        fail!("no side state to take the envelope of");
    };
    let shape = |tables: &Tables| [&tables.0, &tables.1].map(|table| table.iter().map(Vec::len).collect::<Vec<_>>());
    if per_side.iter().any(|tables| shape(tables) != shape(first)) {
        fail!("side states hold tables of different sizes");
    }
    let pick = |select: fn(&Tables) -> &Vec<Vec<Point>>| -> Result<Vec<Vec<Point>>> {
        let mut table = select(first).clone();
        for (row, row_points) in table.iter_mut().enumerate() {
            for (column, point) in row_points.iter_mut().enumerate() {
                let candidates: Vec<Point> = per_side.iter().map(|tables| select(tables)[row][column]).collect();
                let delay = measure::slowest(&candidates.iter().map(|point| ((), point.delay)).collect::<Vec<_>>())?.1;
                let slew = measure::slowest(&candidates.iter().map(|point| ((), point.slew)).collect::<Vec<_>>())?.1;
                let energies: Vec<f64> = candidates.iter().filter_map(|point| point.energy).collect();
                let energy = if energies.is_empty() {
                    None
                } else if energies.len() == candidates.len() {
                    Some(measure::slowest(&energies.iter().map(|energy| ((), *energy)).collect::<Vec<_>>())?.1)
                } else {
                    fail!("{} of {} side states carry an energy at slew {row} and load {column}", energies.len(), candidates.len());
                };
                *point = Point { delay, slew, energy };
            }
        }
        Ok(table)
    };
    Ok((pick(|tables| &tables.0)?, pick(|tables| &tables.1)?))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn off_grid(time: f64, step: f64) -> bool {
        let steps = time / step;
        (steps - steps.round()).abs() > 0.01
    }

    fn thresholds(lower: f64, upper: f64) -> Thresholds {
        Thresholds {
            input_rise: 50.0,
            input_fall: 50.0,
            output_rise: 50.0,
            output_fall: 50.0,
            lower_rise: lower,
            lower_fall: lower,
            upper_rise: upper,
            upper_fall: upper,
        }
    }

    fn inverter(thresholds: Thresholds, slews: Vec<f64>) -> Setup {
        Setup {
            cell: logic::resolve(&crate::cell::catalogue::find("sky130_fd_sc_hd__inv_4").unwrap(), &TruthTable::new(vec!["A"], vec![true, false]).unwrap()).unwrap(),
            corner: "tt_svt_b00".to_string(),
            preamble: String::new(),
            devices: None,
            netlist: PathBuf::from("inv_4.spice"),
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec(),
            vdd: 1.8,
            temp: 25.0,
            thresholds,
            max_transition: 1.5e-9,
            slews,
        }
    }

    #[test]
    fn ramps_start_off_the_fixed_print_grids() {
        for step in [PROBE_STEP, CAPACITANCE_STEP, LARGEST_STEP] {
            assert!(off_grid(START, step), "{START:e} s on the {step:e} s grid");
        }
        assert!(!off_grid(20e-12, PROBE_STEP));
    }

    // the steps that depend on the fastest output slew are continuous and cannot be listed
    #[test]
    fn ramp_corners_of_every_index_slew_lie_off_the_listed_steps() {
        let kit = crate::kit::Kit::open("sky130A").unwrap();
        let header = crate::kit::header::read_header(&kit.tt_liberty()).unwrap();
        let unit = header.time_unit_seconds().unwrap();
        let slews: Vec<f64> = geometric_index(&header.driver_waveform_slews).unwrap().iter().map(|slew| slew * unit).collect();
        assert_eq!(slews.len(), 15);
        let setup = inverter(Thresholds::from_header(&header), slews.clone());
        for slew in slews {
            let table = [LARGEST_STEP, slew * STEP_FRACTION].into_iter().flat_map(|step| [step, 0.5 * step]);
            let steps: Vec<f64> = [PROBE_STEP, CAPACITANCE_STEP].into_iter().chain(table).collect();
            for edge in [Edge::Rise, Edge::Fall] {
                let (start, end) = setup.ramp(slew, edge).unwrap();
                for step in &steps {
                    for corner in [start, end] {
                        assert!(off_grid(corner, *step), "slew {slew:e} s: corner {corner:e} s on the {step:e} s grid");
                    }
                }
            }
        }
    }

    #[test]
    fn ramp_corners_are_written_as_the_source_reads_them() {
        let setup = inverter(thresholds(20.0, 80.0), vec![]);
        let (start, end) = setup.ramp(0.1e-9, Edge::Fall).unwrap();
        assert_eq!((start, end), (2.03e-11, 1.869667e-10));
        assert_eq!(
            setup.ramp_command("A", 0.1e-9, Edge::Fall).unwrap(),
            "alter @va[pwl] = [ 0 1.8 2.030000e-11 1.8 1.869667e-10 0 1 0 ]"
        );
    }

    #[test]
    fn count_limit_is_a_multiple_of_the_expected_points() {
        assert_eq!(count_limit(600e-12, 0.2e-12).unwrap(), 4 * 3000 + 100);
        assert_eq!(count_limit(1.0004e-9, 1e-12).unwrap(), 4 * 1000 + 100);
        assert_eq!(count_limit(1.0006e-9, 1e-12).unwrap(), 4 * 1001 + 100);
        for (stop, step) in [(0.0, 1e-12), (1e-9, 0.0), (-1e-9, 1e-12), (f64::NAN, 1e-12), (1e-9, f64::INFINITY)] {
            assert!(count_limit(stop, step).is_err(), "{stop:e} {step:e}");
        }
    }

    #[test]
    fn stop_commands_of_both_edges() {
        assert_eq!(
            stop_command(2.52e-9, "v(y4)", Edge::Fall, 0.36),
            "stop when time > 2.520000e-9 when v(y4) < 3.600000e-1"
        );
        assert_eq!(
            stop_command(1.869667e-10, "v(y0)", Edge::Rise, 1.44),
            "stop when time > 1.869667e-10 when v(y0) > 1.440000e0"
        );
    }

    #[test]
    fn run_sets_its_limit_and_condition_before_the_tran() {
        let mut run = Run::new(1e-12, 1e-9).unwrap();
        assert_eq!(run.commands(), ["stop after 4100", "tran 1.000000e-12 1.000000e-9 0 1.000000e-12"]);
        run.condition = Some("stop when time > 1e-10 when v(y0) < 0.36".to_string());
        assert_eq!(
            run.commands(),
            ["stop after 4100", "stop when time > 1e-10 when v(y0) < 0.36", "tran 1.000000e-12 1.000000e-9 0 1.000000e-12"]
        );
        assert!(Run::new(0.0, 1e-9).is_err());
    }

    #[test]
    fn run_fails_at_its_count_limit() {
        let run = Run { step: 1.0, stop: 100.0, limit: 5, condition: None };
        assert!(run.check(&[0.0, 1.0, 2.0, 3.0]).is_ok());
        let error = run.check(&[0.0, 1.0, 2.0, 3.0, 4.0]).unwrap_err();
        assert_eq!(error.0, "the run reached its count limit of 5 points at 4e0 s");
        assert!(run.check(&[]).is_err());
    }

    #[test]
    fn run_fails_at_its_stop_time_unless_it_has_no_condition() {
        let mut run = Run { step: 1.0, stop: 100.0, limit: 500, condition: None };
        assert!(run.check(&[0.0, 50.0, 100.0]).is_ok());
        run.condition = Some("stop when time > 10 when v(y0) < 0.36".to_string());
        assert!(run.check(&[0.0, 50.0, 99.4]).is_ok());
        let error = run.check(&[0.0, 50.0, 99.6]).unwrap_err();
        assert!(error.0.contains("stop time of 1e2 s without meeting its condition (stop when time > 10 when v(y0) < 0.36)"), "{error}");
        assert!(run.check(&[0.0, 50.0, 100.0]).is_err());
    }

    #[test]
    fn condition_watches_the_heaviest_copy_at_its_last_threshold() {
        let setup = inverter(thresholds(10.0, 90.0), vec![]);
        let arc = &setup.cell.arcs[0];
        for (input_edge, level) in [(Edge::Rise, "< 1.800000e-1"), (Edge::Fall, "> 1.620000e0")] {
            let transient = Transient { setup: &setup, arc, input_edge, step: 1e-12, settle: 1e-9, scale: 1.0, ending: Ending::LastCrossing, energy: None };
            let run = transient.plan(50e-12, 5).unwrap();
            let (_, end) = setup.ramp(50e-12, input_edge).unwrap();
            assert_eq!(run.condition.unwrap(), format!("stop when time > {} when v(y4) {level}", number(end)));
            assert_eq!(run.stop, START + 50e-12 / 0.8 + 1e-9);
            assert_eq!(run.step, 1e-12);
            assert!(transient.plan(50e-12, 0).is_err());

            let full = Transient { ending: Ending::StopTime, ..transient };
            assert_eq!(full.plan(50e-12, 5).unwrap().condition, None);
        }
    }

    #[test]
    fn index_has_midpoints() {
        let index = geometric_index(&[1.0, 4.0, 16.0]).unwrap();
        assert_eq!(index, vec![1.0, 2.0, 4.0, 8.0, 16.0]);
        assert!(geometric_index(&[1.0]).is_err());
        assert!(geometric_index(&[2.0, 1.0]).is_err());
        assert!(geometric_index(&[0.0, 1.0]).is_err());
    }

    #[test]
    fn points_are_geometric_and_end_exactly() {
        let points = geometric_points(0.5e-15, 0.2e-12, 8).unwrap();
        assert_eq!(points.len(), 8);
        assert_eq!(points[0], 0.5e-15);
        assert_eq!(points[7], 0.2e-12);
        let ratio = points[1] / points[0];
        assert!((points[5] / points[4] - ratio).abs() < 1e-9);
        assert!(geometric_points(1.0, 0.5, 8).is_err());
    }

    fn point(delay: f64) -> Point {
        Point { delay, slew: delay * 2.0, energy: None }
    }

    // one state is slower in delay and the other wider in slew, at the same entry
    #[test]
    fn envelope_takes_delay_and_slew_from_different_states_in_both_orders() {
        let slower = (vec![vec![Point { delay: 3.0, slew: 4.0, energy: None }, point(1.0)]], vec![vec![point(2.0), Point { delay: 1.0, slew: 9.0, energy: None }]]);
        let wider = (vec![vec![Point { delay: 2.0, slew: 7.0, energy: None }, point(5.0)]], vec![vec![point(1.0), Point { delay: 4.0, slew: 3.0, energy: None }]]);
        for sides in [vec![slower.clone(), wider.clone()], vec![wider.clone(), slower.clone()]] {
            let (rise, fall) = envelope(&sides).unwrap();
            assert_eq!(rise[0], vec![Point { delay: 3.0, slew: 7.0, energy: None }, point(5.0)]);
            assert_eq!(fall[0], vec![point(2.0), Point { delay: 4.0, slew: 9.0, energy: None }]);
        }
    }

    #[test]
    fn envelope_refuses_no_states_unequal_tables_and_nan() {
        assert!(envelope(&[]).is_err());
        let one = (vec![vec![point(1.0)]], vec![vec![point(1.0)]]);
        let two = (vec![vec![point(1.0), point(2.0)]], vec![vec![point(1.0), point(2.0)]]);
        assert!(envelope(&[one.clone(), two.clone()]).is_err());
        assert!(envelope(&[two, one.clone()]).is_err());
        let broken = (vec![vec![Point { delay: f64::NAN, slew: 1.0, energy: None }]], vec![vec![point(1.0)]]);
        assert!(envelope(&[one, broken]).is_err());
    }

    fn unate(sides: Vec<Vec<(&'static str, bool)>>, split: bool) -> Arc {
        Arc { input: "A0", unate: Unate::Negative, sides, split }
    }

    #[test]
    fn unate_arc_of_two_states_gets_a_default_envelope_and_two_conditional_arcs() {
        let arc = unate(vec![vec![("A1", false), ("S", false)], vec![("A1", true), ("S", false)]], false);
        let low = (vec![vec![Point { delay: 3.0, slew: 4.0, energy: None }]], vec![vec![point(2.0)]]);
        let high = (vec![vec![Point { delay: 2.0, slew: 7.0, energy: None }]], vec![vec![point(1.0)]]);
        let models = arc_models(&arc, vec![low.clone(), high.clone()]).unwrap();
        let whens: Vec<Option<&str>> = models.iter().map(|model| model.when.as_deref()).collect();
        assert_eq!(whens, [None, Some("!A1&!S"), Some("A1&!S")]);
        assert_eq!(models[0].rise[0][0], Point { delay: 3.0, slew: 7.0, energy: None });
        assert_eq!((models[1].rise.clone(), models[1].fall.clone()), low);
        assert_eq!((models[2].rise.clone(), models[2].fall.clone()), high);
        assert!(arc_models(&arc, vec![low]).is_err());
    }

    #[test]
    fn split_arc_and_single_state_arc_get_no_default_besides() {
        let table = (vec![vec![point(1.0)]], vec![vec![point(2.0)]]);
        let split = unate(vec![vec![("B", false)], vec![("B", true)]], true);
        let whens: Vec<Option<String>> = arc_models(&split, vec![table.clone(), table.clone()]).unwrap().into_iter().map(|model| model.when).collect();
        assert_eq!(whens, [Some("!B".to_string()), Some("B".to_string())]);
        let single = unate(vec![vec![("B", true)]], false);
        let models = arc_models(&single, vec![table]).unwrap();
        assert_eq!(models.len(), 1);
        assert_eq!(models[0].when, None);
    }

    fn energy(value: f64) -> Point {
        Point { delay: 1.0, slew: 2.0, energy: Some(value) }
    }

    // the default arc takes the largest energy at each entry, which may come from either state
    #[test]
    fn envelope_takes_the_largest_energy_in_both_orders() {
        let first = (vec![vec![energy(-0.4e-15), energy(3.0e-15)]], vec![vec![energy(1.0e-15), energy(2.0e-15)]]);
        let second = (vec![vec![energy(-0.2e-15), energy(2.5e-15)]], vec![vec![energy(1.5e-15), energy(1.0e-15)]]);
        for sides in [vec![first.clone(), second.clone()], vec![second.clone(), first.clone()]] {
            let (rise, fall) = envelope(&sides).unwrap();
            assert_eq!(rise[0].iter().map(|point| point.energy.unwrap()).collect::<Vec<_>>(), [-0.2e-15, 3.0e-15]);
            assert_eq!(fall[0].iter().map(|point| point.energy.unwrap()).collect::<Vec<_>>(), [1.5e-15, 2.0e-15]);
        }
        let without = (vec![vec![point(1.0), point(1.0)]], vec![vec![point(1.0), point(1.0)]]);
        assert!(envelope(&[first.clone(), without.clone()]).unwrap_err().0.contains("1 of 2 side states carry an energy"));
        assert_eq!(envelope(&[without.clone(), without]).unwrap().0[0][0].energy, None);
        let broken = (vec![vec![energy(f64::NAN), energy(1.0)]], vec![vec![energy(1.0), energy(1.0)]]);
        assert!(envelope(&[first, broken]).is_err());
    }

    #[test]
    fn settled_within_a_thousandth_of_the_supply() {
        assert!(settled(&[0.0, 1.7983], 1.8, 1.8, "y4").is_ok());
        assert!(settled(&[0.0, 1.8017], 1.8, 1.8, "y4").is_ok());
        let error = settled(&[0.0, 1.7981], 1.8, 1.8, "y4").unwrap_err();
        assert!(error.0.contains("y4 stands at 1.798100 V at the end of the run, not within 0.1% of the supply from 1.8 V"), "{error}");
        assert!(settled(&[1.8, 0.0017], 0.0, 1.8, "y0").is_ok());
        assert!(settled(&[1.8, 0.0019], 0.0, 1.8, "y0").is_err());
        assert!(settled(&[1.8, -0.0019], 0.0, 1.8, "y0").is_err());
        assert!(settled(&[], 0.0, 1.8, "y0").is_err());
        assert!(settled(&[f64::NAN], 0.0, 1.8, "y0").is_err());
    }

    // a pulse of 2 mA for 1 ns draws 3.6 pJ at 1.8 V, and 1 pF charged to 1.8 V takes 3.24 pJ of it
    #[test]
    fn internal_energy_subtracts_leakage_on_both_sides_and_the_load() {
        let time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9];
        let drawn = [0.0, 0.0, 2e-3, 0.0, 0.0];
        let supplied = 1.8 * 2e-3 * 1e-9;
        let close = |a: f64, b: f64| (a - b).abs() <= 1e-9 * b.abs().max(1e-18);
        assert!(close(internal_energy(&time, &drawn, 1.8, 1.5e-9, 4e-9, [0.0, 0.0], 0.0).unwrap(), supplied));
        let leaked = 1e-6 * 1.5e-9 + 3e-6 * 2.5e-9;
        assert!(close(internal_energy(&time, &drawn, 1.8, 1.5e-9, 4e-9, [1e-6, 3e-6], 0.0).unwrap(), supplied - leaked));
        let swapped = 3e-6 * 1.5e-9 + 1e-6 * 2.5e-9;
        assert!(close(internal_energy(&time, &drawn, 1.8, 1.5e-9, 4e-9, [3e-6, 1e-6], 0.0).unwrap(), supplied - swapped));
        assert!(close(internal_energy(&time, &drawn, 1.8, 1.5e-9, 4e-9, [0.0, 0.0], 1e-12 * 1.8).unwrap(), supplied - 3.24e-12));
        for crossing in [0.0, 4e-9, -1e-9, f64::NAN] {
            assert!(internal_energy(&time, &drawn, 1.8, crossing, 4e-9, [0.0, 0.0], 0.0).is_err(), "{crossing:e}");
        }
        assert!(internal_energy(&time, &drawn, 1.8, 1.5e-9, 4e-9, [f64::NAN, 0.0], 0.0).is_err());
        assert!(internal_energy(&[], &[], 1.8, 1.5e-9, 4e-9, [0.0, 0.0], 0.0).is_err());
        assert!(internal_energy(&time, &drawn[..4], 1.8, 1.5e-9, 4e-9, [0.0, 0.0], 0.0).is_err());
    }

    // the window ends where the output last enters its band, which may follow an overshoot
    #[test]
    fn settling_time_is_the_last_entry_into_the_band() {
        let time = [0.0, 1.0, 2.0, 3.0, 4.0];
        let overshoot = [0.0, 1.0, 1.8036, 1.7990, 1.8];
        let found = settling_time(&time, &overshoot, 1.8, 1.8).unwrap();
        assert!((found - (2.0 + 0.0018 / 0.0026)).abs() < 1e-9, "{found}");
        let falling = [1.8, 0.9, 0.0036, 0.0009, 0.0];
        assert!((settling_time(&time, &falling, 0.0, 1.8).unwrap() - (2.0 + 0.0018 / 0.0027)).abs() < 1e-9);
        assert_eq!(settling_time(&time, &[1.8; 5], 1.8, 1.8).unwrap(), 0.0);
        let error = settling_time(&time, &[0.0, 1.0, 1.7, 1.79, 1.798], 1.8, 1.8).unwrap_err();
        assert!(error.0.contains("stands at 1.798000 V at the end of the run"), "{error}");
        assert!(settling_time(&time, &[1.8; 4], 1.8, 1.8).is_err());
        assert!(settling_time(&[], &[], 1.8, 1.8).is_err());
    }

    #[test]
    fn values_between_samples_are_interpolated() {
        let time = [0.0, 1.0, 3.0];
        let wave = [0.0, 2.0, 6.0];
        assert_eq!(value_at(&time, &wave, 2.0).unwrap(), 4.0);
        assert_eq!(value_at(&time, &wave, 0.0).unwrap(), 0.0);
        assert_eq!(value_at(&time, &wave, 3.0).unwrap(), 6.0);
        assert!(value_at(&time, &wave, 3.5).is_err());
        assert!(value_at(&time, &wave[..2], 0.5).is_err());
    }

    // half of the pulse's fall lies inside a window that ends at 2.5 ns
    #[test]
    fn a_window_may_end_before_the_record() {
        let time = [0.0, 1e-9, 2e-9, 3e-9, 4e-9];
        let drawn = [0.0, 0.0, 2e-3, 0.0, 0.0];
        let found = internal_energy(&time, &drawn, 1.8, 1.5e-9, 2.5e-9, [1e-6, 3e-6], 0.0).unwrap();
        let expected = 1.8 * 1.75e-12 - 1e-6 * 1.5e-9 - 3e-6 * 1e-9;
        assert!((found - expected).abs() < 1e-24, "{found:e} {expected:e}");
        assert!(internal_energy(&time, &drawn, 1.8, 1.5e-9, 4.5e-9, [0.0, 0.0], 0.0).is_err());
    }

    #[test]
    fn drawn_current_is_out_of_every_rail_source() {
        let vectors = Vectors(
            [("time", vec![0.0, 1.0]), ("i(vvpwr_0)", vec![-1e-3, -2e-3]), ("i(vvpb_0)", vec![1e-6, -1e-6])]
                .into_iter()
                .map(|(name, values)| (name.to_string(), values))
                .collect(),
        );
        let names = vec!["i(vvpwr_0)".to_string(), "i(vvpb_0)".to_string()];
        assert_eq!(drawn_current(&vectors, &names).unwrap(), vec![1e-3 - 1e-6, 2e-3 + 1e-6]);
        assert!(drawn_current(&vectors, &["i(vvpwr_1)".to_string()]).is_err());
        let setup = inverter(thresholds(20.0, 80.0), vec![]);
        assert_eq!(setup.supply_names(3), ["i(vvpwr_3)", "i(vvpb_3)"]);
    }

    #[test]
    fn quiescent_power_follows_the_input_edge() {
        let quiescent = Quiescent { low: vec![1.0, 2.0], high: vec![3.0, 4.0] };
        assert_eq!(quiescent.before_and_after(1, Edge::Rise).unwrap(), [2.0, 4.0]);
        assert_eq!(quiescent.before_and_after(0, Edge::Fall).unwrap(), [3.0, 1.0]);
        assert!(quiescent.before_and_after(2, Edge::Rise).is_err());
    }

    #[test]
    fn settled_runs_stop_when_the_heaviest_copy_has_settled() {
        let setup = inverter(thresholds(20.0, 80.0), vec![]);
        let arc = &setup.cell.arcs[0];
        for (input_edge, level) in [(Edge::Rise, "< 1.800000e-3"), (Edge::Fall, "> 1.798200e0")] {
            let transient = Transient { setup: &setup, arc, input_edge, step: 1e-12, settle: 1e-9, scale: 1.0, ending: Ending::Settled, energy: None };
            let run = transient.plan(50e-12, 5).unwrap();
            let (_, end) = setup.ramp(50e-12, input_edge).unwrap();
            assert_eq!(run.condition.unwrap(), format!("stop when time > {} when v(y4) {level}", number(end)));
        }
    }

    #[test]
    fn holding_states_leave_the_output_where_it_stands() {
        let nand2 = TruthTable::new(vec!["A", "B"], vec![true, true, true, false]).unwrap();
        assert_eq!(holding_states(&nand2, "A").unwrap(), vec![vec![("B", false)]]);
        assert_eq!(holding_states(&nand2, "B").unwrap(), vec![vec![("A", false)]]);
        let xor = TruthTable::new(vec!["A", "B"], vec![false, true, true, false]).unwrap();
        assert!(holding_states(&xor, "A").unwrap().is_empty());
        let inverter = TruthTable::new(vec!["A"], vec![true, false]).unwrap();
        assert!(holding_states(&inverter, "A").unwrap().is_empty());
        let nand3 = TruthTable::new(vec!["A", "B", "C"], (0..8).map(|vector| vector != 7).collect()).unwrap();
        assert_eq!(holding_states(&nand3, "C").unwrap(), vec![vec![("A", false), ("B", false)], vec![("A", false), ("B", true)], vec![("A", true), ("B", false)]]);
        assert!(holding_states(&nand2, "C").is_err());
    }

    fn limit(load: f64, fastest_slew: f64) -> LoadLimit {
        LoadLimit { load, fastest_slew }
    }

    #[test]
    fn tightest_limit_in_both_orders() {
        let heavy = ("A side B".to_string(), limit(400e-15, 8e-12));
        let light = ("B side A".to_string(), limit(300e-15, 9e-12));
        for limits in [vec![heavy.clone(), light.clone()], vec![light.clone(), heavy.clone()]] {
            let (name, chosen) = tightest(&limits).unwrap();
            assert_eq!(name, "B side A");
            assert_eq!(chosen, limit(300e-15, 8e-12));
        }
        let tie = [("first".to_string(), limit(300e-15, 9e-12)), ("second".to_string(), limit(300e-15, 9e-12))];
        assert_eq!(tightest(&tie).unwrap().0, "first");
        assert!(tightest(&[]).is_err());
    }

    #[test]
    fn settling_covers_the_delay_and_three_slews() {
        assert!((settling(Point { delay: 200e-12, slew: 50e-12, energy: None }) - 450e-12).abs() < 1e-18);
        assert!((settling(Point { delay: -30e-12, slew: 50e-12, energy: None }) - 250e-12).abs() < 1e-18);
    }

    #[test]
    fn merged_groups_take_the_finest_step_and_the_longest_settling() {
        let group = |step: f64, settle: f64| Group { first: 0, loads: vec![1e-15, 2e-15], step, settle };
        for (first, second) in [(group(2e-12, 5e-10), group(1e-12, 6e-10)), (group(1e-12, 6e-10), group(2e-12, 5e-10))] {
            let merged = merged_groups(&[vec![first], vec![second]]).unwrap();
            assert_eq!((merged[0].step, merged[0].settle), (1e-12, 6e-10));
        }
        let other = Group { loads: vec![1e-15, 3e-15], ..group(1e-12, 6e-10) };
        assert!(merged_groups(&[vec![group(1e-12, 6e-10)], vec![other]]).is_err());
        assert!(merged_groups(&[]).is_err());
    }

    #[test]
    fn output_edges_follow_sense() {
        let arc = Arc { input: "A", unate: Unate::Negative, sides: vec![vec![]], split: false };
        assert_eq!(output_edge(&arc, Edge::Rise), Edge::Fall);
        let arc = Arc { unate: Unate::Positive, ..arc };
        assert_eq!(output_edge(&arc, Edge::Rise), Edge::Rise);
    }
}
