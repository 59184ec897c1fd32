use std::fmt::Write as _;

use crate::cell::measure::Edge;
use crate::error::Result;
use crate::osc::hand::{self, DEFAULT, SINGLE};
use crate::osc::run::{DISCARDED, MEASURED, SPREAD};
use crate::osc::{CurrentCheck, Outcome, PERIOD_BOUND, PeriodCheck, Row};

pub const HEADER: &str = "cell,corner,stages,tie,frequency_hz,current_a,period_s,spread_pct,step_s,sta_rising_s,sta_falling_s,sta_period_s,error_pct,tied_arc,rise_arcs,fall_arcs,worker_s,verdict\n";

fn arcs_of(row: &Row, edge: Edge) -> String {
    row.arcs.iter().find(|(found, _)| *found == edge).map(|(_, names)| names.join(" = ")).unwrap_or_default()
}

pub fn csv(rows: &[Row]) -> String {
    let mut text = String::from(HEADER);
    for row in rows {
        writeln!(
            text,
            "{},{},{},{},{:.7e},{:.7e},{:.7e},{:.4},{:.3e},{:.7e},{:.7e},{:.7e},{:.3},{},{},{},{:.1},{}",
            row.cell(),
            row.corner,
            row.stages,
            row.stage.tie.describe().replace(',', ";"),
            row.figures.frequency,
            row.figures.current,
            row.figures.period(),
            row.figures.spread * 100.0,
            row.figures.step,
            row.timed.rising.arrival * 1e-12,
            row.timed.falling.arrival * 1e-12,
            row.timed.period(),
            row.error() * 100.0,
            row.tied_arc,
            arcs_of(row, Edge::Rise),
            arcs_of(row, Edge::Fall),
            row.seconds,
            if row.passes() { "pass" } else { "miss" }
        )
        .expect("string");
    }
    text
}

// which arc OpenSTA took at the stages of each output edge, where the tables tell them apart
pub fn arc_text(row: &Row) -> String {
    let mut parts = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let names = row.arcs.iter().find(|(found, _)| *found == edge).map(|(_, names)| names.clone()).unwrap_or_default();
        let label = match edge {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        };
        let text = if names == [SINGLE] {
            "the only arc".to_string()
        } else if names.len() == 1 {
            format!("`{}`", names[0])
        } else {
            format!("{} (equal tables)", names.iter().map(|name| if name == DEFAULT { name.clone() } else { format!("`{name}`") }).collect::<Vec<_>>().join(" or "))
        };
        parts.push(format!("{label}: {text}"));
    }
    parts.join(", ")
}

// a corner's figure against the same cell's at tt_svt_b00, where that ring ran
fn relative(rows: &[&Row], row: &Row, figure: fn(&Row) -> f64) -> String {
    match rows.iter().find(|other| other.cell() == row.cell() && other.corner == "tt_svt_b00") {
        Some(base) => format!("{:+.1}", (figure(row) / figure(base) - 1.0) * 100.0),
        None => "-".to_string(),
    }
}

fn period_text(check: &Result<PeriodCheck>) -> String {
    match check {
        Ok(check) => format!(
            "The hand sum of {cell}'s ring at {corner} takes the `{arc}` tables of the tied state and settles both slews by repeating a rising and a falling stage, each loaded by the next stage's pin and the wire. \
             It gives {rise:.2} ps rising and {fall:.2} ps falling at slews of {rise_slew:.2} and {fall_slew:.2} ps, so a period of {period:.4} ns, {ring_error:+.2}% from the ring's {ring:.4} ns and {sta_error:+.2}% from OpenSTA's {sta:.4} ns. \
             The check allows {bound}% against the ring, and {verdict}.",
            cell = check.cell,
            corner = check.corner,
            arc = check.arc,
            rise = check.hand.rise_delay * 1e12,
            fall = check.hand.fall_delay * 1e12,
            rise_slew = check.hand.rise_slew * 1e12,
            fall_slew = check.hand.fall_slew * 1e12,
            period = check.hand.period * 1e9,
            ring_error = (check.hand.period / check.ring - 1.0) * 100.0,
            ring = check.ring * 1e9,
            sta_error = (check.hand.period / check.sta - 1.0) * 100.0,
            sta = check.sta * 1e9,
            bound = hand::PERIOD_BOUND * 100.0,
            verdict = if check.passes() { "it passes" } else { "it fails" }
        ),
        Err(cause) => format!("The hand sum of the period did not run: {cause}."),
    }
}

fn current_text(check: &Result<CurrentCheck>) -> String {
    match check {
        Ok(check) => format!(
            "The least current of {cell}'s ring at {corner} is f x C x VDD plus the leakage, with f the ring's {frequency:.4} GHz, C the {switched:.2} fF of every net's wire and next pin, VDD {vdd} V, \
             and each stage's leakage from the library, {low:.3} pW with the driven input low and {high:.3} pW with it high, taken half the time each. \
             It is {least:.2} uA, and the ring draws {measured:.2} uA, {ratio:.3} times as much. \
             The cell's own drain and internal capacitance and its crossing current come on top of the least current, and the check allows a ratio from {low_bound} to under {high_bound}, which a doubled or halved current leaves; {verdict}.",
            cell = check.cell,
            corner = check.corner,
            frequency = check.frequency * 1e-9,
            vdd = check.vdd,
            switched = check.switched * 1e15,
            low = check.leakage.0 * 1e12,
            high = check.leakage.1 * 1e12,
            least = check.least * 1e6,
            measured = check.measured * 1e6,
            ratio = check.ratio(),
            low_bound = hand::CURRENT_RATIO.0,
            high_bound = hand::CURRENT_RATIO.1,
            verdict = if check.passes() { "it passes" } else { "it fails" }
        ),
        Err(cause) => format!("The hand check of the current did not run: {cause}."),
    }
}

pub fn report(run: &str, outcome: &Outcome, pictures: &[&str]) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "# Rings\n\n{run}\n").expect("string");
    writeln!(
        text,
        "Each ring is an odd number of stages of one cell at one corner, each stage driving the next stage's input and a wire of 1 fF, with the side inputs tied so that the cell inverts. \
         The transistor-level ring runs the corner's variant netlist through the build's workers from nets that alternate from 0 V at n0, discards the first {DISCARDED} periods at n0 and takes the frequency and the mean current of the VPWR and VPB supplies over the next {MEASURED}. \
         A ring whose {MEASURED} periods spread by more than {}% fails. \
         OpenSTA times the same stages opened at n0, with constant side inputs and the same wires as SPEF, for a rising and a falling start, with each input slew set to the chain's own output slew until neither moves by 0.1 ps, and the two delays sum to the predicted period. \
         The predicted period must lie within {}% of the ring's. \
         The arc column names the arc whose tables give OpenSTA's delay at every stage of that output edge.\n",
        SPREAD * 100.0,
        PERIOD_BOUND * 100.0
    )
    .expect("string");

    let passing: Vec<&Row> = outcome.rows.iter().filter(|row| row.passes()).collect();
    writeln!(text, "| cell | corner | stages | tie | frequency (GHz) | current (uA) | ring period (ns) | STA period (ns) | error (%) | spread (%) | frequency vs tt_svt_b00 (%) | current vs tt_svt_b00 (%) | arc OpenSTA took |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|---|---|").expect("string");
    for row in &passing {
        writeln!(
            text,
            "| {} | {} | {} | {} | {:.4} | {:.2} | {:.4} | {:.4} | {:+.2} | {:.3} | {} | {} | {} |",
            row.cell(),
            row.corner,
            row.stages,
            row.stage.tie.describe(),
            row.figures.frequency * 1e-9,
            row.figures.current * 1e6,
            row.figures.period() * 1e9,
            row.timed.period() * 1e9,
            row.error() * 100.0,
            row.figures.spread * 100.0,
            relative(&passing, row, |row| row.figures.frequency),
            relative(&passing, row, |row| row.figures.current),
            arc_text(row)
        )
        .expect("string");
    }
    if passing.is_empty() {
        writeln!(text, "\nNo ring passed.").expect("string");
    }

    if !outcome.missed.is_empty() {
        writeln!(text, "\nThese rings missed and are left out of the table above.\n").expect("string");
        for missed in &outcome.missed {
            writeln!(text, "- {} at {}: {}", missed.cell, missed.corner, missed.reason).expect("string");
        }
    }

    if !outcome.left_out.is_empty() {
        writeln!(text, "\nThese rings were not run, because the build left their cell out of the corner's library, and the row of that library stands in `signoff/pending`.\n").expect("string");
        for left in &outcome.left_out {
            writeln!(text, "- {} at {}: {}", left.cell, left.corner, left.reason).expect("string");
        }
    }

    if !pictures.is_empty() {
        writeln!(text, "\n## Pictures\n").expect("string");
        writeln!(
            text,
            "Each picture plots a cell's ring frequency, above, and its mean supply current, below, against the rung from LLVT to HHVT, with one line for each bias. \
             A ring that was not run or that missed leaves a gap in its line. \
             The picture paths are relative to `build/reports/`."
        )
        .expect("string");
        for cell in pictures {
            writeln!(text, "\n![{cell}](rings/{cell}.svg)").expect("string");
        }
    }

    writeln!(text, "\n## Hand checks\n").expect("string");
    writeln!(text, "{}\n", period_text(&outcome.period_check)).expect("string");
    writeln!(text, "{}", current_text(&outcome.current_check)).expect("string");
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::error::error;
    use crate::osc::Missed;
    use crate::osc::tests::row;
    use crate::spice::pool::Usage;

    #[test]
    fn rows_are_written_with_their_arcs() {
        let text = csv(&[row("sky130_fd_sc_hd__mux2i_1", "tt_svt_b00", 1.05)]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], HEADER.trim_end());
        assert_eq!(
            lines[1],
            "sky130_fd_sc_hd__mux2i_1,tt_svt_b00,11,A0 driven; A1 and S low,1.0000000e9,6.0000000e-5,1.0000000e-9,0.0000,2.000e-12,5.2500000e-10,5.2500000e-10,1.0500000e-9,5.000,!A1&!S,!A1&!S,default = !A1&!S,1.0,pass"
        );
        assert_eq!(lines[1].split(',').count(), HEADER.split(',').count());
        assert_eq!(arc_text(&row("sky130_fd_sc_hd__mux2i_1", "tt_svt_b00", 1.0)), "rise: `!A1&!S`, fall: default or `!A1&!S` (equal tables)");
    }

    #[test]
    fn a_missed_ring_is_left_out_of_the_table_and_listed() {
        let outcome = Outcome {
            rows: vec![row("sky130_fd_sc_hd__mux2i_1", "tt_svt_b00", 1.05), row("sky130_fd_sc_hd__mux2i_1", "tt_hsvt_b10", 1.2)],
            missed: vec![Missed { project: "fatgate", cell: "sky130_fd_sc_hd__mux2i_1".into(), corner: "tt_hsvt_b10".into(), reason: "STA period 1.2 ns, +20%".into() }],
            left_out: vec![Missed { project: "fatgate", cell: "sky130_fd_sc_hd__inv_4".into(), corner: "tt_hsvt_b10".into(), reason: "left out as fatgate:liberty:sky130_fd_sc_hd__inv_4/tt_hsvt_b10/present: arcs".into() }],
            period_check: Err(error("no ring")),
            current_check: Err(error("no ring")),
            usage: Usage::default(),
            wall_seconds: 0.0,
        };
        let text = report("Made by a test.", &outcome, &[]).unwrap();
        assert!(text.starts_with("# Rings\n\nMade by a test.\n"));
        assert_eq!(text.matches("| sky130_fd_sc_hd__mux2i_1 |").count(), 1, "{text}");
        assert!(text.contains("| sky130_fd_sc_hd__mux2i_1 | tt_svt_b00 | 11 | A0 driven, A1 and S low | 1.0000 | 60.00 | 1.0000 | 1.0500 | +5.00 |"), "{text}");
        assert!(text.contains("- sky130_fd_sc_hd__mux2i_1 at tt_hsvt_b10: STA period 1.2 ns, +20%\n"), "{text}");
        assert!(text.contains("The hand sum of the period did not run: no ring."));
        assert!(text.contains("These rings were not run, because the build left their cell out"), "{text}");
        assert!(text.contains("- sky130_fd_sc_hd__inv_4 at tt_hsvt_b10: left out as fatgate:liberty:"), "{text}");
        assert!(!outcome.failures().iter().any(|failure| failure.contains("inv_4")), "{:?}", outcome.failures());
    }

    #[test]
    fn pictures_are_linked_only_where_they_were_written() {
        let outcome = Outcome {
            rows: vec![row("sky130_fd_sc_hd__mux2i_1", "tt_svt_b00", 1.05)],
            missed: Vec::new(),
            left_out: Vec::new(),
            period_check: Err(error("no ring")),
            current_check: Err(error("no ring")),
            usage: Usage::default(),
            wall_seconds: 0.0,
        };
        let plain = report("Made by a test.", &outcome, &[]).unwrap();
        assert!(!plain.contains("## Pictures") && !plain.contains(".svg"), "{plain}");
        let text = report("Made by a test.", &outcome, &["sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__mux2i_1"]).unwrap();
        assert!(text.contains("\n## Pictures\n\nEach picture plots"), "{text}");
        assert!(text.contains("\n![sky130_fd_sc_hd__inv_4](rings/sky130_fd_sc_hd__inv_4.svg)\n\n![sky130_fd_sc_hd__mux2i_1](rings/sky130_fd_sc_hd__mux2i_1.svg)\n\n## Hand checks\n"), "{text}");
        assert_eq!(text.replace(&text[text.find("\n## Pictures").unwrap()..text.find("\n## Hand checks").unwrap()], ""), plain);
    }
}
