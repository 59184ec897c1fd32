use std::fmt::Write as _;

use crate::cell::catalogue::{POWER, when};
use crate::error::{Result, error};
use crate::fail;
use crate::liberty::reader::Group;

pub const STAGES: usize = 11;
pub const FEWEST_STAGES: usize = 3;
pub const WIRE: f64 = 1e-15;

// the input that carries the ring's edge and the level of every other input
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Tie {
    pub cell: &'static str,
    pub driven: &'static str,
    pub side: &'static [(&'static str, bool)],
}

pub const TIES: [Tie; 7] = [
    Tie { cell: "sky130_fd_sc_hd__inv_4", driven: "A", side: &[] },
    Tie { cell: "sky130_fd_sc_hd__nand2_1", driven: "A", side: &[("B", true)] },
    Tie { cell: "sky130_fd_sc_hd__nand3_2", driven: "A", side: &[("B", true), ("C", true)] },
    Tie { cell: "sky130_fd_sc_hd__o21ai_1", driven: "A1", side: &[("A2", false), ("B1", true)] },
    Tie { cell: "sky130_fd_sc_hd__xor2_1", driven: "A", side: &[("B", true)] },
    Tie { cell: "sky130_fd_sc_hd__mux2i_1", driven: "A0", side: &[("A1", false), ("S", false)] },
    Tie { cell: "sky130_fd_sc_hd__a2bb2o_1", driven: "A1_N", side: &[("A2_N", false), ("B1", false), ("B2", false)] },
];

// buf_1 has no input that inverts under any tie
pub const NO_RING: [&str; 1] = ["sky130_fd_sc_hd__buf_1"];

pub fn tie(cell: &str) -> Result<Tie> {
    if NO_RING.contains(&cell) {
        fail!("{cell} has no inverting input and gets no ring");
    }
    match TIES.iter().find(|tie| tie.cell == cell) {
        Some(tie) => Ok(*tie),
        None => fail!("{cell} has no ring tie"),
    }
}

impl Tie {
    pub fn side_when(&self) -> String {
        when(self.side)
    }

    pub fn describe(&self) -> String {
        let mut text = format!("{} driven", self.driven);
        for (level, word) in [(true, "high"), (false, "low")] {
            let pins: Vec<&str> = self.side.iter().filter(|(_, high)| *high == level).map(|(pin, _)| *pin).collect();
            if !pins.is_empty() {
                write!(text, ", {} {word}", pins.join(" and ")).expect("string");
            }
        }
        text
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Expression {
    Constant(bool),
    Pin(String),
    Not(Box<Expression>),
    And(Box<Expression>, Box<Expression>),
    Or(Box<Expression>, Box<Expression>),
    Xor(Box<Expression>, Box<Expression>),
}

impl Expression {
    pub fn value(&self, levels: &[(&str, bool)]) -> Result<bool> {
        Ok(match self {
            Expression::Constant(level) => *level,
            Expression::Pin(name) => match levels.iter().find(|(pin, _)| pin == name) {
                Some((_, level)) => *level,
                None => fail!("the function names {name}, which is given no level"),
            },
            Expression::Not(inner) => !inner.value(levels)?,
            Expression::And(left, right) => left.value(levels)? & right.value(levels)?,
            Expression::Or(left, right) => left.value(levels)? | right.value(levels)?,
            Expression::Xor(left, right) => left.value(levels)? ^ right.value(levels)?,
        })
    }
}

// Liberty's operators, by falling precedence: ! and ', then ^, then & * and a space, then | and +
struct Parser<'a> {
    text: &'a str,
    tokens: Vec<char>,
    at: usize,
}

impl Parser<'_> {
    fn peek(&mut self) -> Option<char> {
        while self.at < self.tokens.len() && self.tokens[self.at].is_whitespace() {
            self.at += 1;
        }
        self.tokens.get(self.at).copied()
    }

    fn garbled(&self, what: &str) -> crate::error::Error {
        error(format!("function \"{}\": {what} at character {}", self.text, self.at + 1))
    }

    fn or(&mut self) -> Result<Expression> {
        let mut value = self.and()?;
        while matches!(self.peek(), Some('|' | '+')) {
            self.at += 1;
            value = Expression::Or(Box::new(value), Box::new(self.and()?));
        }
        Ok(value)
    }

    fn and(&mut self) -> Result<Expression> {
        let mut value = self.xor()?;
        loop {
            match self.peek() {
                Some('&' | '*') => self.at += 1,
                Some(next) if next == '!' || next == '(' || is_name(next) => {}
                _ => return Ok(value),
            }
            value = Expression::And(Box::new(value), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Expression> {
        let mut value = self.unary()?;
        while self.peek() == Some('^') {
            self.at += 1;
            value = Expression::Xor(Box::new(value), Box::new(self.unary()?));
        }
        Ok(value)
    }

    fn unary(&mut self) -> Result<Expression> {
        if self.peek() == Some('!') {
            self.at += 1;
            return Ok(Expression::Not(Box::new(self.unary()?)));
        }
        let mut value = self.primary()?;
        while self.tokens.get(self.at) == Some(&'\'') {
            self.at += 1;
            value = Expression::Not(Box::new(value));
        }
        Ok(value)
    }

    fn primary(&mut self) -> Result<Expression> {
        match self.peek() {
            Some('(') => {
                self.at += 1;
                let value = self.or()?;
                if self.peek() != Some(')') {
                    return Err(self.garbled("an unclosed parenthesis"));
                }
                self.at += 1;
                Ok(value)
            }
            Some(first) if is_name(first) => {
                let start = self.at;
                while self.at < self.tokens.len() && is_name(self.tokens[self.at]) {
                    self.at += 1;
                }
                let name: String = self.tokens[start..self.at].iter().collect();
                Ok(match name.as_str() {
                    "0" => Expression::Constant(false),
                    "1" => Expression::Constant(true),
                    _ => Expression::Pin(name),
                })
            }
            Some(other) => Err(self.garbled(&format!("'{other}' where a pin was expected"))),
            None => Err(self.garbled("the end where a pin was expected")),
        }
    }
}

fn is_name(character: char) -> bool {
    character.is_ascii_alphanumeric() || character == '_'
}

pub fn parse_function(text: &str) -> Result<Expression> {
    let mut parser = Parser { text, tokens: text.chars().collect(), at: 0 };
    let value = parser.or()?;
    if parser.peek().is_some() {
        return Err(parser.garbled("text after the expression"));
    }
    Ok(value)
}

// what the written library says of the ring's cell
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub tie: Tie,
    pub output: String,
    pub function: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

fn find_cell<'a>(library: &'a Group, cell: &str) -> Result<&'a Group> {
    match library.find("cell", Some(cell)) {
        Some(group) => Ok(group),
        None => fail!("{}: no cell {cell}, so its ring cannot be timed", library.place()),
    }
}

pub fn output_pin(cell: &Group) -> Result<&Group> {
    let outputs: Vec<&Group> = cell.find_all("pin").filter(|pin| pin.text("direction").is_ok_and(|direction| direction == "output")).collect();
    match outputs[..] {
        [pin] => Ok(pin),
        _ => fail!("{}: {} output pins, a ring stage needs one", cell.place(), outputs.len()),
    }
}

// a stage must invert its edge under the tie, and an odd count of them must make the ring,
// because any other ring settles in a stable state and never oscillates
pub fn parity(tie: &Tie, stages: usize, function: &str, inputs: &[String]) -> Result<()> {
    let cell = tie.cell;
    let expression = parse_function(function).map_err(|cause| error(format!("{cell}: {cause}")))?;
    for pin in std::iter::once(tie.driven).chain(tie.side.iter().map(|(pin, _)| *pin)) {
        if !inputs.iter().any(|input| input == pin) {
            fail!("{cell}: the ring ties {pin}, which is no input of the cell ({})", inputs.join(", "));
        }
    }
    if let Some(open) = inputs.iter().find(|input| **input != tie.driven && !tie.side.iter().any(|(pin, _)| pin == input)) {
        fail!("{cell}: the ring leaves input {open} untied");
    }
    let level = |driven: bool| -> Result<bool> {
        let mut levels: Vec<(&str, bool)> = tie.side.to_vec();
        levels.push((tie.driven, driven));
        expression.value(&levels).map_err(|cause| error(format!("{cell}: {cause}")))
    };
    let (low, high) = (level(false)?, level(true)?);
    let ties = if tie.side.is_empty() { String::new() } else { format!(" with {}", tie.side_when()) };
    if low == high {
        fail!("{cell}{ties}: the function {function} holds the output {} whatever {} does, so no edge passes the stage", if low { "high" } else { "low" }, tie.driven);
    }
    if high {
        fail!("{cell}{ties}: the function {function} follows {}, so a ring of these stages would latch", tie.driven);
    }
    if stages < FEWEST_STAGES {
        fail!("{cell}: a ring needs at least {FEWEST_STAGES} stages, {stages} were asked for");
    }
    if stages % 2 == 0 {
        fail!("{cell}: a ring of {stages} inverting stages would latch; the stage count must be odd");
    }
    Ok(())
}

pub fn stage(library: &Group, tie: &Tie, stages: usize) -> Result<Stage> {
    let cell = find_cell(library, tie.cell)?;
    let inputs: Vec<String> = cell
        .find_all("pin")
        .filter(|pin| pin.text("direction").is_ok_and(|direction| direction == "input"))
        .map(|pin| pin.name.clone().ok_or_else(|| error(format!("{}: a pin without a name", pin.place()))))
        .collect::<Result<_>>()?;
    let output = output_pin(cell)?;
    let function = output.text("function")?.to_string();
    parity(tie, stages, &function, &inputs)?;
    let driven = cell.find_one("pin", Some(tie.driven))?;
    let capacitance = |key: &str| -> Result<f64> {
        let value = driven.number(key)?;
        if !(value > 0.0) {
            fail!("{}: {key} {value} is not positive", driven.place());
        }
        Ok(value)
    };
    Ok(Stage {
        tie: *tie,
        output: output.name.clone().unwrap_or_default(),
        function,
        rise_capacitance: capacitance("rise_capacitance")?,
        fall_capacitance: capacitance("fall_capacitance")?,
    })
}

pub fn net(index: usize) -> String {
    format!("n{index}")
}

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

// each stage drives the next, the last drives the first, and every net carries the wire
pub fn body(tie: &Tie, ports: &[String], output: &str, stages: usize, vdd: f64) -> Result<String> {
    let mut text = String::new();

    // rails and ties
    for (pin, high) in POWER {
        writeln!(text, "v{0} {0} 0 {1}", pin.to_ascii_lowercase(), if high { vdd } else { 0.0 }).expect("string");
    }
    if tie.side.iter().any(|(_, high)| *high) {
        writeln!(text, "vhigh high 0 {vdd}").expect("string");
    }
    if tie.side.iter().any(|(_, high)| !*high) {
        writeln!(text, "vlow low 0 0").expect("string");
    }

    // stages and wires
    for index in 0..stages {
        let mut line = format!("x{index}");
        for port in ports {
            let node = if port == tie.driven {
                net(index)
            } else if port == output {
                net((index + 1) % stages)
            } else if let Some((_, high)) = tie.side.iter().find(|(pin, _)| pin == port) {
                if *high { "high".to_string() } else { "low".to_string() }
            } else if POWER.iter().any(|(pin, _)| pin == port) {
                port.to_ascii_lowercase()
            } else {
                fail!("{}: port {port} is neither a rail, a tied input, the driven input nor the output", tie.cell);
            };
            line.push(' ');
            line.push_str(&node);
        }
        writeln!(text, "{line} {}", tie.cell).expect("string");
        writeln!(text, "cw{index} {} 0 {}", net(index), number(WIRE)).expect("string");
    }

    // the start: nets alternate from low at n0, so that the last stage's input and output
    // are both low and the ring starts moving at once
    let levels: Vec<String> = (0..stages).map(|index| format!("v({})={}", net(index), if index % 2 == 1 { vdd } else { 0.0 })).collect();
    writeln!(text, ".ic {}", levels.join(" ")).expect("string");
    Ok(text)
}

pub const INPUT: &str = "a";
pub const OUTPUT: &str = "y";
pub const MODULE: &str = "chain";

// the ring opened at the first stage's input
fn chain_net(index: usize, stages: usize) -> String {
    if index == 0 {
        INPUT.to_string()
    } else if index == stages {
        OUTPUT.to_string()
    } else {
        net(index)
    }
}

pub fn verilog(tie: &Tie, output: &str, stages: usize) -> String {
    let mut text = format!("module {MODULE} ({INPUT}, {OUTPUT});\n  input {INPUT};\n  output {OUTPUT};\n");
    if stages > 1 {
        let wires: Vec<String> = (1..stages).map(net).collect();
        writeln!(text, "  wire {};", wires.join(", ")).expect("string");
    }
    for index in 0..stages {
        let mut pins = vec![format!(".{}({})", tie.driven, chain_net(index, stages))];
        pins.extend(tie.side.iter().map(|(pin, high)| format!(".{pin}(1'b{})", u8::from(*high))));
        pins.push(format!(".{output}({})", chain_net(index + 1, stages)));
        writeln!(text, "  {} x{index} ({});", tie.cell, pins.join(", ")).expect("string");
    }
    text.push_str("endmodule\n");
    text
}

// the wire sits at the driver. A zero resistance joins driver and load, because OpenSTA
// leaves a net whose pins no resistor joins partly unannotated and drops its capacitance.
pub fn spef(tie: &Tie, output: &str, stages: usize) -> String {
    let mut text = String::from(
        "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"chain\"\n*DATE \"\"\n*VENDOR \"fatgate\"\n*PROGRAM \"fatgate\"\n*VERSION \"0.1.0\"\n\
         *DESIGN_FLOW \"NETLIST_TYPE_VERILOG\"\n*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n\
         *T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n*L_UNIT 1 HENRY\n\n",
    );
    writeln!(text, "*PORTS\n{INPUT} I\n{OUTPUT} O\n").expect("string");
    for index in 0..=stages {
        let name = chain_net(index, stages);
        let (driver, driver_line) = if index == 0 { (INPUT.to_string(), format!("*P {INPUT} I")) } else { (format!("x{}:{output}", index - 1), format!("*I x{}:{output} O", index - 1)) };
        let (load, load_line) = if index == stages { (OUTPUT.to_string(), format!("*P {OUTPUT} O")) } else { (format!("x{index}:{}", tie.driven), format!("*I x{index}:{} I", tie.driven)) };
        writeln!(
            text,
            "*D_NET {name} {wire}\n*CONN\n{driver_line}\n{load_line}\n*CAP\n1 {driver} {wire}\n*RES\n1 {driver} {load} 0\n*END\n",
            wire = WIRE * 1e15
        )
        .expect("string");
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::reader::parse;

    fn levels(pairs: &[(&'static str, bool)]) -> Vec<(&'static str, bool)> {
        pairs.to_vec()
    }

    #[test]
    fn functions_read_every_liberty_operator() {
        let cases = [
            ("!(A&B&C)", levels(&[("A", true), ("B", true), ("C", true)]), false),
            ("(!A1&!A2)|!B1", levels(&[("A1", false), ("A2", false), ("B1", true)]), true),
            ("(A&!B)|(!A&B)", levels(&[("A", true), ("B", true)]), false),
            ("A^B", levels(&[("A", true), ("B", false)]), true),
            ("(A1_N' * A2_N') + (B1 B2)", levels(&[("A1_N", false), ("A2_N", false), ("B1", false), ("B2", false)]), true),
            ("A B + C", levels(&[("A", true), ("B", false), ("C", false)]), false),
            ("!A | 0", levels(&[("A", true)]), false),
            ("A & 1", levels(&[("A", true)]), true),
        ];
        for (text, given, expected) in cases {
            assert_eq!(parse_function(text).unwrap().value(&given).unwrap(), expected, "{text}");
        }
        assert_eq!(parse_function("A|B&C").unwrap(), parse_function("A|(B&C)").unwrap());
        assert_eq!(parse_function("!A^B").unwrap(), parse_function("(!A)^B").unwrap());
    }

    #[test]
    fn garbled_functions_fail() {
        for (text, reason) in [("(A&B", "unclosed parenthesis"), ("A&", "the end where a pin"), ("A)", "text after"), ("", "the end where a pin"), ("A&#", "'#' where a pin")] {
            let cause = parse_function(text).unwrap_err();
            assert!(cause.0.contains(reason), "{text}: {cause}");
        }
        let cause = parse_function("A&C").unwrap().value(&[("A", true)]).unwrap_err();
        assert!(cause.0.contains("names C"), "{cause}");
    }

    fn inputs(names: &[&str]) -> Vec<String> {
        names.iter().map(|name| name.to_string()).collect()
    }

    #[test]
    fn every_tie_inverts_its_cell() {
        let functions = [
            ("sky130_fd_sc_hd__inv_4", "!A", vec!["A"]),
            ("sky130_fd_sc_hd__nand2_1", "!(A&B)", vec!["A", "B"]),
            ("sky130_fd_sc_hd__nand3_2", "!(A&B&C)", vec!["A", "B", "C"]),
            ("sky130_fd_sc_hd__o21ai_1", "(!A1&!A2)|!B1", vec!["A1", "A2", "B1"]),
            ("sky130_fd_sc_hd__xor2_1", "(A&!B)|(!A&B)", vec!["A", "B"]),
            ("sky130_fd_sc_hd__mux2i_1", "(!A0&!S)|(!A1&S)", vec!["A0", "A1", "S"]),
            ("sky130_fd_sc_hd__a2bb2o_1", "(!A1_N&!A2_N)|(B1&B2)", vec!["A1_N", "A2_N", "B1", "B2"]),
        ];
        assert_eq!(functions.len(), TIES.len());
        for (cell, function, names) in functions {
            parity(&tie(cell).unwrap(), STAGES, function, &inputs(&names)).unwrap();
        }
        assert!(tie("sky130_fd_sc_hd__buf_1").unwrap_err().0.contains("gets no ring"));
        assert!(tie("nokit_inv_1").is_err());
    }

    #[test]
    fn an_even_ring_is_refused() {
        let inverter = tie("sky130_fd_sc_hd__inv_4").unwrap();
        let cause = parity(&inverter, 10, "!A", &inputs(&["A"])).unwrap_err();
        assert_eq!(cause.0, "sky130_fd_sc_hd__inv_4: a ring of 10 inverting stages would latch; the stage count must be odd");
        assert!(parity(&inverter, 9, "!A", &inputs(&["A"])).is_ok());
        assert!(parity(&inverter, 3, "!A", &inputs(&["A"])).is_ok());
        assert!(parity(&inverter, 1, "!A", &inputs(&["A"])).unwrap_err().0.contains("at least 3 stages"));
    }

    #[test]
    fn a_tie_that_makes_a_stage_follow_its_input_is_refused() {
        let follower = Tie { cell: "sky130_fd_sc_hd__xor2_1", driven: "A", side: &[("B", false)] };
        let cause = parity(&follower, STAGES, "(A&!B)|(!A&B)", &inputs(&["A", "B"])).unwrap_err();
        assert_eq!(cause.0, "sky130_fd_sc_hd__xor2_1 with !B: the function (A&!B)|(!A&B) follows A, so a ring of these stages would latch");

        let held = Tie { cell: "sky130_fd_sc_hd__mux2i_1", driven: "A0", side: &[("A1", false), ("S", true)] };
        let cause = parity(&held, STAGES, "(!A0&!S)|(!A1&S)", &inputs(&["A0", "A1", "S"])).unwrap_err();
        assert!(cause.0.contains("holds the output high whatever A0 does"), "{cause}");

        let buffer = Tie { cell: "sky130_fd_sc_hd__buf_1", driven: "A", side: &[] };
        assert!(parity(&buffer, STAGES, "A", &inputs(&["A"])).unwrap_err().0.contains("follows A"));
    }

    #[test]
    fn ties_must_name_every_input_once() {
        let nand = tie("sky130_fd_sc_hd__nand3_2").unwrap();
        assert!(parity(&nand, STAGES, "!(A&B&C)", &inputs(&["A", "B", "C", "D"])).unwrap_err().0.contains("leaves input D untied"));
        assert!(parity(&nand, STAGES, "!(A&B)", &inputs(&["A", "B"])).unwrap_err().0.contains("ties C, which is no input"));
        assert!(parity(&nand, STAGES, "!(A&B&", &inputs(&["A", "B", "C"])).is_err());
    }

    const LIBRARY: &str = "library (test) {\n  cell (\"sky130_fd_sc_hd__xor2_1\") {\n    pin (\"A\") {\n      direction : input;\n      rise_capacitance : 0.0044;\n      fall_capacitance : 0.0043;\n    }\n    pin (\"B\") {\n      direction : input;\n    }\n    pin (\"X\") {\n      direction : output;\n      function : \"(A&!B)|(!A&B)\";\n    }\n  }\n}\n";

    #[test]
    fn stage_reads_the_written_cell() {
        let library = parse(LIBRARY, "test.lib").unwrap();
        let stage = stage(&library, &tie("sky130_fd_sc_hd__xor2_1").unwrap(), STAGES).unwrap();
        assert_eq!((stage.output.as_str(), stage.rise_capacitance, stage.fall_capacitance), ("X", 0.0044, 0.0043));
        assert!(super::stage(&library, &tie("sky130_fd_sc_hd__inv_4").unwrap(), STAGES).unwrap_err().0.contains("no cell sky130_fd_sc_hd__inv_4"));
        let garbled = parse(&LIBRARY.replace("0.0043", "-1"), "test.lib").unwrap();
        assert!(super::stage(&garbled, &tie("sky130_fd_sc_hd__xor2_1").unwrap(), STAGES).unwrap_err().0.contains("is not positive"));
        let missing = parse(&LIBRARY.replace("      function : \"(A&!B)|(!A&B)\";\n", ""), "test.lib").unwrap();
        assert!(super::stage(&missing, &tie("sky130_fd_sc_hd__xor2_1").unwrap(), STAGES).unwrap_err().0.contains("no attribute function"));
    }

    #[test]
    fn ring_body_closes_the_loop_and_ties_the_sides() {
        let mux = tie("sky130_fd_sc_hd__mux2i_1").unwrap();
        let ports = inputs(&["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"]);
        let text = body(&mux, &ports, "Y", 3, 1.8).unwrap();
        assert!(text.contains("x0 n0 low low vgnd vnb vpb vpwr n1 sky130_fd_sc_hd__mux2i_1\n"), "{text}");
        assert!(text.contains("x2 n2 low low vgnd vnb vpb vpwr n0 sky130_fd_sc_hd__mux2i_1\n"), "{text}");
        assert!(text.contains("cw2 n2 0 1.000000e-15\n"));
        assert!(text.starts_with("vvpwr vpwr 0 1.8\nvvpb vpb 0 1.8\nvvgnd vgnd 0 0\nvvnb vnb 0 0\nvlow low 0 0\n"), "{text}");
        assert!(!text.contains("vhigh"));
        assert!(text.ends_with(".ic v(n0)=0 v(n1)=1.8 v(n2)=0\n"), "{text}");

        // no source has a ramp, so no corner can fall on the print grid
        assert!(!text.contains("pwl") && !text.contains("pulse"));

        let odd = inputs(&["A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"]);
        assert!(body(&mux, &odd, "Y", 3, 1.8).unwrap_err().0.contains("port Z"));
    }

    #[test]
    fn chain_opens_the_ring_at_the_first_input() {
        let nand = tie("sky130_fd_sc_hd__nand3_2").unwrap();
        let text = verilog(&nand, "Y", 3);
        assert_eq!(
            text,
            "module chain (a, y);\n  input a;\n  output y;\n  wire n1, n2;\n\
             \x20 sky130_fd_sc_hd__nand3_2 x0 (.A(a), .B(1'b1), .C(1'b1), .Y(n1));\n\
             \x20 sky130_fd_sc_hd__nand3_2 x1 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));\n\
             \x20 sky130_fd_sc_hd__nand3_2 x2 (.A(n2), .B(1'b1), .C(1'b1), .Y(y));\nendmodule\n"
        );
        let parasitics = spef(&nand, "Y", 3);
        assert_eq!(parasitics.matches("*D_NET ").count(), 4);
        assert!(parasitics.contains("*D_NET a 1\n*CONN\n*P a I\n*I x0:A I\n*CAP\n1 a 1\n*RES\n1 a x0:A 0\n*END\n"), "{parasitics}");
        assert!(parasitics.contains("*D_NET n2 1\n*CONN\n*I x1:Y O\n*I x2:A I\n*CAP\n1 x1:Y 1\n*RES\n1 x1:Y x2:A 0\n*END\n"), "{parasitics}");
        assert!(parasitics.contains("*D_NET y 1\n*CONN\n*I x2:Y O\n*P y O\n"), "{parasitics}");
    }

    #[test]
    fn ties_describe_themselves() {
        assert_eq!(tie("sky130_fd_sc_hd__o21ai_1").unwrap().describe(), "A1 driven, B1 high, A2 low");
        assert_eq!(tie("sky130_fd_sc_hd__mux2i_1").unwrap().describe(), "A0 driven, A1 and S low");
        assert_eq!(tie("sky130_fd_sc_hd__inv_4").unwrap().describe(), "A driven");
        assert_eq!(tie("sky130_fd_sc_hd__a2bb2o_1").unwrap().side_when(), "!A2_N&!B1&!B2");
    }
}
