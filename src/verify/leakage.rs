use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::cell::measure;
use crate::error::Result;
use crate::fail;
use crate::files::write_whole;
use crate::liberty::reader::{Group, parse};
use crate::verify::bias::first_line;
use crate::verify::decks::{GMIN, GMIN_LOW, VDD};
use crate::verify::fits::aligned;
use crate::verify::liberty::{self, libraries};
use crate::verify::ngspice;
use crate::verify::variant::{self, CORNERS, Setting};
use crate::verify::{Scope, verdict};

pub const FOLDER: &str = "build/verify/leakage";
pub const RESULT: &str = "build/verify/leakage.csv";

pub const RELATIVE: f64 = 0.05;
pub const GMIN_RELATIVE: f64 = 0.01;

// the absolute limb is a current, taken to power at VDD
pub const ABSOLUTE_AMPS: f64 = 0.05e-12;

// the writer rounds every number to this many significant digits
pub const WRITTEN_DIGITS: i32 = 7;

// a deck holds one copy of the cell per vector
pub const MOST_INPUTS: usize = 8;

pub fn allowed(relative: f64, reference: f64) -> f64 {
    (relative * reference.abs()).max(ABSOLUTE_AMPS * VDD)
}

#[derive(Debug, Clone, PartialEq)]
pub struct State {
    pub corner: String,
    pub cell: String,
    pub when: String,
    pub written: f64,
    pub direct: f64,
    pub fine: f64,
}

impl State {
    pub fn error(&self) -> f64 {
        self.written - self.direct
    }

    pub fn error_pct(&self) -> f64 {
        (self.written / self.direct - 1.0) * 100.0
    }

    pub fn error_amps(&self) -> f64 {
        self.error() / VDD
    }

    // error over the allowed error, so that large and femtoamp states compare
    pub fn ratio(&self) -> f64 {
        self.error().abs() / allowed(RELATIVE, self.direct)
    }

    pub fn passes(&self) -> bool {
        self.ratio() <= 1.0
    }

    // the two runs are held to the larger of them, so that neither is the reference
    pub fn gmin_agrees(&self) -> bool {
        let larger = self.direct.abs().max(self.fine.abs());
        (self.direct - self.fine).abs() <= allowed(GMIN_RELATIVE, larger)
    }

    pub fn verdict(&self) -> &'static str {
        match (self.passes(), self.gmin_agrees()) {
            (true, true) => "pass",
            (false, true) => "fail leakage",
            (true, false) => "fail gmin",
            (false, false) => "fail leakage gmin",
        }
    }

    pub fn place(&self) -> String {
        format!("{} {} when {}", self.corner, self.cell, self.when)
    }
}

// the first of equal states is kept
pub fn worst<'a>(states: impl IntoIterator<Item = &'a State>) -> Option<&'a State> {
    let mut found: Option<&State> = None;
    for state in states {
        if found.is_none_or(|worst| state.ratio() > worst.ratio()) {
            found = Some(state);
        }
    }
    found
}

// five significant digits
pub fn picowatts(watts: f64) -> String {
    let picowatts = watts * 1e12;
    let decimals = if picowatts.is_finite() && picowatts != 0.0 {
        (4 - picowatts.abs().log10().floor() as i32).max(0) as usize
    } else {
        0
    };
    format!("{picowatts:.decimals$}")
}

// signed, plain down to a hundredth of a picoamp
pub fn picoamps(amps: f64) -> String {
    let picoamps = amps * 1e12;
    if picoamps.abs() >= 0.01 || picoamps == 0.0 {
        format!("{picoamps:+.4}")
    } else {
        format!("{picoamps:+.2e}")
    }
}

pub fn when_text(inputs: &[String], levels: &[bool]) -> String {
    inputs
        .iter()
        .zip(levels)
        .map(|(pin, high)| {
            if *high {
                pin.clone()
            } else {
                format!("!{pin}")
            }
        })
        .collect::<Vec<String>>()
        .join("&")
}

// the first input is the most significant bit, as the writer orders its states
pub fn levels(count: usize, index: usize) -> Vec<bool> {
    (0..count)
        .map(|at| index >> (count - 1 - at) & 1 == 1)
        .collect()
}

// a vector's index, from a when in the writer's form
pub fn vector(when: &str, inputs: &[String]) -> std::result::Result<usize, String> {
    let mut found: Vec<Option<bool>> = vec![None; inputs.len()];
    for term in when.split('&') {
        let (pin, high) = match term.strip_prefix('!') {
            Some(pin) => (pin, false),
            None => (term, true),
        };
        if pin.is_empty() || !pin.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(format!("term \"{term}\" is not a pin or its negation"));
        }
        let Some(at) = inputs.iter().position(|input| input == pin) else {
            return Err(format!(
                "names pin {pin}, which is not an input of the cell ({})",
                inputs.join(", ")
            ));
        };
        if found[at].is_some() {
            return Err(format!("names pin {pin} twice"));
        }
        found[at] = Some(high);
    }
    let missing: Vec<&str> = inputs
        .iter()
        .zip(&found)
        .filter(|(_, level)| level.is_none())
        .map(|(input, _)| input.as_str())
        .collect();
    if !missing.is_empty() {
        return Err(format!("leaves out {}", missing.join(", ")));
    }
    let levels: Vec<bool> = found.into_iter().flatten().collect();
    let form = when_text(inputs, &levels);
    if form != when {
        return Err(format!("is not in the writer's form {form}"));
    }
    Ok(levels
        .iter()
        .fold(0, |index, high| index << 1 | usize::from(*high)))
}

pub fn unit_watts(library: &Group) -> Result<f64> {
    let place = library.place();
    let Ok(unit) = library.text("leakage_power_unit") else {
        fail!("{place}: no leakage_power_unit");
    };
    let split = unit
        .find(|c: char| !c.is_ascii_digit() && c != '.')
        .unwrap_or(unit.len());
    let (count, scale) = unit.split_at(split);
    let scale = match scale {
        "W" => 1.0,
        "mW" => 1e-3,
        "uW" => 1e-6,
        "nW" => 1e-9,
        "pW" => 1e-12,
        "fW" => 1e-15,
        _ => fail!("{place}: leakage_power_unit {unit} is not a count of W, mW, uW, nW, pW or fW"),
    };
    match count.parse::<f64>() {
        Ok(count) if count.is_finite() && count > 0.0 => Ok(count * scale),
        _ => fail!("{place}: leakage_power_unit {unit} has no positive count"),
    }
}

pub fn within_rounding(written: f64, exact: f64) -> bool {
    if !(written.is_finite() && exact.is_finite()) {
        return false;
    }
    if exact == 0.0 {
        return written == 0.0;
    }
    let digit = 10f64.powi(exact.abs().log10().floor() as i32 - (WRITTEN_DIGITS - 1));
    (written - exact).abs() <= 0.5 * digit * (1.0 + 1e-9)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Written {
    pub cell: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    // vector index, when and watts
    pub states: Vec<(usize, String, f64)>,
    pub problems: Vec<String>,
}

pub fn written(cell: &Group, unit: f64) -> Result<Written> {
    let place = cell.place();
    let Some(name) = cell.name.clone() else {
        fail!("{place}: a cell without a name");
    };

    // pins
    let mut inputs = Vec::new();
    let mut outputs = Vec::new();
    for pin in cell.find_all("pin") {
        let Some(pin_name) = pin.name.clone() else {
            fail!("{}: a pin without a name", pin.place());
        };
        match pin.text("direction")? {
            "input" => inputs.push(pin_name),
            "output" => outputs.push(pin_name),
            other => fail!(
                "{}: direction {other} is neither input nor output",
                pin.place()
            ),
        }
    }
    if inputs.is_empty() || outputs.is_empty() {
        fail!(
            "{place}: {} input and {} output pins, at least one of each expected",
            inputs.len(),
            outputs.len()
        );
    }
    if inputs.len() > MOST_INPUTS {
        fail!(
            "{place}: {} inputs, at most {MOST_INPUTS} are simulated",
            inputs.len()
        );
    }

    // one state per vector
    let count = 1usize << inputs.len();
    let mut given = vec![0usize; count];
    let mut states = Vec::new();
    let mut problems = Vec::new();
    let mut sum = 0.0;
    for group in cell.find_all("leakage_power") {
        let when = match group.text("when") {
            Ok(when) => when,
            Err(error) => {
                problems.push(error.0);
                continue;
            }
        };
        let index = match vector(when, &inputs) {
            Ok(index) => index,
            Err(reason) => {
                problems.push(format!("{}: when \"{when}\" {reason}", group.place()));
                continue;
            }
        };
        given[index] += 1;
        if given[index] > 1 {
            problems.push(format!("{}: when \"{when}\" is given twice", group.place()));
            continue;
        }
        let value = match group.number("value") {
            Ok(value) => value,
            Err(error) => {
                problems.push(error.0);
                continue;
            }
        };
        if !(value > 0.0) {
            problems.push(format!(
                "{}: when \"{when}\" value {value} is not positive",
                group.place()
            ));
            continue;
        }
        sum += value;
        states.push((index, when.to_string(), value * unit));
    }
    for (index, times) in given.iter().enumerate() {
        if *times == 0 {
            problems.push(format!(
                "{place}: no leakage_power group when {}",
                when_text(&inputs, &levels(inputs.len(), index))
            ));
        }
    }

    // the mean of the states as written
    match cell.number("cell_leakage_power") {
        Ok(total) if states.len() == count => {
            let mean = sum / count as f64;
            if !within_rounding(total, mean) {
                problems.push(format!(
                    "{place}: cell_leakage_power {total} is not the mean {:.*e} of its {count} states",
                    WRITTEN_DIGITS as usize,
                    mean
                ));
            }
        }
        Ok(_) => {}
        Err(error) => problems.push(error.0),
    }
    Ok(Written {
        cell: name,
        inputs,
        outputs,
        states,
        problems,
    })
}

// a cell that cannot be read leaves the others to be judged
pub fn read_library(text: &str, origin: &str) -> Result<Vec<Result<Written>>> {
    let library = parse(text, origin)?;
    if library.kind != "library" {
        fail!("{}: a library group was expected", library.place());
    }
    let unit = unit_watts(&library)?;
    let cells: Vec<Result<Written>> = library
        .find_all("cell")
        .map(|cell| written(cell, unit))
        .collect();
    if cells.is_empty() {
        fail!("{}: no cell", library.place());
    }
    Ok(cells)
}

pub fn source_name(port: &str, copy: usize) -> String {
    format!("v{}_{copy}", port.to_ascii_lowercase())
}

fn rail_level(port: &str) -> Option<f64> {
    match port.to_ascii_uppercase().as_str() {
        "VPWR" | "VPB" => Some(VDD),
        "VGND" | "VNB" => Some(0.0),
        _ => None,
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Source {
    pub name: String,
    pub volts: f64,
}

// one copy per input vector, each with a source on every port but its outputs
pub fn body(
    written: &Written,
    ports: &[String],
    subcircuit: &str,
    gmin: f64,
) -> Result<(String, Vec<Vec<Source>>)> {
    for pin in written.inputs.iter().chain(&written.outputs) {
        if !ports.iter().any(|port| port == pin) {
            fail!("{}: pin {pin} is no port of the netlist", written.cell);
        }
    }
    let count = 1usize << written.inputs.len();
    let mut text = String::new();
    let mut sources = Vec::new();
    for copy in 0..count {
        let levels = levels(written.inputs.len(), copy);
        let mut nodes = Vec::new();
        let mut list = Vec::new();
        for port in ports {
            let node = format!("{}_{copy}", port.to_ascii_lowercase());
            let volts = if let Some(volts) = rail_level(port) {
                volts
            } else if let Some(at) = written.inputs.iter().position(|input| input == port) {
                if levels[at] { VDD } else { 0.0 }
            } else if written.outputs.contains(port) {
                nodes.push(node);
                continue;
            } else {
                fail!(
                    "{}: port {port} is neither a rail, an input nor an output",
                    written.cell
                );
            };
            let name = source_name(port, copy);
            text.push_str(&format!("{name} {node} 0 {volts}\n"));
            list.push(Source { name, volts });
            nodes.push(node);
        }
        text.push_str(&format!("x{copy} {} {subcircuit}\n", nodes.join(" ")));
        sources.push(list);
    }
    let currents: Vec<String> = sources
        .iter()
        .flatten()
        .map(|source| format!("i({})", source.name))
        .collect();

    // leakage points are solved with Sparse 1.3, because KLU, which the head selects for every
    // deck, left the kit's plain xor2_1 when !A&B out of balance by 1.5 pA
    text.push_str(&format!(
        ".control\noption sparse\noption gmin={gmin:e}\nop\nprint {}\n.endc\n.end\n",
        currents.join(" ")
    ));
    Ok((text, sources))
}

// a source's current is positive into its upper terminal, so the power it delivers is -V I
pub fn powers(
    values: &[f64],
    sources: &[Vec<Source>],
    inputs: &[String],
    deck: &Path,
) -> Result<Vec<f64>> {
    let expected: usize = sources.iter().map(Vec::len).sum();
    if values.len() != expected {
        fail!(
            "{}: {} currents read, {expected} expected",
            deck.display(),
            values.len()
        );
    }
    let mut values = values.iter();
    let mut powers = Vec::new();
    for (copy, list) in sources.iter().enumerate() {
        let read: Vec<measure::Source> = list
            .iter()
            .zip(values.by_ref())
            .map(|(source, amps)| measure::Source {
                name: source.name.clone(),
                volts: source.volts,
                amps: *amps,
            })
            .collect();
        let state = format!(
            "{} when {}",
            deck.display(),
            when_text(inputs, &levels(inputs.len(), copy))
        );
        measure::balance(&state, &read)?;
        powers.push(read.iter().map(|source| -source.volts * source.amps).sum());
    }
    Ok(powers)
}

pub fn gmin_label(gmin: f64) -> String {
    format!("gmin_{gmin:e}")
}

// both gmin runs, each a power per vector
pub fn direct(
    setting: &Setting,
    folder: &Path,
    corner: &str,
    written: &Written,
) -> Result<Vec<[f64; 2]>> {
    let name = &written.cell;
    let folder = folder.join(corner).join(name);

    // independent netlist
    let rewrite = variant::rewrite(setting, corner, name, &folder.join(format!("{name}.spice")))?;
    let (ports, rewrite_name, rewrite_path) = (&rewrite.ports, &rewrite.name, &rewrite.path);

    let mut runs = Vec::new();
    for gmin in [GMIN, GMIN_LOW] {
        let (body, sources) = body(written, ports, rewrite_name, gmin)?;
        let title = format!("verify leakage: {name} at {corner}, gmin {gmin:e}");
        let deck = folder.join(format!("{}.sp", gmin_label(gmin)));
        let text = setting.head(&title, &[rewrite_path]) + &body;
        let names: Vec<String> = sources
            .iter()
            .flatten()
            .map(|source| format!("i({})", source.name))
            .collect();
        let refs: Vec<&str> = names.iter().map(String::as_str).collect();
        let output = ngspice::run(&deck, &text)?;
        let values = ngspice::values(&output, &refs)?;
        runs.push(powers(&values, &sources, &written.inputs, &deck)?);
    }
    Ok(runs[0]
        .iter()
        .zip(&runs[1])
        .map(|(coarse, fine)| [*coarse, *fine])
        .collect())
}

// each written state against its vector's direct run
pub fn compare(corner: &str, written: &Written, direct: &[[f64; 2]]) -> (Vec<State>, Vec<String>) {
    let mut states = Vec::new();
    let mut problems = Vec::new();
    for (index, power) in direct.iter().enumerate() {
        if !power.iter().all(|watts| *watts > 0.0) {
            problems.push(format!(
                "{corner} {} when {}: the direct runs give {:e} W at gmin {GMIN:e} and {:e} W at {GMIN_LOW:e}, a positive power was expected",
                written.cell,
                when_text(&written.inputs, &levels(written.inputs.len(), index)),
                power[0],
                power[1]
            ));
        }
    }
    for (index, when, watts) in &written.states {
        let Some([coarse, fine]) = direct.get(*index) else {
            problems.push(format!(
                "{corner} {} when {when}: no direct run",
                written.cell
            ));
            continue;
        };
        if !(*coarse > 0.0 && *fine > 0.0) {
            continue;
        }
        states.push(State {
            corner: corner.to_string(),
            cell: written.cell.clone(),
            when: when.clone(),
            written: *watts,
            direct: *coarse,
            fine: *fine,
        });
    }
    (states, problems)
}

#[derive(Debug, Default)]
pub struct Outcome {
    pub states: Vec<State>,
    pub problems: Vec<String>,
}

pub fn measure(root: &Path, scope: &Scope) -> Result<Outcome> {
    let setting = Setting::open(root)?;
    let folder: PathBuf = root.join(FOLDER);
    let paths: Vec<PathBuf> = libraries(root)?
        .into_iter()
        .filter(|path| path.file_stem().and_then(|stem| stem.to_str()).is_some_and(|corner| scope.corners.is_empty() || scope.corners.iter().any(|name| name == corner)))
        .collect();
    let mut outcome = Outcome::default();
    let wanted: Vec<&str> = if scope.corners.is_empty() { CORNERS.to_vec() } else { scope.corners.iter().map(String::as_str).collect() };
    for corner in wanted {
        if !paths
            .iter()
            .any(|path| path.file_stem().is_some_and(|stem| stem == corner))
        {
            outcome.problems.push(format!(
                "{}: no library of {corner}",
                root.join(liberty::FOLDER).display()
            ));
        }
    }

    // every library is read before any run
    let mut cells = Vec::new();
    for path in &paths {
        let origin = path.display().to_string();
        let Some(corner) = path.file_stem().and_then(|stem| stem.to_str()) else {
            outcome
                .problems
                .push(format!("{origin}: no corner in the name"));
            continue;
        };
        match variant::read(path).and_then(|text| read_library(&text, &origin)) {
            Ok(found) => {
                for written in found {
                    match written {
                        Ok(written) if !scope.holds(&written.cell, corner) => {}
                        Ok(written) => {
                            outcome.problems.extend(written.problems.iter().cloned());
                            cells.push((corner.to_string(), written));
                        }
                        Err(error) => outcome.problems.push(error.0),
                    }
                }
            }
            Err(error) => outcome.problems.push(error.0),
        }
    }

    for cell in &scope.cells {
        for path in &paths {
            let corner = path.file_stem().and_then(|stem| stem.to_str()).unwrap_or_default();
            if !cells.iter().any(|(found, written)| found == corner && &written.cell == cell) {
                outcome.problems.push(format!("{}: no cell {cell}", path.display()));
            }
        }
    }

    // decks run side by side, one ngspice process each
    let results: Vec<Result<Vec<[f64; 2]>>> = cells
        .par_iter()
        .map(|(corner, written)| direct(&setting, &folder, corner, written))
        .collect();
    for ((corner, written), result) in cells.iter().zip(results) {
        match result {
            Ok(direct) => {
                let (states, problems) = compare(corner, written, &direct);
                outcome.states.extend(states);
                outcome.problems.extend(problems);
            }
            Err(error) => outcome
                .problems
                .push(format!("{corner} {}: {error}", written.cell)),
        }
    }
    write_whole(&root.join(RESULT), &csv(&outcome.states))?;
    Ok(outcome)
}

pub fn csv(states: &[State]) -> String {
    let mut text = String::from(
        "corner,cell,when,written_w,direct_gmin_1e-15_w,direct_gmin_1e-16_w,error_pct,error_pa,verdict\n",
    );
    for state in states {
        text.push_str(&format!(
            "{},{},{},{:.6e},{:.6e},{:.6e},{:.3},{:.3e},{}\n",
            state.corner,
            state.cell,
            state.when,
            state.written,
            state.direct,
            state.fine,
            state.error_pct(),
            state.error_amps() * 1e12,
            state.verdict()
        ));
    }
    text
}

// cells in the order first met, per corner
fn groups(states: &[State]) -> Vec<Vec<&State>> {
    let mut groups: Vec<Vec<&State>> = Vec::new();
    for state in states {
        match groups
            .iter_mut()
            .find(|group| group[0].corner == state.corner && group[0].cell == state.cell)
        {
            Some(group) => group.push(state),
            None => groups.push(vec![state]),
        }
    }
    groups
}

pub fn summary(states: &[State]) -> String {
    let header = [
        "corner",
        "cell",
        "states",
        "worst when",
        "written pW",
        "direct pW",
        "error %",
        "error pA",
        "verdict",
    ];
    let lines: Vec<[String; 9]> = groups(states)
        .iter()
        .filter_map(|group| {
            let worst = worst(group.iter().copied())?;
            let passed = group
                .iter()
                .all(|state| state.passes() && state.gmin_agrees());
            Some([
                worst.corner.clone(),
                worst.cell.clone(),
                group.len().to_string(),
                worst.when.clone(),
                picowatts(worst.written),
                picowatts(worst.direct),
                format!("{:+.2}", worst.error_pct()),
                picoamps(worst.error_amps()),
                if passed { "pass" } else { "fail" }.to_string(),
            ])
        })
        .collect();
    let borrowed: Vec<[&str; 9]> = lines
        .iter()
        .map(|line| line.each_ref().map(String::as_str))
        .collect();
    aligned(&header, &borrowed)
}

pub fn bound_text() -> String {
    format!("{}% or {} pA", RELATIVE * 100.0, ABSOLUTE_AMPS * 1e12)
}

pub fn reasons(outcome: &Outcome) -> Vec<String> {
    let mut reasons = Vec::new();

    // leakage misses first, one a cell and corner
    for group in groups(&outcome.states) {
        let missed: Vec<&State> = group
            .iter()
            .copied()
            .filter(|state| !state.passes())
            .collect();
        if let Some(worst) = worst(missed.iter().copied()) {
            reasons.push(format!(
                "leakage at {} {}: {} of {} states beyond {}, worst when {} written {} pW against {} pW direct ({:+.1}%)",
                worst.corner,
                worst.cell,
                missed.len(),
                group.len(),
                bound_text(),
                worst.when,
                picowatts(worst.written),
                picowatts(worst.direct),
                worst.error_pct()
            ));
        }
    }

    // gmin disagreements
    for state in outcome.states.iter().filter(|state| !state.gmin_agrees()) {
        reasons.push(format!(
            "gmin at {}: {} pW at {GMIN:e} and {} pW at {GMIN_LOW:e} differ by more than {}% or {} pA",
            state.place(),
            picowatts(state.direct),
            picowatts(state.fine),
            GMIN_RELATIVE * 100.0,
            ABSOLUTE_AMPS * 1e12
        ));
    }

    reasons.extend(
        outcome
            .problems
            .iter()
            .map(|problem| first_line(problem).to_string()),
    );
    if outcome.states.is_empty() {
        reasons.push("no leakage state was compared".to_string());
    }
    reasons
}

pub fn run(root: &Path, scope: &Scope) -> Result<()> {
    let outcome = match measure(root, scope) {
        Ok(outcome) => outcome,
        Err(error) => {
            println!("verify leakage: FAIL ({error})");
            return Err(error);
        }
    };
    for problem in &outcome.problems {
        println!("{problem}");
    }
    print!("{}", summary(&outcome.states));
    verdict("leakage", &reasons(&outcome))
}

#[cfg(test)]
mod tests {
    use super::*;

    const NAND2: &str = "sky130_fd_sc_hd__nand2_1";

    fn state(when: &str, written: f64, direct: f64) -> State {
        State {
            corner: "tt_svt_b00".to_string(),
            cell: NAND2.to_string(),
            when: when.to_string(),
            written,
            direct,
            fine: direct,
        }
    }

    fn limit() -> f64 {
        ABSOLUTE_AMPS * VDD
    }

    #[test]
    fn five_percent_at_a_large_state() {
        let direct = 10.84e-12;
        assert!(state("A&B", direct * 1.0499, direct).passes());
        assert!(!state("A&B", direct * 1.0501, direct).passes());
        assert!(state("A&B", direct * 0.9501, direct).passes());
        assert!(!state("A&B", direct * 0.9499, direct).passes());
    }

    // 5% of 5 fA would allow a quarter of a femtoamp
    #[test]
    fn a_twentieth_of_a_picoamp_at_a_femtoamp_state() {
        let direct = 5e-15 * VDD;
        assert!(state("!A&!B", direct + 0.999 * limit(), direct).passes());
        assert!(!state("!A&!B", direct + 1.001 * limit(), direct).passes());

        let direct = 0.8e-12 * VDD;
        assert!(state("!A&!B", direct + 0.999 * limit(), direct).passes());
        assert!(!state("!A&!B", direct + 1.001 * limit(), direct).passes());
        assert!(state("!A&!B", direct - 0.999 * limit(), direct).passes());
        assert!(!state("!A&!B", direct - 1.001 * limit(), direct).passes());
    }

    #[test]
    fn gmin_runs_agree_within_one_percent_or_a_twentieth_of_a_picoamp() {
        let with_fine = |direct: f64, fine: f64| State {
            fine,
            ..state("A&B", direct, direct)
        };
        let large = 10.84e-12;
        assert!(with_fine(large, large / 0.9901).gmin_agrees());
        assert!(!with_fine(large, large / 0.9899).gmin_agrees());
        assert!(with_fine(large, large * 0.9901).gmin_agrees());
        assert!(!with_fine(large, large * 0.9899).gmin_agrees());

        let small = 0.2576e-12;
        assert!(with_fine(small, small - 0.999 * limit()).gmin_agrees());
        assert!(!with_fine(small, small - 1.001 * limit()).gmin_agrees());
        assert!(with_fine(small, small + 0.999 * limit()).gmin_agrees());
        assert!(!with_fine(small, small + 1.001 * limit()).gmin_agrees());
        assert_eq!(
            with_fine(small, small + 1.001 * limit()).verdict(),
            "fail gmin"
        );
        assert_eq!(
            State {
                fine: small * 2.0,
                ..state("A&B", small * 2.0, small)
            }
            .verdict(),
            "fail leakage gmin"
        );
    }

    // the femtoamp state misses by less power but by more of its bound
    #[test]
    fn worst_state_in_both_orders() {
        let large = state("A&B", 10.0e-12 * 1.04, 10.0e-12);
        let small = state("!A&!B", 9e-15 + 0.9 * limit(), 9e-15);
        assert!(large.error() > small.error());
        assert_eq!(worst([&large, &small]), Some(&small));
        assert_eq!(worst([&small, &large]), Some(&small));
        assert_eq!(worst(Vec::<&State>::new()), None);
    }

    #[test]
    fn tie_keeps_the_first_state() {
        let first = state("!A&B", 10.0e-12 * 1.02, 10.0e-12);
        let second = state("A&!B", 20.0e-12 * 1.02, 20.0e-12);
        assert_eq!(first.ratio(), second.ratio());
        assert_eq!(worst([&first, &second]).unwrap().when, "!A&B");
        assert_eq!(worst([&second, &first]).unwrap().when, "A&!B");
    }

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn when_is_a_full_vector_in_the_writer_form() {
        let inputs = pins(&["A", "B"]);
        assert_eq!(vector("!A&!B", &inputs), Ok(0));
        assert_eq!(vector("!A&B", &inputs), Ok(1));
        assert_eq!(vector("A&!B", &inputs), Ok(2));
        assert_eq!(vector("A&B", &inputs), Ok(3));
        for index in 0..8 {
            let three = pins(&["A1", "A2", "B1"]);
            let text = when_text(&three, &levels(3, index));
            assert_eq!(vector(&text, &three), Ok(index), "{text}");
        }
        for (when, reason) in [
            (
                "A&!C",
                "names pin C, which is not an input of the cell (A, B)",
            ),
            ("A&!A", "names pin A twice"),
            ("A", "leaves out B"),
            ("!B&A", "is not in the writer's form A&!B"),
            ("A&&B", "term \"\" is not a pin or its negation"),
            ("A|B", "term \"A|B\" is not a pin or its negation"),
            ("A & B", "term \"A \" is not a pin or its negation"),
            ("", "term \"\" is not a pin or its negation"),
        ] {
            assert_eq!(vector(when, &inputs), Err(reason.to_string()), "{when}");
        }
    }

    #[test]
    fn power_in_five_digits() {
        assert_eq!(picowatts(10.84013e-12), "10.840");
        assert_eq!(picowatts(0.0102345e-12), "0.010235");
        assert_eq!(picowatts(123456.0e-12), "123456");
        assert_eq!(picowatts(0.0), "0");
        assert_eq!(picoamps(3.3344e-12), "+3.3344");
        assert_eq!(picoamps(-3.06e-17), "-3.06e-5");
    }

    #[test]
    fn mean_within_the_written_rounding() {
        assert!(within_rounding(3.0, 3.00000025));
        assert!(!within_rounding(3.000001, 3.00000025));
        assert!(within_rounding(0.005834886, 0.0058348855));
        assert!(!within_rounding(0.005834887, 0.0058348855));
        assert!(!within_rounding(0.005834885, 0.0058348855 + 1e-12));
        assert!(!within_rounding(f64::NAN, 3.0));
    }

    fn nand2(unit: &str, total: &str, states: &str) -> String {
        let total = if total.is_empty() {
            String::new()
        } else {
            format!("cell_leakage_power : {total};\n")
        };
        format!(
            "library (\"case\") {{\n\
             {unit}\n\
             cell (\"{NAND2}\") {{\n\
             {total}{states}\
             pin (\"A\") {{ direction : input; }}\n\
             pin (\"B\") {{ direction : input; }}\n\
             pin (\"Y\") {{ direction : output; function : \"!(A&B)\"; }}\n\
             }}\n}}\n"
        )
    }

    const UNIT: &str = "leakage_power_unit : \"1nW\";";

    fn groups_of(pairs: &[(&str, &str)]) -> String {
        pairs
            .iter()
            .map(|(when, value)| {
                format!("leakage_power () {{ when : \"{when}\"; value : {value}; }}\n")
            })
            .collect()
    }

    const GOOD: [(&str, &str); 4] = [
        ("!A&!B", "0.001"),
        ("!A&B", "0.002"),
        ("A&!B", "0.003"),
        ("A&B", "0.006"),
    ];

    fn read(text: &str) -> Written {
        let mut cells = read_library(text, "case.lib").unwrap();
        assert_eq!(cells.len(), 1);
        cells.pop().unwrap().unwrap()
    }

    #[test]
    fn good_library_gives_every_state_in_watts() {
        let cell = read(&nand2(UNIT, "0.003", &groups_of(&GOOD)));
        assert_eq!(cell.problems, Vec::<String>::new());
        assert_eq!(cell.inputs, pins(&["A", "B"]));
        assert_eq!(cell.outputs, pins(&["Y"]));
        assert_eq!(cell.states.len(), 4);
        assert_eq!(cell.states[2].0, 2);
        assert_eq!(cell.states[2].1, "A&!B");
        assert!((cell.states[2].2 - 3e-12).abs() < 1e-24);

        let text = nand2("leakage_power_unit : \"10pW\";", "0.003", &groups_of(&GOOD));
        let cell = read(&text);
        assert!((cell.states[3].2 - 6e-14).abs() < 1e-26);
    }

    #[test]
    fn garbled_states_fail() {
        let problems = |states: &str, total: &str| read(&nand2(UNIT, total, states)).problems;

        let missing_when = GOOD
            .iter()
            .map(|(when, value)| {
                if *when == "A&B" {
                    format!("leakage_power () {{ value : {value}; }}\n")
                } else {
                    groups_of(&[(when, value)])
                }
            })
            .collect::<String>();
        let found = problems(&missing_when, "0.003");
        assert_eq!(found.len(), 2, "{found:?}");
        assert!(
            found[0].ends_with("leakage_power: no attribute when"),
            "{found:?}"
        );
        assert!(
            found[1].ends_with("cell (sky130_fd_sc_hd__nand2_1): no leakage_power group when A&B"),
            "{found:?}"
        );

        let repeated = groups_of(&[GOOD[0], GOOD[1], GOOD[2], ("A&!B", "0.006")]);
        let found = problems(&repeated, "0.003");
        assert_eq!(found.len(), 2, "{found:?}");
        assert!(
            found[0].contains("when \"A&!B\" is given twice"),
            "{found:?}"
        );
        assert!(
            found[1].contains("no leakage_power group when A&B"),
            "{found:?}"
        );

        let stranger = groups_of(&[GOOD[0], GOOD[1], GOOD[2], ("A&C", "0.006")]);
        let found = problems(&stranger, "0.003");
        assert!(
            found[0].contains("when \"A&C\" names pin C, which is not an input of the cell (A, B)"),
            "{found:?}"
        );
        assert!(
            found[1].contains("no leakage_power group when A&B"),
            "{found:?}"
        );

        let short = groups_of(&GOOD[..3]);
        let found = problems(&short, "0.003");
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(
            found[0].starts_with(
                "case.lib:3: cell (sky130_fd_sc_hd__nand2_1): no leakage_power group when A&B"
            ),
            "{found:?}"
        );

        for value in ["0", "-0.006"] {
            let found = problems(
                &groups_of(&[GOOD[0], GOOD[1], GOOD[2], ("A&B", value)]),
                "0.003",
            );
            assert!(
                found[0].contains(&format!("when \"A&B\" value {value} is not positive")),
                "{found:?}"
            );
        }

        let twice =
            groups_of(&GOOD).replacen("when : \"A&B\";", "when : \"A&B\"; when : \"A&!B\";", 1);
        let found = problems(&twice, "0.003");
        assert!(found[0].contains("when given again"), "{found:?}");
        assert!(
            found[1].contains("no leakage_power group when A&B"),
            "{found:?}"
        );

        let garbled = groups_of(&[GOOD[0], GOOD[1], GOOD[2], ("A&B", "6pW")]);
        let found = problems(&garbled, "0.003");
        assert!(
            found[0].contains("value is \"6pW\", not a finite number"),
            "{found:?}"
        );

        let found = problems(&groups_of(&GOOD), "0.003001");
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(
            found[0].contains(
                "cell_leakage_power 0.003001 is not the mean 3.0000000e-3 of its 4 states"
            ),
            "{found:?}"
        );
        let found = problems(&groups_of(&GOOD), "");
        assert!(found[0].contains("cell_leakage_power"), "{found:?}");
    }

    #[test]
    fn garbled_library_fails() {
        let good = groups_of(&GOOD);
        for (unit, reason) in [
            ("", "no leakage_power_unit"),
            (
                "leakage_power_unit : \"1nA\";",
                "leakage_power_unit 1nA is not a count of",
            ),
            (
                "leakage_power_unit : \"nW\";",
                "leakage_power_unit nW has no positive count",
            ),
            (
                "leakage_power_unit : \"0nW\";",
                "leakage_power_unit 0nW has no positive count",
            ),
        ] {
            let error = read_library(&nand2(unit, "0.003", &good), "case.lib").unwrap_err();
            assert!(
                error.0.starts_with("case.lib:1: library (case): "),
                "{error}"
            );
            assert!(error.0.contains(reason), "{unit}: {error}");
        }

        let text = nand2(UNIT, "0.003", &good);
        let unclosed = &text[..text.len() - 3];
        assert!(read_library(unclosed, "case.lib").is_err());
        assert!(read_library("", "case.lib").is_err());
        let error =
            read_library(&format!("library (\"case\") {{\n{UNIT}\n}}\n"), "case.lib").unwrap_err();
        assert!(error.0.ends_with("no cell"), "{error}");

        let pinless = text.replace("pin (\"A\") { direction : input; }\n", "pin (\"A\") { }\n");
        let error = read_library(&pinless, "case.lib")
            .unwrap()
            .pop()
            .unwrap()
            .unwrap_err();
        assert!(
            error.0.contains("pin (A): no attribute direction"),
            "{error}"
        );
    }

    fn written_cell(inputs: &[&str]) -> Written {
        Written {
            cell: NAND2.to_string(),
            inputs: pins(inputs),
            outputs: pins(&["Y"]),
            states: Vec::new(),
            problems: Vec::new(),
        }
    }

    // every copy's input sources and their nodes on the instance line
    fn input_levels(deck: &str, ports: &[String], inputs: &[&str], copy: usize) -> Vec<f64> {
        let instance = deck
            .lines()
            .find(|line| line.starts_with(&format!("x{copy} ")))
            .unwrap();
        let nodes: Vec<&str> = instance.split_whitespace().skip(1).collect();
        assert_eq!(nodes.len(), ports.len() + 1, "{instance}");
        inputs
            .iter()
            .map(|input| {
                let at = ports.iter().position(|port| port == input).unwrap();
                let node = nodes[at];
                let line = deck
                    .lines()
                    .find(|line| line.split_whitespace().nth(1) == Some(node))
                    .unwrap_or_else(|| panic!("no source on {node}"));
                let words: Vec<&str> = line.split_whitespace().collect();
                assert_eq!(words[2], "0", "{line}");
                words[3].parse().unwrap()
            })
            .collect()
    }

    #[test]
    fn every_input_at_its_rail_for_every_vector() {
        for inputs in [&["A", "B"][..], &["A1", "A2", "B1"][..]] {
            let mut ports = pins(inputs);
            ports.extend(pins(&["VGND", "VNB", "VPB", "VPWR", "Y"]));
            let cell = written_cell(inputs);
            let (deck, sources) = body(&cell, &ports, "verify_cell", GMIN_LOW).unwrap();
            let count = 1 << inputs.len();
            assert_eq!(sources.len(), count);
            for (copy, list) in sources.iter().enumerate() {
                let expected: Vec<f64> = levels(inputs.len(), copy)
                    .iter()
                    .map(|high| if *high { VDD } else { 0.0 })
                    .collect();
                assert_eq!(
                    input_levels(&deck, &ports, inputs, copy),
                    expected,
                    "{deck}"
                );
                for (rail, volts) in [("VPWR", VDD), ("VPB", VDD), ("VGND", 0.0), ("VNB", 0.0)] {
                    let name = source_name(rail, copy);
                    assert!(
                        list.contains(&Source {
                            name: name.clone(),
                            volts
                        }),
                        "{list:?}"
                    );
                    assert!(
                        deck.contains(&format!(
                            "\n{name} {}_{copy} 0 {volts}\n",
                            rail.to_ascii_lowercase()
                        )),
                        "{deck}"
                    );
                }
                assert_eq!(list.len(), inputs.len() + 4);
                assert!(!deck.contains(&format!("vy_{copy}")), "{deck}");
                assert!(deck.contains(&format!(" y_{copy} verify_cell\n")), "{deck}");
            }
            assert!(
                deck.contains("\n.control\noption sparse\noption gmin=1e-16\nop\nprint i(va"),
                "{deck}"
            );
            let printed = deck
                .lines()
                .find(|line| line.starts_with("print "))
                .unwrap();
            assert_eq!(
                printed.split_whitespace().count(),
                1 + count * (inputs.len() + 4)
            );
        }
    }

    #[test]
    fn ports_must_match_the_pins() {
        let cell = written_cell(&["A", "B"]);
        let ports = pins(&["A", "B", "C", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        let error = body(&cell, &ports, "verify_cell", GMIN).unwrap_err();
        assert!(
            error
                .0
                .contains("port C is neither a rail, an input nor an output"),
            "{error}"
        );
        let ports = pins(&["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        let error = body(&cell, &ports, "verify_cell", GMIN).unwrap_err();
        assert!(
            error.0.contains("pin B is no port of the netlist"),
            "{error}"
        );
    }

    #[test]
    fn power_sums_every_source_of_a_copy() {
        let sources = vec![
            vec![
                Source {
                    name: "vvpwr_0".to_string(),
                    volts: VDD,
                },
                Source {
                    name: "vvgnd_0".to_string(),
                    volts: 0.0,
                },
                Source {
                    name: "va_0".to_string(),
                    volts: VDD,
                },
            ],
            vec![Source {
                name: "vvpwr_1".to_string(),
                volts: VDD,
            }],
        ];
        let deck = Path::new("leakage.sp");
        let inputs = pins(&["A"]);
        let found = powers(&[-1e-12, 1.1e-12, -1e-13, 0.0], &sources, &inputs, deck).unwrap();
        assert!((found[0] - 1.98e-12).abs() < 1e-24, "{found:?}");
        assert_eq!(found[1], 0.0);
        let error = powers(&[-1e-12], &sources, &inputs, deck).unwrap_err();
        assert_eq!(error.0, "leakage.sp: 1 currents read, 4 expected");
    }

    #[test]
    fn unbalanced_copy_fails_with_its_state() {
        let sources = vec![
            vec![
                Source {
                    name: "vvpwr_0".to_string(),
                    volts: VDD,
                },
                Source {
                    name: "vvgnd_0".to_string(),
                    volts: 0.0,
                },
            ],
            vec![
                Source {
                    name: "vvpwr_1".to_string(),
                    volts: VDD,
                },
                Source {
                    name: "vvgnd_1".to_string(),
                    volts: 0.0,
                },
            ],
        ];
        let deck = Path::new("leakage.sp");
        let inputs = pins(&["A"]);
        assert!(powers(&[-2e-12, 2e-12, -1.5e-12, 1.5e-12], &sources, &inputs, deck).is_ok());
        let error =
            powers(&[-2e-12, 2e-12, -1.5e-12, 0.2e-12], &sources, &inputs, deck).unwrap_err();
        assert!(
            error
                .0
                .starts_with("leakage.sp when A: source currents sum to -1.3000e-12 A"),
            "{error}"
        );
        let error = powers(
            &[-2e-12, f64::NAN, -1.5e-12, 1.5e-12],
            &sources,
            &inputs,
            deck,
        )
        .unwrap_err();
        assert!(
            error
                .0
                .starts_with("leakage.sp when !A: source vvgnd_0 reads"),
            "{error}"
        );
    }

    fn resistor_cell(name: &str) -> String {
        format!(
            ".subckt {name} A B VGND VNB VPB VPWR Y\n\
             r1 VPWR VGND 1g\nr2 A VGND 1g\nr3 B Y 1g\n.ends {name}\n"
        )
    }

    #[test]
    fn direct_run_of_a_resistor_cell() {
        let folder =
            std::env::temp_dir().join(format!("fatgate-verify-leakage-{}", std::process::id()));
        let ports = pins(&["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        let cell = written_cell(&["A", "B"]);
        let (body, sources) = body(&cell, &ports, "cell", GMIN).unwrap();
        let names: Vec<String> = sources
            .iter()
            .flatten()
            .map(|source| format!("i({})", source.name))
            .collect();
        let refs: Vec<&str> = names.iter().map(String::as_str).collect();

        let deck = folder.join("resistors.sp");
        let text = format!("* resistors\n{}{body}", resistor_cell("cell"));
        let output = ngspice::run(&deck, &text).unwrap();
        let values = ngspice::values(&output, &refs).unwrap();
        let found = powers(&values, &sources, &cell.inputs, &deck).unwrap();
        let one = VDD * VDD / 1e9;
        for (found, expected) in found.iter().zip([one, one, 2.0 * one, 2.0 * one]) {
            assert!(
                (found - expected).abs() < 1e-6 * expected,
                "{found:e} {expected:e}"
            );
        }

        // a cell the deck does not hold
        let deck = folder.join("missing.sp");
        let text = format!("* missing\n{}{body}", resistor_cell("other"));
        let error = ngspice::run(&deck, &text)
            .and_then(|output| ngspice::values(&output, &refs))
            .unwrap_err();
        assert!(error.0.starts_with(&deck.display().to_string()), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn non_positive_direct_power_fails_the_state() {
        let mut cell = written_cell(&["A"]);
        cell.states = vec![(0, "!A".to_string(), 1e-12), (1, "A".to_string(), 2e-12)];
        let (states, problems) = compare("tt_svt_b00", &cell, &[[1e-12, 1e-12], [0.0, 2e-12]]);
        assert_eq!(states.len(), 1);
        assert_eq!(states[0].when, "!A");
        assert_eq!(problems.len(), 1);
        assert!(
            problems[0].starts_with(
                "tt_svt_b00 sky130_fd_sc_hd__nand2_1 when A: the direct runs give 0e0 W"
            ),
            "{problems:?}"
        );

        let (states, problems) = compare("tt_svt_b00", &cell, &[[1e-12, 1e-12]]);
        assert_eq!(states.len(), 1);
        assert!(
            problems[0].ends_with("when A: no direct run"),
            "{problems:?}"
        );
    }

    #[test]
    fn reasons_begin_with_the_leakage_misses() {
        let inverter = "sky130_fd_sc_hd__inv_4";
        let of = |cell: &str, when: &str, written: f64, direct: f64| State {
            cell: cell.to_string(),
            ..state(when, written, direct)
        };
        let outcome = Outcome {
            states: vec![
                of(inverter, "!A", 10.84013e-12, 0.8296455e-12),
                of(inverter, "A", 0.8296426e-12, 10.84015e-12),
                of(NAND2, "A&B", 5.0e-12, 5.0e-12),
                State {
                    fine: 4.0e-12,
                    ..of(NAND2, "!A&B", 4.5e-12, 4.5e-12)
                },
            ],
            problems: vec![
                "case.lib:3: cell (x): no leakage_power group when A\nsecond line".to_string(),
            ],
        };
        assert_eq!(
            reasons(&outcome),
            vec![
                "leakage at tt_svt_b00 sky130_fd_sc_hd__inv_4: 2 of 2 states beyond 5% or 0.05 pA, worst when !A written 10.840 pW against 0.82965 pW direct (+1206.6%)",
                "gmin at tt_svt_b00 sky130_fd_sc_hd__nand2_1 when !A&B: 4.5000 pW at 1e-15 and 4.0000 pW at 1e-16 differ by more than 1% or 0.05 pA",
                "case.lib:3: cell (x): no leakage_power group when A",
            ]
        );
        let table = summary(&outcome.states);
        assert_eq!(table.lines().count(), 3, "{table}");
        assert!(
            table
                .lines()
                .nth(1)
                .unwrap()
                .starts_with("tt_svt_b00  sky130_fd_sc_hd__inv_4    2       !A "),
            "{table}"
        );
        assert!(table.lines().nth(2).unwrap().ends_with("fail"), "{table}");

        let empty = Outcome::default();
        assert_eq!(reasons(&empty), vec!["no leakage state was compared"]);
    }
}
