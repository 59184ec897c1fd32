use crate::cell::catalogue::{Arc, CellSpec, Unate};
use crate::error::Result;
use crate::fail;

// the output level of every input vector, in the order of CellSpec::vectors, the first input
// being the most significant bit
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct TruthTable {
    pub inputs: Vec<&'static str>,
    pub outputs: Vec<bool>,
}

impl TruthTable {
    pub fn new(inputs: Vec<&'static str>, outputs: Vec<bool>) -> Result<TruthTable> {
        if inputs.is_empty() || outputs.len() != 1 << inputs.len() {
            fail!("{} output levels do not fill the truth table of {} inputs", outputs.len(), inputs.len());
        }
        if outputs.iter().all(|level| *level) || outputs.iter().all(|level| !*level) {
            fail!("the output stays {} at every input vector", if outputs[0] { "high" } else { "low" });
        }
        Ok(TruthTable { inputs, outputs })
    }

    fn count(&self) -> usize {
        self.inputs.len()
    }

    fn bit(&self, input: usize) -> usize {
        1 << (self.count() - 1 - input)
    }
}

// an output voltage is a logic level only within a tenth of the supply of a rail
pub fn level(volts: f64, vdd: f64, what: &str) -> Result<bool> {
    if (volts - vdd).abs() <= 0.1 * vdd {
        Ok(true)
    } else if volts.abs() <= 0.1 * vdd {
        Ok(false)
    } else {
        fail!("{what}: the output sits at {volts} V, not within a tenth of a rail of {vdd} V")
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Implicant {
    value: usize,
    care: usize,
}

impl Implicant {
    fn covers(&self, minterm: usize) -> bool {
        minterm & self.care == self.value
    }

    fn literals(&self) -> usize {
        self.care.count_ones() as usize
    }
}

fn prime_implicants(minterms: &[usize], count: usize) -> Vec<Implicant> {
    let full = (1 << count) - 1;
    let mut current: Vec<Implicant> = minterms.iter().map(|minterm| Implicant { value: *minterm, care: full }).collect();
    let mut primes = Vec::new();
    while !current.is_empty() {
        let mut merged = vec![false; current.len()];
        let mut next: Vec<Implicant> = Vec::new();
        for first in 0..current.len() {
            for second in first + 1..current.len() {
                let (a, b) = (current[first], current[second]);
                let differ = a.value ^ b.value;
                if a.care == b.care && differ.count_ones() == 1 {
                    merged[first] = true;
                    merged[second] = true;
                    let joined = Implicant { value: a.value & !differ, care: a.care & !differ };
                    if !next.contains(&joined) {
                        next.push(joined);
                    }
                }
            }
        }
        for (index, implicant) in current.iter().enumerate() {
            if !merged[index] && !primes.contains(implicant) {
                primes.push(*implicant);
            }
        }
        current = next;
    }
    primes
}

// the cover with the fewest products, then the fewest literals, tried over every subset of primes
fn smallest_cover(minterms: &[usize], count: usize) -> Vec<Implicant> {
    let primes = prime_implicants(minterms, count);
    let mut best: Option<(usize, usize, Vec<Implicant>)> = None;
    for subset in 1usize..1 << primes.len() {
        let chosen: Vec<Implicant> = primes.iter().enumerate().filter(|(index, _)| subset >> index & 1 == 1).map(|(_, prime)| *prime).collect();
        if !minterms.iter().all(|minterm| chosen.iter().any(|prime| prime.covers(*minterm))) {
            continue;
        }
        let cost = (chosen.len(), chosen.iter().map(Implicant::literals).sum::<usize>());
        if best.as_ref().is_none_or(|(products, literals, _)| cost < (*products, *literals)) {
            best = Some((cost.0, cost.1, chosen));
        }
    }
    let mut cover = best.map(|(_, _, cover)| cover).unwrap_or_default();
    cover.sort_by_key(|implicant| std::cmp::Reverse((implicant.care, implicant.value)));
    cover
}

fn product(implicant: &Implicant, inputs: &[&str]) -> String {
    let count = inputs.len();
    inputs
        .iter()
        .enumerate()
        .filter(|(index, _)| implicant.care >> (count - 1 - index) & 1 == 1)
        .map(|(index, pin)| if implicant.value >> (count - 1 - index) & 1 == 1 { pin.to_string() } else { format!("!{pin}") })
        .collect::<Vec<_>>()
        .join("&")
}

fn sum(cover: &[Implicant], inputs: &[&str]) -> String {
    if cover.len() == 1 {
        return product(&cover[0], inputs);
    }
    cover
        .iter()
        .map(|implicant| if implicant.literals() > 1 { format!("({})", product(implicant, inputs)) } else { product(implicant, inputs) })
        .collect::<Vec<_>>()
        .join("|")
}

fn negated(text: &str) -> String {
    match text.strip_prefix('!') {
        Some(pin) if pin.chars().all(|character| character.is_ascii_alphanumeric() || character == '_') => pin.to_string(),
        _ if text.chars().all(|character| character.is_ascii_alphanumeric() || character == '_') => format!("!{text}"),
        _ => format!("!({text})"),
    }
}

// the shorter of the smallest sum of products of the high vectors and the negated one of the
// low vectors, counted in literals and then in negations, as Liberty's function attribute
pub fn function(truth: &TruthTable) -> String {
    let count = truth.count();
    let high: Vec<usize> = (0..truth.outputs.len()).filter(|vector| truth.outputs[*vector]).collect();
    let low: Vec<usize> = (0..truth.outputs.len()).filter(|vector| !truth.outputs[*vector]).collect();
    let direct = sum(&smallest_cover(&high, count), &truth.inputs);
    let inverted = negated(&sum(&smallest_cover(&low, count), &truth.inputs));
    let cost = |text: &str| (truth.inputs.iter().map(|pin| literal_count(text, pin)).sum::<usize>(), text.matches('!').count());
    if cost(&inverted) < cost(&direct) { inverted } else { direct }
}

fn literal_count(text: &str, pin: &str) -> usize {
    text.split(|character: char| !(character.is_ascii_alphanumeric() || character == '_')).filter(|word| *word == pin).count()
}

// each input with the side states in which it moves the output, and the sense it moves it in.
// An input whose sense depends on a side input gets one arc per side state, each with its own
// sense, because one non_unate arc makes OpenSTA take the slower sense at every stage.
pub fn arcs(truth: &TruthTable) -> Result<Vec<Arc>> {
    let count = truth.count();
    let mut arcs = Vec::new();
    for (input, pin) in truth.inputs.iter().enumerate() {
        let bit = truth.bit(input);
        let mut sides = Vec::new();
        let mut senses = Vec::new();
        for vector in (0..truth.outputs.len()).filter(|vector| vector & bit == 0) {
            let (low, high) = (truth.outputs[vector], truth.outputs[vector | bit]);
            if low == high {
                continue;
            }
            let side: Vec<(&'static str, bool)> = (0..count).filter(|other| *other != input).map(|other| (truth.inputs[other], vector & truth.bit(other) != 0)).collect();
            sides.push(side);
            senses.push(if high { Unate::Positive } else { Unate::Negative });
        }
        let Some(first) = senses.first() else {
            fail!("input {pin} moves the output in no side state");
        };
        if senses.iter().all(|sense| sense == first) {
            arcs.push(Arc { input: pin, unate: *first, sides, split: false });
        } else {
            arcs.extend(sides.into_iter().zip(senses).map(|(side, unate)| Arc { input: pin, unate, sides: vec![side], split: true }));
        }
    }
    Ok(arcs)
}

// the catalogued cell with its function and arcs from its own truth table
pub fn resolve(cell: &CellSpec, truth: &TruthTable) -> Result<CellSpec> {
    if truth.inputs != cell.inputs {
        fail!("{}: a truth table over {:?} was given for the inputs {:?}", cell.name, truth.inputs, cell.inputs);
    }
    let arcs = arcs(truth).map_err(|cause| crate::error::error(format!("{}: {cause}", cell.name)))?;
    Ok(CellSpec { function: function(truth), arcs, ..cell.clone() })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(inputs: &[&'static str], rule: impl Fn(&[bool]) -> bool) -> TruthTable {
        let count = inputs.len();
        let outputs = (0..1usize << count).map(|vector| rule(&(0..count).map(|index| vector >> (count - 1 - index) & 1 == 1).collect::<Vec<_>>())).collect();
        TruthTable::new(inputs.to_vec(), outputs).unwrap()
    }

    #[test]
    fn functions_of_the_catalogue_shapes() {
        assert_eq!(function(&table(&["A"], |v| !v[0])), "!A");
        assert_eq!(function(&table(&["A"], |v| v[0])), "A");
        assert_eq!(function(&table(&["A", "B"], |v| !(v[0] && v[1]))), "!(A&B)");
        assert_eq!(function(&table(&["A", "B", "C"], |v| !(v[0] && v[1] && v[2]))), "!(A&B&C)");
        assert_eq!(function(&table(&["A1", "A2", "B1"], |v| !((v[0] || v[1]) && v[2]))), "(!A1&!A2)|!B1");
        assert_eq!(function(&table(&["A", "B"], |v| v[0] || v[1])), "A|B");
        assert_eq!(function(&table(&["A", "B"], |v| !(v[0] || v[1]))), "!(A|B)");
    }

    // every written function read back by its own evaluation gives the table it came from
    #[test]
    fn functions_hold_their_tables() {
        let rules: Vec<Box<dyn Fn(&[bool]) -> bool>> = vec![
            Box::new(|v| !((v[0] || v[1]) && v[2])),
            Box::new(|v| (v[0] && !v[1]) || (v[1] && v[2])),
            Box::new(|v| v[0] ^ v[1] ^ v[2]),
            Box::new(|v| !(v[0] && v[1]) || v[2]),
        ];
        for rule in rules {
            let truth = table(&["A", "B", "C"], &rule);
            let text = function(&truth);
            for vector in 0..8usize {
                let levels: Vec<bool> = (0..3).map(|index| vector >> (2 - index) & 1 == 1).collect();
                assert_eq!(evaluate(&text, &truth.inputs, &levels), rule(&levels), "{text} at {levels:?}");
            }
        }
    }

    // a small evaluator of !, &, | and parentheses for the test above
    fn evaluate(text: &str, inputs: &[&str], levels: &[bool]) -> bool {
        fn expression(tokens: &[char], at: &mut usize, names: &dyn Fn(&str) -> bool) -> bool {
            let mut value = term(tokens, at, names);
            while *at < tokens.len() && tokens[*at] == '|' {
                *at += 1;
                value |= term(tokens, at, names);
            }
            value
        }
        fn term(tokens: &[char], at: &mut usize, names: &dyn Fn(&str) -> bool) -> bool {
            let mut value = factor(tokens, at, names);
            while *at < tokens.len() && tokens[*at] == '&' {
                *at += 1;
                value &= factor(tokens, at, names);
            }
            value
        }
        fn factor(tokens: &[char], at: &mut usize, names: &dyn Fn(&str) -> bool) -> bool {
            match tokens[*at] {
                '!' => {
                    *at += 1;
                    !factor(tokens, at, names)
                }
                '(' => {
                    *at += 1;
                    let value = expression(tokens, at, names);
                    *at += 1;
                    value
                }
                _ => {
                    let start = *at;
                    while *at < tokens.len() && (tokens[*at].is_ascii_alphanumeric() || tokens[*at] == '_') {
                        *at += 1;
                    }
                    names(&tokens[start..*at].iter().collect::<String>())
                }
            }
        }
        let tokens: Vec<char> = text.chars().filter(|character| !character.is_whitespace()).collect();
        let names = |name: &str| levels[inputs.iter().position(|pin| *pin == name).unwrap()];
        let mut at = 0;
        let value = expression(&tokens, &mut at, &names);
        assert_eq!(at, tokens.len(), "{text}");
        value
    }

    #[test]
    fn arcs_of_o21ai() {
        let arcs = arcs(&table(&["A1", "A2", "B1"], |v| !((v[0] || v[1]) && v[2]))).unwrap();
        assert_eq!(arcs.len(), 3);
        assert_eq!(arcs[0], Arc { input: "A1", unate: Unate::Negative, sides: vec![vec![("A2", false), ("B1", true)]], split: false });
        assert_eq!(arcs[1].sides, vec![vec![("A1", false), ("B1", true)]]);
        assert_eq!(arcs[2].input, "B1");
        assert_eq!(arcs[2].sides, vec![vec![("A1", false), ("A2", true)], vec![("A1", true), ("A2", false)], vec![("A1", true), ("A2", true)]]);
        assert_eq!(arcs.iter().map(|arc| arc.sides.len()).sum::<usize>(), 5);
    }

    #[test]
    fn arcs_of_a2bb2o() {
        let cell = table(&["A1_N", "A2_N", "B1", "B2"], |v| (!v[0] && !v[1]) || (v[2] && v[3]));
        let arcs = arcs(&cell).unwrap();
        assert_eq!(arcs.iter().map(|arc| (arc.input, arc.unate, arc.sides.len(), arc.split)).collect::<Vec<_>>(), [
            ("A1_N", Unate::Negative, 3, false),
            ("A2_N", Unate::Negative, 3, false),
            ("B1", Unate::Positive, 3, false),
            ("B2", Unate::Positive, 3, false),
        ]);
        assert_eq!(function(&cell), "(!A1_N&!A2_N)|(B1&B2)");
    }

    #[test]
    fn arcs_of_the_single_input_cells() {
        let inverter = arcs(&table(&["A"], |v| !v[0])).unwrap();
        assert_eq!(inverter, vec![Arc { input: "A", unate: Unate::Negative, sides: vec![vec![]], split: false }]);
        let buffer = arcs(&table(&["A"], |v| v[0])).unwrap();
        assert_eq!(buffer[0].unate, Unate::Positive);
        let nand3 = arcs(&table(&["A", "B", "C"], |v| !(v[0] && v[1] && v[2]))).unwrap();
        assert_eq!(nand3[1].sides, vec![vec![("A", true), ("C", true)]]);
    }

    #[test]
    fn senses_that_depend_on_a_side_input_split_the_arc() {
        let xor = arcs(&table(&["A", "B"], |v| v[0] ^ v[1])).unwrap();
        assert_eq!(
            xor,
            vec![
                Arc { input: "A", unate: Unate::Positive, sides: vec![vec![("B", false)]], split: true },
                Arc { input: "A", unate: Unate::Negative, sides: vec![vec![("B", true)]], split: true },
                Arc { input: "B", unate: Unate::Positive, sides: vec![vec![("A", false)]], split: true },
                Arc { input: "B", unate: Unate::Negative, sides: vec![vec![("A", true)]], split: true },
            ]
        );

        // mux2i_1: Y = !(S ? A1 : A0), where only S changes its sense with the data inputs
        let mux = arcs(&table(&["A0", "A1", "S"], |v| !(if v[2] { v[1] } else { v[0] }))).unwrap();
        assert_eq!(mux.len(), 4);
        assert_eq!(mux[0], Arc { input: "A0", unate: Unate::Negative, sides: vec![vec![("A1", false), ("S", false)], vec![("A1", true), ("S", false)]], split: false });
        assert_eq!(mux[2], Arc { input: "S", unate: Unate::Negative, sides: vec![vec![("A0", false), ("A1", true)]], split: true });
        assert_eq!(mux[3], Arc { input: "S", unate: Unate::Positive, sides: vec![vec![("A0", true), ("A1", false)]], split: true });
        assert_eq!(mux.iter().map(|arc| arc.sides.len()).sum::<usize>(), 6);
    }

    #[test]
    fn tables_that_make_no_arcs_fail() {
        let unused = arcs(&table(&["A", "B"], |v| !v[0])).unwrap_err();
        assert!(unused.0.contains("input B moves the output in no side state"), "{unused}");
        assert!(TruthTable::new(vec!["A"], vec![true, true]).unwrap_err().0.contains("stays high"));
        assert!(TruthTable::new(vec!["A", "B"], vec![true, false]).is_err());
        assert!(TruthTable::new(vec![], vec![]).is_err());
    }

    #[test]
    fn output_levels_within_a_tenth_of_a_rail() {
        assert!(level(1.62, 1.8, "y").unwrap());
        assert!(level(1.98, 1.8, "y").unwrap());
        assert!(!level(0.18, 1.8, "y").unwrap());
        assert!(!level(-0.1, 1.8, "y").unwrap());
        assert!(level(1.619, 1.8, "y").unwrap_err().0.contains("not within a tenth of a rail"));
        assert!(level(0.181, 1.8, "y").is_err());
        assert!(level(f64::NAN, 1.8, "y").is_err());
    }
}
