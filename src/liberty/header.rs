use std::collections::HashSet;
use std::path::Path;

use crate::error::Result;
use crate::fail;
use crate::liberty::reader::{Attribute, Extent, Group, Value, read};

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
    let library = read(path, Extent::Header)?;
    let top = Fields {
        origin: &origin,
        group: &library,
        what: "library header".to_string(),
    };

    // operating conditions
    let default_operating_conditions = top.text("default_operating_conditions")?;
    let conditions =
        library.find_one("operating_conditions", Some(&default_operating_conditions))?;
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
    let waveform = library.find_one("normalized_driver_waveform", None)?;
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
        match self.group.once(key)? {
            Some(attribute) => Ok(attribute),
            None => fail!("{}: {} has no {key}", self.origin, self.what),
        }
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
    for attribute in library.attributes_named("voltage_map") {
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
    fn missing_file_fails() {
        let error = read_header(Path::new("/nonexistent/tt.lib")).unwrap_err();
        assert!(
            error.0.starts_with("/nonexistent/tt.lib: cannot read: "),
            "{error}"
        );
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
