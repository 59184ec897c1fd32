use std::path::Path;

use crate::cell::characterise::Run;
use crate::cell::measure::{self, Edge};
use crate::device::pair::PairFit;
use crate::error::Result;
use crate::fail;
use crate::flavour::ladder::{BIASES, Channel, Corner, Flavour, LADDER, Ladder};
use crate::flavour::netlist::{Replacement, renamed, replaced, variant};
use crate::kit::netlist::Netlist;
use crate::spice::deck;
use crate::spice::pool::Session;

pub const TEMPLATE: &str = include_str!("../../decks/bench.sp");
pub const LOAD: f64 = 5e-15;
pub const SLEW: f64 = 53.1329e-12;
pub const STEP: f64 = 0.2e-12;
pub const STOP: f64 = 600e-12;

// a ramp corner on the print grid stopped runs with "Timestep too small", so the ramp starts 0.3 ps off it
pub const START: f64 = 20.3e-12;

#[derive(Debug, Clone, PartialEq)]
pub struct Variant {
    pub name: String,
    pub netlist: Netlist,
}

pub fn fit_of(fits: &[PairFit], channel: Channel) -> Result<&PairFit> {
    let reference = match channel {
        Channel::N => "sky130_fd_pr__nfet_01v8",
        Channel::P => "sky130_fd_pr__pfet_01v8",
    };
    match fits.iter().find(|fit| fit.pair.reference == reference) {
        Some(fit) => Ok(fit),
        None => fail!("no fit of {reference}"),
    }
}

// the fitted step stands in for the target device, and the counterpart holds the target itself
fn fitted(fit: &PairFit, mu: Option<f64>, dvt: f64) -> Result<Replacement> {
    let Some(base) = fit.pair.reference.strip_prefix("sky130_fd_pr__") else {
        fail!("{} is not a sky130_fd_pr__ device", fit.pair.reference);
    };
    let mut parameters = vec![("dvt".to_string(), format!("{dvt:.6}"))];
    if let Some(mu) = mu {
        parameters.push(("mu".to_string(), format!("{mu:.6}")));
    }
    Ok(Replacement { model: format!("fatgate_{base}"), parameters })
}

pub fn fit_name(channel: Channel, fit: &str, bias_pct: u32) -> String {
    if bias_pct == 0 { format!("{}_{fit}", channel.name()) } else { format!("{}_{fit}_b{bias_pct:02}", channel.name()) }
}

pub fn variants(drawn: &Netlist, ladder: &Ladder, fits: &[PairFit]) -> Result<Vec<Variant>> {
    let mut list = Vec::new();
    for flavour in LADDER {
        list.push(Variant { name: flavour.name().to_string(), netlist: variant(drawn, ladder, flavour, 0)? });
    }
    let shipped = |channel: Channel| Replacement::kit(channel.svt_device());
    for channel in [Channel::N, Channel::P] {
        let fit = fit_of(fits, channel)?;
        let target = Replacement::kit(&fit.pair.target);
        let cells = [
            ("proof", fitted(fit, Some(fit.proof.mu), fit.proof.dvt)?),
            ("study", fitted(fit, None, fit.study)?),
            ("real", target),
        ];
        for bias_pct in BIASES {
            for (name, replacement) in &cells {
                if bias_pct != 0 && *name == "study" {
                    continue;
                }
                let netlist = match channel {
                    Channel::N => replaced(drawn, replacement, &shipped(Channel::P), bias_pct)?,
                    Channel::P => replaced(drawn, &shipped(Channel::N), replacement, bias_pct)?,
                };
                list.push(Variant { name: fit_name(channel, name, bias_pct), netlist });
            }
        }
    }
    for corner in bias_corners() {
        if corner.bias_pct != 0 {
            list.push(Variant { name: corner.name(), netlist: variant(drawn, ladder, corner.flavour, corner.bias_pct)? });
        }
    }
    Ok(list)
}

pub fn bias_corners() -> Vec<Corner> {
    [Flavour::Svt, Flavour::Lvt].into_iter().flat_map(|flavour| BIASES.into_iter().map(move |bias_pct| Corner { flavour, bias_pct })).collect()
}

pub fn bias_name(corner: &Corner) -> String {
    if corner.bias_pct == 0 { corner.flavour.name().to_string() } else { corner.name() }
}

pub fn subcircuits(variants: &[Variant]) -> String {
    variants.iter().map(|variant| renamed(&variant.netlist, &format!("bench_{}", variant.name)).to_spice()).collect::<Vec<_>>().join("\n")
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Delays {
    pub rise: f64,
    pub fall: f64,
}

impl Delays {
    pub fn mean(&self) -> f64 {
        0.5 * (self.rise + self.fall)
    }
}

pub fn deck(drawn: &Netlist, variants: &[Variant], preamble: &str, devices: &Path, subcircuits: &Path, vdd: f64, temp: f64) -> Result<String> {
    let mut body = format!("vvpwr vpwr 0 {vdd}\nvvpb vpb 0 {vdd}\nvvgnd vgnd 0 0\nvvnb vnb 0 0\nva a 0 pwl(0 0 1 0)\n");
    for variant in variants {
        let mut line = format!("x{}", variant.name);
        for port in &drawn.ports {
            match port.as_str() {
                "A" => line.push_str(" a"),
                "Y" => line.push_str(&format!(" y_{}", variant.name)),
                "VPWR" | "VPB" | "VGND" | "VNB" => line.push_str(&format!(" {}", port.to_ascii_lowercase())),
                other => fail!("{}: unexpected port {other} on the bench cell", drawn.name),
            }
        }
        line.push_str(&format!(" bench_{}\ncload_{} y_{} 0 {LOAD:e}\n", variant.name, variant.name, variant.name));
        body.push_str(&line);
    }
    deck::fill(
        TEMPLATE,
        "decks/bench.sp",
        &[
            ("cell", drawn.name.clone()),
            ("preamble", preamble.trim_end().to_string()),
            ("devices", devices.display().to_string()),
            ("subcircuits", subcircuits.display().to_string()),
            ("temp", temp.to_string()),
            ("body", body.trim_end().to_string()),
        ],
    )
}

pub fn run(session: &mut Session, deck: String, variants: &[Variant], vdd: f64) -> Result<Vec<(String, Delays)>> {
    session.load(deck);
    let full = SLEW / 0.6;
    let names: Vec<String> = variants.iter().map(|variant| format!("v(y_{})", variant.name)).collect();
    let mut wanted: Vec<&str> = vec!["time", "v(a)"];
    wanted.extend(names.iter().map(String::as_str));

    let mut results: Vec<(String, Delays)> =
        variants.iter().map(|variant| (variant.name.clone(), Delays { rise: f64::NAN, fall: f64::NAN })).collect();
    for input in [Edge::Rise, Edge::Fall] {
        let (from, to) = if input == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
        session.command(format!("alter @va[pwl] = [ 0 {from} {START:e} {from} {:e} {to} 1 {to} ]", START + full));
        let vectors = Run::new(STEP, STOP)?.take(session, &wanted)?;
        let time = vectors.get("time")?;
        let wave = vectors.get("v(a)")?;
        let output = if input == Edge::Rise { Edge::Fall } else { Edge::Rise };
        for (slot, name) in names.iter().enumerate() {
            let delay = measure::delay(time, wave, vectors.get(name)?, vdd, input, output, 50.0, 50.0)?;
            match output {
                Edge::Rise => results[slot].1.rise = delay,
                Edge::Fall => results[slot].1.fall = delay,
            }
        }
    }
    Ok(results)
}

pub fn edge_error(value: f64, reference: f64) -> (f64, f64) {
    (100.0 * (value / reference - 1.0), value - reference)
}

pub fn edge_passes(value: f64, reference: f64, percent: f64, seconds: f64) -> bool {
    let difference = (value - reference).abs();
    difference <= seconds || difference <= percent / 100.0 * reference.abs()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn edge_bound_is_the_larger_limb() {
        assert!(edge_passes(20.9e-12, 20e-12, 5.0, 2e-12));
        assert!(edge_passes(21.9e-12, 20e-12, 5.0, 2e-12));
        assert!(!edge_passes(22.1e-12, 20e-12, 5.0, 2e-12));
        assert!(edge_passes(104.9e-12, 100e-12, 5.0, 2e-12));
        assert!(!edge_passes(105.1e-12, 100e-12, 5.0, 2e-12));
        assert!(!edge_passes(94.9e-12, 100e-12, 5.0, 2e-12));
        assert!(!edge_passes(f64::NAN, 100e-12, 5.0, 2e-12));
    }

    fn off_grid(time: f64, step: f64) -> bool {
        let steps = time / step;
        (steps - steps.round()).abs() > 0.01
    }

    #[test]
    fn ramp_corners_fall_off_the_print_grid() {
        for corner in [START, START + SLEW / 0.6] {
            assert!(off_grid(corner, STEP), "{corner:e} s on the {STEP:e} s grid");
        }
        assert!(!off_grid(20e-12, STEP));
        assert!(!off_grid(100e-12, 5e-12));
    }

    #[test]
    fn mean_of_edges() {
        assert_eq!(Delays { rise: 10.0, fall: 20.0 }.mean(), 15.0);
    }
}
