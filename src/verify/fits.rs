use std::path::{Path, PathBuf};

use crate::cell::measure::gmin_agree;
use crate::error::{Error, Result};
use crate::fail;
use crate::files::write_whole;
use crate::verify::decks::{self, Device, base_name, product_name};
use crate::verify::devices;
use crate::verify::netlist::{self, Swap};
use crate::verify::ngspice;
use crate::verify::verdict;

pub const FITS: &str = "build/fits.csv";
pub const INVERTER_CELL: &str = "sky130_fd_sc_hd__inv_4";
pub const INVERTER: &str = "build/extracted/sky130_fd_sc_hd__inv_4.spice";
pub const FOLDER: &str = "build/verify";

pub const DEVICE_BOUND: f64 = 0.05;
pub const EDGE_BOUND: f64 = 0.05;
pub const EDGE_FLOOR: f64 = 2e-12;

pub const PAIRS: [(&str, &str); 2] = [
    ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt"),
    ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"),
];

#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub reference: String,
    pub target: String,
    pub width_um: f64,
    pub length_um: f64,
    pub dvt_v: f64,
    pub mu: f64,
    pub line: usize,
}

pub fn parse_pairs(text: &str, origin: &str) -> Result<Vec<Pair>> {
    let mut lines = text
        .lines()
        .enumerate()
        .filter(|(_, line)| !line.trim().is_empty());
    let Some((_, header)) = lines.next() else {
        fail!("{origin}: empty, no fitted pair");
    };
    let columns: Vec<&str> = header.split(',').map(str::trim).collect();
    let column = |name: &str| match columns.iter().position(|column| *column == name) {
        Some(at) => Ok(at),
        None => Err(Error(format!("{origin}:1: no column {name}"))),
    };
    let at = [
        column("reference")?,
        column("target")?,
        column("width_um")?,
        column("length_um")?,
        column("dvt_v")?,
        column("mu")?,
    ];

    let mut pairs: Vec<Pair> = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        let fields: Vec<&str> = line.split(',').map(str::trim).collect();
        if fields.len() != columns.len() {
            fail!(
                "{origin}:{number}: {} fields for {} columns",
                fields.len(),
                columns.len()
            );
        }
        let value = |at: usize| -> Result<f64> {
            match fields[at].parse::<f64>() {
                Ok(value) if value.is_finite() => Ok(value),
                _ => Err(Error(format!(
                    "{origin}:{number}: {} is \"{}\", not a finite number",
                    columns[at], fields[at]
                ))),
            }
        };
        let pair = Pair {
            reference: fields[at[0]].to_string(),
            target: fields[at[1]].to_string(),
            width_um: value(at[2])?,
            length_um: value(at[3])?,
            dvt_v: value(at[4])?,
            mu: value(at[5])?,
            line: number,
        };
        if pair.width_um <= 0.0 || pair.length_um <= 0.0 {
            fail!(
                "{origin}:{number}: geometry {}/{} um is not positive",
                pair.width_um,
                pair.length_um
            );
        }
        if pair.mu <= 0.0 {
            fail!("{origin}:{number}: mu {} is not positive", pair.mu);
        }
        base_name(&pair.reference).map_err(|error| Error(format!("{origin}:{number}: {error}")))?;
        base_name(&pair.target).map_err(|error| Error(format!("{origin}:{number}: {error}")))?;
        if let Some(first) = pairs.iter().find(|first| first.target == pair.target) {
            fail!(
                "{origin}:{number}: {} is fitted again, first at line {}",
                pair.target,
                first.line
            );
        }
        pairs.push(pair);
    }

    for (reference, target) in PAIRS {
        if !pairs
            .iter()
            .any(|pair| pair.reference == reference && pair.target == target)
        {
            fail!("{origin}: no row fits {reference} to {target}, so its check cannot run");
        }
    }
    Ok(pairs)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Bound {
    Relative(f64),
    RelativeOrAbsolute(f64, f64),
}

impl Bound {
    pub fn allows(&self, fitted: f64, real: f64) -> bool {
        let difference = (fitted - real).abs();
        match *self {
            Bound::Relative(relative) => difference <= relative * real.abs(),
            Bound::RelativeOrAbsolute(relative, absolute) => {
                difference <= (relative * real.abs()).max(absolute)
            }
        }
    }

    pub fn text(&self) -> String {
        match *self {
            Bound::Relative(relative) => format!("{}%", relative * 100.0),
            Bound::RelativeOrAbsolute(relative, absolute) => {
                format!("{}% or {} ps", relative * 100.0, absolute * 1e12)
            }
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Quantity {
    pub name: &'static str,
    pub unit: &'static str,
    pub scale: f64,
    pub fitted: f64,
    pub real: f64,
    pub bound: Bound,
}

impl Quantity {
    pub fn error_pct(&self) -> f64 {
        (self.fitted / self.real - 1.0) * 100.0
    }

    pub fn passes(&self) -> bool {
        self.bound.allows(self.fitted, self.real)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Outcome {
    pub label: String,
    pub quantities: Vec<Quantity>,
}

impl Outcome {
    pub fn of_pair(pair: &Pair, quantities: Vec<Quantity>) -> Outcome {
        let name = |device: &str| base_name(device).unwrap_or(device).to_string();
        Outcome {
            label: format!("{} to {}", name(&pair.reference), name(&pair.target)),
            quantities,
        }
    }

    pub fn passes(&self) -> bool {
        self.quantities.iter().all(Quantity::passes)
    }

    pub fn errors(&self) -> String {
        let parts: Vec<String> = self
            .quantities
            .iter()
            .map(|quantity| format!("{} {:+.1}%", quantity.name, quantity.error_pct()))
            .collect();
        parts.join(", ")
    }
}

fn checked(name: &str, value: f64, deck: &Path) -> Result<f64> {
    if value.is_finite() && value > 0.0 {
        Ok(value)
    } else {
        fail!(
            "{}: {name} is {value}, a positive value was expected",
            deck.display()
        )
    }
}

fn gmin_checked(name: &str, value: f64, low: f64, deck: &Path) -> Result<f64> {
    if !gmin_agree(value, low) {
        fail!(
            "{}: {name} is {value:e} A at gmin {:e} and {low:e} A at gmin {:e}, beyond 1% or 0.05 pA",
            deck.display(),
            decks::GMIN,
            decks::GMIN_LOW
        );
    }
    Ok(value)
}

pub struct Setting {
    pub preamble: String,
    pub devices: PathBuf,
    pub inverter: String,
    pub inverter_origin: String,
    pub folder: PathBuf,
}

impl Setting {
    pub fn open(root: &Path) -> Result<Setting> {
        let models = devices::prepare(root)?;
        let inverter_path = root.join(INVERTER);
        Ok(Setting {
            preamble: models.preamble,
            devices: models.devices,
            inverter: read(&inverter_path)?,
            inverter_origin: inverter_path.display().to_string(),
            folder: root.join(FOLDER),
        })
    }
}

pub fn devices(setting: &Setting, pair: &Pair) -> Result<Vec<Quantity>> {
    let deck = setting
        .folder
        .join(base_name(&pair.target)?)
        .join("devices.sp");
    let device = Device {
        fitted: &pair.reference,
        real: &pair.target,
        width_um: pair.width_um,
        length_um: pair.length_um,
        dvt: pair.dvt_v,
        mu: pair.mu,
    };
    let text = decks::device_deck(&setting.preamble, &setting.devices, &device)?;
    let output = ngspice::run(&deck, &text)?;
    let values = ngspice::values(&output, &decks::DEVICE_VALUES)?;
    let [
        ion_fitted,
        ioff_fitted,
        ion_real,
        ioff_real,
        ioff_fitted_low,
        ioff_real_low,
    ] = values[..]
    else {
        fail!(
            "{}: {} values read, {} expected",
            deck.display(),
            values.len(),
            decks::DEVICE_VALUES.len()
        );
    };
    let ioff_fitted = gmin_checked(
        "ioff_fitted",
        checked("ioff_fitted", ioff_fitted, &deck)?,
        ioff_fitted_low,
        &deck,
    )?;
    let ioff_real = gmin_checked(
        "ioff_real",
        checked("ioff_real", ioff_real, &deck)?,
        ioff_real_low,
        &deck,
    )?;
    let bound = Bound::Relative(DEVICE_BOUND);
    Ok(vec![
        Quantity {
            name: "Ion",
            unit: "uA",
            scale: 1e6,
            fitted: checked("ion_fitted", ion_fitted, &deck)?,
            real: checked("ion_real", ion_real, &deck)?,
            bound,
        },
        Quantity {
            name: "Ioff",
            unit: "pA",
            scale: 1e12,
            fitted: ioff_fitted,
            real: ioff_real,
            bound,
        },
    ])
}

// the fitted copy puts the shifted reference where the cell holds the reference or the target,
// and the real copy puts the target there
pub fn inverter(setting: &Setting, pair: &Pair) -> Result<Vec<Quantity>> {
    let origin = &setting.inverter_origin;
    let text = &setting.inverter;
    let target = base_name(&pair.target)?;
    let held = match (
        netlist::uses(text, origin, &pair.reference)?,
        netlist::uses(text, origin, &pair.target)?,
    ) {
        (true, false) => pair.reference.as_str(),
        (false, true) => pair.target.as_str(),
        (true, true) => fail!(
            "{origin}: {INVERTER_CELL} holds both {} and {}",
            pair.reference,
            pair.target
        ),
        (false, false) => fail!(
            "{origin}: {INVERTER_CELL} holds neither {} nor {}",
            pair.reference,
            pair.target
        ),
    };
    let shifted = product_name(&pair.reference)?;
    let fitted_name = format!("inv_4_fitted_{target}");
    let real_name = format!("inv_4_real_{target}");
    let fitted = netlist::rewrite(
        text,
        origin,
        INVERTER_CELL,
        &fitted_name,
        &Swap {
            model: held,
            into: &shifted,
            dvt: Some(pair.dvt_v),
            mu: Some(pair.mu),
        },
    )?;
    let real = netlist::rewrite(
        text,
        origin,
        INVERTER_CELL,
        &real_name,
        &Swap {
            model: held,
            into: &pair.target,
            dvt: None,
            mu: None,
        },
    )?;

    let deck = setting.folder.join(target).join("inverter.sp");
    let ports = netlist::ports(text, origin, INVERTER_CELL)?;
    let text = decks::inverter_deck(
        &setting.preamble,
        &setting.devices,
        &ports,
        (&fitted_name, &fitted),
        (&real_name, &real),
    )?;
    edges(&deck, &text)
}

fn edges(deck: &Path, text: &str) -> Result<Vec<Quantity>> {
    let output = ngspice::run(deck, text)?;
    let values = ngspice::values(&output, &decks::INVERTER_VALUES)?;
    let mut checked_values = Vec::new();
    for (name, value) in decks::INVERTER_VALUES.iter().zip(values) {
        checked_values.push(checked(name, value, deck)?);
    }
    let [rise_fitted, fall_fitted, rise_real, fall_real] = checked_values[..] else {
        fail!(
            "{}: {} values read, {} expected",
            deck.display(),
            checked_values.len(),
            decks::INVERTER_VALUES.len()
        );
    };
    let bound = Bound::RelativeOrAbsolute(EDGE_BOUND, EDGE_FLOOR);
    Ok(vec![
        Quantity {
            name: "rise",
            unit: "ps",
            scale: 1e12,
            fitted: rise_fitted,
            real: rise_real,
            bound,
        },
        Quantity {
            name: "fall",
            unit: "ps",
            scale: 1e12,
            fitted: fall_fitted,
            real: fall_real,
            bound,
        },
    ])
}

fn read(path: &Path) -> Result<String> {
    std::fs::read_to_string(path)
        .map_err(|error| Error(format!("{}: cannot read: {error}", path.display())))
}

pub fn measure(root: &Path) -> Result<Vec<Outcome>> {
    let fits_path = root.join(FITS);
    let pairs = parse_pairs(&read(&fits_path)?, &fits_path.display().to_string())?;
    let setting = Setting::open(root)?;
    let mut outcomes = Vec::new();
    for pair in &pairs {
        let mut quantities = devices(&setting, pair)?;
        quantities.extend(inverter(&setting, pair)?);
        outcomes.push(Outcome::of_pair(pair, quantities));
    }
    Ok(outcomes)
}

pub struct Row {
    pub pair: String,
    pub quantity: String,
    pub fitted: String,
    pub real: String,
    pub error: String,
    pub bound: String,
    pub verdict: String,
}

pub fn rows(outcomes: &[Outcome]) -> Vec<Row> {
    let mut rows = Vec::new();
    for outcome in outcomes {
        for quantity in &outcome.quantities {
            let mut error = format!("{:+.2}%", quantity.error_pct());
            if quantity.unit == "ps" {
                error.push_str(&format!(
                    " ({:+.2} ps)",
                    (quantity.fitted - quantity.real) * quantity.scale
                ));
            }
            rows.push(Row {
                pair: outcome.label.clone(),
                quantity: quantity.name.to_string(),
                fitted: format!("{:.4} {}", quantity.fitted * quantity.scale, quantity.unit),
                real: format!("{:.4} {}", quantity.real * quantity.scale, quantity.unit),
                error,
                bound: quantity.bound.text(),
                verdict: if quantity.passes() { "pass" } else { "miss" }.to_string(),
            });
        }
    }
    rows
}

pub fn table(rows: &[Row]) -> String {
    let header = [
        "pair", "quantity", "fitted", "real", "error", "bound", "verdict",
    ];
    let cells: Vec<[&str; 7]> = rows
        .iter()
        .map(|row| {
            [
                &row.pair,
                &row.quantity,
                &row.fitted,
                &row.real,
                &row.error,
                &row.bound,
                &row.verdict,
            ]
            .map(String::as_str)
        })
        .collect();
    aligned(&header, &cells)
}

pub fn aligned<const N: usize>(header: &[&str; N], cells: &[[&str; N]]) -> String {
    let mut widths = header.map(str::len);
    for line in cells {
        for (width, cell) in widths.iter_mut().zip(line) {
            *width = (*width).max(cell.len());
        }
    }
    let mut text = String::new();
    for line in std::iter::once(header).chain(cells) {
        let padded: Vec<String> = line
            .iter()
            .zip(widths)
            .map(|(cell, width)| format!("{cell:<width$}"))
            .collect();
        text.push_str(padded.join("  ").trim_end());
        text.push('\n');
    }
    text
}

pub fn csv(outcomes: &[Outcome]) -> String {
    let mut text = String::from("pair,quantity,unit,fitted,real,error_pct,bound,verdict\n");
    for outcome in outcomes {
        for quantity in &outcome.quantities {
            text.push_str(&format!(
                "{},{},{},{:e},{:e},{:.3},{},{}\n",
                outcome.label,
                quantity.name,
                if quantity.unit == "ps" { "s" } else { "A" },
                quantity.fitted,
                quantity.real,
                quantity.error_pct(),
                quantity.bound.text(),
                if quantity.passes() { "pass" } else { "miss" }
            ));
        }
    }
    text
}

// every pair is an accuracy gate
pub fn verdicts(outcomes: &[Outcome]) -> (Vec<String>, Vec<String>) {
    let mut lines = Vec::new();
    let mut problems = Vec::new();
    for outcome in outcomes {
        let verdict = if outcome.passes() { "pass" } else { "miss" };
        lines.push(format!(
            "{}: {verdict} ({})",
            outcome.label,
            outcome.errors()
        ));
        if !outcome.passes() {
            problems.push(format!("{} misses: {}", outcome.label, outcome.errors()));
        }
    }
    (lines, problems)
}

pub fn run(root: &Path) -> Result<()> {
    let outcomes = match measure(root) {
        Ok(outcomes) => outcomes,
        Err(error) => {
            println!("verify fits: FAIL ({error})");
            return Err(error);
        }
    };
    print!("{}", table(&rows(&outcomes)));
    write_whole(&root.join(FOLDER).join("fits.csv"), &csv(&outcomes))?;

    let (lines, problems) = verdicts(&outcomes);
    for line in lines {
        println!("{line}");
    }
    verdict("fits", &problems)
}

#[cfg(test)]
mod tests {
    use super::*;

    // columns in another order than the product's, with columns that verify ignores
    const FITS_CSV: &str = "target,reference,study_dvt_v,width_um,length_um,mu,dvt_v,ion_error_pct\n\
        sky130_fd_pr__nfet_01v8_lvt,sky130_fd_pr__nfet_01v8,-0.103369,0.65,0.15,1.102,-0.0986,0.01\n\
        sky130_fd_pr__pfet_01v8_hvt,sky130_fd_pr__pfet_01v8,-0.298877,1,0.15,1.377,-0.3432,-0.02\n";

    #[test]
    fn pairs_are_read() {
        let pairs = parse_pairs(FITS_CSV, "build/fits.csv").unwrap();
        assert_eq!(pairs.len(), 2);
        assert_eq!(pairs[1].reference, "sky130_fd_pr__pfet_01v8");
        assert_eq!(pairs[1].target, "sky130_fd_pr__pfet_01v8_hvt");
        assert_eq!(pairs[1].dvt_v, -0.3432);
        assert_eq!(pairs[1].mu, 1.377);
        assert_eq!(pairs[0].dvt_v, -0.0986);
        assert_eq!(pairs[0].width_um, 0.65);
        assert_eq!(pairs[1].line, 3);
    }

    #[test]
    fn garbled_fits_fail() {
        for (text, reason) in [
            ("", "build/fits.csv: empty"),
            (
                "reference,target,width_um,length_um\n",
                "build/fits.csv:1: no column dvt_v",
            ),
            (
                &FITS_CSV.replace(",mu,", ",mulu0,"),
                "build/fits.csv:1: no column mu",
            ),
            (
                &FITS_CSV.replace("-0.0986", "nan"),
                "build/fits.csv:2: dvt_v is \"nan\", not a finite number",
            ),
            (
                &FITS_CSV.replace("-0.3432", ""),
                "build/fits.csv:3: dvt_v is \"\"",
            ),
            (
                &FITS_CSV.replace("1.377", "1.3x"),
                "build/fits.csv:3: mu is \"1.3x\", not a finite number",
            ),
            (
                &FITS_CSV.replace("1.377", "0"),
                "build/fits.csv:3: mu 0 is not positive",
            ),
            (
                &FITS_CSV.replace(",-0.02", ""),
                "build/fits.csv:3: 7 fields for 8 columns",
            ),
            (
                &FITS_CSV.replace("0.65,", "-0.65,"),
                "build/fits.csv:2: geometry -0.65/0.15 um is not positive",
            ),
            (
                &FITS_CSV.replace("sky130_fd_pr__nfet_01v8,", "nfet_01v8,"),
                "build/fits.csv:2: nfet_01v8 is not a sky130_fd_pr__ device",
            ),
            (
                &FITS_CSV.replace("pfet_01v8_hvt", "nfet_01v8_lvt"),
                "build/fits.csv:3: sky130_fd_pr__nfet_01v8_lvt is fitted again, first at line 2",
            ),
            (
                &FITS_CSV[..FITS_CSV.rfind("sky130_fd_pr__pfet_01v8_hvt,").unwrap()],
                "no row fits sky130_fd_pr__pfet_01v8 to sky130_fd_pr__pfet_01v8_hvt",
            ),
        ] {
            let error = parse_pairs(text, "build/fits.csv").unwrap_err();
            assert!(error.0.contains(reason), "{reason}: {error}");
        }
    }

    #[test]
    fn edge_bound_limbs() {
        let edge = Bound::RelativeOrAbsolute(EDGE_BOUND, EDGE_FLOOR);
        let ps = 1e-12;

        // 5% governs above 40 ps
        assert!(edge.allows(104.99 * ps, 100.0 * ps));
        assert!(!edge.allows(105.01 * ps, 100.0 * ps));
        assert!(edge.allows(95.01 * ps, 100.0 * ps));
        assert!(!edge.allows(94.99 * ps, 100.0 * ps));

        // 2 ps governs below 40 ps
        assert!(edge.allows(21.99 * ps, 20.0 * ps));
        assert!(!edge.allows(22.01 * ps, 20.0 * ps));
        assert!(edge.allows(18.01 * ps, 20.0 * ps));
        assert!(!edge.allows(17.99 * ps, 20.0 * ps));
        assert_eq!(edge.text(), "5% or 2 ps");
    }

    #[test]
    fn device_bound_in_both_orders() {
        let device = Bound::Relative(DEVICE_BOUND);
        assert!(device.allows(1.0499e-12, 1e-12));
        assert!(!device.allows(1.0501e-12, 1e-12));
        assert!(device.allows(0.9501e-12, 1e-12));
        assert!(!device.allows(0.9499e-12, 1e-12));
        assert_eq!(device.text(), "5%");
    }

    #[test]
    fn gmin_pair_rule() {
        let deck = Path::new("build/verify/nfet_01v8_lvt/devices.sp");
        let pa = 1e-12;

        // 1% governs above 5 pA
        assert!(gmin_checked("ioff_real", 100.0 * pa, 100.99 * pa, deck).is_ok());
        assert!(gmin_checked("ioff_real", 100.0 * pa, 98.98 * pa, deck).is_err());

        // 0.05 pA governs below 5 pA
        assert!(gmin_checked("ioff_real", 1.0 * pa, 1.049 * pa, deck).is_ok());
        assert!(gmin_checked("ioff_real", 1.049 * pa, 1.0 * pa, deck).is_ok());
        let error = gmin_checked("ioff_real", 1.0 * pa, 1.051 * pa, deck).unwrap_err();
        assert!(
            error.0.starts_with(
                "build/verify/nfet_01v8_lvt/devices.sp: ioff_real is 1e-12 A at gmin 1e-15"
            ),
            "{error}"
        );
        assert!(gmin_checked("ioff_real", 1.051 * pa, 1.0 * pa, deck).is_err());
        assert!(gmin_checked("ioff_real", f64::NAN, 1.0 * pa, deck).is_err());
    }

    #[test]
    fn measured_values_must_be_positive() {
        let deck = Path::new("devices.sp");
        assert!(checked("ion_real", 1e-4, deck).is_ok());
        for bad in [0.0, -1e-4, f64::NAN] {
            assert!(
                checked("ion_real", bad, deck)
                    .unwrap_err()
                    .0
                    .contains("devices.sp: ion_real is")
            );
        }
    }

    fn outcome(reference: &str, target: &str, ratios: [f64; 4]) -> Outcome {
        let pair = Pair {
            reference: reference.into(),
            target: target.into(),
            width_um: 1.0,
            length_um: 0.15,
            dvt_v: -0.1,
            mu: 1.1,
            line: 2,
        };
        let device = Bound::Relative(DEVICE_BOUND);
        let edge = Bound::RelativeOrAbsolute(EDGE_BOUND, EDGE_FLOOR);
        let quantity = |name, unit, scale, real: f64, ratio: f64, bound| Quantity {
            name,
            unit,
            scale,
            fitted: real * ratio,
            real,
            bound,
        };
        Outcome::of_pair(
            &pair,
            vec![
                quantity("Ion", "uA", 1e6, 1.3373e-4, ratios[0], device),
                quantity("Ioff", "pA", 1e12, 1.5154e-12, ratios[1], device),
                quantity("rise", "ps", 1e12, 46.40e-12, ratios[2], edge),
                quantity("fall", "ps", 1e12, 20.31e-12, ratios[3], edge),
            ],
        )
    }

    #[test]
    fn every_pair_is_a_gate() {
        let n = outcome(
            "sky130_fd_pr__nfet_01v8",
            "sky130_fd_pr__nfet_01v8_lvt",
            [0.971, 1.031, 1.01, 1.07],
        );
        let p = outcome(
            "sky130_fd_pr__pfet_01v8",
            "sky130_fd_pr__pfet_01v8_hvt",
            [0.887, 1.128, 1.0, 0.98],
        );
        assert!(n.passes());
        assert!(!p.passes());

        let (lines, problems) = verdicts(&[n.clone(), p.clone()]);
        assert_eq!(
            lines,
            vec![
                "nfet_01v8 to nfet_01v8_lvt: pass (Ion -2.9%, Ioff +3.1%, rise +1.0%, fall +7.0%)",
                "pfet_01v8 to pfet_01v8_hvt: miss (Ion -11.3%, Ioff +12.8%, rise +0.0%, fall -2.0%)"
            ]
        );
        assert_eq!(
            problems,
            vec![
                "pfet_01v8 to pfet_01v8_hvt misses: Ion -11.3%, Ioff +12.8%, rise +0.0%, fall -2.0%"
            ]
        );

        // a miss of the n-channel pair alone, by one quantity, in either place
        for ratios in [[1.0, 0.9499, 1.0, 1.0], [1.0, 1.0, 1.051, 1.0]] {
            let n_miss = outcome(
                "sky130_fd_pr__nfet_01v8",
                "sky130_fd_pr__nfet_01v8_lvt",
                ratios,
            );
            let good_p = outcome(
                "sky130_fd_pr__pfet_01v8",
                "sky130_fd_pr__pfet_01v8_hvt",
                [1.0; 4],
            );
            let (_, problems) = verdicts(&[n_miss, good_p]);
            assert_eq!(problems.len(), 1, "{problems:?}");
            assert!(
                problems[0].starts_with("nfet_01v8 to nfet_01v8_lvt misses"),
                "{problems:?}"
            );
        }
        assert!(verdicts(&[n]).1.is_empty());
    }

    #[test]
    fn table_and_csv_carry_every_quantity() {
        let n = outcome(
            "sky130_fd_pr__nfet_01v8",
            "sky130_fd_pr__nfet_01v8_lvt",
            [0.971, 1.031, 1.01, 1.07],
        );
        let rows = rows(std::slice::from_ref(&n));
        assert_eq!(rows.len(), 4);
        assert_eq!(rows[3].error, "+7.00% (+1.42 ps)");
        assert_eq!(rows[3].verdict, "pass");
        let table = table(&rows);
        assert!(table.starts_with("pair"));
        assert_eq!(table.lines().count(), 5);
        let csv = csv(&[n]);
        assert!(!csv.contains("lvt_inv_4"));
        assert!(csv.starts_with("pair,quantity,unit,fitted,real,error_pct,bound,verdict\n"));
        assert!(
            csv.contains("\nnfet_01v8 to nfet_01v8_lvt,Ioff,A,"),
            "{csv}"
        );
        assert_eq!(csv.lines().count(), 5);
    }
}
