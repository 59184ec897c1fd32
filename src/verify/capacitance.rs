use std::path::{Path, PathBuf};

use crate::cell::catalogue::{self, CellSpec, when};
use crate::error::{Error, Result};
use crate::fail;
use crate::liberty::reader::{Group, Value, parse};
use crate::verify::bias::first_line;
use crate::verify::decks::VDD;
use crate::verify::fits::Bound;
use crate::verify::ngspice;
use crate::verify::variant::{self, CORNERS, Edge, Ramp, Setting, rail};
use crate::verify::verdict;

pub const FOLDER: &str = "build/verify/capacitance";
pub const LIBRARIES: &str = "build/lib";
pub const BOUND: f64 = 0.05;
pub const INDEX_POINTS: usize = 15;

pub fn bound() -> Bound {
    Bound::Relative(BOUND)
}

// header points and their geometric midpoints
pub fn slew_index(points: &[f64]) -> Result<Vec<f64>> {
    if points.len() < 2 {
        fail!(
            "a slew index needs two points or more, {} given",
            points.len()
        );
    }
    let mut index = Vec::new();
    for pair in points.windows(2) {
        if !(pair[0] > 0.0 && pair[1] > pair[0]) {
            fail!(
                "slews {} and {} are not positive and rising",
                pair[0],
                pair[1]
            );
        }
        index.push(pair[0]);
        index.push((pair[0] * pair[1]).sqrt());
    }
    index.extend(points.last());
    Ok(index)
}

pub fn middle_slew(setting: &Setting) -> Result<f64> {
    let index = slew_index(&setting.header.driver_waveform_slews)?;
    if index.len() != INDEX_POINTS {
        fail!(
            "the header's driver waveform makes a slew index of {} points, {INDEX_POINTS} expected",
            index.len()
        );
    }
    Ok(index[INDEX_POINTS / 2] * setting.time_unit)
}

pub fn largest<T: Clone>(values: &[(T, f64)]) -> Result<(T, f64)> {
    let mut best: Option<&(T, f64)> = None;
    for entry in values {
        if !entry.1.is_finite() {
            fail!(
                "a value of {} is not finite, so no largest can be taken",
                entry.1
            );
        }
        if best.is_none_or(|best| entry.1 > best.1) {
            best = Some(entry);
        }
    }
    match best {
        Some(best) => Ok(best.clone()),
        None => fail!("no value to take the largest of"),
    }
}

pub fn unit_farads(library: &Group) -> Result<f64> {
    let place = library.place();
    let Some(Value::Complex(items)) = library.attribute("capacitive_load_unit") else {
        fail!("{place}: no capacitive_load_unit (count, unit)");
    };
    let [count, unit] = items.as_slice() else {
        fail!(
            "{place}: capacitive_load_unit has {} items, 2 expected",
            items.len()
        );
    };
    let scale = match unit.to_ascii_lowercase().as_str() {
        "ff" => 1e-15,
        "pf" => 1e-12,
        "nf" => 1e-9,
        _ => fail!("{place}: capacitive_load_unit {unit} is none of ff, pf and nf"),
    };
    match count.parse::<f64>() {
        Ok(count) if count.is_finite() && count > 0.0 => Ok(count * scale),
        _ => fail!("{place}: capacitive_load_unit count {count} is not a positive number"),
    }
}

pub fn side_states(cell: &CellSpec, pin: &str) -> Vec<Vec<(&'static str, bool)>> {
    let others: Vec<&'static str> = cell
        .inputs
        .iter()
        .copied()
        .filter(|other| *other != pin)
        .collect();
    (0..1usize << others.len())
        .map(|bits| {
            others
                .iter()
                .enumerate()
                .map(|(at, other)| (*other, bits >> at & 1 == 1))
                .collect()
        })
        .collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub cell: String,
    pub corner: String,
    pub pin: String,
    pub edge: Edge,
    pub side: String,
    pub library: f64,
    pub direct: f64,
}

impl Point {
    pub fn error_pct(&self) -> f64 {
        (self.library / self.direct - 1.0) * 100.0
    }

    pub fn passes(&self) -> bool {
        bound().allows(self.library, self.direct)
    }

    pub fn place(&self) -> String {
        format!(
            "{} {} {} {}",
            self.cell,
            self.corner,
            self.pin,
            self.edge.name()
        )
    }

    pub fn line(&self) -> String {
        format!(
            "{}: library {:.4} fF, direct {:.4} fF (worst side {}), error {:+.2}%, {}",
            self.place(),
            self.library * 1e15,
            self.direct * 1e15,
            self.side,
            self.error_pct(),
            if self.passes() { "pass" } else { "FAIL" }
        )
    }
}

pub fn csv(points: &[Point]) -> String {
    let mut text =
        String::from("cell,corner,pin,edge,worst_side,library_f,direct_f,error_pct,verdict\n");
    for point in points {
        text.push_str(&format!(
            "{},{},{},{},{},{:e},{:e},{:.3},{}\n",
            point.cell,
            point.corner,
            point.pin,
            point.edge.name(),
            point.side,
            point.library,
            point.direct,
            point.error_pct(),
            if point.passes() { "pass" } else { "fail" }
        ));
    }
    text
}

fn side_label(side: &[(&str, bool)]) -> String {
    if side.is_empty() {
        "none".to_string()
    } else {
        when(side)
    }
}

fn charge_name(edge: Edge, copy: usize) -> String {
    format!("q_{}_{copy}", edge.name())
}

// one copy per side state, output open
pub fn body(
    cell: &CellSpec,
    pin: &str,
    ports: &[String],
    name: &str,
    sides: &[Vec<(&'static str, bool)>],
    ramp: &Ramp,
) -> Result<String> {
    if !ports.iter().any(|port| port.eq_ignore_ascii_case(pin)) {
        fail!("{}: no port {pin} in the netlist", cell.name);
    }
    let mut text = format!("vpwr vpwr 0 {VDD}\nvgnd vgnd 0 0\n");
    let mut printed = Vec::new();
    for (copy, side) in sides.iter().enumerate() {
        let mut nodes = Vec::new();
        for port in ports {
            let node = if let Some(rail) = rail(port) {
                rail.to_string()
            } else if port.eq_ignore_ascii_case(pin) {
                text.push_str(&format!("vin_{copy} in_{copy} 0 {}\n", ramp.source()));
                format!("in_{copy}")
            } else if let Some((other, level)) = side
                .iter()
                .find(|(other, _)| other.eq_ignore_ascii_case(port))
            {
                let node = format!("{}_{copy}", other.to_ascii_lowercase());
                text.push_str(&format!(
                    "v{node} {node} 0 {}\n",
                    if *level { VDD } else { 0.0 }
                ));
                node
            } else if cell.output.eq_ignore_ascii_case(port) {
                format!("out_{copy}")
            } else {
                fail!(
                    "{}: port {port} is neither a rail, an input nor the output",
                    cell.name
                );
            };
            nodes.push(node);
        }
        text.push_str(&format!("x{copy} {} {name}\n", nodes.join(" ")));
        printed.push(charge_name(Edge::Rise, copy));
        printed.push(charge_name(Edge::Fall, copy));
    }
    text.push_str(".control\n");
    text.push_str(&ramp.tran()?);
    for copy in 0..sides.len() {
        text.push_str(&format!(
            "meas tran {} integ i(vin_{copy}) from=0 to={:e}\nmeas tran {} integ i(vin_{copy}) from={:e} to={:e}\n",
            charge_name(Edge::Rise, copy),
            ramp.fall_start,
            charge_name(Edge::Fall, copy),
            ramp.fall_start,
            ramp.stop()
        ));
    }
    text.push_str(&format!("print {}\n.endc\n.end\n", printed.join(" ")));
    Ok(text)
}

// the source's current is positive into its upper terminal, so a rising input draws a negative integral
pub fn capacitances(
    values: &[f64],
    sides: &[Vec<(&'static str, bool)>],
    deck: &Path,
) -> Result<[(String, f64); 2]> {
    if values.len() != 2 * sides.len() {
        fail!(
            "{}: {} values read, {} expected",
            deck.display(),
            values.len(),
            2 * sides.len()
        );
    }
    let mut rise = Vec::new();
    let mut fall = Vec::new();
    for (copy, side) in sides.iter().enumerate() {
        let label = side_label(side);
        for (edge, charge, list) in [
            (Edge::Rise, -values[2 * copy], &mut rise),
            (Edge::Fall, values[2 * copy + 1], &mut fall),
        ] {
            if !(charge > 0.0) {
                fail!(
                    "{}: {} is {charge:e} C drawn, a positive charge was expected",
                    deck.display(),
                    charge_name(edge, copy)
                );
            }
            list.push((label.clone(), charge / VDD));
        }
    }
    Ok([largest(&rise)?, largest(&fall)?])
}

fn cell_points(
    setting: &Setting,
    folder: &Path,
    corner: &str,
    cell: &Group,
    unit: f64,
    ramp: &Ramp,
    problems: &mut Vec<String>,
) -> Result<Vec<Point>> {
    let Some(name) = cell.name.as_deref() else {
        fail!("{}: a cell without a name", cell.place());
    };
    let spec =
        catalogue::find(name).map_err(|error| Error(format!("{}: {error}", cell.place())))?;
    // independent netlist
    let rewrite = variant::rewrite(setting, corner, name, &folder.join(corner).join(format!("{name}.spice")))?;
    let (ports, rewrite_name, rewrite_path) = (rewrite.ports, rewrite.name, rewrite.path);

    // input pins
    let mut pins = Vec::new();
    for pin in cell.find_all("pin") {
        if pin.text("direction")? != "input" {
            continue;
        }
        let Some(pin_name) = pin.name.as_deref() else {
            fail!("{}: a pin without a name", pin.place());
        };
        let Some(input) = spec.inputs.iter().copied().find(|input| *input == pin_name) else {
            fail!(
                "{}: {name} has no input {pin_name} in the catalogue",
                pin.place()
            );
        };
        pins.push((input, pin));
    }
    for input in &spec.inputs {
        if !pins.iter().any(|(pin, _)| pin == input) {
            problems.push(format!("{}: input pin {input} is missing", cell.place()));
        }
    }

    // one deck per pin
    let mut points = Vec::new();
    for (input, pin) in pins {
        let library = [
            pin.number("rise_capacitance"),
            pin.number("fall_capacitance"),
        ];
        let sides = side_states(&spec, input);
        let deck = folder.join(corner).join(format!("{name}_{input}.sp"));
        let title = format!("verify capacitance: {name} at {corner}, pin {input}");
        let text = setting.head(&title, &[&rewrite_path])
            + &body(&spec, input, &ports, &rewrite_name, &sides, ramp)?;
        let names: Vec<String> = (0..sides.len())
            .flat_map(|copy| [charge_name(Edge::Rise, copy), charge_name(Edge::Fall, copy)])
            .collect();
        let refs: Vec<&str> = names.iter().map(String::as_str).collect();
        let direct = match ngspice::run(&deck, &text)
            .and_then(|output| ngspice::values(&output, &refs))
            .and_then(|values| capacitances(&values, &sides, &deck))
        {
            Ok(direct) => direct,
            Err(error) => {
                println!("{error}");
                problems.push(error.0);
                continue;
            }
        };
        for ((edge, library), (side, direct)) in [Edge::Rise, Edge::Fall]
            .into_iter()
            .zip(library)
            .zip(direct)
        {
            let library = match library {
                Ok(value) => value * unit,
                Err(error) => {
                    println!("{error}");
                    problems.push(error.0);
                    continue;
                }
            };
            let point = Point {
                cell: name.to_string(),
                corner: corner.to_string(),
                pin: input.to_string(),
                edge,
                side,
                library,
                direct,
            };
            println!("{}", point.line());
            points.push(point);
        }
    }
    Ok(points)
}

pub fn library_points(
    setting: &Setting,
    folder: &Path,
    corner: &str,
    ramp: &Ramp,
    problems: &mut Vec<String>,
) -> Result<Vec<Point>> {
    let path = setting.root.join(LIBRARIES).join(format!("{corner}.lib"));
    let origin = path.display().to_string();
    let library = parse(&variant::read(&path)?, &origin)?;
    let unit = unit_farads(&library)?;
    let mut points = Vec::new();
    let mut cells = 0;
    for cell in library.find_all("cell") {
        cells += 1;
        match cell_points(setting, folder, corner, cell, unit, ramp, problems) {
            Ok(found) => points.extend(found),
            Err(error) => {
                println!("{error}");
                problems.push(error.0);
            }
        }
    }
    if cells == 0 {
        problems.push(format!("{origin}: no cell"));
    }
    Ok(points)
}

pub struct Outcome {
    pub points: Vec<Point>,
    pub problems: Vec<String>,
}

pub fn measure(root: &Path) -> Result<Outcome> {
    let setting = Setting::open(root)?;
    let folder: PathBuf = root.join(FOLDER);
    let ramp = setting.ramp(middle_slew(&setting)?)?;
    let mut outcome = Outcome {
        points: Vec::new(),
        problems: Vec::new(),
    };
    for corner in CORNERS {
        match library_points(&setting, &folder, corner, &ramp, &mut outcome.problems) {
            Ok(points) => outcome.points.extend(points),
            Err(error) => {
                println!("{error}");
                outcome.problems.push(error.0);
            }
        }
    }
    variant::write(&folder.join("capacitance.csv"), &csv(&outcome.points))?;
    Ok(outcome)
}

pub fn run(root: &Path) -> Result<()> {
    let outcome = match measure(root) {
        Ok(outcome) => outcome,
        Err(error) => {
            println!("verify capacitance: FAIL ({error})");
            return Err(error);
        }
    };
    let worst = outcome
        .points
        .iter()
        .max_by(|first, second| first.error_pct().abs().total_cmp(&second.error_pct().abs()));
    if let Some(worst) = worst {
        println!(
            "verify capacitance: {} points, worst {} at {:+.4}%",
            outcome.points.len(),
            worst.place(),
            worst.error_pct()
        );
    }
    let mut reasons = Vec::new();
    let failed: Vec<&Point> = outcome
        .points
        .iter()
        .filter(|point| !point.passes())
        .collect();
    if let Some(worst) = failed
        .iter()
        .max_by(|first, second| first.error_pct().abs().total_cmp(&second.error_pct().abs()))
    {
        reasons.push(format!(
            "{} of {} capacitances beyond {}, worst {} at {:+.2}%",
            failed.len(),
            outcome.points.len(),
            bound().text(),
            worst.place(),
            worst.error_pct()
        ));
    }
    reasons.extend(
        outcome
            .problems
            .iter()
            .map(|problem| first_line(problem).to_string()),
    );
    if outcome.points.is_empty() {
        reasons.push("no capacitance was measured".to_string());
    }
    verdict("capacitance", &reasons)
}

#[cfg(test)]
mod tests {
    use super::*;

    const DRIVER_SLEWS: [f64; 8] = [
        0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5,
    ];

    #[test]
    fn middle_of_the_slew_index() {
        let index = slew_index(&DRIVER_SLEWS).unwrap();
        assert_eq!(index.len(), INDEX_POINTS);
        assert_eq!(index[0], 0.01);
        assert_eq!(index[14], 1.5);
        assert!(
            (index[7] - 0.1859458901793745).abs() < 1e-12,
            "{}",
            index[7]
        );
        assert!(slew_index(&[0.01]).is_err());
        assert!(slew_index(&[0.01, 0.01]).is_err());
        assert!(slew_index(&[0.0, 0.01]).is_err());
    }

    #[test]
    fn largest_side_in_both_orders() {
        let first = [("!B".to_string(), 2.4e-15), ("B".to_string(), 2.1e-15)];
        assert_eq!(largest(&first).unwrap(), ("!B".to_string(), 2.4e-15));
        let second = [("!B".to_string(), 2.1e-15), ("B".to_string(), 2.4e-15)];
        assert_eq!(largest(&second).unwrap(), ("B".to_string(), 2.4e-15));
        assert!(largest::<String>(&[]).is_err());
        assert!(largest(&[("B", 1.0), ("!B", f64::NAN)]).is_err());
    }

    fn library(unit: &str) -> Group {
        parse(
            &format!("library (\"case\") {{\n{unit}\ncell (\"x\") {{ }}\n}}\n"),
            "case.lib",
        )
        .unwrap()
    }

    #[test]
    fn unit_is_read_from_the_library() {
        assert_eq!(
            unit_farads(&library("capacitive_load_unit (1, \"pf\");")).unwrap(),
            1e-12
        );
        assert!(
            (unit_farads(&library("capacitive_load_unit (10, ff);")).unwrap() - 1e-14).abs()
                < 1e-28
        );
        for (unit, reason) in [
            ("", "no capacitive_load_unit"),
            ("capacitive_load_unit : 1pf;", "no capacitive_load_unit"),
            ("capacitive_load_unit (1, \"pf\", 2);", "has 3 items"),
            ("capacitive_load_unit (1, \"kohm\");", "kohm is none of"),
            ("capacitive_load_unit (one, \"pf\");", "count one is not"),
        ] {
            let error = unit_farads(&library(unit)).unwrap_err();
            assert!(
                error.0.starts_with("case.lib:1: library (case): "),
                "{error}"
            );
            assert!(error.0.contains(reason), "{unit}: {error}");
        }
    }

    fn three_inputs() -> CellSpec {
        let mut cell = catalogue::find("sky130_fd_sc_hd__inv_4").unwrap();
        cell.inputs = vec!["A", "B", "C"];
        cell
    }

    #[test]
    fn every_state_of_the_other_inputs() {
        let states = side_states(&three_inputs(), "B");
        assert_eq!(
            states,
            vec![
                vec![("A", false), ("C", false)],
                vec![("A", true), ("C", false)],
                vec![("A", false), ("C", true)],
                vec![("A", true), ("C", true)],
            ]
        );
        let inverter = catalogue::find("sky130_fd_sc_hd__inv_4").unwrap();
        assert_eq!(
            side_states(&inverter, "A"),
            vec![Vec::<(&str, bool)>::new()]
        );
    }

    #[test]
    fn charge_over_each_swing_and_the_larger_side() {
        let sides = side_states(&three_inputs(), "B")[..2].to_vec();
        let deck = Path::new("c.sp");
        let values = [-1.8 * 2.0e-15, 1.8 * 2.2e-15, -1.8 * 2.3e-15, 1.8 * 2.1e-15];
        let [rise, fall] = capacitances(&values, &sides, deck).unwrap();
        assert_eq!(rise.0, "A&!C");
        assert!((rise.1 - 2.3e-15).abs() < 1e-27);
        assert_eq!(fall.0, "!A&!C");
        assert!((fall.1 - 2.2e-15).abs() < 1e-27);

        let error = capacitances(&[1.8e-15, 1.8e-15], &sides[..1], deck).unwrap_err();
        assert_eq!(
            error.0,
            "c.sp: q_rise_0 is -1.8e-15 C drawn, a positive charge was expected"
        );
        let error = capacitances(&values[..3], &sides, deck).unwrap_err();
        assert_eq!(error.0, "c.sp: 3 values read, 4 expected");
    }

    #[test]
    fn each_copy_has_a_source_of_its_own() {
        let cell = three_inputs();
        let ports: Vec<String> = ["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]
            .map(String::from)
            .to_vec();
        let sides = side_states(&cell, "B");
        let ramp = Ramp::new(0.31e-9, 0.31e-9, 4.5e-9).unwrap();
        let text = body(&cell, "B", &ports, "verify_cell", &sides, &ramp).unwrap();
        assert!(
            text.contains("\nva_3 a_3 0 1.8\nvin_3 in_3 0 pwl(0 0 5.0225e-11 0 3.60225e-10 1.8 4.860225e-9 1.8 5.170225e-9 0)\n"),
            "{text}"
        );
        assert!(
            text.contains("\nx3 a_3 in_3 c_3 vgnd vgnd vpwr vpwr out_3 verify_cell\n"),
            "{text}"
        );
        assert!(text.contains("\nvc_0 c_0 0 0\n"));
        assert!(!text.contains("cload") && !text.contains("\nc"));
        assert!(
            text.contains(&format!(
                "\nmeas tran q_fall_2 integ i(vin_2) from=4.860225e-9 to={:e}\n",
                ramp.stop()
            )),
            "{text}"
        );
        assert!(text.contains("\nprint q_rise_0 q_fall_0 q_rise_1 "));

        let error = body(&cell, "D", &ports, "verify_cell", &sides, &ramp).unwrap_err();
        assert!(error.0.contains("no port D"), "{error}");
    }

    #[test]
    fn count_limit_fails_the_deck() {
        let cell = catalogue::find("sky130_fd_sc_hd__inv_4").unwrap();
        let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
            .map(String::from)
            .to_vec();
        let sides = side_states(&cell, "A");
        let ramp = Ramp::new(0.31e-9, 0.31e-9, 0.2e-9).unwrap();
        let text = format!(
            "* capacitance of a resistor and capacitor\n\
             .subckt rc A VGND VNB VPB VPWR Y\nr1 A Y 1k\nc1 Y VGND 5f\n.ends rc\n{}",
            body(&cell, "A", &ports, "rc", &sides, &ramp).unwrap()
        );
        let limit = text
            .lines()
            .find(|line| line.starts_with("stop after "))
            .unwrap()
            .to_string();
        assert!(text.contains(&format!("\n{limit}\ntran ")), "{text}");

        let folder = std::env::temp_dir().join(format!(
            "fatgate-verify-capacitance-count-{}",
            std::process::id()
        ));
        let deck = folder.join("rc.sp");
        let names = ["q_rise_0", "q_fall_0"];
        let output = ngspice::run(&deck, &text).unwrap();
        let values = ngspice::values(&output, &names).unwrap();
        let [rise, fall] = capacitances(&values, &sides, &deck).unwrap();
        for (_, farads) in [rise, fall] {
            assert!((farads - 5e-15).abs() < 0.05e-15, "{farads:e}");
        }

        let output = ngspice::run(&deck, &text.replace(&limit, "stop after 30")).unwrap();
        let error = ngspice::values(&output, &names).unwrap_err();
        assert_eq!(
            error.0,
            format!(
                "{}: the transient reached its count limit of 30 points",
                deck.display()
            )
        );
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn capacitance_bound() {
        let point = |library: f64| Point {
            cell: "sky130_fd_sc_hd__inv_4".to_string(),
            corner: "tt_svt_b00".to_string(),
            pin: "A".to_string(),
            edge: Edge::Rise,
            side: "none".to_string(),
            library: library * 1e-15,
            direct: 9.6e-15,
        };
        assert!(point(9.6 * 1.0499).passes());
        assert!(!point(9.6 * 1.0501).passes());
        assert!(point(9.6 * 0.9501).passes());
        assert!(!point(9.6 * 0.9499).passes());
        assert_eq!(
            point(9.6007).line(),
            "sky130_fd_sc_hd__inv_4 tt_svt_b00 A rise: library 9.6007 fF, direct 9.6000 fF (worst side none), error +0.01%, pass"
        );
    }
}
