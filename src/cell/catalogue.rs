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
    pub function: &'static str,
    pub arcs: Vec<Arc>,
}

pub const POWER: [(&str, bool); 4] = [("VPWR", true), ("VPB", true), ("VGND", false), ("VNB", false)];

impl CellSpec {
    pub fn evaluate(&self, inputs: &[(&str, bool)]) -> Result<bool> {
        let value = |pin: &str| -> Result<bool> {
            match inputs.iter().find(|(name, _)| *name == pin) {
                Some((_, level)) => Ok(*level),
                None => fail!("{}: no level for input {pin}", self.name),
            }
        };
        match self.function {
            "!A" => Ok(!value("A")?),
            other => fail!("{}: no evaluator for function {other}", self.name),
        }
    }

    pub fn vectors(&self) -> Vec<Vec<(&'static str, bool)>> {
        let count = self.inputs.len();
        (0..1usize << count)
            .map(|bits| self.inputs.iter().enumerate().map(|(index, pin)| (*pin, bits >> (count - 1 - index) & 1 == 1)).collect())
            .collect()
    }
}

pub fn when(vector: &[(&str, bool)]) -> String {
    vector.iter().map(|(pin, level)| if *level { pin.to_string() } else { format!("!{pin}") }).collect::<Vec<_>>().join("&")
}

pub fn catalogue() -> Vec<CellSpec> {
    vec![CellSpec {
        name: "sky130_fd_sc_hd__inv_4",
        inputs: vec!["A"],
        output: "Y",
        function: "!A",
        arcs: vec![Arc { input: "A", unate: Unate::Negative, sides: vec![vec![]], split: false }],
    }]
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
    fn inverter_vectors_and_function() {
        let cell = find("sky130_fd_sc_hd__inv_4").unwrap();
        let vectors = cell.vectors();
        assert_eq!(vectors, vec![vec![("A", false)], vec![("A", true)]]);
        assert!(cell.evaluate(&[("A", false)]).unwrap());
        assert!(!cell.evaluate(&[("A", true)]).unwrap());
        assert!(cell.evaluate(&[("B", true)]).is_err());
        assert_eq!(when(&vectors[0]), "!A");
        assert_eq!(when(&[("A", true), ("B", false)]), "A&!B");
        assert!(find("nokit_inv_1").is_err());
    }
}
