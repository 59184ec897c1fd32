use std::fmt::Write as _;

use crate::cell::catalogue::when;
use crate::cell::characterise::CellModel;
use crate::cell::measure;
use crate::error::Result;
use crate::fail;

#[derive(Debug, Clone, PartialEq)]
pub struct KitState {
    pub cell: String,
    pub when: String,
    pub kit: f64,
    pub ours: f64,
}

impl KitState {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.ours / self.kit - 1.0)
    }
}

pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        fail!("no median of {values:?}");
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Ok(if sorted.len() % 2 == 1 { sorted[middle] } else { 0.5 * (sorted[middle - 1] + sorted[middle]) })
}

fn picowatts(watts: f64) -> String {
    format!("{:.4}", watts * 1e12)
}

pub fn report(run: &str, states: &[KitState], models: &[CellModel]) -> Result<String> {
    if states.is_empty() {
        fail!("no kit leakage state was compared, so there is no leakage report");
    }
    let mut text = String::new();
    writeln!(text, "# Leakage\n").expect("string");
    writeln!(text, "{run}\n").expect("string");
    writeln!(
        text,
        "The specification compares the leakage of the unbiased standard flavour with the shipped values as a median on plain netlists. \
         Every input vector of every catalogued cell is run on the kit's plain netlist (`sky130_fd_sc_hd.spice`) with the kit's devices, without shift or bias, at 25 C and 1.8 V, \
         by the characteriser's own leakage job (gmin 1e-15, held to a run at 1e-16), and set against the kit Liberty's `leakage_power` value of the same `when`. \
         The error is fatgate's value over the kit's, less one. The specification gives this comparison no bound, so it is reported here and judged nowhere.\n"
    )
    .expect("string");

    // per cell
    let mut cells: Vec<&str> = Vec::new();
    for state in states {
        if !cells.contains(&state.cell.as_str()) {
            cells.push(&state.cell);
        }
    }
    writeln!(text, "## Against the kit\n").expect("string");
    writeln!(text, "| cell | when | kit (pW) | fatgate (pW) | error (%) |").expect("string");
    writeln!(text, "|---|---|---|---|---|").expect("string");
    for state in states {
        writeln!(text, "| {} | {} | {} | {} | {:+.1} |", state.cell, state.when, picowatts(state.kit), picowatts(state.ours), state.error_pct()).expect("string");
    }
    writeln!(text, "\n| cell | states | median of abs(error) (%) |").expect("string");
    writeln!(text, "|---|---|---|").expect("string");
    for cell in &cells {
        let errors: Vec<f64> = states.iter().filter(|state| state.cell == *cell).map(|state| state.error_pct().abs()).collect();
        writeln!(text, "| {cell} | {} | {:.1} |", errors.len(), median(&errors)?).expect("string");
    }
    let all: Vec<f64> = states.iter().map(|state| state.error_pct().abs()).collect();
    writeln!(text, "\nOver the {} states of the library the median of abs(error) is {:.1}%.\n", all.len(), median(&all)?).expect("string");

    // worst states of the written libraries
    writeln!(text, "## Largest state of each cell\n").expect("string");
    writeln!(text, "The state that leaks most, of each cell at each corner written, beside `cell_leakage_power`, the mean over all states.\n").expect("string");
    writeln!(text, "| cell | corner | state | leakage (pW) | mean (pW) |").expect("string");
    writeln!(text, "|---|---|---|---|---|").expect("string");
    for model in models {
        let powers: Vec<(usize, f64)> = model.leakage.iter().enumerate().map(|(index, state)| (index, state.power)).collect();
        let (index, power) = measure::worst(&powers)?;
        let mean = powers.iter().map(|(_, power)| power).sum::<f64>() / powers.len() as f64;
        writeln!(text, "| {} | {} | {} | {} | {} |", model.cell.name, model.corner, when(&model.leakage[index].vector), picowatts(power), picowatts(mean)).expect("string");
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn state(cell: &str, when: &str, kit: f64, ours: f64) -> KitState {
        KitState { cell: cell.into(), when: when.into(), kit, ours }
    }

    #[test]
    fn medians_by_hand() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 3.0, 2.0]).unwrap(), 2.5);
        assert_eq!(median(&[7.0]).unwrap(), 7.0);
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }

    // inv_4 on its plain netlist gives 10.84 pW with A high against the kit's 7.41 pW
    #[test]
    fn errors_and_medians_are_written() {
        let states = [state("inv", "!A", 1.52e-12, 0.83e-12), state("inv", "A", 7.41e-12, 10.84e-12), state("nand", "A&B", 7.94e-12, 8.10e-12)];
        assert!((states[1].error_pct() - 46.29).abs() < 0.01);
        let text = report("Made by a test.", &states, &[]).unwrap();
        assert!(text.contains("| inv | A | 7.4100 | 10.8400 | +46.3 |"), "{text}");
        assert!(text.contains("| inv | !A | 1.5200 | 0.8300 | -45.4 |"), "{text}");
        assert!(text.contains("| inv | 2 | 45.8 |"), "{text}");
        assert!(text.contains("| nand | 1 | 2.0 |"), "{text}");
        assert!(text.contains("Over the 3 states of the library the median of abs(error) is 45.4%."), "{text}");
        assert!(report("Made by a test.", &[], &[]).is_err());
    }
}
