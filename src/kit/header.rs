use std::collections::HashSet;
use std::fs::File;
use std::io::{BufRead, BufReader};
use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::{take_till1, take_while, take_while1};
use nom::character::complete::{char, space0};
use nom::combinator::{all_consuming, eof, map};
use nom::multi::{many0, separated_list0};
use nom::sequence::{delimited, terminated};
use nom::{IResult, Parser};

use crate::error::{Error, Result};
use crate::fail;

#[derive(Debug, Clone, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub tree_type: String,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub delay_model: String,
    pub time_unit: String,
    pub voltage_unit: String,
    pub leakage_power_unit: String,
    pub current_unit: String,
    pub pulling_resistance_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub default_max_transition: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: OperatingConditions,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub voltage_map: Vec<(String, f64)>,
    pub driver_waveform_name: String,
    pub driver_waveform_slews: Vec<f64>,
}

impl Header {
    pub fn time_unit_seconds(&self) -> Result<f64> {
        unit_scale(&self.time_unit, "s")
    }

    pub fn capacitance_unit_farads(&self) -> Result<f64> {
        let (count, unit) = &self.capacitive_load_unit;
        Ok(count * unit_scale(&format!("1{unit}"), "f")?)
    }

    pub fn voltage_unit_volts(&self) -> Result<f64> {
        unit_scale(&self.voltage_unit, "v")
    }

    pub fn current_unit_amperes(&self) -> Result<f64> {
        unit_scale(&self.current_unit, "a")
    }

    pub fn leakage_power_unit_watts(&self) -> Result<f64> {
        unit_scale(&self.leakage_power_unit, "w")
    }
}

// a Liberty unit such as 1ns, 1nW or 1kohm, as a multiple of its SI base
pub fn unit_scale(text: &str, base: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let digits = lower
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .unwrap_or(lower.len());
    let Ok(count) = lower[..digits].parse::<f64>() else {
        fail!("unit {text} has no leading number");
    };
    let Some(prefix) = lower[digits..].strip_suffix(base) else {
        fail!("unit {text} is not in {base}");
    };
    let scale = match prefix {
        "" => 1.0,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => fail!("unit {text} has an unknown prefix {prefix}"),
    };
    if count <= 0.0 {
        fail!("unit {text} is not positive");
    }
    Ok(count * scale)
}

pub fn read_header(path: &Path) -> Result<Header> {
    let origin = path.display().to_string();
    let library = read_library(path)?;
    let top = Fields {
        origin: &origin,
        group: &library,
        what: "library header".to_string(),
    };

    // operating conditions
    let default_operating_conditions = top.text("default_operating_conditions")?;
    let candidates: Vec<&Group> = library
        .groups
        .iter()
        .filter(|group| {
            group.kind == "operating_conditions"
                && group.arguments.first() == Some(&default_operating_conditions)
        })
        .collect();
    let conditions = match candidates.as_slice() {
        [one] => *one,
        [] => fail!(
            "{origin}: library header has no operating_conditions group {default_operating_conditions}"
        ),
        [first, second, ..] => fail!(
            "{origin}:{}: operating_conditions {default_operating_conditions} given again (first at line {})",
            second.line,
            first.line
        ),
    };
    let fields = Fields {
        origin: &origin,
        group: conditions,
        what: format!("operating_conditions {default_operating_conditions}"),
    };
    let operating_conditions = OperatingConditions {
        name: default_operating_conditions.clone(),
        process: fields.number("process")?,
        voltage: fields.positive("voltage")?,
        temperature: fields.number("temperature")?,
        tree_type: fields.text("tree_type")?,
    };

    // driver waveform
    let waveforms: Vec<&Group> = library
        .groups
        .iter()
        .filter(|group| group.kind == "normalized_driver_waveform")
        .collect();
    let waveform = match waveforms.as_slice() {
        [one] => *one,
        [] => fail!("{origin}: library header has no normalized_driver_waveform"),
        [first, second, ..] => fail!(
            "{origin}:{}: a second normalized_driver_waveform (first at line {}) leaves the driver waveform unclear",
            second.line,
            first.line
        ),
    };
    let fields = Fields {
        origin: &origin,
        group: waveform,
        what: "normalized_driver_waveform".to_string(),
    };
    let driver_waveform_name = fields.text("driver_waveform_name")?;
    let index = fields.one("index_1")?;
    let driver_waveform_slews = slews(&origin, index)?;

    // units
    let capacitive_load_unit = {
        let attribute = top.one("capacitive_load_unit")?;
        let line = attribute.line;
        let Value::Complex(arguments) = &attribute.value else {
            fail!("{origin}:{line}: capacitive_load_unit should be a complex attribute");
        };
        let [count, unit] = arguments.as_slice() else {
            fail!("{origin}:{line}: capacitive_load_unit should hold a number and a unit");
        };
        let count = number(&origin, line, "capacitive_load_unit", count)?;
        let unit = unit.to_string();
        if let Err(error) = unit_scale(&format!("1{unit}"), "f") {
            fail!("{origin}:{line}: capacitive_load_unit: {error}");
        }
        if count <= 0.0 {
            fail!("{origin}:{line}: capacitive_load_unit is not positive");
        }
        (count, unit)
    };
    let unit = |key: &str, base: &str| -> Result<String> {
        let text = top.text(key)?;
        if let Err(error) = unit_scale(&text, base) {
            fail!("{origin}:{}: {key}: {error}", top.one(key)?.line);
        }
        Ok(text)
    };

    let header = Header {
        delay_model: top.text("delay_model")?,
        time_unit: unit("time_unit", "s")?,
        voltage_unit: unit("voltage_unit", "v")?,
        leakage_power_unit: unit("leakage_power_unit", "w")?,
        current_unit: unit("current_unit", "a")?,
        pulling_resistance_unit: unit("pulling_resistance_unit", "ohm")?,
        capacitive_load_unit,
        default_max_transition: top.positive("default_max_transition")?,
        default_operating_conditions,
        operating_conditions,
        nom_process: top.number("nom_process")?,
        nom_voltage: top.positive("nom_voltage")?,
        nom_temperature: top.number("nom_temperature")?,
        input_threshold_pct_rise: top.percent("input_threshold_pct_rise")?,
        input_threshold_pct_fall: top.percent("input_threshold_pct_fall")?,
        output_threshold_pct_rise: top.percent("output_threshold_pct_rise")?,
        output_threshold_pct_fall: top.percent("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: top.percent("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: top.percent("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: top.percent("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: top.percent("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: top.positive("slew_derate_from_library")?,
        voltage_map: voltage_map(&origin, &library)?,
        driver_waveform_name,
        driver_waveform_slews,
    };

    // slew thresholds in order
    for (lower, upper, edge) in [
        (
            header.slew_lower_threshold_pct_rise,
            header.slew_upper_threshold_pct_rise,
            "rise",
        ),
        (
            header.slew_lower_threshold_pct_fall,
            header.slew_upper_threshold_pct_fall,
            "fall",
        ),
    ] {
        if lower >= upper {
            let line = top.one(&format!("slew_upper_threshold_pct_{edge}"))?.line;
            fail!(
                "{origin}:{line}: slew_upper_threshold_pct_{edge} {upper} is not above the lower threshold {lower}"
            );
        }
    }
    Ok(header)
}

struct Fields<'a> {
    origin: &'a str,
    group: &'a Group,
    what: String,
}

impl Fields<'_> {
    fn one(&self, key: &str) -> Result<&Attribute> {
        let mut found = self
            .group
            .attributes
            .iter()
            .filter(|attribute| attribute.key == key);
        let Some(first) = found.next() else {
            fail!("{}: {} has no {key}", self.origin, self.what);
        };
        if let Some(second) = found.next() {
            fail!(
                "{}:{}: {key} given again (first at line {})",
                self.origin,
                second.line,
                first.line
            );
        }
        Ok(first)
    }

    fn text(&self, key: &str) -> Result<String> {
        let attribute = self.one(key)?;
        match &attribute.value {
            Value::Simple(value) if !value.is_empty() => Ok(value.clone()),
            Value::Simple(_) => fail!("{}:{}: {key} is empty", self.origin, attribute.line),
            Value::Complex(_) => fail!(
                "{}:{}: {key} should be a simple attribute",
                self.origin,
                attribute.line
            ),
        }
    }

    fn number(&self, key: &str) -> Result<f64> {
        let attribute = self.one(key)?;
        let text = self.text(key)?;
        number(self.origin, attribute.line, key, &text)
    }

    fn positive(&self, key: &str) -> Result<f64> {
        let value = self.number(key)?;
        if value <= 0.0 {
            fail!(
                "{}:{}: {key} {value} is not positive",
                self.origin,
                self.one(key)?.line
            );
        }
        Ok(value)
    }

    fn percent(&self, key: &str) -> Result<f64> {
        let value = self.number(key)?;
        if !(value > 0.0 && value < 100.0) {
            fail!(
                "{}:{}: {key} {value} is not between 0 and 100",
                self.origin,
                self.one(key)?.line
            );
        }
        Ok(value)
    }
}

fn number(origin: &str, line: usize, key: &str, text: &str) -> Result<f64> {
    let text = text.trim();
    match text.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => fail!("{origin}:{line}: {key} is not a number: {text}"),
    }
}

fn slews(origin: &str, index: &Attribute) -> Result<Vec<f64>> {
    let line = index.line;
    let Value::Complex(arguments) = &index.value else {
        fail!("{origin}:{line}: index_1 should be a complex attribute");
    };
    let [list] = arguments.as_slice() else {
        fail!("{origin}:{line}: index_1 should hold one quoted list");
    };
    let mut values = Vec::new();
    for item in list.split(',') {
        let value = number(origin, line, "index_1", item)?;
        if value <= 0.0 {
            fail!("{origin}:{line}: driver waveform slew {value} is not positive");
        }
        if values.last().is_some_and(|&last| value <= last) {
            fail!("{origin}:{line}: driver waveform slews are not increasing at {value}");
        }
        values.push(value);
    }
    Ok(values)
}

fn voltage_map(origin: &str, library: &Group) -> Result<Vec<(String, f64)>> {
    let mut map = Vec::new();
    let mut names = HashSet::new();
    for attribute in library
        .attributes
        .iter()
        .filter(|attribute| attribute.key == "voltage_map")
    {
        let line = attribute.line;
        let Value::Complex(arguments) = &attribute.value else {
            fail!("{origin}:{line}: voltage_map should be a complex attribute");
        };
        let [name, voltage] = arguments.as_slice() else {
            fail!("{origin}:{line}: voltage_map should hold a name and a voltage");
        };
        if !names.insert(name.clone()) {
            fail!("{origin}:{line}: voltage_map {name} given again");
        }
        map.push((name.clone(), number(origin, line, "voltage_map", voltage)?));
    }
    if map.is_empty() {
        fail!("{origin}: library header has no voltage_map");
    }
    Ok(map)
}

#[derive(Debug, Clone, PartialEq)]
enum Value {
    Simple(String),
    Complex(Vec<String>),
}

#[derive(Debug, Clone, PartialEq)]
struct Attribute {
    key: String,
    value: Value,
    line: usize,
}

#[derive(Debug, Clone, PartialEq)]
struct Group {
    kind: String,
    arguments: Vec<String>,
    line: usize,
    attributes: Vec<Attribute>,
    groups: Vec<Group>,
}

#[derive(Debug, Clone, PartialEq)]
enum Item {
    Open {
        kind: String,
        arguments: Vec<String>,
    },
    Close,
    Simple {
        key: String,
        value: String,
    },
    Complex {
        key: String,
        arguments: Vec<String>,
    },
}

fn identifier(input: &str) -> IResult<&str, &str> {
    take_while1(|c: char| c.is_ascii_alphanumeric() || c == '_' || c == '.')(input)
}

fn quoted(input: &str) -> IResult<&str, &str> {
    delimited(char('"'), take_while(|c| c != '"'), char('"')).parse(input)
}

fn argument(input: &str) -> IResult<&str, &str> {
    alt((
        quoted,
        take_till1(|c: char| c == ',' || c == ')' || c == '(' || c == '"' || c.is_whitespace()),
    ))
    .parse(input)
}

fn arguments(input: &str) -> IResult<&str, Vec<&str>> {
    delimited(
        (char('('), space0),
        separated_list0((space0, char(','), space0), argument),
        (space0, char(')')),
    )
    .parse(input)
}

fn item(input: &str) -> IResult<&str, Item> {
    alt((
        map(char('}'), |_| Item::Close),
        map(
            (
                identifier,
                space0,
                arguments,
                space0,
                alt((char('{'), char(';'))),
            ),
            |(key, _, arguments, _, end)| {
                let arguments = arguments.into_iter().map(str::to_string).collect();
                match end {
                    '{' => Item::Open {
                        kind: key.to_string(),
                        arguments,
                    },
                    _ => Item::Complex {
                        key: key.to_string(),
                        arguments,
                    },
                }
            },
        ),
        map(
            (
                identifier,
                space0,
                char(':'),
                space0,
                alt((
                    quoted,
                    take_till1(|c: char| c == ';' || c == '"' || c.is_whitespace()),
                )),
                space0,
                char(';'),
            ),
            |(key, _, _, _, value, _, _)| Item::Simple {
                key: key.to_string(),
                value: value.to_string(),
            },
        ),
    ))
    .parse(input)
}

fn items(input: &str) -> IResult<&str, Vec<Item>> {
    all_consuming(delimited(space0, many0(terminated(item, space0)), eof)).parse(input)
}

// comments are removed before statements are joined, so a comment may span lines
fn strip_comments(line: &str, inside: &mut bool) -> String {
    let mut kept = String::new();
    let mut rest = line;
    loop {
        if *inside {
            match rest.find("*/") {
                Some(end) => {
                    rest = &rest[end + 2..];
                    *inside = false;
                }
                None => return kept,
            }
        } else {
            match rest.find("/*") {
                Some(start) => {
                    kept.push_str(&rest[..start]);
                    kept.push(' ');
                    rest = &rest[start + 2..];
                    *inside = true;
                }
                None => {
                    kept.push_str(rest);
                    return kept;
                }
            }
        }
    }
}

fn read_library(path: &Path) -> Result<Group> {
    let origin = path.display();
    let file =
        File::open(path).map_err(|error| Error(format!("{origin}: cannot read: {error}")))?;
    let mut stack: Vec<Group> = Vec::new();
    let mut library: Option<Group> = None;
    let mut in_comment = false;
    let mut pending = String::new();
    let mut pending_line = 0;
    let mut last_line = 0;
    let mut reached_cell = false;

    'lines: for (index, line) in BufReader::new(file).lines().enumerate() {
        let line_number = index + 1;
        last_line = line_number;
        let raw =
            line.map_err(|error| Error(format!("{origin}:{line_number}: cannot read: {error}")))?;
        let text = strip_comments(&raw, &mut in_comment);
        let text = text.trim_end();

        // continuation lines
        if pending.is_empty() {
            pending_line = line_number;
        }
        if let Some(head) = text.strip_suffix('\\') {
            pending.push_str(head);
            pending.push(' ');
            continue;
        }
        pending.push_str(text);
        let statement = std::mem::take(&mut pending);
        if statement.trim().is_empty() {
            continue;
        }
        let Ok((_, parsed)) = items(&statement) else {
            fail!("{origin}:{pending_line}: cannot read: {}", statement.trim());
        };

        // group nesting
        for item in parsed {
            if library.is_some() {
                fail!("{origin}:{pending_line}: text after the end of the library group");
            }
            match item {
                Item::Open { kind, arguments } => {
                    if stack.is_empty() && kind != "library" {
                        fail!("{origin}:{pending_line}: expected a library group, found {kind}");
                    }
                    if kind == "cell" {
                        reached_cell = true;
                        break 'lines;
                    }
                    stack.push(Group {
                        kind,
                        arguments,
                        line: pending_line,
                        attributes: Vec::new(),
                        groups: Vec::new(),
                    });
                }
                Item::Close => {
                    let Some(group) = stack.pop() else {
                        fail!("{origin}:{pending_line}: closing brace with no open group");
                    };
                    match stack.last_mut() {
                        Some(parent) => parent.groups.push(group),
                        None => library = Some(group),
                    }
                }
                Item::Simple { key, value } => {
                    let Some(group) = stack.last_mut() else {
                        fail!("{origin}:{pending_line}: attribute {key} outside the library group");
                    };
                    group.attributes.push(Attribute {
                        key,
                        value: Value::Simple(value),
                        line: pending_line,
                    });
                }
                Item::Complex { key, arguments } => {
                    let Some(group) = stack.last_mut() else {
                        fail!("{origin}:{pending_line}: attribute {key} outside the library group");
                    };
                    group.attributes.push(Attribute {
                        key,
                        value: Value::Complex(arguments),
                        line: pending_line,
                    });
                }
            }
        }
    }

    if reached_cell {
        if stack.len() > 1 {
            let group = &stack[stack.len() - 1];
            fail!(
                "{origin}:{}: group {} is not closed before the first cell",
                group.line,
                group.kind
            );
        }
        return Ok(stack
            .pop()
            .expect("a cell group is only accepted inside the library group"));
    }
    if !pending.is_empty() {
        fail!("{origin}:{pending_line}: statement continues past the end of the file");
    }
    if in_comment {
        fail!("{origin}:{last_line}: comment not closed at the end of the file");
    }
    if let Some(group) = stack.last() {
        fail!(
            "{origin}:{last_line}: file ends inside group {} of line {}",
            group.kind,
            group.line
        );
    }
    match library {
        Some(library) => Ok(library),
        None => fail!("{origin}: no library group"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/cases/header")
            .join(name)
    }

    fn variant(name: &str, from: &str, to: &str) -> PathBuf {
        let text = std::fs::read_to_string(case("complete.lib")).unwrap();
        assert!(text.contains(from), "{from}");
        let path =
            std::env::temp_dir().join(format!("fatgate-header-{}-{name}.lib", std::process::id()));
        std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
        path
    }

    fn variant_error(name: &str, from: &str, to: &str) -> String {
        let path = variant(name, from, to);
        let result = read_header(&path);
        std::fs::remove_file(&path).unwrap();
        result.unwrap_err().0
    }

    #[test]
    fn kit_tt_header() {
        let kit = Kit::open("sky130A").unwrap();
        let header = read_header(&kit.tt_liberty()).unwrap();
        assert_eq!(header.time_unit, "1ns");
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.default_max_transition, 1.5);
        assert_eq!(header.driver_waveform_slews.len(), 8);
        assert_eq!(header.driver_waveform_slews.first(), Some(&0.01));
        assert_eq!(header.driver_waveform_slews.last(), Some(&1.5));
        assert_eq!(header.driver_waveform_name, "ramp");
        assert_eq!(
            (
                header.input_threshold_pct_rise,
                header.input_threshold_pct_fall
            ),
            (50.0, 50.0)
        );
        assert_eq!(
            (
                header.output_threshold_pct_rise,
                header.output_threshold_pct_fall
            ),
            (50.0, 50.0)
        );
        assert_eq!(
            (
                header.slew_lower_threshold_pct_rise,
                header.slew_upper_threshold_pct_rise
            ),
            (20.0, 80.0)
        );
        assert_eq!(
            (
                header.slew_lower_threshold_pct_fall,
                header.slew_upper_threshold_pct_fall
            ),
            (20.0, 80.0)
        );
        assert_eq!(
            header.operating_conditions.name,
            header.default_operating_conditions
        );
        assert_eq!(header.operating_conditions.voltage, 1.8);
        assert!(header.voltage_map.contains(&("VPWR".to_string(), 1.8)));
        assert_eq!(header.time_unit_seconds().unwrap(), 1e-9);
        assert_eq!(header.capacitance_unit_farads().unwrap(), 1e-12);
    }

    #[test]
    fn written_header_fields() {
        let header = read_header(&case("complete.lib")).unwrap();
        assert_eq!(header.delay_model, "table_lookup");
        assert_eq!(header.pulling_resistance_unit, "1kohm");
        assert_eq!(
            header.operating_conditions,
            OperatingConditions {
                name: "case_1v50".to_string(),
                process: 1.0,
                voltage: 1.5,
                temperature: 40.0,
                tree_type: "balanced_tree".to_string(),
            }
        );
        assert_eq!(header.driver_waveform_slews, vec![0.02, 0.1, 0.4, 1.2]);
        assert_eq!(
            (
                header.input_threshold_pct_rise,
                header.input_threshold_pct_fall
            ),
            (55.0, 45.0)
        );
        assert_eq!(
            (
                header.output_threshold_pct_rise,
                header.output_threshold_pct_fall
            ),
            (52.0, 48.0)
        );
        assert_eq!(
            (
                header.slew_lower_threshold_pct_rise,
                header.slew_lower_threshold_pct_fall
            ),
            (30.0, 10.0)
        );
        assert_eq!(
            (
                header.slew_upper_threshold_pct_rise,
                header.slew_upper_threshold_pct_fall
            ),
            (70.0, 90.0)
        );
        assert_eq!(header.slew_derate_from_library, 0.5);
        assert_eq!(
            header.voltage_map,
            vec![("VDD".to_string(), 1.5), ("VSS".to_string(), 0.0)]
        );
        assert_eq!(
            (
                header.nom_process,
                header.nom_voltage,
                header.nom_temperature
            ),
            (1.0, 1.5, 40.0)
        );
    }

    #[test]
    fn truncated_line_fails_naming_it() {
        let error = read_header(&case("truncated.lib")).unwrap_err();
        assert!(error.0.contains("truncated.lib:7: cannot read"), "{error}");
    }

    #[test]
    fn field_after_the_first_cell_is_missing() {
        let error = read_header(&case("late_field.lib")).unwrap_err();
        assert!(
            error
                .0
                .contains("late_field.lib: library header has no nom_voltage"),
            "{error}"
        );
    }

    #[test]
    fn repeated_field_fails() {
        let error = variant_error(
            "repeated",
            "    nom_voltage : 1.5;\n",
            "    nom_voltage : 1.5;\n    nom_voltage : 1.6;\n",
        );
        assert!(
            error.contains(":43: nom_voltage given again (first at line 42)"),
            "{error}"
        );
    }

    #[test]
    fn thresholds_at_their_limits() {
        let path = variant(
            "near_full",
            "input_threshold_pct_rise : 55;",
            "input_threshold_pct_rise : 99.99;",
        );
        assert_eq!(read_header(&path).unwrap().input_threshold_pct_rise, 99.99);
        std::fs::remove_file(&path).unwrap();
        let error = variant_error(
            "full",
            "input_threshold_pct_rise : 55;",
            "input_threshold_pct_rise : 100;",
        );
        assert!(
            error.contains(":39: input_threshold_pct_rise 100 is not between 0 and 100"),
            "{error}"
        );

        let path = variant(
            "close_slews",
            "slew_upper_threshold_pct_rise : 70;",
            "slew_upper_threshold_pct_rise : 30.01;",
        );
        assert_eq!(
            read_header(&path).unwrap().slew_upper_threshold_pct_rise,
            30.01
        );
        std::fs::remove_file(&path).unwrap();
        let error = variant_error(
            "equal_slews",
            "slew_upper_threshold_pct_rise : 70;",
            "slew_upper_threshold_pct_rise : 30;",
        );
        assert!(
            error.contains(":49: slew_upper_threshold_pct_rise 30 is not above"),
            "{error}"
        );
    }

    #[test]
    fn driver_waveform_slews_must_increase() {
        for (name, list) in [
            ("repeat", "0.02, 0.1, 0.1, 1.2"),
            ("fall", "0.02, 0.4, 0.1, 1.2"),
            ("zero", "0, 0.1, 0.4, 1.2"),
        ] {
            let error = variant_error(name, "0.02, 0.1, 0.4, 1.2", list);
            assert!(error.contains(":28: driver waveform slew"), "{error}");
        }
        let error = variant_error("word", "0.02, 0.1, 0.4, 1.2", "0.02, 0.1, fast, 1.2");
        assert!(
            error.contains(":28: index_1 is not a number: fast"),
            "{error}"
        );
    }

    #[test]
    fn operating_conditions_are_the_default_ones() {
        let error = variant_error(
            "absent",
            "default_operating_conditions : \"case_1v50\";",
            "default_operating_conditions : \"case_1v20\";",
        );
        assert!(
            error.contains("no operating_conditions group case_1v20"),
            "{error}"
        );
        let error = variant_error("incomplete", "        voltage : 1.5;\n", "");
        assert!(
            error.contains("operating_conditions case_1v50 has no voltage"),
            "{error}"
        );
    }

    #[test]
    fn broken_structure_fails() {
        let error = variant_error(
            "unclosed",
            "        driver_waveform_name : \"ramp\";\n",
            "        driver_waveform_name : \"ramp\";\n    {\n",
        );
        assert!(error.contains(":31: cannot read: {"), "{error}");
        let error = variant_error(
            "open_group",
            "    voltage_map(\"VDD\", 1.5);",
            "    voltage_map(\"VDD\", 1.5);\n    wire_load(\"case\") {",
        );
        assert!(
            error.contains(":37: group wire_load is not closed before the first cell"),
            "{error}"
        );
        let path = std::env::temp_dir().join(format!(
            "fatgate-header-{}-continued.lib",
            std::process::id()
        ));
        std::fs::write(&path, "library (\"case\") {\n    time_unit : \\\n").unwrap();
        let error = read_header(&path).unwrap_err().0;
        std::fs::remove_file(&path).unwrap();
        assert!(
            error.ends_with(":2: statement continues past the end of the file"),
            "{error}"
        );
        std::fs::write(&path, "library (\"case\") {\n    time_unit : \"1ns\";\n").unwrap();
        let error = read_header(&path).unwrap_err().0;
        std::fs::remove_file(&path).unwrap();
        assert!(
            error.ends_with(":2: file ends inside group library of line 1"),
            "{error}"
        );
        let error = variant_error("bad_unit", "time_unit : \"1ns\";", "time_unit : \"1nV\";");
        assert!(
            error.contains(":7: time_unit: unit 1nV is not in s"),
            "{error}"
        );
    }
}
