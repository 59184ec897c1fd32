use std::fmt::Write as _;
use std::path::Path;

use crate::device::pair::{Conditions, drain_current, off_current};
use crate::device::threshold;
use crate::error::{Result, error};
use crate::fail;
use crate::flavour::devices::{KIT_PREFIX, shifted_name};
use crate::flavour::ladder::{Channel, Flavour, LADDER, Rung};
use crate::spice::deck;
use crate::spice::pool::Session;

pub const TEMPLATE: &str = include_str!("../../decks/threshold.sp");
pub const BRACKET: [f64; 2] = [-0.6, 0.6];
pub const RESOLUTION: f64 = 1e-4;
pub const BISECTIONS: usize = 30;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Solved {
    pub dvt: f64,
    pub reached: f64,
    pub bisections: usize,
}

pub fn bisect(rung: &str, target: f64, threshold: impl FnMut(f64) -> Result<f64>) -> Result<Solved> {
    bisect_within(rung, target, BRACKET, BISECTIONS, threshold)
}

fn bisect_within(rung: &str, target: f64, bracket: [f64; 2], limit: usize, mut threshold: impl FnMut(f64) -> Result<f64>) -> Result<Solved> {
    if !target.is_finite() {
        fail!("rung {rung}: target {target} V is not finite");
    }
    let [mut low, mut high] = bracket;
    let mut evaluate = |dvt: f64| -> Result<f64> {
        let value = threshold(dvt)?;
        if !value.is_finite() {
            fail!("rung {rung}: threshold {value} V at dvt {dvt} V");
        }
        Ok(value)
    };

    // both ends before any bisection
    let at_low = evaluate(low)?;
    let at_high = evaluate(high)?;
    for (dvt, value) in [(low, at_low), (high, at_high)] {
        if (value - target).abs() <= RESOLUTION {
            return Ok(Solved { dvt, reached: value, bisections: 0 });
        }
    }
    let low_below = at_low < target;
    if low_below == (at_high < target) {
        fail!(
            "rung {rung}: no crossing of the target {:.2} mV, the threshold is {:.2} mV at dvt {low} V and {:.2} mV at dvt {high} V",
            target * 1e3,
            at_low * 1e3,
            at_high * 1e3
        );
    }

    for count in 1..=limit {
        let middle = 0.5 * (low + high);
        let value = evaluate(middle)?;
        if (value - target).abs() <= RESOLUTION {
            return Ok(Solved { dvt: middle, reached: value, bisections: count });
        }
        if (value < target) == low_below {
            low = middle;
        } else {
            high = middle;
        }
    }
    fail!(
        "rung {rung}: {limit} bisections left the threshold more than {} mV from the target {:.2} mV, dvt between {low} and {high} V",
        RESOLUTION * 1e3,
        target * 1e3
    )
}

fn drain_and_side(channel: Channel, vdd: f64) -> (f64, &'static str) {
    match channel {
        Channel::N => (vdd, "n"),
        Channel::P => (0.0, "p"),
    }
}

fn fill(title: &str, params: &str, body: &str, preamble: &str, devices: &Path, conditions: Conditions) -> Result<String> {
    deck::fill(
        TEMPLATE,
        "decks/threshold.sp",
        &[
            ("title", title.to_string()),
            ("preamble", preamble.trim_end().to_string()),
            ("devices", devices.display().to_string()),
            ("temp", conditions.temp.to_string()),
            ("params", params.to_string()),
            ("vdd", conditions.vdd.to_string()),
            ("body", body.trim_end().to_string()),
        ],
    )
}

// a swept copy whose drain sits at the far rail, named x{name} and fed by v{name}
fn swept(body: &mut String, name: &str, channel: Channel, model: &str, size: &str, vdd: f64) {
    let (drain, side) = drain_and_side(channel, vdd);
    writeln!(body, "x{name} d{name} gate_{side} rail_{side} rail_{side} {model} {size}").expect("string");
    writeln!(body, "v{name} d{name} 0 {drain}").expect("string");
}

fn thresholds(session: &mut Session, vdd: f64, sizes: &[(&str, Channel, f64, f64)]) -> Result<Vec<f64>> {
    session.command(threshold::sweep("vsweep", vdd));
    let mut names = vec!["v(sweep)".to_string()];
    names.extend(sizes.iter().map(|(name, ..)| format!("i(v{name})")));
    let names: Vec<&str> = names.iter().map(String::as_str).collect();
    let vectors = session.take(&names)?;
    let gate = vectors.get("v(sweep)")?;
    let mut found = Vec::new();
    for ((name, channel, width, length), vector) in sizes.iter().zip(&names[1..]) {
        let p_channel = *channel == Channel::P;
        let currents = vectors.get(vector)?.iter().map(|value| drain_current(*value, p_channel, name)).collect::<Result<Vec<f64>>>()?;
        let level = threshold::level(*width, *length)?;
        found.push(threshold::constant_current(gate, &currents, level).map_err(|cause| error(format!("threshold of {name}: {cause}")))?);
    }
    Ok(found)
}

pub fn solve_deck(channel: Channel, width_um: f64, length_um: f64, preamble: &str, devices: &Path, conditions: Conditions) -> Result<String> {
    let size = format!("w={width_um} l={length_um}");
    let shifted = format!("{size} dvt={{rung_dvt}}");
    let mut body = String::new();
    swept(&mut body, "svt", channel, channel.svt_device(), &size, conditions.vdd);
    swept(&mut body, "lvt", channel, channel.lvt_device(), &size, conditions.vdd);
    swept(&mut body, "shifted_svt", channel, &shifted_name(channel.svt_device())?, &shifted, conditions.vdd);
    swept(&mut body, "shifted_lvt", channel, &shifted_name(channel.lvt_device())?, &shifted, conditions.vdd);
    let title = format!("threshold targets of the {} channel at {width_um}/{length_um} um", channel.name());
    fill(&title, "rung_dvt=0", &body, preamble, devices, conditions)
}

pub fn solve(session: &mut Session, channel: Channel, width_um: f64, length_um: f64, preamble: &str, devices: &Path, conditions: Conditions) -> Result<(Vec<Rung>, Vec<usize>)> {
    session.load(solve_deck(channel, width_um, length_um, preamble, devices, conditions)?);
    let vdd = conditions.vdd;

    // foundry thresholds
    let found = thresholds(session, vdd, &[("svt", channel, width_um, length_um), ("lvt", channel, width_um, length_um)])?;
    let (svt_v, lvt_v) = (found[0], found[1]);
    if !(svt_v > lvt_v) {
        fail!("{} channel: SVT threshold {svt_v} V is not above LVT threshold {lvt_v} V", channel.name());
    }

    let mut rungs = Vec::new();
    let mut bisections = Vec::new();
    for flavour in LADDER {
        let device = channel.device(flavour);
        let target = flavour.target(svt_v, lvt_v);
        let name = format!("{} {}", flavour.name(), channel.name());
        let solved = if flavour.is_foundry() {
            Solved { dvt: 0.0, reached: target, bisections: 0 }
        } else {
            let copy = if device == channel.svt_device() { "shifted_svt" } else { "shifted_lvt" };
            bisect(&name, target, |dvt| {
                session.command(format!("alterparam rung_dvt={dvt:.9}"));
                session.command("reset");
                Ok(thresholds(session, vdd, &[(copy, channel, width_um, length_um)])?[0])
            })?
        };
        rungs.push(Rung {
            flavour,
            channel,
            device: device.to_string(),
            width_um,
            length_um,
            dvt: solved.dvt,
            target_v: target,
            reached_v: solved.reached,
        });
        bisections.push(solved.bisections);
    }
    Ok((rungs, bisections))
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Survey {
    pub flavour: Flavour,
    pub channel: Channel,
    pub width_um: f64,
    pub bias_pct: u32,
    pub vth: f64,
    pub ioff: f64,
    pub ion: f64,
}

fn rung_call(rung: &Rung) -> Result<String> {
    if rung.flavour.is_foundry() {
        if rung.dvt != 0.0 {
            fail!("foundry rung {} {} carries dvt {} V", rung.flavour.name(), rung.channel.name(), rung.dvt);
        }
        if !rung.device.starts_with(KIT_PREFIX) {
            fail!("foundry rung {} {} is built on {}, not a {KIT_PREFIX} device", rung.flavour.name(), rung.channel.name(), rung.device);
        }
        return Ok(rung.device.clone());
    }
    Ok(format!("{} dvt={}", shifted_name(&rung.device)?, rung.dvt))
}

pub fn survey_deck(rungs: &[Rung], width_um: f64, scale: f64, preamble: &str, devices: &Path, conditions: Conditions) -> Result<String> {
    let mut body = String::new();
    for (index, rung) in rungs.iter().enumerate() {
        if rungs[..index].iter().any(|other| other.flavour == rung.flavour && other.channel == rung.channel) {
            fail!("rung {} {} is listed twice", rung.flavour.name(), rung.channel.name());
        }
        if !(rung.length_um > 0.0 && rung.length_um.is_finite() && rung.dvt.is_finite()) {
            fail!("rung {} {} has length {} um and dvt {} V", rung.flavour.name(), rung.channel.name(), rung.length_um, rung.dvt);
        }
        let call = rung_call(rung)?;
        let size = format!("w={{survey_w}} l={{{}*survey_scale}}", rung.length_um);
        let (drain, side) = drain_and_side(rung.channel, conditions.vdd);
        writeln!(body, "* {} {}", rung.flavour.name(), rung.channel.name()).expect("string");
        swept(&mut body, &format!("{index}_on"), rung.channel, &call, &size, conditions.vdd);
        writeln!(body, "x{index}_off d{index}_off rail_{side} rail_{side} rail_{side} {call} {size}").expect("string");
        writeln!(body, "v{index}_off d{index}_off 0 {drain}").expect("string");
    }
    let title = format!("{} rungs at each width and bias", rungs.len());
    fill(&title, &format!("survey_w={width_um} survey_scale={scale}"), &body, preamble, devices, conditions)
}

pub fn scale(bias_pct: u32) -> f64 {
    1.0 + f64::from(bias_pct) / 100.0
}

pub fn survey(session: &mut Session, rungs: &[Rung], widths_um: &[f64], biases: &[u32], preamble: &str, devices: &Path, conditions: Conditions) -> Result<Vec<Survey>> {
    if rungs.is_empty() || widths_um.is_empty() || biases.is_empty() {
        fail!("a survey needs rungs, widths and biases, it was given {}, {} and {}", rungs.len(), widths_um.len(), biases.len());
    }
    if let Some(width) = widths_um.iter().find(|width| !(**width > 0.0 && width.is_finite())) {
        fail!("survey width {width} um is not positive");
    }
    session.load(survey_deck(rungs, widths_um[0], scale(biases[0]), preamble, devices, conditions)?);
    let vdd = conditions.vdd;

    let mut grid = Vec::new();
    for (width_index, width_um) in widths_um.iter().enumerate() {
        for (bias_index, bias_pct) in biases.iter().enumerate() {
            if width_index + bias_index > 0 {
                session.command(format!("alterparam survey_w={width_um}"));
                session.command(format!("alterparam survey_scale={}", scale(*bias_pct)));
                session.command("reset");
            }
            let label = |index: usize| format!("{} {} at W {width_um} um, bias {bias_pct}%", rungs[index].flavour.name(), rungs[index].channel.name());

            // on and off currents
            let on_names: Vec<String> = (0..rungs.len()).map(|index| format!("i(v{index}_on)")).collect();
            let off_names: Vec<String> = (0..rungs.len()).map(|index| format!("i(v{index}_off)")).collect();
            let names: Vec<&str> = on_names.iter().chain(&off_names).map(String::as_str).collect();
            session.command("op");
            let coarse = session.take(&names)?;
            session.command("option gmin=1e-16");
            session.command("op");
            let fine = session.take(&names[rungs.len()..])?;
            session.command("option gmin=1e-15");

            // thresholds
            let swept_names: Vec<String> = (0..rungs.len()).map(|index| format!("{index}_on")).collect();
            let sizes: Vec<(&str, Channel, f64, f64)> =
                rungs.iter().zip(&swept_names).map(|(rung, name)| (name.as_str(), rung.channel, *width_um, rung.length_um * scale(*bias_pct))).collect();
            let found = thresholds(session, vdd, &sizes).map_err(|cause| error(format!("W {width_um} um, bias {bias_pct}%: {cause}")))?;

            for (index, rung) in rungs.iter().enumerate() {
                let p_channel = rung.channel == Channel::P;
                let what = label(index);
                let ion = drain_current(coarse.scalar(&on_names[index])?, p_channel, &what)?;
                let ioff = off_current(
                    drain_current(coarse.scalar(&off_names[index])?, p_channel, &what)?,
                    drain_current(fine.scalar(&off_names[index])?, p_channel, &what)?,
                    &what,
                )?;
                grid.push((index, width_index, bias_index, Survey { flavour: rung.flavour, channel: rung.channel, width_um: *width_um, bias_pct: *bias_pct, vth: found[index], ioff, ion }));
            }
        }
    }
    grid.sort_by_key(|(index, width, bias, _)| (*index, *width, *bias));
    Ok(grid.into_iter().map(|(.., survey)| survey).collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn linear(slope: f64, at_zero: f64) -> impl FnMut(f64) -> Result<f64> {
        move |dvt| Ok(at_zero + slope * dvt)
    }

    #[test]
    fn bisection_meets_the_resolution_on_either_slope() {
        for slope in [1.0, -0.93] {
            let solved = bisect("hsvt p", 0.6731, linear(slope, 0.62)).unwrap();
            assert!((solved.reached - 0.6731).abs() <= RESOLUTION, "{solved:?}");
            assert!((solved.dvt - 0.0531 / slope).abs() < 2.0 * RESOLUTION, "{solved:?}");
            assert!(solved.bisections >= 8 && solved.bisections <= 16, "{solved:?}");
        }
    }

    #[test]
    fn a_target_outside_the_bracket_fails_before_any_bisection() {
        let mut calls = Vec::new();
        let cause = bisect("hhvt p", 1.3, |dvt| {
            calls.push(dvt);
            Ok(0.62 - 0.93 * dvt)
        })
        .unwrap_err();
        println!("{cause}");
        assert_eq!(calls, BRACKET);
        assert!(cause.0.contains("rung hhvt p: no crossing of the target 1300.00 mV"), "{cause}");
        assert!(cause.0.contains("1178.00 mV at dvt -0.6 V and 62.00 mV at dvt 0.6 V"), "{cause}");

        let below = bisect("llvt n", -0.2001, linear(1.0, 0.4)).unwrap_err();
        assert!(below.0.contains("no crossing"), "{below}");
        assert!(bisect("llvt n", -0.1999, linear(1.0, 0.4)).is_ok());
    }

    #[test]
    fn resolution_just_past_the_limit() {
        // the first midpoint is dvt 0, where the threshold is 0.5 V
        let within = bisect("slvt n", 0.5 - 0.999 * RESOLUTION, linear(1.0, 0.5)).unwrap();
        assert_eq!(within.bisections, 1);
        assert_eq!(within.dvt, 0.0);
        let past = bisect("slvt n", 0.5 - 1.001 * RESOLUTION, linear(1.0, 0.5)).unwrap();
        assert!(past.bisections > 1, "{past:?}");
        assert!((past.reached - (0.5 - 1.001 * RESOLUTION)).abs() <= RESOLUTION);
    }

    #[test]
    fn a_step_in_the_threshold_exhausts_the_count() {
        let cause = bisect("hvt n", 0.55, |dvt| Ok(if dvt < 0.0123 { 0.5 } else { 0.6 })).unwrap_err();
        assert!(cause.0.contains("rung hvt n: 30 bisections left the threshold more than 0.1 mV from the target 550.00 mV"), "{cause}");
        let short = bisect_within("hvt n", 0.5123, [-0.6, 0.6], 3, linear(1.0, 0.5)).unwrap_err();
        assert!(short.0.contains("3 bisections"), "{short}");
    }

    #[test]
    fn failed_or_garbled_thresholds_fail() {
        let failed = bisect("hsvt n", 0.55, |dvt| if dvt > 0.0 { crate::fail!("ngspice failed at {dvt}") } else { Ok(0.5 + dvt) });
        assert!(failed.unwrap_err().0.contains("ngspice failed"));
        let garbled = bisect("hsvt n", 0.55, |dvt| Ok(if dvt == 0.0 { f64::NAN } else { 0.5 + dvt })).unwrap_err();
        assert!(garbled.0.contains("threshold NaN V at dvt 0 V"), "{garbled}");
        assert!(bisect("hsvt n", f64::NAN, linear(1.0, 0.5)).is_err());
    }

    fn conditions() -> Conditions {
        Conditions { vdd: 1.8, temp: 25.0 }
    }

    #[test]
    fn solve_deck_holds_kit_devices_and_copies() {
        let text = solve_deck(Channel::P, 1.0, 0.15, "* models", Path::new("/d.spice"), conditions()).unwrap();
        assert!(text.contains("\n.param rung_dvt=0\n"), "{text}");
        assert!(text.contains("\nxsvt dsvt gate_p rail_p rail_p sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\nvsvt dsvt 0 0\n"), "{text}");
        assert!(text.contains("\nxshifted_lvt dshifted_lvt gate_p rail_p rail_p fatgate_pfet_01v8 w=1 l=0.15 dvt={rung_dvt}\n"), "{text}");
        let n = solve_deck(Channel::N, 0.65, 0.15, "* models", Path::new("/d.spice"), conditions()).unwrap();
        assert!(n.contains("\nxshifted_svt dshifted_svt gate_n rail_n rail_n fatgate_nfet_01v8 w=0.65 l=0.15 dvt={rung_dvt}\nvshifted_svt dshifted_svt 0 1.8\n"), "{n}");
    }

    fn rung(flavour: Flavour, channel: Channel, dvt: f64) -> Rung {
        Rung { flavour, channel, device: channel.device(flavour).to_string(), width_um: 1.0, length_um: 0.15, dvt, target_v: 0.5, reached_v: 0.5 }
    }

    #[test]
    fn survey_deck_calls_kit_names_at_foundry_rungs() {
        let rungs = [rung(Flavour::Svt, Channel::P, 0.0), rung(Flavour::Hvt, Channel::N, 0.0812)];
        let text = survey_deck(&rungs, 0.42, 1.1, "* models", Path::new("/d.spice"), conditions()).unwrap();
        assert!(text.contains("\n.param survey_w=0.42 survey_scale=1.1\n"), "{text}");
        assert!(text.contains("\nx0_on d0_on gate_p rail_p rail_p sky130_fd_pr__pfet_01v8_hvt w={survey_w} l={0.15*survey_scale}\n"), "{text}");
        assert!(text.contains("\nx0_off d0_off rail_p rail_p rail_p sky130_fd_pr__pfet_01v8_hvt w={survey_w} l={0.15*survey_scale}\nv0_off d0_off 0 0\n"), "{text}");
        assert!(text.contains("\nx1_on d1_on gate_n rail_n rail_n fatgate_nfet_01v8 dvt=0.0812 w={survey_w} l={0.15*survey_scale}\nv1_on d1_on 0 1.8\n"), "{text}");

        let shifted_foundry = [rung(Flavour::Lvt, Channel::N, 0.01)];
        assert!(survey_deck(&shifted_foundry, 1.0, 1.0, "", Path::new("/d.spice"), conditions()).unwrap_err().0.contains("foundry rung lvt n carries dvt"));
        let twice = [rung(Flavour::Hvt, Channel::N, 0.08), rung(Flavour::Hvt, Channel::N, 0.09)];
        assert!(survey_deck(&twice, 1.0, 1.0, "", Path::new("/d.spice"), conditions()).unwrap_err().0.contains("listed twice"));
        let garbled = [rung(Flavour::Hvt, Channel::N, f64::NAN)];
        assert!(survey_deck(&garbled, 1.0, 1.0, "", Path::new("/d.spice"), conditions()).is_err());
    }

    #[test]
    fn bias_scales_the_length() {
        assert_eq!(scale(0), 1.0);
        assert!((scale(10) - 1.1).abs() < 1e-15);
        assert!((0.15 * scale(4) - 0.156).abs() < 1e-15);
    }
}
