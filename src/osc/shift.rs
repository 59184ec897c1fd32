use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use crate::build::{self, Context, ladder_path};
use crate::error::{Result, error};
use crate::fail;
use crate::flavour::devices::shifted_name;
use crate::flavour::ladder::{Channel, Corner, Flavour, LADDER, Ladder};
use crate::flavour::netlist::{Replacement, replaced};
use crate::kit::netlist::Netlist;
use crate::osc::TEMPLATE;
use crate::osc::fit::{self, Curves, Observation, Solution};
use crate::osc::measured::{self, Measured, extrapolated};
use crate::osc::ring::{self, STAGES};
use crate::osc::run::{self, Figures, Levels};
use crate::spice::deck;
use crate::spice::pool::{Pool, Session, Usage};

pub const FOLDER: &str = "osc";
pub const SYNTH: &str = "synth.csv";
pub const SYNTH_SHIFTS: &str = "synth_shifts.csv";
pub const CURVES: &str = "curves.csv";
pub const RESULT: &str = "fit.csv";
pub const REPORT: &str = "oscfit.md";

// a fitted shift must lie within this of the shift that synth applied
pub const RECOVERY_BOUND_MV: f64 = 1.0;

// the direct run at the fitted shift must lie within the change that this much shift makes in
// the model, in f and in I
pub const CHECK_BOUND_MV: f64 = 1.0;

pub const SAMPLES: [&str; 2] = ["ci", "full"];

// the sign of the dvt that raises abs(Vth): positive on the n channel, negative on the p channel
pub fn sign(channel: Channel) -> f64 {
    match channel {
        Channel::N => 1.0,
        Channel::P => -1.0,
    }
}

// every device of the variant calls its rung's fatgate_ copy, with the rung's dvt and the shift
pub fn shifted(drawn: &Netlist, ladder: &Ladder, corner: Corner, shift_mv: f64) -> Result<Netlist> {
    if !shift_mv.is_finite() {
        fail!("a shift of {shift_mv} mV");
    }
    let replacement = |channel: Channel| -> Result<Replacement> {
        let rung = ladder.rung(corner.flavour, channel);
        let dvt = rung.dvt + sign(channel) * shift_mv * 1e-3;
        Ok(Replacement { model: shifted_name(&rung.device)?, parameters: vec![("dvt".to_string(), format!("{dvt:.7}"))] })
    };
    replaced(drawn, &replacement(Channel::N)?, &replacement(Channel::P)?, corner.bias_pct)
}

// what sets a ring's model apart from another's, besides the shift
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ring {
    pub cell: &'static str,
    pub corner: Corner,
    pub stages: usize,
    pub vdd: f64,
    pub temp: f64,
}

impl Ring {
    pub fn of(row: &Measured) -> Ring {
        Ring { cell: row.cell, corner: row.corner(), stages: row.stages, vdd: row.vdd, temp: row.temp }
    }

    pub fn describe(&self) -> String {
        format!("{} at {}, {} stages, {} V, {} C", self.cell, self.corner.name(), self.stages, self.vdd, self.temp)
    }
}

pub fn shift_text(shift_mv: f64) -> String {
    format!("{:+.3} mV", shift_mv + 0.0)
}

// the inputs of every shifted ring: the kit's preamble, the shifted device file, the ladder,
// the drawn netlists of the ring cells and the slew and output thresholds in % of VDD
pub struct Rig {
    pub folder: PathBuf,
    pub preamble: String,
    pub devices: PathBuf,
    pub ladder: Ladder,
    pub drawn: Vec<Netlist>,
    pub thresholds: [f64; 3],
}

impl Rig {
    pub fn open(context: &Context, cells: &[&'static str]) -> Result<Rig> {
        if !context.devices.is_file() {
            fail!("{}: no shifted device file; run fatgate build or fatgate fits first", context.devices.display());
        }
        let ladder_file = ladder_path(context);
        if !ladder_file.is_file() {
            fail!("{}: no ladder; run fatgate build or fatgate fits first", ladder_file.display());
        }
        context.extract(cells)?;
        let header = &context.header;
        Ok(Rig {
            folder: context.build.join(FOLDER),
            preamble: context.preamble.clone(),
            devices: context.devices.clone(),
            ladder: Ladder::read(&ladder_file)?,
            drawn: cells.iter().map(|cell| context.drawn(cell)).collect::<Result<_>>()?,
            thresholds: [header.slew_lower_threshold_pct_rise, header.output_threshold_pct_rise, header.slew_upper_threshold_pct_rise],
        })
    }

    pub fn levels(&self, vdd: f64) -> Levels {
        Levels { low: vdd * self.thresholds[0] / 100.0, middle: vdd * self.thresholds[1] / 100.0, high: vdd * self.thresholds[2] / 100.0 }
    }

    pub fn netlist_path(&self, ring: &Ring, shift_mv: f64) -> PathBuf {
        self.folder.join("netlists").join(format!("{}_{:+.3}mV", ring.corner.name(), shift_mv + 0.0)).join(format!("{}.spice", ring.cell))
    }

    // the deck of the ring at a shift, with its netlist written beside the build's own
    pub fn deck(&self, ring: &Ring, shift_mv: f64) -> Result<String> {
        let Some(drawn) = self.drawn.iter().find(|netlist| netlist.name == ring.cell) else {
            fail!("{}: no drawn netlist was read", ring.cell);
        };
        let tie = ring::tie(ring.cell)?;
        let Some(spec) = crate::cell::catalogue::catalogue().into_iter().find(|spec| spec.name == ring.cell) else {
            fail!("{}: not in the catalogue", ring.cell);
        };
        let varied = shifted(drawn, &self.ladder, ring.corner, shift_mv)?;
        let path = self.netlist_path(ring, shift_mv);
        let name = ring.corner.name();
        build::write(&path, &format!("* {} at {name} shifted by {}, written by fatgate from the extracted netlist\n{}", ring.cell, shift_text(shift_mv), varied.to_spice()))?;
        let body = ring::body(&tie, &drawn.ports, spec.output, ring.stages, ring.vdd)?;
        deck::fill(
            TEMPLATE,
            "decks/ring.sp",
            &[
                ("cell", ring.cell.to_string()),
                ("stages", ring.stages.to_string()),
                ("corner", format!("{name} shifted by {}", shift_text(shift_mv))),
                ("tie", tie.describe()),
                ("preamble", self.preamble.trim_end().to_string()),
                ("devices", self.devices.display().to_string()),
                ("netlist", path.display().to_string()),
                ("temp", ring.temp.to_string()),
                ("body", body.trim_end().to_string()),
            ],
        )
    }

    // every ring at its shift on the pool, in the order given
    pub fn run(&self, pool: &Pool, points: &[(Ring, f64)]) -> Vec<Result<Figures>> {
        let mut results: Vec<Option<Result<Figures>>> = points.iter().map(|_| None).collect();
        let mut tasks = Vec::new();
        let mut slots = Vec::new();
        for (index, (ring, shift)) in points.iter().enumerate() {
            match self.deck(ring, *shift) {
                Ok(deck) => {
                    let (stages, levels, vdd) = (ring.stages, self.levels(ring.vdd), ring.vdd);
                    let name = format!("osc {} shifted by {}", ring.describe(), shift_text(*shift));
                    tasks.push((name, move |session: &mut Session| run::oscillate(session, deck, stages, levels, vdd)));
                    slots.push(index);
                }
                Err(cause) => results[index] = Some(Err(cause)),
            }
        }
        for (index, result) in slots.into_iter().zip(pool.run(tasks)) {
            results[index] = Some(result);
        }
        results.into_iter().map(|result| result.expect("every point ran or failed")).collect()
    }
}

// every failure of a batch, or every figure
fn all(points: &[(Ring, f64)], results: Vec<Result<Figures>>) -> Result<Vec<Figures>> {
    let mut failures = Vec::new();
    let mut figures = Vec::new();
    for ((ring, shift), result) in points.iter().zip(results) {
        match result {
            Ok(found) => figures.push(found),
            Err(cause) => failures.push(format!("the ring of {} shifted by {} failed: {cause}", ring.describe(), shift_text(*shift))),
        }
    }
    if !failures.is_empty() {
        fail!("{}", failures.join("; "));
    }
    Ok(figures)
}

pub struct Plan {
    pub rings: Vec<(String, Ring)>,
    pub shifts: Vec<(Flavour, f64)>,
}

fn planned(cell: &'static str, corner: &str, vdd: f64, temp: f64) -> Result<(String, Ring)> {
    let corner = Corner::parse(corner)?;
    let short = cell.trim_start_matches("sky130_fd_sc_hd__");
    let name = format!("{short}_{}_b{:02}_{temp}C_{vdd}V", corner.flavour.name(), corner.bias_pct);
    Ok((name, Ring { cell, corner, stages: STAGES, vdd, temp }))
}

// the shifts are off every grid point, of both signs, and differ between flavours
pub fn plan(sample: &str) -> Result<Plan> {
    let inverter = "sky130_fd_sc_hd__inv_4";
    let mux = "sky130_fd_sc_hd__mux2i_1";
    match sample {
        "ci" => Ok(Plan { rings: vec![planned(inverter, "tt_svt_b00", 1.8, 25.0)?], shifts: vec![(Flavour::Svt, 17.0)] }),
        "full" => {
            let mut rings = Vec::new();
            for flavour in LADDER {
                rings.push(planned(inverter, &format!("tt_{}_b00", flavour.name()), 1.8, 25.0)?);
            }
            rings.push(planned(inverter, "tt_hsvt_b10", 1.8, 25.0)?);
            rings.push(planned(mux, "tt_svt_b00", 1.8, 25.0)?);
            rings.push(planned(mux, "tt_hsvt_b10", 1.8, 25.0)?);
            rings.push(planned(inverter, "tt_svt_b00", 1.8, -40.0)?);
            rings.push(planned(inverter, "tt_svt_b00", 1.8, 125.0)?);
            rings.push(planned(inverter, "tt_svt_b00", 1.62, 25.0)?);
            let shifts = vec![
                (Flavour::Llvt, -47.0),
                (Flavour::Lvt, 34.0),
                (Flavour::Slvt, -13.0),
                (Flavour::Svt, 17.0),
                (Flavour::Hsvt, -23.0),
                (Flavour::Hvt, 41.0),
                (Flavour::Hhvt, -8.0),
            ];
            Ok(Plan { rings, shifts })
        }
        other => fail!("unknown sample '{other}'; the synthetic samples are {}", SAMPLES.join(" and ")),
    }
}

pub fn known_shift(shifts: &[(Flavour, f64)], flavour: Flavour) -> Result<f64> {
    match shifts.iter().find(|(known, _)| *known == flavour) {
        Some((_, shift)) => Ok(*shift),
        None => fail!("no shift is given for flavour {}", flavour.name()),
    }
}

// the rows of the plan from its rings at their flavours' shifts
pub fn synthesise(rig: &Rig, pool: &Pool, plan: &Plan) -> Result<Vec<Measured>> {
    let points: Vec<(Ring, f64)> = plan.rings.iter().map(|(_, ring)| Ok((*ring, known_shift(&plan.shifts, ring.corner.flavour)?))).collect::<Result<_>>()?;
    let figures = all(&points, rig.run(pool, &points))?;
    Ok(plan
        .rings
        .iter()
        .zip(figures)
        .enumerate()
        .map(|(index, ((oscillator, ring), found))| Measured {
            oscillator: oscillator.clone(),
            cell: ring.cell,
            flavour: ring.corner.flavour,
            bias_pct: ring.corner.bias_pct,
            stages: ring.stages,
            vdd: ring.vdd,
            temp: ring.temp,
            frequency: found.frequency,
            current: found.current,
            line: index + 2,
        })
        .collect())
}

pub struct Synthesised {
    pub rows: Vec<Measured>,
    pub plan: Plan,
    pub usage: Usage,
    pub wall_seconds: f64,
}

pub fn synth(root: &Path, sample: &str, jobs: usize, cache: bool) -> Result<Synthesised> {
    let began = std::time::Instant::now();
    let plan = plan(sample)?;
    let context = Context::open(root)?;
    let mut cells: Vec<&'static str> = Vec::new();
    for (_, ring) in &plan.rings {
        if !cells.contains(&ring.cell) {
            cells.push(ring.cell);
        }
    }
    let rig = Rig::open(&context, &cells)?;
    let pool = Pool::new(std::env::current_exe()?, &context.build, jobs, cache)?;
    let rows = synthesise(&rig, &pool, &plan)?;
    build::write(&rig.folder.join(SYNTH), &measured::csv(&rows))?;
    build::write(&rig.folder.join(SYNTH_SHIFTS), &measured::shifts_csv(&plan.shifts))?;
    Ok(Synthesised { rows, plan, usage: pool.usage(), wall_seconds: began.elapsed().as_secs_f64() })
}

// the direct run of one row's ring at the fitted shift, against the model there
#[derive(Debug, Clone, PartialEq)]
pub struct Check {
    pub row: usize,
    pub shift: f64,
    pub model: (f64, f64),
    pub direct: (f64, f64),
    // the change in ln f and ln I that CHECK_BOUND_MV makes at the shift
    pub bound: (f64, f64),
}

impl Check {
    pub fn errors(&self) -> (f64, f64) {
        (self.direct.0 / self.model.0 - 1.0, self.direct.1 / self.model.1 - 1.0)
    }

    pub fn passes(&self) -> bool {
        (self.direct.0 / self.model.0).ln().abs() <= self.bound.0 && (self.direct.1 / self.model.1).ln().abs() <= self.bound.1
    }
}

pub fn check(curves: &Curves, row: usize, shift: f64, direct: &Figures) -> Result<Check> {
    let (frequency, current) = curves.at(shift)?;
    let bound = (curves.frequency.slope(shift)?.abs() * CHECK_BOUND_MV, curves.current.slope(shift)?.abs() * CHECK_BOUND_MV);
    Ok(Check { row, shift, model: (frequency.exp(), current.exp()), direct: (direct.frequency, direct.current), bound })
}

pub struct FlavourFit {
    pub flavour: Flavour,
    pub rows: Vec<usize>,
    pub solution: Result<Solution>,
    pub check: Option<Result<Check>>,
    pub known: Option<f64>,
}

impl FlavourFit {
    pub fn failures(&self) -> Vec<String> {
        let name = self.flavour.name();
        let mut failures = Vec::new();
        let solution = match &self.solution {
            Ok(solution) => solution,
            Err(cause) => {
                failures.push(format!("the fit of {name} failed: {cause}"));
                return failures;
            }
        };
        match &self.check {
            Some(Ok(check)) if !check.passes() => {
                let (frequency, current) = check.errors();
                failures.push(format!(
                    "the direct run of {name} at {} lies {:+.3}% in f and {:+.3}% in I from the model, outside the {:.3}% and {:.3}% that {CHECK_BOUND_MV} mV makes",
                    shift_text(check.shift),
                    frequency * 100.0,
                    current * 100.0,
                    check.bound.0 * 100.0,
                    check.bound.1 * 100.0
                ));
            }
            Some(Ok(_)) => {}
            Some(Err(cause)) => failures.push(format!("the direct run of {name} did not run: {cause}")),
            None => failures.push(format!("the direct run of {name} did not run")),
        }
        if let Some(known) = self.known {
            let error = known - solution.shift;
            if !(error.abs() <= RECOVERY_BOUND_MV) {
                failures.push(format!(
                    "{name} was synthesised at {} and fitted at {}, {error:+.3} mV off, outside {RECOVERY_BOUND_MV} mV",
                    shift_text(known),
                    shift_text(solution.shift)
                ));
            }
        }
        failures
    }
}

pub struct Fitted {
    pub rows: Vec<Measured>,
    pub grid: Vec<f64>,
    pub models: Vec<(Ring, Vec<(f64, Figures)>, Curves)>,
    pub flavours: Vec<FlavourFit>,
    pub unmatched: Vec<String>,
}

impl Fitted {
    pub fn failures(&self) -> Vec<String> {
        let mut failures: Vec<String> = self.flavours.iter().flat_map(FlavourFit::failures).collect();
        failures.extend(self.unmatched.iter().cloned());
        failures
    }

    pub fn curves(&self, ring: &Ring) -> &Curves {
        &self.models.iter().find(|(model, _, _)| model == ring).expect("a model for every ring").2
    }

    pub fn temperatures(&self) -> Vec<f64> {
        let mut temperatures: Vec<f64> = Vec::new();
        for row in &self.rows {
            if !temperatures.contains(&row.temp) {
                temperatures.push(row.temp);
            }
        }
        temperatures.sort_by(f64::total_cmp);
        temperatures
    }
}

// the model rings on the grid, one shift per flavour, and a direct run at each fitted shift
pub fn fit_rows(rig: &Rig, pool: &Pool, rows: Vec<Measured>, grid: &[f64], known: Option<&[(Flavour, f64)]>) -> Result<Fitted> {
    let mut rings: Vec<Ring> = Vec::new();
    for row in &rows {
        let ring = Ring::of(row);
        if !rings.contains(&ring) {
            rings.push(ring);
        }
    }
    let points: Vec<(Ring, f64)> = rings.iter().flat_map(|ring| grid.iter().map(move |shift| (*ring, *shift))).collect();
    let mut figures = all(&points, rig.run(pool, &points))?.into_iter();
    let mut models = Vec::new();
    for ring in rings {
        let runs: Vec<(f64, Figures)> = grid.iter().map(|shift| (*shift, figures.next().expect("a run for every point"))).collect();
        let triples: Vec<(f64, f64, f64)> = runs.iter().map(|(shift, found)| (*shift, found.frequency, found.current)).collect();
        let curves = Curves::new(&triples).map_err(|cause| error(format!("the model of {}: {cause}", ring.describe())))?;
        models.push((ring, runs, curves));
    }
    let curves_of = |ring: &Ring| -> &Curves { &models.iter().find(|(model, _, _)| model == ring).expect("a model for every ring").2 };

    let mut flavours: Vec<FlavourFit> = Vec::new();
    for flavour in LADDER {
        let indices: Vec<usize> = rows.iter().enumerate().filter(|(_, row)| row.flavour == flavour).map(|(index, _)| index).collect();
        if indices.is_empty() {
            continue;
        }
        let observations: Vec<Observation> =
            indices.iter().map(|index| Observation { frequency: rows[*index].frequency, current: rows[*index].current, curves: curves_of(&Ring::of(&rows[*index])) }).collect();
        let known = known.and_then(|shifts| shifts.iter().find(|(given, _)| *given == flavour).map(|(_, shift)| *shift));
        flavours.push(FlavourFit { flavour, solution: fit::solve(&observations), rows: indices, check: None, known });
    }

    let mut unmatched = Vec::new();
    if let Some(shifts) = known {
        for (flavour, shift) in shifts {
            if !flavours.iter().any(|fitted| fitted.flavour == *flavour) {
                unmatched.push(format!("a shift of {} is known for {}, which no row carries", shift_text(*shift), flavour.name()));
            }
        }
        for fitted in flavours.iter().filter(|fitted| fitted.known.is_none()) {
            unmatched.push(format!("{} is fitted, but no shift is known for it", fitted.flavour.name()));
        }
    }

    // the first row of each flavour, run at its fitted shift
    let checked: Vec<(usize, f64)> = flavours.iter().filter_map(|fitted| fitted.solution.as_ref().ok().map(|solution| (fitted.rows[0], solution.shift))).collect();
    let points: Vec<(Ring, f64)> = checked.iter().map(|(row, shift)| (Ring::of(&rows[*row]), *shift)).collect();
    let mut direct = rig.run(pool, &points).into_iter();
    for fitted in flavours.iter_mut().filter(|fitted| fitted.solution.is_ok()) {
        let (row, shift) = (fitted.rows[0], fitted.solution.as_ref().expect("a solution").shift);
        let result = direct.next().expect("a direct run for every solution");
        fitted.check = Some(result.and_then(|found| check(curves_of(&Ring::of(&rows[row])), row, shift, &found)));
    }
    Ok(Fitted { rows, grid: grid.to_vec(), models, flavours, unmatched })
}

pub struct FitRun {
    pub fitted: Fitted,
    pub usage: Usage,
    pub wall_seconds: f64,
}

pub fn fit(root: &Path, file: &Path, grid_name: &str, known: Option<&Path>, jobs: usize, cache: bool, command: &str) -> Result<FitRun> {
    let began = std::time::Instant::now();
    let grid = fit::grid(grid_name)?;
    let rows = measured::read(file)?;
    let known = known.map(measured::read_shifts).transpose()?;

    // the file is read before the library is looked for, so that a garbled file fails alone
    crate::spice::ffi::configured_library()?;
    let context = Context::open(root)?;
    let mut cells: Vec<&'static str> = Vec::new();
    for row in &rows {
        if !cells.contains(&row.cell) {
            cells.push(row.cell);
        }
    }
    let rig = Rig::open(&context, &cells)?;
    let pool = Pool::new(std::env::current_exe()?, &context.build, jobs, cache)?;
    let fitted = fit_rows(&rig, &pool, rows, grid, known.as_deref())?;
    let run = FitRun { fitted, usage: pool.usage(), wall_seconds: began.elapsed().as_secs_f64() };
    build::write(&rig.folder.join(CURVES), &curves_csv(&run.fitted))?;
    build::write(&rig.folder.join(RESULT), &result_csv(&run.fitted)?)?;
    let line = crate::report::run_line(&context.root, command)?;
    build::write(&context.build.join("reports").join(REPORT), &report(&line, &file.display().to_string(), &run)?)?;
    Ok(run)
}

pub fn curves_csv(fitted: &Fitted) -> String {
    let mut text = String::from("cell,flavour,bias_pct,stages,vdd_v,temp_c,shift_mv,freq_hz,idd_a\n");
    for (ring, runs, _) in &fitted.models {
        for (shift, found) in runs {
            writeln!(
                text,
                "{},{},{},{},{},{},{shift},{},{}",
                ring.cell,
                ring.corner.flavour.name(),
                ring.corner.bias_pct,
                ring.stages,
                ring.vdd,
                ring.temp,
                measured::number(found.frequency),
                measured::number(found.current)
            )
            .expect("string");
        }
    }
    text
}

// each row's fitted shift, its model there and its residuals; a flavour whose fit failed leaves its rows out
pub fn result_csv(fitted: &Fitted) -> Result<String> {
    let mut text = String::from("oscillator,flavour,shift_mv,freq_hz,model_freq_hz,freq_residual_pct,idd_a,model_idd_a,idd_residual_pct\n");
    for flavour in &fitted.flavours {
        let Ok(solution) = &flavour.solution else { continue };
        for (index, (frequency_residual, current_residual)) in flavour.rows.iter().zip(&solution.residuals) {
            let row = &fitted.rows[*index];
            let (frequency, current) = fitted.curves(&Ring::of(row)).at(solution.shift)?;
            writeln!(
                text,
                "{},{},{:.4},{},{},{:.6},{},{},{:.6}",
                row.oscillator,
                flavour.flavour.name(),
                solution.shift,
                measured::number(row.frequency),
                measured::number(frequency.exp()),
                frequency_residual * 100.0,
                measured::number(row.current),
                measured::number(current.exp()),
                current_residual * 100.0
            )
            .expect("string");
        }
    }
    Ok(text)
}

fn temperature_text(temp: f64) -> String {
    if extrapolated(temp) { format!("{temp} C (extrapolated)") } else { format!("{temp} C") }
}

pub fn report(run_line: &str, file: &str, run: &FitRun) -> Result<String> {
    let fitted = &run.fitted;
    let mut text = String::from("# Threshold fit from measured oscillators\n\n");
    writeln!(text, "{run_line}\n").expect("string");
    let grid: Vec<String> = fitted.grid.iter().map(|shift| format!("{shift:+}")).collect();
    let count = fitted.rows.len();
    writeln!(
        text,
        "The fit read {count} {} from `{file}`. Each distinct ring (cell, corner, stages, supply and temperature) ran at shifts of {} mV, where a shift raises abs(Vth) of every device, n and p, by adding it to the n-channel `dvt` and subtracting it from the p-channel `dvt`. ln f and ln I are interpolated in the shift by monotone cubic, and one shift per flavour is fitted to all of its rows by least squares on ln f and ln I with equal weights. A shift past either end of the grid is refused. The first row of each flavour is run again at the fitted shift, and that direct run must lie within the change in f and in I that {CHECK_BOUND_MV} mV of shift makes in the model there.\n",
        if count == 1 { "row" } else { "rows" },
        grid.join(", ")
    )
    .expect("string");
    let temperatures: Vec<String> = fitted.temperatures().into_iter().map(temperature_text).collect();
    writeln!(
        text,
        "The rows were measured at {}. A temperature outside {} to {} C is marked as extrapolated.\n",
        temperatures.join(", "),
        measured::TEMPERATURES.0,
        measured::TEMPERATURES.1
    )
    .expect("string");

    text.push_str("## Flavours\n\n| flavour | shift (mV) | standard error (mV) | rows | rms residual f (%) | rms residual I (%) | direct run f vs model (%) | direct run I vs model (%) | bound f, I (%) | known shift (mV) | known - fitted (mV) |\n|---|---|---|---|---|---|---|---|---|---|---|\n");
    for flavour in &fitted.flavours {
        let names: Vec<&str> = flavour.rows.iter().map(|index| fitted.rows[*index].oscillator.as_str()).collect();
        let known = flavour.known.map(|shift| format!("{shift:+.3}")).unwrap_or_else(|| "-".to_string());
        match &flavour.solution {
            Ok(solution) => {
                let rms = |pick: fn(&(f64, f64)) -> f64| (solution.residuals.iter().map(|pair| pick(pair).powi(2)).sum::<f64>() / solution.residuals.len() as f64).sqrt() * 100.0;
                let (direct_f, direct_i, bound) = match &flavour.check {
                    Some(Ok(check)) => {
                        let (frequency, current) = check.errors();
                        (format!("{:+.5}", frequency * 100.0), format!("{:+.5}", current * 100.0), format!("{:.3}, {:.3}", check.bound.0 * 100.0, check.bound.1 * 100.0))
                    }
                    _ => ("did not run".to_string(), "did not run".to_string(), "-".to_string()),
                };
                let error = flavour.known.map(|shift| format!("{:+.4}", shift - solution.shift)).unwrap_or_else(|| "-".to_string());
                writeln!(
                    text,
                    "| {} | {:+.3} | {} | {} | {:.5} | {:.5} | {direct_f} | {direct_i} | {bound} | {known} | {error} |",
                    flavour.flavour.name(),
                    solution.shift,
                    solution.standard_error.map(|value| format!("{value:.4}")).unwrap_or_else(|| "-".to_string()),
                    names.join(", "),
                    rms(|pair| pair.0),
                    rms(|pair| pair.1)
                )
                .expect("string");
            }
            Err(cause) => {
                writeln!(text, "| {} | failed: {cause} | - | {} | - | - | - | - | - | {known} | - |", flavour.flavour.name(), names.join(", ")).expect("string");
            }
        }
    }

    text.push_str("\n## Rows\n\n| oscillator | cell | corner | stages | VDD (V) | temperature | frequency (GHz) | current (uA) | fitted shift (mV) | residual f (%) | residual I (%) |\n|---|---|---|---|---|---|---|---|---|---|---|\n");
    for flavour in &fitted.flavours {
        for (position, index) in flavour.rows.iter().enumerate() {
            let row = &fitted.rows[*index];
            let (shift, frequency, current) = match &flavour.solution {
                Ok(solution) => {
                    let (frequency, current) = solution.residuals[position];
                    (format!("{:+.3}", solution.shift), format!("{:+.5}", frequency * 100.0), format!("{:+.5}", current * 100.0))
                }
                Err(_) => ("failed".to_string(), "-".to_string(), "-".to_string()),
            };
            writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {:.5} | {:.3} | {shift} | {frequency} | {current} |",
                row.oscillator,
                row.cell,
                row.corner().name(),
                row.stages,
                row.vdd,
                temperature_text(row.temp),
                row.frequency * 1e-9,
                row.current * 1e6
            )
            .expect("string");
        }
    }

    let failures = fitted.failures();
    if !failures.is_empty() {
        text.push_str("\n## Failures\n\n");
        for failure in &failures {
            writeln!(text, "- {failure}").expect("string");
        }
    }
    writeln!(
        text,
        "\n{} rings ran on the grid and {} directly, with {} simulations run and {} from the cache, in {:.0} s of worker time and {:.0} s of wall time.",
        fitted.models.len() * fitted.grid.len(),
        fitted.flavours.iter().filter(|flavour| flavour.check.is_some()).count(),
        run.usage.simulations,
        run.usage.cached,
        run.usage.session_time.as_secs_f64(),
        run.wall_seconds
    )
    .expect("string");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flavour::ladder::tests::sample;
    use crate::kit::netlist::parse_subckt;
    use crate::osc::fit::tests::curves;
    use crate::osc::fit::{CI_GRID, FULL_GRID};

    const INVERTER: &str = ".subckt inv A VGND VNB VPB VPWR Y\n\
        X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
        X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
        .ends inv\n";

    fn parameters(netlist: &Netlist) -> Vec<(String, String, String)> {
        netlist.devices().map(|device| (device.model.clone(), device.param("dvt").unwrap_or("none").to_string(), device.param("l").unwrap_or("none").to_string())).collect()
    }

    #[test]
    fn a_shift_raises_abs_vth_of_both_channels() {
        let drawn = parse_subckt(INVERTER, "test", "inv").unwrap();
        let ladder = sample();

        // a foundry rung moves to the fatgate_ copy of its kit device
        let svt = shifted(&drawn, &ladder, Corner::parse("tt_svt_b00").unwrap(), 17.0).unwrap();
        assert_eq!(
            parameters(&svt),
            vec![
                ("fatgate_nfet_01v8".to_string(), "0.0170000".to_string(), "0.15".to_string()),
                ("fatgate_pfet_01v8_hvt".to_string(), "-0.0170000".to_string(), "0.15".to_string())
            ]
        );

        // a synthetic rung keeps its own dvt beside the shift, and the bias lengthens every device
        let hsvt = shifted(&drawn, &ladder, Corner::parse("tt_hsvt_b10").unwrap(), -23.0).unwrap();
        assert_eq!(
            parameters(&hsvt),
            vec![
                ("fatgate_nfet_01v8".to_string(), "0.0270000".to_string(), "0.165000".to_string()),
                ("fatgate_pfet_01v8_hvt".to_string(), "-0.0270000".to_string(), "0.165000".to_string())
            ]
        );
        let lvt = shifted(&drawn, &ladder, Corner::parse("tt_lvt_b00").unwrap(), 0.0).unwrap();
        assert_eq!(lvt.devices().map(|device| device.model.clone()).collect::<Vec<_>>(), vec!["fatgate_nfet_01v8_lvt", "fatgate_pfet_01v8"]);
        assert!(shifted(&drawn, &ladder, Corner::parse("tt_svt_b00").unwrap(), f64::NAN).is_err());
        assert_eq!(sign(Channel::N), 1.0);
        assert_eq!(sign(Channel::P), -1.0);
    }

    #[test]
    fn synthetic_shifts_lie_off_both_grids_and_inside_them() {
        for name in SAMPLES {
            let plan = plan(name).unwrap();
            for (oscillator, ring) in &plan.rings {
                let shift = known_shift(&plan.shifts, ring.corner.flavour).unwrap();
                assert!(shift > FULL_GRID[0] && shift < FULL_GRID[12], "{oscillator}");
                assert!(FULL_GRID.iter().all(|point| (shift - point).abs() >= 1.0), "{oscillator}");
                assert!(plan.rings.iter().filter(|(other, _)| other == oscillator).count() == 1, "{oscillator}");
            }
        }
        let ci = plan("ci").unwrap();
        assert_eq!(ci.rings.len(), 1);
        assert!(ci.shifts.iter().all(|(_, shift)| *shift > CI_GRID[0] && *shift < CI_GRID[4]));
        let full = plan("full").unwrap();
        assert!(full.rings.iter().any(|(_, ring)| ring.temp == -40.0) && full.rings.iter().any(|(_, ring)| ring.temp == 125.0));
        assert!(plan("all").is_err());
        assert!(known_shift(&ci.shifts, Flavour::Hvt).is_err());
    }

    fn figures(frequency: f64, current: f64) -> Figures {
        Figures { edges: Vec::new(), periods: Vec::new(), frequency, current, spread: 0.0, step: 1e-12, stop: 1e-9 }
    }

    // the model's f falls by 1.1% a mV near 0, so 1 mV is a bound of about 0.011 in ln f
    #[test]
    fn a_direct_run_just_past_a_millivolt_of_model_fails_either_way() {
        let model = curves(&CI_GRID, 1e9, 1e-4);
        let (frequency, current) = model.at(17.0).unwrap();
        let (frequency, current) = (frequency.exp(), current.exp());
        let bound = model.frequency.slope(17.0).unwrap().abs();
        for (factor, passes) in [(0.999, true), (1.001, false)] {
            for direction in [1.0, -1.0] {
                let direct = figures(frequency * (direction * bound * factor).exp(), current);
                assert_eq!(check(&model, 0, 17.0, &direct).unwrap().passes(), passes, "{factor} {direction}");
            }
        }
        let bound = model.current.slope(17.0).unwrap().abs();
        assert!(check(&model, 0, 17.0, &figures(frequency, current * (bound * 0.999).exp())).unwrap().passes());
        assert!(!check(&model, 0, 17.0, &figures(frequency, current * (-bound * 1.001).exp())).unwrap().passes());
        assert!(check(&model, 0, 40.5, &figures(frequency, current)).is_err());
    }

    fn fitted(shift: f64, known: Option<f64>, check: Option<Result<Check>>) -> FlavourFit {
        let solution = Solution { shift, iterations: 3, residuals: vec![(0.0, 0.0)], sum_of_squares: 0.0, standard_error: Some(0.0) };
        FlavourFit { flavour: Flavour::Svt, rows: vec![0], solution: Ok(solution), check, known }
    }

    #[test]
    fn a_known_shift_just_past_a_millivolt_fails_either_way() {
        let passed = || Some(Ok(Check { row: 0, shift: 17.0, model: (1e9, 1e-4), direct: (1e9, 1e-4), bound: (0.01, 0.01) }));
        assert!(fitted(17.0, Some(17.999), passed()).failures().is_empty());
        assert!(fitted(17.0, Some(16.001), passed()).failures().is_empty());
        assert!(fitted(17.0, None, passed()).failures().is_empty());
        let over = fitted(17.0, Some(18.001), passed()).failures();
        assert_eq!(over, vec!["svt was synthesised at +18.001 mV and fitted at +17.000 mV, +1.001 mV off, outside 1 mV"]);
        assert_eq!(fitted(17.0, Some(15.999), passed()).failures().len(), 1);

        // a direct run that failed or never ran fails the flavour
        assert!(fitted(17.0, None, Some(Err(error("no oscillation")))).failures()[0].contains("did not run: no oscillation"));
        assert_eq!(fitted(17.0, None, None).failures(), vec!["the direct run of svt did not run"]);
        let failed = FlavourFit { solution: Err(error("refused")), ..fitted(17.0, None, None) };
        assert_eq!(failed.failures(), vec!["the fit of svt failed: refused"]);
    }
}
