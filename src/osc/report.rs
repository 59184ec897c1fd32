use std::fmt::Write as _;

use crate::cell::measure::Edge;
use crate::error::Result;
use crate::osc::hand::{self, DEFAULT, SINGLE};
use crate::osc::run::{DISCARDED, MEASURED, SPREAD};
use crate::osc::{CURRENT_BOUND, CurrentCheck, HAND_POWER, Outcome, PERIOD_BOUND, PeriodCheck, Row, StageCheck};

pub const HEADER: &str = "cell,corner,stages,tie,frequency_hz,current_a,period_s,spread_pct,step_s,sta_rising_s,sta_falling_s,sta_period_s,error_pct,tied_arc,rise_arcs,fall_arcs,worker_s,verdict,internal_w,switching_w,leakage_w,predicted_current_a,current_error_pct\n";

fn arcs_of(row: &Row, edge: Edge) -> String {
    row.arcs.iter().find(|(found, _)| *found == edge).map(|(_, names)| names.join(" = ")).unwrap_or_default()
}

pub fn csv(rows: &[Row]) -> String {
    let mut text = String::from(HEADER);
    for row in rows {
        writeln!(
            text,
            "{},{},{},{},{:.7e},{:.7e},{:.7e},{:.4},{:.3e},{:.7e},{:.7e},{:.7e},{:.3},{},{},{},{:.1},{},{:.6e},{:.6e},{:.6e},{:.6e},{:.3}",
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
            if row.passes() { "pass" } else { "miss" },
            row.power.design.internal,
            row.power.design.switching,
            row.power.design.leakage,
            row.predicted_current(),
            row.current_error() * 100.0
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

fn power_section(text: &mut String, outcome: &Outcome) {
    writeln!(text, "\n## Ring current from the libraries\n").expect("string");
    writeln!(
        text,
        "OpenSTA's `report_power` runs on each chain after its timing, under a propagated clock on the chain's input whose period is the predicted period, with an activity of 2 a period on the driven input and the output of every stage and the tied inputs held at their level with an activity of 0. \
         The open end carries the first stage's pin and its wire, so the chain holds every net of the ring once. \
         The total over VDD is the predicted current, which must lie within {}% of the ring's mean supply current.\n",
        CURRENT_BOUND * 100.0
    )
    .expect("string");
    writeln!(text, "| cell | corner | clock (ns) | internal (uW) | switching (uW) | leakage (pW) | predicted (uA) | ring (uA) | error (%) |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|---|").expect("string");
    for row in &outcome.rows {
        writeln!(
            text,
            "| {} | {} | {:.4} | {:.3} | {:.3} | {:.2} | {:.2} | {:.2} | {:+.2} |",
            row.cell(),
            row.corner,
            row.timed.period() * 1e9,
            row.power.design.internal * 1e6,
            row.power.design.switching * 1e6,
            row.power.design.leakage * 1e12,
            row.predicted_current() * 1e6,
            row.figures.current * 1e6,
            row.current_error() * 100.0
        )
        .expect("string");
    }
    if outcome.rows.is_empty() {
        writeln!(text, "\nNo ring ran with a chain.").expect("string");
    }

    let (cell, corner) = HAND_POWER;
    writeln!(
        text,
        "\nOne stage of each ring is also summed by hand as (E_rise + E_fall + C x VDD^2) / T plus its leakage, half the time in each state. \
         Each energy comes from the tied state's own `internal_power` group at the stage's input slew and load in OpenSTA's paths, C is the stage's load of the rising edge (the next pin and 1 fF of wire) and T the clock's period. \
         The sum of {cell} at {corner}, whose pin holds one energy group, must lie within {}% of OpenSTA's power of the same instance. \
         The other rows are reported and not judged, because OpenSTA weights an output pin's groups by its own rule where the cell holds several.\n",
        hand::STAGE_BOUND * 100.0
    )
    .expect("string");
    writeln!(text, "| cell | corner | stage | energy group | E_rise (fJ) | E_fall (fJ) | C (fF) | leakage (pW) | hand sum (uW) | report_power (uW) | difference (%) |").expect("string");
    writeln!(text, "|---|---|---|---|---|---|---|---|---|---|---|").expect("string");
    let mut failed = Vec::new();
    for check in &outcome.stage_checks {
        match check {
            Ok(check) => stage_row(text, check),
            Err(cause) => failed.push(cause.to_string()),
        }
    }
    for cause in failed {
        writeln!(text, "\nA hand sum did not run: {cause}.").expect("string");
    }
}

fn stage_row(text: &mut String, check: &StageCheck) {
    writeln!(
        text,
        "| {} | {} | x{} | `{}` | {:.4} | {:.4} | {:.4} | {:.2} | {:.4} | {:.4} | {:+.2}{} |",
        check.cell,
        check.corner,
        check.instance,
        check.arc,
        check.hand.rise_energy * 1e15,
        check.hand.fall_energy * 1e15,
        check.hand.capacitance * 1e15,
        check.hand.leakage * 1e12,
        check.hand.power * 1e6,
        check.sta * 1e6,
        check.error() * 100.0,
        match (check.judged(), check.passes()) {
            (true, true) => ", passes",
            (true, false) => ", fails",
            (false, _) => "",
        }
    )
    .expect("string");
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
    power_section(&mut text, outcome);
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::error::error;
    use crate::osc::Missed;
    use crate::osc::tests::{row, row_drawing, stage_check};
    use crate::spice::pool::Usage;

    #[test]
    fn rows_are_written_with_their_arcs() {
        let text = csv(&[row("sky130_fd_sc_hd__mux2i_1", "tt_svt_b00", 1.05)]);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], HEADER.trim_end());
        assert_eq!(
            lines[1],
            "sky130_fd_sc_hd__mux2i_1,tt_svt_b00,11,A0 driven; A1 and S low,1.0000000e9,6.0000000e-5,1.0000000e-9,0.0000,2.000e-12,5.2500000e-10,5.2500000e-10,1.0500000e-9,5.000,!A1&!S,!A1&!S,default = !A1&!S,1.0,pass,5.400000e-5,5.399998e-5,2.000000e-11,6.000000e-5,0.000"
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
            stage_checks: vec![Ok(stage_check("sky130_fd_sc_hd__inv_4", "tt_svt_b00", 1.5e-4, 1e-4)), Err(error("no internal_power groups"))],
            usage: Usage::default(),
            wall_seconds: 0.0,
        };
        let text = report("Made by a test.", &outcome, &[]).unwrap();
        assert!(text.starts_with("# Rings\n\nMade by a test.\n"));
        let rings = text.split("## Hand checks").next().unwrap();
        assert_eq!(rings.matches("| sky130_fd_sc_hd__mux2i_1 |").count(), 1, "{text}");
        assert!(text.contains("| sky130_fd_sc_hd__mux2i_1 | tt_svt_b00 | 11 | A0 driven, A1 and S low | 1.0000 | 60.00 | 1.0000 | 1.0500 | +5.00 |"), "{text}");
        assert!(text.contains("- sky130_fd_sc_hd__mux2i_1 at tt_hsvt_b10: STA period 1.2 ns, +20%\n"), "{text}");
        assert!(text.contains("The hand sum of the period did not run: no ring."));
        assert!(text.contains("These rings were not run, because the build left their cell out"), "{text}");
        assert!(text.contains("- sky130_fd_sc_hd__inv_4 at tt_hsvt_b10: left out as fatgate:liberty:"), "{text}");
        assert!(!outcome.failures().iter().any(|failure| failure.contains("inv_4 at tt_hsvt_b10")), "{:?}", outcome.failures());

        // every ring with a chain has its prediction, and each stage sum its row or its cause
        assert!(text.contains("| sky130_fd_sc_hd__mux2i_1 | tt_hsvt_b10 | 1.2000 | 54.000 | 54.000 | 20.00 | 60.00 | 60.00 | +0.00 |"), "{text}");
        assert!(text.contains("| sky130_fd_sc_hd__inv_4 | tt_svt_b00 | x5 | `single` | 25.0000 | -5.0000 | 10.0000 | 5.00 | 150.0000 | 100.0000 | +50.00, fails |"), "{text}");
        assert!(text.contains("A hand sum did not run: no internal_power groups."), "{text}");
    }

    #[test]
    fn a_ring_whose_prediction_misses_leaves_the_table_of_rings() {
        let rows = vec![row_drawing("sky130_fd_sc_hd__inv_4", "tt_svt_b00", 1.0, 66.1e-6)];
        let text = csv(&rows);
        assert!(text.lines().nth(1).unwrap().contains(",miss,5.949000e-5,5.948998e-5,2.000000e-11,6.610000e-5,10.167"), "{text}");
        let outcome = Outcome {
            rows,
            missed: Vec::new(),
            left_out: Vec::new(),
            period_check: Err(error("no ring")),
            current_check: Err(error("no ring")),
            stage_checks: Vec::new(),
            usage: Usage::default(),
            wall_seconds: 0.0,
        };
        let text = report("Made by a test.", &outcome, &[]).unwrap();
        assert!(text.contains("No ring passed."), "{text}");
        assert!(text.contains("| 66.10 | 60.00 | +10.17 |"), "{text}");
    }

    #[test]
    fn pictures_are_linked_only_where_they_were_written() {
        let outcome = Outcome {
            rows: vec![row("sky130_fd_sc_hd__mux2i_1", "tt_svt_b00", 1.05)],
            missed: Vec::new(),
            left_out: Vec::new(),
            period_check: Err(error("no ring")),
            current_check: Err(error("no ring")),
            stage_checks: Vec::new(),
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
