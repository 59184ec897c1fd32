use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use serde_json::Value;

use crate::error::{Error, Result};
use crate::fail;
use crate::files::write_whole;
use crate::report::leakage::median;
use crate::report::run_line;

pub const COMMAND: &str = "fatgate histograms";
pub const SIGNOFF: &str = "build/signoff/fatgate";
pub const REPORT: &str = "report.json";
pub const MODELS: &str = "models";
pub const FOLDER: &str = "build/reports/histograms";
pub const MARKDOWN: &str = "build/reports/histograms.md";
pub const HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";
pub const TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];
pub const LEAST_BINS: i64 = 10;
pub const FINEST_EXPONENT: i32 = -2;
const COARSEST_EXPONENT: i32 = 20;
const MANTISSAS: [i64; 3] = [1, 2, 5];

pub fn reference_file(corner: &str) -> String {
    format!("reference.{corner}.csv")
}

// reference table entries
#[derive(Debug, Clone, PartialEq)]
pub struct KitEntry {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub index: String,
    pub own_ps: f64,
    pub kit_ps: f64,
}

impl KitEntry {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.own_ps / self.kit_ps - 1.0)
    }

    pub fn label(&self) -> String {
        format!("{} {} index {}", self.arc, self.table, self.index)
    }
}

fn finite(field: &str, name: &str, origin: &str, number: usize) -> Result<f64> {
    match field.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => fail!("{origin}:{number}: {name} \"{field}\" is not a finite number"),
    }
}

pub fn reference_csv(text: &str, origin: &str) -> Result<Vec<KitEntry>> {
    // signoff ends its lines with a carriage return and a line feed, so the return is taken off
    let lines: Vec<&str> = text
        .split('\n')
        .map(|line| line.strip_suffix('\r').unwrap_or(line))
        .collect();
    let lines = match lines.split_last() {
        Some((&"", rest)) => rest,
        _ => &lines[..],
    };
    let Some((header, rows)) = lines.split_first() else {
        fail!("{origin}: empty, where the header {HEADER} was expected");
    };
    if *header != HEADER {
        fail!("{origin}:1: header \"{header}\" where \"{HEADER}\" was expected");
    }

    let mut entries = Vec::new();
    for (position, line) in rows.iter().enumerate() {
        let number = position + 2;
        let fields: Vec<&str> = line.split(',').collect();
        let [cell, arc, timing_type, table, index, own, kit] = fields[..] else {
            fail!(
                "{origin}:{number}: 7 fields expected, {} found in \"{line}\"",
                fields.len()
            );
        };
        for (name, field) in [("cell", cell), ("arc", arc), ("timing_type", timing_type)] {
            if field.is_empty() || field.trim() != field {
                fail!("{origin}:{number}: {name} \"{field}\" is empty or padded in \"{line}\"");
            }
        }
        if !TABLES.contains(&table) {
            fail!(
                "{origin}:{number}: table \"{table}\" is none of {}",
                TABLES.join(", ")
            );
        }
        if index
            .split(' ')
            .any(|part| part.is_empty() || !part.bytes().all(|byte| byte.is_ascii_digit()))
        {
            fail!(
                "{origin}:{number}: index \"{index}\" is not whole numbers between single spaces"
            );
        }
        let own_ps = finite(own, "own_ps", origin, number)?;
        let kit_ps = finite(kit, "kit_ps", origin, number)?;
        entries.push(KitEntry {
            cell: cell.to_string(),
            arc: arc.to_string(),
            table: table.to_string(),
            index: index.to_string(),
            own_ps,
            kit_ps,
        });
    }
    if entries.is_empty() {
        fail!("{origin}: no entry below the header");
    }
    Ok(entries)
}

// arcs items of signoff's report
#[derive(Debug, Clone, PartialEq)]
pub struct DirectItem {
    pub cell: String,
    pub corner: String,
    pub point: String,
    pub table_ps: f64,
    pub ngspice_ps: Vec<f64>,
}

impl DirectItem {
    // the table stands for the slowest side state, for a delay and a slew alike
    pub fn slowest_ps(&self) -> f64 {
        self.ngspice_ps
            .iter()
            .copied()
            .fold(f64::NEG_INFINITY, f64::max)
    }

    pub fn error_pct(&self) -> f64 {
        100.0 * (self.table_ps / self.slowest_ps() - 1.0)
    }
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Signoff {
    pub items: Vec<DirectItem>,
    pub named: BTreeSet<(String, String)>,
    pub reference: bool,
    pub not_compared: BTreeMap<String, String>,
}

impl Signoff {
    pub fn corners(&self) -> BTreeSet<String> {
        self.named
            .iter()
            .map(|(_, corner)| corner.clone())
            .collect()
    }
}

fn shape(value: &Value) -> &'static str {
    match value {
        Value::Null => "null",
        Value::Bool(_) => "a boolean",
        Value::Number(_) => "a number",
        Value::String(_) => "a string",
        Value::Array(_) => "a list",
        Value::Object(_) => "an object",
    }
}

fn number(value: &Value, what: &str) -> Result<f64> {
    match value.as_f64() {
        Some(number) => Ok(number),
        None => fail!("{what} is {}, where a number was expected", shape(value)),
    }
}

fn direct_item(
    item: &Value,
    position: usize,
    origin: &str,
) -> Result<(String, String, Option<DirectItem>)> {
    let at = format!("{origin}: checks.arcs.items[{position}]");
    let name = match item.get("name") {
        Some(Value::String(name)) => name,
        Some(other) => fail!(
            "{at}: the name is {}, where a string was expected",
            shape(other)
        ),
        None => fail!("{at}: no name"),
    };
    let at = format!("{at} {name}");
    let parts: Vec<&str> = name.split('/').collect();
    if parts.len() < 3 || parts.iter().any(|part| part.is_empty()) {
        fail!("{at}: a name of cell/corner/kind/... expected");
    }
    let (cell, corner, kind) = (parts[0].to_string(), parts[1].to_string(), parts[2]);
    let table = item.get("table_ps");
    if !matches!(kind, "delay" | "slew") {
        if table.is_some() {
            fail!(
                "{at}: table_ps on an item of kind {kind}, where only delay and slew items carry one"
            );
        }
        return Ok((cell, corner, None));
    }

    let point = match parts[3..] {
        [arc, "rise" | "fall"] | [arc, "rise" | "fall", "between"] if arc.contains('-') => {
            parts[2..].join("/")
        }
        _ => fail!("{at}: a name of cell/corner/{kind}/IN-OUT/rise or fall[/between] expected"),
    };
    let Some(table) = table else {
        fail!("{at}: a {kind} item without table_ps");
    };
    let table_ps = number(table, &format!("{at}: table_ps"))?;
    let values = match item.get("ngspice_ps") {
        Some(Value::Array(values)) => values,
        Some(other) => fail!(
            "{at}: ngspice_ps is {}, where a list was expected",
            shape(other)
        ),
        None => fail!("{at}: table_ps without ngspice_ps"),
    };
    if values.is_empty() {
        fail!("{at}: ngspice_ps is empty, so there is no direct value to compare");
    }
    let ngspice_ps = values
        .iter()
        .enumerate()
        .map(|(index, value)| number(value, &format!("{at}: ngspice_ps[{index}]")))
        .collect::<Result<Vec<f64>>>()?;
    let item = DirectItem {
        cell: cell.clone(),
        corner: corner.clone(),
        point,
        table_ps,
        ngspice_ps,
    };
    if item.slowest_ps() <= 0.0 {
        fail!(
            "{at}: the largest of ngspice_ps, {} ps, is not positive, so it gives no relative error",
            item.slowest_ps()
        );
    }
    Ok((cell, corner, Some(item)))
}

// signoff's reference check notes each corner that it left out as "corner NAME was not compared: REASON"
fn not_compared(reference: &Value, origin: &str) -> Result<BTreeMap<String, String>> {
    let mut corners = BTreeMap::new();
    let notes = match reference.get("notes") {
        Some(Value::Array(notes)) => notes,
        None => return Ok(corners),
        Some(other) => fail!(
            "{origin}: checks.reference.notes is {}, where a list was expected",
            shape(other)
        ),
    };
    for note in notes {
        let Value::String(note) = note else {
            fail!(
                "{origin}: a note of checks.reference is {}, where a string was expected",
                shape(note)
            );
        };
        if let Some((corner, reason)) = note
            .strip_prefix("corner ")
            .and_then(|rest| rest.split_once(" was not compared: "))
        {
            corners.insert(corner.to_string(), reason.to_string());
        }
    }
    Ok(corners)
}

pub fn report_json(text: &str, origin: &str) -> Result<Signoff> {
    let root: Value =
        serde_json::from_str(text).map_err(|error| Error(format!("{origin}: {error}")))?;
    let Some(checks) = root.get("checks") else {
        fail!("{origin}: no checks");
    };
    let Some(arcs) = checks.get("arcs") else {
        fail!("{origin}: no checks.arcs, so signoff's arcs check did not run");
    };
    let items = match arcs.get("items") {
        Some(Value::Array(items)) => items,
        Some(other) => fail!(
            "{origin}: checks.arcs.items is {}, where a list was expected",
            shape(other)
        ),
        None => fail!("{origin}: checks.arcs holds no items"),
    };

    let mut signoff = Signoff::default();
    for (position, item) in items.iter().enumerate() {
        let (cell, corner, direct) = direct_item(item, position, origin)?;
        signoff.named.insert((cell, corner));
        signoff.items.extend(direct);
    }
    if signoff.items.is_empty() {
        fail!("{origin}: checks.arcs holds no delay or slew item");
    }
    if let Some(reference) = checks.get("reference") {
        signoff.reference = true;
        signoff.not_compared = not_compared(reference, origin)?;
    }
    Ok(signoff)
}

// bins
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Width {
    pub mantissa: i64,
    pub exponent: i32,
}

fn ten(power: i32) -> f64 {
    (0..power).fold(1.0, |product, _| product * 10.0)
}

impl Width {
    // an edge is the double nearest its decimal value, so that a value read as 0.6 lies on the edge 0.6
    pub fn edge(self, step: i64) -> f64 {
        let units = (step * self.mantissa) as f64;
        if self.exponent >= 0 {
            units * ten(self.exponent)
        } else {
            units / ten(-self.exponent)
        }
    }

    pub fn percent(self) -> f64 {
        self.edge(1)
    }

    pub fn decimals(self) -> usize {
        (-self.exponent).max(0) as usize
    }

    // the highest edge at or below the value
    pub fn step(self, value: f64) -> Option<i64> {
        let guess = (value / self.percent()).floor();
        if !(guess.abs() < 1e14) {
            return None;
        }
        let mut step = guess as i64;
        while self.edge(step + 1) <= value {
            step += 1;
        }
        while self.edge(step) > value {
            step -= 1;
        }
        Some(step)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Bins {
    pub width: Width,
    pub first: i64,
    pub counts: Vec<usize>,
}

impl Bins {
    pub fn edge(&self, bin: usize) -> f64 {
        self.width.edge(self.first + bin as i64)
    }

    pub fn low(&self) -> f64 {
        self.edge(0)
    }

    pub fn high(&self) -> f64 {
        self.edge(self.counts.len())
    }
}

fn span(values: &[f64], width: Width) -> Option<(i64, i64)> {
    let mut steps = values.iter().map(|value| width.step(*value));
    let first = steps.next()??;
    steps.try_fold((first, first), |(low, high), step| {
        let step = step?;
        Some((low.min(step), high.max(step)))
    })
}

pub fn bins_of_width(values: &[f64], width: Width) -> Option<Bins> {
    let (first, last) = span(values, width)?;
    let mut counts = vec![0; (last - first + 1) as usize];
    for value in values {
        counts[(width.step(*value)? - first) as usize] += 1;
    }
    Some(Bins {
        width,
        first,
        counts,
    })
}

pub fn bins(values: &[f64]) -> Result<Bins> {
    if values.is_empty() {
        fail!("no entries to bin");
    }
    if let Some(value) = values.iter().find(|value| !value.is_finite()) {
        fail!("{value} cannot be binned");
    }
    let mut finest = None;
    let mut widest = None;
    for exponent in FINEST_EXPONENT..=COARSEST_EXPONENT {
        for mantissa in MANTISSAS {
            let width = Width { mantissa, exponent };
            let Some((first, last)) = span(values, width) else {
                continue;
            };
            finest = finest.or(Some(width));
            if last - first + 1 >= LEAST_BINS {
                widest = Some(width);
            }
        }
    }
    match widest
        .or(finest)
        .and_then(|width| bins_of_width(values, width))
    {
        Some(bins) => Ok(bins),
        None => fail!(
            "values from {} to {} cannot be binned",
            least(values),
            greatest(values)
        ),
    }
}

fn least(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::INFINITY, f64::min)
}

fn greatest(values: &[f64]) -> f64 {
    values.iter().copied().fold(f64::NEG_INFINITY, f64::max)
}

// figures of one picture
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub error_pct: f64,
    pub label: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    pub count: usize,
    pub median: f64,
    pub median_magnitude: f64,
    pub worst: f64,
    pub worst_label: String,
}

// of equal magnitudes the first is the worst
pub fn summary(samples: &[Sample]) -> Result<Summary> {
    let Some(mut worst) = samples.first() else {
        fail!("no entries");
    };
    for sample in samples {
        if sample.error_pct.abs() > worst.error_pct.abs() {
            worst = sample;
        }
    }
    let errors: Vec<f64> = samples.iter().map(|sample| sample.error_pct).collect();
    let magnitudes: Vec<f64> = errors.iter().map(|error| error.abs()).collect();
    Ok(Summary {
        count: samples.len(),
        median: median(&errors)?,
        median_magnitude: median(&magnitudes)?,
        worst: worst.error_pct,
        worst_label: worst.label.clone(),
    })
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Comparison {
    Kit,
    Direct,
}

impl Comparison {
    pub fn suffix(self) -> &'static str {
        match self {
            Comparison::Kit => "kit",
            Comparison::Direct => "direct",
        }
    }

    pub fn title(self) -> &'static str {
        match self {
            Comparison::Kit => "against the kit",
            Comparison::Direct => "against signoff's direct runs",
        }
    }

    fn counted(self) -> &'static str {
        match self {
            Comparison::Kit => "entries",
            Comparison::Direct => "items",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Histogram {
    pub cell: String,
    pub corner: String,
    pub comparison: Comparison,
    pub samples: Vec<Sample>,
    pub summary: Summary,
    pub bins: Bins,
}

impl Histogram {
    pub fn new(
        cell: &str,
        corner: &str,
        comparison: Comparison,
        samples: Vec<Sample>,
    ) -> Result<Histogram> {
        let named = |error: Error| {
            Error(format!(
                "{cell} at {corner} {}: {error}",
                comparison.title()
            ))
        };
        let summary = summary(&samples).map_err(named)?;
        let errors: Vec<f64> = samples.iter().map(|sample| sample.error_pct).collect();
        let bins = bins(&errors).map_err(named)?;
        Ok(Histogram {
            cell: cell.to_string(),
            corner: corner.to_string(),
            comparison,
            samples,
            summary,
            bins,
        })
    }

    pub fn file_name(&self) -> String {
        format!(
            "{}_{}_{}.svg",
            self.cell,
            self.corner,
            self.comparison.suffix()
        )
    }
}

// both inputs
#[derive(Debug, Clone, PartialEq)]
pub struct Gathered {
    pub histograms: Vec<Histogram>,
    pub not_compared: Vec<(String, String)>,
    // kit entries of zero or negative delay, which give no relative error
    pub unrated: Vec<(String, KitEntry)>,
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path)
        .map_err(|error| Error(format!("{}: cannot read: {error}", path.display())))
}

fn reference_corners(models: &Path) -> Result<BTreeSet<String>> {
    let entries = match std::fs::read_dir(models) {
        Ok(entries) => entries,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => return Ok(BTreeSet::new()),
        Err(error) => fail!("{}: cannot list: {error}", models.display()),
    };
    let mut corners = BTreeSet::new();
    for entry in entries {
        let entry =
            entry.map_err(|error| Error(format!("{}: cannot list: {error}", models.display())))?;
        let name = entry.file_name().to_string_lossy().into_owned();
        if let Some(corner) = name
            .strip_prefix("reference.")
            .and_then(|rest| rest.strip_suffix(".csv"))
        {
            corners.insert(corner.to_string());
        }
    }
    Ok(corners)
}

pub fn gather(signoff: &Path) -> Result<Gathered> {
    let report = signoff.join(REPORT);
    let found = report_json(&read(&report)?, &report.display().to_string())?;
    let corners = found.corners();
    let models = signoff.join(MODELS);
    let references = reference_corners(&models)?;
    if let Some(stray) = references.difference(&corners).next() {
        fail!(
            "{}: a reference of corner {stray}, which no item of checks.arcs in {} names",
            models.join(reference_file(stray)).display(),
            report.display()
        );
    }

    // kit entries of each compared corner
    let mut entries: BTreeMap<String, Vec<KitEntry>> = BTreeMap::new();
    let mut skipped = Vec::new();
    for corner in &corners {
        let path = models.join(reference_file(corner));
        match (references.contains(corner), found.not_compared.get(corner)) {
            (true, None) => {
                entries.insert(
                    corner.clone(),
                    reference_csv(&read(&path)?, &path.display().to_string())?,
                );
            }
            (true, Some(_)) => fail!(
                "{}: present, but signoff's reference check in {} says that corner {corner} was not compared, so the file is left from an earlier run",
                path.display(),
                report.display()
            ),
            (false, Some(reason)) => skipped.push((corner.clone(), reason.clone())),
            (false, None) if found.reference => fail!(
                "{}: missing, and signoff's reference check in {} does not say that corner {corner} was left out",
                path.display(),
                report.display()
            ),
            (false, None) => fail!(
                "{}: missing, and {} holds no reference check to say why",
                path.display(),
                report.display()
            ),
        }
    }

    // every cell that either input names at a corner
    let mut cells = found.named.clone();
    for (corner, rows) in &entries {
        cells.extend(
            rows.iter()
                .map(|entry| (entry.cell.clone(), corner.clone())),
        );
    }
    let mut histograms = Vec::new();
    let mut unrated = Vec::new();
    for (cell, corner) in &cells {
        if let Some(rows) = entries.get(corner) {
            unrated.extend(rows.iter().filter(|entry| entry.cell == *cell && entry.kit_ps <= 0.0).map(|entry| (corner.clone(), entry.clone())));
            let samples: Vec<Sample> = rows
                .iter()
                .filter(|entry| entry.cell == *cell && entry.kit_ps > 0.0)
                .map(|entry| Sample {
                    error_pct: entry.error_pct(),
                    label: entry.label(),
                })
                .collect();
            if samples.is_empty() {
                fail!(
                    "{cell} at {corner}: no entry in {}",
                    models.join(reference_file(corner)).display()
                );
            }
            histograms.push(Histogram::new(cell, corner, Comparison::Kit, samples)?);
        }
        let samples: Vec<Sample> = found
            .items
            .iter()
            .filter(|item| item.cell == *cell && item.corner == *corner)
            .map(|item| Sample {
                error_pct: item.error_pct(),
                label: item.point.clone(),
            })
            .collect();
        if samples.is_empty() {
            fail!(
                "{cell} at {corner}: no delay or slew item in checks.arcs of {}",
                report.display()
            );
        }
        histograms.push(Histogram::new(cell, corner, Comparison::Direct, samples)?);
    }
    Ok(Gathered {
        histograms,
        not_compared: skipped,
        unrated,
    })
}

// pictures
const WIDTH: f64 = 720.0;
const HEIGHT: f64 = 440.0;
const LEFT: f64 = 70.0;
const RIGHT: f64 = 30.0;
const TOP: f64 = 96.0;
const BOTTOM: f64 = 60.0;
const MOST_LABELS: usize = 12;
const MOST_COUNT_TICKS: usize = 5;

fn escaped(text: &str) -> String {
    text.replace('&', "&amp;")
        .replace('<', "&lt;")
        .replace('>', "&gt;")
        .replace('"', "&quot;")
}

pub fn signed(value: f64) -> String {
    format!("{value:+.2}")
}

fn round_steps() -> impl Iterator<Item = usize> {
    (0..18).flat_map(|power| [1, 2, 5].map(|mantissa| mantissa * 10usize.pow(power)))
}

pub fn count_step(most: usize) -> usize {
    round_steps()
        .find(|step| most.div_ceil(*step) <= MOST_COUNT_TICKS)
        .unwrap_or(1)
}

pub fn label_step(bins: usize) -> usize {
    round_steps()
        .find(|step| bins / step < MOST_LABELS)
        .unwrap_or(1)
}

pub fn svg(histogram: &Histogram) -> String {
    let bins = &histogram.bins;
    let summary = &histogram.summary;
    let (low, high) = (bins.low(), bins.high());
    let plot_width = WIDTH - LEFT - RIGHT;
    let plot_height = HEIGHT - TOP - BOTTOM;
    let bottom = TOP + plot_height;
    let x = |value: f64| LEFT + (value - low) / (high - low) * plot_width;
    let most = bins.counts.iter().copied().max().unwrap_or(0).max(1);
    let step = count_step(most);
    let top = most.div_ceil(step) * step;
    let y = |count: usize| bottom - count as f64 / top as f64 * plot_height;

    let mut text = String::new();
    writeln!(
        text,
        "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{WIDTH}\" height=\"{HEIGHT}\" viewBox=\"0 0 {WIDTH} {HEIGHT}\" font-family=\"sans-serif\" font-size=\"12\">"
    )
    .expect("string");
    writeln!(
        text,
        "<rect width=\"{WIDTH}\" height=\"{HEIGHT}\" fill=\"white\"/>"
    )
    .expect("string");

    // title and figures
    writeln!(
        text,
        "<text x=\"{:.1}\" y=\"26\" text-anchor=\"middle\" font-size=\"16\" font-weight=\"bold\">{} at {} {}</text>",
        WIDTH / 2.0,
        escaped(&histogram.cell),
        escaped(&histogram.corner),
        escaped(histogram.comparison.title())
    )
    .expect("string");
    writeln!(
        text,
        "<text x=\"{:.1}\" y=\"50\" text-anchor=\"middle\">{} {}, median {}%, worst {}% at {}</text>",
        WIDTH / 2.0,
        summary.count,
        histogram.comparison.counted(),
        signed(summary.median),
        signed(summary.worst),
        escaped(&summary.worst_label)
    )
    .expect("string");
    writeln!(
        text,
        "<text x=\"{:.1}\" y=\"70\" text-anchor=\"middle\" fill=\"#555555\">bins of {:.*}%, a value on an edge is counted in the bin above it</text>",
        WIDTH / 2.0,
        bins.width.decimals(),
        bins.width.percent()
    )
    .expect("string");

    // count grid and bars
    for count in (0..=top).step_by(step) {
        writeln!(
            text,
            "<line x1=\"{LEFT:.1}\" y1=\"{0:.1}\" x2=\"{1:.1}\" y2=\"{0:.1}\" stroke=\"#dddddd\"/>",
            y(count),
            LEFT + plot_width
        )
        .expect("string");
        writeln!(
            text,
            "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"end\">{count}</text>",
            LEFT - 6.0,
            y(count) + 4.0
        )
        .expect("string");
    }
    for (bin, count) in bins
        .counts
        .iter()
        .enumerate()
        .filter(|(_, count)| **count > 0)
    {
        let (left, right) = (x(bins.edge(bin)), x(bins.edge(bin + 1)));
        writeln!(
            text,
            "<rect x=\"{left:.1}\" y=\"{:.1}\" width=\"{:.1}\" height=\"{:.1}\" fill=\"#4a7ebb\" stroke=\"white\" stroke-width=\"1\"/>",
            y(*count),
            right - left,
            bottom - y(*count)
        )
        .expect("string");
    }

    // zero and median
    if low < 0.0 && 0.0 < high {
        writeln!(
            text,
            "<line x1=\"{0:.1}\" y1=\"{TOP:.1}\" x2=\"{0:.1}\" y2=\"{bottom:.1}\" stroke=\"#555555\" stroke-dasharray=\"4 3\"/>",
            x(0.0)
        )
        .expect("string");
    }
    writeln!(
        text,
        "<line x1=\"{0:.1}\" y1=\"{1:.1}\" x2=\"{0:.1}\" y2=\"{bottom:.1}\" stroke=\"#b22222\" stroke-width=\"2\"/>",
        x(summary.median),
        TOP - 6.0
    )
    .expect("string");
    writeln!(
        text,
        "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\" fill=\"#b22222\">median</text>",
        x(summary.median),
        TOP - 10.0
    )
    .expect("string");

    // axes
    writeln!(
        text,
        "<line x1=\"{LEFT:.1}\" y1=\"{bottom:.1}\" x2=\"{:.1}\" y2=\"{bottom:.1}\" stroke=\"black\"/>",
        LEFT + plot_width
    )
    .expect("string");
    writeln!(text, "<line x1=\"{LEFT:.1}\" y1=\"{TOP:.1}\" x2=\"{LEFT:.1}\" y2=\"{bottom:.1}\" stroke=\"black\"/>").expect("string");
    let every = label_step(bins.counts.len()) as i64;
    for bin in 0..=bins.counts.len() {
        let at = x(bins.edge(bin));
        let labelled = (bins.first + bin as i64).rem_euclid(every) == 0;
        let length = if labelled { 6.0 } else { 3.0 };
        writeln!(
            text,
            "<line x1=\"{at:.1}\" y1=\"{bottom:.1}\" x2=\"{at:.1}\" y2=\"{:.1}\" stroke=\"black\"/>",
            bottom + length
        )
        .expect("string");
        if labelled {
            writeln!(
                text,
                "<text x=\"{at:.1}\" y=\"{:.1}\" text-anchor=\"middle\">{:.*}</text>",
                bottom + 20.0,
                bins.width.decimals(),
                bins.edge(bin)
            )
            .expect("string");
        }
    }
    writeln!(
        text,
        "<text x=\"{:.1}\" y=\"{:.1}\" text-anchor=\"middle\">error (%)</text>",
        LEFT + plot_width / 2.0,
        HEIGHT - 14.0
    )
    .expect("string");
    writeln!(
        text,
        "<text x=\"18\" y=\"{0:.1}\" text-anchor=\"middle\" transform=\"rotate(-90 18 {0:.1})\">{1}</text>",
        TOP + plot_height / 2.0,
        histogram.comparison.counted()
    )
    .expect("string");
    writeln!(text, "</svg>").expect("string");
    text
}

// the report
fn rows(text: &mut String, histograms: &[&Histogram], counted: &str, worst: &str) {
    writeln!(
        text,
        "| cell | corner | {counted} | median (%) | median of abs(error) (%) | worst (%) | {worst} | histogram |"
    )
    .expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|").expect("string");
    for histogram in histograms {
        let summary = &histogram.summary;
        let file = format!("histograms/{}", histogram.file_name());
        writeln!(
            text,
            "| {} | {} | {} | {} | {:.2} | {} | {} | [{file}]({file}) |",
            histogram.cell,
            histogram.corner,
            summary.count,
            signed(summary.median),
            summary.median_magnitude,
            signed(summary.worst),
            summary.worst_label
        )
        .expect("string");
    }
}

pub fn markdown(run: &str, gathered: &Gathered) -> String {
    let mut text = String::new();
    writeln!(text, "# Error histograms\n").expect("string");
    writeln!(text, "{run}\n").expect("string");
    writeln!(
        text,
        "Each picture counts the errors of one cell at one corner, where an error is fatgate's value over the reference value less one, in percent. \
         Against the kit, the errors are those of every delay and slew entry (`cell_rise`, `cell_fall`, `rise_transition` and `fall_transition`) \
         that signoff's reference check wrote to `models/reference.CORNER.csv` beside the kit's entry of the same cell, arc, table and index. \
         Against signoff's direct runs, they are those of every delay and slew item of signoff's arcs check, \
         and the reference is the largest of signoff's ngspice values at the item's point. \
         The largest is taken for a delay and a slew alike, because the table stands for the slowest side state that the arc's `when` allows. \
         The median is that of the signed errors, and the worst error is the one of the largest magnitude, given with its sign. \
         The bins of a picture all have one width, the widest of 1, 2 and 5 times a power of ten percent that still gives at least {LEAST_BINS} bins, \
         and never less than 0.01%. \
         The first bin starts at the edge at or below the lowest error. \
         A value on a bin edge is counted in the bin above it, so the largest value lies in the last bin. \
         A cell and corner without entries stops the command before anything is written. \
         The histogram paths are relative to `build/reports/`.\n"
    )
    .expect("string");

    writeln!(text, "## Against the kit\n").expect("string");
    let kit: Vec<&Histogram> = gathered
        .histograms
        .iter()
        .filter(|histogram| histogram.comparison == Comparison::Kit)
        .collect();
    if kit.is_empty() {
        writeln!(text, "No corner was compared with the kit.\n").expect("string");
    } else {
        rows(&mut text, &kit, "entries", "worst entry");
        writeln!(text).expect("string");
    }
    if !gathered.unrated.is_empty() {
        writeln!(
            text,
            "These {} entries have a kit delay of zero or less, so they give no relative error and stand outside the pictures and their figures.\n",
            gathered.unrated.len()
        )
        .expect("string");
        writeln!(text, "| cell | corner | entry | fatgate (ps) | kit (ps) |").expect("string");
        writeln!(text, "|---|---|---|---|---|").expect("string");
        for (corner, entry) in &gathered.unrated {
            writeln!(text, "| {} | {corner} | {} | {} | {} |", entry.cell, entry.label(), entry.own_ps, entry.kit_ps).expect("string");
        }
        writeln!(text).expect("string");
    }
    for (corner, reason) in &gathered.not_compared {
        writeln!(
            text,
            "Corner {corner} is not compared with the kit, because signoff's configuration sets `unlike_kit` for it and signoff's reference check leaves it out. \
             The reason given is \"{reason}\".\n"
        )
        .expect("string");
    }

    writeln!(text, "## Against signoff's direct runs\n").expect("string");
    let direct: Vec<&Histogram> = gathered
        .histograms
        .iter()
        .filter(|histogram| histogram.comparison == Comparison::Direct)
        .collect();
    rows(&mut text, &direct, "items", "worst item");
    text
}

pub fn write(root: &Path, gathered: &Gathered, run: &str) -> Result<Vec<PathBuf>> {
    let folder = root.join(FOLDER);

    // pictures of an earlier run are removed, so that the folder holds this run's alone
    if folder.exists() {
        std::fs::remove_dir_all(&folder)
            .map_err(|error| Error(format!("{}: cannot empty: {error}", folder.display())))?;
    }
    let mut written = Vec::new();
    for histogram in &gathered.histograms {
        let path = folder.join(histogram.file_name());
        write_whole(&path, &svg(histogram))?;
        written.push(path);
    }
    let path = root.join(MARKDOWN);
    write_whole(&path, &markdown(run, gathered))?;
    written.push(path);
    Ok(written)
}

pub fn run(root: &Path) -> Result<()> {
    let begun = Instant::now();
    let gathered = gather(&root.join(SIGNOFF))?;
    let line = run_line(root, COMMAND)?;
    let written = write(root, &gathered, &line)?;
    for histogram in &gathered.histograms {
        let summary = &histogram.summary;
        println!(
            "histograms: {} at {} {}: {} {}, median {}%, worst {}% at {}",
            histogram.cell,
            histogram.corner,
            histogram.comparison.title(),
            summary.count,
            histogram.comparison.counted(),
            signed(summary.median),
            signed(summary.worst),
            summary.worst_label
        );
    }
    for (corner, _) in &gathered.not_compared {
        println!(
            "histograms: {corner} is not compared with the kit, since signoff leaves it out (unlike_kit)"
        );
    }
    println!(
        "histograms: wrote {MARKDOWN} and {} pictures under {FOLDER}/ in {:.2} s",
        written.len() - 1,
        begun.elapsed().as_secs_f64()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const ROWS: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps\r\n\
        inv,A-Y,combinational,cell_fall,0 0,68.25,59.3383\r\n\
        inv,A-Y,combinational,rise_transition,14 3,120,150\r\n";

    fn failure_of_row(row: &str) -> String {
        reference_csv(
            &format!("{HEADER}\ninv,A-Y,combinational,cell_fall,0 0,1,1\n{row}\n"),
            "reference.tt.csv",
        )
        .unwrap_err()
        .0
    }

    #[test]
    fn reference_rows_are_read() {
        let entries = reference_csv(ROWS, "reference.tt.csv").unwrap();
        assert_eq!(entries.len(), 2);
        assert_eq!(entries[0].label(), "A-Y cell_fall index 0 0");
        assert!(
            (entries[0].error_pct() - 15.0186).abs() < 1e-3,
            "{}",
            entries[0].error_pct()
        );
        assert!(
            (entries[1].error_pct() + 20.0).abs() < 1e-12,
            "{}",
            entries[1].error_pct()
        );
        let plain = ROWS.replace("\r\n", "\n");
        assert_eq!(reference_csv(&plain, "reference.tt.csv").unwrap(), entries);
        assert_eq!(
            reference_csv(plain.trim_end(), "reference.tt.csv").unwrap(),
            entries
        );
    }

    #[test]
    fn header_must_match() {
        for (text, says) in [
            ("", "reference.tt.csv: empty, where the header"),
            (
                "cell,arc,timing_type,table,index,kit_ps,own_ps\ninv,A-Y,combinational,cell_fall,0 0,1,1\n",
                "reference.tt.csv:1: header \"cell,arc,timing_type,table,index,kit_ps,own_ps\"",
            ),
            (
                "cell,arc,timing_type,table,index,own_ps,kit_ps,when\n",
                "reference.tt.csv:1: header",
            ),
            (HEADER, "reference.tt.csv: no entry below the header"),
        ] {
            let error = reference_csv(text, "reference.tt.csv").unwrap_err().0;
            assert!(error.starts_with(says), "{text:?}: {error}");
        }
    }

    #[test]
    fn garbled_row_fails_with_file_and_line() {
        for (row, says) in [
            (
                "inv,A-Y,combinational,cell_fall,0 1,1",
                "reference.tt.csv:3: 7 fields expected, 6 found",
            ),
            (
                "inv,A-Y,combinational,cell_fall,0 1,1,1,1",
                "reference.tt.csv:3: 7 fields expected, 8 found",
            ),
            ("", "reference.tt.csv:3: 7 fields expected, 1 found"),
            (
                ",A-Y,combinational,cell_fall,0 1,1,1",
                "reference.tt.csv:3: cell \"\" is empty or padded",
            ),
            (
                "inv, A-Y,combinational,cell_fall,0 1,1,1",
                "reference.tt.csv:3: arc \" A-Y\" is empty or padded",
            ),
            (
                "inv,A-Y,combinational,rise_constraint,0 1,1,1",
                "reference.tt.csv:3: table \"rise_constraint\" is none of",
            ),
            (
                "inv,A-Y,combinational,cell_fall,0  1,1,1",
                "reference.tt.csv:3: index \"0  1\" is not whole numbers",
            ),
            (
                "inv,A-Y,combinational,cell_fall,0 x,1,1",
                "reference.tt.csv:3: index \"0 x\"",
            ),
            (
                "inv,A-Y,combinational,cell_fall,,1,1",
                "reference.tt.csv:3: index \"\"",
            ),
            (
                "inv,A-Y,combinational,cell_fall,0 1,12.5ps,1",
                "reference.tt.csv:3: own_ps \"12.5ps\" is not a finite number",
            ),
            (
                "inv,A-Y,combinational,cell_fall,0 1,,1",
                "reference.tt.csv:3: own_ps \"\" is not a finite number",
            ),
            (
                "inv,A-Y,combinational,cell_fall,0 1,inf,1",
                "reference.tt.csv:3: own_ps \"inf\" is not a finite number",
            ),
        ] {
            let error = failure_of_row(row);
            assert!(error.starts_with(says), "{row:?}: {error}");
        }

        // a blank line inside the file is a garbled row, at the end it is the last line end
        let text = format!(
            "{HEADER}\ninv,A-Y,combinational,cell_fall,0 0,1,1\n\ninv,A-Y,combinational,cell_fall,0 1,1,1\n"
        );
        assert!(
            reference_csv(&text, "reference.tt.csv")
                .unwrap_err()
                .0
                .starts_with("reference.tt.csv:3: 7 fields expected, 1 found")
        );
    }

    #[test]
    fn kit_value_must_be_finite() {
        for (kit, says) in [
            ("NaN", "kit_ps \"NaN\" is not a finite number"),
            ("inf", "kit_ps \"inf\" is not a finite number"),
            ("-inf", "kit_ps \"-inf\" is not a finite number"),
            ("1e999", "kit_ps \"1e999\" is not a finite number"),
        ] {
            let error = failure_of_row(&format!(
                "inv,A-Y,combinational,cell_fall,0 1,-17.9805,{kit}"
            ));
            assert_eq!(
                error,
                format!(
                    "reference.tt.csv:3: {says}{}",
                    if says.contains("positive") {
                        ", so it gives no relative error"
                    } else {
                        ""
                    }
                )
            );
        }

        // just past zero, and a negative value of our own table beside a positive kit value
        let text = format!("{HEADER}\ninv,A-Y,combinational,cell_fall,0 1,-2,1e-300\n");
        let entries = reference_csv(&text, "reference.tt.csv").unwrap();
        assert!(entries[0].error_pct() < -100.0);
    }

    fn report(items: &str) -> String {
        format!("{{\"checks\": {{\"arcs\": {{\"status\": \"pass\", \"items\": [{items}]}}}}}}")
    }

    fn delay(name: &str, table: f64, ngspice: &str) -> String {
        format!(
            "{{\"name\": \"{name}\", \"status\": \"pass\", \"text\": \"\", \"gate\": true, \"table_ps\": {table}, \"ngspice_ps\": {ngspice}}}"
        )
    }

    fn failure_of_items(items: &str) -> String {
        report_json(&report(items), "report.json").unwrap_err().0
    }

    #[test]
    fn arcs_items_are_read() {
        let items = [
            "{\"name\": \"inv/tt/leakage/mean\", \"status\": \"pass\", \"text\": \"\"}".to_string(),
            "{\"name\": \"buf/ss/capacitance/A\", \"status\": \"pass\", \"text\": \"\"}"
                .to_string(),
            delay("inv/tt/delay/A-Y/fall", 99.0, "[90.0, 110.0]"),
            delay("inv/tt/slew/A-Y/rise/between", 121.0, "[110.0]"),
        ]
        .join(", ");
        let found = report_json(&report(&items), "report.json").unwrap();
        assert_eq!(found.items.len(), 2);
        assert_eq!(found.items[0].point, "delay/A-Y/fall");
        assert_eq!(found.items[1].point, "slew/A-Y/rise/between");
        assert_eq!(found.items[0].slowest_ps(), 110.0);
        assert!((found.items[0].error_pct() + 10.0).abs() < 1e-12);
        assert!((found.items[1].error_pct() - 10.0).abs() < 1e-12);
        let named: Vec<(&str, &str)> = found
            .named
            .iter()
            .map(|(cell, corner)| (cell.as_str(), corner.as_str()))
            .collect();
        assert_eq!(named, [("buf", "ss"), ("inv", "tt")]);
        assert!(!found.reference);
    }

    #[test]
    fn figures_are_read_to_the_nearest_double() {
        let found = report_json(
            &report(&delay(
                "inv/tt/delay/A-Y/fall",
                113.45079750000001,
                "[470.28970000000004, 89.17529200039543]",
            )),
            "report.json",
        )
        .unwrap();
        assert_eq!(
            found.items[0].table_ps.to_bits(),
            "113.45079750000001".parse::<f64>().unwrap().to_bits()
        );
        assert_eq!(
            found.items[0].ngspice_ps,
            [470.28970000000004, 89.17529200039543]
        );
    }

    #[test]
    fn largest_direct_value_in_both_orders() {
        for ngspice in [
            "[90.90774238227625, 128.9462032342038]",
            "[128.9462032342038, 90.90774238227625]",
        ] {
            let found = report_json(
                &report(&delay("o21ai/tt/delay/B1-Y/fall", 128.0, ngspice)),
                "report.json",
            )
            .unwrap();
            assert_eq!(found.items[0].slowest_ps(), 128.9462032342038, "{ngspice}");
        }
        let three = report_json(
            &report(&delay("o21ai/tt/slew/B1-Y/fall", 128.0, "[1.0, 3.0, 2.0]")),
            "report.json",
        )
        .unwrap();
        assert_eq!(three.items[0].slowest_ps(), 3.0);
    }

    #[test]
    fn missing_arcs_fails() {
        for (text, says) in [
            (
                "{\"checks\": {\"logic\": {}}}",
                "report.json: no checks.arcs, so signoff's arcs check did not run",
            ),
            ("{\"verdict\": \"PASS\"}", "report.json: no checks"),
            (
                "{\"checks\": {\"arcs\": {\"status\": \"pass\"}}}",
                "report.json: checks.arcs holds no items",
            ),
            (
                "{\"checks\": {\"arcs\": {\"items\": {}}}}",
                "report.json: checks.arcs.items is an object, where a list was expected",
            ),
            (
                "{\"checks\": {\"arcs\": {\"items\": []}}}",
                "report.json: checks.arcs holds no delay or slew item",
            ),
            (
                "{\"checks\": {\"arcs\": {\"items\": [",
                "report.json: EOF while parsing a list at line 1 column 31",
            ),
        ] {
            assert_eq!(
                report_json(text, "report.json").unwrap_err().0,
                says,
                "{text}"
            );
        }
        let leakage = "{\"name\": \"inv/tt/leakage/A\", \"status\": \"pass\", \"text\": \"\"}";
        assert_eq!(
            failure_of_items(leakage),
            "report.json: checks.arcs holds no delay or slew item"
        );
    }

    #[test]
    fn item_with_table_but_no_direct_value_fails() {
        let at = "report.json: checks.arcs.items[0] inv/tt/delay/A-Y/fall";
        let without = "{\"name\": \"inv/tt/delay/A-Y/fall\", \"table_ps\": 89.0}";
        assert_eq!(
            failure_of_items(without),
            format!("{at}: table_ps without ngspice_ps")
        );
        assert_eq!(
            failure_of_items(&delay("inv/tt/delay/A-Y/fall", 89.0, "[]")),
            format!("{at}: ngspice_ps is empty, so there is no direct value to compare")
        );
        assert_eq!(
            failure_of_items(&delay("inv/tt/delay/A-Y/fall", 89.0, "89.1")),
            format!("{at}: ngspice_ps is a number, where a list was expected")
        );
        assert_eq!(
            failure_of_items(&delay("inv/tt/delay/A-Y/fall", 89.0, "[89.1, null]")),
            format!("{at}: ngspice_ps[1] is null, where a number was expected")
        );
        assert_eq!(
            failure_of_items(&delay("inv/tt/delay/A-Y/fall", 89.0, "[-3.0, 0]")),
            format!(
                "{at}: the largest of ngspice_ps, 0 ps, is not positive, so it gives no relative error"
            )
        );
        assert!(
            report_json(
                &report(&delay("inv/tt/delay/A-Y/fall", 89.0, "[-3.0, 1e-9]")),
                "report.json"
            )
            .is_ok()
        );
        let no_table = "{\"name\": \"inv/tt/slew/A-Y/fall\", \"ngspice_ps\": [89.0]}";
        assert_eq!(
            failure_of_items(no_table),
            "report.json: checks.arcs.items[0] inv/tt/slew/A-Y/fall: a slew item without table_ps"
        );
        let text_table =
            "{\"name\": \"inv/tt/slew/A-Y/fall\", \"table_ps\": \"89\", \"ngspice_ps\": [89.0]}";
        assert_eq!(
            failure_of_items(text_table),
            "report.json: checks.arcs.items[0] inv/tt/slew/A-Y/fall: table_ps is a string, where a number was expected"
        );
        let leakage = "{\"name\": \"inv/tt/leakage/A\", \"table_ps\": 1.0, \"ngspice_ps\": [1.0]}";
        assert_eq!(
            failure_of_items(leakage),
            "report.json: checks.arcs.items[0] inv/tt/leakage/A: table_ps on an item of kind leakage, where only delay and slew items carry one"
        );
    }

    #[test]
    fn garbled_name_fails() {
        for name in [
            "inv/tt",
            "inv//delay/A-Y/fall",
            "/tt/delay/A-Y/fall",
            "inv/tt/delay/A-Y/fall/",
            "inv/tt/delay/A-Y",
        ] {
            assert!(
                failure_of_items(&delay(name, 1.0, "[1.0]")).ends_with("expected"),
                "{name}: {}",
                failure_of_items(&delay(name, 1.0, "[1.0]"))
            );
        }
        for name in [
            "inv/tt/delay/A-Y/up",
            "inv/tt/delay/AY/rise",
            "inv/tt/slew/A-Y/rise/middle",
            "inv/tt/delay/A-Y/rise/between/again",
        ] {
            assert_eq!(
                failure_of_items(&delay(name, 1.0, "[1.0]")),
                format!(
                    "report.json: checks.arcs.items[0] {name}: a name of cell/corner/{}/IN-OUT/rise or fall[/between] expected",
                    name.split('/').nth(2).unwrap()
                )
            );
        }
        assert_eq!(
            failure_of_items("{\"status\": \"pass\"}"),
            "report.json: checks.arcs.items[0]: no name"
        );
        assert_eq!(
            failure_of_items("{\"name\": 3}"),
            "report.json: checks.arcs.items[0]: the name is a number, where a string was expected"
        );
        assert_eq!(
            failure_of_items("[]"),
            "report.json: checks.arcs.items[0]: no name"
        );
    }

    #[test]
    fn corners_left_out_of_the_reference_are_read() {
        let text = format!(
            "{{\"checks\": {{\"arcs\": {{\"items\": [{}]}}, \"reference\": {{\"notes\": [\"corner tt_b10 was not compared: biased: lengthened\", \"an unrelated note\"]}}}}}}",
            delay("inv/tt_b10/delay/A-Y/fall", 1.0, "[1.0]")
        );
        let found = report_json(&text, "report.json").unwrap();
        assert!(found.reference);
        assert_eq!(
            found.not_compared.into_iter().collect::<Vec<_>>(),
            [("tt_b10".to_string(), "biased: lengthened".to_string())]
        );
        let garbled = text.replace("\"an unrelated note\"", "7");
        assert_eq!(
            report_json(&garbled, "report.json").unwrap_err().0,
            "report.json: a note of checks.reference is a number, where a string was expected"
        );
    }

    fn samples(errors: &[f64]) -> Vec<Sample> {
        errors
            .iter()
            .enumerate()
            .map(|(index, error)| Sample {
                error_pct: *error,
                label: format!("entry {index}"),
            })
            .collect()
    }

    #[test]
    fn worst_is_the_largest_magnitude_in_both_orders() {
        for (errors, worst, label) in [
            (vec![-3.0, 2.0], -3.0, "entry 0"),
            (vec![2.0, -3.0], -3.0, "entry 1"),
            (vec![3.0, -2.0], 3.0, "entry 0"),
            (vec![-2.0, 3.0], 3.0, "entry 1"),
            (vec![-2.0, 2.0], -2.0, "entry 0"),
            (vec![2.0, -2.0], 2.0, "entry 0"),
        ] {
            let summary = summary(&samples(&errors)).unwrap();
            assert_eq!(
                (summary.worst, summary.worst_label.as_str()),
                (worst, label),
                "{errors:?}"
            );
        }
    }

    #[test]
    fn medians_of_signed_errors_and_magnitudes() {
        let summary = summary(&samples(&[-4.0, 1.0, 2.0, -0.5])).unwrap();
        assert_eq!(summary.count, 4);
        assert_eq!(summary.median, 0.25);
        assert_eq!(summary.median_magnitude, 1.5);
    }

    fn read_values(texts: &[&str]) -> Vec<f64> {
        texts.iter().map(|text| text.parse().unwrap()).collect()
    }

    #[test]
    fn value_on_a_bin_edge_goes_to_the_bin_above() {
        let values = read_values(&["-1.0", "0.6", "1.0"]);
        let bins = bins(&values).unwrap();
        assert_eq!(
            bins.width,
            Width {
                mantissa: 2,
                exponent: -1
            }
        );
        assert_eq!(
            (bins.low(), bins.high(), bins.counts.len()),
            (-1.0, 1.2, 11)
        );

        // 0.6 divided by 0.2 is 2.9999999999999996, so the edge is compared, not the quotient
        assert_eq!((0.6f64 / 0.2).floor(), 2.0);
        let above = bins
            .counts
            .iter()
            .enumerate()
            .filter(|(_, count)| **count > 0)
            .map(|(bin, _)| bins.edge(bin))
            .collect::<Vec<f64>>();
        assert_eq!(above, [-1.0, 0.6, 1.0]);
        assert_eq!(bins.counts, [1, 0, 0, 0, 0, 0, 0, 0, 1, 0, 1]);

        // just below the edge it stays in the bin below
        let below = bins_of_width(
            &read_values(&["-1.0", "0.5999999999999999", "1.0"]),
            bins.width,
        )
        .unwrap();
        assert_eq!(below.counts, [1, 0, 0, 0, 0, 0, 0, 1, 0, 0, 1]);
    }

    #[test]
    fn largest_value_lands_in_the_last_bin() {
        for values in [
            vec![-7.0, 0.3, 3.0],
            vec![3.0, 0.3, -7.0],
            vec![-7.0, 2.99],
            vec![-6.5, 3.01],
        ] {
            let bins = bins(&values).unwrap();
            let largest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            let last = bins.counts.len() - 1;
            assert!(bins.counts[last] >= 1, "{values:?}: {bins:?}");
            assert!(
                bins.edge(last) <= largest && largest < bins.high(),
                "{values:?}: {bins:?}"
            );
            assert!(bins.counts[0] >= 1, "{values:?}: {bins:?}");
            assert_eq!(bins.counts.iter().sum::<usize>(), values.len());
        }
    }

    #[test]
    fn width_is_the_widest_with_ten_bins() {
        let ten = bins(&[0.0, 9.99]).unwrap();
        assert_eq!(
            (ten.width, ten.counts.len()),
            (
                Width {
                    mantissa: 1,
                    exponent: 0
                },
                10
            )
        );
        let nine = bins(&[0.0, 8.99]).unwrap();
        assert_eq!(
            (nine.width, nine.counts.len()),
            (
                Width {
                    mantissa: 5,
                    exponent: -1
                },
                18
            )
        );
        let wide = bins(&[-66.75, 39.63]).unwrap();
        assert_eq!(
            (wide.width, wide.low(), wide.high()),
            (
                Width {
                    mantissa: 1,
                    exponent: 1
                },
                -70.0,
                40.0
            )
        );
        let narrow = bins(&[-0.291, 0.673]).unwrap();
        assert_eq!(
            (narrow.width, narrow.low(), narrow.counts.len()),
            (
                Width {
                    mantissa: 1,
                    exponent: -1
                },
                -0.3,
                10
            )
        );
        for spread in [0.05, 0.3, 1.7, 13.0, 260.0, 4100.0] {
            let count = bins(&[-spread, 0.3 * spread, spread]).unwrap().counts.len();
            assert!((10..=24).contains(&count), "{spread}: {count}");
        }
    }

    #[test]
    fn equal_values_use_the_finest_width() {
        let bins = bins(&[1.5, 1.5, 1.5]).unwrap();
        assert_eq!(
            (bins.width, bins.counts.clone()),
            (
                Width {
                    mantissa: 1,
                    exponent: FINEST_EXPONENT
                },
                vec![3]
            )
        );
        assert_eq!(bins.low(), 1.5);
    }

    #[test]
    fn empty_set_fails() {
        assert_eq!(bins(&[]).unwrap_err().0, "no entries to bin");
        assert_eq!(summary(&[]).unwrap_err().0, "no entries");
        assert_eq!(
            Histogram::new("inv", "tt", Comparison::Kit, Vec::new())
                .unwrap_err()
                .0,
            "inv at tt against the kit: no entries"
        );
        assert!(bins(&[1.0, f64::NAN]).is_err());
        assert!(bins(&[1.0, f64::INFINITY]).is_err());
    }

    #[test]
    fn round_steps_for_axes() {
        assert_eq!(
            [1, 5, 6, 10, 11, 24, 26, 99, 840].map(count_step),
            [1, 1, 2, 2, 5, 5, 10, 20, 200]
        );
        assert_eq!([10, 11, 12, 22, 24].map(label_step), [1, 1, 2, 2, 5]);
    }

    fn inverter(comparison: Comparison) -> Histogram {
        let mut samples = samples(&[-1.5, -0.25, 0.1, 0.1, 0.75]);
        samples[0].label = "delay/A-Y/fall & <between>".to_string();
        Histogram::new("inv", "tt", comparison, samples).unwrap()
    }

    #[test]
    fn picture_has_bars_axes_and_figures() {
        let histogram = inverter(Comparison::Direct);
        assert_eq!(
            histogram.bins.width,
            Width {
                mantissa: 2,
                exponent: -1
            }
        );
        let picture = svg(&histogram);
        assert!(picture.starts_with("<svg xmlns=\"http://www.w3.org/2000/svg\""));
        assert!(picture.trim_end().ends_with("</svg>"));
        assert!(picture.contains(">inv at tt against signoff's direct runs</text>"));
        assert!(picture.contains(">5 items, median +0.10%, worst -1.50% at delay/A-Y/fall &amp; &lt;between&gt;</text>"), "{picture}");
        assert!(
            picture.contains(
                ">bins of 0.2%, a value on an edge is counted in the bin above it</text>"
            )
        );
        let bars = picture.matches("fill=\"#4a7ebb\"").count();
        assert_eq!(
            bars,
            histogram
                .bins
                .counts
                .iter()
                .filter(|count| **count > 0)
                .count()
        );
        assert_eq!(bars, 4);
        for label in [
            ">-1.6</text>",
            ">-0.8</text>",
            ">0.0</text>",
            ">0.8</text>",
            ">error (%)</text>",
            ">items</text>",
            ">median</text>",
            ">2</text>",
        ] {
            assert!(picture.contains(label), "{label}\n{picture}");
        }
        assert!(picture.contains("stroke-dasharray"));
    }

    #[test]
    fn report_names_every_histogram_and_the_corner_left_out() {
        let unrated = KitEntry { cell: "inv".into(), arc: "A-Y".into(), table: "cell_fall".into(), index: "13 0".into(), own_ps: -17.9805, kit_ps: -18.4206 };
        let gathered = Gathered {
            histograms: vec![inverter(Comparison::Kit), inverter(Comparison::Direct)],
            not_compared: vec![("tt_b10".to_string(), "a 10% bias".to_string())],
            unrated: vec![("tt".to_string(), unrated)],
        };
        let text = markdown("Made by a test.", &gathered);
        assert!(text.starts_with("# Error histograms\n\nMade by a test.\n\n"));
        assert!(text.contains("| inv | tt | 5 | +0.10 | 0.25 | -1.50 | delay/A-Y/fall & <between> | [histograms/inv_tt_kit.svg](histograms/inv_tt_kit.svg) |"), "{text}");
        assert!(text.contains("| inv | tt | 5 | +0.10 | 0.25 | -1.50 | delay/A-Y/fall & <between> | [histograms/inv_tt_direct.svg](histograms/inv_tt_direct.svg) |"), "{text}");
        assert!(
            text.contains("Corner tt_b10 is not compared with the kit"),
            "{text}"
        );
        assert!(text.contains("\"a 10% bias\""), "{text}");
        assert!(text.contains("These 1 entries have a kit delay of zero or less"), "{text}");
        assert!(text.contains("| inv | tt | A-Y cell_fall index 13 0 | -17.9805 | -18.4206 |"), "{text}");
        let kit = text.find("## Against the kit").unwrap();
        let direct = text.find("## Against signoff's direct runs").unwrap();
        assert!(kit < text.find("_kit.svg").unwrap() && text.find("_kit.svg").unwrap() < direct);
        assert!(direct < text.find("_direct.svg").unwrap());
    }
}
