use std::path::{Path, PathBuf};

use rayon::prelude::*;

use crate::error::{Error, Result};
use crate::fail;
use crate::files::write_whole;
use crate::verify::bias::first_line;
use crate::verify::decks::{self, VDD};
use crate::verify::fits::aligned;
use crate::verify::ngspice;
use crate::verify::variant::{self, CORNERS, Setting};
use crate::verify::verdict;

pub const RINGS: &str = "build/rings.csv";
pub const FOLDER: &str = "build/verify/rings";
pub const RESULT: &str = "build/verify/rings.csv";

pub const BOUND: f64 = 0.05;

// the rings that CI runs, which the product's table must hold
pub const CI_CELLS: [&str; 2] = ["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__mux2i_1"];

// verify's own statement of each ring: the input that carries the edge and the other inputs' levels
pub const TIES: [(&str, &str, &[(&str, bool)]); 7] = [
    ("sky130_fd_sc_hd__inv_4", "A", &[]),
    ("sky130_fd_sc_hd__nand2_1", "A", &[("B", true)]),
    ("sky130_fd_sc_hd__nand3_2", "A", &[("B", true), ("C", true)]),
    (
        "sky130_fd_sc_hd__o21ai_1",
        "A1",
        &[("A2", false), ("B1", true)],
    ),
    ("sky130_fd_sc_hd__xor2_1", "A", &[("B", true)]),
    (
        "sky130_fd_sc_hd__mux2i_1",
        "A0",
        &[("A1", false), ("S", false)],
    ),
    (
        "sky130_fd_sc_hd__a2bb2o_1",
        "A1_N",
        &[("A2_N", false), ("B1", false), ("B2", false)],
    ),
];

// the edges after the first three periods and the ten measured, and a margin past the last
pub const SKIPPED: usize = 3;
pub const PERIODS: usize = 10;
pub const MARGIN_PERIODS: f64 = 3.0;
pub const STEP: f64 = 2e-12;

#[derive(Debug, Clone, PartialEq)]
pub struct Product {
    pub cell: String,
    pub corner: String,
    pub stages: usize,
    pub frequency: f64,
    pub current: f64,
}

const COLUMNS: [&str; 5] = ["cell", "corner", "stages", "frequency_hz", "current_a"];

pub fn parse(text: &str, origin: &str) -> Result<Vec<Product>> {
    let mut lines = text.lines().enumerate();
    let Some((_, header)) = lines.next() else {
        fail!("{origin}: empty");
    };
    let names: Vec<&str> = header.split(',').collect();
    let mut at = [0usize; 5];
    for (slot, column) in COLUMNS.iter().enumerate() {
        match names.iter().position(|name| name == column) {
            Some(position) => at[slot] = position,
            None => fail!("{origin}:1: no column {column}"),
        }
    }
    let mut rows: Vec<Product> = Vec::new();
    for (index, line) in lines {
        let number = index + 1;
        if line.trim().is_empty() {
            continue;
        }
        let fields: Vec<&str> = line.split(',').collect();
        if fields.len() != names.len() {
            fail!(
                "{origin}:{number}: {} fields where the header has {}",
                fields.len(),
                names.len()
            );
        }
        let positive = |slot: usize| -> Result<f64> {
            match fields[at[slot]].parse::<f64>() {
                Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
                _ => fail!(
                    "{origin}:{number}: {} \"{}\" is not a positive number",
                    COLUMNS[slot],
                    fields[at[slot]]
                ),
            }
        };
        let stages = match fields[at[2]].parse::<usize>() {
            Ok(stages) if stages >= 3 && stages % 2 == 1 => stages,
            _ => fail!(
                "{origin}:{number}: stages \"{}\" is not an odd count of at least 3",
                fields[at[2]]
            ),
        };
        let row = Product {
            cell: fields[at[0]].to_string(),
            corner: fields[at[1]].to_string(),
            stages,
            frequency: positive(3)?,
            current: positive(4)?,
        };
        if let Some(first) = rows
            .iter()
            .find(|known| known.cell == row.cell && known.corner == row.corner)
        {
            fail!(
                "{origin}:{number}: {} at {} is given twice",
                first.cell,
                first.corner
            );
        }
        rows.push(row);
    }
    Ok(rows)
}

pub fn tie(cell: &str) -> Result<(&'static str, &'static [(&'static str, bool)])> {
    match TIES.iter().find(|(name, _, _)| *name == cell) {
        Some((_, driven, side)) => Ok((driven, side)),
        None => fail!("{cell} has no ring in verify's own list"),
    }
}

pub fn node(index: usize) -> String {
    format!("s{index}")
}

// the ring after verify's own rule, on verify's rewrite of the cell
pub fn body(
    cell: &str,
    subcircuit: &str,
    ports: &[String],
    stages: usize,
    stop: f64,
) -> Result<String> {
    let (driven, side) = tie(cell)?;
    let mut text = format!(
        "vdd vpwr 0 {VDD}\nvwell vpb 0 {VDD}\nvss vgnd 0 0\nvsub vnb 0 0\nvtie1 tie1 0 {VDD}\nvtie0 tie0 0 0\n"
    );
    let outputs: Vec<&String> = ports
        .iter()
        .filter(|port| {
            variant::rail(port).is_none()
                && port.as_str() != driven
                && !side.iter().any(|(pin, _)| pin == port)
        })
        .collect();
    let [output] = outputs[..] else {
        fail!(
            "{cell}: {} ports are neither rails nor tied, one output was expected",
            outputs.len()
        );
    };
    for index in 0..stages {
        let nodes: Vec<String> = ports
            .iter()
            .map(|port| {
                if port == driven {
                    node(index)
                } else if port == output {
                    node((index + 1) % stages)
                } else if let Some((_, high)) = side.iter().find(|(pin, _)| pin == port) {
                    if *high { "tie1" } else { "tie0" }.to_string()
                } else {
                    port.to_ascii_lowercase()
                }
            })
            .collect();
        text.push_str(&format!("xs{index} {} {subcircuit}\n", nodes.join(" ")));
        text.push_str(&format!("cs{index} {} 0 1f\n", node(index)));
    }
    let start: Vec<String> = (0..stages)
        .map(|index| {
            format!(
                "v({})={}",
                node(index),
                if index % 2 == 0 { 0.0 } else { VDD }
            )
        })
        .collect();
    text.push_str(&format!(".ic {}\n", start.join(" ")));

    text.push_str(".control\n");
    text.push_str(&decks::tran(STEP, stop)?);
    for edge in 1..=SKIPPED + PERIODS + 1 {
        text.push_str(&format!(
            "meas tran e{edge} when v({})={} rise={edge}\n",
            node(0),
            VDD / 2.0
        ));
    }
    let (first, last) = (SKIPPED + 1, SKIPPED + PERIODS + 1);
    for source in ["vdd", "vwell"] {
        text.push_str(&format!(
            "meas tran i_{source} avg i({source}) from=e{first} to=e{last}\n"
        ));
    }

    // an average's own line carries its window, so the values are printed plainly
    text.push_str("print i_vdd i_vwell\n.endc\n.end\n");
    Ok(text)
}

pub fn names() -> Vec<String> {
    let mut names: Vec<String> = (1..=SKIPPED + PERIODS + 1)
        .map(|edge| format!("e{edge}"))
        .collect();
    names.extend(["i_vdd".to_string(), "i_vwell".to_string()]);
    names
}

#[derive(Debug, Clone, PartialEq)]
pub struct Ring {
    pub product: Product,
    pub frequency: f64,
    pub current: f64,
    pub spread: f64,
}

impl Ring {
    pub fn error(&self) -> f64 {
        self.product.current / self.current - 1.0
    }

    pub fn frequency_error(&self) -> f64 {
        self.product.frequency / self.frequency - 1.0
    }

    pub fn passes(&self) -> bool {
        self.error().abs() <= BOUND
    }
}

// the edges give the frequency and spread, the two averages the current the supplies deliver
pub fn figures(product: &Product, values: &[f64]) -> Result<Ring> {
    let count = SKIPPED + PERIODS + 1;
    if values.len() != count + 2 {
        fail!("{} values read, {} expected", values.len(), count + 2);
    }
    let edges = &values[SKIPPED..count];
    let periods: Vec<f64> = edges.windows(2).map(|pair| pair[1] - pair[0]).collect();
    if periods.iter().any(|period| !(*period > 0.0)) {
        fail!("the edges {edges:?} do not rise in time");
    }
    let mean = periods.iter().sum::<f64>() / periods.len() as f64;
    let most = periods.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    let least = periods.iter().copied().fold(f64::INFINITY, f64::min);
    let current = -(values[count] + values[count + 1]);
    if !(current > 0.0) {
        fail!("the supplies deliver {current:e} A");
    }
    Ok(Ring {
        product: product.clone(),
        frequency: PERIODS as f64 / (edges[PERIODS] - edges[0]),
        current,
        spread: (most - least) / mean,
    })
}

pub fn direct(setting: &Setting, folder: &Path, product: &Product) -> Result<Ring> {
    let (cell, corner) = (&product.cell, &product.corner);
    let folder = folder.join(corner);
    let rewrite = variant::rewrite(setting, corner, cell, &folder.join(format!("{cell}.spice")))?;
    let stop =
        (SKIPPED + PERIODS + 1) as f64 / product.frequency + MARGIN_PERIODS / product.frequency;
    let title = format!(
        "verify rings: {cell} at {corner}, {} stages",
        product.stages
    );
    let text = setting.head(&title, &[&rewrite.path])
        + &body(cell, &rewrite.name, &rewrite.ports, product.stages, stop)?;
    let deck = folder.join(format!("{cell}.sp"));
    let output = ngspice::run(&deck, &text)?;
    let names = names();
    let refs: Vec<&str> = names.iter().map(String::as_str).collect();
    figures(product, &ngspice::values(&output, &refs)?)
}

#[derive(Debug, Default)]
pub struct Outcome {
    pub rings: Vec<Ring>,
    pub problems: Vec<String>,
}

pub fn measure(root: &Path) -> Result<Outcome> {
    let path = root.join(RINGS);
    let text = std::fs::read_to_string(&path).map_err(|error| {
        Error(format!(
            "{}: cannot read: {error}; run fatgate rings first",
            path.display()
        ))
    })?;
    let products = parse(&text, &path.display().to_string())?;
    let mut outcome = Outcome::default();
    for corner in CORNERS {
        for cell in CI_CELLS {
            if !products
                .iter()
                .any(|product| product.cell == cell && product.corner == corner)
            {
                outcome
                    .problems
                    .push(format!("{}: no ring of {cell} at {corner}", path.display()));
            }
        }
    }
    let setting = Setting::open(root)?;
    let folder: PathBuf = root.join(FOLDER);

    // decks run side by side, one ngspice process each
    let results: Vec<Result<Ring>> = products
        .par_iter()
        .map(|product| direct(&setting, &folder, product))
        .collect();
    for (product, result) in products.iter().zip(results) {
        match result {
            Ok(ring) => outcome.rings.push(ring),
            Err(error) => outcome
                .problems
                .push(format!("{} at {}: {error}", product.cell, product.corner)),
        }
    }
    write_whole(&root.join(RESULT), &csv(&outcome.rings))?;
    Ok(outcome)
}

pub fn csv(rings: &[Ring]) -> String {
    let mut text = String::from(
        "cell,corner,stages,product_current_a,direct_current_a,error_pct,product_frequency_hz,direct_frequency_hz,frequency_error_pct,direct_spread_pct,verdict\n",
    );
    for ring in rings {
        text.push_str(&format!(
            "{},{},{},{:.6e},{:.6e},{:.3},{:.6e},{:.6e},{:.3},{:.4},{}\n",
            ring.product.cell,
            ring.product.corner,
            ring.product.stages,
            ring.product.current,
            ring.current,
            ring.error() * 100.0,
            ring.product.frequency,
            ring.frequency,
            ring.frequency_error() * 100.0,
            ring.spread * 100.0,
            if ring.passes() { "pass" } else { "fail" }
        ));
    }
    text
}

pub fn summary(rings: &[Ring]) -> String {
    let header = [
        "corner",
        "cell",
        "product uA",
        "direct uA",
        "error %",
        "product GHz",
        "direct GHz",
        "error %",
        "verdict",
    ];
    let lines: Vec<[String; 9]> = rings
        .iter()
        .map(|ring| {
            [
                ring.product.corner.clone(),
                ring.product.cell.clone(),
                format!("{:.3}", ring.product.current * 1e6),
                format!("{:.3}", ring.current * 1e6),
                format!("{:+.3}", ring.error() * 100.0),
                format!("{:.5}", ring.product.frequency * 1e-9),
                format!("{:.5}", ring.frequency * 1e-9),
                format!("{:+.3}", ring.frequency_error() * 100.0),
                if ring.passes() { "pass" } else { "fail" }.to_string(),
            ]
        })
        .collect();
    let borrowed: Vec<[&str; 9]> = lines
        .iter()
        .map(|line| line.each_ref().map(String::as_str))
        .collect();
    aligned(&header, &borrowed)
}

pub fn reasons(outcome: &Outcome) -> Vec<String> {
    let mut reasons: Vec<String> = outcome
        .rings
        .iter()
        .filter(|ring| !ring.passes())
        .map(|ring| {
            format!(
                "ring current of {} at {}: {:.3} uA against {:.3} uA direct ({:+.2}%), beyond {}%",
                ring.product.cell,
                ring.product.corner,
                ring.product.current * 1e6,
                ring.current * 1e6,
                ring.error() * 100.0,
                BOUND * 100.0
            )
        })
        .collect();
    reasons.extend(
        outcome
            .problems
            .iter()
            .map(|problem| first_line(problem).to_string()),
    );
    if outcome.rings.is_empty() {
        reasons.push("no ring was compared".to_string());
    }
    reasons
}

pub fn run(root: &Path) -> Result<()> {
    let outcome = match measure(root) {
        Ok(outcome) => outcome,
        Err(error) => {
            println!("verify rings: FAIL ({error})");
            return Err(error);
        }
    };
    for problem in &outcome.problems {
        println!("{problem}");
    }
    print!("{}", summary(&outcome.rings));
    verdict("rings", &reasons(&outcome))
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = "cell,corner,stages,tie,frequency_hz,current_a,verdict\n";

    fn product(current: f64) -> Product {
        Product {
            cell: "sky130_fd_sc_hd__inv_4".to_string(),
            corner: "tt_svt_b00".to_string(),
            stages: 11,
            frequency: 1.25e9,
            current,
        }
    }

    #[test]
    fn products_are_read_by_column_name() {
        let text = format!(
            "{HEADER}sky130_fd_sc_hd__inv_4,tt_svt_b00,11,driven at A,1.25e9,4.1e-4,pass\n"
        );
        assert_eq!(parse(&text, "rings.csv").unwrap(), vec![product(4.1e-4)]);
    }

    #[test]
    fn garbled_products_fail() {
        let row = "sky130_fd_sc_hd__inv_4,tt_svt_b00,11,driven at A,1.25e9,4.1e-4,pass\n";
        for (text, reason) in [
            (String::new(), "empty"),
            ("cell,corner,stages\n".to_string(), "no column frequency_hz"),
            (format!("{HEADER}{row}{row}"), "is given twice"),
            (
                format!("{HEADER}{}", row.replace(",11,", ",10,")),
                "not an odd count",
            ),
            (
                format!("{HEADER}{}", row.replace("4.1e-4", "-4.1e-4")),
                "current_a \"-4.1e-4\" is not a positive number",
            ),
            (
                format!("{HEADER}{}", row.replace("1.25e9", "1.25x9")),
                "frequency_hz",
            ),
            (format!("{HEADER}{}", row.replace(",pass", "")), "6 fields"),
        ] {
            let error = parse(&text, "rings.csv").unwrap_err();
            assert!(error.0.contains(reason), "{reason}: {error}");
        }
    }

    #[test]
    fn the_ring_closes_on_verify_s_own_rewrite() {
        let ports: Vec<String> = ["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]
            .map(String::from)
            .to_vec();
        let text = body("sky130_fd_sc_hd__mux2i_1", "verify_mux", &ports, 3, 40e-9).unwrap();
        assert!(
            text.contains("xs2 s2 tie0 tie0 vgnd vnb vpb vpwr s0 verify_mux\n"),
            "{text}"
        );
        assert!(text.contains(".ic v(s0)=0 v(s1)=1.8 v(s2)=0\n"), "{text}");
        assert!(text.contains("meas tran e14 when v(s0)=0.9 rise=14\n"));
        assert!(
            text.contains("meas tran i_vwell avg i(vwell) from=e4 to=e14\nprint i_vdd i_vwell\n")
        );
        assert!(
            text.contains("stop after 80100\ntran 2e-12 4e-8 0 2e-12\n"),
            "{text}"
        );
        assert!(!text.contains("pwl"));
        assert!(body("sky130_fd_sc_hd__buf_1", "verify_buf", &ports, 3, 40e-9).is_err());
        let extra: Vec<String> = ports.iter().cloned().chain(["Z".to_string()]).collect();
        assert!(
            body("sky130_fd_sc_hd__mux2i_1", "verify_mux", &extra, 3, 40e-9)
                .unwrap_err()
                .0
                .contains("2 ports are neither rails nor tied")
        );
    }

    fn values(period: f64, last: f64, supply: f64) -> Vec<f64> {
        let mut values: Vec<f64> = (0..14).map(|edge| 25e-12 + edge as f64 * period).collect();
        values[13] = values[12] + last;
        values.extend([supply, -1e-9]);
        values
    }

    #[test]
    fn figures_come_from_the_ten_periods() {
        let ring = figures(&product(4.1e-4), &values(800e-12, 800e-12, -4e-4)).unwrap();
        assert!((ring.frequency - 1.25e9).abs() < 1.0);
        assert!((ring.current - (4e-4 + 1e-9)).abs() < 1e-15);
        assert!(ring.spread < 1e-12, "{}", ring.spread);
        let uneven = figures(&product(4.1e-4), &values(800e-12, 808e-12, -4e-4)).unwrap();
        assert!(
            (uneven.spread - 8.0 / 800.8).abs() < 1e-6,
            "{}",
            uneven.spread
        );
        assert!(figures(&product(4.1e-4), &values(800e-12, -1e-12, -4e-4)).is_err());
        assert!(figures(&product(4.1e-4), &values(800e-12, 800e-12, 4e-4)).is_err());
        assert!(figures(&product(4.1e-4), &values(800e-12, 800e-12, -4e-4)[..15]).is_err());
    }

    #[test]
    fn currents_just_past_five_percent_fail_in_both_senses() {
        for (product_current, passes) in [
            (1.0499, true),
            (1.0501, false),
            (0.9501, true),
            (0.9499, false),
        ] {
            let ring = Ring {
                product: product(product_current),
                frequency: 1.25e9,
                current: 1.0,
                spread: 0.0,
            };
            assert_eq!(ring.passes(), passes, "{product_current}");
        }
    }

    #[test]
    fn verify_s_ties_match_the_product_s() {
        for (cell, driven, side) in TIES {
            let tie = crate::osc::ring::tie(cell).unwrap();
            assert_eq!((tie.driven, tie.side), (driven, side), "{cell}");
        }
        assert!(tie("sky130_fd_sc_hd__buf_1").is_err());
    }
}
