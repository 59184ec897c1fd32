use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::cell::catalogue::{self, Arc, CellSpec, Unate, when};
use crate::cell::logic::{self, TruthTable};
use crate::error::Result;
use crate::fail;
use crate::verify::decks::VDD;
use crate::verify::fits::{Bound, EDGE_BOUND, EDGE_FLOOR};
use crate::verify::netlist::{self, Transistor};
use crate::verify::ngspice;
use crate::verify::variant::{self, CORNERS, Edge, Ramp, Setting, Thresholds, rail};
use crate::verify::{Scope, verdict};

pub const FOLDER: &str = "build/verify/bias";
pub const EXTRA: [(&str, &str); 1] = [("sky130_fd_sc_hd__inv_4", "tt_hhvt_b10")];
pub const SLEWS: [f64; 3] = [0.01e-9, 0.0531e-9, 1.5e-9];
pub const LOADS: [f64; 3] = [0.5e-15, 5e-15, 50e-15];
pub const LENGTH_TOLERANCE_UM: f64 = 1e-6;
pub const SHIFT_TOLERANCE_V: f64 = 1e-6;
pub const MU_TOLERANCE: f64 = 1e-6;
pub const SETTLED: f64 = 0.01;
pub const ROLES: [&str; 2] = ["product", "rewrite"];

pub fn short(value: f64) -> String {
    let text = format!("{value:.4}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

pub fn bound() -> Bound {
    Bound::RelativeOrAbsolute(EDGE_BOUND, EDGE_FLOOR)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub cell: String,
    pub corner: String,
    pub arc: String,
    pub edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub product: f64,
    pub rewrite: f64,
}

impl Point {
    pub fn error_pct(&self) -> f64 {
        (self.product / self.rewrite - 1.0) * 100.0
    }

    pub fn passes(&self) -> bool {
        bound().allows(self.product, self.rewrite)
    }

    // difference over the allowed one
    pub fn excess(&self) -> f64 {
        (self.product - self.rewrite).abs() / (EDGE_BOUND * self.rewrite.abs()).max(EDGE_FLOOR)
    }

    pub fn place(&self) -> String {
        format!(
            "{} {} {} {} {} ns {} fF",
            self.cell,
            self.corner,
            self.arc,
            self.edge.name(),
            short(self.slew * 1e9),
            short(self.load * 1e15)
        )
    }

    pub fn line(&self) -> String {
        format!(
            "{}: product {:.2} ps, rewrite {:.2} ps, error {:+.2}% ({:+.2} ps), {}",
            self.place(),
            self.product * 1e12,
            self.rewrite * 1e12,
            self.error_pct(),
            (self.product - self.rewrite) * 1e12,
            if self.passes() { "pass" } else { "FAIL" }
        )
    }
}

pub fn csv(points: &[Point]) -> String {
    let mut text = String::from(
        "cell,corner,arc,edge,slew_ns,load_ff,product_s,rewrite_s,error_pct,verdict\n",
    );
    for point in points {
        text.push_str(&format!(
            "{},{},{},{},{},{},{:e},{:e},{:.3},{}\n",
            point.cell,
            point.corner,
            point.arc,
            point.edge.name(),
            short(point.slew * 1e9),
            short(point.load * 1e15),
            point.product,
            point.rewrite,
            point.error_pct(),
            if point.passes() { "pass" } else { "fail" }
        ));
    }
    text
}

#[derive(Debug, Clone, Default, PartialEq)]
pub struct Mismatches {
    pub lengths: Vec<String>,
    pub shifts: Vec<String>,
}

fn shift_text(transistor: &Transistor) -> String {
    let mut text = transistor.model.clone();
    if let Some(dvt) = transistor.dvt {
        text.push_str(&format!(" dvt={dvt}"));
    }
    if let Some(mu) = transistor.mu {
        text.push_str(&format!(" mu={mu}"));
    }
    text
}

// a mu of 1 is the copy's own default
fn mobility(transistor: &Transistor) -> f64 {
    transistor.mu.unwrap_or(1.0)
}

// product against the rewrite
pub fn compare(found: &[Transistor], expected: &[Transistor], origin: &str) -> Mismatches {
    let mut mismatches = Mismatches::default();
    for (index, transistor) in found.iter().enumerate() {
        if let Some(first) = found[..index]
            .iter()
            .find(|first| first.name.eq_ignore_ascii_case(&transistor.name))
        {
            mismatches.lengths.push(format!(
                "{origin}:{}: {} is given again, first at line {}",
                transistor.line, transistor.name, first.line
            ));
        }
        if !expected
            .iter()
            .any(|drawn| drawn.name.eq_ignore_ascii_case(&transistor.name))
        {
            mismatches.lengths.push(format!(
                "{origin}:{}: {} is not in the drawn cell",
                transistor.line, transistor.name
            ));
        }
    }
    for drawn in expected {
        let Some(transistor) = found
            .iter()
            .find(|transistor| transistor.name.eq_ignore_ascii_case(&drawn.name))
        else {
            mismatches.lengths.push(format!(
                "{origin}: {} of the drawn cell is missing",
                drawn.name
            ));
            continue;
        };
        if (transistor.length_um - drawn.length_um).abs() > LENGTH_TOLERANCE_UM {
            mismatches.lengths.push(format!(
                "{origin}:{}: {} has l={} where {} was expected",
                transistor.line, transistor.name, transistor.length_um, drawn.length_um
            ));
        }
        let dvt_agrees = match (transistor.dvt, drawn.dvt) {
            (Some(found), Some(wanted)) => (found - wanted).abs() <= SHIFT_TOLERANCE_V,
            (None, None) => true,
            _ => false,
        };
        let mu_agrees = (mobility(transistor) - mobility(drawn)).abs() <= MU_TOLERANCE;
        if !dvt_agrees || !mu_agrees || !transistor.model.eq_ignore_ascii_case(&drawn.model) {
            mismatches.shifts.push(format!(
                "{origin}:{}: {} is {} where {} was expected",
                transistor.line,
                transistor.name,
                shift_text(transistor),
                shift_text(drawn)
            ));
        }
    }
    mismatches
}

fn output_edge(arc: &Arc, input: Edge) -> Edge {
    match arc.unate {
        Unate::Positive => input,
        Unate::Negative => input.opposite(),
    }
}

pub fn arc_label(arc: &Arc, side: &[(&str, bool)]) -> String {
    if side.is_empty() {
        arc.input.to_string()
    } else {
        format!("{} when {}", arc.input, when(side))
    }
}

fn node(port: &str, cell: &CellSpec, output: &str) -> Result<String> {
    if let Some(rail) = rail(port) {
        Ok(rail.to_string())
    } else if cell
        .inputs
        .iter()
        .any(|input| input.eq_ignore_ascii_case(port))
    {
        Ok(port.to_ascii_lowercase())
    } else if cell.output.eq_ignore_ascii_case(port) {
        Ok(output.to_string())
    } else {
        fail!(
            "{}: port {port} is neither a rail, an input nor the output",
            cell.name
        )
    }
}

pub struct Subcircuit<'a> {
    pub name: &'a str,
    pub ports: &'a [String],
}

pub struct Bench<'a> {
    pub cell: &'a CellSpec,
    pub arc: &'a Arc,
    pub side: &'a [(&'static str, bool)],
    pub ramp: Ramp,
    pub product: Subcircuit<'a>,
    pub rewrite: Subcircuit<'a>,
}

fn delay_name(role: &str, load: usize, edge: Edge) -> String {
    format!("d_{role}_{load}_{}", edge.name())
}

fn settled_name(role: &str, load: usize, window: usize) -> String {
    format!("s_{role}_{load}_{window}")
}

impl Bench<'_> {
    pub fn body(&self, thresholds: Thresholds) -> Result<String> {
        let cell = self.cell;
        let ramp = &self.ramp;
        let mut text = format!("vpwr vpwr 0 {VDD}\nvgnd vgnd 0 0\n");
        for pin in &cell.inputs {
            let node = pin.to_ascii_lowercase();
            if *pin == self.arc.input {
                text.push_str(&format!("v{node} {node} 0 {}\n", ramp.source()));
            } else {
                let Some((_, level)) = self.side.iter().find(|(name, _)| name == pin) else {
                    fail!(
                        "{}: side state {} leaves input {pin} undriven",
                        cell.name,
                        when(self.side)
                    );
                };
                text.push_str(&format!(
                    "v{node} {node} 0 {}\n",
                    if *level { VDD } else { 0.0 }
                ));
            }
        }
        for (role, subcircuit) in ROLES.iter().zip([&self.product, &self.rewrite]) {
            for (index, load) in LOADS.iter().enumerate() {
                let output = format!("y_{role}_{index}");
                let nodes = subcircuit
                    .ports
                    .iter()
                    .map(|port| node(port, cell, &output))
                    .collect::<Result<Vec<String>>>()?;
                text.push_str(&format!(
                    "x{role}_{index} {} {}\nc{role}_{index} {output} 0 {load:e}\n",
                    nodes.join(" "),
                    subcircuit.name
                ));
            }
        }

        // a find measure prints its value on its own line, so only the delays are printed again
        let input = format!("v({})", self.arc.input.to_ascii_lowercase());
        let windows = [
            (Edge::Rise, 0.0, ramp.fall_start),
            (Edge::Fall, ramp.fall_start, ramp.stop()),
        ];
        text.push_str(".control\n");
        text.push_str(&ramp.tran()?);
        let mut printed = Vec::new();
        for role in ROLES {
            for index in 0..LOADS.len() {
                let output = format!("v(y_{role}_{index})");
                for (window, (input_edge, from, to)) in windows.iter().enumerate() {
                    let edge = output_edge(self.arc, *input_edge);
                    let name = delay_name(role, index, edge);
                    text.push_str(&format!(
                        "meas tran {name} trig {input} val={} td={from:e} {}=1 targ {output} val={} td={from:e} {}=1\n",
                        thresholds.input(*input_edge),
                        input_edge.name(),
                        thresholds.output(edge),
                        edge.name()
                    ));
                    text.push_str(&format!(
                        "meas tran {} find {output} at={to:e}\n",
                        settled_name(role, index, window)
                    ));
                    printed.push(name);
                }
            }
        }
        text.push_str(&format!("print {}\n.endc\n.end\n", printed.join(" ")));
        Ok(text)
    }

    pub fn names(&self) -> Vec<String> {
        let mut names = Vec::new();
        for role in ROLES {
            for index in 0..LOADS.len() {
                for (window, input_edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
                    names.push(delay_name(role, index, output_edge(self.arc, input_edge)));
                    names.push(settled_name(role, index, window));
                }
            }
        }
        names
    }
}

pub struct Measured {
    pub points: Vec<Point>,
    pub unsettled: Vec<String>,
}

pub fn read_points(
    bench: &Bench,
    deck: &Path,
    names: &[String],
    values: &[f64],
    corner: &str,
    slew: f64,
) -> Result<Measured> {
    let value = |name: &str| -> Result<f64> {
        match names.iter().position(|wanted| wanted == name) {
            Some(at) if at < values.len() => Ok(values[at]),
            _ => fail!("{}: no value for {name}", deck.display()),
        }
    };
    let mut measured = Measured {
        points: Vec::new(),
        unsettled: Vec::new(),
    };
    for role in ROLES {
        for index in 0..LOADS.len() {
            for (window, input_edge) in [Edge::Rise, Edge::Fall].into_iter().enumerate() {
                let level = value(&settled_name(role, index, window))?;
                let wanted = output_edge(bench.arc, input_edge).end_level();
                if (level - wanted).abs() > SETTLED * VDD {
                    measured.unsettled.push(format!(
                        "{}: y_{role}_{index} stands at {level:.4} V at the end of the {} input, not at {wanted} V",
                        deck.display(),
                        input_edge.name()
                    ));
                }
            }
        }
    }
    for (index, load) in LOADS.iter().enumerate() {
        for input_edge in [Edge::Rise, Edge::Fall] {
            let edge = output_edge(bench.arc, input_edge);
            measured.points.push(Point {
                cell: bench.cell.name.to_string(),
                corner: corner.to_string(),
                arc: arc_label(bench.arc, bench.side),
                edge,
                slew,
                load: *load,
                product: value(&delay_name("product", index, edge))?,
                rewrite: value(&delay_name("rewrite", index, edge))?,
            });
        }
    }
    Ok(measured)
}

pub fn targets() -> Result<Vec<(CellSpec, String)>> {
    let mut targets = Vec::new();
    for corner in CORNERS {
        for cell in catalogue::catalogue() {
            targets.push((cell, corner.to_string()));
        }
    }
    for (cell, corner) in EXTRA {
        if !targets
            .iter()
            .any(|(spec, name)| spec.name == cell && name == corner)
        {
            targets.push((catalogue::find(cell)?, corner.to_string()));
        }
    }
    Ok(targets)
}

// ngspice's own lines are printed where they occur
pub fn first_line(problem: &str) -> &str {
    problem.lines().next().unwrap_or(problem)
}

#[derive(Debug, Default)]
pub struct Outcome {
    pub points: Vec<Point>,
    pub delays: Vec<String>,
    pub mismatches: Mismatches,
}

impl Outcome {
    pub fn worst(&self) -> Option<&Point> {
        self.points
            .iter()
            .max_by(|first, second| first.excess().total_cmp(&second.excess()))
    }

    // delay first, then length
    pub fn reasons(&self) -> Vec<String> {
        let mut reasons = Vec::new();
        let failed = self.points.iter().filter(|point| !point.passes()).count();
        if let Some(worst) = self.worst().filter(|_| failed > 0) {
            reasons.push(format!(
                "delay: {failed} of {} points beyond {}, worst {} at {:+.2}% ({:+.2} ps)",
                self.points.len(),
                bound().text(),
                worst.place(),
                worst.error_pct(),
                (worst.product - worst.rewrite) * 1e12
            ));
        }
        reasons.extend(
            self.delays
                .iter()
                .map(|problem| format!("delay: {}", first_line(problem))),
        );
        reasons.extend(
            self.mismatches
                .lengths
                .iter()
                .map(|problem| format!("length: {problem}")),
        );
        reasons.extend(
            self.mismatches
                .shifts
                .iter()
                .map(|problem| format!("shift: {problem}")),
        );
        reasons
    }
}

// one copy of the rewritten cell per input vector, whose outputs give the truth table from which the arcs follow
pub fn logic_body(cell: &CellSpec, subcircuit: &Subcircuit) -> Result<String> {
    let mut text = format!("vpwr vpwr 0 {VDD}\nvgnd vgnd 0 0\n");
    let mut printed = Vec::new();
    for (index, vector) in cell.vectors().iter().enumerate() {
        let mut nodes = Vec::new();
        for port in subcircuit.ports {
            if let Some(rail) = rail(port) {
                nodes.push(rail.to_string());
            } else if let Some((pin, level)) = vector.iter().find(|(pin, _)| pin.eq_ignore_ascii_case(port)) {
                let name = format!("{}_{index}", pin.to_ascii_lowercase());
                text.push_str(&format!("v{name} {name} 0 {}\n", if *level { VDD } else { 0.0 }));
                nodes.push(name);
            } else if cell.output.eq_ignore_ascii_case(port) {
                nodes.push(format!("y_{index}"));
            } else {
                fail!("{}: port {port} is neither a rail, an input nor the output", cell.name);
            }
        }
        text.push_str(&format!("x_{index} {} {}\n", nodes.join(" "), subcircuit.name));
        printed.push(format!("v(y_{index})"));
    }
    text.push_str(&format!(".control\nop\nprint {}\n.endc\n.end\n", printed.join(" ")));
    Ok(text)
}

pub fn resolved(setting: &Setting, folder: &Path, cell: &CellSpec, corner: &str, rewrite: &Subcircuit, path: &Path) -> Result<CellSpec> {
    let deck = folder.join(corner).join(format!("{}_logic.sp", cell.name));
    let text = setting.head(&format!("verify bias: logic of {} at {corner}", cell.name), &[path]) + &logic_body(cell, rewrite)?;
    let vectors = cell.vectors();
    let names: Vec<String> = (0..vectors.len()).map(|index| format!("v(y_{index})")).collect();
    let values = ngspice::values(&ngspice::run(&deck, &text)?, &names.iter().map(String::as_str).collect::<Vec<_>>())?;
    let outputs = values
        .iter()
        .zip(&vectors)
        .map(|(volts, vector)| logic::level(*volts, VDD, &format!("{} at {corner}, {}", cell.name, when(vector))))
        .collect::<Result<Vec<bool>>>()?;
    logic::resolve(cell, &TruthTable::new(cell.inputs.clone(), outputs)?)
}

pub fn target(
    setting: &Setting,
    folder: &Path,
    cell: &CellSpec,
    corner: &str,
    outcome: &mut Outcome,
) -> Result<()> {
    // independent netlist
    let rewrite = variant::rewrite(setting, corner, cell.name, &folder.join(corner).join(format!("{}.spice", cell.name)))?;
    let (rewrite_name, rewrite_ports) = (&rewrite.name, &rewrite.ports);

    // product netlist
    let product_path = setting.product(corner, cell.name);
    let product = variant::read(&product_path)?;
    let product_origin = product_path.display().to_string();
    let product_ports = netlist::ports(&product, &product_origin, cell.name)?;

    // a length mismatch is recorded and the delays are still run
    match netlist::transistors(&product, &product_origin) {
        Ok(found) => {
            let expected = netlist::transistors(&rewrite.text, &rewrite.path.display().to_string())?;
            let mismatches = compare(&found, &expected, &product_origin);
            outcome.mismatches.lengths.extend(mismatches.lengths);
            outcome.mismatches.shifts.extend(mismatches.shifts);
        }
        Err(error) => outcome.mismatches.lengths.push(error.0),
    }

    // one deck per arc, side state and slew, with the arcs of the rewrite's own truth table
    let product_path = variant::absolute(&product_path)?;
    let rewrite_path = &rewrite.path;
    let own = Subcircuit { name: rewrite_name, ports: rewrite_ports };
    let resolved = resolved(setting, folder, cell, corner, &own, &rewrite_path)?;
    let cell = &resolved;
    let mut runs = Vec::new();
    for arc in &cell.arcs {
        for side in &arc.sides {
            for slew in SLEWS {
                let bench = Bench {
                    cell,
                    arc,
                    side,
                    ramp: setting.ramp(slew)?,
                    product: Subcircuit {
                        name: cell.name,
                        ports: &product_ports,
                    },
                    rewrite: Subcircuit {
                        name: &rewrite_name,
                        ports: &rewrite_ports,
                    },
                };
                let label = arc_label(arc, side);
                let file = format!(
                    "{}_{}_{}ns.sp",
                    cell.name,
                    label.replace([' ', '&', '!'], "_"),
                    short(slew * 1e9)
                );
                let deck = folder.join(corner).join(file);
                let title = format!(
                    "verify bias: {} at {corner}, {label}, slew {} ns",
                    cell.name,
                    short(slew * 1e9)
                );
                let text = setting.head(&title, &[&product_path, &rewrite_path])
                    + &bench.body(setting.thresholds())?;
                runs.push((bench, deck, text, slew));
            }
        }
    }

    // decks run side by side, one ngspice process each
    let results: Vec<Result<Measured>> = runs
        .par_iter()
        .map(|(bench, deck, text, slew)| {
            let names = bench.names();
            let refs: Vec<&str> = names.iter().map(String::as_str).collect();
            ngspice::run(deck, text)
                .and_then(|output| ngspice::values(&output, &refs))
                .and_then(|values| read_points(bench, deck, &names, &values, corner, *slew))
        })
        .collect();
    for measured in results {
        match measured {
            Ok(measured) => {
                for line in measured
                    .points
                    .iter()
                    .map(Point::line)
                    .chain(measured.unsettled.iter().cloned())
                {
                    println!("{line}");
                }
                outcome.delays.extend(measured.unsettled);
                outcome.points.extend(measured.points);
            }
            Err(error) => {
                println!("{error}");
                outcome.delays.push(error.0);
            }
        }
    }
    Ok(())
}

pub fn measure(root: &Path, scope: &Scope) -> Result<Outcome> {
    let chosen: Vec<(CellSpec, String)> = targets()?.into_iter().filter(|(cell, corner)| scope.holds(cell.name, corner)).collect();
    if chosen.is_empty() {
        fail!("no cell and corner of verify bias lies in {}", scope.describe());
    }
    let setting = Setting::open(root)?;
    let folder: PathBuf = root.join(FOLDER);
    let mut outcome = Outcome::default();
    for (cell, corner) in chosen {
        if let Err(error) = target(&setting, &folder, &cell, &corner, &mut outcome) {
            println!("{error}");
            outcome
                .delays
                .push(format!("{} at {corner} not compared: {error}", cell.name));
        }
    }
    let path = folder.join("bias.csv");
    variant::write(&path, &csv(&outcome.points))?;
    Ok(outcome)
}

pub fn run(root: &Path, scope: &Scope) -> Result<()> {
    let outcome = match measure(root, scope) {
        Ok(outcome) => outcome,
        Err(error) => {
            println!("verify bias: FAIL ({error})");
            return Err(error);
        }
    };
    if let Some(worst) = outcome.worst() {
        println!(
            "verify bias: {} points, worst {} at {:+.4}% ({:+.4} ps)",
            outcome.points.len(),
            worst.place(),
            worst.error_pct(),
            (worst.product - worst.rewrite) * 1e12
        );
    }
    let mut reasons = outcome.reasons();
    if outcome.points.is_empty() {
        reasons.push("delay: no point was measured".to_string());
    }
    verdict("bias", &reasons)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn transistor(
        name: &str,
        model: &str,
        length_um: f64,
        dvt: Option<f64>,
        line: usize,
    ) -> Transistor {
        Transistor {
            name: name.to_string(),
            model: model.to_string(),
            length_um,
            dvt,
            mu: None,
            line,
        }
    }

    fn drawn() -> Vec<Transistor> {
        vec![
            transistor("X0", "fatgate_pfet_01v8_hvt", 0.165, Some(-0.4483155), 3),
            transistor("X2", "fatgate_nfet_01v8", 0.165, Some(0.1550535), 4),
        ]
    }

    #[test]
    fn lengths_agree_to_a_micron_millionth() {
        let product = drawn();
        assert_eq!(
            compare(&product, &drawn(), "p.spice"),
            Mismatches::default()
        );

        let mut product = drawn();
        product[1].length_um = 0.165 + 0.9e-6;
        product[1].dvt = Some(0.155054);
        assert_eq!(
            compare(&product, &drawn(), "p.spice"),
            Mismatches::default()
        );

        product[1].length_um = 0.165 + 1.1e-6;
        let mismatches = compare(&product, &drawn(), "p.spice");
        assert_eq!(
            mismatches.lengths,
            vec!["p.spice:4: X2 has l=0.1650011 where 0.165 was expected"]
        );
        assert!(mismatches.shifts.is_empty());

        product[1].length_um = 0.15;
        assert_eq!(compare(&product, &drawn(), "p.spice").lengths.len(), 1);
    }

    #[test]
    fn missing_extra_and_repeated_instances_fail() {
        let product = vec![drawn()[0].clone()];
        let mismatches = compare(&product, &drawn(), "p.spice");
        assert_eq!(
            mismatches.lengths,
            vec!["p.spice: X2 of the drawn cell is missing"]
        );

        let mut product = drawn();
        product.push(transistor(
            "X9",
            "fatgate_nfet_01v8",
            0.165,
            Some(0.1550535),
            7,
        ));
        product.push(transistor(
            "x2",
            "fatgate_nfet_01v8",
            0.165,
            Some(0.1550535),
            8,
        ));
        let mismatches = compare(&product, &drawn(), "p.spice");
        assert_eq!(
            mismatches.lengths,
            vec![
                "p.spice:7: X9 is not in the drawn cell",
                "p.spice:8: x2 is given again, first at line 4"
            ]
        );
    }

    #[test]
    fn shift_must_match_model_and_dvt() {
        let mut product = drawn();
        product[0].dvt = Some(-0.4483);
        product[1].model = "sky130_fd_pr__nfet_01v8".to_string();
        product[1].dvt = None;
        let mismatches = compare(&product, &drawn(), "p.spice");
        assert!(mismatches.lengths.is_empty());
        assert_eq!(
            mismatches.shifts,
            vec![
                "p.spice:3: X0 is fatgate_pfet_01v8_hvt dvt=-0.4483 where fatgate_pfet_01v8_hvt dvt=-0.4483155 was expected",
                "p.spice:4: X2 is sky130_fd_pr__nfet_01v8 where fatgate_nfet_01v8 dvt=0.1550535 was expected"
            ]
        );

        // mu=1 is the default, anything else is a shift of its own
        let mut product = drawn();
        product[0].mu = Some(1.0);
        assert_eq!(
            compare(&product, &drawn(), "p.spice"),
            Mismatches::default()
        );
        product[0].mu = Some(1.000002);
        assert_eq!(
            compare(&product, &drawn(), "p.spice").shifts,
            vec![
                "p.spice:3: X0 is fatgate_pfet_01v8_hvt dvt=-0.4483155 mu=1.000002 where fatgate_pfet_01v8_hvt dvt=-0.4483155 was expected"
            ]
        );
    }

    fn point(product_ps: f64, rewrite_ps: f64) -> Point {
        Point {
            cell: "sky130_fd_sc_hd__inv_4".to_string(),
            corner: "tt_hhvt_b10".to_string(),
            arc: "A".to_string(),
            edge: Edge::Fall,
            slew: 1.5e-9,
            load: 5e-15,
            product: product_ps * 1e-12,
            rewrite: rewrite_ps * 1e-12,
        }
    }

    #[test]
    fn delay_bound_limbs() {
        // 5% governs above 40 ps
        assert!(point(167.12 * 1.0499, 167.12).passes());
        assert!(!point(167.12 * 1.0501, 167.12).passes());
        assert!(point(167.12 * 0.9501, 167.12).passes());
        assert!(!point(167.12 * 0.9499, 167.12).passes());

        // 2 ps governs below 40 ps, and for the negative delays of a slow ramp
        assert!(point(20.0 + 1.99, 20.0).passes());
        assert!(!point(20.0 + 2.01, 20.0).passes());
        assert!(point(-8.51 - 1.99, -8.51).passes());
        assert!(!point(-8.51 + 2.01, -8.51).passes());
        assert_eq!(
            point(175.5, 167.12).line(),
            "sky130_fd_sc_hd__inv_4 tt_hhvt_b10 A fall 1.5 ns 5 fF: product 175.50 ps, rewrite 167.12 ps, error +5.01% (+8.38 ps), FAIL"
        );
    }

    #[test]
    fn delay_reasons_come_before_length_reasons() {
        let outcome = Outcome {
            points: vec![
                point(167.0, 167.0),
                point(178.0, 167.0),
                point(100.0, 120.0),
            ],
            delays: vec![
                "d.sp: ngspice reported\n    Error: measure  d_product_0_fall".to_string(),
            ],
            mismatches: Mismatches {
                lengths: vec!["p.spice:4: X2 has l=0.15 where 0.165 was expected".to_string()],
                shifts: vec![],
            },
        };
        assert_eq!(
            outcome.reasons(),
            vec![
                "delay: 2 of 3 points beyond 5% or 2 ps, worst sky130_fd_sc_hd__inv_4 tt_hhvt_b10 A fall 1.5 ns 5 fF at -16.67% (-20.00 ps)",
                "delay: d.sp: ngspice reported",
                "length: p.spice:4: X2 has l=0.15 where 0.165 was expected"
            ]
        );
        assert_eq!(outcome.worst().unwrap().product, 100e-12);
        assert!(Outcome::default().reasons().is_empty());
    }

    fn inverter() -> CellSpec {
        let truth = TruthTable::new(vec!["A"], vec![true, false]).unwrap();
        logic::resolve(&catalogue::find("sky130_fd_sc_hd__inv_4").unwrap(), &truth).unwrap()
    }

    #[test]
    fn logic_deck_holds_every_vector_at_its_rails() {
        let cell = catalogue::find("sky130_fd_sc_hd__nand2_1").unwrap();
        let ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec();
        let body = logic_body(&cell, &Subcircuit { name: "verify_nand2", ports: &ports }).unwrap();
        assert!(body.contains("\nva_2 a_2 0 1.8\nvb_2 b_2 0 0\nx_2 a_2 b_2 vgnd vgnd vpwr vpwr y_2 verify_nand2\n"), "{body}");
        assert!(body.contains("\nva_0 a_0 0 0\nvb_0 b_0 0 0\n"), "{body}");
        assert!(body.ends_with("print v(y_0) v(y_1) v(y_2) v(y_3)\n.endc\n.end\n"), "{body}");
        let stray = ["A", "C", "VGND", "VPWR", "Y"].map(String::from).to_vec();
        assert!(logic_body(&cell, &Subcircuit { name: "x", ports: &stray }).is_err());
    }

    fn ports() -> Vec<String> {
        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
            .map(String::from)
            .to_vec()
    }

    fn bench_text(
        cell: &CellSpec,
        side: &[(&'static str, bool)],
        ports: &[String],
    ) -> Result<String> {
        let bench = Bench {
            cell,
            arc: &cell.arcs[0],
            side,
            ramp: Ramp::new(2.5e-9, 2.5e-9, 4.5e-9).unwrap(),
            product: Subcircuit {
                name: "sky130_fd_sc_hd__inv_4",
                ports,
            },
            rewrite: Subcircuit {
                name: "verify_sky130_fd_sc_hd__inv_4",
                ports,
            },
        };
        bench.body(Thresholds {
            input: (0.9, 0.9),
            output: (0.9, 0.9),
        })
    }

    #[test]
    fn both_subcircuits_share_the_ramp() {
        let cell = inverter();
        let text = bench_text(&cell, &[], &ports()).unwrap();
        assert_eq!(text.matches("\nva a 0 pwl(").count(), 1, "{text}");
        assert!(text.contains("\nxproduct_1 a vgnd vgnd vpwr vpwr y_product_1 sky130_fd_sc_hd__inv_4\ncproduct_1 y_product_1 0 5e-15\n"), "{text}");
        assert!(text.contains("\nxrewrite_2 a vgnd vgnd vpwr vpwr y_rewrite_2 verify_sky130_fd_sc_hd__inv_4\ncrewrite_2 y_rewrite_2 0 5e-14\n"));
        assert!(
            text.contains("\n.control\nstop after 56304\ntran 1e-12 1.4051"),
            "{text}"
        );
        let ramp = Ramp::new(2.5e-9, 2.5e-9, 4.5e-9).unwrap();
        assert!(text.contains(&format!(
            "\nmeas tran d_rewrite_0_rise trig v(a) val=0.9 td={0:e} fall=1 targ v(y_rewrite_0) val=0.9 td={0:e} rise=1\n\
             meas tran s_rewrite_0_1 find v(y_rewrite_0) at={1:e}\n",
            ramp.fall_start,
            ramp.stop()
        )), "{text}");
        assert!(
            text.contains("\nva a 0 pwl(0 0 5.02e-11 0 2.5502e-9 1.8 7.0502e-9 1.8 9.5502e-9 0)\n"),
            "{text}"
        );
        assert!(text.contains("\nprint d_product_0_fall d_product_0_rise d_product_1_fall "));
        assert!(!text.contains("print s_"));

        let mut odd = ports();
        odd.push("KAPWR".to_string());
        let error = bench_text(&cell, &[], &odd).unwrap_err();
        assert!(error.0.contains("port KAPWR is neither"), "{error}");
    }

    #[test]
    fn side_inputs_are_held() {
        let mut cell = inverter();
        cell.inputs.push("B");
        let mut ports = ports();
        ports.insert(1, "B".to_string());
        let text = bench_text(&cell, &[("B", true)], &ports).unwrap();
        assert!(text.contains("\nvb b 0 1.8\n"), "{text}");
        assert!(text.contains("\nxproduct_0 a b vgnd vgnd vpwr vpwr y_product_0 "));
        let error = bench_text(&cell, &[], &ports).unwrap_err();
        assert!(error.0.contains("leaves input B undriven"), "{error}");
        assert_eq!(arc_label(&cell.arcs[0], &[("B", false)]), "A when !B");
    }

    #[test]
    fn unsettled_output_and_missing_value_fail() {
        let cell = inverter();
        let ports = ports();
        let bench = Bench {
            cell: &cell,
            arc: &cell.arcs[0],
            side: &[],
            ramp: Ramp::new(1e-11, 1e-11, 4.5e-9).unwrap(),
            product: Subcircuit {
                name: "p",
                ports: &ports,
            },
            rewrite: Subcircuit {
                name: "r",
                ports: &ports,
            },
        };
        let names = bench.names();
        assert_eq!(names.len(), 24);
        let mut values: Vec<f64> = names
            .iter()
            .map(|name| match name.as_str() {
                name if name.ends_with("_0") => 0.0,
                name if name.ends_with("_1") => 1.8,
                _ => 20e-12,
            })
            .collect();
        let deck = Path::new("d.sp");
        let measured = read_points(&bench, deck, &names, &values, "tt_svt_b00", 1e-11).unwrap();
        assert_eq!(measured.points.len(), 6);
        assert!(measured.unsettled.is_empty());

        let at = names
            .iter()
            .position(|name| name == "s_rewrite_2_1")
            .unwrap();
        values[at] = 1.7;
        let measured = read_points(&bench, deck, &names, &values, "tt_svt_b00", 1e-11).unwrap();
        assert_eq!(
            measured.unsettled,
            vec!["d.sp: y_rewrite_2 stands at 1.7000 V at the end of the fall input, not at 1.8 V"]
        );

        let error = read_points(&bench, deck, &names, &values[..20], "tt_svt_b00", 1e-11)
            .err()
            .unwrap();
        assert!(error.0.starts_with("d.sp: no value for "), "{error}");
    }

    #[test]
    fn targets_hold_the_ci_sample_and_the_hhvt_inverter() {
        let targets = targets().unwrap();
        let names: Vec<(&str, &str)> = targets
            .iter()
            .map(|(cell, corner)| (cell.name, corner.as_str()))
            .collect();
        assert!(names.contains(&("sky130_fd_sc_hd__inv_4", "tt_hhvt_b10")));
        assert_eq!(names.len(), 2 * catalogue::catalogue().len() + 1);
        for corner in ["tt_svt_b00", "tt_hsvt_b10"] {
            for cell in catalogue::catalogue() {
                assert!(
                    names.contains(&(cell.name, corner)),
                    "{} {corner}",
                    cell.name
                );
            }
        }
        assert!(!names.iter().any(|(_, corner)| *corner == "tt_lvt_b10"));
        assert_eq!(short(0.0531), "0.0531");
        assert_eq!(short(50.0), "50");
        assert_eq!(first_line("a\n    b"), "a");
    }
}
