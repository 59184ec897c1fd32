use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::cell::bench::{LOAD, SLEW};
use crate::cell::measure::worst;
use crate::error::{Error, Result, error};
use crate::fail;
use crate::files::write_whole;
use crate::flavour::ladder::{BIASES, Corner, LADDER, matrix};
use crate::liberty::header::unit_scale;
use crate::liberty::reader::{Extent, Group, Value, read, table};
use crate::liberty::writer::library_name;
use crate::pending::{self, MATRIX};
use crate::report::run_line;

pub const COMMAND: &str = "fatgate matrix report";
pub const FOLDER: &str = "build/reports/matrix";
pub const MARKDOWN: &str = "build/reports/matrix.md";
pub const EXCLUDED: &str = "build/excluded.txt";
pub const REFERENCE: &str = "tt_svt_b00";
pub const HIGHEST: &str = "tt_hhvt_b10";
pub const DELAYS: [&str; 2] = ["cell_rise", "cell_fall"];
pub const AXES: [&str; 2] = ["input_net_transition", "total_output_net_capacitance"];

// the last digit of a printed delay, below which a step counts as adding no delay
pub const DELAY_RESOLUTION_PS: f64 = 0.01;

pub fn library_path(root: &Path, corner: &str) -> PathBuf {
    root.join("build").join("lib").join(format!("{corner}.lib"))
}

// units
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time: f64,
    pub capacitance: f64,
    pub power: f64,
}

pub fn units(library: &Group) -> Result<Units> {
    let scale = |key: &str, base: &str| -> Result<f64> {
        let text = library.text(key)?;
        unit_scale(text, base).map_err(|cause| error(format!("{}:{}: {key}: {cause}", library.origin, library.one(key).map_or(library.line, |found| found.line))))
    };
    let attribute = library.one("capacitive_load_unit")?;
    let Value::Complex(arguments) = &attribute.value else {
        fail!("{}:{}: capacitive_load_unit should hold a number and a unit", library.origin, attribute.line);
    };
    let capacitance = match &arguments[..] {
        [count, unit] => match (count.trim().parse::<f64>(), unit_scale(&format!("1{unit}"), "f")) {
            (Ok(count), Ok(scale)) if count.is_finite() && count > 0.0 => count * scale,
            _ => fail!("{}:{}: capacitive_load_unit ({count}, {unit}) is not a positive number and a unit of farads", library.origin, attribute.line),
        },
        _ => fail!("{}:{}: capacitive_load_unit should hold a number and a unit", library.origin, attribute.line),
    };
    Ok(Units { time: scale("time_unit", "s")?, capacitance, power: scale("leakage_power_unit", "w")? })
}

// figures of one cell at one corner
#[derive(Debug, Clone, PartialEq)]
pub struct Figures {
    pub arcs: usize,
    pub delay_ps: f64,
    pub mean_leakage_pw: f64,
    pub worst_leakage_pw: f64,
    pub worst_state: String,
    pub capacitance_ff: f64,
    pub capacitance_pin: String,
}

// every timing group without when, and the conditional groups of a related pin that has none,
// because a unate arc's conditional groups repeat its default arc while a split arc has no default
pub fn arcs(pin: &Group) -> Result<Vec<&Group>> {
    let timings: Vec<&Group> = pin.find_all("timing").collect();
    let mut defaults: Vec<&str> = Vec::new();
    for timing in &timings {
        if timing.once("when")?.is_none() {
            defaults.push(timing.text("related_pin")?);
        }
    }
    let mut taken = Vec::new();
    for timing in timings {
        let related = timing.text("related_pin")?;
        if timing.once("when")?.is_none() || !defaults.contains(&related) {
            taken.push(timing);
        }
    }
    Ok(taken)
}

fn check_axes(library: &Group, table_group: &Group) -> Result<()> {
    let [name] = &table_group.arguments[..] else {
        fail!("{}: names no table template", table_group.place());
    };
    let template = library.find_one("lu_table_template", Some(name))?;
    for (key, wanted) in ["variable_1", "variable_2"].iter().zip(AXES) {
        let found = template.text(key)?;
        if found != wanted {
            fail!("{}: {key} is {found}, where {wanted} was expected", template.place());
        }
    }
    Ok(())
}

fn largest(values: &[(String, f64)], what: &str, place: &str) -> Result<(String, f64)> {
    let Some(first) = values.first() else {
        fail!("{place}: no {what}");
    };
    let mut best = first.clone();
    for (name, value) in values {
        if !value.is_finite() {
            fail!("{place}: {what} of {name} is {value}");
        }
        if *value > best.1 {
            best = (name.clone(), *value);
        }
    }
    Ok(best)
}

pub fn cell_figures(library: &Group, cell: &Group, units: &Units) -> Result<Figures> {
    let (slew, load) = (SLEW / units.time, LOAD / units.capacitance);

    // delays
    let mut delays = Vec::new();
    let mut count = 0;
    for pin in cell.find_all("pin") {
        for timing in arcs(pin)? {
            count += 1;
            for kind in DELAYS {
                let group = timing.find_one(kind, None)?;
                check_axes(library, group)?;
                let value = table(group)?.at(slew, load).map_err(|cause| error(format!("{}: {cause}", group.place())))?;
                delays.push(value * units.time);
            }
        }
    }
    if delays.is_empty() {
        fail!("{}: no timing arc", cell.place());
    }
    let delay_ps = delays.iter().sum::<f64>() / delays.len() as f64 * 1e12;

    // leakage
    let mut states = Vec::new();
    let mut names = Vec::new();
    for group in cell.find_all("leakage_power") {
        let value = group.number("value")? * units.power;
        if value <= 0.0 {
            fail!("{}: leakage {value:e} W is not positive", group.place());
        }
        names.push(match group.once("when")? {
            Some(_) => group.text("when")?.to_string(),
            None => "without when".to_string(),
        });
        states.push((states.len(), value));
    }
    if states.is_empty() {
        fail!("{}: no leakage_power group", cell.place());
    }
    let (index, worst_watts) = worst(&states).map_err(|cause| error(format!("{}: {cause}", cell.place())))?;
    let mean_watts = states.iter().map(|(_, value)| value).sum::<f64>() / states.len() as f64;

    // input capacitance
    let mut inputs = Vec::new();
    for pin in cell.find_all("pin") {
        if pin.text("direction")? == "input" {
            inputs.push((pin.name.clone().unwrap_or_default(), pin.number("capacitance")? * units.capacitance));
        }
    }
    let (capacitance_pin, farads) = largest(&inputs, "input pin capacitance", &cell.place())?;

    Ok(Figures {
        arcs: count,
        delay_ps,
        mean_leakage_pw: mean_watts * 1e12,
        worst_leakage_pw: worst_watts * 1e12,
        worst_state: names[index].clone(),
        capacitance_ff: farads * 1e15,
        capacitance_pin,
    })
}

// the matrix
#[derive(Debug, Clone, PartialEq)]
pub enum Entry {
    Written(Figures),
    LeftOut(String),
}

impl Entry {
    pub fn figures(&self) -> Option<&Figures> {
        match self {
            Entry::Written(figures) => Some(figures),
            Entry::LeftOut(_) => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellMatrix {
    pub cell: String,
    pub entries: Vec<(Corner, Entry)>,
}

impl CellMatrix {
    pub fn at(&self, corner: &str) -> Option<&Figures> {
        self.entries.iter().find(|(known, _)| known.name() == corner).and_then(|(_, entry)| entry.figures())
    }

    pub fn written(&self) -> impl Iterator<Item = (String, &Figures)> {
        self.entries.iter().filter_map(|(corner, entry)| entry.figures().map(|figures| (corner.name(), figures)))
    }
}

pub fn read_library(root: &Path, corner: &str) -> Result<Group> {
    let path = library_path(root, corner);
    let library = read(&path, Extent::Whole)?;
    let wanted = library_name(corner)?;
    if library.name.as_deref() != Some(wanted.as_str()) {
        fail!("{}:{}: the library is named {}, where corner {corner} gives {wanted}", library.origin, library.line, library.name.as_deref().unwrap_or("nothing"));
    }
    Ok(library)
}

fn excluded(root: &Path) -> Result<Vec<pending::Row>> {
    let path = root.join(EXCLUDED);
    if !path.is_file() {
        fail!("{EXCLUDED} is missing, so a cell absent from a library cannot be told from a lost one");
    }
    pending::read(&path)
}

// a cell absent from a library is taken as left out only where the build's exclusions list it
pub fn gather(root: &Path, cells: &[&str]) -> Result<Vec<CellMatrix>> {
    let corners = matrix();
    // every library is read before the first failure in corner order is named, so that the
    // message does not depend on which reader finished first
    let read: Vec<Result<(Group, Units)>> = corners
        .par_iter()
        .map(|corner| {
            let library = read_library(root, &corner.name())?;
            let units = units(&library)?;
            Ok((library, units))
        })
        .collect();
    let libraries = read.into_iter().collect::<Result<Vec<(Group, Units)>>>()?;
    let mut rows: Option<Vec<pending::Row>> = None;
    let mut matrices = Vec::new();
    for cell in cells {
        let mut entries = Vec::new();
        for (corner, (library, units)) in corners.iter().zip(&libraries) {
            let found: Vec<&Group> = library.find_all("cell").filter(|group| group.name.as_deref() == Some(*cell)).collect();
            let entry = match found[..] {
                [one] => Entry::Written(cell_figures(library, one, units)?),
                [] => {
                    if rows.is_none() {
                        rows = Some(excluded(root)?);
                    }
                    let key = format!("{MATRIX}:liberty:{cell}/{}/present", corner.name());
                    match rows.iter().flatten().find(|row| row.key == key) {
                        Some(row) => Entry::LeftOut(row.reason.clone()),
                        None => fail!("{}: no cell {cell}, and {EXCLUDED} holds no row {key}", library.origin),
                    }
                }
                [first, second, ..] => fail!("{}:{}: cell {cell} is written again (first at line {})", library.origin, second.line, first.line),
            };
            entries.push((*corner, entry));
        }
        matrices.push(CellMatrix { cell: cell.to_string(), entries });
    }
    Ok(matrices)
}

// steps
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Step {
    Ratio(f64),
    NoDelayAdded { added_ps: f64, saved_pw: f64 },
    LeftOut,
}

// leakage saved per picosecond of delay added, from the lower rung or bias to the higher
pub fn step(from: Option<&Figures>, to: Option<&Figures>) -> Step {
    let (Some(from), Some(to)) = (from, to) else {
        return Step::LeftOut;
    };
    let added_ps = to.delay_ps - from.delay_ps;
    let saved_pw = from.mean_leakage_pw - to.mean_leakage_pw;
    if added_ps < DELAY_RESOLUTION_PS {
        Step::NoDelayAdded { added_ps, saved_pw }
    } else {
        Step::Ratio(saved_pw / added_ps)
    }
}

pub fn significant(value: f64, digits: usize) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let magnitude = value.abs().log10().floor() as i64;
    let decimals = (digits as i64 - 1 - magnitude).max(0) as usize;
    format!("{value:.decimals$}")
}

impl Step {
    pub fn text(&self) -> String {
        match self {
            Step::Ratio(value) => significant(*value, 3),
            Step::NoDelayAdded { added_ps, saved_pw } => format!("no delay added ({added_ps:+.2} ps, {} pW saved)", significant(*saved_pw, 3)),
            Step::LeftOut => "left out".to_string(),
        }
    }
}

fn corner(flavour_index: usize, bias_index: usize) -> String {
    Corner { flavour: LADDER[flavour_index], bias_pct: BIASES[bias_index] }.name()
}

// corners that are slower than the highest rung at the largest bias, and corners that leak less
#[derive(Debug, Clone, PartialEq)]
pub struct Extremes {
    pub highest: Option<Figures>,
    pub slower: Vec<(String, f64)>,
    pub leaner: Vec<(String, f64)>,
}

pub fn extremes(matrix: &CellMatrix) -> Extremes {
    let Some(highest) = matrix.at(HIGHEST) else {
        return Extremes { highest: None, slower: Vec::new(), leaner: Vec::new() };
    };
    let others: Vec<(String, &Figures)> = matrix.written().filter(|(name, _)| name != HIGHEST).collect();
    Extremes {
        highest: Some(highest.clone()),
        slower: others.iter().filter(|(_, figures)| figures.delay_ps > highest.delay_ps).map(|(name, figures)| (name.clone(), figures.delay_ps)).collect(),
        leaner: others.iter().filter(|(_, figures)| figures.mean_leakage_pw < highest.mean_leakage_pw).map(|(name, figures)| (name.clone(), figures.mean_leakage_pw)).collect(),
    }
}

fn relative(value: f64, reference: Option<f64>) -> String {
    match reference {
        Some(reference) => format!("{:+.1}", 100.0 * (value / reference - 1.0)),
        None => "no reference".to_string(),
    }
}

fn extremes_sentence(matrix: &CellMatrix) -> String {
    let found = extremes(matrix);
    let Some(highest) = &found.highest else {
        return format!("{} is left out at {HIGHEST}, so it is not compared.", matrix.cell);
    };
    if found.slower.is_empty() && found.leaner.is_empty() {
        return format!("At {}, {HIGHEST} is the slowest and lowest-leakage corner.", matrix.cell);
    }
    let mut parts = Vec::new();
    if !found.slower.is_empty() {
        let listed: Vec<String> = found.slower.iter().map(|(name, delay)| format!("{name} ({delay:.2} ps)")).collect();
        parts.push(format!("not the slowest, since {} {} slower than its {:.2} ps", listed.join(", "), if listed.len() == 1 { "is" } else { "are" }, highest.delay_ps));
    }
    if !found.leaner.is_empty() {
        let listed: Vec<String> = found.leaner.iter().map(|(name, leakage)| format!("{name} ({} pW)", significant(*leakage, 4))).collect();
        parts.push(format!("not the lowest-leakage, since {} {} less than its {} pW", listed.join(", "), if listed.len() == 1 { "leaks" } else { "leak" }, significant(highest.mean_leakage_pw, 4)));
    }
    format!("At {}, {HIGHEST} is {}.", matrix.cell, parts.join(", and "))
}

pub fn markdown(run: &str, matrices: &[CellMatrix]) -> String {
    let mut text = String::new();
    writeln!(text, "# Matrix of flavours and biases\n").expect("string");
    writeln!(text, "{run}\n").expect("string");
    writeln!(
        text,
        "The figures are read from the 35 libraries `build/lib/CORNER.lib` with the project's Liberty reader, at the bench's straight ramp of {:.1} ps (20 to 80%, {:.7} ns) and a load of {} fF. \
         The mean delay is the mean of `cell_rise` and `cell_fall` over a cell's arcs, each interpolated bilinearly between the four table points around that slew and load. \
         The arcs are every timing group without `when`, and every group with `when` whose related pin has no group without `when`, \
         because a unate arc with several side states is written as a default arc followed by conditional arcs that repeat it. \
         The mean leakage is the mean of a cell's `leakage_power` states and the worst is the largest of them, with its `when`. \
         The input capacitance is the largest `capacitance` of the cell's input pins. \
         Each figure is also given relative to the same cell at {REFERENCE}, in percent.\n",
        SLEW * 1e12,
        SLEW * 1e9,
        LOAD * 1e15
    )
    .expect("string");
    writeln!(
        text,
        "A step goes one rung up the ladder at a fixed bias, or one bias up at a fixed rung, and its figure is the mean leakage saved divided by the mean delay added, in pW/ps. \
         A step whose mean delay grows by less than {DELAY_RESOLUTION_PS} ps, the last digit that the report prints, gives no ratio, and its entry gives the delay change and the leakage saved instead. \
         A negative ratio is a step that adds delay and leakage both. \
         A cell that the build left out at a corner, by a row `{MATRIX}:liberty:CELL/CORNER/present` of `{EXCLUDED}`, reads \"left out\" with that row's reason. \
         Each picture plots a cell's mean leakage, on a logarithmic scale, against its mean delay for the 35 corners, with the seven rungs joined at each bias. \
         The picture paths are relative to `build/reports/`.\n"
    )
    .expect("string");

    // highest corner
    writeln!(text, "## The highest rung at the largest bias\n").expect("string");
    writeln!(text, "| cell | slowest corner | mean delay (ps) | lowest-leakage corner | mean leakage (pW) | {HIGHEST} slowest and lowest-leakage |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|").expect("string");
    for matrix in matrices {
        let written: Vec<(String, &Figures)> = matrix.written().collect();
        let slowest = written.iter().fold(None::<&(String, &Figures)>, |best, item| match best {
            Some(best) if best.1.delay_ps >= item.1.delay_ps => Some(best),
            _ => Some(item),
        });
        let leanest = written.iter().fold(None::<&(String, &Figures)>, |best, item| match best {
            Some(best) if best.1.mean_leakage_pw <= item.1.mean_leakage_pw => Some(best),
            _ => Some(item),
        });
        let found = extremes(matrix);
        let verdict = match found.highest {
            None => "left out",
            Some(_) if found.slower.is_empty() && found.leaner.is_empty() => "yes",
            Some(_) => "no",
        };
        match (slowest, leanest) {
            (Some(slowest), Some(leanest)) => writeln!(
                text,
                "| {} | {} | {:.2} | {} | {} | {verdict} |",
                matrix.cell,
                slowest.0,
                slowest.1.delay_ps,
                leanest.0,
                significant(leanest.1.mean_leakage_pw, 4)
            ),
            _ => writeln!(text, "| {} | none written | | none written | | {verdict} |", matrix.cell),
        }
        .expect("string");
    }
    writeln!(text).expect("string");
    for matrix in matrices {
        writeln!(text, "{}\n", extremes_sentence(matrix)).expect("string");
    }

    for matrix in matrices {
        writeln!(text, "## {}\n", matrix.cell).expect("string");
        writeln!(text, "![{0}](matrix/{0}.svg)\n", matrix.cell).expect("string");
        let reference = matrix.at(REFERENCE);
        writeln!(
            text,
            "| corner | arcs | mean delay (ps) | (%) | mean leakage (pW) | (%) | worst leakage (pW) | (%) | worst state | largest input capacitance (fF) | (%) | pin |"
        )
        .expect("string");
        writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|").expect("string");
        for (corner, entry) in &matrix.entries {
            match entry {
                Entry::Written(figures) => writeln!(
                    text,
                    "| {} | {} | {:.2} | {} | {} | {} | {} | {} | {} | {:.3} | {} | {} |",
                    corner.name(),
                    figures.arcs,
                    figures.delay_ps,
                    relative(figures.delay_ps, reference.map(|found| found.delay_ps)),
                    significant(figures.mean_leakage_pw, 4),
                    relative(figures.mean_leakage_pw, reference.map(|found| found.mean_leakage_pw)),
                    significant(figures.worst_leakage_pw, 4),
                    relative(figures.worst_leakage_pw, reference.map(|found| found.worst_leakage_pw)),
                    figures.worst_state,
                    figures.capacitance_ff,
                    relative(figures.capacitance_ff, reference.map(|found| found.capacitance_ff)),
                    figures.capacitance_pin
                ),
                Entry::LeftOut(reason) => writeln!(text, "| {} | left out: {reason} | | | | | | | | | | |", corner.name()),
            }
            .expect("string");
        }
        writeln!(text).expect("string");

        writeln!(text, "Leakage saved per picosecond of delay added (pW/ps), one rung up at each bias:\n").expect("string");
        writeln!(text, "| step | {} |", BIASES.map(|bias| format!("b{bias:02}")).join(" | ")).expect("string");
        writeln!(text, "|---|{}", "---|".repeat(BIASES.len())).expect("string");
        for flavour in 0..LADDER.len() - 1 {
            let entries: Vec<String> = (0..BIASES.len()).map(|bias| step(matrix.at(&corner(flavour, bias)), matrix.at(&corner(flavour + 1, bias))).text()).collect();
            writeln!(text, "| {} to {} | {} |", LADDER[flavour].name(), LADDER[flavour + 1].name(), entries.join(" | ")).expect("string");
        }
        writeln!(text).expect("string");

        writeln!(text, "Leakage saved per picosecond of delay added (pW/ps), one bias up at each rung:\n").expect("string");
        let steps: Vec<String> = BIASES.windows(2).map(|pair| format!("b{:02} to b{:02}", pair[0], pair[1])).collect();
        writeln!(text, "| rung | {} |", steps.join(" | ")).expect("string");
        writeln!(text, "|---|{}", "---|".repeat(steps.len())).expect("string");
        for (flavour, rung) in LADDER.iter().enumerate() {
            let entries: Vec<String> = (0..BIASES.len() - 1).map(|bias| step(matrix.at(&corner(flavour, bias)), matrix.at(&corner(flavour, bias + 1))).text()).collect();
            writeln!(text, "| {} | {} |", rung.name(), entries.join(" | ")).expect("string");
        }
        writeln!(text).expect("string");
    }
    text
}

// the picture
const WIDTH: f64 = 760.0;
const HEIGHT: f64 = 500.0;
const LEFT: f64 = 90.0;
const RIGHT: f64 = 170.0;
const TOP: f64 = 80.0;
const BOTTOM: f64 = 60.0;
const MOST_TICKS: f64 = 8.0;
pub const COLOURS: [&str; 5] = ["#1f4e9c", "#2e8b57", "#d2691e", "#8b008b", "#b22222"];

pub fn escaped(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;").replace('"', "&quot;")
}

// a round step of 1, 2 or 5 times a power of ten that cuts the span into at most eight parts
pub fn tick_step(span: f64) -> f64 {
    let span = if span > 0.0 { span } else { 1.0 };
    let mut power = 10f64.powi((span / MOST_TICKS).log10().floor() as i32);
    loop {
        for mantissa in [1.0, 2.0, 5.0] {
            if span / (mantissa * power) <= MOST_TICKS {
                return mantissa * power;
            }
        }
        power *= 10.0;
    }
}

pub fn number(value: f64) -> String {
    let text = format!("{:.6}", value);
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

pub fn svg(matrix: &CellMatrix) -> String {
    let points: Vec<(Corner, f64, f64)> =
        matrix.entries.iter().filter_map(|(corner, entry)| entry.figures().map(|figures| (*corner, figures.delay_ps, figures.mean_leakage_pw))).collect();
    let plot_width = WIDTH - LEFT - RIGHT;
    let plot_height = HEIGHT - TOP - BOTTOM;
    let bottom = TOP + plot_height;

    let mut text = String::new();
    writeln!(
        text,
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{WIDTH}\" height=\"{HEIGHT}\" viewBox=\"0 0 {WIDTH} {HEIGHT}\" font-family=\"sans-serif\" font-size=\"12\">"
    )
    .expect("string");
    writeln!(text, "<rect width=\"{WIDTH}\" height=\"{HEIGHT}\" fill=\"white\"/>").expect("string");

    // title
    writeln!(
        text,
        "<text x=\"{:.1}\" y=\"26\" text-anchor=\"middle\" font-size=\"16\" font-weight=\"bold\">{}: mean leakage against mean delay</text>",
        LEFT + plot_width / 2.0,
        escaped(&matrix.cell)
    )
    .expect("string");
    writeln!(
        text,
        "<text x=\"{:.1}\" y=\"48\" text-anchor=\"middle\" fill=\"#555555\">{} of {} corners at {:.1} ps and {} fF, the rungs joined at each bias</text>",
        LEFT + plot_width / 2.0,
        points.len(),
        matrix.entries.len(),
        SLEW * 1e12,
        LOAD * 1e15
    )
    .expect("string");
    if points.is_empty() {
        writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">no corner written</text>", LEFT + plot_width / 2.0, TOP + plot_height / 2.0).expect("string");
        writeln!(text, "</svg>").expect("string");
        return text;
    }

    // scales
    let (least_delay, most_delay) = points.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), point| (low.min(point.1), high.max(point.1)));
    let step = tick_step(most_delay - least_delay);
    let mut low = (least_delay / step).floor() * step;
    let mut high = (most_delay / step).ceil() * step;
    if high - low < step {
        low -= step;
        high += step;
    }
    let (least_leakage, most_leakage) = points.iter().fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), point| (low.min(point.2), high.max(point.2)));
    let bottom_decade = least_leakage.log10().floor() as i32;
    let top_decade = (most_leakage.log10().ceil() as i32).max(bottom_decade + 1);
    let x = |delay: f64| LEFT + (delay - low) / (high - low) * plot_width;
    let y = |leakage: f64| bottom - (leakage.log10() - f64::from(bottom_decade)) / f64::from(top_decade - bottom_decade) * plot_height;

    // grid and axes
    let mantissas: &[f64] = if top_decade - bottom_decade <= 2 { &[1.0, 2.0, 5.0] } else { &[1.0] };
    for decade in bottom_decade..=top_decade {
        for mantissa in mantissas {
            if decade == top_decade && *mantissa > 1.0 {
                continue;
            }
            let value = mantissa * 10f64.powi(decade);
            writeln!(text, "<line x1=\"{LEFT:.1}\" y1=\"{0:.1}\" x2=\"{1:.1}\" y2=\"{0:.1}\" stroke=\"#dddddd\"/>", y(value), LEFT + plot_width).expect("string");
            writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{}</text>", LEFT - 6.0, y(value) + 4.0, number(value)).expect("string");
        }
    }
    let ticks = ((high - low) / step).round() as i64;
    for tick in 0..=ticks {
        let value = low + tick as f64 * step;
        writeln!(text, "<line x1=\"{0:.1}\" y1=\"{TOP:.1}\" x2=\"{0:.1}\" y2=\"{1:.1}\" stroke=\"#eeeeee\"/>", x(value), bottom).expect("string");
        writeln!(text, "<line x1=\"{0:.1}\" y1=\"{bottom:.1}\" x2=\"{0:.1}\" y2=\"{1:.1}\" stroke=\"black\"/>", x(value), bottom + 5.0).expect("string");
        writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{}</text>", x(value), bottom + 20.0, number(value)).expect("string");
    }
    writeln!(text, "<line x1=\"{LEFT:.1}\" y1=\"{bottom:.1}\" x2=\"{:.1}\" y2=\"{bottom:.1}\" stroke=\"black\"/>", LEFT + plot_width).expect("string");
    writeln!(text, "<line x1=\"{LEFT:.1}\" y1=\"{TOP:.1}\" x2=\"{LEFT:.1}\" y2=\"{bottom:.1}\" stroke=\"black\"/>").expect("string");
    writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">mean delay (ps)</text>", LEFT + plot_width / 2.0, HEIGHT - 14.0).expect("string");
    writeln!(
        text,
        "<text x=\"22\" y=\"{0:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 22 {0:.1})\">mean leakage (pW, logarithmic)</text>",
        TOP + plot_height / 2.0
    )
    .expect("string");

    // one line a bias, broken where a corner is left out
    for (index, bias) in BIASES.iter().enumerate() {
        let colour = COLOURS[index % COLOURS.len()];
        let mut runs: Vec<Vec<(f64, f64)>> = vec![Vec::new()];
        for flavour in LADDER {
            match points.iter().find(|(corner, _, _)| corner.flavour == flavour && corner.bias_pct == *bias) {
                Some((_, delay, leakage)) => runs.last_mut().expect("a run").push((x(*delay), y(*leakage))),
                None => runs.push(Vec::new()),
            }
        }
        for run in runs.iter().filter(|run| run.len() > 1) {
            let coordinates: Vec<String> = run.iter().map(|(at_x, at_y)| format!("{at_x:.1},{at_y:.1}")).collect();
            writeln!(text, "<polyline points=\"{}\" fill=\"none\" stroke=\"{colour}\" stroke-width=\"1.5\"/>", coordinates.join(" ")).expect("string");
        }
        for (at_x, at_y) in runs.iter().flatten() {
            writeln!(text, "<circle cx=\"{at_x:.1}\" cy=\"{at_y:.1}\" r=\"3\" fill=\"{colour}\"/>").expect("string");
        }
        let legend = TOP + 20.0 * index as f64;
        writeln!(text, "<line x1=\"{0:.1}\" y1=\"{legend:.1}\" x2=\"{1:.1}\" y2=\"{legend:.1}\" stroke=\"{colour}\" stroke-width=\"2\"/>", LEFT + plot_width + 20.0, LEFT + plot_width + 44.0).expect("string");
        writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\">b{bias:02}, {bias}% longer</text>", LEFT + plot_width + 50.0, legend + 4.0).expect("string");
    }

    // rung names beside the unbiased line
    for (corner, delay, leakage) in points.iter().filter(|(corner, _, _)| corner.bias_pct == BIASES[0]) {
        writeln!(text, "<text x=\"{:.1}\" y=\"{:.1}\" font-size=\"11\">{}</text>", x(*delay) + 6.0, y(*leakage) - 6.0, corner.flavour.name().to_ascii_uppercase()).expect("string");
    }
    writeln!(text, "</svg>").expect("string");
    text
}

pub fn write(root: &Path, matrices: &[CellMatrix], run: &str) -> Result<Vec<PathBuf>> {
    let folder = root.join(FOLDER);

    // pictures of an earlier run are removed, so that the folder holds this run's alone
    if folder.exists() {
        std::fs::remove_dir_all(&folder).map_err(|cause| Error(format!("{}: cannot empty: {cause}", folder.display())))?;
    }
    let mut written = Vec::new();
    for matrix in matrices {
        let path = folder.join(format!("{}.svg", matrix.cell));
        write_whole(&path, &svg(matrix))?;
        written.push(path);
    }
    let path = root.join(MARKDOWN);
    write_whole(&path, &markdown(run, matrices))?;
    written.push(path);
    Ok(written)
}

pub fn run(root: &Path, cells: &[&str]) -> Result<()> {
    let matrices = gather(root, cells)?;
    let line = run_line(root, COMMAND)?;
    let written = write(root, &matrices, &line)?;
    for matrix in &matrices {
        let delays: Vec<f64> = matrix.written().map(|(_, figures)| figures.delay_ps).collect();
        let leakages: Vec<f64> = matrix.written().map(|(_, figures)| figures.mean_leakage_pw).collect();
        let left_out = matrix.entries.len() - delays.len();
        let range = |values: &[f64], digits: fn(f64) -> String| match (values.iter().copied().reduce(f64::min), values.iter().copied().reduce(f64::max)) {
            (Some(low), Some(high)) => format!("{} to {}", digits(low), digits(high)),
            _ => "none".to_string(),
        };
        println!(
            "matrix: {}: mean delay {} ps, mean leakage {} pW, {left_out} corners left out; {}",
            matrix.cell,
            range(&delays, |value| format!("{value:.2}")),
            range(&leakages, |value| significant(value, 4)),
            extremes_sentence(matrix)
        );
    }
    println!("matrix: wrote {MARKDOWN} and {} pictures under {FOLDER}/", written.len() - 1);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::reader::parse;

    fn figures(delay_ps: f64, mean_leakage_pw: f64) -> Figures {
        Figures {
            arcs: 1,
            delay_ps,
            mean_leakage_pw,
            worst_leakage_pw: mean_leakage_pw,
            worst_state: "A".to_string(),
            capacitance_ff: 2.0,
            capacitance_pin: "A".to_string(),
        }
    }

    // from 40 ps and 25 pW to 42.5 ps and 20 pW: 5 pW saved for 2.5 ps added
    #[test]
    fn leakage_saved_per_picosecond_by_hand() {
        let (lower, higher) = (figures(40.0, 25.0), figures(42.5, 20.0));
        assert_eq!(step(Some(&lower), Some(&higher)), Step::Ratio(2.0));
        assert_eq!(step(Some(&lower), Some(&higher)).text(), "2.00");
        let Step::Ratio(leaking) = step(Some(&figures(40.0, 20.0)), Some(&figures(44.0, 21.0))) else {
            panic!("a ratio was expected");
        };
        assert!((leaking + 0.25).abs() < 1e-12, "{leaking}");
        assert_eq!(step(None, Some(&higher)), Step::LeftOut);
        assert_eq!(step(Some(&lower), None).text(), "left out");
    }

    #[test]
    fn step_without_added_delay_gives_no_ratio() {
        let lower = figures(40.0, 25.0);
        let Step::NoDelayAdded { added_ps, saved_pw } = step(Some(&lower), Some(&figures(40.0099, 20.0))) else {
            panic!("no ratio was expected just under the resolution");
        };
        assert!((added_ps - 0.0099).abs() < 1e-9 && (saved_pw - 5.0).abs() < 1e-12);
        assert!(matches!(step(Some(&lower), Some(&figures(40.0101, 20.0))), Step::Ratio(ratio) if (ratio - 5.0 / 0.0101).abs() < 1e-6));
        assert_eq!(step(Some(&lower), Some(&figures(39.5, 24.0))).text(), "no delay added (-0.50 ps, 1.00 pW saved)");
    }

    fn library(states: &str) -> Group {
        let text = format!(
            "library (\"l\") {{\n    time_unit : \"1ns\";\n    leakage_power_unit : \"1nW\";\n    capacitive_load_unit (1, \"pf\");\n\
             lu_table_template (\"t\") {{\n        variable_1 : input_net_transition;\n        variable_2 : total_output_net_capacitance;\n    }}\n\
             cell (\"c\") {{\n{states}\n        pin (\"A\") {{ direction : input; capacitance : 0.002; }}\n        pin (\"B\") {{ direction : input; capacitance : 0.003; }}\n\
             pin (\"Y\") {{\n            direction : output;\n            timing () {{\n                related_pin : \"A\";\n\
             cell_rise (\"t\") {{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); values (\"0.01, 0.02\", \"0.03, 0.04\"); }}\n\
             cell_fall (\"t\") {{ index_1 (\"0.01, 0.1\"); index_2 (\"0.001, 0.01\"); values (\"0.01, 0.02\", \"0.03, 0.04\"); }}\n            }}\n        }}\n    }}\n}}\n"
        );
        parse(&text, "l.lib").unwrap()
    }

    fn leakage(when: &str, value: &str) -> String {
        format!("        leakage_power () {{ when : \"{when}\"; value : {value}; }}\n")
    }

    #[test]
    fn worst_state_in_both_orders() {
        for states in [leakage("!A", "0.002") + &leakage("A", "0.005"), leakage("A", "0.005") + &leakage("!A", "0.002")] {
            let library = library(&states);
            let cell = library.find("cell", Some("c")).unwrap();
            let found = cell_figures(&library, cell, &units(&library).unwrap()).unwrap();
            assert_eq!(found.worst_state, "A");
            assert!((found.worst_leakage_pw - 5.0).abs() < 1e-9 && (found.mean_leakage_pw - 3.5).abs() < 1e-9, "{found:?}");
            assert_eq!(found.capacitance_pin, "B");
            assert!((found.capacitance_ff - 3.0).abs() < 1e-9);
        }
    }

    #[test]
    fn largest_capacitance_in_both_orders() {
        assert_eq!(largest(&[("A".into(), 3.0), ("B".into(), 2.0)], "c", "p").unwrap(), ("A".to_string(), 3.0));
        assert_eq!(largest(&[("A".into(), 2.0), ("B".into(), 3.0)], "c", "p").unwrap(), ("B".to_string(), 3.0));
        assert!(largest(&[], "input pin capacitance", "p").unwrap_err().0.contains("no input pin capacitance"));
        assert!(largest(&[("A".into(), f64::NAN)], "input pin capacitance", "p").is_err());
    }

    #[test]
    fn missing_or_non_positive_leakage_fails() {
        let none = library("");
        let cell = none.find("cell", Some("c")).unwrap();
        assert!(cell_figures(&none, cell, &units(&none).unwrap()).unwrap_err().0.contains("no leakage_power group"));
        let zero = library(&leakage("A", "0"));
        let cell = zero.find("cell", Some("c")).unwrap();
        assert!(cell_figures(&zero, cell, &units(&zero).unwrap()).unwrap_err().0.contains("is not positive"));
    }

    #[test]
    fn arcs_skip_the_conditional_repeats_of_a_default_arc() {
        let text = "library (\"l\") {\n  cell (\"c\") {\n    pin (\"Y\") {\n\
            timing () { related_pin : \"A\"; }\n\
            timing () { related_pin : \"A\"; when : \"B\"; }\n\
            timing () { related_pin : \"A\"; when : \"!B\"; }\n\
            timing () { related_pin : \"S\"; when : \"A\"; }\n\
            timing () { related_pin : \"S\"; when : \"!A\"; }\n\
            }\n  }\n}\n";
        let library = parse(text, "l.lib").unwrap();
        let pin = library.find("cell", Some("c")).unwrap().find("pin", Some("Y")).unwrap();
        let taken: Vec<usize> = arcs(pin).unwrap().iter().map(|group| group.line).collect();
        assert_eq!(taken, [4, 7, 8]);
        let late = text.replace("timing () { related_pin : \"A\"; }\n", "").replace("timing () { related_pin : \"S\"; when : \"!A\"; }\n", "timing () { related_pin : \"S\"; when : \"!A\"; }\ntiming () { related_pin : \"A\"; }\n");
        let library = parse(&late, "l.lib").unwrap();
        let pin = library.find("cell", Some("c")).unwrap().find("pin", Some("Y")).unwrap();
        assert_eq!(arcs(pin).unwrap().len(), 3);
        let unrelated = text.replace("timing () { related_pin : \"A\"; }\n", "timing () { }\n");
        let library = parse(&unrelated, "l.lib").unwrap();
        let pin = library.find("cell", Some("c")).unwrap().find("pin", Some("Y")).unwrap();
        assert!(arcs(pin).unwrap_err().0.contains("no attribute related_pin"));
    }

    #[test]
    fn significant_digits() {
        assert_eq!(significant(1234.5, 3), "1234");
        assert_eq!(significant(2.0, 3), "2.00");
        assert_eq!(significant(0.012345, 3), "0.0123");
        assert_eq!(significant(-0.25, 3), "-0.250");
        assert_eq!(significant(0.0, 3), "0");
    }

    #[test]
    fn tick_steps_are_round() {
        for (span, step) in [(35.0, 5.0), (8.0, 1.0), (8.5, 2.0), (0.3, 0.05), (0.0, 0.2)] {
            assert!((tick_step(span) / step - 1.0).abs() < 1e-9, "{span}: {}", tick_step(span));
        }
        assert_eq!(number(0.1 + 0.2), "0.3");
        assert_eq!(number(100.0), "100");
    }
}
