use crate::cell::measure::Edge;
use crate::error::{Result, error};
use crate::fail;
use crate::liberty::reader::{Group, table};
use crate::osc::chain::Timed;
use crate::osc::ring::{Tie, WIRE, output_pin, parse_function};

// an arc of the driven input, named by its when, or by its place among the pin's arcs
#[derive(Debug, Clone)]
pub struct Arc<'a> {
    pub name: String,
    pub when: Option<String>,
    pub group: &'a Group,
}

pub const DEFAULT: &str = "default";
pub const SINGLE: &str = "single";

pub fn arcs<'a>(cell: &'a Group, driven: &str) -> Result<Vec<Arc<'a>>> {
    let output = output_pin(cell)?;
    let mut found = Vec::new();
    for group in output.find_all("timing") {
        if group.text("related_pin")? != driven {
            continue;
        }
        let when = group.once("when")?.map(|_| group.text("when").map(str::to_string)).transpose()?;
        found.push((when, group));
    }
    if found.is_empty() {
        fail!("{}: no timing arc from {driven}", output.place());
    }
    let count = found.len();
    Ok(found
        .into_iter()
        .map(|(when, group)| {
            let name = match &when {
                Some(text) => text.clone(),
                None if count == 1 => SINGLE.to_string(),
                None => DEFAULT.to_string(),
            };
            Arc { name, when, group }
        })
        .collect())
}

// the arc of the tied state: the one whose when holds under the ties, or the pin's only arc
pub fn tied<'a, 'b>(arcs: &'b [Arc<'a>], tie: &Tie) -> Result<&'b Arc<'a>> {
    let mut holding = Vec::new();
    for arc in arcs {
        let Some(when) = &arc.when else { continue };
        let mut levels = tie.side.to_vec();
        levels.push((tie.driven, false));
        if parse_function(when)?.value(&levels)? {
            holding.push(arc);
        }
    }
    match (&holding[..], arcs) {
        ([arc], _) => Ok(arc),
        ([], [only]) if only.when.is_none() => Ok(only),
        _ => fail!("{}: {} arcs from {} hold under {}, one was expected", tie.cell, holding.len(), tie.driven, tie.side_when()),
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    pub time: f64,
    pub capacitance: f64,
}

fn kinds(edge: Edge) -> (&'static str, &'static str) {
    match edge {
        Edge::Rise => ("cell_rise", "rise_transition"),
        Edge::Fall => ("cell_fall", "fall_transition"),
    }
}

// delay and output slew in seconds, from a slew in seconds and a load in farads
pub fn lookup(arc: &Group, output: Edge, slew: f64, load: f64, units: Units) -> Result<(f64, f64)> {
    let (delay, transition) = kinds(output);
    let value = |kind: &str| -> Result<f64> {
        let found = table(arc.find_one(kind, None)?)?;
        Ok(found.at(slew / units.time, load / units.capacitance).map_err(|cause| error(format!("{}: {kind}: {cause}", arc.place())))? * units.time)
    };
    Ok((value(delay)?, value(transition)?))
}

// a delay that OpenSTA prints to a millionth of a picosecond matches a table within this
pub const MATCH: f64 = 0.01e-12;

// for each output edge, the arcs whose table gives every stage's delay on both paths
pub fn used(arcs: &[Arc], timed: &Timed, units: Units) -> Result<Vec<(Edge, Vec<String>)>> {
    let mut named = Vec::new();
    for edge in [Edge::Rise, Edge::Fall] {
        let mut matching: Vec<String> = arcs.iter().map(|arc| arc.name.clone()).collect();
        for hop in timed.rising.hops.iter().chain(&timed.falling.hops).filter(|hop| hop.output == edge) {
            let mut here = Vec::new();
            for arc in arcs {
                let (delay, _) = lookup(arc.group, edge, hop.input_slew * 1e-12, hop.load * 1e-15, units)?;
                if (delay - hop.delay * 1e-12).abs() <= MATCH {
                    here.push(arc.name.clone());
                }
            }
            if here.is_empty() {
                fail!("OpenSTA's {:.6} ps at x{} ({} output, slew {:.6} ps, load {:.6} fF) matches no arc of the cell", hop.delay, hop.instance, edge.name(), hop.input_slew, hop.load);
            }
            matching.retain(|name| here.contains(name));
        }
        if matching.is_empty() {
            fail!("no one arc gives every {} stage's delay", edge.name());
        }
        named.push((edge, matching));
    }
    Ok(named)
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HandPeriod {
    pub period: f64,
    pub rise_delay: f64,
    pub fall_delay: f64,
    pub rise_slew: f64,
    pub fall_slew: f64,
    pub passes: usize,
}

pub const HAND_SETTLED: f64 = 1e-16;
pub const HAND_PASSES: usize = 100;

// a rising output charges the next stage's pin at its rise capacitance, and its input is the
// previous stage's falling output, so two stages repeat around the ring until their slews settle
pub fn period(arc: &Group, stages: usize, pin: (f64, f64), units: Units, start_slew: f64) -> Result<HandPeriod> {
    let (rise_load, fall_load) = (pin.0 + WIRE, pin.1 + WIRE);
    let (mut rise_slew, mut fall_slew) = (start_slew, start_slew);
    for passes in 1..=HAND_PASSES {
        let (rise_delay, next_rise) = lookup(arc, Edge::Rise, fall_slew, rise_load, units)?;
        let (fall_delay, next_fall) = lookup(arc, Edge::Fall, next_rise, fall_load, units)?;
        let moved = (next_rise - rise_slew).abs().max((next_fall - fall_slew).abs());
        (rise_slew, fall_slew) = (next_rise, next_fall);
        if moved < HAND_SETTLED {
            return Ok(HandPeriod { period: stages as f64 * (rise_delay + fall_delay), rise_delay, fall_delay, rise_slew, fall_slew, passes });
        }
    }
    fail!("the hand sum's slews still move after {HAND_PASSES} passes")
}

// the leakage of the state in which the driven input holds the given level under the ties
pub fn leakage(cell: &Group, tie: &Tie, driven: bool, watts: f64) -> Result<f64> {
    let mut levels = tie.side.to_vec();
    levels.push((tie.driven, driven));
    let mut found = Vec::new();
    for group in cell.find_all("leakage_power") {
        if parse_function(group.text("when")?)?.value(&levels)? {
            found.push(group.number("value")? * watts);
        }
    }
    match found[..] {
        [value] if value > 0.0 => Ok(value),
        [value] => fail!("{}: the leakage with {} {} is {value:e} W", cell.place(), tie.driven, if driven { "high" } else { "low" }),
        _ => fail!("{}: {} leakage states hold with {} {}, one was expected", cell.place(), found.len(), tie.driven, if driven { "high" } else { "low" }),
    }
}

// the least current that the ring can draw: each net's wire and next pin charged from the
// supply once a period, and the stages' leakage, half the time in each state
pub fn least_current(frequency: f64, stages: usize, pin: (f64, f64), vdd: f64, leakage: (f64, f64)) -> f64 {
    let switched = stages as f64 * (WIRE + (pin.0 + pin.1) / 2.0);
    frequency * switched * vdd + stages as f64 * (leakage.0 + leakage.1) / 2.0 / vdd
}

// the measured current over the least one. The cell's own drain and internal capacitance and
// its crossing current come on top, and a ring that drew twice or half its current would leave
// the bounds.
pub const CURRENT_RATIO: (f64, f64) = (1.0, 2.0);
pub const PERIOD_BOUND: f64 = 0.10;

pub fn current_passes(ratio: f64) -> bool {
    ratio >= CURRENT_RATIO.0 && ratio < CURRENT_RATIO.1
}

pub fn period_passes(hand: f64, ring: f64) -> bool {
    (hand / ring - 1.0).abs() <= PERIOD_BOUND
}

// the output pin's energy group of the driven input with the arc's when, or without one
pub fn energy_group<'a>(cell: &'a Group, driven: &str, when: Option<&str>) -> Result<&'a Group> {
    let output = output_pin(cell)?;
    let mut found = Vec::new();
    for group in output.find_all("internal_power") {
        if group.text("related_pin")? != driven {
            continue;
        }
        let own = group.once("when")?.map(|_| group.text("when")).transpose()?;
        if own == when {
            found.push(group);
        }
    }
    match found[..] {
        [group] => Ok(group),
        _ => fail!("{}: {} internal_power groups related to {driven} with when {}, one was expected", output.place(), found.len(), when.unwrap_or("absent")),
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HandStage {
    pub rise_energy: f64,
    pub fall_energy: f64,
    pub rise_input_slew: f64,
    pub fall_input_slew: f64,
    pub capacitance: f64,
    pub leakage: f64,
    pub period: f64,
    pub power: f64,
}

// one stage's power in watts: (E_rise + E_fall + C x VDD^2) / T plus its leakage, half the
// time in each state. Each energy is read at the stage's own input slew and load on the path
// that gives that output edge, and C is the load of the rising edge, which the supply charges.
pub fn stage_power(energy: &Group, timed: &Timed, instance: usize, units: Units, joules: f64, vdd: f64, period: f64, leakage: (f64, f64)) -> Result<HandStage> {
    let hop = |edge: Edge| {
        timed.rising.hops.iter().chain(&timed.falling.hops).find(|hop| hop.instance == instance && hop.output == edge).ok_or_else(|| error(format!("no path has a {} output at x{instance}", edge.name())))
    };
    let (rise, fall) = (hop(Edge::Rise)?, hop(Edge::Fall)?);
    let value = |kind: &str, slew_ps: f64, load_ff: f64| -> Result<f64> {
        let found = table(energy.find_one(kind, None)?)?;
        Ok(found.at(slew_ps * 1e-12 / units.time, load_ff * 1e-15 / units.capacitance).map_err(|cause| error(format!("{}: {kind}: {cause}", energy.place())))? * joules)
    };
    let rise_energy = value("rise_power", rise.input_slew, rise.load)?;
    let fall_energy = value("fall_power", fall.input_slew, fall.load)?;
    let capacitance = rise.load * 1e-15;
    let leakage = (leakage.0 + leakage.1) / 2.0;
    let power = (rise_energy + fall_energy + capacitance * vdd * vdd) / period + leakage;
    Ok(HandStage { rise_energy, fall_energy, rise_input_slew: rise.input_slew * 1e-12, fall_input_slew: fall.input_slew * 1e-12, capacitance, leakage, period, power })
}

// the hand sum reads the tables, slews and load that OpenSTA reads and differs from it only by
// the rounding of printed figures, so 1% is far from a factor of 2 or a unit off by 1000
pub const STAGE_BOUND: f64 = 0.01;

pub fn stage_passes(hand: f64, sta: f64) -> bool {
    (hand / sta - 1.0).abs() <= STAGE_BOUND
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::reader::parse;
    use crate::osc::chain::{Hop, TimedPath};
    use crate::osc::ring::tie;

    // a two-state arc whose delay is the slew plus 1000 times the load, all in ns and pF
    fn cell(default_extra: f64) -> String {
        let arc = |when: &str, extra: f64| {
            let table = |kind: &str, scale: f64| {
                format!(
                    "        {kind} (\"t\") {{\n          index_1 (\"0.01, 2\");\n          index_2 (\"0.001, 0.01\");\n          values (\"{}, {}\", \"{}, {}\");\n        }}\n",
                    scale * (0.01 + 1.0) + extra,
                    scale * (0.01 + 10.0) + extra,
                    scale * (2.0 + 1.0) + extra,
                    scale * (2.0 + 10.0) + extra
                )
            };
            format!(
                "      timing () {{\n        related_pin : \"A0\";\n{when}{}{}{}{}      }}\n",
                table("cell_rise", 0.1),
                table("cell_fall", 0.05),
                table("rise_transition", 0.2),
                table("fall_transition", 0.1)
            )
        };
        format!(
            "library (test) {{\n  cell (\"sky130_fd_sc_hd__mux2i_1\") {{\n    leakage_power () {{\n      when : \"!A0&!A1&!S\";\n      value : 2;\n    }}\n    leakage_power () {{\n      when : \"A0&!A1&!S\";\n      value : 4;\n    }}\n    leakage_power () {{\n      when : \"A1|S\";\n      value : 9;\n    }}\n    pin (\"Y\") {{\n      direction : output;\n{}{}{}    }}\n  }}\n}}\n",
            arc("", default_extra),
            arc("        when : \"!A1&!S\";\n", 0.0),
            arc("        when : \"A1&!S\";\n", default_extra)
        )
    }

    const UNITS: Units = Units { time: 1e-9, capacitance: 1e-12 };

    fn parsed(text: &str) -> Group {
        parse(text, "test.lib").unwrap()
    }

    #[test]
    fn the_tied_state_picks_its_conditional_arc() {
        let library = parsed(&cell(0.5));
        let cell = library.find("cell", None).unwrap();
        let found = arcs(cell, "A0").unwrap();
        let names: Vec<&str> = found.iter().map(|arc| arc.name.as_str()).collect();
        assert_eq!(names, ["default", "!A1&!S", "A1&!S"]);
        let mux = tie("sky130_fd_sc_hd__mux2i_1").unwrap();
        assert_eq!(tied(&found, &mux).unwrap().name, "!A1&!S");
        let other = Tie { side: &[("A1", true), ("S", false)], ..mux };
        assert_eq!(tied(&found, &other).unwrap().name, "A1&!S");
        let none = Tie { side: &[("A1", true), ("S", true)], ..mux };
        assert!(tied(&found, &none).unwrap_err().0.contains("0 arcs from A0 hold"));
        assert!(super::arcs(cell, "B").unwrap_err().0.contains("no timing arc from B"));
    }

    #[test]
    fn lookups_convert_units() {
        let library = parsed(&cell(0.0));
        let arc = &arcs(library.find("cell", None).unwrap(), "A0").unwrap()[1];
        let (delay, slew) = lookup(arc.group, Edge::Rise, 0.5e-9, 0.005e-12, UNITS).unwrap();
        assert!((delay - 0.1 * (0.5 + 5.0) * 1e-9).abs() < 1e-18, "{delay}");
        assert!((slew - 0.2 * 5.5e-9).abs() < 1e-18);
        assert!(lookup(arc.group, Edge::Fall, 3e-9, 0.005e-12, UNITS).unwrap_err().0.contains("outside the table"));
    }

    fn hop(instance: usize, output: Edge, delay_ps: f64) -> Hop {
        Hop { instance, input_slew: 500.0, output, delay: delay_ps, output_slew: 0.0, load: 5.0 }
    }

    fn timed(rise_ps: f64, fall_ps: f64) -> Timed {
        let rising = TimedPath { start: Edge::Rise, hops: vec![hop(0, Edge::Fall, fall_ps), hop(1, Edge::Rise, rise_ps)], arrival: 0.0 };
        let falling = TimedPath { start: Edge::Fall, hops: vec![hop(0, Edge::Rise, rise_ps), hop(1, Edge::Fall, fall_ps)], arrival: 0.0 };
        Timed { rising, falling, passes: 1 }
    }

    #[test]
    fn the_used_arc_is_the_one_that_gives_every_delay() {
        // the conditional arc gives 550 ps rising and 275 ps falling, the other two 50 ps more
        let library = parsed(&cell(0.05));
        let found = arcs(library.find("cell", None).unwrap(), "A0").unwrap();
        let named = used(&found, &timed(550.0, 275.0), UNITS).unwrap();
        assert_eq!(named, vec![(Edge::Rise, vec!["!A1&!S".to_string()]), (Edge::Fall, vec!["!A1&!S".to_string()])]);
        let named = used(&found, &timed(600.0, 275.0), UNITS).unwrap();
        assert_eq!(named[0].1, vec!["default".to_string(), "A1&!S".to_string()]);
        assert!(used(&found, &timed(560.0, 275.0), UNITS).unwrap_err().0.contains("matches no arc"));
        assert!(used(&found, &timed(550.009, 275.0), UNITS).is_ok());
        assert!(used(&found, &timed(550.011, 275.0), UNITS).is_err());
        assert!(used(&found, &timed(550.0, 274.989), UNITS).is_err());

        // equal tables match together
        let same = parsed(&cell(0.0));
        let found = arcs(same.find("cell", None).unwrap(), "A0").unwrap();
        assert_eq!(used(&found, &timed(550.0, 275.0), UNITS).unwrap()[1].1.len(), 3);
    }

    #[test]
    fn hand_period_settles_its_slews() {
        let library = parsed(&cell(0.0));
        let arc = &arcs(library.find("cell", None).unwrap(), "A0").unwrap()[1];
        let hand = period(arc.group, 11, (0.004e-12, 0.003e-12), UNITS, 50e-12).unwrap();

        // rise slew 0.2 (f + 5), fall slew 0.1 (r + 4), in ns
        let rise_slew = (0.2 * (0.4 + 5.0)) / (1.0 - 0.02);
        let fall_slew = 0.1 * (rise_slew + 4.0);
        assert!((hand.rise_slew - rise_slew * 1e-9).abs() < 1e-15, "{hand:?}");
        assert!((hand.fall_slew - fall_slew * 1e-9).abs() < 1e-15);
        let expected = 11.0 * (0.1 * (fall_slew + 5.0) + 0.05 * (rise_slew + 4.0)) * 1e-9;
        assert!((hand.period - expected).abs() < 1e-15, "{} {expected}", hand.period);
    }

    #[test]
    fn leakage_takes_the_state_that_holds() {
        let library = parsed(&cell(0.0));
        let cell = library.find("cell", None).unwrap();
        let mux = tie("sky130_fd_sc_hd__mux2i_1").unwrap();
        assert_eq!(leakage(cell, &mux, false, 1.0).unwrap(), 2.0);
        assert_eq!(leakage(cell, &mux, true, 1.0).unwrap(), 4.0);
        let high = Tie { side: &[("A1", true), ("S", false)], ..mux };
        assert_eq!(leakage(cell, &high, true, 1.0).unwrap(), 9.0);
        let overlapping = library_text_with_extra_state();
        let parsed = parse(&overlapping, "test.lib").unwrap();
        assert!(leakage(parsed.find("cell", None).unwrap(), &mux, false, 1e-9).unwrap_err().0.contains("2 leakage states hold"));
    }

    fn library_text_with_extra_state() -> String {
        cell(0.0).replacen("    pin (\"Y\")", "    leakage_power () {\n      when : \"!A0\";\n      value : 1;\n    }\n    pin (\"Y\")", 1)
    }

    // energies in pJ: 10 fJ rising everywhere, and falling from 2 fJ at 10 ps to 4 fJ at 2 ns
    fn with_energy(rise_default: f64) -> String {
        let group = |when: &str, rise: f64| {
            format!(
                "      internal_power () {{\n        related_pin : \"A0\";\n{when}        rise_power (\"e\") {{\n          index_1 (\"0.01, 2\");\n          index_2 (\"0.001, 0.01\");\n          values (\"{rise}, {rise}\", \"{rise}, {rise}\");\n        }}\n        fall_power (\"e\") {{\n          index_1 (\"0.01, 2\");\n          index_2 (\"0.001, 0.01\");\n          values (\"0.002, 0.002\", \"0.004, 0.004\");\n        }}\n      }}\n"
            )
        };
        let groups = group("", rise_default) + &group("        when : \"!A1&!S\";\n", 0.01);
        cell(0.0).replacen("      direction : output;\n", &format!("      direction : output;\n{groups}"), 1)
    }

    #[test]
    fn the_energy_group_is_the_one_with_the_arcs_when() {
        let library = parsed(&with_energy(0.03));
        let cell = library.find("cell", None).unwrap();
        let tied = energy_group(cell, "A0", Some("!A1&!S")).unwrap();
        assert_eq!(tied.text("when").unwrap(), "!A1&!S");
        assert!(energy_group(cell, "A0", None).unwrap().once("when").unwrap().is_none());
        assert!(energy_group(cell, "A0", Some("A1&!S")).unwrap_err().0.contains("0 internal_power groups related to A0 with when A1&!S"));
        assert!(energy_group(cell, "A1", None).unwrap_err().0.contains("0 internal_power groups related to A1"));
        let doubled = parsed(&with_energy(0.01).replace("related_pin : \"A0\";\n        rise_power", "related_pin : \"A0\";\n        when : \"!A1&!S\";\n        rise_power"));
        assert!(energy_group(doubled.find("cell", None).unwrap(), "A0", Some("!A1&!S")).unwrap_err().0.contains("2 internal_power groups"));
    }

    #[test]
    fn a_stage_is_summed_at_its_own_slew_and_load() {
        let library = parsed(&with_energy(0.03));
        let cell = library.find("cell", None).unwrap();
        let group = energy_group(cell, "A0", Some("!A1&!S")).unwrap();
        let stage = stage_power(group, &timed(550.0, 275.0), 1, UNITS, 1e-12, 1.8, 2e-9, (2e-12, 4e-12)).unwrap();
        let fall = (0.002 + 0.49 / 1.99 * 0.002) * 1e-12;
        assert!((stage.rise_energy - 10e-15).abs() < 1e-24, "{stage:?}");
        assert!((stage.fall_energy - fall).abs() < 1e-24, "{stage:?}");
        assert!((stage.capacitance - 5e-15).abs() < 1e-27);
        let expected = (10e-15 + fall + 5e-15 * 1.8 * 1.8) / 2e-9 + 3e-12;
        assert!((stage.power - expected).abs() < 1e-15 * expected, "{} {expected}", stage.power);
        assert!(stage_passes(stage.power, expected));

        // the default group, energies in the leakage unit, and a doubled energy all leave the bound
        let default = stage_power(energy_group(cell, "A0", None).unwrap(), &timed(550.0, 275.0), 1, UNITS, 1e-12, 1.8, 2e-9, (2e-12, 4e-12)).unwrap();
        assert!(!stage_passes(default.power, expected), "{default:?}");
        let wrong_unit = stage_power(group, &timed(550.0, 275.0), 1, UNITS, 1e-9, 1.8, 2e-9, (2e-12, 4e-12)).unwrap();
        assert!(!stage_passes(wrong_unit.power, expected));
        let doubled = (2.0 * (10e-15 + fall) + 5e-15 * 1.8 * 1.8) / 2e-9 + 3e-12;
        assert!(!stage_passes(doubled, expected));
        assert!(stage_power(group, &timed(550.0, 275.0), 2, UNITS, 1e-12, 1.8, 2e-9, (2e-12, 4e-12)).unwrap_err().0.contains("no path has a rising output at x2"));
        assert!(stage_power(group, &timed(3000.0, 275.0), 1, UNITS, 1e-12, 1.8, 2e-9, (2e-12, 4e-12)).is_ok());
    }

    #[test]
    fn the_stage_bound_holds_either_way() {
        assert!(stage_passes(1.0099, 1.0) && stage_passes(0.9901, 1.0));
        assert!(!stage_passes(1.0101, 1.0) && !stage_passes(0.9899, 1.0));
    }

    #[test]
    fn least_current_counts_loads_and_leakage() {
        let current = least_current(1e9, 11, (9e-15, 11e-15), 1.8, (1.8e-9, 5.4e-9));
        assert!((current - (1e9 * 11.0 * 11e-15 * 1.8 + 11.0 * 2e-9)).abs() < 1e-12, "{current}");
    }

    #[test]
    fn bounds_of_both_hand_checks() {
        assert!(current_passes(1.0) && current_passes(1.999));
        assert!(!current_passes(0.999) && !current_passes(2.0));
        assert!(period_passes(1.0999, 1.0) && period_passes(0.9001, 1.0));
        assert!(!period_passes(1.1001, 1.0) && !period_passes(0.8999, 1.0));
    }
}
