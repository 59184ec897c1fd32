use crate::error::Result;
use crate::fail;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Unate {
    Negative,
    Positive,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub input: &'static str,
    pub unate: Unate,
    pub sides: Vec<Vec<(&'static str, bool)>>,
    pub split: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellSpec {
    pub name: &'static str,
    pub inputs: Vec<&'static str>,
    pub output: &'static str,
    // the function and arcs come from the cell's own truth table (crate::cell::logic::resolve)
    pub function: String,
    pub arcs: Vec<Arc>,
}

pub const POWER: [(&str, bool); 4] = [("VPWR", true), ("VPB", true), ("VGND", false), ("VNB", false)];

impl CellSpec {
    pub fn vectors(&self) -> Vec<Vec<(&'static str, bool)>> {
        let count = self.inputs.len();
        (0..1usize << count)
            .map(|bits| self.inputs.iter().enumerate().map(|(index, pin)| (*pin, bits >> (count - 1 - index) & 1 == 1)).collect())
            .collect()
    }
}

// a full input vector written as `A&!B`, each input once, in any order
pub fn parse_when(text: &str, inputs: &[&'static str]) -> Result<Vec<(&'static str, bool)>> {
    let mut levels: Vec<Option<bool>> = vec![None; inputs.len()];
    for literal in text.split('&').map(str::trim) {
        let (name, level) = match literal.strip_prefix('!') {
            Some(name) => (name.trim(), false),
            None => (literal, true),
        };
        let Some(index) = inputs.iter().position(|pin| *pin == name) else {
            fail!("when \"{text}\" names {name:?}, which is not an input of {inputs:?}");
        };
        if levels[index].replace(level).is_some() {
            fail!("when \"{text}\" names {name} twice");
        }
    }
    inputs
        .iter()
        .zip(levels)
        .map(|(pin, level)| match level {
            Some(level) => Ok((*pin, level)),
            None => fail!("when \"{text}\" leaves input {pin} open"),
        })
        .collect()
}

pub fn when(vector: &[(&str, bool)]) -> String {
    vector.iter().map(|(pin, level)| if *level { pin.to_string() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

// the cells of the library with their signal pins, as the kit's netlists name them
const CELLS: [(&str, &[&str], &str); 8] = [
    ("sky130_fd_sc_hd__inv_4", &["A"], "Y"),
    ("sky130_fd_sc_hd__buf_1", &["A"], "X"),
    ("sky130_fd_sc_hd__nand2_1", &["A", "B"], "Y"),
    ("sky130_fd_sc_hd__nand3_2", &["A", "B", "C"], "Y"),
    ("sky130_fd_sc_hd__o21ai_1", &["A1", "A2", "B1"], "Y"),
    ("sky130_fd_sc_hd__xor2_1", &["A", "B"], "X"),
    ("sky130_fd_sc_hd__mux2i_1", &["A0", "A1", "S"], "Y"),
    ("sky130_fd_sc_hd__a2bb2o_1", &["A1_N", "A2_N", "B1", "B2"], "X"),
];

pub fn catalogue() -> Vec<CellSpec> {
    CELLS
        .iter()
        .map(|(name, inputs, output)| CellSpec { name, inputs: inputs.to_vec(), output, function: String::new(), arcs: Vec::new() })
        .collect()
}

pub fn find(name: &str) -> Result<CellSpec> {
    match catalogue().into_iter().find(|cell| cell.name == name) {
        Some(cell) => Ok(cell),
        None => fail!("cell {name} is not in the catalogue"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn vectors_run_from_all_low_with_the_first_input_most_significant() {
        let cell = find("sky130_fd_sc_hd__nand2_1").unwrap();
        let vectors = cell.vectors();
        assert_eq!(vectors.len(), 4);
        assert_eq!(vectors[0], vec![("A", false), ("B", false)]);
        assert_eq!(vectors[1], vec![("A", false), ("B", true)]);
        assert_eq!(vectors[2], vec![("A", true), ("B", false)]);
        assert_eq!(when(&vectors[0]), "!A&!B");
        assert_eq!(when(&[("A", true), ("B", false)]), "A&!B");
        assert!(find("nokit_inv_1").is_err());
        assert!(cell.function.is_empty() && cell.arcs.is_empty());
        assert_eq!(catalogue().len(), 8);
    }

    #[test]
    fn when_is_read_in_any_order() {
        let inputs = ["A1", "A2", "B1"];
        let wanted = vec![("A1", true), ("A2", false), ("B1", true)];
        assert_eq!(parse_when("A1&!A2&B1", &inputs).unwrap(), wanted);
        assert_eq!(parse_when("B1 & !A2 & A1", &inputs).unwrap(), wanted);
        for (text, reason) in [
            ("A1&!A2", "leaves input B1 open"),
            ("A1&!A2&B1&A1", "names A1 twice"),
            ("A1&!A2&C", "names \"C\""),
            ("A1&&A2&B1", "names \"\""),
            ("", "names \"\""),
        ] {
            let cause = parse_when(text, &inputs).unwrap_err();
            assert!(cause.0.contains(reason), "{text}: {cause}");
        }
    }
}
