use std::collections::HashMap;
use std::path::Path;

use nom::branch::alt;
use nom::bytes::complete::tag_no_case;
use nom::character::complete::one_of;
use nom::combinator::{all_consuming, opt};
use nom::number::complete::double;
use nom::{IResult, Parser};

use crate::error::Result;
use crate::fail;
use crate::kit::models::{assignment, keyword, read_text, statements};

#[derive(Debug, Clone, PartialEq)]
pub struct Netlist {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    Device(Device),
    Other(String),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

pub const DEVICE_PREFIXES: [&str; 2] = ["sky130_fd_pr__", "fatgate_"];

pub fn is_device_model(model: &str) -> bool {
    let lower = model.to_ascii_lowercase();
    DEVICE_PREFIXES
        .iter()
        .any(|prefix| lower.starts_with(prefix))
}

fn is_transistor(model: &str) -> bool {
    let lower = model.to_ascii_lowercase();
    lower.contains("nfet_") || lower.contains("pfet_")
}

// each suffix is a factor and a divisor, so that 650000u gives exactly the double nearest 0.65
fn suffix(input: &str) -> IResult<&str, (f64, f64)> {
    alt((
        tag_no_case("meg").map(|_| (1e6, 1.0)),
        tag_no_case("mil").map(|_| (25.4e-6, 1.0)),
        one_of("fpnumkgtFPNUMKGT").map(|letter: char| match letter.to_ascii_lowercase() {
            'f' => (1.0, 1e15),
            'p' => (1.0, 1e12),
            'n' => (1.0, 1e9),
            'u' => (1.0, 1e6),
            'm' => (1.0, 1e3),
            'k' => (1e3, 1.0),
            'g' => (1e9, 1.0),
            _ => (1e12, 1.0),
        }),
    ))
    .parse(input)
}

pub fn spice_number(input: &str) -> IResult<&str, f64> {
    let (rest, (mantissa, scale)) = all_consuming((double, opt(suffix))).parse(input)?;
    let (factor, divisor) = scale.unwrap_or((1.0, 1.0));
    Ok((rest, mantissa * factor / divisor))
}

pub const LENGTH_RANGE_UM: (f64, f64) = (0.001, 10000.0);

// the kit's models set scale=1u, so a bare number is in um and 650000u is 0.65 um
pub fn length_um(value: &str) -> Result<f64> {
    let Ok((_, length)) = spice_number(value.trim()) else {
        fail!("length {value} is not a number");
    };
    if !length.is_finite() || length <= 0.0 {
        fail!("length {value} is not a positive length");
    }

    // a length written in metres would pass as a tiny number of um without this range
    let (least, greatest) = LENGTH_RANGE_UM;
    if !(least..=greatest).contains(&length) {
        fail!(
            "length {value} is {length} um, outside {least} to {greatest} um (lengths are in um under scale=1u)"
        );
    }
    Ok(length)
}

pub fn read_subckt(path: &Path, cell: &str) -> Result<Netlist> {
    let text = read_text(path)?;
    parse_subckt(&text, &path.display().to_string(), cell)
}

pub fn parse_subckt(text: &str, origin: &str, cell: &str) -> Result<Netlist> {
    let statements = statements(text, origin)?;

    // the subcircuit line
    let starts: Vec<usize> = statements
        .iter()
        .enumerate()
        .filter(|(_, statement)| {
            let mut words = statement.text.split_whitespace();
            words
                .next()
                .is_some_and(|word| word.eq_ignore_ascii_case(".subckt"))
                && words
                    .next()
                    .is_some_and(|word| word.eq_ignore_ascii_case(cell))
        })
        .map(|(index, _)| index)
        .collect();
    let start = match starts.as_slice() {
        [one] => *one,
        [] => fail!("{origin}: no subcircuit {cell}"),
        [first, second, ..] => fail!(
            "{origin}:{}: subcircuit {cell} is defined again (first at line {})",
            statements[*second].line,
            statements[*first].line
        ),
    };
    let opening = &statements[start];
    let mut words = opening.text.split_whitespace().skip(1);
    let name = words.next().unwrap_or(cell).to_string();
    let mut ports = Vec::new();
    for port in words {
        if port.contains('=') || port.eq_ignore_ascii_case("params:") {
            fail!(
                "{origin}:{}: parameters on the subcircuit line of {cell} are not read",
                opening.line
            );
        }
        ports.push(port.to_string());
    }
    if ports.is_empty() {
        fail!("{origin}:{}: subcircuit {cell} has no ports", opening.line);
    }

    // the body
    let mut elements = Vec::new();
    let mut names: HashMap<String, usize> = HashMap::new();
    let mut closed = false;
    for statement in &statements[start + 1..] {
        let line = statement.line;
        let word = keyword(&statement.text);
        if word == ".ends" {
            if let Some(closing) = statement.text.split_whitespace().nth(1)
                && !closing.eq_ignore_ascii_case(cell)
            {
                fail!("{origin}:{line}: .ends {closing} closes subcircuit {cell}");
            }
            closed = true;
            break;
        }
        if word == ".subckt" {
            fail!("{origin}:{line}: subcircuit inside {cell} is not read");
        }
        if !word.starts_with('.')
            && let Some(first) = names.insert(word.clone(), line)
        {
            fail!("{origin}:{line}: element {word} appears again (first at line {first})");
        }
        elements.push(element(&statement.text, origin, line)?);
    }
    if !closed {
        fail!("{origin}:{}: subcircuit {cell} has no .ends", opening.line);
    }
    Ok(Netlist {
        name,
        ports,
        elements,
    })
}

fn element(text: &str, origin: &str, line: usize) -> Result<Element> {
    let words: Vec<&str> = text.split_whitespace().collect();
    match words[0]
        .chars()
        .next()
        .map(|letter| letter.to_ascii_lowercase())
    {
        Some('x') => subcircuit_call(text, origin, line),
        Some('c') | Some('r') => {
            let value = words.get(3).copied().unwrap_or("");
            let readable =
                spice_number(value).is_ok() || (value.starts_with('{') && value.ends_with('}'));
            if words.len() < 4 || !readable {
                fail!("{origin}:{line}: cannot read element: {text}");
            }
            Ok(Element::Other(text.to_string()))
        }
        _ => Ok(Element::Other(text.to_string())),
    }
}

fn subcircuit_call(text: &str, origin: &str, line: usize) -> Result<Element> {
    let first_param = text.find('=').unwrap_or(text.len());
    let head = &text[..first_param];
    let mut words: Vec<&str> = head.split_whitespace().collect();

    // the word before the first `=` is the first parameter's name
    let mut rest = "";
    if first_param < text.len() {
        let Some(key) = words.pop() else {
            fail!("{origin}:{line}: cannot read element: {text}");
        };
        rest = &text[head.rfind(key).unwrap_or(0)..];
    }
    if words.len() < 2 {
        fail!("{origin}:{line}: cannot read element: {text}");
    }
    let model = words.pop().unwrap_or_default();
    if !is_device_model(model) {
        return Ok(Element::Other(text.to_string()));
    }

    // parameters
    let mut params: Vec<(String, String)> = Vec::new();
    let mut input = rest.trim_start();
    while !input.is_empty() {
        let Ok((after, (key, value))) = assignment(input) else {
            fail!(
                "{origin}:{line}: cannot read parameters of {}: {input}",
                words[0]
            );
        };
        if params
            .iter()
            .any(|(known, _)| known.eq_ignore_ascii_case(key))
        {
            fail!(
                "{origin}:{line}: parameter {key} of {} is given twice",
                words[0]
            );
        }
        params.push((key.to_string(), value.to_string()));
        let trimmed = after.trim_start();
        if trimmed.len() == after.len() && !after.is_empty() {
            fail!(
                "{origin}:{line}: cannot read parameters of {}: {after}",
                words[0]
            );
        }
        input = trimmed;
    }

    let device = Device {
        name: words[0].to_string(),
        nodes: words[1..].iter().map(|node| node.to_string()).collect(),
        model: model.to_string(),
        params,
    };
    if device.nodes.len() < 2 {
        fail!(
            "{origin}:{line}: device {} has too few nodes ({})",
            device.name,
            device.nodes.len()
        );
    }
    if is_transistor(model) {
        if device.nodes.len() != 4 {
            fail!(
                "{origin}:{line}: transistor {} has {} nodes, not 4",
                device.name,
                device.nodes.len()
            );
        }
        for key in ["w", "l"] {
            let Some(value) = device.param(key) else {
                fail!("{origin}:{line}: transistor {} has no {key}", device.name);
            };
            if let Err(error) = length_um(value) {
                fail!("{origin}:{line}: transistor {}: {error}", device.name);
            }
        }
    }
    Ok(Element::Device(device))
}

impl Netlist {
    pub fn to_spice(&self) -> String {
        let mut text = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for element in &self.elements {
            match element {
                Element::Device(device) => {
                    text.push_str(&device.name);
                    for node in &device.nodes {
                        text.push(' ');
                        text.push_str(node);
                    }
                    text.push(' ');
                    text.push_str(&device.model);
                    for (key, value) in &device.params {
                        text.push_str(&format!(" {key}={value}"));
                    }
                    text.push('\n');
                }
                Element::Other(line) => {
                    text.push_str(line);
                    text.push('\n');
                }
            }
        }
        text.push_str(&format!(".ends {}\n", self.name));
        text
    }

    pub fn devices(&self) -> impl Iterator<Item = &Device> {
        self.elements.iter().filter_map(|element| match element {
            Element::Device(device) => Some(device),
            Element::Other(_) => None,
        })
    }
}

impl Device {
    pub fn param(&self, key: &str) -> Option<&str> {
        self.params
            .iter()
            .find(|(known, _)| known.eq_ignore_ascii_case(key))
            .map(|(_, value)| value.as_str())
    }

    pub fn set_param(&mut self, key: &str, value: String) {
        match self
            .params
            .iter_mut()
            .find(|(known, _)| known.eq_ignore_ascii_case(key))
        {
            Some(entry) => entry.1 = value,
            None => self.params.push((key.to_string(), value)),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::Kit;

    const CELL: &str = "sky130_fd_sc_hd__inv_4";

    fn fixture() -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR"))
            .join("tests/fixtures/sky130_fd_sc_hd__inv_4.extracted.spice")
    }

    fn geometry(netlist: &Netlist) -> Vec<(String, u64, u64)> {
        let mut sizes: Vec<(String, u64, u64)> = netlist
            .devices()
            .map(|device| {
                let width = length_um(device.param("w").unwrap()).unwrap();
                let length = length_um(device.param("l").unwrap()).unwrap();
                (
                    device.model.clone(),
                    (width * 1000.0).round() as u64,
                    (length * 1000.0).round() as u64,
                )
            })
            .collect();
        sizes.sort();
        sizes
    }

    #[test]
    fn kit_and_extracted_inv_4_agree() {
        let kit = Kit::open("sky130A").unwrap();
        let drawn = read_subckt(&kit.cell_spice(), CELL).unwrap();
        let extracted = read_subckt(&fixture(), CELL).unwrap();
        assert_eq!(drawn.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        assert_eq!(extracted.ports, drawn.ports);
        assert_eq!(drawn.elements.len(), 8);
        assert_eq!(extracted.devices().count(), 8);
        assert_eq!(extracted.elements.len(), 8 + 15);
        assert_eq!(geometry(&drawn), geometry(&extracted));
        assert_eq!(
            geometry(&drawn).first(),
            Some(&("sky130_fd_pr__nfet_01v8".to_string(), 650, 150))
        );
        assert_eq!(
            geometry(&drawn).last(),
            Some(&("sky130_fd_pr__pfet_01v8_hvt".to_string(), 1000, 150))
        );
        assert_eq!(
            extracted.elements[8],
            Element::Other("Cw0 A VGND 8.83e-17".to_string())
        );
    }

    #[test]
    fn spice_text_reads_back() {
        let extracted = read_subckt(&fixture(), CELL).unwrap();
        let text = extracted.to_spice();
        assert!(text.starts_with(".subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y\n"));
        assert!(text.contains("\nX2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15\n"));
        assert!(text.ends_with("\n.ends sky130_fd_sc_hd__inv_4\n"));
        assert_eq!(parse_subckt(&text, "written", CELL).unwrap(), extracted);
    }

    #[test]
    fn parameters_keep_their_order() {
        let mut netlist = read_subckt(&fixture(), CELL).unwrap();
        let Element::Device(device) = &mut netlist.elements[0] else {
            panic!("X0 is a device")
        };
        assert_eq!(device.param("L"), Some("0.15"));
        device.set_param("l", "0.165".to_string());
        device.set_param("dvt", "-0.1".to_string());
        let keys: Vec<&str> = device.params.iter().map(|(key, _)| key.as_str()).collect();
        assert_eq!(keys, ["ad", "pd", "as", "ps", "w", "l", "dvt"]);
        assert_eq!(device.param("l"), Some("0.165"));
    }

    #[test]
    fn lengths_in_both_forms() {
        assert_eq!(length_um("650000u").unwrap(), 0.65);
        assert_eq!(length_um("1e+06u").unwrap(), 1.0);
        assert_eq!(length_um("150000U").unwrap(), 0.15);
        assert_eq!(length_um("0.65").unwrap(), 0.65);
        assert_eq!(length_um("0.001").unwrap(), 0.001);
        assert_eq!(length_um("10k").unwrap(), 10000.0);
        for bad in [
            "0.00099", "10.001k", "1.5e-07", "0", "-0.15", "", "l", "{l}", "0.15um", "1e", "0.6.5",
            "nan",
        ] {
            assert!(length_um(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn garbled_device_lines_fail_naming_the_line() {
        let head = "* case\n.subckt cell A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
        for (line, reason) in [
            (
                "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=",
                "cannot read parameters",
            ),
            (
                "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65l=0.15",
                "cannot read parameters",
            ),
            (
                "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6.5 l=0.15",
                "length 0.6.5 is not a number",
            ),
            (
                "X1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                "has 3 nodes, not 4",
            ),
            (
                "X1 Y A VGND VNB VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                "has 5 nodes, not 4",
            ),
            ("X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65", "has no l"),
            (
                "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 w=0.42",
                "given twice",
            ),
            (
                "X1 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                "device X1 has too few nodes (0)",
            ),
            (
                "X1 Y sky130_fd_pr__diode_pw2nd_05v5 area=1",
                "device X1 has too few nodes (1)",
            ),
            (
                "X1 sky130_fd_pr__nfet_01v8",
                "device X1 has too few nodes (0)",
            ),
            ("X1 =0.65", "cannot read element"),
            (
                "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
                "appears again (first at line 3)",
            ),
            ("Cw0 A", "cannot read element"),
            ("Cw0 A Y small", "cannot read element"),
        ] {
            let text = format!("{head}{line}\n.ends cell\n");
            let error = parse_subckt(&text, "case", "cell").unwrap_err();
            assert!(
                error.0.starts_with("case:4: ") && error.0.contains(reason),
                "{line}: {error}"
            );
        }
        let text =
            format!("{head}X1 Y A VGND VNB sky130_fd_pr__nfet_01v8\n+ w=0.65 l=0.15\n.ends cell\n");
        assert_eq!(
            parse_subckt(&text, "case", "cell")
                .unwrap()
                .devices()
                .count(),
            2
        );
    }

    #[test]
    fn missing_or_unended_cell_fails() {
        let kit = Kit::open("sky130A").unwrap();
        let error = read_subckt(&kit.cell_spice(), "sky130_fd_sc_hd__inv_5").unwrap_err();
        assert!(
            error
                .0
                .ends_with("sky130_fd_sc_hd.spice: no subcircuit sky130_fd_sc_hd__inv_5"),
            "{error}"
        );
        let text =
            ".subckt inv_12 A Y\nX0 Y A sky130_fd_pr__res_generic_po w=0.48 l=0.045\n.ends\n";
        assert!(
            parse_subckt(text, "case", "inv_1")
                .unwrap_err()
                .0
                .contains("no subcircuit inv_1")
        );
        assert_eq!(
            parse_subckt(text, "case", "inv_12")
                .unwrap()
                .devices()
                .count(),
            1
        );
        let error =
            parse_subckt(".subckt inv_1 A Y\nCw0 A Y 1e-16\n", "case", "inv_1").unwrap_err();
        assert_eq!(error.0, "case:1: subcircuit inv_1 has no .ends");
        let error = parse_subckt(".subckt inv_1 A Y\n.ends inv_2\n", "case", "inv_1").unwrap_err();
        assert_eq!(error.0, "case:2: .ends inv_2 closes subcircuit inv_1");
        let error = parse_subckt(".subckt inv_1 A Y w=1\n.ends\n", "case", "inv_1").unwrap_err();
        assert!(
            error.0.contains("parameters on the subcircuit line"),
            "{error}"
        );
    }

    #[test]
    fn calls_of_other_subcircuits_stay_verbatim() {
        let text = ".subckt pair A Y\nX0 A M inv_1\nX1 M Y inv_1 strength=2\nX2 A Y fatgate_nfet_01v8 w=1 l=0.15\n.ends\n";
        let error = parse_subckt(text, "case", "pair").unwrap_err();
        assert!(
            error.0.contains("case:4: transistor X2 has 2 nodes"),
            "{error}"
        );
        let text = ".subckt pair A Y VGND VNB\nX0 A M inv_1\nX1 M Y inv_1 strength=2\nX2 A Y VGND VNB fatgate_nfet_01v8 w=1 l=0.15 dvt=-0.1\n.ends\n";
        let netlist = parse_subckt(text, "case", "pair").unwrap();
        assert_eq!(
            netlist.elements[0],
            Element::Other("X0 A M inv_1".to_string())
        );
        assert_eq!(
            netlist.elements[1],
            Element::Other("X1 M Y inv_1 strength=2".to_string())
        );
        assert_eq!(netlist.devices().next().unwrap().param("dvt"), Some("-0.1"));
    }
}
