pub mod chain;
pub mod fit;
pub mod hand;
pub mod measured;
pub mod monotone;
pub mod pictures;
pub mod report;
pub mod ring;
pub mod run;
pub mod shift;

use std::path::{Path, PathBuf};

use crate::build::{self, Context, Sample};
use crate::cell::measure::Edge;
use crate::error::{Result, error};
use crate::fail;
use crate::kit::header::read_header;
use crate::kit::netlist::read_subckt;
use crate::liberty::reader::{Extent, Group, read};
use crate::osc::chain::{Activity, ChainPower, Inputs, Timed};
use crate::osc::hand::{HandPeriod, HandStage, Units};
use crate::osc::ring::{NO_RING, Stage, Tie, WIRE};
use crate::osc::run::{Figures, Levels};
use crate::spice::deck;
use crate::spice::pool::{Pool, Session, Usage};

pub const TEMPLATE: &str = include_str!("../../decks/ring.sp");
pub const FOLDER: &str = "rings";
pub const RESULT: &str = "rings.csv";
pub const MISSED: &str = "rings_missed.txt";
pub const REPORT: &str = "rings.md";

// the specification's bound for whole timed paths, which the current predicted from the same
// tables is also held to
pub const PERIOD_BOUND: f64 = 0.10;
pub const CURRENT_BOUND: f64 = 0.10;

pub const CI_RINGS: [&str; 2] = ["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__mux2i_1"];

// the hand sum takes a ring timed by conditional tables, and the least current a ring of a
// cell without internal nodes
pub const HAND_PERIOD: (&str, &str) = ("sky130_fd_sc_hd__mux2i_1", "tt_svt_b00");
pub const HAND_CURRENT: (&str, &str) = ("sky130_fd_sc_hd__inv_4", "tt_svt_b00");

// the stage summed by hand against report_power is one with a single energy group per edge,
// because OpenSTA weights every group of an output pin by its own rule
pub const HAND_POWER: (&str, &str) = ("sky130_fd_sc_hd__inv_4", "tt_svt_b00");

// the ci sample rings two cells, and every other sample every cell that has a ring
pub fn ring_cells(sample_name: &str, sample: &Sample) -> Vec<&'static str> {
    sample.cells.iter().map(|cell| cell.name).filter(|name| !NO_RING.contains(name) && (sample_name != "ci" || CI_RINGS.contains(name))).collect()
}

#[derive(Debug, Clone)]
pub struct Row {
    pub stage: Stage,
    pub corner: String,
    pub stages: usize,
    pub figures: Figures,
    pub timed: Timed,
    pub arcs: Vec<(Edge, Vec<String>)>,
    pub tied_arc: String,
    pub power: ChainPower,
    pub vdd: f64,
    pub seconds: f64,
}

impl Row {
    pub fn cell(&self) -> &'static str {
        self.stage.tie.cell
    }

    pub fn error(&self) -> f64 {
        self.timed.period() / self.figures.period() - 1.0
    }

    pub fn period_passes(&self) -> bool {
        self.error().abs() <= PERIOD_BOUND
    }

    pub fn predicted_current(&self) -> f64 {
        self.power.design.total / self.vdd
    }

    pub fn current_error(&self) -> f64 {
        self.predicted_current() / self.figures.current - 1.0
    }

    pub fn current_passes(&self) -> bool {
        self.current_error().abs() <= CURRENT_BOUND
    }

    pub fn passes(&self) -> bool {
        self.period_passes() && self.current_passes()
    }
}

// the row is named for the signoff configuration that judges the sample, as the build's are
#[derive(Debug, Clone, PartialEq)]
pub struct Missed {
    pub project: &'static str,
    pub cell: String,
    pub corner: String,
    pub reason: String,
}

impl Missed {
    pub fn key(&self) -> String {
        format!("{}:rings:{}/{}", self.project, self.cell, self.corner)
    }

    pub fn line(&self) -> String {
        format!("{}  {}", self.key(), self.reason)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct PeriodCheck {
    pub cell: String,
    pub corner: String,
    pub hand: HandPeriod,
    pub ring: f64,
    pub sta: f64,
    pub arc: String,
}

impl PeriodCheck {
    pub fn passes(&self) -> bool {
        hand::period_passes(self.hand.period, self.ring)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CurrentCheck {
    pub cell: String,
    pub corner: String,
    pub frequency: f64,
    pub switched: f64,
    pub leakage: (f64, f64),
    pub least: f64,
    pub measured: f64,
    pub vdd: f64,
}

impl CurrentCheck {
    pub fn ratio(&self) -> f64 {
        self.measured / self.least
    }

    pub fn passes(&self) -> bool {
        hand::current_passes(self.ratio())
    }
}

// one stage of a ring summed by hand from the tied state's energy group, against OpenSTA's power
// of that instance
#[derive(Debug, Clone, PartialEq)]
pub struct StageCheck {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub instance: usize,
    pub hand: HandStage,
    pub sta: f64,
}

impl StageCheck {
    pub fn error(&self) -> f64 {
        self.hand.power / self.sta - 1.0
    }

    pub fn passes(&self) -> bool {
        hand::stage_passes(self.hand.power, self.sta)
    }

    pub fn judged(&self) -> bool {
        (self.cell.as_str(), self.corner.as_str()) == HAND_POWER
    }
}

pub struct Outcome {
    pub rows: Vec<Row>,
    pub missed: Vec<Missed>,
    // rings whose cell the build left out of the corner's library, each with the build's row
    pub left_out: Vec<Missed>,
    pub period_check: Result<PeriodCheck>,
    pub current_check: Result<CurrentCheck>,
    pub stage_checks: Vec<Result<StageCheck>>,
    pub usage: Usage,
    pub wall_seconds: f64,
}

impl Outcome {
    // every ring that missed, and each hand check that failed or could not run
    pub fn failures(&self) -> Vec<String> {
        let mut failures: Vec<String> = self.missed.iter().map(Missed::line).collect();
        match &self.period_check {
            Ok(check) if !check.passes() => failures.push(format!(
                "hand check of {} at {}: the hand sum {:.4} ns lies {:+.2}% from the ring's {:.4} ns, outside {}%",
                check.cell,
                check.corner,
                check.hand.period * 1e9,
                (check.hand.period / check.ring - 1.0) * 100.0,
                check.ring * 1e9,
                hand::PERIOD_BOUND * 100.0
            )),
            Ok(_) => {}
            Err(cause) => failures.push(format!("hand check of the period did not run: {cause}")),
        }
        match &self.current_check {
            Ok(check) if !check.passes() => failures.push(format!(
                "hand check of {} at {}: the ring draws {:.3} times its least current, outside {} to {}",
                check.cell,
                check.corner,
                check.ratio(),
                hand::CURRENT_RATIO.0,
                hand::CURRENT_RATIO.1
            )),
            Ok(_) => {}
            Err(cause) => failures.push(format!("hand check of the current did not run: {cause}")),
        }
        let (cell, corner) = HAND_POWER;
        match self.stage_checks.iter().filter_map(|check| check.as_ref().ok()).find(|check| check.judged()) {
            Some(check) if !check.passes() => failures.push(format!(
                "hand sum of stage x{} of {cell} at {corner}: {:.4} uW lies {:+.2}% from report_power's {:.4} uW, outside {}%",
                check.instance,
                check.hand.power * 1e6,
                check.error() * 100.0,
                check.sta * 1e6,
                hand::STAGE_BOUND * 100.0
            )),
            Some(_) => {}
            None => failures.push(format!("hand sum of a stage of {cell} at {corner} did not run")),
        }
        for cause in self.stage_checks.iter().filter_map(|check| check.as_ref().err()) {
            failures.push(format!("hand sum of a stage did not run: {cause}"));
        }
        failures
    }
}

struct Corner {
    name: String,
    path: PathBuf,
    library: Group,
    units: Units,
    joules: f64,
    leakage_watts: f64,
}

fn open_corner(context: &Context, name: &str, sample_name: &str) -> Result<Corner> {
    let path = context.library(name);
    if !path.is_file() {
        fail!("{}: no library; run fatgate build --sample {sample_name} first", path.display());
    }
    let header = read_header(&path)?;
    let units = Units { time: header.time_unit_seconds()?, capacitance: header.capacitance_unit_farads()? };

    // internal_power is in the capacitance unit times the square of the voltage unit
    let joules = units.capacitance * header.voltage_unit_volts()?.powi(2);
    Ok(Corner { name: name.to_string(), library: read(&path, Extent::Whole)?, path, units, joules, leakage_watts: header.leakage_power_unit_watts()? })
}

fn cell_group<'a>(corner: &'a Corner, cell: &str) -> Result<&'a Group> {
    corner.library.find("cell", Some(cell)).ok_or_else(|| error(format!("{}: no cell {cell}", corner.path.display())))
}

pub fn levels(context: &Context) -> Levels {
    let (header, vdd) = (&context.header, context.conditions.vdd);
    Levels {
        low: vdd * header.slew_lower_threshold_pct_rise / 100.0,
        middle: vdd * header.output_threshold_pct_rise / 100.0,
        high: vdd * header.slew_upper_threshold_pct_rise / 100.0,
    }
}

pub fn ring_deck(context: &Context, corner: &str, stage: &Stage, stages: usize) -> Result<String> {
    let tie = &stage.tie;
    let netlist = context.netlist(corner, tie.cell);
    if !netlist.is_file() {
        fail!("{}: the variant netlist is not written", netlist.display());
    }
    let ports = read_subckt(&netlist, tie.cell)?.ports;
    let body = ring::body(tie, &ports, &stage.output, stages, context.conditions.vdd)?;
    deck::fill(
        TEMPLATE,
        "decks/ring.sp",
        &[
            ("cell", tie.cell.to_string()),
            ("stages", stages.to_string()),
            ("corner", corner.to_string()),
            ("tie", tie.describe()),
            ("preamble", context.preamble.trim_end().to_string()),
            ("devices", context.devices.display().to_string()),
            ("netlist", netlist.display().to_string()),
            ("temp", context.conditions.temp.to_string()),
            ("body", body.trim_end().to_string()),
        ],
    )
}

pub fn chain_files(context: &Context, stage: &Stage, stages: usize) -> Result<(PathBuf, PathBuf)> {
    let folder = context.build.join(FOLDER);
    let verilog = folder.join(format!("{}.v", stage.tie.cell));
    let spef = folder.join(format!("{}.spef", stage.tie.cell));
    build::write(&verilog, &ring::verilog(&stage.tie, &stage.output, stages))?;
    build::write(&spef, &ring::spef(&stage.tie, &stage.output, stages))?;
    Ok((verilog, spef))
}

struct Timing {
    timed: Timed,
    arcs: Vec<(Edge, Vec<String>)>,
    tied_arc: String,
    power: Result<ChainPower>,
}

// the middle stage stands for the stages, which report_power gives equal powers
pub fn middle(stages: usize) -> usize {
    stages / 2
}

fn timing(context: &Context, corner: &Corner, stage: &Stage, stages: usize, files: &(PathBuf, PathBuf)) -> Result<Timing> {
    let cell = stage.tie.cell;
    let inputs = Inputs {
        liberty: corner.path.clone(),
        verilog: files.0.clone(),
        spef: files.1.clone(),
        rise_load_ff: stage.rise_capacitance * corner.units.capacitance * 1e15,
        fall_load_ff: stage.fall_capacitance * corner.units.capacitance * 1e15,
    };
    let wrapper = context.build.join(FOLDER).join(&corner.name).join(format!("{cell}.tcl"));
    let timed = chain::time(&wrapper, &inputs, &context.root.join(chain::SCRIPT), stages, &stage.output)?;
    let group = cell_group(corner, cell)?;
    let arcs = hand::arcs(group, stage.tie.driven)?;
    let tied_arc = hand::tied(&arcs, &stage.tie)?.name.clone();
    let used = hand::used(&arcs, &timed, corner.units)?;

    // report_power under a clock of the predicted period
    let activity = Activity {
        period_ps: timed.period() * 1e12,
        driven: stage.tie.driven.to_string(),
        output: stage.output.clone(),
        ties: stage.tie.side.iter().map(|(pin, level)| (pin.to_string(), *level)).collect(),
        instance: middle(stages),
    };
    let power_wrapper = wrapper.with_file_name(format!("{cell}.power.tcl"));
    let power = chain::power(&power_wrapper, &inputs, &context.root.join(chain::SCRIPT), &context.root.join(chain::POWER_SCRIPT), &activity);
    Ok(Timing { timed, arcs: used, tied_arc, power })
}

// the hand sum runs on the tied state's own tables at the stage's own slew and load
fn period_check(rows: &[Row], corners: &[Corner]) -> Result<PeriodCheck> {
    let (cell, corner) = HAND_PERIOD;
    let Some(row) = rows.iter().find(|row| row.cell() == cell && row.corner == corner) else {
        fail!("no ring of {cell} at {corner} ran");
    };
    let Some(found) = corners.iter().find(|found| found.name == corner) else {
        fail!("no library of {corner} was read");
    };
    let group = cell_group(found, cell)?;
    let arcs = hand::arcs(group, row.stage.tie.driven)?;
    let arc = hand::tied(&arcs, &row.stage.tie)?;
    let farads = found.units.capacitance;
    let pin = (row.stage.rise_capacitance * farads, row.stage.fall_capacitance * farads);
    let hand = hand::period(arc.group, row.stages, pin, found.units, chain::START_SLEW_PS * 1e-12)?;
    Ok(PeriodCheck { cell: cell.to_string(), corner: corner.to_string(), hand, ring: row.figures.period(), sta: row.timed.period(), arc: arc.name.clone() })
}

fn stage_check(row: &Row, corners: &[Corner]) -> Result<StageCheck> {
    let cell = row.cell();
    let Some(found) = corners.iter().find(|found| found.name == row.corner) else {
        fail!("no library of {} was read", row.corner);
    };
    let group = cell_group(found, cell)?;
    let tie = &row.stage.tie;
    let arcs = hand::arcs(group, tie.driven)?;
    let arc = hand::tied(&arcs, tie)?;
    let energy = hand::energy_group(group, tie.driven, arc.when.as_deref())?;
    let leakage = (hand::leakage(group, tie, false, found.leakage_watts)?, hand::leakage(group, tie, true, found.leakage_watts)?);
    let hand = hand::stage_power(energy, &row.timed, row.power.instance, found.units, found.joules, row.vdd, row.timed.period(), leakage)
        .map_err(|cause| error(format!("{cell} at {}: {cause}", row.corner)))?;
    Ok(StageCheck { cell: cell.to_string(), corner: row.corner.clone(), arc: arc.name.clone(), instance: row.power.instance, hand, sta: row.power.stage.total })
}

fn current_check(rows: &[Row], corners: &[Corner], vdd: f64) -> Result<CurrentCheck> {
    let (cell, corner) = HAND_CURRENT;
    let Some(row) = rows.iter().find(|row| row.cell() == cell && row.corner == corner) else {
        fail!("no ring of {cell} at {corner} ran");
    };
    let Some(found) = corners.iter().find(|found| found.name == corner) else {
        fail!("no library of {corner} was read");
    };
    let group = cell_group(found, cell)?;
    let tie = &row.stage.tie;
    let leakage = (hand::leakage(group, tie, false, found.leakage_watts)?, hand::leakage(group, tie, true, found.leakage_watts)?);
    let farads = found.units.capacitance;
    let pin = (row.stage.rise_capacitance * farads, row.stage.fall_capacitance * farads);
    let frequency = row.figures.frequency;
    Ok(CurrentCheck {
        cell: cell.to_string(),
        corner: corner.to_string(),
        frequency,
        switched: row.stages as f64 * (WIRE + (pin.0 + pin.1) / 2.0),
        leakage,
        least: hand::least_current(frequency, row.stages, pin, vdd, leakage),
        measured: row.figures.current,
        vdd,
    })
}

pub fn rings(root: &Path, sample_name: &str, stages: usize, jobs: usize, cache: bool, command: &str) -> Result<Outcome> {
    let began = std::time::Instant::now();
    let context = Context::open(root)?;
    let sample = build::sample(sample_name)?;
    let cells = ring_cells(sample_name, &sample);
    let corners = sample.corners.iter().map(|corner| open_corner(&context, &corner.name(), sample_name)).collect::<Result<Vec<Corner>>>()?;

    // every ring's parity is checked before anything runs
    let excluded_path = context.build.join("excluded.txt");
    let excluded = if excluded_path.is_file() { crate::pending::read(&excluded_path)? } else { Vec::new() };
    let mut missed = Vec::new();
    let mut left_out = Vec::new();
    let mut planned: Vec<(usize, Stage)> = Vec::new();
    for (index, corner) in corners.iter().enumerate() {
        for cell in &cells {
            let tie: Tie = ring::tie(cell)?;
            if corner.library.find("cell", Some(cell)).is_none() {
                let key = format!("{}:liberty:{cell}/{}/present", sample.project, corner.name);
                let entry = Missed { project: sample.project, cell: cell.to_string(), corner: corner.name.clone(), reason: String::new() };
                match excluded.iter().find(|row| row.key == key) {
                    Some(row) => left_out.push(Missed { reason: format!("left out of {} as {key}: {}", corner.path.display(), row.reason), ..entry }),
                    None => missed.push(Missed { reason: format!("absent from {} without a row in build/excluded.txt, so its ring cannot be timed", corner.path.display()), ..entry }),
                }
                continue;
            }
            planned.push((index, ring::stage(&corner.library, &tie, stages)?));
        }
    }

    // rings of cells with more inputs run longest, so they take the workers first
    planned.sort_by_key(|(_, stage)| std::cmp::Reverse(stage.tie.side.len()));

    // the chains, then OpenSTA on each, then the rings side by side on the pool
    let mut chains: Vec<(&str, (PathBuf, PathBuf))> = Vec::new();
    for (_, stage) in &planned {
        if !chains.iter().any(|(cell, _)| *cell == stage.tie.cell) {
            chains.push((stage.tie.cell, chain_files(&context, stage, stages)?));
        }
    }
    let mut timings = Vec::new();
    for (index, stage) in &planned {
        let files = &chains.iter().find(|(cell, _)| *cell == stage.tie.cell).expect("a chain for every cell").1;
        timings.push(timing(&context, &corners[*index], stage, stages, files));
    }
    let decks = planned.iter().map(|(index, stage)| ring_deck(&context, &corners[*index].name, stage, stages)).collect::<Result<Vec<String>>>()?;

    let pool = Pool::new(std::env::current_exe()?, &context.build, jobs, cache)?;
    let (levels, vdd) = (levels(&context), context.conditions.vdd);
    let names: Vec<String> = planned.iter().map(|(index, stage)| format!("ring {} at {}", stage.tie.cell, corners[*index].name)).collect();
    let tasks: Vec<_> = names.iter().zip(decks).map(|(name, deck)| (name.clone(), move |session: &mut Session| run::oscillate(session, deck, stages, levels, vdd))).collect();
    let results = pool.run(tasks);
    let finished = pool.finished();

    let mut rows = Vec::new();
    for ((((index, stage), timing), figures), name) in planned.into_iter().zip(timings).zip(results).zip(&names) {
        let corner = corners[index].name.clone();
        let miss = |reason: String| Missed { project: sample.project, cell: stage.tie.cell.to_string(), corner: corner.clone(), reason };
        let figures = match figures {
            Ok(figures) => figures,
            Err(cause) => {
                missed.push(miss(format!("the ring failed: {cause}")));
                continue;
            }
        };
        let seconds = finished.iter().filter(|(task, _)| task == name).map(|(_, usage)| usage.session_time.as_secs_f64()).sum();
        let timing = match timing {
            Ok(timing) => timing,
            Err(cause) => {
                missed.push(miss(format!("the chain was not timed ({cause}); the ring runs at {:.4} GHz and {:.2} uA", figures.frequency * 1e-9, figures.current * 1e6)));
                continue;
            }
        };
        let power = match timing.power {
            Ok(power) => power,
            Err(cause) => {
                missed.push(miss(format!("report_power gave no prediction ({cause}); the ring draws {:.2} uA", figures.current * 1e6)));
                continue;
            }
        };
        let row = Row { stage, corner: corners[index].name.clone(), stages, figures, timed: timing.timed, arcs: timing.arcs, tied_arc: timing.tied_arc, power, vdd, seconds };
        if !row.current_passes() {
            missed.push(miss(format!(
                "report_power predicts {:.2} uA against the ring's {:.2} uA, {:+.2}%, outside {}%",
                row.predicted_current() * 1e6,
                row.figures.current * 1e6,
                row.current_error() * 100.0,
                CURRENT_BOUND * 100.0
            )));
        }
        if !row.period_passes() {
            missed.push(miss(format!(
                "STA period {:.4} ns against the ring's {:.4} ns, {:+.2}%, outside {}%",
                row.timed.period() * 1e9,
                row.figures.period() * 1e9,
                row.error() * 100.0,
                PERIOD_BOUND * 100.0
            )));
        }
        rows.push(row);
    }

    // the report keeps the sample's order of corners and cells
    rows.sort_by_key(|row: &Row| (corners.iter().position(|corner| corner.name == row.corner), cells.iter().position(|cell| *cell == row.cell())));

    let period_check = period_check(&rows, &corners);
    let current_check = current_check(&rows, &corners, vdd);
    let stage_checks = rows.iter().map(|row| stage_check(row, &corners)).collect();
    let mut outcome = Outcome { rows, missed, left_out, period_check, current_check, stage_checks, usage: pool.usage(), wall_seconds: began.elapsed().as_secs_f64() };
    drop(pool);

    let run = crate::report::run_line(&context.root, command)?;
    build::write(&context.build.join(RESULT), &report::csv(&outcome.rows))?;
    build::write(&context.build.join(MISSED), &outcome.missed.iter().map(|missed| format!("{}\n", missed.line())).collect::<String>())?;

    // pictures of an earlier run are removed, and the ci sample's two corners give none
    let folder = context.build.join("reports").join(pictures::FOLDER);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).map_err(|cause| error(format!("{}: cannot empty: {cause}", folder.display())))?;
    }
    let mut pictured = Vec::new();
    if sample_name != "ci" {
        for cell in &cells {
            build::write(&folder.join(format!("{cell}.svg")), &pictures::svg(cell, &outcome.rows)?)?;
            pictured.push(*cell);
        }
    }
    build::write(&context.build.join("reports").join(REPORT), &report::report(&run, &outcome, &pictured)?)?;
    outcome.wall_seconds = began.elapsed().as_secs_f64();
    Ok(outcome)
}

#[cfg(test)]
pub mod tests {
    use super::*;
    use crate::osc::chain::{Hop, Power, TimedPath};

    fn path(start: Edge, arrival_ps: f64) -> TimedPath {
        let hop = Hop { instance: 0, input_slew: 50.0, output: if start == Edge::Rise { Edge::Fall } else { Edge::Rise }, delay: arrival_ps, output_slew: 50.0, load: 3.4 };
        TimedPath { start, hops: vec![hop], arrival: arrival_ps }
    }

    // a ring of 1 ns and 60 uA whose chain sums to the given period
    pub fn row(cell: &str, corner: &str, sta_ns: f64) -> Row {
        row_drawing(cell, corner, sta_ns, 60e-6)
    }

    // the same ring, with report_power predicting the given current at 1.8 V
    pub fn row_drawing(cell: &str, corner: &str, sta_ns: f64, predicted: f64) -> Row {
        let tie = ring::tie(cell).unwrap();
        let ring_stage = Stage { tie, output: "Y".to_string(), function: String::new(), rise_capacitance: 0.0024, fall_capacitance: 0.0023 };
        let figures = Figures { edges: Vec::new(), periods: vec![1e-9; 10], frequency: 1e9, current: 60e-6, spread: 0.0, step: 2e-12, stop: 20e-9 };
        let timed = Timed { rising: path(Edge::Rise, sta_ns * 500.0), falling: path(Edge::Fall, sta_ns * 500.0), passes: 2 };
        let arcs = vec![(Edge::Rise, vec!["!A1&!S".to_string()]), (Edge::Fall, vec!["default".to_string(), "!A1&!S".to_string()])];
        let total = predicted * 1.8;
        let design = Power { internal: total * 0.5, switching: total * 0.5 - 2e-11, leakage: 2e-11, total };
        let stage = Power { internal: total / 22.0, switching: total / 22.0 - 2e-12, leakage: 2e-12, total: total / 11.0 };
        let power = ChainPower { design, stage, instance: 5 };
        Row { stage: ring_stage, corner: corner.to_string(), stages: 11, figures, timed, arcs, tied_arc: "!A1&!S".to_string(), power, vdd: 1.8, seconds: 1.0 }
    }

    #[test]
    fn a_predicted_current_just_past_ten_percent_misses_either_way() {
        for (ratio, passes) in [(1.0999, true), (1.1001, false), (0.9001, true), (0.8999, false)] {
            let row = row_drawing("sky130_fd_sc_hd__inv_4", "tt_svt_b00", 1.0, 60e-6 * ratio);
            assert!((row.predicted_current() - 60e-6 * ratio).abs() < 1e-15);
            assert_eq!(row.current_passes(), passes, "{ratio}");
            assert_eq!(row.passes(), passes, "{ratio}");
            assert!(row.period_passes());
        }
    }

    #[test]
    fn a_period_just_past_ten_percent_misses_either_way() {
        for (sta_ns, passes) in [(1.0999, true), (1.1001, false), (0.9001, true), (0.8999, false)] {
            assert_eq!(row("sky130_fd_sc_hd__mux2i_1", "tt_svt_b00", sta_ns).passes(), passes, "{sta_ns}");
        }
    }

    fn check(ring: f64, hand: f64) -> PeriodCheck {
        let hand = HandPeriod { period: hand, rise_delay: 0.0, fall_delay: 0.0, rise_slew: 0.0, fall_slew: 0.0, passes: 1 };
        PeriodCheck { cell: "c".into(), corner: "k".into(), hand, ring, sta: ring, arc: "!A1&!S".into() }
    }

    fn current(measured: f64) -> CurrentCheck {
        CurrentCheck { cell: "c".into(), corner: "k".into(), frequency: 1e9, switched: 1e-13, leakage: (1e-12, 1e-12), least: 1e-4, measured, vdd: 1.8 }
    }

    pub fn stage_check(cell: &str, corner: &str, hand: f64, sta: f64) -> StageCheck {
        let hand = HandStage { rise_energy: 25e-15, fall_energy: -5e-15, rise_input_slew: 5e-11, fall_input_slew: 5e-11, capacitance: 1e-14, leakage: 5e-12, period: 1e-9, power: hand };
        StageCheck { cell: cell.into(), corner: corner.into(), arc: "single".into(), instance: 5, hand, sta }
    }

    fn judged(hand: f64) -> Vec<Result<StageCheck>> {
        vec![Ok(stage_check(HAND_POWER.0, HAND_POWER.1, hand, 1e-4))]
    }

    fn outcome(period: Result<PeriodCheck>, current: Result<CurrentCheck>) -> Outcome {
        Outcome { rows: Vec::new(), missed: Vec::new(), left_out: Vec::new(), period_check: period, current_check: current, stage_checks: judged(1e-4), usage: Usage::default(), wall_seconds: 0.0 }
    }

    #[test]
    fn the_judged_stage_fails_past_its_bound_or_when_missing() {
        let good = || outcome(Ok(check(1.0, 1.05)), Ok(current(1.5e-4)));
        for (hand, passes) in [(1.0099e-4, true), (1.0101e-4, false), (0.9901e-4, true), (0.9899e-4, false), (2e-4, false), (1e-7, false)] {
            let outcome = Outcome { stage_checks: judged(hand), ..good() };
            assert_eq!(outcome.failures().is_empty(), passes, "{hand}: {:?}", outcome.failures());
        }

        // an unjudged stage far off is reported only, and a missing or failed sum fails
        let mut checks = judged(1e-4);
        checks.push(Ok(stage_check("sky130_fd_sc_hd__mux2i_1", "tt_svt_b00", 2e-4, 1e-4)));
        assert!(Outcome { stage_checks: checks, ..good() }.failures().is_empty());
        let failures = Outcome { stage_checks: vec![Ok(stage_check("sky130_fd_sc_hd__inv_4", "tt_hsvt_b10", 1e-4, 1e-4))], ..good() }.failures();
        assert_eq!(failures, ["hand sum of a stage of sky130_fd_sc_hd__inv_4 at tt_svt_b00 did not run"]);
        let mut checks = judged(1e-4);
        checks.push(Err(error("no rise_power")));
        assert_eq!(Outcome { stage_checks: checks, ..good() }.failures(), ["hand sum of a stage did not run: no rise_power"]);
        let failures = Outcome { stage_checks: judged(2e-4), ..good() }.failures();
        assert!(failures[0].contains("200.0000 uW lies +100.00% from report_power's 100.0000 uW, outside 1%"), "{failures:?}");
    }

    #[test]
    fn failed_or_missing_hand_checks_fail_the_run() {
        assert!(outcome(Ok(check(1.0, 1.05)), Ok(current(1.5e-4))).failures().is_empty());
        let failures = outcome(Ok(check(1.0, 2.0)), Ok(current(3e-4))).failures();
        assert_eq!(failures.len(), 2);
        assert!(failures[0].contains("+100.00% from the ring's"), "{failures:?}");
        assert!(failures[1].contains("3.000 times its least current"), "{failures:?}");
        let failures = outcome(Err(error("no ring of x at y ran")), Ok(current(0.5e-4))).failures();
        assert_eq!(failures[0], "hand check of the period did not run: no ring of x at y ran");
        assert!(failures[1].contains("0.500 times"));
    }

    #[test]
    fn hand_checks_need_their_rings() {
        let rows = vec![row("sky130_fd_sc_hd__inv_4", "tt_hsvt_b10", 1.0)];
        assert!(period_check(&rows, &[]).unwrap_err().0.contains("no ring of sky130_fd_sc_hd__mux2i_1 at tt_svt_b00 ran"));
        assert!(current_check(&rows, &[], 1.8).unwrap_err().0.contains("no ring of sky130_fd_sc_hd__inv_4 at tt_svt_b00 ran"));
        let rows = vec![row("sky130_fd_sc_hd__inv_4", "tt_svt_b00", 1.0)];
        assert!(current_check(&rows, &[], 1.8).unwrap_err().0.contains("no library of tt_svt_b00"));
    }

    #[test]
    fn the_ci_sample_rings_two_cells_and_full_every_cell_with_a_ring() {
        assert_eq!(ring_cells("ci", &build::sample("ci").unwrap()), CI_RINGS);
        let full = build::sample("full").unwrap();
        assert_eq!(full.corners.len(), 35);
        let every = ring_cells("full", &full);
        assert_eq!(every.len(), 7);
        assert!(!every.contains(&"sky130_fd_sc_hd__buf_1"));
        for cell in every {
            ring::tie(cell).unwrap();
        }
    }

    #[test]
    fn missed_rows_are_pending_keys_of_their_sample() {
        for (name, key) in [("ci", "fatgate:rings:sky130_fd_sc_hd__mux2i_1/tt_svt_b00"), ("full", "matrix:rings:sky130_fd_sc_hd__mux2i_1/tt_svt_b00")] {
            let missed = Missed { project: build::sample(name).unwrap().project, cell: "sky130_fd_sc_hd__mux2i_1".into(), corner: "tt_svt_b00".into(), reason: "STA period 2.5 ns".into() };
            assert_eq!(missed.line(), format!("{key}  STA period 2.5 ns"));
            let rows = crate::pending::parse(&missed.line(), "missed").unwrap();
            assert_eq!(rows[0].key, key);
        }
    }
}
