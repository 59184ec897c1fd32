use std::fmt::Write as _;

use crate::cell::catalogue::when;
use crate::cell::characterise::CellModel;
use crate::cell::measure;
use crate::error::Result;
use crate::fail;
use crate::report::consistency::{Consistency, KIT_LIBRARIES, Row, Split};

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

// the least and the greatest with their places, the first of equal values kept
pub fn span(values: &[f64]) -> Result<((usize, f64), (usize, f64))> {
    let Some(&first) = values.first() else {
        fail!("no least or greatest of no values");
    };
    if values.iter().any(|value| !value.is_finite()) {
        fail!("no least or greatest of {values:?}");
    }
    let (mut least, mut greatest) = ((0, first), (0, first));
    for (index, &value) in values.iter().enumerate() {
        if value < least.1 {
            least = (index, value);
        }
        if value > greatest.1 {
            greatest = (index, value);
        }
    }
    Ok((least, greatest))
}

fn factor(least: f64, greatest: f64) -> Result<f64> {
    if !(least > 0.0) {
        fail!("no factor from {least} to {greatest}");
    }
    Ok(greatest / least)
}

// steps up in width where the value falls, of all steps, with the points taken in order of width
pub fn falls(points: &[(f64, f64)]) -> Result<(usize, usize)> {
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| a.0.total_cmp(&b.0));
    if let Some(pair) = sorted.windows(2).find(|pair| !(pair[1].0 > pair[0].0)) {
        fail!("two points share the width {}, so the order of widths is not defined", pair[0].0);
    }
    Ok((sorted.windows(2).filter(|pair| pair[1].1 < pair[0].1).count(), sorted.len().saturating_sub(1)))
}

fn short(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

fn states_in_order(rows: &[Row]) -> Vec<String> {
    let mut states: Vec<String> = Vec::new();
    for row in rows {
        if !states.contains(&row.when()) {
            states.push(row.when());
        }
    }
    states
}

fn cells_in_order(rows: &[Row]) -> Vec<&str> {
    let mut cells: Vec<&str> = Vec::new();
    for row in rows {
        if !cells.contains(&row.cell.as_str()) {
            cells.push(&row.cell);
        }
    }
    cells
}

fn width(text: &mut String, rows: &[Row]) -> Result<()> {
    writeln!(text, "### Width of the off devices
").expect("string");
    writeln!(text, "Every state of each inverter. The off width is the summed W of the transistors whose gate is held at its off level, read from the kit's netlist, and the last two columns divide the leakage by it.\n").expect("string");
    writeln!(text, "| cell | when | n off (um) | p off (um) | kit (pW) | fatgate (pW) | kit per um (pW/um) | fatgate per um (pW/um) |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|").expect("string");
    for row in rows {
        if !(row.off_width() > 0.0) {
            fail!("{} at {} holds no device off, so its leakage has no width to scale with", row.cell, row.when());
        }
        writeln!(
            text,
            "| {} | {} | {:.2} | {:.2} | {} | {} | {} | {} |",
            row.cell,
            row.when(),
            row.off_n,
            row.off_p,
            picowatts(row.kit[0]),
            picowatts(row.ours),
            picowatts(row.kit[0] / row.off_width()),
            picowatts(row.ours / row.off_width())
        )
        .expect("string");
    }
    for state in states_in_order(rows) {
        let group: Vec<&Row> = rows.iter().filter(|row| row.when() == state).collect();
        let name = |index: usize| short(&group[index].cell);
        let pick = |value: &dyn Fn(&Row) -> f64| span(&group.iter().map(|row| value(row)).collect::<Vec<f64>>());
        let (narrow, wide) = pick(&|row| row.off_width())?;
        let (kit_least, kit_greatest) = pick(&|row| row.kit[0])?;
        let (ours_least, ours_greatest) = pick(&|row| row.ours)?;
        let (kit_per_least, kit_per_greatest) = pick(&|row| row.kit[0] / row.off_width())?;
        let (ours_per_least, ours_per_greatest) = pick(&|row| row.ours / row.off_width())?;
        let (kit_falls, steps) = falls(&group.iter().map(|row| (row.off_width(), row.kit[0])).collect::<Vec<_>>())?;
        let (ours_falls, _) = falls(&group.iter().map(|row| (row.off_width(), row.ours)).collect::<Vec<_>>())?;
        let mut corners = Vec::new();
        for (slot, library) in KIT_LIBRARIES.iter().enumerate().skip(1) {
            let (least, greatest) = pick(&|row| row.kit[slot])?;
            let (down, _) = falls(&group.iter().map(|row| (row.off_width(), row.kit[slot])).collect::<Vec<_>>())?;
            corners.push(format!("the kit's {library} values span a factor of {:.2} and fall at {down} of {steps} steps", factor(least.1, greatest.1)?));
        }
        writeln!(
            text,
            "\nWith `{state}` the off width runs from {:.2} um ({}) to {:.2} um ({}), a factor of {:.1}. \
             The kit's values run from {} pW ({}) to {} pW ({}), a factor of {:.2}, and fatgate's from {} pW ({}) to {} pW ({}), a factor of {:.2}. \
             Taken in order of off width, the kit's value falls at {kit_falls} of {steps} steps and fatgate's at {ours_falls}. \
             Per um of off width the kit gives {} to {} pW/um and fatgate {} to {} pW/um. \
             In the same order {}.",
            narrow.1,
            name(narrow.0),
            wide.1,
            name(wide.0),
            factor(narrow.1, wide.1)?,
            picowatts(kit_least.1),
            name(kit_least.0),
            picowatts(kit_greatest.1),
            name(kit_greatest.0),
            factor(kit_least.1, kit_greatest.1)?,
            picowatts(ours_least.1),
            name(ours_least.0),
            picowatts(ours_greatest.1),
            name(ours_greatest.0),
            factor(ours_least.1, ours_greatest.1)?,
            picowatts(kit_per_least.1),
            picowatts(kit_per_greatest.1),
            picowatts(ours_per_least.1),
            picowatts(ours_per_greatest.1),
            corners.join(", and ")
        )
        .expect("string");
    }
    Ok(())
}

fn stack(text: &mut String, rows: &[Row]) -> Result<()> {
    writeln!(text, "\n### Stack of off devices\n").expect("string");
    writeln!(
        text,
        "With both inputs of a nand2 low its two series n-channel devices are off, and with one input low only one of them is. \
         Two off devices in series are expected to leak less than one, so both-low is expected below each one-low state. \
         The state with both inputs high holds no n-channel device off and is left out.\n"
    )
    .expect("string");
    writeln!(text, "| cell | when | n off (um) | p off (um) | kit (pW) | fatgate (pW) |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|").expect("string");
    for row in rows.iter().filter(|row| row.low_inputs() > 0) {
        writeln!(text, "| {} | {} | {:.2} | {:.2} | {} | {} |", row.cell, row.when(), row.off_n, row.off_p, picowatts(row.kit[0]), picowatts(row.ours)).expect("string");
    }
    writeln!(text).expect("string");
    let cells = cells_in_order(rows);
    let (mut kit_below, mut ours_below) = (0, 0);
    for cell in &cells {
        let own: Vec<&Row> = rows.iter().filter(|row| row.cell == *cell).collect();
        let Some(both) = own.iter().find(|row| row.low_inputs() == row.vector.len() && row.vector.len() > 1) else {
            fail!("{cell} has no state with every input low among several inputs");
        };
        let one: Vec<&&Row> = own.iter().filter(|row| row.low_inputs() == 1).collect();
        let (kit_least, kit_greatest) = span(&one.iter().map(|row| row.kit[0]).collect::<Vec<f64>>())?;
        let (ours_least, ours_greatest) = span(&one.iter().map(|row| row.ours).collect::<Vec<f64>>())?;
        kit_below += usize::from(both.kit[0] < kit_least.1);
        ours_below += usize::from(both.ours < ours_least.1);
        writeln!(
            text,
            "{}: both low gives {} pW in the kit against {} to {} pW with one low, and {} pW in fatgate's runs against {} to {} pW.",
            short(cell),
            picowatts(both.kit[0]),
            picowatts(kit_least.1),
            picowatts(kit_greatest.1),
            picowatts(both.ours),
            picowatts(ours_least.1),
            picowatts(ours_greatest.1)
        )
        .expect("string");
    }
    writeln!(
        text,
        "\nBoth-low lies below every one-low state for {kit_below} of {0} cells in the kit's values and for {ours_below} of {0} in fatgate's runs.",
        cells.len()
    )
    .expect("string");
    Ok(())
}

fn percent_over(value: f64, reference: f64) -> f64 {
    100.0 * (value / reference - 1.0)
}

fn corners(text: &mut String, rows: &[Row]) -> Result<()> {
    let [tt, ff, ss] = KIT_LIBRARIES;
    writeln!(text, "\n### The kit's corners\n").expect("string");
    writeln!(text, "The kit's values of the same states in three of its Liberty files. fatgate ran none of these cells at the ff or ss corner, so this table sets the kit's files against each other only.\n").expect("string");
    writeln!(text, "| cell | when | {tt} (pW) | {ff} (pW) | {ss} (pW) | ff over ss (%) | ff over tt (%) | ss over tt (%) |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|").expect("string");
    for row in rows {
        let [at_tt, at_ff, at_ss] = row.kit;
        if !(at_tt > 0.0 && at_ss > 0.0) {
            fail!("{} at {}: the kit gives {at_tt:e} W in {tt} and {at_ss:e} W in {ss}, so there is no ratio", row.cell, row.when());
        }
        writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:+.3} | {:+.1} | {:+.1} |",
            row.cell,
            row.when(),
            picowatts(at_tt),
            picowatts(at_ff),
            picowatts(at_ss),
            percent_over(at_ff, at_ss),
            percent_over(at_ff, at_tt),
            percent_over(at_ss, at_tt)
        )
        .expect("string");
    }
    let equal = rows.iter().filter(|row| row.kit[1] == row.kit[2]).count();
    let (_, apart) = span(&rows.iter().map(|row| percent_over(row.kit[1], row.kit[2]).abs()).collect::<Vec<f64>>())?;
    let (ff_least, ff_greatest) = span(&rows.iter().map(|row| percent_over(row.kit[1], row.kit[0])).collect::<Vec<f64>>())?;
    let (ss_least, ss_greatest) = span(&rows.iter().map(|row| percent_over(row.kit[2], row.kit[0])).collect::<Vec<f64>>())?;
    writeln!(
        text,
        "\n{ff} and {ss} give the same value in {equal} of {} states and differ by at most {:.3}% ({} at {}). \
         Against {tt}, {ff} lies {:+.1}% to {:+.1}% and {ss} {:+.1}% to {:+.1}%.",
        rows.len(),
        apart.1,
        short(&rows[apart.0].cell),
        rows[apart.0].when(),
        ff_least.1,
        ff_greatest.1,
        ss_least.1,
        ss_greatest.1
    )
    .expect("string");
    Ok(())
}

fn listing(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

fn rails(text: &mut String, split: &Split) -> Result<()> {
    writeln!(text, "\n### Rails of one state\n").expect("string");
    writeln!(
        text,
        "{} with `{}`, its copy in the leakage job's deck at the same operating point (gmin 1e-15, each current held to a run at 1e-16 within 1% or 0.05 pA). \
         The current is that which leaves each source into the cell, and the power is the source's voltage times that current.\n",
        split.cell, split.when
    )
    .expect("string");
    // subtracted from 0.0 so that a zero is written +0.0000, not -0.0000
    let power: Vec<f64> = split.sources.iter().map(|source| 0.0 - source.volts * source.amps).collect();
    let total: f64 = power.iter().sum();
    if !(total > 0.0) {
        fail!("{} at {}: the sources deliver {total:e} W", split.cell, split.when);
    }
    let returned: f64 = split.sources.iter().filter(|source| source.volts == 0.0).map(|source| source.amps).sum();
    if !(returned > 0.0) {
        fail!("{} at {}: the sources at 0 V take {returned:e} A back", split.cell, split.when);
    }
    writeln!(text, "| source | voltage (V) | current into the cell (pA) | power (pW) | share of power (%) |").expect("string");
    writeln!(text, "|---|---|---|---|---|").expect("string");
    for (source, watts) in split.sources.iter().zip(&power) {
        let into = 0.0 - source.amps;
        writeln!(text, "| {} | {} | {:+.4} | {} | {:.1} |", source.name, source.volts, into * 1e12, picowatts(*watts), 100.0 * watts / total).expect("string");
    }
    let sum: f64 = split.sources.iter().map(|source| source.amps).sum();
    let supplies: Vec<String> = split.sources.iter().zip(&power).filter(|(source, _)| source.volts != 0.0).map(|(source, watts)| format!("{} {:.1}%", source.name, 100.0 * watts / total)).collect();
    let returns: Vec<String> = split.sources.iter().filter(|source| source.volts == 0.0).map(|source| format!("{} {:.1}%", source.name, 100.0 * source.amps / returned)).collect();
    writeln!(
        text,
        "\nThe currents sum to {:+.3} fA. Their power is {} pW, against {} pW from the leakage job for the same state. \
         The power divides as {}, and the current that returns through the sources at 0 V as {}.",
        sum * 1e15,
        picowatts(total),
        picowatts(split.leakage),
        listing(&supplies),
        listing(&returns)
    )
    .expect("string");
    Ok(())
}

fn consistency(text: &mut String, study: &Consistency) -> Result<()> {
    writeln!(text, "## Consistency of the kit's values\n").expect("string");
    writeln!(
        text,
        "The median above sets fatgate's runs against the kit's values. The tables below set the kit's values against circuit arguments and against the project's own runs of the same plain netlists, \
         made in this build by the same leakage job (gmin 1e-15, held to a run at 1e-16) with the kit's devices at 25 C and 1.8 V. \
         The cells are read from the kit's netlist, and the kit's values from its {} Liberty files. \
         Where no file is named, the kit's value is that of {}. Nothing in this section is judged.\n",
        listing(&KIT_LIBRARIES.map(String::from)),
        KIT_LIBRARIES[0]
    )
    .expect("string");
    width(text, &study.inverters)?;
    stack(text, &study.nand2)?;
    corners(text, &[study.inverters.clone(), study.nand2.clone()].concat())?;
    rails(text, &study.split)?;
    writeln!(text).expect("string");
    Ok(())
}

pub fn report(run: &str, states: &[KitState], models: &[CellModel], study: &Consistency) -> Result<String> {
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
    consistency(&mut text, study)?;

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
    use crate::cell::measure::Source;

    fn row(cell: &str, vector: &[(&'static str, bool)], off: (f64, f64), ours: f64, kit: [f64; 3]) -> Row {
        Row { cell: cell.into(), vector: vector.to_vec(), off_n: off.0, off_p: off.1, ours, kit }
    }

    fn source(name: &str, volts: f64, amps: f64) -> Source {
        Source { name: name.into(), volts, amps }
    }

    // made-up figures throughout, in W and A
    fn study() -> Consistency {
        let high = [("A", true)];
        let low = [("A", false)];
        let inverters = vec![
            row("nokit_inv_1", &high, (0.0, 1.0), 1.0e-12, [9.0e-12, 8.0e-12, 8.0e-12]),
            row("nokit_inv_1", &low, (0.5, 0.0), 0.2e-12, [0.4e-12, 0.1e-12, 0.1e-12]),
            row("nokit_inv_2", &high, (0.0, 2.0), 2.0e-12, [6.0e-12, 5.0e-12, 5.5e-12]),
            row("nokit_inv_2", &low, (1.0, 0.0), 0.4e-12, [0.5e-12, 0.1e-12, 0.1e-12]),
            row("nokit_inv_4", &high, (0.0, 4.0), 4.0e-12, [12.0e-12, 6.0e-12, 6.0e-12]),
            row("nokit_inv_4", &low, (2.0, 0.0), 0.8e-12, [0.8e-12, 0.1e-12, 0.1e-12]),
        ];
        let nand2 = vec![
            row("nokit_nand2_1", &[("A", false), ("B", false)], (1.0, 0.0), 0.1e-12, [3.0e-12, 1.0e-12, 1.0e-12]),
            row("nokit_nand2_1", &[("A", false), ("B", true)], (0.5, 1.0), 0.3e-12, [2.0e-12, 1.0e-12, 1.0e-12]),
            row("nokit_nand2_1", &[("A", true), ("B", false)], (0.5, 1.0), 0.2e-12, [1.0e-12, 1.0e-12, 1.0e-12]),
            row("nokit_nand2_1", &[("A", true), ("B", true)], (0.0, 2.0), 5.0e-12, [8.0e-12, 1.0e-12, 1.0e-12]),
            row("nokit_nand2_2", &[("A", false), ("B", false)], (2.0, 0.0), 0.2e-12, [0.5e-12, 1.0e-12, 1.0e-12]),
            row("nokit_nand2_2", &[("A", false), ("B", true)], (1.0, 2.0), 0.6e-12, [1.5e-12, 1.0e-12, 1.0e-12]),
            row("nokit_nand2_2", &[("A", true), ("B", false)], (1.0, 2.0), 0.5e-12, [1.0e-12, 1.0e-12, 1.0e-12]),
            row("nokit_nand2_2", &[("A", true), ("B", true)], (0.0, 4.0), 9.0e-12, [9.0e-12, 1.0e-12, 1.0e-12]),
        ];
        let sources = vec![
            source("VPWR", 2.0, -3.0e-12),
            source("VPB", 2.0, -1.0e-12),
            source("VGND", 0.0, 3.0025e-12),
            source("VNB", 0.0, 1.0e-12),
            source("A", 2.0, -0.002e-12),
            source("nokit_none", 2.0, 0.0),
        ];
        Consistency { inverters, nand2, split: Split { cell: "nokit_inv_4".into(), when: "A".into(), sources, leakage: 8.0e-12 } }
    }

    fn written() -> String {
        let mut text = String::new();
        consistency(&mut text, &study()).unwrap();
        text
    }

    #[test]
    fn spans_in_both_orders() {
        assert_eq!(span(&[3.0, 1.0, 2.0]).unwrap(), ((1, 1.0), (0, 3.0)));
        assert_eq!(span(&[2.0, 1.0, 3.0]).unwrap(), ((1, 1.0), (2, 3.0)));
        assert_eq!(span(&[1.0, 3.0]).unwrap(), ((0, 1.0), (1, 3.0)));
        assert_eq!(span(&[3.0, 1.0]).unwrap(), ((1, 1.0), (0, 3.0)));
        assert_eq!(span(&[2.0, 2.0]).unwrap(), ((0, 2.0), (0, 2.0)));
        assert!(span(&[]).is_err());
        assert!(span(&[1.0, f64::NAN]).is_err());
        assert!(factor(0.0, 1.0).is_err());
    }

    #[test]
    fn falls_are_counted_in_order_of_width() {
        assert_eq!(falls(&[(1.0, 10.0), (2.0, 8.0), (4.0, 9.0)]).unwrap(), (1, 2));
        assert_eq!(falls(&[(4.0, 9.0), (1.0, 10.0), (2.0, 8.0)]).unwrap(), (1, 2));
        assert_eq!(falls(&[(2.0, 8.0), (1.0, 7.0)]).unwrap(), (0, 1));
        assert_eq!(falls(&[(1.0, 8.0), (2.0, 7.0)]).unwrap(), (1, 1));
        assert!(falls(&[(1.0, 8.0), (1.0, 7.0)]).unwrap_err().0.contains("share the width 1"));
    }

    #[test]
    fn width_rows_and_their_summary() {
        let text = written();
        assert!(text.contains("from its tt_025C_1v80, ff_n40C_1v76 and ss_n40C_1v76 Liberty files. Where no file is named, the kit's value is that of tt_025C_1v80."), "{text}");
        assert!(text.contains("| nokit_inv_2 | A | 0.00 | 2.00 | 6.0000 | 2.0000 | 3.0000 | 1.0000 |"), "{text}");
        assert!(
            text.contains(
                "With `A` the off width runs from 1.00 um (nokit_inv_1) to 4.00 um (nokit_inv_4), a factor of 4.0. \
                 The kit's values run from 6.0000 pW (nokit_inv_2) to 12.0000 pW (nokit_inv_4), a factor of 2.00, \
                 and fatgate's from 1.0000 pW (nokit_inv_1) to 4.0000 pW (nokit_inv_4), a factor of 4.00. \
                 Taken in order of off width, the kit's value falls at 1 of 2 steps and fatgate's at 0. \
                 Per um of off width the kit gives 3.0000 to 9.0000 pW/um and fatgate 1.0000 to 1.0000 pW/um. In the same order the kit's ff_n40C_1v76 values span a factor of 1.60 and fall at 1 of 2 steps, \
                 and the kit's ss_n40C_1v76 values span a factor of 1.45 and fall at 1 of 2 steps."
            ),
            "{text}"
        );
        assert!(text.contains("With `!A` the off width runs from 0.50 um (nokit_inv_1) to 2.00 um (nokit_inv_4)"), "{text}");
        assert!(text.contains("the kit's value falls at 0 of 2 steps and fatgate's at 0. Per um of off width the kit gives 0.4000 to 0.8000 pW/um"), "{text}");
    }

    #[test]
    fn stack_rows_and_their_summary() {
        let text = written();
        assert!(text.contains("| nokit_nand2_1 | !A&B | 0.50 | 1.00 | 2.0000 | 0.3000 |"), "{text}");
        assert!(!text.contains("| nokit_nand2_1 | A&B | 0.00 | 2.00 |"), "{text}");
        assert!(
            text.contains("nokit_nand2_1: both low gives 3.0000 pW in the kit against 1.0000 to 2.0000 pW with one low, and 0.1000 pW in fatgate's runs against 0.2000 to 0.3000 pW."),
            "{text}"
        );
        assert!(text.contains("nokit_nand2_2: both low gives 0.5000 pW in the kit against 1.0000 to 1.5000 pW"), "{text}");
        assert!(text.contains("Both-low lies below every one-low state for 1 of 2 cells in the kit's values and for 2 of 2 in fatgate's runs."), "{text}");
    }

    #[test]
    fn kit_corners_side_by_side() {
        let text = written();
        assert!(text.contains("| cell | when | tt_025C_1v80 (pW) | ff_n40C_1v76 (pW) | ss_n40C_1v76 (pW) |"), "{text}");
        assert!(text.contains("| nokit_inv_2 | A | 6.0000 | 5.0000 | 5.5000 | -9.091 | -16.7 | -8.3 |"), "{text}");
        assert!(
            text.contains("ff_n40C_1v76 and ss_n40C_1v76 give the same value in 13 of 14 states and differ by at most 9.091% (nokit_inv_2 at A). "),
            "{text}"
        );
        assert!(text.contains("Against tt_025C_1v80, ff_n40C_1v76 lies -88.9% to +100.0% and ss_n40C_1v76 -88.9% to +100.0%."), "{text}");
    }

    #[test]
    fn rails_divide_power_and_return() {
        let text = written();
        assert!(text.contains("| VPWR | 2 | +3.0000 | 6.0000 | 75.0 |"), "{text}");
        assert!(text.contains("| VNB | 0 | -1.0000 | 0.0000 | 0.0 |"), "{text}");
        assert!(text.contains("| A | 2 | +0.0020 | 0.0040 | 0.0 |"), "{text}");
        assert!(text.contains("| nokit_none | 2 | +0.0000 | 0.0000 | 0.0 |"), "{text}");
        assert!(text.contains("The currents sum to +0.500 fA. Their power is 8.0040 pW, against 8.0000 pW from the leakage job for the same state."), "{text}");
        assert!(text.contains("The power divides as VPWR 75.0%, VPB 25.0%, A 0.0% and nokit_none 0.0%, and the current that returns through the sources at 0 V as VGND 75.0% and VNB 25.0%."), "{text}");
    }

    #[test]
    fn unreadable_sections_fail() {
        let mut broken = study();
        broken.inverters[0].off_p = 0.0;
        assert!(consistency(&mut String::new(), &broken).unwrap_err().0.contains("holds no device off"));
        let mut broken = study();
        broken.nand2.retain(|row| row.low_inputs() != 2);
        assert!(consistency(&mut String::new(), &broken).unwrap_err().0.contains("nokit_nand2_1 has no state with every input low"));
        let mut broken = study();
        broken.nand2[0].kit[2] = 0.0;
        assert!(consistency(&mut String::new(), &broken).unwrap_err().0.contains("so there is no ratio"));
        let mut broken = study();
        broken.split.sources.iter_mut().for_each(|source| source.amps = 0.0);
        assert!(consistency(&mut String::new(), &broken).unwrap_err().0.contains("the sources deliver"));
    }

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
        let text = report("Made by a test.", &states, &[], &study()).unwrap();
        assert!(text.contains("| inv | A | 7.4100 | 10.8400 | +46.3 |"), "{text}");
        assert!(text.contains("| inv | !A | 1.5200 | 0.8300 | -45.4 |"), "{text}");
        assert!(text.contains("| inv | 2 | 45.8 |"), "{text}");
        assert!(text.contains("| nand | 1 | 2.0 |"), "{text}");
        assert!(text.contains("Over the 3 states of the library the median of abs(error) is 45.4%."), "{text}");
        assert!(text.contains("median of abs(error) is 45.4%.\n\n## Consistency of the kit's values\n"), "{text}");
        assert!(report("Made by a test.", &[], &[], &study()).is_err());
    }
}
